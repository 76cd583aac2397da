# Whole-modulator run time

A `modulator_dc` run simulates 289 cycles of the whole modulator on transistors, about 707 MOS and
the DWA logic as a d_cosim model. Nearly all of its CPU time is PSP evaluation, so it goes with the
number of Newton iterations. With gear at reltol=1e-3 and the default chgtol a run needed about
1,580 iterations a cycle, and it took 3294 CPU s at ss_cold, vin_fs = 0.3 (`/tmp/runs/mdc_ss`,
the gear deck as it was before this change, on int1 with its input reservoir; e0f0812, a revision
that did not land) while this machine ran six to eight simulations at a time.

## Cause

Gear held the step to 15 to 30 ps in every clock ramp, because the charge term of the truncation
error control is set by chgtol on the small switching nodes. About 80 points a cycle were rejected
on truncation error on top of about 320 accepted ones. Trapezoidal steps with chgtol=1e-13 need
about half the iterations, but plain trapezoidal steps ring on x1 and the summing node, and some
runs stopped 1.2 to 1.8 ns after a pl rise (`modulator_timestep_too_small.md`).

## Fix

The whole-modulator decks (`modulator_dc`, `power` and `startup`) now run
`method=trap xmu=0.3 chgtol=1e-13 reltol=1e-3`, with trtol=7 and KLU as before:
- xmu=0.3 damps the trapezoidal rule, so the steps of up to 20 ns in the quiet parts of p1 and p2
  no longer ring;
- two more dummy sources force time points every 0.25 ns from 1.25 to 3 ns after each pl rise,
  on top of the points 0.2, 0.4, 0.8 and 1 ns after each pl edge. The trapezoidal step doubles
  after every forced point and is then held to 0.1 ns while the latches regenerate.

With points only every 0.5 ns from 1.5 to 3 ns (as `benches/quantizer.sp` has them), the ff_hot
run at vin_fs = 0.5 stopped with "timestep too small" at 29.448 us, in cycle 90, when a 0.2 ns step
was tried 1.2 ns after the pl rise (`/tmp/h_mdc/c1_ff05_stopped`). The ff_hot run at 0.3 finished
with that setting in 1535 CPU s (`/tmp/h_mdc/c1_ff03`), with b1_error_pct 0.250 and c_error_pct
0.424, as in the run with the committed deck below.

A 4-cycle deck takes the same steps through the supply ramp as a whole run, so we ran the first
four cycles of all twelve `modulator_dc` points (tt, ss_cold and ff_hot at vin_fs = -0.5, 0, 0.3
and 0.5) with the committed setting, and none stopped (`/tmp/h_mdc/ramp_*`).

## Accuracy

On 24-cycle decks at ff_hot, vin_fs = 0.3, the per-cycle change of x1 was compared with gear at
reltol=1e-4 (`/tmp/h_mdc/r24_ff`) over the cycles before the codes part:

| setting | run | CPU s | iterations a cycle | largest x1 step error | gain and offset of the error |
|---|---|---|---|---|---|
| gear, reltol=1e-4 (reference) | r24_ff | 535 | 3006 | | |
| gear, reltol=1e-3 (before) | b24_ff | 281 | 1578 | 0.015 mV | +0.003 %, -6 uV |
| trap, xmu=0.3, chgtol=1e-13 | t24_ff_c1 | 130 | 727 | 0.072 mV | -0.013 %, -40 uV |

A 40 uV offset on the x1 step is 80 uV at the input, or 0.013 % of full scale, against the
0.098 % step of error_pct. The fitted c over the same cycles is 0.427 % low at reltol=1e-4,
0.301 % low with gear at 1e-3 and 0.444 % low with the damped trapezoidal rule, so the new
setting is the closer of the two. These decks had the 0.5 ns points after the pl rise.

