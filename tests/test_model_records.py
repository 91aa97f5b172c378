"""Model records collection"""

import argparse

import model_records


def arguments(tmp_path, corners):
    return argparse.Namespace(runs=str(tmp_path), corners=corners, commit="abc1234", out=str(tmp_path / "record.txt"))


def write_run(tmp_path, corner, status, record):
    (tmp_path / f"{corner}.status").write_text(f"{status}\n")
    (tmp_path / f"{corner}.log").write_text(f"model_records {corner}: failures=0\nlast line of {corner}\n")
    if record is not None:
        folder = tmp_path / corner / "spec" / "model_records" / corner
        folder.mkdir(parents=True)
        (folder / model_records.RECORD).write_text(record)


def test_collect_keeps_every_corner_and_the_commit(tmp_path):
    write_run(tmp_path, "tt", 0, "Termination code 3.\nNo failures.\n")
    write_run(tmp_path, "fast_hot", 0, "Termination code 1.\nNo failures.\n")
    assert model_records.collect(arguments(tmp_path, ["tt", "fast_hot"])) == 0
    text = (tmp_path / "record.txt").read_text()
    assert "commit abc1234" in text
    assert text.index("Corner tt") < text.index("Termination code 3.") < text.index("Corner fast_hot")


def test_collect_records_a_failed_or_missing_run(tmp_path):
    write_run(tmp_path, "tt", 0, "No failures.\n")
    write_run(tmp_path, "slow_cold", 1, "No failures.\n")
    assert model_records.collect(arguments(tmp_path, ["tt", "slow_cold", "fast_hot"])) == 1
    text = (tmp_path / "record.txt").read_text()
    assert "Corner slow_cold (signoff sim exit 1)" in text and "last line of slow_cold" in text
    assert "Corner fast_hot (signoff sim exit missing)" in text and "no log" in text
    assert text.count("Failure: the run wrote no record.") == 2
