#!/usr/bin/env python3
"""Model records outside CI"""

import argparse
import sys
from pathlib import Path

import numpy as np

import measure
import pulse

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import chip, corner, response, spice, tap  # noqa: E402

PS = 1e-12
BASELINE_END = 100 * PS
RECORD_END = 900 * PS
DRAWS = 2000
SEED = 2000
CORRELATION_LEAST = 0.9
WEIGHT_ERROR_MOST = 0.25
DELAY_RANGE = (45.0, 55.0)
TRIMMED_MOST = 0.5
RECORD = "record.txt"


def settled(time, output):
    kept = time <= RECORD_END
    return measure.on_grid(time[kept], measure.remove_baseline(time[kept], output[kept], BASELINE_END), corner.TIME_STEP)


def codes_table(model, lines, failures):
    """Peak of every tap at every code, its correlation and weight against code 7, and the spacings per code."""
    pulses = {(position, code): settled(*model.pulse(corner.alone(position, code)))[1]
              for position in chip.TAPS for code in range(1, 8)}
    time = settled(*model.pulse(corner.alone(1, 7)))[0]
    lines.append("Tap  Code  Peak mV  At ps   Correlation  7 a_k")
    worst_correlation, worst_weight = 1.0, 0.0
    for position in chip.TAPS:
        full = pulses[position, 7]
        amplitudes = {}
        for code in range(1, 8):
            when, height = measure.peak(time, pulses[position, code])
            score = measure.correlation(pulses[position, code], full)
            amplitudes[code] = measure.projection(pulses[position, code], full)
            lines.append(f"{position:>3}  {code:>4}  {height * 1e3:7.2f}  {when / PS:6.1f}  {score:11.5f}  {7 * amplitudes[code]:5.3f}")
            if code >= 2 and score < CORRELATION_LEAST:
                failures.append(f"tap {position} code {code}: correlation {score:.4f} below {CORRELATION_LEAST}")
            if code >= 2:
                worst_correlation = min(worst_correlation, score)
        error = measure.weight_error_lsb(amplitudes, 7)
        worst_weight = max(worst_weight, error)
        if error > WEIGHT_ERROR_MOST:
            failures.append(f"tap {position}: weight error {error:.3f} LSB above {WEIGHT_ERROR_MOST}")
        off = measure.peak(*settled(*model.pulse(corner.alone(position, 0))))[1]
        code1 = measure.peak(time, pulses[position, 1])[1]
        lines.append(f"Tap {position} at code 0 peaks at {100 * off / code1:+.3f} % of code 1, worst weight error {error:.4f} LSB.")

    lines.append("")
    lines.append("Code  Adjacent delays, ps")
    spacing_low, spacing_high = np.inf, -np.inf
    for code in range(1, 8):
        steps = [step / PS for step in measure.spacings([measure.peak(time, pulses[position, code])[0] for position in chip.TAPS])]
        lines.append(f"{code:>4}  " + "  ".join(f"{step:6.2f}" for step in steps))
        spacing_low, spacing_high = min(spacing_low, *steps), max(spacing_high, *steps)
        if min(steps) < DELAY_RANGE[0] or max(steps) > DELAY_RANGE[1]:
            failures.append(f"code {code}: adjacent delays {min(steps):.2f} to {max(steps):.2f} ps outside {DELAY_RANGE}")
    return worst_correlation, worst_weight, spacing_low, spacing_high


def spread_table(model, lines, failures):
    code = chip.READING_CODE
    sensitivities = tap.sensitivities()
    current_sigma, gm_sigma, _ = response.sigmas(sensitivities)
    before, after = corner.spreads(model.gains(code), model.currents(code), model.transresistances, model.transfers,
                                   model.exponent, sensitivities, DRAWS, SEED, chip.CURRENT_CEILING)
    lines.append(f"Mismatch at code 4 and 2 GHz, {DRAWS} draws with seed {SEED}: sigma {current_sigma * 100:.2f} % "
                 f"of tap current and {gm_sigma * response.DB:.3f} dB of tap gain.")
    lines.append("Spread, dB   Median  95th    99th    Greatest")
    for label, values in (("untrimmed", before), ("trimmed", after)):
        lines.append(f"{label:<11}  " + "  ".join(f"{value:6.3f}" for value in
                                                   (np.median(values), *np.percentile(values, [95, 99]), values.max())))
    over = int(np.sum(after > TRIMMED_MOST))
    if over:
        failures.append(f"{over} of {DRAWS} draws trimmed above {TRIMMED_MOST} dB")
    return float(np.percentile(after, 99)), float(after.max()), over


def run():
    model = corner.Model(*zip(*pulse.points()))
    lines, failures = [f"Termination code {model.term_code:.0f}, tap exponent n {model.exponent:.3f}.", ""], []
    correlation, weight, spacing_low, spacing_high = codes_table(model, lines, failures)
    lines.append("")
    trimmed_99, trimmed_max, over = spread_table(model, lines, failures)
    lines.append("")
    lines += [f"Failure: {failure}" for failure in failures] or ["No failures."]
    (spice.folder() / RECORD).write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    print(f"correlation_min = {correlation:.6f}")
    print(f"weight_error_lsb = {weight:.4f}")
    print(f"delay_min_ps = {spacing_low:.4f}")
    print(f"delay_max_ps = {spacing_high:.4f}")
    print(f"trimmed_p99_db = {trimmed_99:.4f}")
    print(f"trimmed_max_db = {trimmed_max:.4f}")
    print(f"trimmed_over = {over}")
    print(f"failures = {len(failures)}")


def collect(arguments):
    """Gather each corner's record, or the reason it has none, into one text record."""
    head = [f"dtf5 model records, written by `make model-records` (benches/model_records.py) at commit {arguments.commit}.",
            "Every figure comes from the Python model, whose parameters come from block simulations of the",
            "schematic lines and bias, the extracted tap 1 and the schematic tap at each corner.",
            f"Limits taken for the failures: correlation over codes 2 to 7 at least {CORRELATION_LEAST} for every tap,",
            f"weights within {WEIGHT_ERROR_MOST} LSB, adjacent delays {DELAY_RANGE[0]:g} to {DELAY_RANGE[1]:g} ps at every code,",
            f"trimmed spread at most {TRIMMED_MOST} dB in every draw.", ""]
    status = 0
    for name in arguments.corners:
        record = Path(arguments.runs) / name / "spec" / "model_records" / name / RECORD
        exit_file = Path(arguments.runs) / f"{name}.status"
        code = exit_file.read_text().strip() if exit_file.is_file() else "missing"
        head.append(f"Corner {name} (signoff sim exit {code})")
        head.append("-" * len(head[-1]))
        if record.is_file() and code == "0":
            head += record.read_text().splitlines()
        else:
            log = Path(arguments.runs) / f"{name}.log"
            tail = log.read_text().splitlines()[-5:] if log.is_file() else ["no log"]
            head += ["Failure: the run wrote no record."] + [f"    {line}" for line in tail]
            status = 1
        head.append("")
    Path(arguments.out).write_text("\n".join(head).rstrip() + "\n")
    print(f"model records: wrote {arguments.out}")
    return status


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--collect", metavar="RUNS")
    parser.add_argument("--corners", nargs="+", default=[])
    parser.add_argument("--commit", default="")
    parser.add_argument("--out")
    arguments = parser.parse_args()
    if arguments.collect:
        arguments.runs = arguments.collect
        return collect(arguments)
    chip.command("model_records", run)
    return 0


if __name__ == "__main__":
    sys.exit(main())
