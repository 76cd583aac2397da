.subckt tailorsigma inp inn vrefp vrefn vcm p1 p1d p2 p2d pl rst_n dwa_en code0 code1 code2 code3 vdd vss

* BIAS
xbias vcm vcmi ib_int1 ib_int2 ib_quant vdd vss bias

* CLOCKS
* int1 switches get their own buffers, so the large DAC array does not slow the int2 and summer edges
xck1a p1 c1_p1 c1_p1b vdd vss clkbuf
xck1b p1d c1_p1d c1_p1db vdd vss clkbuf
xck1c p2 c1_p2 c1_p2b vdd vss clkbuf
xck1d p2d c1_p2d c1_p2db vdd vss clkbuf
xck2a p1 c2_p1 c2_p1b vdd vss clkbuf
xck2b p1d c2_p1d c2_p1db vdd vss clkbuf
xck2c p2 c2_p2 c2_p2b vdd vss clkbuf
xck2d p2d c2_p2d c2_p2db vdd vss clkbuf
xckl pl c_pl c_plb vdd vss clkbuf

* FIRST INTEGRATOR AND DAC
xint1 inp inn vrefp vrefn vcm vcmi sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 x1p x1n
+ c1_p1 c1_p1b c1_p1d c1_p1db c1_p2 c1_p2b c1_p2d c1_p2db ib_int1 vdd vss int1

* SECOND INTEGRATOR
xint2 x1p x1n x2p x2n vcm vcmi
+ c2_p1 c2_p1b c2_p1d c2_p1db c2_p2 c2_p2b c2_p2d c2_p2db ib_int2 vdd vss int2

* FEED-FORWARD SUMMER
xsum inp inn x1p x1n x2p x2n yp yn vcm vcmq
+ c2_p1 c2_p1b c2_p1d c2_p1db c2_p2 c2_p2b c2_p2d c2_p2db vdd vss summer

* QUANTIZER
xquant yp yn vrefp vrefn vcmq c_pl c_plb d1 d2 d3 d4 d5 d6 d7 d8 ib_quant vdd vss quantizer

* DWA LOGIC
* registers load at the p1 fall, 20 ns after the comparators decide, and hold through p2
xdwa d1 d2 d3 d4 d5 d6 d7 d8 c2_p1 rst_n dwa_en sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+ code0 code1 code2 code3 vdd vss dwa_logic

* WIRE LOADS
xcw1 x1p vss cparasitic c=40f
xcw2 x1n vss cparasitic c=40f
xcw3 x2p vss cparasitic c=30f
xcw4 x2n vss cparasitic c=30f
xcw5 vcmi vss cparasitic c=60f
xcw6 vcmq vss cparasitic c=40f
xcws0 sel0 vss cparasitic c=15f
xcws1 sel1 vss cparasitic c=15f
xcws2 sel2 vss cparasitic c=15f
xcws3 sel3 vss cparasitic c=15f
xcws4 sel4 vss cparasitic c=15f
xcws5 sel5 vss cparasitic c=15f
xcws6 sel6 vss cparasitic c=15f
xcws7 sel7 vss cparasitic c=15f
xcwd1 d1 vss cparasitic c=10f
xcwd2 d2 vss cparasitic c=10f
xcwd3 d3 vss cparasitic c=10f
xcwd4 d4 vss cparasitic c=10f
xcwd5 d5 vss cparasitic c=10f
xcwd6 d6 vss cparasitic c=10f
xcwd7 d7 vss cparasitic c=10f
xcwd8 d8 vss cparasitic c=10f
.ends tailorsigma
