dtf_tapcore layout
==================

dtf_tapcore is tap 1 of dtf5, drawn on IHP SG13G2 by the klayout.db script
``layout/dtf_tapcore.py`` from the kit's PCells (library SG13_dev). ``make layout`` writes
``build/gds/dtf_tapcore.gds``, and ``signoff run signoff/dtf_tapcore.toml`` checks it with the
kit's DRC decks, Magic and netgen LVS, capacitance extraction and the core bench. Taps 2 to 5
stay the schematic copy ``dtf_tap``, whose wire loads are taken from this extraction.

.. image:: dtf_tapcore.png

The picture is drawn by ``layout/plot.py`` (``klayout -zz -r layout/plot.py``) after
``make layout``.

Floorplan
---------

The unit row runs along the top, nine units of 12 um in the order end, b2, b1, b2, b0, b2,
b1, b2, end. Each unit is one subcell placed nine times. Its p half lies on the left and the n
half is its mirror image on the right, so both halves have the same devices and the same
wires. From the bottom up a unit holds a substrate tie, the gate rails gp and gn, the two
transconductors, the line, dummy and neutralising cascodes under the drain rails, the three
steering gate lines, the steering inverters with a second substrate tie, the n-well tie with
the vcas rail, and the bit rails. The row adds each unit's taps to the rails, so the end
units get their gates on vss, every drain on vdd and their bit input on vss.

The tail reference lies under the left of the row in three bands:

* the mirror pMOS, nine unit fingers of XMBO placed O O O O A O B O O O O around the pair's
  loads XMAD (A) and XMBD (B),
* the trim pair in ABBA order (XMPM, XMPT, XMPT, XMPM), each transistor drawn as two
  single-finger halves, with the reference device XMREF beside it,
* the master input XMIN in two halves on either side of the tail sinks XMSM and XMST.

A column of Metal3 wires left of the bands joins the nets between them. The two 10 kohm
gate resistors stand beside the tail, and the two 60 kohm and the 47 kohm resistors lie
along the bottom edge. The coupling capacitors sit under the right half of the row, mirrored
about their common edge, and each top plate reaches its own gate rail by a TopMetal1 tab.

The drain rails dp and dn run on Metal5 over the cascodes with the vdd rail between them on
Metal3, so each line sees the same neighbours and little of the other. The gate rails gp and
gn run on Metal2 0.85 um apart.

Ports
-----

Every port is labelled on metal in the top cell.

======== ======== ======================================================
Port     Metal    Place
======== ======== ======================================================
linep    Metal5   lower left corner of the p coupling capacitor's plate
linen    Metal5   lower right corner of the n coupling capacitor's plate
dp, dn   Metal5   right end of the drain rails
b0 to b2 Metal2   right end of the bit rails
vcas     Metal1   right end of the vcas rail
vdd      Metal4   supply strap at the right edge
vss      Metal3   supply strap at the right edge
trim     Metal2   left end of the trim pair's gate rail
ibias    Metal1   left end of the master input's gate bar
======== ======== ======================================================

Results
-------

The figures are from ``signoff run signoff/dtf_tapcore.toml`` of commit f16d9ca, on the
extracted netlist.

======================================================= ========= ======= =========
Figure                                                   tt        slow    fast_hot
                                                                   _cold
======================================================= ========= ======= =========
Group delay change, code 1 to 7, 1 to 5 GHz (ps)         0.192     0.178   0.204
======================================================= ========= ======= =========

DRC has no errors and LVS matches uniquely. The core measures 126.1 um by 63.25 um
(7976 um2) and carries 566 fF of wiring capacitance. The wiring on each line port is:

======== ============================================================
Net      Wiring capacitance
======== ============================================================
linep    11.3 fF, 7.5 fF of it the capacitor's bottom plate to vss
dp       21.1 fF, 4.1 fF of it to dn, 10.6 fF of it the drain strips'
         coupling to the cascode nodes inside the devices
gp       25.3 fF, 6.3 fF of it to gn
======== ============================================================

The n half is within 1.3 fF of the p half on every line net.

In the filter the extracted core is tap 1. The predict bench of ``signoff/dtf5.toml``
reads it at tt as 143.8 fF at the input and 80.5 fF at the output of each half, which the
lines were sized for (about 150 fF and 70 fF plus 10 fF of wire). Taps 2 to 5 carry these
wire loads as estimates, and then present 157.7 fF and 80.9 fF in the same tap deck. The
extra input capacitance of the schematic copy comes from its transistors: with every wire
load removed, the schematic core presents 122.2 fF at the input and the extracted one
109.5 fF. The extraction writes each two-finger transconductor as two single-finger
devices, and at the operating point the kit's model gives the pair 2.6 fF of intrinsic gate
capacitance against 4.0 fF for the two-finger device.

The layout fault ``tests/faults/core_drain_crossed.patch`` puts the p half's line cascode
drains on the dn rail, and LVS catches it.
