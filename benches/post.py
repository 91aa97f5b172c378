#!/usr/bin/env python3
"""Figures of the dtf5 testbenches from the records that their decks write."""

import math
import os
import sys
from pathlib import Path

import numpy as np

import measure

PS = 1e-12
BASELINE_END = 100 * PS
GRID = 0.5 * PS


def folder():
    where = os.environ.get("SIGNOFF_DIR")
    if not where:
        raise measure.MeasureError("SIGNOFF_DIR is not set, so there is no run folder to read")
    return Path(where)


def pulse(name):
    """Differential output of one transient record, baseline removed, on a uniform grid."""
    time, (output,) = measure.read_wrdata(folder() / name, 1)
    return measure.on_grid(time, measure.remove_baseline(time, output, BASELINE_END), GRID)


def spectrum(name, columns):
    frequency, values = measure.read_wrdata(folder() / name, columns)
    return frequency, values


def report(name, value):
    if not math.isfinite(value):
        raise measure.MeasureError(f"{name} is not finite")
    print(f"{name} = {value:.6g}")


# Benches

def delay():
    times = []
    for tap in range(1, 6):
        time, output = pulse(f"delay_tap{tap}.txt")
        when, height = measure.peak(time, output)
        print(f"delay: tap {tap} peaks at {when / PS:.2f} ps, {height * 1e3:.2f} mV")
        times.append(when)
    steps, least, greatest, spread = measure.adjacent_figures(times, PS)
    print("delay: adjacent spacings " + " ".join(f"{step:.2f}" for step in steps) + " ps")
    report("adjacent_min_ps", least)
    report("adjacent_max_ps", greatest)
    report("spread_ps", spread)


def corr():
    time, full = pulse("corr_code7.txt")
    scores, amplitudes = {}, {7: 1.0}
    for code in range(1, 7):
        _, output = pulse(f"corr_code{code}.txt")
        scores[code] = measure.correlation(output, full)
        amplitudes[code] = measure.projection(output, full)
        print(f"corr: code {code} against code 7: correlation {scores[code]:.5f}, "
              f"amplitude {amplitudes[code]:.4f} ({7 * amplitudes[code]:.3f} of 7)")
    report("min_2to7", measure.least_correlation(scores, 2, 7))
    report("min_1to7", measure.least_correlation(scores, 1, 7))
    report("weight_error_lsb", measure.weight_error_lsb(amplitudes, 7))


def weights():
    # Stack real and imaginary parts, so the projection is Re<H_k, H_7> / <H_7, H_7> over the band
    spectra = {}
    for code in range(1, 8):
        _, (real, imaginary) = spectrum(f"weights_code{code}.txt", 2)
        spectra[code] = np.concatenate([real, imaginary])
    amplitudes = {code: measure.projection(spectra[code], spectra[7]) for code in range(1, 8)}
    print("weights: 7 a_k " + " ".join(f"{7 * amplitudes[code]:.3f}" for code in range(1, 8)))
    report("weight_error_lsb", measure.weight_error_lsb(amplitudes, 7))


def delay_shift(prefix, name):
    """Greatest group-delay difference between code 1 and code 7 records."""
    delays = {}
    for code in (1, 7):
        frequency, (real, imaginary) = spectrum(f"{prefix}_code{code}.txt", 2)
        delays[code] = measure.group_delay(frequency, real, imaginary)
        print(f"{prefix}: code {code} group delay {delays[code].min() / PS:.2f} to {delays[code].max() / PS:.2f} ps")
    report(name, measure.worst_shift(delays[1], delays[7]) / PS)


def gd():
    delay_shift("gd", "shift_ps")


def core():
    delay_shift("core", "gd_shift_ps")


def s11():
    levels = {}
    for code in range(8):
        frequency, (real_p, imaginary_p, real_n, imaginary_n) = spectrum(f"s11_code{code}.txt", 4)
        level = 20 * np.log10(measure.input_reflection(real_p, imaginary_p, real_n, imaginary_n).max())
        print(f"s11: code {code} worst {level:.2f} dB")
        levels[code] = float(level)
    report("worst_db", measure.worst_over_codes(levels, range(8)))


def fir():
    for tap in range(1, 6):
        frequency, (real, imaginary) = spectrum(f"fir_tap{tap}.txt", 2)
        level = measure.level_db(frequency, np.hypot(real, imaginary), 2e9)
        print(f"fir: tap {tap} alone at code 7, {level:.2f} dB at 2 GHz")
    frequency, (real, imaginary) = spectrum("fir_tap1.txt", 2)
    report("tap1_gain_db", measure.level_db(frequency, np.hypot(real, imaginary), 2e9))
    frequency, (real, imaginary) = spectrum("fir_all.txt", 2)
    report("null_depth_db", measure.null_depth(frequency, np.hypot(real, imaginary), 1e9, 3.6e9, 4.4e9))


def complex_columns(name, count):
    frequency, values = spectrum(name, 2 * count)
    return frequency, [values[2 * index] + 1j * values[2 * index + 1] for index in range(count)]


def reflection_pair(code):
    """|gamma_g + gamma_d| over the band at one termination code, with each line's figures printed."""
    gammas = {}
    for line in ("gate", "drain"):
        frequency, (node, following, arriving, leaving) = complex_columns(f"reflect_{line}_inner_code{code}.txt", 4)
        series, shunt = measure.section(node, following, arriving, leaving)
        bloch = measure.bloch_impedance(series, shunt)
        _, (end, arriving, termination) = complex_columns(f"reflect_{line}_end_code{code}.txt", 3)
        gammas[line] = measure.end_reflection(bloch, shunt, end, arriving, termination)
        print(f"reflect: code {code}, {line} line Bloch impedance {bloch.real.min():.2f} to {bloch.real.max():.2f} ohm, "
              f"termination {termination.real.min():.2f} to {termination.real.max():.2f} ohm, "
              f"|gamma| {np.abs(gammas[line]).min():.4f} to {np.abs(gammas[line]).max():.4f}")
    total = np.abs(gammas["gate"] + gammas["drain"])
    print(f"reflect: code {code}, |gamma_g + gamma_d| {total[0]:.4f} at {frequency[0] / 1e9:.1f} GHz, "
          f"{total[-1]:.4f} at {frequency[-1] / 1e9:.1f} GHz, worst {total.max():.4f} at "
          f"{frequency[np.argmax(total)] / 1e9:.2f} GHz")
    return float(total.max())


def reflect():
    log = (folder() / "run.log").read_text() if (folder() / "run.log").is_file() else ""
    trimmed = measure.term_code(log)

    # The sign-off deck records the trimmed code alone, the datasheet's sweep every code
    codes = [code for code in range(8) if (folder() / f"reflect_gate_inner_code{code}.txt").is_file()]
    worst = {code: reflection_pair(code) for code in codes}
    trimmed_worst, best, best_worst = measure.trimmed_reflection(worst, trimmed)
    if len(codes) == 8:
        print(f"reflect: trimmed code {trimmed:.0f}, best code in hindsight {best}")
        report("best_code_worst", best_worst)
    report("worst", trimmed_worst)


BENCHES = {"delay": delay, "corr": corr, "weights": weights, "gd": gd, "core": core, "s11": s11, "fir": fir, "reflect": reflect, "reflect_sweep": reflect}


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        print(f"usage: post.py {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        BENCHES[arguments[0]]()
    except measure.MeasureError as error:
        print(f"post {arguments[0]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
