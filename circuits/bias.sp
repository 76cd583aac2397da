.subckt bias vcm vcmi ib_int1 ib_int2 ib_quant vdd vss

* CORE
* beta multiplier, K = 4, so gm1 = 1/R and the reference is 5 uA at tt with rppd 1 um by 76 um
xmn1 vbn vbn vss vss sg13_lv_nmos w=2u l=2u $ L 2 um keeps the loop gain of the beta multiplier insensitive to vdd
xmn2a nbp vbn nrs vss sg13_lv_nmos w=2u l=2u $ four units of xmn1 set K = 4
xmn2b nbp vbn nrs vss sg13_lv_nmos w=2u l=2u $ K = 4 unit
xmn2c nbp vbn nrs vss sg13_lv_nmos w=2u l=2u $ K = 4 unit
xmn2d nbp vbn nrs vss sg13_lv_nmos w=2u l=2u $ K = 4 unit
xrs nrs vss vss rppd w=1u l=76u $ 76 squares: 1/gm1 of the K = 4 pair at 5 uA
xmp1 vbn nbp vdd vdd sg13_lv_pmos w=4u l=2u $ 1:1 PMOS mirror, L 2 um for output resistance
xmp2 nbp nbp vdd vdd sg13_lv_pmos w=4u l=2u $ 1:1 PMOS mirror, L 2 um for output resistance

* START-UP
* weak pull-up holds nst high until vbn rises, then xmsn pulls it below the injector threshold
xmsp nst vss vdd vdd sg13_lv_pmos w=0.5u l=20u $ 20 um long: a few hundred nA, weak enough for xmsn to win
xmsn nst vbn vss vss sg13_lv_nmos w=2u l=1u $ sized to pull nst low once vbn is up
xmsi nbp nst vss vss sg13_lv_nmos w=0.5u l=1u $ small injector, off in normal operation

* OUTPUT MIRRORS
xmo1 ib_int1 nbp vdd vdd sg13_lv_pmos w=4u l=2u $ same size as xmp2, so each output is 5 uA
xmo2 ib_int2 nbp vdd vdd sg13_lv_pmos w=4u l=2u $ same size as xmp2, so each output is 5 uA
xmo3 ib_quant nbp vdd vdd sg13_lv_pmos w=4u l=2u $ same size as xmp2, so each output is 5 uA

* VCMI GENERATOR
* 7:5 rppd divider from vcm, so vcmi = 5/12 of vcm tracks the reference and not the supply
xrd1 vcm nd1 vss rppd w=1u l=38u $ equal 38 um units match the 7:5 ratio; 12 units draw about 5 uA from vcm
xrd2 nd1 nd2 vss rppd w=1u l=38u
xrd3 nd2 nd3 vss rppd w=1u l=38u
xrd4 nd3 nd4 vss rppd w=1u l=38u
xrd5 nd4 nd5 vss rppd w=1u l=38u
xrd6 nd5 nd6 vss rppd w=1u l=38u
xrd7 nd6 vcmi vss rppd w=1u l=38u
xrd8 vcmi nd8 vss rppd w=1u l=38u
xrd9 nd8 nd9 vss rppd w=1u l=38u
xrd10 nd9 nd10 vss rppd w=1u l=38u
xrd11 nd10 nd11 vss rppd w=1u l=38u
xrd12 nd11 vss vss rppd w=1u l=38u
* decoupling carries the top-plate charge of int1 and int2 between p1 edges
xcd1 vcmi vss cap_cmim w=40u l=40u $ 2.4 pF each
xcd2 vcmi vss cap_cmim w=40u l=40u

* WIRE LOADS
xcw1 vbn vss cparasitic c=10f
xcw2 nbp vss cparasitic c=30f
xcw3 vcmi vss cparasitic c=50f
.ends bias
