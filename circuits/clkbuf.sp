.subckt clkbuf in out outb vdd vss

* INPUT STAGE
xm1n n1 in vss vss sg13_lv_nmos w=1u l=0.13u
xm1p n1 in vdd vdd sg13_lv_pmos w=2.5u l=0.13u

* TRUE PHASE
* 1:4 taper, so a 1 pF switch-gate load still sees an edge near 1 ns at ss_cold
xm2n out n1 vss vss sg13_lv_nmos w=4u l=0.13u
xm2p out n1 vdd vdd sg13_lv_pmos w=10u l=0.13u

* COMPLEMENT
* two stages after n1, so outb lags out by about one gate delay
xm3n n2 n1 vss vss sg13_lv_nmos w=1u l=0.13u
xm3p n2 n1 vdd vdd sg13_lv_pmos w=2.5u l=0.13u
xm4n outb n2 vss vss sg13_lv_nmos w=4u l=0.13u
xm4p outb n2 vdd vdd sg13_lv_pmos w=10u l=0.13u

* WIRE LOADS
xcw1 out vss cparasitic c=20f
xcw2 outb vss cparasitic c=20f
.ends clkbuf
