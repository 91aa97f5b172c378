* dtf5 testbench ports

* supply
vsupply vdd 0 {vdd}

* 50 ohm sources, opposite polarity
.include pulse.sp
rsource_p source_p in_p 50
rsource_n source_n in_n 50

* 50 ohm loads to vdd
rload_p out_p vdd 50
rload_n out_n vdd 50

* tester current for the termination reading, drawn from out_p
itermtest out_p 0 dc 0

* port wire loads
xport_in_p in_p 0 cparasitic c=30f
xport_in_n in_n 0 cparasitic c=30f
xport_out_p out_p 0 cparasitic c=30f
xport_out_n out_n 0 cparasitic c=30f

* tap codes through a logic driver's 500 ohm, all taps off
vcode1_0 code1_0_drive 0 0
rcode1_0 code1_0_drive code1_0 500
vcode1_1 code1_1_drive 0 0
rcode1_1 code1_1_drive code1_1 500
vcode1_2 code1_2_drive 0 0
rcode1_2 code1_2_drive code1_2 500
vcode2_0 code2_0_drive 0 0
rcode2_0 code2_0_drive code2_0 500
vcode2_1 code2_1_drive 0 0
rcode2_1 code2_1_drive code2_1 500
vcode2_2 code2_2_drive 0 0
rcode2_2 code2_2_drive code2_2 500
vcode3_0 code3_0_drive 0 0
rcode3_0 code3_0_drive code3_0 500
vcode3_1 code3_1_drive 0 0
rcode3_1 code3_1_drive code3_1 500
vcode3_2 code3_2_drive 0 0
rcode3_2 code3_2_drive code3_2 500
vcode4_0 code4_0_drive 0 0
rcode4_0 code4_0_drive code4_0 500
vcode4_1 code4_1_drive 0 0
rcode4_1 code4_1_drive code4_1 500
vcode4_2 code4_2_drive 0 0
rcode4_2 code4_2_drive code4_2 500
vcode5_0 code5_0_drive 0 0
rcode5_0 code5_0_drive code5_0 500
vcode5_1 code5_1_drive 0 0
rcode5_1 code5_1_drive code5_1 500
vcode5_2 code5_2_drive 0 0
rcode5_2 code5_2_drive code5_2 500

* termination code and tap trims
vterm0 term0 0 0
vterm1 term1 0 0
vterm2 term2 0 0
vtrim1 trim1 0 0.6
vtrim2 trim2 0 0.6
vtrim3 trim3 0 0.6
vtrim4 trim4 0 0.6
vtrim5 trim5 0 0.6
