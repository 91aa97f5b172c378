* dtf_filter analog filter
.subckt dtf_filter in_p in_n out_p out_n
+ code1_0 code1_1 code1_2 code2_0 code2_1 code2_2 code3_0 code3_1 code3_2
+ code4_0 code4_1 code4_2 code5_0 code5_1 code5_2
+ term0 term1 term2 trim1 trim2 trim3 trim4 trim5 vdd vss

* gate line, in_p and in_n are node 0
xgate in_p gate1_p gate2_p gate3_p gate4_p in_n gate1_n gate2_n gate3_n gate4_n
+ term0 term1 term2 vss dtf_gate_line

* drain line, out_p and out_n are node 0
xdrain out_p drain1_p drain2_p drain3_p drain4_p out_n drain1_n drain2_n drain3_n drain4_n
+ term0 term1 term2 vdd vss dtf_drain_line

* taps, tap k on node k-1 of both lines
xtap1 in_p in_n out_p out_n code1_0 code1_1 code1_2 trim1 ibias1 vcas vdd vss dtf_tapcore
xtap2 gate1_p gate1_n drain1_p drain1_n code2_0 code2_1 code2_2 trim2 ibias2 vcas vdd vss dtf_tap
xtap3 gate2_p gate2_n drain2_p drain2_n code3_0 code3_1 code3_2 trim3 ibias3 vcas vdd vss dtf_tap
xtap4 gate3_p gate3_n drain3_p drain3_n code4_0 code4_1 code4_2 trim4 ibias4 vcas vdd vss dtf_tap
xtap5 gate4_p gate4_n drain4_p drain4_n code5_0 code5_1 code5_2 trim5 ibias5 vcas vdd vss dtf_tap

* master bias and cascode rail
xbias ibias1 ibias2 ibias3 ibias4 ibias5 vcas vdd vss dtf_bias
.ends dtf_filter
