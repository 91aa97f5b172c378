"""Test-mode bench arithmetic and the decoder's pin order"""

import re
from pathlib import Path

import numpy as np
import pytest

import measure
import testmode
from measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
NS = 1e-9
MV = 1e-3


# Window means

def test_window_mean_of_a_ramp_on_uneven_points():
    t = np.array([0.0, 0.3, 1.1, 1.2, 2.9, 3.5, 5.0]) * NS
    assert measure.window_mean(t, 2 * t / NS, 1 * NS, 3 * NS) == pytest.approx(4.0)


def test_window_mean_weights_by_time():
    t = np.array([0.0, 1.0, 1.999, 2.0, 2.001, 4.0]) * NS
    y = np.array([1.0, 1.0, 1.0, 3.0, 3.0, 3.0])
    assert measure.window_mean(t, y, 1 * NS, 4 * NS) == pytest.approx(7 / 3, rel=1e-3)


@pytest.mark.parametrize("start, end", [(-1, 2), (1, 6), (3, 3), (3, 2)])
def test_window_mean_refuses_a_window_off_the_record(start, end):
    t = np.linspace(0, 5, 11) * NS
    with pytest.raises(MeasureError):
        measure.window_mean(t, t, start * NS, end * NS)


def test_window_mean_refuses_garbled_records():
    t = np.linspace(0, 5, 11) * NS
    y = np.ones_like(t)
    y[4] = np.nan
    with pytest.raises(MeasureError):
        measure.window_mean(t, y, 1 * NS, 3 * NS)
    with pytest.raises(MeasureError):
        measure.window_mean(t[::-1], y, 1 * NS, 3 * NS)


# Readings and leftovers

def levels(idle=1.2, tests=(26.9, 26.4, 26.0, 25.5, 25.0), alone_offset=0.0, muted=(0.0, 0.0, 0.0)):
    found = {"idle": idle}
    for position, drop in enumerate(tests, 1):
        found[f"test{position}"] = idle - drop * MV
        found[f"alone{position}"] = idle - drop * MV + alone_offset * MV
    for select, drop in zip(testmode.MUTING_SELECTS, muted):
        found[f"muted{select}"] = idle - drop * MV
    return found


def test_readings_are_drops_from_idle():
    assert testmode.readings(levels()) == pytest.approx([value * MV for value in (26.9, 26.4, 26.0, 25.5, 25.0)])


def test_leftovers_sign_and_names():
    left = testmode.leftovers(levels(alone_offset=0.02, muted=(0.0, -0.01, 0.03)))
    assert left["unselected taps beside tap 3"] == pytest.approx(0.02 * MV)
    assert left["test_sel 6"] == pytest.approx(-0.01 * MV)
    assert left["test_sel 7"] == pytest.approx(0.03 * MV)
    assert len(left) == 8


def test_readings_refuse_a_missing_state():
    broken = levels()
    del broken["test4"]
    with pytest.raises(KeyError):
        testmode.readings(broken)
    with pytest.raises(KeyError):
        testmode.leftovers(broken)


@pytest.mark.parametrize("through, direct, worst", [
    ([10.1, 20.0], [10.0, 20.0], 1.0),
    ([20.0, 10.1], [20.0, 10.0], 1.0),
    ([9.8, 20.1], [10.0, 20.0], 2.0),
    ([20.1, 9.8], [20.0, 10.0], 2.0),
])
def test_worst_error_takes_the_larger_either_order(through, direct, worst):
    assert testmode.worst_error_pct(through, direct) == pytest.approx(worst)


@pytest.mark.parametrize("through, direct", [([1.0], [1.0, 2.0]), ([], []), ([1.0, 1.0], [1.0, -1.0]), ([1.0], [0.0])])
def test_worst_error_refuses_garbled_readings(through, direct):
    with pytest.raises(ValueError):
        testmode.worst_error_pct(through, direct)


@pytest.mark.parametrize("left", [[0.001, -0.003, 0.0], [-0.003, 0.001, 0.0]])
def test_muted_takes_the_largest_magnitude_against_the_least_reading(left):
    assert testmode.muted_pct(left, [30.0, 25.0]) == pytest.approx(0.012)
    assert testmode.muted_pct(left, [25.0, 30.0]) == pytest.approx(0.012)


