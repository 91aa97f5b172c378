"""Measurement arithmetic"""

from pathlib import Path

import numpy as np
import pytest

import measure
from measure import MeasureError

CASES = Path(__file__).parent / "cases"
PS = 1e-12


def gaussian(t, centre, fwhm, height=1.0):
    sigma = fwhm / (2 * np.sqrt(2 * np.log(2)))
    return height * np.exp(-0.5 * ((t - centre) / sigma) ** 2)


# Records

def test_wrdata_columns():
    x, (first, second) = measure.read_wrdata(CASES / "wrdata_two_vectors.txt", 2)
    assert x[-1] == pytest.approx(3 * PS)
    assert first[2] == 2.0 and second[2] == -3.0


@pytest.mark.parametrize("name, columns", [("missing.txt", 1), ("wrdata_garbled.txt", 1), ("wrdata_two_vectors.txt", 1)])
def test_wrdata_refuses(name, columns):
    with pytest.raises(MeasureError):
        measure.read_wrdata(CASES / name, columns)


# Pulses

def test_peak_between_samples():
    t = np.arange(0, 400 * PS, 2 * PS)
    when, value = measure.peak(t, gaussian(t, 151.3 * PS, 80 * PS, 0.2))
    assert when == pytest.approx(151.3 * PS, abs=0.05 * PS)
    assert value == pytest.approx(0.2, rel=1e-3)


def test_peak_keeps_sign():
    t = np.arange(0, 400 * PS, 2 * PS)
    when, value = measure.peak(t, -gaussian(t, 200 * PS, 80 * PS, 0.3))
    assert value == pytest.approx(-0.3, rel=1e-3)


@pytest.mark.parametrize("big, small", [(100, 250), (250, 100)])
def test_peak_takes_larger_pulse_either_order(big, small):
    t = np.arange(0, 400 * PS, 2 * PS)
    y = gaussian(t, big * PS, 40 * PS, 1.0) - gaussian(t, small * PS, 40 * PS, 0.6)
    when, _ = measure.peak(t, y)
    assert when == pytest.approx(big * PS, abs=0.1 * PS)


def test_peak_at_record_end_fails():
    t = np.arange(0, 100 * PS, 2 * PS)
    with pytest.raises(MeasureError):
        measure.peak(t, t)


def test_spacings():
    assert measure.spacings([10 * PS, 60 * PS, 111 * PS]) == pytest.approx([50 * PS, 51 * PS])
    with pytest.raises(MeasureError):
        measure.spacings([10 * PS])


def test_spread_of_spacings():
    steps = measure.spacings(np.array([0, 50.2, 101.2, 151.0, 201.2]) * PS)
    assert measure.spread(steps) == pytest.approx(1.2 * PS, abs=1e-3 * PS)


@pytest.mark.parametrize("values", [[49.7, 51.3, 50.1, 50.6], [50.6, 50.1, 51.3, 49.7]])
def test_spread_either_order(values):
    assert measure.spread(values) == pytest.approx(1.6)


@pytest.mark.parametrize("values", [[], [50.0], [50.0, float("nan"), 49.0], [50.1, "fifty"], [[50.0, 49.0], [51.0, 48.0]]])
def test_spread_refuses(values):
    with pytest.raises(MeasureError):
        measure.spread(values)


def test_baseline():
    t = np.arange(0, 400 * PS, 2 * PS)
    y = 0.9 + gaussian(t, 250 * PS, 80 * PS, -0.1)
    clean = measure.remove_baseline(t, y, 50 * PS)
    assert clean[0] == pytest.approx(0, abs=1e-6)
    assert min(clean) == pytest.approx(-0.1, rel=1e-2)
    with pytest.raises(MeasureError):
        measure.remove_baseline(t, y, 0)


def test_correlation_known_answers():
    t = np.arange(0, 600 * PS, 1 * PS)
    fwhm = 80 * PS
    sigma = fwhm / (2 * np.sqrt(2 * np.log(2)))
    a = gaussian(t, 300 * PS, fwhm)
    assert measure.correlation(a, 0.25 * a) == pytest.approx(1.0)
    assert measure.correlation(a, -a) == pytest.approx(-1.0)
    shift = 40 * PS
    expected = np.exp(-shift ** 2 / (4 * sigma ** 2))
    assert measure.correlation(a, gaussian(t, 300 * PS + shift, fwhm)) == pytest.approx(expected, rel=1e-4)


