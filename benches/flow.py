#!/usr/bin/env python3
"""Decoder through the stock OpenROAD flow."""

import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "layout" / "decoder"
PLATFORM = "ihp-sg13g2"
NAME = "dtf_decoder"
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
TIMING = ("setup_slack_ns", "hold_slack_ns", "cell_count", "cell_area_um2", "die_area_um2",
          "die_width_um", "die_height_um", "unrouted_nets")
COUNTS = ("cell_count", "unrouted_nets")
FLOW_TIMEOUT_S = 1800
STA_TIMEOUT_S = 300


class FlowError(Exception):
    pass


def route_violations(log, report):
    """Violations left by detailed routing: the router's last count and the entries of its report."""
    counts = re.findall(r"Number of violations = (\d+)\.?\s*$", log, re.MULTILINE)
    if not counts:
        raise FlowError("the detailed routing log gives no violation count")
    listed = len(re.findall(r"^\s*violation type:", report, re.MULTILINE))
    if report.strip() and not listed:
        raise FlowError("the routing report has text but no violation entry")
    return max(int(counts[-1]), listed)


def timing(text):
    """Figures that the timing script prints, each exactly once."""
    figures = {}
    for line in text.splitlines():
        if not line.startswith("flow_sta:"):
            continue
        found = re.fullmatch(r"flow_sta: (\w+) = (\S+)", line.strip())
        if not found or found[1] not in TIMING:
            raise FlowError(f"unreadable timing line: {line!r}")
        if found[1] in figures:
            raise FlowError(f"{found[1]} is printed twice")
        try:
            value = int(found[2]) if found[1] in COUNTS else float(found[2])
        except ValueError:
            raise FlowError(f"{found[1]} is not a number: {found[2]!r}")
        # OpenSTA gives a huge slack where nothing is timed
        if not math.isfinite(value) or abs(value) > 1e6:
            raise FlowError(f"{found[1]} is {found[2]}, so nothing was timed")
        figures[found[1]] = value
    missing = [name for name in TIMING if name not in figures]
    if missing:
        raise FlowError(f"the timing script did not print {', '.join(missing)}")
    return figures


def worst(figures):
    """Worst of setup and hold slack at one corner."""
    return min(figures["setup_slack_ns"], figures["hold_slack_ns"])


def run(command, folder, log, timeout, environment=None):
    """Run a tool with its output in a log file, and refuse a failed run."""
    try:
        with open(folder / log, "w") as output:
            result = subprocess.run(command, cwd=folder, stdout=output, stderr=subprocess.STDOUT,
                                    timeout=timeout, env=environment)
    except subprocess.TimeoutExpired:
        raise FlowError(f"{command[0]} did not finish in {timeout} s, see {folder / log}")
    text = (folder / log).read_text(errors="replace")
    if result.returncode != 0:
        print(text[-3000:], file=sys.stderr)
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {folder / log}")
    return text


def read(path):
    if not path.is_file():
        raise FlowError(f"the flow left no {path}")
    return path.read_text(errors="replace")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the stock OpenROAD flow")
    for tool in ("make", "yosys", "openroad", "klayout"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on the PATH")

    # Run the flow from a clean work folder
    work = folder / "orfs"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir()
    cores = os.environ.get("FLOW_CORES", "2")
    print(f"flow: running the stock flow on {NAME} with {cores} cores")
    start = time.monotonic()
    run(["make", "-C", flow_home, f"DESIGN_CONFIG={DESIGN / 'config.mk'}", f"WORK_HOME={work}",
         f"NUM_CORES={cores}", "finish"], folder, "flow.log", FLOW_TIMEOUT_S)
    print(f"flow: finished in {time.monotonic() - start:.0f} s")
    results = work / "results" / PLATFORM / NAME / "base"
    logs = work / "logs" / PLATFORM / NAME / "base"
    reports = work / "reports" / PLATFORM / NAME / "base"
    for built in ("6_final.odb", "6_final.spef", "6_final.gds"):
        if not (results / built).is_file():
            raise FlowError(f"the flow left no {results / built}")

    # Read the router's violations
    violations = route_violations(read(logs / "5_2_route.log"), read(reports / "5_route_drc.rpt"))
    print(f"flow: detailed routing left {violations} violations")

    # Time the routed design with one Liberty loaded at a time
    corners = {}
    for corner, liberty in LIBERTY.items():
        print(f"flow: timing at the {corner} corner with a 5 % derate")
        environment = dict(os.environ,
                           DECODER_ODB=str(results / "6_final.odb"),
                           DECODER_SPEF=str(results / "6_final.spef"),
                           DECODER_SDC=str(DESIGN / "constraint.sdc"),
                           DECODER_LIB=str(Path(flow_home) / "platforms" / PLATFORM / "lib" / liberty))
        text = run(["openroad", "-exit", "-no_init", str(DESIGN / "sta.tcl")], folder, f"sta_{corner}.log",
                   STA_TIMEOUT_S, environment)
        corners[corner] = timing(text)
        print(f"flow: {corner} setup slack {corners[corner]['setup_slack_ns']:.3f} ns, "
              f"hold slack {corners[corner]['hold_slack_ns']:.3f} ns")

    slow = corners["slow"]
    print(f"flow: die {slow['die_width_um']:.2f} x {slow['die_height_um']:.2f} um")
    unrouted = slow["unrouted_nets"]
    if unrouted:
        print(f"flow: {unrouted} signal nets have no routed wire")
    print(f"route_violations = {violations + unrouted}")
    for corner, figures in corners.items():
        print(f"slack_{corner}_ns = {worst(figures):.4f}")
        print(f"setup_slack_{corner}_ns = {figures['setup_slack_ns']:.4f}")
        print(f"hold_slack_{corner}_ns = {figures['hold_slack_ns']:.4f}")
    print(f"area_um2 = {slow['die_area_um2']:.1f}")
    print(f"cell_area_um2 = {slow['cell_area_um2']:.1f}")
    print(f"cell_count = {slow['cell_count']}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
