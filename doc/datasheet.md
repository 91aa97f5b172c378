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
cascode rail settle within 2 ns of the clock edge, which you must wait out before a pulse.
While rst_n is low every tap is muted and the termination code is 0.

The least interval between loads for which settling is shown is 4 ns (two cycles at
500 MHz), with all five taps loading code 7 on one clock edge and code 0 on the edge 4 ns
later (codestep bench, extracted tap 1). That pair draws about 2.9 pC from the cascode rail
and moves it by about 8.5 mV at every corner, within its 2 % band of about 21 mV. The rail
then returns to rest with a time constant of 0.27 to 0.40 µs over the corners, so leave at
least 1 µs after such a pair before the next one. After power-up the rail is within its band
2.1 to 2.9 µs after a 10 ns supply ramp over the corners (codestep bench), so wait 3 µs after
the supply is up before the first pulse.

Tap 1's gain at 2 GHz is −9.46 dB at code 7 at tt with every trim at 0.6 V (extracted run
below), and scales with the code in steps of one seventh. The taps' pulses reach the output
50 ps apart, tap 1 first. Far taps lose a little more in the lines, which the trim below
corrects.

## Trimming in test mode

Trim the termination first, then each tap, at the supply and temperature of use.

1. Hold rst_n low, then release it. Every tap is muted.
2. Lift the 50 Ω load from out_p and read the DC resistance from out_p to vdd at each
   termination code, with every tap at code 0 (load the code on term0 … term2 and give a clk
   edge). Keep the code whose reading is nearest 55.6 Ω. That is 51.21 Ω of termination plus
   the 4.39 Ω series loss of the drain line's five inductors. Restore the load. The gate
   termination returns to vss through a series capacitor, so in_p has no DC path to read.
3. Set test_en high and test_sel to 0, and give a clk edge. Every tap is muted. Read the
   output common mode, the mean of out_p and out_n. This is your baseline.
4. For each tap k, load code 4 on that tap, set test_sel to k and give a clk edge. The drop of
   the output common mode from the baseline is the DC reading D_k. Wait at least 20 ns after
   each clock edge before you read. Each code step draws a little charge from the cascode
   rail, which returns with a time constant of about 0.35 µs, so steps 20 ns apart add up
   and the last tap of the sequence reads about 0.15 % low (testmode bench, tt, extracted
   tap 1). If you wait 1 µs after each edge instead, each step's share falls to about 5 %
   before the next.
5. Compute each tap's target D_k* = R_k · min(Ī, 1.0 mA) · (T̄ / T_k)^(1/n). Ī is the mean of
   D_k / R_k over the five taps and T̄ the mean of T_k. Take R_k, T_k and n from the row of
   the factors table below for the die's process corner, devices and passives together, at
   the termination code that you kept in step 2. The cap of 1.0 mA is the unit current of
   0.25 mA per half times the reading code, and keeps the drain line's headroom with fast
   devices at the low supply.
6. Move trim_k until D_k meets its target. The testbenches bisect over 0.2 to 1.0 V in ten
   steps. A higher trim gives more current.
7. Set test_en low and load the codes of use.

A lossier position draws more current, so after trim the five taps have the same gain at
2 GHz within the trimmed spread below. If all taps may run at code 7, keep every trim at or
below the highest common trim at which the drain line stays above 0.8 V in the pulse and the
transconductor drains above 0.3 V: 0.72 V at tt, 0.73 V at slow_cold and 0.68 V at fast_hot
(headroom_sweep bench, `signoff sim benches/datasheet.toml` of commit bf3a8b4). The trim
search settles on 0.41 to 0.68 V over the corners and mismatch samples.

R_k is the DC transresistance from drain node k−1 to the output pins and T_k the 2 GHz
transfer from the input to tap k and on to the output, both at the row's termination code,
and n is the slope of ln gm against ln Id of the drawn tap. The trim bench computes them from
the loaded line netlists and the drawn tap's block on the corner's models without mismatch,
with that block standing in at all five positions, and its trim search takes them in the same
way for every mismatch sample (row trimmed_spread). The table holds the three corners tt,
slow_cold (ss devices with wcs passives) and fast_hot (ff devices with bcs passives), each at
the termination code that its models read and at one code either side. In the eight mismatch
samples of the trim and reflect benches, two dies at tt read code 4 and the other six code 3,
every slow_cold die read code 6 and every fast_hot die code 1 (runs named above the table).

