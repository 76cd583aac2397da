# Input-referred error of int1 in the loop

A 256-cycle mean code cannot resolve better than (x1[N] - x1[0]) / (b1 N), up to 0.195% of full
scale. `modulator_dc` therefore also prints `end_corrected_pct`, the mean of v plus that term less
u, which is zero for an ideal loop whatever its end states (tests in `tests/test_cycles.py`). What
it shows is the error per cycle that int1 integrates, referred to the input.

The first sign-off run read 0.18 to 0.21% of full scale this way at tt, against 0.05 to 0.08% at
ss_cold. On the schematic with junction areas from the kit's wrapper, tt at vin_fs = 0.3 reads
0.155% and ff_hot 0.155% (`signoff sim signoff/tailorsigma.toml modulator_dc --corner tt --at
vin_fs=0.3`, and the same at ff_hot).

We split int1's step into its parts with `dac_gain`, which now also samples an input of ±Vref/2 at
code 4 after a warm-up cycle:

| corner | DAC gain | input gain | turn-off share of the DAC step |
|---|---|---|---|
| tt | -0.060% | +0.045% | +0.003% |
| ss_cold | -0.070% | -0.039% | +0.011% |
| ff_hot | -0.161% | +0.095% | -0.004% |

The DAC step is short by the OTA's finite gain, and the input step is slightly long. Their ratio
is the loop's input-referred gain error, about 0.1% at tt, or 0.03% of full scale at 0.3. The
charge split of the p1 top-plate switches, the first suspect, now reads 0.003% in the DAC step,
and the input step shows no offset between +Vref/2 and -Vref/2 (`step_offset_mv` 0.5 uV or less). So
the block bench accounts for about a fifth of the 0.155%, and the rest arises only in the running
loop. Candidates not yet separated are the code-dependent charge drawn from the references and
VCMI every cycle, which a single step does not repeat, and the OTA's gain over the x1 swing. The
four DC points of the sign-off run give the split into offset and gain.

## The four DC points

After the OTA1 changes, the sign-off run of commit bf9424b (schematic) read `end_corrected_pct` as
follows:

| corner | -0.5 | 0 | 0.3 | 0.5 |
|---|---|---|---|---|
| tt | 0.223 | 0.000 | 0.221 | 0.223 |
| ss_cold | 0.082 | 0.000 | 0.050 | 0.082 |

At tt the error has the same size at 0.3 and at both ends, and vanishes at 0. It is therefore
neither a gain error, which would grow with u, nor an offset, which would show at 0. An error that
follows the sign of u, such as a charge that depends on which reference most units take, fits
these figures. The block bench cannot show it, because its single step does not repeat the loop's
mix of codes. This is where the search goes next.

## After the OTA1 cascode change

The wider PMOS cascodes with their lower bias (doc/notes/dac_gain_ff_hot.md) keep OTA1's loads
saturated over the x1 swing. With them, and int1 simulated from its merged extracted netlist, the
four tt points read as follows (`signoff sim signoff/tailorsigma.toml modulator_dc --corner tt`,
before the comparator change):

| corner | -0.5 | 0 | 0.3 | 0.5 |
|---|---|---|---|---|
| tt | 0.121 | 0.031 | 0.025 | 0.060 |

The error that followed the sign of u is gone at 0.3 and has halved at -0.5, so most of it was
OTA1's gain falling where the cascodes left saturation, which the single step of the block bench
reached only at ff_hot. What is left, 0.121% at -0.5, is not isolated yet. The
model's gain-versus-output polynomial and step errors per code are meant to reproduce it.
