int1 DAC and input gain, x1 steps of one cycle read in the next p1

.include circuits/int1_network.sp
.include circuits/int1.sp
.include circuits/int2.sp

.param ka=0 kb=0 uval=0
.param tper=325.52e-9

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
* u is zero in the first cycle and uval in the second, changed early in its p1
vip inp_src 0 pwl(0 {vcm} {tper+50e-9} {vcm} {tper+51e-9} {vcm+uval/2})
rip inp_src inp 500
vin inn_src 0 pwl(0 {vcm} {tper+50e-9} {vcm} {tper+51e-9} {vcm-uval/2})
rin inn_src inn 500

* SELECTION
* Code 4 in the first cycle, so x1 stays near zero while every node warms up. In the second cycle
* units 0 to 3 take ka and units 4 to 7 take kb.
vsela sela_src 0 pwl(0 {vdd} {tper+50e-9} {vdd} {tper+51e-9} {vdd*ka})
rsela sela_src sela 100
vselb selb_src 0 pwl(0 0 {tper+50e-9} 0 {tper+51e-9} {vdd*kb})
rselb selb_src selb 100

* CLOCKS
* Two cycles at the modulator's timing and the p1 of a third, where x1 is read after the p2d fall,
* so the turn-off charge of every p2 and p2d switch is in the figure.
vp1 p1_src 0 pwl(0 0 1n {vdd} 150n {vdd} 151n 0 {tper} 0 {tper+1e-9} {vdd} {tper+150e-9} {vdd}
+ {tper+151e-9} 0 {2*tper} 0 {2*tper+1e-9} {vdd})
vp1d p1d_src 0 pwl(0 0 1n {vdd} 153n {vdd} 154n 0 {tper} 0 {tper+1e-9} {vdd} {tper+153e-9} {vdd}
+ {tper+154e-9} 0 {2*tper} 0 {2*tper+1e-9} {vdd})
vp2 p2_src 0 pwl(0 0 162.8n 0 163.8n {vdd} 313n {vdd} 314n 0 {tper+162.8e-9} 0 {tper+163.8e-9} {vdd}
+ {tper+313e-9} {vdd} {tper+314e-9} 0)
vp2d p2d_src 0 pwl(0 0 162.8n 0 163.8n {vdd} 316n {vdd} 317n 0 {tper+162.8e-9} 0 {tper+163.8e-9} {vdd}
+ {tper+316e-9} {vdd} {tper+317e-9} 0)
rp1 p1_src p1_in 100
rp1d p1d_src p1d_in 100
rp2 p2_src p2_in 100
rp2d p2d_src p2d_in 100
xb1 p1_in p1 p1b vdd 0 clkbuf
xb1d p1d_in p1d p1db vdd 0 clkbuf
xb2 p2_in p2 p2b vdd 0 clkbuf
xb2d p2d_in p2d p2db vdd 0 clkbuf

* DEVICE UNDER TEST
xi inp inn vrefp vrefn vcm vcmi sela sela sela sela selb selb selb selb x1p x1n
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
* get rshunt and both cmfb nodes start from fits over the three corner supplies. The int1 fit is the
* level that its CMFB settles to in the int1_stability operating point. At rshunt=1e12 the operating
* point fails, and ngspice's transient fallback drops every .ic and starts x1 about 400 mV low.
.option rshunt=1e10
.ic v(x1p)={vcm} v(x1n)={vcm} v(xi.vgp)=0.25 v(xi.vgn)=0.25 v(xi.cmfb)={0.6877 + 1.125*(vdd - 1.2) + 0.113*(vdd - 1.2)**2}
+ v(x2p)={vcm} v(x2n)={vcm} v(xint2.gp)=0.25 v(xint2.gn)=0.25 v(xint2.cmfb)={0.679 + 1.44*(vdd - 1.2)}

.control
save v(x1p) v(x1n) v(vrefp) v(vrefn)
set tstart = 450.52n
set tlate = 635.52n
set tread = 776.04n

* Each case is one second-cycle step: k = 0, k = 8, then u = +0.3 V and -0.3 V at code 4.
foreach case 1 2 3 4
  if $case = 1
    alterparam ka = 0
    alterparam kb = 0
    alterparam uval = 0
  end
  if $case = 2
    alterparam ka = 1
    alterparam kb = 1
  end
  if $case = 3
    alterparam kb = 0
    alterparam uval = 0.3
  end
  if $case = 4
    alterparam uval = -0.3
  end
  reset
  tran 0.1n 790n 0 1n
  let x1 = v(x1p) - v(x1n)
  let vref_diff = v(vrefp) - v(vrefn)
  meas tran x1_start find x1 at=$tstart
  meas tran x1_late find x1 at=$tlate
  meas tran x1_end find x1 at=$tread
  meas tran vref find vref_diff at=$tstart
  let step_value = x1_end - x1_start
  let late_value = x1_late - x1_start
  set step_$case = "$&step_value"
  set late_$case = "$&late_value"
  set vref_value = "$&vref"
end

* ideal steps are (Cs/Cf1) 2 Vref for the DAC and (Cs/Cf1) 0.6 V for the applied input swing,
* with the nominal ratio of one half
let dac_step = ($step_1) - ($step_2)
let dac_ideal = 0.5*2*$vref_value
let dac_gain_error_pct = abs(dac_step/dac_ideal - 1)*100
* the same step late in p2, before any p2 or p2d switch opens: the difference between the two
* figures is the code-dependent turn-off charge
let late_step = ($late_1) - ($late_2)
let p2_error_pct = (late_step/dac_ideal - 1)*100
let turn_off_pct = (dac_step - late_step)/dac_ideal*100
let input_gain_error_pct = ((($step_3) - ($step_4))/(0.5*0.6) - 1)*100
let step_offset_mv = (($step_3) + ($step_4))/2*1000
echo "dac_step $&dac_step ideal $&dac_ideal"
echo "p2_error_pct = $&p2_error_pct"
echo "turn_off_pct = $&turn_off_pct"
echo "input_gain_error_pct = $&input_gain_error_pct"
echo "step_offset_mv = $&step_offset_mv"
echo "dac_gain_error_pct = $&dac_gain_error_pct"
.endc
.end
