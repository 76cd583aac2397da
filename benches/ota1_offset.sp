ota1 input offset, one mismatch sample

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ibias vdd ibias 5u

* DEVICE UNDER TEST
xo inp inn outp outn cmfb vbload ibias vdd 0 ota1

* FEEDBACK
* Each input sits halfway between the opposite output and vshift, so the inputs rest at 0.25 V
* with the outputs at vcm and the loop gain is half the open-loop gain.
vshift vls 0 {0.5 - vcm}
vcmref vcm 0 {vcm}
rfp1 outp inn 10meg
rfp2 inn vls 10meg
rfn1 outn inp 10meg
rfn2 inp vls 10meg

* COMMON MODE
* At DC this stands in for the SC CMFB, cmfb = output CM + vbload - vcm, set after a first op.
rcp outp cms 10meg
rcn outn cms 10meg
vcmfb cmfb cms dc 0

.control
op
let shift = v(vbload) - v(vcm)
alter vcmfb dc = $&shift
op
let offset_mv = (v(inp) - v(inn))*1000
let output_cm = (v(outp) + v(outn))/2
echo "output_cm $&output_cm"
echo "offset_mv = $&offset_mv"
.endc
.end