One code step tilts T_1 … T_5 by 0.55 to 0.69 dB from tap 1 to tap 5 in the table, and
factors taken one code away from the die's reading leave that tilt in the trimmed gains, more
than the 0.5 dB that the trimmed spread allows. The DC readings of steps 2 and 4 do not tell
the die's process corner, so you must know it from elsewhere. The table gives no factors for a
die whose devices and passives lie at other corners.

<!-- factors: generated by doc/tables.py, do not edit by hand -->
From `signoff sim benches/datasheet.toml trim_factors` of commit 0508945, on each corner's models without mismatch. Every code that the mismatch samples of the trim and reflect benches read in `signoff sim signoff/dtf5.toml trim` and `reflect` of commit a837cbc, eight samples at each corner, is among the tabled codes.

| Corner | Termination code | n | R_1 … R_5 (Ω) | T_1 … T_5 (Ω) |
|---|---|---|---|---|
| tt | 2 | 0.626 | 27.01 26.55 26.10 25.63 25.17 | 11.938 12.005 12.224 12.395 12.368 |
| tt | 3 (nominal) | 0.626 | 26.51 26.05 25.58 25.11 24.64 | 12.349 12.217 12.157 12.064 11.882 |
| tt | 4 | 0.626 | 26.04 25.57 25.09 24.61 24.13 | 12.746 12.423 12.098 11.754 11.427 |
| slow_cold | 5 | 0.635 | 26.61 26.15 25.69 25.22 24.75 | 11.504 11.601 11.841 12.006 11.936 |
| slow_cold | 6 (nominal) | 0.635 | 26.18 25.71 25.24 24.76 24.28 | 11.872 11.811 11.812 11.741 11.533 |
| slow_cold | 7 | 0.635 | 25.77 25.29 24.81 24.32 23.83 | 12.234 12.020 11.789 11.492 11.150 |
| fast_hot | 0 | 0.566 | 27.01 26.56 26.10 25.64 25.18 | 12.751 12.592 12.537 12.487 12.374 |
| fast_hot | 1 (nominal) | 0.566 | 26.46 25.99 25.52 25.05 24.58 | 13.191 12.795 12.434 12.100 11.824 |
| fast_hot | 2 | 0.566 | 25.92 25.45 24.97 24.48 24.00 | 13.620 12.998 12.344 11.741 11.311 |
<!-- end of factors -->

## Performance

Each figure below names its run and whether it comes from the model, the schematic or the
extracted layout. In the extracted column tap 1 is the Magic extraction of the drawn core,
and the lines, the bias and taps 2 to 5 are schematics with estimated wire loads. In the
schematic column every block is a schematic. The model column gives the Python model's own
figure where it predicts the row. Limits are the specification's, and rows named as the
project's own are design budgets.

The rows trimmed_spread, headroom_cs and headroom_line and the two low-supply headroom rows
are taken at the trims that the trim search settles on, headroom_cs_top and headroom_line_top
with every trim at 1.0 V, and dc_prediction and predict_unequal_taps at the predict bench's two
patterns of trims from 0.52 to 0.68 V. Every other row, untrimmed_spread among them, is taken
with every trim at 0.6 V, and so is every figure of the model column but the trimmed spread.

In the schematic column tap 1 is the schematic of dtf_tapcore, which carries no wire loads,
because LVS refuses ideal capacitors in a drawn block's schematic. It presents 122 fF per
input half and 56 fF per output half against 148 fF and 87 fF for the extraction, so the
lines' node 0, sized for the extracted tap, is 26 fF light on the gate line and 31 fF light
on the drain line. Two rows move the wrong way there: dc_prediction reads up to 0.26 dB, and
the trimmed spread reads 0.45 to 0.57 dB, over its 0.5 dB limit in 12 of its 24 samples. The
cause of each move was not traced further. The rows are judged with the extracted tap 1,
which is the tap that is built. The codestep bench probes nets of the extracted tap, so it
gives no figure at schematic.

<!-- rows: generated by doc/tables.py, do not edit by hand -->
Schematic: `signoff sim --schematic` of commit bf3a8b4. Extracted tap 1: `signoff run signoff/dtf5.toml` of the same commit. Model: the model bench of that run.