At ss_cold the codes part in the third cycle, so only the fits can be compared. On 20-cycle
decks at vin_fs = 0.3, fitted over cycles 5 to 19, c is 1.37 % low at reltol=1e-4
(`/tmp/h_mdc/r20_ss`), 2.42 % low with gear at 1e-3 (`/tmp/h_mdc/b20_ss`, 1459 iterations a cycle)
and 1.12 % low with the committed setting (`/tmp/h_mdc/t20_ss`, 730 iterations a cycle), and b1
is 0.21 % low in all three. This is why c_error_pct at ss_cold drops from 2.11 % to 0.98 % in the
full runs below. The gear deck overstated it.

## Results

Every run below is a single `signoff sim signoff/tailorsigma.toml modulator_dc --corner CORNER
--at vin_fs=VALUE`, with int1 extracted and the other cells from their schematics, run while the
machine carried six to eight simulations. The before run is the gear deck as it was before
this change (e0f0812, a revision that did not land).

| point | run | CPU s | points a cycle | error_pct | end_corrected_pct | b1_error_pct | c_error_pct | a2_ratio_error_pct | decision_errors | unit_spread | selection_errors |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt, 0.3 | /tmp/h_mdc/f_tt03 | 1776 | 199 | 0.078 | 0.0194 | 0.230 | 0.47 | 0.044 | 0 | 1 | 0 |
| ss_cold, 0.3, before | /tmp/runs/mdc_ss | 3294 | 324 | 0.078 | 0.0228 | 0.203 | 2.11 | 0.047 | 0 | 1 | 0 |
| ss_cold, 0.3 | /tmp/h_mdc/f_ss03 | 1727 | 191 | 0.117 | 0.0232 | 0.209 | 0.98 | 0.006 | 0 | 1 | 0 |
| ff_hot, 0.3 | /tmp/h_mdc/f_ff03 | 1842 | 199 | 0.078 | 0.0125 | 0.250 | 0.43 | 0.003 | 0 | 1 | 0 |
| ff_hot, 0.5 | /tmp/h_mdc/f_ff05 | 1776 | 200 | 0.098 | 0.0503 | 0.240 | 0.42 | 0.036 | 0 | 1 | 0 |

error_pct moves in steps of 0.098 % over a 256-cycle record, and the two ss_cold runs are two
such steps apart, which the end-corrected error (0.0228 % and 0.0232 %) shows to be the state of
x1 at the ends of the record.

The CPU time about halves where the gear deck and the new one were run beside the same load. The
clean-clone run of 0927afa, before int1's input reservoir and with eight runs at a time, took
2002 to 2156 s with the gear deck, so its figures are no measure of the cut:

| run | gear deck | now |
|---|---|---|
| modulator_dc, ss_cold, 0.3 | 3294 s (/tmp/runs/mdc_ss) | 1727 s (/tmp/h_mdc/f_ss03) |
| modulator_dc, tt, 0.3 | 2075 s (0927afa) | 1776 s (/tmp/h_mdc/f_tt03) |
| modulator_dc, ff_hot, 0.3 | 2122 s (0927afa) | 1842 s (/tmp/h_mdc/f_ff03) |
| modulator_dc, ff_hot, 0.5 | 2156 s (0927afa) | 1776 s (/tmp/h_mdc/f_ff05) |
| 24 cycles, ff_hot, 0.3 | 281 s (/tmp/h_mdc/b24_ff) | 130 s (/tmp/h_mdc/t24_ff_c1, 0.5 ns points) |
| 20 cycles, ss_cold, 0.3 | 246 s (/tmp/h_mdc/b20_ss) | 126 s (/tmp/h_mdc/t20_ss) |
| startup, ff_hot | 769 s (/tmp/h_mdc/b_start_ff) | 406 s (/tmp/h_mdc/f_start_ff) |

The start-up run at ff_hot finished with 7.50 uA and a common-mode error of 33.6 mV (at most
50 mV), against 7.50 uA and 33.8 mV with the gear deck. The gear start-up run was made outside
`signoff`, from the same header and netlists, with the gear bench of e0f0812.

x1 and the summing node do not ring. We took the last time point before the 125 ns sample of x1
(and the 128 ns sample of the summing node) and its distance from the line through its two
neighbours, over cycles 32 to 272:

