"""Code-load settling and charge picks"""

import math
import re
from pathlib import Path

import numpy as np
import pytest

import codestep
import measure
from measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
NS = 1e-9
MV = 1e-3
DELAY = 0.3 * NS


def recovery(t, edge, depth, tau, level=0.0):
    """A level that jumps by depth at the edge and returns with the time constant."""
    return np.where(t < edge, level, level + depth * np.exp(-(t - edge) / tau))


def record(first=(30 * MV, 0.5 * NS), second=(50 * MV, 1.0 * NS), gate_tau=(0.1 * NS, 0.2 * NS)):
    """vcas at 1 V with two droops, and a gate that rises after the edge at 5 ns and falls after 10 ns.

    Every change starts DELAY after its clock edge, as the decoder's outputs do.
    """
    t = np.arange(0, 20 * NS, 2e-12)
    up, down = 5 * NS + DELAY, 10 * NS + DELAY
    vcas = 1.0 - recovery(t, up, first[0], first[1]) - recovery(t, down, second[0], second[1])
    gate = np.where(t < up, 0.0, 1.0 - np.exp(-(t - up) / gate_tau[0]))
    gate = np.where(t < down, gate, (1.0 - np.exp(-5 * NS / gate_tau[0])) * np.exp(-(t - down) / gate_tau[1]))
    return t, {"vcas": vcas, "gate": gate}


def settling(t, traces, stop=19.9 * NS):
    return measure.load_settling(t, traces, "vcas", [5 * NS, 10 * NS], stop, 0.02, 1 * NS)


# Bands and settling

def test_vcas_settles_back_into_two_percent_of_rest():
    found = settling(*record())
    first, second = found["edges"]
    assert found["rest"] == pytest.approx(1.0)
    assert found["band"] == pytest.approx(20 * MV)
    assert first["settle"]["vcas"] == pytest.approx(DELAY + 0.5 * NS * math.log(30 / 20), abs=5e-12)
    assert first["droop"] == pytest.approx(30 * MV, rel=1e-2)
    # the second droop adds to what is left of the first
    left = 30 * MV * math.exp(-5 / 0.5)
    assert second["droop"] == pytest.approx(50 * MV + left, rel=1e-2)
    assert second["settle"]["vcas"] == pytest.approx(DELAY + 1.0 * NS * math.log(50 / 20), abs=5e-12)


def test_gates_settle_to_their_own_final_level():
    found = settling(*record())
    first, second = found["edges"]
    assert first["settle"]["gate"] == pytest.approx(DELAY + 0.1 * NS * math.log(1 / 0.02), abs=5e-12)
    assert second["settle"]["gate"] == pytest.approx(DELAY + 0.2 * NS * math.log(1 / 0.02), abs=5e-12)
    assert found["worst"] == pytest.approx(DELAY + 1.0 * NS * math.log(50 / 20), abs=5e-12)


def test_a_droop_inside_the_band_settles_at_once():
    found = settling(*record(first=(15 * MV, 0.5 * NS), second=(10 * MV, 0.5 * NS)))
    assert [figures["settle"]["vcas"] for figures in found["edges"]] == [0.0, 0.0]


@pytest.mark.parametrize("first, second", [((60 * MV, 1.0 * NS), (25 * MV, 0.3 * NS)),
                                           ((25 * MV, 0.3 * NS), (60 * MV, 1.0 * NS))])
def test_worst_is_the_slower_edge_in_either_order(first, second):
    found = settling(*record(first=first, second=second))
    assert found["worst"] == pytest.approx(DELAY + 1.0 * NS * math.log(60 / 20), abs=5e-12)


@pytest.mark.parametrize("gate_tau", [(0.8 * NS, 0.1 * NS), (0.1 * NS, 0.8 * NS)])
def test_worst_is_a_slow_gate_in_either_order(gate_tau):
    found = settling(*record(first=(10 * MV, 0.1 * NS), second=(10 * MV, 0.1 * NS), gate_tau=gate_tau))
    # Each gate settles to its level where its window closes, which the slow one has not reached
    slow = 0.8 * NS
    if gate_tau[0] == slow:
        left = math.exp(-(10 * NS - 5 * NS - DELAY) / slow)
        expected = -slow * math.log(0.02 + left)
    else:
        left = math.exp(-(19.9 * NS - 10 * NS - DELAY) / slow)
        expected = -slow * math.log(0.02 + left)
    assert found["worst"] == pytest.approx(DELAY + expected, abs=5e-12)
    assert found["worst"] > DELAY + 0.8 * NS * math.log(1 / 0.03)


def test_a_trace_still_moving_when_its_window_closes_reads_as_the_window():
    t, traces = record(first=(200 * MV, 50 * NS))
    found = settling(t, traces)
    assert found["edges"][0]["late"] == ["vcas"]
    assert found["edges"][0]["settle"]["vcas"] == pytest.approx(5 * NS)


