# After global routing the flow re-creates p1 from its period alone (write_ref_sdc.tcl), which
# moves the fall from 150 ns to half the period. Read the constraints again to restore it.
read_sdc $::env(DWA_SDC)
set_propagated_clock [all_clocks]
