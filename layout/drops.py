#!/usr/bin/env python3
"""dtf_tapcore wiring drops"""

import argparse
import json
import sys
from pathlib import Path

import numpy as np

# Magic's extraction figures for the kit (ohm per square, ohm per cut). The budget is held at
# the high-resistance corner, and typical is what the resistance extraction uses.
SHEETS = {"high": {"Metal1": 0.135, "Metal2": 0.103, "Metal3": 0.103, "Metal4": 0.103, "Metal5": 0.103,
                   "TopMetal1": 0.021, "TopMetal2": 0.015},
          "typical": {"Metal1": 0.110, "Metal2": 0.088, "Metal3": 0.088, "Metal4": 0.088, "Metal5": 0.088,
                      "TopMetal1": 0.018, "TopMetal2": 0.011}}
CUTS = {"high": {"Contact": 22.0, "Via1": 20.0, "Via2": 20.0, "Via3": 20.0, "Via4": 20.0, "TopVia1": 4.0},
        "typical": {"Contact": 17.0, "Via1": 9.0, "Via2": 9.0, "Via3": 9.0, "Via4": 9.0, "TopVia1": 2.2}}

# SG13G2 Process Specification, section 2.15, for 11 years at 105 C (mA per cut)
CUT_LIMIT = {"Contact": 0.3, "Via1": 0.4, "Via2": 0.4, "Via3": 0.4, "Via4": 0.4, "TopVia1": 1.4}

# Unit-half currents (mA): the drop at the most that a settled trim gives with spread, the
# densities at the most that the core can draw
DROP_HALF = 0.3
MAX_HALF = 0.6
BUDGET_MV = 10.0
# A wire drawn exactly to its limit may read a rounding above it
LIMIT_MARGIN = 1 + 1e-9

NAMES = {"vss": "CS source to vss pin", "vdd": "dummy node to vdd pin", "ref": "XMREF source to the bus",
         "dp": "line drain to dp pin", "dn": "line drain to dn pin"}
BUDGETED = ("vss", "vdd")


class PathError(ValueError):
    """The path data cannot be read or describes no connected path."""


def wire_limit(metal, width):
    """The DC current a wire may carry (mA)."""
    if metal == "Metal1":
        return 0.36 if width <= 0.36 else 1.0 * width
    if metal in ("Metal2", "Metal3", "Metal4", "Metal5"):
        return 0.6 if width <= 0.3 else 2.0 * width
    if metal == "TopMetal1":
        return 15.0 * width
    if metal == "TopMetal2":
        return 16.0 * width
    raise PathError(f"no current limit for {metal}")


def conductance(metal, width, length, corner="high"):
    if metal not in SHEETS[corner]:
        raise PathError(f"no sheet resistance for {metal}")
    if width <= 0 or length <= 0:
        raise PathError(f"{metal} wire of {width} by {length} um")
    return width / (SHEETS[corner][metal] * length)


def resistance(element, corner="high"):
    """An element's resistance (ohm): parallel wires, or cuts side by side."""
    if "cuts" in element:
        layer, count = element["cuts"]
        if layer not in CUTS[corner] or count < 1:
            raise PathError(f"{element['name']}: {count} cuts of {layer}")
        return CUTS[corner][layer] / count
    if not element.get("wires"):
        raise PathError(f"{element.get('name', '?')}: neither wires nor cuts")
    return 1 / sum(conductance(*wire, corner) for wire in element["wires"])


def current(element, per_half):
    """An element's current (mA) when each unit half draws per_half."""
    if "current_mA" in element:
        return element["current_mA"]
    if "halves" not in element:
        raise PathError(f"{element.get('name', '?')}: no current")
    return element["halves"] * per_half


def loading(element, per_half):
    """The highest ratio of current to limit within an element."""
    total = current(element, per_half)
    if "cuts" in element:
        layer, count = element["cuts"]
        return total / count / CUT_LIMIT[layer]
    wires = element["wires"]
    conductances = [conductance(*wire) for wire in wires]
    return max(total * share / sum(conductances) / wire_limit(metal, width)
               for (metal, width, _), share in zip(wires, conductances))


