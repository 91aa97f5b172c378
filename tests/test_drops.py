"""Wiring drops of the drawn tap core"""

import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from layout import drops

CASES = Path(__file__).parent / "cases" / "drops"
SCRIPT = Path(__file__).resolve().parent.parent / "layout" / "drops.py"


def test_wire_and_cut_resistance():
    # 10 um of 1 um Metal2 is 10 squares, four Via1 cuts share 20 ohm
    assert drops.resistance({"name": "w", "wires": [["Metal2", 1.0, 10.0]]}) == pytest.approx(1.03)
    assert drops.resistance({"name": "c", "cuts": ["Via1", 4]}) == pytest.approx(5.0)
    assert drops.resistance({"name": "c", "cuts": ["Contact", 2]}) == pytest.approx(11.0)
    parallel = {"name": "p", "wires": [["Metal2", 1.0, 10.0], ["Metal2", 1.0, 10.0]]}
    assert drops.resistance(parallel) == pytest.approx(0.515)


def test_typical_corner_resistance():
    assert drops.resistance({"name": "w", "wires": [["Metal2", 1.0, 10.0]]}, "typical") == pytest.approx(0.88)
    assert drops.resistance({"name": "c", "cuts": ["Via3", 4]}, "typical") == pytest.approx(2.25)
    assert drops.resistance({"name": "w", "wires": [["Metal1", 0.5, 1.0]]}, "typical") == pytest.approx(0.22)


def test_limits_follow_width_bands():
    assert drops.wire_limit("Metal1", 0.16) == pytest.approx(0.36)
    assert drops.wire_limit("Metal1", 2.0) == pytest.approx(2.0)
    assert drops.wire_limit("Metal3", 0.3) == pytest.approx(0.6)
    assert drops.wire_limit("Metal5", 2.1) == pytest.approx(4.2)
    assert drops.wire_limit("TopMetal1", 1.64) == pytest.approx(24.6)


def test_loading_splits_by_conductance():
    # Metal1 and Metal2 side by side share 0.6 mA as 0.26 and 0.34 mA, against 0.5 and 1 mA
    element = {"name": "e", "wires": [["Metal1", 0.5, 4.0], ["Metal2", 0.5, 4.0]], "halves": 1}
    share_metal1 = (1 / 0.135) / (1 / 0.135 + 1 / 0.103)
    assert drops.loading(element, 0.6) == pytest.approx(0.6 * share_metal1 / 0.5)
    element["wires"].reverse()
    assert drops.loading(element, 0.6) == pytest.approx(0.6 * share_metal1 / 0.5)
    assert drops.loading({"name": "c", "cuts": ["Via2", 2], "halves": 1}, 0.6) == pytest.approx(0.75)
    assert drops.loading({"name": "c", "cuts": ["Via2", 1], "halves": 1}, 0.6) == pytest.approx(1.5)


def test_bus_pieces_carry_the_taps_to_their_left():
    data = drops.load(CASES / "two_taps.json")
    _, pieces, _ = drops.solve(data["buses"]["vss"], data["taps"]["vss"], 0.3)
    assert [(piece["from"], len(piece["wires"])) for piece in pieces] == [(10.0, 2), (20.0, 1), (25.0, 2), (30.0, 2)]
    assert [piece["current_mA"] for piece in pieces] == pytest.approx([0.3, 0.3, 0.3, 0.6])


def test_drop_of_a_known_path():
    # Far tap: 5 ohm of cuts and 1 ohm of strip at 0.3 mA, then 10 um of two 1 um-wide
    # layers (0.5 ohm), 5 um of one (0.5 ohm) and 5 um of two (0.25 ohm) at 0.3 mA, and
    # 20 um of two (1 ohm) at 0.6 mA.
    data = drops.load(CASES / "two_taps.json")
    far = drops.tap_drop(data, "vss", 10.0, 0.3)
    near = drops.tap_drop(data, "vss", 30.0, 0.3)
    assert far == pytest.approx(0.3 * (5 + 1 + 0.5 + 0.5 + 0.25) + 0.6 * 1.0, rel=1e-3)
    assert near == pytest.approx(0.3 * 6 + 0.6 * 1.0, rel=1e-3)
    rows = drops.summary(data)
    assert rows["vss"]["tap"] == 10.0
    assert rows["vss"]["drop_mv"] == pytest.approx(far)


