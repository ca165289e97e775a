"""Logic bench: the SAR in Icarus against the model's front end at typical, in both modes, and its reset test."""

import argparse
import math
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

from dricap import model
from dricap.setup import ROOT

FIGURES = ("failures", "conversions", "unknown_outputs")
PARAMETERS = ROOT / "benches" / "model_typical.json"
TABLE = ROOT / "build" / "sar" / "stimuli.txt"
RTL = ROOT / "rtl" / "sar.sv"
BENCH = ROOT / "benches" / "sar_tb.sv"
CORNER = "tt"
TEMPERATURE = 27.0
SUPPLY = 1.8
SEED = 1
NEAR = 200
SPREAD_FF = 1.0

# DIFF stimuli
NEAR_DIFF = 100
CENTRE_COMMON_FF = 3200.0
COMMON_FF = np.linspace(500.0, 6000.0, 12)
SENSOR_MAX_FF = 6400.0

# the bench recomputes each decision in its own real arithmetic, so every
# stimulus keeps this much charge from a decision threshold to avoid a tie
# that Verilog and Python could break differently
GUARD_FF = 0.01


def load(path=PARAMETERS):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no model parameters at {path}; make model CORNER={CORNER} writes them")
    parameters = model.Parameters.load(path)
    if parameters.corner != CORNER:
        raise ValueError(f"{path} holds the model at {parameters.corner!r}, not {CORNER}")
    key = model.condition(TEMPERATURE, SUPPLY)
    if not isinstance(parameters.offset_ff, dict) or key not in parameters.offset_ff:
        raise ValueError(f"{path} holds no offset at {key}")
    numbers = [parameters.unit_ff, parameters.settling, *parameters.weights, parameters.offset_ff[key]]
    if not all(isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
               for value in numbers):
        raise ValueError(f"{path} holds a unit, weight, settling or offset that is not a finite number")

    missing = parameters.diff_missing()
    if missing:
        raise ValueError(f"{path} lacks the DIFF mode's {', '.join(missing)}, "
                         "so the DIFF conversions cannot be checked")
    if key not in parameters.diff_offset_ff:
        raise ValueError(f"{path} holds no DIFF offset at {key}")
    return parameters


def margins(parameters, sensor_ff):
    """Smallest |charge| over the decisions of each noiseless conversion, in fF."""
    found, _ = model.margins(parameters, sensor_ff, TEMPERATURE, SUPPLY)
    return np.abs(found).min(axis=0)


def clear(parameters, sensor_ff):
    """Sensor values moved up in steps of 3 guards until no decision lies within a guard."""
    sensor_ff = np.array(sensor_ff, dtype=float)
    for _ in range(20):
        close = margins(parameters, sensor_ff) < GUARD_FF
        if not close.any():
            return sensor_ff
        sensor_ff[close] += 3 * GUARD_FF
    raise ValueError("cannot place a stimulus clear of the model's transitions")


def stimuli(parameters):
    """Sensor values in fF and the model's codes: every code's centre, then values near transitions."""
    centres = clear(parameters, (np.arange(model.CODES) + 0.5) * parameters.unit_ff)

    edges = model.transitions(parameters, TEMPERATURE, SUPPLY)
    rng = np.random.default_rng(SEED)
    near = []
    while len(near) < NEAR:
        edge = rng.choice(edges)
        distance = rng.uniform(2 * GUARD_FF, SPREAD_FF) * rng.choice((-1.0, 1.0))
        value = edge + distance
        if margins(parameters, [value])[0] >= GUARD_FF:
            near.append(value)

    sensor = np.concatenate((centres, near))
    return sensor, model.convert(parameters, sensor, TEMPERATURE, SUPPLY)


def diff_margins(parameters, c1_ff, c2_ff):
    """Smallest |charge| over the decisions of each noiseless DIFF conversion, in fF."""
    found, _ = model.diff_margins(parameters, c1_ff, c2_ff, TEMPERATURE, SUPPLY)
    return np.abs(found).min(axis=0)


def clear_diff(parameters, c1_ff, c2_ff):
    """Pairs moved up in C1 - C2 in steps of 3 guards, at the same C1 + C2, until clear of every decision."""
    c1_ff, c2_ff = np.array(c1_ff, dtype=float), np.array(c2_ff, dtype=float)
    for _ in range(20):
        close = diff_margins(parameters, c1_ff, c2_ff) < GUARD_FF
        if not close.any():
            return c1_ff, c2_ff
        c1_ff[close] += 1.5 * GUARD_FF
        c2_ff[close] -= 1.5 * GUARD_FF
    raise ValueError("cannot place a DIFF stimulus clear of the model's transitions")


