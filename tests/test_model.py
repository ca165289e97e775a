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


# DIFF mode

CASES = ROOT / "tests" / "cases" / "model_diff"
COMMON = 3200.0


def diff_parameters(weights=BINARY, msb=128.0, excn=1.0, offset=0.0, settling=0.0, **extra):
    return parameters(weights, msb_inverted=msb, excn_ratio=excn, diff_settling=settling,
                      diff_offset_ff={"27,1.8": offset, "125,1.98": offset + 3.0}, **extra)


def pairs(difference_lsb, common=COMMON):
    difference = np.asarray(difference_lsb, dtype=float) * UNIT
    return common + difference / 2, common - difference / 2


def test_ideal_diff_reads_every_code_at_its_centre_and_mirrors_with_the_pair_swapped():
    first, second = pairs(np.arange(256) - 127.5)
    codes = model.convert_diff(diff_parameters(), first, second, 27, 1.8)
    assert list(codes) == list(range(256))
    assert list(model.convert_diff(diff_parameters(), second, first, 27, 1.8)) == list(range(255, -1, -1))


@pytest.mark.parametrize("difference, code", [(0.1, 128), (-0.1, 127), (-64.5, 63), (-127.9, 0), (-128.5, 0),
                                              (127.9, 255), (200.0, 255), (63.2, 191)])
def test_diff_codes_at_known_differences(difference, code):
    assert model.convert_diff(diff_parameters(), *pairs(difference), 27, 1.8) == code


def test_bank_seven_moves_its_charge_while_its_trial_bit_is_low():
    values = diff_parameters(offset=1.0, settling=0.5)
    first, second = pairs(10.0)
    assert model.diff_charge(values, first, second, 0b1000_0000, 27, 1.8) == pytest.approx(0.5 * 10 * UNIT - 1.0)
    assert model.diff_charge(values, first, second, 0b0100_0000, 27, 1.8) == pytest.approx(0.5 * 74 * UNIT - 1.0)
    assert model.diff_charge(values, first, second, 0b1000_0100, 27, 1.8) == pytest.approx(0.5 * 6 * UNIT - 1.0)
    assert model.diff_charge(values, first, second, 0, 27, 1.8, noise_ff=2.0) == pytest.approx(0.5 * 138 * UNIT + 1.0)


def test_excn_ratio_weighs_the_second_capacitor():
    # c1 - e c2 at 3000 fF each: 60 fF at e = 0.98, 6000 fF with a slipped polarity
    assert model.convert_diff(diff_parameters(excn=0.98), 3000.0, 3000.0, 27, 1.8) == 130
    assert model.convert_diff(diff_parameters(excn=1.02), 3000.0, 3000.0, 27, 1.8) == 125
    assert model.convert_diff(diff_parameters(excn=-1.0), 3000.0, 3000.0, 27, 1.8) == 255

    first, second = pairs(np.arange(256) - 127.5)
    slipped = model.convert_diff(diff_parameters(excn=-1.0), first, second, 27, 1.8)
    assert np.count_nonzero(np.abs(slipped - np.arange(256)) > 8) > 200


def bank_seven_when_high(first, second):
    code = np.zeros(len(first), dtype=int)
    for bit in reversed(range(8)):
        trial = code | (1 << bit)
        charge = first - second + 128 * UNIT * ((trial >> 7) & 1) - (trial & 0x7f) * UNIT
        code = np.where(charge > 0, trial, code)
    return code


def test_bank_seven_driven_on_the_wrong_level_reads_other_codes():
    first, second = pairs(np.arange(256) - 127.5)
    right = model.convert_diff(diff_parameters(), first, second, 27, 1.8)
    wrong = bank_seven_when_high(first, second)
    assert np.count_nonzero(right != wrong) > 200


