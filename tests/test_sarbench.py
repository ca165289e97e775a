import json

import numpy as np
import pytest

from dricap import model, sarbench
from dricap.setup import ROOT

IDEAL = [float(1 << k) for k in range(8)]
CASES = ROOT / "tests" / "cases" / "model_diff"


def parameters(weights=IDEAL, unit_ff=25.0, offset_ff=0.0, settling=0.0, corner="tt", msb=128.0, excn=1.0,
               diff_offset_ff=0.0, diff_settling=0.0):
    return model.Parameters(corner=corner, unit_ff=unit_ff, weights=list(weights),
                            offset_ff={"27,1.8": offset_ff, "125,1.98": 40.0}, trim_code=16,
                            trim_step_ff=2.5, noise_ff=2.0, decision_noise_ff=2.2, settling=settling, source="test",
                            msb_inverted=msb, excn_ratio=excn, diff_settling=diff_settling,
                            diff_offset_ff={"27,1.8": diff_offset_ff, "125,1.98": 30.0})


def typical():
    weights = [1.002, 1.998, 4.01, 7.985, 16.02, 31.96, 64.05, 127.9]
    return parameters(weights, unit_ff=25.06, offset_ff=-1.3, settling=0.002, msb=127.7, excn=0.996,
                      diff_offset_ff=2.9, diff_settling=0.003)


def swapped():
    weights = list(IDEAL)
    weights[3], weights[4] = weights[4], weights[3]
    return parameters(weights)


def read_table(path):
    lines = path.read_text().splitlines()
    count = int(lines[3])
    rows = [line.split() for line in lines[4:4 + count]]
    diff = lines[4 + count:]
    pairs = [line.split() for line in diff[5:]]
    return {
        "banks": [float(value) for value in lines[0].split()],
        "settling": float(lines[1]),
        "offset": float(lines[2]),
        "count": count,
        "sensor": np.array([float(row[0]) for row in rows]),
        "codes": np.array([int(row[1]) for row in rows]),
        "msb": float(diff[0]),
        "excn": float(diff[1]),
        "diff_settling": float(diff[2]),
        "diff_offset": float(diff[3]),
        "diff_count": int(diff[4]),
        "first": np.array([float(row[0]) for row in pairs]),
        "second": np.array([float(row[1]) for row in pairs]),
        "diff_codes": np.array([int(row[2]) for row in pairs]),
    }


def table_of(values, path, single=None, differential=None):
    return sarbench.write(values, single or sarbench.stimuli(values), differential or sarbench.diff_stimuli(values),
                          path)


# stimuli and the table

def test_ideal_array_reads_each_centre_as_its_code(tmp_path):
    ideal = parameters()
    sensor, codes = sarbench.stimuli(ideal)
    assert len(sensor) == 256 + sarbench.NEAR
    assert np.array_equal(sensor[:256], (np.arange(256) + 0.5) * 25.0)
    assert np.array_equal(codes[:256], np.arange(256))

    near = sensor[256:]
    assert np.array_equal(codes[256:], np.clip(np.floor(near / 25.0), 0, 255).astype(int))
    distance = np.abs(near - np.round(near / 25.0) * 25.0)
    assert distance.min() >= 2 * sarbench.GUARD_FF and distance.max() <= sarbench.SPREAD_FF

    table = read_table(table_of(ideal, tmp_path / "sar" / "stimuli.txt", single=(sensor, codes)))
    assert table["banks"] == [25.0 * (1 << k) for k in range(8)]
    assert table["settling"] == 0 and table["offset"] == 0
    assert table["count"] == len(sensor)
    assert np.array_equal(table["sensor"], sensor) and np.array_equal(table["codes"], codes)


def test_stimuli_are_fixed():
    first, _ = sarbench.stimuli(typical())
    second, _ = sarbench.stimuli(typical())
    assert np.array_equal(first, second)


def test_offset_and_settling_move_the_transitions_with_their_sign(tmp_path):
    steps = np.arange(1, 256) * 25.0
    assert np.allclose(model.transitions(parameters(offset_ff=5.0), 27, 1.8), steps + 5.0, atol=1e-9)
    assert np.allclose(model.transitions(parameters(offset_ff=-5.0), 27, 1.8), steps - 5.0, atol=1e-9)
    assert np.allclose(model.transitions(parameters(offset_ff=5.0, settling=0.5), 27, 1.8), steps + 10.0, atol=1e-9)

    late = parameters(offset_ff=5.0)
    sensor, codes = sarbench.stimuli(late)
    table = read_table(table_of(late, tmp_path / "stimuli.txt", single=(sensor, codes)))
    assert table["offset"] == 5.0
    near = sensor[256:]
    assert np.array_equal(codes[256:], np.clip(np.floor((near - 5.0) / 25.0), 0, 255).astype(int))