def test_correlation_refuses():
    with pytest.raises(MeasureError):
        measure.correlation(np.zeros(10), np.ones(10))
    with pytest.raises(MeasureError):
        measure.correlation(np.ones(10), np.ones(11))



def code_pulses(weights):
    """Tap pulses for codes 1 to 7 from the weight of each bit, scaled so that code 7 peaks at 1."""
    t = np.arange(0, 600 * PS, 1 * PS)
    shape = gaussian(t, 300 * PS, 80 * PS)
    full = sum(weights)
    return {code: shape * sum(weight for bit, weight in enumerate(weights) if code >> bit & 1) / full
            for code in range(1, 8)}


def amplitudes_of(pulses):
    return {code: measure.projection(pulses[code], pulses[7]) for code in range(1, 8)}


def test_projection_known_answer():
    t = np.arange(0, 600 * PS, 1 * PS)
    reference = gaussian(t, 300 * PS, 80 * PS)
    odd = gaussian(t, 200 * PS, 80 * PS) - gaussian(t, 400 * PS, 80 * PS)
    assert measure.projection(0.5 * reference + odd, reference) == pytest.approx(0.5)
    assert measure.projection(-2 * reference, reference) == pytest.approx(-2.0)


def test_projection_refuses():
    with pytest.raises(MeasureError):
        measure.projection(np.ones(10), np.zeros(10))
    with pytest.raises(MeasureError):
        measure.projection(np.ones(10), np.ones(11))
    with pytest.raises(MeasureError):
        measure.projection(np.array([1.0, np.nan, 1.0]), np.ones(3))


def test_binary_weights_read_exact():
    assert measure.weight_error_lsb(amplitudes_of(code_pulses([1, 2, 4])), 7) == pytest.approx(0, abs=1e-12)


@pytest.mark.parametrize("weights", [[4, 2, 1], [1, 4, 2]])
def test_swapped_bits_read_large(weights):
    # b0 and b2 swapped gives code 1 the weight of four units, 3 LSB off; b1 and b2 swapped, 2 LSB
    error = measure.weight_error_lsb(amplitudes_of(code_pulses(weights)), 7)
    assert error == pytest.approx(3.0 if weights[0] == 4 else 2.0)


def test_halved_code_reads_its_error():
    amplitudes = {code: code / 7 for code in range(1, 8)}
    amplitudes[4] = 2 / 7
    assert measure.weight_error_lsb(amplitudes, 7) == pytest.approx(2.0)


@pytest.mark.parametrize("first, second", [(0.3, 0.1), (0.1, 0.3)])
def test_weight_error_takes_worst_either_order(first, second):
    amplitudes = {1: (1 + first) / 7, 2: (2 - second) / 7, 7: 1.0}
    assert measure.weight_error_lsb(amplitudes, 7) == pytest.approx(max(first, second))


def test_inverted_code_reads_large():
    amplitudes = {1: -1 / 7, 7: 1.0}
    assert measure.weight_error_lsb(amplitudes, 7) == pytest.approx(2.0)


@pytest.mark.parametrize("amplitudes", [{}, {0: 0.0}, {8: 1.0}, {3: float("nan")}, {"3": 0.4}])
def test_weight_error_refuses(amplitudes):
    with pytest.raises(MeasureError):
        measure.weight_error_lsb(amplitudes, 7)

def test_on_grid():
    t = np.array([0, 1, 3, 4]) * PS
    grid, y = measure.on_grid(t, t * 2, PS)
    assert len(grid) == 4 and y[2] == pytest.approx(4 * PS)


# Spectra

def test_group_delay_of_pure_delay():
    frequency = np.linspace(1e9, 5e9, 81)
    delay = 37 * PS
    phase = -2 * np.pi * frequency * delay
    gd = measure.group_delay(frequency, np.cos(phase), np.sin(phase))
    assert gd == pytest.approx(np.full_like(frequency, delay), rel=1e-6)


