* dtf_tapcore drawn tap
.subckt dtf_tapcore linep linen dp dn b0 b1 b2 trim ibias vcas vdd vss

* tail reference and coupling
XREF linep linen gp gn trim ibias vdd vss dtf_tailref

* Place the dummy units at the row ends with their transconductors off and
* every drain on the vdd-tied dummy node, so they carry no signal.
XEND1 vss vss vdd vdd vdd vss vcas vdd vss dtf_unit

* unit row b2 b1 b2 b0 b2 b1 b2
XU1 gp gn dp dn vdd b2 vcas vdd vss dtf_unit
XU2 gp gn dp dn vdd b1 vcas vdd vss dtf_unit
XU3 gp gn dp dn vdd b2 vcas vdd vss dtf_unit
XU4 gp gn dp dn vdd b0 vcas vdd vss dtf_unit
XU5 gp gn dp dn vdd b2 vcas vdd vss dtf_unit
XU6 gp gn dp dn vdd b1 vcas vdd vss dtf_unit
XU7 gp gn dp dn vdd b2 vcas vdd vss dtf_unit

XEND2 vss vss vdd vdd vdd vss vcas vdd vss dtf_unit

.ends dtf_tapcore
