# dtf5

dtf5 is a 5-tap distributed transversal filter for the pulse shaper of an impulse-radio UWB
transmitter, built as hard IP on IHP SG13G2 with sg13_lv devices. An 80 ps input pulse travels
along a quasi-differential gate line and is tapped five times. Each tap is a 3-bit
current-steering DAC of seven identical unit cells, and the five tap currents add on a drain
line that runs counter to the gate line, so the output is the input pulse repeated at 50 ps
spacing with code-set weights. A tap's weight changes only by steering unit currents between
the drain line and a dummy node, so bias and line loading stay the same at every code and the
pulse keeps its shape over the 8:1 gain range.

```
 in_p/in_n ──► gate line  n0 ─L─ n1 ─L─ n2 ─L─ n3 ─L─ n4 ──► dtf_term_gate to vss
 (50 Ω each)              │      │      │      │      │
                        tap1   tap2   tap3   tap4   tap5     (dtf_tapcore, dtf_tap x4)
                          │      │      │      │      │
 out_p/out_n ◄── drain line m0 ─L─ m1 ─L─ m2 ─L─ m3 ─L─ m4 ──► dtf_term_drain to vdd
 (50 Ω to vdd outside)
                 dtf_bias ──► five master currents, vcas
```

Each line section is a 1.2 nH lumped inductor model (Q of 15 at 2 GHz, outside the drawn
core) against 0.478 pF of node capacitance, taps included. This is 0.96 of the specification's
1.25 nH and 0.5 pF at the same 50 Ω, because the constant-k group delay rises toward cutoff
and the pulse peak would otherwise arrive about 8 % late per section. The first two sections
are about 1.5 % shorter, because a fresh pulse's peak moves by more than the low-frequency
delay over the first sections, and each far end is a shunt-derived half-section (m about
0.8) ahead of its termination, so the four adjacent spacings stay within 1 ps of each other.

Tap 1 (`dtf_tapcore`) is drawn by `layout/dtf_tapcore.py` and simulated from its extraction
in every whole-filter testbench. Taps 2 to 5 are the schematic copy `dtf_tap`, with wire loads
taken from that extraction.

![Drawn tap core](doc/dtf_tapcore.png)

## Results

The figures below are from the run `signoff run signoff/dtf5.toml` of commit 10815bb on
2026-12-20 (SIGNOFF OPEN), made by `.ci/run` in a clean clone. Tap 1 is the Magic extraction
of the drawn core, and the lines, the bias and taps 2 to 5 are schematics with estimated wire
loads. The run's `cells.spice` names tap 1 "dtf_tapcore, extracted by Magic", but signoff's
table labels every row of these benches "on the schematic", because each bench also holds
schematic blocks. Limits are the specification's, and the rows marked as the project's own
are this design's budgets. A mismatch row gives the range of its eight samples.

