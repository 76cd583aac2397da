# CI over its 120 minutes

c9e3673 and d4b5697, named below, are revisions of earlier clean-clone CI runs that did not land;
they are not in the history. d4b5697 had the same circuits and benches as 5fe9429.

## Failure
The clean-clone CI run of 3241e1c did not finish within 7200 s. In the run before it (f5b8034) the
spec check alone took 6911 s, and the faults were still running when its time ran out.

## Cause
`signoff run` starts a configuration's runs in the order of its rows, the specification's first,
on eight workers. The model rows come first, so the 23 runs of the model bench (three corners and
the 20 draws of harmonic_dwa) filled the workers for about 25 minutes at about 520 CPU s a run.
The twelve whole-modulator runs of `modulator_dc` followed, each about 1700 to 2000 CPU s with
eight runs at a time. On eight workers they need two waves, so the spec check ended near
25 + 2 x 33 minutes. The quantizer and dac_weights benches (23 runs each, about 190 and 157 CPU s)
ran beside the second wave. Then came the faults, one of which (`ota1_mirror_half_sndr`) runs the
model bench again at three corners.

## Fix
- The quantizer and DAC rows take their figures from the model bench's runs at the same corners
  and seeds: its trip points come from the quantizer bench's deck, and its unit weights from the
  integrator run below. The separate quantizer and dac_weights runs are gone from CI (46 runs,
  about 8000 CPU s in the run of f5b8034), and each draw serves the rows and the model at once. The model's bisection starts 64 mV either side of
  each threshold and ends within 1 mV, against 0.25 mV in the nine-pass quantizer bench.
- The unit weights are measured in the integrator run, in eleven cycles that follow the
  integrator cycles, instead of in a deck of their own with ten warm-up cycles. At tt the unit
  weights agree with the dac_weights deck's within 0.006% of a unit, and unit_spread_pct reads
  0.020% against 0.018%.
- The noise deck's operating point no longer stops the bench for some draws
  (`model_noise_operating_point.md`), so every draw of the model bench gives its figures.

At tt the model bench took 307 CPU s, of which the integrator and weight run 177 s, the quantizer
127 s and the noise deck 3.5 s, against 383 s before (145 s of it the dac_weights deck); both were
single runs beside other simulations on this machine (`signoff sim signoff/tailorsigma.toml model
--corner tt`). A 289-cycle `modulator_dc` run at tt and 0.3 of full scale took 1963 CPU s beside
the same load. The README records the clean-clone run's times.

## Result
The clean-clone CI run of 0927afa ended with status 0 after 6610 s (110 minutes): int1's
configuration about 4 minutes, the spec rows 5373 s and the faults 989 s. The 23 model bench runs
took 348 to 418 CPU s (652 s for the draw whose first noise start failed) and filled the workers
for about 17 minutes; the twelve `modulator_dc` runs took 2002 to 2156 CPU s in two waves of about
34 minutes. The margin to CI's 120 minutes is 10 minutes, so CI cannot carry the model comparison
in `modulator_dc` (about 13 more minutes) until the whole-modulator runs are cut; the aims of 1200
CPU s a run and 75 minutes of CI are missed.

## The harmonic draws at every corner

The specification's harmonic row names no corner, so its 20 unit-capacitor draws now run at tt,
ss_cold and ff_hot. The model bench therefore runs 63 times in CI, against 23 before, and each
run got longer: the held input levels and the second integrator run added cycles. Measured in the
clean-clone run of c9e3673, which had the held levels in the same run as the walk, a model bench
run took 560 to 650 CPU s with eight runs at a time (about 320 s of integrator runs, 210 s of
quantizer, 5 s of noise), and up to 1200 s while two to four other simulations shared the machine.
The 63 runs held all eight workers for about 103 minutes before the first whole-modulator run
started. The held levels in their own run, as committed after it, add six cycles and a second
deck.

That cannot fit CI's 120 minutes on eight cores. The model runs alone need 63 x 540 / 8 s, about
71 minutes of all eight cores, and the twelve whole-modulator runs of about 2050 CPU s follow them
in two waves of about 34 minutes, before the faults (about 16 minutes, three of them model runs)
and the build, tests and int1's configuration (about 11 minutes). The CPU sum is about 64,000 s,
five times the 12,600 s that would let two cores finish. Damped trapezoidal integration with a
looser charge tolerance later halved the time of a whole-modulator run (`modulator_cpu_time.md`).

## Block and whole-modulator runs cut

Three changes cut the CPU time of the runs that fill CI, with every row and limit unchanged:
- The model bench's trip points come from a search that reads the latch outputs, in two to four
  short passes in place of six passes of bisection (`quantizer_trip_search.md`).
