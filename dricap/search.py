"""Searches and figures shared by the trim, offset and conversion benches."""

import math

TRIM_BITS = 5
TRIM_NEUTRAL = 16


def trim_search(decide):
    """Successive approximation of the trim code on one decision.

    decide(code) is 1 while the comparator input lies above the trimmed
    threshold; a higher code raises the threshold.  The result is the lowest
    code whose decision is 0, so the threshold sits within one step above
    the zero-charge input.
    """
    code = 0
    for bit in reversed(range(TRIM_BITS)):
        trial = code | (1 << bit)
        if decide(trial):
            code = trial
    # code is now the highest code still deciding 1
    if code == (1 << TRIM_BITS) - 1 and decide(code):
        raise ValueError("trim range exhausted at the top code")
    if code == 0 and not decide(0):
        raise ValueError("trim range exhausted at the bottom code")
    return code + 1


def find_transition(decide, guess, step, resolution, limit):
    """Input at which decide() turns from 0 (below) to 1 (above), as (low, high).

    Inputs lie on a grid of resolution about guess.  The search decides at
    guess, then steps away from it in the direction the decision points, the
    step doubling each time, until the decision turns; bisection of that
    bracket then takes a count of decisions set by its width in grid steps.
    low decided 0 and high decided 1, and high - low is one resolution.  A
    transition beyond limit from guess raises ValueError.
    """
    if not resolution > 0 or not step >= resolution or not limit >= step:
        raise ValueError("need 0 < resolution <= step <= limit")
    stride = int(round(step / resolution))
    reach = int(round(limit / resolution))
    known = {}

    def decided(index):
        if index not in known:
            known[index] = int(decide(guess + index * resolution))
        return known[index]

    # widen from the guess until the decision turns
    direction = -1 if decided(0) else 1
    inner, outer = 0, direction * stride
    while decided(outer) == decided(0):
        if abs(outer) >= reach:
            side = "below" if direction < 0 else "above"
            raise ValueError(f"transition lies {side} {guess + outer * resolution!r}, "
                             f"beyond the search limit of {limit!r} about {guess!r}")
        inner, outer = outer, direction * min(2 * abs(outer), reach)
    low, high = sorted((inner, outer))

    # bisection on grid indices: exactly ceil(log2(high - low)) decisions
    while high - low > 1:
        middle = (low + high) // 2
        if decided(middle):
            high = middle
        else:
            low = middle
    if known[low] != 0 or known[high] != 1:
        raise ValueError(f"the ends {guess + low * resolution!r} and {guess + high * resolution!r} "
                         "were not decided one each way")
    return guess + low * resolution, guess + high * resolution


def transition_at(decide, guess, step, resolution, limit):
    """Centre of the final interval of find_transition."""
    low, high = find_transition(decide, guess, step, resolution, limit)
    return 0.5 * (low + high)


def code_error(code, capacitance, unit):
    """Error of a reading in steps: the centre of code's step less the input."""
    if not unit > 0:
        raise ValueError("unit capacitance must be positive")
    if not 0 <= code <= 255 or int(code) != code:
        raise ValueError(f"code {code!r} is not an 8-bit code")
    return code + 0.5 - capacitance / unit


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = list(values)
    if not values:
        raise ValueError("no values")
    for value in values:
        if not math.isfinite(value):
            raise ValueError(f"value {value!r} is not finite")
    return max(values, key=abs)
