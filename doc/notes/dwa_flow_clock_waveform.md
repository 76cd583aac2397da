# DWA flow: p1 lost its high time after global routing

The SDC gives p1 a 150 ns high time in its 325.52 ns period, and every register loads at the fall. From global routing on, the flow's SDC files and reports showed p1 with a 50% duty cycle, so the fall sat at 162.76 ns. The cause is the flow's write_ref_sdc.tcl, which runs at the end of global routing. It writes a reference SDC with a tighter period and then re-creates every clock from its period alone, which drops the waveform.

The slacks did not move, because every constraint counts from the fall. The written 6_final.sdc and the reports were still wrong about the clock. We fixed it with a POST_GLOBAL_ROUTE_TCL hook (flow/dwa/restore_clock.tcl) that reads the SDC again. The path to it is passed as DWA_SDC, because the flow unsets SDC_FILE after synthesis. The bench reads the committed SDC and never the flow's copy.
