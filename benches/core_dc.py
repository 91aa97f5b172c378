#!/usr/bin/env python3
"""Transconductor drain and source levels of the extracted tap core."""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import spice  # noqa: E402

MARKER = "core_dc_state"
STATES = ("nominal", "top")
DUMMY_STATES = ("dummy", "dummy_top")
UNITS = range(1, 8)
DEVICE = re.compile(r"(?im)^x\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+sg13_lv_nmos\b")
# With resistance extracted, a net's pieces are NET__suffix, and a finger may be written either way round.
DRAIN = re.compile(r"xu(\d)_s([pn])(__\S+)?", re.I)
GATE = re.compile(r"g([pn])(__\S+)?", re.I)
SUPPLY = re.compile(r"vdd(__\S+)?", re.I)


def transconductors(netlist):
    """Each unit half's drain net and source nets, from the extracted core's devices on gp and gn."""
    found = {}
    for first, gate, second in DEVICE.findall(netlist):
        on_gate = GATE.fullmatch(gate)
        if not on_gate:
            continue
        for drain, source in ((first, second), (second, first)):
            match = DRAIN.fullmatch(drain)
            if not match:
                continue
            unit, half = int(match[1]), match[2].lower()
            if on_gate[1].lower() != half:
                raise spice.SpiceError(f"unit {unit} {half} half's transconductor sits on {gate}")
            entry = found.setdefault((unit, half), {"drain": f"xu{unit}_s{half}", "sources": set()})
            entry["sources"].add(source.lower())
    missing = [f"unit {unit} {half}" for unit in UNITS for half in "pn" if (unit, half) not in found]
    if missing:
        raise spice.SpiceError(f"the netlist has no transconductor for {', '.join(missing)}")
    return found


def dummies(netlist):
    """Each unit half's dummy cascode drain nets, the vdd pieces that its CS drain reaches through one device."""
    found = {}
    for first, gate, second in DEVICE.findall(netlist):
        if GATE.fullmatch(gate):
            continue
        for drain, source in ((first, second), (second, first)):
            match = DRAIN.fullmatch(source)
            if match and SUPPLY.fullmatch(drain):
                found.setdefault((int(match[1]), match[2].lower()), set()).add(drain.lower())
    missing = [f"unit {unit} {half}" for unit in UNITS for half in "pn" if (unit, half) not in found]
    if missing:
        raise spice.SpiceError(f"the netlist has no dummy cascode for {', '.join(missing)}")
    return found


def state_part(log, state):
    part = spice.section(log, MARKER).get(state)
    if part is None:
        raise spice.SpiceError(f"the run printed no {state} state")
    return part


def dummy_drops(log, drains, state):
    """Per unit half: the largest drop from the vdd pin to its dummy cascode's drain (V)."""
    part = state_part(log, state)
    supply = spice.values(part, ["vdd"])["vdd"]
    names = sorted({f"xdut.{net}" for nets in drains.values() for net in nets if net != "vdd"})
    found = spice.values(part, names) if names else {}
    return {key: max(supply - found.get(f"xdut.{net}", supply) for net in nets) for key, nets in drains.items()}


def levels(log, devices, state):
    """Per unit half: CS drain and the highest of its source pieces, both against the vss pin (V)."""
    part = state_part(log, state)

    # The core's vss pin is the bench's ground, so a source piece reads against it directly.
    def level(net):
        if net == "vss":
            return 0.0
        return spice.values(part, [f"xdut.{net}"])[f"xdut.{net}"]

    return {key: (level(entry["drain"]), max(level(net) for net in entry["sources"]))
            for key, entry in devices.items()}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    netlist = (folder / "cells.spice").read_text()
    log = (folder / "run.log").read_text()
    devices = transconductors(netlist)
    for state in STATES:
        found = levels(log, devices, state)
        for (unit, half), (drain, source) in sorted(found.items()):
            print(f"core_dc: {state} trim, unit {unit} {half}, CS drain {drain * 1e3:.1f} mV, "
                  f"source {source * 1e3:.2f} mV above the vss pin")
        print(f"cs_drain_min_{state}_v = {min(drain for drain, _ in found.values()):.4f}")
        print(f"cs_source_max_{state}_mv = {1e3 * max(source for _, source in found.values()):.3f}")
    drains = dummies(netlist)
    for state in DUMMY_STATES:
        found = dummy_drops(log, drains, state)
        print(f"core_dc: {state.replace('_', ' ')} trim, dummy drains below the vdd pin, units 1 to 7, p/n: "
              + ", ".join(f"{found[(unit, 'p')] * 1e3:.2f}/{found[(unit, 'n')] * 1e3:.2f}" for unit in UNITS) + " mV")
        print(f"dummy_drop_max_{state}_mv = {1e3 * max(found.values()):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, spice.SpiceError) as error:
        print(f"core_dc: {error}", file=sys.stderr)
        sys.exit(1)
