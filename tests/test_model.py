"""Filter model: pulse, weights, noise, mismatch and the peak comparison"""

import math
import shutil
from pathlib import Path

import numpy as np
import pytest

import pulse
from model import corner, response, spice, tap

CASES = Path(__file__).parent / "cases"
PS = 1e-12
FREQUENCIES = response.frequency_grid(50e6, 25e9)


def source():
    times, values = zip(*pulse.points())
    return response.source_spectrum(times, values, FREQUENCIES)


def peak(time, values):
    index = int(np.argmax(np.abs(values)))
    return time[index], values[index]


# The grid stops at 25 GHz, which drops the PWL source's images at multiples of 500 GHz,
# 0.03 % of its peak.
CLOSE = 5e-4


def settled(spectrum, gain):
    """Waveform with the DC that the grid leaves out put back.

    The grid holds nothing at DC, so the waveform sits lower by the pulse's area times the
    DC gain over the 20 ns period.
    """
    sigma = pulse.FWHM / (2 * math.sqrt(2 * math.log(2)))
    area = pulse.AMPLITUDE * sigma * math.sqrt(2 * math.pi)
    time, values = response.waveform(FREQUENCIES, spectrum, 0.5 * PS)
    return time, values + gain * area * FREQUENCIES[0]


def through(gate, weight, drain, gain):
    ones = np.ones_like(FREQUENCIES, complex)
    spectrum = response.output_spectrum(source(), [gate * ones], [weight * ones], [drain * ones])
    return settled(spectrum, gain)


def gaussian(time, centre):
    sigma = pulse.FWHM / (2 * math.sqrt(2 * math.log(2)))
    return pulse.AMPLITUDE * np.exp(-0.5 * ((time - centre) / sigma) ** 2)


# Pulse

def test_source_comes_back_whole():
    time, values = through(1, 1, 1, 1)
    when, height = peak(time, values)
    assert when == pytest.approx(pulse.CENTRE, abs=0.5 * PS)
    assert height == pytest.approx(pulse.AMPLITUDE, rel=CLOSE)
    kept = time < 600 * PS
    assert np.abs(values[kept] - gaussian(time[kept], pulse.CENTRE)).max() < CLOSE * pulse.AMPLITUDE


def test_pure_delay_shifts_the_peak_by_exactly_the_delay():
    delay = 37.5 * PS
    time, values = through(np.exp(-2j * np.pi * FREQUENCIES * delay), 1, 1, 1)
    when, height = peak(time, values)
    assert when == pytest.approx(pulse.CENTRE + delay, abs=0.5 * PS)
    assert height == pytest.approx(pulse.AMPLITUDE, rel=CLOSE)
    kept = time < 600 * PS
    assert np.abs(values[kept] - gaussian(time[kept], pulse.CENTRE + delay)).max() < CLOSE * pulse.AMPLITUDE


def test_sinking_tap_inverts_the_pulse():
    time, values = through(0.5, 0.01, -25, -0.125)
    assert peak(time, values)[1] == pytest.approx(-0.125 * pulse.AMPLITUDE, rel=CLOSE)
    assert values.max() < 1e-5 * pulse.AMPLITUDE


def test_taps_add():
    ones = np.ones_like(FREQUENCIES, complex)
    delays = [np.exp(-2j * np.pi * FREQUENCIES * delay) for delay in (0, 50 * PS)]
    spectrum = response.output_spectrum(source(), delays, [ones, 2 * ones], [ones, ones])
    time, values = settled(spectrum, 3)
    assert np.interp(pulse.CENTRE + 50 * PS, time, values) == pytest.approx(
        2 * pulse.AMPLITUDE + pulse.AMPLITUDE * math.exp(-4 * math.log(2) * (50 / 80) ** 2), rel=2e-3)


def test_waveform_refuses_a_coarse_step_and_a_shifted_grid():
    with pytest.raises(ValueError):
        response.waveform(FREQUENCIES, source(), 40 * PS)
    with pytest.raises(ValueError):
        response.waveform(FREQUENCIES + 1e6, source(), 0.5 * PS)


