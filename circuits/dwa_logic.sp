.subckt dwa_logic d1 d2 d3 d4 d5 d6 d7 d8 p1 rst_n dwa_en sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+ code0 code1 code2 code3 vdd vss

* INPUT BRIDGES
* The thresholds follow the corner's supply through .param vdd, so a level that reaches
* 0.6 vdd counts as high at 1.08 V as well as at 1.32 V.
aindata [%vd(dwa_en vss) %vd(rst_n vss) %vd(p1 vss) %vd(d8 vss) %vd(d7 vss) %vd(d6 vss)
+ %vd(d5 vss) %vd(d4 vss) %vd(d3 vss) %vd(d2 vss) %vd(d1 vss)]
+ [dwa_en_d rst_n_d p1_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d] dwa_input

* POINTER LOGIC
* d_cosim takes the bits of each vector most significant first.
adwa [dwa_en_d rst_n_d p1_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d]
+ [code3_d code2_d code1_d code0_d sel7_d sel6_d sel5_d sel4_d sel3_d sel2_d sel1_d sel0_d] dwa_cosim

* OUTPUT BRIDGES
aoutdata [code3_d code2_d code1_d code0_d sel7_d sel6_d sel5_d sel4_d sel3_d sel2_d sel1_d sel0_d]
+ [%vd(code3 vss) %vd(code2 vss) %vd(code1 vss) %vd(code0 vss) %vd(sel7 vss) %vd(sel6 vss)
+ %vd(sel5 vss) %vd(sel4 vss) %vd(sel3 vss) %vd(sel2 vss) %vd(sel1 vss) %vd(sel0 vss)] dwa_output

.model dwa_input adc_bridge(in_low={0.4*vdd} in_high={0.6*vdd})
.model dwa_output dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd})
.ends dwa_logic
