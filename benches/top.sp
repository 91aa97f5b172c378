* dtf5 top-level testbench fixture
.include ports.sp

* test mode, clock and reset through a logic driver's 500 ohm, all low until a bench sets them
vtest_en test_en_drive 0 0
rtest_en test_en_drive test_en 500
vtest_sel0 test_sel0_drive 0 0
rtest_sel0 test_sel0_drive test_sel0 500
vtest_sel1 test_sel1_drive 0 0
rtest_sel1 test_sel1_drive test_sel1 500
vtest_sel2 test_sel2_drive 0 0
rtest_sel2 test_sel2_drive test_sel2 500
vrst_n rst_n_drive 0 0
rrst_n rst_n_drive rst_n 500
vclk clk_drive 0 0
rclk clk_drive clk 500

xdut in_p in_n out_p out_n
+ code1_0 code1_1 code1_2 code2_0 code2_1 code2_2 code3_0 code3_1 code3_2
+ code4_0 code4_1 code4_2 code5_0 code5_1 code5_2
+ term0 term1 term2 trim1 trim2 trim3 trim4 trim5
+ test_en test_sel0 test_sel1 test_sel2 clk rst_n vdd 0 dtf5

.include ../cells/dtf5.sp
.include ../cells/dtf_filter.sp
.include ../cells/dtf_gate_line.sp
.include ../cells/dtf_drain_line.sp
.include ../cells/dtf_tap.sp
