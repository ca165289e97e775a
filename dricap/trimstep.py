"""Trim step over temperature and supply at each process, from the comparator bench."""

import datetime
import sys
from pathlib import Path

from dricap import crossings, search
from dricap.offset import CONDITIONS

CONFIG = "benches/trimstep.toml"
OUT = Path("build/signoff/trimstep")
TABLE = Path("build/trimstep.rst")
ROW = "trim_step"
PROCESSES = ("tt", "ss", "ff")
NOMINAL = CONDITIONS[0]
BUDGET_PERCENT = 10.0


def corners(config):
    """{(process, temperature, supply): corner name} and each process's passives."""
    names, passives = {}, {}
    for corner in config.get("corner", []):
        key = (corner["process"], float(corner["temp"]), float(corner["vdd"]))
        if key in names:
            raise ValueError(f"{CONFIG} holds {key} twice")
        names[key] = corner["name"]
        passives.setdefault(corner["process"], set()).add(crossings.passives(corner))
    wanted = {(process, temperature, supply) for process in PROCESSES for temperature, supply in CONDITIONS}
    if set(names) != wanted:
        raise ValueError(f"{CONFIG} must hold exactly the five conditions at each of {', '.join(PROCESSES)}")
    for process, kinds in passives.items():
        if len(kinds) != 1:
            raise ValueError(f"{CONFIG} gives {process} more than one set of passives")
    return names, {process: kinds.pop() for process, kinds in passives.items()}


def steps(names, values, rows=(ROW,)):
    """{(process, temperature, supply): trim step in mV, or None where none was measured}."""
    known = set(names.values())
    for row, where in values:
        if row not in rows or where not in known:
            raise ValueError(f"values.csv gives {row} at {where}, which {CONFIG} does not hold")
    return {key: values[ROW, name].value if (ROW, name) in values else None for key, name in names.items()}


def deviations(found):
    """{process: largest change in percent from its own step at 27 C and 1.8 V, with its sign},
    None where a step is missing."""
    result = {}
    for process in PROCESSES:
        reference = found[(process, *NOMINAL)]
        others = [found[(process, *condition)] for condition in CONDITIONS[1:]]
        if reference is None or None in others:
            result[process] = None
            continue
        if not reference > 0:
            raise ValueError(f"the trim step at {process}, 27 C and 1.8 V is {reference:g} mV, not positive")
        result[process] = search.worst([100 * (value / reference - 1) for value in others])
    return result


def condition_text(temperature, supply):
    return f"{temperature:g} C, {supply:g} V"


def within(deviation):
    return deviation is not None and abs(deviation) <= BUDGET_PERCENT


def verdicts(changes):
    lines = []
    for process in PROCESSES:
        change = changes[process]
        if change is None:
            lines.append(f"* {process}: not measured at every condition, so no change is given")
        else:
            place = "within" if within(change) else "outside"
            lines.append(f"* {process}: largest change {change:+.1f}%, {place} the +-{BUDGET_PERCENT:g}% budget")
    return lines


def text(found, changes, passives, run):
    rows = [["Condition", *PROCESSES]]
    for temperature, supply in CONDITIONS:
        cells = [found[(process, temperature, supply)] for process in PROCESSES]
        rows.append([condition_text(temperature, supply)]
                    + ["not measured" if cell is None else f"{cell:.3f}" for cell in cells])
    rows.append(["Largest change"] + ["not measured" if changes[process] is None else f"{changes[process]:+.1f}%"
                                      for process in PROCESSES])
    lines = [crossings.paragraph(
        f"Trim step in mV at the comparator input, from ``make trimstep`` on {run['date']} at commit "
        f"{run['commit']}. The comparator testbench is simulated from {run['source']}, at each process with "
        f"the passives of its sign-off corner ({', '.join(f'{p} {passives[p]}' for p in PROCESSES)}). The last "
        f"row gives each process's largest change from its own step at 27 C and 1.8 V, which the Dricap "
        f"architecture (Blocks and budgets) holds within +-{BUDGET_PERCENT:g}%."), ""]
    return "\n".join(lines + crossings.simple_table(rows) + [""] + verdicts(changes)) + "\n"


def main():
    try:
        config = crossings.load(CONFIG)
        reference = crossings.load(crossings.SIGNOFF_CONFIG)
        crossings.check_same_circuit(config, reference, CONFIG)
        names, passives = corners(config)
        run = {"date": datetime.date.today().isoformat(), "commit": crossings.commit(),
               "source": crossings.netlist_source(config)}
        crossings.run_signoff(["run", CONFIG], OUT)
        _, _, items = crossings.read_report(crossings.ROOT / OUT / "report.json")
        rows = [row["name"] for row in config.get("spec", [])]
        found = steps(names, crossings.read_values(crossings.ROOT / OUT / "spec" / "values.csv"), rows)
        changes = deviations(found)
    except ValueError as error:
        sys.exit(f"trimstep: {error}")
    table = text(found, changes, passives, run)
    (crossings.ROOT / TABLE).parent.mkdir(parents=True, exist_ok=True)
    (crossings.ROOT / TABLE).write_text(table)
    print()
    print(table, end="")
    print(f"trimstep: wrote {TABLE}")
    if None in found.values():
        _, reason = items.get(ROW, ("missing", "signoff's report does not hold the row"))
        sys.exit(f"trimstep: {sum(value is None for value in found.values())} of {len(found)} steps not "
                 f"measured ({reason})")
    if not all(within(change) for change in changes.values()):
        sys.exit(f"trimstep: the trim step moves by more than +-{BUDGET_PERCENT:g}% at some process")


if __name__ == "__main__":
    main()
