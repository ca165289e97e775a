"""make tolerances: the whole-macro decks under looser simulator settings, against chgtol 1e-16.

At tt, ss and ff (each with its sign-off passives) every setting trims, finds
the 127/128 transition at the offset bench's five conditions to a fine
resolution, and converts the conversion bench's five sensor values at the
corner's own temperature and supply.  A setting is accepted only where every
transition moves by less than 0.1 fF and every code stays.
"""

import argparse
import json
import os
import resource
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from dricap import conversion, macro as macros, offset, setup as setups, trim
from dricap.ngspice import SimulationError
from dricap.setup import ROOT

CORNERS = {"tt": (27.0, 1.8), "ss": (-40.0, 1.62), "ff": (125.0, 1.98)}
SETTINGS = {
    "reference": ("method=gear reltol=1e-4 chgtol=1e-16", 2e-9),
    "max_step_10n": ("method=gear reltol=1e-4 chgtol=1e-16", 10e-9),
    "chgtol_1e-15": ("method=gear reltol=1e-4 chgtol=1e-15", 2e-9),
    "both": ("method=gear reltol=1e-4 chgtol=1e-15", 10e-9),
}
RESOLUTION = 2e-15 / 128
FOLDER = ROOT / "build" / "tolerances"
MOVE_LIMIT_FF = 0.1


def measure(corner, setting):
    """Trim code, five transitions in fF and five codes for one corner and setting."""
    macros.TOLERANCES, macros.MAX_STEP = SETTINGS[setting]
    temperature, supply = CORNERS[corner]
    setup = setups.from_arguments(corner, temperature, supply, FOLDER / f"{corner}_{setting}")
    macro = macros.Macro(setup)
    count = [0]
    decide = macro.decide

    def counted(*arguments, **keywords):
        count[0] += 1
        return decide(*arguments, **keywords)
    macro.decide = counted
    started = time.time()
    unit = macro.unit_capacitance(trim.TRIM_TEMPERATURE, trim.TRIM_SUPPLY)
    code = trim.trim(macro)
    edges = [trim.transition(macro, code, unit, condition[0], condition[1], step=2e-15, resolution=RESOLUTION)
             for condition in offset.CONDITIONS]
    decisions_cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    codes = [macro.convert(units * unit, code, temperature, supply)[0] for units in conversion.SENSOR_UNITS]
    return {"corner": corner, "setting": setting, "trim_code": code,
            "transitions_ff": [(edge - 128 * unit) * 1e15 for edge in edges], "codes": codes,
            "decisions": count[0], "cpu_per_decision_s": decisions_cpu / count[0],
            "cpu_per_conversion_s": (resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - decisions_cpu) / len(codes),
            "wall_s": time.time() - started}


def run(job):
    try:
        return measure(*job)
    except (SimulationError, ValueError) as error:
        return {"corner": job[0], "setting": job[1], "error": str(error)}


def compare(results):
    """Lines of the largest transition move and the code changes of each setting against the reference."""
    reference_runs = {result["corner"]: result for result in results if result["setting"] == "reference"}
    lines, accepted = [], {}
    for result in results:
        if result["setting"] == "reference":
            continue
        reference = reference_runs.get(result["corner"])
        if reference is None or "error" in reference or "error" in result:
            lines.append(f"{result['corner']} {result['setting']}: not compared "
                         f"({(result.get('error') or (reference or {}).get('error') or 'no reference run')})")
            accepted[result["setting"]] = False
            continue
        move = max(abs(a - b) for a, b in zip(result["transitions_ff"], reference["transitions_ff"]))
        same_codes = result["codes"] == reference["codes"] and result["trim_code"] == reference["trim_code"]
        good = move < MOVE_LIMIT_FF and same_codes
        accepted[result["setting"]] = accepted.get(result["setting"], True) and good
        lines.append(f"{result['corner']} {result['setting']}: largest move {move:.3f} fF, "
                     f"codes {'the same' if same_codes else 'changed'}")
    for setting, good in accepted.items():
        lines.append(f"{setting}: {'accepted' if good else 'rejected'}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="make tolerances")
    parser.add_argument("--cores", type=int, default=int(os.environ.get("CORES") or 4))
    arguments = parser.parse_args(argv)
    jobs = [(corner, setting) for corner in CORNERS for setting in SETTINGS]
    FOLDER.mkdir(parents=True, exist_ok=True)
    with ProcessPoolExecutor(max_workers=arguments.cores, max_tasks_per_child=1) as pool:
        results = list(pool.map(run, jobs))
    (FOLDER / "results.json").write_text(json.dumps(results, indent=1))
    for result in results:
        print(json.dumps(result))
    lines = compare(results)
    print("\n".join(lines))
    if any("error" in result for result in results):
        sys.exit("tolerances: a run failed")


if __name__ == "__main__":
    main()
