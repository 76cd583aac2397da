.subckt summer inp inn x1p x1n x2p x2n yp yn vcm vcmq p1 p1b p1d p1db p2 p2b p2d p2db vdd vss

* P SIDE CAPACITORS
* top plates (Metal3) face the summing node, bottom-plate parasitics stay on the driven side
xcup yp bup cap_cmim w=16.28u l=16.28u $ 400 fF, the u weight, doubled so that the comparator gates are a smaller share of the summing node
xc1p yp b1p cap_cmim w=32.62u l=32.62u $ 1600 fF, a1/a0 = 4 times the u weight
xc2p yp b2p cap_cmim w=23.05u l=23.05u $ 800 fF, a2/a0 = 2 times

* N SIDE CAPACITORS
xcun yn bun cap_cmim w=16.28u l=16.28u $ as p side
xc1n yn b1n cap_cmim w=32.62u l=32.62u $ as p side
xc2n yn b2n cap_cmim w=23.05u l=23.05u $ as p side

* SAMPLING SWITCHES ON P1D
xsup_n bup p1d inp vss sg13_lv_nmos w=2u l=0.5u $ L 0.5 um for its lower threshold near 0.9 V
xsup_p bup p1db inp vdd sg13_lv_pmos w=4u l=0.13u $ 2:1 over the NMOS for a flat Ron
xsun_n bun p1d inn vss sg13_lv_nmos w=2u l=0.5u $ as xsup_n
xsun_p bun p1db inn vdd sg13_lv_pmos w=4u l=0.13u $ as xsup_p
xs1p_n b1p p1d x1p vss sg13_lv_nmos w=4u l=0.5u $ twice the u switch for the 1600 fF plate
xs1p_p b1p p1db x1p vdd sg13_lv_pmos w=8u l=0.13u $ twice the u switch
xs1n_n b1n p1d x1n vss sg13_lv_nmos w=4u l=0.5u $ as xs1p_n
xs1n_p b1n p1db x1n vdd sg13_lv_pmos w=8u l=0.13u $ as xs1p_p
xs2p_n b2p p1d x2p vss sg13_lv_nmos w=2u l=0.5u $ as the u switch, 800 fF settles well inside p1
xs2p_p b2p p1db x2p vdd sg13_lv_pmos w=4u l=0.13u $ as the u switch
xs2n_n b2n p1d x2n vss sg13_lv_nmos w=2u l=0.5u $ as xs2p_n
xs2n_p b2n p1db x2n vdd sg13_lv_pmos w=4u l=0.13u $ as xs2p_p

* PLATE RESET TO VCM ON P2D
* input plates return to vcm, not vcmq, so the comparators see vcmq in both phases
xrup_n bup p2d vcm vss sg13_lv_nmos w=2u l=0.5u $ same as the sampling switch of this plate
xrup_p bup p2db vcm vdd sg13_lv_pmos w=4u l=0.13u $ same as the sampling switch
xrun_n bun p2d vcm vss sg13_lv_nmos w=2u l=0.5u $ same as the sampling switch
xrun_p bun p2db vcm vdd sg13_lv_pmos w=4u l=0.13u $ same as the sampling switch
xr1p_n b1p p2d vcm vss sg13_lv_nmos w=4u l=0.5u $ same as the sampling switch
xr1p_p b1p p2db vcm vdd sg13_lv_pmos w=8u l=0.13u $ same as the sampling switch
xr1n_n b1n p2d vcm vss sg13_lv_nmos w=4u l=0.5u $ same as the sampling switch
xr1n_p b1n p2db vcm vdd sg13_lv_pmos w=8u l=0.13u $ same as the sampling switch
xr2p_n b2p p2d vcm vss sg13_lv_nmos w=2u l=0.5u $ same as the sampling switch
xr2p_p b2p p2db vcm vdd sg13_lv_pmos w=4u l=0.13u $ same as the sampling switch
xr2n_n b2n p2d vcm vss sg13_lv_nmos w=2u l=0.5u $ same as the sampling switch
xr2n_p b2n p2db vcm vdd sg13_lv_pmos w=4u l=0.13u $ same as the sampling switch

* SUMMING NODE RESET ON P2
xryp yp p2 vcmq vss sg13_lv_nmos w=4u l=0.13u $ NMOS alone passes vcmq near 0.38 V; 4 um resets y in p2
xryn yn p2 vcmq vss sg13_lv_nmos w=4u l=0.13u $ as xryp

* WIRE LOADS
xcw1 yp vss cparasitic c=30f
xcw2 yn vss cparasitic c=30f
xcw3 bup vss cparasitic c=5f
xcw4 bun vss cparasitic c=5f
xcw5 b1p vss cparasitic c=8f
xcw6 b1n vss cparasitic c=8f
xcw7 b2p vss cparasitic c=6f
xcw8 b2n vss cparasitic c=6f
.ends summer
