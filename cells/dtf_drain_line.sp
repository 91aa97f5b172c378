* dtf_drain_line drain line

.subckt dtf_drain_line d0p d1p d2p d3p d4p d0n d1n d2n d3n d4n t0 t1 t2 vdd vss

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
* 50 ps after tap 4, and pulls both early. Node 4 (411f against 429f for an exact
* m-derived end) and the end inductor were set on the delay bench, with the
* termination's own 27f on the far side of the inductor.

* Tap output capacitance per half, from the predict bench's tap deck at tt: 80f for the
* extracted tap 1 at node 0 and 81f for the schematic dtf_tap at nodes 1 to 4, whose
* wire loads come from the same extraction.
* Spacing 4 moves by about 0.04 ps per fF at node 4 of both lines. Node 0 is common to
* every tap, and 10f more there moves the spacings by 0.25 ps at most.

* connect p half sections
* 0.984 of a full section's inductance
XL1p d0p d1p dtf_ind l=1.181n
* 0.986 of a full section
XL2p d1p d2p dtf_ind l=1.183n
* 1.2n against the 0.478p node for 50 ohm
XL3p d2p d3p dtf_ind l=1.2n
* same section
XL4p d3p d4p dtf_ind l=1.2n

* load p half nodes
* 237f - 80f tap output - 10f wire - 30f port = 117f, 8.78u square
XC0p d0p vss cap_cmim w=8.78u l=8.78u
* 469f - 81f tap output - 10f wire = 378f, 15.82u square
XC1p d1p vss cap_cmim w=15.82u l=15.82u
* 478f - 81f tap output - 10f wire = 387f, 16.01u square
XC2p d2p vss cap_cmim w=16.01u l=16.01u
* 478f - 81f tap output - 10f wire = 387f, 16.01u square
XC3p d3p vss cap_cmim w=16.01u l=16.01u
* 402f - 81f tap output - 10f wire = 311f, 14.35u square
XC4p d4p vss cap_cmim w=14.35u l=14.35u

* add p half wiring
* routing from node 0 to tap 1, estimated
XCW0p d0p vss cparasitic c=10f
* routing from node 1 to tap 2, estimated
XCW1p d1p vss cparasitic c=10f
* routing from node 2 to tap 3, estimated
XCW2p d2p vss cparasitic c=10f
* routing from node 3 to tap 4, estimated
XCW3p d3p vss cparasitic c=10f
* routing from node 4 to tap 5, estimated
XCW4p d4p vss cparasitic c=10f

* end p half
* series arm of the half-section, m L/2
XL5p d4p d5p dtf_ind l=0.477n
* near (1 - m^2) C/(2 m), 112f across it, 8.59u square
XCB5p d4p d5p cap_cmim w=8.59u l=8.59u
* trimmed by term[2:0]
XTp d5p t0 t1 t2 vdd vss dtf_term_drain

* connect n half sections
* 0.984 of a full section's inductance
XL1n d0n d1n dtf_ind l=1.181n
* 0.986 of a full section
XL2n d1n d2n dtf_ind l=1.183n
* 1.2n against the 0.478p node for 50 ohm
XL3n d2n d3n dtf_ind l=1.2n
* same section
XL4n d3n d4n dtf_ind l=1.2n

* load n half nodes
* 237f - 80f tap output - 10f wire - 30f port = 117f, 8.78u square
XC0n d0n vss cap_cmim w=8.78u l=8.78u
* 469f - 81f tap output - 10f wire = 378f, 15.82u square
XC1n d1n vss cap_cmim w=15.82u l=15.82u
* 478f - 81f tap output - 10f wire = 387f, 16.01u square
XC2n d2n vss cap_cmim w=16.01u l=16.01u
* 478f - 81f tap output - 10f wire = 387f, 16.01u square
XC3n d3n vss cap_cmim w=16.01u l=16.01u
* 402f - 81f tap output - 10f wire = 311f, 14.35u square
XC4n d4n vss cap_cmim w=14.35u l=14.35u

* add n half wiring
* routing from node 0 to tap 1, estimated
XCW0n d0n vss cparasitic c=10f
* routing from node 1 to tap 2, estimated
XCW1n d1n vss cparasitic c=10f
* routing from node 2 to tap 3, estimated
XCW2n d2n vss cparasitic c=10f
* routing from node 3 to tap 4, estimated
XCW3n d3n vss cparasitic c=10f
* routing from node 4 to tap 5, estimated
XCW4n d4n vss cparasitic c=10f

* end n half
* series arm of the half-section, m L/2
XL5n d4n d5n dtf_ind l=0.477n
* near (1 - m^2) C/(2 m), 112f across it, 8.59u square
XCB5n d4n d5n cap_cmim w=8.59u l=8.59u
* trimmed by term[2:0]
XTn d5n t0 t1 t2 vdd vss dtf_term_drain
.ends dtf_drain_line
