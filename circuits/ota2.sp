.subckt ota2 inp inn outp outn cmfb vbload ibias vdd vss

* BIAS REFERENCE
xmb0 ibias ibias vss vss sg13_lv_nmos w=2u l=1u
xmb1 vbtail ibias vss vss sg13_lv_nmos w=1u l=1u
xmb2 vbload ibias vss vss sg13_lv_nmos w=2u l=1u
xmb3 vbtail vbtail vdd vdd sg13_lv_pmos w=2u l=1u

* LOAD REPLICA
* half of one output load at half its current, so cmfb settles at vbload when the output sits at vcm
xmb4 vbload vbload vdd vdd sg13_lv_pmos w=8u l=2u

* INPUT PAIR
xmt tail vbtail vdd vdd sg13_lv_pmos w=3.2u l=1u
xm1 o1n inp tail vdd sg13_lv_pmos w=16u l=1u ng=2
xm2 o1p inn tail vdd sg13_lv_pmos w=16u l=1u ng=2

* FIRST-STAGE LOADS
* The cross-coupled pair is 0.9 of the diode width, which keeps the common-mode impedance low
* and the differential gain high. The ratio must stay below one or the stage latches.
xm3 o1n o1n vss vss sg13_lv_nmos w=1u l=2u
xm4 o1p o1p vss vss sg13_lv_nmos w=1u l=2u
xm5 o1n o1p vss vss sg13_lv_nmos w=0.9u l=2u
xm6 o1p o1n vss vss sg13_lv_nmos w=0.9u l=2u

* SECOND STAGE
* The NMOS copy the first-stage loads through the o1 common mode. Their width sets the current
* against the vbload replica, and any mismatch appears as output common-mode error.
xm7 outp o1n vss vss sg13_lv_nmos w=7.2u l=2u
xm8 outn o1p vss vss sg13_lv_nmos w=7.2u l=2u
xm9 outp cmfb vdd vdd sg13_lv_pmos w=16u l=2u ng=2
xm10 outn cmfb vdd vdd sg13_lv_pmos w=16u l=2u ng=2

* MILLER COMPENSATION
* about 26 kohm puts the zero near twice the phase-1 crossover
xccp zp outp cap_cmim w=12.9u l=12.9u
xccn zn outn cap_cmim w=12.9u l=12.9u
xrzp o1n zp vss rppd w=0.5u l=50u
xrzn o1p zn vss rppd w=0.5u l=50u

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
