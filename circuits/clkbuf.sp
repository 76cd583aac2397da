.subckt clkbuf in out outb vdd vss

* INPUT STAGE
xm1n n1 in vss vss sg13_lv_nmos w=1u l=0.13u $ minimum input load on the 100 ohm clock line
xm1p n1 in vdd vdd sg13_lv_pmos w=2.5u l=0.13u $ 2.5:1 for a centred threshold

* TRUE PHASE
* 1:4 taper, so a 1 pF switch-gate load still sees an edge near 1 ns at ss_cold
xm2n out n1 vss vss sg13_lv_nmos w=4u l=0.13u $ 4x the first stage
xm2p out n1 vdd vdd sg13_lv_pmos w=10u l=0.13u $ 4x the first stage

* COMPLEMENT
* two stages after n1, so outb lags out by about one gate delay
xm3n n2 n1 vss vss sg13_lv_nmos w=1u l=0.13u $ same as the input stage
xm3p n2 n1 vdd vdd sg13_lv_pmos w=2.5u l=0.13u $ same as the input stage
xm4n outb n2 vss vss sg13_lv_nmos w=4u l=0.13u $ matches the true phase, so both see the same edge
xm4p outb n2 vdd vdd sg13_lv_pmos w=10u l=0.13u $ matches the true phase, so both see the same edge

* WIRE LOADS
xcw1 out vss cparasitic c=20f
xcw2 outb vss cparasitic c=20f
.ends clkbuf
