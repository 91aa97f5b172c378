#!/usr/bin/env python3
"""Decoder testbench in Icarus."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "dtf_decoder.sv", ROOT / "benches" / "logic" / "dtf_decoder_tb.sv"]
SUMMARY = ("checks", "failures", "unknown_outputs")
# The random run alone makes 20000 checks, so fewer means the testbench stopped early
LEAST_CHECKS = 20000
TIMEOUT_S = 600


class LogicError(Exception):
    pass


def summary(text):
    """The testbench's closing counts, each printed exactly once."""
    counts = {}
    for line in text.splitlines():
        if not line.startswith("logic: ") or " = " not in line:
            continue
        found = re.fullmatch(r"logic: (\w+) = (\d+)", line.strip())
        if not found or found[1] not in SUMMARY:
            raise LogicError(f"unreadable summary line: {line!r}")
        if found[1] in counts:
            raise LogicError(f"{found[1]} is printed twice")
        counts[found[1]] = int(found[2])
    missing = [name for name in SUMMARY if name not in counts]
    if missing:
        raise LogicError(f"no summary line for {', '.join(missing)}")
    if counts["checks"] < LEAST_CHECKS:
        raise LogicError(f"only {counts['checks']} checks, fewer than the {LEAST_CHECKS} of the random run")
    return counts


def run(command, folder, log):
    """Run a tool, keep its output in the run folder, and refuse a failed run."""
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise LogicError(f"{command[0]} did not finish in {TIMEOUT_S} s")
    (folder / log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        print(result.stdout[-2000:] + result.stderr[-2000:], file=sys.stderr)
        raise LogicError(f"{command[0]} exited with {result.returncode}, see {folder / log}")
    return result.stdout


def simulate(sources, folder):
    """Compile and run a testbench in the folder, and return its closing counts."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise LogicError(f"{tool} is not on the PATH")

    # Compile the decoder and its testbench
    print("logic: compiling with iverilog -g2012")
    run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", "testbench.vvp", *map(str, sources)],
        folder, "iverilog.log")

    # Run it and read the counts
    print("logic: running vvp")
    output = run(["vvp", "-n", "testbench.vvp"], folder, "vvp.log")
    for line in output.splitlines():
        if line.startswith("logic: ") and " = " not in line:
            print(line)
    return summary(output)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    counts = simulate(SOURCES, folder)
    for name in SUMMARY:
        print(f"{name} = {counts[name]}")


if __name__ == "__main__":
    try:
        main()
    except LogicError as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
