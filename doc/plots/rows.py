"""The table of every row from a sign-off run's spec/values.csv: reStructuredText for the datasheet,
or Markdown with each row's worst, least and greatest for the README."""

import argparse
import csv
import math
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

CORNERS = ("typical", "slow", "fast")
CONFIGURATIONS = ("signoff/dricap.limits.toml", "signoff/dricap.toml")

# signoff's netlist column says schematic unless every cell is extracted, so the source
# is named from the bench: these benches hold the comparator, whose core is extracted
SOURCES = {"conversion": "extracted core", "offset": "extracted core", "settling": "extracted core",
           "loop": "extracted core", "comparator": "extracted core",
           "comparator_trim": "extracted core", "noise": "extracted core",
           "startup": "schematic", "phases": "schematic", "sar": "Icarus, model front end",
           "flow": "routed logic", "array": "schematic", "differential": "extracted core",
           "diff_offset": "extracted core"}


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
                    figure = float(line["value"])
                except (TypeError, ValueError):
                    raise ValueError(f"{path}: {line} is not a figure") from None
                if None in line or None in line.values() or not math.isfinite(figure):
                    raise ValueError(f"{path}: {line} is not a figure")
                if line["where"] in table[line["row"]]:
                    raise ValueError(f"{path} gives {line['row']} at {line['where']} twice")
                table[line["row"]][line["where"]] = (figure, line["netlist"])
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error}") from None
    if not table:
        raise ValueError(f"{path} holds no figures")
    return table


def worst(numbers, row):
    # least margin to the row's bounds; a row without bounds gives its largest magnitude
    if "min" not in row and "max" not in row:
        return max(numbers, key=abs)
    return min(numbers, key=lambda value: min(value - row.get("min", -math.inf), row.get("max", math.inf) - value))


def worst_sample(found, row):
    samples = [value for where, (value, _) in found.items() if "sample" in where]
    return f"{worst(samples, row):g} ({len(samples)})" if samples else ""


def render(specs, table, run):
    lines = [".. list-table:: Every row, " + run, "   :header-rows: 1", "   :widths: 34 12 9 9 9 11 6 10", "",
             "   * - Row", "     - Limit", "     - Typical", "     - Slow", "     - Fast",
             "     - Mismatch, worst (samples)", "     - Unit", "     - Source"]
    unknown = sorted(set(table) - {row["name"] for row in specs})
    if unknown:
        raise ValueError(f"the values give {', '.join(unknown)}, which no configuration holds")
    for row in specs:
        found = table.get(row["name"], {})
        cells = [f"{found[corner][0]:g}" if corner in found else "" for corner in CORNERS]
        source = source_of(row, found)
        about = row.get("about", row["name"]).replace("|", "\\|") + (" (stretch)" if row.get("stretch") else "")
        lines += [f"   * - {about}", f"     - {limit(row)}"] + [f"     - {cell}" for cell in cells] + [
            f"     - {worst_sample(found, row)}", f"     - {row.get('unit', '')}", f"     - {source}"]
    return "\n".join(line.rstrip() for line in lines) + "\n"


def source_of(row, found):
    if not found:
        return "not measured"
    if row["name"] in ("model_agreement", "diff_model_agreement"):
        return "model against the extracted core"
    return SOURCES.get(row["figure"].split(".")[0]) or ", ".join(sorted({netlist for _, netlist in found.values()}))


def summary(specs, table):
    """Markdown rows: the worst over every corner and sample, where it was, the least and the greatest."""
    unknown = sorted(set(table) - {row["name"] for row in specs})
    if unknown:
        raise ValueError(f"the values give {', '.join(unknown)}, which no configuration holds")
    lines = ["| Row | Limit | Worst | Unit | Where | Least | Greatest | Source |",
             "|---|---|---|---|---|---|---|---|"]
    for row in specs:
        found = table.get(row["name"], {})
        about = row.get("about", row["name"]).replace("|", "\\|") + (" (stretch)" if row.get("stretch") else "")
        if not found:
            lines.append(f"| {about} | {limit(row)} | not measured | {row.get('unit', '')} | | | | not measured |")
            continue
        numbers = [value for value, _ in found.values()]
        value = worst(numbers, row)
        where = next(place for place, (number, _) in found.items() if number == value)
        lines.append(f"| {about} | {limit(row)} | {value:g} | {row.get('unit', '')} | {where} | "
                     f"{min(numbers):g} | {max(numbers):g} | {source_of(row, found)} |")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(prog="rows")
    parser.add_argument("values", help="spec/values.csv of a whole signoff run")
    parser.add_argument("run", help="the run's name for the table's title")
    parser.add_argument("--markdown", action="store_true", help="the README's summary in place of the datasheet's table")
    arguments = parser.parse_args()
    try:
        if arguments.markdown:
            text = summary(rows(CONFIGURATIONS), values(arguments.values))
        else:
            text = render(rows(CONFIGURATIONS), values(arguments.values), arguments.run)
    except ValueError as error:
        sys.exit(f"rows: {error}")
    print(text, end="")


if __name__ == "__main__":
    main()
