"""Figures of the core and reflect testbenches"""

import shutil

import numpy as np
import pytest

import post
from measure import MeasureError

CASES = post.Path(__file__).parent / "cases"
PS = 1e-12
FREQUENCY = np.linspace(1e9, 5e9, 201)


def write_transfer(folder, code, transfer):
    rows = [f"{f:.10e} {h.real:.10e} {f:.10e} {h.imag:.10e}" for f, h in zip(FREQUENCY, transfer)]
    (folder / f"core_code{code}.txt").write_text("\n".join(rows) + "\n")


def delayed(delay, gain=1.0):
    return gain * np.exp(-2j * np.pi * FREQUENCY * delay)


def figure(capsys):
    post.core()
    lines = [line for line in capsys.readouterr().out.splitlines() if line.startswith("gd_shift_ps")]
    assert len(lines) == 1
    return float(lines[0].split("=")[1])


@pytest.fixture
def folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


def test_shift_of_two_delays(folder, capsys):
    # an inverting tap, as the core is, with code 7 seven times code 1
    write_transfer(folder, 1, delayed(20 * PS, -0.1))
    write_transfer(folder, 7, delayed(23 * PS, -0.7))
    assert figure(capsys) == pytest.approx(3.0, rel=1e-4)


@pytest.mark.parametrize("order", [1, -1])
def test_shift_takes_worst_frequency_either_order(folder, capsys, order):
    # code 7's delay rises from 20 ps at 1 GHz to 22 ps at 5 GHz
    rising = np.exp(-2j * np.pi * (FREQUENCY * 20 * PS + (FREQUENCY - 1e9) ** 2 * 2 * PS / (2 * 4e9)))
    first, second = (delayed(20 * PS), rising)[::order]
    write_transfer(folder, 1, first)
    write_transfer(folder, 7, second)
    assert figure(capsys) == pytest.approx(2.0, abs=0.01)


def test_missing_code_fails(folder):
    write_transfer(folder, 1, delayed(20 * PS))
    with pytest.raises(MeasureError):
        post.core()


def test_garbled_record_fails(folder):
    write_transfer(folder, 1, delayed(20 * PS))
    shutil.copy(CASES / "wrdata_garbled.txt", folder / "core_code7.txt")
    with pytest.raises(MeasureError):
        post.core()


def test_reflect_without_run_log_fails(folder):
    with pytest.raises(MeasureError):
        post.reflect()


def test_reflect_without_records_fails(folder):
    (folder / "run.log").write_text("term_code = 3\n")
    with pytest.raises(MeasureError):
        post.reflect()