| Row | Limit | Corner | Model | Schematic | Extracted tap 1 |
|---|---|---|---|---|---|
| Adjacent tap delay, pulse-peak spacing with one tap enabled, least (tap_delay_min) | ≥ 45 ps | tt | 49.502 | 50.127 | 50.04 |
|  |  | slow_cold | 51.714 | 51.828 | 51.732 |
|  |  | fast_hot | 47.177 | 47.758 | 47.739 |
| Adjacent tap delay, pulse-peak spacing with one tap enabled, greatest (tap_delay_max) | ≤ 55 ps | tt | 50.223 | 50.736 | 50.471 |
|  |  | slow_cold | 52.629 | 53.255 | 52.83 |
|  |  | fast_hot | 48.355 | 48.342 | 48.393 |
| Tap group delay change from code 1 to code 7 over 1 to 5 GHz (extracted tap) (group_delay_shift) | ≤ 3 ps | tt | not modelled | 0.28422 | 0.25137 |
|  |  | slow_cold | not modelled | 0.29406 | 0.26215 |
|  |  | fast_hot | not modelled | 0.2994 | 0.26798 |
| Input S11 over 0.5 to 4.5 GHz at every code, worst (input_s11) | ≤ -10 dB | tt | not modelled | -20.116 | -19.943 |
|  |  | slow_cold | not modelled | -20.423 | -20.241 |
|  |  | fast_hot | not modelled | -20.176 | -20.01 |
| Tap 1 alone, correlation of codes 2 to 7 with code 7 after normalisation, least (extracted tap) (pulse_correlation) | ≥ 0.9 | tt | not modelled | 0.99999 | 0.99999 |
|  |  | slow_cold | not modelled | 0.99999 | 0.999996 |
|  |  | fast_hot | not modelled | 0.99999 | 0.99999 |
| Tap-to-tap gain spread at code 4 and 2 GHz after trim, with mismatch (trimmed_spread) | ≤ 0.5 dB | tt | 0.1239 | 0.4463 to 0.4844 | 0.0914 to 0.1299 |
|  |  | slow_cold | 0.1272 | 0.4813 to 0.5576 | 0.125 to 0.17 |
|  |  | fast_hot | 0.1255 | 0.4804 to 0.5735 | 0.0991 to 0.163 |
| Error of the DC reading plus modelled line loss against RF gain at 2 GHz, relative to the five-tap mean (dc_prediction) | ≤ 0.3 dB | tt | not modelled | 0.2383 | 0.0562 |
|  |  | slow_cold | not modelled | 0.2637 | 0.0743 |
|  |  | fast_hot | not modelled | 0.2146 | 0.057 |
| Supply power at typical (power) | ≤ 45 mW | tt | not modelled | 22.13 | 22.13 |
| Model against transistors, tap-1 pulse peak error (model_peak) | ≤ 10 % | tt | not modelled | 0.8777 | 0.9099 |
|  |  | slow_cold | not modelled | 0.9673 | 1.0053 |
|  |  | fast_hot | not modelled | 0.5778 | 0.6221 |
| Tap 1 differential S21 at 2 GHz, code 7, others at code 0 (tap_gain) | ≥ -12 dB | tt | -9.5151 | -9.3097 | -9.4642 |
| All five taps at code 7, null between 3.6 and 4.4 GHz below the 1 GHz level (fir_null) | ≥ 20 dB | tt | 26.941 | 29.5 | 29.11 |
|  |  | slow_cold | 31.794 | 35.974 | 34.985 |
|  |  | fast_hot | 22.631 | 24.256 | 24.145 |
| Master bias settles within 5% after a supply ramp, worst of a fast and a slow ramp (bias_startup) | ≤ 5 us | tt | not modelled | 0.1749 | 0.1749 |
|  |  | slow_cold | not modelled | 0.26582 | 0.26582 |
|  |  | fast_hot | not modelled | 0.1275 | 0.1275 |
| Decoder self-checking bench against its model, failures (logic_bench) | ≤ 0 | tt | not modelled | not run | 0 |
| Decoder outputs unknown after reset, in Icarus (logic_reset) | ≤ 0 | tt | not modelled | not run | 0 |
| Decoder routed by the stock flow, routing violations (flow_routing) | ≤ 0 | tt | not modelled | not run | 0 |
| Decoder worst setup and hold slack at the slow corner with a 5% derate (flow_slack_slow) | ≥ 0 ns | tt | not modelled | not run | 0.1519 |
| Decoder worst setup and hold slack at the fast corner with a 5% derate (flow_slack_fast) | ≥ 0 ns | tt | not modelled | not run | 0.1332 |
| Tap-to-tap gain spread at code 4 and 2 GHz before trim, with mismatch (printed) (untrimmed_spread) | printed | tt | 0.9199 | 0.3202 to 1.4456 | 0.2866 to 1.6868 |
|  |  | slow_cold | 1.0685 | 0.5836 to 1.5707 | 0.2556 to 1.8866 |
|  |  | fast_hot | 1.1277 | 0.5628 to 1.6069 | 0.5929 to 1.9849 |
| Tap 1 alone, correlation of codes 1 to 7 with code 7, a range of 16.9 dB (extracted tap) (pulse_correlation_full) | ≥ 0.9, stretch | tt | not modelled | 0.99999 | 0.99999 |
|  |  | slow_cold | not modelled | 0.99999 | 0.99999 |
|  |  | fast_hot | not modelled | 0.99999 | 0.99999 |
| Steering gates of every tap and vcas within 2% of vcas after all five taps load code 7 on one decoder clock edge and code 0 on the edge 4 ns later (code_settling) | ≤ 2 ns | tt | not modelled | no figure | 0.41452 |
|  |  | slow_cold | not modelled | no figure | 0.43308 |
|  |  | fast_hot | not modelled | no figure | 0.40775 |
| Steering gates and vcas as code_settling, with a copy of every tap on vcas loading on the same edges, so that twice the charge is swapped (code_settling_double) | ≤ 2 ns | tt | not modelled | no figure | 0.41631 |
|  |  | slow_cold | not modelled | no figure | 0.43298 |
|  |  | fast_hot | not modelled | no figure | 0.40995 |
| \|gamma_g + gamma_d\| of the trimmed far-end terminations, 1 to 4.4 GHz, worst, with mismatch (far_end_reflection) | ≤ 0.06 | tt | not modelled | 0.0080963 to 0.042427 | 0.0083957 to 0.042589 |
|  |  | slow_cold | not modelled | 0.049654 to 0.054292 | 0.049576 to 0.054253 |
|  |  | fast_hot | not modelled | 0.019654 to 0.022589 | 0.019451 to 0.022972 |
| Tap 1 alone, worst departure of the amplitude of codes 1 to 7 from k/7, each the projection of its pulse on the code-7 pulse (extracted tap) (code_weights) | ≤ 0.25 LSB | tt | not modelled | 0.0066317 | 0.0069993 |
|  |  | slow_cold | not modelled | 0.0047668 | 0.005162 |
|  |  | fast_hot | not modelled | 0.0094943 | 0.0097834 |
| Tap 1 alone with mismatch, worst departure of the amplitude of codes 1 to 7 from k/7 over 1 to 5 GHz (printed) (code_weights_mismatch) | printed | tt | not modelled | 0.0058435 to 0.050524 | 0.0079141 to 0.050012 |
| Least transconductor drain of every unit, all taps at code 7 at the trims that the trim search settles on (headroom_cs) | ≥ 0.3 V | tt | not modelled | 0.3524 | 0.3572 |
|  |  | slow_cold | not modelled | 0.331 | 0.3351 |
|  |  | fast_hot | not modelled | 0.3835 | 0.3895 |
| Least drain-line level during the pulse, all taps at code 7 at the trims that the trim search settles on (headroom_line) | ≥ 0.8 V | tt | not modelled | 0.8817 | 0.8829 |
|  |  | slow_cold | not modelled | 0.8885 | 0.8898 |
|  |  | fast_hot | not modelled | 0.9465 | 0.9484 |
| Least transconductor drain as headroom_cs, at fast_hot with the supply at 1.14 V (a crossed corner) (headroom_cs_low_supply) | ≥ 0.3 V | fast_hot | not modelled | 0.3413 | 0.3479 |
| Least drain-line level during the pulse as headroom_line, at fast_hot with the supply at 1.14 V (a crossed corner) (headroom_line_low_supply) | ≥ 0.8 V | fast_hot | not modelled | 0.8277 | 0.8298 |
| Least transconductor drain, all taps at code 7 with every trim at 1.0 V, the top of the trim pin's range (printed) (headroom_cs_top) | printed | tt | not modelled | 0.2751 | 0.2751 |
|  |  | slow_cold | not modelled | 0.2719 | 0.2719 |
|  |  | fast_hot | not modelled | 0.2691 | 0.2691 |
| Least drain-line level during the pulse, all taps at code 7 with every trim at 1.0 V (printed) (headroom_line_top) | printed | tt | not modelled | 0.6712 | 0.6718 |
|  |  | slow_cold | not modelled | 0.7375 | 0.7381 |
|  |  | fast_hot | not modelled | 0.6406 | 0.6412 |
| Least spread of the tap currents D_k/R_k in the predict bench's trim patterns, so that a wrong exponent shows (predict_unequal_taps) | ≥ 1 dB | tt | not modelled | 3.7672 | 3.7672 |
|  |  | slow_cold | not modelled | 4.5804 | 4.5804 |
|  |  | fast_hot | not modelled | 3.0421 | 3.0421 |
| Adjacent tap delays, greatest less least of the four spacings (tap_delay_spread) | ≤ 1.5 ps | tt | 0.7214 | 0.60962 | 0.43176 |
|  |  | slow_cold | 0.9144 | 1.4262 | 1.0982 |
|  |  | fast_hot | 1.1778 | 0.58353 | 0.65441 |
| DC reading of each tap through the decoder in test mode, the other taps loaded and muted, against the same reading with its code on the filter's pins, worst error (testmode_reading) | ≤ 1 % | tt | not modelled | 0.1492 | 0.1555 |
|  |  | slow_cold | not modelled | 0.1049 | 0.1123 |
|  |  | fast_hot | not modelled | 0.1612 | 0.1666 |
| Largest DC reading left by muted taps (loaded taps left unselected, and test_sel 0, 6 and 7 with every tap loaded), in percent of the least code-4 reading (testmode_muted) | ≤ 1 % | tt | not modelled | 0.0022 | 0.0084 |
|  |  | slow_cold | not modelled | 0.014 | 0.0144 |
|  |  | fast_hot | not modelled | 0.0081 | 0.0083 |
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
| Node 4, far end | | 402 fF | 0.80, part of the end half-section |
| Far-end half-section | 0.477 nH, bridged by 112 fF | | shunt-derived, m about 0.8 |