| run | x1, median | x1, largest | summing node, median | summing node, largest |
|---|---|---|---|---|
| tt, 0.3 (/tmp/h_mdc/f_tt03) | 0.3 uV | 1.1 uV | 2.1 uV | 12.1 uV |
| ss_cold, 0.3, gear (/tmp/runs/mdc_ss) | 6.2 uV | 19.7 uV | 15.6 uV | 84.9 uV |
| ss_cold, 0.3 (/tmp/h_mdc/f_ss03) | 2.0 uV | 4.9 uV | 9.7 uV | 34.6 uV |
| ff_hot, 0.3 (/tmp/h_mdc/f_ff03) | 0.3 uV | 3.9 uV | 1.0 uV | 14.9 uV |
| ff_hot, 0.5 (/tmp/h_mdc/f_ff05) | 1.2 uV | 2.0 uV | 1.6 uV | 6.2 uV |

Plain trapezoidal steps with chgtol=1e-13 gave 110 uV and 460 uV on x1 at ff_hot
(`modulator_timestep_too_small.md`).

## Where the time goes now

Accepted time points a cycle, cycles 8 to 288 of the two ss_cold runs at 0.3:

| part of the cycle | gear (/tmp/runs/mdc_ss) | now (/tmp/h_mdc/f_ss03) |
|---|---|---|
| pl rise, 0 to 3 ns | 50 | 58 |
| pl rise, 3 to 6 ns | 5 | 8 |
| pl fall, 0 to 1 ns | 21 | 20 |
| pl fall, 1 to 5 ns | 22 | 12 |
| clock ramps of p1, p1d, p2 and p2d | 63 | 23 |
| 1 to 6 ns after those ramps | 124 | 43 |
| rest | 39 | 28 |
| total | 324 | 191 |

The step is no longer set by truncation error. After each of the 30 breakpoints of a cycle it
restarts at a tenth of the distance to the next one and at most doubles from point to point. The
pl edges, where the comparator latches and SR holds switch, now take half of the points and the
clock edges most of the rest. A further cut has to remove breakpoints or cycles.

## Not used

- reltol=2e-3 took 10 % fewer iterations with the same x1 error (`/tmp/h_mdc/t24_ff_r2`), but
  the ss_cold run stopped at 0.777 us, during the supply ramp, where nodes of int1's OTA
  (xota_gcp, xota_gcn) moved by 0.2 V in a 20 ns step (`/tmp/h_mdc/r2_ss03_stopped`).

## Forced points rearranged

A second set of 24-cycle decks at ff_hot, vin_fs = 0.3, built by `deck()` and judged against the
gear reference at reltol=1e-4, tried to force the small steps through the latch regeneration
without the restart at every forced point. None cut the iterations, so the deck is unchanged.

| setting | CPU s | iterations a cycle | points a cycle |
|---|---|---|---|
| committed deck | 170 | 750 | 198 |
| abstol=1e-9 | 171 | 728 | 199 |
| smooth dummy that holds the step by truncation error from 130 to 133 ns, in place of the 0.25 ns points | 178 | 754 | 188 |
| the same dummy through the pl fall as well, in place of its forced points | 177 | 839 | 202 |
| XSPICE square source forcing a point every 0.1 ns from 131 to 133 ns | 155 | 755 | 188 |
| the same from 130 ns, without the points 0.2 to 0.8 ns after the pl rise | 168 | 847 | 203 |

Every deck kept the x1 error (largest per-cycle step error 0.072 to 0.075 mV) and the fitted b1
and c of the committed one, and none stopped. The short steps of a restart chain converge in two to
three iterations, while steady 0.1 ns steps through the regeneration take about four, so fewer
points did not mean fewer iterations. Over cycles 17 to 19 the iterations split into about 26 %
at the pl rise (130 to 133 ns), 26 % in the six clock ramps, 13 % at the pl fall and 35 % in the
settling and quiet parts, so no single region holds a cut of a third. That has to come from fewer
devices or fewer cycles. These decks ran while the machine carried eight to nine simulations.
