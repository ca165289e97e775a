"""Production trim: the comparator's threshold is set on a zero-charge decision.

With hold asserted neither EXC nor any bit plate moves, so the decision sees
the comparator and integrator offsets alone, whatever the sensor and the
array's unit are.  The kit capacitor stays connected as it is on the tester.
"""

from dricap import search

TRIM_TEMPERATURE = 27.0
TRIM_SUPPLY = 1.8
KIT_CAPACITOR = 3.2e-12
NOMINAL_STEP = 2.9e-15
SEARCH_LIMIT = 800e-15


def trim(macro):
    def decide(code):
        return macro.decide(KIT_CAPACITOR, code, TRIM_TEMPERATURE, TRIM_SUPPLY, hold=True)
    return search.trim_search(decide)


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
