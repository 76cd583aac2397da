# Run time of the model bench's integrator decks

The revisions named below did not land and are not in the history: e0f0812 held the integrator
decks with a 1 ns largest step, f25a2b9 the decks as they are now, and c9e3673 was the revision of
an earlier clean-clone CI run.

The model bench fits int1, int2 and the summer from two transients on the extracted int1, with
int2, the summer, the bias cell and four clock buffers from their schematics (`integrator_deck` in
`benches/model_blocks.py`). The walk runs five warm-up cycles, the 17 walk cycles and the 12
unit-weight cycles. The held run runs five warm-up cycles and then holds each level of codes 7 to
1. Both decks use trapezoidal integration with chgtol=1e-13 and the configuration's reltol=1e-4.

## Cause

At e0f0812 the two decks took 352 CPU s of a 586 s model run at tt, 61 cycles with a 1 ns largest
step. Run with `rusage all`, a deck spent about 80% of its time in device load, at about 500
accepted time points a cycle and 3.3 Newton iterations a point. The points fall in two groups:
- About 270 points a cycle sit at the 1 ns limit in the quiet parts of p1 and p2.
- About 225 points a cycle fall within a few ns of the clock edges, where the charge term of the
  truncation error sets the step. Every source corner is a breakpoint, after which ngspice restarts
  from a step of a few ps.

Some of those breakpoints served nothing. The selection and input sources had their two PWL corners
in every cycle, whether the value changed or not, and pl ran in the deck although nothing loads it.
The held run also spent three cycles on each level for two steady updates, which agree within
0.3 uV (`int1_input_level_error.md`).

## Fix

- The largest step is 5 ns (`LARGEST_STEP_NS`). The quiet parts take about 60 points a cycle in
  place of 270, and the edges keep their steps.
- A PWL source gets corners only where its value changes, and the deck leaves pl out.
- Each held level runs two cycles, for one steady update. The update into a level takes the input
  change and is not fitted.

The warm-up cycles, the unit-weight cycles, the tolerances and the fits are unchanged.

## Results

All figures are from the extracted int1. The before runs are single runs of `signoff sim
signoff/tailorsigma.toml model --corner CORNER --samples 0 -j 1` at e0f0812, and the after runs the
same command at f25a2b9. Draw 11 at tt ran `benches/model.py` with the header of the clean-clone
run of c9e3673 (seed=11 and the mismatch libraries). Its before row comes from the two committed
decks run alone at e0f0812, side by side, and fitted by the bench's own code, with the quantizer
and noise parameters of the after run, whose decks did not change.

| corner | integrators before (CPU s) | integrators after (CPU s) | quantizer before, after (CPU s) |
|---|---|---|---|
| tt | 352 | 299 | 227, 283 |
| ss_cold | 352 | 265 | 239, 284 |
| ff_hot | 387 | 236 | 236, 244 |
| tt, draw 11 | 404 | 235 | 235 (after) |

CPU time on this machine rises with its load. The quantizer deck did not change, and at tt and
ss_cold it took about 20% more in the after runs, which ran beside more simulations. Scaled by the
quantizer's time, the integrator decks take 223 to 240 s, a cut of 32 to 41%. The Newton
iterations do not depend on the load. At tt the two decks took 98,094 iterations at e0f0812 and
59,343 at f25a2b9, 40% fewer (both run alone with `rusage all`).

| corner | b1 | c | step errors | input errors | unit weights (% of a unit) | a1, a2 |
|---|---|---|---|---|---|---|
| tt | 4e-7 | 1e-7 | within 0.6 uV | within 1.0 uV | within 0.0002 | within 2e-6 |
| ss_cold | 6e-6 | 4e-6 | 3.7 uV (code 2), others within 0.4 uV | within 2.5 uV | within 0.0017 | within 2e-6 |
| ff_hot | 8e-7 | 1e-5 | within 2.8 uV | within 2.6 uV | within 0.0001 | within 1e-6 |
| tt, draw 11 | 8e-6 | 3e-5 | 3.05 uV (code 0), others within 1.9 uV | within 2.5 uV | within 0.0002 | within 2e-6 |

b1, c, a1 and a2 are relative changes. int1_input_departure_uv moved by at most 1.0 uV. Two step
errors moved by more than 3 uV, step_error_2 at ss_cold and step_error_0 of draw 11. At ss_cold the
5 ns value lies 2.7 uV from a 0.5 ns run and the 1 ns value 1.0 uV. At ff_hot the committed 1 ns
figures themselves lie up to 5.2 uV from a 0.5 ns run, and the 5 ns figures within 2.6 uV of it
(see The time step).

| corner | sndr before, after (dB) | dynamic range before, after (dB) | worst harmonic before, after (dBc) |
|---|---|---|---|
| tt | 80.31, 80.31 | 83.61, 83.73 | -89.74, -89.84 |
| ss_cold | 81.41, 81.43 | 85.10, 85.20 | -89.62, -89.91 |
| ff_hot | 79.29, 79.20 | 82.62, 82.61 | -90.37, -90.27 |
| tt, draw 11 | 80.09, 80.11 | 83.85, 83.76 | -88.54, -88.41 |

## The model figures have a resolution of their own

The model's figures move with parameter changes far below any resolution above. With b1 scaled by
1 + n 1e-8 (n = -10..10) and every other tt parameter as before, 21 runs of the model read 80.15 to
80.40 dB SNDR, -89.95 to -89.69 dBc and 83.61 to 83.79 dB dynamic range (standard deviations of
0.07, 0.07 and 0.05 dB). A 1 uV change of int1's input errors alone moved the mean worst harmonic
by 0.2 dB. We therefore also compare the means over those 21 runs:

