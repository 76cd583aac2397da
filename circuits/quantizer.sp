.subckt quantizer yp yn vrefp vrefn vcmq pl plb d1 d2 d3 d4 d5 d6 d7 d8 ibias vdd vss

* BIAS
xmb1 ibias ibias vss vss sg13_lv_nmos w=2u l=1u $ 1:1 copy of the 5 uA reference
xmb2 pbias ibias vss vss sg13_lv_nmos w=2u l=1u $ 1:1 copy to the preamp tail bias
xmb3 pbias pbias vdd vdd sg13_lv_pmos w=16u l=4u $ diode for the PMOS tails, L 4 um as they are

* REFERENCE LADDER
* Equal 2 um units between the taps keep the spacings matched and proportional to vrefp - vrefn.
* One unit is g Vref / 16 at 10 uA with g = 0.118, taken from the trip points with the comparators
* attached. The measured g is 0.116 at tt and 0.121 at ss_cold, and the unit sits slightly above tt
* so that the ss_cold trip points stay inside their row. vcmq sits at 0.375 V for the PMOS preamps
* at 1.08 V.
xrtop vrefp tp7 vss rppd w=1u l=191.96u
xr7a tp7 n7 vss rppd w=2u l=3.15u
xr7b n7 tp5 vss rppd w=2u l=3.15u
xr5a tp5 n5 vss rppd w=2u l=3.15u
xr5b n5 tp3 vss rppd w=2u l=3.15u
xr3a tp3 n3 vss rppd w=2u l=3.15u
xr3b n3 tp1 vss rppd w=2u l=3.15u
xr1p tp1 vcmq vss rppd w=2u l=3.15u
xr1n vcmq tn1 vss rppd w=2u l=3.15u
xr3c tn1 m3 vss rppd w=2u l=3.15u
xr3d m3 tn3 vss rppd w=2u l=3.15u
xr5c tn3 m5 vss rppd w=2u l=3.15u
xr5d m5 tn5 vss rppd w=2u l=3.15u
xr7c tn5 m7 vss rppd w=2u l=3.15u
xr7d m7 tn7 vss rppd w=2u l=3.15u
xrbot tn7 vrefn vss rppd w=1u l=16.87u

* VCMQ DECOUPLING
xcdq vcmq vss cap_cmim w=36.5u l=36.5u $ 2 pF holds vcmq against the summer's p2 charge

* COMPARATORS
xc1 yp yn tn7 tp7 pl plb d1 pbias vdd vss comparator
xc2 yp yn tn5 tp5 pl plb d2 pbias vdd vss comparator
xc3 yp yn tn3 tp3 pl plb d3 pbias vdd vss comparator
xc4 yp yn tn1 tp1 pl plb d4 pbias vdd vss comparator
xc5 yp yn tp1 tn1 pl plb d5 pbias vdd vss comparator
xc6 yp yn tp3 tn3 pl plb d6 pbias vdd vss comparator
xc7 yp yn tp5 tn5 pl plb d7 pbias vdd vss comparator
xc8 yp yn tp7 tn7 pl plb d8 pbias vdd vss comparator

* WIRE LOADS
xcw1 pbias vss cparasitic c=30f
xcw2 vcmq vss cparasitic c=20f
xcw3 tp7 vss cparasitic c=8f
xcw4 tp5 vss cparasitic c=8f
xcw5 tp3 vss cparasitic c=8f
xcw6 tp1 vss cparasitic c=8f
xcw7 tn1 vss cparasitic c=8f
xcw8 tn3 vss cparasitic c=8f
xcw9 tn5 vss cparasitic c=8f
xcw10 tn7 vss cparasitic c=8f
xcw11 ibias vss cparasitic c=10f
.ends quantizer
