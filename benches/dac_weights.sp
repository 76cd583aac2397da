DAC unit weights on int1, one unit selected a cycle against a balancing input

.include circuits/int1_network.sp
.include circuits/int1.sp
.include circuits/int2.sp

.param tper=325.52e-9
.csparam tper={tper}

* SUPPLY AND REFERENCES
vdd vdd 0 {vdd}
vrp vrp_src 0 {vrefp}
rrp vrp_src vrefp 50
crp vrefp 0 1n
vrn vrn_src 0 {vrefn}
rrn vrn_src vrefn 50
crn vrefn 0 1n
vcs vcm_src 0 {vcm}
rcs vcm_src vcm 50
ccs vcm 0 1n

* BIAS
xbias vcm vcmi ib_int1 ib_int2 ib_quant vdd 0 bias
rquant ib_quant 0 10k

* INPUT
* u = -0.45 V is the DAC level of code 1, so each side's input charge cancels that of one selected
* unit and x1 stays within a few mV of zero.
vip inp_src 0 {vcm - 0.225}
rip inp_src inp 500
vin inn_src 0 {vcm + 0.225}
rin inn_src inn 500

* SELECTION
* Unit k is selected in cycle k + 10 after ten warm-up cycles that select one unit each, so the x1
* and vg common modes have settled to a few tenths of a mV a cycle before the measured cycles.
* Each selection changes 50 ns into p1.
vs0 s0 0 pulse(0 {vdd} {2*tper+50e-9} 1n 1n {tper-1e-9} {8*tper})
vs1 s1 0 pulse(0 {vdd} {3*tper+50e-9} 1n 1n {tper-1e-9} {8*tper})
vs2 s2 0 pulse(0 {vdd} {4*tper+50e-9} 1n 1n {tper-1e-9} {8*tper})
vs3 s3 0 pulse(0 {vdd} {5*tper+50e-9} 1n 1n {tper-1e-9} {8*tper})
vs4 s4 0 pulse(0 {vdd} {6*tper+50e-9} 1n 1n {tper-1e-9} {8*tper})
vs5 s5 0 pulse(0 {vdd} {7*tper+50e-9} 1n 1n {tper-1e-9} {8*tper})
vs6 s6 0 pulse(0 {vdd} {0*tper+50e-9} 1n 1n {tper-1e-9} {8*tper})
vs7 s7 0 pulse(0 {vdd} {1*tper+50e-9} 1n 1n {tper-1e-9} {8*tper})
rs0 s0 sel0 100
rs1 s1 sel1 100
rs2 s2 sel2 100
rs3 s3 sel3 100
rs4 s4 sel4 100
rs5 s5 sel5 100
rs6 s6 sel6 100
rs7 s7 sel7 100

* CLOCKS
vp1 p1_src 0 pulse(0 {vdd} 0 1n 1n 149n {tper})
vp1d p1d_src 0 pulse(0 {vdd} 0 1n 1n 152n {tper})
vp2 p2_src 0 pulse(0 {vdd} 162.8n 1n 1n 150.2n {tper})
vp2d p2d_src 0 pulse(0 {vdd} 162.8n 1n 1n 153.2n {tper})
rp1 p1_src p1_in 100
rp1d p1d_src p1d_in 100
rp2 p2_src p2_in 100
rp2d p2d_src p2d_in 100
xb1 p1_in p1 p1b vdd 0 clkbuf
xb1d p1d_in p1d p1db vdd 0 clkbuf
xb2 p2_in p2 p2b vdd 0 clkbuf
xb2d p2d_in p2d p2db vdd 0 clkbuf

* DEVICE UNDER TEST
xi inp inn vrefp vrefn vcm vcmi sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 x1p x1n
+ p1 p1b p1d p1db p2 p2b p2d p2db ib_int1 vdd 0 int1

* LOAD
* vcmq and the comparator inputs stand in for the quantizer.
xint2 x1p x1n x2p x2n vcm vcmi p1 p1b p1d p1db p2 p2b p2d p2db ib_int2 vdd 0 int2
xsum inp inn x1p x1n x2p x2n yp yn vcm vcmq p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 summer
vcq vcmq_src 0 0.38
rcq vcmq_src vcmq 1k
ccq vcmq 0 10p
cyp yp 0 0.3p
cyn yn 0 0.3p

* INITIAL STATE
* Every switch is open at t = 0 and the operating point cannot see either SC CMFB, so floating nodes
* get rshunt and both cmfb nodes start from fits over the three corner supplies. With rshunt at
* 1e12 the operating point fails, ngspice falls back to a transient one that drops every .ic, and x1
* starts 400 mV low, so 1e10 is used. Its leak is the same in every cycle.
.option rshunt=1e10
.ic v(x1p)={vcm} v(x1n)={vcm} v(xi.vgp)=0.25 v(xi.vgn)=0.25 v(xi.cmfb)={0.6877 + 1.125*(vdd - 1.2) + 0.113*(vdd - 1.2)**2}
+ v(x2p)={vcm} v(x2n)={vcm} v(xint2.gp)=0.25 v(xint2.gn)=0.25 v(xint2.cmfb)={0.679 + 1.44*(vdd - 1.2)}

.control
save v(x1p) v(x1n) v(xi.vgp) v(xi.vgn) v(vcmi) v(vrefp) v(vrefn)
let tend = 18 * tper + 150e-9
tran 0.1n $&tend 0 1n

* READINGS
* x1 and vg at the end of each p1 from the first measured cycle on, where int2 and the summer sample
* x1, and vg at the end of each p2. benches/dac_weights.py turns them into weights.
foreach j 10 11 12 13 14 15 16 17 18
  let ta = $j * tper + 148e-9
  meas tran x1p_a find v(x1p) at=$&ta
  meas tran x1n_a find v(x1n) at=$&ta
  meas tran vgp_a find v(xi.vgp) at=$&ta
  meas tran vgn_a find v(xi.vgn) at=$&ta
  meas tran vcmi_a find v(vcmi) at=$&ta
  echo "weights_p1 $j $&x1p_a $&x1n_a $&vgp_a $&vgn_a $&vcmi_a"
  if $j < 18
    let tb = $j * tper + 311e-9
    meas tran vgp_b find v(xi.vgp) at=$&tb
    meas tran vgn_b find v(xi.vgn) at=$&tb
    echo "weights_p2 $j $&vgp_b $&vgn_b"
  end
end
meas tran vref_p avg v(vrefp) from=0 to=$&tend
meas tran vref_n avg v(vrefn) from=0 to=$&tend
.endc

.end
