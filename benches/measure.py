"""Waveform and spectrum arithmetic for the dtf5 testbenches."""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import spice  # noqa: E402


class MeasureError(ValueError):
    """A record that cannot give the asked figure."""


# Read records

def read_wrdata(path, columns):
    """Columns of an ngspice wrdata file as arrays: the shared x, then each vector's y.

    wrdata writes an x, y pair per vector, so a file of N vectors has 2N columns.
    """
    try:
        data = spice.wrdata_rows(path, columns)
    except spice.SpiceError as error:
        raise MeasureError(str(error)) from None
    if len(data) < 3:
        raise MeasureError(f"{path}: {len(data)} rows, too few for a waveform")
    x = data[:, 0]
    if np.any(np.diff(x) <= 0):
        raise MeasureError(f"{path}: x does not rise monotonically")
    return x, [data[:, 2 * index + 1] for index in range(columns)]


def _checked(x, y):
    x, y = np.asarray(x, float), np.asarray(y, float)
    if x.ndim != 1 or x.shape != y.shape or len(x) < 3:
        raise MeasureError("x and y must be equal one-dimensional records of three points or more")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError("record holds a value that is not finite")
    if np.any(np.diff(x) <= 0):
        raise MeasureError("x does not rise monotonically")
    return x, y


# Pulses

def remove_baseline(t, y, before):
    """y less its mean over t < before, the pre-pulse baseline."""
    t, y = _checked(t, y)
    quiet = t < before
    if quiet.sum() < 2:
        raise MeasureError(f"fewer than two points before {before:g} s for the baseline")
    return y - y[quiet].mean()


def on_grid(t, y, step):
    """y resampled on a uniform grid of the given step over the record's span."""
    t, y = _checked(t, y)
    grid = np.arange(t[0], t[-1], step)
    return grid, np.interp(grid, t, y)


def peak(t, y):
    """(time, value) of the extremum of greatest magnitude, refined by a parabola through its neighbours."""
    t, y = _checked(t, y)
    index = int(np.argmax(np.abs(y)))
    if index in (0, len(y) - 1):
        raise MeasureError("the pulse peaks at the end of the record")
    around = slice(index - 1, index + 2)
    centre, span = t[index], t[index + 1] - t[index - 1]
    a, b, c = np.polyfit((t[around] - centre) / span, y[around], 2)
    if a == 0:
        return centre, y[index]
    # vertex of the parabola through the three points
    offset = -b / (2 * a)
    return centre + offset * span, c - b * b / (4 * a)


def spacings(times):
    """Differences of successive peak times."""
    times = list(times)
    if len(times) < 2:
        raise MeasureError("need two peaks or more for a spacing")
    return [later - earlier for earlier, later in zip(times, times[1:])]


def spread(values):
    """Greatest less least of two values or more."""
    try:
        values = np.asarray(values, float)
    except (TypeError, ValueError):
        raise MeasureError("values must be numbers") from None
    if values.ndim != 1 or len(values) < 2:
        raise MeasureError("need two values or more for a spread")
    if not np.all(np.isfinite(values)):
        raise MeasureError("a value is not finite")
    return float(values.max() - values.min())


def correlation(a, b):
    """Zero-lag correlation of two pulses on one time grid after amplitude normalisation."""
    a, b = np.asarray(a, float), np.asarray(b, float)
    if a.shape != b.shape or a.ndim != 1 or len(a) < 3:
        raise MeasureError("pulses must be equal one-dimensional records")
    norm = math.sqrt(float(np.dot(a, a)) * float(np.dot(b, b)))
    if norm == 0 or not math.isfinite(norm):
        raise MeasureError("a pulse is empty")
    return float(np.dot(a, b)) / norm


