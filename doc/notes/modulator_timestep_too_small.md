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

## Cause and fix at ff_hot

The stop is a Newton overshoot in the comparators' SR hold (xms1 to xms8) a fraction of a
nanosecond into a pl edge. The kit's PSP model, compiled through OSDI, has no Newton limiting, so an
iteration can run a node to 1e7 V and more, PSP then returns NaN, and ngspice retries every smaller
step from that non-finite solution until it gives up with "cause unrecorded".

The whole-modulator decks now force time points 0.2, 0.4, 0.8 and 1.0 ns after each pl edge, with
two dummy pulse sources loaded by 1 Mohm whose corners sit there (`latch_breakpoint_lines` in
`benches/modulator.py`, from the bench's own pl timing). The solution is then close enough at each
latch step for Newton to converge. The decks also use KLU and a 20 ns largest step, which cut the
CPU time, and keep reltol=1e-3, which overrides the configuration's 1e-4.

With that deck, on the schematic with junction areas from the kit's wrapper:
- modulator_dc at ff_hot, vin_fs = 0.3, ran all 289 cycles (1568 CPU s, error_pct 0.176);
- startup at ff_hot finished (7.50 uA, 7.0 mV, 337 CPU s);
- modulator_dc at tt, vin_fs = 0.3, ran all 289 cycles (1488 CPU s, about 298 time points a
  cycle, error_pct 0.176).

The same tt deck with the breakpoints but without KLU and with a 5 ns largest step stopped at
64.3 us, and the deck as it was before both changes stopped at 0.49 us. The breakpoints alone are
therefore not a complete remedy, and the time grid still matters. The full sign-off run is the
record of every corner and point (README).

## Trapezoidal integration and a looser charge tolerance

To cut the CPU time of a whole-modulator run, `modulator_dc` was run with method=trap and
chgtol=1e-13, then with each of the two alone, at vin_fs = 0.3 (tt, ss_cold, ff_hot) and at
ff_hot with vin_fs = 0.5. Every other option and the pl breakpoints were kept.

| options | tt, 0.3 | ss_cold, 0.3 | ff_hot, 0.3 | ff_hot, 0.5 |
|---|---|---|---|---|
| gear (README run) | 2075 s | 2002 s | 2122 s | 2156 s |
| trap, chgtol=1e-13 | stopped in cycle 149 | stopped in cycle 27 | stopped in cycle 273 | stopped in cycle 71 |
| trap | 1965 s | 2242 s | 1888 s | stopped in cycle 139 |
| gear, chgtol=1e-13 | not run | stopped in cycle 46 | not run | not run |

Each stop was "timestep too small" 1.2 to 1.8 ns after a pl rise, which is 0.2 to 0.8 ns past the
last forced time point, while the latches regenerate. The last steps taken there were 0.13 to
0.24 ns. With trap and chgtol=1e-13 a run has about 165 time points a cycle instead of about 290,
and at the rate it ran a whole run would have taken about 1500 s. Trap alone took about as long as
gear where it finished. The decks kept gear and the default chgtol until the damped trapezoidal
setting of `modulator_cpu_time.md`, which also forces time points through the latch regeneration.

Trap also rings. With chgtol=1e-13 the steps in the quiet part of p1 and p2 reach 20 ns, and x1 and
y then alternate from one time point to the next for 100 ns and more. At ff_hot the x1 point next
to the 125 ns sample lies off the line through its neighbours by 110 uV (median over cycles 32 to
272) and by up to 460 uV. A 48-cycle gear deck at the same corner gives 5 uV and 11 uV, and trap
with the default chgtol 28 uV and 85 uV.