Sections 1 and 2 are shortened a little more, because a fresh pulse's peak moves by more than
the low-frequency delay over the first sections. The far-end half-sections keep the
termination's echo from pulling taps 4 and 5 early. The inductors are lumped models with a Q
of 15 at 2 GHz and lie outside the drawn core.

## What no row shows

The tail bench follows tap 1 alone at code 7 for 30 ns and reads the output common mode at
every code (`signoff sim benches/datasheet.toml tail` of commit bf3a8b4, extracted tap 1,
figures printed by `doc/plots.py`). Percentages are of the differential peak, positive with
the peak's own sign.

| Behaviour | tt | slow_cold | fast_hot |
|---|---|---|---|
| Differential peak, every trim at 0.6 V | −35.8 mV | −30.8 mV | −40.5 mV |
| Output common-mode kick during the pulse | 7.3 % | 8.9 % | 5.5 % |
| Largest echo of the peak's sign, from 150 ps after the peak | 5.0 % at 224 ps | 6.1 % at 224 ps | 2.6 % at 267 ps |
| Level from 0.35 to 1.3 ns after the peak | 0.9 to 2.1 % | 1.0 to 2.3 % | 0.8 to 1.9 % |
| Largest tail against the peak's sign, after 2 ns | −0.61 % at 9.2 ns | −0.55 % at 10.4 ns | −0.67 % at 7.9 ns |
| Tail at 30 ns | −0.16 % | −0.20 % | −0.13 % |
| DC drop of the output common mode per code step of one tap | 6.7 mV | 5.0 mV | 8.9 mV |

