# tailorsigma datasheet

Tailorsigma converts a differential audio input into a 9-level code at 3.072 MHz. The loop is a
second-order CIFF modulator with delaying integrators, NTF = (1 - z^-1)^2, and DWA on the eight
unit capacitors of the feedback DAC. This sheet describes the transistor-level design with int1
drawn and the DWA logic placed and routed. Every figure names the bench that made it and comes from
`.ci/run` on a clean clone of 5fe9429; the clean-clone runs of a1631e2, c6f0ce0 and a2bf526 gave
the same figures (see the README for the runs). int1 is simulated from its
extracted layout (capacitance only) in every deck that uses it, and the other blocks from their
schematics. The model's figures come from the real-number model with parameters from block
simulations at the same corner, and its noise is an estimate from .noise.

## Pins

| pin | direction | level | note |
|---|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V | one supply for analog and logic |
| inp, inn | in | 0.6 V common mode, full scale 0.6 V differential | bench source 500 ohm each side; 3 pF to vss on chip, about 6.5 pF in p1 |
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

## Performance

The model steps the loop equations around `rtl/dwa.sv` with int1's and int2's gain polynomials,
int1's step error per code and its input error on the seven held levels, the eight trip points,
the sixteen DAC unit weights and an input-referred noise sample, each from a block simulation at
the same corner (`benches/model_blocks.py`, `doc/model.md`). SNDR is taken at 3046.875 Hz and -3
dBFS over 2^16 samples, and the dynamic range is the SNR of a -60 dBFS tone plus 60 dB.

| figure (model) | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| SNDR at -3 dBFS | 80.2 dB | 81.5 dB | 79.3 dB | at least 78 dB |
| dynamic range | 83.9 dB | 85.2 dB | 82.6 dB | at least 82 dB |
| worst in-band harmonic, DWA on | -90.0 dBc | -90.0 dBc | -90.5 dBc | at most -88 dBc for each of 20 draws |
| SNDR / worst harmonic, DWA off | 80.4 dB / -90.6 dBc | 81.6 dB / -90.5 dBc | 79.3 dB / -90.9 dBc | not judged |
| int1 input error, departure from a line | 7.0 uV | 7.0 uV | 6.9 uV | |

The worst of the harmonic row's 20 mismatch draws reads -88.3 dBc at tt (draw 17), -88.4 dBc at
ss_cold (draw 7) and -88.3 dBc at ff_hot (draw 11).

The noise sets the dynamic range. OTA1's flicker noise takes 6.6e-10 V² of the in-band estimate at
ff_hot against the 3e-10 V² that the noise budget allows, which leaves the row 0.6 dB of margin
there. The harmonics come mostly from int1's input error and cubic gain term, and DWA changes them
little with the unit mismatch of the drawn array.

| noise estimate from .noise, in band, input-referred (V²) | tt | ss_cold | ff_hot |
|---|---|---|---|
| kT/C of the sampling | 4.3e-11 | 3.0e-11 | 5.6e-11 |
| OTA1 thermal | 1.6e-10 | 1.0e-10 | 2.2e-10 |
| OTA1 flicker | 5.1e-10 | 3.8e-10 | 6.6e-10 |
| sum | 7.1e-10 | 5.2e-10 | 9.4e-10 |

![Model output spectrum](img/model_spectrum.png)

![SNDR against input level](img/model_sndr_level.png)

Both plots are drawn by `scripts/plot_datasheet.py` from the model runs of the clean-clone run of 5fe9429. The spectrum is at
the corner with the lowest SNDR. Below about -90 dBFS the noiseless parts of the
loop leave idle tones, and the curve flattens.

## Whole modulator on transistors

`modulator_dc` simulates the whole circuit on transistors with the DWA RTL in d_cosim for 289
cycles and reads the mean code of the last 256. It also fits the loop equations to every cycle.

| vin_fs | tt mean code | tt error | ss_cold mean code | ss_cold error | ff_hot mean code | ff_hot error |
|---|---|---|---|---|---|---|
| -0.5 | 1.992 | 0.195% | 1.992 | 0.195% | 1.996 | 0.098% |
| 0.0 | 4.000 | 0.000% | 4.000 | 0.000% | 3.996 | 0.098% |
| 0.3 | 5.203 | 0.078% | 5.195 | 0.117% | 5.203 | 0.078% |
| 0.5 | 6.000 | 0.000% | 6.004 | 0.098% | 6.004 | 0.098% |

The table comes from the clean-clone run of 5fe9429, with the damped trapezoidal deck. One count
in 256 cycles is 0.098% of full scale. At 0.3 of full scale and tt, x1 is 31.8 mV rms with 183
code changes, the fitted b1 and c are within 0.23% and 0.47% of 0.5 and 1, and no decision away
from the thresholds differs from u + 4 x1 + 2 x2. The end-corrected error there is 0.019% of full
scale. Each DAC unit is selected within one of every other unit over the 256 cycles.

![Mean code against DC input](img/mean_code_dc.png)

## Blocks

| block | figure | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|
| bias | reference current 15 us after a 5 us ramp | 4.93 uA | 3.03 uA | 7.50 uA | startup |
| int1, int2 | output common-mode error after start-up | 27.6 mV | 23.2 mV | 33.6 mV | startup |
| int1 | settling error at 140 ns, extracted | 0.042% | 0.071% | 0.034% | int1_settling |
| int1 | phase margin, differential / CM | 74 / 89 deg | 83 / 89 deg | 67 / 89 deg | int1_stability |
| int1 | DAC gain error, extracted | 0.076% | 0.080% | 0.085% | dac_gain |
| int2 | update error over a 180 mV pattern | 0.87% | 0.98% | 0.86% | int2_step |
| int2 | phase margin, differential / CM | 68 / 111 deg | 80 / 112 deg | 61 / 111 deg | int2_stability |

The offset, trip-point and unit-weight rows, with their mismatch draws, are in the README's
results table.

## Power

| part | power at tt, 1.2 V | source |
|---|---|---|
| analog, from vdd with the VCMI divider | 422.1 uW | power bench, whole circuit on transistors |
| DWA logic | 8.2 uW | OpenSTA on the routed netlist, typical Liberty (25 C), activity of a -3 dBFS sine |
| total | 430.4 uW | at most 550 uW |

The analog figure is not split by block in this run. The block budgets are in the architecture
notes. The routed DWA logic holds 299 cells on a 128.8 um square die, with 12.0 ns of setup slack
at the slow corner and 0.235 ns of hold slack at the fast one (`doc/dwa.md`). The int1 layout is
271 by 603 um with its input reservoir (`doc/img/int1_layout.png`).

## Known limits of this cut

- The harmonic row holds with 0.3 dB of margin over its 60 draws.
- The model is not yet compared with the transistors in `modulator_dc`.
- CI took 80 of its 120 minutes on c6f0ce0 and 90 on a2bf526 an hour later, with the model
  bench's simulations side by side and twelve workers; an earlier run of the same benches on the
  same kind of machine took about twice the CPU time a run, at which speed CI would not finish
  (`doc/notes/ci_run_time.md`).
- Two planted faults are no longer caught: the DAC references on p2 (dac_gain 0.099% at ff_hot)
  and OTA1's halved mirrors on the sndr row (78.51 dB at ff_hot); `signoff/pending` says why.
- The crossing runs were not repeated on the present circuits.
