.subckt bias vcm vcmi ib_int1 ib_int2 ib_quant vdd vss

* CORE
* beta multiplier, K = 4, so gm1 = 1/R and the reference is 5 uA at tt with rppd 1 um by 76 um
xmn1 vbn vbn vss vss sg13_lv_nmos w=2u l=2u
xmn2a nbp vbn nrs vss sg13_lv_nmos w=2u l=2u
xmn2b nbp vbn nrs vss sg13_lv_nmos w=2u l=2u
xmn2c nbp vbn nrs vss sg13_lv_nmos w=2u l=2u
xmn2d nbp vbn nrs vss sg13_lv_nmos w=2u l=2u
xrs nrs vss vss rppd w=1u l=76u
xmp1 vbn nbp vdd vdd sg13_lv_pmos w=4u l=2u
xmp2 nbp nbp vdd vdd sg13_lv_pmos w=4u l=2u

* START-UP
* weak pull-up holds nst high until vbn rises, then xmsn pulls it below the injector threshold
xmsp nst vss vdd vdd sg13_lv_pmos w=0.5u l=20u
xmsn nst vbn vss vss sg13_lv_nmos w=2u l=1u
xmsi nbp nst vss vss sg13_lv_nmos w=0.5u l=1u

* OUTPUT MIRRORS
xmo1 ib_int1 nbp vdd vdd sg13_lv_pmos w=4u l=2u
xmo2 ib_int2 nbp vdd vdd sg13_lv_pmos w=4u l=2u
xmo3 ib_quant nbp vdd vdd sg13_lv_pmos w=4u l=2u

* VCMI GENERATOR
* 7:5 rppd divider from vcm, so vcmi = 5/12 of vcm tracks the reference and not the supply
xrd1 vcm nd1 vss rppd w=1u l=38u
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
xcd1 vcmi vss cap_cmim w=40u l=40u
xcd2 vcmi vss cap_cmim w=40u l=40u

* WIRE LOADS
xcw1 vbn vss cparasitic c=10f
xcw2 nbp vss cparasitic c=30f
xcw3 vcmi vss cparasitic c=50f
.ends bias
