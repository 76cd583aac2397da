# CI over its 120 minutes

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