def projection(pulse, reference):
    """Amplitude of a pulse along a reference pulse on the same grid, <pulse, reference> / <reference, reference>."""
    pulse, reference = np.asarray(pulse, float), np.asarray(reference, float)
    if pulse.shape != reference.shape or pulse.ndim != 1 or len(pulse) < 3:
        raise MeasureError("pulses must be equal one-dimensional records")
    if not (np.all(np.isfinite(pulse)) and np.all(np.isfinite(reference))):
        raise MeasureError("a pulse holds a value that is not finite")
    energy = float(np.dot(reference, reference))
    if energy == 0:
        raise MeasureError("the reference pulse is empty")
    return float(np.dot(pulse, reference)) / energy


def weight_error_lsb(amplitudes, full_code):
    """Worst |full_code * a_k - k| over the codes given, each a_k relative to the full-code pulse."""
    if not amplitudes:
        raise MeasureError("no code amplitudes")
    worst = 0.0
    for code, amplitude in amplitudes.items():
        if not (isinstance(code, int) and 0 < code <= full_code) or not math.isfinite(amplitude):
            raise MeasureError(f"code {code!r} with amplitude {amplitude!r} is not a code from 1 to {full_code}")
        worst = max(worst, abs(full_code * amplitude - code))
    return worst


# Figure picks

def _finite(values, name):
    """A dict of code to finite number, or a MeasureError naming the record."""
    if not isinstance(values, dict) or not values:
        raise MeasureError(f"no {name}")
    for code, value in values.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasureError(f"{name}: code {code!r} holds {value!r}, not a finite number")
    return values


def adjacent_figures(times, unit=1.0):
    """Spacings of successive peak times in the unit, with their least, greatest and spread."""
    times = list(times)
    if not all(isinstance(time, (int, float)) and math.isfinite(time) for time in times):
        raise MeasureError("a peak time is not a finite number")
    steps = [step / unit for step in spacings(times)]
    return steps, min(steps), max(steps), spread(steps)


def least_correlation(scores, first, full_code):
    """Least correlation with the full-code pulse over codes first to full_code.

    The full code's own correlation is 1 and need not be given. Every other code of the range
    must be, so a lost record cannot narrow the range.
    """
    scores = _finite(scores, "correlations")
    wanted = range(first, full_code)
    missing = [code for code in wanted if code not in scores]
    if missing:
        raise MeasureError(f"no correlation for code {missing[0]}")
    if any(abs(scores[code]) > 1 + 1e-9 for code in wanted):
        raise MeasureError("a correlation lies outside -1 to 1")
    return min(scores[code] for code in wanted) if len(wanted) else 1.0


def worst_over_codes(levels, codes):
    """Greatest level over the given codes, each of which must be there."""
    levels = _finite(levels, "levels")
    missing = [code for code in codes if code not in levels]
    if missing:
        raise MeasureError(f"no level for code {missing[0]}")
    return max(levels[code] for code in codes)


def term_code(log, codes=range(8)):
    """The termination code that a run printed last as term_code, which must be one of the codes."""
    try:
        value = spice.values(log, ["term_code"])["term_code"]
    except spice.SpiceError as error:
        raise MeasureError(f"run.log: {error}") from None
    if value not in codes:
        raise MeasureError(f"run.log: term_code {value:g} is not a code from {min(codes)} to {max(codes)}")
    return int(value)


def trimmed_reflection(worst, trimmed):
    """(worst at the trimmed code, best code in hindsight, worst at that code) from each code's worst reflection."""
    worst = _finite(worst, "reflections")
    if trimmed not in worst:
        raise MeasureError(f"no reflection at the trimmed code {trimmed}")
    best = min(worst, key=worst.get)
    return worst[trimmed], best, worst[best]


# Spectra

def group_delay(frequency, real, imaginary):
    """Group delay -d(phase)/d(omega) at each frequency, central differences on the unwrapped phase."""
    frequency, real = _checked(frequency, real)
    _, imaginary = _checked(frequency, imaginary)
    if np.any(np.hypot(real, imaginary) == 0):
        raise MeasureError("transfer is zero at a frequency, so its phase is undefined")
    phase = np.unwrap(np.arctan2(imaginary, real))
    return -np.gradient(phase, 2 * np.pi * frequency)


