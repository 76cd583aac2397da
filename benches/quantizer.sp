Quantizer trip points with the summer, eight comparators and the reference ladder

.include circuits/quantizer.sp

.param tper=325.52n
.param tstart={2*tper}
.param step=6m
.param span=11
.param tstop={tstart+8*span*tper}
.csparam vsupply={vdd} tper={tper} tstart={tstart} tstop={tstop} step={step} span={span}

* SUPPLY AND REFERENCES
vsup vdd 0 {vdd}
vss vss 0 0
vmeas vdd vdd_quant 0
vrp vrp_src 0 {vrefp}
rrp vrp_src vrefp 50
crp vrefp 0 1n
vrn vrn_src 0 {vrefn}
rrn vrn_src vrefn 50
crn vrefn 0 1n
vcms vcm_src 0 {vcm}
rcm vcm_src vcm 50
ccm vcm 0 1n

* BIAS
xbias vcm vcmi ib_int1 ib_int2 ib_quant vdd vss bias
rib1 ib_int1 0 20k
rib2 ib_int2 0 20k

* CLOCKS
vp1 p1_src 0 pulse(0 {vdd} 0 1n 1n 149n {tper})
vp1d p1d_src 0 pulse(0 {vdd} 0 1n 1n 152n {tper})
vp2 p2_src 0 pulse(0 {vdd} 162.8n 1n 1n 149.2n {tper})
vp2d p2d_src 0 pulse(0 {vdd} 162.8n 1n 1n 152.2n {tper})
vpl pl_src 0 pulse(0 {vdd} 130n 1n 1n 187n {tper})
rp1 p1_src p1_in 100
rp1d p1d_src p1d_in 100
rp2 p2_src p2_in 100
rp2d p2d_src p2d_in 100
rpl pl_src pl_in 100
xck1 p1_in p1 p1b vdd vss clkbuf
xck2 p1d_in p1d p1db vdd vss clkbuf
xck3 p2_in p2 p2b vdd vss clkbuf
xck4 p2d_in p2d p2db vdd vss clkbuf
xck5 pl_in pl plb vdd vss clkbuf

* INPUT STAIRS
* u ramps by one step per period through a window around each threshold and jumps to the
* next window during p2, while the summer input plates sit at vcm
vinp inp_src 0 pwl(0 {vcm-0.5*0.5574}
+ {tstart+0*span*tper} {vcm+0.5*(-0.5250-0.030-step*130.5n/tper)} {tstart+(0*span+span-1)*tper+200n} {vcm+0.5*(-0.5250-0.030+step*(span-1+69.5n/tper))}
+ {tstart+1*span*tper} {vcm+0.5*(-0.3750-0.030-step*130.5n/tper)} {tstart+(1*span+span-1)*tper+200n} {vcm+0.5*(-0.3750-0.030+step*(span-1+69.5n/tper))}
+ {tstart+2*span*tper} {vcm+0.5*(-0.2250-0.030-step*130.5n/tper)} {tstart+(2*span+span-1)*tper+200n} {vcm+0.5*(-0.2250-0.030+step*(span-1+69.5n/tper))}
+ {tstart+3*span*tper} {vcm+0.5*(-0.0750-0.030-step*130.5n/tper)} {tstart+(3*span+span-1)*tper+200n} {vcm+0.5*(-0.0750-0.030+step*(span-1+69.5n/tper))}
+ {tstart+4*span*tper} {vcm+0.5*(0.0750-0.030-step*130.5n/tper)} {tstart+(4*span+span-1)*tper+200n} {vcm+0.5*(0.0750-0.030+step*(span-1+69.5n/tper))}
+ {tstart+5*span*tper} {vcm+0.5*(0.2250-0.030-step*130.5n/tper)} {tstart+(5*span+span-1)*tper+200n} {vcm+0.5*(0.2250-0.030+step*(span-1+69.5n/tper))}
+ {tstart+6*span*tper} {vcm+0.5*(0.3750-0.030-step*130.5n/tper)} {tstart+(6*span+span-1)*tper+200n} {vcm+0.5*(0.3750-0.030+step*(span-1+69.5n/tper))}
+ {tstart+7*span*tper} {vcm+0.5*(0.5250-0.030-step*130.5n/tper)} {tstart+(7*span+span-1)*tper+200n} {vcm+0.5*(0.5250-0.030+step*(span-1+69.5n/tper))})
vinn inn_src 0 pwl(0 {vcm+0.5*0.5574}
+ {tstart+0*span*tper} {vcm-0.5*(-0.5250-0.030-step*130.5n/tper)} {tstart+(0*span+span-1)*tper+200n} {vcm-0.5*(-0.5250-0.030+step*(span-1+69.5n/tper))}
+ {tstart+1*span*tper} {vcm-0.5*(-0.3750-0.030-step*130.5n/tper)} {tstart+(1*span+span-1)*tper+200n} {vcm-0.5*(-0.3750-0.030+step*(span-1+69.5n/tper))}
+ {tstart+2*span*tper} {vcm-0.5*(-0.2250-0.030-step*130.5n/tper)} {tstart+(2*span+span-1)*tper+200n} {vcm-0.5*(-0.2250-0.030+step*(span-1+69.5n/tper))}
+ {tstart+3*span*tper} {vcm-0.5*(-0.0750-0.030-step*130.5n/tper)} {tstart+(3*span+span-1)*tper+200n} {vcm-0.5*(-0.0750-0.030+step*(span-1+69.5n/tper))}
+ {tstart+4*span*tper} {vcm-0.5*(0.0750-0.030-step*130.5n/tper)} {tstart+(4*span+span-1)*tper+200n} {vcm-0.5*(0.0750-0.030+step*(span-1+69.5n/tper))}
+ {tstart+5*span*tper} {vcm-0.5*(0.2250-0.030-step*130.5n/tper)} {tstart+(5*span+span-1)*tper+200n} {vcm-0.5*(0.2250-0.030+step*(span-1+69.5n/tper))}
+ {tstart+6*span*tper} {vcm-0.5*(0.3750-0.030-step*130.5n/tper)} {tstart+(6*span+span-1)*tper+200n} {vcm-0.5*(0.3750-0.030+step*(span-1+69.5n/tper))}
+ {tstart+7*span*tper} {vcm-0.5*(0.5250-0.030-step*130.5n/tper)} {tstart+(7*span+span-1)*tper+200n} {vcm-0.5*(0.5250-0.030+step*(span-1+69.5n/tper))})
rinp inp_src inp 500
rinn inn_src inn 500