def test_stimuli_keep_clear_of_every_transition():
    for case in (typical(), parameters(offset_ff=12.5), swapped()):
        sensor, _ = sarbench.stimuli(case)
        assert sarbench.margins(case, sensor).min() >= sarbench.GUARD_FF

    # an offset of half a step puts every centre on a transition
    on_edge = parameters(offset_ff=12.5)
    sensor, codes = sarbench.stimuli(on_edge)
    centres = (np.arange(256) + 0.5) * 25.0
    assert sensor[0] == centres[0]
    assert np.all(sensor[1:256] > centres[1:]) and np.all(sensor[1:256] - centres[1:] < 0.1)
    assert np.array_equal(codes[:256], np.arange(256))


def test_swapping_banks_three_and_four_changes_the_codes():
    _, ideal_codes = sarbench.stimuli(parameters())
    _, swapped_codes = sarbench.stimuli(swapped())
    assert ideal_codes[8] == 8 and swapped_codes[8] == 16
    assert ideal_codes[16] == 16 and swapped_codes[16] == 23


def test_ideal_diff_stimuli_hold_every_centre_and_pairs_near_transitions(tmp_path):
    ideal = parameters()
    first, second, codes = sarbench.diff_stimuli(ideal)
    assert len(first) == len(second) == len(codes) == 256 + sarbench.NEAR_DIFF
    assert np.allclose(first[:256] + second[:256], 6400.0, atol=1e-9)
    assert np.allclose(first[:256] - second[:256], (np.arange(256) - 127.5) * 25.0, atol=1e-9)
    assert np.array_equal(codes[:256], np.arange(256))

    difference = first[256:] - second[256:]
    common = (first[256:] + second[256:]) / 2
    assert np.array_equal(codes[256:], np.floor(128 + difference / 25.0).astype(int))
    distance = np.abs(difference - np.round(difference / 25.0) * 25.0)
    assert distance.min() >= 2 * sarbench.GUARD_FF and distance.max() <= sarbench.SPREAD_FF + 1e-9
    assert np.all(np.isclose(common[:, None], sarbench.COMMON_FF[None, :]).any(axis=1))
    assert len(np.unique(np.round(common))) >= 8 and common.min() < 1000 and common.max() > 5500
    assert first.min() >= 0 and second.min() >= 0 and max(first.max(), second.max()) <= 6400

    table = read_table(table_of(ideal, tmp_path / "stimuli.txt", differential=(first, second, codes)))
    assert table["msb"] == 128 * 25.0 and table["excn"] == 1.0
    assert table["diff_settling"] == 0 and table["diff_offset"] == 0
    assert table["diff_count"] == len(first) == len(table["first"])
    assert np.array_equal(table["first"], first) and np.array_equal(table["second"], second)
    assert np.array_equal(table["diff_codes"], codes)


def test_diff_stimuli_are_fixed():
    first = sarbench.diff_stimuli(typical())
    second = sarbench.diff_stimuli(typical())
    assert all(np.array_equal(one, two) for one, two in zip(first, second))


def test_diff_offset_and_excn_ratio_move_the_codes(tmp_path):
    late = parameters(diff_offset_ff=5.0, diff_settling=0.5)
    first, second, codes = sarbench.diff_stimuli(late)
    assert np.array_equal(codes[256:], np.clip(np.floor(128 + (first - second)[256:] / 25.0 - 0.4), 0, 255))
    table = read_table(table_of(late, tmp_path / "stimuli.txt"))
    assert table["diff_offset"] == 5.0 and table["diff_settling"] == 0.5

    # at C1 + C2 = 6.4 pF and e = 0.98, C1 - e C2 = 64 fF + 0.99 (C1 - C2)
    first, second, codes = sarbench.diff_stimuli(parameters(excn=0.98))
    assert codes[128] == 131 and codes[0] == 4
    assert np.array_equal(codes, np.clip(np.floor(128 + (first - 0.98 * second) / 25.0), 0, 255))


def test_diff_stimuli_keep_clear_of_every_transition():
    for case in (typical(), parameters(diff_offset_ff=12.5), parameters(excn=0.98), swapped()):
        first, second, _ = sarbench.diff_stimuli(case)
        assert sarbench.diff_margins(case, first, second).min() >= sarbench.GUARD_FF

    # an offset of half a step puts every centre on a transition
    first, second, codes = sarbench.diff_stimuli(parameters(diff_offset_ff=12.5))
    moved = (first - second)[:256] - (np.arange(256) - 127.5) * 25.0
    assert moved[0] == 0 and np.all(moved[1:] > 0) and np.all(moved[1:] < 0.1)
    assert np.allclose(first[:256] + second[:256], 6400.0, atol=1e-9)
    assert np.array_equal(codes[:256], np.arange(256))


