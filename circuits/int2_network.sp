.subckt int2_network x1p x1n gp gn x2p x2n cmfb vbload vcm vcmi
+ p1 p1b p1d p1db p2 p2b p2d p2db vdd vss

* SAMPLING CAPACITORS
* Cs2 = Cf2 = 200 fF gives c = 1. The noise budget carries int2 at 1.5e-11 V2 in band against
* 3.4e-10 V2 for int1, because int1 shapes it, so 200 fF is enough.
xcsp tsp bsp cap_cmim w=11.5u l=11.5u
xcsn tsn bsn cap_cmim w=11.5u l=11.5u

* INTEGRATING CAPACITORS
* equal to Cs2
xcfp gp x2p cap_cmim w=11.5u l=11.5u
xcfn gn x2n cap_cmim w=11.5u l=11.5u

* BOTTOM PLATES
* Complementary for x1 and vcm between 0.4 and 0.8 V, with the NMOS at 0.5 um for its lower
* threshold. The widths are a first guess, about 19 kohm at 0.6 V and ss_cold (4 kohm at tt), so
* Cs2 settles with a time constant near 4 ns.
xs1p_n bsp p1d x1p vss sg13_lv_nmos w=1u l=0.5u
xs1p_p bsp p1db x1p vdd sg13_lv_pmos w=2u l=0.13u
xs1n_n bsn p1d x1n vss sg13_lv_nmos w=1u l=0.5u
xs1n_p bsn p1db x1n vdd sg13_lv_pmos w=2u l=0.13u
xs2p_n bsp p2d vcm vss sg13_lv_nmos w=1u l=0.5u
xs2p_p bsp p2db vcm vdd sg13_lv_pmos w=2u l=0.13u
xs2n_n bsn p2d vcm vss sg13_lv_nmos w=1u l=0.5u
xs2n_p bsn p2db vcm vdd sg13_lv_pmos w=2u l=0.13u

* TOP PLATES
* NMOS alone near vcmi, 1 um as a first guess, about 2 kohm at ss_cold
xt1p tsp p1 vcmi vss sg13_lv_nmos w=1u l=0.13u
xt1n tsn p1 vcmi vss sg13_lv_nmos w=1u l=0.13u
xt2p tsp p2 gp vss sg13_lv_nmos w=1u l=0.13u
xt2n tsn p2 gn vss sg13_lv_nmos w=1u l=0.13u

* COMMON-MODE FEEDBACK
* The refresh capacitors are charged to vcm and vbload in p1 and shared with the sense
* capacitors in p2, so cmfb - vbload settles to the output common-mode error.
* Sense 100 fF a side (first guess), refresh 50 fF, so each p2 removes about a third of the error.
xcmp x2p cmfb cap_cmim w=8.2u l=8.2u
xcmn x2n cmfb cap_cmim w=8.2u l=8.2u
xcrp rop ric cap_cmim w=5.8u l=5.8u
xcrn ron ric2 cap_cmim w=5.8u l=5.8u
* Small switches for the 50 and 100 fF plates, the PMOS twice the NMOS width (first guess). They
* reach about 300 kohm at ss_cold, still near 20 ns on these plates against a 150 ns phase.
xq1p_n rop p1 vcm vss sg13_lv_nmos w=0.5u l=0.13u
xq1p_p rop p1b vcm vdd sg13_lv_pmos w=1u l=0.13u
xq1n_n ron p1 vcm vss sg13_lv_nmos w=0.5u l=0.13u
xq1n_p ron p1b vcm vdd sg13_lv_pmos w=1u l=0.13u
xq2p_n ric p1 vbload vss sg13_lv_nmos w=0.5u l=0.13u
xq2p_p ric p1b vbload vdd sg13_lv_pmos w=1u l=0.13u
xq2n_n ric2 p1 vbload vss sg13_lv_nmos w=0.5u l=0.13u
xq2n_p ric2 p1b vbload vdd sg13_lv_pmos w=1u l=0.13u
xq3p_n rop p2 x2p vss sg13_lv_nmos w=0.5u l=0.13u
xq3p_p rop p2b x2p vdd sg13_lv_pmos w=1u l=0.13u
xq3n_n ron p2 x2n vss sg13_lv_nmos w=0.5u l=0.13u
xq3n_p ron p2b x2n vdd sg13_lv_pmos w=1u l=0.13u
xq4p_n ric p2 cmfb vss sg13_lv_nmos w=0.5u l=0.13u
xq4p_p ric p2b cmfb vdd sg13_lv_pmos w=1u l=0.13u
xq4n_n ric2 p2 cmfb vss sg13_lv_nmos w=0.5u l=0.13u
xq4n_p ric2 p2b cmfb vdd sg13_lv_pmos w=1u l=0.13u

* WIRE LOADS
xcw1 gp vss cparasitic c=5f
xcw2 gn vss cparasitic c=5f
xcw3 tsp vss cparasitic c=3f
xcw4 tsn vss cparasitic c=3f
xcw5 bsp vss cparasitic c=3f
xcw6 bsn vss cparasitic c=3f
xcw7 x2p vss cparasitic c=20f
xcw8 x2n vss cparasitic c=20f
xcw9 cmfb vss cparasitic c=3f
xcw10 rop vss cparasitic c=2f
xcw11 ron vss cparasitic c=2f
xcw12 ric vss cparasitic c=2f
xcw13 ric2 vss cparasitic c=2f
.ends int2_network
