#!/usr/bin/env python3
"""DC readings through the decoder's test mode against direct codes."""

import re
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import measure  # noqa: E402
from model import chip, spice  # noqa: E402

NS = 1e-9
READING_CODE = chip.READING_CODE
LOADED_CODE = 7
MUTING_SELECTS = (0, 6, 7)
PERIOD = 10 * NS
FIRST_EDGE = 5 * NS
EDGE = 50e-12
RESET_RELEASE = 7.5 * NS
# One tap's code step moves vcas by under 1 mV on its 340 pF reservoir, so every state is read
# 15 to 20 ns after its edge although vcas takes about 0.35 us to return. The steps add up
# over the sequence, and tap 5 reads about 0.15 % low at tt, against 0.015 % for tap 1.
# Nothing analog changes between a tap's alone and test states, nor from idle through the
# muted states.
PERIODS = {"idle": 2, "alone": 2, "test": 2, "muted": 2}
WINDOW = 5 * NS
RECORD = "testmode_levels.txt"
DECODER = "dtf_decoder.vvp"
WRAPPER = "dtf_decoder_cosim"
# A decoder that fails to load is only a warning in d_cosim, which then runs on with its outputs low.
COSIM_FAILED = re.compile(r"unable to open input file|mismatched XSPICE/co-simulator", re.I)
# An operating point that ngspice cannot solve falls back to a transient one without an error.
OP_FALLBACK = re.compile(r"transient op", re.I)


def states():
    """(name, test_en, test_sel, codes of taps 1 to 5) in the order they are applied."""
    found = [("idle", 0, 0, (0,) * 5)]
    found += [(f"muted{select}", 1, select, (LOADED_CODE,) * 5) for select in MUTING_SELECTS]
    for tap in chip.TAPS:
        alone = tuple(READING_CODE if position == tap else 0 for position in chip.TAPS)
        loaded = tuple(READING_CODE if position == tap else LOADED_CODE for position in chip.TAPS)
        found += [(f"alone{tap}", 1, tap, alone), (f"test{tap}", 1, tap, loaded)]
    return found


def kind(name):
    return name.rstrip("0123456789")


def schedule(names):
    """The clock edge that loads each state, the window that reads it, and the end of the run.

    A window closes at the next state's edge, before the flops move.
    """
    edge = FIRST_EDGE
    while edge < RESET_RELEASE:
        edge += PERIOD
    starts = []
    for name in names:
        starts.append(edge)
        edge += PERIOD * PERIODS[kind(name)]
    ends = starts[1:] + [edge]
    return starts, [(end - WINDOW, end) for end in ends], edge + PERIOD / 4


def nanoseconds(time):
    return f"{time / NS:.4f}n"


def pwl(changes, stop):
    """An alter vector for a logic pin, each new level set a quarter period ahead of its clock edge."""
    points, level = ["0", "0"], 0
    for when, new in changes:
        if new == level:
            continue
        change = when - PERIOD / 4
        points += [nanoseconds(change), "$high" if level else "0",
                   nanoseconds(change + EDGE), "$high" if new else "0"]
        level = new
    points += [nanoseconds(stop), "$high" if level else "0"]
    return "[ " + " ".join(points) + " ]"


def clock_and_reset(term_code, stop, period=PERIOD, first_edge=FIRST_EDGE, reset_release=RESET_RELEASE):
    """Control lines for the logic high level, a quiet input, the clock, reset and the termination code."""
    lines = ["let high = @vsupply[dc]", "set high = $&high"]

    # Quiet the RF input, which only adds time steps here
    lines += ["alter @vpulse_p[pwl] = [ 0 0 1u 0 ]", "alter @vpulse_n[pwl] = [ 0 0 1u 0 ]"]

    # Clock, reset and the termination code
    lines.append(f"alter @vclk[pulse] = [ 0 $high {nanoseconds(first_edge - EDGE / 2)} {nanoseconds(EDGE)} "
                 f"{nanoseconds(EDGE)} {nanoseconds(period / 2 - EDGE)} {nanoseconds(period)} ]")
    lines.append(f"alter @vrst_n[pwl] = [ 0 0 {nanoseconds(reset_release)} 0 "
                 f"{nanoseconds(reset_release + EDGE)} $high {nanoseconds(stop)} $high ]")
    for bit in range(3):
        lines.append(f"alter vterm{bit} dc = {'$high' if (term_code >> bit) & 1 else '0'}")
    return lines


def stimulus(term_code):
    """Control lines that drive every logic pin through the states, and the end of the run."""
    applied = states()
    starts, _, stop = schedule([state[0] for state in applied])
    lines = clock_and_reset(term_code, stop)

    # Test mode and tap codes
    enable = [(start, state[1]) for start, state in zip(starts, applied)]
    lines.append(f"alter @vtest_en[pwl] = {pwl(enable, stop)}")
    for bit in range(3):
        select = [(start, (state[2] >> bit) & 1) for start, state in zip(starts, applied)]
        lines.append(f"alter @vtest_sel{bit}[pwl] = {pwl(select, stop)}")
    for position in chip.TAPS:
        for bit in range(3):
            code = [(start, (state[3][position - 1] >> bit) & 1) for start, state in zip(starts, applied)]
            lines.append(f"alter @vcode{position}_{bit}[pwl] = {pwl(code, stop)}")
    return lines, stop


