"""Each block's shortest bench at the crossings, and doc/crossings.rst from signoff's results."""

import csv
import datetime
import json
import math
import os
import shutil
import subprocess
import sys
import textwrap
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SIGNOFF_CONFIG = "signoff/dricap.toml"
CONFIG = "benches/crossings.toml"
OUT = Path("build/signoff/crossings")
PAGE = Path("doc/crossings.rst")
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]


@dataclass
class Value:
    value: float
    unit: str
    netlist: str


def load(path):
    try:
        with open(ROOT / path, "rb") as file:
            return tomllib.load(file)
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise ValueError(f"{path} is not valid TOML: {error}") from None


def check_same_circuit(config, reference, path):
    """The cells, simulator settings and benches of config are those that sign-off runs."""
    for key in ("library", "cell", "spice"):
        if config.get(key) != reference.get(key):
            raise ValueError(f"[{key}] of {path} differs from that of {SIGNOFF_CONFIG}")
    benches = {bench.get("name"): bench for bench in reference.get("bench", [])}
    for bench in config.get("bench", []):
        if bench != benches.get(bench.get("name")):
            raise ValueError(f"bench {bench.get('name')!r} of {path} differs from that of {SIGNOFF_CONFIG}")


def netlist_source(config):
    """Which netlists the configuration simulates, in words."""
    library = config.get("library", {})
    drawn = [cell for cell in library.get("cells", []) if library.get("layout")]
    drawn += [cell["name"] for cell in config.get("cell", []) if cell.get("layout")]
    if not drawn:
        return "the schematic netlists of every block"
    return f"the extracted layout of {', '.join(sorted(set(drawn)))} and the schematics of the other blocks"


def cores():
    """-j for signoff from CORES, else signoff's own default."""
    text = os.environ.get("CORES", "")
    if not text:
        return []
    if not text.isdigit() or int(text) < 1:
        raise ValueError(f"CORES={text!r} is not a count of cores")
    return ["-j", text]


def run_signoff(arguments, out):
    """signoff's exit status, 0 or 1; anything else means that it could not judge."""
    shutil.rmtree(ROOT / out, ignore_errors=True)
    command = ["signoff", *arguments, *cores(), "--out", str(out)]
    print(" ".join(command), flush=True)
    try:
        status = subprocess.run(command, cwd=ROOT).returncode
    except FileNotFoundError:
        raise ValueError("signoff is not installed") from None
    if status not in (0, 1):
        raise ValueError(f"signoff ended with status {status}")
    return status


def read_values(path):
    """{(row, where): Value} from signoff's spec/values.csv."""
    try:
        text = Path(path).read_text()
    except OSError:
        raise ValueError(f"signoff left no {path}") from None
    lines = list(csv.reader(text.splitlines()))
    if not lines or lines[0] != VALUES_HEADER:
        raise ValueError(f"{path} does not start with {','.join(VALUES_HEADER)}")
    values = {}
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(VALUES_HEADER):
            raise ValueError(f"{path} line {number} has {len(fields)} fields")
        row, where, value, unit, netlist = fields
        try:
            figure = float(value)
        except ValueError:
            raise ValueError(f"{path} line {number}: {value!r} is not a number") from None
        if not math.isfinite(figure):
            raise ValueError(f"{path} line {number}: {value!r} is not finite")
        if (row, where) in values:
            raise ValueError(f"{path} gives {row} at {where} twice")
        values[row, where] = Value(figure, unit, netlist)
    return values


def read_report(path):
    """Verdict, version and the spec check's items, {row: (status, text)}, from signoff's report.json."""
    try:
        report = json.loads(Path(path).read_text())
        items = {}
        for item in report["checks"]["spec"]["items"]:
            name, status, text = item["name"], item["status"], item["text"]
            if not all(isinstance(field, str) for field in (name, status, text)) or name in items:
                raise ValueError
            items[name] = (status, text)
        verdict, version = report["verdict"], report["version"]
    except OSError:
        raise ValueError(f"signoff left no {path}") from None
    except (ValueError, KeyError, TypeError):
        raise ValueError(f"{path} is not a signoff report with a spec check") from None
    if not isinstance(verdict, str) or not verdict:
        raise ValueError(f"{path} gives no verdict")
    return verdict, version, items


def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        raise ValueError("cannot read the commit from git") from None
    return f"{head} with uncommitted changes" if changed else head


def limit_text(row):
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}"
    if "min" in row:
        return f"at least {row['min']:g}"
    if "max" in row:
        return f"at most {row['max']:g}"
    return "none"