def test_diff_transitions_sit_at_whole_units_below_each_code():
    edges = model.diff_transitions(diff_parameters(), 27, 1.8, COMMON)
    assert np.allclose(edges, (np.arange(1, 256) - 128) * UNIT, atol=1e-9)
    for code in (1, 128, 200, 255):
        edge = edges[code - 1]
        assert model.convert_diff(diff_parameters(), *pairs((edge + 0.01) / UNIT), 27, 1.8) == code
        assert model.convert_diff(diff_parameters(), *pairs((edge - 0.01) / UNIT), 27, 1.8) == code - 1


def test_diff_offset_settling_and_excn_ratio_move_the_transitions():
    steps = (np.arange(1, 256) - 128) * UNIT
    assert np.allclose(model.diff_transitions(diff_parameters(offset=5.0), 27, 1.8, COMMON), steps + 5.0, atol=1e-9)
    assert np.allclose(model.diff_transitions(diff_parameters(offset=-5.0), 27, 1.8, COMMON), steps - 5.0, atol=1e-9)
    assert np.allclose(model.diff_transitions(diff_parameters(offset=5.0, settling=0.5), 27, 1.8, COMMON),
                       steps + 10.0, atol=1e-9)

    # c1 - e c2 = c (1 - e) + x (1 + e)/2 at a common mode c
    for common in (500.0, 3200.0, 6000.0):
        edges = model.diff_transitions(diff_parameters(excn=0.98), 27, 1.8, common)
        assert np.allclose(edges, (steps - common * 0.02) / 0.99, atol=1e-9)


def test_diff_transitions_need_a_code_that_rises_with_the_difference():
    for excn in (-1.0, -1.5):
        with pytest.raises(ValueError, match="does not rise"):
            model.diff_transitions(diff_parameters(excn=excn), 27, 1.8, COMMON)


