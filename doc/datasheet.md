# tailorsigma datasheet

Tailorsigma converts a differential audio input into a 9-level code at 3.072 MHz. The loop is a
second-order CIFF modulator with delaying integrators, NTF = (1 - z^-1)^2, and DWA on the eight
unit capacitors of the feedback DAC. This sheet describes the first transistor-level cut. Every
figure comes from the schematic with estimated wire loads, names the bench that made it, and is
judged in `signoff/tailorsigma.toml`. No layout exists yet.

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

Figures from the schematic, `.ci/run` on a clean clone (see the README for the run).

| vin_fs | tt mean code | tt error | ss_cold mean code | ss_cold error |
|---|---|---|---|---|
| -0.5 | 1.992 | 0.20% | 1.996 | 0.098% |
| 0 | 4.000 | 0 | 4.000 | 0 |
| 0.3 | 5.211 | 0.27% | 5.203 | 0.078% |
| 0.5 | 6.012 | 0.29% | 6.004 | 0.098% |

One count in 256 cycles is 0.098% of full scale. At 0.3 of full scale and tt, x1 is 30.5 mV rms
with 176 code changes, the fitted b1 and c are within 0.22% and 0.45% of 0.5 and 1, the summer gain
g is 0.104, and no decision away from the thresholds differs from u + 4 x1 + 2 x2. Each DAC unit is
selected within one of every other unit over the 256 cycles.

![Per-cycle x1, x2 and code](img/cycles_ss_cold_0p3.png)

The plot is made by `scripts/plot_cycles.py` from the record of the `modulator_dc` run at ss_cold
and vin_fs = 0.3 (schematic).

## Blocks

| block | figure | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|
| bias | reference current | 4.93 uA | 3.03 uA | 7.51 uA | startup (ff_hot from a bias-only deck) |
| bias | VCMI | 0.2499 V | 0.2499 V | 0.2499 V | bias-only operating point |
| int1 | settling error at 140 ns | 0.037% | 0.080% | 0.029% | int1_settling |
| int1 | phase margin, differential / CM | 74 / 87 deg | 84 / 88 deg | 69 / 88 deg | int1_stability |
| int1 | DAC gain error | 0.048% | 0.039% | 0.176% | dac_gain |
| OTA1 | offset sigma, 40 seeds | 1.35 mV | | | ota1_offset |
| int2 | update error over a 180 mV pattern | 0.87% | 0.97% | 0.86% | int2_step |
| int2 | phase margin, differential / CM | 75 / 112 deg | 82 / 112 deg | 69 / 114 deg | int2_stability |
| quantizer | summing-node CM in p1 | 373 mV | 374 mV | 373 mV | quantizer |
| quantizer | worst trip error in y units | 3 mV | 21 mV | 27 mV | quantizer |
| whole circuit | analog power | 375 uW | | | power |

The bias figures at ff_hot and the VCMI figures come from a bias-only operating-point deck run
while designing, not from a sign-off bench. The power figure holds the supply and the VCMI divider's
current from vcm; the DWA logic runs in d_cosim and draws no power there.

## Known limits of this cut

- At ff_hot the whole-modulator runs stop on ngspice's "timestep too small" at pl edges, so the
  DC rows have no figure there (`doc/notes/modulator_timestep_too_small.md`).
- The DAC gain error is 0.177% at ff_hot against 0.1%.
- The real-number model, the routed DWA logic and the int1 layout do not exist yet, so SNDR,
  dynamic range, harmonics, total power and slack have no figure.
- Noise is not simulated. The kT/C budget in `doc/coefficients.md` is a formula estimate.