def results(config, values):
    """{row: {crossing: Value or None}}, in the configuration's order."""
    rows = {row["name"]: row for row in config.get("spec", [])}
    crossings = [corner["name"] for corner in config.get("corner", [])]
    if not rows or not crossings:
        raise ValueError("the configuration has no rows or no corners")
    for row, where in values:
        if row not in rows or where not in crossings:
            raise ValueError(f"values.csv gives {row} at {where}, which the configuration does not hold")
    return {name: {crossing: values.get((name, crossing)) for crossing in crossings} for name in rows}


def paragraph(text):
    return textwrap.fill(text, width=100, break_on_hyphens=False)


def passives(corner):
    resistors, capacitors = corner.get("res", "typical"), corner.get("cap", "typical")
    return resistors if resistors == capacitors else f"{resistors} resistors, {capacitors} capacitors"


def simple_table(rows):
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(rows[0], widths)).rstrip(), rule]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows[1:]]
    return lines + [rule]


def list_table(header, body, indent=""):
    lines = [f"{indent}.. list-table::", f"{indent}   :header-rows: 1", ""]
    for cells in [header, *body]:
        lines.append(f"{indent}   * - {cells[0]}")
        lines += [f"{indent}     - {cell}" for cell in cells[1:]]
    return lines


def verdicts(config, items):
    """{row: (status, text)} from signoff's items; a row that the report leaves out is missing."""
    return {row["name"]: items.get(row["name"], ("missing", "not in signoff's report"))
            for row in config["spec"]}


def cell_text(found):
    return "not measured" if found is None else f"{found.value:g}"


def page(config, table, verdict, version, items, run):
    corners = config["corner"]
    rows = {row["name"]: row for row in config["spec"]}
    lines = ["Crossings", "=========", "",
             paragraph("The sign-off corners move process, passives, temperature and supply together. The "
                       "crossings below take the combinations that those corners leave out, and each block's "
                       "shortest testbench is run once at each of them, outside CI. Every row is held at every "
                       "crossing, including the settling and noise rows that sign-off judges at one corner only. "
                       "The rows and limits are those of the sign-off configuration, under the same names."), ""]
    lines += list_table(["Crossing", "Process", "Temperature", "Supply", "Resistors and capacitors"],
                        [[corner["name"], corner["process"], f"{corner['temp']:g} C", f"{corner['vdd']:g} V",
                          passives(corner)] for corner in corners])
    lines += ["", "Results", "-------", "",
              paragraph(f"The figures are from ``make crossings`` on {run['date']} at commit {run['commit']}, "
                        f"and every figure is simulated from {run['source']}. Each figure is given as measured. "
                        f"The verdict and result of each row are those of signoff {version}, whose verdict on "
                        f"the whole run was {verdict}."
                        + (" The noise figure is an estimate from .noise, which sees no sampling and no clock."
                           if any(row["figure"].startswith("noise.") for row in rows.values()) else "")), ""]
    judged = verdicts(config, items)
    body = []
    for name, found in table.items():
        netlists = sorted({value.netlist for value in found.values() if value is not None})
        status, text = judged[name]
        body.append([f"``{name}``", limit_text(rows[name]), rows[name].get("unit", "")]
                    + [cell_text(found[corner["name"]]) for corner in corners]
                    + [", ".join(netlists) or "none", status, text])
    lines += list_table(["Row", "Limit", "Unit", *[corner["name"] for corner in corners], "Netlist", "Verdict",
                         "Signoff's result"], body)
    return "\n".join(lines) + "\n"


def problems(config, table, items):
    """Every figure not measured and every row or item that signoff did not pass, as terminal lines."""
    found = [f"{name} not measured at {crossing}"
             for name, values in table.items() for crossing, value in values.items() if value is None]
    judged = verdicts(config, items)
    judged.update({name: item for name, item in items.items() if name not in judged})
    found += [f"{name} {status} in signoff: {text}" for name, (status, text) in judged.items() if status != "pass"]
    return found


def main():
    try:
        config = load(CONFIG)
        check_same_circuit(config, load(SIGNOFF_CONFIG), CONFIG)
        run = {"date": datetime.date.today().isoformat(), "commit": commit(), "source": netlist_source(config)}
        run_signoff(["run", CONFIG], OUT)
        verdict, version, items = read_report(ROOT / OUT / "report.json")
        table = results(config, read_values(ROOT / OUT / "spec" / "values.csv"))
    except ValueError as error:
        sys.exit(f"crossings: {error}")
    (ROOT / PAGE).write_text(page(config, table, verdict, version, items, run))
    print(f"crossings: wrote {PAGE}")
    found = problems(config, table, items)
    for line in found:
        print(f"crossings: {line}", file=sys.stderr)
    if found or verdict != "PASS":
        sys.exit(f"crossings: {len(found)} problems, signoff's verdict {verdict}")
    print("crossings: every row passed signoff at every crossing")


if __name__ == "__main__":
    main()
