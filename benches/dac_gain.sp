int1 DAC gain, settled x1 step between k = 0 and k = 8 with u at vcm

.include circuits/int1_network.sp
.include circuits/int1.sp
.include circuits/int2.sp

.param selv=0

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
vip inp_src 0 {vcm}
rip inp_src inp 500
vin inn_src 0 {vcm}
rin inn_src inn 500

* SELECTION
vsel sel_src 0 {vdd*selv}
rsel sel_src sel 100

* CLOCKS
* One cycle with p2 held for 2 us, so x1 is read fully settled.
vp1 p1_src 0 pwl(0 0 1n {vdd} 150n {vdd} 151n 0)
vp1d p1d_src 0 pwl(0 0 1n {vdd} 153n {vdd} 154n 0)
vp2 p2_src 0 pwl(0 0 162.8n 0 163.8n {vdd} 2162.8n {vdd} 2163.8n 0)
vp2d p2d_src 0 pwl(0 0 162.8n 0 163.8n {vdd} 2165.8n {vdd} 2166.8n 0)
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
* level that its CMFB settles to in the int1_stability operating point.
.option rshunt=1e12
.ic v(x1p)={vcm} v(x1n)={vcm} v(xi.vgp)=0.25 v(xi.vgn)=0.25 v(xi.cmfb)={0.6877 + 1.125*(vdd - 1.2) + 0.113*(vdd - 1.2)**2}
+ v(x2p)={vcm} v(x2n)={vcm} v(xint2.gp)=0.25 v(xint2.gn)=0.25 v(xint2.cmfb)={0.679 + 1.44*(vdd - 1.2)}

.control
save v(x1p) v(x1n) v(vrefp) v(vrefn)

* K = 0
alterparam selv=0
reset
tran 0.1n 2.15u 0 5n
let x1 = v(x1p) - v(x1n)
let vref = v(vrefp) - v(vrefn)
meas tran x1_k0 find x1 at=2.15u
meas tran x1_k0_start find x1 at=160n
meas tran vref_k0 find vref at=2.15u
set step_k0 = "$&x1_k0"
set start_k0 = "$&x1_k0_start"

* K = 8
alterparam selv=1
reset
tran 0.1n 2.15u 0 5n
let x1 = v(x1p) - v(x1n)
let vref = v(vrefp) - v(vrefn)
meas tran x1_k8 find x1 at=2.15u
meas tran x1_k8_start find x1 at=160n
meas tran vref_k8 find vref at=2.15u

* The two runs start from the same x1, so its offset drops out of the difference.
let measured = ($step_k0) - x1_k8 - (($start_k0) - x1_k8_start)
* ideal step is (Cs/Cf1) 2 Vref with the nominal ratio of one half
let ideal = 0.5*2*vref_k8
let dac_gain_error_pct = abs(measured/ideal - 1)*100
echo "measured $&measured ideal $&ideal"
echo "dac_gain_error_pct = $&dac_gain_error_pct"
.endc
.end