- Its integrator decks take a 5 ns largest step in the quiet parts of each phase, two cycles a
  held level and no idle breakpoints, about 40 % fewer Newton iterations
  (`model_integrator_run_time.md`). The step errors at code 8 quoted here before (23 to 105 uV over
  0.5 to 5 ns) did not reproduce with the committed bench, which reads 45 to 46 uV at each step.
- The whole-modulator decks run damped trapezoidal steps with forced points through the latch
  regeneration, about half the iterations of gear (`modulator_cpu_time.md`).

| run | before | after |
|---|---|---|
| model bench at tt, single run beside other load | 586 CPU s | 362 CPU s |
| model bench, 63 runs of a clean-clone run | 560 to 650 CPU s (c9e3673) | 373 to 981 CPU s, 458 on average (d4b5697) |
| modulator_dc at ss_cold, 0.3, beside the same load | 3294 CPU s | 1727 CPU s |
| modulator_dc, eight points of a clean-clone run | about 3540 CPU s at ss_cold (c9e3673) | 1923 to 1971 CPU s (d4b5697) |

CI still does not fit. In the clean-clone run of d4b5697 the build, tests and int1's configuration
took about 7 minutes and the 63 model runs about 63 minutes (28,856 CPU s). The first eight
whole-modulator runs took about 36 minutes, and the four ff_hot points started at 107 minutes, so
the run passed its 120 minutes before the faults, where it would have needed about 150. Its CPU sum
would be about 58,000 s. A further cut of the whole-modulator run by rearranging its forced time
points did not pay (`modulator_cpu_time.md`), because its iterations are spread over the whole
cycle. To fit 120 minutes on eight cores, a whole-modulator run has to come to about 1000 CPU s
with the model runs as they are, and to fit 12,600 CPU s for two cores the whole CI has to shrink
about fourfold. What is left is fewer devices in the whole-modulator deck (the eight comparators
hold 299 of its 707 MOS) and fewer simulated cycles in the model bench.

## Within its time

The clean-clone `.ci/run` of 5fe9429 (empty HOME, 8 cores, 2026-12-25, from 13:01:41) ended after
5112 s, 85 minutes, with the benches and decks of the run above. Its CPU sum was 31,988 s
(`cpu_sum_s`), against the 12,600 s that two cores would allow, so that figure stays unmet.
- `make -j 4 build` and the tests took about 2 minutes, and `signoff/int1.toml` ran beside the
  modulator's configuration and ended at 13:05:42.
- The 63 model bench runs ended between 13:07:14 and 13:37:55: 14,446 CPU s, 181 to 516 s a run,
  229 s on average. Four draws took their noise estimate from the second start, after a first
  start that cost about 60 to 290 s (`model_noise_operating_point.md`).
- The twelve `modulator_dc` runs took 1018 to 1217 CPU s (13,347 s in all), the first eight from
  13:34:41 to about 13:54 and the last four until 14:13:26. The spec check took 4189 s.
- The faults took 803 s.

The clean-clone run of a1631e2 (from 14:30:24), which differs from 5fe9429 in `signoff/pending`
and a comment, ended with status 0 after 6385 s, 106 minutes, and a CPU sum of 39,226 s. Its
figures equal those of 5fe9429 to the last digit. Its 63 model runs took 222 to 653 CPU s (290 on
average) and ended at 15:16:01, its whole-modulator runs took 1176 to 1498 s and ended at about
15:59, and its faults took 1061 s. The same decks thus took about a quarter more CPU time than
two hours before.

The same benches took about twice the CPU time a run in the earlier clean-clone run (model runs
458 s on average, whole-modulator runs 1788 to 1971 s), on the same kind of machine on another
day. The run time therefore rests on the machine's speed on the day: at that speed this run would
have needed about 150 minutes, since the 63 model runs come first and the twelve whole-modulator
runs then need two waves on eight workers.

Tried on 2026-12-25 and not used:
- reltol=1e-3 in the model bench's integrator decks halved their CPU time, but at ff_hot the input
  departure rose from 6.9 to 20.2 uV and the model read 77.76 dB SNDR and -84.40 dBc, against
  79.26 dB and -90.47 dBc; 2e-4 cut 21% and moved step errors by up to 6 uV.
- On a 24-cycle whole-modulator deck at ff_hot, 0.3: reltol=5e-3 cut 8% of the CPU time and the
  codes parted from the reference run; vntol=1e-4 and 2 ns clock edges cut nothing; PSP compiled
  here with OpenVAF for x86-64-v3 ran as fast as the kit's library.
- Two ngspice threads on that deck gave the same record to the bit. Four such runs at a time took
  27% less wall time each and 19% more CPU time, eight at a time the same time as single threads.
  The benches keep one thread a run.