def test_group_delay_through_many_turns():
    frequency = np.linspace(1e9, 5e9, 401)
    delay = 400 * PS
    phase = -2 * np.pi * frequency * delay
    gd = measure.group_delay(frequency, 3 * np.cos(phase), 3 * np.sin(phase))
    assert gd == pytest.approx(np.full_like(frequency, delay), rel=1e-6)


def test_group_delay_refuses_zero():
    frequency = np.linspace(1e9, 5e9, 5)
    with pytest.raises(MeasureError):
        measure.group_delay(frequency, np.zeros(5), np.zeros(5))


@pytest.mark.parametrize("order", [1, -1])
def test_worst_shift_either_order(order):
    first, second = np.array([1.0, 2.0, 3.0]), np.array([1.5, 0.0, 3.2])
    pair = (first, second)[::order]
    assert measure.worst_shift(*pair) == pytest.approx(2.0)


def two_tap(frequency, spacing):
    return np.abs(1 + np.exp(-2j * np.pi * frequency * spacing))


def test_null_depth_of_two_taps():
    # two equal taps 125 ps apart have a null at 4 GHz and 6 dB of gain near DC
    frequency = np.linspace(0.5e9, 4.5e9, 4001)
    depth = measure.null_depth(frequency, two_tap(frequency, 125 * PS) + 1e-3, 1e9, 3.6e9, 4.4e9)
    expected = 20 * np.log10(two_tap(np.array([1e9]), 125 * PS)[0] / 1e-3)
    assert depth == pytest.approx(expected, abs=0.3)


@pytest.mark.parametrize("notch", [3.8e9, 4.2e9])
def test_null_depth_finds_deeper_point_anywhere_in_band(notch):
    frequency = np.linspace(0.5e9, 4.5e9, 801)
    magnitude = np.ones_like(frequency)
    magnitude[np.argmin(np.abs(frequency - notch))] = 0.01
    magnitude[np.argmin(np.abs(frequency - (8e9 - notch)))] = 0.1
    assert measure.null_depth(frequency, magnitude, 1e9, 3.6e9, 4.4e9) == pytest.approx(40.0)


def test_null_outside_band_reads_shallow():
    frequency = np.linspace(0.5e9, 4.5e9, 801)
    magnitude = np.ones_like(frequency)
    magnitude[np.argmin(np.abs(frequency - 3e9))] = 0.001
    assert measure.null_depth(frequency, magnitude, 1e9, 3.6e9, 4.4e9) == pytest.approx(0.0)


def test_level_outside_record_fails():
    frequency = np.linspace(2e9, 4e9, 11)
    with pytest.raises(MeasureError):
        measure.level_db(frequency, np.ones(11), 1e9)


# Settling

def test_settling_of_exponential():
    t = np.linspace(0, 10e-9, 10001)
    tau = 0.5e-9
    y = np.where(t < 1e-9, 0.0, 1 - np.exp(-(t - 1e-9) / tau))
    settle = measure.settling_time(t, y, 1e-9, 0.01, final=1.0)
    assert settle == pytest.approx(tau * np.log(100), rel=1e-2)


@pytest.mark.parametrize("sign", [1, -1])
def test_settling_either_direction(sign):
    t = np.linspace(0, 10e-9, 10001)
    y = sign * np.where(t < 2e-9, 1.0, np.exp(-(t - 2e-9) / 1e-9))
    assert measure.settling_time(t, y, 2e-9, 0.05) == pytest.approx(1e-9 * np.log(20), rel=1e-2)


def test_settling_never_inside_is_infinite():
    t = np.linspace(0, 10e-9, 101)
    assert measure.settling_time(t, t * 1e9, 1e-9, 1e-3, final=0.0) == np.inf


def test_settling_refuses_start_outside_record():
    t = np.linspace(0, 10e-9, 101)
    with pytest.raises(MeasureError):
        measure.settling_time(t, t, 20e-9, 1e-3)


# Terminations

