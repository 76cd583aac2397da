# int1 settling with the drawn wiring

Once int1 was drawn, int1_settling on the extracted netlist read 0.127% at ss_cold against the
0.1% row (`signoff run signoff/int1.toml -j 2 --out /work/runs/ota_int1_before`). The same tree
gave 0.048% at tt and 0.039% at ff_hot, and 0.077% at ss_cold on the schematic.

The drawn wiring put about 210 to 240 fF on each virtual ground and 285 to 330 fF on each output,
where the schematic had estimated 30 to 55 fF. At ss_cold OTA1 then slewed for 91 ns of the 140 ns
window, against 84 ns on the schematic, and tau rose from 8.4 to 9.5 ns. The linear settling that was left
could not reach 0.1%.

We raised OTA1's current rather than redraw the array channels. The tail xmt went from 12 to 14
fingers (28 times xmb4) and the PMOS loads xm9 to xm12 from 12 to 14 fingers with it, so the load
current density stays at the replica's and the output common mode does not move. The slew current
and Gm both rise by 7/6, and with them the mirror pole, so the phase margins barely change. OTA1's
supply current at tt, with the 5 uA bias of the ota1_offset deck, went from 192 to 221 uA (the tail
from 59.8 to 69.6 uA), which adds about 34 uW to int1 at 1.2 V.

| figure | corner | before | after | netlist |
|---|---|---|---|---|
| int1_settling error_pct | tt | 0.048 | 0.046 | extracted |
| int1_settling error_pct | ss_cold | 0.127 | 0.080 | extracted |
| int1_settling error_pct | ff_hot | 0.039 | 0.039 | extracted |
| int1_settling slew_ns | ss_cold | 90.9 | 78.7 | extracted |
| int1_settling tau_ns | ss_cold | 9.5 | 8.8 | extracted |
| int1_settling error_pct | tt | 0.036 | 0.034 | schematic |
| int1_settling error_pct | ss_cold | 0.077 | 0.059 | schematic |
| int1_settling error_pct | ff_hot | 0.029 | 0.028 | schematic |
| int1_stability pm_deg | tt | 74.9 | 74.8 | schematic |
| int1_stability pm_deg | ss_cold | 84.5 | 84.7 | schematic |
| int1_stability pm_deg | ff_hot | 69.2 | 68.7 | schematic |
| int1_stability cm_pm_deg | tt, ss_cold, ff_hot | 87.6, 88.0, 88.1 | 87.8, 88.1, 88.4 | schematic |
| dac_gain_error_pct | tt | 0.079 | 0.075 | schematic |

The extracted rows come from the two `signoff run signoff/int1.toml` runs named above and in
int1_layout.md. The schematic rows come from `signoff sim signoff/tailorsigma.toml BENCH --corner
CORNER`, with the runs in /work/runs/ota_sch_before_CORNER and ota_before_stab_CORNER (before) and
ota_sch_after_CORNER and ota_stab_CORNER (after), and dac_gain in ota_before_dacgain_tt and
ota_dacgain_tt. Both int1 runs need circuits/int2_network.sp in the include list of
signoff/int1.toml, because the settling deck's int2 load is built from that cell. Without it every
corner stopped on an unknown subcircuit and the row had no figure. The supply currents are from the ota1_offset deck at tt without mismatch, run
outside signoff with `print -i(vdd)`.