# parameters file

def test_missing_parameters_are_refused(tmp_path):
    with pytest.raises(ValueError, match="no model parameters"):
        sarbench.load(tmp_path / "model_typical.json")
    with pytest.raises(SystemExit) as stop:
        sarbench.main([str(tmp_path / "model_typical.json")])
    assert "no model parameters" in str(stop.value.code)


@pytest.mark.parametrize("change", [
    lambda data: "{\"corner\": \"tt\", ",
    lambda data: json.dumps(dict(data, weights=data["weights"][:7])),
    lambda data: json.dumps(dict(data, weights=data["weights"][:7] + ["x"])),
    lambda data: json.dumps(dict(data, offset_ff={"125,1.98": 1.0})),
    lambda data: json.dumps(dict(data, offset_ff={"27,1.8": None})),
    lambda data: json.dumps(dict(data, corner="ss")),
    lambda data: json.dumps(dict(data, unit_ff=-25.0)),
    lambda data: json.dumps([data]),
])
def test_garbled_parameters_are_refused(tmp_path, change):
    path = tmp_path / "model_typical.json"
    typical().dump(path)
    path.write_text(change(json.loads(path.read_text())))
    with pytest.raises(ValueError):
        sarbench.load(path)
    with pytest.raises(SystemExit) as stop:
        sarbench.main([str(path)])
    assert stop.value.code not in (None, 0)


def test_parameters_without_the_diff_mode_are_refused():
    path = CASES / "single.json"
    names = "msb_inverted, excn_ratio, diff_offset_ff, diff_settling"
    with pytest.raises(ValueError, match=f"lacks the DIFF mode's {names}"):
        sarbench.load(path)
    with pytest.raises(SystemExit) as stop:
        sarbench.main([str(path)])
    assert "DIFF conversions cannot be checked" in str(stop.value.code)


@pytest.mark.parametrize("name", ["msb_inverted", "excn_ratio", "diff_offset_ff", "diff_settling"])
def test_a_missing_diff_parameter_is_named(tmp_path, name):
    data = json.loads((CASES / "diff.json").read_text())
    del data[name]
    path = tmp_path / "model_typical.json"
    path.write_text(json.dumps(data))
    with pytest.raises(ValueError, match=f"DIFF mode's {name},"):
        sarbench.load(path)


@pytest.mark.parametrize("change", [
    lambda data: dict(data, diff_offset_ff={"125,1.98": 1.0}),
    lambda data: dict(data, diff_offset_ff={"27,1.8": None}),
    lambda data: dict(data, msb_inverted=-127.6),
    lambda data: dict(data, excn_ratio="one"),
    lambda data: dict(data, diff_settling=1.5),
])
def test_garbled_diff_parameters_are_refused(tmp_path, change):
    path = tmp_path / "model_typical.json"
    path.write_text(json.dumps(change(json.loads((CASES / "diff.json").read_text()))))
    with pytest.raises(ValueError):
        sarbench.load(path)
    with pytest.raises(SystemExit) as stop:
        sarbench.main([str(path)])
    assert stop.value.code not in (None, 0)


def test_parameters_load_back(tmp_path):
    path = tmp_path / "model_typical.json"
    typical().dump(path)
    assert sarbench.load(path) == typical()


# bench in icarus

def large_errors(path):
    parameters(offset_ff=5.0, settling=0.5, excn=0.98, diff_offset_ff=-5.0, diff_settling=0.25).dump(path)
    return path


# a large residual with a large offset moves the threshold by 5 fF, so the
# bench's settling terms are exercised as well as the model's
@pytest.mark.parametrize("case", [lambda path: CASES / "diff.json", large_errors])
def test_bench_passes_on_the_rtl(tmp_path, monkeypatch, capsys, case):
    path = case(tmp_path / "model_typical.json")
    monkeypatch.setattr(sarbench, "TABLE", tmp_path / "sar" / "stimuli.txt")
    sarbench.main([str(path)])
    printed = capsys.readouterr().out.splitlines()
    assert "failures = 0" in printed
    assert f"conversions = {256 + sarbench.NEAR + 1 + 256 + sarbench.NEAR_DIFF}" in printed
    assert "unknown_outputs = 0" in printed


