* far-end reflection circuit
.include ports.sp

* Assemble the lines, taps and bias as in dtf5, with the far-end nodes reachable
xgate in_p gate1_p gate2_p gate3_p gate4_p in_n gate1_n gate2_n gate3_n gate4_n
+ term0 term1 term2 0 dtf_gate_line
xdrain out_p drain1_p drain2_p drain3_p drain4_p out_n drain1_n drain2_n drain3_n drain4_n
+ term0 term1 term2 vdd 0 dtf_drain_line
xtap1 in_p in_n out_p out_n code1_0 code1_1 code1_2 trim1 ibias1 vcas vdd 0 dtf_tapcore
xtap2 gate1_p gate1_n drain1_p drain1_n code2_0 code2_1 code2_2 trim2 ibias2 vcas vdd 0 dtf_tap
xtap3 gate2_p gate2_n drain2_p drain2_n code3_0 code3_1 code3_2 trim3 ibias3 vcas vdd 0 dtf_tap
xtap4 gate3_p gate3_n drain3_p drain3_n code4_0 code4_1 code4_2 trim4 ibias4 vcas vdd 0 dtf_tap
xtap5 gate4_p gate4_n drain4_p drain4_n code5_0 code5_1 code5_2 trim5 ibias5 vcas vdd 0 dtf_tap
xbias ibias1 ibias2 ibias3 ibias4 ibias5 vcas vdd 0 dtf_bias

* Probe currents at an interior node and the far end of each line, and a lone
* termination of each kind on the same code
iprobe_gate2_p gate2_p 0 dc 0 ac 0
iprobe_gate2_n gate2_n 0 dc 0 ac 0
iprobe_gate4_p gate4_p 0 dc 0 ac 0
iprobe_gate4_n gate4_n 0 dc 0 ac 0
iprobe_drain2_p drain2_p 0 dc 0 ac 0
iprobe_drain2_n drain2_n 0 dc 0 ac 0
iprobe_drain4_p drain4_p 0 dc 0 ac 0
iprobe_drain4_n drain4_n 0 dc 0 ac 0
xlone_gate lone_gate term0 term1 term2 0 dtf_term_gate
xlone_drain lone_drain term0 term1 term2 vdd 0 dtf_term_drain
iprobe_lone_gate 0 lone_gate dc 0 ac 1
iprobe_lone_drain 0 lone_drain dc 0 ac 1

.include ../cells/dtf_gate_line.sp
.include ../cells/dtf_drain_line.sp
.include ../cells/dtf_tap.sp

* Skip the direct Newton attempt, which fails at slow_cold before gmin stepping finds the
* same operating point. This saves about a quarter of the run there.
.options noopiter