A noise deck whose failing first start stopped early would save the 60 to 290 s of each such
draw; it is not made.

## Over 120 minutes where it landed

The clean-clone run of a1631e2 took 106 minutes here, and the CI run of the same revision where it
landed did not finish within its 7200 s. Its run folders here show where the 106 minutes went:
- The 63 model bench runs held all eight workers for about 40 minutes. Four draws whose first
  noise start failed spent about 100 to 410 CPU s on it (`model_noise_operating_point.md`), and one
  of them, ff_hot draw 16, was the last model run to end.
- The twelve whole-modulator runs went as a wave of eight and then a wave of four. The second wave
  (from 59 to 86 minutes of the spec check) shared the machine with the start-up, power and other
  short runs, which had ended by 69 minutes, so about four cores stood idle for some 17 minutes.
- The faults took 1061 s. A fault's runs go one at a time, and `ota1_mirror_half_sndr` ran the
  model bench at three corners in sequence, about 6 minutes each, with the bench's four block
  simulations one after another.

## Decks side by side and twelve workers

- The model bench runs its walk, held-level run, trip point search and noise deck side by side,
  each as a one-thread ngspice run in the run's folder; each deck's CPU time is that of its own
  process. The figures do not change: tt, tt draw 20 and ff_hot draw 1, run on the headers and
  netlists of a1631e2's CI run, printed the same lines to the last digit but the CPU times.
- A first noise start is stopped where ngspice falls back to its transient operating point.
- `.ci/run` gives each configuration at least twelve workers, so the twelve whole-modulator runs
  start together and share the eight cores instead of going in two waves. The time-outs of
  `modulator_dc` (100 minutes) and `model` (60 minutes) allow for the longer wall time of a run.

Side by side, a model run at tt took 102 s of wall time for 208 CPU s of decks, which one after
another take about their CPU time (`signoff sim signoff/tailorsigma.toml model --corner tt
--samples 0 -j 1`, alone on the machine). What the machine does in an hour grows with the
simulations that run at once only up to its eight cores: eight copies of the walk deck at once took
100 to 117 CPU s each, four took 80 to 83 s and one alone 77 s, so eight at a time do about 1.5
times the work of four. The cut therefore comes from cores that stood idle, not from each run,
which takes about the CPU time it took before (below).

## Result

The clean-clone `.ci/run` of c6f0ce0 (empty HOME, 8 cores, from 19:12:12) ended with status 0
(SIGNOFF OPEN, the same open items as a1631e2) after 4783 s, 80 minutes, with a CPU sum of
35,268 s:
- The build and tests took about 2.5 minutes; `signoff/int1.toml` ran beside the modulator's
  configuration for 7.5 minutes.
- The 63 model runs took 240 to 326 CPU s (286 on average, 18,043 s in all) and ended within
  2514 s of the first one's start; up to twelve ran at a time, each for 284 to 519 s of wall time.
  In a1631e2's run, with eight at a time and each run's decks one after another, they took 290 CPU s
  on average.
  The four draws that needed the second noise start are the same as in a1631e2's run.
- The twelve whole-modulator runs started between 2256 and 2514 s, all at once, and ended between
  3984 and 4232 s: 1079 to 1127 CPU s each, 1635 to 1823 s of wall time. The power, start-up and
  other short runs waited for a worker until whole-modulator runs began to end, and the last
  start-up run ended at 4401 s; the spec check took 4403 s.
- The faults took 229 s. The three model runs of `ota1_mirror_half_sndr` took 193 to 214 CPU s
  and 88 to 133 s of wall time each.

Every row's figures in the run's `spec/values.csv` equal those in the README's table, which come
from the runs of 5fe9429 and a1631e2, to the digits the table gives, among them the worst harmonic
over the 60 draws (-88.32 dBc); so do the faults' figures.
The margin to 120 minutes is 40 minutes at this day's speed, on which a model run took about the
CPU time of a1631e2's run (286 against 290 s on average).

The clean-clone run of a2bf526, which adds tests and brings the docs and pending reasons to the
run above, started at 20:38:51, an hour after it, and ended with status 0 and the same figures
after 5429 s, 90 minutes, with a CPU sum of 41,117 s. The same decks took longer that hour: model
runs 229 to 414 CPU s, 341 on average, for 347 to 641 s of wall time each, ending within 2987 s;
whole-modulator runs 1259 to 1330 CPU s for 1911 to 2090 s of wall time each; the spec check 5065 s
and the faults 241 s. At about 1.2 times the CPU time a run the margin was 30 minutes, so a day
on which every run took up to about 1.5 times the CPU time of the first run would still end within
120 minutes, and a day like that of d4b5697, with about twice, would not. The CPU sums, 35,268 and
41,117 s, stay far over the 12,600 s that two cores would allow.
