#!/usr/bin/env python3
"""Draw the datasheet's curves from the records of a datasheet run."""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot")
SIZE = (6.4, 3.6)
PS, GHZ, MV = 1e-12, 1e9, 1e-3


def record(run, bench, corner, name):
    return run / bench / corner / name


def complex_record(path):
    frequency, (real, imaginary) = measure.read_wrdata(path, 2)
    return frequency, real + 1j * imaginary


def pulse(path):
    time, (output,) = measure.read_wrdata(path, 1)
    return time, measure.remove_baseline(time, output, 100 * PS)


def finish(figure, axes, target, note):
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.text(0.99, 0.01, note, ha="right", va="bottom", fontsize=6, color="0.4")
    figure.tight_layout()
    figure.savefig(target, dpi=100)
    plt.close(figure)
    print(f"plots: wrote {target}")


def pulse_over_code(run, folder, note):
    figure, axes = plt.subplots(figsize=SIZE)
    for code in range(1, 8):
        time, output = pulse(record(run, "corr", "tt", f"corr_code{code}.txt"))
        axes.plot(time / PS, output / MV, label=f"code {code}")
    axes.set_xlabel("time (ps)")
    axes.set_ylabel("differential output (mV)")
    axes.set_title("Tap 1 alone, codes 1 to 7, tt")
    finish(figure, axes, folder / "pulse_codes.png", note)


def tap_transfers(run, folder, note):
    figure, axes = plt.subplots(figsize=SIZE)
    for tap in range(1, 6):
        frequency, transfer = complex_record(record(run, "fir", "tt", f"fir_tap{tap}.txt"))
        axes.plot(frequency / GHZ, 20 * np.log10(np.abs(transfer)), label=f"tap {tap}")
    frequency, transfer = complex_record(record(run, "fir", "tt", "fir_all.txt"))
    axes.plot(frequency / GHZ, 20 * np.log10(np.abs(transfer)), "k", label="all five")
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("differential S21 (dB)")
    axes.set_title("Each tap alone and all five at code 7, tt")
    finish(figure, axes, folder / "s21_taps.png", note)


def five_taps(run, folder, note):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        frequency, transfer = complex_record(record(run, "fir", corner, "fir_all.txt"))
        axes.plot(frequency / GHZ, 20 * np.log10(np.abs(transfer)), label=corner)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("differential S21 (dB)")
    axes.set_title("All five taps at code 7")
    finish(figure, axes, folder / "s21_five_taps.png", note)


def input_match(run, folder, note):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        worst = None
        for code in range(8):
            frequency, (real_p, imaginary_p, real_n, imaginary_n) = measure.read_wrdata(
                record(run, "s11", corner, f"s11_code{code}.txt"), 4)
            level = measure.input_reflection(real_p, imaginary_p, real_n, imaginary_n)
            worst = level if worst is None else np.maximum(worst, level)
        axes.plot(frequency / GHZ, 20 * np.log10(worst), label=corner)
    axes.axhline(-10, color="r", linewidth=0.8, label="limit")
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("S11, worst half and code (dB)")
    axes.set_title("Input match over every code")
    finish(figure, axes, folder / "s11.png", note)


def group_delay(run, folder, note):
    figure, axes = plt.subplots(figsize=SIZE)
    for code in range(1, 8):
        frequency, transfer = complex_record(record(run, "gd", "tt", f"gd_code{code}.txt"))
        delay = measure.group_delay(frequency, transfer.real, transfer.imag)
        axes.plot(frequency[:len(delay)] / GHZ, delay / PS, label=f"code {code}")
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("group delay (ps)")
    axes.set_title("Tap 1 alone, group delay over code, tt")
    finish(figure, axes, folder / "group_delay.png", note)


def gains(log, label):
    """Relative tap gains of every sample, from the trim bench's 'trim: gain before ... after ...' lines."""
    found = re.findall(r"trim: gain before ((?:\s*[-+]\d+\.\d+){5}) dB, after ((?:\s*[-+]\d+\.\d+){5}) dB", log)
    if not found:
        raise measure.MeasureError(f"{label}: no trim gains printed")
    return [([float(value) for value in before.split()], [float(value) for value in after.split()]) for before, after in found]


def trim_spread(run, folder, note):
    figure, axes = plt.subplots(1, 2, figsize=SIZE, sharey=True)
    logs = sorted((run / "trim").glob("tt*/command.log"))
    if not logs:
        raise measure.MeasureError(f"{run / 'trim'}: no tt record of the trim bench")
    taps = np.arange(1, 6)
    for path in logs:
        for before, after in gains(path.read_text(), str(path)):
            axes[0].plot(taps, before, "o-", color="C0", alpha=0.6)
            axes[1].plot(taps, after, "o-", color="C1", alpha=0.6)
    for side, title in zip(axes, ("before trim", "after trim")):
        side.set_title(f"Gain at 2 GHz, code 4, {title}", fontsize=9)
        side.set_xlabel("tap")
        side.set_xticks(taps)
        side.grid(True, alpha=0.3)
    axes[0].set_ylabel("gain against the five-tap mean (dB)")
    figure.text(0.99, 0.01, note, ha="right", va="bottom", fontsize=6, color="0.4")
    figure.tight_layout()
    figure.savefig(folder / "trim_spread.png", dpi=100)
    plt.close(figure)
    print(f"plots: wrote {folder / 'trim_spread.png'}")


