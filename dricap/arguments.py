"""The arguments of make run and make trim, checked before anything is built.

It needs the standard library alone, so make checks the arguments with the base python3 before
it builds the project's environment."""

import argparse
import re
import sys

from dricap import setup as setups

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


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise ValueError(message)


def read(argv):
    """(arguments, conditions) of 'run ...' or 'trim ...'; a bad argument raises ValueError
    whose text is the one line to print."""
    parser = Parser(prog="dricap")
    parser.add_argument("command", choices=("run", "trim"))
    for option, default in OPTIONS.items():
        parser.add_argument(f"--{option}", default=default)
    try:
        arguments = parser.parse_args(joined(list(argv)))
    except ValueError as error:
        raise ValueError(f"dricap: {error}") from None
    try:
        return arguments, conditions(arguments)
    except ValueError as error:
        raise ValueError(f"dricap {arguments.command}: {error}") from None


def main(argv=None):
    """python -m dricap.arguments run|trim ...: one line and exit 2 for a bad argument, else nothing."""
    try:
        read(sys.argv[1:] if argv is None else argv)
    except ValueError as error:
        print(error, file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
