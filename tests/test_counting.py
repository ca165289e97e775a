import pytest

from dricap import counting, macro, trim
from dricap.ngspice import SimulationError


@pytest.mark.parametrize("high, total, keep", [(20, 40, True), (19, 40, False), (40, 40, True), (0, 40, False),
                                               (1, 1, True), (0, 1, False), (21, 40, True)])
def test_a_trial_is_kept_on_half_or_more(high, total, keep):
    assert trim.kept(high, total) is keep


@pytest.mark.parametrize("high, total", [(41, 40), (-1, 40), (0, 0)])
def test_a_count_that_is_not_one_is_refused(high, total):
    with pytest.raises(ValueError):
        trim.kept(high, total)


def counter(threshold_code, total=40, flipped=0):
    """All decisions high below threshold_code, all low from it on, less flipped of them."""
    def count(code):
        return (total - flipped if code < threshold_code else flipped), total
    return count


@pytest.mark.parametrize("threshold", [1, 9, 16, 17, 31])
def test_the_count_lands_where_one_decision_does(threshold):
    code, trials = trim.count_trim(counter(threshold))
    assert code == threshold
    assert trials[0][0] == 16 and len(trials) in (5, 6)
    assert all(total == 40 for _, _, total in trials)


def test_a_minority_of_wrong_decisions_does_not_move_the_code():
    assert trim.count_trim(counter(19, flipped=19))[0] == 19
    # a majority of wrong decisions reads as a comparator wired the other way round
    with pytest.raises(ValueError):
        trim.count_trim(counter(19, flipped=21))


def test_each_trial_is_reported_and_a_report_can_stop_the_search():
    seen = []
    trim.count_trim(counter(19), lambda *trial: seen.append(trial))
    assert seen == [(16, 40, 40), (24, 0, 40), (20, 0, 40), (18, 40, 40), (19, 0, 40)]

    def refuse(code, high, total):
        if code == 24:
            raise ValueError("stop")
    with pytest.raises(ValueError, match="stop"):
        trim.count_trim(counter(19), refuse)


def test_a_count_past_the_range_is_refused():
    with pytest.raises(ValueError):
        trim.count_trim(lambda code: (40, 40))
    with pytest.raises(ValueError):
        trim.count_trim(lambda code: (0, 40))
    # the top trial repeated decides low only when noisy; the search must not return 32
    answers = iter([(40, 40)] * 5 + [(0, 40)])
    with pytest.raises(ValueError, match="range"):
        trim.count_trim(lambda code: next(answers))


class FakeCountingMacro:
    def __init__(self, codes):
        self.codes, self.calls = codes, []

    def hold_conversions(self, capacitance, code, temperature, supply, conversions):
        self.calls.append((capacitance, code, temperature, supply, conversions))
        return self.codes


def test_hold_count_adds_the_bits_of_each_conversion():
    fake = FakeCountingMacro([255, 255, 0, 0b1010_0001, 255])
    assert trim.hold_count(fake, 21) == (8 + 8 + 0 + 3 + 8, 40)
    assert fake.calls == [(trim.KIT_CAPACITOR, 21, 27.0, 1.8, 5)]
    assert trim.hold_count(FakeCountingMacro([0] * 5), 3) == (0, 40)
    with pytest.raises(ValueError):
        trim.hold_count(FakeCountingMacro([255] * 4), 3)


def test_held_start_keeps_start_high():
    stimulus = "* sar\nvstart start_source 0 pwl(0 0 600n 0 605n {vdd} 2.6u {vdd} 2.605u 0)\nrsel0 s0 sel0 2k\n"
    text = counting.held_start(stimulus)
    line = [line for line in text.splitlines() if line.startswith("vstart")][0]
    assert line == "vstart start_source 0 pwl(0 0 6e-07 0 6.05e-07 {vdd})"
    assert "rsel0 s0 sel0 2k" in text
    for broken in ("* sar\nrsel0 s0 sel0 2k\n", stimulus + stimulus):
        with pytest.raises(SimulationError):
            counting.held_start(broken)


def test_the_sar_stimulus_has_one_start_to_hold(tmp_path, monkeypatch):
    (tmp_path / "build").mkdir()
    (tmp_path / "build" / "sar_cosim.vvp").write_text("")
    monkeypatch.setattr(macro, "ROOT", tmp_path)
    text = counting.held_start(macro._sar_stimulus(1.8, macro.START_REQUEST))
    assert "2.6e-06" not in [line for line in text.splitlines() if line.startswith("vstart")][0]


def test_codes_are_read_nine_periods_apart():
    times = counting.read_times(5)
    assert times[0] == pytest.approx(17.5e-6)
    assert [b - a for a, b in zip(times, times[1:])] == pytest.approx([18e-6] * 4)
    with pytest.raises(ValueError):
        counting.read_times(0)