def tail(run, folder, note):
    time, (positive, negative) = measure.read_wrdata(record(run, "tail", "tt", "tail.txt"), 2)
    quiet = time < 100 * PS
    differential = positive - negative
    common = (positive + negative) / 2
    differential = differential - differential[quiet].mean()
    common = common - common[quiet].mean()
    scale = 100 / np.max(np.abs(differential))
    figure, axes = plt.subplots(1, 2, figsize=SIZE)
    for side, end in zip(axes, (1.5e-9, time[-1])):
        shown = time <= end
        side.plot(time[shown] / 1e-9, differential[shown] * scale, label="differential")
        side.plot(time[shown] / 1e-9, common[shown] * scale, label="common mode")
        side.set_xlabel("time (ns)")
        side.grid(True, alpha=0.3)
    axes[1].set_ylim(-3, 3)
    axes[0].set_ylabel("output (% of the differential peak)")
    axes[0].set_title("Pulse", fontsize=9)
    axes[1].set_title("After the pulse, magnified", fontsize=9)
    axes[0].legend(fontsize=7)
    figure.suptitle("Tap 1 alone at code 7, tt", fontsize=10)
    figure.text(0.99, 0.01, note, ha="right", va="bottom", fontsize=6, color="0.4")
    figure.tight_layout()
    figure.savefig(folder / "tail.png", dpi=100)
    plt.close(figure)
    print(f"plots: wrote {folder / 'tail.png'}")


def aftermath(run, corner):
    """Print what follows the pulse and the output common mode over code, for the datasheet's text."""
    folder = run / "tail" / corner
    time, (positive, negative) = measure.read_wrdata(folder / "tail.txt", 2)
    quiet = time < 100 * PS
    differential = positive - negative
    differential = differential - differential[quiet].mean()
    common = (positive + negative) / 2
    common = common - common[quiet].mean()
    when, height = measure.peak(time, differential)
    pulse_span = time < when + 300 * PS
    kick = np.max(np.abs(common[pulse_span])) / abs(height)
    delay, size = measure.echo(time, differential, 150 * PS, 600 * PS)
    after = (time >= when + 350 * PS) & (time <= when + 1.3e-9)
    late = time >= 2e-9
    relative = differential[late] / height
    extreme = int(np.argmin(relative))
    print(f"plots: {corner}: tap 1 at code 7 peaks at {height / MV:.2f} mV, common-mode kick {100 * kick:.1f} %, "
          f"echo {100 * size:.1f} % at {delay / PS:.0f} ps after the peak, "
          f"{100 * np.min(differential[after] / height):.2f} to {100 * np.max(differential[after] / height):.2f} % "
          f"from 0.35 to 1.3 ns after it, after 2 ns {100 * relative[extreme]:.2f} % at most against the peak's sign "
          f"at {time[late][extreme] / 1e-9:.1f} ns and {100 * relative[-1]:.2f} % at {time[-1] / 1e-9:.0f} ns "
          "(percent of the peak, positive with the peak's sign)")
    log = (folder / "run.log").read_text()
    found = dict(re.findall(r"(?m)^common_code(\d) = (\S+)$", log))
    if sorted(found) != [str(code) for code in range(8)]:
        raise measure.MeasureError(f"{folder / 'run.log'}: common-mode levels of codes {sorted(found)}, expected 0 to 7")
    levels = [float(found[str(code)]) for code in range(8)]
    print(f"plots: {corner}: output common mode at codes 0 to 7 of tap 1 "
          + " ".join(f"{level:.4f}" for level in levels) + " V")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="the spec folder of a datasheet run")
    parser.add_argument("--tail", type=Path, required=True, help="the spec folder of the tail bench's run")
    parser.add_argument("--note", required=True, help="the run that made the records, printed on every plot")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "plots")
    arguments = parser.parse_args()
    arguments.out.mkdir(parents=True, exist_ok=True)
    for draw in (pulse_over_code, tap_transfers, five_taps, input_match, group_delay, trim_spread):
        draw(arguments.run, arguments.out, arguments.note)
    tail(arguments.tail, arguments.out, arguments.note)
    for corner in CORNERS:
        aftermath(arguments.tail, corner)


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        print(f"plots: {error}", file=sys.stderr)
        sys.exit(1)
