#!/usr/bin/env python3
"""Transconductor drain and drain-line levels with every tap at code 7."""

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import chip, spice  # noqa: E402

MARKER = "headroom_state"
LINE_NODES = ["out_p", "out_n"] + [f"xdut.drain{node}_{half}" for node in range(1, 5) for half in ("p", "n")]
# Schematic units are xtapK.xuJ.sp. The extracted core flattens them to xtap1.xuJ_sp, which
# the layout labels in its top cell for every unit. The core's vss pin is the fixture's ground,
# so each drain reads against it directly.
SOURCE_NODES = r"xdut\.xtap[1-5]\.xu[1-7][._]s[pn]"
UNITS = range(1, 8)
SWEEP = [0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0]
CS_LEAST = 0.3
LINE_LEAST = 0.8


def state(label):
    """Operating point with every node printed, and the least level of each drain-line node in a pulse."""
    steps = [f"echo {MARKER} {label}", "op", "print all", "tran 2p 900p 0 2p"]
    steps += [f"let low_{index} = vecmin(v({node}))\nprint low_{index}" for index, node in enumerate(LINE_NODES)]
    return "\n".join(steps)


def drains(text):
    """Every unit's CS drain of every tap, by (tap, unit, half); a missing one raises."""
    found = {}
    for name, value in spice.matching(text, SOURCE_NODES).items():
        match = re.search(r"xtap(\d)\.xu(\d)[._]s([pn])$", name, re.I)
        found[(int(match[1]), int(match[2]), match[3].lower())] = value
    missing = [f"tap {tap} unit {unit} {half}" for tap in chip.TAPS for unit in UNITS for half in "pn"
               if (tap, unit, half) not in found]
    if missing:
        raise spice.SpiceError(f"the run printed no CS drain for {', '.join(missing)}")
    return found


def levels(text):
    """(least CS drain, least drain-line DC, least drain-line level in the pulse)."""
    sources = drains(text)
    lines = spice.values(text, LINE_NODES)
    lowest = min(spice.values(text, [f"low_{index}" for index in range(len(LINE_NODES))]).values())
    return min(sources.values()), min(lines.values()), lowest


def highest_trim(sweep):
    """The highest common trim at which both budgets still hold, the line's in the pulse, interpolated."""
    held = None
    for (trim, (source, _, line)), (following, (next_source, _, next_line)) in zip(sweep, sweep[1:]):
        margin = min(source - CS_LEAST, line - LINE_LEAST)
        next_margin = min(next_source - CS_LEAST, next_line - LINE_LEAST)
        if margin < 0:
            return held
        held = following if next_margin >= 0 else trim + (following - trim) * margin / (margin - next_margin)
        if next_margin < 0:
            return held
    return held


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sweep", action="store_true", help="also sweep a common trim and print the highest that holds")
    arguments = parser.parse_args()
    _, _, targets = chip.untrimmed_targets()

    # Settle the trims, then every tap at code 7
    steps = chip.search_steps(targets) + [chip.set_code(position, 7) for position in chip.TAPS]
    steps.append(state("settled"))
    steps.append(chip.set_trims([1.0] * 5))
    steps.append(state("top"))
    sweep = SWEEP if arguments.sweep else []
    for trim in sweep:
        steps += [chip.set_trims([trim] * 5), state(f"sweep{trim:g}")]
    log = chip.session("headroom", steps)
    parts = spice.section(log, MARKER)
    # the states print every node, trim pins included, so take the search's own figures
    trims = spice.values(parts[""], [f"trim{position}" for position in chip.TAPS])

    settled = levels(parts["settled"])
    tap_one = drains(parts["settled"])
    print("headroom: tap 1 CS drains at the settled trims, units 1 to 7, p/n: "
          + ", ".join(f"{tap_one[(1, unit, 'p')]:.3f}/{tap_one[(1, unit, 'n')]:.3f}" for unit in UNITS) + " V")
    top = levels(parts["top"])
    print(f"headroom: settled trims {chip.listed(trims.values(), '.3f')} V")
    print(f"cs_min_v = {settled[0]:.4f}")
    print(f"line_dc_min_v = {settled[1]:.4f}")
    print(f"line_min_v = {settled[2]:.4f}")
    print(f"cs_min_top_v = {top[0]:.4f}")
    print(f"line_min_top_v = {top[2]:.4f}")
    if not sweep:
        return

    # Sweep a common trim for the range that the datasheet states
    swept = [(trim, levels(parts[f"sweep{trim:g}"])) for trim in sweep]
    for trim, (source, line, lowest) in swept:
        print(f"headroom: all trims at {trim:.1f} V, CS drain {source:.3f} V, drain line {line:.3f} V DC "
              f"and {lowest:.3f} V in the pulse")
    highest = highest_trim(swept)
    if highest is None:
        raise ValueError("the budgets do not hold even at the lowest trim of the sweep")
    print(f"trim_max_v = {highest:.4f}")


if __name__ == "__main__":
    chip.command("headroom", main)