* INTEGRATOR OUTPUTS HELD AT VCM
rx1p vcm x1p 1k
rx1n vcm x1n 1k
rx2p vcm x2p 1k
rx2n vcm x2n 1k

* DEVICE UNDER TEST
xsum inp inn x1p x1n x2p x2n yp yn vcm vcmq p1 p1b p1d p1db p2 p2b p2d p2db vdd vss summer
xq yp yn vrefp vrefn vcmq pl plb d1 d2 d3 d4 d5 d6 d7 d8 ib_quant vdd_quant vss quantizer

.control
save i(vmeas) v(yp) v(yn) v(vcmq) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(inp) v(inn) v(inp_src) v(inn_src)
tran 1n $&tstop
let half = vsupply / 2
let t0 = tstart
let per = tper
let du = step
let usource = v(inp_src) - v(inn_src)
let ydiff = v(yp) - v(yn)
let udiff = v(inp) - v(inn)

* TRIP POINTS
* The first decision that reads 1 and the one before it bracket the trip, so a trip is known to
* half a step (3 mV). A comparator more than 30 mV off trips at a window edge and shows an error
* of at least 30 mV, and one that never trips voids the run.
let trip = vector(8)
let late = vector(8)
let found = vector(8)
foreach k 1 2 3 4 5 6 7 8
  let tcross = 0
  meas tran tcross when v(d$k)=$&half rise=1 from=$&t0
  let i = $k - 1
  let found[i] = tcross gt 0
  let tdec = floor((tcross - t0 - 130n) / per) * per + t0 + 130.5n
  meas tran udec find usource at=$&tdec
  let trip[i] = 1000 * (udec - du / 2)
  let late[i] = 1e9 * (tcross - tdec)
end
let ideal = 75 * (2 * vector(8) - 7)
let worst = vecmax(abs(trip - ideal))
let missing = 8 - 8 * mean(found)
let slowest = vecmax(late)

* GAIN AND COMMON MODE
let ta = t0 + 5 * per + 125n
let tb = t0 + (7 * span + 5) * per + 125n
meas tran ya find ydiff at=$&ta
meas tran yb find ydiff at=$&tb
meas tran ua find udiff at=$&ta
meas tran ub find udiff at=$&tb
let g = (yb - ya) / (ub - ua)
let tm1 = t0 + (4 * span + 5) * per + 20n
let tm2 = t0 + (4 * span + 5) * per + 125n
meas tran ycmp avg v(yp) from=$&tm1 to=$&tm2
meas tran ycmn avg v(yn) from=$&tm1 to=$&tm2
let ycm = 500 * (ycmp + ycmn)
let tq1 = t0 + (4 * span + 5) * per
let tq2 = t0 + (4 * span + 6) * per
meas tran vq avg v(vcmq) from=$&tq1 to=$&tq2
let vq = 1000 * vq
meas tran iquant avg i(vmeas) from=$&tq1 to=$&tq2
let pquant = 1e6 * iquant * vsupply

* FIGURES
echo "vcmq_mv = $&vq"
echo "preamp_cm_p1_mv = $&ycm"
echo "g = $&g"
* a comparator that never trips leaves its own figure and the worst error unprinted
foreach k 1 2 3 4 5 6 7 8
  let i = $k - 1
  let tk = trip[i]
  if found[i] gt 0
    echo trip{$k}_mv = $&tk
  end
end
if missing eq 0
  echo "trip_error_max_mv = $&worst"
else
  echo "comparators that never tripped: $&missing"
end
echo "decision_ns = $&slowest"
echo "quantizer_uw = $&pquant"
.endc

.end