# Weights

def test_weights_scale_with_code():
    unit = np.linspace(1e-3, 2e-3, 5) * (1 - 0.5j)
    off = np.full(5, 1e-6 + 0j)
    for code in response.CODES:
        assert response.weight(code, unit, off) == pytest.approx(off + code * unit)
    assert response.weight(7, unit, 0 * off) == pytest.approx(7 * unit)


def test_weight_follows_current_to_the_power_n():
    unit, off = np.ones(3, complex), np.zeros(3, complex)
    assert response.weight(4, unit, off, ratio=2.0, exponent=0.5) == pytest.approx(4 * math.sqrt(2) * unit)
    assert response.weight(4, unit, off, ratio=0.5, exponent=0.5) == pytest.approx(4 / math.sqrt(2) * unit)


def test_current_ratio_interpolates_the_trim_sweep():
    trims, currents = [0.2, 0.6, 1.0], [1.0, 3.0, 5.0]
    assert response.current_ratio(trims, currents, 0.4, 0.6) == pytest.approx(2 / 3)
    assert response.current_ratio(trims, currents, 1.0, 0.6) == pytest.approx(5 / 3)


@pytest.mark.parametrize("arguments", [(8,), (-1,), (3.5,)])
def test_weight_refuses_a_code_outside_the_dac(arguments):
    with pytest.raises(ValueError):
        response.weight(*arguments, np.ones(3), np.zeros(3))


@pytest.mark.parametrize("trims, currents, trim", [
    ([0.2, 0.6, 1.0], [1.0, 3.0, 5.0], 1.2),
    ([0.2, 0.6, 1.0], [1.0, 0.0, 5.0], 0.6),
    ([0.2, 0.6, 1.0], [1.0, -0.1, 5.0], 1.0),
    ([0.6, 0.2, 1.0], [1.0, 3.0, 5.0], 0.6),
    ([0.2, 0.6], [1.0, 3.0, 5.0], 0.6),
    ([0.2, 0.6, 1.0], [1.0, float("nan"), 5.0], 0.6),
])
def test_current_ratio_refuses_garbled_sweeps(trims, currents, trim):
    with pytest.raises(ValueError):
        response.current_ratio(trims, currents, trim, 0.6)


def test_output_refuses_a_missing_tap_or_grid():
    ones = np.ones_like(FREQUENCIES, complex)
    with pytest.raises(ValueError):
        response.output_spectrum(source(), [ones, ones], [ones], [ones, ones])
    with pytest.raises(ValueError):
        response.output_spectrum(source(), [ones[:-1]], [ones], [ones])


# Peak comparison

@pytest.mark.parametrize("order", [1, -1])
def test_peak_error_is_the_worst_either_order(order):
    model = [-5.0, -21.0, -33.0][::order]
    transistors = [-5.2, -20.0, -36.0][::order]
    assert response.peak_error_pct(model, transistors) == pytest.approx(100 * 3 / 36)


def test_peak_error_sees_a_swapped_sign():
    assert response.peak_error_pct([36.0], [-36.0]) == pytest.approx(200)


@pytest.mark.parametrize("model, transistors", [([], []), ([1.0], [0.0]), ([1.0, 2.0], [1.0]), ([float("nan")], [1.0])])
def test_peak_error_refuses_garbled_peaks(model, transistors):
    with pytest.raises(ValueError):
        response.peak_error_pct(model, transistors)


# Noise

def test_white_noise_integrates_to_density_times_root_bandwidth():
    density = np.full(len(FREQUENCIES), 2e-9)
    assert response.integrated(FREQUENCIES, density, 1e9, 10e9) == pytest.approx(2e-9 * math.sqrt(9e9))


def test_noise_band_outside_the_grid_fails():
    with pytest.raises(ValueError):
        response.integrated(FREQUENCIES, np.ones(len(FREQUENCIES)), 1e6, 10e9)


