# dtf5 datasheet

dtf5 is a 5-tap distributed transversal filter for the pulse shaper of an impulse-radio UWB
transmitter, delivered as hard IP on IHP SG13G2 with sg13_lv devices. You drive its
quasi-differential gate line with a short pulse, and the output is that pulse repeated five
times at 50 ps spacing, each copy weighted by its tap's 3-bit code. A tap's weight changes
only by steering unit currents between the drain line and a dummy node, so the bias and the
line loading are the same at every code and the pulse keeps its shape over the 8:1 gain
range. A small decoder registers the codes and provides a production test mode in which
you trim each tap from a DC reading on the output pins.

```
 in_p/in_n ──► gate line  n0 ─L─ n1 ─L─ n2 ─L─ n3 ─L─ n4 ──► dtf_term_gate to vss
 (50 Ω each)              │      │      │      │      │
                        tap1   tap2   tap3   tap4   tap5     (dtf_tapcore, dtf_tap x4)
                          │      │      │      │      │
 out_p/out_n ◄── drain line m0 ─L─ m1 ─L─ m2 ─L─ m3 ─L─ m4 ──► dtf_term_drain to vdd
 (50 Ω to vdd outside)
                 dtf_bias ──► five master currents, vcas
                 dtf_decoder ──► tap codes and termination code
```

## Ports

| Port | Direction | Function |
|---|---|---|
| in_p, in_n | input | Gate-line inputs, 50 Ω each to vss. Drive them with opposite polarity from 50 Ω sources |
| out_p, out_n | output | Drain-line outputs. Each needs 50 Ω to vdd |
| code1_0 … code5_2 | input | Tap codes, bit 0 to bit 2 of each tap, CMOS levels, registered on clk |
| term0 … term2 | input | Termination code shared by all four far ends, registered on clk |
| trim1 … trim5 | input | Analog tap trim, 0.2 to 1.0 V, 0.6 V nominal |
| test_en, test_sel0 … test_sel2 | input | Test mode. Only tap test_sel (1 to 5) keeps its code, any other value mutes every tap |
| clk | input | Code register clock, 500 MHz at most |
| rst_n | input | Asynchronous reset, active low. Clears every code and the termination code |
| vdd, vss | supply | 1.14 to 1.26 V |

## Operating conditions

| Quantity | Range |
|---|---|
| Supply vdd | 1.14 to 1.26 V, 1.2 V typical |
| Junction temperature | −20 to 85 °C |
| Source | 50 Ω per input half, opposite polarity |
| Load | 50 Ω from each output to vdd |
| Input pulse used for the figures below | Gaussian, 80 ps FWHM, 0.1 V open circuit per half |
| Clock | 500 MHz at most, CMOS levels |
| Trim pins | 0.2 to 1.0 V |

The supply current is about 18 mA at typical, almost all of it in the 35 unit cells, whatever
the codes, because a unit only steers its current between the drain line and the dummy node.

## Normal operation

You load the codes of the five taps and the termination code on the code pins, and they take
effect at the next rising edge of clk. Every output of the decoder is a flip-flop, so the
cells see clean edges and no decode glitch. After a code change the steering gates and the
cascode rail settle within 2 ns, which you must wait out before a pulse. While rst_n is low
every tap is muted and the termination code is 0.

Tap k's gain at 2 GHz is about −9.3 dB at code 7 for tap 1 (tt) and scales with the code in
steps of one seventh. The taps' pulses reach the output 50 ps apart, tap 1 first. Far taps
lose a little more in the lines, which the trim below corrects.

## Trimming in test mode

Trim the termination first, then each tap, at the supply and temperature of use.

1. Hold rst_n low, then release it. Every tap is muted.
2. Lift the 50 Ω load from out_p and read the DC resistance from out_p to vdd at each
   termination code, with every tap at code 0 (load the code on term0 … term2 and give a clk
   edge). Keep the code whose reading is nearest 55.19 Ω. That is 50.8 Ω of termination plus
   the 4.39 Ω series loss of the drain line's five inductors. Restore the load. The gate
   termination returns to vss through a series capacitor, so in_p has no DC path to read.
