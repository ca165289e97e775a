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


def pair_lines(unit, supply, bank7, exc, excn, idle, skew):
    """DIFF mode's figures from the charges of pair_drive, each rising plate positive.

    w7_inverted is the charge bank 7 moves as it falls, excn_ratio EXCN's charge over
    the opposite of EXC's into the same load, so both are positive when the mode is right.
    """
    if not unit > 0 or not supply > 0:
        raise ValueError("the unit and the supply must be positive")
    if not exc < 0:
        raise ValueError(f"EXC moved {exc:g} C into its load on drv's rise, not a fall")
    units = [-bank7, exc, excn, idle]
    units = [charge / (supply * unit) for charge in units]
    inverted, exc_units, excn_units, idle_units = units
    error = max(abs(inverted - 2 ** (BANKS - 1)), abs(excn_units + exc_units), abs(idle_units))
    return [f"w7_inverted = {inverted:.4f}",
            f"exc_units = {exc_units:.3f}",
            f"excn_units = {excn_units:.3f}",
            f"excn_ratio = {excn / -exc:.5f}",
            f"excn_single_units = {idle_units:.4f}",
            f"diff_error_units = {error:.4f}",
            f"excn_skew_ns = {skew * 1e9:.3f}"]


def figures(macro, setup):
    """The bench's 'name = number' lines, one group as soon as it is measured."""
    unit = macro.unit_capacitance(setup.temperature, setup.supply)
    yield [f"cu_ff = {unit * 1e15:.3f}"]

    weights = macro.bank_capacitances(setup.temperature, setup.supply) / unit
    yield weight_lines(weights)

    yield pair_lines(unit, setup.supply, *macro.pair_drive(setup.temperature, setup.supply))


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
