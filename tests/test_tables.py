import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))

import tables  # noqa: E402

SPEC = {"name": "trimmed_spread", "figure": "trim.spread_after_db", "about": "spread", "unit": "dB", "max": 0.5}


def write(folder, text, name="command.log"):
    folder.mkdir(parents=True)
    (folder / name).write_text(text)


@pytest.mark.parametrize("order", [1, -1])
def test_samples_give_their_range_in_either_order(tmp_path, order):
    for index, number in enumerate([0.25, 0.125][::order], 1):
        write(tmp_path / "trim" / f"tt_sample_{index}", f"trim: gains\nspread_after_db = {number}\n")
    assert tables.figure(tmp_path, SPEC, "tt") == "0.125 to 0.25"


def test_last_printed_value_and_no_other_corner(tmp_path):
    write(tmp_path / "trim" / "tt", "spread_after_db = 9\nspread_after_db = 0.5\n", "post.log")
    write(tmp_path / "trim" / "tt_vdd_1.14", "spread_after_db = 7\n")
    assert tables.figure(tmp_path, SPEC, "tt") == "0.5"
    assert tables.figure(tmp_path, dict(SPEC, at={"vdd": 1.14}), "tt") == "7"
    assert tables.figure(tmp_path, SPEC, "fast_hot") == ""


@pytest.mark.parametrize("text", ["", "spread_after_db = \n", "spread_after_db = nan\n", "spread_after = 0.2\n"])
def test_missing_or_garbled_figure_fails(tmp_path, text):
    write(tmp_path / "trim" / "tt", text)
    with pytest.raises(tables.TableError):
        tables.figure(tmp_path, SPEC, "tt")


def test_missing_figure_can_be_shown(tmp_path):
    write(tmp_path / "trim" / "tt", "error: no such vector\n")
    assert tables.figure(tmp_path, SPEC, "tt", missing="no figure") == "no figure"


def test_numbers_near_one_keep_their_digits():
    assert tables.number(0.999996) == "0.999996"
    assert tables.number(49.37921) == "49.379"
    assert tables.number(1.0) == "1"


def test_limits_read_as_bounds():
    assert tables.limit({"max": 0.5, "unit": "dB"}) == "≤ 0.5 dB"
    assert tables.limit({"min": -12, "unit": "dB"}) == "≥ -12 dB"
    assert tables.limit({"stretch": True, "unit": "dB"}) == "printed"
    assert tables.title({"about": "|gamma| worst", "name": "echo"}) == "\\|gamma\\| worst (echo)"


NOMINAL = {"tt": 3, "slow_cold": 6, "fast_hot": 0}


def factor_runs(folder, samples=None):
    """A trim_factors run at every corner and one trim and one reflect sample at each, reading the given codes."""
    for corner, nominal in NOMINAL.items():
        figures = ["exponent = 0.6255", f"nominal_code = {nominal}"]
        for code in (nominal - 1, nominal, nominal + 1):
            if code in range(8):
                figures += [f"code{code}_transresistance{k}_ohm = {27 - k + code}" for k in range(1, 6)]
                figures += [f"code{code}_transfer{k}_ohm = {13 - k / 10 + code / 100}" for k in range(1, 6)]
        write(folder / "factors" / "trim_factors" / corner, "\n".join(figures) + "\n")
        read = (samples or {}).get(corner, (nominal, nominal))
        write(folder / "run" / "trim" / f"{corner}_sample_1", f"term_code = {read[0]}\n", "trim_before.log")
        write(folder / "run" / "reflect" / f"{corner}_sample_1", f"term_code = {read[1]}\n", "run.log")
    return folder / "factors", [folder / "run"]


def test_factors_table_gives_each_corner_at_its_codes(tmp_path):
    lines = tables.factors(*factor_runs(tmp_path, {"tt": (4, 2)})).splitlines()
    assert len(lines) == 2 + 3 + 3 + 2
    assert lines[2] == "| tt | 2 | 0.625 | 28.00 27.00 26.00 25.00 24.00 | 12.920 12.820 12.720 12.620 12.520 |"
    assert lines[3].startswith("| tt | 3 (nominal) | 0.625 | 29.00 ")
    assert lines[7] == "| slow_cold | 7 | 0.625 | 33.00 32.00 31.00 30.00 29.00 | 12.970 12.870 12.770 12.670 12.570 |"
    assert [line.split(" | ")[1] for line in lines[8:]] == ["0 (nominal)", "1"]


@pytest.mark.parametrize("read", [(5, 3), (3, 5), (1, 3)])
def test_factors_table_fails_where_a_sample_read_an_untabled_code(tmp_path, read):
    with pytest.raises(tables.TableError, match="not tabled"):
        tables.factors(*factor_runs(tmp_path, {"tt": read}))


@pytest.mark.parametrize("text", ["", "term_code = \n", "term_code = 9\n", "term code 3\n"])
def test_factors_table_fails_on_a_garbled_sample(tmp_path, text):
    run, samples = factor_runs(tmp_path)
    (samples[0] / "reflect" / "fast_hot_sample_1" / "run.log").write_text(text)
    with pytest.raises(tables.TableError):
        tables.factors(run, samples)


def test_factors_table_fails_without_samples_of_either_bench(tmp_path):
    for bench in ("trim", "reflect"):
        run, samples = factor_runs(tmp_path / bench)
        for place in (samples[0] / bench).iterdir():
            place.rename(place.with_name(place.name.replace("_sample_1", "")))
        with pytest.raises(tables.TableError, match=f"no {bench} samples"):
            tables.factors(run, samples)


