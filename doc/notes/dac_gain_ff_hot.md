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
ff_hot (`int1_stability`), which accounts for about 0.07%. We expected the rest to come from the
gain falling over the ±0.15 V swing of each output at 85 C, which is measured below.

## Attempt 1

Two OTA1 changes made since then raised its gain: the tail and load currents went up by 7/6 for the
extracted settling, and the input pair was doubled for the offset row. On that schematic
`dac_gain` read 0.065% at tt, 0.060% at ss_cold and 0.149% at ff_hot (0.161% before the pair was
doubled), so the row was still missed at ff_hot.

## With the extracted int1

Since int1 is simulated from its layout, the row reads differently. Before the changes below,
`signoff sim signoff/tailorsigma.toml dac_gain --corner CORNER` gave these figures, with
`--schematic` for the schematic rows:

| corner | netlist | dac_gain_error_pct | p2_error_pct | turn_off_pct |
|---|---|---|---|---|
| tt | schematic | 0.065 | -0.086 | 0.022 |
| ss_cold | schematic | 0.060 | -0.069 | 0.009 |
| ff_hot | schematic | 0.099 | -0.084 | -0.015 |
| tt | extracted | 0.063 | -0.217 | 0.154 |
| ss_cold | extracted | 0.077 | -0.220 | 0.142 |
| ff_hot | extracted | 0.170 | -0.347 | 0.176 |

On the extracted int1 about 0.15% of the step is missing at the end of p2 at every corner and
comes back in the next p1, against 0.02% or less on the schematic. The split into p2_error_pct and
turn_off_pct therefore no longer isolates the switches' charge once int1 is extracted, and only
dac_gain_error_pct is used below.

## Cause

We measured OTA1's DC transfer in its p2 network with a temporary deck (not committed). It holds
int1_network in p2, sets x1 with 100 Mohm dividers to each virtual ground as int1_stability does,
and holds the output common mode with an ideal loop at a chosen level. x1 was swept from -0.4 to
+0.4 V, and the deck printed the differential virtual-ground voltage and the vds, Vdsat and gds of
each output device. The secant gain over x1 = ±0.3 V was:

| corner | output CM 0.60 V | output CM 0.65 V | small-signal, CM 0.60 V |
|---|---|---|---|
| tt | 2689 | 1667 | 3232 |
| ss_cold | 2635 | 1954 | 2880 |
| ff_hot | 1852 | 1071 | 2774 |

The PMOS cascodes were the cause. xmb5 (1/5 um) put lp near 0.88 V at every corner, so xm9 had
0.44 V across it at ff_hot against a Vdsat of 0.23 V, while xm11 had no room left. With x1p at
0.75 V, xm11 had 0.136 V across it against a Vdsat of 0.208 V, and its gds rose from 37 uS to
305 uS. The boosted NMOS cascodes held their gds within a factor of 1.4 at the low end.

The output CM matters because the bench does not sit at vcm. A copy of the dac_gain deck that also
printed the virtual grounds showed the x1 common mode at 0.648 V (schematic) and 0.661 V
(extracted) at the end of p2 at ff_hot, so x1p reached 0.81 V. The virtual-ground difference was
241 uV (schematic) and 283 uV (extracted) for 0.3 V of x1, which is a gain of 1060 to 1250 and
matches the sweep at 0.65 V.

## Attempt 2: cascode bias and wider cascodes

xmb5 went from 1/5 um to 0.5/1.4 um. Its Vsg now follows the loads' Vdsat, so xm9 keeps 1.3 to 1.5
times its Vdsat at every corner, and lp rises to 0.92 V at ss_cold, 0.95 V at tt and 0.98 V at
ff_hot. xm11 and xm12 went from 56/0.5 um to 112/0.5 um (28 fingers), which lowers their Vdsat from
0.20 to 0.17 V at ff_hot, and the replica cascode xmr2 went from 2 to 4 um with them. The currents
are unchanged: OTA1 draws 221.9 uA at tt and 257.4 uA at ff_hot with the 5 uA bias of the offset
deck, against 221.7 and 257.2 uA before (schematic, the ota1_offset deck with the supply current
printed). The secant gain over ±0.3 V became 3241, 2808 and 3192 at tt, ss_cold and ff_hot with the
CM at 0.60 V, and 2818, 2436 and 2791 with the CM at 0.65 V. In the dac_gain copy at ff_hot
(extracted) the virtual-ground difference fell from 283 to 95 uV.

| figure | tt | ss_cold | ff_hot | netlist |
|---|---|---|---|---|
| dac_gain_error_pct | 0.075 | 0.085 | 0.095 | extracted |
| int1_settling error_pct | 0.044 | 0.071 | 0.035 | extracted |
| int1_stability pm_deg | 70.9 | 82.3 | 63.9 | schematic |
| int1_stability cm_pm_deg | 88.9 | 89.2 | 89.1 | schematic |

The rows meet their limits at every corner. ota1_offset reads 1.27 mV over 40 samples at tt
(`signoff sim signoff/tailorsigma.toml ota1_offset --samples 40 -j 2`, schematic), and
`signoff run signoff/int1.toml` passes DRC, LVS, extraction, the layout fault and int1_settling
(SIGNOFF PASS). The other figures come from `signoff sim signoff/tailorsigma.toml BENCH --corner
CORNER`, one corner a run, after `make layout`.

The tt and ss_cold figures rose by 0.012 and 0.008 points although the DC gain rose at every
corner. At tt the virtual-ground difference at the end of p2 is 76 uV, a gain error of about 0.04%,
so the rest of the tt figure comes from elsewhere. The same copy of the deck showed the x1 common
mode at 0.47 V in p2 and 0.52 V in p1 at tt, far from vcm. We have not isolated either.

## Attempt 3: longer PMOS loads (reverted)

On top of attempt 2, xm9 and xm10 went from 56/1 um to 112/2 um (same Vdsat, half the gds) and the
replica xmr1 from 2/1 to 4/2 um. The DC secant gain at CM 0.65 V rose to 3489, 2981 and 3411.
dac_gain on the extracted int1 read 0.040% at ff_hot and 0.027% at ss_cold, but 24.1% at tt, where
x1 moved only 0.206 V of its 0.3 V step. The phase margins were 70.9, 82.4 and 63.9 degrees and the
CM margins 80.6, 73.9 and 81.0 degrees (schematic). In the dac_gain copy at tt the x1 common mode
sat at 0.14 V in p2, so both outputs had fallen out of the NMOS cascodes' range. The gate area on
cmfb is four times that of attempt 2, which slows the SC CMFB (200 fF Cc) against the bench's
start state, but we did not analyse it further. The change was reverted, and attempt 2 stands.

On the merged extracted netlist that the sign-off now simulates (doc/notes/int1_extracted_fingers.md)
the same OTA1 reads 0.074% at tt, 0.085% at ss_cold and 0.094% at ff_hot (`signoff sim
signoff/tailorsigma.toml dac_gain --corner X` after `make extracted`). The deck then still started
from a failed operating point, whose transient fallback drops the .ic lines, so x1 began about
400 mV low and its common mode had not settled by the measured cycle. With rshunt=1e10 the
operating point converges, and the row reads 0.085%, 0.089% and 0.095%.
