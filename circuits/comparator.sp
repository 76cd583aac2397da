.subckt comparator inp inn refp refn pl plb d pbias vdd vss

* PREAMP TAILS
xmta sa pbias vdd vdd sg13_lv_pmos w=2u l=1u $ L 1 um for tail output resistance
xmtb sb pbias vdd vdd sg13_lv_pmos w=2u l=1u $ L 1 um for tail output resistance

* DIFFERENTIAL-DIFFERENCE INPUT
* the reference pair is cross-wired, so pa - na follows (inp - inn) - (refp - refn)
xm1 na inp sa vdd sg13_lv_pmos w=7u l=1u $ 7 um2 a device: 0.83 mV sigma, inside the 2.8 mV preamp budget for four devices
xm2 pa inn sa vdd sg13_lv_pmos w=7u l=1u $ as xm1
xm3 pa refp sb vdd sg13_lv_pmos w=7u l=1u $ as xm1
xm4 na refn sb vdd sg13_lv_pmos w=7u l=1u $ as xm1

* PREAMP LOADS
* cross-coupled devices cancel two thirds of the diode conductance, for a gain near 4
xmld1 pa pa vss vss sg13_lv_nmos w=1.5u l=6u $ long diode load, low gm for a preamp gain near 4
xmld2 na na vss vss sg13_lv_nmos w=1.5u l=6u $ as xmld1
xmlx1 pa na vss vss sg13_lv_nmos w=1u l=6u $ two thirds of the diode width, cancels that much conductance
xmlx2 na pa vss vss sg13_lv_nmos w=1u l=6u $ as xmlx1

* LATCH
* PMOS-input StrongARM, reset low while pl is low
xmlt s plb vdd vdd sg13_lv_pmos w=8u l=0.13u $ wide latch tail for fast regeneration
xmi1 x1 pa s vdd sg13_lv_pmos w=8u l=0.26u $ 8/0.26: latch input gain with low kickback to pa
xmi2 x2 na s vdd sg13_lv_pmos w=8u l=0.26u $ as xmi1
xmp1 o1 o2 x1 vdd sg13_lv_pmos w=2u l=0.13u $ minimum cross-coupled pair, low load on the regeneration
xmp2 o2 o1 x2 vdd sg13_lv_pmos w=2u l=0.13u $ as xmp1
xmn1 o1 o2 vss vss sg13_lv_nmos w=1u l=0.13u $ minimum cross-coupled pair
xmn2 o2 o1 vss vss sg13_lv_nmos w=1u l=0.13u $ as xmn1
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
