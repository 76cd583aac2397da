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

## Fix
int1_network puts 3 pF (cap_cmim) from each input pin to vss, so the switch charge at the p1 edges
comes from a node that the 500 ohm source does not set. The departure at ff_hot fell to 5.2 to 6.0
uV with 3 pF, and 5 pF did no better. With the fix the model bench reads, on the extracted int1:

| corner | input departure (uV) | sndr (dB) | dynamic range (dB) | worst harmonic (dBc) |
|---|---|---|---|---|
| tt | 6.7 | 80.28 | 83.75 | -89.8 |
| ss_cold | 7.6 | 81.43 | 85.12 | -89.0 |
| ff_hot | 6.0 | 79.17 | 82.66 | -90.4 |

These are single `signoff sim ... model` runs without mismatch, with the held levels and the walk
in one integrator run. With 0.5 ns in place of the 1 ns largest step the committed design's
departure at ff_hot stays at 26.5 uV, so the bend is the circuit's, while the 5.2 uV left with the
reservoir falls to 2.6 uV and is mostly the time step's. int1 passes DRC and LVS, and its
settling row reads 0.042, 0.071 and 0.034% at tt, ss_cold and ff_hot (`signoff run
signoff/int1.toml`). dac_gain at ff_hot moved from 0.095% to 0.087%. The planted slip that runs
the DAC references on p2 reads 0.099% there and is no longer caught (`signoff/pending`).

## With the bench as committed

The bench now fits the walk and the held levels from two runs, with a 5 ns largest step, and
searches the trip points in a few short passes (`model_integrator_run_time.md`,
`quantizer_trip_search.md`). Single runs of `signoff sim signoff/tailorsigma.toml model --corner C
--samples 0 -j 1`, each beside two to eight other simulations, on 2026-12-25:

| corner | int1 | input departure (uV) | sndr (dB) | dynamic range (dB) | worst harmonic (dBc) |
|---|---|---|---|---|---|
| tt | without the reservoir | 7.97 | 80.34 | 83.87 | -89.91 |
| ss_cold | without the reservoir | 6.81 | 81.50 | 85.13 | -89.89 |
| ff_hot | without the reservoir | 29.2 | 76.27 | 82.50 | -80.73 |
| tt | with 3 pF | 6.98 | 80.22 | 83.92 | -89.96 |
| ss_cold | with 3 pF | 6.96 | 81.54 | 85.18 | -89.95 |
| ff_hot | with 3 pF | 6.89 | 79.26 | 82.56 | -90.47 |

## Bench
The held levels also showed that an input change early in p1 had not settled at ss_cold by the
reading 75 ns later: the first update of every level was 17 uV off the second. The model bench
now changes u in the p2 before, while the input switches are open, and the two updates agree within
0.3 uV at every corner.

With the held levels and the walk in one run, draw 11 at tt (an OTA1 offset near 2 mV) let x1 creep
by 1.1 mV a cycle, x2 integrated the creep to its rail, and int2 then disturbed int1 through the
shared VCMI: the int1 fit left 4.4 uV rms against 0.3 uV, and the model read a -84.4 dBc harmonic.
The held levels are now a run of their own from the initial state.
