"""make run and make trim."""

import sys

from dricap import setup as setups, trim
from dricap.arguments import read
from dricap.counting import CountingMacro
from dricap.macro import Macro
from dricap.ngspice import SimulationError


def trial_line(code, high, total):
    """One trial of the counted trim; decisions that disagree stop the trim, since the
    simulated comparator is silent and must decide every one alike."""
    print(f"trial code {code}: {high} of {total} decisions high, {'kept' if trim.kept(high, total) else 'dropped'}",
          flush=True)
    if 0 < high < total:
        raise ValueError(f"the {total} decisions at trial code {code} disagree ({high} high); "
                         "a silent transient must decide every one alike")


def residual(macro, code):
    """Sensor capacitance of the 127/128 transition at code, less 128 units, in fF."""
    unit = macro.unit_capacitance(trim.TRIM_TEMPERATURE, trim.TRIM_SUPPLY)
    edge = trim.transition(macro, code, unit, trim.TRIM_TEMPERATURE, trim.TRIM_SUPPLY)
    return (edge - 128 * unit) * 1e15


def main(argv=None):
    try:
        arguments, (temperature, supply, (sensor, second, diff), fixed) = read(
            sys.argv[1:] if argv is None else argv)
    except ValueError as error:
        print(error, file=sys.stderr)
        return 2
    try:
        setup = setups.from_arguments(arguments.corner, temperature, supply, arguments.folder)
        if arguments.command == "trim":
            macro = CountingMacro(setup)
            code = fixed
            if code is None:
                code, _ = trim.count_trim(lambda trial: trim.hold_count(macro, trial), trial_line)
            print(f"trim code {code}, residual {residual(macro, code):+.1f} fF at the 127/128 transition")
            return 0
        macro = Macro(setup)
        code = fixed if fixed is not None else trim.trim(macro)
        reading, _ = macro.convert(sensor, code, temperature, supply, second=second, diff=diff)
    except (SimulationError, ValueError) as error:
        print(f"dricap {arguments.command}: {error}", file=sys.stderr)
        return 2
    print(f"trim code {code}")
    print(reading)
    return 0


if __name__ == "__main__":
    sys.exit(main())
