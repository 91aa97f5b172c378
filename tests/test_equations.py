"""Model equations: prediction and trim target"""

import math
import re
from pathlib import Path

import pytest

from model import equations


def test_predicted_gain_known_answer():
    gains = equations.predicted_gains([2, 8], [1, 2], [1, 1], 0.5)
    assert gains == pytest.approx([math.sqrt(2), 2])


def test_relative_db():
    assert equations.relative_db([1, 1, 4]) == pytest.approx([-20 * math.log10(2), -20 * math.log10(2), 20 * math.log10(2)])


def test_trim_targets_known_answer_and_equal_gains():
    targets = equations.trim_targets([2, 8], [1, 2], [1, 0.5], 0.5)
    assert targets == pytest.approx([1.6875, 13.5])
    gains = equations.predicted_gains(targets, [1, 2], [1, 0.5], 0.5)
    assert gains[0] == pytest.approx(gains[1])


def test_ceiling_scales_targets_only_when_it_binds():
    free = equations.trim_targets([2, 8], [1, 2], [1, 0.5], 0.5, ceiling=10)
    assert free == pytest.approx([1.6875, 13.5])
    capped = equations.trim_targets([2, 8], [1, 2], [1, 0.5], 0.5, ceiling=1.5)
    assert capped == pytest.approx([1.6875 * 0.5, 13.5 * 0.5])
    with pytest.raises(ValueError):
        equations.trim_targets([2, 8], [1, 2], [1, 0.5], 0.5, ceiling=0)


def test_lossier_position_draws_more_current():
    targets = equations.trim_targets([1, 1, 1], [1, 1, 1], [1.0, 0.9, 0.8], 0.6)
    assert targets[0] < targets[1] < targets[2]


@pytest.mark.parametrize("order", [1, -1])
def test_exponent_either_order(order):
    currents, transconductances = [1.0, 2.0][::order], [1.0, 2 ** 0.6][::order]
    assert equations.exponent(currents, transconductances) == pytest.approx(0.6)


@pytest.mark.parametrize("order", [1, -1])
def test_prediction_error_takes_worst_either_order(order):
    predicted = [1.0, 1.0, 1.0][::order]
    measured = [1.0, 1.1, 0.8][::order]
    truth = equations.relative_db(measured)
    assert equations.prediction_error_db(predicted, measured) == pytest.approx(max(abs(value) for value in truth))


def test_wrong_exponent_shows_as_error():
    # a tap with 30 % more current, true exponent 0.6, predicted with 1
    currents = [1.0, 1.0, 1.3, 1.0, 1.0]
    measured = [current ** 0.6 for current in currents]
    wrong = equations.predicted_gains(currents, [1] * 5, [1] * 5, 1.0)
    right = equations.predicted_gains(currents, [1] * 5, [1] * 5, 0.6)
    assert equations.prediction_error_db(right, measured) == pytest.approx(0, abs=1e-9)
    assert equations.prediction_error_db(wrong, measured) > 0.6


@pytest.mark.parametrize("readings", [[1, -1], [1, float("nan")], [1], []])
def test_garbled_readings_fail(readings):
    with pytest.raises(ValueError):
        equations.predicted_gains(readings, [1] * len(readings), [1] * len(readings), 0.6)


def test_mismatched_lengths_fail():
    with pytest.raises(ValueError):
        equations.predicted_gains([1, 2, 3], [1, 1], [1, 1, 1], 0.6)
    with pytest.raises(ValueError):
        equations.exponent([1, 1], [1, 2])


def test_decks_use_the_model_termination_target():
    text = (Path(__file__).parent.parent / "benches" / "term_trim.inc").read_text()
    found = re.findall(r"set term_target = ([0-9.]+)", text)
    assert [float(value) for value in found] == [equations.TERM_TARGET_OHM]
