#!/usr/bin/env python3
"""dtf_tapcore layout"""

import json
import os
import sys
from pathlib import Path

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [str(KIT), str(KIT / "pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

OUTPUT = Path("build/gds/dtf_tapcore.gds")
PATHS_OUTPUT = Path("build/gds/dtf_tapcore_paths.json")
LIBRARY = "SG13_dev"

DRAWING = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0),
           "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
           "TopMetal1": (126, 0), "Via1": (19, 0), "Via2": (29, 0), "Via3": (49, 0), "Via4": (66, 0),
           "TopVia1": (125, 0)}
PIN = {"Metal1": (8, 2), "Metal2": (10, 2), "Metal3": (30, 2), "Metal4": (50, 2), "Metal5": (67, 2),
       "TopMetal1": (126, 2)}
TEXT = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25), "Metal5": (67, 25),
        "TopMetal1": (126, 25)}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
CUTS = {("Metal1", "Metal2"): "Via1", ("Metal2", "Metal3"): "Via2", ("Metal3", "Metal4"): "Via3",
        ("Metal4", "Metal5"): "Via4"}

layout = db.Layout()
layout.dbu = 0.001
variants = {}


def layer(name, table=DRAWING):
    number, purpose = table[name]
    return layout.layer(number, purpose)


def box(cell, name, x1, y1, x2, y2):
    cell.shapes(layer(name)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def pcell(name, **parameters):
    key = (name, tuple(sorted(parameters.items())))
    if key not in variants:
        variants[key] = layout.create_cell(name, LIBRARY, parameters)
    return variants[key]


def place(cell, child, x, y, rotation=0, mirror=False):
    cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(rotation, mirror, x, y)))


def shapes_of(child, name):
    return [shape.dbbox() for shape in child.shapes(layer(name)).each() if not shape.is_text()]


# Wires and vias

def hwire(cell, name, x1, x2, y, width):
    box(cell, name, x1, y - width / 2, x2, y + width / 2)


def vwire(cell, name, x, y1, y2, width):
    box(cell, name, x - width / 2, y1, x + width / 2, y2)


