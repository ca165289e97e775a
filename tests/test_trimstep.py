import copy
from pathlib import Path

import pytest

import signoff_stub
from dricap import crossings, trimstep

CASES = Path(__file__).parent / "cases" / "trimstep"
RUN = {"date": "2026-12-23", "commit": "abc1234", "source": "the schematic netlists of every block"}


@pytest.fixture
def config():
    return crossings.load(trimstep.CONFIG)


def test_fifteen_runs_with_the_signoff_passives(config):
    names, passives = trimstep.corners(config)
    assert len(names) == 15
    assert passives == {"tt": "typical", "ss": "high", "ff": "low"}
    assert names["ss", -40.0, 1.62] == "ss_m40c_1p62v"
    crossings.check_same_circuit(config, crossings.load(crossings.SIGNOFF_CONFIG), trimstep.CONFIG)
    assert [bench["name"] for bench in config["bench"]] == ["comparator_trim"]
    assert [row["figure"] for row in config["spec"]] == ["comparator_trim.trim_step_mv", "comparator_trim.trim_range_mv"]


def test_a_missing_or_doubled_condition_is_refused(config):
    short = copy.deepcopy(config)
    short["corner"] = short["corner"][:-1]
    with pytest.raises(ValueError):
        trimstep.corners(short)
    doubled = copy.deepcopy(config)
    doubled["corner"][1] = dict(doubled["corner"][0], name="again")
    with pytest.raises(ValueError):
        trimstep.corners(doubled)
    mixed = copy.deepcopy(config)
    mixed["corner"][5]["res"] = mixed["corner"][5]["cap"] = "low"
    with pytest.raises(ValueError, match="passives"):
        trimstep.corners(mixed)


def found_steps(config, values="values.csv"):
    names, _ = trimstep.corners(config)
    return trimstep.steps(names, crossings.read_values(CASES / values))


def test_largest_change_per_process(config):
    found = found_steps(config)
    assert found["tt", 27.0, 1.8] == 0.537 and found["ff", 125.0, 1.62] == 0.61
    changes = trimstep.deviations(found)
    assert changes["tt"] == pytest.approx(100 * (0.580 / 0.537 - 1))
    assert changes["ss"] == pytest.approx(100 * (0.400 / 0.464 - 1))
    assert changes["ff"] == pytest.approx(100 * (0.610 / 0.656 - 1))
    assert [trimstep.within(changes[process]) for process in trimstep.PROCESSES] == [True, False, True]


def test_largest_change_keeps_its_sign_in_either_order():
    base = {(process, temperature, supply): 1.0 for process in trimstep.PROCESSES
            for temperature, supply in trimstep.CONDITIONS}
    forward = dict(base)
    forward["tt", -40.0, 1.62], forward["tt", 125.0, 1.98] = 1.05, 0.88
    backward = dict(base)
    backward["tt", -40.0, 1.62], backward["tt", 125.0, 1.98] = 0.88, 1.05
    assert trimstep.deviations(forward)["tt"] == pytest.approx(-12.0)
    assert trimstep.deviations(backward)["tt"] == pytest.approx(-12.0)
    backward["tt", 125.0, 1.98] = 1.15
    assert trimstep.deviations(backward)["tt"] == pytest.approx(15.0)


def test_a_change_is_against_the_process_own_nominal_step():
    found = {(process, temperature, supply): 0.5 for process in trimstep.PROCESSES
             for temperature, supply in trimstep.CONDITIONS}
    found["ss", 27.0, 1.8] = 0.4
    changes = trimstep.deviations(found)
    assert changes["ss"] == pytest.approx(25.0)
    assert changes["tt"] == 0 and changes["ff"] == 0


def test_missing_step_is_not_measured(config):
    found = found_steps(config, "values_missing.csv")
    assert found["ff", 125.0, 1.62] is None
    changes = trimstep.deviations(found)
    assert changes["ff"] is None and changes["tt"] is not None
    table = trimstep.text(found, changes, {"tt": "typical", "ss": "high", "ff": "low"}, RUN)
    rows = [line.split() for line in table.splitlines()]
    assert ["125", "C,", "1.62", "V", "0.500", "0.400", "not", "measured"] in rows
    assert "* ff: not measured at every condition, so no change is given" in table


def test_a_step_that_is_not_positive_fails():
    found = {(process, temperature, supply): 0.5 for process in trimstep.PROCESSES
             for temperature, supply in trimstep.CONDITIONS}
    found["tt", 27.0, 1.8] = 0.0
    with pytest.raises(ValueError):
        trimstep.deviations(found)


def test_values_of_other_rows_fail(config, tmp_path):
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\nresolve,tt_27c_1p8v,1.0,ns,schematic\n")
    names, _ = trimstep.corners(config)
    with pytest.raises(ValueError):
        trimstep.steps(names, crossings.read_values(tmp_path / "values.csv"))


def test_table(config):
    found = found_steps(config)
    table = trimstep.text(found, trimstep.deviations(found), {"tt": "typical", "ss": "high", "ff": "low"}, RUN)
    lines = table.splitlines()
    assert "on 2026-12-23 at commit abc1234" in " ".join(lines)
    assert "(tt typical, ss high, ff low)" in " ".join(lines)
    rows = [line.split() for line in lines]
    assert ["Condition", "tt", "ss", "ff"] in rows
    assert ["27", "C,", "1.8", "V", "0.537", "0.464", "0.656"] in rows
    assert ["-40", "C,", "1.62", "V", "0.560", "0.470", "0.640"] in rows
    assert ["Largest", "change", "+8.0%", "-13.8%", "-7.0%"] in rows
    assert "* ss: largest change -13.8%, outside the +-10% budget" in lines
    assert "* tt: largest change +8.0%, within the +-10% budget" in lines


def fake_run(values, report):
    return signoff_stub.fake_run(trimstep.CONFIG, CASES, values, report, 0)


@pytest.fixture
def folders(monkeypatch, tmp_path):
    monkeypatch.setattr(trimstep, "OUT", tmp_path / "out")
    monkeypatch.setattr(trimstep, "TABLE", tmp_path / "trimstep.rst")
    return tmp_path


def test_main_writes_the_table_and_fails_on_the_budget(folders, monkeypatch, capsys):
    monkeypatch.setattr(crossings, "run_signoff", fake_run("values.csv", "report.json"))
    with pytest.raises(SystemExit) as stop:
        trimstep.main()
    assert "more than +-10%" in str(stop.value.code)
    assert "Largest change  +8.0%  -13.8%  -7.0%" in capsys.readouterr().out
    assert "0.656" in (folders / "trimstep.rst").read_text()


def test_main_fails_loudly_on_a_missing_step(folders, monkeypatch):
    monkeypatch.setattr(crossings, "run_signoff", fake_run("values_missing.csv", "report_missing.json"))
    with pytest.raises(SystemExit) as stop:
        trimstep.main()
    assert "1 of 15 steps not measured" in str(stop.value.code) and "ngspice stopped" in str(stop.value.code)
    assert "not measured" in (folders / "trimstep.rst").read_text()