Both output pins move down with the code, because the steered current flows through the
loads. With every tap at code 7 the common mode sits about 0.22 V below vdd at tt, and the
headroom rows hold the drain line above 0.8 V in the pulse. The pulse leaves a level of its
own sign of about 1 to 2 % for the first few nanoseconds, which the gate termination's 30 pF
series capacitor adds as it recovers. It was not there with the resistive gate termination
of commit 980f7a8 (tail bench at tt). A slower tail of the opposite sign follows, up to about
0.6 % near 9 ns and 0.16 % at 30 ns, from the tap's gate coupling (10 kΩ against 1 pF, a
corner near 14 MHz). Allow for both when pulses follow each other closely.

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
extraction carries 645 fF of wiring capacitance on 135.6 × 72.8 µm (9872 µm²). Its supply and
bias paths are drawn for their DC currents. At 0.3 mA a unit half and the high-resistance
metal corner, no transconductor source sits more than 2.6 mV above the vss pin and no dummy
drain more than 5.4 mV below the vdd pin, computed from the drawn geometry and confirmed by
a resistance extraction (`doc/dtf_tapcore.rst`). Taps 2 to 5 are the schematic copy dtf_tap
with wire loads taken from that extraction.

![Drawn tap core](dtf_tapcore.png)

| Figure, tt | Extracted tap 1 | Schematic tap |
|---|---|---|
| Input capacitance per half at 2 GHz | 147.7 fF | 161.2 fF (dtf_tap with extracted wire loads) |
| Output capacitance per half at 2 GHz | 86.7 fF | 87.2 fF |
| Core alone, group delay change from code 1 to 7 over 1 to 5 GHz | 0.19 ps (tt), 0.17 ps (slow_cold), 0.20 ps (fast_hot) | |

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

