Second integrator, one x1 step a period with the summer on its output

.include circuits/int2.sp

.param tper=325.52n
.param nsettle=12
.param x1step=60m
.param vcmq=0.375
.csparam tper={tper} nsettle={nsettle} vsupply={vdd} vcmv={vcm}

* SUPPLY AND REFERENCES
vsup vdd 0 {vdd}
vss vss 0 0
vmeas vdd vdd_int2 0
vcms vcm_src 0 {vcm}
rcm vcm_src vcm 50
ccm vcm 0 1n
vqs vcmq_src 0 {vcmq}
rq vcmq_src vcmq 1k
cq vcmq 0 100p

* BIAS
xbias vcm vcmi ib_int1 ib_int2 ib_quant vdd vss bias
rib1 ib_int1 0 20k
rib3 ib_quant 0 20k

* CLOCKS
vp1 p1_src 0 pulse(0 {vdd} 0 1n 1n 149n {tper})
vp1d p1d_src 0 pulse(0 {vdd} 0 1n 1n 152n {tper})
vp2 p2_src 0 pulse(0 {vdd} 162.8n 1n 1n 149.2n {tper})
vp2d p2d_src 0 pulse(0 {vdd} 162.8n 1n 1n 152.2n {tper})
rp1 p1_src p1_in 100
rp1d p1d_src p1d_in 100
rp2 p2_src p2_in 100
rp2d p2d_src p2d_in 100
xck1 p1_in p1 p1b vdd vss clkbuf
xck2 p1d_in p1d p1db vdd vss clkbuf
xck3 p2_in p2 p2b vdd vss clkbuf
xck4 p2d_in p2d p2db vdd vss clkbuf

* X1 PATTERN
* x1 is zero while the common-mode loop settles, then reads +, +, +, -, -, - in successive
* periods, twice, changing in p2 as the first integrator output would. x2 reaches 180 mV,
* more than four times its nominal swing.
.param ts={nsettle*tper+220n}
vx1p x1p_src 0 pwl(0 {vcm} {ts} {vcm}
+ {ts+10n} {vcm+x1step/2} {ts+3*tper} {vcm+x1step/2} {ts+3*tper+10n} {vcm-x1step/2}
+ {ts+6*tper} {vcm-x1step/2} {ts+6*tper+10n} {vcm+x1step/2} {ts+9*tper} {vcm+x1step/2}
+ {ts+9*tper+10n} {vcm-x1step/2} {ts+12*tper} {vcm-x1step/2} {ts+12*tper+10n} {vcm})
vx1n x1n_src 0 pwl(0 {vcm} {ts} {vcm}
+ {ts+10n} {vcm-x1step/2} {ts+3*tper} {vcm-x1step/2} {ts+3*tper+10n} {vcm+x1step/2}
+ {ts+6*tper} {vcm+x1step/2} {ts+6*tper+10n} {vcm-x1step/2} {ts+9*tper} {vcm-x1step/2}
+ {ts+9*tper+10n} {vcm+x1step/2} {ts+12*tper} {vcm+x1step/2} {ts+12*tper+10n} {vcm})
rx1p x1p_src x1p 1k
rx1n x1n_src x1n 1k

* DEVICE UNDER TEST
xint2 x1p x1n x2p x2n vcm vcmi p1 p1b p1d p1db p2 p2b p2d p2db ib_int2 vdd_int2 vss int2

* SUMMER LOAD
* the eight comparator inputs are represented by 450 fF on each summing node
xsum vcm vcm x1p x1n x2p x2n yp yn vcm vcmq p1 p1b p1d p1db p2 p2b p2d p2db vdd vss summer
cyp yp 0 450f
cyn yn 0 450f

.control
save v(x1p) v(x1n) v(x2p) v(x2n) i(vmeas)
let tstop = (nsettle + 14) * tper
tran 1n $&tstop
let x1 = v(x1p) - v(x1n)
let x2 = v(x2p) - v(x2n)
let x2cm = 0.5 * (v(x2p) + v(x2n))

* INTEGRATION ERROR
* x2 is read at 140 ns of each period, where the summer samples it
let worst = 0
let n = nsettle + 1
while n le nsettle + 12
  let ta = n * tper + 140n
  let tb = ta + tper
  meas tran x1a find x1 at=$&ta
  meas tran x2a find x2 at=$&ta
  meas tran x2b find x2 at=$&tb
  let err = 100 * abs((x2b - x2a) / x1a - 1)
  if err gt worst
    let worst = err
  end
  let n = n + 1
end

* COMMON MODE AND POWER
let tend = (nsettle + 13) * tper + 140n
meas tran cm find x2cm at=$&tend
let cmerr = 1000 * abs(cm - vcmv)
let tp1 = (nsettle + 13) * tper
let tp2 = tp1 + tper
meas tran isup avg i(vmeas) from=$&tp1 to=$&tp2
let pwr = 1e6 * isup * vsupply

* FIGURES
echo "error_pct = $&worst"
echo "cm_error_mv = $&cmerr"
echo "int2_uw = $&pwr"
.endc

.end
