* dtf_tailref tap tail reference
.subckt dtf_tailref linep linen gp gn trim ibias vdd vss

* Junction areas follow the kit's own finger formula (end diffusion 0.34 um,
* shared diffusion 0.38 um, drain on the inner strips). pMOS bulks on vdd.

* master input
* four 5 uA units, pin at 0.43 to 0.53 V over corners
XMIN ibias ibias vss vss sg13_lv_nmos w=4u l=2u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u

* split tail sinks
* one unit, 5 uA
XMSM source_mid ibias vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* same as the mid side
XMST source_trim ibias vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* mid-supply reference
* 60 kohm each, 10 uA
XRDH vdd mid vss rppd w=0.5u l=117.9u b=0
* same as the upper leg
XRDL mid vss vss rppd w=0.5u l=117.9u b=0

* Compare trim against mid in a pair held in weak inversion for headroom. The
* resistor between the sources spreads the steering over about +/-0.35 V.
* wide and in weak inversion, source stays 0.2 V up at slow_cold
XMPM drain_mid mid source_mid vss sg13_lv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
* matched to the mid side
XMPT drain_trim trim source_trim vss sg13_lv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
* 47 kohm, sets the trim slope
XRDG source_mid source_trim vss rppd w=0.5u l=92.3u b=0

* Mirror the trim-side current nine times into the reference, so the
* reference runs from zero to twice its value at trim = mid. The mid-side
* diode only keeps the pair's drains alike.
* wide unit pMOS at 5 uA, low vsg keeps the pair out of triode at high trim
XMAD drain_mid drain_mid vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* matched to the mid side
XMBD drain_trim drain_trim vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* nine units
XMBO ref drain_trim vdd vdd sg13_lv_pmos w=36u l=0.5u ng=9 as=7.44p ad=7.44p ps=43.72u pd=43.72u

* reference device
* 43 uA at the transconductors' 25 uA/um, 0.25 mA per CS at tt
XMREF ref ref vss vss sg13_lv_nmos w=1.85u l=0.13u ng=1 as=0.629p ad=0.629p ps=4.38u pd=4.38u

* gate bias
* 10 kohm, corner at 14 MHz with the coupling capacitor
XRBP ref gp vss rppd w=0.5u l=19.4u b=0
* same as the p half
XRBN ref gn vss rppd w=0.5u l=19.4u b=0

* Couple the gate line in with the bottom plate on the line side, where its
* parasitic adds to the line's node capacitance.
* 1 pF, 0.87 coupling against the gate node
XCCP gp linep cap_cmim w=25.8u l=25.8u
* same as the p half
XCCN gn linen cap_cmim w=25.8u l=25.8u

.ends dtf_tailref