3. Set test_en high and test_sel to 0, and give a clk edge. Every tap is muted. Read the
   output common mode, the mean of out_p and out_n. This is your baseline.
4. For each tap k, load code 4 on that tap, set test_sel to k and give a clk edge. The drop of
   the output common mode from the baseline is the DC reading D_k. Wait at least 0.5 µs after
   each clock edge before you read, because a code step draws charge from the vcas
   reservoir, which recovers with a time constant of about 50 ns, and the tap current reads
   up to 0.5 % low meanwhile.
5. Compute each tap's target D_k* = R_k · min(Ī, 1.0 mA) · (T̄ / T_k)^(1/n). Ī is the mean of
   D_k / R_k over the five taps, T̄ the mean of T_k, and R_k, T_k and n are the model's
   figures for the corner nearest your conditions (table below). The cap of 1.0 mA is the
   unit current of 0.25 mA per half times the reading code, and keeps the drain line's
   headroom with fast devices at the low supply.
6. Move trim_k until D_k meets its target. The testbenches bisect over 0.2 to 1.0 V in ten
   steps. A higher trim gives more current.
7. Set test_en low and load the codes of use.

A lossier position draws more current, so after trim the five taps have the same gain at
2 GHz within the trimmed spread below. Keep every trim at or below the highest common trim
that the headroom bench prints (0.68 V at fast_hot) if all taps may run at code 7.

The model bench prints these factors at each corner. R_k is the DC transresistance from
drain node k−1 to the output pins and T_k the 2 GHz transfer from the input to tap k and on to
the output, both with the trimmed termination, and n the slope of ln gm against ln Id of the
drawn tap.

<!-- factors: generated by doc/tables.py, do not edit by hand -->
<!-- end of factors -->

## Performance

Each figure below names its run and whether it comes from the model, the schematic or the
extracted layout. In the extracted column tap 1 is the Magic extraction of the drawn core,
and the lines, the bias and taps 2 to 5 are schematics with estimated wire loads. In the
schematic column every block is a schematic. The model column gives the Python model's own
figure where it predicts the row. Limits are the specification's, and rows named as the
project's own are design budgets.

<!-- rows: generated by doc/tables.py, do not edit by hand -->
<!-- end of rows -->

## Line sections

The specification describes each section as 1.25 nH against 0.5 pF (50 Ω, 25 ps). The
sections are built shorter at the same impedance, because a constant-k section's group delay
rises toward its cutoff and the 80 ps pulse's peak would otherwise travel about 8 % late per
section. Each node's capacitance includes the tap, the wiring and the port load.

| Section or node | Inductance | Node capacitance | Against nominal |
|---|---|---|---|
| Section 1 (node 0 to 1) | 1.181 nH | | 0.945 of 1.25 nH |
| Section 2 (node 1 to 2) | 1.183 nH | | 0.946 |
| Sections 3 and 4 | 1.2 nH | | 0.96 |
| Node 0 (port end) | | 237 fF | half of 0.474 pF |
| Node 1 | | 469 fF | 0.94 of 0.5 pF |
| Nodes 2 and 3 | | 478 fF | 0.956 |
| Node 4, far end | | 411 fF | 0.82, part of the end half-section |
| Far-end half-section | 0.477 nH, bridged by 112 fF | | shunt-derived, m about 0.8 |

Sections 1 and 2 are shortened a little more, because a fresh pulse's peak moves by more than
the low-frequency delay over the first sections. The far-end half-sections keep the
termination's echo from pulling taps 4 and 5 early. The inductors are lumped models with a Q
of 15 at 2 GHz and lie outside the drawn core.

## What no row shows

<!-- behaviour: filled from the tail bench -->

## Curves

The curves are drawn by `doc/plots.py` from the records of the extracted run named under
Performance. Each names its run in its lower right corner.

![Tap 1 alone over codes 1 to 7](plots/pulse_codes.png)

The tap-1 pulse keeps its shape over the 8:1 range of the code, because a code change only
steers unit currents between the drain line and the dummy node.

![S21 of each tap and of all five](plots/s21_taps.png)

