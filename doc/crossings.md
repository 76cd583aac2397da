# Crossing runs

Each block's shortest bench was run once at the crossings of the specification's ranges, outside
CI, from `crossings/crossings.toml` with `make crossings` (schematic, int1 without wire loads since it
is drawn, commit "List int2's network cell in the crossings configuration"). The limits are the
specification's.

| crossing | process | vdd | temp | passives |
|---|---|---|---|---|
| ff_hot_low | ff | 1.08 V | 85 C | bcs |
| ss_hot_low | ss | 1.08 V | 85 C | wcs |
| ss_bcs_cold | ss | 1.08 V | -40 C | bcs |
| ff_wcs_hot | ff | 1.08 V | 85 C | wcs |

## Results

| row | limit | ff_hot_low | ss_hot_low | ss_bcs_cold | ff_wcs_hot |
|---|---|---|---|---|---|
| int1_settling (%) | at most 0.1 | 0.046 | 0.040 | 0.033 | 0.055 |
| int1 phase margin, differential / CM (deg) | 60 / 45 | 66.4 / 96.4 | 75.8 / 91.2 | 77.8 / 88.4 | 70.0 / 93.0 |
| int2 phase margin, differential / CM (deg) | 60 / 45 | 67.6 / 114.0 | 75.0 / 113.8 | 78.6 / 112.7 | 73.0 / 113.5 |
| quantizer worst trip error (mV, y units) | at most 37.5 | no figure | 22.75 | 18.75 | 18.75 |
| quantizer common mode in p1 (mV) | 330 to 420 | no figure | 373.4 | 373.9 | 373.3 |
| bias start-up current (uA) | at least 1 | 6.91 | 4.98 | 3.99 | 5.25 |
| OTA output CM error after start-up (mV) | at most 50 | 7.6 | 8.0 | 20.6 | 6.7 |

Every figure that ran meets its limit. The quantizer bench at ff_hot_low stopped on ngspice's
"timestep too small" 7.9 ns into its first transient, before the first pl edge, so the
breakpoints that it places after each pl edge do not reach that point. It is the same kind of
stop as at the pl edges, a PSP Newton overshoot, and it is listed in `signoff/pending` under
crossings until the bench finishes there.

The first attempt of the same run gave no figure at all, because the configuration did not list
int2's network cell after the integrators were split. That was fixed before the run above.
