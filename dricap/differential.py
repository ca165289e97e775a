"""Differential bench: trim as in single mode, then five conversions of a bridged pair with DIFF
high, and the model's differential mode from block runs at the same corner against them."""

import dataclasses
import sys

import numpy as np

from dricap import blocks, conversion, model, search, setup as setups, trim
from dricap.macro import Macro
from dricap.ngspice import SimulationError

DIFFERENCE_UNITS = (-119.7, -60.3, 0.5, 60.7, 119.9)
PAIR_UNITS = 256
CURRENT_UNITS = 0.5
FULL_SCALE_UNITS = 128
SETTLING_UNITS = 127


def pair(difference, common):
    """C1 and C2 of a bridged pair with C1 - C2 = difference and C1 + C2 = 2 common."""
    first, second = common + difference / 2, common - difference / 2
    if first < 0 or second < 0:
        raise ValueError(f"a difference of {difference:g} F needs a negative capacitor at a common mode of {common:g} F")
    return first, second


def code_error(code, difference, unit):
    """Error of a differential reading in steps, the code's centre less 128 + (C1 - C2)/Cu."""
    return search.code_error(code, FULL_SCALE_UNITS * unit + difference, unit)


def conversions(macro, setup, unit, code):
    """Codes at the five differences with C1 + C2 = 256 Cu, and the supply current at +0.5 Cu."""
    codes, current = [], None
    for units in DIFFERENCE_UNITS:
        first, second = pair(units * unit, PAIR_UNITS / 2 * unit)
        reading, average = macro.convert(first, code, setup.temperature, setup.supply, second=second, diff=True)
        codes.append(reading)
        if units == CURRENT_UNITS:
            current = average
    return codes, current


def transition(macro, code, temperature, supply, common, guess=0.0, step=2e-15, resolution=0.5e-15):
    """C1 - C2 of the 127/128 transition with DIFF high at a common mode, on the MSB decision.

    The search widens from guess until the decision turns and ends on an interval of
    resolution whose ends were decided one each way; it returns that interval's centre.
    """
    def decide(difference):
        first, second = pair(difference, common)
        return macro.decide(first, code, temperature, supply, second=second, diff=True)
    return search.transition_at(decide, guess, step, resolution, trim.SEARCH_LIMIT)


def diff_figures(macro, setup, unit, code):
    """The mode's own parameters from their block runs: bank 7's inverted charge and EXCN's
    ratio from the pair drive, and q_d at C1 + C2 = 256 Cu at the corner's conditions."""
    bank7, exc, excn, _, _ = macro.pair_drive(setup.temperature, setup.supply)
    offset = transition(macro, code, setup.temperature, setup.supply, PAIR_UNITS / 2 * unit)
    return {"msb_inverted": -bank7 / (setup.supply * unit), "excn_ratio": excn / -exc,
            "diff_offset_ff": {model.condition(setup.temperature, setup.supply): offset * 1e15}}


def extend(macro, setup, unit, code, parameters):
    """The conversion bench's model, whose settling run gives the differential residual too,
    with the mode's own parameters added."""
    return dataclasses.replace(parameters, **diff_figures(macro, setup, unit, code))


def fit(macro, setup, unit, code):
    """The model for the mode alone. The single mode's offset, trim step and noise are the
    conversion bench's work and the agreement uses none of them, so they stay unmeasured."""
    weights = macro.bank_capacitances(setup.temperature, setup.supply) / unit
    delay = blocks.drv_to_strobe(setup, setup.temperature, setup.supply)
    residual, residual_diff = blocks.settling_residuals(setup, setup.temperature, setup.supply, delay)
    return model.Parameters(
        corner=setup.name, unit_ff=unit * 1e15, weights=[float(w) for w in weights], offset_ff={},
        trim_code=code, trim_step_ff=None, noise_ff=None, decision_noise_ff=None, settling=residual,
        diff_settling=residual_diff, source=f"differential bench, {setup.name}, {setup.temperature:g} C, "
        f"{setup.supply:g} V", **diff_figures(macro, setup, unit, code))


def model_lines(parameters, codes, unit, setup):
    """The mode's parameters and the model's agreement with the transistor codes."""
    first, second = zip(*(pair(units * unit, PAIR_UNITS / 2 * unit) for units in DIFFERENCE_UNITS))
    difference, predicted = model.agreement_diff(parameters, np.array(first) * 1e15, np.array(second) * 1e15,
                                                 codes, setup.temperature, setup.supply)
    lines = [f"w7_inverted = {parameters.msb_inverted:.4f}",
             f"excn_ratio = {parameters.excn_ratio:.5f}",
             f"diff_offset_ff = {parameters.diff_offset(setup.temperature, setup.supply):.2f}",
             f"diff_settling_residual = {parameters.diff_settling:.2e}",
             f"diff_strobe_error_ff = {abs(parameters.diff_settling) * SETTLING_UNITS * parameters.unit_ff:.3f}"]
    lines += [f"{conversion.figure_name('model_code', units)} = {reading}"
              for units, reading in zip(DIFFERENCE_UNITS, predicted)]
    lines.append(f"model_error_lsb = {difference:.3f}")
    return lines


def main():
    try:
        setup = setups.from_signoff()
        macro = Macro(setup)
        unit = macro.unit_capacitance(setup.temperature, setup.supply)
        code = trim.trim(macro)
        codes, current = conversions(macro, setup, unit, code)
        errors = [code_error(reading, units * unit, unit) for reading, units in zip(codes, DIFFERENCE_UNITS)]
    except (SimulationError, ValueError) as error:
        sys.exit(f"differential: {error}")
    for units, reading in zip(DIFFERENCE_UNITS, codes):
        print(f"{conversion.figure_name('code', units)} = {reading}")
    print(f"cu_ff = {unit * 1e15:.3f}")
    print(f"range_low_pf = {-FULL_SCALE_UNITS * unit * 1e12:.4f}")
    print(f"range_high_pf = {(FULL_SCALE_UNITS - 0.5) * unit * 1e12:.4f}")
    print(f"trim_code = {code}")
    print(f"idd_ua = {current * 1e6:.1f}")
    print(f"code_error_lsb = {abs(search.worst(errors)):.3f}", flush=True)

    try:
        parameters = fit(macro, setup, unit, code)
        parameters.dump(setup.folder / "model.json")
        lines = model_lines(parameters, codes, unit, setup)
    except (SimulationError, ValueError) as error:
        sys.exit(f"differential: the model: {error}")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
