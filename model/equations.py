"""DC reading, predicted tap gain and trim target."""

import math

# Pin reading of a trimmed termination: 51.21 ohm plus the series loss of the drain line's
# inductors at a Q of 15 at 2 GHz (0.989, 0.991, 1.005, 1.005 and 0.400 ohm). The decks use
# the same number.
TERM_TARGET_OHM = 55.6


def _checked(values, name):
    values = [float(value) for value in values]
    if len(values) < 2 or not all(math.isfinite(value) and value > 0 for value in values):
        raise ValueError(f"{name} must be two or more positive finite numbers")
    return values


def mean(values):
    return sum(values) / len(values)


def tap_currents(readings, transresistances):
    """I_k = D_k / R_k, the current that each tap steers onto the drain line."""
    readings, transresistances = _checked(readings, "readings"), _checked(transresistances, "transresistances")
    if len(readings) != len(transresistances):
        raise ValueError("one reading per position is needed")
    return [reading / resistance for reading, resistance in zip(readings, transresistances)]


def predicted_gains(readings, transresistances, transfers, exponent):
    """G_k = T_k (D_k / R_k)^n."""
    transfers = _checked(transfers, "transfers")
    currents = tap_currents(readings, transresistances)
    if len(transfers) != len(currents) or not 0 < exponent <= 1:
        raise ValueError("one transfer per position and an exponent in (0, 1] are needed")
    return [transfer * current ** exponent for transfer, current in zip(transfers, currents)]


def relative_db(values):
    """Each value in dB against the mean of all."""
    values = _checked(values, "values")
    middle = mean(values)
    return [20 * math.log10(value / middle) for value in values]


def spread_db(values):
    relative = relative_db(values)
    return max(relative) - min(relative)


def prediction_error_db(predicted, measured):
    """Worst difference of predicted and measured gain, each relative to its own five-tap mean."""
    predicted, measured = relative_db(predicted), relative_db(measured)
    if len(predicted) != len(measured):
        raise ValueError("one prediction per measurement is needed")
    return max(abs(guess - truth) for guess, truth in zip(predicted, measured))


def trim_targets(readings, transresistances, transfers, exponent, ceiling=math.inf):
    """D_k = R_k * min(mean(I), ceiling) * (mean(T) / T_k)^(1/n), so a lossier position draws more current."""
    transresistances, transfers = _checked(transresistances, "transresistances"), _checked(transfers, "transfers")
    if not ceiling > 0:
        raise ValueError("the current ceiling must be positive")
    current = min(mean(tap_currents(readings, transresistances)), ceiling)
    transfer = mean(transfers)
    if not 0 < exponent <= 1:
        raise ValueError("the exponent must lie in (0, 1]")
    return [resistance * current * (transfer / own) ** (1 / exponent) for resistance, own in zip(transresistances, transfers)]


def exponent(currents, transconductances):
    """n, the slope of ln gm against ln Id between two bias points."""
    (low, high), (gm_low, gm_high) = _checked(currents, "currents"), _checked(transconductances, "transconductances")
    if low == high:
        raise ValueError("the two currents must differ")
    return math.log(gm_high / gm_low) / math.log(high / low)
