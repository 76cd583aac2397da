OTA2 differential and common-mode loop gain in the phase-1 and phase-2 networks of int2

.param vcmq=0.375
.param rsw=3k

* SUPPLY AND REFERENCES
vsup vdd 0 {vdd}
vss vss 0 0
vcms vcm_src 0 {vcm}
rcm vcm_src vcm 50
ccm vcm 0 1n
vqs vcmq 0 {vcmq}

* BIAS
xbias vcm vcmi iba ibb ib_quant vdd vss bias
rib3 ib_quant 0 20k

* PHASE-1 NETWORK
* Both loops are opened by Middlebrook double injection, at the outputs and at cmfb, and every
* closed switch is represented by its on-resistance.
xotaa gna gpa oap oan cfa vbla iba vdd vss ota2
vzpa xap oap dc 0 ac 0
vzna xan oan dc 0 ac 0
izpa 0 oap dc 0 ac 0
izna 0 oan dc 0 ac 0
xcfpa gpa xap cap_cmim w=11.5u l=11.5u
xcfna gna xan cap_cmim w=11.5u l=11.5u
xcwga gpa 0 cparasitic c=6f
xcwgb gna 0 cparasitic c=6f
xcwxp xap 0 cparasitic c=20f
xcwxn xan 0 cparasitic c=20f
* summer x2 plate, its summing node carrying the other plates and the comparator inputs
rsap xap sxp {rsw}
rsan xan sxn {rsw}
xc2p ysp sxp cap_cmim w=16.28u l=16.28u
xc2n ysn sxn cap_cmim w=16.28u l=16.28u
xcsxp sxp 0 cparasitic c=6f
xcsxn sxn 0 cparasitic c=6f
xcysp ysp 0 cap_cmim w=31.5u l=31.5u
xcysn ysn 0 cap_cmim w=31.5u l=31.5u
rysp ysp vcmq 1g
rysn ysn vcmq 1g
* sense capacitors alone, the refresh capacitors are being charged in p1
xcmpa xap ska cap_cmim w=8.2u l=8.2u
xcmna xan ska cap_cmim w=8.2u l=8.2u
xcwsa ska 0 cparasitic c=3f
vzca cfa ska dc 0 ac 0
izca 0 ska dc 0 ac 0

* PHASE-2 NETWORK
xotab gnb gpb obp obn cfb vblb ibb vdd vss ota2
vzpb xbp obp dc 0 ac 0
vznb xbn obn dc 0 ac 0
izpb 0 obp dc 0 ac 0
iznb 0 obn dc 0 ac 0
xcfpb gpb xbp cap_cmim w=11.5u l=11.5u
xcfnb gnb xbn cap_cmim w=11.5u l=11.5u
xcwgc gpb 0 cparasitic c=6f
xcwgd gnb 0 cparasitic c=6f
xcwyp xbp 0 cparasitic c=20f
xcwyn xbn 0 cparasitic c=20f
* Cs2 from the virtual ground to vcm
rtsp gpb tsp {rsw}
rtsn gnb tsn {rsw}
xcsp tsp bsp cap_cmim w=11.5u l=11.5u
xcsn tsn bsn cap_cmim w=11.5u l=11.5u
rbsp bsp vcm {rsw}
rbsn bsn vcm {rsw}
xcwtp tsp 0 cparasitic c=3f
xcwtn tsn 0 cparasitic c=3f
* sense and refresh capacitors in parallel
xcmpb xbp skb cap_cmim w=8.2u l=8.2u
xcmnb xbn skb cap_cmim w=8.2u l=8.2u
rrop xbp rop {rsw}
rron xbn ron {rsw}
xcrp rop ric cap_cmim w=5.8u l=5.8u
xcrn ron ric cap_cmim w=5.8u l=5.8u
rric ric skb {rsw}
xcwsb skb 0 cparasitic c=3f
vzcb cfb skb dc 0 ac 0
izcb 0 skb dc 0 ac 0

