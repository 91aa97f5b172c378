* dtf_bias master bias
.subckt dtf_bias ibias1 ibias2 ibias3 ibias4 ibias5 vcas vdd vss
* Junction areas and perimeters are those of the strip layout: end strips 0.34 um
* and shared strips 0.38 um long, sources on both ends for even ng, full strip outline.
* pMOS bulks are on vdd.

* beta multiplier
* 0.8/0.13 at 20 uA is the transconductors' 25 uA/um, so gm tracks theirs
XMN1 ng ng vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
* four fingers of XMN1, K = 4
XMN2 pg ng src vss sg13_lv_nmos w=3.2u l=0.13u ng=4 as=0.848p ad=0.608p ps=6.92u pd=4.72u
* about 5.3 kohm, sets 20 uA at tt and gm of about 1/R
XR1 src vss vss rppd w=1u l=20.55u b=0
* 16/1 per 20 uA keeps the mirror's Vsg near 0.51 V for headroom at 1.14 V
XMP1 pg pg vdd vdd sg13_lv_pmos w=16u l=1u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
* same as XMP1, drain at the tail reference voltage like every output
XMP2 ng pg vdd vdd sg13_lv_pmos w=16u l=1u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u

* start-up
* weak pull-up, about 0.6 uA
XMP9 sense vss vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* small, overpowers XMP9 once ng is up
XMN5 sense ng vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* pulls pg down into ng while the bias is dead, Vgs below zero once it runs
XMN6 pg sense ng vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* master currents
* copies of XMP2, 20 uA each, 3 % lower at 0.8 V on the pin than at 0.4 V, so no cascode
XMP3 ibias1 pg vdd vdd sg13_lv_pmos w=16u l=1u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
* copy of XMP2
XMP4 ibias2 pg vdd vdd sg13_lv_pmos w=16u l=1u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
* copy of XMP2
XMP5 ibias3 pg vdd vdd sg13_lv_pmos w=16u l=1u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
* copy of XMP2
XMP6 ibias4 pg vdd vdd sg13_lv_pmos w=16u l=1u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
* copy of XMP2
XMP7 ibias5 pg vdd vdd sg13_lv_pmos w=16u l=1u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u

* vcas replica
* Eight mirror units at 160 uA let vcas recover a code step's charge within a few ns, where
* a 40 uA replica took about 100 ns. vcas leaves it 0.13 V at tt (140 uA) and 0.06 V at slow_cold
* (72 uA, triode), so XMN4 was sized with this compression in place.
XMP8 vcas pg vdd vdd sg13_lv_pmos w=128u l=1u ng=64 as=26.6p ad=26.0p ps=168.6u pd=164.0u
* line cascode scaled to 3.84 um for 160 uA at 41.7 uA/um, source at the CS drain for body effect
XMN3 vcas vcas cs_drain vss sg13_lv_nmos w=3.84u l=0.13u ng=4 as=1.02p ad=0.73p ps=8.12u pd=5.92u
* Stands in for the transconductor: a saturated CS cannot set its own drain without an amplifier.
* 128/4 is about 0.36 V at this current, and near its zero-drift point over all three corners.
XMN4 cs_drain cs_drain vss vss sg13_lv_nmos w=128u l=4u ng=32 as=26.6p ad=24.3p ps=168.6u pd=152.0u

* vcas reservoir
* All five taps loading on one clock edge draw about 1.0 pC from vcas on a step up and 1.9 pC
* on a step down, and the replica recovers with a time constant of 0.27 to 0.40 us here, so the
* reservoir alone must hold both edges of a step up and back within the 2 % band of 21 mV.
* Thin-oxide pMOS capacitors give about 12.5 fF/um2 of gate against 1.5 fF/um2 for cap_cmim.
* With their diffusion and wells they take about 40000 um2, and the cap_cmim plates, which
* stay, can sit above them.
* 120 x 200/1 um in 10 um fingers, about 300 pF at tt. The gate is on vss and the channel,
* source, drain and own n-well on vcas, because an nMOS capacitor leaks about 1.3 nA/um2
* at fast_hot (30 uA here, 15 % of the replica current) and a pMOS one about a sixth of that.
* 1 um channels keep the channel's own RC near 20 ps.
XMR vcas vss vcas vcas sg13_lv_pmos w=200u l=1u ng=20 m=120 as=41.0p ad=38.0p ps=228.2u pd=207.6u
* 12 x 46 x 46 um of cap_cmim, 38 pF typical and 34 pF at bcs, over the pMOS capacitors
XC1 vcas vss cap_cmim w=46u l=46u
* second twelfth of the reservoir
XC2 vcas vss cap_cmim w=46u l=46u
* third twelfth of the reservoir
XC3 vcas vss cap_cmim w=46u l=46u
* fourth twelfth of the reservoir
XC4 vcas vss cap_cmim w=46u l=46u
* fifth twelfth of the reservoir
XC5 vcas vss cap_cmim w=46u l=46u
* sixth twelfth of the reservoir
XC6 vcas vss cap_cmim w=46u l=46u
* seventh twelfth of the reservoir
XC7 vcas vss cap_cmim w=46u l=46u
* eighth twelfth of the reservoir
XC8 vcas vss cap_cmim w=46u l=46u
* ninth twelfth of the reservoir
XC9 vcas vss cap_cmim w=46u l=46u
* tenth twelfth of the reservoir
XC10 vcas vss cap_cmim w=46u l=46u
* eleventh twelfth of the reservoir
XC11 vcas vss cap_cmim w=46u l=46u
* last twelfth of the reservoir
XC12 vcas vss cap_cmim w=46u l=46u

* wire loads
XCW1 ibias1 vss cparasitic c=30f
XCW2 ibias2 vss cparasitic c=30f
XCW3 ibias3 vss cparasitic c=30f
XCW4 ibias4 vss cparasitic c=30f
XCW5 ibias5 vss cparasitic c=30f
XCW6 vcas vss cparasitic c=50f
.ends dtf_bias
