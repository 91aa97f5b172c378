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

* Wire loads from the extraction of the drawn dtf_tapcore in the run
* signoff run signoff/dtf_tapcore.toml of commit 35e96cd: each net's wiring
* capacitance with the p and n halves averaged, and the couplings between the
* halves kept as loads of their own because a differential signal sees them twice.
* gate nodes, rails and bias resistor taps
XCWGP gp vss cparasitic c=21.7f
XCWGN gn vss cparasitic c=21.7f
XCWGG gp gn cparasitic c=6.4f

* drain lines, the drain strips' coupling to the cascode nodes included
XCWDP dp vss cparasitic c=23.0f
XCWDN dn vss cparasitic c=23.0f
XCWDD dp dn cparasitic c=4.2f

* ports to the line nodes, outside the plates
XCWLP linep vss cparasitic c=2.1f
XCWLN linen vss cparasitic c=2.1f
XCWLL linep linen cparasitic c=1.4f

* coupling capacitor bottom plates to substrate and the vss bus
XCBP linep vss cparasitic c=8.3f
XCBN linen vss cparasitic c=8.3f

* steering rails
XCWB0 b0 vss cparasitic c=30.3f
XCWB1 b1 vss cparasitic c=48.8f
XCWB2 b2 vss cparasitic c=55.0f
XCWVC vcas vss cparasitic c=75.8f

.ends dtf_tap
