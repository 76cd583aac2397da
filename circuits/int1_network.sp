.subckt int1_network inp inn vrefp vrefn vcm vcmi sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+ vgp vgn x1p x1n cmfb vbload p1 p1b p1d p1db p2 p2b p2d p2db vdd vss

* DAC AND SAMPLING CAPACITORS
xdac inp inn vrefp vrefn topp topn sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 p1d p1db p2d p2db vdd vss dac

* TOP-PLATE SWITCHES
* The p1 switches are kept small because part of their channel charge leaves through Cs and the
* input switches, whose resistance follows the input, and so becomes a differential error; 2 um
* still settles the top plates to vcmi within a few ns (doc/notes/int1_code_dependent_error.md).
xmtp1 topp p1 vcmi vss sg13_lv_nmos w=2u l=0.13u
xmtn1 topn p1 vcmi vss sg13_lv_nmos w=2u l=0.13u
* 10 um p2 switches (first guess) give 120 ohm at tt, which puts the Ron Cs pole near 450 MHz.
xmtp2 topp p2 vgp vss sg13_lv_nmos w=10u l=0.13u ng=2
xmtn2 topn p2 vgn vss sg13_lv_nmos w=10u l=0.13u ng=2

* INTEGRATING CAPACITORS
* 16 units of the DAC's 375 fF unit, Cf1 = 2 Cs, so b1 = 0.5 is a unit ratio
xcfp01 vgp x1p cap_cmim w=15.8u l=15.8u
xcfp02 vgp x1p cap_cmim w=15.8u l=15.8u
xcfp03 vgp x1p cap_cmim w=15.8u l=15.8u
xcfp04 vgp x1p cap_cmim w=15.8u l=15.8u
xcfp05 vgp x1p cap_cmim w=15.8u l=15.8u
xcfp06 vgp x1p cap_cmim w=15.8u l=15.8u
xcfp07 vgp x1p cap_cmim w=15.8u l=15.8u
xcfp08 vgp x1p cap_cmim w=15.8u l=15.8u
xcfp09 vgp x1p cap_cmim w=15.8u l=15.8u
xcfp10 vgp x1p cap_cmim w=15.8u l=15.8u
xcfp11 vgp x1p cap_cmim w=15.8u l=15.8u
xcfp12 vgp x1p cap_cmim w=15.8u l=15.8u
xcfp13 vgp x1p cap_cmim w=15.8u l=15.8u
xcfp14 vgp x1p cap_cmim w=15.8u l=15.8u
xcfp15 vgp x1p cap_cmim w=15.8u l=15.8u
xcfp16 vgp x1p cap_cmim w=15.8u l=15.8u
xcfn01 vgn x1n cap_cmim w=15.8u l=15.8u
xcfn02 vgn x1n cap_cmim w=15.8u l=15.8u
xcfn03 vgn x1n cap_cmim w=15.8u l=15.8u
xcfn04 vgn x1n cap_cmim w=15.8u l=15.8u
xcfn05 vgn x1n cap_cmim w=15.8u l=15.8u
xcfn06 vgn x1n cap_cmim w=15.8u l=15.8u
xcfn07 vgn x1n cap_cmim w=15.8u l=15.8u
xcfn08 vgn x1n cap_cmim w=15.8u l=15.8u
xcfn09 vgn x1n cap_cmim w=15.8u l=15.8u
xcfn10 vgn x1n cap_cmim w=15.8u l=15.8u
xcfn11 vgn x1n cap_cmim w=15.8u l=15.8u
xcfn12 vgn x1n cap_cmim w=15.8u l=15.8u
xcfn13 vgn x1n cap_cmim w=15.8u l=15.8u
xcfn14 vgn x1n cap_cmim w=15.8u l=15.8u
xcfn15 vgn x1n cap_cmim w=15.8u l=15.8u
xcfn16 vgn x1n cap_cmim w=15.8u l=15.8u

* OUTPUT LOAD
* A differential load sets the p1 crossover, where beta is 0.9, without slowing the CM loop.
* Two 250 fF units give 0.5 pF, because 0.75 pF failed the ss_cold settling row.
xcl1 x1p x1n cap_cmim w=12.9u l=12.9u
xcl2 x1p x1n cap_cmim w=12.9u l=12.9u

* P1 LOAD
* A second differential load is connected in p1 only, where beta is highest. It keeps the x1 of the
* previous p1, so x1 takes a small kick at each p1 edge that settles long before pl.
* Another 0.5 pF brought the ff_hot p1 margin over 60 degrees (doc/notes/int1_p1_phase_margin.md).
* The switches are a first guess, complementary for x1 at 0.4 to 0.8 V, with the NMOS at 0.5 um for
* its lower threshold.
xcs1 slp sln cap_cmim w=12.9u l=12.9u
xcs2 slp sln cap_cmim w=12.9u l=12.9u
xms1n x1p p1 slp vss sg13_lv_nmos w=10u l=0.5u ng=2
xms1p x1p p1b slp vdd sg13_lv_pmos w=10u l=0.13u ng=2
xms2n x1n p1 sln vss sg13_lv_nmos w=10u l=0.5u ng=2
xms2p x1n p1b sln vdd sg13_lv_pmos w=10u l=0.13u ng=2

* SWITCHED-CAPACITOR CMFB
* Cr is charged to vcm - vbload in p2 and placed across x1 - cmfb in p1. cmfb therefore settles
* at vbload plus the output CM error, and the replica in ota1 keeps that error small.
* Cc is 200 fF a side (first guess) and Cr 100 fF, half of it, so each p1 removes about a third
* of the CM error.
xccp x1p cmfb cap_cmim w=11.5u l=11.5u
xccn x1n cmfb cap_cmim w=11.5u l=11.5u
xcrp crp crb cap_cmim w=8.1u l=8.1u
xcrn crn crb cap_cmim w=8.1u l=8.1u
* The CMFB switches are small (first guess, about 5 kohm a complementary pair at tt), because they
* only move 100 to 200 fF plates. The PMOS are twice as wide for about the NMOS on-resistance.
xmc1n x1p p1 crp vss sg13_lv_nmos w=1u l=0.13u
xmc1p x1p p1b crp vdd sg13_lv_pmos w=2u l=0.13u
xmc2n x1n p1 crn vss sg13_lv_nmos w=1u l=0.13u
xmc2p x1n p1b crn vdd sg13_lv_pmos w=2u l=0.13u
xmc3n cmfb p1 crb vss sg13_lv_nmos w=1u l=0.13u
xmc3p cmfb p1b crb vdd sg13_lv_pmos w=2u l=0.13u
xmc4n vcm p2 crp vss sg13_lv_nmos w=1u l=0.13u
xmc4p vcm p2b crp vdd sg13_lv_pmos w=2u l=0.13u
xmc5n vcm p2 crn vss sg13_lv_nmos w=1u l=0.13u
xmc5p vcm p2b crn vdd sg13_lv_pmos w=2u l=0.13u
xmc6n vbload p2 crb vss sg13_lv_nmos w=1u l=0.13u
xmc6p vbload p2b crb vdd sg13_lv_pmos w=2u l=0.13u

* INPUT RESERVOIR
* The switch charge at the p1 edges is drawn from these and not through the 500 ohm source. Without
* them the sampled charge bent with the input level through the source resistance, by up to 50 uV
* of x1 a cycle at ff_hot (doc/notes/int1_input_level_error.md).
xcip inp vss cap_cmim w=44.7u l=44.7u $ 3 pF, as much as Cs: 5 pF did no better at ff_hot
xcin inn vss cap_cmim w=44.7u l=44.7u $ as xcip
.ends int1_network
