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

RESULTS_MODULATOR

![Per-cycle x1, x2 and code](img/cycles_ss_cold_0p3.png)

The plot is made by `scripts/plot_cycles.py` from the record of the `modulator_dc` run at ss_cold
and vin_fs = 0.3 (schematic).

## Blocks

RESULTS_BLOCKS

## Known limits of this cut

- At vin_fs = 0.5 the mean code at tt is 0.68% of full scale high
  (`doc/notes/int1_code_dependent_error.md`).
- At ff_hot the whole-modulator runs stop on ngspice's "timestep too small" at pl edges, so the
  DC rows have no figure there (`doc/notes/modulator_timestep_too_small.md`).
- The DAC gain error is 0.177% at ff_hot against 0.1%.
- The real-number model, the routed DWA logic and the int1 layout do not exist yet, so SNDR,
  dynamic range, harmonics, total power and slack have no figure.
- Noise is not simulated. The kT/C budget in `doc/coefficients.md` is a formula estimate.
