import json

import numpy as np
import pytest

from dricap import model, search
from dricap.setup import ROOT

UNIT = 25.0
BINARY = [float(1 << bit) for bit in range(8)]


def parameters(weights=BINARY, offset=0.0, **extra):
    values = dict(trim_code=16, trim_step_ff=2.5, noise_ff=0.0, decision_noise_ff=0.0, settling=0.0,
                  source="test")
    values.update(extra)
    return model.Parameters("tt", UNIT, list(weights), {"27,1.8": offset, "125,1.98": offset + 2.0}, **values)


def test_ideal_array_reads_every_code_at_its_centre():
    centres = (np.arange(256) + 0.5) * UNIT
    codes = model.convert(parameters(), centres, 27, 1.8)
    assert list(codes) == list(range(256))


def test_offset_moves_the_transition_by_its_sign():
    sensor = 20.1 * UNIT
    assert model.convert(parameters(offset=+3.0), sensor, 27, 1.8) == 19
    assert model.convert(parameters(offset=-3.0), sensor, 27, 1.8) == 20
    assert model.convert(parameters(offset=-3.0), 239.9 * UNIT, 27, 1.8) == 240
    assert model.convert(parameters(offset=+1.0), 239.9 * UNIT, 27, 1.8) == 239


def test_offset_at_the_condition_and_code():
    values = parameters(offset=-1.0, trim_code=12, trim_step_ff=2.5)
    assert values.offset(125, 1.98) == pytest.approx(1.0)
    assert values.offset(27, 1.8, code=14) == pytest.approx(4.0)
    assert values.offset(27, 1.8, code=11) == pytest.approx(-3.5)
    with pytest.raises(ValueError):
        values.offset(-40, 1.62)


def test_swapped_banks_move_the_codes():
    swapped = list(BINARY)
    swapped[3], swapped[4] = swapped[4], swapped[3]
    sensor = np.array([20.1, 75.3, 130.5, 185.7, 239.9]) * UNIT
    ideal = model.convert(parameters(), sensor, 27, 1.8)
    faulty = model.convert(parameters(swapped), sensor, 27, 1.8)
    assert list(ideal) == [20, 75, 130, 185, 239]
    assert max(abs(search.code_error(int(code), value, UNIT)) for code, value in zip(faulty, sensor)) > 3


def test_agreement_is_the_worst_difference_in_either_order():
    sensor = np.array([20.1, 75.3, 130.5]) * UNIT
    assert model.agreement(parameters(), sensor, [20, 75, 130], 27, 1.8)[0] == 0.0
    assert model.agreement(parameters(), sensor, [20, 77, 130], 27, 1.8)[0] == 2.0
    assert model.agreement(parameters(), sensor, [19, 75, 131], 27, 1.8)[0] == 1.0
    assert model.agreement(parameters(), sensor, [21, 75, 128], 27, 1.8)[0] == 2.0


def test_settling_scales_the_charge_not_the_offset():
    slow = parameters(offset=1.0, settling=0.5)
    assert model.charge(slow, 10 * UNIT, 8, 27, 1.8) == pytest.approx(0.5 * 2 * UNIT - 1.0)
    assert model.charge(slow, 10 * UNIT, 12, 27, 1.8) == pytest.approx(-0.5 * 2 * UNIT - 1.0)


def test_linearity_of_an_ideal_and_a_wide_msb():
    flat = model.linearity(parameters(), 27, 1.8)
    assert np.max(np.abs(flat["dnl"])) < 0.01
    assert np.max(np.abs(flat["inl"])) < 0.01
    assert flat["offset_lsb"] == pytest.approx(0.0, abs=0.01)
    wide = list(BINARY)
    wide[7] = 129.0
    result = model.linearity(parameters(wide), 27, 1.8)
    assert result["dnl"][126] == pytest.approx(1.0, abs=0.02)
    assert np.max(np.abs(np.delete(result["dnl"], 126))) < 0.02
    assert result["inl"][127] - result["inl"][126] == pytest.approx(1.0, abs=0.02)
    narrow = list(BINARY)
    narrow[7] = 127.0
    result = model.linearity(parameters(narrow), 27, 1.8)
    assert result["dnl"][126] == pytest.approx(-1.0, abs=0.02)