def via(cell, x, y, bottom, top, vertical=False):
    """Stack of single vias from bottom to top metal, pads long in x unless vertical."""
    across, along = (0.3, 0.5) if vertical else (0.5, 0.3)

    def pad(metal):
        box(cell, metal, x - across / 2, y - along / 2, x + across / 2, y + along / 2)

    # Draw the last cut up to Metal5 by hand, since the kit's stack stops at Metal4.
    if top == "Metal5":
        box(cell, "Via4", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        pad("Metal5")
        pad("Metal4")
        if bottom == "Metal4":
            return
        top = "Metal4"
    stack = pcell("via_stack", b_layer=bottom, t_layer=top, vn_columns=1, vn_rows=1)
    place(cell, stack, x, y, rotation=1 if vertical else 0)

    # Widen the pads between the ends to the Metal2 and Metal3 minimum area.
    for metal in METALS[METALS.index(bottom) + 1:METALS.index(top)]:
        pad(metal)


def label(cell, name, text, x, y, width=0.2):
    cell.shapes(layer(name, PIN)).insert(db.DBox(x - width / 2, y - width / 2, x + width / 2, y + width / 2))
    cell.shapes(layer(name, TEXT)).insert(db.DText(text, db.DTrans(x, y)))


def cut_levels(bottom, top):
    """The via layers between two metals."""
    metals = METALS[METALS.index(bottom):METALS.index(top) + 1]
    return [CUTS[pair] for pair in zip(metals, metals[1:])]


def column(cell, x, y_first, count, bottom, top, width=0.26):
    """A column of count cuts on every via level from bottom to top metal, 0.41 um pitch.

    Returns the pads' y extent; the caller records the cut count.
    """
    y_last = y_first + 0.41 * (count - 1)
    low, high = y_first - 0.145, y_last + 0.145
    for metal in METALS[METALS.index(bottom):METALS.index(top) + 1]:
        box(cell, metal, x - width / 2, low, x + width / 2, high)
    for name in cut_levels(bottom, top):
        for index in range(count):
            y = y_first + 0.41 * index
            box(cell, name, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    return low, high


def cut_array(cell, x1, y1, x2, y2, levels, pitch=0.5):
    """Fill a rectangle, inset by 0.1 um, with cuts at pitch on each level; returns the count per level."""
    columns = int((x2 - x1 - 0.2 - 0.19) / pitch) + 1
    rows = int((y2 - y1 - 0.2 - 0.19) / pitch) + 1
    left = (x1 + x2) / 2 - (columns - 1) * pitch / 2
    bottom = (y1 + y2) / 2 - (rows - 1) * pitch / 2
    for name in levels:
        for column_index in range(columns):
            for row in range(rows):
                x, y = left + column_index * pitch, bottom + row * pitch
                box(cell, name, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    return columns * rows


# DC paths, kept for the drop table while they are drawn

paths = {"taps": {}, "buses": {}, "tap_elements": {}}


def wire_record(name, halves, *wires, current=None):
    """A wire element; wires are (metal, width, length) in parallel."""
    element = {"name": name, "wires": [list(wire) for wire in wires]}
    element.update({"current_mA": current} if current is not None else {"halves": halves})
    return element


def cut_record(name, halves, layer, count, current=None):
    element = {"name": name, "cuts": [layer, count]}
    element.update({"current_mA": current} if current is not None else {"halves": halves})
    return element


# Transistors

class Mos:
    """A placed kit transistor with its strips, fingers and active area in the parent's um."""

    def __init__(self, cell, kind, w, l, ng, x, y, flip=False):
        """x, y is the active area's lower left corner; flip mirrors the strips left to right."""
        self.cell = cell
        self.child = pcell(kind, w=w, l=l, ng=ng)
        active = max(shapes_of(self.child, "Activ"), key=lambda b: b.area())
        width = active.width()
        if flip:
            place(cell, self.child, x + width, y, rotation=2, mirror=True)
        else:
            place(cell, self.child, x, y)

        def across(a):
            return x + width - a if flip else x + a

        self.left, self.bottom = x, y
        self.right, self.top = x + width, y + active.height()
        strips = {(b.left + b.right) / 2 for b in shapes_of(self.child, "Metal1") if b.height() >= active.height() - 1e-6}
        self.strips = [across(a) for a in sorted(strips, reverse=flip)]
        contacts = [(b.left + b.right) / 2 for b in shapes_of(self.child, "Cont")]
        self.contacts = [sum(abs(c - a) < 0.1 for c in contacts) for a in sorted(strips, reverse=flip)]
        fingers = {(b.left, b.right) for b in shapes_of(self.child, "GatPoly")}
        self.fingers = sorted(tuple(sorted((across(a), across(b)))) for a, b in fingers)
        self.centre = (self.left + self.right) / 2

    def gate(self, side, metal=None):
        """Poly bar over every finger beyond the active area, contacted to a Metal1 bar.

        metal is the Metal1 bar's x span; the default is the poly's. Returns the bar's y centre.
        """
        left, right = self.fingers[0][0], self.fingers[-1][1]
        if right - left < 0.5:
            middle = (left + right) / 2
            left, right = middle - 0.25, middle + 0.25
        if side == "top":
            poly, contact, bar = (self.top + 0.18, self.top + 0.48), (self.top + 0.25, self.top + 0.41), (self.top + 0.20, self.top + 0.46)
        else:
            poly, contact, bar = (self.bottom - 0.48, self.bottom - 0.18), (self.bottom - 0.41, self.bottom - 0.25), (self.bottom - 0.46, self.bottom - 0.20)
        box(self.cell, "GatPoly", left, poly[0], right, poly[1])
        span = metal or (left, right)
        inner = (max(span[0], left + 0.07), min(span[1], right - 0.07))
        count = max(1, int((inner[1] - inner[0] + 0.18) / 0.34))
        start = (inner[0] + inner[1]) / 2 - (count - 1) * 0.17
        for index in range(count):
            middle = start + index * 0.34
            box(self.cell, "Cont", middle - 0.08, contact[0], middle + 0.08, contact[1])
        box(self.cell, "Metal1", span[0], bar[0], span[1], bar[1])
        return (bar[0] + bar[1]) / 2

    def extend(self, strip, y, width=0.16):
        """Metal1 from one strip out to y, above or below the active area."""
        x = self.strips[strip]
        end = self.top if y > self.top else self.bottom
        vwire(self.cell, "Metal1", x, end, y, width)


# Unit cell geometry, um from the unit's lower left corner

UNIT = 12.0
Y_GP, Y_GN = 1.3, 2.45
Y_CS, Y_CASCODE = 3.2, 9.0
Y_SOURCE = 9.3
Y_DP, Y_DUM, Y_DN = 10.05, 10.85, 11.65
Y_NEUTRAL, Y_LINE, Y_DUMMY = 13.05, 13.6, 14.15
Y_INV_N, Y_PTAP2, Y_INV_P = 15.0, 17.4, 19.4
Y_VCAS, Y_NTAP = 22.4, 23.0
NWELL = (18.6, 24.3)
Y_B = {"b0": 24.9, "b1": 25.55, "b2": 26.2, "vss": 26.85}
CASCODE_X = {"n": 0.3, "d": 2.22, "l": 4.14}
INVERTER_X = [1.0, 4.7, 8.4]


def mirror_x(x, width=1.32):
    return UNIT - x - width


def unit_cell():
    """One quasi-differential unit without its rail taps, which the row adds per position."""
    cell = layout.create_cell("dtf_unit")
    pins = {}

    # substrate ties and supply rails
    place(cell, pcell("ptap1", w="11.6u", l="0.78u"), 0.2, 0.0)
    box(cell, "Metal1", 0, 0.09, UNIT, 0.69)
    place(cell, pcell("ptap1", w="11.6u", l="0.78u"), 0.2, Y_PTAP2)
    box(cell, "Metal1", 0, Y_PTAP2 + 0.09, UNIT, Y_PTAP2 + 0.69)
    box(cell, "NWell", 0, NWELL[0], UNIT, NWELL[1])
    box(cell, "Metal1", 0, Y_NTAP + 0.1, UNIT, Y_NTAP + 0.9)
    hwire(cell, "Metal1", 0, UNIT, Y_VCAS, 0.4)

    for half in ("p", "n"):
        def at(x, width=1.32):
            return x if half == "p" else mirror_x(x, width)

        # Tap the transconductor's gate below it with a Metal1 bar narrow enough
        # to let its sources pass down to the ties.
        gm = Mos(cell, "nmos", "10u", "0.13u", 2, at(2.22), Y_CS)
        gm.gate("bottom", metal=(gm.left + 0.43, gm.left + 0.89))
        vwire(cell, "Metal1", gm.centre, Y_GP - 0.3, Y_CS - 0.2, 0.26)
        for strip in (0, 2):
            gm.extend(strip, 0.6)
        pins[f"gate_{half}"] = gm.centre
        pins[f"cs_drain_{half}"] = gm.strips[1]
        pins["cs_contacts"] = gm.contacts[0] + gm.contacts[2]
        pins["cs_stub"] = Y_CS - 0.6

        # cascode node up to the stacks' sources
        via(cell, gm.strips[1], Y_CS + 4.7, "Metal1", "Metal2", vertical=True)
        vwire(cell, "Metal2", gm.strips[1], Y_CS + 4.55, Y_SOURCE, 0.3)
        # line, dummy and neutralising cascodes, gates up to the steering lines
        stacks = {}
        for name, x in CASCODE_X.items():
            device = Mos(cell, "nmos", "6u", "0.13u", 2, at(x), Y_CASCODE)
            bar = device.gate("top")
            line = {"n": Y_NEUTRAL, "d": Y_DUMMY, "l": Y_LINE}[name]
            vwire(cell, "Metal1", device.centre, bar, line + 0.15, 0.26)
            via(cell, device.centre, line, "Metal1", "Metal2")
            for strip in (0, 2):
                via(cell, device.strips[strip], Y_SOURCE, "Metal1", "Metal2", vertical=True)
            stacks[name] = device.centre
            pins["cascode_contacts"] = device.contacts[1]
        hwire(cell, "Metal2", at(0.3, 5.16), at(0.3, 5.16) + 5.16, Y_SOURCE, 0.4)
        pins[f"drain_{half}"] = stacks

    # steering gate lines
    for y in (Y_NEUTRAL, Y_LINE, Y_DUMMY):
        hwire(cell, "Metal2", 0.3, UNIT - 0.3, y, 0.3)

    # Draw the three inverters with their gates joined on the left by Metal2, and
    # their drains taken down to the gate lines on Metal3.
    for index, x in enumerate(INVERTER_X):
        join = x - 0.45
        lower = Mos(cell, "nmos", "4u", "0.13u", 2, x, Y_INV_N)
        upper = Mos(cell, "pmos", "10u", "0.13u", 4, x, Y_INV_P)
        lower_bar = lower.gate("bottom", metal=(join - 0.145, lower.fingers[-1][1]))
        upper_bar = upper.gate("bottom", metal=(join - 0.145, upper.fingers[-1][1]))
        via(cell, join, lower_bar, "Metal1", "Metal2")
        via(cell, join, upper_bar, "Metal1", "Metal2")
        for strip in (0, 2):
            lower.extend(strip, Y_PTAP2 + 0.3)
        for strip in (0, 2, 4):
            upper.extend(strip, Y_VCAS)
        bottom = {0: Y_INV_N - 0.45, 1: Y_DUMMY, 2: Y_INV_N - 0.45}[index]
        top = Y_VCAS + 0.15 if index == 2 else upper_bar + 0.15
        vwire(cell, "Metal2", join, bottom, top, 0.3)
        if index == 2:
            via(cell, join, Y_VCAS, "Metal1", "Metal2")

        # drains
        drain = lower.strips[1]
        via(cell, drain, Y_INV_N + 1.0, "Metal1", "Metal3", vertical=True)
        y_drain = Y_INV_P + 1.25
        for strip in (1, 3):
            via(cell, upper.strips[strip], y_drain, "Metal1", "Metal2", vertical=True)
        hwire(cell, "Metal2", upper.strips[1] - 0.1, upper.strips[3] + 0.1, y_drain, 0.3)
        via(cell, drain, y_drain, "Metal2", "Metal3")
        target = [Y_DUMMY, Y_LINE, Y_NEUTRAL][index]
        vwire(cell, "Metal3", drain, target - 0.15, y_drain + 0.15, 0.3)
        via(cell, drain, target, "Metal2", "Metal3")

        # bit input up to the rails
        if index == 0:
            via(cell, join, upper_bar, "Metal2", "Metal3")
            vwire(cell, "Metal3", join, upper_bar - 0.15, Y_B["vss"] + 0.2, 0.3)
            pins["bit"] = join
    return cell, pins


# Unit row

ROW = ["end", "b2", "b1", "b2", "b0", "b2", "b1", "b2", "end"]
# Narrow line rails with the vdd rail between them on a lower metal, so each line sees the
# same neighbours and little of the other.
RAILS = {"gp": ("Metal2", Y_GP, 0.3, "inner"), "gn": ("Metal2", Y_GN, 0.3, "inner"),
         "dp": ("Metal5", Y_DP, 0.3, "right"), "dn": ("Metal5", Y_DN, 0.3, "right"),
         "dum": ("Metal3", Y_DUM, 0.3, "all"),
         "b0": ("Metal2", Y_B["b0"], 0.4, "all"), "b1": ("Metal2", Y_B["b1"], 0.4, "all"),
         "b2": ("Metal2", Y_B["b2"], 0.4, "all"), "bvss": ("Metal2", Y_B["vss"], 0.4, "all")}


# The drain rails keep their inner edges and widen away from each other, 0.3 um for each
# line cascode's 0.6 mA at the most (Metal5 at 2 mA/um).
LINE_EDGE = {"dp": (Y_DP + 0.15, -1), "dn": (Y_DN - 0.15, 1)}
LINE_WIDTH_PER_HALF = 0.3

# Drain columns: the dp and dn columns' first cuts, and the dummy column's, which must
# clear the cascodes' Metal2 source rail below and the gate bars above.
DRAIN_COLUMN = {"dp": 9.895, "dn": 11.445}
DUMMY_COLUMN, DUMMY_CUTS, DUMMY_STRAP, DUMMY_SPREAD = 9.995, 5, 0.6, 0.45
VDD_RAIL = (15.6, 22.0)


def unit_row(top, x0, y0):
    """Nine units, their rail taps and rails; returns the rails' x extent."""
    unit, pins = unit_cell()
    x_end = x0 + UNIT * len(ROW)
    for index, role in enumerate(ROW):
        x = x0 + index * UNIT
        place(top, unit, x, y0)
        if role == "end":
            # transconductor gates to the ties, every drain and the bit to the supplies
            for half in ("p", "n"):
                vwire(top, "Metal1", x + pins[f"gate_{half}"], y0 + 0.6, y0 + Y_GP, 0.26)
                for name, centre in pins[f"drain_{half}"].items():
                    via(top, x + centre, y0 + Y_DUM, "Metal1", "Metal3", vertical=True)
            via(top, x + pins["bit"], y0 + Y_B["vss"], "Metal2", "Metal3")
            continue
        via(top, x + pins["gate_p"], y0 + Y_GP, "Metal1", "Metal2")
        via(top, x + pins["gate_n"], y0 + Y_GN, "Metal1", "Metal2")
        # each half drives its own line and crosses its neutraliser to the other
        drains = {("p", "l"): "dp", ("p", "n"): "dn", ("p", "d"): "dum",
                  ("n", "l"): "dn", ("n", "n"): "dp", ("n", "d"): "dum"}
        for (half, name), net in drains.items():
            centre = x + pins[f"drain_{half}"][name]
            # Give each line drain two cuts a level, for 0.6 mA at the most.
            if net != "dum":
                column(top, centre, y0 + DRAIN_COLUMN[net], 2, "Metal1", "Metal5")
                continue

            # Take each dummy drain up to the vdd rail on its own column and Metal4 strap. Only
            # the Via1 column must stay on the drain strip, so Via2 and Via3 spread to three columns.
            low, high = column(top, centre, y0 + DUMMY_COLUMN, DUMMY_CUTS, "Metal1", "Metal2")
            for offset in (-DUMMY_SPREAD, 0.0, DUMMY_SPREAD):
                column(top, centre + offset, y0 + DUMMY_COLUMN, DUMMY_CUTS, "Metal2", "Metal4")
            for metal in ("Metal2", "Metal3", "Metal4"):
                box(top, metal, centre - DUMMY_SPREAD - 0.13, low, centre + DUMMY_SPREAD + 0.13, high)
            vwire(top, "Metal4", centre, high - 0.1, y0 + VDD_RAIL[0] + 0.1, DUMMY_STRAP)
            # Mirror the strap's crossing under dn with a stub under dp, so both lines see the same vdd.
            vwire(top, "Metal4", centre, y0 + LINE_EDGE["dp"][0] - LINE_WIDTH_PER_HALF * 7, low + 0.1, DUMMY_STRAP)
            paths["taps"].setdefault("vdd", []).append(x + pins[f"drain_{half}"][name])
        via(top, x + pins["bit"], y0 + Y_B[role], "Metal2", "Metal3")

        # Label every unit's transconductor drains, which netgen would otherwise leave unnamed.
        for half in ("p", "n"):
            label(top, "Metal2", f"xu{index}_s{half}", x + pins[f"cs_drain_{half}"], y0 + Y_SOURCE - 0.6)
            paths["taps"].setdefault("vss", []).append(x + pins[f"gate_{half}"])
            paths["taps"].setdefault("dp" if half == "p" else "dn", []).append(x + pins[f"drain_{half}"]["l"])
    paths["unit"] = {key: pins[key] for key in ("cs_contacts", "cs_stub", "cascode_contacts")}
    paths["unit"]["dummy_strap"] = [DUMMY_STRAP, VDD_RAIL[0] + 0.1 - (DUMMY_COLUMN + 0.41 * (DUMMY_CUTS - 1) + 0.045)]

    # one well tie along the row, since separate ties would break the buried layer's spacing
    place(top, pcell("ntap1", w=f"{x_end - x0 - 0.8:.2f}u", l="1u"), x0 + 0.4, y0 + Y_NTAP)

    spans = {"all": (x0, x_end), "inner": (x0 + UNIT, x_end - UNIT), "right": (x0 + UNIT, x_end)}
    for name, (metal, y, width, span) in RAILS.items():
        if name not in LINE_EDGE:
            hwire(top, metal, *spans[span], y0 + y, width)
    return x_end


# Supply bus under the row. Everything below the row sits SHIFT lower to make room for it.
SHIFT = 5.6
BUS_Y = (-4.8, -0.4)
BUS_RIGHT = 126.0
# TopMetal1 loop from the pin over the row to the bus's left end (x or y spans)
LOOP_LEFT = (-9.6, -7.0)
LOOP_RIGHT = (123.4, 126.0)
LOOP_TOP = (28.4, 31.0)
# The gate resistors' Metal3 risers cross the bus through a gap in its Metal3.
BUS_GAP = (39.8, 42.7)
TAP_HALF_WIDTH = 0.95
X_CENTROID = 52.0

# Tail reference

CHANNEL = {"vdd": -0.6, "vss": -1.2, "ref": -1.8, "drain_mid": -2.4, "drain_trim": -3.0,
           "source_mid": -3.6, "source_trim": -4.2, "mid": -4.8}
TAIL_AXIS = 11.0
RAIL_PITCH = 0.6
GAP = 0.7


class Channel:
    """Metal3 verticals left of the tail that join each net's rails, one column a net."""

    def __init__(self, cell):
        self.cell = cell
        self.taps = {net: [] for net in CHANNEL}

    def tap(self, net, y, metal="Metal2"):
        self.taps[net].append((y, metal))

    def draw(self):
        for net, taps in self.taps.items():
            if not taps:
                continue
            x = CHANNEL[net]
            heights = [y for y, _ in taps]
            vwire(self.cell, "Metal3", x, min(heights) - 0.2, max(heights) + 0.2, 0.3)
            for y, metal in taps:
                if metal == "Metal4":
                    via(self.cell, x, y, "Metal3", "Metal4")
                else:
                    via(self.cell, x, y, metal, "Metal3", vertical=metal == "Metal1")


def band(cell, channel, y_top, devices, below, above, tie):
    """A row of transistors centred on the tail axis between its gate rails and its drain rails.

    devices are (kind, w, l, ng, flip, strip nets, gate net). Gate rails run above the row and
    source and drain rails below it, all on Metal2; the tie strip lies under the lowest rail
    and takes the strips of its own net. Returns the band's lower edge, the placed devices
    and the gate rails.
    """
    widths = [max(shapes_of(pcell(kind, w=w, l=l, ng=ng), "Activ"), key=lambda b: b.area()).width()
              for kind, w, l, ng, *_ in devices]
    heights = [float(w[:-1]) / ng for _, w, _, ng, *_ in devices]
    total = sum(widths) + GAP * (len(devices) - 1)
    x = TAIL_AXIS - total / 2
    gate_rails = {net: y_top - 0.15 - RAIL_PITCH * index for index, net in enumerate(above)}
    active_bottom = y_top - RAIL_PITCH * len(above) - 0.75 - max(heights)
    rails = {net: active_bottom - 0.6 - RAIL_PITCH * index for index, net in enumerate(below)}
    tie_net, tie_kind = tie
    tie_bottom = active_bottom - 0.75 - RAIL_PITCH * len(below) - (1.0 if tie_kind == "ntap1" else 0.78)
    tie_middle = tie_bottom + (0.5 if tie_kind == "ntap1" else 0.39)
    right = {}
    placed = []
    for (kind, w, l, ng, flip, nets, gate), width in zip(devices, widths):
        device = Mos(cell, kind, w, l, ng, x, active_bottom, flip=flip)
        placed.append(device)
        for strip, net in zip(device.strips, nets):
            if net == tie_net:
                vwire(cell, "Metal1", strip, tie_middle, active_bottom, 0.16)
            elif net == "centroid":
                # two cuts, the second below the rail, clear of the rail above
                vwire(cell, "Metal1", strip, rails[net] - 0.15, active_bottom, 0.16)
                column(cell, strip, rails[net] - 0.41, 2, "Metal1", "Metal2")
                right[net] = strip + 0.15
            elif net in rails:
                vwire(cell, "Metal1", strip, rails[net] - 0.15, active_bottom, 0.16)
                via(cell, strip, rails[net], "Metal1", "Metal2", vertical=True)
                right[net] = max(right.get(net, -1e9), strip + 0.15)
        bar = device.gate("top")
        if gate in gate_rails:
            vwire(cell, "Metal1", device.centre, bar, gate_rails[gate] + 0.15, 0.26)
            via(cell, device.centre, gate_rails[gate], "Metal1", "Metal2")
            right[("gate", gate)] = max(right.get(("gate", gate), -1e9), device.centre + 0.2)
        x += width + GAP

    # rails out to the channel
    for net, y in rails.items():
        if net == "centroid":
            # Widen the return below its rail once it leaves the band.
            wide = right[net] + 1.0
            hwire(cell, "Metal2", right[net] - 0.3, wide + 0.5, y, 0.3)
            box(cell, "Metal2", wide, y - 0.85, X_CENTROID + 0.6, y + 0.15)
            paths["centroid"] = {"y": y, "x": right[net] - 0.15, "wide": wide, "stub": active_bottom - y + 0.15}
            continue
        hwire(cell, "Metal2", CHANNEL[net] - 0.15, right[net], y, 0.3)
        channel.tap(net, y)
    for net, y in gate_rails.items():
        if net in CHANNEL:
            hwire(cell, "Metal2", CHANNEL[net] - 0.15, right[("gate", net)], y, 0.3)
            channel.tap(net, y)
        else:
            hwire(cell, "Metal2", CHANNEL["mid"] - 0.6, right[("gate", net)], y, 0.3)

    # tie strip along the band, joined to the channel on Metal1
    left_edge, right_edge = placed[0].left - 0.6, placed[-1].right + 0.6
    length = right_edge - left_edge
    place(cell, pcell(tie_kind, w=f"{length:.2f}u", l="1u" if tie_kind == "ntap1" else "0.78u"),
          left_edge, tie_bottom)
    hwire(cell, "Metal1", CHANNEL[tie_net] - 0.15, right_edge, tie_middle, 0.6)
    channel.tap(tie_net, tie_middle, "Metal1")
    if tie_kind == "ntap1":
        box(cell, "NWell", left_edge - 0.4, tie_bottom - 0.4, right_edge + 0.4, y_top - RAIL_PITCH * len(above) - 0.2)
    return tie_bottom - 0.5, placed, gate_rails


def tail(top, channel):
    """Tail reference bands under the left of the row; returns where the lowest band ends."""
    # mirror pMOS, the trim side's nine units around the pair's loads
    pmos = []
    for index, role in enumerate("OOOOAOBOOOO"):
        drain = {"O": "ref", "A": "drain_mid", "B": "drain_trim"}[role]
        gate = "drain_mid" if role == "A" else "drain_trim"
        pmos.append(("pmos", "4u", "0.5u", 1, index > 5, ("vdd", drain), gate))
    y, _, _ = band(top, channel, -1.6 - SHIFT, pmos, ["ref", "drain_mid", "drain_trim"], ["drain_trim", "drain_mid"],
                   ("vdd", "ntap1"))

    # trim pair, ABBA, and the reference device
    pair = [("nmos", "5u", "0.5u", 1, False, ("source_mid", "drain_mid"), "mid"),
            ("nmos", "5u", "0.5u", 1, True, ("drain_trim", "source_trim"), "trim"),
            ("nmos", "5u", "0.5u", 1, False, ("source_trim", "drain_trim"), "trim"),
            ("nmos", "5u", "0.5u", 1, True, ("drain_mid", "source_mid"), "mid"),
            ("nmos", "1.85u", "0.13u", 1, False, ("centroid", "ref"), "ref")]
    y, placed, gate_rails = band(top, channel, y - 0.3, pair,
                                 ["source_mid", "source_trim", "drain_mid", "drain_trim", "ref", "centroid"],
                                 ["mid", "trim", "ref"], ("vss", "ptap1"))
    paths["centroid"]["contacts"] = placed[-1].contacts[0]
    label(top, "Metal2", "trim", CHANNEL["mid"] - 0.45, gate_rails["trim"])

    # sinks: master input split around the two tail sinks
    sinks = [("nmos", "2u", "2u", 2, False, ("vss", "ibias", "vss"), "ibias"),
             ("nmos", "1u", "2u", 1, False, ("vss", "source_mid"), "ibias"),
             ("nmos", "1u", "2u", 1, True, ("source_trim", "vss"), "ibias"),
             ("nmos", "2u", "2u", 2, False, ("vss", "ibias", "vss"), "ibias")]
    y_top = y - 0.3
    y, placed, _ = band(top, channel, y_top, sinks, ["source_mid", "source_trim"], [], ("vss", "ptap1"))
    bar = placed[0].top + 0.33
    hwire(top, "Metal1", placed[0].fingers[0][0], placed[-1].fingers[-1][1], bar, 0.26)
    for device in (placed[0], placed[-1]):
        vwire(top, "Metal1", device.strips[1], device.top, bar, 0.16)
    hwire(top, "Metal1", CHANNEL["mid"] - 0.6, placed[0].fingers[0][0], bar, 0.26)
    label(top, "Metal1", "ibias", CHANNEL["mid"] - 0.45, bar)
    return y


# Resistors and capacitors

def resistor_across(cell, length, x_left, y):
    """rppd lying along x with its body from x_left, y to x_left + length, y + 0.5; returns the end pads' x."""
    place(cell, pcell("rppd", w="0.5u", l=f"{length}u", b=0), x_left, y + 0.5, rotation=3)
    return x_left - 0.28, x_left + length + 0.28


def resistor_up(cell, length, x, y_bottom):
    """rppd standing along y from y_bottom; returns the end pads' y."""
    place(cell, pcell("rppd", w="0.5u", l=f"{length}u", b=0), x, y_bottom)
    return y_bottom - 0.28, y_bottom + length + 0.28


def plate_via(cell, x, y):
    """Stack from a Metal2 rail up to a TopMetal1 plate tab."""
    via(cell, x, y, "Metal2", "Metal5")
    box(cell, "Metal5", x - 0.45, y - 0.45, x + 0.45, y + 0.45)
    box(cell, "TopVia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)


# Supply bus and rail

def top_via_array(cell, x1, y1, x2, y2):
    """TopVia1 cuts at 0.84 um pitch, 0.45 um inside a TopMetal1 rectangle; returns the count."""
    columns = int((x2 - x1 - 0.9 - 0.42) / 0.84) + 1
    rows = int((y2 - y1 - 0.9 - 0.42) / 0.84) + 1
    for column_index in range(columns):
        for row in range(rows):
            x = (x1 + x2) / 2 + (column_index - (columns - 1) / 2) * 0.84
            y = (y1 + y2) / 2 + (row - (rows - 1) / 2) * 0.84
            box(cell, "TopVia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
    return columns * rows


def vss_bus(top):
    """Metal1 to Metal5 under the row, tied to each transconductor's sources by its own via array.

    The pin is at the bus's right end, and a TopMetal1 loop over the row feeds its left end too.
    """
    low, high = BUS_Y
    x_stack = X_VDD - 0.6
    extents = {"Metal1": [(0.0, BUS_RIGHT)], "Metal2": [(0.0, BUS_RIGHT)],
               "Metal3": [(0.0, BUS_GAP[0]), (BUS_GAP[1], BUS_RIGHT)],
               "Metal4": [(LOOP_LEFT[0], x_stack), (X_VDD + 0.6, BUS_RIGHT)],
               "Metal5": [(LOOP_LEFT[0], BUS_RIGHT)]}
    box(top, "Metal1", 0.0, low, BUS_RIGHT, 0.2)
    for metal, pieces in extents.items():
        for x1, x2 in pieces:
            box(top, metal, x1, low, x2, high)
    widths = {metal: high - low for metal in extents}
    widths["Metal1"] = 0.2 - low

    # via arrays at each transconductor, along the right end, and at both ends of the loop
    for x in paths["taps"]["vss"]:
        counts = cut_array(top, x - TAP_HALF_WIDTH, low, x + TAP_HALF_WIDTH, high, ["Via1", "Via2", "Via3", "Via4"])
    beyond = max(paths["taps"]["vss"]) + TAP_HALF_WIDTH + 0.5
    cut_array(top, beyond, low, x_stack - 0.2, high, ["Via1", "Via2", "Via3", "Via4"])
    cut_array(top, x_stack + 0.2, low, X_VDD + 0.4, high, ["Via1", "Via2"])
    right_cuts = cut_array(top, X_VDD + 0.8, low, LOOP_RIGHT[0] - 0.2, high, ["Via1", "Via2", "Via3", "Via4"])
    left_cuts = cut_array(top, LOOP_LEFT[0], low, LOOP_LEFT[1], high, ["Via4"])

    # TopMetal1 loop
    box(top, "TopMetal1", LOOP_LEFT[0], low, LOOP_LEFT[1], LOOP_TOP[1])
    box(top, "TopMetal1", LOOP_LEFT[0], LOOP_TOP[0], LOOP_RIGHT[1], LOOP_TOP[1])
    box(top, "TopMetal1", LOOP_RIGHT[0], low, LOOP_RIGHT[1], LOOP_TOP[1])
    left_top = top_via_array(top, LOOP_LEFT[0], low, LOOP_LEFT[1], high)
    right_top = top_via_array(top, LOOP_RIGHT[0], low, LOOP_RIGHT[1], high)
    width = LOOP_LEFT[1] - LOOP_LEFT[0]
    left, right, bus_middle = sum(LOOP_LEFT) / 2, sum(LOOP_RIGHT) / 2, (low + high) / 2
    rise = sum(LOOP_TOP) / 2 - bus_middle
    paths["buses"]["vss"] = {
        "pin": right,
        "layers": [[metal, widths[metal], x1, x2] for metal, pieces in extents.items() for x1, x2 in pieces],
        "loop": {"at": left, "elements": [
            cut_record("loop Via4, left", 0, "Via4", left_cuts),
            cut_record("loop TopVia1, left", 0, "TopVia1", left_top),
            wire_record("loop, left side", 0, ("TopMetal1", width, rise)),
            wire_record("loop, over the row", 0, ("TopMetal1", LOOP_TOP[1] - LOOP_TOP[0], right - left)),
            wire_record("loop, right side", 0, ("TopMetal1", width, rise)),
            cut_record("loop TopVia1, right", 0, "TopVia1", right_top),
            cut_record("loop Via4 to the pin", 0, "Via4", right_cuts),
            cut_record("loop Via3 to the pin", 0, "Via3", right_cuts)]}}

    riser = 0.39 - (low + high) / 2
    paths["tap_elements"]["vss"] = [
        cut_record("source contacts", 1, "Contact", paths["unit"]["cs_contacts"]),
        wire_record("source strips", 1, *[("Metal1", 0.16, paths["unit"]["cs_stub"])] * 2),
        wire_record("tie rail into the bus", 1, ("Metal1", 2 * TAP_HALF_WIDTH, riser)),
    ] + [cut_record(f"{name} array", 1, name, counts) for name in ("Via1", "Via2", "Via3", "Via4")]


def vdd_rail(top):
    """Metal4 and Metal5 over the steering drivers, carrying the dummy cascodes' current to the vdd pin."""
    low, high = VDD_RAIL
    right = X_VDD + 0.15
    for metal in ("Metal4", "Metal5"):
        box(top, metal, 0.0, low, right, high)
    paths["buses"]["vdd"] = {"pin": X_VDD, "layers": [[metal, high - low, 0.0, right] for metal in ("Metal4", "Metal5")]}
    for x in paths["taps"]["vdd"]:
        counts = cut_array(top, x - TAP_HALF_WIDTH, low, x + TAP_HALF_WIDTH, high, ["Via4"])
    cut_array(top, max(paths["taps"]["vdd"]) + TAP_HALF_WIDTH + 0.5, low, right, high, ["Via4"])
    width, length = paths["unit"]["dummy_strap"]
    paths["tap_elements"]["vdd"] = [
        cut_record("drain contacts", 1, "Contact", paths["unit"]["cascode_contacts"]),
        cut_record("Via1 column", 1, "Via1", DUMMY_CUTS),
    ] + [cut_record(f"{name} columns", 1, name, 3 * DUMMY_CUTS) for name in ("Via2", "Via3")] + [
        wire_record("strap", 1, ("Metal4", width, length)),
        cut_record("Via4 array", 1, "Via4", counts),
    ]


def line_rails(top, x_end):
    """Drain rails that widen toward the ports as each line cascode adds its current."""
    for net, (edge, direction) in LINE_EDGE.items():
        metal, _, least, _ = RAILS[net]
        taps = sorted(paths["taps"][net])
        edges = [UNIT] + taps + [x_end]
        pieces = []
        for count, (left, right) in enumerate(zip(edges, edges[1:])):
            width = max(least, LINE_WIDTH_PER_HALF * count)
            box(top, metal, left, edge, right, edge + direction * width)
            pieces.append([metal, width, left, right])
        paths["buses"][net] = {"pin": x_end - 0.5, "layers": pieces}
        paths["tap_elements"][net] = [cut_record("drain contacts", 1, "Contact", paths["unit"]["cascode_contacts"])] + [
            cut_record(f"{name} column", 1, name, 2) for name in ("Via1", "Via2", "Via3", "Via4")]


# Core floorplan

Y_RB = -30.0 - SHIFT
Y_RD = {"XRDG": -32.0 - SHIFT, "XRDH": -34.0 - SHIFT, "XRDL": -36.0 - SHIFT}
X_RD = 0.5
X_RB = {"gp": 40.0, "gn": 42.0}
CAPS = {"gp": (53.6, Y_GP), "gn": (81.6, Y_GN)}
CAP_Y, CAP = -27.9 - SHIFT, 25.8
X_VSS, X_VDD = 119.6, 120.4


def build():
    top = layout.create_cell("dtf_tapcore")
    print("dtf_tapcore: drawing the unit row")
    x_end = unit_row(top, 0.0, 0.0)
    print("dtf_tapcore: drawing the tail reference")
    channel = Channel(top)
    tail(top, channel)

    print("dtf_tapcore: drawing the supply bus and rail")
    vss_bus(top)
    vdd_rail(top)
    line_rails(top, x_end)

    # Return the reference device to the bus at the transconductors' centroid.
    centroid = paths["centroid"]
    landing = (X_CENTROID - 0.6, centroid["y"] - 0.85, X_CENTROID + 0.6, centroid["y"] + 0.15)
    box(top, "Metal3", *landing)
    landing_cuts = cut_array(top, *landing, ["Via2"])
    vwire(top, "Metal3", X_CENTROID, centroid["y"], BUS_Y[0] + 0.3, 0.8)
    paths["buses"]["ref"] = {"pin": X_CENTROID, "layers": []}
    paths["taps"]["ref"] = [X_CENTROID]
    # XMREF copies a transconductor half at 1.85 um of its 10 um
    share = 1.85 / 10
    paths["tap_elements"]["ref"] = [
        cut_record("source contacts", share, "Contact", centroid["contacts"]),
        wire_record("source strip", share, ("Metal1", 0.16, centroid["stub"])),
        cut_record("Via1 column", share, "Via1", 2),
        wire_record("return rail in the band", share, ("Metal2", 0.3, centroid["wide"] - centroid["x"])),
        wire_record("return rail", share, ("Metal2", 1.0, X_CENTROID - centroid["wide"])),
        cut_record("Via2 array", share, "Via2", landing_cuts),
        wire_record("riser to the bus", share, ("Metal3", 0.8, BUS_Y[0] + 0.3 - centroid["y"])),
    ]

    # gate bias resistors from the reference to each half's gate rail
    for net, x in X_RB.items():
        lower, upper = resistor_up(top, 19.4, x, Y_RB)
        centre = x + 0.25
        via(top, centre, upper, "Metal1", "Metal3")
        vwire(top, "Metal3", centre, upper - 0.15, Y_GP if net == "gp" else Y_GN, 0.3)
        via(top, centre, Y_GP if net == "gp" else Y_GN, "Metal2", "Metal3")
        via(top, centre, lower, "Metal1", "Metal2")
    hwire(top, "Metal2", CHANNEL["ref"] - 0.15, X_RB["gn"] + 0.4, Y_RB - 0.28, 0.3)
    channel.tap("ref", Y_RB - 0.28)

    # Lay the long mid-supply and trim-slope resistors along the bottom edge. Their mid
    # and source ends meet the channel on the left, the supply ends the straps on the right.
    ends = {}
    for name, length in (("XRDG", 92.3), ("XRDH", 117.9), ("XRDL", 117.9)):
        ends[name] = resistor_across(top, length, X_RD, Y_RD[name])
    for name, net in (("XRDG", "source_mid"), ("XRDH", "mid"), ("XRDL", "mid")):
        y = Y_RD[name] + 0.25
        via(top, ends[name][0], y, "Metal1", "Metal2", vertical=True)
        hwire(top, "Metal2", CHANNEL[net] - 0.15, ends[name][0] + 0.1, y, 0.3)
        channel.tap(net, y)
    y_return = Y_RD["XRDG"] - 0.75
    x = ends["XRDG"][1]
    via(top, x, Y_RD["XRDG"] + 0.25, "Metal1", "Metal2", vertical=True)
    vwire(top, "Metal2", x, y_return - 0.15, Y_RD["XRDG"] + 0.4, 0.3)
    hwire(top, "Metal2", CHANNEL["source_trim"] - 0.15, x + 0.15, y_return, 0.3)
    channel.tap("source_trim", y_return)
    for name, strap, upper in (("XRDH", X_VDD, "Metal4"), ("XRDL", X_VSS, "Metal3")):
        y = Y_RD[name] + 0.25
        via(top, ends[name][1], y, "Metal1", "Metal2", vertical=True)
        hwire(top, "Metal2", ends[name][1] - 0.1, strap + 0.25, y, 0.3)
        via(top, strap, y, "Metal2", upper)

    # supply straps at the right end
    vwire(top, "Metal3", X_VSS, Y_RD["XRDL"], Y_B["vss"] + 0.2, 0.3)
    for y, metal, width in ((0.39, "Metal1", 0.6), (Y_PTAP2 + 0.39, "Metal1", 0.6), (Y_B["vss"], "Metal2", 0.4)):
        hwire(top, metal, x_end - 0.5, X_VSS + 0.3, y, width)
        via(top, X_VSS, y, metal, "Metal3", vertical=metal == "Metal1")
    vwire(top, "Metal4", X_VDD, Y_RD["XRDH"], Y_NTAP + 0.8, 0.3)
    hwire(top, "Metal1", x_end - 0.5, X_VDD + 0.3, Y_NTAP + 0.5, 0.8)
    via(top, X_VDD, Y_NTAP + 0.5, "Metal1", "Metal4", vertical=True)

    # supplies into the channel on the left
    hwire(top, "Metal1", CHANNEL["vss"] - 0.15, 0.5, 0.39, 0.6)
    channel.tap("vss", 0.39, "Metal1")
    hwire(top, "Metal1", CHANNEL["vdd"] - 0.15, 0.5, Y_NTAP + 0.5, 0.8)
    channel.tap("vdd", Y_NTAP + 0.5, "Metal1")
    channel.draw()

    print("dtf_tapcore: drawing the coupling capacitors and ports")

    # Mirror the coupling capacitors about their common edge, each top plate taken up
    # by a TopMetal1 tab to its own half's gate rail.
    for x, rail in CAPS.values():
        place(top, pcell("cmim", w=f"{CAP}u", l=f"{CAP}u"), x, CAP_Y)
        centre = x + CAP / 2
        box(top, "TopMetal1", centre - 1.0, CAP_Y + CAP - 1.0, centre + 1.0, rail + 0.7)
        plate_via(top, centre, rail)
    label(top, "Metal5", "linep", CAPS["gp"][0] - 0.3, CAP_Y - 0.3)
    label(top, "Metal5", "linen", CAPS["gn"][0] + CAP + 0.3, CAP_Y - 0.3)

    # ports at the row's right end
    for name in ("dp", "dn"):
        label(top, "Metal5", name, x_end - 0.5, RAILS[name][1])
    for name in ("b0", "b1", "b2"):
        label(top, "Metal2", name, x_end - 0.5, RAILS[name][1])
    label(top, "Metal1", "vcas", x_end - 0.5, Y_VCAS)
    label(top, "Metal3", "vss", paths["buses"]["vss"]["pin"], sum(BUS_Y) / 2)
    label(top, "Metal4", "vdd", X_VDD, sum(VDD_RAIL) / 2)

    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(OUTPUT))
    PATHS_OUTPUT.write_text(json.dumps(paths, indent=1) + "\n")
    bounds = top.dbbox()
    print(f"dtf_tapcore: wrote {OUTPUT}, {bounds.width():.2f} x {bounds.height():.2f} um")


if __name__ == "__main__":
    build()