def test_a_rise_counts_as_well_as_a_droop():
    t, traces = record()
    traces["vcas"] = 2.0 - traces["vcas"]
    found = settling(t, traces)
    assert found["edges"][1]["settle"]["vcas"] == pytest.approx(DELAY + 1.0 * NS * math.log(50 / 20), abs=5e-12)


# Charge per edge

def test_charge_is_capacitance_times_the_fall():
    t = np.arange(0, 20 * NS, 5e-12)
    rail = 1.0 - recovery(t, 5.3 * NS, 10 * MV, 1e6 * NS) - recovery(t, 10.3 * NS, 20 * MV, 1e6 * NS)
    first, second = measure.edge_charges(t, rail, [5 * NS, 10 * NS], 1 * NS, 300e-12)
    assert first == pytest.approx(3e-12, rel=1e-3)
    assert second == pytest.approx(6e-12, rel=1e-3)


def test_charge_refuses_an_edge_off_the_record():
    t = np.arange(0, 20 * NS, 5e-12)
    with pytest.raises(MeasureError):
        measure.edge_charges(t, np.ones_like(t), [19.5 * NS], 1 * NS, 300e-12)
    with pytest.raises(MeasureError):
        measure.edge_charges(t, np.ones_like(t), [5 * NS], 1 * NS, 0.0)


# Missing and garbled input

def test_refuses_a_record_without_vcas():
    t, traces = record()
    with pytest.raises(MeasureError):
        measure.load_settling(t, {"gate": traces["gate"]}, "vcas", [5 * NS], 19 * NS, 0.02, 1 * NS)


def test_refuses_a_value_that_is_not_finite():
    t, traces = record()
    traces["gate"][1234] = np.nan
    with pytest.raises(MeasureError):
        settling(t, traces)


def test_refuses_a_short_trace():
    t, traces = record()
    traces["gate"] = traces["gate"][:-5]
    with pytest.raises(MeasureError):
        settling(t, traces)


@pytest.mark.parametrize("edges, stop", [([10 * NS, 5 * NS], 19 * NS), ([], 19 * NS), ([5 * NS], 25 * NS),
                                         ([5 * NS, 10 * NS], 8 * NS), ([0.5 * NS], 19 * NS)])
def test_refuses_edges_out_of_order_or_off_the_record(edges, stop):
    t, traces = record()
    with pytest.raises(MeasureError):
        measure.load_settling(t, traces, "vcas", edges, stop, 0.02, 1 * NS)


@pytest.mark.parametrize("name", ["missing.txt", "wrdata_garbled.txt", "wrdata_two_vectors.txt"])
def test_refuses_a_missing_or_garbled_load_record(name):
    with pytest.raises(MeasureError):
        measure.read_wrdata(CASES / name, len(codestep.probes()))


# Bench wiring

def test_probes_cover_every_steering_gate_of_the_schematic_taps():
    names = [name for name, _ in codestep.probes()]
    assert len(names) == len(set(names)) == 1 + 2 + 4 * 7 * 2
    assert names[0] == "vcas"


def test_extra_taps_reach_nets_that_the_cells_name():
    dtf5 = (ROOT / "cells" / "dtf5.sp").read_text()
    filter_cell = (ROOT / "cells" / "dtf_filter.sp").read_text()
    assert re.search(r"(?m)^xfilter\b", dtf5)
    assert re.search(r"(?m)^xbias\b.*\bvcas\b", filter_cell)
    for line in codestep.extra_taps():
        for net in re.findall(r"xdut\.(steer\d_\d)", line):
            assert re.search(rf"\b{net}\b", dtf5)


def test_codes_are_loaded_a_quarter_period_ahead_of_both_edges():
    vector = codestep.code_pwl(1, 30 * NS)
    times = [float(value[:-1]) * NS for value in re.findall(r"[\d.]+n", vector)]
    assert times[0] == pytest.approx(codestep.LOAD_UP - codestep.PERIOD / 4)
    assert times[2] == pytest.approx(codestep.LOAD_DOWN - codestep.PERIOD / 4)
    assert codestep.LOAD_DOWN - codestep.LOAD_UP > 2 * NS and codestep.WINDOW > 2 * NS


def test_extra_taps_copy_the_filter_s_cells_tap_by_tap():
    filter_cell = (ROOT / "cells" / "dtf_filter.sp").read_text()
    for position, cell in codestep.TAP_CELLS.items():
        assert re.search(rf"(?m)^xtap{position}\b.*\b{cell}\s*$", filter_cell)
        assert any(line.startswith(f"xextra{position} ") and line.endswith(f" {cell}") for line in codestep.extra_taps())
