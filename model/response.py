"""Filter response, noise and mismatch"""

import math

import numpy as np

from . import equations

CODES = range(8)
FULL_CODE = 7
DB = 20 / math.log(10)


def _array(values, name, kind=float):
    values = np.asarray(values, kind)
    if values.ndim != 1 or len(values) < 2 or not np.all(np.isfinite(values)):
        raise ValueError(f"{name} must be a record of two or more finite numbers")
    return values


def frequency_grid(step, stop):
    """f_i = i * step for i = 1 .. stop/step, the grid of every block simulation of the model."""
    count = round(stop / step)
    if step <= 0 or count < 2 or abs(count * step - stop) > 1e-6 * step:
        raise ValueError("stop must be a whole number of steps, two or more")
    return step * np.arange(1, count + 1)


def source_spectrum(times, values, frequencies):
    """Fourier transform of a piecewise-linear source on a uniform time step.

    Each point is a triangle of the step's width, so V(f) = dt sinc^2(f dt) sum v_n exp(-j 2 pi f t_n).
    """
    times, values = _array(times, "times"), _array(values, "values")
    frequencies = _array(frequencies, "frequencies")
    if times.shape != values.shape:
        raise ValueError("one value per time is needed")
    step = times[1] - times[0]
    if step <= 0 or not np.allclose(np.diff(times), step, rtol=1e-6):
        raise ValueError("the source must be on a uniform rising time grid")
    phases = np.exp(-2j * np.pi * np.outer(frequencies, times))
    return step * np.sinc(frequencies * step) ** 2 * (phases @ values)


def current_ratio(trims, currents, trim, nominal):
    """I(trim) / I(nominal), interpolated in the block's swept steered current."""
    trims, currents = _array(trims, "trims"), _array(currents, "currents")
    if trims.shape != currents.shape or np.any(np.diff(trims) <= 0) or np.any(currents < 0):
        raise ValueError("trims must rise and currents be positive or zero, one per trim")
    for value in (trim, nominal):
        if not trims[0] <= value <= trims[-1]:
            raise ValueError(f"trim {value:g} V is outside the swept {trims[0]:g} to {trims[-1]:g} V")
    reference = np.interp(nominal, trims, currents)
    if reference <= 0:
        raise ValueError(f"the tap draws no current at the nominal trim {nominal:g} V")
    return float(np.interp(trim, trims, currents) / reference)


def weight(code, unit, off, ratio=1.0, exponent=1.0):
    """Tap transconductance w(f) = (gm_off(f) + code gm_unit(f)) (I / I_nominal)^n."""
    if code not in CODES:
        raise ValueError(f"code {code!r} is not a code from 0 to {FULL_CODE}")
    if not (ratio > 0 and 0 < exponent <= 1):
        raise ValueError("the current ratio must be positive and the exponent in (0, 1]")
    unit, off = _array(unit, "unit gm", complex), _array(off, "off gm", complex)
    if unit.shape != off.shape:
        raise ValueError("unit and off gm must be on one grid")
    return (off + code * unit) * ratio ** exponent


def output_spectrum(source, gates, weights, drains):
    """V_out(f) = V_s(f) sum_k H_k(f) w_k(f) Z_k(f), all differential."""
    source = _array(source, "source", complex)
    if not (len(gates) == len(weights) == len(drains)) or not gates:
        raise ValueError("one gate transfer, weight and transimpedance per tap is needed")
    total = np.zeros_like(source)
    for gate, weight_, drain in zip(gates, weights, drains):
        terms = [_array(value, "transfer", complex) for value in (gate, weight_, drain)]
        if any(term.shape != source.shape for term in terms):
            raise ValueError("every transfer must be on the source's grid")
        total += terms[0] * terms[1] * terms[2]
    return source * total


