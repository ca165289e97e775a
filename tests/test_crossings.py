import copy
import json
import shutil
from pathlib import Path

import pytest

import signoff_stub
from dricap import crossings

CASES = Path(__file__).parent / "cases" / "crossings"
NAMES = {"settling", "recovery", "phase_margin", "margin_cs0", "margin_reset", "comparator_resolve", "startup",
         "noise", "ph2_length", "sample_lead", "trim_range", "hold_half_step", "array_weights"}
RUN = {"date": "2026-12-23", "commit": "abc1234", "source": "the schematic netlists of every block"}


@pytest.fixture
def config():
    return crossings.load(crossings.CONFIG)


def test_configuration_holds_every_row_at_three_crossings(config):
    corners = {corner["name"]: corner for corner in config["corner"]}
    assert [(corner["process"], corner["temp"], corner["vdd"], corner["res"], corner["cap"])
            for corner in corners.values()] == [("ss", -40, 1.62, "low", "low"), ("ff", 125, 1.62, "low", "low"),
                                                ("ff", 125, 1.98, "high", "high")]
    rows = {row["name"]: row for row in config["spec"]}
    assert set(rows) == NAMES
    for row in rows.values():
        assert "corners" not in row and "samples" not in row and not row.get("stretch")
    assert {bench["name"] for bench in config["bench"]} == {"settling", "loop", "comparator", "comparator_trim",
                                                             "startup", "noise", "phases", "array"}
    assert "include" not in config


def test_limits_are_those_of_signoff(config):
    signoff = crossings.load("signoff/dricap.toml")
    limits = crossings.load("signoff/dricap.limits.toml")
    theirs = {row["name"]: row for row in signoff["spec"] + limits["spec"]}
    for row in config["spec"]:
        assert row["figure"] == theirs[row["name"]]["figure"]
        for side in ("min", "max"):
            assert row.get(side) == theirs[row["name"]].get(side)


def test_configuration_runs_the_signoff_circuit(config):
    crossings.check_same_circuit(config, crossings.load(crossings.SIGNOFF_CONFIG), crossings.CONFIG)


@pytest.mark.parametrize("change", ["cells", "deck", "spice", "layout"])
def test_a_different_circuit_is_refused(config, change):
    reference = crossings.load(crossings.SIGNOFF_CONFIG)
    changed = copy.deepcopy(config)
    if change == "cells":
        changed["library"]["cells"] = changed["library"]["cells"][:-1]
    elif change == "deck":
        changed["bench"][0]["deck"] = "benches/other.sp"
    elif change == "spice":
        changed["spice"]["init"] = []
    else:
        changed["library"]["layout"] = "build/{cell}.gds"
    with pytest.raises(ValueError, match="differs"):
        crossings.check_same_circuit(changed, reference, crossings.CONFIG)


def test_netlist_source():
    assert "schematic netlists of every block" in crossings.netlist_source({"library": {"cells": ["a", "b"]}})
    drawn = {"library": {"cells": ["a", "comparator_core"]},
             "cell": [{"name": "comparator_core", "layout": "build/layout/comparator_core.gds"}]}
    assert crossings.netlist_source(drawn).startswith("the extracted layout of comparator_core and")


def test_values_are_read_exactly():
    values = crossings.read_values(CASES / "values.csv")
    assert len(values) == 39
    assert values["settling", "hot_fast_slow_passives"] == crossings.Value(612.0, "ns", "schematic")
    assert values["comparator_resolve", "cold_slow"].value == 0.901
    assert values["phase_margin", "hot_fast_slow_passives"].value == 96.4


@pytest.mark.parametrize("text", ["", "row,where,value\nsettling,cold_slow,1\n",
                                  "row,where,value,unit,netlist\nsettling,cold_slow,1,ns\n",
                                  "row,where,value,unit,netlist\nsettling,cold_slow,nan,ns,schematic\n",
                                  "row,where,value,unit,netlist\nsettling,cold_slow,1,ns,schematic\n"
                                  "settling,cold_slow,2,ns,schematic\n"])
def test_garbled_values_fail(text, tmp_path):
    (tmp_path / "values.csv").write_text(text)
    with pytest.raises(ValueError):
        crossings.read_values(tmp_path / "values.csv")


def test_a_value_with_its_unit_or_no_file_fails(tmp_path):
    with pytest.raises(ValueError, match="not a number"):
        crossings.read_values(CASES / "values_garbled.csv")
    with pytest.raises(ValueError, match="no"):
        crossings.read_values(tmp_path / "values.csv")