| Row | Limit | tt | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| Adjacent tap delay, least (tap_delay_min) | ≥ 45 ps | 49.91 | 51.75 | 47.11 | met |
| Adjacent tap delay, greatest (tap_delay_max) | ≤ 55 ps | 50.08 | 52.63 | 48.06 | met |
| Group delay change, code 1 to 7, 1 to 5 GHz (group_delay_shift) | ≤ 3 ps | 0.25 | 0.26 | 0.27 | met, extracted tap 1 |
| Input S11, 0.5 to 4.5 GHz, every code (input_s11) | ≤ −10 dB | −25.9 | −24.8 | −26.1 | met |
| Tap 1 correlation, codes 2 to 7 (pulse_correlation) | ≥ 0.9 | 0.99999 | 0.99999 | 0.99999 | met, extracted tap 1 |
| Gain spread after trim, 8 mismatch samples (trimmed_spread) | ≤ 0.5 dB | 0.075 to 0.099 | 0.102 to 0.154 | 0.068 to 0.144 | met |
| Gain spread before trim, 8 mismatch samples (untrimmed_spread) | printed | 0.59 to 1.09 | 0.21 to 1.52 | 0.68 to 1.33 | printed |
| DC reading prediction error (dc_prediction) | ≤ 0.3 dB | 0.058 | 0.073 | 0.053 | met |
| Supply power (power) | ≤ 45 mW | 22.1 | | | met |
| Tap 1 S21 at 2 GHz, code 7 (tap_gain) | ≥ −12 dB | −9.27 | | | met |
| FIR null, 3.6 to 4.4 GHz (fir_null) | ≥ 20 dB | 30.0 | 47.5 | 24.9 | met |
| Bias start-up settling (bias_startup) | ≤ 5 µs | 0.18 | 0.27 | 0.13 | met |
| Tap 1 correlation, codes 1 to 7 (pulse_correlation_full, stretch) | ≥ 0.9 | 0.99999 | 0.99999 | 0.99999 | met |
| Model tap-1 pulse peak error (model_peak) | ≤ 10 % | | | | no bench yet |
| Decoder bench, reset and flow rows (logic_*, flow_*) | | | | | no bench yet |
| Code weights, worst \|7 a_k − k\| (code_weights, own) | ≤ 0.25 LSB | 0.007 | 0.005 | 0.010 | met |
| Code weights with 8 mismatch samples (code_weights_mismatch, own) | printed | 0.008 to 0.050 | | | printed |
| Least CS drain, all taps at code 7, settled trims (headroom_cs, own) | ≥ 0.3 V | 0.354 | 0.335 | 0.348 | met |
| Least drain line in the pulse, same state (headroom_line, own) | ≥ 0.8 V | 0.878 | 0.885 | 0.855 | met |
| Least CS drain at fast_hot and 1.14 V (headroom_cs_low_supply, own) | ≥ 0.3 V | | | 0.302 | met |
| Least drain line at fast_hot and 1.14 V (headroom_line_low_supply, own) | ≥ 0.8 V | | | 0.734 | **not met** |
| Least CS drain, every trim at 1.0 V (headroom_cs_top, own) | printed | 0.276 | 0.272 | 0.272 | printed |
| Least drain line, every trim at 1.0 V (headroom_line_top, own) | printed | 0.671 | 0.730 | 0.638 | printed |
| Spread of the four spacings (tap_delay_spread, own) | ≤ 1.5 ps | 0.16 | 0.87 | 0.95 | met |
| Code step settling (code_settling, own) | ≤ 2 ns | 0.15 | 0.17 | 0.14 | met |
| Far-end reflection (far_end_reflection, own) | ≤ 0.06 | 0.064 | 0.098 | 0.055 | **not met** |
| Predict tap-current spread (predict_unequal_taps, own) | ≥ 1 dB | 3.77 | 4.58 | 3.04 | met |

The four adjacent spacings are 49.91, 50.08, 50.05 and 50.01 ps at tt, 52.16, 52.63, 52.62
and 51.75 ps at slow_cold, and 47.61, 47.76, 47.11 and 48.06 ps at fast_hot. The predict
bench also prints the error that the same readings would give with gain taken as
proportional to current (n = 1): 0.81, 0.99 and 0.75 dB.

The rows of the model, the decoder and its flow have no bench yet. Every row and part not met
or not built is listed in [signoff/pending](signoff/pending), which CI prints. The far-end
reflection row and its three attempts, and the low-supply headroom case, are explained in
`doc/design_notes.rst`, which also holds the results at the crossed corners.

The same run plants the start-up fault of `tests/faults/startup_disconnected.patch`, a
start-up device whose drain is left on an unused net, and the startup bench fails it. The
startup bench loads every bias copy with five real taps.

## Drawn tap core

`signoff run signoff/dtf_tapcore.toml` of the same commit ends SIGNOFF PASS: the kit's DRC
decks find no error, Magic and netgen match the layout to the schematic, and the core bench
runs on the extracted netlist. It also plants `tests/faults/core_drain_crossed.patch`, which
takes the p half's line cascode drains to the dn rail, and LVS catches it.

| Figure | Value |
|---|---|
| Area | 126.1 × 63.25 µm, 7976 µm² |
| Wiring capacitance (extracted) | 566 fF |
| Core alone, group delay change from code 1 to 7, 1 to 5 GHz (core_group_delay_shift, ≤ 3 ps) | 0.19 ps tt, 0.18 ps slow_cold, 0.20 ps fast_hot |
| Tap input capacitance per half at 2 GHz, tt | 143.8 fF extracted, 148.6 fF schematic |
| Tap output capacitance per half at 2 GHz, tt | 80.5 fF extracted, 70.8 fF schematic |

