.subckt ota1 inp inn outp outn cmfb vbload ibias vdd vss

* BIAS REFERENCE
xmb0 ibias ibias vss vss sg13_lv_nmos w=4u l=1u
xmb1 vbtail ibias vss vss sg13_lv_nmos w=2u l=1u
xmb2 vbload ibias vss vss sg13_lv_nmos w=2u l=1u
xmb3 vbpcas ibias vss vss sg13_lv_nmos w=2u l=1u
xmb4 vbtail vbtail vdd vdd sg13_lv_pmos w=2u l=1u
xmb5 vbpcas vbpcas vdd vdd sg13_lv_pmos w=1u l=5u

* LOAD REPLICA
* The replica runs at the load current density, because the switched-capacitor CMFB copies vbload to cmfb
* and any replica error shows up directly as output common-mode error.
xmr1 lr vbload vdd vdd sg13_lv_pmos w=2u l=1u
xmr2 vbload vbpcas lr vdd sg13_lv_pmos w=2u l=0.5u

* INPUT PAIR
xmt tail vbtail vdd vdd sg13_lv_pmos w=48u l=1u ng=12
xm1 d1 inp tail vdd sg13_lv_pmos w=40u l=0.5u ng=8
xm2 d2 inn tail vdd sg13_lv_pmos w=40u l=0.5u ng=8

* NMOS MIRRORS
xm3 d1 d1 vss vss sg13_lv_nmos w=12u l=1.5u ng=3
xm4 d2 d2 vss vss sg13_lv_nmos w=12u l=1.5u ng=3
xm5 sp d1 vss vss sg13_lv_nmos w=24u l=1.5u ng=6
xm6 sn d2 vss vss sg13_lv_nmos w=24u l=1.5u ng=6
xm7 outp gcp sp vss sg13_lv_nmos w=30u l=0.5u ng=6
xm8 outn gcn sn vss sg13_lv_nmos w=30u l=0.5u ng=6

* CASCODE REGULATION
* Each NMOS cascode gate is driven by its own common-source booster, because the kit's NMOS reach only
* about 30 in gm/gds and a plain cascode leaves OTA1 near 55 dB.
xmg1 gcp sp vss vss sg13_lv_nmos w=4u l=2u
xmg2 gcn sn vss vss sg13_lv_nmos w=4u l=2u
xmg3 gcp vbtail vdd vdd sg13_lv_pmos w=2u l=1u
xmg4 gcn vbtail vdd vdd sg13_lv_pmos w=2u l=1u

* PMOS LOADS
xm9 lp cmfb vdd vdd sg13_lv_pmos w=48u l=1u ng=12
xm10 ln cmfb vdd vdd sg13_lv_pmos w=48u l=1u ng=12
xm11 outp vbpcas lp vdd sg13_lv_pmos w=48u l=0.5u ng=12
xm12 outn vbpcas ln vdd sg13_lv_pmos w=48u l=0.5u ng=12

* WIRE LOADS
xcw1 tail vss cparasitic c=10f
xcw2 d1 vss cparasitic c=10f
xcw3 d2 vss cparasitic c=10f
xcw4 outp vss cparasitic c=15f
xcw5 outn vss cparasitic c=15f
xcw6 cmfb vss cparasitic c=10f
xcw7 inp vss cparasitic c=5f
xcw8 inn vss cparasitic c=5f
xcw9 gcp vss cparasitic c=5f
xcw10 gcn vss cparasitic c=5f
.ends ota1