def test_tap_noise_power_scales_with_code():
    off, full = np.zeros(3), np.full(3, 7.0)
    assert response.tap_noise(7, off, full) == pytest.approx(full)
    assert response.tap_noise(4, off, full) == pytest.approx(np.sqrt(4 * 49 / 7))
    assert response.tap_noise(0, np.ones(3), full) == pytest.approx(np.ones(3))


def test_output_noise_adds_powers_through_the_transimpedance():
    line = np.full(3, 3e-9)
    total = response.output_noise(line, [np.full(3, -20 + 15j)], [np.full(3, 16e-12)])
    assert total == pytest.approx(np.full(3, math.hypot(3e-9, 25 * 16e-12)))


# Mismatch

def test_sigmas_add_in_quadrature():
    steps = [("a", "delvto", 0.03, 0.02), ("b", "l", 0.04, 0.0)]
    current, gm, correlation = response.sigmas(steps)
    assert (current, gm) == pytest.approx((0.05, 0.02))
    assert correlation == pytest.approx(0.03 * 0.02 / (0.05 * 0.02))


def test_draws_are_fixed_by_the_seed_and_have_the_predicted_sigma():
    steps = [("a", "delvto", 0.03, 0.018), ("b", "l", 0.04, 0.024)]
    first = response.draws(steps, 5, 4000, 7)
    assert np.array_equal(first[0], response.draws(steps, 5, 4000, 7)[0])
    assert first[0].std() == pytest.approx(0.05, rel=0.03)
    assert first[1].std() == pytest.approx(0.03, rel=0.03)


def test_trim_removes_mismatch_that_moves_gain_with_current():
    gains, currents = [1.0, 1.0, 1.0], [1e-3, 1e-3, 1e-3]
    resistances, transfers = [25.0, 25.0, 25.0], [12.0, 12.0, 12.0]
    current_offsets = [0.1, -0.05, 0.0]
    gm_offsets = [0.6 * offset for offset in current_offsets]
    before, after = response.trimmed_gains(gains, currents, resistances, transfers, 0.6, current_offsets, gm_offsets)
    assert before == pytest.approx([math.exp(offset) for offset in gm_offsets])
    assert max(after) / min(after) == pytest.approx(1.0)


def test_trim_leaves_gain_that_the_current_does_not_show():
    before, after = response.trimmed_gains([1.0, 1.0], [1e-3, 1e-3], [25.0, 25.0], [12.0, 12.0], 0.6,
                                           [0.0, 0.0], [0.05, -0.05])
    assert after == pytest.approx(before)


def test_pelgrom_sigma_known_answers():
    coefficients = {("nmos", "delvto"): 0.004, ("nmos", "l"): 2e-9}
    assert tap.sigma(coefficients, "nmos", "delvto", 2e-6, 0.5e-6, 1) == pytest.approx(0.004)
    assert tap.sigma(coefficients, "nmos", "delvto", 4e-6, 1e-6, 1) == pytest.approx(0.002)
    assert tap.sigma(coefficients, "nmos", "delvto", 4e-6, 1e-6, 4) == pytest.approx(0.001)
    assert tap.sigma(coefficients, "nmos", "l", 4e-6, 1e-6, 4) == pytest.approx(2e-9)


def test_devices_read_sizes_and_skip_resistors():
    found = tap.devices((CASES / "model_devices.sp").read_text(), "pair")
    assert found == [("xma", "nmos", pytest.approx(10e-6), pytest.approx(0.13e-6), 1.0),
                     ("xmb", "pmos", pytest.approx(4e-6), pytest.approx(0.5e-6), 2.0)]


def test_devices_refuse_a_missing_subcircuit():
    with pytest.raises(spice.SpiceError):
        tap.devices((CASES / "model_devices.sp").read_text(), "dtf_tailref")


