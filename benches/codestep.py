#!/usr/bin/env python3
"""Five-tap code load through the decoder"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import measure  # noqa: E402
import testmode  # noqa: E402
from testmode import nanoseconds  # noqa: E402
from model import chip, spice  # noqa: E402

NS = 1e-9
PERIOD = 2 * NS
FIRST_EDGE = 1 * NS
EDGE = 50e-12
RESET_RELEASE = 2 * NS
LOADED_CODE = 7
# The edges that load code 7 into every tap and code 0 again. They are two clock periods apart
# at 500 MHz, the least interval that the datasheet states for settling.
LOAD_UP = 5 * NS
INTERVAL = 2 * PERIOD
LOAD_DOWN = LOAD_UP + INTERVAL
WINDOW = 8 * NS
REST_SPAN = 1 * NS
# Charge has moved once the gates have settled, and the replica returns under 1 % of the
# droop within this time after the edge, so the droop at that point gives the charge drawn.
CHARGE_AFTER = 1 * NS
BAND = 0.02
# vcas's capacitance and the replica's conductance are both read well below their corner
PROBE_FREQUENCY = 1e6
RAMP = 10 * NS
POWER_UP_SPAN = 8e-6
UNITS = range(1, 8)
# Tap 1 is the drawn core, whose extraction names only the b0 unit's inner nets (xu4_*)
DRAWN_UNIT = 4
DOUBLED_AT_LEAST = 1.5
TAP_CELLS = {1: "dtf_tapcore", 2: "dtf_tap", 3: "dtf_tap", 4: "dtf_tap", 5: "dtf_tap"}


def probes():
    """(name, vector) of vcas and of every steering gate that the netlist names."""
    found = [("vcas", "v(xdut.xfilter.vcas)")]
    for gate in ("line", "dummy"):
        found.append((f"tap 1 unit {DRAWN_UNIT} {gate} gate", f"v(xdut.xfilter.xtap1.xu{DRAWN_UNIT}_{gate}_gate)"))
    for position in list(chip.TAPS)[1:]:
        for unit in UNITS:
            for gate in ("line", "dummy"):
                found.append((f"tap {position} unit {unit} {gate} gate",
                              f"v(xdut.xfilter.xtap{position}.xu{unit}.{gate}_gate)"))
    return found


def code_pwl(code, stop):
    """An alter vector for one code pin, set a quarter period ahead of both loading edges."""
    if not code:
        return "[ 0 0 " + nanoseconds(stop) + " 0 ]"
    up, down = LOAD_UP - PERIOD / 4, LOAD_DOWN - PERIOD / 4
    return (f"[ 0 0 {nanoseconds(up)} 0 {nanoseconds(up + EDGE)} $high "
            f"{nanoseconds(down)} $high {nanoseconds(down + EDGE)} 0 {nanoseconds(stop)} 0 ]")


def stimulus(term_code):
    """Control lines for the clock, reset, termination code and every tap's code pins."""
    stop = LOAD_DOWN + WINDOW
    lines = testmode.clock_and_reset(term_code, stop, PERIOD, FIRST_EDGE, RESET_RELEASE)

    # Every tap's code, 0 to 7 and back
    for position in chip.TAPS:
        for bit in range(3):
            lines.append(f"alter @vcode{position}_{bit}[pwl] = {code_pwl((LOADED_CODE >> bit) & 1, stop)}")
    return lines, stop


def extra_taps():
    """A copy of the five taps on vcas, loaded by the decoder's own outputs, which doubles the swapped charge.

    The copies sit on quiet lines with their own 20 uA bias, and reach vcas and the flop outputs
    by their flattened names. Tap 1's copy is the drawn core as well.
    """
    lines = []
    for position in chip.TAPS:
        codes = " ".join(f"xdut.steer{position}_{bit}" for bit in range(3))
        lines += [f"xextra{position} 0 0 vdd vdd {codes} trim{position} extra_bias{position} "
                  f"xdut.xfilter.vcas vdd 0 {TAP_CELLS[position]}",
                  f"iextra{position} vdd extra_bias{position} 20u"]
    return lines


