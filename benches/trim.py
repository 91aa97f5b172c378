#!/usr/bin/env python3
"""Termination trim, DC reading, tap trim search and the gain spread before and after."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import chip, equations, spice  # noqa: E402


def main():
    block, transresistances, transfers = chip.factors()

    # Read every tap untrimmed
    steps = [chip.baseline()] + [chip.reading_and_gain(position, "before") for position in chip.TAPS]
    readings, before = chip.taps_measured(chip.session("trim_before", steps), "before")
    targets = equations.trim_targets(readings, transresistances, transfers, block["exponent"])
    print(f"trim: readings {chip.listed([value * 1e3 for value in readings], '.2f')} mV, "
          f"targets {chip.listed([value * 1e3 for value in targets], '.2f')} mV")

    # Search each trim to its target, then read again
    steps = [chip.baseline()] + [chip.trim_search(position, target) for position, target in zip(chip.TAPS, targets)]
    steps += [chip.reading_and_gain(position, "after") for position in chip.TAPS]
    log = chip.session("trim_after", steps)
    _, after = chip.taps_measured(log, "after")
    trims = spice.values(log, [f"trim{position}" for position in chip.TAPS])
    print(f"trim: trims {chip.listed(trims.values(), '.3f')} V")
    print(f"trim: gain before {chip.listed(equations.relative_db(before))} dB, "
          f"after {chip.listed(equations.relative_db(after))} dB")
    print(f"spread_before_db = {equations.spread_db(before):.4f}")
    print(f"spread_after_db = {equations.spread_db(after):.4f}")


if __name__ == "__main__":
    chip.command("trim", main)