def test_kit_mismatch_reads_beside_the_corner_library(tmp_path):
    shutil.copy(CASES / "model_mismatch.lib", tmp_path / "sg13g2_moslv_mismatch.lib")
    header = tmp_path / "header.spice"
    header.write_text(f"* tt\n.lib {tmp_path}/cornerMOSlv.lib mos_tt\n")
    coefficients = tap.kit_mismatch(header)
    assert coefficients["nmos", "delvto"] == 0.004 and coefficients["pmos", "factuo"] == 0.003


def test_kit_mismatch_refuses_a_header_with_no_mos_library(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.lib /opt/nokit/models/corners.lib mos_tt\n")
    with pytest.raises(spice.SpiceError):
        tap.kit_mismatch(header)


def test_kit_mismatch_refuses_a_missing_coefficient(tmp_path):
    lines = (CASES / "model_mismatch.lib").read_text().splitlines()
    (tmp_path / "sg13g2_moslv_mismatch.lib").write_text("\n".join(line for line in lines if "pmos_dl" not in line))
    header = tmp_path / "header.spice"
    header.write_text(f".lib {tmp_path}/cornerMOSlv.lib mos_tt\n")
    with pytest.raises(spice.SpiceError):
        tap.kit_mismatch(header)


# Records

def test_record_reads_a_grid(monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES))
    values = spice.complex_record("wrdata_two_vectors.txt", [0, 1e-12, 2e-12, 3e-12])
    assert values[2] == pytest.approx(2.0 - 3.0j)


@pytest.mark.parametrize("name, grid", [
    ("wrdata_garbled.txt", [0, 1e-12, 2e-12]),
    ("wrdata_two_vectors.txt", [0, 1e-12, 2e-12]),
    ("missing.txt", [0, 1e-12, 2e-12, 3e-12]),
])
def test_record_refuses_garbled_or_foreign_records(monkeypatch, name, grid):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES))
    with pytest.raises(spice.SpiceError):
        spice.complex_record(name, grid)


def test_grid_must_be_uniform():
    assert spice.grid([1e9, 2e9, 3e9]) == (3, 1e9, 3e9)
    with pytest.raises(ValueError):
        spice.grid([1e9, 2e9, 4e9])


def test_devices_filter_by_drain():
    found = tap.devices((CASES / "model_devices.sp").read_text(), "pair", "g")
    assert [device[0] for device in found] == ["xmb"]
    with pytest.raises(spice.SpiceError):
        tap.devices((CASES / "model_devices.sp").read_text(), "pair", "ibias1")


# Corner

def test_alone_sets_one_tap():
    assert corner.alone(3, 7) == [0, 0, 7, 0, 0]
    with pytest.raises(ValueError):
        corner.alone(6, 7)


def test_spreads_without_mismatch_keep_the_position_spread():
    steps = [("a", "delvto", 0.0, 0.0)]
    gains = [1.0, 1.0, 1.0, 1.0, 1.0 / 1.1]
    before, after = corner.spreads(gains, [1e-3] * 5, [25.0] * 5, [12.0] * 5, 0.6, steps, 3, 1)
    assert before == pytest.approx([20 * math.log10(1.1)] * 3)
    assert after == pytest.approx(before)


# Termination code of the line factors

def test_line_factors_hold_a_given_termination_code():
    from model import positions
    assert positions.termination("/root") == ".include /root/benches/term_trim.inc"
    lines = positions.termination("/root", 5).splitlines()
    assert lines[1:] == ["alter vterm0 dc = $supply", "alter vterm1 dc = 0", "alter vterm2 dc = $supply",
                         'echo "term_code = 5"']
    for code in (8, -1, 2.5):
        with pytest.raises(ValueError):
            positions.termination("/root", code)


def test_sample_factors_need_the_die_code(tmp_path, monkeypatch):
    from model import chip
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(Path(__file__).parent / "cases" / "header_fast_hot_sample.spice"))
    with pytest.raises(spice.SpiceError):
        chip.factors()
    with pytest.raises(spice.SpiceError):
        chip.factors(1.5)
