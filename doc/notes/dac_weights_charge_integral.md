# DAC unit weights from an integrated current

The first version of `benches/dac_weights.sp` held the DAC top plates at vcmi through 100 ohm and
integrated the current of each holding source over p2 (ngspice `meas ... integ`). Without mismatch
it read 220.7 fC on the p side and 225.1 fC on the n side, where 8 equal units of 374.5 fF and a
0.6 V bottom-plate step give 224.7 fC on both. The unit ratios scattered by 0.04%, close to the
0.063% sigma of the kit's cap_cmim mismatch that the bench has to resolve. The bottom and top plate
voltages at the two sample times were right within 20 uV, so the error was in the integral itself.
Each step drives a current spike with a time constant of about 0.3 ns, and the trapezoidal sum over
the simulator's time points does not follow it closely enough.

The bench now holds the top plates only through 1 Gohm. In p2 the selected unit shares its charge
with the whole array, and its weight is the top-plate step over its own bottom-plate step, both read
from settled node voltages. Charge on the floating top plate is conserved exactly by the solver, so
without mismatch the sixteen ratios agree within 1e-6 (`signoff sim signoff/tailorsigma.toml
dac_weights --corner tt`, schematic).

The int1 bench that replaced this one is described in dac_weights_extracted.md.