def segments(bus, taps, probes=()):
    """The bus between its nodes (taps, probes, pin, layer ends, loop end) as wire elements with their end points."""
    nodes = {bus["pin"], *taps, *probes}
    if "loop" in bus:
        nodes.add(bus["loop"]["at"])
    low, high = min(nodes), max(nodes)
    nodes.update(x for _, _, x1, x2 in bus["layers"] for x in (x1, x2) if low < x < high)
    nodes = sorted(nodes)
    pieces = []
    for left, right in zip(nodes, nodes[1:]):
        wires = [(metal, width, right - left) for metal, width, x1, x2 in bus["layers"] if x1 <= left and x2 >= right]
        if not wires:
            raise PathError(f"the bus is open from {left:.2f} to {right:.2f} um")
        pieces.append({"name": f"bus {left:.1f} to {right:.1f} um", "wires": wires, "from": left, "to": right})
    return nodes, pieces


def solve(bus, taps, per_half, corner="high", probes=()):
    """Node voltages (mV above the pin) and each bus piece's current (mA), with every tap drawing per_half.

    The bus is a chain of pieces from node to node. A loop, where there is one, is a second
    path from one of its nodes back to the pin.
    """
    nodes, pieces = segments(bus, taps, probes)
    index = {x: number for number, x in enumerate(nodes)}
    size = len(nodes)
    matrix = np.zeros((size, size))
    injected = np.zeros(size)
    links = [(index[piece["from"]], index[piece["to"]], 1 / resistance(piece, corner)) for piece in pieces]
    if "loop" in bus:
        loop = sum(resistance(element, corner) for element in bus["loop"]["elements"])
        links.append((index[bus["loop"]["at"]], index[bus["pin"]], 1 / loop))
    for first, second, conductance_value in links:
        matrix[first, first] += conductance_value
        matrix[second, second] += conductance_value
        matrix[first, second] -= conductance_value
        matrix[second, first] -= conductance_value
    for tap in taps:
        injected[index[tap]] += per_half

    # Hold the pin at zero and solve the rest
    keep = [number for number in range(size) if number != index[bus["pin"]]]
    voltages = np.zeros(size)
    if keep:
        voltages[keep] = np.linalg.solve(matrix[np.ix_(keep, keep)], injected[keep])
    for piece, (first, second, conductance_value) in zip(pieces, links):
        piece["current_mA"] = abs(voltages[first] - voltages[second]) * conductance_value
    loop_current = abs(voltages[links[-1][0]]) * links[-1][2] if "loop" in bus else 0.0
    return {x: voltages[index[x]] for x in nodes}, pieces, loop_current


def drop(elements, per_half, corner="high"):
    """The drop along a series of elements (mV)."""
    return sum(resistance(element, corner) * current(element, per_half) for element in elements)


def tap_drop(data, net, tap, per_half, corner="high"):
    """From one tap, through its own elements and the solved bus, to its net's pin (mV)."""
    voltages, _, _ = solve(data["buses"][net], data["taps"][net], per_half, corner)
    return drop(data["tap_elements"][net], per_half, corner) + voltages[tap]


def bus_elements(data, net, per_half):
    """The bus pieces and the loop's elements, each with the current it carries."""
    bus = data["buses"][net]
    _, pieces, loop_current = solve(bus, data["taps"][net], per_half)
    loop = [dict(element, current_mA=loop_current) for element in bus.get("loop", {}).get("elements", [])]
    return pieces + loop


def load(file):
    try:
        data = json.loads(Path(file).read_text())
        for key in ("taps", "buses", "tap_elements"):
            if not isinstance(data[key], dict):
                raise PathError(f"{key} is not a table")
    except (OSError, json.JSONDecodeError, KeyError) as error:
        raise PathError(f"cannot read the path data {file}: {error}") from error
    for net in data["taps"]:
        if net not in data["buses"] or net not in data["tap_elements"] or not data["taps"][net]:
            raise PathError(f"the path data for {net} is incomplete")
    return data


def summary(data):
    """Per net: worst drop (mV), its tap, worst loading and the element that sets it."""
    rows = {}
    for net, taps in data["taps"].items():
        worst, where = max((tap_drop(data, net, tap, DROP_HALF), tap) for tap in taps)
        elements = data["tap_elements"][net] + bus_elements(data, net, MAX_HALF)
        ratio, element = max((loading(element, MAX_HALF), element["name"]) for element in elements)
        typical = max(tap_drop(data, net, tap, 1.0, "typical") for tap in taps)
        rows[net] = {"drop_mv": worst, "tap": where, "loading": ratio, "element": element, "typical_mv_per_ma": typical}
    return rows


