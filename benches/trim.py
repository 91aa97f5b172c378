#!/usr/bin/env python3
"""Termination trim, DC reading, tap trim search and the gain spread before and after."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import chip, equations, positions, spice, tap  # noqa: E402

CODES = range(8)


def trim():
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


def neighbours(code):
    """The code and the codes one step either side of it that exist."""
    return [value for value in (code - 1, code, code + 1) if value in CODES]


def factor_table():
    """R_k, T_k and n as the trim search takes them, at the corner's nominal code and its neighbours."""
    # Take the tap block and lines on the corner's nominal models, as a mismatch sample's search does
    header = spice.nominal_header()
    block = tap.characterise(header=header)
    _, _, nominal = positions.factors(block, header)
    print(f"exponent = {block['exponent']:.4f}")
    print(f"nominal_code = {nominal:.0f}")

    # Run the loaded lines again at each tabled code
    for code in neighbours(int(nominal)):
        transresistances, transfers, _ = positions.factors(block, header, code)
        for position, (resistance, transfer) in enumerate(zip(transresistances, transfers), 1):
            print(f"code{code}_transresistance{position}_ohm = {resistance:.4f}")
            print(f"code{code}_transfer{position}_ohm = {transfer:.4f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--factors", action="store_true",
                        help="print the trim target's factors at the nominal termination code and its neighbours instead")
    arguments = parser.parse_args()
    if arguments.factors:
        factor_table()
    else:
        trim()


if __name__ == "__main__":
    chip.command("trim", main)
