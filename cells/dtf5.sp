* dtf5 filter and code decoder
.subckt dtf5 in_p in_n out_p out_n
+ code1_0 code1_1 code1_2 code2_0 code2_1 code2_2 code3_0 code3_1 code3_2
+ code4_0 code4_1 code4_2 code5_0 code5_1 code5_2
+ term0 term1 term2 trim1 trim2 trim3 trim4 trim5
+ test_en test_sel0 test_sel1 test_sel2 clk rst_n vdd vss

* decoder pins, most significant bit first as dtf_decoder_cosim packs them
aread [clk rst_n code1_2 code1_1 code1_0 code2_2 code2_1 code2_0 code3_2 code3_1 code3_0
+ code4_2 code4_1 code4_0 code5_2 code5_1 code5_0 term2 term1 term0
+ test_en test_sel2 test_sel1 test_sel0]
+ [clk_d rst_n_d code1_2_d code1_1_d code1_0_d code2_2_d code2_1_d code2_0_d code3_2_d code3_1_d
+ code3_0_d code4_2_d code4_1_d code4_0_d code5_2_d code5_1_d code5_0_d term2_d term1_d term0_d
+ test_en_d test_sel2_d test_sel1_d test_sel0_d] dtf_decoder_in

* registered codes, Icarus running rtl/dtf_decoder.sv
adecoder [clk_d rst_n_d code1_2_d code1_1_d code1_0_d code2_2_d code2_1_d code2_0_d code3_2_d
+ code3_1_d code3_0_d code4_2_d code4_1_d code4_0_d code5_2_d code5_1_d code5_0_d
+ term2_d term1_d term0_d test_en_d test_sel2_d test_sel1_d test_sel0_d]
+ [steer1_2_d steer1_1_d steer1_0_d steer2_2_d steer2_1_d steer2_0_d steer3_2_d steer3_1_d
+ steer3_0_d steer4_2_d steer4_1_d steer4_0_d steer5_2_d steer5_1_d steer5_0_d
+ term_set2_d term_set1_d term_set0_d] null dtf_decoder_core

* flop outputs
adrive [steer1_2_d steer1_1_d steer1_0_d steer2_2_d steer2_1_d steer2_0_d steer3_2_d steer3_1_d
+ steer3_0_d steer4_2_d steer4_1_d steer4_0_d steer5_2_d steer5_1_d steer5_0_d
+ term_set2_d term_set1_d term_set0_d]
+ [steer1_2 steer1_1 steer1_0 steer2_2 steer2_1 steer2_0 steer3_2 steer3_1
+ steer3_0 steer4_2 steer4_1 steer4_0 steer5_2 steer5_1 steer5_0
+ term_set2 term_set1 term_set0] dtf_decoder_out

* analog filter
xfilter in_p in_n out_p out_n
+ steer1_0 steer1_1 steer1_2 steer2_0 steer2_1 steer2_2 steer3_0 steer3_1 steer3_2
+ steer4_0 steer4_1 steer4_2 steer5_0 steer5_1 steer5_2
+ term_set0 term_set1 term_set2 trim1 trim2 trim3 trim4 trim5 vdd vss dtf_filter

* The bridges work against ground and can't follow the vdd pin, so their levels come from
* the corner's supply parameter vdd, which every deck defines, and vss must be ground.
.model dtf_decoder_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* The compiled decoder, dtf_decoder.vvp, is looked up in the simulator's working folder.
* benches/testmode.py builds it there from rtl/. The delay is a kit flop's clock to output
* (sg13g2_dfrbp_1 into 20 fF, about 0.25 ns at typical).
.model dtf_decoder_core d_cosim simulation="ivlng" sim_args=["dtf_decoder.vvp"] delay=250p

* Each code bit drives up to four steering inverters, about 0.1 pF, so the flop outputs are
* taken as buffered, with edges of 0.1 ns.
.model dtf_decoder_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=100p t_fall=80p input_load=1f
.ends dtf5
