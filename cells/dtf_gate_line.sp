* dtf_gate_line gate line

.subckt dtf_gate_line g0p g1p g2p g3p g4p g0n g1n g2n g3n g4n t0 t1 t2 vss

* Sections are 0.96 of the nominal 1.25n and 0.5p at the same 50 ohm, because the
* constant-k group delay rises toward cutoff and the 80 ps pulse peak would otherwise run
* about 8 % late per section. The factor centres the delay bench's spacings between the
* slow_cold and fast_hot corners. Node totals are taps, wiring, port and line capacitor
* together. Node capacitors use 1.5 fF/um2 and 40 aF/um.

* Section 2 is 1.4 % shorter at the same 50 ohm, and section 1 has 1.6 % less inductance
* and 1.0 % less capacitance, set on the delay bench. Over the first
* sections the pulse peak moves by the spectrum-weighted group delay, later by less, so
* equal sections leave taps 1 and 2 about 1.6 ps wider apart than taps 4 and 5. The
* extracted tap 1 peaks about 0.8 ps later than the schematic taps, which section 1 gives
* back. Node 1 takes all of section 2's cut, so that the reflect testbench still reads
* the Bloch impedance from a plain interior cell (node 2, section 3).

* The far end is a shunt-derived half-section (m about 0.8) ahead of the termination.
* A bare resistor against the rising image impedance of a pi end sends back an echo that
* reaches the output eight sections after the input for every tap, on top of tap 5 and
* 50 ps after tap 4, and pulls both early. Node 4 (402f against 429f for an exact
* m-derived end) and the end inductor were set on the delay bench, with the
* termination's own 19f on the far side of the inductor. Node 4 lost 9f when the gate
* termination gained its series capacitor, whose low-frequency echo had pulled tap 5 late
* at fast_hot.

* Tap input capacitance per half, from the predict bench's tap deck at tt: 144f for the
* extracted tap 1 at node 0 and 158f for the schematic dtf_tap at nodes 1 to 4, whose
* wire loads come from the same extraction.
* Spacing 4 moves by about 0.04 ps per fF at node 4 of both lines. Node 0 is common to
* every tap, and 10f more there moves the spacings by 0.25 ps at most.

* connect p half sections
* 0.984 of a full section's inductance
XL1p g0p g1p dtf_ind l=1.181n
* 0.986 of a full section
XL2p g1p g2p dtf_ind l=1.183n
* 1.2n against the 0.478p node for 50 ohm
XL3p g2p g3p dtf_ind l=1.2n
* same section
XL4p g3p g4p dtf_ind l=1.2n

* load p half nodes
* 237f - 144f tap input - 10f wire - 30f port = 53f, 5.89u square
XC0p g0p vss cap_cmim w=5.89u l=5.89u
* 469f - 158f tap input - 10f wire = 301f, 14.11u square
XC1p g1p vss cap_cmim w=14.11u l=14.11u
* 478f - 158f tap input - 10f wire = 310f, 14.32u square
XC2p g2p vss cap_cmim w=14.32u l=14.32u
* 478f - 158f tap input - 10f wire = 310f, 14.32u square
XC3p g3p vss cap_cmim w=14.32u l=14.32u
* 402f - 158f tap input - 10f wire = 234f, 12.44u square
XC4p g4p vss cap_cmim w=12.44u l=12.44u

* add p half wiring
* routing from node 0 to tap 1, estimated
XCW0p g0p vss cparasitic c=10f
* routing from node 1 to tap 2, estimated
XCW1p g1p vss cparasitic c=10f
* routing from node 2 to tap 3, estimated
XCW2p g2p vss cparasitic c=10f
* routing from node 3 to tap 4, estimated
XCW3p g3p vss cparasitic c=10f
* routing from node 4 to tap 5, estimated
XCW4p g4p vss cparasitic c=10f

* end p half
* series arm of the half-section, m L/2
XL5p g4p g5p dtf_ind l=0.477n
* near (1 - m^2) C/(2 m), 112f across it, 8.59u square
XCB5p g4p g5p cap_cmim w=8.59u l=8.59u
* trimmed by term[2:0]
XTp g5p t0 t1 t2 vss dtf_term_gate

* connect n half sections
* 0.984 of a full section's inductance
XL1n g0n g1n dtf_ind l=1.181n
* 0.986 of a full section
XL2n g1n g2n dtf_ind l=1.183n
* 1.2n against the 0.478p node for 50 ohm
XL3n g2n g3n dtf_ind l=1.2n
* same section
XL4n g3n g4n dtf_ind l=1.2n

* load n half nodes
* 237f - 144f tap input - 10f wire - 30f port = 53f, 5.89u square
XC0n g0n vss cap_cmim w=5.89u l=5.89u
* 469f - 158f tap input - 10f wire = 301f, 14.11u square
XC1n g1n vss cap_cmim w=14.11u l=14.11u
* 478f - 158f tap input - 10f wire = 310f, 14.32u square
XC2n g2n vss cap_cmim w=14.32u l=14.32u
* 478f - 158f tap input - 10f wire = 310f, 14.32u square
XC3n g3n vss cap_cmim w=14.32u l=14.32u
* 402f - 158f tap input - 10f wire = 234f, 12.44u square
XC4n g4n vss cap_cmim w=12.44u l=12.44u

* add n half wiring
* routing from node 0 to tap 1, estimated
XCW0n g0n vss cparasitic c=10f
* routing from node 1 to tap 2, estimated
XCW1n g1n vss cparasitic c=10f
* routing from node 2 to tap 3, estimated
XCW2n g2n vss cparasitic c=10f
* routing from node 3 to tap 4, estimated
XCW3n g3n vss cparasitic c=10f
* routing from node 4 to tap 5, estimated
XCW4n g4n vss cparasitic c=10f

* end n half
* series arm of the half-section, m L/2
XL5n g4n g5n dtf_ind l=0.477n
* near (1 - m^2) C/(2 m), 112f across it, 8.59u square
XCB5n g4n g5n cap_cmim w=8.59u l=8.59u
* trimmed by term[2:0]
XTn g5n t0 t1 t2 vss dtf_term_gate
.ends dtf_gate_line
