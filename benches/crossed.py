#!/usr/bin/env python3
"""Crossed-corner results table"""

import argparse
import re
import sys
from pathlib import Path

ROW = re.compile(r"^row (\w+), (met|missed|measured)(?: on the (\w+))?: (\S+)(?: (\S+))? \((.+)\) at (\S+)( \w+=\S+)?$")
LIMIT_WORDS = {"at most": "≤", "at least": "≥"}


class CollectError(Exception):
    pass


def read_run(log, bench, corner):
    """Rows, printed figures and verdicts of one `signoff sim` run, from its output."""
    if not log.is_file():
        raise CollectError(f"{log} is missing, so {bench} did not run at {corner}")
    figures = {}
    rows = {}
    for line in log.read_text().splitlines():
        if line.startswith(f"{bench} {corner}: "):
            for pair in line.split(": ", 1)[1].split(", "):
                name, equals, value = pair.partition("=")
                if not equals:
                    raise CollectError(f"{log}: figure '{pair}' has no value")
                figures[name] = number(value, log)
            continue
        if not line.startswith("row "):
            continue
        match = ROW.match(line)
        if not match:
            raise CollectError(f"{log}: '{line}' is not a measured row")
        name, status, netlist, value, unit, limit, where, setting = match.groups()
        if where != corner:
            raise CollectError(f"{log}: row {name} is at {where}, not {corner}")
        # a row run with its own setting (at = {vdd = ...}) is kept apart from the plain one
        if setting:
            name += setting
        rows[name] = {"status": status, "netlist": netlist or "configured", "value": number(value, log),
                      "unit": unit or "", "limit": limit}
    if not rows:
        raise CollectError(f"{log} has no judged row, so {bench} failed at {corner}")
    return figures, rows


def number(text, log):
    try:
        return float(text)
    except ValueError:
        raise CollectError(f"{log}: '{text}' is not a number") from None


def read_seconds(path):
    try:
        return float(path.read_text())
    except (OSError, ValueError):
        raise CollectError(f"{path} holds no run time") from None


def limit_text(limit, unit):
    if limit == "no limit":
        return f"printed, {unit}" if unit else "printed"
    for words, sign in LIMIT_WORDS.items():
        if limit.startswith(words + " "):
            limit = sign + " " + limit[len(words) + 1:]
    return f"{limit} {unit}".strip()


def cell(row):
    text = f"{row['value']:.4g}"
    if row["status"] in ("met", "measured"):
        return text
    return f"**{text}** {row['status']}"


def list_table(header, lines):
    out = [".. list-table::", "   :header-rows: 1", ""]
    for line in [header] + lines:
        out.append("   * - " + line[0])
        out.extend("     - " + entry for entry in line[1:])
    return out


def collect(folder, benches, corners, printed=()):
    """Judged rows, chosen printed figures and run times of every bench at every corner, and the runs that failed."""
    table = {}
    shown = {}
    times = {}
    failures = []
    for bench in benches:
        for corner in corners:
            print(f"crossed: reading {bench} at {corner}", file=sys.stderr)
            try:
                times[bench, corner] = read_seconds(folder / bench / corner / "seconds")
                figures, rows = read_run(folder / bench / f"{corner}.log", bench, corner)
            except CollectError as error:
                failures.append(str(error))
                continue
            for name, row in rows.items():
                entry = table.setdefault((bench, name), {"limit": limit_text(row["limit"], row["unit"]), "runs": {}})
                entry["runs"][corner] = row

            # Every bench trims the same way, so a printed figure must agree between benches
            for name in printed:
                if name not in figures:
                    continue
                seen = shown.setdefault(name, {}).setdefault(corner, figures[name])
                if seen != figures[name]:
                    failures.append(f"{name} is {figures[name]:g} in {bench} but {seen:g} in another bench at {corner}")
    return table, shown, times, failures


def render(table, shown, times, benches, corners, commit):
    lines = []
    for (bench, name), entry in table.items():
        netlists = {row["netlist"] for row in entry["runs"].values()}
        label = f"{bench}: {name}" + ("" if netlists == {"schematic"} else " (" + ", ".join(sorted(netlists)) + ")")
        lines.append([label, entry["limit"]] + [cell(entry["runs"][corner]) if corner in entry["runs"] else "failed"
                                                  for corner in corners])
    for name, values in shown.items():
        lines.append([f"{name} (printed)", ""] + [f"{values[corner]:.4g}" if corner in values else "none" for corner in corners])
    out = [f"Crossed corners, commit {commit}, schematic unless marked.", ""]
    out += list_table(["Row", "Limit"] + corners, lines)
    out += ["", "Run time of each bench in seconds, one ngspice thread.", ""]
    out += list_table(["Bench"] + corners, [[bench] + [f"{times[bench, corner]:.0f}" if (bench, corner) in times else "none"
                                                       for corner in corners] for bench in benches])
    return "\n".join(out) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", type=Path)
    parser.add_argument("--benches", nargs="+", required=True)
    parser.add_argument("--corners", nargs="+", required=True)
    parser.add_argument("--printed", nargs="*", default=[])
    parser.add_argument("--commit", default="unknown")
    arguments = parser.parse_args()

    table, shown, times, failures = collect(arguments.folder, arguments.benches, arguments.corners, arguments.printed)
    text = render(table, shown, times, arguments.benches, arguments.corners, arguments.commit)
    (arguments.folder / "table.rst").write_text(text)
    print(text)

    # Count misses, then fail on any run that could not be read
    missed = sum(row["status"] == "missed" for entry in table.values() for row in entry["runs"].values())
    print(f"crossed: {missed} rows not met, table in {arguments.folder / 'table.rst'}", file=sys.stderr)
    for failure in failures:
        print(f"crossed: FAILED {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
