Quantizer trip points by bisection with the summer, eight comparators and the reference ladder

.include circuits/quantizer.sp

.param tper=325.52n
.param tfirst={tper-157.8n}
.csparam vsupply={vdd} tper={tper} tfirst={tfirst} vcmin={vcm}

* The clock edges set the time points, and reltol=1e-3 halves their number against 1e-4. At tt the
* summing-node and preamp voltages agree within 1 uV and the trip points are the same, so the
* search runs at 1e-3.
.option reltol=1e-3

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
* Every transient opens with a p2, so the summer is reset before the first decision.
vp1 p1_src 0 pulse(0 {vdd} {tfirst} 1n 1n 149n {tper})
vp1d p1d_src 0 pulse(0 {vdd} {tfirst} 1n 1n 152n {tper})
vp2 p2_src 0 pulse(0 {vdd} 5n 1n 1n 149.2n {tper})
vp2d p2d_src 0 pulse(0 {vdd} 5n 1n 1n 152.2n {tper})
vpl pl_src 0 pulse(0 {vdd} {tfirst+130n} 1n 1n 187n {tper})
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

* LATCH BREAKPOINTS
* The kit's PSP has no Newton limiting, and an iteration in a regenerating latch can overshoot to
* NaN and stop the run. The corners of these dummy sources force time points 0.2, 0.4, 0.8 and
* 1 ns into every pl edge, and 1.5 to 3 ns into every pl rise, where the latches fire at ss_cold.
vbrise brise 0 pulse(0 {vdd} {tfirst+130.2n} 0.2n 0.2n 0.4n {tper})
vbfire bfire 0 pulse(0 {vdd} {tfirst+131.5n} 0.5n 0.5n 0.5n {tper})
vbfall bfall 0 pulse(0 {vdd} {tfirst+318.2n} 0.2n 0.2n 0.4n {tper})
rbrise brise 0 1meg
rbfire bfire 0 1meg
rbfall bfall 0 1meg

* SR HOLD START
* The operating point leaves every SR hold at its metastable midpoint, because pl is low and both
* of its inputs are high. At ff, 85 C and 1.08 V the holds then resolve about 8 ns into each
* transient, before the first breakpoint, and the PSP overshoot stops the run, so each hold starts
* from a set state.
.ic v(xq.xc1.q)=0 v(xq.xc2.q)=0 v(xq.xc3.q)=0 v(xq.xc4.q)=0
.ic v(xq.xc5.q)=0 v(xq.xc6.q)=0 v(xq.xc7.q)=0 v(xq.xc8.q)=0

* INPUT
* The control section rewrites both sources before each transient with one level a cycle.
vinp inp_src 0 pwl(0 {vcm})
vinn inn_src 0 pwl(0 {vcm})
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
save i(vmeas) v(yp) v(yn) v(vcmq) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(inp) v(inn)

* SEARCH STATE
* Cycle k - 1 of every transient tests comparator k at the midpoint of its own bracket, so all
* eight searches advance together. The brackets start 128 mV either side of the ideal threshold
* in y units and halve nine times, to 0.5 mV.
setplot const
let half = vsupply / 2
let ideal = 75 * (2 * vector(8) - 7)
let lo = ideal - 128
let hi = ideal + 128
let lo_seen = vector(8) * 0
let hi_seen = vector(8) * 0
let mid = vector(8)
let decision = vector(8)
let pwp = vector(30) * 0
let pwn = vector(30) * 0
let late = 0
let tend = tfirst + 7 * tper + 160n
let passes = 9
let stopped = 0
let g = 0
let ycm = 0
let vq = 0
let pquant = 0