def test_the_count_covers_both_sections(tmp_path, monkeypatch):
    single_only = {"failures": 0, "conversions": 256 + sarbench.NEAR + 1, "unknown_outputs": 0}
    monkeypatch.setattr(sarbench, "TABLE", tmp_path / "stimuli.txt")
    monkeypatch.setattr(sarbench, "simulate", lambda table: (single_only, []))
    with pytest.raises(SystemExit) as stop:
        sarbench.main([str(CASES / "diff.json")])
    assert str(stop.value.code) == (f"sar bench checked {256 + sarbench.NEAR + 1} conversions of "
                                    f"{256 + sarbench.NEAR + 1 + 256 + sarbench.NEAR_DIFF}")


def test_bench_catches_a_planted_diff_code(tmp_path):
    values = model.Parameters.load(CASES / "diff.json")
    first, second, codes = sarbench.diff_stimuli(values)
    planted = codes.copy()
    planted[40] = codes[40] + 1
    found, other = sarbench.simulate(table_of(values, tmp_path / "stimuli.txt", differential=(first, second, planted)))
    assert found["failures"] == 2
    assert any(line.startswith("DIFF pair") and f"read {codes[40]}, model {planted[40]}," in line for line in other)


def bank_seven_when_high(first, second, unit=25.0):
    code = np.zeros(len(first), dtype=int)
    for bit in reversed(range(8)):
        trial = code | (1 << bit)
        charge = first - second + 128 * unit * ((trial >> 7) & 1) - (trial & 0x7f) * unit
        code = np.where(charge > 0, trial, code)
    return code


@pytest.mark.parametrize("faulty", [
    lambda first, second: model.convert_diff(parameters(excn=-1.0), first, second, 27, 1.8),
    bank_seven_when_high])
def test_bench_checks_the_diff_codes_it_is_given(tmp_path, faulty):
    first, second, codes = sarbench.diff_stimuli(parameters())
    wrong = faulty(first, second)
    found, _ = sarbench.simulate(table_of(parameters(), tmp_path / "stimuli.txt", differential=(first, second, wrong)))
    assert np.count_nonzero(wrong != codes) > 100
    assert found["failures"] >= 2 * np.count_nonzero(wrong != codes)


@pytest.mark.parametrize("banks, expected", [(swapped, parameters), (parameters, swapped)])
def test_bench_checks_the_codes_it_is_given(tmp_path, banks, expected):
    sensor, _ = sarbench.stimuli(parameters())
    codes = model.convert(expected(), sensor, 27, 1.8)
    table = table_of(banks(), tmp_path / "stimuli.txt", single=(sensor, codes))
    found, _ = sarbench.simulate(table)
    wrong = np.count_nonzero(codes != model.convert(banks(), sensor, 27, 1.8))
    assert wrong > 0
    assert found["failures"] >= 2 * wrong


def test_bench_stops_without_a_readable_table(tmp_path):
    with pytest.raises(RuntimeError, match="cannot open"):
        sarbench.simulate(tmp_path / "absent.txt")

    table = table_of(typical(), tmp_path / "stimuli.txt")
    table.write_text("\n".join(table.read_text().splitlines()[:300]) + "\n")
    with pytest.raises(RuntimeError, match="unreadable"):
        sarbench.simulate(table)


@pytest.mark.parametrize("change, message", [
    (lambda single, diff: single, "DIFF bank 7 charge unreadable"),
    (lambda single, diff: single + ["0"] + diff[1:], "DIFF bank 7 charge unreadable"),
    (lambda single, diff: single + diff[:1] + ["one"] + diff[2:], "EXCN ratio unreadable"),
    (lambda single, diff: single + diff[:2] + ["1.5"] + diff[3:], "DIFF settling unreadable"),
    (lambda single, diff: single + diff[:4] + ["255"] + diff[5:], "too few DIFF stimuli"),
    (lambda single, diff: single + diff[:9] + ["1600.5 x 3"] + diff[10:], "DIFF stimulus 4 unreadable"),
    (lambda single, diff: single + diff[:9] + ["1600.5 -3.0 3"] + diff[10:], "DIFF stimulus 4 unreadable"),
    (lambda single, diff: single + diff[:9] + ["1600.5 3.0 256"] + diff[10:], "DIFF stimulus 4 unreadable"),
    (lambda single, diff: single + diff[:-2], "DIFF stimulus 354 unreadable"),
    (lambda single, diff: single + diff + ["7"], "text after the DIFF stimuli"),
])
def test_bench_rejects_a_garbled_diff_section(tmp_path, change, message):
    table = table_of(parameters(), tmp_path / "stimuli.txt")
    lines = table.read_text().splitlines()
    single = lines[:4 + int(lines[3])]
    table.write_text("\n".join(change(single, lines[len(single):])) + "\n")
    with pytest.raises(RuntimeError, match=message):
        sarbench.simulate(table)
