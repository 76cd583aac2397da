# OTA1 offset on the row's draw

ota1_offset reads a sigma of 1.64 mV at tt against the 1.5 mV row, on the sizes that gave 1.35 mV
in ota1_offset_mirrors.md. The sizes are not the cause. The row's draw moved when the junction areas
were left to the kit's wrapper: the same ota1.sp with its old as, ad, ps and pd gives 1.35 mV, and
without them 1.64 mV. The wrapper's two branches apply the same delvto and factuo mismatch, so this
is another draw of the same spread, not a weaker circuit. Other seeds confirm it:

| tree | seed | offset sigma (mV) | run |
|---|---|---|---|
| with junction areas (834f249) | default | 1.35 | ota_offset_834_tt |
| without them (e46de9a) | default | 1.64 | ota_offset_before_tt |
| 7/6 OTA1 current | default | 1.64 | ota_offset_tt |
| 7/6 OTA1 current | 2 | 1.13 | ota_offset_seed2 |
| 7/6 OTA1 current | 3 | 1.40 | ota_offset_seed3 |
| 7/6 OTA1 current | 4 | 1.33 | ota_offset_seed4 |

Each row is `signoff sim signoff/tailorsigma.toml ota1_offset --corner tt --samples 40 [--seed N]`
on the schematic, with its run under /work/runs. Over the 160 samples the sigma is about 1.39 mV,
above the 1.25 mV aim, so the row has no margin against its draw.

The OTA1 current raised for int1 settling does not move it. Longer or wider mirrors do, at the cost
of the p1 phase margin:

| mirrors (diode, output) | offset sigma, default seed (mV) | pm_deg at tt | pm_deg at ff_hot |
|---|---|---|---|
| 12/1.5, 24/1.5 um | 1.64 | 74.8 | 68.7 |
| 12/2, 24/2 um | 1.39 | 68.1 | 60.2 |
| 16/1.5, 32/1.5 um | 1.51 | not run | not run |

These are from the same commands (ota1_offset and int1_stability) on copies of the tree with the
mirrors changed (runs ota_try_off_a, ota_try_off_b, ota_try_stab_a_tt, ota_try_stab_a_ff_hot).
With 12/2 and 24/2 um the row passes, but ff_hot keeps only 0.2 degrees over the 60 of its row, so
the mirrors are unchanged and the row stays open. A remedy needs the offset lowered without
lowering the mirror pole.

## Remedy

The mirror and load contributions are referred to the input through the pair's gm, so a wider pair
lowers them without touching the mirror pole. A longer pair does the opposite: 40/1 um read 1.91 mV,
because its gm fell. We doubled the pair to 80/0.5 um (ng = 16, 40 um² a device):

| pair | offset sigma, seeds 1 to 4 (mV) | pm_deg tt / ss_cold / ff_hot | int1_settling extracted, ss_cold |
|---|---|---|---|
| 40/0.5 um | 1.64 / 1.13 / 1.40 / 1.33 | 74.8 / 84.7 / 68.7 | 0.080% |
| 60/0.5 um | 1.41 / not run | not run / not run / 65.7 | not run |
| 80/0.5 um | 1.27 / 0.87 / 1.08 / 1.01 | 70.7 / 82.3 / 63.7 | 0.070% |

The offset is from `signoff sim signoff/tailorsigma.toml ota1_offset --corner tt --samples 40
[--seed N]`, the margins from `int1_stability` at each corner (schematic), and the settling from
`signoff run signoff/int1.toml` on the rebuilt layout (extracted). The larger pair adds gm, so
settling improves while the p1 phase margin at ff_hot falls by 5 degrees.
