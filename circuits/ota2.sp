.subckt ota2 inp inn outp outn cmfb vbload ibias vdd vss

* BIAS REFERENCE
xmb0 ibias ibias vss vss sg13_lv_nmos w=2u l=1u $ takes the 5 uA of the bias cell
xmb1 vbtail ibias vss vss sg13_lv_nmos w=1u l=1u $ half of ibias, 2.7 uA at tt
xmb2 vbload ibias vss vss sg13_lv_nmos w=2u l=1u $ all of ibias into the replica, 5.7 uA at tt
xmb3 vbtail vbtail vdd vdd sg13_lv_pmos w=2u l=1u $ xmt is 1.6 times this

* LOAD REPLICA
* half of one output load at half its current, so cmfb settles at vbload when the output sits at vcm
xmb4 vbload vbload vdd vdd sg13_lv_pmos w=8u l=2u

* INPUT PAIR
xmt tail vbtail vdd vdd sg13_lv_pmos w=3.2u l=1u $ first guess, 4.1 uA at tt
xm1 o1n inp tail vdd sg13_lv_pmos w=16u l=1u ng=2 $ wide for weak inversion (gm/Id 22 at tt), 1 um for gain (int2_loop_gain)
xm2 o1p inn tail vdd sg13_lv_pmos w=16u l=1u ng=2 $ as xm1

* FIRST-STAGE LOADS
* The cross-coupled pair is 0.9 of the diode width, which keeps the common-mode impedance low
* and the differential gain high. The ratio must stay below one or the stage latches.
xm3 o1n o1n vss vss sg13_lv_nmos w=1u l=2u $ 2 um for gain (int2_loop_gain), the width a first guess
xm4 o1p o1p vss vss sg13_lv_nmos w=1u l=2u $ as xm3
xm5 o1n o1p vss vss sg13_lv_nmos w=0.9u l=2u $ 0.9 of xm3
xm6 o1p o1n vss vss sg13_lv_nmos w=0.9u l=2u $ 0.9 of xm4

* SECOND STAGE
* The NMOS copy the first-stage loads through the o1 common mode. Their width sets the current
* against the vbload replica, and any mismatch appears as output common-mode error.
xm7 outp o1n vss vss sg13_lv_nmos w=7.2u l=2u $ matches the replica current at tt (int2_output_common_mode)
xm8 outn o1p vss vss sg13_lv_nmos w=7.2u l=2u $ as xm7
xm9 outp cmfb vdd vdd sg13_lv_pmos w=16u l=2u ng=2 $ twice the replica at 12 uA, 2 um for gain
xm10 outn cmfb vdd vdd sg13_lv_pmos w=16u l=2u ng=2 $ as xm9

* MILLER COMPENSATION
* about 26 kohm puts the zero near twice the phase-1 crossover
xccp zp outp cap_cmim w=12.9u l=12.9u $ 250 fF, first guess, set with rz for the phase-1 network
xccn zn outn cap_cmim w=12.9u l=12.9u $ as xccp
xrzp o1n zp vss rppd w=0.5u l=50u $ 100 squares
xrzn o1p zn vss rppd w=0.5u l=50u $ as xrzp

* WIRE LOADS
xcw1 tail vss cparasitic c=5f
xcw2 o1n vss cparasitic c=5f
xcw3 o1p vss cparasitic c=5f
xcw4 outp vss cparasitic c=10f
xcw5 outn vss cparasitic c=10f
xcw6 cmfb vss cparasitic c=5f
xcw7 vbload vss cparasitic c=5f
xcw8 inp vss cparasitic c=3f
xcw9 inn vss cparasitic c=3f
.ends ota2
