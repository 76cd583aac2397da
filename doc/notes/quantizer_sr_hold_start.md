# Quantizer bench stopped before the first pl edge

At the ff crossing (85 C, 1.08 V, bcs passives) the quantizer bench stopped on ngspice's "timestep
too small" 7.9 ns into its first transient, before any pl edge, with vrefp named as the trouble
node. The operating point printed in the log showed why. With pl low both inputs of every SR hold
are high, and the operating point had left all eight holds at their metastable midpoint (q and qb
at 0.53 V, 0.58 mA from the supply). A few ns into the transient the holds resolved, and the same
PSP Newton overshoot as at the pl edges stopped the run. The breakpoints after the pl edges do not
reach that point.

The bench now sets q = 0 in each comparator with .ic, so the operating point starts every hold in a
defined state and the circuit is unchanged. The first decision comes at the first pl edge, 130 ns
into p1, so the starting state never reaches a trip point. With this and the comparator of
`comparator_mismatch.md` the crossing run finished with a worst trip error of 16.25 mV and a preamp
common mode of 374.3 mV (`signoff sim crossings/crossings.toml quantizer --corner ff_hot_low -j 1`,
schematic, about 185 CPU s). We did not rerun the old comparator with the .ic alone.
