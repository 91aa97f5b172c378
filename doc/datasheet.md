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
2. Lift the input source from in_p and read the DC resistance from in_p to vss at each
   termination code (load it on the term pins and give a clk edge). Keep the code whose
   reading is nearest 56.39 Ω. That is 52 Ω of termination, the Bloch impedance of the
   loaded lines in mid-band at tt, plus the 4.39 Ω series loss of the gate line's five
   inductors.
3. Set test_en high and test_sel to 0, and give a clk edge. Every tap is muted. Read the
   output common mode, the mean of out_p and out_n. This is your baseline.
4. For each tap k, load code 4 on that tap, set test_sel to k and give a clk edge. The drop of
   the output common mode from the baseline is the DC reading D_k.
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

<!-- trim factors: filled from the model bench -->

## Performance

Each figure below names its run and whether it comes from the model, the schematic or the
extracted layout. In the extracted column tap 1 is the Magic extraction of the drawn core,
and the lines, the bias and taps 2 to 5 are schematics with estimated wire loads. In the
schematic column every block is a schematic. The model column gives the Python model's own
figure where it predicts the row. Limits are the specification's, and rows named as the
project's own are design budgets.

<!-- rows: generated by doc/tables.py, do not edit by hand -->
<!-- end of rows -->

## What no row shows

<!-- behaviour: filled from the tail bench -->

## Curves

<!-- curves: filled from doc/plots.py -->

## Drawn tap core

<!-- core -->

## Decoder

<!-- decoder -->

## Model

<!-- model -->
