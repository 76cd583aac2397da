# DAC gain at ff_hot

The first `dac_gain` bench held p2 for 2 us and read x1 before p2 fell, so it saw neither the
turn-off charge of the p2 and p2d switches nor a realistic leakage time. It read 0.176% at ff_hot
against the 0.1% row. The bench now runs one cycle at the modulator's timing and reads x1 125 ns
into the next p1, after the p2d fall, for k = 0 and k = 8.

To tell the parts apart, the bench also reads the same step 310 ns into the cycle, after int1 has
settled and before any p2 or p2d switch opens. On the schematic (`signoff sim
signoff/tailorsigma.toml dac_gain --corner ff_hot`):

| corner | dac_gain_error_pct | p2_error_pct | turn_off_pct |
|---|---|---|---|
| tt | 0.077 | -0.075 | -0.002 |
| ff_hot | 0.190 | -0.204 | 0.014 |

These two rows come from the first version of the new bench, with no warm-up cycle. The bench now
runs one cycle at code 4 first, so every node starts settled.

The turn-off charge is 0.014% of the step, so the reference switches on p2d do their job. Almost all
of the error is there before the switches open, and the step is short of its ideal value. That is
the sign of finite OTA1 gain. The small-signal loop gain of the p2 network at 1 kHz is 1421 at
ff_hot (`int1_stability`), which accounts for about 0.07%. We expect the rest to come from the gain
falling over the ±0.15 V swing of each output at 85 C, which the model's gain-versus-output
polynomial will show; it is not measured yet. The row stays pending at ff_hot until OTA1 holds its
gain over the swing there.

Two OTA1 changes made since then raised its gain: the tail and load currents went up by 7/6 for the
extracted settling, and the input pair was doubled for the offset row. On that schematic
`dac_gain` reads 0.065% at tt, 0.060% at ss_cold and 0.149% at ff_hot, so the row is still missed
at ff_hot.
