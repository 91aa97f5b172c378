* dtf_tapcore alone between 25 ohm line ports, group delay at codes 1 and 7

* supply
vsupply vdd 0 {vdd}

* Drive each half from a line node, which is 25 ohm seen both ways, opposite polarity.
vline_p source_p 0 dc 0 ac 1
rline_p source_p linep 25
vline_n source_n 0 dc 0 ac 1 180
rline_n source_n linen 25

* drain line nodes, 25 ohm to vdd both ways
rdrain_p dp vdd 25
rdrain_n dn vdd 25

* tap code through a logic driver's 500 ohm
vcode0 code0_drive 0 0
rcode0 code0_drive b0 500
vcode1 code1_drive 0 0
rcode1 code1_drive b1 500
vcode2 code2_drive 0 0
rcode2 code2_drive b2 500
vtrim trim 0 0.6

xdut linep linen dp dn b0 b1 b2 trim ibias1 vcas vdd 0 dtf_tapcore

* Bias the core from the real master. The other four master outputs sit at a tap
* reference's pin voltage, so the mirror runs as it does in the filter.
xbias ibias1 ibias2 ibias3 ibias4 ibias5 vcas vdd 0 dtf_bias
vpin2 ibias2 0 0.48
vpin3 ibias3 0 0.48
vpin4 ibias4 0 0.48
vpin5 ibias5 0 0.48
.include ../cells/dtf_bias.sp

.control
op
let supply = v(vdd)
set supply = $&supply

* code 1
alter vcode0 dc = $supply
ac lin 201 1g 5g
let transfer = v(dp)-v(dn)
wrdata core_code1.txt real(transfer) imag(transfer)

* code 7
alter vcode1 dc = $supply
alter vcode2 dc = $supply
ac lin 201 1g 5g
let transfer = v(dp)-v(dn)
wrdata core_code7.txt real(transfer) imag(transfer)
.endc
