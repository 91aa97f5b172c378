* dtf_tapcore, a cut-down resistance extraction for the core_dc tests
.subckt dtf_tapcore linep linen dp dn b0 b1 b2 trim ibias vcas vdd vss
X1 xu1_sp gp vss vss sg13_lv_nmos w=5u l=0.13u
X2 vss__s1pb gp xu1_sp vss sg13_lv_nmos w=5u l=0.13u
X3 vdd__d1p net_10 xu1_sp vss sg13_lv_nmos w=5u l=0.13u
X4 dp__label22xt1 net_10l xu1_sp vss sg13_lv_nmos w=5u l=0.13u
X5 xu1_sn gn vss vss sg13_lv_nmos w=5u l=0.13u
X6 vss__s1nb gn xu1_sn vss sg13_lv_nmos w=5u l=0.13u
X7 vdd__d1n net_11 xu1_sn vss sg13_lv_nmos w=5u l=0.13u
X8 dn__label22xt1 net_11l xu1_sn vss sg13_lv_nmos w=5u l=0.13u
X9 xu2_sp__label2xt6 gp__a_2 vss__s2pa vss sg13_lv_nmos w=5u l=0.13u
X10 vss__s2pb gp__a_2 xu2_sp__label2xt6 vss sg13_lv_nmos w=5u l=0.13u
X11 vdd__d2p net_20 xu2_sp__label2xt6 vss sg13_lv_nmos w=5u l=0.13u
X12 dp__label22xt2 net_20l xu2_sp__label2xt6 vss sg13_lv_nmos w=5u l=0.13u
X13 xu2_sn__label2xt6 gn__a_2 vss__s2na vss sg13_lv_nmos w=5u l=0.13u
X14 vss__s2nb gn__a_2 xu2_sn__label2xt6 vss sg13_lv_nmos w=5u l=0.13u
X15 vdd__d2n net_21 xu2_sn__label2xt6 vss sg13_lv_nmos w=5u l=0.13u
X16 dn__label22xt2 net_21l xu2_sn__label2xt6 vss sg13_lv_nmos w=5u l=0.13u
X17 xu3_sp__label3xt6 gp__a_3 vss__s3pa vss sg13_lv_nmos w=5u l=0.13u
X18 vss__s3pb gp__a_3 xu3_sp__label3xt6 vss sg13_lv_nmos w=5u l=0.13u
X19 vdd__d3p net_30 xu3_sp__label3xt6 vss sg13_lv_nmos w=5u l=0.13u
X20 dp__label22xt3 net_30l xu3_sp__label3xt6 vss sg13_lv_nmos w=5u l=0.13u
X21 xu3_sn__label3xt6 gn__a_3 vss__s3na vss sg13_lv_nmos w=5u l=0.13u
X22 vss__s3nb gn__a_3 xu3_sn__label3xt6 vss sg13_lv_nmos w=5u l=0.13u
X23 vdd__d3n net_31 xu3_sn__label3xt6 vss sg13_lv_nmos w=5u l=0.13u
X24 dn__label22xt3 net_31l xu3_sn__label3xt6 vss sg13_lv_nmos w=5u l=0.13u
X25 xu4_sp__label4xt6 gp__a_4 vss__s4pa vss sg13_lv_nmos w=5u l=0.13u
X26 vss__s4pb gp__a_4 xu4_sp__label4xt6 vss sg13_lv_nmos w=5u l=0.13u
X27 vdd__d4p net_40 xu4_sp__label4xt6 vss sg13_lv_nmos w=5u l=0.13u
X28 dp__label22xt4 net_40l xu4_sp__label4xt6 vss sg13_lv_nmos w=5u l=0.13u
X29 xu4_sn__label4xt6 gn__a_4 vss__s4na vss sg13_lv_nmos w=5u l=0.13u
X30 vss__s4nb gn__a_4 xu4_sn__label4xt6 vss sg13_lv_nmos w=5u l=0.13u
X31 vdd__d4n net_41 xu4_sn__label4xt6 vss sg13_lv_nmos w=5u l=0.13u
X32 dn__label22xt4 net_41l xu4_sn__label4xt6 vss sg13_lv_nmos w=5u l=0.13u
X33 xu5_sp__label5xt6 gp__a_5 vss__s5pa vss sg13_lv_nmos w=5u l=0.13u
X34 vss__s5pb gp__a_5 xu5_sp__label5xt6 vss sg13_lv_nmos w=5u l=0.13u
X35 vdd__d5p net_50 xu5_sp__label5xt6 vss sg13_lv_nmos w=5u l=0.13u
X36 dp__label22xt5 net_50l xu5_sp__label5xt6 vss sg13_lv_nmos w=5u l=0.13u
X37 xu5_sn__label5xt6 gn__a_5 vss__s5na vss sg13_lv_nmos w=5u l=0.13u
X38 vss__s5nb gn__a_5 xu5_sn__label5xt6 vss sg13_lv_nmos w=5u l=0.13u
X39 vdd__d5n net_51 xu5_sn__label5xt6 vss sg13_lv_nmos w=5u l=0.13u
X40 dn__label22xt5 net_51l xu5_sn__label5xt6 vss sg13_lv_nmos w=5u l=0.13u
X41 xu6_sp__label6xt6 gp__a_6 vss__s6pa vss sg13_lv_nmos w=5u l=0.13u
X42 vss__s6pb gp__a_6 xu6_sp__label6xt6 vss sg13_lv_nmos w=5u l=0.13u
X43 vdd__d6p net_60 xu6_sp__label6xt6 vss sg13_lv_nmos w=5u l=0.13u
X44 dp__label22xt6 net_60l xu6_sp__label6xt6 vss sg13_lv_nmos w=5u l=0.13u
X45 xu6_sn__label6xt6 gn__a_6 vss__s6na vss sg13_lv_nmos w=5u l=0.13u
X46 vss__s6nb gn__a_6 xu6_sn__label6xt6 vss sg13_lv_nmos w=5u l=0.13u
X47 vdd__d6n net_61 xu6_sn__label6xt6 vss sg13_lv_nmos w=5u l=0.13u
X48 dn__label22xt6 net_61l xu6_sn__label6xt6 vss sg13_lv_nmos w=5u l=0.13u
X49 xu7_sp__label7xt6 gp__a_7 vss__s7pa vss sg13_lv_nmos w=5u l=0.13u
X50 vss__s7pb gp__a_7 xu7_sp__label7xt6 vss sg13_lv_nmos w=5u l=0.13u
X51 vdd__d7p net_70 xu7_sp__label7xt6 vss sg13_lv_nmos w=5u l=0.13u
X52 dp__label22xt7 net_70l xu7_sp__label7xt6 vss sg13_lv_nmos w=5u l=0.13u
X53 xu7_sn__label7xt6 gn__a_7 vss__s7na vss sg13_lv_nmos w=5u l=0.13u
X54 vss__s7nb gn__a_7 xu7_sn__label7xt6 vss sg13_lv_nmos w=5u l=0.13u
X55 vdd__d7n net_71 xu7_sn__label7xt6 vss sg13_lv_nmos w=5u l=0.13u
X56 dn__label22xt7 net_71l xu7_sn__label7xt6 vss sg13_lv_nmos w=5u l=0.13u
Rw1 vss vss__s2pa 5.0
.ends dtf_tapcore
