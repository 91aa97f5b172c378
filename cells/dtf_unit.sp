* dtf_unit unit cell
.subckt dtf_unit gp gn dp dn dum bit vcas vdd vss

* Junction areas follow the kit's own finger formula (end diffusion 0.34 um,
* shared diffusion 0.38 um, drain on the inner strips), so an even ng puts the
* drain inside.

* transconductors
* 0.25 mA at 25 uA/um, gm 2.4 mS at tt
XMCSP sp gp vss vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
* same as the p half
XMCSN sn gn vss vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u

* line cascodes
* sized with the vcas replica stack, drain inside to keep the line load small
XMLP dp line_gate sp vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
* same as the p half
XMLN dn line_gate sn vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u

* dummy cascodes
* copy of the line cascode, so the CS drain sees one stack in either state
XMDP dum dummy_gate sp vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
* same as the p half
XMDN dum dummy_gate sn vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u

* neutralisers
* exact copy of an off line cascode, crossed to the other half's line
XMNP dn neutral_gate sp vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
* same as the p half
XMNN dp neutral_gate sn vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u

* Steering drivers run from the vcas rail with their pMOS bulks on vdd. Each
* output holds two cascode gates at about 200 ohm so on and off gates stay AC
* grounds at 5 GHz.

* bit inverter, dummy cascode gates
* about 230 ohm pull-down at vgs = vcas
XMB1N dummy_gate bit vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
* about 230 ohm pull-up, 2.3 times the nMOS width for hole mobility
XMB1P dummy_gate bit vcas vdd sg13_lv_pmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u

* second inverter, line cascode gates
* same driver as the bit inverter
XMB2N line_gate dummy_gate vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
* same driver as the bit inverter
XMB2P line_gate dummy_gate vcas vdd sg13_lv_pmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u

* Hold the neutraliser gates low with a copy of the second inverter whose
* input sits at vcas, which is exactly the state that holds an off line gate.
* same pull-down as an off line gate
XMB3N neutral_gate vcas vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
* off, kept for the same gate-node capacitance
XMB3P neutral_gate vcas vcas vdd sg13_lv_pmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u

.ends dtf_unit