def diff_stimuli(parameters):
    """C1 and C2 in fF and the model's DIFF codes: every code's centre in C1 - C2, then pairs near transitions."""
    difference = (np.arange(model.CODES) - model.MIDSCALE + 0.5) * parameters.unit_ff
    first, second = clear_diff(parameters, CENTRE_COMMON_FF + difference / 2, CENTRE_COMMON_FF - difference / 2)

    rng = np.random.default_rng(SEED)
    edges = [model.diff_transitions(parameters, TEMPERATURE, SUPPLY, common) for common in COMMON_FF]
    near = []
    while len(near) < NEAR_DIFF:
        index = rng.integers(len(COMMON_FF))
        common = COMMON_FF[index]
        reach = 2 * min(common, SENSOR_MAX_FF - common) - 2 * SPREAD_FF
        reachable = edges[index][np.abs(edges[index]) < reach]
        if not reachable.size:
            raise ValueError(f"no DIFF transition lies within reach of C1 + C2 = {2 * common:g} fF")
        edge = rng.choice(reachable)
        distance = rng.uniform(2 * GUARD_FF, SPREAD_FF) * rng.choice((-1.0, 1.0))
        pair = common + (edge + distance) / 2, common - (edge + distance) / 2
        if diff_margins(parameters, *pair) >= GUARD_FF:
            near.append(pair)

    first = np.concatenate((first, [pair[0] for pair in near]))
    second = np.concatenate((second, [pair[1] for pair in near]))
    if not (np.all((first >= 0) & (first <= SENSOR_MAX_FF)) and np.all((second >= 0) & (second <= SENSOR_MAX_FF))):
        raise ValueError(f"a DIFF stimulus lies outside 0 to {SENSOR_MAX_FF:g} fF")
    return first, second, model.convert_diff(parameters, first, second, TEMPERATURE, SUPPLY)


def write(parameters, single, differential, path=TABLE):
    """Plain text for $fscanf.

    The single-mode section holds the bank charges, settling residual, offset,
    count, then a sensor value and code a line.  The DIFF section follows with
    bank 7's inverted charge, EXCN's ratio, settling residual, offset, count,
    then C1, C2 and code a line.
    """
    sensor_ff, codes = single
    first_ff, second_ff, diff_codes = differential
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    banks = [w * parameters.unit_ff for w in parameters.weights]
    lines = [" ".join(f"{charge:.17g}" for charge in banks),
             f"{parameters.settling:.17g}",
             f"{parameters.offset(TEMPERATURE, SUPPLY):.17g}",
             str(len(sensor_ff))]
    lines += [f"{value:.17g} {int(code)}" for value, code in zip(sensor_ff, codes)]

    lines += [f"{parameters.msb_inverted * parameters.unit_ff:.17g}",
              f"{parameters.excn_ratio:.17g}",
              f"{parameters.diff_settling:.17g}",
              f"{parameters.diff_offset(TEMPERATURE, SUPPLY):.17g}",
              str(len(first_ff))]
    lines += [f"{first:.17g} {second:.17g} {int(code)}" for first, second, code in zip(first_ff, second_ff, diff_codes)]
    path.write_text("\n".join(lines) + "\n")
    return path


def simulate(table, rtl=RTL, bench=BENCH):
    """The figures the bench prints, and its other lines."""
    with tempfile.TemporaryDirectory() as folder:
        image = Path(folder) / "sar_tb.vvp"
        try:
            subprocess.run(["iverilog", "-g2012", "-o", str(image), str(rtl), str(bench)],
                           check=True, timeout=120)
            result = subprocess.run(["vvp", "-n", str(image), f"+stimuli={table}"],
                                    capture_output=True, text=True, timeout=300)
        except (OSError, subprocess.SubprocessError) as error:
            raise RuntimeError(f"sar bench: {error}") from None
    if result.returncode != 0:
        raise RuntimeError(f"sar bench stopped with status {result.returncode}: "
                           f"{(result.stdout + result.stderr).strip()}")
    found, other = {}, []
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\d+)", line.strip())
        if match and match.group(1) in FIGURES:
            found[match.group(1)] = int(match.group(2))
        elif line.strip():
            other.append(line)
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise RuntimeError(f"sar bench printed no {', '.join(missing)}")
    return found, other


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("parameters", nargs="?", default=str(PARAMETERS),
                        help="model parameters at typical (default %(default)s)")
    options = parser.parse_args(arguments)

    try:
        parameters = load(options.parameters)
        single = stimuli(parameters)
        differential = diff_stimuli(parameters)
        table = write(parameters, single, differential, TABLE)
        found, other = simulate(table)
    except (ValueError, RuntimeError, OSError) as error:
        sys.exit(f"sar bench: {error}")

    for line in other:
        print(line.replace("=", ":"))

    # one more conversion follows the mid-conversion reset
    expected = len(single[0]) + 1 + len(differential[0])
    if found["conversions"] != expected:
        sys.exit(f"sar bench checked {found['conversions']} conversions of {expected}")
    for name in FIGURES:
        print(f"{name} = {found[name]}")


if __name__ == "__main__":
    main()
