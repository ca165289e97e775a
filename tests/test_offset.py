import pytest

from dricap import offset


def test_condition_names():
    names = [offset.condition_name(temperature, supply) for temperature, supply in offset.CONDITIONS]
    assert names == ["27c_1p8v", "m40c_1p62v", "m40c_1p98v", "125c_1p62v", "125c_1p98v"]
    assert offset.condition_name(-5.5, 1.7) == "m5p5c_1p7v"


def parse(lines):
    figures = {}
    for line in lines:
        name, value = line.split(" = ")
        assert name[0].isalpha() and name.isidentifier()
        assert name not in figures
        figures[name] = float(value)
    return figures


def test_figures_at_each_condition():
    trimmed = [0.5, -3.25, 1.0, 2.75, -0.25]
    untrimmed = [-20.0, -24.5, -18.0, -15.25, 26.0]
    figures = parse(offset.figures(19, trimmed, untrimmed))
    assert figures["trim_code"] == 19
    assert figures["offset_ff"] == -3.25
    assert figures["offset_untrimmed_ff"] == 26.0
    assert figures["offset_27c_1p8v_ff"] == 0.5
    assert figures["offset_m40c_1p62v_ff"] == -3.25
    assert figures["offset_m40c_1p98v_ff"] == 1.0
    assert figures["offset_125c_1p62v_ff"] == 2.75
    assert figures["offset_125c_1p98v_ff"] == -0.25
    assert figures["offset_untrimmed_27c_1p8v_ff"] == -20.0
    assert figures["offset_untrimmed_m40c_1p62v_ff"] == -24.5
    assert figures["offset_untrimmed_125c_1p98v_ff"] == 26.0
    assert len(figures) == 13


def test_worst_keeps_its_sign_in_either_order():
    forward = parse(offset.figures(16, [1.0, -2.0, 0, 0, 0], [3.0, -4.0, 0, 0, 0]))
    backward = parse(offset.figures(16, [-2.0, 1.0, 0, 0, 0], [-4.0, 3.0, 0, 0, 0]))
    assert forward["offset_ff"] == backward["offset_ff"] == -2.0
    assert forward["offset_untrimmed_ff"] == backward["offset_untrimmed_ff"] == -4.0
    assert forward["offset_27c_1p8v_ff"] == 1.0 and backward["offset_27c_1p8v_ff"] == -2.0


def test_figures_need_every_condition():
    with pytest.raises(ValueError):
        offset.figures(16, [1.0, 2.0, 3.0, 4.0], [1.0, 2.0, 3.0, 4.0, 5.0])
    with pytest.raises(ValueError):
        offset.figures(16, [1.0, 2.0, 3.0, 4.0, 5.0], [])
    with pytest.raises(ValueError):
        offset.figures(16, [1.0, float("nan"), 3.0, 4.0, 5.0], [1.0, 2.0, 3.0, 4.0, 5.0])


class FakeMacro:
    """Transition at 128 units plus a drift of each condition and 2.7 fF a code above code 16."""

    def __init__(self, raw_ff, step_ff=2.7):
        self.raw_ff, self.step_ff = raw_ff, step_ff
        self.decisions = []

    def edge(self, code, temperature, supply):
        step = self.step_ff * (1.1 if temperature > 100 else 1.0)
        return (128 * 25.0 + self.raw_ff[(temperature, supply)] + (code - 16) * step) * 1e-15

    def decide(self, capacitance, code, temperature, supply, hold=False):
        self.decisions.append((code, temperature, supply))
        return int(capacitance > self.edge(code, temperature, supply))


RAW = {(27.0, 1.8): -14.0, (-40.0, 1.62): -16.5, (-40.0, 1.98): -12.0, (125.0, 1.62): -25.0, (125.0, 1.98): -9.0}


def test_offsets_find_each_condition_at_both_codes_within_the_resolution():
    macro = FakeMacro(RAW)
    trimmed, untrimmed = offset.offsets(macro, 11, 25e-15)
    for value, condition in zip(trimmed, offset.CONDITIONS):
        assert abs(value - macro.edge(11, *condition) * 1e15 + 128 * 25.0) <= 0.25 + 1e-9
    for value, condition in zip(untrimmed, offset.CONDITIONS):
        assert abs(value - RAW[condition]) <= 0.25 + 1e-9
    # five trimmed and five untrimmed searches, near their predictions
    assert len(macro.decisions) <= 60


def test_offsets_at_code_16_search_once():
    macro = FakeMacro(RAW)
    trimmed, untrimmed = offset.offsets(macro, 16, 25e-15)
    assert trimmed == untrimmed
    assert {code for code, _, _ in macro.decisions} == {16}


def test_offset_beyond_the_search_limit_is_not_measured():
    far = dict(RAW)
    far[(125.0, 1.62)] = 900.0
    with pytest.raises(ValueError):
        offset.offsets(FakeMacro(far), 16, 25e-15)
