import numpy as np
import pytest

from dricap import conversion, model, setup as setups

UNIT = 25e-15
MSB = 128.01 * UNIT


class FakeMacro:
    """An MSB decision whose threshold sits at the MSB bank plus an offset of the condition and code."""

    def __init__(self, offsets, step):
        self.offsets, self.step, self.calls = offsets, step, 0

    def decide(self, capacitance, code, temperature, supply, hold=False):
        self.calls += 1
        return int(capacitance > MSB + self.offsets[(temperature, supply)] + (code - 16) * self.step)


def corner(temperature, supply):
    return setups.Setup("", "", None, temperature, supply, "slow")


@pytest.mark.parametrize("trimmed, hot", [(-1.3e-15, 2.2e-15), (2.2e-15, -1.3e-15)])
def test_offsets_at_both_conditions(trimmed, hot):
    macro = FakeMacro({(27.0, 1.8): trimmed, (125.0, 1.98): hot}, 2.6e-15)
    found, edge = conversion.offsets(macro, corner(125.0, 1.98), UNIT, 18, MSB)
    assert found["27,1.8"] == pytest.approx((trimmed + 2 * 2.6e-15) * 1e15, abs=0.13)
    assert found["125,1.98"] == pytest.approx((hot + 2 * 2.6e-15) * 1e15, abs=0.13)
    assert edge == pytest.approx(MSB + trimmed + 2 * 2.6e-15, abs=0.13e-15)


def test_one_condition_at_typical():
    macro = FakeMacro({(27.0, 1.8): 0.7e-15}, 2.6e-15)
    found, _ = conversion.offsets(macro, corner(27.0, 1.8), UNIT, 16, MSB)
    assert list(found) == ["27,1.8"]


@pytest.mark.parametrize("code", [16, 31])
def test_trim_step_in_either_direction(code):
    macro = FakeMacro({(27.0, 1.8): 0.0}, 2.3e-15)
    edge = MSB + (code - 16) * 2.3e-15
    assert conversion.trim_step(macro, UNIT, code, edge) == pytest.approx(2.3, abs=0.13)
    macro = FakeMacro({(27.0, 1.8): 0.0}, 4.6e-15)
    edge = MSB + (code - 16) * 4.6e-15
    assert conversion.trim_step(macro, UNIT, code, edge) == pytest.approx(4.6, abs=0.13)


def test_model_lines_compare_with_the_transistor_codes():
    parameters = model.Parameters("tt", 25.0, [float(1 << bit) for bit in range(8)], {"27,1.8": -0.4},
                                  trim_code=16, trim_step_ff=2.6, noise_ff=2.1, decision_noise_ff=2.2, settling=1e-5,
                                  source="test")
    lines = dict(line.split(" = ") for line in conversion.model_lines(parameters, [20, 75, 130, 185, 239], corner(27.0, 1.8)))
    assert lines["model_error_lsb"] == "0.000" and lines["w7"] == "128.0000" and lines["offset_ff"] == "-0.40"
    lines = dict(line.split(" = ") for line in conversion.model_lines(parameters, [20, 75, 131, 185, 237], corner(27.0, 1.8)))
    assert lines["model_error_lsb"] == "2.000" and lines["model_code_239p9"] == "239"
