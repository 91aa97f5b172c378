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

The drain rails dp and dn run on Metal5 over the cascodes with a Metal3 vdd rail between
them, so each line sees the same neighbours and little of the other. Each rail keeps its inner
edge and widens by 0.3 um at every line cascode toward its port, dp downward and dn upward.
The gate rails gp and gn run on Metal2 0.85 um apart.

Supply and bias paths
---------------------

Capacitance extraction cannot see wiring resistance, so the DC paths are drawn for their
currents:

* A vss bus of Metal1 to Metal5, 4.4 um wide (5 um on Metal1), runs under the whole row and
  carries the transconductor currents to the vss pin at its right end. Each transconductor
  half reaches it through its two source strips, the substrate tie's Metal1 and its own via
  array of 36 cuts a level. The bus's Metal3 has a gap where the gate resistors' Metal3
  risers cross it. Everything below the row sits 5.6 um lower than before to make room.
* A TopMetal1 loop, 2.6 um wide, runs from the pin up the right edge, over the row and down
  the left edge to the bus's left end, which the bus's Metal4 and Metal5 reach across the
  tail's wiring channel. The bus is therefore fed from both ends.
* A Metal4 and Metal5 vdd rail, 6.4 um wide, runs over the steering drivers and carries the
  dummy cascodes' current to the vdd pin at its right end. Each dummy drain has its own
  column of five Via1 cuts on the drain strip, fifteen cuts a level on Via2 and Via3, a
  0.6 um Metal4 strap up to the rail and a Via4 array there. A Metal4 stub of the same
  width under dp mirrors the strap's crossing under dn.
* Every line cascode drain reaches its Metal5 rail with two cuts a level.
* XMREF's source does not touch the tail's substrate tie. Two cuts, a Metal2 rail (1 um
  wide once it leaves the tail) and a 0.8 um Metal3 riser take it to the bus at x = 52 um,
  2 um from the centroid of the transconductors that it copies (the row's centre). Its own
  path is drawn to drop about as much at its current as a transconductor's tap, so its
  source sits within 0.5 mV of the mean transconductor source (below the table).
* vcas carries no DC current (cascode gates and the drivers' pull-ups only) and keeps its
  Metal1 rail. The tail's own currents (up to about 0.1 mA) return through the tail's ties.

The budget is at most 10 mV from any transconductor source to the vss pin and from any
dummy drain to the vdd pin, at the high-resistance metal corner, and every wire and cut
within the process's DC current limits. The drops are taken at 0.3 mA per unit half, the
trim's cap of 0.25 mA with room for spread. The current limits are checked at 0.6 mA per
unit half, the most that the core can draw (every unit on, trim at the top of its pin range,
fast_hot). The resistances are the kit's Magic extraction figures:

============== ================== ==================
Layer          High corner        Typical
============== ================== ==================
Contact        22 ohm a cut       17 ohm a cut
Via1 to Via4   20 ohm a cut       9 ohm a cut
Metal1         135 mohm/sq        110 mohm/sq
Metal2 to 5    103 mohm/sq        88 mohm/sq
TopVia1        4 ohm a cut        2.2 ohm a cut
TopMetal1      21 mohm/sq         18 mohm/sq
============== ================== ==================

The current limits are those of the kit's SG13G2 Process Specification (Rev. 1.2, section
2.15, Maximum Current Densities), which hold for 11 years at 105 C and are therefore
conservative at 85 C:

============== ============================================================
Layer          DC limit
============== ============================================================
Metal1         0.36 mA for widths of 0.16 to 0.36 um, 1 mA/um above
Metal2 to 5    0.6 mA for widths of 0.2 to 0.3 um, 2 mA/um above
TopMetal1      15 mA/um
Contact        0.3 mA a cut
Via1 to Via4   0.4 mA a cut
TopVia1        1.4 mA a cut
============== ============================================================

``layout/dtf_tapcore.py`` writes every DC path's elements (cut counts, metals, widths and
lengths, and where each tap joins its bus) to ``build/gds/dtf_tapcore_paths.json`` while
it draws them, and ``layout/drops.py`` computes the drops and loadings from that file.
``make layout`` fails if a budgeted drop or a limit is exceeded, and ``make drops`` rewrites
the table below. Each bus, with the loop where there is one, is solved as a resistor network
with every tap drawing its current, and the layers of a bus piece are taken in parallel.
Each element's loading is its current against its limit, with parallel wires sharing the
current by conductance.

.. include:: dtf_tapcore_drops.rst

The line drains are not budgeted, because dp and dn are line nodes, but the far unit's
line cascode drain sits about 22 mV below its port at the high corner. The neutralisers
carry no DC current in this circuit, so they are not counted on the drain rails.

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
vdd      Metal4   right end of the vdd rail over the steering drivers
vss      Metal3   right end of the vss bus under the row
trim     Metal2   left end of the trim pair's gate rail
ibias    Metal1   left end of the master input's gate bar
======== ======== ======================================================

The top cell also labels each unit's transconductor drains on Metal2 (``xu1_sp`` to
``xu7_sn``), so that the extraction names all seven units, which netgen would otherwise
leave unnamed wherever units are interchangeable. The headroom bench reads them.

Results
-------

The figures are from the sign-off run that the README's results name, ``signoff run
signoff/dtf_tapcore.toml`` and ``signoff run signoff/dtf5.toml`` of commit bf3a8b4, made by
``.ci/run`` in a clean clone, on the extracted netlist (capacitance only). The drawing is that
of commit 35e96cd.

======================================================= ========= ======= =========
Figure                                                   tt        slow    fast_hot
                                                                   _cold
