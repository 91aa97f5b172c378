"""Decoder bench and flow readers"""

from pathlib import Path

import pytest

import flow
import logic
from flow import FlowError
from logic import LogicError

CASES = Path(__file__).parent / "cases"


def text(name):
    return (CASES / name).read_text()


# Testbench summary

def test_summary_counts():
    counts = logic.summary(text("logic_summary.txt"))
    assert counts == {"checks": 21300, "failures": 7, "unknown_outputs": 3}


@pytest.mark.parametrize("name", ["logic_summary_missing.txt", "logic_summary_garbled.txt", "logic_summary_short.txt"])
def test_summary_refuses(name):
    with pytest.raises(LogicError):
        logic.summary(text(name))


def test_summary_refuses_a_repeated_count():
    with pytest.raises(LogicError):
        logic.summary(text("logic_summary.txt") + "logic: failures = 0\n")


@pytest.mark.parametrize("name", ["logic_no_summary.sv", "logic_fatal.sv", "logic_syntax_error.sv"])
def test_simulation_refuses(name, tmp_path):
    with pytest.raises(LogicError):
        logic.simulate([CASES / name], tmp_path)


def test_simulation_needs_icarus(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(LogicError, match="iverilog"):
        logic.simulate(logic.SOURCES, tmp_path)


# Routing violations

def test_route_clean():
    assert flow.route_violations(text("route_log_clean.txt"), "") == 0


def test_route_last_count_and_report():
    assert flow.route_violations(text("route_log_three.txt"), text("route_drc_three.rpt")) == 3


def test_route_report_outweighs_a_clean_log():
    assert flow.route_violations(text("route_log_clean.txt"), text("route_drc_three.rpt")) == 3


@pytest.mark.parametrize("log, report", [("route_log_missing.txt", ""), ("route_log_clean.txt", "route_drc_garbled.rpt")])
def test_route_refuses(log, report):
    with pytest.raises(FlowError):
        flow.route_violations(text(log), text(report) if report else "")


# Timing

def test_timing_figures():
    figures = flow.timing(text("sta_slow.txt"))
    assert figures["setup_slack_ns"] == pytest.approx(0.1519)
    assert figures["hold_slack_ns"] == pytest.approx(0.2342)
    assert figures["cell_count"] == 117
    assert figures["die_area_um2"] == pytest.approx(9160.4)
    assert flow.worst(figures) == pytest.approx(0.1519)


def test_timing_keeps_the_sign():
    figures = flow.timing(text("sta_slow.txt").replace("setup_slack_ns = 0.1519", "setup_slack_ns = -0.0420"))
    assert flow.worst(figures) == pytest.approx(-0.042)


@pytest.mark.parametrize("setup, hold, expected", [(0.15, 0.23, 0.15), (0.71, 0.13, 0.13), (-0.2, 0.05, -0.2), (0.3, -0.01, -0.01)])
def test_worst_of_setup_and_hold(setup, hold, expected):
    assert flow.worst({"setup_slack_ns": setup, "hold_slack_ns": hold}) == pytest.approx(expected)


@pytest.mark.parametrize("name", ["sta_missing.txt", "sta_garbled.txt", "sta_untimed.txt"])
def test_timing_refuses(name):
    with pytest.raises(FlowError):
        flow.timing(text(name))


def test_timing_refuses_a_repeated_figure():
    with pytest.raises(FlowError):
        flow.timing(text("sta_slow.txt") + "flow_sta: hold_slack_ns = 0.5\n")
