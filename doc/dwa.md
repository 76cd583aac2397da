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

The outputs are valid from one p1 fall until the next, so the selection is stable through p2 and p2d with about 10 ns of margin before p2 rises and about 160 ns after p2d falls. The 152.7 ns figure is the sel0 and code0 crossing of vdd/2 in tests/cases/dwa_cosim.cir at 1.2 V, from the RTL through d_cosim and its bridges, not from the routed netlist. The routed netlist is timed separately, as described under Placed and routed logic.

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

## Placed and routed logic

The logic is placed and routed on sg13g2_stdcell by the stock OpenROAD flow, run from flow/dwa/ with `make dwa_flow` (outputs under build/dwa_flow, never committed). The flow reads rtl/dwa.sv through a thin top, flow/dwa/dwa_top.sv, which gives p1, rst_n, dwa_en, d[8:1], code[3:0] and sel[7:0] ports of their own and instantiates dwa unchanged. The clock must sit on a port of its own, because a clock on one bit of in_word gets clock-tree names that the flow's SPEF read misses.

![Routed DWA logic](img/dwa_layout.png)

### Constraints

flow/dwa/dwa.sdc states what the modulator needs of the logic. Every figure counts from the p1 fall, at which every register loads.

| constraint | value | reason |
|---|---|---|
| clock p1 | 325.52 ns, high from 0 to 150 ns | the registers load at the fall |
| d[8:1] input delay, max | 310.52 ns after a fall | the comparators decide at the pl rise (130 ns) within 5 ns, which is 15 ns before the next fall |
| d[8:1] input delay, min | 305.52 ns after a fall | the word holds until the next pl rise, 20 ns before the next fall |
| code, sel output delay, max | 312.72 ns | settled 12.8 ns after the fall, before p2 rises at 162.8 ns |
| code, sel output delay, min | 0 | no output may change before the p1 fall at the pins |
| rst_n | max delay 100 ns to the reset pins, no hold | asynchronous, released 160 ns before the first p1 fall in the modulator benches |
| dwa_en | false path | static during a conversion |
| derate | 0.95 early, 1.05 late | on-chip variation |
| drive and load | sg13g2_buf_4 on p1, sg13g2_buf_1 on the other inputs, 20 fF on every output | the clock buffer, the comparators' SR hold, one DAC unit's gate drivers and wire |

Note that the min input delay differs from the max. With equal values hold on d would not be checked at all.

The flow settings that matter are the following.

- CORNERS = slow fast, so timing is repaired at both Liberty corners (1.08 V at 125 C, 1.32 V at -40 C), with a hold margin of 0.1 ns for the step from estimated to extracted parasitics.
- NUM_CORES = 1 and a fixed router seed (OR_SEED), so two runs give the same layout.
- Routing tracks on the cells' pitch (0.48 um by 0.42 um on Metal1 to Metal5) and a global-routing layer adjustment of 0.3, because the platform's own tracks miss the cell pin grid and slow detailed routing.
- CTS_CLUSTER_SIZE = 8, because Liberty limits every net to a fanout of 8, clock nets too.
- A hook after global routing reads the SDC again. The flow re-creates the clock there from its period alone, which would put the fall at half the period (doc/notes/dwa_flow_clock_waveform.md).

### Timing and routing

benches/dwa_flow.py is the command bench `dwa_flow`. It times the routed netlist (6_final.v) with the flow's SPEF of the routed layout in a standalone OpenSTA run for each corner, with one Liberty loaded at a time, the committed SDC, propagated clocks and the 5% derate. It prints the worst setup and hold slack of the two corners and the detailed-route violations of 5_2_route.json. A missing or empty netlist, SPEF or route report, an OpenSTA error, an unconstrained endpoint, a net without parasitics or an unreadable slack makes it exit non-zero.

Figures of `make dwa_flow` and `signoff sim signoff/tailorsigma.toml dwa_flow --corner tt`, routed layout with extracted parasitics:

| figure | value |
|---|---|
| setup_slack_ns | 12.01 (slow corner, sel outputs) |
| hold_slack_ns | 0.235 (fast corner, pointer to sel_q) |
| route_violations | 0 |
| cells, without fill | 299 (3349 um², 15 registers) |
| die | 128.8 um square, 6119 um of routed wire |
| flow time | 2 min 15 s wall, 124 s CPU on one core, on a loaded machine |

Slack by path group, same run:

| paths | setup, slow | hold, slow | setup, fast | hold, fast |
|---|---|---|---|---|
| d to registers | 12.05 | 305.86 | 13.78 | 305.66 |
| registers to code and sel | 12.01 | 0.69 | 12.47 | 0.29 |
| register to register | 323.24 | 0.57 | 324.59 | 0.23 |
| rst_n to reset pins | 98.98 | | 99.57 | |

At the slow corner the outputs settle 0.8 ns after the p1 fall, and the count and rotation from d take 3.0 ns.

### Power

benches/dwa_power.py runs the routed netlist with the cell models of sg13g2_stdcell in Icarus (benches/dwa_power_tb.sv, zero delay) on comparator words of the ideal loop at 3.072 MHz, with dwa_en = 1. The words are tests/cases/dwa_words.mem, written by scripts/dwa_words.py from sigma/loop.py for a -3 dBFS sine at 3046.875 Hz (4096 words). The testbench checks that every code equals the number of ones in its word and that as many units are selected. The VCD of the last 4080 periods gives OpenSTA every pin's activity, and report_power runs on the typical Liberty with the flow's SPEF. That Liberty is at 1.2 V and 25 C, because the kit has none at 27 C. Glitches are not counted in a zero-delay run.

| group | power (uW) |
|---|---|
| registers | 3.62 |
| combinational | 3.28 |
| clock tree | 1.33 |
| logic_uw | 8.23 |

These are the figures of `python3 benches/dwa_power.py` on the routed layout of `make dwa_flow`, with extracted parasitics. The power bench (benches/modulator.py power) adds logic_uw to the analog_uw of its transient and prints total_uw. The d_cosim model in that transient draws nothing from vdd, so nothing is counted twice. The bench fails if the logic power cannot be measured, and measures it before the transient. The power bench itself, with its whole-modulator transient, has not been run with the logic figure yet.
