* two-device subcircuit for the model's device reader
.subckt pair d g s vdd vss
* reference
XMA d g s vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
* mirror, two copies
XMB g g vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 m=2
XR1 s vss vss rppd w=1u l=20u b=0
.ends pair