def test_report(tmp_path):
    verdict, version, items = crossings.read_report(CASES / "report_fail.json")
    assert verdict == "FAIL" and version == "1.6c"
    assert items["settling"][0] == "fail" and items["startup"] == ("pass", "met")
    (tmp_path / "report.json").write_text('{"verdict": "PASS", "checks": {}}')
    with pytest.raises(ValueError):
        crossings.read_report(tmp_path / "report.json")
    (tmp_path / "report.json").write_text("{")
    with pytest.raises(ValueError):
        crossings.read_report(tmp_path / "report.json")
    with pytest.raises(ValueError):
        crossings.read_report(tmp_path / "none.json")


def test_limit_text():
    assert crossings.limit_text({"min": -3, "max": 7.25}) == "-3 to 7.25"
    assert crossings.limit_text({"min": 40}) == "at least 40"
    assert crossings.limit_text({"max": 0.5}) == "at most 0.5"
    assert crossings.limit_text({}) == "none"


def table_row(text, name):
    """The cells of a row of the results table, after its name."""
    lines = text.splitlines()
    start = lines.index(f"   * - ``{name}``") + 1
    cells = []
    for line in lines[start:]:
        if not line.startswith("     - "):
            break
        cells.append(line[len("     - "):])
    return cells


def reordered(path, tmp_path):
    """The same report with its spec items in the opposite order."""
    report = json.loads(path.read_text())
    report["checks"]["spec"]["items"].reverse()
    (tmp_path / "reversed.json").write_text(json.dumps(report))
    return tmp_path / "reversed.json"


@pytest.fixture(params=["as written", "reversed"])
def failing_report(request, tmp_path):
    path = CASES / "report_fail.json"
    return path if request.param == "as written" else reordered(path, tmp_path)


def test_missing_figure_is_not_measured_never_zero(config, failing_report):
    table = crossings.results(config, crossings.read_values(CASES / "values_missing.csv"))
    assert table["comparator_resolve"]["cold_slow"] is None
    assert table["comparator_resolve"]["hot_fast_low_supply"].value == 0.52
    _, _, items = crossings.read_report(failing_report)
    text = crossings.page(config, table, "FAIL", "1.6c", items, RUN)
    cells = table_row(text, "comparator_resolve")
    assert cells[2:5] == ["not measured", "0.52", "0.34"]
    assert cells[-2:] == ["fail", "1 of 3 runs gave no value: at cold_slow, ngspice stopped"]
    problems = crossings.problems(config, table, items)
    assert "comparator_resolve not measured at cold_slow" in problems
    assert "comparator_resolve fail in signoff: 1 of 3 runs gave no value: at cold_slow, ngspice stopped" in problems


def test_page_gives_each_row_signoffs_verdict(config, failing_report):
    table = crossings.results(config, crossings.read_values(CASES / "values.csv"))
    _, _, items = crossings.read_report(failing_report)
    text = crossings.page(config, table, "FAIL", "1.6c", items, RUN)
    assert "on 2026-12-23 at commit abc1234" in text and "signoff 1.6c" in text
    assert "the whole run was FAIL" in " ".join(text.split())
    assert "from the schematic netlists of every block" in " ".join(text.split())
    assert "estimate from .noise" in " ".join(text.split())
    rows = {row["name"]: row for row in config["spec"]}
    settling = table_row(text, "settling")
    assert settling[0] == crossings.limit_text(rows["settling"])
    assert settling[2:5] == ["418.3", "455.1", "612"]
    assert settling[-2:] == ["fail", "612 ns (at most 600) at hot_fast_slow_passives; 3 values from 418.3 to 612, "
                                     "1 outside"]
    assert table_row(text, "phase_margin")[-2:] == ["pass", "met"]
    assert text.count("* - ``") == 13
    assert "met," not in text and "missed" not in text


def test_a_row_that_signoff_failed_is_failed_whatever_its_figures(config, failing_report):
    table = crossings.results(config, crossings.read_values(CASES / "values_met.csv"))
    _, _, items = crossings.read_report(failing_report)
    assert table_row(crossings.page(config, table, "FAIL", "1.6c", items, RUN), "settling")[-2] == "fail"
    problems = crossings.problems(config, table, items)
    assert [problem.split(" in signoff")[0] for problem in problems] == ["settling fail", "comparator_resolve fail"]


def test_every_row_passed(config):
    table = crossings.results(config, crossings.read_values(CASES / "values_met.csv"))
    _, _, items = crossings.read_report(CASES / "report_pass.json")
    assert crossings.problems(config, table, items) == []
    text = crossings.page(config, table, "PASS", "1.6c", items, RUN)
    assert all(table_row(text, name)[-2] == "pass" for name in NAMES)


def test_a_row_missing_from_the_report_fails(config):
    table = crossings.results(config, crossings.read_values(CASES / "values_met.csv"))
    _, _, items = crossings.read_report(CASES / "report_pass.json")
    del items["trim_range"]
    assert crossings.problems(config, table, items) == ["trim_range missing in signoff: not in signoff's report"]
    text = crossings.page(config, table, "PASS", "1.6c", items, RUN)
    assert table_row(text, "trim_range")[-2:] == ["missing", "not in signoff's report"]


