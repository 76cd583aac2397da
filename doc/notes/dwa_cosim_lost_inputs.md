# Comparator bits lost in d_cosim

In the whole-modulator transient on the schematic (benches/modulator.py), the logic's outputs disagreed with each other. A period read code 8 while sel was 11001111, so only six units were selected, and some sel bits never rose.

The cause is in ngspice's d_cosim. It runs the Verilator model only on accepted analog steps and replays the input events queued in the step. When one of them changes an output, it truncates the step and discards the rest of the queue, while its own record of the inputs already holds the new values, so those changes are never delivered. The eight comparator outputs change a few hundred ps apart after pl rises, and the first RTL had a combinational path from d to code and sel. Every decision with more than one changing bit therefore lost bits.

We reproduced it without the analog blocks by giving the comparator words of tests/cases/dwa_cosim.cir staggered edges (each bit 200 ps after the one below) and running the first RTL, clocked by pl, at 1.2 V. At 300 ns the first period read code 1 with two units selected against code 3, and the third read code 8 with seven units selected.

The fix is a fully synchronous interface. The code, the selection and the pointer are registers loaded at the falling edge of p1 (150 ns), 15 ns after the comparators have settled, and no input reaches an output without a register. The same staggered deck now passes at 1.08, 1.2 and 1.32 V, and it fails on the first RTL. The logic's clock pin is now p1 instead of pl.
