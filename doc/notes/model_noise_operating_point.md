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