def reference_offset(data):
    """XMREF's source and the mean transconductor source above the vss pin (mV)."""
    landing = data["buses"]["ref"]["pin"]
    voltages, _, _ = solve(data["buses"]["vss"], data["taps"]["vss"], DROP_HALF, probes=[landing])
    taps = data["taps"]["vss"]
    mean = sum(tap_drop(data, "vss", tap, DROP_HALF) for tap in taps) / len(taps)
    return voltages[landing] + drop(data["tap_elements"]["ref"], DROP_HALF), mean


def describe(element, per_half):
    """Table cells: name, current, wire widths or cuts, lengths, resistance, drop."""
    amps = current(element, per_half)
    if "cuts" in element:
        layer, count = element["cuts"]
        size, length = f"{count} {layer}", ""
    else:
        size = " + ".join(f"{metal} {width:.2f}" for metal, width, _ in element["wires"])
        length = f"{element['wires'][0][2]:.1f}"
    ohms = resistance(element)
    return [element["name"], f"{amps:.3f}", size, length, f"{ohms:.3f}", f"{ohms * amps:.3f}"]


def table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = " ".join("=" * width for width in widths)
    lines = [rule, " ".join(cell.ljust(width) for cell, width in zip(header, widths)), rule]
    lines += [" ".join(str(cell).ljust(width) for cell, width in zip(row, widths)) for row in rows]
    return lines + [rule]


def write(data, note):
    rows = summary(data)
    lines = [".. Generated by layout/drops.py from the path data that layout/dtf_tapcore.py",
             f".. writes while it draws. {note}", ""]
    header = ["Path", "Worst drop (mV)", "At x (um)", "Budget (mV)", "Typical (mV per mA a half)", "Highest loading", "Set by"]
    body = [[NAMES.get(net, net), f"{row['drop_mv']:.2f}", f"{row['tap']:.1f}",
             f"{BUDGET_MV:g}" if net in BUDGETED else "none", f"{row['typical_mv_per_ma']:.2f}",
             f"{100 * row['loading']:.0f} %", row["element"]]
            for net, row in rows.items()]
    lines += table(header, body) + [""]
    if "ref" in data["taps"] and "vss" in data["taps"]:
        reference, mean = reference_offset(data)
        lines += [f"XMREF's source sits {reference:.2f} mV above the vss pin (its own path and the bus where it "
                  f"lands), against {mean:.2f} mV for the mean transconductor source, both at {DROP_HALF} mA "
                  "per unit half.", ""]
    for net in BUDGETED:
        tap = rows[net]["tap"]
        title = NAMES[net][0].upper() + NAMES[net][1:]
        lines += [f"{title}, from the tap at x = {tap:.1f} um, {DROP_HALF} mA per unit half:", ""]
        body = [describe(element, DROP_HALF) for element in data["tap_elements"][net]]
        bus = tap_drop(data, net, tap, DROP_HALF) - drop(data["tap_elements"][net], DROP_HALF)
        body.append(["bus to the pin", "", "", "", "", f"{bus:.3f}"])
        lines += table(["Element", "Current (mA)", "Width (um) or cuts", "Length (um)", "Resistance (ohm)",
                        "Drop (mV)"], body) + [""]
        lines += [f"The {net} bus at {MAX_HALF} mA per unit half:", ""]
        body = [[element["name"], f"{element['current_mA']:.2f}", f"{100 * loading(element, MAX_HALF):.0f} %"]
                for element in bus_elements(data, net, MAX_HALF)]
        lines += table(["Element", "Current (mA)", "Loading"], body) + [""]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("paths", help="path data written by layout/dtf_tapcore.py")
    parser.add_argument("--out", help="write the reStructuredText tables here")
    parser.add_argument("--note", default="", help="the run that made the path data")
    arguments = parser.parse_args()

    print(f"drops: reading {arguments.paths}")
    data = load(arguments.paths)
    rows = summary(data)
    failed = False
    for net, row in rows.items():
        over = net in BUDGETED and row["drop_mv"] > BUDGET_MV
        print(f"drops: {NAMES.get(net, net)}, {row['drop_mv']:.2f} mV worst at x = {row['tap']:.1f} um, "
              f"{row['typical_mv_per_ma']:.2f} mV/mA at typical, "
              f"{100 * row['loading']:.0f} % of the current limit in {row['element']}"
              + (" OVER BUDGET" if over else "") + (" OVER LIMIT" if row["loading"] > LIMIT_MARGIN else ""))
        failed |= over or row["loading"] > LIMIT_MARGIN
    if arguments.out:
        Path(arguments.out).write_text(write(data, arguments.note))
        print(f"drops: wrote {arguments.out}")
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except PathError as error:
        print(f"drops: {error}", file=sys.stderr)
        sys.exit(2)