* BISECTION
let pass = 0
while pass < passes
  let mid = (lo + hi) / 2

  * one level a cycle, changed early in p2 while the input plates sit at vcm
  let pwp[1] = vcmin + mid[0] / 2000
  let pwn[1] = vcmin - mid[0] / 2000
  let k = 1
  while k < 8
    let pwp[4 * k - 2] = tfirst + k * tper - 150n
    let pwp[4 * k - 1] = pwp[4 * k - 3]
    let pwp[4 * k] = tfirst + k * tper - 145n
    let pwp[4 * k + 1] = vcmin + mid[k] / 2000
    let pwn[4 * k - 2] = pwp[4 * k - 2]
    let pwn[4 * k - 1] = pwn[4 * k - 3]
    let pwn[4 * k] = pwp[4 * k]
    let pwn[4 * k + 1] = vcmin - mid[k] / 2000
    let k = k + 1
  end
  alter @vinp[pwl] = pwp
  alter @vinn[pwl] = pwn
  tran 1n $&tend 0 5n
  let reached = time[length(time) - 1]
  if reached lt tend - 1n
    let stopped = stopped + 1
  end

  * decisions 20 ns after each pl rise
  foreach k 1 2 3 4 5 6 7 8
    let idx = $k - 1
    let tbefore = tfirst + idx * tper + 125n
    let tafter = tbefore + 25n
    meas tran dbefore find v(d$k) at=$&tbefore
    meas tran dafter find v(d$k) at=$&tafter
    let decision[idx] = dafter gt half
    if (dbefore gt half) ne (dafter gt half)
      let tpl = tbefore + 5.5n
      meas tran tcross when v(d$k)=$&half cross=1 from=$&tpl to=$&tafter
      if tcross - tpl gt late
        let late = tcross - tpl
      end
    end
  end
  let lo = decision * lo + (1 - decision) * mid
  let hi = decision * mid + (1 - decision) * hi
  let lo_seen = lo_seen + (1 - decision)
  let hi_seen = hi_seen + decision

  * gain and common mode from the last pass, whose levels sit at the thresholds
  if pass eq passes - 1
    let ta = tfirst + 125n
    let tb = tfirst + 7 * tper + 125n
    meas tran ypa find v(yp) at=$&ta
    meas tran yna find v(yn) at=$&ta
    meas tran ypb find v(yp) at=$&tb
    meas tran ynb find v(yn) at=$&tb
    meas tran upa find v(inp) at=$&ta
    meas tran una find v(inn) at=$&ta
    meas tran upb find v(inp) at=$&tb
    meas tran unb find v(inn) at=$&tb
    let g = (ypb - ynb - ypa + yna) / (upb - unb - upa + una)
    let tm1 = tfirst + 3 * tper + 20n
    let tm2 = tfirst + 3 * tper + 125n
    meas tran ycmp avg v(yp) from=$&tm1 to=$&tm2
    meas tran ycmn avg v(yn) from=$&tm1 to=$&tm2
    let ycm = 500 * (ycmp + ycmn)
    let tq1 = tfirst + 3 * tper
    let tq2 = tfirst + 4 * tper
    meas tran vqa avg v(vcmq) from=$&tq1 to=$&tq2
    let vq = 1000 * vqa
    meas tran iquant avg i(vmeas) from=$&tq1 to=$&tq2
    let pquant = 1e6 * iquant * vsupply
  end
  destroy $curplot
  setplot const
  let pass = pass + 1
end

* FIGURES
* A bracket end that was never tested is only an assumption, so a comparator whose search ends
* there has not been bracketed, and the run prints no figure.
let trip = (lo + hi) / 2
let worst = vecmax(abs(trip - ideal))
let open = 16 - 8 * mean(lo_seen gt 0) - 8 * mean(hi_seen gt 0)
let decision_ns = 1e9 * late
if stopped gt 0
  echo "no figures: $&stopped transients stopped before their end"
else
  if open eq 0
    echo "vcmq_mv = $&vq"
    echo "preamp_cm_p1_mv = $&ycm"
    echo "g = $&g"
    foreach k 1 2 3 4 5 6 7 8
      let tk = trip[$k - 1]
      echo trip{$k}_mv = $&tk
    end
    echo "trip_error_max_mv = $&worst"
    echo "decision_ns = $&decision_ns"
    echo "quantizer_uw = $&pquant"
  else
    echo "no figures: $&open bracket ends were never tested, so a trip point lies outside its window"
    print lo hi lo_seen hi_seen
  end
end
.endc

.end
