.subckt int2 x1p x1n x2p x2n vcm vcmi p1 p1b p1d p1db p2 p2b p2d p2db ibias vdd vss

* SWITCHED-CAPACITOR NETWORK
xnetwork x1p x1n gp gn x2p x2n cmfb vbload vcm vcmi p1 p1b p1d p1db p2 p2b p2d p2db vdd vss
+ int2_network

* AMPLIFIER
* gp faces x2p through Cf, so it drives the inverting input
xota gn gp x2p x2n cmfb vbload ibias vdd vss ota2
.ends int2
