# Noise deck operating point under mismatch

## Failure
In the sign-off run of 3241e1c's model bench, 5 of the 20 seeded samples at tt gave no figure, so
harmonic_dwa had 15 values. All five stopped in the static .noise deck of int1
(`benches/model_blocks.py`, `noise_deck`):

- Samples 5, 6, 11 and 14: the operating point of the p1 (sampling) .noise analysis did not
  converge. gmin stepping, source stepping and the transient operating point all failed, and the
  deck found no plot `noise3`.
- Sample 17: the p2 operating point converged with the common mode of x1 at 0.549 V, 51 mV below
  vcm, outside the ±50 mV window that the deck requires, so the bench stopped.

## Cause
The deck closes both OTA1 loops at DC through 1e9 H inductors, so the operating point solves a
loop of very high gain with the kit's PSP, which has no Newton limiting. With the node shunt at
1e12 ohm the solution depends on the draw and on the start: run alone at tt with the same headers
and netlist (the model bench's deck, seeds 1 to 20), the common mode of x1 came out anywhere from
0.549 to 0.732 V for some draws, against 0.595 to 0.615 V for the others. A `.nodeset` of five
nodes, a `.nodeset` of every node from the nominal operating point, and more gmin and source steps
each mended some draws and broke others.

## Fix
- The node shunt is 1e10 ohm (the dac_weights and integrator decks use the same). It is
  noiseless; at tt it moves the in-band estimate from 7.069e-10 to 7.097e-10 V2 (0.4%).
- The p2 operating point is solved first, and the p1 analysis starts from it.
- The bench tries the deck with 1e10 ohm, and if its operating point fails or lies outside the
  window (x1 within 10 mV of zero, its common mode within 50 mV of vcm), again with 1e12 ohm.
  The figure `noise_start` says which start gave the estimate.

Run alone at tt over seeds 1 to 20: the 1e10 start converged inside the window for 18 draws
(seed 7 failed, seed 13 converged at 0.732 V); the 1e12 start with the p2 point first converged
inside the window for seeds 7 (0.606 V) and 13 (0.616 V), and failed for 6, 11, 14 and 17. So
each of the 20 draws has a start that works. The nominal decks at tt, ss_cold and ff_hot converge
at the first start. These were runs of the deck alone, whose logs are not kept; the sign-off
run's model bench is the record.

## Failed first starts that ran for minutes

In the clean-clone CI run of a1631e2 four draws took their estimate from the second start: draw
20 at tt and draws 1, 12 and 16 at ff_hot. Their first start cost about 100 to 410 CPU s, because a
failed operating point went on to ngspice's transient operating point, which ran for about
75 s and failed, and the deck then tried the same again for each of its other analyses. Rerun with
the deck as committed and the header and netlist of that run, ff_hot draw 1's first start took
288 CPU s: gmin and source stepping had failed after 12 s, and each of the three transient
operating points took 75 to 100 s. No start that gave an estimate in that run used the transient
operating point.

The bench now stops every start but the last at ngspice's line "Transient op started" and goes
on to the next start; the last start keeps the whole fallback. On the same headers and netlists,
tt draw 20 and ff_hot draw 1 spent 38 and 27 CPU s on noise in place of 415 and 271, with the
same second start and the same figures to the last digit (`/tmp/exp3/m_tt_sample_20`,
`/tmp/exp3/m_ff_hot_sample_1`; runs of benches/model.py outside signoff).

In the clean-clone CI run of c6f0ce0 the same four draws took their estimate from the second start
and spent 11 to 27 CPU s on noise; no run spent more than 30 CPU s on it.
