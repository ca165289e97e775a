"""Offset bench: trim once at 27 C and 1.8 V, then the 127/128 transition at five conditions."""

import sys

from dricap import search, setup as setups, trim
from dricap.macro import Macro
from dricap.ngspice import SimulationError

CONDITIONS = ((27.0, 1.8), (-40.0, 1.62), (-40.0, 1.98), (125.0, 1.62), (125.0, 1.98))


def offsets(macro, code, unit):
    """Offsets in fF at the five conditions; each search starts from the last transition,
    since temperature and supply move it by a few fF."""
    found, guess, half_width = [], None, 16e-15
    for temperature, supply in CONDITIONS:
        capacitance = trim.transition(macro, code, unit, temperature, supply, guess, half_width)
        found.append((capacitance - 128 * unit) * 1e15)
        guess, half_width = capacitance, 4e-15
    return found


def main():
    try:
        setup = setups.from_signoff()
        macro = Macro(setup)
        unit = macro.unit_capacitance(trim.TRIM_TEMPERATURE, trim.TRIM_SUPPLY)
        code = trim.trim(macro)
        trimmed = offsets(macro, code, unit)
        # at the neutral code the trimmed searches have already measured it
        untrimmed = trimmed if code == search.TRIM_NEUTRAL else offsets(macro, search.TRIM_NEUTRAL, unit)
    except (SimulationError, ValueError) as error:
        sys.exit(f"offset: {error}")
    for (temperature, supply), value in zip(CONDITIONS, trimmed):
        print(f"offset at {temperature:g} C and {supply:g} V is {value:.2f} fF")
    print(f"trim_code = {code}")
    print(f"offset_ff = {search.worst(trimmed):.2f}")
    print(f"offset_untrimmed_ff = {search.worst(untrimmed):.2f}")


if __name__ == "__main__":
    main()
