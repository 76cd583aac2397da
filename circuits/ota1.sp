.subckt ota1 inp inn outp outn cmfb vbload ibias vdd vss

* BIAS REFERENCE
xmb0 ibias ibias vss vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmb1 vbtail ibias vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmb2 vbload ibias vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmb3 vbpcas ibias vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmb4 vbtail vbtail vdd vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmb5 vbpcas vbpcas vdd vdd sg13_lv_pmos w=1u l=5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* LOAD REPLICA
* The replica runs at the load current density, because the switched-capacitor CMFB copies vbload to cmfb
* and any replica error shows up directly as output common-mode error.
xmr1 lr vbload vdd vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmr2 vbload vbpcas lr vdd sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* INPUT PAIR
xmt tail vbtail vdd vdd sg13_lv_pmos w=48u l=1u ng=12 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm1 d1 inp tail vdd sg13_lv_pmos w=40u l=0.5u ng=8 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xm2 d2 inn tail vdd sg13_lv_pmos w=40u l=0.5u ng=8 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* NMOS MIRRORS
xm3 d1 d1 vss vss sg13_lv_nmos w=12u l=1.5u ng=3 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm4 d2 d2 vss vss sg13_lv_nmos w=12u l=1.5u ng=3 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm5 sp d1 vss vss sg13_lv_nmos w=24u l=1.5u ng=6 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm6 sn d2 vss vss sg13_lv_nmos w=24u l=1.5u ng=6 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm7 outp gcp sp vss sg13_lv_nmos w=30u l=0.5u ng=6 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xm8 outn gcn sn vss sg13_lv_nmos w=30u l=0.5u ng=6 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* CASCODE REGULATION
* Each NMOS cascode gate is driven by its own common-source booster, because the kit's NMOS reach only
* about 30 in gm/gds and a plain cascode leaves OTA1 near 55 dB.
xmg1 gcp sp vss vss sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmg2 gcn sn vss vss sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmg3 gcp vbtail vdd vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmg4 gcn vbtail vdd vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* PMOS LOADS
xm9 lp cmfb vdd vdd sg13_lv_pmos w=48u l=1u ng=12 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm10 ln cmfb vdd vdd sg13_lv_pmos w=48u l=1u ng=12 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm11 outp vbpcas lp vdd sg13_lv_pmos w=48u l=0.5u ng=12 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm12 outn vbpcas ln vdd sg13_lv_pmos w=48u l=0.5u ng=12 as=1.36p ad=1.36p ps=8.68u pd=8.68u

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
