# OTA2 output common mode

The first int2 transient (ngspice, benches/int2_step.sp at tt, schematic) settled the outputs at 0.528 V instead of vcm, 72 mV low, with cmfb 65 mV below vbload.

The second-stage NMOS current is set by the first-stage load devices through the common mode of o1p and o1n, and the PMOS loads are sized against the vbload replica. The NMOS ran at a larger drain voltage than the load devices it copies, so it drew an estimated 60% more than the replica current. A switched-capacitor CMFB keeps cmfb - vbload equal to the output common-mode error, so this mismatch appears at the output without any loop gain to reduce it.

The second-stage NMOS was narrowed until the two currents agree at tt (7.2 um at L = 2 um in the current sizing). The same bench now reports cm_error_mv = 8.0 at tt, 21.9 at ss_cold and 7.2 at ff_hot. The ratio is set by two device types at different drain voltages, so the error still moves with the corner.