| Figure (`signoff run` of commit bf3a8b4) | Value |
|---|---|
| Testbench | 21416 checks, 322 resets, 0 failures, 0 unknown outputs after reset |
| Routed block | 95.7 × 95.7 µm (9160 µm²), 117 cells with 1992 µm² of cell area, 18 of them flip-flops |
| Routing violations | 0 |
| Slow corner (1.08 V, 125 °C), 5 % derate | setup slack 0.152 ns, hold slack 0.234 ns |
| Fast corner (1.32 V, −40 °C), 5 % derate | setup slack 0.707 ns, hold slack 0.133 ns |

The worst setup path runs through a delay cell that the flow put on term[0] to repair hold at
the fast corner.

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
that corner. The trim target's factors R_k and T_k come from the same line netlists, with the
drawn tap's block at every position, as the trim bench takes them (Trimming in test mode).

Output noise is an estimate from `.noise` of the tap blocks and the lines, because ngspice
has no periodic noise analysis and its devices are silent in a transient. Mismatch enters as
the spread of tap gain from one-sigma steps of every device that sets a tap's current, with
the kit's own mismatch coefficients.

| Model figure (`signoff run` of commit bf3a8b4) | tt | slow_cold | fast_hot |
|---|---|---|---|
| Tap-1 peak at codes 1, 4 and 7 with every trim at 0.6 V, model against transistors (mV) | −5.08/−5.13, −20.34/−20.50, −35.60/−35.80 | −4.37/−4.41, −17.48/−17.65, −30.59/−30.83 | −5.78/−5.82, −23.13/−23.23, −40.48/−40.53 |
| Worst peak error (model_peak) | 0.91 % | 1.01 % | 0.62 % |
| Mismatch sigma of tap current and of tap gain | 7.6 %, 0.40 dB | 9.1 %, 0.48 dB | 6.2 %, 0.30 dB |
| Gain spread over 1000 draws, median before and after trim | 0.92 dB, 0.124 dB | 1.07 dB, 0.127 dB | 1.13 dB, 0.126 dB |
| Output noise, all taps at code 7, 0.1 to 10 GHz, estimate from .noise | 191 µV rms | 162 µV rms | 225 µV rms |

The mismatch sigmas, the median before trim and the noise are taken at the same trims. A
trimmed die at fast_hot runs less current than that, because the trim caps the mean tap
current at 1.0 mA, so its peaks are smaller than the table's.

The model is linear in the code by construction, so it cannot show a change of pulse shape
with code, which the corr bench checks on the transistors. Each tap stands in the line model
as a series RC fitted at 2 GHz. `make model-records` runs the model over every code of every
tap and 2000 mismatch draws at each corner and writes `doc/model_records.txt`. The records in
the tree were made at commit 8c81ed7, before the gate termination's series capacitor and the
termination reading at out_p, and have not been rerun since.
