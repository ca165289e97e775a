import pytest

from dricap import conversion, diffoffset, differential
from dricap.ngspice import SimulationError

UNIT = 25e-15


def figures_of(lines):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines}


def test_pair_splits_the_difference_about_the_common_mode():
    first, second = differential.pair(60e-15, 3.2e-12)
    assert first == pytest.approx(3.23e-12)
    assert second == pytest.approx(3.17e-12)
    first, second = differential.pair(-60e-15, 3.2e-12)
    assert (first, second) == pytest.approx((3.17e-12, 3.23e-12))
    with pytest.raises(ValueError):
        differential.pair(1e-12, 0.4e-12)


def test_bench_pairs_stay_in_range_at_every_cap_corner():
    for unit in (21.122e-15, 25.064e-15, 29.466e-15):
        for units in differential.DIFFERENCE_UNITS:
            first, second = differential.pair(units * unit, differential.PAIR_UNITS / 2 * unit)
            assert 0 <= second < first + 1e-18 or 0 <= first < second
            assert max(first, second) <= 6.4e-12
            assert first - second == pytest.approx(units * unit)


def test_code_error_is_about_code_128():
    assert differential.code_error(128, 0.0, UNIT) == pytest.approx(0.5)
    assert differential.code_error(188, 60.7 * UNIT, UNIT) == pytest.approx(-0.2)
    assert differential.code_error(8, -119.7 * UNIT, UNIT) == pytest.approx(0.2)
    # the other sign of the difference is many steps off
    assert differential.code_error(188, -60.7 * UNIT, UNIT) == pytest.approx(121.2)
    with pytest.raises(ValueError):
        differential.code_error(256, 0.0, UNIT)


def test_figure_names_hold_no_sign_or_point():
    assert conversion.figure_name("code", -119.7) == "code_m119p7"
    assert conversion.figure_name("code", 0.5) == "code_0p5"
    assert conversion.figure_name("model_code", 60.7) == "model_code_60p7"
    assert conversion.figure_name("code", 239.9) == "code_239p9"


def test_offset_lines_pick_the_worst_in_either_order():
    edges = [1e-15, -4e-15, 2e-15, 6.5e-15, -3e-15]
    found = figures_of(diffoffset.offset_lines(17, edges))
    assert found["offset_ff"] == pytest.approx(6.5)
    assert found["offset_m40c_1p62v_ff"] == pytest.approx(-4)
    assert found["offset_125c_1p62v_ff"] == pytest.approx(6.5)
    reverse = [-6.5e-15, 4e-15, 2e-15, -1e-15, 3e-15]
    assert figures_of(diffoffset.offset_lines(17, reverse))["offset_ff"] == pytest.approx(-6.5)
    with pytest.raises(ValueError):
        diffoffset.offset_lines(17, edges[:4])


def test_mode_and_common_lines():
    found = figures_of(diffoffset.mode_lines(1.5e-15, -0.5e-15))
    assert found == {"single_offset_27c_1p8v_ff": -0.5, "mode_difference_ff": 2.0}
    found = figures_of(diffoffset.common_lines(1.25e-15, 0.25e-15))
    assert found["common_mode_ff"] == pytest.approx(1.0)
    assert figures_of(diffoffset.common_lines(0.25e-15, 1.25e-15))["common_mode_ff"] == pytest.approx(1.0)


class FakeMacro:
    """Decides C1 - C2 against a fixed transition, with DIFF high only."""

    edge = 3.1e-15

    def __init__(self, *_):
        self.calls = []

    def decide(self, capacitance, code, temperature, supply, hold=False, second=0.0, diff=False):
        self.calls.append((capacitance, second, diff))
        if not diff:
            raise SimulationError("the differential search ran in single mode")
        return int(capacitance - second > self.edge)


def test_transition_finds_the_difference_and_keeps_the_common_mode():
    macro = FakeMacro()
    found = differential.transition(macro, 16, 27.0, 1.8, 3.2e-12)
    assert abs(found - 3.1e-15) <= 0.25e-15
    assert all(first + second == pytest.approx(6.4e-12) for first, second, _ in macro.calls)

    macro.edge = -9.1e-15
    assert abs(differential.transition(macro, 16, 27.0, 1.8, 3.2e-12) + 9.1e-15) <= 0.25e-15


def test_transition_beyond_the_limit_prints_nothing():
    macro = FakeMacro()
    macro.edge = 2e-12
    with pytest.raises(ValueError):
        differential.transition(macro, 16, 27.0, 1.8, 3.2e-12)


class Setup:
    temperature, supply = 27.0, 1.8


def test_model_lines_of_the_hand_written_parameters():
    from dricap import model
    from dricap.setup import ROOT
    parameters = model.Parameters.load(ROOT / "tests" / "cases" / "model_diff" / "diff.json")
    unit = parameters.unit_ff * 1e-15
    first, second = zip(*(differential.pair(units * unit, 128 * unit) for units in differential.DIFFERENCE_UNITS))
    codes = [int(code) for code in model.convert_diff(parameters, [value * 1e15 for value in first],
                                                      [value * 1e15 for value in second], 27.0, 1.8)]
    found = figures_of(differential.model_lines(parameters, codes, unit, Setup()))
    assert found["w7_inverted"] == pytest.approx(127.6)
    assert found["excn_ratio"] == pytest.approx(0.985)
    assert found["diff_offset_ff"] == pytest.approx(3.7)
    # 0.004 of the 127-unit step at 25.06 fF
    assert found["diff_strobe_error_ff"] == pytest.approx(12.73, abs=0.01)
    assert found["model_error_lsb"] == 0
    assert [found[conversion.figure_name("model_code", units)] for units in differential.DIFFERENCE_UNITS] == codes

    shifted = list(codes)
    shifted[2] += 2
    assert figures_of(differential.model_lines(parameters, shifted, unit, Setup()))["model_error_lsb"] == 2


def test_model_lines_need_the_mode():
    from dricap import model
    from dricap.setup import ROOT
    parameters = model.Parameters.load(ROOT / "tests" / "cases" / "model_diff" / "single.json")
    with pytest.raises(ValueError):
        differential.model_lines(parameters, [8, 67, 128, 188, 247], 25e-15, Setup())