def compile_decoder(bench="testmode"):
    """Build the decoder for d_cosim into the run folder, where the dtf5 cell looks for it."""
    if shutil.which("iverilog") is None:
        raise spice.SpiceError("iverilog is not on the PATH")
    sources = sorted(str(path) for path in (spice.ROOT / "rtl").glob("*.sv"))
    target = spice.folder() / DECODER
    target.unlink(missing_ok=True)
    done = subprocess.run(["iverilog", "-g2012", "-s", WRAPPER, "-o", str(target), *sources],
                          capture_output=True, text=True)
    if done.returncode != 0 or not target.is_file():
        raise spice.SpiceError(f"iverilog failed: {(done.stdout + done.stderr).strip()}")
    print(f"{bench}: compiled {len(sources)} decoder sources into {target.name}")


def direct_readings():
    """Termination code and each tap's reading with its code on the filter's pins, from operating points."""
    steps = [chip.baseline()]
    for position in chip.TAPS:
        steps += [chip.set_code(position, READING_CODE), "op",
                  f"let direct{position} = $base - (v(out_p) + v(out_n))/2", f"print direct{position}",
                  chip.set_code(position, 0)]
    log = chip.session("testmode_direct", steps)
    fallback = OP_FALLBACK.search(log)
    if fallback:
        raise spice.SpiceError(f"an operating point of the direct readings failed ({fallback[0]}); "
                               "see testmode_direct.log")
    found = spice.values(log, ["term_code"] + [f"direct{position}" for position in chip.TAPS])
    term_code = found["term_code"]
    if term_code != int(term_code) or not 0 <= term_code <= 7:
        raise spice.SpiceError(f"the termination trim printed code {term_code:g}")
    return int(term_code), [found[f"direct{position}"] for position in chip.TAPS]


def decoder_levels(term_code):
    """Output level of every state, each the mean over its window, from one transient through the decoder."""
    lines, stop = stimulus(term_code)
    body = "\n".join([f".include {spice.ROOT}/benches/top.sp", ".control", *lines,
                      "save v(out_p) v(out_n)", f"tran 50p {nanoseconds(stop)} 0 1n",
                      f"wrdata {RECORD} v(out_p) v(out_n)", ".endc"])
    (spice.folder() / RECORD).unlink(missing_ok=True)
    print(f"testmode: {len(states())} states through the decoder in one transient of {stop / NS:.0f} ns")
    log = spice.run_log("testmode_decoder", spice.deck("dtf5 testmode through the decoder", body))
    failed = COSIM_FAILED.search(log)
    if failed:
        raise spice.SpiceError(f"the decoder did not load in d_cosim ({failed[0]}); see testmode_decoder.log")
    time, (positive, negative) = measure.read_wrdata(spice.folder() / RECORD, 2)
    names = [state[0] for state in states()]
    _, windows, _ = schedule(names)
    level = (positive + negative) / 2
    return {name: measure.window_mean(time, level, *window) for name, window in zip(names, windows)}


def readings(levels):
    """Each tap's drop from the idle level with test mode selecting it and the other taps loaded."""
    return [levels["idle"] - levels[f"test{position}"] for position in chip.TAPS]


def leftovers(levels):
    """Drops that muted taps leave: loaded taps left unselected, and every tap loaded with none selected."""
    found = {f"unselected taps beside tap {position}": levels[f"alone{position}"] - levels[f"test{position}"]
             for position in chip.TAPS}
    found.update({f"test_sel {select}": levels["idle"] - levels[f"muted{select}"] for select in MUTING_SELECTS})
    return found


def worst_error_pct(through, direct):
    """Greatest |through - direct| in percent of direct, tap by tap."""
    if len(through) != len(direct) or not direct:
        raise ValueError(f"{len(through)} readings through the decoder against {len(direct)} direct ones")
    if min(direct) <= 0:
        raise ValueError("a direct reading is not a positive drop")
    return max(abs(decoded - reference) / reference * 100 for decoded, reference in zip(through, direct))


def muted_pct(left, direct):
    """Greatest drop left by muted taps in percent of the least direct reading."""
    left = list(left)
    if not left or not direct:
        raise ValueError("no muted levels or no direct readings")
    if min(direct) <= 0:
        raise ValueError("a direct reading is not a positive drop")
    return max(abs(value) for value in left) / min(direct) * 100


def main():
    compile_decoder()
    term_code, direct = direct_readings()
    print(f"testmode: termination code {term_code}, direct readings "
          f"{chip.listed([value * 1e3 for value in direct], '.3f')} mV")

    levels = decoder_levels(term_code)
    through = readings(levels)
    left = leftovers(levels)
    for position, (decoded, reference) in enumerate(zip(through, direct), 1):
        print(f"testmode: tap {position} reads {decoded * 1e3:.3f} mV through the decoder, "
              f"{reference * 1e3:.3f} mV direct")
    for name, value in left.items():
        print(f"testmode: drop left by {name}: {value * 1e3:+.4f} mV")
    print(f"reading_error_pct = {worst_error_pct(through, direct):.4f}")
    print(f"muted_pct = {muted_pct(left.values(), direct):.4f}")


if __name__ == "__main__":
    chip.command("testmode", main)
