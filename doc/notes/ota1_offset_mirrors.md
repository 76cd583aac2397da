# OTA1 offset from the NMOS mirrors

The first 40-sample ota1_offset run gave a sigma of 1.64 mV against the specification's 1.5 mV (schematic, `signoff sim signoff/tailorsigma.toml ota1_offset --corner tt --samples 40`). The mirrors were 15/1 um diodes with 30/1 um outputs, the areas of the plan. Both the PMOS pair and these mirrors run in weak inversion, so gm of the NMOS is close to gm of the pair and the mirror threshold mismatch reaches the input almost unscaled. The budget of the plan assumed a ratio near one half.

Longer mirrors trade offset against the mirror pole:

| mirror (diode, output) | offset sigma (mV) | p1 phase margin at tt (deg) |
|---|---|---|
| 15/1, 30/1 um | 1.64 | 70.8 |
| 12/1.5, 24/1.5 um | 1.35 | 65.5 |
| 10/2, 20/2 um | 1.20 | 59.5 |
| 8/3, 16/3 um | 1.05 | 49.1 |

Narrow mirrors (4/1 and 6/1 um diodes) gave 1.84 and 1.78 mV. We kept 12/1.5 and 24/1.5 um, which meets the row at 1.35 mV but not the 1.25 mV aim. The offset figures are from 40-sample ota1_offset runs at tt and the margins from int1_stability at tt, all on the schematic with the 0.5 pF differential output load.
