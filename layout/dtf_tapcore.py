#!/usr/bin/env python3
"""dtf_tapcore layout"""

import os
import sys
from pathlib import Path

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [str(KIT), str(KIT / "pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

OUTPUT = Path("build/gds/dtf_tapcore.gds")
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
    stack = pcell("via_stack", b_layer=bottom, t_layer=top, vn_columns=1, vn_rows=1)
    place(cell, stack, x, y, rotation=1 if vertical else 0)

    # Widen the pads between the ends to the Metal2 and Metal3 minimum area.
    for metal in METALS[METALS.index(bottom) + 1:METALS.index(top)]:
        across, along = (0.3, 0.5) if vertical else (0.5, 0.3)
        box(cell, metal, x - across / 2, y - along / 2, x + across / 2, y + along / 2)


def label(cell, name, text, x, y, width=0.2):
    cell.shapes(layer(name, PIN)).insert(db.DBox(x - width / 2, y - width / 2, x + width / 2, y + width / 2))
    cell.shapes(layer(name, TEXT)).insert(db.DText(text, db.DTrans(x, y)))


# Transistors

class Mos:
    """A placed kit transistor with its strips, fingers and active area in the parent's um."""

    def __init__(self, cell, kind, w, l, ng, x, y):
        self.cell = cell
        self.child = pcell(kind, w=w, l=l, ng=ng)
        place(cell, self.child, x, y)
        self.x, self.y = x, y
        active = max(shapes_of(self.child, "Activ"), key=lambda b: b.area())
        self.left, self.bottom = x + active.left, y + active.bottom
        self.right, self.top = x + active.right, y + active.top
        strips = {(b.left, b.right) for b in shapes_of(self.child, "Metal1") if b.height() >= active.height() - 1e-6}
        self.strips = sorted(x + (a + b) / 2 for a, b in strips)
        fingers = {(b.left, b.right) for b in shapes_of(self.child, "GatPoly")}
        self.fingers = sorted((x + a, x + b) for a, b in fingers)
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
HALF = UNIT / 2
Y_GP, Y_GN = 1.5, 2.15
Y_CS, Y_CASCODE = 3.2, 9.0
Y_SOURCE = 9.3
Y_DP, Y_DN, Y_DUM = 10.05, 10.85, 11.65
Y_NEUTRAL, Y_LINE, Y_DUMMY = 13.05, 13.6, 14.15
Y_INV_N, Y_PTAP2, Y_INV_P = 15.0, 17.4, 19.4
Y_VCAS, Y_NTAP = 22.4, 23.0
NWELL = (18.6, 24.3)
Y_B = {"b0": 24.9, "b1": 25.55, "b2": 26.2, "vss": 26.85}
TOP = 27.3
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

    for half, sign in (("p", 1), ("n", -1)):
        def at(x, width=1.32):
            return x if half == "p" else mirror_x(x, width)

        # transconductor, gate tapped below, sources down to the ties
        source = Mos(cell, "nmos", "10u", "0.13u", 2, at(2.22), Y_CS)
        source.gate("bottom", metal=(source.left + 0.43, source.left + 0.89))
        vwire(cell, "Metal1", source.centre, Y_GP - 0.3, Y_CS - 0.2, 0.26)
        for strip in (0, 2):
            source.extend(strip, 0.6)
        pins[f"gate_{half}"] = source.centre

        # cascode node up to the stacks' sources
        via(cell, source.strips[1], Y_CS + 4.7, "Metal1", "Metal2", vertical=True)
        vwire(cell, "Metal2", source.strips[1], Y_CS + 4.55, Y_SOURCE, 0.3)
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
RAILS = {"gp": ("Metal2", Y_GP, 0.4), "gn": ("Metal2", Y_GN, 0.4),
         "dp": ("Metal4", Y_DP, 0.5), "dn": ("Metal4", Y_DN, 0.5), "dum": ("Metal4", Y_DUM, 0.5),
         "b0": ("Metal2", Y_B["b0"], 0.4), "b1": ("Metal2", Y_B["b1"], 0.4),
         "b2": ("Metal2", Y_B["b2"], 0.4), "bvss": ("Metal2", Y_B["vss"], 0.4)}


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
                    via(top, x + centre, y0 + Y_DUM, "Metal1", "Metal4", vertical=True)
            via(top, x + pins["bit"], y0 + Y_B["vss"], "Metal2", "Metal3")
            continue
        via(top, x + pins["gate_p"], y0 + Y_GP, "Metal1", "Metal2")
        via(top, x + pins["gate_n"], y0 + Y_GN, "Metal1", "Metal2")
        # each half drives its own line and crosses its neutraliser to the other
        drains = {("p", "l"): Y_DP, ("p", "n"): Y_DN, ("p", "d"): Y_DUM,
                  ("n", "l"): Y_DN, ("n", "n"): Y_DP, ("n", "d"): Y_DUM}
        for (half, name), y in drains.items():
            via(top, x + pins[f"drain_{half}"][name], y0 + y, "Metal1", "Metal4", vertical=True)
        via(top, x + pins["bit"], y0 + Y_B[role], "Metal2", "Metal3")

    # one well tie along the row, since separate ties would break the buried layer's spacing
    place(top, pcell("ntap1", w=f"{x_end - x0 - 0.8:.2f}u", l="1u"), x0 + 0.4, y0 + Y_NTAP)

    for name, (metal, y, width) in RAILS.items():
        hwire(top, metal, x0, x_end, y0 + y, width)
    return x_end


def build():
    top = layout.create_cell("dtf_tapcore")
    unit_row(top, 0.0, 0.0)
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(OUTPUT))
    print(f"dtf_tapcore: wrote {OUTPUT}, {top.dbbox().width():.2f} x {top.dbbox().height():.2f} um")


if __name__ == "__main__":
    build()
