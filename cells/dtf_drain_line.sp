* dtf_drain_line drain line

.subckt dtf_drain_line d0p d1p d2p d3p d4p d0n d1n d2n d3n d4n t0 t1 t2 vdd vss

* Sections are 0.96 of the nominal 1.25n and 0.5p at the same 50 ohm, because the
* constant-k group delay rises toward cutoff and the 80 ps pulse peak would otherwise run
* about 8 % late per section. The factor centres the delay bench's spacings between the
* slow_cold and fast_hot corners. Node totals are 0.478p inside and 0.239p at the ends, taps,
* wiring, port and termination included. Node capacitors use 1.5 fF/um2 and 40 aF/um.
* The node 4 figure takes the termination's 27f at codes 3 and 4.

* connect p half sections
* 1.2n against the 0.478p node for 50 ohm
XL1p d0p d1p dtf_ind l=1.2n
* same section
XL2p d1p d2p dtf_ind l=1.2n
* same section
XL3p d2p d3p dtf_ind l=1.2n
* same section
XL4p d3p d4p dtf_ind l=1.2n

* load p half nodes
* 239f - 70f tap output - 10f wire - 30f port = 129f, 9.22u square
XC0p d0p vss cap_cmim w=9.22u l=9.22u
* 478f - 70f tap output - 10f wire = 398f, 16.24u square
XC1p d1p vss cap_cmim w=16.24u l=16.24u
* 478f - 70f tap output - 10f wire = 398f, 16.24u square
XC2p d2p vss cap_cmim w=16.24u l=16.24u
* 478f - 70f tap output - 10f wire = 398f, 16.24u square
XC3p d3p vss cap_cmim w=16.24u l=16.24u
* 239f - 70f tap output - 10f wire - 27f termination = 132f, 9.33u square
XC4p d4p vss cap_cmim w=9.33u l=9.33u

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

* terminate p half
* trimmed by term[2:0]
XTp d4p t0 t1 t2 vdd vss dtf_term_drain

* connect n half sections
* 1.2n against the 0.478p node for 50 ohm
XL1n d0n d1n dtf_ind l=1.2n
* same section
XL2n d1n d2n dtf_ind l=1.2n
* same section
XL3n d2n d3n dtf_ind l=1.2n
* same section
XL4n d3n d4n dtf_ind l=1.2n

* load n half nodes
* 239f - 70f tap output - 10f wire - 30f port = 129f, 9.22u square
XC0n d0n vss cap_cmim w=9.22u l=9.22u
* 478f - 70f tap output - 10f wire = 398f, 16.24u square
XC1n d1n vss cap_cmim w=16.24u l=16.24u
* 478f - 70f tap output - 10f wire = 398f, 16.24u square
XC2n d2n vss cap_cmim w=16.24u l=16.24u
* 478f - 70f tap output - 10f wire = 398f, 16.24u square
XC3n d3n vss cap_cmim w=16.24u l=16.24u
* 239f - 70f tap output - 10f wire - 27f termination = 132f, 9.33u square
XC4n d4n vss cap_cmim w=9.33u l=9.33u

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

* terminate n half
* trimmed by term[2:0]
XTn d4n t0 t1 t2 vdd vss dtf_term_drain
.ends dtf_drain_line
