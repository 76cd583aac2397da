# int2 integration error and phase margin

With all OTA2 lengths at 1 um or below, benches/int2_step.sp (ngspice at tt, schematic) gave an x2 step of 0.991 x1 at x2 = 0, falling to 0.984 x1 at x2 = 180 mV differential. This points to a DC gain of about 250 (error_pct = 1.65). The first-stage loads, the second stage and the replica were moved to L = 2 um, the input pair to L = 1 um, and the cross-coupled load ratio raised from 0.85 to 0.9. The worst step error over the same pattern fell to 0.87% at tt, 0.97% at ss_cold and 0.86% at ff_hot.

The longer devices added capacitance at o1p and o1n, and int2_stability at tt dropped to pm_deg = 56.6 in the phase-1 network. The nulling resistor was raised from about 10 kohm to about 26 kohm, which moves the zero to roughly twice the crossover frequency. `signoff sim signoff/tailorsigma.toml int2_stability --corner tt,ss_cold,ff_hot` then gives pm_deg = 75.3, 81.6 and 69.3 (schematic), with the phase-1 network the worse one at every corner.