def test_diff_linearity_of_an_ideal_and_a_narrow_or_offset_bank_seven():
    flat = model.diff_linearity(diff_parameters(), 27, 1.8, COMMON)
    assert np.max(np.abs(flat["dnl"])) < 0.01 and np.max(np.abs(flat["inl"])) < 0.01
    assert flat["offset_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert flat["gain_error"] == pytest.approx(0.0, abs=1e-9)
    assert flat["step_ff"] == pytest.approx(UNIT)

    # bank 7 short by a unit: code 127 is missing and every lower code moves up a step
    narrow = model.diff_linearity(diff_parameters(msb=127.0), 27, 1.8, COMMON)
    assert narrow["dnl"][126] == pytest.approx(-1.0, abs=0.02)
    assert np.max(np.abs(np.delete(narrow["dnl"], 126))) < 0.02
    assert narrow["offset_lsb"] == pytest.approx(1.0, abs=1e-9)
    wide = model.diff_linearity(diff_parameters(msb=129.0), 27, 1.8, COMMON)
    assert wide["dnl"][126] == pytest.approx(1.0, abs=0.02)
    assert wide["offset_lsb"] == pytest.approx(-1.0, abs=1e-9)

    assert model.diff_linearity(diff_parameters(offset=5.0), 27, 1.8, COMMON)["offset_lsb"] == pytest.approx(0.2)
    assert model.diff_linearity(diff_parameters(excn=0.98), 27, 1.8, 0.0)["gain_error"] == pytest.approx(1 / 0.99 - 1)


def test_diff_margins_give_each_decision_msb_first():
    found, codes = model.diff_margins(diff_parameters(offset=1.0), *pairs([0.3, -0.3]), 27, 1.8)
    assert list(codes) == [128, 127]
    assert found[:, 0] == pytest.approx([0.3 * UNIT - 1.0, -63.7 * UNIT - 1.0, -31.7 * UNIT - 1.0, -15.7 * UNIT - 1.0,
                                         -7.7 * UNIT - 1.0, -3.7 * UNIT - 1.0, -1.7 * UNIT - 1.0, -0.7 * UNIT - 1.0])
    assert found[0, 1] == pytest.approx(-0.3 * UNIT - 1.0)
    assert found[1, 1] == pytest.approx(63.7 * UNIT - 1.0)
    assert found[7, 1] == pytest.approx(0.7 * UNIT - 1.0)


def test_diff_agreement_is_the_worst_difference_in_either_order():
    first, second = pairs([-107.6, -52.7, 2.5])
    for order in (slice(None), slice(None, None, -1)):
        one, two = first[order], second[order]
        codes = np.array([20, 75, 130])[order]
        assert model.agreement_diff(diff_parameters(), one, two, codes, 27, 1.8)[0] == 0.0
        for theirs, worst in (([20, 77, 130], 2.0), ([19, 75, 131], 1.0), ([21, 75, 128], 2.0)):
            found, mine = model.agreement_diff(diff_parameters(), one, two, np.array(theirs)[order], 27, 1.8)
            assert found == worst and list(mine) == list(codes)
    with pytest.raises(ValueError, match="2 transistor codes for 3 pairs"):
        model.agreement_diff(diff_parameters(), first, second, [20, 75], 27, 1.8)


def test_diff_noise_is_seeded_and_spreads_the_decisions():
    noisy = diff_parameters(noise_ff=1.0, decision_noise_ff=5.0)
    first = np.full(2000, COMMON)
    once = model.convert_diff(noisy, first, COMMON, 27, 1.8, np.random.default_rng(3))
    again = model.convert_diff(noisy, first, COMMON, 27, 1.8, np.random.default_rng(3))
    assert once.shape == (2000,) and np.array_equal(once, again)
    assert 0.3 < np.mean(once >= 128) < 0.7
    assert np.all(model.convert_diff(noisy, first + 4 * UNIT, COMMON, 27, 1.8, np.random.default_rng(3)) >= 128)


def test_diff_offset_at_the_condition_and_code():
    values = diff_parameters(offset=-1.0, trim_code=12, trim_step_ff=2.5)
    assert values.diff_offset(125, 1.98) == pytest.approx(2.0)
    assert values.diff_offset(27, 1.8, code=14) == pytest.approx(4.0)
    assert values.diff_offset(27, 1.8, code=11) == pytest.approx(-3.5)
    with pytest.raises(ValueError, match="no DIFF offset measured at -40,1.62"):
        values.diff_offset(-40, 1.62)


@pytest.mark.parametrize("call", [
    lambda values: values.diff_offset(27, 1.8),
    lambda values: model.diff_charge(values, COMMON, COMMON, 128, 27, 1.8),
    lambda values: model.convert_diff(values, COMMON, COMMON, 27, 1.8),
    lambda values: model.agreement_diff(values, [COMMON], [COMMON], [128], 27, 1.8),
    lambda values: model.diff_transitions(values, 27, 1.8, COMMON),
    lambda values: model.diff_linearity(values, 27, 1.8, COMMON),
    lambda values: model.diff_margins(values, COMMON, COMMON, 27, 1.8),
])
def test_diff_functions_refuse_parameters_without_the_mode(call):
    assert not parameters().has_diff()
    with pytest.raises(ValueError, match="msb_inverted, excn_ratio, diff_offset_ff, diff_settling"):
        call(parameters())
    partial = diff_parameters()
    partial.excn_ratio = None
    assert not partial.has_diff() and partial.diff_missing() == ["excn_ratio"]
    with pytest.raises(ValueError, match="DIFF mode's excn_ratio$"):
        call(partial)


def test_single_and_diff_parameters_files_load():
    single = model.Parameters.load(CASES / "single.json")
    assert not single.has_diff() and single.msb_inverted is None and single.diff_offset_ff is None
    both = model.Parameters.load(CASES / "diff.json")
    assert both.has_diff() and both.diff_missing() == []
    assert both.msb_inverted == 127.6 and both.excn_ratio == 0.985 and both.diff_offset(27, 1.8) == 3.7


def test_diff_parameters_round_trip_and_a_single_mode_dump_writes_none(tmp_path):
    path = tmp_path / "model.json"
    diff_parameters(msb=127.5, excn=0.99, offset=-2.0, settling=0.01).dump(path)
    assert model.Parameters.load(path) == diff_parameters(msb=127.5, excn=0.99, offset=-2.0, settling=0.01)
    parameters().dump(path)
    assert not set(json.loads(path.read_text())) & set(model.DIFF_FIELDS)
    assert model.Parameters.load(path) == parameters()


def test_an_unknown_field_is_still_refused(tmp_path):
    data = json.loads((CASES / "diff.json").read_text())
    data["diff_offset"] = data.pop("diff_offset_ff")
    path = tmp_path / "model.json"
    path.write_text(json.dumps(data))
    with pytest.raises(ValueError, match="unknown model parameters diff_offset$"):
        model.Parameters.load(path)


@pytest.mark.parametrize("name, value", [
    ("msb_inverted", 0.0), ("msb_inverted", -128.0), ("msb_inverted", float("inf")), ("msb_inverted", float("nan")),
    ("msb_inverted", "128"), ("msb_inverted", True), ("excn_ratio", float("nan")), ("excn_ratio", float("-inf")),
    ("excn_ratio", "1"), ("diff_settling", 1.0), ("diff_settling", -1.0), ("diff_settling", float("nan")),
    ("diff_offset_ff", [1.0]), ("diff_offset_ff", {"27,1.8": "x"}), ("diff_offset_ff", {"27,1.8": None}),
    ("diff_offset_ff", 1.0)])
def test_garbled_diff_parameters_are_refused(tmp_path, name, value):
    mode = dict(msb_inverted=128.0, excn_ratio=1.0, diff_settling=0.0, diff_offset_ff={"27,1.8": 0.0})
    mode[name] = value
    with pytest.raises(ValueError):
        parameters(**mode)
    data = json.loads((CASES / "diff.json").read_text())
    data[name] = value
    path = tmp_path / "model.json"
    path.write_text(json.dumps(data, allow_nan=True))
    with pytest.raises(ValueError):
        model.Parameters.load(path)


def test_a_fit_of_the_mode_alone_leaves_single_mode_figures_unmeasured(tmp_path):
    import dataclasses as dc
    full = model.Parameters.load(ROOT / "tests" / "cases" / "model_diff" / "diff.json")
    alone = dc.replace(full, offset_ff={}, trim_step_ff=None, noise_ff=None, decision_noise_ff=None)
    path = tmp_path / "alone.json"
    alone.dump(path)
    again = model.Parameters.load(path)
    assert again.noise_ff is None and again.trim_step_ff is None and again.offset_ff == {}

    first, second = np.array([3300.0, 3100.0]), np.array([3100.0, 3300.0])
    assert (model.convert_diff(again, first, second, 27.0, 1.8) ==
            model.convert_diff(full, first, second, 27.0, 1.8)).all()
    assert again.diff_offset(27.0, 1.8, code=full.trim_code) == full.diff_offset(27.0, 1.8)
    with pytest.raises(ValueError, match="trim step"):
        again.diff_offset(27.0, 1.8, code=full.trim_code + 1)
    with pytest.raises(ValueError, match="noise"):
        model.convert_diff(again, first, second, 27.0, 1.8, rng=np.random.default_rng(1))
    with pytest.raises(ValueError, match="no offset"):
        model.convert(again, [3200.0], 27.0, 1.8)
    with pytest.raises(ValueError, match="noise"):
        model.code_spread(again, [3200.0], 27.0, 1.8)


@pytest.mark.parametrize("change", [dict(noise_ff=None), dict(decision_noise_ff=None), dict(trim_step_ff=float("nan")),
                                    dict(noise_ff="1.7")])
def test_unmeasured_noise_comes_as_a_pair_and_a_given_figure_is_a_number(change):
    import dataclasses as dc
    full = model.Parameters.load(ROOT / "tests" / "cases" / "model_diff" / "diff.json")
    with pytest.raises(ValueError):
        dc.replace(full, **change)