| corner | sndr mean (dB) | dynamic range mean (dB) | worst harmonic mean (dBc) |
|---|---|---|---|
| tt, before and after | 80.30, 80.31 | 83.66, 83.86 | -89.83, -89.89 |
| tt, 0.5 ns largest step | 80.27 | 83.61 | -90.13 |
| ss_cold, before and after | 81.45, 81.53 | 85.03, 85.04 | -89.55, -89.97 |
| ss_cold, 0.5 ns largest step | 81.48 | 85.20 | -89.65 |
| ff_hot, before and after | 79.31, 79.25 | 82.63, 82.62 | -90.42, -90.30 |
| tt draw 11, before and after | 80.14, 80.10 | 83.81, 83.81 | -88.53, -88.41 |

The 0.5 ns rows are the two decks run alone with a 0.5 ns largest step (at tt in the layout with
the unit weights in the held run), with the quantizer and noise parameters of the before run.
Against them the committed 1 ns figures lie 0.30 dB off in the mean harmonic at tt and 0.10 dB at
ss_cold. The 5 ns figures lie 0.25 dB off in the mean dynamic range at tt and 0.32 dB in the mean
harmonic at ss_cold. Neither step holds the figures to 0.15 dB, although the fitted errors at 5 ns
stay within 3 uV of the 0.5 ns runs. The harmonic and the dynamic range follow the errors closely,
so a resolution of 3 uV on the errors cannot hold them to 0.15 dB.

## The time step

We ran the two decks alone with a 0.5 ns largest step and compared the fitted errors with it. The
tt rows compare decks of one layout (the held run carrying the unit weights, an attempt below). The
ff_hot and ss_cold rows compare the committed bench before and after with the f25a2b9 decks at
0.5 ns.

| corner | largest step | step errors | input errors | b1 | unit weights (% of a unit) |
|---|---|---|---|---|---|
| tt | 1 ns | within 1.7 uV | within 1.3 uV | 3e-6 | within 0.0006 |
| tt | 5 ns | within 1.0 uV | within 1.0 uV | 2e-6 | within 0.002 |
| ff_hot | 1 ns (e0f0812) | 5.2 uV (code 6) | 3.7 uV (level 5) | 3e-6 | 0.023 (unit 2) |
| ff_hot | 5 ns (f25a2b9) | within 2.6 uV | within 2.6 uV | 4e-6 | 0.023 (unit 2) |
| ss_cold | 1 ns (e0f0812) | within 1.0 uV | within 1.1 uV | 4e-7 | within 0.0014 |
| ss_cold | 5 ns (f25a2b9) | 2.7 uV (code 2) | within 1.9 uV | 5e-6 | within 0.0004 |

A run with reltol=1e-5 at 1 ns agreed with the 0.5 ns run within 0.6 uV on the step and input
errors. What moves with the step is mostly a constant drift of x1 of 2 to 4 uV a cycle, which goes
into int1_g0. The step error at code 8 at ff_hot read 45.5 uV with 1 ns, 46.4 uV with 5 ns and
45.3 uV with 0.5 ns, so the spread from 23 to 105 uV in `ci_run_time.md` does not hold for the
committed bench.

The edges set the accuracy. With chgtol=1e-12 the decks took half the iterations, but the step
errors moved by up to 18 uV and the unit weights by up to 0.048% of a unit. With the default
chgtol=1e-14 they took 1.48 times the iterations, and the step and input errors stayed within
1.9 uV of chgtol=1e-13 at 5 ns and the unit weights within 0.006% of a unit.

## What did not pay

Each change below was made to the two decks run alone at tt, against 250 s and 59,343 iterations
for the decks as committed at f25a2b9.

| change | both decks at tt | dropped because |
|---|---|---|
| reltol=1e-3 | 131 s | step errors moved by up to 26 uV, unit weights by 0.037% of a unit |
| chgtol=1e-12 | 144 s | step errors moved by up to 18 uV, unit weights by 0.048% |
| chgtol=2e-13 | 204 s, 27% fewer iterations | step errors moved by up to 7 uV, c by 3e-4 |
| three warm-up cycles in place of five | 5% less | step and input errors moved by up to 10 uV |
| two warm-up cycles, .ic on vcmi and the top plates | 11% fewer iterations | step and input errors moved by up to 22 uV |
| unit weights at the end of the held run | 3 cycles less | weights moved by up to 0.009% of a unit |
| 2 ns largest step | 8% less than 1 ns | step_error_0 moved by 4 uV, a unit weight by 0.02% |

The warm-up follows vcmi. The first p1 lifts it by about 0.1 V, and it settles over about 1 us,
still falling by 0.5 mV a cycle after ten cycles. An .ic of 5/12 of vcm on vcmi and on the top
plates of int1 and int2 did not change that. At the end of the held run the unit weights carry a
trend over the eight units that they do not have after the walk, and an extra settling cycle made
no difference to it.

## Open

- The aim of 170 CPU s for both decks is not reached. The decks take 223 to 240 s at the load of
  the before runs.
- The model figures are not held to 0.15 dB everywhere. The single ss_cold run reads the worst
  harmonic 0.29 dB lower, and the means over 21 runs move by 0.42 dB there and by 0.20 dB in the
  dynamic range at tt. Draw 11 stays within 0.13 dB.
- At ff_hot the unit weights of both the 1 ns and the 5 ns runs lie 0.023% of a unit from the
  0.5 ns run, so their resolution there is coarser than 0.005%.
- Only draw 11 of the mismatch draws was run.
