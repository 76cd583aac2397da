# Whole-modulator runs stopped at pl edges

The first 289-cycle runs of `modulator_dc` stopped with ngspice's "timestep too small" in three of
six cases: at tt with vin_fs = 0.5 (after 27 and after 110 cycles, in two runs) and at ff_hot with
vin_fs = 0.3 (after 7 to 11 cycles, in each of three attempts with a 5, 4 and 3 ns largest step).
Every stop fell within 0.5 ns of a pl source edge, where the comparator latches fire or reset.

The same deck stopped at the same time point when run again, so the stop is deterministic for a
given time grid, but a change of stop time or step moved it. A grid change alone did not help at
ff_hot. The latch tail and cross-coupled nodes carry only junction capacitance, and the PSP charge
model there gave the step control nothing to hold on to.

We added `cshunt=1e-16` to the modulator decks, which puts 0.1 fF on every node. This is two orders
below the wire loads of the schematics. The ff_hot deck that stopped at 2.43 us then ran past that
point, and every run at tt and ss_cold in the sign-off run finished. The ff_hot runs still stop,
after 18 to 110 cycles, and a second attempt with a 4 ns step stopped as well at every ff_hot point,
so the bench runs each deck once and the ff_hot rows are listed in `signoff/pending`. The start-up
bench stops the same way at ff_hot after 6 us. The cause at ff_hot is not found yet; cshunt=1e-15,
maxord=2, trtol=1 and trapezoidal integration did not remove it in a reduced set of runs.