def termination_and_rail():
    """The termination trim's code, and vcas's capacitance and conductance at rest, every tap at code 0."""
    body = "\n".join([f".include {spice.ROOT}/benches/fixture.sp", "iprobe 0 xdut.vcas dc 0 ac 1",
                      ".options noopiter", ".control", f".include {spice.ROOT}/benches/term_trim.inc",
                      f"ac lin 1 {PROBE_FREQUENCY:g} {PROBE_FREQUENCY:g}",
                      f"let vcas_pf = 1e12 * imag(1 / v(xdut.vcas)) / (2 * pi * {PROBE_FREQUENCY:g})",
                      "let vcas_ms = 1e3 * real(1 / v(xdut.vcas))",
                      "print vcas_pf vcas_ms", ".endc"])
    log = spice.run_log("codestep_termination", spice.deck("dtf5 termination trim and vcas admittance", body))
    found = spice.values(log, ["term_code", "vcas_pf", "vcas_ms"])
    code = found["term_code"]
    if code != int(code) or not 0 <= code <= 7:
        raise spice.SpiceError(f"the termination trim printed code {code:g}")
    if found["vcas_pf"] <= 0 or found["vcas_ms"] <= 0:
        raise spice.SpiceError(f"vcas reads {found['vcas_pf']:g} pF and {found['vcas_ms']:g} mS")
    return int(code), found["vcas_pf"] * 1e-12, found["vcas_ms"] * 1e-3


def transient(term_code, name, extra=()):
    """Run the code load through the decoder and return the record's time and traces by name."""
    lines, stop = stimulus(term_code)
    names, vectors = zip(*probes())
    body = "\n".join([f".include {spice.ROOT}/benches/top.sp", *extra, ".control", *lines,
                      "save " + " ".join(vectors), f"tran 5p {nanoseconds(stop)} 0 20p",
                      f"wrdata {name}.txt " + " ".join(vectors), ".endc"])
    (spice.folder() / f"{name}.txt").unlink(missing_ok=True)
    print(f"codestep: all taps to code {LOADED_CODE} at {LOAD_UP / NS:.0f} ns and back at "
          f"{LOAD_DOWN / NS:.0f} ns, {len(vectors)} nets, {stop / NS:.0f} ns")
    log = spice.run_log(name, spice.deck("dtf5 code load through the decoder", body))
    failed = testmode.COSIM_FAILED.search(log)
    if failed:
        raise spice.SpiceError(f"the decoder did not load in d_cosim ({failed[0]}); see {name}.log")
    time, traces = measure.read_wrdata(spice.folder() / f"{name}.txt", len(vectors))
    return time, dict(zip(names, traces)), stop


def power_up():
    """Time from the end of a fast supply ramp until vcas stays within its band, five taps at code 0."""
    taps = "\n".join(f"xtap{position}_{copy} 0 0 supply_{copy} supply_{copy} 0 0 0 trim bias{position}_{copy} "
                     f"vcas_{copy} supply_{copy} 0 dtf_tap" for copy in ("rest", "ramp") for position in chip.TAPS)
    body = "\n".join([
        f".include {spice.ROOT}/cells/dtf_tap.sp", "vtrim trim 0 0.6",
        "vsupply_rest supply_rest 0 {vdd}",
        "xbias_rest " + " ".join(f"bias{position}_rest" for position in chip.TAPS) + " vcas_rest supply_rest 0 dtf_bias",
        f"vsupply_ramp supply_ramp 0 pwl(0 0 {RAMP:g} {{vdd}})",
        "xbias_ramp " + " ".join(f"bias{position}_ramp" for position in chip.TAPS) + " vcas_ramp supply_ramp 0 dtf_bias",
        taps,
        # Hold the copy at rest in its running state, so that its vcas is the band's centre
        ".nodeset v(xbias_rest.ng)=0.6 v(xbias_rest.pg)=0.6",
        ".control", "op", "let rest = v(vcas_rest)", 'set rest = "$&rest"',
        f"tran 2n {POWER_UP_SPAN:g} 0 50n", "let rest = $rest",
        f"let outside = abs(v(vcas_ramp) - rest) gt {BAND:g} * rest",
        f"let vcas_ready_us = 1e6 * (vecmax(time * outside) - {RAMP:g})",
        "print rest vcas_ready_us", ".endc"])
    log = spice.run_log("codestep_power_up", spice.deck("dtf5 vcas after a supply ramp", body))
    found = spice.values(log, ["rest", "vcas_ready_us"])
    if found["vcas_ready_us"] >= (POWER_UP_SPAN - RAMP) * 1e6 * 0.99:
        raise spice.SpiceError(f"vcas never settled within {POWER_UP_SPAN * 1e6:g} us of the supply ramp")
    return max(found["vcas_ready_us"], 0.0) * 1e-6