def test_loop_feeds_the_far_end():
    # A 1 ohm bus from 0 to 100 um with its pin at 100 um and a 1 ohm loop from 0 um back to
    # the pin: a tap at 50 um sees 0.5 ohm in parallel with 1.5 ohm.
    bus = {"pin": 100.0, "layers": [["Metal2", 10.3, 0.0, 100.0]],
           "loop": {"at": 0.0, "elements": [{"name": "loop", "wires": [["Metal2", 10.3, 100.0]]}]}}
    voltages, pieces, loop_current = drops.solve(bus, [50.0], 1.0)
    assert voltages[50.0] == pytest.approx(0.375)
    assert loop_current == pytest.approx(0.25)
    assert max(piece["current_mA"] for piece in pieces) == pytest.approx(0.75)
    del bus["loop"]
    assert drops.solve(bus, [50.0], 1.0)[0][50.0] == pytest.approx(0.5)


@pytest.mark.parametrize("order", [[10.0, 30.0], [30.0, 10.0]])
def test_worst_tap_either_order(order):
    data = drops.load(CASES / "two_taps.json")
    data["taps"]["vss"] = order
    assert drops.summary(data)["vss"]["tap"] == 10.0


def test_open_bus_fails():
    data = drops.load(CASES / "two_taps.json")
    data["buses"]["vss"]["layers"] = [["Metal2", 1.0, 0.0, 20.0], ["Metal2", 1.0, 25.0, 50.0]]
    with pytest.raises(drops.PathError, match="open"):
        drops.summary(data)
    data = drops.load(CASES / "two_taps.json")
    data["taps"]["vss"] = [10.0, 60.0]
    with pytest.raises(drops.PathError, match="open"):
        drops.summary(data)


def test_garbled_and_missing_inputs_fail(tmp_path):
    with pytest.raises(drops.PathError):
        drops.load(CASES / "truncated.json")
    with pytest.raises(drops.PathError):
        drops.load(tmp_path / "absent.json")
    with pytest.raises(drops.PathError, match="Via9"):
        drops.resistance({"name": "c", "cuts": ["Via9", 2]})
    data = json.loads((CASES / "two_taps.json").read_text())
    del data["tap_elements"]["vss"][1]["halves"]
    broken = tmp_path / "no_current.json"
    broken.write_text(json.dumps(data))
    with pytest.raises(drops.PathError, match="no current"):
        drops.summary(drops.load(broken))


def test_command_flags_a_path_over_its_limit(tmp_path):
    data = json.loads((CASES / "two_taps.json").read_text())
    data["tap_elements"]["vss"][0]["cuts"] = ["Via1", 1]
    over = tmp_path / "over.json"
    over.write_text(json.dumps(data))
    result = subprocess.run([sys.executable, str(SCRIPT), str(over)], capture_output=True, text=True)
    assert result.returncode == 1 and "OVER LIMIT" in result.stdout
    shutil.copy(CASES / "truncated.json", tmp_path / "bad.json")
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "bad.json")], capture_output=True, text=True)
    assert result.returncode == 2


def test_reference_offset_against_the_mean_source():
    # Taps at 50 and 100 um on a 0.01 ohm/um bus with its pin at 100 um, 5 ohm of cuts each,
    # and XMREF drawing half a unit's current through 1 ohm to the bus at 75 um.
    data = {"taps": {"vss": [50.0, 100.0], "ref": [75.0]},
            "buses": {"vss": {"pin": 100.0, "layers": [["Metal2", 10.3, 0.0, 100.0]]},
                      "ref": {"pin": 75.0, "layers": []}},
            "tap_elements": {"vss": [{"name": "cuts", "cuts": ["Via1", 4], "halves": 1}],
                             "ref": [{"name": "return", "wires": [["Metal2", 1.03, 10.0]], "halves": 0.5}]}}
    reference, mean = drops.reference_offset(data)
    assert reference == pytest.approx(0.075 + 0.15)
    assert mean == pytest.approx((1.5 + 0.15 + 1.5) / 2)
