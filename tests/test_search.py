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


def test_bisection_finds_the_transition():
    edge = 3.2077e-12 + 6.3e-15
    found = search.bisect_transition(lambda c: int(c > edge), 3.0e-12, 3.4e-12, 0.5e-15)
    assert abs(found - edge) <= 0.5e-15


def test_bisection_fails_outside_window():
    with pytest.raises(ValueError):
        search.bisect_transition(lambda c: int(c > 5.0), 0.0, 4.0, 0.1)
    with pytest.raises(ValueError):
        search.bisect_transition(lambda c: int(c > -1.0), 0.0, 4.0, 0.1)
    with pytest.raises(ValueError):
        search.bisect_transition(lambda c: 1, 4.0, 0.0, 0.1)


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
def test_bracket_finds_near_and_far_transitions_on_either_side(edge):
    decide, calls = counting(edge)
    found = search.bracket_transition(decide, 3.2e-12, 4e-15, 400e-15, 0.5e-15)
    assert abs(found - edge) <= 0.5e-15


def test_bracket_costs_few_decisions_near_the_guess():
    decide, calls = counting(3.2e-12 + 1.1e-15)
    search.bracket_transition(decide, 3.2e-12, 4e-15, 400e-15, 0.5e-15)
    assert len(calls) <= 6


def test_bracket_refuses_a_transition_beyond_the_limit_and_a_falling_decision():
    with pytest.raises(ValueError, match="above"):
        search.bracket_transition(lambda c: int(c > 10.0), 0.0, 1.0, 4.0, 0.1)
    with pytest.raises(ValueError, match="below"):
        search.bracket_transition(lambda c: int(c > -10.0), 0.0, 1.0, 4.0, 0.1)
    with pytest.raises(ValueError, match="falls"):
        search.bracket_transition(lambda c: int(c < 0.2), 0.0, 1.0, 4.0, 0.1)
    with pytest.raises(ValueError):
        search.bracket_transition(lambda c: int(c > 0.2), 0.0, 0.0, 4.0, 0.1)
