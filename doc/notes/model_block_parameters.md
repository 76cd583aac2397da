# Block simulations for the model's parameters

`benches/model_blocks.py` is the command bench `model_blocks`. At the corner and seed that signoff
gives it, it runs four short ngspice decks on the extracted int1 and the schematics of the other
blocks. It prints every figure and writes the parameter file of the real-number model
(`$SIGNOFF_DIR/model_params.txt`, or the path given as its argument). A key whose simulation fails
voids the run, and no key has a default.

| deck | what it gives |
|---|---|
| int1, int2 and the summer, 22 cycles and 12 unit-weight cycles, then 19 held cycles | b1, int1_g0..3, step_error_0..8, input_error_1..7, c, int2_g0..3, a0..a2, unit_p_1..8 and unit_n_1..8 (unit i + 1 is sel i, each side's mean 1) |
| `benches/quantizer.sp`, six bisection passes | trip_1..8 in volts of u |
| int1 .noise, p1 and p2 held by DC levels | noise_rms_v |

## Conventions

- The integrator deck (the walk) holds u at -0.24 V for eight cycles and at +0.24 V for nine after
  five warm-up cycles at code 4. The codes walk x1 over +-0.12 V, and x2 follows from -0.12 to
  +0.2 V. int2 and the summer are fitted on these cycles. The unit-weight cycles follow.
- A second deck (the held run) holds u on the DAC level of code k with the DAC at code k, for k = 7
  down to 1, two cycles each after five warm-up cycles on the first level. The two runs are
  apart because an OTA1 offset of a mismatch draw lets x1 creep by about a millivolt a cycle, and
  in one run of both sequences x2 integrated the creep to its rail. u changes in the p2 before a
  cycle.
- G1 and b1 come from the code-4 cycles, where the DAC puts no net charge on Cf1. b1 is the ratio
  of the update's slope in u to its slope in x1, so G1 keeps the leak and the curvature. The DAC
  level of each cycle uses the measured unit weights, so unit mismatch is not counted twice.
- What G1 leaves is fitted by least squares as step_error_k per code plus input_error_k on the
  seven held levels, straight between them and with no line in it, so that b1 keeps the input
  path's gain. Every code comes at two or more inputs, which keeps the two apart. The input error
  of the code-4 cycles is taken out of the G1 fit, and the two fits alternate until it settles.
- y is in volts of u, as the quantizer bench refers its trip points. a1 and a2 are the summing
  node's gains for x1 and x2 over its gain for u, so a0 is 1 by that choice of unit.
- Six bisection passes leave each trip point within 2 mV of its value in y units.

## Problems met

**A change of u moved x1 in p1.** The first sequence changed u in every cycle and read x1 late in
each p1. The code-4 fit then left 39 uV rms and a cubic term of 0.65 per V², and two cycles with the
same x1, u and code differed by 86 uV. On the extracted int1 a DAC bottom plate couples a few fF to
the other side's virtual ground, so the new u moves x1 by about 0.7 mV/V while vg floats in p1.
The loop's input hardly changes from one cycle to the next, so it never sees this. Reading x1
before the change of u left too little time for the sampling to settle. The sequence now holds u
for eight or nine cycles, and int1 is fitted only on updates whose two readings share one u.
The code-4 residual fell to 1 uV rms at tt.

**The static integrator droops in .noise.** With p2 held, the gate leakage of the p2 switches and
of the input pair into the virtual ground (tens of pA at tt) acts as a conductance to ground. Below
about 40 Hz it raises the noise gain of every source, and the leakage's own shot noise, integrated
on Cf1, rises as 1/f². In the loop that conductance takes away a negligible charge in one cycle. So
the estimate sorts the .noise generators by kind. Flicker is fitted as a power law from 2 to
24 kHz, where the slope is -1.00, and integrated over the band. Thermal noise is held to its floor
between 24 kHz and fs/2. Shot noise of the leakage is scaled by (2 pi f/fs)² to what one cycle
collects.

**The noise operating point failed at ss_cold.** The first deck set the DC paths from a first
operating point and altered them, and the operating point after the change did not converge at
ss_cold. Controlled sources that follow vcmi and vbload converge at every corner.

**KLU stalls the quantizer deck.** With `.options klu` the first bisection pass had not reached
240 ns after 15 CPU minutes, so the reused decks keep the default solver. The integrator deck uses
KLU and ran at every corner.

## Results

The figures below are from the first sequence, which had neither the held levels nor the input
error. Extracted int1 (parasitics "c", fingers merged), schematics of the other blocks, from
`signoff sim signoff/tailorsigma.toml model_blocks --corner CORNER -j 1` at commit 55a69fb. Figures
that are not keys are block figures of the same runs.

| key | tt | ss_cold | ff_hot |
|---|---|---|---|
| b1 | 0.49972 | 0.49974 | 0.49981 |
| c | 0.99629 | 0.99565 | 0.99553 |
| a1 | 4.0019 | 4.0035 | 4.0002 |
| a2 | 2.0009 | 2.0015 | 2.0003 |
| int1_g0 (uV) | -97.9 | -87.3 | -173.9 |
| int1_g1 | 1.00021 | 1.00006 | 1.00091 |
| int1_g2 (1/V) | 0.0012 | 0.0010 | 0.0039 |
| int1_g3 (1/V²) | -0.021 | -0.012 | -0.072 |
| int2_g0 (uV) | 11.9 | -12.7 | -14.9 |
| int2_g1 | 0.99844 | 0.99778 | 0.99824 |
| int2_g2 (1/V) | -0.0021 | 0.0030 | 0.0012 |
| int2_g3 (1/V²) | 0.0044 | -0.0015 | -0.0039 |
| step_error_0..3 (uV) | -14, -28, -24, -4 | -33, -36, -27, -13 | -120, -128, -90, -26 |
| step_error_5..8 (uV) | 41, 18, 38, 41 | -24, 27, 42, 49 | 109, 70, 153, 183 |
| trip_5..8 (mV) | 77, 227, 377, 527 | 73, 215, 357, 495 | 77, 231, 381, 523 |
| unit weights, largest deviation | 0.018% | 0.024% | 0.030% |
| noise_rms_v (uV) | 213 | 181 | 243 |
| int1 fit, rms (uV) | 1.1 | 0.7 | 3.7 |
| int2 fit, rms (uV) | 40 | 126 | 17 |

trip_1..4 are within 4 mV of the negatives of trip_8..5, as two 2 mV resolutions allow. With `--samples 2` at tt the two draws give
different unit weights (largest deviation 0.10% and 0.16%), trip points (trip_8 at 499 and 539 mV)
and int1_g0 (+37 and +47 uV), and the step errors stay within 19 uV of the nominal run.

## Noise

These are estimates from .noise, not from a noise transient. Input-referred in-band power in V²:

| term | tt | ss_cold | ff_hot |
|---|---|---|---|
| kT/C of the sampling (p1) | 4.2e-11 | 3.0e-11 | 5.6e-11 |
| OTA1 and p2 switches, thermal | 1.6e-10 | 1.1e-10 | 2.2e-10 |
| OTA1 flicker | 5.1e-10 | 3.8e-10 | 6.5e-10 |
| leakage shot noise | 2e-14 | 2e-15 | 2e-13 |
| total | 7.1e-10 | 5.1e-10 | 9.2e-10 |

At ff_hot the thermal terms add to 2.8e-10, inside the 3.43e-10 of the architecture's budget. The
flicker is 6.5e-10 against the 3e-10 that the budget holds it to. The static p2 network also
counts the virtual ground's own capacitance, whose charge is sampled in both phases in the loop,
so the OTA terms read somewhat high.

## Cost

CPU seconds of ngspice in the same runs:

| deck | tt | ss_cold | ff_hot |
|---|---|---|---|
| dac_weights | 123 | 133 | 131 |
| integrators | 114 | 98 | 124 |
| quantizer | 141 | 121 | 155 |
| noise | 8 | 6 | 4 |
| total | 386 | 359 | 413 |

The two seeded runs at tt took 352 and 359 s.
