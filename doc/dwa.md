# DWA logic

The DWA logic takes the eight comparator decisions d1 to d8 and tells the DAC which units go to vrefp in the coming p2. It counts the ones in the comparator word, so a bubble still gives the right code k, and it selects the k units that follow a 3-bit pointer. The units ptr, ptr+1, ..., ptr+k-1 (modulo 8) are selected, and the pointer then moves on by k. Every unit is thus used equally often, and the mismatch of the unit capacitors is shaped by a first-order high-pass.

The logic is fully synchronous. The code, the selection and the pointer are registers clocked on the falling edge of p1, and every output is taken straight from a register. Active-low rst_n clears all three asynchronously.

| register | width | at the falling edge of p1 | rst_n = 0 |
|---|---|---|---|
| code_q | 4 | k | 0 |
| sel_q | 8 | k units from the current pointer | 0 |
| pointer | 3 | (pointer + k) mod 8 with dwa_en = 1, 0 with dwa_en = 0 | 0 |

Code 8 selects every unit and leaves the pointer where it is. The first p1 fall with dwa_en low still rotates by the pointer it finds, and from the second one on the DAC gets a plain thermometer from unit 0, which is the mode for the spectrum without DWA.

## Why the outputs are registered

d_cosim runs the Verilator model only on accepted analog steps. When an input change in a step makes an output change, it truncates the step and drops the input events still queued in it, while its own record of the inputs already holds the new values, so those changes never reach the model. The comparator bits arrive a few hundred ps apart after pl rises, and with a combinational path from d to the outputs the later bits were lost. The interface therefore has no combinational path from any input to any output. A change on d never produces an output, and the registers sample d at the p1 fall, about 15 ns after the last comparator has settled. doc/notes/dwa_cosim_lost_inputs.md records the case.

The same hazard remains for an input event that shares an analog step with the p1 fall or with rst_n. dwa_en and rst_n must therefore not change within a few ns after the p1 fall.

## Ports

The module has one input vector and one output vector, because ngspice's vlnggen reorders scalar ports when it builds the d_cosim library.

| bit of in_word | signal | bit of out_word | signal |
|---|---|---|---|
| 10 | dwa_en | 11 | code[3] |
| 9 | rst_n | 10 | code[2] |
| 8 | p1 | 9 | code[1] |
| 7 | d8 | 8 | code[0] |
| 6 | d7 | 7 | sel7 |
| 5 | d6 | 6 | sel6 |
| 4 | d5 | 5 | sel5 |
| 3 | d4 | 4 | sel4 |
| 2 | d3 | 3 | sel3 |
| 1 | d2 | 2 | sel2 |
| 0 | d1 | 1 | sel1 |
| | | 0 | sel0 |

d_k is 1 when y exceeds the threshold Vref (2k - 9)/8, and sel_i = 1 puts unit i of the p side at vrefp (and unit i of the n side at vrefn).

## Circuit interface

The subcircuit dwa_logic (circuits/dwa_logic.sp) wraps the RTL for ngspice.

    .subckt dwa_logic d1 d2 d3 d4 d5 d6 d7 d8 p1 rst_n dwa_en sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 code0 code1 code2 code3 vdd vss

| port | direction | note |
|---|---|---|
| d1 ... d8 | in | comparator outputs, 0/vdd |
| p1 | in | clock, the registers load at its fall |
| rst_n, dwa_en | in | 0/vdd |
| sel0 ... sel7 | out | unit selection to int1 |
| code0 ... code3 | out | k, code0 is the least significant bit |
| vdd, vss | supply | levels are taken against vss |

Each input passes an adc_bridge with in_low = 0.4 vdd and in_high = 0.6 vdd, and each output a dac_bridge with out_high = vdd, both from the deck's .param vdd, so the logic levels follow the corner's supply. The bridges and the d_cosim model keep their default 1 ns delays. A level between the two thresholds is unknown to the bridge, and the Verilator model ignores it and keeps the last value.

The d_cosim model line is kept out of the subcircuit in circuits/dwa_model.sp:

    .model dwa_cosim d_cosim(simulation="$ROOT/build/dwa/dwa.so")