![Five-tap response over the corners](plots/s21_five_taps.png)

![Input match](plots/s11.png)

![Group delay over code](plots/group_delay.png)

![Gain spread before and after trim](plots/trim_spread.png)

![After the pulse](plots/tail.png)

## Drawn tap core

Tap 1 (dtf_tapcore) is drawn from the kit's PCells by `layout/dtf_tapcore.py`. It is
126.1 × 63.25 µm (7976 µm²) and holds the seven unit cells in the order b2 b1 b2 b0 b2 b1 b2
with a dummy unit at each end, and the tail reference with its trim pair in common centroid.
The kit's DRC decks find no error, and Magic and netgen match it to the schematic. Its
extraction carries 566 fF of wiring capacitance. Taps 2 to 5 are the schematic copy dtf_tap
with wire loads taken from that extraction.

![Drawn tap core](dtf_tapcore.png)

| Figure, tt | Extracted tap 1 | Schematic tap |
|---|---|---|
| Input capacitance per half at 2 GHz | 143.8 fF | 157.7 fF (dtf_tap with extracted wire loads) |
| Output capacitance per half at 2 GHz | 80.5 fF | 80.9 fF |
| Core alone, group delay change from code 1 to 7 over 1 to 5 GHz | 0.19 ps (tt), 0.18 ps (slow_cold), 0.20 ps (fast_hot) | |

The capacitances come from the model bench's tap blocks in the extracted run named under
Performance, and the core's own group delay from `signoff run signoff/dtf_tapcore.toml` of
the same commit. `doc/dtf_tapcore.rst` describes the floorplan and the ports.

## Decoder

dtf_decoder (`rtl/dtf_decoder.sv`, SystemVerilog) registers the five tap codes and the
termination code on the rising edge of clk. Every output is a flip-flop.

| State | steer1 … steer5 | term_set |
|---|---|---|
| rst_n low | 0, at once, without a clock | 0 |
| test_en low | code1 … code5 | term |
| test_en high, test_sel k from 1 to 5 | code k on tap k, 0 on every other tap | term |
| test_en high, test_sel 0, 6 or 7 | 0 on every tap | term |

Its self-checking testbench compares every output with an independent model after every
clock edge and every reset edge. It starts with every input unknown, asserts reset in every
state and ends with 20000 random cycles from a fixed seed. The kit's stock OpenROAD flow
places and routes it at a 2 ns clock with CORNERS = slow fast, and the routed block is timed
with one Liberty loaded at a time and a 5 % derate.

<!-- decoder figures -->

In the whole-filter testbench `testmode` the decoder runs in Icarus Verilog inside ngspice
(an XSPICE d_cosim instance), its flip-flop outputs driving the steering inverters through
bridges with 100 ps rise and 80 ps fall and 0.25 ns of clock-to-output delay.

## Model

The Python model in `model/` gives the output pulse of any set of codes and trims. It sums
each tap's response to the input pulse over a 50 MHz to 25 GHz grid,

V_out(f) = V_s(f) · Σ_k H_k(f) · w_k(f) · Z_k(f),

where H_k is the gate line's transfer from the source to tap k, Z_k the drain line's
transimpedance from tap k to the differential output, and w_k the tap's transconductance,
w_k = (gm_off + code · gm_unit) · (I_k / I_nom)^n. H_k and Z_k come from AC runs of the two
line netlists loaded by each tap's port admittance at the corner's trimmed termination code,
so line loss and far-end echoes are included. gm_unit and gm_off come from the tap block, the
current I_k from the tail reference with its trim pin swept from 0.2 to 1.0 V, and n from the
slope of ln gm against ln Id. The model bench simulates every one of these blocks at the
corner it runs, so `signoff sim signoff/dtf5.toml model --corner CORNER` gives the model of
that corner. The same blocks give the per-position factors R_k and T_k of the trim target.

Output noise is an estimate from `.noise` of the tap blocks and the lines, because ngspice
has no periodic noise analysis and its devices are silent in a transient. Mismatch enters as
the spread of tap gain from one-sigma steps of every device that sets a tap's current, with
the kit's own mismatch coefficients.

<!-- model figures -->
