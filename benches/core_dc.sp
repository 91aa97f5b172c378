* dtf_tapcore alone, transconductor and dummy cascode levels against the supply pins

* supply
vsupply vdd 0 {vdd}

* line ports at their DC levels, 25 ohm both ways
rline_p linep 0 25
rline_n linen 0 25
rdrain_p dp vdd 25
rdrain_n dn vdd 25

* every bit set through a logic driver's 500 ohm
vcode0 code0_drive 0 {vdd}
rcode0 code0_drive b0 500
vcode1 code1_drive 0 {vdd}
rcode1 code1_drive b1 500
vcode2 code2_drive 0 {vdd}
rcode2 code2_drive b2 500
vtrim trim 0 0.6

xdut linep linen dp dn b0 b1 b2 trim ibias1 vcas vdd 0 dtf_tapcore

* master bias as in the core bench
xbias ibias1 ibias2 ibias3 ibias4 ibias5 vcas vdd 0 dtf_bias
vpin2 ibias2 0 0.48
vpin3 ibias3 0 0.48
vpin4 ibias4 0 0.48
vpin5 ibias5 0 0.48
.include ../cells/dtf_bias.sp

.control
* nominal trim, then the top of the trim pin's range
echo core_dc_state nominal
op
print i(vsupply)
print all
alter vtrim dc = 1.0
echo core_dc_state top
op
print i(vsupply)
print all

* code 0, every unit's current through its dummy cascode to the vdd pin
alter vcode0 dc = 0
alter vcode1 dc = 0
alter vcode2 dc = 0
echo core_dc_state dummy_top
op
print i(vsupply)
print all
alter vtrim dc = 0.6
echo core_dc_state dummy
op
print i(vsupply)
print all
.endc
