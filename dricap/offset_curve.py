"""Offset after the production trim against temperature, at the low and high supply."""

import argparse
import datetime
import hashlib
import json
import math
import shutil
import subprocess
import sys
import time
from pathlib import Path

from dricap import setup as setups, trim
from dricap.macro import Macro
from dricap.ngspice import SimulationError
from dricap.setup import ROOT

CORNER = "tt"
TEMPERATURES = (-40.0, 0.0, 27.0, 85.0, 125.0)
SUPPLIES = (1.62, 1.98)
SOURCES = ("extracted core", "schematic")
FOLDER = Path("build/offset_curve")
RESULT = FOLDER / "offsets.json"
PART = "part.json"
LIMIT_FF = 12.5


def supply_folder(supply):
    return FOLDER / f"{supply:g}v".replace(".", "p")


def search_order(temperatures):
    """Nearest the trim temperature first, then outward on each side, so every search
    starts from a transition measured at a neighbouring temperature."""
    return sorted(temperatures, key=lambda temperature: (abs(temperature - trim.TRIM_TEMPERATURE), temperature))


def nearest_transition(found, temperature):
    measured = [(abs(known - temperature), value) for known, value in found.items() if value is not None]
    return min(measured)[1] if measured else None


def measure_curve(macro, code, unit, supply, temperatures=TEMPERATURES):
    """{temperature: (offset in fF or None, error text or None)} at one supply.

    A search that fails leaves its temperature unmeasured and the others go on.
    """
    transitions, result = {}, {}
    for temperature in search_order(temperatures):
        guess = nearest_transition(transitions, temperature)
        try:
            capacitance = trim.transition(macro, code, unit, temperature, supply, guess)
        except (SimulationError, ValueError) as error:
            transitions[temperature] = None
            result[temperature] = (None, str(error))
            continue
        transitions[temperature] = capacitance
        result[temperature] = ((capacitance - 128 * unit) * 1e15, None)
    return result


def circuit_fingerprint():
    """Hash of every file the macro decks read, so a circuit edited during the run is caught."""
    digest = hashlib.sha256()
    files = sorted((ROOT / "spice").glob("*.spice")) + [setups.EXTRACTED_CORE, ROOT / "build" / "sar_cosim.vvp"]
    for path in files:
        if path.exists():
            digest.update(path.name.encode())
            digest.update(path.read_bytes())
    return digest.hexdigest()[:16]


def git(*arguments):
    try:
        return subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True,
                              check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        raise ValueError("cannot read the commit from git") from None


def measure_supply(supply, folder):
    """Trim, unit and curve at one supply in this process; the part record for that supply."""
    part = {"supply": supply, "trim_code": None, "unit_ff": None, "error": None, "points": []}
    before = circuit_fingerprint()
    source = "extracted core" if setups.EXTRACTED_CORE.exists() else "schematic"
    try:
        setup = setups.from_arguments(CORNER, trim.TRIM_TEMPERATURE, trim.TRIM_SUPPLY, folder)
        macro = Macro(setup)
        unit = macro.unit_capacitance(trim.TRIM_TEMPERATURE, trim.TRIM_SUPPLY)
        part["unit_ff"] = unit * 1e15
        code = trim.trim(macro)
        part["trim_code"] = code
        curve = measure_curve(macro, code, unit, supply)
    except (SimulationError, ValueError) as error:
        part["error"] = str(error)
        curve = {temperature: (None, "not reached") for temperature in TEMPERATURES}
    part["points"] = [point(temperature, *curve[temperature]) for temperature in TEMPERATURES]
    part["source"] = source
    part["circuit"] = before
    if circuit_fingerprint() != before:
        part["error"] = "the circuit files changed during the run"
    return part


def point(temperature, offset, error):
    entry = {"temperature": temperature, "offset_ff": offset}
    if offset is None:
        entry["error"] = error or "not measured"
    return entry


def record(parts, commit, changed, date):
    """The result file's content from the two supplies' parts."""
    sources = {part["source"] for part in parts if part.get("source")}
    circuits = {part["circuit"] for part in parts if part.get("circuit")}
    if not sources or not circuits:
        raise ValueError("no supply's run wrote a result")
    if len(sources) != 1 or len(circuits) != 1:
        raise ValueError("the two supplies simulated different circuits")
    return {
        "bench": "make offset-curve",
        "date": date,
        "commit": commit,
        "changed_against_commit": changed,
        "corner": CORNER,
        "source": sources.pop(),
        "circuit": circuits.pop(),
        "trim": {"temperature": trim.TRIM_TEMPERATURE, "supply": trim.TRIM_SUPPLY,
                 "kit_capacitor_pf": trim.KIT_CAPACITOR * 1e12},
        "supplies": [{key: part[key] for key in ("supply", "trim_code", "unit_ff", "error", "points")}
                     for part in sorted(parts, key=lambda part: part["supply"])],
    }


def write(path, content):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(content, indent=1) + "\n")


def _number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{what} is {value!r}, not a number")
    return float(value)


def load(path):
    """The result file, checked; ValueError names what is missing or wrong."""
    path = Path(path)
    try:
        content = json.loads(path.read_text())
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise ValueError(f"{path} is not JSON: {error}") from None
    try:
        check(content)
    except (KeyError, TypeError, AttributeError) as error:
        raise ValueError(f"{path} is not an offset-curve result: {type(error).__name__} {error}") from None
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    return content


