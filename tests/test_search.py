import pytest

from dricap import search


def comparator(threshold_code):
    """Decision 1 while the trim code lies below threshold_code."""
    return lambda code: int(code < threshold_code)


@pytest.mark.parametrize("threshold", [1, 7, 16, 17, 30, 31])
def test_trim_search_finds_first_code_deciding_zero(threshold):
    assert search.trim_search(comparator(threshold)) == threshold


def test_trim_search_refuses_an_offset_beyond_range():
    with pytest.raises(ValueError):
        search.trim_search(lambda code: 1)
    with pytest.raises(ValueError):
        search.trim_search(lambda code: 0)


def test_trim_search_sign_matters():
    # a comparator wired the other way round ends at an end of the range
    with pytest.raises(ValueError):
        search.trim_search(lambda code: int(code >= 12))


def test_code_error_is_step_centre_less_input():
    unit = 25e-15
    assert search.code_error(20, 20.1 * unit, unit) == pytest.approx(0.4)
    assert search.code_error(75, 75.3 * unit, unit) == pytest.approx(0.2)
    assert search.code_error(76, 75.3 * unit, unit) == pytest.approx(1.2)
    assert search.code_error(74, 75.3 * unit, unit) == pytest.approx(-0.8)


def test_code_error_refuses_garbage():
    with pytest.raises(ValueError):
        search.code_error(256, 1e-12, 25e-15)
    with pytest.raises(ValueError):
        search.code_error(3, 1e-12, 0.0)


def test_worst_keeps_sign_in_either_order():
    assert search.worst([0.3, -1.2, 0.9]) == -1.2
    assert search.worst([-1.2, 0.3, 0.9]) == -1.2
    assert search.worst([2.0, -1.0]) == 2.0
    assert search.worst([-1.0, 2.0]) == 2.0


def test_worst_refuses_empty_or_nan():
    with pytest.raises(ValueError):
        search.worst([])
    with pytest.raises(ValueError):
        search.worst([1.0, float("nan")])


def counting(edge):
    calls = []

    def decide(value):
        calls.append(value)
        return int(value > edge)
    return decide, calls


@pytest.mark.parametrize("edge", [3.2e-12 + 1.3e-15, 3.2e-12 - 1.3e-15, 3.2e-12 + 37e-15, 3.2e-12 - 150e-15])
def test_transition_near_and_far_on_either_side(edge):
    decide, calls = counting(edge)
    low, high = search.find_transition(decide, 3.2e-12, 2e-15, 0.5e-15, 800e-15)
    assert low <= edge <= high
    assert high - low == pytest.approx(0.5e-15, rel=1e-6)
    assert abs(search.transition_at(decide, 3.2e-12, 2e-15, 0.5e-15, 800e-15) - edge) <= 0.2501e-15


def test_both_ends_of_the_final_interval_were_decided_one_each_way():
    decide, calls = counting(3.2e-12 - 13e-15)
    low, high = search.find_transition(decide, 3.2e-12, 2e-15, 0.5e-15, 800e-15)
    assert low in calls and high in calls
    assert decide(low) == 0 and decide(high) == 1


def test_a_transition_outside_the_predicted_bracket_is_found():
    # a sample at -13 fF searched about its +1 fF residual with a 4 fF first step
    decide, calls = counting(-13.0)
    low, high = search.find_transition(decide, 1.0, 4.0, 0.5, 800.0)
    assert (low, high) == (-13.0, -12.5)


def test_decision_count_is_fixed_by_the_bracket_and_the_resolution():
    # within the first step: the guess, one step and log2(4) halvings
    decide, calls = counting(3.2e-12 + 1.1e-15)
    search.find_transition(decide, 3.2e-12, 2e-15, 0.5e-15, 800e-15)
    assert len(calls) == 4
    # a bracket of 1024 grid steps takes exactly ten halvings, whatever the rounding of the inputs
    decide, calls = counting(0.1 + 517 * 1e-3 + 1e-4)
    search.find_transition(decide, 0.1, 1.024, 1e-3, 10.0)
    assert len(calls) == 2 + 10


def test_transition_beyond_the_limit_prints_nothing():
    with pytest.raises(ValueError, match="above"):
        search.find_transition(lambda c: int(c > 10.0), 0.0, 1.0, 0.1, 4.0)
    with pytest.raises(ValueError, match="below"):
        search.find_transition(lambda c: int(c > -10.0), 0.0, 1.0, 0.1, 4.0)


def test_a_decision_that_never_turns_is_refused():
    with pytest.raises(ValueError):
        search.find_transition(lambda c: 1, 0.0, 1.0, 0.1, 4.0)
    with pytest.raises(ValueError):
        search.find_transition(lambda c: 0, 0.0, 1.0, 0.1, 4.0)


def test_bad_search_settings_are_refused():
    with pytest.raises(ValueError):
        search.find_transition(lambda c: int(c > 0.2), 0.0, 0.0, 0.1, 4.0)
    with pytest.raises(ValueError):
        search.find_transition(lambda c: int(c > 0.2), 0.0, 1.0, 0.0, 4.0)
    with pytest.raises(ValueError):
        search.find_transition(lambda c: int(c > 0.2), 0.0, 1.0, 0.1, 0.5)