def test_noise_is_seeded_and_spreads_the_decisions():
    noisy = parameters(noise_ff=1.0, decision_noise_ff=5.0)
    sensor = np.full(2000, 100.0 * UNIT)
    first = model.convert(noisy, sensor, 27, 1.8, np.random.default_rng(3))
    second = model.convert(noisy, sensor, 27, 1.8, np.random.default_rng(3))
    assert np.array_equal(first, second)
    assert 0.3 < np.mean(first == 100) < 0.7
    flips = model.code_spread(noisy, np.array([100.0 * UNIT, 100.5 * UNIT]), 27, 1.8)
    assert flips[:, 0].max() == pytest.approx(0.5)
    assert flips[:, 1].max() < 0.01


def test_the_decision_noise_flips_decisions_not_the_locked_figure():
    # a decision 2.5 fF from its threshold flips with 0.6% at 1 fF and 31% at 5 fF
    sensor = np.array([100.1 * UNIT])
    locked = model.code_spread(parameters(noise_ff=5.0, decision_noise_ff=5.0), sensor, 27, 1.8)
    total = model.code_spread(parameters(noise_ff=1.0, decision_noise_ff=5.0), sensor, 27, 1.8)
    quiet = model.code_spread(parameters(noise_ff=1.0, decision_noise_ff=1.0), sensor, 27, 1.8)
    assert np.array_equal(locked, total)
    assert total[:, 0].max() == pytest.approx(0.3085, abs=0.001)
    assert quiet[:, 0].max() == pytest.approx(0.0062, abs=0.0005)


@pytest.mark.parametrize("locked, total", [(2.1, 1.9), (2.1, -1.0), (-0.1, 2.0)])
def test_a_decision_noise_below_the_locked_figure_is_refused(locked, total):
    with pytest.raises(ValueError):
        parameters(noise_ff=locked, decision_noise_ff=total)


def test_parameters_round_trip_and_reject_garbled_files(tmp_path):
    path = tmp_path / "model.json"
    parameters(offset=-1.5).dump(path)
    assert model.Parameters.load(path).offset(27, 1.8) == -1.5
    (tmp_path / "short.json").write_text(json.dumps({"corner": "tt", "unit_ff": 25.0, "weights": [1, 2]}))
    for name in ("missing.json", "short.json"):
        with pytest.raises(ValueError):
            model.Parameters.load(tmp_path / name)
    (tmp_path / "garbled.json").write_text("{corner: tt")
    with pytest.raises(ValueError):
        model.Parameters.load(tmp_path / "garbled.json")


@pytest.mark.parametrize("name", ["offset_ff", "trim_code", "trim_step_ff", "noise_ff", "decision_noise_ff",
                                  "settling", "source", "corner", "unit_ff", "weights"])
def test_a_file_without_a_parameter_is_refused(tmp_path, name):
    path = tmp_path / "model.json"
    parameters().dump(path)
    data = json.loads(path.read_text())
    del data[name]
    path.write_text(json.dumps(data))
    with pytest.raises(ValueError, match=name):
        model.Parameters.load(path)


def test_every_parameter_is_required():
    with pytest.raises(TypeError):
        model.Parameters("tt", UNIT, list(BINARY), {"27,1.8": 0.0})


def test_the_recorded_typical_model_loads():
    recorded = model.Parameters.load(ROOT / "benches" / "model_typical.json")
    assert recorded.corner == "tt" and len(recorded.weights) == 8 and recorded.source


def test_run_names_and_linearity_table():
    from dricap import modelrun
    assert modelrun.name("ss", -40.0, 1.62) == "ss_m40_1p62"
    assert modelrun.name("tt", 27.0, 1.8) == "tt_27_1p8"
    wide = list(BINARY)
    wide[7] = 129.0
    table = modelrun.linearity_table(model.linearity(parameters(wide), 27, 1.8))
    assert len(table) == 256
    assert table[1].split()[0] == "1" and table[1].split()[2] == "-"
    row = table[128].split()
    assert row[0] == "128" and float(row[1]) == pytest.approx(129 * UNIT, abs=0.05)
    assert float(row[2]) == pytest.approx(1.0, abs=0.02)


def test_mismatch_header_and_worst():
    from dricap import modelrun
    header = "* tt\n.param MC_MM_SWITCH=0\n.option seed=1\n"
    sample = modelrun.mismatch_header(header, 7)
    assert ".param MC_MM_SWITCH=1" in sample and ".option seed=7" in sample and "seed=1\n" not in sample
    with pytest.raises(ValueError):
        modelrun.mismatch_header("* tt\n.option seed=1\n", 2)
    assert modelrun.worst(np.array([0.1, -0.3, 0.2])) == (-0.3, 2)
    assert modelrun.worst(np.array([0.3, -0.1, -0.2])) == (0.3, 1)
