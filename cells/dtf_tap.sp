* dtf_tap schematic tap
.subckt dtf_tap linep linen dp dn b0 b1 b2 trim ibias vcas vdd vss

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

* Estimate the routing over a row of nine units, about 110 um, at 0.1 to
* 0.15 fF/um.
* gate nodes
XCWGP gp vss cparasitic c=15f
XCWGN gn vss cparasitic c=15f

* drain lines
XCWDP dp vss cparasitic c=15f
XCWDN dn vss cparasitic c=15f

* ports to the line nodes
XCWLP linep vss cparasitic c=10f
XCWLN linen vss cparasitic c=10f

* steering rails
XCWB0 b0 vss cparasitic c=8f
XCWB1 b1 vss cparasitic c=8f
XCWB2 b2 vss cparasitic c=8f
XCWVC vcas vss cparasitic c=20f

* coupling capacitor bottom plates
* about 670 um2 of lower plate to substrate
XCBP linep vss cparasitic c=5f
XCBN linen vss cparasitic c=5f

.ends dtf_tap