def report(label, time, traces, stop, capacitance, taps):
    """Print each edge's droop, charge and settling, and give the worst settling and droop."""
    edges = [LOAD_UP, LOAD_DOWN]
    found = measure.load_settling(time, traces, "vcas", edges, stop, BAND, REST_SPAN)
    charges = measure.edge_charges(time, traces["vcas"], edges, CHARGE_AFTER, capacitance)
    for edge, figures, charge in zip(edges, found["edges"], charges):
        gates = {name: value for name, value in figures["settle"].items() if name != "vcas"}
        slowest = max(gates, key=gates.get)
        at = f"codestep: {label}, edge at {edge / NS:.0f} ns"
        print(f"{at}, vcas moves {figures['droop'] * 1e3:.2f} mV at most from {found['rest']:.4f} V "
              f"and settles in {figures['settle']['vcas'] / NS:.3f} ns")
        print(f"{at}, {charge * 1e12:.3f} pC drawn from vcas, {charge / taps * 1e15:.0f} fC per tap")
        print(f"{at}, slowest gate {slowest}, {gates[slowest] / NS:.3f} ns")
        for position in chip.TAPS:
            tap = [value for name, value in gates.items() if name.startswith(f"tap {position} ")]
            print(f"{at}, tap {position} gates settle in {max(tap) / NS:.3f} ns")
        for name in figures["late"]:
            print(f"{at}, {name} is still outside its band when the window closes")
    droop = max(figures["droop"] for figures in found["edges"])
    return found["worst"], droop, found["band"]


def main():
    testmode.compile_decoder("codestep")
    term_code, capacitance, conductance = termination_and_rail()
    print(f"codestep: termination code {term_code}, {capacitance * 1e12:.1f} pF and {conductance * 1e3:.3f} mS "
          f"on vcas at rest, so vcas returns with a time constant of {capacitance / conductance * 1e6:.3f} us")

    time, traces, stop = transient(term_code, "codestep_load")
    settle, droop, band = report("five taps", time, traces, stop, capacitance, len(chip.TAPS))

    # Repeat with a copy of every tap on the rail, which doubles the charge that a load swaps
    time, traces, stop = transient(term_code, "codestep_double", extra_taps())
    settle_double, droop_double, _ = report("charge doubled", time, traces, stop, capacitance, 2 * len(chip.TAPS))

    print(f"codestep: band {band * 1e3:.2f} mV, 2 % of vcas at rest, doubled charge moves vcas "
          f"{droop_double / droop:.2f} times as far")

    # A flattened name that misses its net leaves the copy floating without an error
    if droop_double < DOUBLED_AT_LEAST * droop:
        raise ValueError(f"the copy of the taps moved vcas only {droop_double / droop:.2f} times as far, "
                         "so it did not reach vcas or the decoder's outputs")

    # The droop follows the charge, so the band holds this many times the five taps' charge
    print(f"charge_margin = {band / droop:.4f}")
    print(f"droop_mv = {droop * 1e3:.4f}")
    print(f"droop_double_mv = {droop_double * 1e3:.4f}")
    print(f"settle_ns = {settle / NS:.6g}")
    print(f"settle_double_ns = {settle_double / NS:.6g}")

    # Time vcas after power-up, which its reservoir now sets
    ready = power_up()
    print(f"codestep: vcas within its band {ready * 1e6:.2f} us after a {RAMP / NS:.0f} ns supply ramp")
    print(f"vcas_ready_us = {ready * 1e6:.6g}")


if __name__ == "__main__":
    chip.command("codestep", main)
