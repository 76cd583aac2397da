int1 stability, OTA1 differential and common-mode loops in the p1 and p2 networks

.include circuits/int1_network.sp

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
xbias vcm vcmi ibias ib_int2 ib_quant vdd 0 bias
rint2 ib_int2 0 10k
rquant ib_quant 0 10k

* INPUT AND SELECTION
vip inp_src 0 {vcm}
rip inp_src inp 500
vin inn_src 0 {vcm}
rin inn_src inn 500
vsel sel 0 {vdd}

* PHASE GATES
* The dc levels hold p2 for the operating point and are set to p1 by alter. The transient ignores
* them and runs the edge from p2 into p1, with p2 falling at 1 ns, p2d at 4 ns and p1 and p1d
* rising at 14.5 ns.
vg1 p1 0 dc 0 pulse(0 {vdd} 14.5n 1n 1n 1 2)
vg1b p1b 0 dc {vdd} pulse({vdd} 0 14.5n 1n 1n 1 2)
vg1d p1d 0 dc 0 pulse(0 {vdd} 14.5n 1n 1n 1 2)
vg1db p1db 0 dc {vdd} pulse({vdd} 0 14.5n 1n 1n 1 2)
vg2 p2 0 dc {vdd} pulse({vdd} 0 1n 1n 1n 1 2)
vg2b p2b 0 dc 0 pulse(0 {vdd} 1n 1n 1n 1 2)
vg2d p2d 0 dc {vdd} pulse({vdd} 0 4n 1n 1n 1 2)
vg2db p2db 0 dc 0 pulse(0 {vdd} 4n 1n 1n 1 2)

* OTA
xo gn gp op on cmfb vbload ibias vdd 0 ota1

* COMMON-MODE PROBE
* The output common mode also feeds back through Cf1, the input pair and the tail, so the CM loop is
* broken at the outputs, where the CMFB path and that path meet.
vpop x1p op dc 0 ac 0
vpon x1n on dc 0 ac 0
ipop 0 x1p dc 0 ac 0
ipon 0 x1n dc 0 ac 0

* DIFFERENTIAL PROBE
vpp gp fbp dc 0 ac 0
vpn gn fbn dc 0 ac 0 180
ipp 0 gp dc 0 ac 0
ipn 0 gn dc 0 ac 0 180

* SWITCHED-CAPACITOR NETWORK
xnetwork inp inn vrefp vrefn vcm vcmi sel sel sel sel sel sel sel sel fbp fbn x1p x1n cmfb vbload
+ p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 int1_network

* P1 LOAD
* The summer and int2's network sample x1 in p1. x2 is held at vcm, and int2's virtual grounds and
* CMFB nodes, which never reach x1, are tied to vcmi and vcm in place of OTA2.
xsum inp inn x1p x1n vcm vcm yp yn vcm vcmq p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 summer
xnext x1p x1n vcmi vcmi vcm vcm vcm vcm vcm vcmi p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 int2_network
vcq vcmq_src 0 0.38
rcq vcmq_src vcmq 1k
ccq vcmq 0 10p
cyp yp 0 0.3p
cyn yn 0 0.3p
* The summing nodes float in p1, so 1 Gohm to vcmq gives them an operating point.
ryp yp vcmq 1e9
ryn yn vcmq 1e9

* DC PATHS
* Each virtual ground sits halfway between its output and its vlow source through 100 Mohm, which
* closes the differential loop at DC and puts the inputs near 0.25 V. cmfb gets the level that the
* SC CMFB settles to, the output CM plus vbload - vcm, through an inductor that is open at every ac
* point. These resistors are kept low enough that switch leakage at ff_hot cannot move the
* operating point.
vlowp vlowp 0 {0.5 - vcm}
vlown vlown 0 {0.5 - vcm}
rdcp1 x1p fbp 1e8
rdcp2 fbp vlowp 1e8
rdcn1 x1n fbn 1e8
rdcn2 fbn vlown 1e8
rsp x1p cms 1e7
rsn x1n cms 1e7
vsh cmdc cms dc 0
lcm cmdc cmfb 1e9

* The p1 load plates float in p2, and at ss_cold the operating point then fails to converge and
* falls back to a wrong one, so every node gets 1 Tohm to ground.
.option rshunt=1e12

* P1 EDGE
* In the transient x1 sits at -75 mV and the p1 load still holds the +75 mV of the previous p1, the
* largest change that the x1 swing allows. The summer and int2 plates come from vcm.
.ic v(xnetwork.slp)={vcm + 0.0375} v(xnetwork.sln)={vcm - 0.0375}

.control
save all
op
let vdd_value = v(vdd)
set vdd_value = "$&vdd_value"
let low_p = v(vlowp) + 0.0375
let low_n = v(vlown) - 0.0375
set low_p = "$&low_p"
set low_n = "$&low_n"
let shift = v(vbload) - v(vcm)
alter vsh dc = $&shift