def worst_shift(first, second):
    """Largest magnitude of the difference of two records on one grid."""
    first, second = np.asarray(first, float), np.asarray(second, float)
    if first.shape != second.shape or first.size == 0:
        raise MeasureError("records must be equal and non-empty")
    return float(np.max(np.abs(first - second)))


def input_reflection(real_p, imaginary_p, real_n, imaginary_n):
    """|S11| at each point, the worse of the two input halves, from their node voltages.

    Each half is driven with 1 V open circuit through 50 ohm, in_n in opposite phase.
    """
    reflection_p = np.abs(2 * (np.asarray(real_p) + 1j * np.asarray(imaginary_p)) - 1)
    reflection_n = np.abs(-2 * (np.asarray(real_n) + 1j * np.asarray(imaginary_n)) - 1)
    return np.maximum(reflection_p, reflection_n)


def level_db(frequency, magnitude, at):
    """Magnitude in dB at one frequency, interpolated linearly in dB."""
    frequency, magnitude = _checked(frequency, magnitude)
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasureError(f"{at:g} Hz is outside the record")
    if np.any(magnitude <= 0):
        raise MeasureError("magnitude must be positive for dB")
    return float(np.interp(at, frequency, 20 * np.log10(magnitude)))


def null_depth(frequency, magnitude, reference, low, high):
    """How far the deepest point between low and high lies below the level at the reference frequency, in dB."""
    frequency, magnitude = _checked(frequency, magnitude)
    band = (frequency >= low) & (frequency <= high)
    if band.sum() < 2:
        raise MeasureError(f"fewer than two points between {low:g} and {high:g} Hz")
    if np.any(magnitude[band] <= 0):
        raise MeasureError("magnitude must be positive for dB")
    return level_db(frequency, magnitude, reference) - float(np.min(20 * np.log10(magnitude[band])))


# Settling

def settling_time(t, y, start, band, final=None):
    """Time from start until y last leaves final +/- band; final defaults to the record's last value.

    A record that ends outside the band never settled, which reads as infinity.
    """
    t, y = _checked(t, y)
    if not t[0] <= start < t[-1]:
        raise MeasureError(f"start {start:g} s is outside the record")
    if band <= 0:
        raise MeasureError("the band must be positive")
    final = y[-1] if final is None else final
    after = t >= start
    outside = np.flatnonzero(np.abs(y[after] - final) > band)
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    times = t[after]
    if last == len(times) - 1:
        return math.inf
    return float(times[last + 1] - start)


# Terminations

def _impedances(*records):
    records = [np.asarray(record, complex) for record in records]
    if len({record.shape for record in records}) != 1 or records[0].size == 0:
        raise MeasureError("records must be equal and non-empty")
    if any(np.any(record == 0) for record in records):
        raise MeasureError("a record is zero where it divides")
    return records


def section(node, following, current_in, current_out, injected=1.0):
    """(series impedance, shunt admittance) of an interior line node, from a current injected there.

    current_in flows from the preceding node into this one, current_out on to the following node.
    """
    node, following, current_in, current_out = _impedances(node, following, current_in, current_out)
    series = (node - following) / current_out
    shunt = (injected + current_in - current_out) / node
    return series, shunt


def bloch_impedance(series, shunt):
    """Bloch impedance of a periodic pi-section line at a shunt node, with the principal root."""
    series, shunt = _impedances(series, shunt)
    impedance = np.sqrt(series / shunt) / np.sqrt(1 + series * shunt / 4)
    return np.where(impedance.real < 0, -impedance, impedance)


def end_reflection(bloch, shunt, end, current_in, termination, injected=1.0):
    """Reflection at the line's last node against the line's Bloch impedance.

    The last node holds half an interior shunt as part of the line, and whatever it holds
    beyond that counts with the termination.
    """
    bloch, shunt, end, current_in, termination = _impedances(bloch, shunt, end, current_in, termination)
    excess = (injected + current_in) / end - 1 / termination - shunt / 2
    load = 1 / (1 / termination + excess)
    return (load - bloch) / (load + bloch)


