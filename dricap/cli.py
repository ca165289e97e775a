"""make run and make trim, and the check of their arguments."""

import argparse
import re
import sys

from dricap import setup as setups, trim
from dricap.counting import CountingMacro
from dricap.macro import Macro
from dricap.ngspice import SimulationError

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9}
LARGEST_SENSOR = 8e-12


def capacitance(text):
    match = re.fullmatch(r"\s*([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)\s*([fpn]?)f?\s*", text.lower())
    if not match:
        raise ValueError(f"capacitance {text!r} is not a number such as 3.2p")
    value = float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)
    if not 0 <= value <= LARGEST_SENSOR:
        raise ValueError(f"capacitance {text!r} lies outside 0 to 8 pF")
    return value


def trim_code(text):
    if not re.fullmatch(r"[0-9]+", text.strip()) or not 0 <= int(text) <= 31:
        raise ValueError(f"trim {text!r} is not a code from 0 to 31")
    return int(text)


def number(text, what):
    try:
        return float(text)
    except ValueError:
        raise ValueError(f"{what} {text!r} is not a number") from None


OPTIONS = {"corner": "tt", "temp": "27", "vdd": "1.8", "cs": "3.2p", "cs2": "0", "diff": "0", "trim": "",
           "folder": "build/run"}


def joined(argv):
    """'--cs -1p' as '--cs=-1p': argparse takes a separate value that starts with '-' for an option,
    and would then print its usage in place of the error."""
    names = {f"--{option}" for option in OPTIONS}
    words, index = [], 0
    while index < len(argv):
        word = argv[index]
        if word in names and index + 1 < len(argv) and argv[index + 1] not in names:
            words.append(f"{word}={argv[index + 1]}")
            index += 2
        else:
            words.append(word)
            index += 1
    return words


def mode(text):
    if text.strip() not in ("0", "1"):
        raise ValueError(f"diff {text!r} is not 0 (one sensor) or 1 (a bridged pair)")
    return text.strip() == "1"


def conditions(arguments):
    """Temperature, supply, sensors, mode and fixed trim code, each checked as a run would check it."""
    temperature = number(arguments.temp, "temperature")
    supply = number(arguments.vdd, "supply")
    sensor = capacitance(arguments.cs)
    second = capacitance(arguments.cs2)
    diff = mode(arguments.diff)
    if second and not diff:
        raise ValueError("cs2 is the bridged pair's second capacitor, on EXCN, and needs diff=1")
    fixed = trim_code(arguments.trim) if arguments.trim else None
    if arguments.corner not in setups.CORNERS:
        raise ValueError(f"corner {arguments.corner!r} is not one of {', '.join(setups.CORNERS)}")
    low, high = setups.TEMPERATURE_RANGE
    if not low <= temperature <= high:
        raise ValueError(f"temperature {temperature:g} C lies outside {low:g} to {high:g} C")
    low, high = setups.SUPPLY_RANGE
    if not low <= supply <= high:
        raise ValueError(f"supply {supply:g} V lies outside {low:g} to {high:g} V")
    return temperature, supply, (sensor, second, diff), fixed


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


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise ValueError(message)


def main(argv=None):
    parser = Parser(prog="dricap")
    parser.add_argument("command", choices=("run", "trim"))
    for option, default in OPTIONS.items():
        parser.add_argument(f"--{option}", default=default)
    argv = sys.argv[1:] if argv is None else list(argv)

    # 'check run ...' reads the arguments of run and stops before any model, netlist or folder
    checking = bool(argv) and argv[0] == "check"
    if checking:
        argv = argv[1:]
    try:
        arguments = parser.parse_args(joined(argv))
    except ValueError as error:
        print(f"dricap: {error}", file=sys.stderr)
        return 2
    try:
        temperature, supply, (sensor, second, diff), fixed = conditions(arguments)
        if checking:
            return 0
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