* P2 NETWORK
* Each loop gain comes from Tian's double injection, one voltage run and one current run per probe.
alter @vpp[acmag] = 1
alter @vpn[acmag] = 1
ac dec 20 100 10g
let ad = (i(vpp) - i(vpn))/2
let bd = (v(gp) - v(gn))/2
alter @vpp[acmag] = 0
alter @vpn[acmag] = 0
alter @ipp[acmag] = 1
alter @ipn[acmag] = 1
ac dec 20 100 10g
let cd = (i(vpp) - i(vpn))/2
let dd = (v(gp) - v(gn))/2
alter @ipp[acmag] = 0
alter @ipn[acmag] = 0
alter @vpop[acmag] = 1
alter @vpon[acmag] = 1
ac dec 20 100 10g
let ac = (i(vpop) + i(vpon))/2
let bc = (v(x1p) + v(x1n))/2
alter @vpop[acmag] = 0
alter @vpon[acmag] = 0
alter @ipop[acmag] = 1
alter @ipon[acmag] = 1
ac dec 20 100 10g
let cc = (i(vpop) + i(vpon))/2
let dc = (v(x1p) + v(x1n))/2
alter @ipop[acmag] = 0
alter @ipon[acmag] = 0
let td = -1/(1 - 1/(2*(ac1.ad*ac2.dd - ac1.bd*ac2.cd) + ac1.bd + ac2.cd))
let tc = -1/(1 - 1/(2*(ac3.ac*ac4.dc - ac3.bc*ac4.cc) + ac3.bc + ac4.cc))
let td_mag = mag(td)
let td_ph = cph(td)*180/pi
let tc_mag = mag(tc)
let tc_ph = cph(tc)*180/pi
meas ac fc_2 when td_mag=1 fall=1
meas ac ph_2 find td_ph at=fc_2
meas ac fcm_2 when tc_mag=1 fall=1
meas ac phcm_2 find tc_ph at=fcm_2
meas ac t0_2 find td_mag at=1k
meas ac tc0_2 find tc_mag at=1k
let pm_2 = 180 + ph_2
let cm_pm_2 = 180 + phcm_2
echo "p2 network: crossover $&fc_2 Hz, margin $&pm_2 deg, loop gain at 1 kHz $&t0_2; cm crossover $&fcm_2 Hz, margin $&cm_pm_2 deg"
set pm_2 = "$&pm_2"
set cm_pm_2 = "$&cm_pm_2"
set fc_2 = "$&fc_2"

* P1 NETWORK
alter vg1 dc = $vdd_value
alter vg1b dc = 0
alter vg1d dc = $vdd_value
alter vg1db dc = 0
alter vg2 dc = 0
alter vg2b dc = $vdd_value
alter vg2d dc = 0
alter vg2db dc = $vdd_value
alter @vpp[acmag] = 1
alter @vpn[acmag] = 1
ac dec 20 100 10g
let ad = (i(vpp) - i(vpn))/2
let bd = (v(gp) - v(gn))/2
alter @vpp[acmag] = 0
alter @vpn[acmag] = 0
alter @ipp[acmag] = 1
alter @ipn[acmag] = 1
ac dec 20 100 10g
let cd = (i(vpp) - i(vpn))/2
let dd = (v(gp) - v(gn))/2
alter @ipp[acmag] = 0
alter @ipn[acmag] = 0
alter @vpop[acmag] = 1
alter @vpon[acmag] = 1
ac dec 20 100 10g
let ac = (i(vpop) + i(vpon))/2
let bc = (v(x1p) + v(x1n))/2
alter @vpop[acmag] = 0
alter @vpon[acmag] = 0
alter @ipop[acmag] = 1
alter @ipon[acmag] = 1
ac dec 20 100 10g
let cc = (i(vpop) + i(vpon))/2
let dc = (v(x1p) + v(x1n))/2
alter @ipop[acmag] = 0
alter @ipon[acmag] = 0
let td = -1/(1 - 1/(2*(ac5.ad*ac6.dd - ac5.bd*ac6.cd) + ac5.bd + ac6.cd))
let tc = -1/(1 - 1/(2*(ac7.ac*ac8.dc - ac7.bc*ac8.cc) + ac7.bc + ac8.cc))
let td_mag = mag(td)
let td_ph = cph(td)*180/pi
let tc_mag = mag(tc)
let tc_ph = cph(tc)*180/pi
meas ac fc_1 when td_mag=1 fall=1
meas ac ph_1 find td_ph at=fc_1
meas ac fcm_1 when tc_mag=1 fall=1
meas ac phcm_1 find tc_ph at=fcm_1
meas ac t0_1 find td_mag at=1k
meas ac tc0_1 find tc_mag at=1k
let pm_1 = 180 + ph_1
let cm_pm_1 = 180 + phcm_1
echo "p1 network: crossover $&fc_1 Hz, margin $&pm_1 deg, loop gain at 1 kHz $&t0_1; cm crossover $&fcm_1 Hz, margin $&cm_pm_1 deg"
set pm_1 = "$&pm_1"
set cm_pm_1 = "$&cm_pm_1"
set fc_1 = "$&fc_1"

* P1 EDGE TRANSIENT
* vlowp and vlown move 75 mV apart, which sets x1 to -75 mV
alter vlowp dc = $low_p
alter vlown dc = $low_n
tran 0.05n 160n
let x1 = v(x1p) - v(x1n)
meas tran x1_before find x1 at=14n
meas tran x1_end find x1 at=160n
meas tran x1_peak max x1 from=14n to=160n
meas tran t_peak max_at x1 from=14n to=160n
meas tran x1_dip min x1 from=$&t_peak to=160n
let kick_mv = (x1_peak - x1_end)*1e3
let overshoot_pct = 100*(x1_end - x1_dip)/(x1_peak - x1_end)
let x1_error = abs(x1 - x1_end)
meas tran t_settle when x1_error=1m cross=last
let settle_ns = (t_settle - 14.5e-9)*1e9

* RESULTS
* gbw_mhz is the p2 crossover divided by its beta of 2/3
let pm_deg = min($pm_1, $pm_2)
let cm_pm_deg = min($cm_pm_1, $cm_pm_2)
let gbw_mhz = $fc_2*1.5e-6
echo "pm_deg = $&pm_deg"
echo "cm_pm_deg = $&cm_pm_deg"
echo "gbw_mhz = $&gbw_mhz"
echo "p1_kick_mv = $&kick_mv"
echo "p1_overshoot_pct = $&overshoot_pct"
echo "p1_settle_ns = $&settle_ns"
.endc
.end
