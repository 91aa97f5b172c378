* dtf5 testbench fixture
.include ports.sp

xdut in_p in_n out_p out_n
+ code1_0 code1_1 code1_2 code2_0 code2_1 code2_2 code3_0 code3_1 code3_2
+ code4_0 code4_1 code4_2 code5_0 code5_1 code5_2
+ term0 term1 term2 trim1 trim2 trim3 trim4 trim5 vdd 0 dtf_filter

.include ../cells/dtf_filter.sp
.include ../cells/dtf_gate_line.sp
.include ../cells/dtf_drain_line.sp
.include ../cells/dtf_tap.sp
