"""Log reading of the command benches"""

from pathlib import Path

import pytest

import headroom
from model import spice

LOG = """Circuit: dtf5 headroom
headroom_state settled
xdut.xtap1.xu1_sp = 3.600000e-01
xdut.xtap2.xu1.sp = 3.550000e-01
xdut.xtap2.xend1.sp = 1.000000e-03
out_p = 9.75e-01
headroom_state top
xdut.xtap2.xu1.sp = 2.700000e-01
"""


def test_section_splits_at_markers():
    parts = spice.section(LOG, "headroom_state")
    assert sorted(parts) == ["", "settled", "top"]
    assert parts[""].strip() == "Circuit: dtf5 headroom"
    assert "2.700000e-01" in parts["top"] and "2.700000e-01" not in parts["settled"]


def test_section_refuses_repeated_marker():
    with pytest.raises(spice.SpiceError):
        spice.section(LOG + "headroom_state top\n", "headroom_state")


def test_matching_takes_both_naming_forms_and_skips_dummies():
    found = spice.matching(spice.section(LOG, "headroom_state")["settled"], headroom.SOURCE_NODES)
    assert found == {"xdut.xtap1.xu1_sp": pytest.approx(0.36), "xdut.xtap2.xu1.sp": pytest.approx(0.355)}


def test_matching_refuses_nothing_found():
    with pytest.raises(spice.SpiceError):
        spice.matching("out_p = 0.9\nxdut.xtap1 = garbled\n", headroom.SOURCE_NODES)


def sweep(source_cross, line_cross):
    """CS drain and drain line falling 0.25 V per volt of trim, crossing their budgets where given."""
    trims = [0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0]
    return [(trim, (0.3 + 0.25 * (source_cross - trim), 0.0, 0.8 + 0.25 * (line_cross - trim))) for trim in trims]


@pytest.mark.parametrize("source_cross, line_cross", [(0.85, 0.65), (0.65, 0.85)])
def test_highest_trim_takes_the_tighter_budget_either_order(source_cross, line_cross):
    assert headroom.highest_trim(sweep(source_cross, line_cross)) == pytest.approx(0.65)


def test_highest_trim_whole_range_and_none():
    assert headroom.highest_trim(sweep(2.0, 3.0)) == pytest.approx(1.0)
    assert headroom.highest_trim(sweep(0.1, 3.0)) is None


def every_drain(skip=None, low=None):
    """A settled section printing all 70 CS drains, tap 1 in the extracted form, at 0.35 V."""
    lines = []
    for tap in range(1, 6):
        for unit in range(1, 8):
            for half in "pn":
                if (tap, unit, half) == skip:
                    continue
                name = f"xdut.xtap{tap}.xu{unit}_s{half}" if tap == 1 else f"xdut.xtap{tap}.xu{unit}.s{half}"
                value = 0.29 if (tap, unit, half) == low else 0.35
                lines.append(f"{name} = {value:e}")
    return "\n".join(lines + ["xdut.xtap1.xend1_sp = 1.0e-03"]) + "\n"


@pytest.mark.parametrize("low", [(1, 1, "p"), (1, 7, "n"), (3, 2, "n")])
def test_drains_reads_every_unit_and_finds_the_lowest(low):
    found = headroom.drains(every_drain(low=low))
    assert len(found) == 70
    assert min(found.values()) == pytest.approx(0.29)
    assert min(found, key=found.get) == low


@pytest.mark.parametrize("skip", [(1, 2, "p"), (1, 6, "n"), (5, 7, "p")])
def test_drains_refuses_a_missing_unit(skip):
    with pytest.raises(spice.SpiceError, match=f"tap {skip[0]} unit {skip[1]} {skip[2]}"):
        headroom.drains(every_drain(skip=skip))


# Nominal header of a mismatch sample

CASES = Path(__file__).parent / "cases"


def test_nominal_header_known_answer():
    sample = (CASES / "header_fast_hot_sample.spice").read_text()
    assert spice.nominal(sample) == (CASES / "header_fast_hot_nominal.spice").read_text()


def test_nominal_header_keeps_a_header_without_mismatch():
    nominal = (CASES / "header_fast_hot_nominal.spice").read_text()
    assert spice.nominal(nominal) == nominal


@pytest.mark.parametrize("name", ["header_garbled.spice", "header_no_mos.spice"])
def test_nominal_header_refuses_a_garbled_header(name):
    with pytest.raises(spice.SpiceError):
        spice.nominal((CASES / name).read_text())


def test_nominal_header_file_is_written_only_for_a_sample(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    nominal = CASES / "header_fast_hot_nominal.spice"
    monkeypatch.setenv("SIGNOFF_HEADER", str(nominal))
    assert spice.nominal_header() == str(nominal)
    assert not (tmp_path / "header_nominal.spice").exists()
    monkeypatch.setenv("SIGNOFF_HEADER", str(CASES / "header_fast_hot_sample.spice"))
    written = Path(spice.nominal_header())
    assert written.parent == tmp_path and written.read_text() == nominal.read_text()
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "missing.spice"))
    with pytest.raises(spice.SpiceError):
        spice.nominal_header()


def test_deck_takes_the_given_header(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/run/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/run/cells.spice")
    assert ".include /run/header.spice\n" in spice.deck("title", "r1 a 0 1")
    text = spice.deck("title", "r1 a 0 1", header="/run/header_nominal.spice")
    assert ".include /run/header_nominal.spice\n" in text and "/run/header.spice" not in text


# Headers at the tester's condition

def test_test_header_keeps_the_die_and_moves_the_condition(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(CASES / "header_fast_hot_sample.spice"))
    text = Path(spice.test_header()).read_text()
    sample = (CASES / "header_fast_hot_sample.spice").read_text()
    assert text == sample.replace(".temp 85\n", ".temp 27\n").replace(".param vdd=1.26", ".param vdd=1.2")
    assert "mos_ff_mismatch" in text and "cap_bcs_mismatch" in text


@pytest.mark.parametrize("res, cap", [("typ", "bcs"), ("wcs", "typ")])
def test_tester_header_has_typical_devices_and_the_named_passives(tmp_path, monkeypatch, res, cap):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(CASES / "header_fast_hot_sample.spice"))
    lines = Path(spice.tester_header(res, cap)).read_text().splitlines()
    sections = {Path(line.split()[1]).stem: line.split()[2] for line in lines if line.startswith(".lib")}
    assert sections == {"cornerMOSlv": "mos_tt", "cornerMOShv": "mos_tt", "cornerRES": f"res_{res}",
                        "cornerCAP": f"cap_{cap}", "cornerHBT": "hbt_typ", "cornerDIO": "dio_tt"}
    assert ".temp 27" in lines and ".param vdd=1.2" in lines and ".option seed=3 reltol=1e-4 method=gear" in lines


def test_tester_header_refuses_an_unknown_corner(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(CASES / "header_fast_hot_sample.spice"))
    with pytest.raises(ValueError):
        spice.tester_header("nokit", "typ")


@pytest.mark.parametrize("drop", [".temp", ".param vdd"])
def test_rewritten_refuses_a_header_without_the_condition(drop):
    text = "".join(line for line in (CASES / "header_fast_hot_sample.spice").read_text().splitlines(keepends=True)
                   if not line.startswith(drop))
    with pytest.raises(spice.SpiceError):
        spice.rewritten(text, temp=27, vdd=1.2)