def test_factors_table_fails_without_a_corner_or_a_neighbour(tmp_path):
    run, samples = factor_runs(tmp_path / "corner")
    for path in (run / "trim_factors" / "slow_cold").iterdir():
        path.unlink()
    (run / "trim_factors" / "slow_cold").rmdir()
    with pytest.raises(tables.TableError, match="expected one"):
        tables.factors(run, samples)
    run, samples = factor_runs(tmp_path / "neighbour")
    log = run / "trim_factors" / "tt" / "command.log"
    log.write_text("\n".join(line for line in log.read_text().splitlines() if not line.startswith("code4_")) + "\n")
    with pytest.raises(tables.TableError, match="neighbour"):
        tables.factors(run, samples)
    log.write_text(log.read_text().replace("nominal_code = 3", "nominal_code = 3.5"))
    with pytest.raises(tables.TableError, match="nominal"):
        tables.factors(run, samples)


def test_markers_must_appear_once():
    assert tables.replaced("a<b>old<e>c", "<b>", "<e>", "new", "doc") == "a<b>\nnew\n<e>c"
    with pytest.raises(tables.TableError):
        tables.replaced("a<b>old<e>c<b>", "<b>", "<e>", "new", "doc")


def test_readme_results_take_status_from_the_report(tmp_path):
    config = tmp_path / "rows.toml"
    config.write_text('[[spec]]\nname = "trimmed_spread"\nabout = "spread"\nfigure = "trim.spread_after_db"\n'
                      'unit = "dB"\nmax = 0.5\n\n[[spec]]\nname = "far_end_reflection"\nabout = "echo"\n'
                      'figure = "reflect.worst"\nmax = 0.06\n\n[[spec]]\nname = "untrimmed_spread"\nabout = "before"\n'
                      'figure = "trim.spread_before_db"\nunit = "dB"\nstretch = true\n')
    for corner in tables.CORNERS:
        write(tmp_path / "spec" / "trim" / corner, "spread_after_db = 0.1\nspread_before_db = 0.9\n")
        write(tmp_path / "spec" / "reflect" / corner, "worst = 0.07\n", "post.log")
    report = tmp_path / "report.json"
    report.write_text('{"checks": {"spec": {"items": [{"name": "trimmed_spread", "status": "pass"}, '
                      '{"name": "far_end_reflection", "status": "fail", "pending": "three attempts"}]}}}')
    lines = tables.results(config, tmp_path / "spec", report).splitlines()
    assert lines[2] == "| spread (trimmed_spread) | ≤ 0.5 dB | 0.1 | 0.1 | 0.1 | met |"
    assert lines[3].endswith("| 0.07 | 0.07 | 0.07 | **not met**, open |")
    assert lines[4].endswith("| printed |")
    report.write_text('{"checks": {"spec": {"items": [{"name": "trimmed_spread", "status": "pass"}]}}}')
    with pytest.raises(tables.TableError):
        tables.results(config, tmp_path / "spec", report)


@pytest.mark.parametrize("verdict", ["PASS", "FAIL"])
def test_verdict_is_read_from_the_report(tmp_path, verdict):
    report = tmp_path / "report.json"
    report.write_text(f'{{"verdict": "{verdict}", "not_run": []}}')
    assert tables.verdict(report) == f"The run ended SIGNOFF {verdict}."
    report.write_text(f'{{"verdict": "{verdict}", "not_run": ["faults"]}}')
    assert tables.verdict(report) == f"The run ended SIGNOFF {verdict}. It did not run faults."


@pytest.mark.parametrize("text", ['{"not_run": []}', '{"verdict": "pass"}', '{"verdict": ', ""])
def test_verdict_refuses_a_garbled_report(tmp_path, text):
    report = tmp_path / "report.json"
    report.write_text(text)
    with pytest.raises(tables.TableError):
        tables.verdict(report)
    with pytest.raises(tables.TableError):
        tables.verdict(tmp_path / "missing.json")


def test_readme_block_is_wholly_generated(tmp_path):
    config = tmp_path / "rows.toml"
    config.write_text('[[spec]]\nname = "trimmed_spread"\nabout = "spread"\nfigure = "trim.spread_after_db"\n'
                      'unit = "dB"\nmax = 0.5\n')
    for corner in tables.CORNERS:
        write(tmp_path / "run" / "spec" / "trim" / corner, "spread_after_db = 0.1\n")
    (tmp_path / "run" / "report.json").write_text(
        '{"verdict": "PASS", "not_run": [], "checks": {"spec": {"items": [{"name": "trimmed_spread", "status": "pass"}]}}}')
    readme = tmp_path / "README.md"
    readme.write_text(f"# Title\n\n{tables.README_BEGIN}\nhand-written text\n{tables.README_END}\n\nAfter.\n")
    command = [sys.executable, str(Path(tables.__file__)), "--note", "From a run.", "--config", str(config),
               "readme", str(tmp_path / "run"), "--target", str(readme)]
    subprocess.run(command, check=True, capture_output=True)
    expected = (f"# Title\n\n{tables.README_BEGIN}\nFrom a run. The run ended SIGNOFF PASS.\n\n"
                "| Row | Limit | tt | slow_cold | fast_hot | Status |\n|---|---|---|---|---|---|\n"
                f"| spread (trimmed_spread) | ≤ 0.5 dB | 0.1 | 0.1 | 0.1 | met |\n{tables.README_END}\n\nAfter.\n")
    assert readme.read_text() == expected
    (tmp_path / "run" / "report.json").write_text('{"checks": {}}')
    failed = subprocess.run(command, capture_output=True, text=True)
    assert failed.returncode == 1 and "tables:" in failed.stderr
    assert readme.read_text() == expected
