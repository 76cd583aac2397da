# DAC reference switches on p2

The reference switches of each DAC unit are driven by a NAND of the unit's selection and p2d, and
p2d falls 3 ns after p2, so they open after the p2 top-plate switches. A slip that feeds p2 to those
NAND gates in place of p2d (tests/faults/dac_reference_on_p2.patch) was planted to show that
`dac_gain` catches a reference switch that opens too early. It does not: the row read 0.068% at tt
and 0.060% at ss_cold with the slip, as without it, and the turn-off share stayed under 0.02%.

A deck made from the `dac_gain` run at tt with the slip in place (outside the project benches, one
k = 8 cycle, 10 ps steps) shows why. p2 crosses 0.95 V, where the top-plate NMOS with its source near
0.6 V is off, 44 ps before it crosses 0.6 V, and the NAND output that drives the PMOS reference
switch crosses 0.6 V 81 ps after that. The references therefore still open about 0.12 ns after the
top plates, whose charge is then held, so their turn-off charge cannot reach Cf1. On the
schematic int1 of that time the slip did no measurable harm, and the fault was listed as not
caught.

On the extracted int1 with the wider OTA1 cascodes (doc/notes/dac_gain_ff_hot.md) the slip does
show, though weakly: dac_gain reads 0.089% at tt with it against 0.085% without, and 0.110% at
ff_hot against 0.095%, where it fails the row (`signoff sim signoff/tailorsigma.toml dac_gain`
on a patched copy and on the clean tree, after `make extracted`). The margin is small, because the
references still open after the top plates. Each of these runs is one deck at one corner.

The hazard of the plan's review is real when the order is reversed. With the two p2 phases swapped
at int1 (the DAC on p2 and the top-plate switches on p2d, tests/faults/dac_p2_phases_swapped.patch)
the references open 3 ns before the top plates, and `dac_gain` reads 1.37% at tt, with a turn-off
share of 1.44% (`signoff sim signoff/tailorsigma.toml dac_gain --corner tt` on a patched copy,
schematic int1), and 0.98% on the extracted int1 of the sign-off. That fault fails the row by a
wide margin.
