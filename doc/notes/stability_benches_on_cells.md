# Stability benches on the circuits' own cells

Each integrator is now two cells, its switched-capacitor network (int1_network, int2_network) and its OTA, joined at the OTA inputs and outputs and at cmfb and vbload. int1.sp and int2.sp only compose the two. int1_stability and int2_stability instantiate the same network cell and OTA with the Tian probes between them, the differential probe at the OTA inputs and the common-mode probe at the OTA outputs. The old benches carried copies of the integrators, which had drifted from the circuits (10 um p1 top-plate switches in the int1 copy, every closed switch as 3 kohm in the int2 copy). The flattened device lists of int1 (380 devices) and int2 (78) are unchanged apart from the added instance level xnetwork.

## Operating point at ss_cold

The old int1 bench gave the p1 load plates (slp, sln) 1 Gohm to vcm, because they float in p2. Inside int1_network a bench resistor can no longer reach them, and the first ss_cold run of the new bench failed both gmin and source stepping in the p2 operating point. ngspice then went on from a wrong solution with x1p at 0.08 V and x1n at 0.36 V, and the p2 loop gain at 1 kHz read 9.7 instead of about 1500, without any error. The bench now sets `.option rshunt=1e12`, which gives every node 1 Tohm to ground. The operating point then converges at tt, ss_cold and ff_hot, and the p2 figures agree with the old bench to 0.01 degree.

## Figures before and after

| corner | int1 pm_deg | int1 cm_pm_deg | int2 pm_deg | int2 cm_pm_deg |
|---|---|---|---|---|
| tt | 73.96 to 74.86 | 85.42 to 87.06 | 75.24 to 74.80 | 112.51 to 113.13 |
| ss_cold | 83.32 to 84.38 | 87.47 to 87.65 | 81.62 to 83.59 | 112.40 to 113.39 |
| ff_hot | 68.60 to 69.33 | 86.88 to 87.83 | 69.28 to 67.85 | 113.91 to 113.17 |

The first figure of each pair is the old bench on the commit before the split, the second the new bench. Both come from `signoff sim signoff/tailorsigma.toml BENCH --corner CORNER` on the schematic.

Only the p1 margins moved. The old int1 bench connected int2's 200 fF input plates to x1 through 1 ohm. int2_network connects them through its p1d bottom-plate switches and its p1 top-plate switch, about 4.4 kohm at tt, which takes part of that capacitance off x1 near the 30 to 50 MHz p1 crossover. With the 1 ohm stand-in put back into the new deck, the p1 margins return to the old figures within 0.05 degree at all three corners. At ss_cold the worse network is now p2.

The old int2 bench loaded x2 in p1 with 3 kohm and a fixed 1.5 pF summing node in place of the summer. With that stand-in in the new deck the p1 margin reads 82.1 degrees at ss_cold and 69.9 at ff_hot, so most of the move comes from the real summer switches and plates. The rest comes from int2's own switches and the DC paths of the bench.

The int2 common-mode loop is now broken at the OTA outputs instead of at cmfb, as in int1. Its margin moved by less than one degree. That loop has a gain of only 4 to 7 at 1 kHz and crosses over at 2 to 4.5 MHz with about 65 degrees of phase lag, so its margin reads above 90 degrees.

## p1 edge

int1_stability also runs a transient across the edge from p2 into p1. x1 sits at -75 mV and the p1 load still holds +75 mV, the largest change that the x1 swing allows, while the summer and int2 plates come from vcm. The bench prints the kick, the overshoot after it in % of the kick, and the time from the p1 rise until x1 stays within 1 mV.

| corner | p1_kick_mv | p1_overshoot_pct | p1_settle_ns |
|---|---|---|---|
| tt | 64.9 | 0.17 | 12.0 |
| ss_cold | 53.2 | 0 | 24.9 |
| ff_hot | 65.2 | 1.98 | 11.6 |

These come from the same int1_stability runs on the schematic.

## Other benches

int1_settling and dac_gain at tt give the same figures to the third significant digit (error_pct 0.0368%, dac_gain_error_pct 0.0475%). int2_step moved from 0.8740% to 0.8711%. With the old flat int2 pasted back into the same deck it reads 0.8740% again, so this is the numerical path of the transient under the new node order and not a change of circuit.
