int1 settling, full-scale DAC step in both directions

.include circuits/int1_network.sp
.include circuits/int1.sp
.include circuits/int2.sp

.param ustep=-1 selstep=1 hold=150.2e-9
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
* The first cycle samples u = 0 with every unit on the opposite reference, which puts x1 at the far
* side. The second samples u = -Vref (case A) or +Vref (case B) and steps every unit across.
vip inp_src 0 pwl(0 {vcm} 200n {vcm} 201n {vcm + 0.3*ustep})
rip inp_src inp 500
vin inn_src 0 pwl(0 {vcm} 200n {vcm} 201n {vcm - 0.3*ustep})
rin inn_src inn 500

* SELECTION
vsel sel_src 0 pwl(0 {vdd*(1 - selstep)} 330n {vdd*(1 - selstep)} 331n {vdd*selstep})
rsel sel_src sel 100

* CLOCKS
* Two cycles written out, so the held run keeps p2 on without a third p1.
vp1 p1_src 0 pwl(0 0 1n {vdd} 150n {vdd} 151n 0 {tper} 0 {tper+1e-9} {vdd} {tper+150e-9} {vdd} {tper+151e-9} 0)
vp1d p1d_src 0 pwl(0 0 1n {vdd} 153n {vdd} 154n 0 {tper} 0 {tper+1e-9} {vdd} {tper+153e-9} {vdd} {tper+154e-9} 0)
vp2 p2_src 0 pwl(0 0 162.8n 0 163.8n {vdd} 313n {vdd} 314n 0 {tper+162.8e-9} 0 {tper+163.8e-9} {vdd}
+ {tper+162.8e-9+hold} {vdd} {tper+163.8e-9+hold} 0)
vp2d p2d_src 0 pwl(0 0 162.8n 0 163.8n {vdd} 316n {vdd} 317n 0 {tper+162.8e-9} 0 {tper+163.8e-9} {vdd}
+ {tper+165.8e-9+hold} {vdd} {tper+166.8e-9+hold} 0)
rp1 p1_src p1_in 100
rp1d p1d_src p1d_in 100
rp2 p2_src p2_in 100
rp2d p2d_src p2d_in 100
xb1 p1_in p1 p1b vdd 0 clkbuf
xb1d p1d_in p1d p1db vdd 0 clkbuf
xb2 p2_in p2 p2b vdd 0 clkbuf
xb2d p2d_in p2d p2db vdd 0 clkbuf

* DEVICE UNDER TEST
xi inp inn vrefp vrefn vcm vcmi sel sel sel sel sel sel sel sel x1p x1n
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
save v(x1p) v(x1n) v(xi.vgp) v(xi.vgn)
set tp2 = 488.32e-9
set tstart = 485.52e-9
set tmeas = 628.32e-9
set tkick = 645.52e-9
set theld = 2478.32e-9
set worst_error = 0
set worst_slew = 0
set worst_tau = 0
set lowest_vg = 10000
set timed = 1

foreach case 1 2
  if $case = 1
    alterparam ustep=-1
    alterparam selstep=1
  else
    alterparam ustep=1
    alterparam selstep=0
  end

* HELD P2
  alterparam hold=2e-6
  reset
  tran 0.1n 2.5u 0 5n
  let x1 = v(x1p) - v(x1n)
  meas tran x1_held find x1 at=$theld
  set settled = "$&x1_held"

* NORMAL P2
  alterparam hold=150.2e-9
  reset
  tran 0.1n 660n 0 0.5n
  let x1 = v(x1p) - v(x1n)
  meas tran x1_start find x1 at=$tstart
  meas tran x1_step find x1 at=$tmeas
  meas tran vgp_min min v(xi.vgp) from=$tstart to=$tkick
  meas tran vgn_min min v(xi.vgn) from=$tstart to=$tkick
  meas tran x1p_level avg v(x1p) from=$tmeas to=$tkick
  let step = ($settled) - x1_start
  let level10 = ($settled) - 0.1*step
  let level1 = ($settled) - 0.01*step
* A step still slewing at the end of the window has no 10 % or 1 % crossing. Its error is still
* printed, and slew_ns and tau_ns are left out so that no stale time is read as a result.
  let t10 = 0
  let t1 = 0
  meas tran t10 when x1=$&level10 cross=last from=$tp2 to=$tmeas
  meas tran t1 when x1=$&level1 cross=last from=$tp2 to=$tmeas
  if t10 = 0
    set timed = 0
  end
  if t1 = 0
    set timed = 0
  end
  let err = abs(x1_step - ($settled))/0.6*100
* slew_ns runs from p2 rise until x1 is within 10 % of its step, tau_ns is taken from 10 % to 1 %
  let slew = (t10 - $tp2)*1e9
  let tau = (t1 - t10)/ln(10)*1e9
  let vgmin = min(vgp_min, vgn_min)*1000
  echo "case $case step $&step settled $settled error $&err"
  if err > $worst_error
    set worst_error = "$&err"
  end
  if slew > $worst_slew
    set worst_slew = "$&slew"
  end
  if tau > $worst_tau
    set worst_tau = "$&tau"
  end
  if vgmin < $lowest_vg
    set lowest_vg = "$&vgmin"
  end
end

echo "error_pct = $worst_error"
if $timed = 1
  echo "slew_ns = $worst_slew"
  echo "tau_ns = $worst_tau"
else
  echo "a step did not reach its 10 % or 1 % level within 140 ns"
end
echo "vg_min_mv = $lowest_vg"
.endc
.end
