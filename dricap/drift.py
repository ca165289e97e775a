"""Drift of the trim correction with forced far codes, at each process, from the macro."""

import datetime
import sys
from pathlib import Path

from dricap import crossings, search, setup as setups, trim
from dricap.macro import Macro
from dricap.ngspice import SimulationError
from dricap.offset import CONDITIONS, condition_name

CONFIG = "benches/drift.toml"
OUT = Path("build/signoff/drift")
TABLE = Path("doc/drift.rst")
CODES = (2, 30)
BUDGET_PERCENT = 10.0
RESOLUTION = 0.25e-15


def changes(corrections):
    """{code: [change in percent at each condition after the first]} of the correction against its
    value at 27 C and 1.8 V, each scaled by the supply, since a correction constant in mV at vint is
    worth Cf/VDD in fF.  corrections is {code: [fF at each of CONDITIONS]}."""
    result = {}
    nominal_supply = CONDITIONS[0][1]
    for code, values in corrections.items():
        if len(values) != len(CONDITIONS):
            raise ValueError(f"code {code} needs a correction at each of the {len(CONDITIONS)} conditions")
        reference = values[0]
        if abs(reference) < 3 * RESOLUTION * 1e15:
            raise ValueError(f"the correction at code {code} is {reference:g} fF, too small to scale")
        result[code] = [100 * (value * supply / nominal_supply / reference - 1)
                        for value, (_, supply) in zip(values[1:], CONDITIONS[1:])]
    return result


def figures(neutral, corrections):
    """The bench's 'name = number' lines: the offset at code 16 and the correction at each far code
    and condition in fF, and each code's change of largest magnitude in percent."""
    if len(neutral) != len(CONDITIONS):
        raise ValueError(f"need an offset at each of the {len(CONDITIONS)} conditions")
    lines = [f"offset_code16_{condition_name(*condition)}_ff = {value:.2f}"
             for condition, value in zip(CONDITIONS, neutral)]
    for code, values in corrections.items():
        lines += [f"correction_code{code}_{condition_name(*condition)}_ff = {value:.2f}"
                  for condition, value in zip(CONDITIONS, values)]
    for code, found in changes(corrections).items():
        lines.append(f"change_code{code}_pct = {search.worst(found):.2f}")
    return lines


def bench():
    """Transitions at codes 16, 2 and 30 at the five conditions, at the corner's process."""
    setup = setups.from_signoff()
    macro = Macro(setup)
    unit = macro.unit_capacitance(trim.TRIM_TEMPERATURE, trim.TRIM_SUPPLY)
    neutral = trim.transitions(macro, search.TRIM_NEUTRAL, unit, CONDITIONS, step=2e-15, resolution=RESOLUTION)
    corrections = {}
    for code in CODES:
        found = []
        for (temperature, supply), edge in zip(CONDITIONS, neutral):
            # a code moves the threshold by about a nominal step each, scaled like the correction
            guess = edge + (code - search.TRIM_NEUTRAL) * trim.NOMINAL_STEP * CONDITIONS[0][1] / supply
            if found:
                guess = edge + found[-1] * 1e-15 * previous_supply / supply
            moved = trim.transition(macro, code, unit, temperature, supply, guess, step=2e-15,
                                    resolution=RESOLUTION)
            found.append((moved - edge) * 1e15)
            previous_supply = supply
        corrections[code] = found
    return figures([(edge - 128 * unit) * 1e15 for edge in neutral], corrections)


def corners(config):
    """{process: corner name}; the record needs tt, ss and ff, each at 27 C and 1.8 V."""
    names = {}
    for corner in config.get("corner", []):
        if (float(corner["temp"]), float(corner["vdd"])) != CONDITIONS[0]:
            raise ValueError(f"{CONFIG}: corner {corner['name']} is not at 27 C and 1.8 V")
        if corner["process"] in names:
            raise ValueError(f"{CONFIG} holds process {corner['process']} twice")
        names[corner["process"]] = corner["name"]
    if set(names) != {"tt", "ss", "ff"}:
        raise ValueError(f"{CONFIG} must hold tt, ss and ff")
    return names


def table(names, values, passives, run):
    rows = [["Process", "Condition", *[f"Code {code} (fF)" for code in CODES], *[f"Code {code}" for code in CODES]]]
    for process, name in names.items():
        corrections = {}
        for code in CODES:
            key = [(f"correction_code{code}_{condition_name(*condition)}", name) for condition in CONDITIONS]
            if not all(item in values for item in key):
                corrections = None
                break
            corrections[code] = [values[item].value for item in key]
        found = changes(corrections) if corrections else None
        for index, condition in enumerate(CONDITIONS):
            cells = [f"{temperature:g} C, {supply:g} V" for temperature, supply in (condition,)]
            if corrections is None:
                rows.append([process, *cells] + ["not measured"] * (2 * len(CODES)))
                continue
            sizes = [f"{corrections[code][index]:+.2f}" for code in CODES]
            moved = ["reference" if index == 0 else f"{found[code][index - 1]:+.1f}%" for code in CODES]
            rows.append([process, *cells, *sizes, *moved])
    intro = crossings.paragraph(
        f"Trim correction at forced codes 2 and 30, from ``make drift`` on {run['date']} at commit "
        f"{run['commit']}. The offset testbench's transition search is run at codes 16, 2 and 30 at each of "
        f"the five offset conditions, simulated from {run['source']}, at each process with the passives of its "
        f"sign-off corner ({', '.join(f'{p} {passives[p]}' for p in names)}). The correction is the transition "
        f"at the forced code less that at code 16. Its change is taken against 27 C and 1.8 V after scaling by "
        f"the supply, and the Dricap architecture (Blocks and budgets) holds it within +-{BUDGET_PERCENT:g}%.")
    title = "Trim correction at far codes"
    return "\n".join([title, "=" * len(title), "", ".. generated by make drift (dricap/drift.py)", "", intro, ""]
                     + crossings.list_table(rows[0], rows[1:])) + "\n"


def main():
    if sys.argv[1:] == ["bench"]:
        try:
            lines = bench()
        except (SimulationError, ValueError) as error:
            sys.exit(f"drift: {error}")
        print("\n".join(lines))
        return
    try:
        config = crossings.load(CONFIG)
        reference = crossings.load(crossings.SIGNOFF_CONFIG)
        for key in ("library", "cell", "spice"):
            if config.get(key) != reference.get(key):
                raise ValueError(f"[{key}] of {CONFIG} differs from that of {crossings.SIGNOFF_CONFIG}")
        names = corners(config)
        passives = {corner["process"]: crossings.passives(corner) for corner in config["corner"]}
        run = {"date": datetime.date.today().isoformat(), "commit": crossings.commit(),
               "source": crossings.netlist_source(config)}
        crossings.run_signoff(["run", CONFIG], OUT)
        verdict, _, items = crossings.read_report(crossings.ROOT / OUT / "report.json")
        values = crossings.read_values(crossings.ROOT / OUT / "spec" / "values.csv")
        text = table(names, values, passives, run)
    except ValueError as error:
        sys.exit(f"drift: {error}")
    (crossings.ROOT / TABLE).parent.mkdir(parents=True, exist_ok=True)
    (crossings.ROOT / TABLE).write_text(text)
    print(text, end="")
    for row, (status, reason) in sorted(items.items()):
        print(f"drift: {row} {status}: {reason}")
    print(f"drift: wrote {TABLE}, signoff says {verdict}")
    if not items or any(status != "pass" for status, _ in items.values()):
        sys.exit("drift: a row of the record is not met")


if __name__ == "__main__":
    main()