def test_a_failed_item_that_is_no_row_fails(config):
    table = crossings.results(config, crossings.read_values(CASES / "values_met.csv"))
    _, _, items = crossings.read_report(CASES / "report_pass.json")
    items["corners"] = ("fail", "the corners lack one")
    assert crossings.problems(config, table, items) == ["corners fail in signoff: the corners lack one"]


def test_values_of_another_configuration_fail(config):
    values = crossings.read_values(CASES / "values.csv")
    values["settling", "typical"] = crossings.Value(400.0, "ns", "schematic")
    with pytest.raises(ValueError):
        crossings.results(config, values)


def fake_run(values, report):
    return signoff_stub.fake_run(crossings.CONFIG, CASES, values, report, 0 if "pass" in report else 1)


@pytest.fixture
def folders(monkeypatch, tmp_path):
    monkeypatch.setattr(crossings, "OUT", tmp_path / "out")
    monkeypatch.setattr(crossings, "PAGE", tmp_path / "crossings.rst")
    return tmp_path


def test_main_fails_loudly_on_a_missing_figure_and_still_writes_the_page(folders, monkeypatch, capsys):
    monkeypatch.setattr(crossings, "run_signoff", fake_run("values_missing.csv", "report_fail.json"))
    with pytest.raises(SystemExit) as stop:
        crossings.main()
    assert stop.value.code and "verdict FAIL" in str(stop.value.code)
    assert "comparator_resolve not measured at cold_slow" in capsys.readouterr().err
    assert "not measured" in (folders / "crossings.rst").read_text()


def test_main_passes_when_every_row_is_met(folders, monkeypatch, capsys):
    monkeypatch.setattr(crossings, "run_signoff", fake_run("values_met.csv", "report_pass.json"))
    crossings.main()
    assert "every row passed" in capsys.readouterr().out
    text = (folders / "crossings.rst").read_text()
    assert "fail" not in text and "not measured" not in text and "missing" not in text


def edited_report(tmp_path, change):
    report = json.loads((CASES / "report_pass.json").read_text())
    change(report)
    (tmp_path / "edited.json").write_text(json.dumps(report))
    return tmp_path / "edited.json"


@pytest.mark.parametrize("change", [lambda report: report.update(verdict="FAIL"),
                                    lambda report: report["checks"]["spec"]["items"].pop(3)])
def test_main_fails_on_signoffs_word_alone(folders, monkeypatch, change):
    path = edited_report(folders, change)
    monkeypatch.setattr(crossings, "run_signoff",
                        signoff_stub.fake_run(crossings.CONFIG, CASES, "values_met.csv", path, 0))
    with pytest.raises(SystemExit) as stop:
        crossings.main()
    assert stop.value.code and "crossings:" in str(stop.value.code)


def test_main_fails_on_a_report_without_a_spec_check(folders, monkeypatch):
    path = edited_report(folders, lambda report: report["checks"].pop("spec"))
    monkeypatch.setattr(crossings, "run_signoff",
                        signoff_stub.fake_run(crossings.CONFIG, CASES, "values_met.csv", path, 0))
    with pytest.raises(SystemExit) as stop:
        crossings.main()
    assert "not a signoff report with a spec check" in str(stop.value.code)
    assert not (folders / "crossings.rst").exists()


def test_main_fails_without_a_report(folders, monkeypatch):
    def run(arguments, out):
        (out / "spec").mkdir(parents=True)
        shutil.copy(CASES / "values_met.csv", out / "spec" / "values.csv")
        return 1
    monkeypatch.setattr(crossings, "run_signoff", run)
    with pytest.raises(SystemExit) as stop:
        crossings.main()
    assert "report.json" in str(stop.value.code)
    assert not (folders / "crossings.rst").exists()


def test_signoff_that_cannot_judge_fails(tmp_path, monkeypatch):
    script = tmp_path / "bin" / "signoff"
    script.parent.mkdir()
    script.write_text("#!/bin/sh\nexit 2\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", str(script.parent))
    with pytest.raises(ValueError, match="status 2"):
        crossings.run_signoff(["run", crossings.CONFIG], tmp_path / "out")
    monkeypatch.setenv("PATH", str(tmp_path / "nowhere"))
    with pytest.raises(ValueError, match="not installed"):
        crossings.run_signoff(["run", crossings.CONFIG], tmp_path / "out")


@pytest.mark.parametrize("text, words", [("", []), ("2", ["-j", "2"])])
def test_cores(text, words, monkeypatch):
    monkeypatch.setenv("CORES", text)
    assert crossings.cores() == words


@pytest.mark.parametrize("text", ["0", "two", "-1"])
def test_bad_cores_fail(text, monkeypatch):
    monkeypatch.setenv("CORES", text)
    with pytest.raises(ValueError):
        crossings.cores()
