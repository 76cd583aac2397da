int2 stability, OTA2 differential and common-mode loops in the p1 and p2 networks

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
vcs vcm_src 0 {vcm}
rcs vcm_src vcm 50
ccs vcm 0 1n

* BIAS
xbias vcm vcmi ib_int1 ibias ib_quant vdd 0 bias
rint1 ib_int1 0 10k
rquant ib_quant 0 10k

* PHASE GATES
* static levels set by alter, with p2 on at the start
vg1 p1 0 0
vg1b p1b 0 {vdd}
vg1d p1d 0 0
vg1db p1db 0 {vdd}
vg2 p2 0 {vdd}
vg2b p2b 0 0
vg2d p2d 0 {vdd}
vg2db p2db 0 0

* OTA
xo gn gp op on cmfb vbload ibias vdd 0 ota2

* COMMON-MODE PROBE
vpop x2p op dc 0 ac 0
vpon x2n on dc 0 ac 0
ipop 0 x2p dc 0 ac 0
ipon 0 x2n dc 0 ac 0

* DIFFERENTIAL PROBE
vpp gp fbp dc 0 ac 0
vpn gn fbn dc 0 ac 0 180
ipp 0 gp dc 0 ac 0
ipn 0 gn dc 0 ac 0 180

* SWITCHED-CAPACITOR NETWORK
* x1 comes from OTA1, whose output is a low impedance at these frequencies, so vcm stands in for it.
xnetwork vcm vcm fbp fbn x2p x2n cmfb vbload vcm vcmi p1 p1b p1d p1db p2 p2b p2d p2db vdd 0
+ int2_network

* P1 LOAD
* The summer samples x2 in p1, with u and x1 at vcm.
xsum vcm vcm vcm vcm x2p x2n yp yn vcm vcmq p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 summer
vcq vcmq_src 0 0.38
rcq vcmq_src vcmq 1k
ccq vcmq 0 10p
cyp yp 0 0.3p
cyn yn 0 0.3p
* The summing nodes float in p1, so 1 Gohm to vcmq gives them an operating point.
ryp yp vcmq 1e9
ryn yn vcmq 1e9

* DC PATHS
* Each virtual ground is fed from the midpoint of 100 Mohm between its output and vlow, which closes
* the differential loop at DC and puts the inputs near 0.25 V. The feed is an inductor, because
* 100 Mohm on the 200 fF Cf2 would still act at 1 kHz. cmfb gets the level that the SC CMFB settles
* to, the output CM plus vbload - vcm, through another inductor. Every inductor is open at the ac
* points.
vlow vlow 0 {0.5 - vcm}
rdcp1 x2p dcp 1e8
rdcp2 dcp vlow 1e8
ldcp dcp fbp 1e9
rdcn1 x2n dcn 1e8
rdcn2 dcn vlow 1e8
ldcn dcn fbn 1e9
rsp x2p cms 1e7
rsn x2n cms 1e7
vsh cmdc cms dc 0
lcm cmdc cmfb 1e9

.control
save all
op
let vdd_value = v(vdd)
set vdd_value = "$&vdd_value"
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
let bc = (v(x2p) + v(x2n))/2
alter @vpop[acmag] = 0
alter @vpon[acmag] = 0
alter @ipop[acmag] = 1
alter @ipon[acmag] = 1
ac dec 20 100 10g
let cc = (i(vpop) + i(vpon))/2
let dc = (v(x2p) + v(x2n))/2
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
let bc = (v(x2p) + v(x2n))/2
alter @vpop[acmag] = 0
alter @vpon[acmag] = 0
alter @ipop[acmag] = 1
alter @ipon[acmag] = 1
ac dec 20 100 10g
let cc = (i(vpop) + i(vpon))/2
let dc = (v(x2p) + v(x2n))/2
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

* RESULTS
let pm_deg = min($pm_1, $pm_2)
let cm_pm_deg = min($cm_pm_1, $cm_pm_2)
echo "pm_deg = $&pm_deg"
echo "cm_pm_deg = $&cm_pm_deg"
.endc
.end
