# OTA1 gain too low for the DAC gain

The first dac_gain run gave an error of 0.45 % at tt against the 0.1 % that the DAC step needs (schematic, `signoff sim signoff/tailorsigma.toml dac_gain --corner tt`). The error is the finite-gain loss 1/(A beta) of the p2 network, and a temporary open-loop deck (operating point and ac, run with `signoff sim` at tt) put OTA1 at 51 dB.

The plain cascodes were the cause. In this kit an NMOS at L = 0.5 to 2 um reaches only about 20 to 30 in gm/gds, and the bottom mirror device at L = 1 um has about 22 kohm at 55 uA. Longer bottom devices made things worse, since they left saturation at the available headroom.

We now regulate each NMOS cascode with its own common-source booster (4/2 um NMOS, fed 2.5 uA from the tail bias). The booster also fixes the mirror drain near 0.3 V, which leaves room for the output to swing down to about 0.4 V. The same open-loop deck then gave 70.6 dB at tt, 68.1 dB at ss_cold and 72.2 dB at ff_hot, with a 5 uA bench bias current and the 15/1 and 30/1 um mirrors of that time.

dac_gain on the final schematic, with the bias cell, int2 and the summer in the bench:

| corner | dac_gain_error_pct |
|---|---|
| tt | 0.068 |
| ss_cold | 0.039 |
| ff_hot | 0.177 |

Each figure is from `signoff sim signoff/tailorsigma.toml dac_gain --corner CORNER` on the schematic. The ff_hot point is still above 0.1 %. The p2 loop gain at 1 kHz there is 1421 (schematic, `signoff sim signoff/tailorsigma.toml int1_stability --corner ff_hot`), which accounts for about 0.07 %, so part of the error has another cause that is not yet isolated. Leakage of the top-plate switches at 85 C during the 2 us hold is the first suspect.
