.subckt comparator inp inn refp refn pl plb d pbias vdd vss

* PREAMP TAILS
xmta sa pbias vdd vdd sg13_lv_pmos w=8u l=4u $ 32 um2: a tail mismatch scales the outer trip points, where both pairs are steered
xmtb sb pbias vdd vdd sg13_lv_pmos w=8u l=4u $ as xmta

* DIFFERENTIAL-DIFFERENCE INPUT
* the reference pair is cross-wired, so pa - na follows (inp - inn) - (refp - refn)
xm1 na inp sa vdd sg13_lv_pmos w=10u l=1u $ 10 um2 on the summing node: more area lowers g as fast as it lowers the offset
xm2 pa inn sa vdd sg13_lv_pmos w=10u l=1u $ as xm1

* Each reference device is four copies of xm1, two in series and two in parallel. That gives four
* times the area with the same W/L and the same short-channel threshold as xm1, so the two pairs
* keep equal gm at every corner. A single device of twice the length had 3% less gm than xm1 at tt,
* and the difference moved the ff_hot and ss_cold trip points by several percent.
xm3a pa refp m3a vdd sg13_lv_pmos w=10u l=1u $ one of four copies of xm1, see above
xm3b m3a refp sb vdd sg13_lv_pmos w=10u l=1u $ one of four copies of xm1, see above
xm3c pa refp m3c vdd sg13_lv_pmos w=10u l=1u $ one of four copies of xm1, see above
xm3d m3c refp sb vdd sg13_lv_pmos w=10u l=1u $ one of four copies of xm1, see above
xm4a na refn m4a vdd sg13_lv_pmos w=10u l=1u $ one of four copies of xm1, see above
xm4b m4a refn sb vdd sg13_lv_pmos w=10u l=1u $ one of four copies of xm1, see above
xm4c na refn m4c vdd sg13_lv_pmos w=10u l=1u $ one of four copies of xm1, see above
xm4d m4c refn sb vdd sg13_lv_pmos w=10u l=1u $ one of four copies of xm1, see above

* PREAMP LOADS
* rppd loads in place of NMOS diodes, whose threshold mismatch was as large as the input pair's
xrl1 pa vss vss rppd w=0.5u l=257u $ about 130 kohm: pa near 0.34 V at tt, which leaves the input pair in saturation at ff_hot
xrl2 na vss vss rppd w=0.5u l=257u $ as xrl1

* LATCH
* PMOS-input StrongARM, reset low while pl is low
xmlt s plb vdd vdd sg13_lv_pmos w=8u l=0.13u $ wide latch tail for fast regeneration
xmi1 x1 pa s vdd sg13_lv_pmos w=16u l=0.5u $ 8 um2: the latch offset divided by the preamp gain of about 4 stays near 0.6 mV
xmi2 x2 na s vdd sg13_lv_pmos w=16u l=0.5u $ as xmi1
xmp1 o1 o2 x1 vdd sg13_lv_pmos w=4u l=0.26u $ 1 um2 cross-coupled pair, four times the minimum area for matching
xmp2 o2 o1 x2 vdd sg13_lv_pmos w=4u l=0.26u $ as xmp1
xmn1 o1 o2 vss vss sg13_lv_nmos w=2u l=0.5u $ 1 um2, NMOS mismatch is the latch's largest term at minimum size
xmn2 o2 o1 vss vss sg13_lv_nmos w=2u l=0.5u $ as xmn1
xmr1 o1 plb vss vss sg13_lv_nmos w=0.5u l=0.13u $ minimum reset switch
xmr2 o2 plb vss vss sg13_lv_nmos w=0.5u l=0.13u $ minimum reset switch
xmr3 x1 plb vss vss sg13_lv_nmos w=0.5u l=0.13u $ minimum reset switch
xmr4 x2 plb vss vss sg13_lv_nmos w=0.5u l=0.13u $ minimum reset switch

* LATCH OUTPUT INVERTERS
* Equal inverters give o1 and o2 the same load whatever the held decision. A latch gate hung
* directly on them loads them by its own state and adds about 20 mV of hysteresis.
xmv1n o1b o1 vss vss sg13_lv_nmos w=0.5u l=0.13u $ small equal inverters, see above
xmv1p o1b o1 vdd vdd sg13_lv_pmos w=1u l=0.13u $ small equal inverters
xmv2n o2b o2 vss vss sg13_lv_nmos w=0.5u l=0.13u $ small equal inverters
xmv2p o2b o2 vdd vdd sg13_lv_pmos w=1u l=0.13u $ small equal inverters

* SR HOLD
* NAND pair set by o2b and reset by o1b, both high during reset, so d holds through pl low
xms1 q o2b vdd vdd sg13_lv_pmos w=1u l=0.13u $ minimum gates, the hold drives one inverter
xms2 q qb vdd vdd sg13_lv_pmos w=1u l=0.13u $ minimum gate
xms3 q o2b q1 vss sg13_lv_nmos w=1u l=0.13u $ minimum gate
xms4 q1 qb vss vss sg13_lv_nmos w=1u l=0.13u $ minimum gate
xms5 qb o1b vdd vdd sg13_lv_pmos w=1u l=0.13u $ minimum gate
xms6 qb q vdd vdd sg13_lv_pmos w=1u l=0.13u $ minimum gate
xms7 qb o1b qb1 vss sg13_lv_nmos w=1u l=0.13u $ minimum gate
xms8 qb1 q vss vss sg13_lv_nmos w=1u l=0.13u $ minimum gate

* OUTPUT DRIVER
xmo1 d qb vss vss sg13_lv_nmos w=1u l=0.13u $ drives the 10 fF wire to the logic
xmo2 d qb vdd vdd sg13_lv_pmos w=2u l=0.13u $ 2:1 for equal edges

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