* DC OPERATING POINT
* The capacitive networks leave gp, gn and cmfb without a DC path, so 1 Gohm paths set the charge
* state that the switched circuit holds. They keep the inputs 0.35 V below their outputs and cmfb
* at vbload plus the output common-mode error, and act far below the loop crossover.
vlpa xap gdpa dc 0.35
vlna xan gdna dc 0.35
rdpa gdpa gpa 1g
rdna gdna gna 1g
vlpb xbp gdpb dc 0.35
vlnb xbn gdnb dc 0.35
rdpb gdpb gpb 1g
rdnb gdnb gnb 1g
bsa sda 0 v = 0.5 * (v(xap) + v(xan)) + v(vbla) - {vcm}
rsa sda ska 1g
bsb sdb 0 v = 0.5 * (v(xbp) + v(xbn)) + v(vblb) - {vcm}
rsb sdb skb 1g

.control
set units = degrees
let pm = vector(4)
let crossed = vector(4)
let fc = vector(4)
let lowf = vector(4)

* DIFFERENTIAL LOOP
alter vzpa acmag=1
alter vzna acmag=-1
alter vzpb acmag=1
alter vznb acmag=-1
ac dec 40 1k 10g
let gainmag = mag((v(oap) - v(oan)) / (v(gna) - v(gpa)))
meas ac fu when gainmag=1 fall=1
let gbw = fu / 1e6
alter vzpa acmag=0
alter vzna acmag=0
alter vzpb acmag=0
alter vznb acmag=0
alter izpa acmag=1
alter izna acmag=-1
alter izpb acmag=1
alter iznb acmag=-1
ac dec 40 1k 10g
let tva = -(ac1.v(oap) - ac1.v(oan)) / (ac1.v(xap) - ac1.v(xan))
let tvb = -(ac1.v(obp) - ac1.v(obn)) / (ac1.v(xbp) - ac1.v(xbn))
let tia = -(1 + i(vzpa)) / i(vzpa)
let tib = -(1 + i(vzpb)) / i(vzpb)
let loop0 = (tva * tia - 1) / (tva + tia + 2)
let loop1 = (tvb * tib - 1) / (tvb + tib + 2)
alter izpa acmag=0
alter izna acmag=0
alter izpb acmag=0
alter iznb acmag=0

* COMMON-MODE LOOP
alter vzca acmag=1
alter vzcb acmag=1
ac dec 40 1k 10g
alter vzca acmag=0
alter vzcb acmag=0
alter izca acmag=1
alter izcb acmag=1
ac dec 40 1k 10g
let tvca = -ac3.v(ska) / ac3.v(cfa)
let tvcb = -ac3.v(skb) / ac3.v(cfb)
let tica = -(1 + i(vzca)) / i(vzca)
let ticb = -(1 + i(vzcb)) / i(vzcb)
let loop2 = (tvca * tica - 1) / (tvca + tica + 2)
let loop3 = (tvcb * ticb - 1) / (tvcb + ticb + 2)
let loop0 = ac2.loop0
let loop1 = ac2.loop1

* PHASE MARGINS
foreach n 0 1 2 3
  let lmag = mag(loop$n)
  let lph = cph(loop$n)
  let fcross = 0
  meas ac fcross when lmag=1 fall=1
  let crossed[$n] = fcross gt 0
  meas ac phcross find lph at=fcross
  meas ac lmag0 find lmag at=1k
  let pm[$n] = 180 + phcross
  let fc[$n] = fcross / 1e6
  let lowf[$n] = 20 * log10(lmag0)
end
let pmdm = min(pm[0], pm[1])
let pmcm = min(pm[2], pm[3])
let gbw = ac1.gbw

* FIGURES
* a loop that never crosses unity gain leaves its margin unprinted
if crossed[0] * crossed[1] gt 0
  echo "pm_deg = $&pmdm"
end
if crossed[2] * crossed[3] gt 0
  echo "cm_pm_deg = $&pmcm"
end
echo "gbw_mhz = $&gbw"
foreach n 0 1 2 3
  let x = pm[$n]
  let y = fc[$n]
  let z = lowf[$n]
  echo pm_loop{$n}_deg = $&x
  echo fc_loop{$n}_mhz = $&y
  echo gain_loop{$n}_db = $&z
end
.endc

.end
