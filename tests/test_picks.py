"""Figure picks of the testbenches"""

import math

import pytest

import measure
from measure import MeasureError
from model import equations

PS = 1e-12


# Delay bench

def test_adjacent_figures_known_answer():
    times = [213 * PS, 263 * PS, 314.5 * PS, 363.5 * PS, 412 * PS]
    steps, least, greatest, spread = measure.adjacent_figures(times, PS)
    assert steps == pytest.approx([50, 51.5, 49, 48.5])
    assert (least, greatest, spread) == pytest.approx((48.5, 51.5, 3.0))


@pytest.mark.parametrize("order", [1, -1])
def test_adjacent_figures_either_order(order):
    steps = [52.0, 47.0][::order]
    times = [0.0, steps[0] * PS, (steps[0] + steps[1]) * PS]
    _, least, greatest, spread = measure.adjacent_figures(times, PS)
    assert (least, greatest, spread) == pytest.approx((47, 52, 5))


def test_late_tap_reads_as_a_negative_spacing():
    _, least, greatest, _ = measure.adjacent_figures([0, 50 * PS, 40 * PS], PS)
    assert least == pytest.approx(-10) and greatest == pytest.approx(50)


@pytest.mark.parametrize("times", [[], [10 * PS], [0, math.nan, 100 * PS], [0, "fifty"]])
def test_adjacent_figures_refuse(times):
    with pytest.raises(MeasureError):
        measure.adjacent_figures(times, PS)


# Correlation bench

SCORES = {1: 0.93, 2: 0.97, 3: 0.99, 4: 0.995, 5: 0.999, 6: 0.9995}


def test_code_ranges_known_answer():
    assert measure.least_correlation(SCORES, 2, 7) == 0.97
    assert measure.least_correlation(SCORES, 1, 7) == 0.93


@pytest.mark.parametrize("order", [1, -1])
def test_code_ranges_either_order(order):
    scores = dict(zip(range(2, 7), [0.91, 0.95, 0.97, 0.98, 0.99][::order]))
    scores[1] = 0.5
    assert measure.least_correlation(scores, 2, 7) == 0.91
    assert measure.least_correlation(scores, 1, 7) == 0.5


def test_code_one_stays_out_of_the_two_to_seven_range():
    scores = {**SCORES, 1: 0.2}
    assert measure.least_correlation(scores, 2, 7) == 0.97
    assert measure.least_correlation(scores, 1, 7) == 0.2


def test_weight_error_of_the_corr_amplitudes():
    amplitudes = {7: 1.0, 1: 1.3 / 7, 2: 2 / 7, 3: 3 / 7, 4: 3.6 / 7, 5: 5 / 7, 6: 6 / 7}
    assert measure.weight_error_lsb(amplitudes, 7) == pytest.approx(0.4)
    assert measure.weight_error_lsb(dict(reversed(list(amplitudes.items()))), 7) == pytest.approx(0.4)


@pytest.mark.parametrize("scores", [{}, {2: 0.99, 3: 0.99, 4: 0.99, 5: 0.99}, {**SCORES, 3: math.nan},
                                    {**SCORES, 4: 1.5}, {**SCORES, 5: "0.99"}, [0.9, 0.95]])
def test_code_ranges_refuse(scores):
    with pytest.raises(MeasureError):
        measure.least_correlation(scores, 2, 7)


# Input reflection bench

def test_worst_over_codes_known_answer():
    levels = {code: -20.0 - code for code in range(8)}
    assert measure.worst_over_codes(levels, range(8)) == -20.0


@pytest.mark.parametrize("order", [1, -1])
def test_worst_over_codes_either_order(order):
    values = [-21.0, -18.5, -24.0, -19.0, -22.0, -23.0, -20.5, -25.0][::order]
    levels = dict(enumerate(values))
    assert measure.worst_over_codes(levels, range(8)) == -18.5


@pytest.mark.parametrize("levels", [{}, {code: -20.0 for code in range(7)}, dict.fromkeys(range(8), math.inf),
                                    {**dict.fromkeys(range(8), -20.0), 3: math.nan}])
def test_worst_over_codes_refuses(levels):
    with pytest.raises(MeasureError):
        measure.worst_over_codes(levels, range(8))


# Far-end reflection bench

LOG = """Circuit: dtf5 far-end reflections
term_code = 2
term_reading_ohm = 55.31
"""


def test_term_code_known_answer():
    assert measure.term_code(LOG) == 2


def test_term_code_takes_the_last_printed():
    assert measure.term_code(LOG + "term_code = 5\n") == 5


@pytest.mark.parametrize("log", ["", "Circuit: dtf5\nterm_reading_ohm = 55.3\n", "term_code = \n", "term_code = 8\n",
                                 "term_code = -1\n", "term_code = 2.5\n", "term_code = two\n"])
def test_term_code_refuses(log):
    with pytest.raises(MeasureError):
        measure.term_code(log)


def test_trimmed_reflection_known_answer():
    worst = {0: 0.09, 1: 0.07, 2: 0.05, 3: 0.03, 4: 0.02, 5: 0.04, 6: 0.06, 7: 0.08}
    assert measure.trimmed_reflection(worst, 3) == (0.03, 4, 0.02)
    assert measure.trimmed_reflection(worst, 4) == (0.02, 4, 0.02)


@pytest.mark.parametrize("order", [1, -1])
def test_trimmed_reflection_either_order(order):
    values = [0.05, 0.012, 0.03, 0.04, 0.045, 0.02, 0.06, 0.07][::order]
    worst = dict(enumerate(values))
    best = values.index(0.012)
    trimmed = values.index(0.06)
    assert measure.trimmed_reflection(worst, trimmed) == (0.06, best, 0.012)


@pytest.mark.parametrize("worst, trimmed", [({}, 0), ({0: 0.02, 1: 0.03}, 2), ({0: 0.02, 1: math.nan}, 0)])
def test_trimmed_reflection_refuses(worst, trimmed):
    with pytest.raises(MeasureError):
        measure.trimmed_reflection(worst, trimmed)


# Gain spread of the trim bench

def test_spread_known_answer():
    assert equations.spread_db([1.0, 2.0, 1.5]) == pytest.approx(20 * math.log10(2))
    assert equations.spread_db([3.0, 3.0]) == 0


@pytest.mark.parametrize("order", [1, -1])
def test_spread_either_order(order):
    gains = [1.0, 1.2, 0.9, 1.1, 1.05][::order]
    assert equations.spread_db(gains) == pytest.approx(20 * math.log10(1.2 / 0.9))


@pytest.mark.parametrize("gains", [[], [1.0], [1.0, -1.0], [1.0, 0.0], [1.0, math.nan], [1.0, "one"]])
def test_spread_refuses(gains):
    with pytest.raises(ValueError):
        equations.spread_db(gains)