The tap capacitances come from the predict bench's tap deck (extracted in the run above, the
schematic figure from the run of commit e39d076 before the core was drawn). The floorplan,
the matching and the ports are described in `doc/dtf_tapcore.rst`.

## Getting started

On a fresh machine with the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45, KLayout, Magic,
netgen and the sign-off command `signoff` on the path, these commands do everything. Each
installs the Python packages it needs (numpy, pytest and klayout) and `patch`.

| Command | What it does |
|---|---|
| `make layout` | Draws the tap core into `build/gds/dtf_tapcore.gds` |
| `make` | Draws the core, then runs every testbench at the typical corner and prints its figures |
| `make test` | Draws the core, runs the unit tests, then `signoff run` on every configuration in `signoff/` and prints the open items |
| `make crossed` | Runs the short testbenches at five crossed corners outside CI and writes `build/crossed/table.rst` |

`signoff` is a tool that this project needs and does not contain. Its last line is the
verdict, and only `SIGNOFF PASS` on that line is signed off. While open items remain it ends
with `SIGNOFF OPEN`, which exits 0. A single bench runs with
`signoff sim signoff/dtf5.toml BENCH --corner tt`. The codestep bench probes inner nets of the
extracted tap 1, so it needs the layout.

## Ports

| Port | Direction | Function |
|---|---|---|
| in_p, in_n | input | Gate-line inputs, 50 Ω each to vss, driven with opposite polarity |
| out_p, out_n | output | Drain-line outputs, each needs 50 Ω to vdd |
| code1_[2:0] … code5_[2:0] | input | Tap codes, CMOS levels |
| term[2:0] | input | Termination trim, shared by all four far ends |
| trim1 … trim5 | input | Analog tap trim, 0.2 to 1.0 V, 0.6 V nominal, at most 0.68 V with every tap at code 7 (see Trimming) |
| vdd, vss | supply | 1.14 to 1.26 V, −20 to 85 °C |

The test mode, clock and reset pins come with the decoder, which is not built yet.

## Trimming

You set the termination code first. With the chip powered, all taps at code 0 and the input
source lifted, read the DC resistance from in_p to vss and choose the term[2:0] code whose
reading is nearest **56.39 Ω**. That is 52 Ω of termination, the Bloch impedance of the
loaded lines in mid-band at tt, plus the series loss of the gate line's five inductors
(4.39 Ω). Every testbench trims the termination this way before it measures.

You then trim each tap. The DC reading D_k of tap k is the drop of the output pins, averaged
over both halves, from code 0 to code 4 with only that tap enabled. The model gives each
position's DC transresistance R_k and 2 GHz transfer T_k, and the tap exponent n, at the
same corner. You set trim_k so that D_k = R_k · Ī · (T̄ / T_k)^(1/n), where Ī is the mean of
D_k / R_k over the five taps before trim and T̄ the mean of T_k. The trim bench does this by
bisection, ten steps per tap, and settles on trims of 0.55 to 0.66 V at the three corners.

Keep every trim at or below **0.68 V** if all taps may run at code 7. Above it the drain line
falls under 0.8 V in the pulse or the transconductor drains under 0.3 V. The headroom bench
prints this highest common trim at each corner: 0.72 V at tt, 0.72 V at slow_cold and
0.68 V at fast_hot. At fast_hot with the supply at 1.14 V it is 0.51 V, below the settled
trims, which is an open item.

## Repository

| Folder | Contents |
|---|---|
| `cells/` | One hand-written SPICE subcircuit per block, the reason for each size beside the device |
| `layout/` | The klayout.db script that draws dtf_tapcore, and the script that draws its picture |
| `benches/` | ngspice testbenches, the waveform arithmetic (`measure.py`), the command benches and the crossed-corner configuration |
| `model/` | The Python model: per-position line factors, the tap exponent, prediction and trim target |
| `signoff/` | The two sign-off configurations, the locked limits and the open items |
| `tests/` | Unit tests, their input cases and the planted faults |
| `doc/` | The design review table, the design notes, the drawn core's notes and picture |

`benches/pulse.sp` is generated by `benches/pulse.py` (`make pulse`). `doc/dtf_tapcore.png`
is drawn by `layout/plot.py` from the built GDS.
