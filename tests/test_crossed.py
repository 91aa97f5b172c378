"""Crossed-corner table"""

import sys
from pathlib import Path

import pytest

import crossed
from crossed import CollectError

CASES = Path(__file__).parent / "cases" / "crossed"


def run_main(monkeypatch, tmp_path, benches, corners):
    copy = tmp_path / "crossed"
    copy.mkdir(parents=True)
    for path in CASES.rglob("*"):
        target = copy / path.relative_to(CASES)
        if path.is_dir():
            target.mkdir(exist_ok=True)
        else:
            target.write_text(path.read_text())
    monkeypatch.setattr(sys, "argv", ["crossed.py", str(copy), "--benches", *benches,
                                      "--corners", *corners, "--commit", "abc1234"])
    status = crossed.main()
    return status, (copy / "table.rst").read_text()


# One run

def test_rows_and_figures_of_a_run():
    figures, rows = crossed.read_run(CASES / "delay" / "fs.log", "delay", "fs")
    assert figures["term_code"] == 4
    assert figures["adjacent_max_ps"] == 55.25
    assert rows["tap_delay_min"] == {"status": "missed", "netlist": "schematic", "value": 44.5012,
                                     "unit": "ps", "limit": "at least 45"}
    assert rows["tap_delay_max"]["value"] == 55.2468
    assert rows["tap_delay_max"]["limit"] == "at most 55"


def test_row_without_unit():
    _, rows = crossed.read_run(CASES / "s11" / "sf.log", "s11", "sf")
    assert rows["input_s11"]["value"] == -26.5012
    assert rows["input_s11"]["unit"] == "dB"


@pytest.mark.parametrize("bench, corner", [
    ("s11", "fs"),      # garbled number
    ("fir", "fs"),      # simulator stopped, no row
    ("fir", "sf"),      # row judged at another corner
    ("fir", "ff"),      # one row of two not measured
    ("gd", "sf"),       # no log at all
])
def test_bad_runs_fail(bench, corner):
    with pytest.raises(CollectError):
        crossed.read_run(CASES / bench / f"{corner}.log", bench, corner)


def test_missing_seconds_fails(tmp_path):
    with pytest.raises(CollectError):
        crossed.read_seconds(tmp_path / "seconds")
    (tmp_path / "seconds").write_text("about a minute\n")
    with pytest.raises(CollectError):
        crossed.read_seconds(tmp_path / "seconds")


def test_limit_words():
    assert crossed.limit_text("at most 0.06", "") == "≤ 0.06"
    assert crossed.limit_text("at least -12", "dB") == "≥ -12 dB"


# Whole table

def test_table_marks_misses_in_corner_order(monkeypatch, tmp_path):
    for corners in (["sf", "fs"], ["fs", "sf"]):
        status, text = run_main(monkeypatch, tmp_path / "-".join(corners), ["delay"], corners)
        assert status == 0
        lines = text.splitlines()
        assert "commit abc1234" in lines[0]
        low = lines.index("   * - delay: tap_delay_min")
        assert lines[low + 1] == "     - ≥ 45 ps"
        values = {"sf": "     - 48.12", "fs": "     - **44.5** missed"}
        assert lines[low + 2:low + 4] == [values[corner] for corner in corners]
        high = lines.index("   * - delay: tap_delay_max")
        assert lines[high + 1] == "     - ≤ 55 ps"
        assert "**55.25** missed" in lines[high + 2 + corners.index("fs")]
        times = lines.index("   * - delay", high)
        assert lines[times + 1:times + 3] == ["     - " + {"sf": "91", "fs": "89"}[corner] for corner in corners]


def test_failed_run_fails_the_table(monkeypatch, tmp_path):
    status, text = run_main(monkeypatch, tmp_path, ["delay", "fir"], ["sf", "fs"])
    assert status == 1
    assert "   * - fir: fir_null" not in text
    status, text = run_main(monkeypatch, tmp_path / "again", ["s11"], ["sf", "fs"])
    assert status == 1
    lines = text.splitlines()
    row = lines.index("   * - s11: input_s11")
    assert lines[row + 2:row + 4] == ["     - -26.5", "     - failed"]


def test_printed_figure_agrees_between_benches():
    table, shown, _, failures = crossed.collect(CASES, ["delay", "s11"], ["sf"], ["term_code"])
    assert failures == []
    assert shown == {"term_code": {"sf": 3.0}}
    assert table["s11", "input_s11"]["runs"]["sf"]["value"] == -26.5012


def test_printed_figure_that_differs_fails():
    _, shown, _, failures = crossed.collect(CASES, ["delay", "s11"], ["ss"], ["term_code"])
    assert shown == {"term_code": {"ss": 1.0}}
    assert len(failures) == 1 and "term_code is 2 in s11 but 1" in failures[0]


def test_printed_row_reads_as_measured():
    _, rows = crossed.read_run(CASES / "headroom" / "sf.log", "headroom", "sf")
    assert rows["headroom_cs_top"] == {"status": "measured", "netlist": "schematic", "value": 0.2772,
                                       "unit": "V", "limit": "no limit"}
    assert rows["headroom_cs"]["status"] == "met"
    assert crossed.limit_text("no limit", "V") == "printed, V"
    assert crossed.cell(rows["headroom_line_top"]) == "0.6772"


def test_row_with_its_own_setting_is_kept_apart():
    _, rows = crossed.read_run(CASES / "headroom" / "sf.log", "headroom", "sf")
    assert rows["headroom_line_low_supply vdd=1.14"]["status"] == "missed"
    assert rows["headroom_line_low_supply vdd=1.14"]["value"] == 0.7342
    assert "headroom_line_low_supply" not in rows
