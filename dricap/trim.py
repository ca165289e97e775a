"""Production trim: the comparator's threshold is set on a zero-charge decision.

With hold asserted neither EXC nor any bit plate moves, so the decision sees
the comparator and integrator offsets alone, whatever the sensor and the
array's unit are.  The kit capacitor stays connected as it is on the tester.
"""

from dricap import search

TRIM_TEMPERATURE = 27.0
TRIM_SUPPLY = 1.8
KIT_CAPACITOR = 3.2e-12


def trim(macro):
    def decide(code):
        return macro.decide(KIT_CAPACITOR, code, TRIM_TEMPERATURE, TRIM_SUPPLY, hold=True)
    return search.trim_search(decide)


def transition(macro, code, unit, temperature, supply, guess=None, half_width=16e-15,
               limit=800e-15, resolution=0.5e-15):
    """Sensor capacitance of the 127/128 transition at one condition: a window about
    guess (128 units when none) that widens until it holds the transition, then
    bisection on the MSB decision to resolution."""
    def decide(capacitance):
        return macro.decide(capacitance, code, temperature, supply)
    start = 128 * unit if guess is None else guess
    return search.bracket_transition(decide, start, half_width, limit, resolution)


def transitions(macro, code, unit, conditions, guess=None, half_width=16e-15, resolution=0.5e-15):
    """Transitions at several conditions in turn; each search after the first starts from
    the last transition with a 4 fF window, since temperature and supply move it by a few fF."""
    found = []
    for temperature, supply in conditions:
        found.append(transition(macro, code, unit, temperature, supply, guess, half_width, resolution=resolution))
        guess, half_width = found[-1], 4e-15
    return found
