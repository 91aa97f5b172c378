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
and the pulse peak would otherwise arrive about 8 % late per section.

## Results

The figures below are from the run `signoff run signoff/dtf5.toml` of commit e39d076 on
2026-12-19 (SIGNOFF OPEN), on schematic netlists with estimated wire loads. Nothing is drawn
or extracted yet, so the rows that the specification sets on the extracted tap are shown on
the schematic tap. Limits are the specification's, and the last three rows are the
project's own. A mismatch row gives the worst of its eight samples.

| Row | Limit | tt | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| Adjacent tap delay, least (tap_delay_min) | ≥ 45 ps | 48.36 | 48.32 | 46.19 | met |
| Adjacent tap delay, greatest (tap_delay_max) | ≤ 55 ps | 51.61 | 53.94 | 48.96 | met |
| Group delay change, code 1 to 7, 1 to 5 GHz (group_delay_shift) | ≤ 3 ps | 0.26 | 0.26 | 0.25 | met, schematic tap |
| Input S11, 0.5 to 4.5 GHz, every code (input_s11) | ≤ −10 dB | −26.6 | −25.7 | −25.3 | met |
| Tap 1 correlation, codes 2 to 7 (pulse_correlation) | ≥ 0.9 | 0.99999 | 0.99999 | 0.99999 | met, schematic tap |
| Gain spread after trim, 8 mismatch samples (trimmed_spread) | ≤ 0.5 dB | 0.060 | 0.071 | 0.102 | met |
| Gain spread before trim, 8 mismatch samples (untrimmed_spread) | printed | 1.30 | 1.63 | 1.69 | printed |
| DC reading prediction error (dc_prediction) | ≤ 0.3 dB | 0.029 | 0.033 | 0.030 | met |
| Supply power (power) | ≤ 45 mW | 22.1 | | | met |
| Tap 1 S21 at 2 GHz, code 7 (tap_gain) | ≥ −12 dB | −9.08 | | | met |
| FIR null, 3.6 to 4.4 GHz (fir_null) | ≥ 20 dB | 29.5 | 43.0 | 22.0 | met |
| Bias start-up settling (bias_startup) | ≤ 5 µs | 0.19 | 0.33 | 0.14 | met |
| Tap 1 correlation, codes 1 to 7 (pulse_correlation_full, stretch) | ≥ 0.9 | 0.99999 | 0.99999 | 0.99999 | met |
| Model tap-1 pulse peak error (model_peak) | ≤ 10 % | | | | no bench yet |
| Decoder bench, reset and flow rows (logic_*, flow_*) | | | | | no bench yet |
| Code step settling, project's own (code_settling) | ≤ 2 ns | 0.20 | 0.22 | 0.19 | met |
| Far-end reflection, project's own (far_end_reflection) | ≤ 0.06 | 0.065 | 0.098 | 0.074 | **not met** |
| Predict tap-current spread, project's own (predict_unequal_taps) | ≥ 1 dB | 3.77 | 4.58 | 3.04 | met |

The rows of the model, the decoder and its flow have no bench yet. Every row and part not met
or not built is listed in [signoff/pending](signoff/pending), which CI prints. The far-end
reflection row and its three attempts are explained in `doc/design_notes.rst`.

The same run plants the start-up fault of `tests/faults/startup_disconnected.patch`, a start-up
device whose drain is left on an unused net, and the startup bench fails it at tt and
slow_cold. At fast_hot, junction leakage restarts the dead bias within about 1.1 µs.

## Getting started

On a fresh machine with the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45 and the sign-off
command `signoff` on the path, two commands do everything. Each installs what it needs
(`patch`, numpy and pytest).

| Command | What it does |
|---|---|
| `make` | Runs every testbench at the typical corner and prints its figures |
| `make test` | Runs the unit tests, then `signoff run signoff/dtf5.toml` at every corner with mismatch and the planted fault, then prints the open items |

`signoff` is a tool that this project needs and does not contain. Its last line is the
verdict, and only `SIGNOFF PASS` on that line is signed off. While open items remain it ends
with `SIGNOFF OPEN`, which exits 0. A single bench runs with
`signoff sim signoff/dtf5.toml BENCH --corner tt`.

## Ports

| Port | Direction | Function |
|---|---|---|
| in_p, in_n | input | Gate-line inputs, 50 Ω each to vss, driven with opposite polarity |
| out_p, out_n | output | Drain-line outputs, each needs 50 Ω to vdd |
| code1_[2:0] … code5_[2:0] | input | Tap codes, CMOS levels |
| term[2:0] | input | Termination trim, shared by all four far ends |
| trim1 … trim5 | input | Analog tap trim, 0.2 to 1.0 V, 0.6 V nominal |
| vdd, vss | supply | 1.14 to 1.26 V, −20 to 85 °C |

The test mode, clock and reset pins come with the decoder, which is not built yet.

## Trimming

You set the termination code first. With the chip powered, all taps at code 0 and the input
source lifted, read the DC resistance from in_p to vss and choose the term[2:0] code whose
reading is nearest **56.02 Ω**. That is 52 Ω of termination, the Bloch impedance of the
loaded lines in mid-band at tt, plus the series loss of the four gate-line inductors
(4 × 1.005 Ω). Every testbench trims the termination this way before it measures.

You then trim each tap. The DC reading D_k of tap k is the drop of the output pins, averaged
over both halves, from code 0 to code 4 with only that tap enabled. The model gives each
position's DC transresistance R_k and 2 GHz transfer T_k, and the tap exponent n, at the
same corner. You set trim_k so that D_k = R_k · Ī · (T̄ / T_k)^(1/n), where Ī is the mean of
D_k / R_k over the five taps before trim and T̄ the mean of T_k. The trim bench does this by
bisection, ten steps per tap.

## Repository

| Folder | Contents |
|---|---|
| `cells/` | One hand-written SPICE subcircuit per block, the reason for each size beside the device |
| `benches/` | ngspice testbenches, the waveform arithmetic (`measure.py`) and the two command benches |
| `model/` | The Python model: per-position line factors, the tap exponent, prediction and trim target |
| `signoff/` | The sign-off configuration, the locked limits and the open items |
| `tests/` | Unit tests, their input cases and the planted faults |
| `doc/` | The design review table and the design notes |

`benches/pulse.sp` is generated by `benches/pulse.py` (`make pulse`).
