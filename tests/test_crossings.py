import copy
import shutil
from pathlib import Path

import pytest

import signoff_stub
from dricap import crossings

CASES = Path(__file__).parent / "cases" / "crossings"
ROWS = {"settling": {"max": 600}, "recovery": {"max": 2.5}, "phase_margin": {"min": 55},
        "margin_cs0": {"min": 55}, "margin_reset": {"min": 55}, "comparator_resolve": {"max": 50},
        "startup": {"max": 20}, "noise": {"max": 2.5}, "ph2_length": {"min": 600},
        "sample_lead": {"min": 70}, "trim_range": {"min": 8.4}, "hold_half_step": {"min": 0.4, "max": 0.6}}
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
    assert set(rows) == set(ROWS)
    for name, bounds in ROWS.items():
        assert {side: rows[name][side] for side in ("min", "max") if side in rows[name]} == bounds
        assert "corners" not in rows[name] and "samples" not in rows[name] and not rows[name].get("stretch")
    assert {bench["name"] for bench in config["bench"]} == {"settling", "loop", "comparator", "startup",
                                                             "noise", "phases"}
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
    assert len(values) == 36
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


def test_limits_judge_both_sides():
    assert crossings.meets({"max": 600}, crossings.Value(599.9, "ns", "schematic"))
    assert not crossings.meets({"max": 600}, crossings.Value(600.1, "ns", "schematic"))
    assert crossings.meets({"min": 55}, crossings.Value(55.0, "deg", "schematic"))
    assert not crossings.meets({"min": 55}, crossings.Value(-99.7, "deg", "schematic"))
    assert not crossings.meets({"min": -12.5, "max": 12.5}, crossings.Value(-12.6, "fF", "schematic"))
    assert crossings.limit_text({"min": -12.5, "max": 12.5}) == "-12.5 to 12.5"
    assert crossings.limit_text({"min": 55}) == "at least 55"
    assert crossings.limit_text({"max": 2.5}) == "at most 2.5"


def test_missing_figure_is_not_measured_never_zero(config):
    table = crossings.results(config, crossings.read_values(CASES / "values_missing.csv"))
    assert table["comparator_resolve"]["cold_slow"] is None
    assert table["comparator_resolve"]["hot_fast_low_supply"].value == 0.52
    _, _, items = crossings.read_report(CASES / "report_fail.json")
    text = crossings.page(config, table, "FAIL", "1.6c", items, RUN)
    line = [index for index, text_line in enumerate(text.splitlines()) if "``comparator_resolve``" in text_line][0]
    cells = text.splitlines()[line + 3:line + 6]
    assert cells == ["     - not measured", "     - 0.52, met", "     - 0.34, met"]
    problems = crossings.problems(config, table, items)
    assert "comparator_resolve not measured at cold_slow" in problems
    assert any(problem.startswith("settling missed at hot_fast_slow_passives: 612") for problem in problems)


def test_page_names_the_run_and_each_result(config):
    table = crossings.results(config, crossings.read_values(CASES / "values.csv"))
    _, _, items = crossings.read_report(CASES / "report_fail.json")
    text = crossings.page(config, table, "FAIL", "1.6c", items, RUN)
    assert "on 2026-12-23 at commit abc1234" in text and "verdict FAIL" in text
    assert "from the schematic netlists of every block" in text
    assert "estimate from .noise" in " ".join(text.split())
    assert "     - 612, missed" in text and "     - 418.3, met" in text and "     - 96.4, met" in text
    assert "     - at most 600" in text and "     - at least 55" in text
    assert "Failures" in text and "3 values from 418.3 to 612, 1 outside" in text
    assert text.count("* - ``") == 12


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
    assert stop.value.code and "not measured or missed" in str(stop.value.code)
    assert "comparator_resolve not measured at cold_slow" in capsys.readouterr().err
    assert "not measured" in (folders / "crossings.rst").read_text()


def test_main_passes_when_every_row_is_met(folders, monkeypatch, capsys):
    monkeypatch.setattr(crossings, "run_signoff", fake_run("values_met.csv", "report_pass.json"))
    crossings.main()
    assert "every row met" in capsys.readouterr().out
    text = (folders / "crossings.rst").read_text()
    assert "missed" not in text and "not measured" not in text and "Failures" not in text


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
