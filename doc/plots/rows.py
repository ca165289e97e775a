"""The datasheet's table of every row, as reStructuredText, from a sign-off run's spec/values.csv."""

import argparse
import csv
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

CORNERS = ("typical", "slow", "fast")
CONFIGURATIONS = ("signoff/dricap.limits.toml", "signoff/dricap.toml")

# signoff's netlist column says schematic unless every cell is extracted, so the source
# is named from the bench: these benches hold the comparator, whose core is extracted
SOURCES = {"conversion": "extracted core", "offset": "extracted core", "settling": "extracted core",
           "loop": "extracted core", "comparator": "extracted core", "noise": "extracted core",
           "startup": "schematic", "phases": "schematic", "sar": "Icarus, model front end",
           "flow": "routed logic"}


def rows(paths):
    found = []
    for path in paths:
        try:
            found += tomllib.loads(Path(path).read_text()).get("spec", [])
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise ValueError(f"cannot read {path}: {error}") from None
    if not found:
        raise ValueError("no rows in the configurations")
    return found


def limit(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if low is not None:
        return f"at least {low:g}"
    if high is not None:
        return f"at most {high:g}"
    return "reported"


def values(path):
    """row -> where -> (value, netlist); a garbled line is an error."""
    table = defaultdict(dict)
    try:
        with open(path, newline="") as stream:
            reader = csv.DictReader(stream)
            if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
                raise ValueError(f"{path} has no row, where, value and netlist columns")
            for line in reader:
                try:
                    table[line["row"]][line["where"]] = (float(line["value"]), line["netlist"])
                except (TypeError, ValueError):
                    raise ValueError(f"{path}: {line} is not a figure") from None
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error}") from None
    if not table:
        raise ValueError(f"{path} holds no figures")
    return table


def worst_sample(found, row):
    """The sample figure farthest from the middle of the row's bounds, with its sign."""
    samples = [value for where, (value, _) in found.items() if "sample" in where]
    if not samples:
        return ""
    middle = 0.5 * (row.get("min", 0) + row.get("max", 0)) if "min" in row and "max" in row else 0.0
    return f"{max(samples, key=lambda value: abs(value - middle)):g} ({len(samples)})"


def render(specs, table, run):
    lines = [".. list-table:: Every row, " + run, "   :header-rows: 1", "   :widths: 34 12 9 9 9 11 6 10", "",
             "   * - Row", "     - Limit", "     - Typical", "     - Slow", "     - Fast",
             "     - Mismatch, worst (samples)", "     - Unit", "     - Source"]
    for row in specs:
        found = table.get(row["name"], {})
        cells = [f"{found[corner][0]:g}" if corner in found else "" for corner in CORNERS]
        bench = row["figure"].split(".")[0]
        if not found:
            source = "not measured"
        elif row["name"] == "model_agreement":
            source = "model against the extracted core"
        else:
            source = SOURCES.get(bench) or ", ".join(sorted({netlist for _, netlist in found.values()}))
        about = row.get("about", row["name"]).replace("|", "\\|") + (" (stretch)" if row.get("stretch") else "")
        lines += [f"   * - {about}", f"     - {limit(row)}"] + [f"     - {cell}" for cell in cells] + [
            f"     - {worst_sample(found, row)}", f"     - {row.get('unit', '')}", f"     - {source}"]
    return "\n".join(line.rstrip() for line in lines) + "\n"


def main():
    parser = argparse.ArgumentParser(prog="rows")
    parser.add_argument("values", help="spec/values.csv of a whole signoff run")
    parser.add_argument("run", help="the run's name for the table's title")
    arguments = parser.parse_args()
    try:
        text = render(rows(CONFIGURATIONS), values(arguments.values), arguments.run)
    except ValueError as error:
        sys.exit(f"rows: {error}")
    print(text, end="")


if __name__ == "__main__":
    main()
