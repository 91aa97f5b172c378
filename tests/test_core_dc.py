"""Levels of the extracted tap core's transconductors and dummy cascodes"""

import os
import subprocess
import sys
from pathlib import Path

import pytest

import core_dc
from model import spice

CASES = Path(__file__).parent / "cases" / "core_dc"
SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "core_dc.py"


def netlist():
    return (CASES / "cells.spice").read_text()


def log():
    return (CASES / "run.log").read_text()


def test_transconductors_found_either_way_round():
    devices = core_dc.transconductors(netlist())
    assert len(devices) == 14
    assert devices[(1, "p")] == {"drain": "xu1_sp", "sources": {"vss", "vss__s1pb"}}
    assert devices[(5, "n")]["sources"] == {"vss__s5na", "vss__s5nb"}


def test_levels_against_the_vss_pin():
    found = core_dc.levels(log(), core_dc.transconductors(netlist()), "nominal")
    # unit 1 sits at the far end, 1.8 mV up on its b piece plus 0.1 mV
    assert found[(1, "p")][1] == pytest.approx(1.9e-3)
    assert found[(7, "n")][1] == pytest.approx(0.7e-3)
    assert min(drain for drain, _ in found.values()) == pytest.approx(0.358)
    top = core_dc.levels(log(), core_dc.transconductors(netlist()), "top")
    assert top[(1, "n")][1] == pytest.approx(3.7e-3)


def test_dummy_drops_below_the_vdd_pin():
    drains = core_dc.dummies(netlist())
    assert drains[(3, "p")] == {"vdd__d3p"}
    found = core_dc.dummy_drops(log(), drains, "dummy")
    assert max(found, key=found.get) == (2, "p")
    assert found[(2, "p")] == pytest.approx(4.3e-3)
    assert found[(7, "n")] == pytest.approx(3.3e-3)
    assert core_dc.dummy_drops(log(), drains, "dummy_top")[(2, "p")] == pytest.approx(8.6e-3)


def test_missing_unit_and_state_fail():
    cut = "\n".join(line for line in netlist().splitlines() if "xu6_sn" not in line)
    with pytest.raises(spice.SpiceError, match="unit 6 n"):
        core_dc.transconductors(cut)
    with pytest.raises(spice.SpiceError, match="unit 6 n"):
        core_dc.dummies(cut)
    with pytest.raises(spice.SpiceError, match="no top state"):
        core_dc.levels(log().split("core_dc_state top")[0], core_dc.transconductors(netlist()), "top")


def test_wrong_gate_fails():
    swapped = netlist().replace("xu3_sp__label3xt6 gp__a_3", "xu3_sp__label3xt6 gn__a_3")
    with pytest.raises(spice.SpiceError, match="unit 3 p"):
        core_dc.transconductors(swapped)


def test_garbled_log_fails(tmp_path):
    (tmp_path / "cells.spice").write_text(netlist())
    (tmp_path / "run.log").write_text(log().replace("xdut.vss__s4pa = ", "xdut.vss__s4pa = garbled "))
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 1 and "vss__s4pa" in result.stderr


def test_command_prints_the_figures(tmp_path):
    (tmp_path / "cells.spice").write_text(netlist())
    (tmp_path / "run.log").write_text(log())
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    assert "cs_source_max_nominal_mv = 1.900" in result.stdout
    assert "cs_drain_min_top_v = 0.2780" in result.stdout
    assert "dummy_drop_max_dummy_top_mv = 8.600" in result.stdout