A signoff deck includes both files, and signoff replaces $ROOT with the project root in the deck and in the files that it includes:

    .include circuits/dwa_logic.sp
    .include circuits/dwa_model.sp

A script that writes its own deck must replace $ROOT itself, or write the same .model line with the absolute path of build/dwa/dwa.so. The library is built by `make dwa_cosim` and must be rebuilt after every change to rtl/dwa.sv.

Note that ngspice does not stop when the library is missing. It prints "Cannot open shared library" and "d_cosim failed to load simulation binary", finishes with exit code 0 and leaves every output low, which reads as code 0 with no unit selected. A bench that uses the logic must therefore fail on those messages or on a code that never changes.

## Timing

Times are in ns from the rise of p1, in a period of 325.52 ns.

| event | time |
|---|---|
| comparators decide at pl rise | 130 |
| d settled | 135 |
| d and dwa_en sampled at p1 fall | 150 |
| outputs at mid-level | 152.7 |
| p2 | 162.8 to 313 |
| p2d falls | 316 |
| outputs change at the next p1 fall | 475.5 to 478.2 |

The outputs are valid from one p1 fall until the next, so the selection is stable through p2 and p2d with about 10 ns of margin before p2 rises and about 160 ns after p2d falls. The 152.7 ns figure is the sel0 and code0 crossing of vdd/2 in tests/cases/dwa_cosim.cir at 1.2 V, from the RTL through d_cosim and its bridges, not from the routed netlist. The routed netlist is timed separately by the flow, with its own budget of 10 ns at the slow corner.

## Verification

`make -s dwa_tb` runs two benches and prints their figures.

| bench | simulator | prints |
|---|---|---|
| tests/dwa/dwa_tb.sv | Verilator | checks, failures |
| tests/dwa/dwa_reset_tb.sv | Icarus (-g2012) | reset_checks, unknown_outputs |

The Verilator bench keeps its own reference registers, which walk the units one by one from a reference pointer at every p1 fall. Each period raises p1, brings in the word bit by bit 200 ps apart after 130 ns, and checks the output word four times: at 20 ns and at 140 ns, where the previous registers must still hold, at 155 ns after the fall, and at 255 ns after d has been moved to another word. It runs every code from every pointer position (so every wrap), long runs of codes 3, 8 and 7, all codes with dwa_en low and after it is raised again, dwa_en lowered while p1 is high, a reset with p1 high in which p1 falls, a reset with p1 low, and 4000 words from a fixed-seed xorshift generator with bubbles and occasional resets.

The reset bench starts with every input and register unknown, asserts rst_n alone, makes the other inputs known with p1 held high, and counts every output bit that is x or z in 27 samples after that. Because p1 does not fall before the first samples, a reset that waits for a clock edge is caught. The target also lints rtl/dwa.sv with `verilator -Wall`, and a lint warning fails it.

| run | checks | failures | reset_checks | unknown_outputs |
|---|---|---|---|---|
| `signoff sim signoff/tailorsigma.toml dwa_tb --corner tt` | 17579 | 0 | 324 | 0 |
| same, on a copy with tests/faults/dwa_pointer_stuck.patch | 17579 | 13203 | 324 | 0 |

The planted fault inverts the dwa_en test, so the pointer stays at unit 0 while DWA is enabled.

tests/cases/dwa_cosim.cir drives the subcircuit from PWL sources for eleven periods (codes 3, 5 with bubbles, 8, 7, 0, 6, 4, 2, 5, 3, 1, with dwa_en low for two p1 falls and a second reset). Every comparator word changes bit by bit, d1 first and each bit 200 ps after the one below, from 130 ns. tests/test_dwa_cosim.py runs the deck in ngspice at vdd = 1.08, 1.2 and 1.32 V and reads every output at 140, 160, 300 and 317 ns of each period. It checks the levels (within 1 mV of 0 or vdd), the code and the selection against the registers that should hold at that instant, including the wrap from unit 7 to unit 0. It fails when ngspice or the library is missing. On a copy with the planted fault it fails at every supply, and so does the previous RTL with its combinational outputs.
