.subckt ota1 inp inn outp outn cmfb vbload ibias vdd vss

* BIAS REFERENCE
xmb0 ibias ibias vss vss sg13_lv_nmos w=4u l=1u $ twice each 2/1 branch, so a branch gets half of ibias
xmb1 vbtail ibias vss vss sg13_lv_nmos w=2u l=1u $ 2.6 uA at tt
xmb2 vbload ibias vss vss sg13_lv_nmos w=2u l=1u $ 2.6 uA into the replica
xmb3 vbpcas ibias vss vss sg13_lv_nmos w=2u l=1u $ 2.2 uA into xmb5
xmb4 vbtail vbtail vdd vdd sg13_lv_pmos w=2u l=1u $ 1/28 of the tail and 1:1 with the booster sources
xmb5 vbpcas vbpcas vdd vdd sg13_lv_pmos w=0.5u l=1.4u $ its Vsg follows the loads' Vdsat, so xm9 keeps 1.3 to 1.5 times its Vdsat at every corner

* LOAD REPLICA
* The replica runs at the load current density, because the switched-capacitor CMFB copies vbload to cmfb
* and any replica error shows up directly as output common-mode error.
xmr1 lr vbload vdd vdd sg13_lv_pmos w=2u l=1u $ 1/28 of xm9 at 1/26 of its current
xmr2 vbload vbpcas lr vdd sg13_lv_pmos w=4u l=0.5u $ 1/28 of xm11

* INPUT PAIR
* Wide devices are split into fingers of 5 um or less, because PSP simulates one wide finger far
* weaker than it is (doc/notes/ota1_finger_width.md).
xmt tail vbtail vdd vdd sg13_lv_pmos w=56u l=1u ng=14 $ 28 times xmb4, 70 uA at tt for Gm and slew at ss_cold with the drawn wiring
xm1 d1 inp tail vdd sg13_lv_pmos w=80u l=0.5u ng=16 $ 40 um2: its gm refers the mirror and load offsets down, see ota1_offset_draw
xm2 d2 inn tail vdd sg13_lv_pmos w=80u l=0.5u ng=16 $ as xm1

* NMOS MIRRORS
xm3 d1 d1 vss vss sg13_lv_nmos w=12u l=1.5u ng=3 $ offset against the mirror pole, see ota1_offset_mirrors
xm4 d2 d2 vss vss sg13_lv_nmos w=12u l=1.5u ng=3 $ as xm3
xm5 sp d1 vss vss sg13_lv_nmos w=24u l=1.5u ng=6 $ twice xm3 for B = 2
xm6 sn d2 vss vss sg13_lv_nmos w=24u l=1.5u ng=6 $ twice xm4
xm7 outp gcp sp vss sg13_lv_nmos w=30u l=0.5u ng=6 $ first guess, wide for 0.13 V of Vdsat so x1 swings down to 0.4 V
xm8 outn gcn sn vss sg13_lv_nmos w=30u l=0.5u ng=6 $ as xm7

* CASCODE REGULATION
* Each NMOS cascode gate is driven by its own common-source booster, because the kit's NMOS reach only
* about 30 in gm/gds and a plain cascode leaves OTA1 near 55 dB.
xmg1 gcp sp vss vss sg13_lv_nmos w=4u l=2u $ its Vgs at 2.6 uA holds sp near 0.28 V
xmg2 gcn sn vss vss sg13_lv_nmos w=4u l=2u $ as xmg1
xmg3 gcp vbtail vdd vdd sg13_lv_pmos w=2u l=1u $ 1:1 with xmb4
xmg4 gcn vbtail vdd vdd sg13_lv_pmos w=2u l=1u $ 1:1 with xmb4

* PMOS LOADS
xm9 lp cmfb vdd vdd sg13_lv_pmos w=56u l=1u ng=14 $ scaled with xmt, so the replica keeps its current density
xm10 ln cmfb vdd vdd sg13_lv_pmos w=56u l=1u ng=14 $ as xm9
xm11 outp vbpcas lp vdd sg13_lv_pmos w=112u l=0.5u ng=28 $ wide for a low Vdsat, so it stays saturated with x1p at 0.8 V, see dac_gain_ff_hot
xm12 outn vbpcas ln vdd sg13_lv_pmos w=112u l=0.5u ng=28 $ as xm11
.ends ota1