def check(content):
    for key in ("commit", "corner", "date"):
        if not isinstance(content[key], str) or not content[key]:
            raise ValueError(f"no {key}")
    if content["source"] not in SOURCES:
        raise ValueError(f"source {content['source']!r} is not one of {', '.join(SOURCES)}")
    supplies = [_number(entry["supply"], "a supply") for entry in content["supplies"]]
    if sorted(supplies) != sorted(SUPPLIES):
        raise ValueError(f"supplies {supplies} are not {', '.join(f'{s:g} V' for s in SUPPLIES)}")
    for entry in content["supplies"]:
        code = entry["trim_code"]
        if code is not None and (isinstance(code, bool) or not isinstance(code, int) or not 0 <= code <= 31):
            raise ValueError(f"trim code {code!r} at {entry['supply']:g} V is not 5-bit")
        temperatures = [_number(item["temperature"], "a temperature") for item in entry["points"]]
        if sorted(temperatures) != sorted(TEMPERATURES):
            raise ValueError(f"temperatures at {entry['supply']:g} V are {temperatures}")
        for item in entry["points"]:
            if item["offset_ff"] is None:
                if not item.get("error"):
                    raise ValueError(f"the point at {item['temperature']:g} C, {entry['supply']:g} V "
                                     "has neither an offset nor an error")
            else:
                _number(item["offset_ff"], f"the offset at {item['temperature']:g} C, {entry['supply']:g} V")
                if code is None:
                    raise ValueError(f"an offset at {entry['supply']:g} V without a trim code")


def curves(content):
    """{supply: [(temperature, offset or None)]} in rising temperature."""
    return {entry["supply"]: sorted((item["temperature"], item["offset_ff"]) for item in entry["points"])
            for entry in content["supplies"]}


def unmeasured(content):
    return [(entry["supply"], item["temperature"], item["error"])
            for entry in content["supplies"] for item in entry["points"] if item["offset_ff"] is None]


def run_text(content):
    """The run in words, for a table's or a plot's caption."""
    text = (f"{content['bench']}, {content['corner']}, {content['source']}, commit {content['commit']}")
    if content.get("changed_against_commit"):
        text += " with circuit changes"
    return text


def table(content):
    entries = sorted(content["supplies"], key=lambda entry: entry["supply"])
    rows = [["Temperature"] + [f"{entry['supply']:g} V" for entry in entries]]
    for temperature in TEMPERATURES:
        cells = []
        for entry in entries:
            value = next(item["offset_ff"] for item in entry["points"] if item["temperature"] == temperature)
            cells.append("not measured" if value is None else f"{value:+.2f}")
        rows.append([f"{temperature:g} C"] + cells)
    rows.append(["Trim code"] + ["none" if entry["trim_code"] is None else str(entry["trim_code"])
                                 for entry in entries])
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    lines = [f"Offset after trim in fF ({run_text(content)})"]
    lines += ["  ".join(cell.rjust(width) for cell, width in zip(row, widths)) for row in rows]
    return "\n".join(lines)


def spawn(supply):
    folder = supply_folder(supply)
    command = [sys.executable, "-m", "dricap.offset_curve", "--supply", f"{supply:g}", "--folder", str(folder)]
    return subprocess.Popen(command, cwd=ROOT)


def read_part(supply, status):
    path = ROOT / supply_folder(supply) / PART
    try:
        part = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError):
        return {"supply": supply, "trim_code": None, "unit_ff": None, "source": None, "circuit": None,
                "error": f"the {supply:g} V run ended with status {status} and wrote no result",
                "points": [point(temperature, None, "not reached") for temperature in TEMPERATURES]}
    if part.get("supply") != supply:
        raise ValueError(f"{path} holds supply {part.get('supply')!r}")
    return part


def main(argv=None):
    parser = argparse.ArgumentParser(prog="dricap.offset_curve")
    parser.add_argument("--supply", type=float)
    parser.add_argument("--folder")
    arguments = parser.parse_args(argv)

    # one supply in this process
    if arguments.supply is not None:
        if arguments.supply not in SUPPLIES or not arguments.folder:
            parser.error(f"--supply must be one of {SUPPLIES} and needs --folder")
        part = measure_supply(arguments.supply, ROOT / arguments.folder)
        write(ROOT / arguments.folder / PART, part)
        return 0

    # both supplies, one process each
    shutil.rmtree(ROOT / FOLDER, ignore_errors=True)
    try:
        commit = git("rev-parse", "--short", "HEAD")
        changed = git("status", "--porcelain", "--", "spice", "rtl").splitlines()
    except ValueError as error:
        print(f"offset-curve: {error}", file=sys.stderr)
        return 2
    date = datetime.date.today().isoformat()
    started = time.monotonic()
    children = {supply: spawn(supply) for supply in SUPPLIES}
    try:
        statuses = {supply: child.wait() for supply, child in children.items()}
    except KeyboardInterrupt:
        for child in children.values():
            child.kill()
        raise
    try:
        content = record([read_part(supply, statuses[supply]) for supply in SUPPLIES],
                         commit, [line[3:] for line in changed], date)
        content["wall_minutes"] = round((time.monotonic() - started) / 60, 1)
        write(ROOT / RESULT, content)
        load(ROOT / RESULT)
    except ValueError as error:
        print(f"offset-curve: {error}", file=sys.stderr)
        return 2
    print(table(content))
    print(f"offset-curve: wrote {RESULT}")

    failures = [f"{entry['supply']:g} V: {entry['error']}" for entry in content["supplies"] if entry["error"]]
    failures += [f"{temperature:g} C, {supply:g} V: {error}" for supply, temperature, error in unmeasured(content)]
    if failures:
        print("offset-curve: " + "; ".join(failures), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
