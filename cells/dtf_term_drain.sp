* dtf_term_drain drain line termination

.subckt dtf_term_drain line t0 t1 t2 vdd vss

* Junction areas follow the kit's finger rule (end diffusion 0.34u, shared 0.38u,
* perimeter including the gate edge). pMOS bulks are on vdd.

* invert the bits so that a high bit turns its legs on
* minimum inverters, the bits are static
XI0N t0b t0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* twice the nMOS width
XI0P t0b t0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* bit 1 inverter
XI1N t1b t1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* bit 1 inverter
XI1P t1b t1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* bit 2 inverter
XI2N t2b t2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* bit 2 inverter
XI2P t2b t2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* set code 0
* 59.6 ohm. All 4.4 mA flows here at code 0, which is 0.28 mA/um against the 1.2 mA/um
* limit of the SG13G2 process specification (Rppd).
XR0 vdd line vss rppd w=16u l=3.40u b=0

* switch bit 0, one unit leg
* 0.9k, with its switch 1.23k or 0.8 mS, 4 % of 20 mS
XR1 s1 line vss rppd w=2u l=6.71u b=0
* 0.33k on like the gate side nMOS, an off leg adds about 4 fF
XM1 s1 t0b vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u

* switch bit 1, two unit legs
* unit resistor
XR2 s2 line vss rppd w=2u l=6.71u b=0
* unit switch
XM2 s2 t1b vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
* unit resistor
XR3 s3 line vss rppd w=2u l=6.71u b=0
* unit switch
XM3 s3 t1b vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u

* switch bit 2, four unit legs
* unit resistor
XR4 s4 line vss rppd w=2u l=6.71u b=0
* unit switch
XM4 s4 t2b vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
* unit resistor
XR5 s5 line vss rppd w=2u l=6.71u b=0
* unit switch
XM5 s5 t2b vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
* unit resistor
XR6 s6 line vss rppd w=2u l=6.71u b=0
* unit switch
XM6 s6 t2b vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
* unit resistor
XR7 s7 line vss rppd w=2u l=6.71u b=0
* unit switch
XM7 s7 t2b vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
.ends dtf_term_drain