======================================================= ========= ======= =========
Group delay change, code 1 to 7, 1 to 5 GHz (ps)         0.186     0.172   0.198
======================================================= ========= ======= =========

DRC has no errors and LVS matches uniquely. The core measures 135.6 um by 72.8 um
(9872 um2, 7976 um2 before the supply paths) and carries 645 fF of wiring capacitance
(566 fF before). The wiring on each line port is:

======== ============================================================
Net      Wiring capacitance
======== ============================================================
linep    12.2 fF, 8.6 fF of it to vss (the capacitor's bottom plate and the bus)
dp       27.3 fF, 4.2 fF of it to dn
gp       28.9 fF, 6.4 fF of it to gn
======== ============================================================

The supply paths added 0.9 fF on linep, 6.2 fF on dp and 3.7 fF on gp against the
earlier drawing (11.3, 21.1 and 25.3 fF), most of it from the widened drain rails and the
longer coupling-capacitor tabs. The n half is within 1.8 fF of the p half on every line
net (dn 27.1 fF, gn 27.2 fF, linen 11.6 fF).

In the filter the extracted core is tap 1. The model bench of the same run reads it at tt
as 147.7 fF at the input and 86.7 fF at the output of each half, against 143.8 fF and 80.5 fF
before the supply paths were drawn (commit f16d9ca). The lines were sized for about 150 fF
and 70 fF plus 10 fF of wire. Taps 2 to 5 carry the wire loads of this extraction as
estimates (``cells/dtf_tap.sp``), and then present 161.2 fF and 87.2 fF in the same tap
deck. The extra input capacitance of the schematic copy comes from its transistors: with
every wire load removed, the schematic core presented 122.2 fF at the input and the
extracted one 109.5 fF (commit f16d9ca). The extraction writes each two-finger
transconductor as two single-finger devices, and at the operating point the kit's model
gives the pair 2.6 fF of intrinsic gate capacitance against 4.0 fF for the two-finger
device. With these loads the delay bench gives adjacent spacings of 50.04 to 50.47 ps at tt,
51.73 to 52.83 ps at slow_cold and 47.74 to 48.39 ps at fast_hot, a spread of 0.43, 1.10
and 0.65 ps.

The headroom bench reads the CS drain of all fourteen halves of the extracted tap 1, and of
every unit of taps 2 to 5, and fails if any is missing. In the same run it gives:

========================================== ======== ========== ========= ====================
Figure                                     tt       slow_cold  fast_hot  fast_hot at 1.14 V
========================================== ======== ========== ========= ====================
Least CS drain of any tap (V)              0.3572   0.3351     0.3895    0.3479
Tap 1's fourteen CS drains (V)             0.364    0.340      0.412     0.372
Least drain-line level in the pulse (V)    0.8829   0.8898     0.9484    0.8298
========================================== ======== ========== ========= ====================

The fourteen drains of tap 1 agree to the printed millivolt at every corner.

The layout fault ``tests/faults/core_drain_crossed.patch`` puts the p half's line cascode
drain columns on the dn rail, and LVS catches it (the same run).

Resistance extraction
---------------------

Sign-off extracts capacitance only. ``benches/tapcore_rc.toml``, outside ``signoff/``,
extracts the core with ``parasitics = "rc"`` and runs the core bench and ``benches/core_dc.sp``
on it, and ``make tapcore-rc`` runs both at the three corners. The DC bench sets every bit
(code 7) and then code 0, each at a trim of 0.6 V and of 1.0 V, and
``benches/core_dc.py`` finds each unit's transconductors and dummy cascodes in the extracted
netlist and prints each transconductor's drain and highest source piece against the vss pin
and each dummy drain's drop below the vdd pin. Magic writes the same resistances at every
corner, the kit's typical figures, so the drops follow the corner's current only.

The figures below are from ``make tapcore-rc`` (``signoff sim benches/tapcore_rc.toml core
core_dc --corner tt,slow_cold,fast_hot -j 2``) on commit 35e96cd, on the netlist extracted
with resistance. The current per unit half is the dp port's current over seven.

================================================ ========= =========== ===========
Figure                                           tt        slow_cold   fast_hot
================================================ ========= =========== ===========
Current per unit half, trim 0.6 V (mA)           0.253     0.189       0.337
Least CS drain, trim 0.6 V (V)                   0.3666    0.3421      0.3739
Highest CS source above the vss pin (mV)         1.65      1.23        2.20
Largest dummy drain drop below vdd, code 0 (mV)  3.34      2.50        4.46
Current per unit half, trim 1.0 V (mA)           0.461     0.334       0.578
Least CS drain, trim 1.0 V (V)                   0.2884    0.2791      0.2915
Highest CS source above the vss pin (mV)         2.99      2.17        3.75
Largest dummy drain drop below vdd, code 0 (mV)  6.09      4.41        7.66
Group delay change, code 1 to 7 (ps)             0.174     0.155       0.192
================================================ ========= =========== ===========

Per milliampere of unit-half current the extraction gives 6.5 mV on the vss path and
13.2 mV on the dummy path, against 6.2 and 12.3 mV/mA computed from the geometry at the
same typical resistances, so the computed drops are 5 % and 7 % low. Scaled by these
factors, the high-corner drops at 0.3 mA per unit half are about 2.7 mV for the sources and
5.8 mV for the dummy drains, within the 10 mV budget. The source rise falls from unit 1 to
unit 7 by about 0.3 mV at trim 0.6 V, and the CS drains of all fourteen halves agree within
0.3 mV at tt. The least CS drain at the top of the trim range (0.29 V) is the core alone at
that current, not a wiring drop.
