int1 stability, OTA1 differential and common-mode loops in the p1 and p2 networks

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
* Static levels set by alter, with p2 on at the start.
vg1 p1 0 0
vg1b p1b 0 {vdd}
vg1d p1d 0 0
vg1db p1db 0 {vdd}
vg2 p2 0 {vdd}
vg2b p2b 0 0
vg2d p2d 0 {vdd}
vg2db p2db 0 0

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

* SAMPLING NETWORK
xdac inp inn vrefp vrefn topp topn sel sel sel sel sel sel sel sel p1d p1db p2d p2db vdd 0 dac
xmtp1 topp p1 vcmi 0 sg13_lv_nmos w=10u l=0.13u ng=2 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmtn1 topn p1 vcmi 0 sg13_lv_nmos w=10u l=0.13u ng=2 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmtp2 topp p2 fbp 0 sg13_lv_nmos w=10u l=0.13u ng=2 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmtn2 topn p2 fbn 0 sg13_lv_nmos w=10u l=0.13u ng=2 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* INTEGRATING CAPACITORS
xcfp01 fbp x1p cap_cmim w=15.8u l=15.8u
xcfp02 fbp x1p cap_cmim w=15.8u l=15.8u
xcfp03 fbp x1p cap_cmim w=15.8u l=15.8u
xcfp04 fbp x1p cap_cmim w=15.8u l=15.8u
xcfp05 fbp x1p cap_cmim w=15.8u l=15.8u
xcfp06 fbp x1p cap_cmim w=15.8u l=15.8u
xcfp07 fbp x1p cap_cmim w=15.8u l=15.8u
xcfp08 fbp x1p cap_cmim w=15.8u l=15.8u
xcfp09 fbp x1p cap_cmim w=15.8u l=15.8u
xcfp10 fbp x1p cap_cmim w=15.8u l=15.8u
xcfp11 fbp x1p cap_cmim w=15.8u l=15.8u
xcfp12 fbp x1p cap_cmim w=15.8u l=15.8u
xcfp13 fbp x1p cap_cmim w=15.8u l=15.8u
xcfp14 fbp x1p cap_cmim w=15.8u l=15.8u
xcfp15 fbp x1p cap_cmim w=15.8u l=15.8u
xcfp16 fbp x1p cap_cmim w=15.8u l=15.8u
xcfn01 fbn x1n cap_cmim w=15.8u l=15.8u
xcfn02 fbn x1n cap_cmim w=15.8u l=15.8u
xcfn03 fbn x1n cap_cmim w=15.8u l=15.8u
xcfn04 fbn x1n cap_cmim w=15.8u l=15.8u
xcfn05 fbn x1n cap_cmim w=15.8u l=15.8u
xcfn06 fbn x1n cap_cmim w=15.8u l=15.8u
xcfn07 fbn x1n cap_cmim w=15.8u l=15.8u
xcfn08 fbn x1n cap_cmim w=15.8u l=15.8u
xcfn09 fbn x1n cap_cmim w=15.8u l=15.8u
xcfn10 fbn x1n cap_cmim w=15.8u l=15.8u
xcfn11 fbn x1n cap_cmim w=15.8u l=15.8u
xcfn12 fbn x1n cap_cmim w=15.8u l=15.8u
xcfn13 fbn x1n cap_cmim w=15.8u l=15.8u
xcfn14 fbn x1n cap_cmim w=15.8u l=15.8u
xcfn15 fbn x1n cap_cmim w=15.8u l=15.8u
xcfn16 fbn x1n cap_cmim w=15.8u l=15.8u

* OUTPUT LOAD
xcl1 x1p x1n cap_cmim w=12.9u l=12.9u
xcl2 x1p x1n cap_cmim w=12.9u l=12.9u

* P1 LOAD OF INT1
xcs1 slp sln cap_cmim w=12.9u l=12.9u
xcs2 slp sln cap_cmim w=12.9u l=12.9u
xms1n x1p p1 slp 0 sg13_lv_nmos w=10u l=0.5u ng=2 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xms1p x1p p1b slp vdd sg13_lv_pmos w=10u l=0.13u ng=2 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xms2n x1n p1 sln 0 sg13_lv_nmos w=10u l=0.5u ng=2 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xms2p x1n p1b sln vdd sg13_lv_pmos w=10u l=0.13u ng=2 as=1.7p ad=1.7p ps=10.68u pd=10.68u
* rsl1 and rsl2 only give the plates an operating point in p2
rsl1 slp vcm 1e9
rsl2 sln vcm 1e9

* CMFB NETWORK
xccp x1p cmfb cap_cmim w=11.5u l=11.5u
xccn x1n cmfb cap_cmim w=11.5u l=11.5u
xcrp crp crb cap_cmim w=8.1u l=8.1u
xcrn crn crb cap_cmim w=8.1u l=8.1u
xmc1n x1p p1 crp 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmc1p x1p p1b crp vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmc2n x1n p1 crn 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmc2p x1n p1b crn vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmc3n cmfb p1 crb 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmc3p cmfb p1b crb vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmc4n vcm p2 crp 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmc4p vcm p2b crp vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmc5n vcm p2 crn 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmc5p vcm p2b crn vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmc6n vbload p2 crb 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmc6p vbload p2b crb vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* WIRE LOADS
xcw1 fbp 0 cparasitic c=30f
xcw2 fbn 0 cparasitic c=30f
xcw3 x1p 0 cparasitic c=40f
xcw4 x1n 0 cparasitic c=40f
xcw5 cmfb 0 cparasitic c=15f
xcw6 crb 0 cparasitic c=5f
xcw7 vbload 0 cparasitic c=10f

* P1 LOAD
* The summer is instantiated with x2 held at vcm. int2 presents its 200 fF input plates, whose top
* plates sit at vcmi in p1, through rlp and rln (1 ohm in p1, 1 Tohm in p2).
xsum inp inn x1p x1n vcm vcm yp yn vcm vcmq p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 summer
vcq vcmq_src 0 0.38
rcq vcmq_src vcmq 1k
ccq vcmq 0 10p
cyp yp 0 0.3p
cyn yn 0 0.3p
* The summing nodes float in p1, so 1 Gohm to vcmq gives them an operating point.
ryp yp vcmq 1e9
ryn yn vcmq 1e9
rlp x1p xlp 1e12
rln x1n xln 1e12
xclp vcmi xlp cap_cmim w=11.5u l=11.5u
xcln vcmi xln cap_cmim w=11.5u l=11.5u

* DC PATHS
* Each virtual ground sits halfway between its output and vlow through 100 Mohm, which closes the
* differential loop at DC and puts the inputs near 0.25 V. cmfb gets the level that the SC CMFB
* settles to, the output CM plus vbload - vcm, through an inductor that is open at every ac point.
* These resistors are kept low enough that switch leakage at ff_hot cannot move the operating point.
vlow vlow 0 {0.5 - vcm}
rdcp1 x1p fbp 1e8
rdcp2 fbp vlow 1e8
rdcn1 x1n fbn 1e8
rdcn2 fbn vlow 1e8
rsp x1p cms 1e7
rsn x1n cms 1e7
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
alter rlp = 1
alter rln = 1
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

* RESULTS
* gbw_mhz is the p2 crossover divided by its beta of 2/3
let pm_deg = min($pm_1, $pm_2)
let cm_pm_deg = min($cm_pm_1, $cm_pm_2)
let gbw_mhz = $fc_2*1.5e-6
echo "pm_deg = $&pm_deg"
echo "cm_pm_deg = $&cm_pm_deg"
echo "gbw_mhz = $&gbw_mhz"
.endc
.end