@pytest.mark.parametrize("left, direct", [([], [25.0]), ([0.1], []), ([0.1], [25.0, 0.0])])
def test_muted_refuses_garbled_input(left, direct):
    with pytest.raises(ValueError):
        testmode.muted_pct(left, direct)


# States and timing

def test_states_select_one_tap_and_load_the_others():
    states = {name: (enable, select, codes) for name, enable, select, codes in testmode.states()}
    assert states["test3"] == (1, 3, (7, 7, 4, 7, 7))
    assert states["alone3"] == (1, 3, (0, 0, 4, 0, 0))
    assert states["muted6"] == (1, 6, (7, 7, 7, 7, 7))
    assert states["idle"] == (0, 0, (0, 0, 0, 0, 0))
    assert len(states) == 14
    assert [name for name, *_ in testmode.states()][:5] == ["idle", "muted0", "muted6", "muted7", "alone1"]


def test_windows_close_at_the_next_edge_and_read_settled_taps():
    names = [state[0] for state in testmode.states()]
    starts, windows, stop = testmode.schedule(names)
    assert starts[0] > testmode.RESET_RELEASE
    for start in starts:
        cycles = (start - testmode.FIRST_EDGE) / testmode.PERIOD
        assert cycles == pytest.approx(round(cycles))
    for index, (name, start, (open_at, close_at)) in enumerate(zip(names, starts, windows)):
        if index + 1 < len(starts):
            assert close_at == pytest.approx(starts[index + 1])
        assert open_at > start + 2 * NS
        assert open_at - start >= 10 * NS
    assert stop > windows[-1][1]


def test_pin_changes_lead_their_edge_and_skip_repeats():
    vector = testmode.pwl([(15 * NS, 0), (35 * NS, 1), (135 * NS, 1), (155 * NS, 0)], 200 * NS)
    assert vector == "[ 0 0 32.5000n 0 32.5500n $high 152.5000n $high 152.5500n 0 200.0000n 0 ]"


# Pin order

def node_list(text, name):
    """The first bracketed node list of an XSPICE instance, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    found = re.search(rf"(?im)^{name}\s*\[([^\]]*)\]\s*\[([^\]]*)\]", joined)
    assert found, f"no instance {name}"
    return found[1].split(), found[2].split()


def wrapper_order(pattern):
    text = (ROOT / "rtl" / "dtf_decoder_cosim.sv").read_text()
    found = re.search(pattern, text)
    assert found, pattern
    return [name.strip() for name in found[1].split(",")]


def expanded(names):
    """Wrapper signals as SPICE pin names, most significant bit first."""
    pins = []
    for name in names:
        if name in ("clk", "rst_n", "test_en"):
            pins.append(name)
        elif name.startswith(("code", "steer")):
            pins += [f"{name}_{bit}" for bit in (2, 1, 0)]
        else:
            pins += [f"{name}{bit}" for bit in (2, 1, 0)]
    return pins


def test_bridge_lists_follow_the_wrapper_packing():
    cell = (ROOT / "cells" / "dtf5.sp").read_text()
    analog_in, digital_in = node_list(cell, "aread")
    decoder_in, decoder_out = node_list(cell, "adecoder")
    digital_out, analog_out = node_list(cell, "adrive")
    inputs = expanded(wrapper_order(r"assign \{([^}]*)\} = pins;"))
    outputs = expanded(wrapper_order(r"assign steer = \{([^}]*)\};"))
    assert analog_in == inputs
    assert digital_in == decoder_in == [f"{pin}_d" for pin in inputs]
    assert decoder_out == digital_out == [f"{pin}_d" for pin in outputs]
    assert analog_out == outputs
    assert len(inputs) == 24 and len(outputs) == 18


# Log guards

def test_a_decoder_that_did_not_load_is_caught():
    lines = (Path(__file__).parent / "cases" / "cosim_not_loaded.log").read_text().splitlines()
    caught = [line for line in lines if testmode.COSIM_FAILED.search(line)]
    assert len(caught) == 3
    assert not testmode.COSIM_FAILED.search("Circuit: * dtf5 testmode through the decoder")


def test_operating_point_fallback_is_caught_and_gmin_stepping_is_not():
    assert testmode.OP_FALLBACK.search("Warning: source stepping failed\nNote: Transient op started\n")
    solved = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
    assert not testmode.OP_FALLBACK.search(solved)
