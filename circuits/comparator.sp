.subckt comparator inp inn refp refn pl plb d pbias vdd vss

* PREAMP TAILS
xmta sa pbias vdd vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmtb sb pbias vdd vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* DIFFERENTIAL-DIFFERENCE INPUT
* the reference pair is cross-wired, so pa - na follows (inp - inn) - (refp - refn)
xm1 na inp sa vdd sg13_lv_pmos w=7u l=1u as=2.38p ad=2.38p ps=14.68u pd=14.68u
xm2 pa inn sa vdd sg13_lv_pmos w=7u l=1u as=2.38p ad=2.38p ps=14.68u pd=14.68u
xm3 pa refp sb vdd sg13_lv_pmos w=7u l=1u as=2.38p ad=2.38p ps=14.68u pd=14.68u
xm4 na refn sb vdd sg13_lv_pmos w=7u l=1u as=2.38p ad=2.38p ps=14.68u pd=14.68u

* PREAMP LOADS
* cross-coupled devices cancel two thirds of the diode conductance, for a gain near 4
xmld1 pa pa vss vss sg13_lv_nmos w=1.5u l=6u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmld2 na na vss vss sg13_lv_nmos w=1.5u l=6u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmlx1 pa na vss vss sg13_lv_nmos w=1u l=6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmlx2 na pa vss vss sg13_lv_nmos w=1u l=6u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* LATCH
* PMOS-input StrongARM, reset low while pl is low
xmlt s plb vdd vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmi1 x1 pa s vdd sg13_lv_pmos w=8u l=0.26u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmi2 x2 na s vdd sg13_lv_pmos w=8u l=0.26u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmp1 o1 o2 x1 vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp2 o2 o1 x2 vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn1 o1 o2 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn2 o2 o1 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmr1 o1 plb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmr2 o2 plb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmr3 x1 plb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmr4 x2 plb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* LATCH OUTPUT INVERTERS
* Equal inverters give o1 and o2 the same load whatever the held decision. A latch gate hung
* directly on them loads them by its own state and adds about 20 mV of hysteresis.
xmv1n o1b o1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmv1p o1b o1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmv2n o2b o2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmv2p o2b o2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* SR HOLD
* NAND pair set by o2b and reset by o1b, both high during reset, so d holds through pl low
xms1 q o2b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xms2 q qb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xms3 q o2b q1 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xms4 q1 qb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xms5 qb o1b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xms6 qb q vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xms7 qb o1b qb1 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xms8 qb1 q vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* OUTPUT DRIVER
xmo1 d qb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmo2 d qb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* WIRE LOADS
xcw1 pa vss cparasitic c=3f
xcw2 na vss cparasitic c=3f
xcw3 o1 vss cparasitic c=2f
xcw4 o2 vss cparasitic c=2f
xcw5 q vss cparasitic c=2f
xcw8 o1b vss cparasitic c=2f
xcw9 o2b vss cparasitic c=2f
xcw6 qb vss cparasitic c=2f
xcw7 d vss cparasitic c=10f
.ends comparator
