# tailorsigma datasheet

Tailorsigma converts a differential audio input into a 9-level code at 3.072 MHz. The loop is a
second-order CIFF modulator with delaying integrators, NTF = (1 - z^-1)^2, and DWA on the eight
unit capacitors of the feedback DAC. This sheet describes the transistor-level design with int1
drawn. Every figure names the bench that made it. Figures judged in `signoff/tailorsigma.toml` come
from the schematics (int1 without wire loads, since it is drawn), and the extracted int1 is judged
in `signoff/int1.toml`.

## Pins

| pin | direction | level | note |
|---|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V | one supply for analog and logic |
| inp, inn | in | 0.6 V common mode, full scale 0.6 V differential | bench source 500 ohm each side |
| vrefp, vrefn, vcm | in | 0.9, 0.3 and 0.6 V | from the bench, 50 ohm and 1 nF each |
| p1, p1d, p2, p2d, pl | in | 0/vdd, 1 ns edges | bench clocks through 100 ohm |
| rst_n | in | logic | clears the DWA pointer and output registers |
| dwa_en | in | logic | 0 holds the pointer at unit 0 |
| code0 to code3 | out | logic | k, the number of DAC units at vrefp, 0 to 8 |

## Timing

| phase | from p1 rise (ns) | use |
|---|---|---|
| p1 | 0 to 150 | int1 top plates to VCMI, int2 samples x1, the summer presents y |
| p1d | 0 to 153 | input plates of int1, int2 and the summer on their signals |
| pl | 130 to 318 | comparators decide at the rising edge |
| p1 fall | 150 | DWA registers load code, selection and pointer |
| p2 | 162.8 to 313 | int1 and int2 integrate, summing nodes reset to VCMQ |
| p2d | 162.8 to 316 | DAC units to vrefp or vrefn, input plates to vcm |

The DWA outputs come from registers only. ngspice's d_cosim drops queued input events when an
output change cuts a time step short, so a combinational path from the comparators would lose bits
(`doc/notes/dwa_cosim_lost_inputs.md`).

## Whole modulator

`modulator_dc` simulates the whole circuit on transistors with the DWA RTL in d_cosim for 289
cycles and reads the mean code of the last 256. It also fits the loop equations to every cycle.

Figures from the schematic, `.ci/run` on a clean clone of bf9424b (see the README for the run).

| vin_fs | tt mean code | tt error | ss_cold mean code | ss_cold error | ff_hot error |
|---|---|---|---|---|---|
| -0.5 | 1.992 | 0.20% | 1.992 | 0.20% | 0.098% |
| 0 | 4.000 | 0 | 4.000 | 0 | 0 |
| 0.3 | 5.211 | 0.27% | 5.199 | 0.020% | 0.18% |
| 0.5 | 6.008 | 0.20% | 6.004 | 0.098% | 0.098% |

One count in 256 cycles is 0.098% of full scale. At 0.3 of full scale and tt, x1 is 30.0 mV rms
with 169 code changes, the fitted b1 and c are within 0.21% and 0.33% of 0.5 and 1, and no
decision away from the thresholds differs from u + 4 x1 + 2 x2. Each DAC unit is selected within
one of every other unit over the 256 cycles.

![Per-cycle x1, x2 and code](img/cycles_ss_cold_0p3.png)

The plot is made by `scripts/plot_cycles.py` from the record of the `modulator_dc` run at ss_cold
and vin_fs = 0.3 (schematic) of the first sign-off run, before the OTA1 changes; it was not redrawn.

## Blocks

| block | figure | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|
| bias | reference current after start-up | 4.93 uA | 3.03 uA | 7.50 uA | startup |
| int1 | settling error at 140 ns, schematic | 0.032% | 0.054% | 0.027% | int1_settling |
| int1 | settling error at 140 ns, extracted | 0.037% | 0.070% | 0.044% | int1_settling in `signoff/int1.toml` |
| int1 | phase margin, differential / CM | 71 / 88 deg | 82 / 88 deg | 64 / 89 deg | int1_stability |
| int1 | DAC gain error | 0.065% | 0.060% | 0.149% | dac_gain |
| OTA1 | offset sigma, 40 seeds | 1.27 mV | | | ota1_offset |
| int2 | update error over a 180 mV pattern | 0.87% | 0.97% | 0.86% | int2_step |
| int2 | phase margin, differential / CM | 75 / 113 deg | 84 / 113 deg | 68 / 113 deg | int2_stability |
| quantizer | summing-node CM in p1 | 373 mV | 374 mV | 373 mV | quantizer |
| quantizer | worst trip error in y units, no mismatch | 2.75 mV | 20.25 mV | 24.75 mV | quantizer |
| quantizer | worst trip error, 20 mismatch seeds | 73.75 mV | | | quantizer |
| DAC | worst unit weight deviation, 20 cap_cmim draws | 0.153% | | | dac_weights |
| whole circuit | analog power | 410 uW | | | power |

The power figure holds the supply and the VCMI divider's current from vcm. The DWA logic runs in
d_cosim and draws no power there. The int1 layout is 249 by 565 um (`doc/img/int1_layout.png`).

## Known limits of this cut

- The DAC gain error is 0.149% at ff_hot against 0.1%, from OTA1's finite gain there.
- With comparator mismatch, 12 of 20 seeds have a trip point more than 37.5 mV (y units) off.
- The whole-modulator decks still simulate int1's schematic, not its extracted layout.
- The real-number model and the routed DWA logic do not exist yet, so SNDR, dynamic range,
  harmonics, total power and slack have no figure.
- Noise is not simulated. The kT/C budget in `doc/coefficients.md` is a formula estimate.
