* dtf_gate_line gate line

.subckt dtf_gate_line g0p g1p g2p g3p g4p g0n g1n g2n g3n g4n t0 t1 t2 vss

* Sections are 0.96 of the nominal 1.25n and 0.5p at the same 50 ohm, because the
* constant-k group delay rises toward cutoff and the 80 ps pulse peak would otherwise run
* about 8 % late per section. The factor centres the delay bench's spacings between the
* slow_cold and fast_hot corners. Node totals are 0.478p inside and 0.239p at the ends, taps,
* wiring, port and termination included. Node capacitors use 1.5 fF/um2 and 40 aF/um.
* The node 4 figure takes the termination's 19f at codes 3 and 4.

* connect p half sections
* 1.2n against the 0.478p node for 50 ohm
XL1p g0p g1p dtf_ind l=1.2n
* same section
XL2p g1p g2p dtf_ind l=1.2n
* same section
XL3p g2p g3p dtf_ind l=1.2n
* same section
XL4p g3p g4p dtf_ind l=1.2n

* load p half nodes
* 239f - 150f tap input - 10f wire - 30f port = 49f, 5.66u square
XC0p g0p vss cap_cmim w=5.66u l=5.66u
* 478f - 150f tap input - 10f wire = 318f, 14.51u square
XC1p g1p vss cap_cmim w=14.51u l=14.51u
* 478f - 150f tap input - 10f wire = 318f, 14.51u square
XC2p g2p vss cap_cmim w=14.51u l=14.51u
* 478f - 150f tap input - 10f wire = 318f, 14.51u square
XC3p g3p vss cap_cmim w=14.51u l=14.51u
* 239f - 150f tap input - 10f wire - 19f termination = 60f, 6.27u square
XC4p g4p vss cap_cmim w=6.27u l=6.27u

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

* terminate p half
* trimmed by term[2:0]
XTp g4p t0 t1 t2 vss dtf_term_gate

* connect n half sections
* 1.2n against the 0.478p node for 50 ohm
XL1n g0n g1n dtf_ind l=1.2n
* same section
XL2n g1n g2n dtf_ind l=1.2n
* same section
XL3n g2n g3n dtf_ind l=1.2n
* same section
XL4n g3n g4n dtf_ind l=1.2n

* load n half nodes
* 239f - 150f tap input - 10f wire - 30f port = 49f, 5.66u square
XC0n g0n vss cap_cmim w=5.66u l=5.66u
* 478f - 150f tap input - 10f wire = 318f, 14.51u square
XC1n g1n vss cap_cmim w=14.51u l=14.51u
* 478f - 150f tap input - 10f wire = 318f, 14.51u square
XC2n g2n vss cap_cmim w=14.51u l=14.51u
* 478f - 150f tap input - 10f wire = 318f, 14.51u square
XC3n g3n vss cap_cmim w=14.51u l=14.51u
* 239f - 150f tap input - 10f wire - 19f termination = 60f, 6.27u square
XC4n g4n vss cap_cmim w=6.27u l=6.27u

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

* terminate n half
* trimmed by term[2:0]
XTn g4n t0 t1 t2 vss dtf_term_gate
.ends dtf_gate_line
