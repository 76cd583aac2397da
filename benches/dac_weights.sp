DAC unit capacitor weights, one unit selected a cycle, charge shared on the top plates

.param tper=325.52n
.csparam tper={tper}

* SUPPLY AND REFERENCES
vdd vdd 0 {vdd}
vrp vrp_src 0 {vrefp}
rrp vrp_src vrefp 50
crp vrefp 0 1n
vrn vrn_src 0 {vrefn}
rrn vrn_src vrefn 50
crn vrefn 0 1n

* INPUT
* u sits at -Vref, so in p2 the bottom plates of the unselected units stay where p1 left them and
* only the selected unit moves, by Vref on either side.
vip inp_src 0 {vrefn}
rip inp_src inp 500
vin inn_src 0 {vrefp}
rin inn_src inn 500

* TOP PLATES
* Only a 1 Gohm bias path holds them at vcmi, so in p2 the selected unit shares its charge with
* the whole array and each top plate steps by Vref C / Ctotal, Ctotal being the same for every
* unit. The path leaks 5e-5 of that charge in one p2, the same for every unit.
vtp topp_src 0 0.25
rtp topp_src topp 1g
vtn topn_src 0 0.25
rtn topn_src topn 1g

* CLOCKS
vp1d p1d_src 0 pulse(0 {vdd} 0 1n 1n 152n {tper})
vp2d p2d_src 0 pulse(0 {vdd} 162.8n 1n 1n 152.2n {tper})
rp1d p1d_src p1d_in 100
rp2d p2d_src p2d_in 100
xb1d p1d_in p1d p1db vdd 0 clkbuf
xb2d p2d_in p2d p2db vdd 0 clkbuf

* SELECTION
* unit k is selected in cycle k, and the selection changes 20 ns into p1
vs0 s0 0 pwl(0 {vdd} {1*tper+20n} {vdd} {1*tper+21n} 0)
vs1 s1 0 pwl(0 0 {1*tper+20n} 0 {1*tper+21n} {vdd} {2*tper+20n} {vdd} {2*tper+21n} 0)
vs2 s2 0 pwl(0 0 {2*tper+20n} 0 {2*tper+21n} {vdd} {3*tper+20n} {vdd} {3*tper+21n} 0)
vs3 s3 0 pwl(0 0 {3*tper+20n} 0 {3*tper+21n} {vdd} {4*tper+20n} {vdd} {4*tper+21n} 0)
vs4 s4 0 pwl(0 0 {4*tper+20n} 0 {4*tper+21n} {vdd} {5*tper+20n} {vdd} {5*tper+21n} 0)
vs5 s5 0 pwl(0 0 {5*tper+20n} 0 {5*tper+21n} {vdd} {6*tper+20n} {vdd} {6*tper+21n} 0)
vs6 s6 0 pwl(0 0 {6*tper+20n} 0 {6*tper+21n} {vdd} {7*tper+20n} {vdd} {7*tper+21n} 0)
vs7 s7 0 pwl(0 0 {7*tper+20n} 0 {7*tper+21n} {vdd})
rs0 s0 sel0 100
rs1 s1 sel1 100
rs2 s2 sel2 100
rs3 s3 sel3 100
rs4 s4 sel4 100
rs5 s5 sel5 100
rs6 s6 sel6 100
rs7 s7 sel7 100

* DEVICE UNDER TEST
xdac inp inn vrefp vrefn topp topn sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 p1d p1db p2d p2db vdd 0 dac

* Every switch is open at t = 0, so the bottom plates need a shunt for the operating point.
.option rshunt=1e12

.control
save v(topp) v(topn) v(xdac.xu0.botp) v(xdac.xu1.botp) v(xdac.xu2.botp) v(xdac.xu3.botp)
+ v(xdac.xu4.botp) v(xdac.xu5.botp) v(xdac.xu6.botp) v(xdac.xu7.botp) v(xdac.xu0.botn)
+ v(xdac.xu1.botn) v(xdac.xu2.botn) v(xdac.xu3.botn) v(xdac.xu4.botn) v(xdac.xu5.botn)
+ v(xdac.xu6.botn) v(xdac.xu7.botn)
let tend = 8 * tper
tran 0.1n $&tend 0 2n

* STEPS PER UNIT
* top-plate step over the unit's own bottom-plate step, from the end of p1 to 6 ns before p2d falls
let wp = vector(8)
let wn = vector(8)
foreach k 0 1 2 3 4 5 6 7
  let ta = $k * tper + 140n
  let tb = $k * tper + 310n
  meas tran tpa find v(topp) at=$&ta
  meas tran tpb find v(topp) at=$&tb
  meas tran tna find v(topn) at=$&ta
  meas tran tnb find v(topn) at=$&tb
  meas tran bpa find v(xdac.xu{$k}.botp) at=$&ta
  meas tran bpb find v(xdac.xu{$k}.botp) at=$&tb
  meas tran bna find v(xdac.xu{$k}.botn) at=$&ta
  meas tran bnb find v(xdac.xu{$k}.botn) at=$&tb
  let wp[$k] = (tpb - tpa) / (bpb - bpa)
  let wn[$k] = (tnb - tna) / (bnb - bna)
end

* FIGURES
let unit_p = wp / mean(wp)
let unit_n = wn / mean(wn)
let spread = 100 * vecmax(abs(unit_p - 1))
let spread_n = 100 * vecmax(abs(unit_n - 1))
if spread_n gt spread
  let spread = spread_n
end
foreach k 0 1 2 3 4 5 6 7
  let up = unit_p[$k]
  let un = unit_n[$k]
  echo unit_p{$k} = $&up
  echo unit_n{$k} = $&un
end
echo "unit_spread_pct = $&spread"
let share = wp[0]
echo "array_share = $&share"
.endc

.end
