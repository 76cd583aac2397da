# Start-up run stopped at ss_cold during the ramp

With the third comparator sizing (larger latch inputs) and the extracted int1, the start-up run at
ss_cold stopped with ngspice's "timestep too small" at 3.409 us, 4 ns after a pl rise, while the
supply was still ramping (`.ci/run` on a clean clone of 73b8cc5; every modulator_dc run and the tt
and ff_hot start-up runs completed). At a low supply the latch regenerates for several ns, past the
time points that the decks force 0.2 to 1 ns into each pl edge.

The start-up deck now also forces time points 2, 3, 4 and 6 ns after each pl edge. The ss_cold
start-up run then completes: 3.03 uA and 22.9 mV, 347 CPU s (`signoff sim signoff/tailorsigma.toml
startup --corner ss_cold`, extracted int1). It was not rerun at tt and ff_hot, nor inside a whole
`.ci/run`.

The breakpoints are added by `deck()` whenever a supply ramp is given, and the `modulator_dc` and
`power` decks ramp their supply over the first microsecond too. They therefore carry eight more
breakpoints a cycle than they need, and in the clean-clone run of f5b8034 a `modulator_dc` run
took 2210 to 2420 CPU s instead of 1670 to 1780 s. The ff_hot runs finished within two minutes of their 45-minute time-out. `deck()` now adds them only where it is asked to, which the start-up deck alone does, so `modulator_dc` and `power` are back to the decks of the 73b8cc5 run. No whole run has been made with this change.
