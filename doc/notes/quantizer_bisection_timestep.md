# Quantizer bisection stopped at pl edges

The bisection version of `benches/quantizer.sp` runs nine short transients at reltol=1e-3. At
ff_hot the first of them stopped on ngspice's "timestep too small" at 1.6001 us, 0.3 ns after the
pl rise of the fifth cycle, and a later pass stopped the same way in its first cycle. ngspice named
vrefp as the trouble node. This is the Newton overshoot in a regenerating latch that also stopped
the whole-modulator runs, because the kit's PSP has no Newton limiting.

We added the dummy breakpoint sources that the modulator decks use, whose corners force time
points 0.2, 0.4, 0.8 and 1 ns into every pl edge. All nine passes then finished at ff_hot. In a
mismatch run at ss_cold, seed 9 still stopped at 2.5788 us, about 2.4 ns after the source's pl
rise, where the slower clock buffer and latch fire at that corner. A third source with corners
1.5, 2, 2.5 and 3 ns into every pl rise let that run finish, as did cshunt=1e-16 on its own. Both
gave the same trip points, and we kept the breakpoints because they leave the circuit unchanged.

With the three sources the worst trip errors are 2.75 mV at tt, 20.25 mV at ss_cold and 24.75 mV
at ff_hot (`signoff sim signoff/tailorsigma.toml quantizer --corner CORNER --samples 0`,
schematic). A transient that still stops voids the run, because the bench prints no figure then.
