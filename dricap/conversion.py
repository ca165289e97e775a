"""Conversion bench: trim at 27 C and 1.8 V, five conversions at the corner's own conditions,
then the model from block simulations at the same corner, against those conversions."""

import sys

import numpy as np

from dricap import blocks, model, search, setup as setups, trim
from dricap.macro import Macro
from dricap.ngspice import SimulationError

SENSOR_UNITS = (20.1, 75.3, 130.5, 185.7, 239.9)
CURRENT_UNITS = 130.5
RESOLUTION = 0.25e-15


def figure_name(prefix, units):
    """code_20p1 or code_m119p7, since a figure's name holds neither '-' nor '.'."""
    sign = "m" if units < 0 else ""
    return f"{prefix}_{sign}{abs(units):g}".replace(".", "p")


def conversions(macro, setup, unit, code):
    """Codes at the five sensor values and the supply current at the middle one."""
    codes, current = [], None
    for units in SENSOR_UNITS:
        reading, average = macro.convert(units * unit, code, setup.temperature, setup.supply)
        codes.append(reading)
        if units == CURRENT_UNITS:
            current = average
    return codes, current


def offsets(macro, setup, unit, code, msb):
    """q_os in fF at the trim condition and at the corner's own: the MSB decision's transition
    less the MSB bank's own capacitance."""
    conditions = [(trim.TRIM_TEMPERATURE, trim.TRIM_SUPPLY)]
    if (setup.temperature, setup.supply) != conditions[0]:
        conditions.append((setup.temperature, setup.supply))
    edges = trim.transitions(macro, code, unit, conditions, msb, 2e-15, RESOLUTION)
    found = {model.condition(*condition): (edge - msb) * 1e15 for condition, edge in zip(conditions, edges)}
    return found, edges[0]


def trim_step(macro, unit, code, edge):
    """Shift of the transition for one trim code at the trim condition, in fF."""
    neighbour = code + 1 if code < 31 else code - 1
    other = trim.transition(macro, neighbour, unit, trim.TRIM_TEMPERATURE, trim.TRIM_SUPPLY,
                            edge + (neighbour - code) * trim.NOMINAL_STEP, 1e-15, RESOLUTION)
    return (other - edge) * 1e15 / (neighbour - code)


def fit(macro, setup, unit, code):
    """The model's parameters, each from its own block simulation."""
    weights = macro.bank_capacitances(setup.temperature, setup.supply) / unit
    offset, edge = offsets(macro, setup, unit, code, weights[7] * unit)
    step = trim_step(macro, unit, code, edge)
    noise, decision = blocks.noise(setup, setup.temperature, setup.supply)
    delay = blocks.drv_to_strobe(setup, setup.temperature, setup.supply)
    residual, residual_diff = blocks.settling_residuals(setup, setup.temperature, setup.supply, delay)
    return model.Parameters(
        corner=setup.name, unit_ff=unit * 1e15, weights=[float(w) for w in weights],
        offset_ff=offset, trim_code=code, trim_step_ff=step, noise_ff=noise, decision_noise_ff=decision,
        settling=residual, diff_settling=residual_diff,
        source=f"conversion bench, {setup.name}, {setup.temperature:g} C, {setup.supply:g} V")


def model_lines(parameters, codes, setup):
    """The model's parameters and its agreement with the transistor codes."""
    sensor = np.array(SENSOR_UNITS) * parameters.unit_ff
    difference, predicted = model.agreement(parameters, sensor, codes, setup.temperature, setup.supply)
    lines = [f"w{bit} = {weight:.4f}" for bit, weight in enumerate(parameters.weights)]
    lines += [f"offset_ff = {parameters.offset(setup.temperature, setup.supply):.2f}",
              f"offset_trim_ff = {parameters.offset(trim.TRIM_TEMPERATURE, trim.TRIM_SUPPLY):.2f}",
              f"trim_step_ff = {parameters.trim_step_ff:.2f}",
              f"noise_ff = {parameters.noise_ff:.2f}",
              f"decision_noise_ff = {parameters.decision_noise_ff:.2f}",
              f"settling_residual = {parameters.settling:.2e}"]
    lines += [f"{figure_name('model_code', units)} = {code}" for units, code in zip(SENSOR_UNITS, predicted)]
    lines.append(f"model_error_lsb = {difference:.3f}")
    return lines


def main():
    try:
        setup = setups.from_signoff()
        macro = Macro(setup)
        unit = macro.unit_capacitance(setup.temperature, setup.supply)
        code = trim.trim(macro)
        codes, current = conversions(macro, setup, unit, code)
        errors = [search.code_error(reading, units * unit, unit) for reading, units in zip(codes, SENSOR_UNITS)]
    except (SimulationError, ValueError) as error:
        sys.exit(f"conversion: {error}")
    for units, reading in zip(SENSOR_UNITS, codes):
        print(f"{figure_name('code', units)} = {reading}")
    print(f"cu_ff = {unit * 1e15:.3f}")
    print(f"array_pf = {255 * unit * 1e12:.4f}")
    print(f"range_pf = {255.5 * unit * 1e12:.4f}")
    print(f"trim_code = {code}")
    print(f"idd_ua = {current * 1e6:.1f}")
    print(f"code_error_lsb = {abs(search.worst(errors)):.3f}", flush=True)

    try:
        parameters = fit(macro, setup, unit, code)
        parameters.dump(setup.folder / "model.json")
        lines = model_lines(parameters, codes, setup)
    except (SimulationError, ValueError) as error:
        sys.exit(f"conversion: the model: {error}")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
