"""Offset bench: trim once at 27 C and 1.8 V, then the 127/128 transition at five conditions."""

import sys

from dricap import search, setup as setups, trim
from dricap.macro import Macro
from dricap.ngspice import SimulationError

CONDITIONS = ((27.0, 1.8), (-40.0, 1.62), (-40.0, 1.98), (125.0, 1.62), (125.0, 1.98))


def offsets(macro, code, unit):
    """Offsets in fF at the five conditions, at the trimmed code and at code 16.

    Each condition's trimmed search starts from the trimmed transition at 27 C
    and 1.8 V.  The search at code 16 starts from the trimmed transition at the
    same condition plus the correction last measured, scaled by the supply,
    since a correction constant in mV at vint is worth Cf/VDD in fF; before any
    was measured it starts (16 - code) nominal steps away.
    """
    trimmed, untrimmed = [], []
    correction, measured_at = (search.TRIM_NEUTRAL - code) * trim.NOMINAL_STEP, trim.TRIM_SUPPLY
    for temperature, supply in CONDITIONS:
        guess = trimmed[0] if trimmed else None
        edge = trim.transition(macro, code, unit, temperature, supply, guess, step=2e-15)
        trimmed.append(edge)
        if code == search.TRIM_NEUTRAL:
            continue
        step = 2e-15 if len(untrimmed) == 0 else 1e-15
        predicted = edge + correction * measured_at / supply
        untrimmed.append(trim.transition(macro, search.TRIM_NEUTRAL, unit, temperature, supply, predicted, step=step))
        correction, measured_at = untrimmed[-1] - edge, supply
    if code == search.TRIM_NEUTRAL:
        untrimmed = trimmed
    return [(edge - 128 * unit) * 1e15 for edge in trimmed], [(edge - 128 * unit) * 1e15 for edge in untrimmed]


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
        trimmed, untrimmed = offsets(macro, code, unit)
        lines = figures(code, trimmed, untrimmed)
    except (SimulationError, ValueError) as error:
        sys.exit(f"offset: {error}")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
