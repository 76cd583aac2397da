.subckt int1 inp inn vrefp vrefn vcm vcmi sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 x1p x1n
+ p1 p1b p1d p1db p2 p2b p2d p2db ibias vdd vss

* SWITCHED-CAPACITOR NETWORK
xnetwork inp inn vrefp vrefn vcm vcmi sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+ vgp vgn x1p x1n cmfb vbload p1 p1b p1d p1db p2 p2b p2d p2db vdd vss int1_network

* OTA
* The p-side array drives the inverting input, so x1p rises when the sampled inp exceeds its DAC level.
xota vgn vgp x1p x1n cmfb vbload ibias vdd vss ota1
.ends int1
