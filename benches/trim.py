#!/usr/bin/env python3
"""Termination trim, DC reading, tap trim search and the gain spread before and after."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import chip, equations, spice  # noqa: E402


def main():
    _, before, targets = chip.untrimmed_targets()

    # Search each trim to its target, then read again
    steps = chip.search_steps(targets) + [chip.reading_and_gain(position, "after") for position in chip.TAPS]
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
