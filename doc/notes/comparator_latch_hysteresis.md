# Comparator hysteresis from the SR latch

The first quantizer run on the schematic (ngspice, benches/quantizer.sp at tt with a coarse 30 mV ramp) put every trip point 15 to 85 mV above its threshold in y units. A single comparator with an ideal ramp on its inputs showed why. The preamp output had to reach about +21 mV before the latch reported a 1 after a run of 0 decisions, while the preamp itself was balanced within 1 mV of the input.

The NOR SR latch hung directly on the StrongARM outputs o1 and o2. Each NOR input sees a PMOS whose source is either held at vdd or left floating, depending on the state held in the latch, so the output that had lost the previous decision carried more capacitance and lost again. This is a hysteresis of about 20 mV at the latch input, or about 2.5 mV at the comparator input.

We now buffer o1 and o2 with two equal inverters, which are low in every reset phase, and hold the decision in a NAND latch behind them. The same single-comparator run then switched at 1.4 mV of preamp output, and the following quantizer run at tt (`signoff sim signoff/tailorsigma.toml quantizer --corner tt`, schematic, with the first preamp sizing) put all eight trip points within the 3 mV resolution of the bench.
