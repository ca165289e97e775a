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


def bisect_transition(decide, low, high, resolution):
    """Input at which decide() turns from 0 (below) to 1 (above), to within resolution."""
    if not high > low or resolution <= 0:
        raise ValueError("need low < high and a positive resolution")
    if decide(low):
        raise ValueError(f"transition lies below the search window at {low!r}")
    if not decide(high):
        raise ValueError(f"transition lies above the search window at {high!r}")
    while high - low > resolution:
        middle = 0.5 * (low + high)
        if decide(middle):
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


def bracket_transition(decide, guess, half_width, limit, resolution):
    """Transition near guess: a window of +-half_width that doubles outward until
    it holds the transition (at most limit from guess), then bisection.

    Each condition's transition lies near the last one, so a narrow first
    window saves decisions; the expansion keeps a far transition measurable.
    """
    if not half_width > 0 or not limit >= half_width or resolution <= 0:
        raise ValueError("need 0 < half_width <= limit and a positive resolution")
    known = {}

    def cached(value):
        if value not in known:
            known[value] = decide(value)
        return known[value]
    low, high = guess - half_width, guess + half_width
    width = half_width
    while True:
        low_decides, high_decides = cached(low), cached(high)
        if not low_decides and high_decides:
            # the ends are cached, so bisection checks them at no cost
            return bisect_transition(cached, low, high, resolution)
        if low_decides and not high_decides:
            raise ValueError(f"decision falls with input between {low!r} and {high!r}")
        width *= 2
        if width > limit:
            side = "below" if low_decides else "above"
            raise ValueError(f"transition lies {side} the search window of +-{limit!r} about {guess!r}")
        if low_decides:
            # the transition lies below low; the new window ends where the old one began
            low, high = guess - width, low
        else:
            low, high = high, guess + width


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
