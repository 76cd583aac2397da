# DAC input switch resistance at ss_cold

The DAC input switches were first a 2/0.5 um NMOS with a 4/0.13 um PMOS. A single-switch dc deck (schematic, run with `signoff sim` at each corner) gave at most 1.97 kohm at tt over the 0.3 to 0.9 V input range, but 8.5 kohm at 0.6 V at ss_cold, where both devices are close to threshold at 1.08 V. The limit is 2 kohm at every corner.

The switches are now a 12/1 um NMOS, whose long channel has the lower threshold, with an 8/0.13 um PMOS. The worst resistance over 0.3 to 0.9 V is then 0.55 kohm at tt, 1.57 kohm at ss_cold and 0.42 kohm at ff_hot. Note that the sixteen NMOS gates add about 190 um2 of gate area to the p1d clock net.
