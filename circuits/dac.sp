.subckt dac_unit inp inn vrefp vrefn topp topn sel p1d p1db p2d p2db vdd vss

* GATE DRIVERS
* minimum inverters: each drives two 1 um gates
xmsn selb sel vss vss sg13_lv_nmos w=0.5u l=0.13u
xmsp selb sel vdd vdd sg13_lv_pmos w=1u l=0.13u
* NAND of sel and p2d, minimum size: the reference switch gates are under 10 fF
xmhn1 hib p2d mh vss sg13_lv_nmos w=1u l=0.13u
xmhn2 mh sel vss vss sg13_lv_nmos w=1u l=0.13u
xmhp1 hib p2d vdd vdd sg13_lv_pmos w=1u l=0.13u
xmhp2 hib sel vdd vdd sg13_lv_pmos w=1u l=0.13u
* gate driver, 2:1 for equal edges
xmhin hi hib vss vss sg13_lv_nmos w=0.5u l=0.13u
xmhip hi hib vdd vdd sg13_lv_pmos w=1u l=0.13u
* the same for the other reference
xmln1 lob p2d ml vss sg13_lv_nmos w=1u l=0.13u
xmln2 ml selb vss vss sg13_lv_nmos w=1u l=0.13u
xmlp1 lob p2d vdd vdd sg13_lv_pmos w=1u l=0.13u
xmlp2 lob selb vdd vdd sg13_lv_pmos w=1u l=0.13u
xmlin lo lob vss vss sg13_lv_nmos w=0.5u l=0.13u
xmlip lo lob vdd vdd sg13_lv_pmos w=1u l=0.13u

* P SIDE
* input switch: the 1 um NMOS has the lower threshold and keeps Ron under 2 kohm near 0.9 V,
* the short PMOS covers the low end of the 0.3 to 0.9 V swing
xmipn inp p1d botp vss sg13_lv_nmos w=12u l=1u ng=3
xmipp inp p1db botp vdd sg13_lv_pmos w=8u l=0.13u ng=2
* reference switches: the PMOS passes vrefp at 0.9 V and the NMOS vrefn at 0.3 V, each wide enough
* to settle 375 fF well inside p2; the partner device is kept small to add little charge
xmrpn vrefp hi botp vss sg13_lv_nmos w=1u l=0.13u
xmrpp vrefp hib botp vdd sg13_lv_pmos w=4u l=0.13u
xmrnn vrefn lo botp vss sg13_lv_nmos w=2u l=0.13u
xmrnp vrefn lob botp vdd sg13_lv_pmos w=1u l=0.13u
* 15.8 um square, 375 fF: Cs = 3 pF over eight units
xcp topp botp cap_cmim w=15.8u l=15.8u

* N SIDE
xminn inn p1d botn vss sg13_lv_nmos w=12u l=1u ng=3
xminp inn p1db botn vdd sg13_lv_pmos w=8u l=0.13u ng=2
xmsnn vrefn hi botn vss sg13_lv_nmos w=2u l=0.13u
xmsnp vrefn hib botn vdd sg13_lv_pmos w=1u l=0.13u
xmspn vrefp lo botn vss sg13_lv_nmos w=1u l=0.13u
xmspp vrefp lob botn vdd sg13_lv_pmos w=4u l=0.13u
xcn topn botn cap_cmim w=15.8u l=15.8u
.ends dac_unit

* DAC ARRAY
.subckt dac inp inn vrefp vrefn topp topn sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 p1d p1db p2d p2db vdd vss
xu0 inp inn vrefp vrefn topp topn sel0 p1d p1db p2d p2db vdd vss dac_unit
xu1 inp inn vrefp vrefn topp topn sel1 p1d p1db p2d p2db vdd vss dac_unit
xu2 inp inn vrefp vrefn topp topn sel2 p1d p1db p2d p2db vdd vss dac_unit
xu3 inp inn vrefp vrefn topp topn sel3 p1d p1db p2d p2db vdd vss dac_unit
xu4 inp inn vrefp vrefn topp topn sel4 p1d p1db p2d p2db vdd vss dac_unit
xu5 inp inn vrefp vrefn topp topn sel5 p1d p1db p2d p2db vdd vss dac_unit
xu6 inp inn vrefp vrefn topp topn sel6 p1d p1db p2d p2db vdd vss dac_unit
xu7 inp inn vrefp vrefn topp topn sel7 p1d p1db p2d p2db vdd vss dac_unit
.ends dac