def test_section_known_answer():
    # 1 A into a node at 1 V, 0.2 A arriving, 0.5 A leaving through 1 ohm to a node at 0.5 V
    series, shunt = measure.section(np.array([1.0]), np.array([0.5]), np.array([0.2]), np.array([0.5]))
    assert series[0] == pytest.approx(1.0)
    assert shunt[0] == pytest.approx(0.7)
    _, swapped = measure.section(np.array([1.0]), np.array([0.5]), np.array([0.5]), np.array([0.2]))
    assert swapped[0] != pytest.approx(0.7)


def test_bloch_impedance_known_answers():
    inductance, capacitance = 1.25e-9, 0.5e-12
    omega = np.array([2 * np.pi * 1e6, np.sqrt(3 / (inductance * capacitance))])
    bloch = measure.bloch_impedance(1j * omega * inductance, 1j * omega * capacitance)
    assert bloch.real == pytest.approx([50.0, 100.0], rel=1e-6)


def matched_end(termination, shunt=1j * 2 * np.pi * 2e9 * 0.47e-12):
    # the last node holds half an interior shunt, fed with 1 A and 0.3 A arriving
    node = 1.3 / (1 / termination + shunt / 2)
    return node


@pytest.mark.parametrize("termination, expected", [(50.0, 0.0), (100.0, 1 / 3), (46.0, -4 / 96)])
def test_end_reflection_known_answers(termination, expected):
    shunt = np.array([1j * 2 * np.pi * 2e9 * 0.47e-12])
    terminations = np.array([termination], complex)
    end = np.array([matched_end(termination, shunt[0])])
    gamma = measure.end_reflection(np.array([50.0 + 0j]), shunt, end, np.array([0.3 + 0j]), terminations)
    assert gamma[0] == pytest.approx(expected, abs=1e-9)


def test_end_reflection_counts_excess_capacitance():
    shunt = np.array([1j * 2 * np.pi * 2e9 * 0.47e-12])
    extra = 1j * 2 * np.pi * 2e9 * 0.05e-12
    end = np.array([1.3 / (1 / 50 + shunt[0] / 2 + extra)])
    gamma = measure.end_reflection(np.array([50.0 + 0j]), shunt, end, np.array([0.3 + 0j]), np.array([50.0 + 0j]))
    load = 1 / (1 / 50 + extra)
    assert gamma[0] == pytest.approx((load - 50) / (load + 50))


def test_end_reflection_refuses_zero():
    with pytest.raises(MeasureError):
        measure.end_reflection(np.array([50.0]), np.array([0.01]), np.array([0.0]), np.array([0.3]), np.array([50.0]))


@pytest.mark.parametrize("sign", [1, -1])
def test_echo_finds_delay_and_size_of_either_polarity(sign):
    t = np.arange(0, 1.5e-9, 1e-12)
    y = sign * (np.exp(-0.5 * ((t - 200e-12) / 34e-12) ** 2) + 0.04 * np.exp(-0.5 * ((t - 470e-12) / 34e-12) ** 2)
                - 0.02 * np.exp(-0.5 * ((t - 700e-12) / 34e-12) ** 2))
    delay, size = measure.echo(t, y, 150e-12, 700e-12)
    assert delay == pytest.approx(270e-12, abs=2e-12)
    assert size == pytest.approx(0.04, rel=0.02)


def test_echo_needs_a_window():
    t = np.arange(0, 400e-12, 1e-12)
    y = np.exp(-0.5 * ((t - 200e-12) / 34e-12) ** 2)
    with pytest.raises(MeasureError):
        measure.echo(t, y, 300e-12, 700e-12)


@pytest.mark.parametrize("positive, negative", [([0.55, 0.5], [-0.5, -0.6]), ([0.5, 0.6], [-0.55, -0.5])])
def test_input_reflection_known_answer_takes_worse_half(positive, negative):
    # a matched half sits at half the open-circuit drive, +0.5 V on in_p and -0.5 V on in_n
    reflection = measure.input_reflection(np.array(positive), np.zeros(2), np.array(negative), np.zeros(2))
    assert reflection == pytest.approx([0.1, 0.2])
