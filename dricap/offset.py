"""Offset bench: trim once at 27 C and 1.8 V, then the 127/128 transition at five conditions."""

import sys

from dricap import search, setup as setups, trim
from dricap.macro import Macro
from dricap.ngspice import SimulationError

CONDITIONS = ((27.0, 1.8), (-40.0, 1.62), (-40.0, 1.98), (125.0, 1.62), (125.0, 1.98))


def offsets(macro, code, unit):
    """Offsets in fF at the five conditions."""
    return [(edge - 128 * unit) * 1e15 for edge in trim.transitions(macro, code, unit, CONDITIONS)]


def condition_name(temperature, supply):
    """27c_1p8v or m40c_1p62v, since a figure's name holds neither '-' nor '.'."""
    sign = "m" if temperature < 0 else ""
    return f"{sign}{abs(temperature):g}c_{supply:g}v".replace(".", "p")


def figures(code, trimmed, untrimmed):
    """The bench's 'name = number' lines."""
    if len(trimmed) != len(CONDITIONS) or len(untrimmed) != len(CONDITIONS):
        raise ValueError(f"need an offset at each of the {len(CONDITIONS)} conditions")
    lines = [f"trim_code = {code}",
             f"offset_ff = {search.worst(trimmed):.2f}",
             f"offset_untrimmed_ff = {search.worst(untrimmed):.2f}"]
    for (temperature, supply), value in zip(CONDITIONS, trimmed):
        lines.append(f"offset_{condition_name(temperature, supply)}_ff = {value:.2f}")
    for (temperature, supply), value in zip(CONDITIONS, untrimmed):
        lines.append(f"offset_untrimmed_{condition_name(temperature, supply)}_ff = {value:.2f}")
    return lines


def main():
    try:
        setup = setups.from_signoff()
        macro = Macro(setup)
        unit = macro.unit_capacitance(trim.TRIM_TEMPERATURE, trim.TRIM_SUPPLY)
        code = trim.trim(macro)
        trimmed = offsets(macro, code, unit)
        # at the neutral code the trimmed searches have already measured it
        untrimmed = trimmed if code == search.TRIM_NEUTRAL else offsets(macro, search.TRIM_NEUTRAL, unit)
        lines = figures(code, trimmed, untrimmed)
    except (SimulationError, ValueError) as error:
        sys.exit(f"offset: {error}")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