# After the pulse

def echo(t, y, after, window):
    """(delay, size) of the largest excursion of the peak's own sign within the window after the peak.

    The delay counts from the peak and the size is a fraction of the peak. The window's start
    must clear the pulse's own trailing edge.
    """
    t, y = _checked(t, y)
    when, height = peak(t, y)
    shown = (t >= when + after) & (t <= when + window)
    if shown.sum() < 3:
        raise MeasureError("fewer than three points in the echo window")
    relative = y[shown] / height
    index = int(np.argmax(relative))
    return float(t[shown][index] - when), float(relative[index])


# Levels

def window_mean(t, y, start, end):
    """Time average of y from start to end, trapezoidal over the record's own points."""
    t, y = _checked(t, y)
    if not t[0] <= start < end <= t[-1]:
        raise MeasureError(f"window {start:g} to {end:g} s is not inside the record")
    inside = (t > start) & (t < end)
    times = np.concatenate(([start], t[inside], [end]))
    values = np.concatenate(([np.interp(start, t, y)], y[inside], [np.interp(end, t, y)]))
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(times)) / (end - start))


# Code loads

def load_settling(t, traces, rail, edges, stop, fraction, rest_span):
    """The rail's droop and every trace's settling time after each loading edge.

    The band is the fraction of the rail's mean over rest_span before the first edge. The rail
    settles back to that level, every other trace to its own level where the edge's window
    closes, at the next edge or at stop. A trace still outside its band when its window closes
    reads as the window's length and is listed as late.
    """
    if rail not in traces:
        raise MeasureError(f"no {rail} trace among the records")
    edges = [float(edge) for edge in edges]
    if not edges or any(later <= earlier for earlier, later in zip(edges, edges[1:])):
        raise MeasureError("the edges must be one or more rising times")
    if not 0 < fraction < 1 or rest_span <= 0:
        raise MeasureError("the band fraction and the rest span must be positive")
    t, _ = _checked(t, traces[rail])
    traces = {name: _checked(t, trace)[1] for name, trace in traces.items()}
    if not edges[-1] < stop <= t[-1]:
        raise MeasureError(f"stop {stop:g} s is not after the last edge and inside the record")
    rest = window_mean(t, traces[rail], edges[0] - rest_span, edges[0])
    if rest <= 0:
        raise MeasureError(f"{rail} at rest is {rest:g} V, not a positive level")
    band = fraction * rest

    found = []
    for edge, end in zip(edges, edges[1:] + [stop]):
        inside = t <= end
        settle, late = {}, []
        for name, trace in traces.items():
            time, trace = t[inside], trace[inside]
            final = rest if name == rail else float(np.interp(end, time, trace))
            value = settling_time(time, trace, edge, band, final)
            if math.isinf(value):
                value = end - edge
                late.append(name)
            settle[name] = value
        after = inside & (t >= edge)
        droop = float(np.max(np.abs(traces[rail][after] - rest)))
        found.append({"droop": droop, "settle": settle, "late": late})
    worst = max(value for figures in found for value in figures["settle"].values())
    return {"rest": rest, "band": band, "edges": found, "worst": worst}


def edge_charges(t, rail, edges, after, capacitance):
    """Charge that each edge draws from a rail: the capacitance times the fall from the edge to
    the given time after it. The rail must still be at rest at the clock edge itself, which the
    decoder's clock-to-output delay ensures."""
    t, rail = _checked(t, rail)
    if capacitance <= 0 or after <= 0:
        raise MeasureError("the capacitance and the delay must be positive")
    found = []
    for edge in edges:
        if not (t[0] < edge and edge + after <= t[-1]):
            raise MeasureError(f"edge {edge:g} s and {after:g} s after it are not inside the record")
        before = float(np.interp(edge, t, rail))
        found.append(capacitance * (before - float(np.interp(edge + after, t, rail))))
    return found

