"""make model: the block simulations and conversions of the conversion bench at one corner,
the model's code error against the transistors, and its linearity over every code."""

import argparse
import dataclasses
import json
import sys
from pathlib import Path

import numpy as np

from dricap import conversion, differential, model, search, setup as setups, trim
from dricap.macro import Macro
from dricap.ngspice import SimulationError
from dricap.setup import ROOT


def name(corner, temperature, supply):
    """tt_27_1p8 or ss_m40_1p62."""
    return f"{corner}_{temperature:g}_{supply:g}".replace(".", "p").replace("-", "m")


def linearity_table(result):
    """One line for each transition: code, input in fF, DNL of the code below it and INL."""
    lines = ["code  transition_ff     dnl     inl"]
    for index, (edge, inl) in enumerate(zip(result["transitions_ff"], result["inl"])):
        # code 0 runs from minus infinity, so it has no width
        dnl = f"{result['dnl'][index - 1]:+6.3f}" if index else "     -"
        lines.append(f"{index + 1:4d}  {edge:13.3f}  {dnl}  {inl:+6.3f}")
    return lines


def mismatch_header(header, seed):
    """The corner's header with mismatch switched on and its own seed."""
    for old in (".param MC_MM_SWITCH=0", ".option seed=1"):
        if old not in header:
            raise ValueError(f"the model header has no '{old}' to turn into a mismatch sample")
    return header.replace(".param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1").replace(
        ".option seed=1", f".option seed={seed}")


def array_samples(macro, setup, parameters, count):
    """Linearity of fixed-seed mismatch samples of the array: each sample's bank weights
    and unit, with the offset, noise and settling of the nominal run."""
    nominal = setup.header
    results = []
    try:
        for seed in range(1, count + 1):
            setup.header = mismatch_header(nominal, seed)
            banks = macro.bank_capacitances(setup.temperature, setup.supply)
            unit = banks.sum() / (model.CODES - 1)
            sample = dataclasses.replace(parameters, weights=[float(w) for w in banks / unit], unit_ff=unit * 1e15)
            results.append(model.linearity(sample, setup.temperature, setup.supply))
    finally:
        setup.header = nominal
    return results


def worst(values):
    index = int(np.argmax(np.abs(values)))
    return values[index], index + 1


def main(argv=None):
    parser = argparse.ArgumentParser(prog="make model")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float, default=27.0)
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--samples", type=int, default=32)
    arguments = parser.parse_args(argv)
    run = name(arguments.corner, arguments.temp, arguments.vdd)
    folder = ROOT / "build" / "model"
    try:
        setup = setups.from_arguments(arguments.corner, arguments.temp, arguments.vdd, folder / run)
        source = "extracted core" if setups.EXTRACTED_CORE.exists() else "schematic core"
        macro = Macro(setup)
        unit = macro.unit_capacitance(setup.temperature, setup.supply)
        code = trim.trim(macro)
        codes, current = conversion.conversions(macro, setup, unit, code)
        parameters = conversion.fit(macro, setup, unit, code)
        diff_codes, _ = differential.conversions(macro, setup, unit, code)
        parameters = differential.extend(macro, setup, unit, code, parameters)
        parameters.source = f"make model CORNER={arguments.corner} TEMP={arguments.temp:g} VDD={arguments.vdd:g}, {source}"
        lines = conversion.model_lines(parameters, codes, setup)
        lines += differential.model_lines(parameters, diff_codes, unit, setup)
        result = model.linearity(parameters, setup.temperature, setup.supply)
        common = differential.PAIR_UNITS / 2 * parameters.unit_ff
        diff_result = model.diff_linearity(parameters, setup.temperature, setup.supply, common)
        samples = array_samples(macro, setup, parameters, arguments.samples)
    except (SimulationError, ValueError) as error:
        print(f"make model: {error}", file=sys.stderr)
        return 2

    parameters.dump(folder / f"{run}.json")
    table = linearity_table(result)
    (folder / f"{run}_linearity.txt").write_text("\n".join(table) + "\n")
    sensor = np.array(conversion.SENSOR_UNITS) * unit
    errors = [search.code_error(reading, value, unit) for reading, value in zip(codes, sensor)]
    print(f"{arguments.corner}, {arguments.temp:g} C, {arguments.vdd:g} V, {source}")
    print(f"transistor codes {' '.join(str(c) for c in codes)}, worst code error {abs(search.worst(errors)):.2f} LSB, "
          f"supply current {current * 1e6:.1f} uA")
    print(f"cu_ff = {unit * 1e15:.3f}")
    print(f"trim_code = {code}")
    print("\n".join(lines))
    flips = model.code_spread(parameters, sensor * 1e15, setup.temperature, setup.supply).max(axis=0)
    print("noise: the likeliest decision to flip in each noiseless model conversion, "
          + ", ".join(f"{units:g} Cu {probability:.1%}" for units, probability in zip(conversion.SENSOR_UNITS, flips)))
    print("\n".join(table))
    dnl, dnl_code = worst(result["dnl"])
    inl, inl_code = worst(result["inl"])
    print(f"nominal array: dnl worst {dnl:+.3f} LSB at code {dnl_code}, inl worst {inl:+.3f} LSB at transition {inl_code}, "
          f"offset {result['offset_lsb']:+.3f} LSB, gain error {result['gain_error'] * 100:+.3f} %")
    dnl, dnl_code = worst(diff_result["dnl"])
    inl, inl_code = worst(diff_result["inl"])
    print(f"differential transistor codes {' '.join(str(c) for c in diff_codes)} at "
          f"{', '.join(f'{units:+g}' for units in differential.DIFFERENCE_UNITS)} Cu, C1 + C2 = "
          f"{differential.PAIR_UNITS} Cu")
    print(f"differential, nominal array: dnl worst {dnl:+.3f} LSB at code {dnl_code}, inl worst {inl:+.3f} LSB "
          f"at transition {inl_code}, offset {diff_result['offset_lsb']:+.3f} LSB, "
          f"gain error {diff_result['gain_error'] * 100:+.3f} %")
    (folder / f"{run}_diff_linearity.txt").write_text("\n".join(linearity_table(diff_result)) + "\n")
    print(f"{len(samples)} mismatch samples of the array (seeds 1 to {len(samples)}):")
    for seed, sample in enumerate(samples, start=1):
        dnl, dnl_code = worst(sample["dnl"])
        inl, inl_code = worst(sample["inl"])
        print(f"  seed {seed:2d}: dnl worst {dnl:+.3f} LSB at code {dnl_code}, inl worst {inl:+.3f} LSB at transition {inl_code}")
    if samples:
        dnl = np.array([sample["dnl"] for sample in samples])
        inl = np.array([sample["inl"] for sample in samples])
        print(f"over the samples: dnl {dnl.min():+.3f} to {dnl.max():+.3f} LSB, inl {inl.min():+.3f} to {inl.max():+.3f} LSB")
        envelope = {"seeds": len(samples), "dnl_min": dnl.min(axis=0).tolist(), "dnl_max": dnl.max(axis=0).tolist(),
                    "inl_min": inl.min(axis=0).tolist(), "inl_max": inl.max(axis=0).tolist()}
        (folder / f"{run}_samples.json").write_text(json.dumps(envelope))
    print(f"parameters in {folder / (run + '.json')}, linearity in {folder / (run + '_linearity.txt')}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
