"""Array bench: the unit and the bank weights that the model takes, at the corner's own temperature and supply."""

import math
import sys

from dricap import setup as setups
from dricap.macro import Macro
from dricap.ngspice import SimulationError

CELLS = ("array",)
BANKS = 8


def weight_error(weights):
    """Worst |w_k - 2^k| over the banks, in units."""
    weights = [float(weight) for weight in weights]
    if len(weights) != BANKS:
        raise ValueError(f"need {BANKS} bank weights, got {len(weights)}")
    if not all(math.isfinite(weight) for weight in weights):
        raise ValueError(f"a bank weight is not finite: {weights}")
    return max(abs(weight - 2 ** bit) for bit, weight in enumerate(weights))


def weight_lines(weights):
    error = weight_error(weights)
    lines = [f"w{bit} = {float(weight):.4f}" for bit, weight in enumerate(weights)]
    return lines + [f"weight_error_units = {error:.4f}"]


def figures(macro, setup):
    """The bench's 'name = number' lines, one group as soon as it is measured."""
    unit = macro.unit_capacitance(setup.temperature, setup.supply)
    yield [f"cu_ff = {unit * 1e15:.3f}"]

    weights = macro.bank_capacitances(setup.temperature, setup.supply) / unit
    yield weight_lines(weights)


def main():
    try:
        setup = setups.from_signoff(CELLS)
        macro = Macro(setup)
        for lines in figures(macro, setup):
            print("\n".join(lines), flush=True)
    except (SimulationError, ValueError) as error:
        sys.exit(f"array: {error}")


if __name__ == "__main__":
    main()
