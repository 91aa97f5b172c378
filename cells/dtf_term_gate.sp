* dtf_term_gate gate line termination

.subckt dtf_term_gate line t0 t1 t2 vss

* Junction areas follow the kit's finger rule (end diffusion 0.34u, shared 0.38u,
* perimeter including the gate edge).

* The range is 59.6 to 44.7 ohm at tt. It is wider than the rppd spread alone because
* the cap_cmim corner moves the line the other way.

* Every leg returns to vss through a series capacitor. The inductors' loss makes both
* lines' Bloch impedance capacitive by a reactance that falls as 1/f (about 2.6 ohm on the
* gate line and 3.4 ohm on the drain line at 1 GHz), and the capacitor matches the sum of
* the two at the gate end, where no DC flows. The drain end carries the taps' DC, so the
* tester reads the code there.

* return to vss
* 30 pF, 5.3 ohm at 1 GHz, four 70.7u squares with the bottom plate on vss
XCS ret vss cap_cmim w=70.7u l=70.7u m=4
* 10k keeper, holds the switch sources at vss DC
XRK ret vss vss rppd w=0.5u l=19.0u b=0

* set code 0
* 59.6 ohm, the same body as the drain side, which carries 4.4 mA
XR0 line ret vss rppd w=16u l=3.40u b=0

* switch bit 0, one unit leg
* 0.9k, with its switch 1.23k or 0.8 mS, 4 % of 20 mS
XR1 line s1 vss rppd w=2u l=6.71u b=0
* 0.33k on, kept small so that an off leg adds about 3 fF
XM1 s1 t0 ret vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u

* switch bit 1, two unit legs
* unit resistor
XR2 line s2 vss rppd w=2u l=6.71u b=0
* unit switch
XM2 s2 t1 ret vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
* unit resistor
XR3 line s3 vss rppd w=2u l=6.71u b=0
* unit switch
XM3 s3 t1 ret vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u

* switch bit 2, four unit legs
* unit resistor
XR4 line s4 vss rppd w=2u l=6.71u b=0
* unit switch
XM4 s4 t2 ret vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
* unit resistor
XR5 line s5 vss rppd w=2u l=6.71u b=0
* unit switch
XM5 s5 t2 ret vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
* unit resistor
XR6 line s6 vss rppd w=2u l=6.71u b=0
* unit switch
XM6 s6 t2 ret vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
* unit resistor
XR7 line s7 vss rppd w=2u l=6.71u b=0
* unit switch
XM7 s7 t2 ret vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
.ends dtf_term_gate
