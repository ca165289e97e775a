import json

import numpy as np
import pytest

from dricap import model, sarbench

IDEAL = [float(1 << k) for k in range(8)]


def parameters(weights=IDEAL, unit_ff=25.0, offset_ff=0.0, settling=0.0, corner="tt"):
    return model.Parameters(corner=corner, unit_ff=unit_ff, weights=list(weights),
                            offset_ff={"27,1.8": offset_ff, "125,1.98": 40.0}, trim_code=16,
                            trim_step_ff=2.5, noise_ff=2.0, decision_noise_ff=2.2, settling=settling, source="test")


def typical():
    weights = [1.002, 1.998, 4.01, 7.985, 16.02, 31.96, 64.05, 127.9]
    return parameters(weights, unit_ff=25.06, offset_ff=-1.3, settling=0.002)


def swapped():
    weights = list(IDEAL)
    weights[3], weights[4] = weights[4], weights[3]
    return parameters(weights)


def read_table(path):
    lines = path.read_text().splitlines()
    rows = [line.split() for line in lines[4:]]
    return {
        "banks": [float(value) for value in lines[0].split()],
        "settling": float(lines[1]),
        "offset": float(lines[2]),
        "count": int(lines[3]),
        "sensor": np.array([float(row[0]) for row in rows]),
        "codes": np.array([int(row[1]) for row in rows]),
    }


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

    table = read_table(sarbench.write(ideal, sensor, codes, tmp_path / "sar" / "stimuli.txt"))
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
    table = read_table(sarbench.write(late, sensor, codes, tmp_path / "stimuli.txt"))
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


def test_parameters_load_back(tmp_path):
    path = tmp_path / "model_typical.json"
    typical().dump(path)
    assert sarbench.load(path) == typical()


# bench in icarus

# a large residual with a large offset moves the threshold by 5 fF, so the
# bench's settling term is exercised as well as the model's
@pytest.mark.parametrize("case", [typical, lambda: parameters(offset_ff=5.0, settling=0.5)])
def test_bench_passes_on_the_rtl(tmp_path, monkeypatch, capsys, case):
    path = tmp_path / "model_typical.json"
    case().dump(path)
    monkeypatch.setattr(sarbench, "TABLE", tmp_path / "sar" / "stimuli.txt")
    sarbench.main([str(path)])
    printed = capsys.readouterr().out.splitlines()
    assert "failures = 0" in printed
    assert f"conversions = {256 + sarbench.NEAR + 1}" in printed
    assert "unknown_outputs = 0" in printed


@pytest.mark.parametrize("banks, expected", [(swapped, parameters), (parameters, swapped)])
def test_bench_checks_the_codes_it_is_given(tmp_path, banks, expected):
    sensor, _ = sarbench.stimuli(parameters())
    codes = model.convert(expected(), sensor, 27, 1.8)
    table = sarbench.write(banks(), sensor, codes, tmp_path / "stimuli.txt")
    found, _ = sarbench.simulate(table)
    wrong = np.count_nonzero(codes != model.convert(banks(), sensor, 27, 1.8))
    assert wrong > 0
    assert found["failures"] >= 2 * wrong


def test_bench_stops_without_a_readable_table(tmp_path):
    with pytest.raises(RuntimeError, match="cannot open"):
        sarbench.simulate(tmp_path / "absent.txt")

    sensor, codes = sarbench.stimuli(typical())
    table = sarbench.write(typical(), sensor, codes, tmp_path / "stimuli.txt")
    table.write_text("\n".join(table.read_text().splitlines()[:300]) + "\n")
    with pytest.raises(RuntimeError, match="unreadable"):
        sarbench.simulate(table)
