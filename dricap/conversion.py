"""Conversion bench: trim at 27 C and 1.8 V, then five conversions at the corner's own conditions."""

import sys

from dricap import search, setup as setups, trim
from dricap.macro import Macro
from dricap.ngspice import SimulationError

SENSOR_UNITS = (20.1, 75.3, 130.5, 185.7, 239.9)
CURRENT_UNITS = 130.5


def main():
    try:
        setup = setups.from_signoff()
        macro = Macro(setup)
        unit = macro.unit_capacitance(setup.temperature, setup.supply)
        code = trim.trim(macro)
        errors, current = [], None
        for units in SENSOR_UNITS:
            reading, average = macro.convert(units * unit, code, setup.temperature, setup.supply)
            errors.append(search.code_error(reading, units * unit, unit))
            print(f"code_{units:g}".replace(".", "p") + f" = {reading}")
            if units == CURRENT_UNITS:
                current = average
    except (SimulationError, ValueError) as error:
        sys.exit(f"conversion: {error}")
    print(f"cu_ff = {unit * 1e15:.3f}")
    print(f"array_pf = {255 * unit * 1e12:.4f}")
    print(f"range_pf = {255.5 * unit * 1e12:.4f}")
    print(f"trim_code = {code}")
    print(f"idd_ua = {current * 1e6:.1f}")
    print(f"code_error_lsb = {abs(search.worst(errors)):.3f}")


if __name__ == "__main__":
    main()
