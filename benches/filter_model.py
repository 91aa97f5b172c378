#!/usr/bin/env python3
"""Filter model against the transistors"""

import sys
from pathlib import Path

import numpy as np

import measure
import pulse

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import chip, corner, equations, response, spice, tap  # noqa: E402

PS = 1e-12
BASELINE_END = 100 * PS
RECORD_END = 450 * PS
DELAY_END = 900 * PS
COMPARED_CODES = (1, 4, 7)
NOISE_BAND = (0.1e9, 10e9)
FIR_BAND = (0.5e9, 4.5e9)
FIR_STEP = 10e6
DRAWS = 1000
SEED = 5


def settled(time, output, end):
    """The record up to end with its pre-pulse baseline removed, as the decks' records are taken."""
    kept = time <= end
    return time[kept], measure.remove_baseline(time[kept], output[kept], BASELINE_END)


def transistor_peaks():
    """Tap-1 pulse peak of the whole filter at each compared code, others at code 0."""
    steps = []
    for code in COMPARED_CODES:
        steps += [chip.set_code(1, code), f"tran 1p {RECORD_END / PS:.0f}p 0 1p",
                  f"wrdata model_chip_code{code}.txt v(out_p)-v(out_n)"]
    chip.session("model_chip", steps + [chip.set_code(1, 0)])
    peaks = {}
    for code in COMPARED_CODES:
        time, (output,) = measure.read_wrdata(spice.folder() / f"model_chip_code{code}.txt", 1)
        peaks[code] = measure.peak(*measure.on_grid(*settled(time, output, RECORD_END), corner.TIME_STEP))
    return peaks


def compare(model):
    truth = transistor_peaks()
    guesses = {code: measure.peak(*settled(*model.pulse(corner.alone(1, code)), RECORD_END)) for code in COMPARED_CODES}
    for code in COMPARED_CODES:
        (when, height), (model_when, model_height) = truth[code], guesses[code]
        print(f"model: tap 1 code {code}, peak {model_height * 1e3:.2f} mV at {model_when / PS:.1f} ps, "
              f"transistors {height * 1e3:.2f} mV at {when / PS:.1f} ps, "
              f"error {response.peak_error_pct([model_height], [height]):.2f} %")
    return response.peak_error_pct([guesses[code][1] for code in COMPARED_CODES],
                                   [truth[code][1] for code in COMPARED_CODES])


def delays(model):
    times = [measure.peak(*settled(*model.pulse(corner.alone(position, 7)), DELAY_END))[0] for position in chip.TAPS]
    steps = [step / PS for step in measure.spacings(times)]
    print("model: adjacent delays " + " ".join(f"{step:.2f}" for step in steps)
          + " ps, each tap alone at code 7 (the transistors' figures come from the delay bench)")
    return steps


def spread(model):
    code = chip.READING_CODE
    gains = model.gains(code)
    sensitivities = tap.sensitivities()
    current_sigma, gm_sigma, correlation = response.sigmas(sensitivities)
    before, after = corner.spreads(gains, model.currents(code), model.transresistances, model.transfers,
                                   model.exponent, sensitivities, DRAWS, SEED, chip.CURRENT_CEILING)
    nominal = equations.spread_db(gains)
    print(f"model: tap gain at code 4 and 2 GHz {chip.listed(equations.relative_db(gains))} dB about the mean, "
          f"spread {nominal:.3f} dB without mismatch")
    print(f"model: mismatch sigma {current_sigma * 100:.2f} % of tap current, {gm_sigma * response.DB:.3f} dB of tap gain, "
          f"correlation {correlation:.2f}")
    print(f"model: untrimmed spread over {DRAWS} draws, median {np.median(before):.2f} dB, "
          f"95th percentile {np.percentile(before, 95):.2f} dB; trimmed median {np.median(after):.3f} dB, "
          f"95th percentile {np.percentile(after, 95):.3f} dB (the transistors' figures, 8 samples, "
          f"come from the trim bench)")
    return nominal, float(np.median(before)), float(np.median(after))


def transfers(model):
    """Tap 1 alone and all five taps at code 7, as the fir bench measures them."""
    # The differential source is twice in_p's, so 2 H w Z is S21 for 1 V open circuit per half
    alone = 2 * model.gains(7)[0]
    weights = model.weights([7] * 5)
    total = 2 * sum(gate * weight * drain for gate, weight, drain in zip(model.gates, weights, model.drains))
    fine = np.arange(FIR_BAND[0], FIR_BAND[1] + FIR_STEP / 2, FIR_STEP)
    magnitude = np.abs(np.interp(fine, model.frequencies, total.real) + 1j * np.interp(fine, model.frequencies, total.imag))
    gain = 20 * np.log10(alone)
    depth = measure.null_depth(fine, magnitude, 1e9, 3.6e9, 4.4e9)
    print(f"model: tap 1 alone at code 7 {gain:.2f} dB at 2 GHz, all taps at code 7 null {depth:.1f} dB "
          f"between 3.6 and 4.4 GHz below 1 GHz (the transistors' figures come from the fir bench)")
    return gain, depth


def noise(model):
    total = model.noise([7] * 5, NOISE_BAND)
    print(f"model: output noise {total * 1e6:.1f} uV rms over {NOISE_BAND[0] / 1e9:g} to {NOISE_BAND[1] / 1e9:g} GHz, "
          f"all taps at code 7, an estimate from .noise of the tap blocks and the lines")
    return total


def main():
    model = corner.Model(*zip(*pulse.points()))
    error = compare(model)
    steps = delays(model)
    nominal, median, trimmed = spread(model)
    gain, depth = transfers(model)
    total = noise(model)
    print(f"delay_min_ps = {min(steps):.4f}")
    print(f"delay_max_ps = {max(steps):.4f}")
    print(f"delay_spread_ps = {measure.spread(steps):.4f}")
    print(f"tap1_gain_db = {gain:.4f}")
    print(f"null_depth_db = {depth:.4f}")
    print(f"spread_nominal_db = {nominal:.4f}")
    print(f"spread_before_median_db = {median:.4f}")
    print(f"spread_after_median_db = {trimmed:.4f}")
    print(f"noise_uv = {total * 1e6:.4f}")
    print(f"peak_error_pct = {error:.4f}")


if __name__ == "__main__":
    chip.command("model", main)
