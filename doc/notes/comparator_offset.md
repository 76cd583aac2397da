# Comparator offset

The first comparator had 3.5 um² input devices (5/0.7 um), preamp loads at L = 3 um and StrongARM inputs of 4/0.13 um. We ramped one comparator by 1 mV per period between ideal inputs around 0.375 V, with the kit's mos_tt_mismatch models at tt (ngspice, schematic, a deck outside the project benches). Seeds 101 to 130 gave an offset sigma of 4.2 mV against the 2.8 mV budget. An estimate from the device areas put the loads and the latch together at about as much as the input pair.

Doubling the input area (7/1 um) and taking the loads to L = 6 um reduced it only to 3.4 mV over seeds 101 to 120. The cross-coupled load ratio had been lowered to 0.5 at the same time, so the preamp gain fell to about 3 and the latch offset showed through. The present sizing keeps the loads at L = 6 um with a ratio of 0.67, which gives a gain near 4, and moves the latch inputs to 8/0.26 um. The same deck then gives a sigma of 2.3 mV over seeds 101 to 130.

The larger input devices add gate capacitance on the summing nodes. The measured g fell from 0.118 to 0.105 at tt, and the ladder unit was resized to match. g also moves more with the capacitor corner now (0.109 at ss_cold, 0.100 at ff_hot). The outer trip points move in by up to 21 mV in y units at ss_cold and out by up to 27 mV at ff_hot, well inside the 75 mV half step. These figures come from `signoff sim signoff/tailorsigma.toml quantizer` on the schematic.