def waveform(frequencies, spectrum, step):
    """v(t) on a uniform time grid from a one-sided spectrum on f_i = i df, i = 1 .. N, nothing at DC.

    v(t) = df (2 Re sum V_i exp(j 2 pi f_i t)), which is irfft scaled by its length times df.
    """
    frequencies, spectrum = _array(frequencies, "frequencies"), _array(spectrum, "spectrum", complex)
    if frequencies.shape != spectrum.shape:
        raise ValueError("one spectrum value per frequency is needed")
    spacing = frequencies[0]
    if not np.allclose(frequencies, spacing * np.arange(1, len(frequencies) + 1), rtol=1e-6):
        raise ValueError("the grid must be f_i = i df from i = 1")
    count = round(1 / (step * spacing))
    if count // 2 < len(frequencies) + 1:
        raise ValueError("the time step is too coarse for the grid's highest frequency")
    bins = np.zeros(count // 2 + 1, complex)
    bins[1:len(frequencies) + 1] = spectrum
    return np.arange(count) * step, np.fft.irfft(bins, count) * count * spacing


def peak_error_pct(model, transistors):
    """Worst |model - transistor| / |transistor| over paired peaks, in percent."""
    model, transistors = list(model), list(transistors)
    if not model or len(model) != len(transistors):
        raise ValueError("one model peak per transistor peak is needed")
    worst = 0.0
    for guess, truth in zip(model, transistors):
        if not (math.isfinite(guess) and math.isfinite(truth)) or truth == 0:
            raise ValueError(f"peaks {guess!r} and {truth!r} cannot be compared")
        worst = max(worst, 100 * abs(guess - truth) / abs(truth))
    return worst


# Noise

def tap_noise(code, off, full):
    """Drain noise density at a code, the on units' noise power scaling with the code."""
    if code not in CODES:
        raise ValueError(f"code {code!r} is not a code from 0 to {FULL_CODE}")
    off, full = _array(off, "off noise"), _array(full, "full noise")
    return np.sqrt(off ** 2 + code * np.clip(full ** 2 - off ** 2, 0, None) / FULL_CODE)


def output_noise(line, drains, taps):
    """Output density sqrt(S_lines + sum_k |Z_k|^2 S_tap,k), the taps' own noise uncorrelated."""
    line = _array(line, "line noise")
    if len(drains) != len(taps):
        raise ValueError("one transimpedance per tap noise is needed")
    power = line ** 2
    for drain, density in zip(drains, taps):
        power = power + np.abs(_array(drain, "transimpedance", complex)) ** 2 * _array(density, "tap noise") ** 2
    return np.sqrt(power)


def integrated(frequencies, density, low, high):
    """sqrt of the integral of density^2 from low to high, trapezoidal, in the density's unit times sqrt(Hz)."""
    frequencies, density = _array(frequencies, "frequencies"), _array(density, "density")
    band = (frequencies >= low) & (frequencies <= high)
    if band.sum() < 2 or low < frequencies[0] or high > frequencies[-1]:
        raise ValueError(f"the grid does not cover {low:g} to {high:g} Hz")
    values = density[band] ** 2
    return math.sqrt(float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(frequencies[band]))))


# Mismatch

def sigmas(sensitivities):
    """(sigma of ln I, sigma of ln gm, their correlation) from one-sigma steps of independent parameters."""
    steps = np.array([(current, gm) for *_, current, gm in sensitivities], float)
    if steps.ndim != 2 or len(steps) < 1 or not np.all(np.isfinite(steps)):
        raise ValueError("sensitivities must be finite (current, gm) steps")
    covariance = steps.T @ steps
    current, gm = math.sqrt(covariance[0, 0]), math.sqrt(covariance[1, 1])
    return current, gm, float(covariance[0, 1] / (current * gm)) if current and gm else 0.0


def draws(sensitivities, taps, count, seed):
    """(count, taps) arrays of ln I and ln gm offsets, each tap's devices drawn independently."""
    steps = np.array([(current, gm) for *_, current, gm in sensitivities], float)
    if count < 1 or taps < 1:
        raise ValueError("count and taps must be positive")
    normal = np.random.default_rng(seed).standard_normal((count, taps, len(steps)))
    offsets = normal @ steps
    return offsets[..., 0], offsets[..., 1]


def trimmed_gains(gains, currents, transresistances, transfers, exponent, current_offsets, gm_offsets,
                  ceiling=math.inf):
    """Tap gains before and after the trim, for one mismatch draw.

    Each tap's DC reading is R_k I_k e^(dI_k) and its gain G_k e^(dgm_k). Trim moves the current to
    the target of equations.trim_targets, and the gain follows the current to the power n.
    """
    before = [gain * math.exp(offset) for gain, offset in zip(gains, gm_offsets)]
    readings = [resistance * current * math.exp(offset)
                for resistance, current, offset in zip(transresistances, currents, current_offsets)]
    targets = equations.trim_targets(readings, transresistances, transfers, exponent, ceiling)
    after = [gain * (target / reading) ** exponent for gain, target, reading in zip(before, targets, readings)]
    return before, after
