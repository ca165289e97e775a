"""Production trim: the comparator's threshold is set on a zero-charge decision.

With hold asserted neither EXC nor any bit plate moves, so the decision sees
the comparator and integrator offsets alone, whatever the sensor and the
array's unit are.  The kit capacitor stays connected as it is on the tester.

make trim decides each trial on the count of the 40 decisions of five
conversions in hold (count_trim).  The benches decide each trial on one
decision (trim), which gives the same code in a silent transient.
"""

from dricap import search

TRIM_TEMPERATURE = 27.0
TRIM_SUPPLY = 1.8
KIT_CAPACITOR = 3.2e-12
NOMINAL_STEP = 2.9e-15
SEARCH_LIMIT = 800e-15
COUNT_CONVERSIONS = 5
DECISIONS_PER_CONVERSION = 8


def trim(macro):
    def decide(code):
        return macro.decide(KIT_CAPACITOR, code, TRIM_TEMPERATURE, TRIM_SUPPLY, hold=True)
    return search.trim_search(decide)


def kept(high, total):
    """A counted trial keeps its bit when half or more of its decisions are high.

    That is the median decision, which points to the side of the threshold on
    which the input lies for any noise symmetric about zero, and needs no
    figure for the noise.  A tie comes only with the input close to the
    trial's threshold, where either choice serves as well, and counts as high.
    """
    if not 0 <= high <= total or total < 1:
        raise ValueError(f"{high} high decisions out of {total} is not a count")
    return 2 * high >= total


def count_trim(count, report=None):
    """The 5-bit search with each trial decided by a count over many zero-charge decisions.

    count(code) returns (high, total) for a trial at code; report, when given, is
    called with (code, high, total) after each trial and may raise to stop the
    search.  Returns the code and the list of trials.
    """
    trials = []

    def decide(code):
        high, total = count(code)
        keep = kept(high, total)
        trials.append((code, high, total))
        if report is not None:
            report(code, high, total)
        return int(keep)
    code = search.trim_search(decide)
    # a noisy repeat of the top trial can decide low and point past the range
    if not 0 <= code < 1 << search.TRIM_BITS:
        raise ValueError(f"trim range exhausted: the search ended on code {code}")
    return code, trials


def hold_count(macro, code, conversions=COUNT_CONVERSIONS):
    """High decisions and decisions in all, over back-to-back conversions in hold at code."""
    codes = macro.hold_conversions(KIT_CAPACITOR, code, TRIM_TEMPERATURE, TRIM_SUPPLY, conversions)
    if len(codes) != conversions:
        raise ValueError(f"{len(codes)} codes read from {conversions} conversions")
    return sum(bin(reading).count("1") for reading in codes), DECISIONS_PER_CONVERSION * len(codes)


def transition(macro, code, unit, temperature, supply, guess=None, step=2e-15, resolution=0.5e-15):
    """Sensor capacitance of the 127/128 transition at one condition, on the MSB decision.

    The search starts at guess (128 units when none), widens by steps that
    double until the decision turns, and ends on an interval of resolution
    whose ends were decided one each way; it returns that interval's centre.
    """
    def decide(capacitance):
        return macro.decide(capacitance, code, temperature, supply)
    start = 128 * unit if guess is None else guess
    return search.transition_at(decide, start, step, resolution, SEARCH_LIMIT)


def transitions(macro, code, unit, conditions, guess=None, step=2e-15, resolution=0.5e-15):
    """Transitions at several conditions in turn, each search starting from the last one found,
    since temperature and supply move the transition by a few fF."""
    found = []
    for temperature, supply in conditions:
        found.append(transition(macro, code, unit, temperature, supply, guess, step, resolution))
        guess = found[-1]
    return found
