#!/usr/bin/env python3
"""DC reading plus modelled line factors against the 2 GHz gain of each tap."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import chip, equations  # noqa: E402

# Two orders of trims over about +/-1 dB of gain, so that a wrong exponent cannot cancel in the mean
PATTERNS = {"rising": [0.52, 0.56, 0.60, 0.64, 0.68], "mixed": [0.64, 0.52, 0.68, 0.60, 0.56]}


def main():
    block, transresistances, transfers = chip.factors()
    steps = [chip.baseline()]
    for label, trims in PATTERNS.items():
        steps.append(chip.set_trims(trims))
        steps += [chip.reading_and_gain(position, label) for position in chip.TAPS]
    log = chip.session("predict_chip", steps)
    worst, worst_linear, least_spread = 0.0, 0.0, float("inf")
    for label in PATTERNS:
        readings, gains = chip.taps_measured(log, label)
        predicted = equations.predicted_gains(readings, transresistances, transfers, block["exponent"])
        error = equations.prediction_error_db(predicted, gains)
        # the same readings with gain taken proportional to current, to show what the exponent buys
        linear = equations.predicted_gains(readings, transresistances, transfers, 1.0)
        worst_linear = max(worst_linear, equations.prediction_error_db(linear, gains))
        print(f"predict: {label} trims, measured spread {equations.spread_db(gains):.2f} dB, "
              f"relative gain {chip.listed(equations.relative_db(gains))} dB, "
              f"predicted {chip.listed(equations.relative_db(predicted))} dB, worst error {error:.3f} dB")
        worst = max(worst, error)
        # the exponent is only tested where the tap currents differ
        currents = equations.tap_currents(readings, transresistances)
        least_spread = min(least_spread, equations.spread_db(currents))
    print(f"current_spread_min_db = {least_spread:.4f}")
    print(f"exponent = {block['exponent']:.4f}")
    print(f"error_n1_db = {worst_linear:.4f}")
    print(f"error_db = {worst:.4f}")


if __name__ == "__main__":
    chip.command("predict", main)
