"""Differential offset bench: trim once at 27 C and 1.8 V, then the 127/128 transition in C1 - C2
at five conditions, the single mode's beside it at 27 C and 1.8 V, and the common-mode shift at
the corner's own temperature and supply."""

import sys

from dricap import differential, offset, search, setup as setups, trim
from dricap.macro import Macro
from dricap.ngspice import SimulationError

COMMON = 3.2e-12
COMMON_LOW = 0.5e-12
COMMON_HIGH = 6e-12


def offsets(macro, code):
    """Transitions in C1 - C2, in F, at the five conditions; each search starts from the last."""
    found, guess = [], 0.0
    for temperature, supply in offset.CONDITIONS:
        found.append(differential.transition(macro, code, temperature, supply, COMMON, guess))
        guess = found[-1]
    return found


def common_mode(macro, code, temperature, supply, guess):
    """Transitions in C1 - C2 at one condition with C1 = C2 near 0.5 pF and near 6 pF."""
    return [differential.transition(macro, code, temperature, supply, common, guess, step=1e-15, resolution=0.25e-15)
            for common in (COMMON_LOW, COMMON_HIGH)]


def offset_lines(code, trimmed):
    """Trim code and the offsets in fF from the transitions in F at the five conditions."""
    if len(trimmed) != len(offset.CONDITIONS):
        raise ValueError(f"need a transition at each of the {len(offset.CONDITIONS)} conditions")
    values = [edge * 1e15 for edge in trimmed]
    lines = [f"trim_code = {code}", f"offset_ff = {search.worst(values):.2f}"]
    for (temperature, supply), value in zip(offset.CONDITIONS, values):
        lines.append(f"offset_{offset.condition_name(temperature, supply)}_ff = {value:.2f}")
    return lines


def mode_lines(differential_edge, single_offset):
    """Both modes' offsets at 27 C and 1.8 V, in F, and the differential less the single."""
    return [f"single_offset_27c_1p8v_ff = {single_offset * 1e15:.2f}",
            f"mode_difference_ff = {(differential_edge - single_offset) * 1e15:.2f}"]


def common_lines(low, high):
    """Transitions in F near 0.5 pF and 6 pF of common mode, and the shift between them."""
    return [f"offset_common_0p5pf_ff = {low * 1e15:.2f}",
            f"offset_common_6pf_ff = {high * 1e15:.2f}",
            f"common_mode_ff = {abs(high - low) * 1e15:.2f}"]


def main():
    try:
        setup = setups.from_signoff()
        macro = Macro(setup)
        unit = macro.unit_capacitance(trim.TRIM_TEMPERATURE, trim.TRIM_SUPPLY)
        code = trim.trim(macro)
        trimmed = offsets(macro, code)
        print("\n".join(offset_lines(code, trimmed)), flush=True)

        single = trim.transition(macro, code, unit, trim.TRIM_TEMPERATURE, trim.TRIM_SUPPLY) - 128 * unit
        print("\n".join(mode_lines(trimmed[0], single)), flush=True)

        # at the corner's own condition, where the reset's settling is slowest
        guess = trimmed[offset.CONDITIONS.index((setup.temperature, setup.supply))] \
            if (setup.temperature, setup.supply) in offset.CONDITIONS else trimmed[0]
        low, high = common_mode(macro, code, setup.temperature, setup.supply, guess)
        print("\n".join(common_lines(low, high)))
    except (SimulationError, ValueError) as error:
        sys.exit(f"diff_offset: {error}")


if __name__ == "__main__":
    main()
