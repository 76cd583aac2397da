# int1's sampled charge bent with the input level

## Failure
At ff_hot the charge that int1 integrates departed from a straight line in the input level. With
the input held on the DAC level of code k and the DAC at code k (k = 1..7, so that x1 holds), x1
still moved by -260 to -62 uV a cycle, and a line through those seven drifts left up to 39 uV
(extracted int1, the bench's 500 ohm sources, gear at reltol=1e-4 with a 1 ns largest step). At tt
the same departure was about 9 uV. The model bench characterised int1 at two input levels only, so
its parameters had no such term. Once the bench held the input at the seven levels and fitted a
step error per code beside an input error per level (`int1_input_departure_uv`), the model of the
committed design read 76.4 dB SNDR and a -80.7 dBc worst harmonic at ff_hot, against 78 dB and
-88 dBc, with an input departure of 28 uV (`signoff sim signoff/tailorsigma.toml model --corner
ff_hot` on the committed circuits).

## Cause
The departure runs through the source resistance. With 50 ohm sources it fell to 6.6 uV, and it
scaled with the width of the p1 top-plate switches (12 uV with 1 um in place of 2 um). Leakage was
ruled out: the off reference switches of a unit leak 0.01 to 0.04 nA at ff_hot, and the DC current
in the sources late in p1 (gate current of the input switches, -60 to +15 nA) is straight in the
level to within a few nA.

While the top-plate switches turn off at the p1 fall, about 1.8 uA flows in each 500 ohm source. The
charge that these switches leave must reach the top plates through Cs, the input switches and the
source, so the share that stays depends on the source, on the input switches' resistance, which
follows the input, and on the wiring of each side. The drawn int1 is not symmetric there: inp
carries 129 fF and inn 261 fF, and inn couples 16 to 26 fF to each n-side bottom plate against
2.3 fF on the p side. The two sides therefore bend unlike each other, and the departure is mostly
even in u.

## With the bench as committed

The bench now fits the walk and the held levels from two runs, with a 5 ns largest step, and
searches the trip points in a few short passes (`model_integrator_run_time.md`,
`quantizer_trip_search.md`). Single runs of `signoff sim signoff/tailorsigma.toml model --corner C
--samples 0 -j 1`, each beside two to eight other simulations, on 2026-12-25:

| corner | int1 | input departure (uV) | sndr (dB) | dynamic range (dB) | worst harmonic (dBc) |
|---|---|---|---|---|---|
| tt | as drawn | 7.97 | 80.34 | 83.87 | -89.91 |
| ss_cold | as drawn | 6.81 | 81.50 | 85.13 | -89.89 |
| ff_hot | as drawn | 29.2 | 76.27 | 82.50 | -80.73 |

## Bench
The held levels also showed that an input change early in p1 had not settled at ss_cold by the
reading 75 ns later: the first update of every level was 17 uV off the second. The model bench
now changes u in the p2 before, while the input switches are open, and the two updates agree within
0.3 uV at every corner.

With the held levels and the walk in one run, draw 11 at tt (an OTA1 offset near 2 mV) let x1 creep
by 1.1 mV a cycle, x2 integrated the creep to its rail, and int2 then disturbed int1 through the
shared VCMI: the int1 fit left 4.4 uV rms against 0.3 uV, and the model read a -84.4 dBc harmonic.
The held levels are now a run of their own from the initial state.
