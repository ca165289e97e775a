"""make noisy-trim: the 5-bit trim of the comparator alone with seeded noise at its input,
on one decision a trial and on the count of 40, over 16 noise seeds; writes the
"Trim with noise" section of doc/mismatch.rst."""

import argparse
import datetime
import multiprocessing
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from dricap import blocks, crossings, search, setup as setups, trim
from dricap.macro import Macro
from dricap.mismatch import spread
from dricap.ngspice import SimulationError, session
from dricap.setup import ROOT

SEEDS = 16
JOBS = 2
CORNER = "tt"
FOLDER = ROOT / "build" / "noise" / "trim"
PAGE = ROOT / "doc" / "mismatch.rst"
HEADING = "Trim with noise"

# one decision a period, as in the macro: the strobe rises at each CLK rise, the sample
# switch closes 250 ns later and opens 1150 ns later, and the latch precharges from 1250 ns
PERIOD = 2e-6
FIRST_STROBE = 1e-6
SAMPLE_CLOSE = 250e-9
SAMPLE_OPEN = 1150e-9
PRECHARGE = 1250e-9
# the step and the noise reach vint 50 ns after the sample opens and leave 30 ns before it closes
SIGNAL_LEAD = 800e-9
SIGNAL_END = 220e-9
READ = 200e-9
EDGE = 2e-9

THRESHOLD_STEP = 50e-6
THRESHOLD_RESOLUTION = 2e-6
THRESHOLD_LIMIT = 8e-3


def strobe_times(count):
    return [FIRST_STROBE + index * PERIOD for index in range(count)]


def _pulses(times, begin, end, low, high, start_high=False):
    """PWL points of pulses from time + begin to time + end around each time."""
    points = [(0.0, high if start_high else low)]
    level = points[0][1]
    for time in times:
        for at, value in ((time + begin, high), (time + end, low)):
            if at <= points[-1][0]:
                raise ValueError("pulses overlap")
            points += [(at, level), (at + EDGE, value)]
            level = value
    return points


def _pwl(points):
    return "pwl(" + " ".join(f"{time:.6g} {value:.6g}" for time, value in points) + ")"


def timing(count, supply):
    """PWL text of sample, sample_b, strobe and the signal window for count decisions."""
    times = strobe_times(count)
    # the sample is closed from the start until 850 ns before the first strobe
    sample = [(0.0, supply), (times[0] - PERIOD + SAMPLE_OPEN, supply), (times[0] - PERIOD + SAMPLE_OPEN + EDGE, 0.0)]
    sample_b = [(0.0, 0.0), (times[0] - PERIOD + SAMPLE_OPEN + 2 * EDGE, 0.0),
                (times[0] - PERIOD + SAMPLE_OPEN + 3 * EDGE, supply)]
    for time in times:
        sample += [(time + SAMPLE_CLOSE, 0.0), (time + SAMPLE_CLOSE + EDGE, supply),
                   (time + SAMPLE_OPEN, supply), (time + SAMPLE_OPEN + EDGE, 0.0)]
        # the dummy's gate follows the switch's, closing just after it opens
        sample_b += [(time + SAMPLE_CLOSE, supply), (time + SAMPLE_CLOSE + EDGE, 0.0),
                     (time + SAMPLE_OPEN + 2 * EDGE, 0.0), (time + SAMPLE_OPEN + 3 * EDGE, supply)]
    strobe = _pulses(times, 0.0, PRECHARGE, 0.0, supply)
    window = _pulses(times, -SIGNAL_LEAD, SIGNAL_END, 0.0, 1.0)
    return {"sample": _pwl(sample), "sample_b": _pwl(sample_b), "strobe": _pwl(strobe), "window": _pwl(window)}


def noise_pwl(values):
    """Each decision's noise on vint while its window is open, zero otherwise."""
    times = strobe_times(len(values))
    points = [(0.0, 0.0)]
    for time, value in zip(times, values):
        points += [(time - SIGNAL_LEAD, 0.0), (time - SIGNAL_LEAD + EDGE, value),
                   (time + SIGNAL_END, value), (time + SIGNAL_END + EDGE, 0.0)]
    return _pwl(points)


def trim_levels(code, supply):
    if not 0 <= code <= 31:
        raise ValueError(f"trim code {code} is not 5-bit")
    return {bit: supply * ((code >> bit) & 1) for bit in range(5)}


def deck(setup, code, hold, noise):
    """The comparator alone for len(noise) decisions at a trim code, with the noise in volts at vint."""
    supply = setup.supply
    shapes = timing(len(noise), supply)
    levels = trim_levels(code, supply)
    stop = strobe_times(len(noise))[-1] + SIGNAL_END + 10 * EDGE
    pins = "\n".join(f"vtrim{bit} trim{bit} 0 {levels[bit]:g}" for bit in (4, 3, 2, 1, 0))
    return f"""* dricap comparator trim with seeded noise
{setup.header}.temp {setup.temperature:g}
.param vdd={supply:g}
{setup.netlist}
.include {ROOT / 'spice' / 'comparator.spice'}

vsupply vdd 0 {{vdd}}

* bias, with a diode standing in for the integrator
xbias vdd 0 ibias_int ibias_cmp bias
xload ibias_int ibias_int 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* integrator output behind 1 kohm: mid-supply, and a step of v(amplitude) and the noise
* while the sample is held
vreference reference 0 {{vdd/2}}
vamplitude amplitude 0 dc 0
vwindow window 0 {shapes['window']}
vnoise noise 0 {noise_pwl(noise)}
bsource source 0 v = v(reference) + v(amplitude)*v(window) + v(noise)
rinp source vint 1k

* phases as the phase generator gives them
vsample sample_source 0 {shapes['sample']}
rsample sample_source sample 500
vsample_b sample_b_source 0 {shapes['sample_b']}
rsample_b sample_b_source sample_b 500
vstrobe strobe_source 0 {shapes['strobe']}
rstrobe strobe_source strobe 200

{pins}
vhold hold 0 {supply if hold else 0:g}

xdut vdd 0 vint sample sample_b strobe hold trim4 trim3 trim2 trim1 trim0 cmp ibias_cmp comparator
cwire cmp 0 20f

* the latch sees a fraction of a millivolt, and at the default reltol the integration error flips decisions
.option reltol=1e-5
.save v(cmp)
.tran 0.5n {stop:.6g} 0 20n
.end
"""


def decisions_from(time, cmp, supply, count):
    """cmp's level after each strobe; a level between the rails is a failed decision."""
    found = []
    for index, instant in enumerate(strobe_times(count)):
        instant += READ
        if not time[0] <= instant <= time[-1]:
            raise SimulationError(f"the record ends before decision {index + 1}")
        level = float(np.interp(instant, time, cmp))
        if abs(level - supply / 2) < 0.25 * supply:
            raise SimulationError(f"cmp at {level:.3f} V after decision {index + 1} is not a logic level")
        found.append(int(level > supply / 2))
    return found


class Bench:
    """The comparator deck in one ngspice session."""

    def __init__(self, setup, name):
        self.setup = setup
        self.name = name
        self.spice = session(str(setup.folder / f"{name}.log"))
        self.loaded = None

    def decisions(self, code, hold, noise, amplitude=0.0):
        """Decisions at a trim code with noise[k] volts on vint at decision k and a step of amplitude."""
        key = (code, hold, tuple(noise))
        if self.loaded != key:
            path = self.setup.folder / f"{self.name}.sp"
            path.write_text(deck(self.setup, code, hold, noise))
            self.spice.command("destroy all")
            if self.loaded is not None:
                self.spice.command("remcirc")
            self.spice.load(str(path))
            self.loaded = key
        self.spice.command(f"alter vamplitude dc = {amplitude:.9g}")
        output = self.spice.command("run")
        if any("timestep too small" in line.lower() for line in output):
            raise SimulationError("timestep too small")
        found = decisions_from(self.spice.vector("time"), self.spice.vector("v(cmp)"), self.setup.supply, len(noise))
        self.spice.command("destroy all")
        return found

    def threshold(self, code):
        """Input step at vint, in volts, at which the comparator turns at code with hold low."""
        def decide(step):
            return self.decisions(code, False, [0.0], step)[0]
        return search.transition_at(decide, 0.0, THRESHOLD_STEP, THRESHOLD_RESOLUTION, THRESHOLD_LIMIT)


def noise_values(seed, decisions, sigma):
    """The seed's noise for decisions a trial, trial after trial, in volts."""
    rng = np.random.default_rng([seed, decisions])
    while True:
        yield list(rng.normal(0.0, sigma, decisions))


def noisy_trim(bench, seed, decisions, sigma):
    """The trim with each trial decided on decisions draws; returns the code and the trials."""
    draws = noise_values(seed, decisions, sigma)

    def count(code):
        found = bench.decisions(code, True, next(draws))
        return sum(found), len(found)
    return trim.count_trim(count)


@dataclass
class Trim:
    seed: int
    decisions: int
    code: int
    trials: list


def _worker(job):
    setup, sigma, kind, argument = job
    bench = Bench(setup, f"worker_{multiprocessing.current_process().name.split('-')[-1]}")
    if kind == "threshold":
        return kind, argument, bench.threshold(argument)
    seed, decisions = argument
    code, trials = noisy_trim(bench, seed, decisions, sigma)
    return kind, argument, Trim(seed, decisions, code, trials)


def run_jobs(jobs, workers):
    if workers == 1:
        return [_worker(job) for job in jobs]
    with multiprocessing.get_context("fork").Pool(workers) as pool:
        return pool.map(_worker, jobs, chunksize=1)


def signed(value, digits=2):
    return f"{value:+.{digits}f}"


def section(record):
    """The page's "Trim with noise" section, as rst lines."""
    fF = record["millivolt_ff"]
    noiseless = record["noiseless_code"]
    thresholds = record["thresholds"]
    paragraph = crossings.paragraph
    lines = [HEADING, "-" * len(HEADING), ""]
    lines += [paragraph(
        f"The simulated comparator is silent, so the trim was also run with seeded Gaussian noise added to vint "
        f"after the sample switch opens, one draw a decision, with sigma {record['sigma_mv']:.3f} mV. That is the "
        f"decision noise of {record['decision_ff']:.2f} fF from the noise testbench (integrator, preamp and the latch's "
        f"own, an estimate from .noise) referred to vint through Cf/VDD, with Cf = 600 Cu and Cu = "
        f"{record['unit_ff']:.3f} fF. The comparator runs alone, as in the comparator testbench, with the "
        f"phase generator's timing, hold high and the trim pins set for each trial. The 5-bit search is the "
        f"production one, deciding each trial on one decision or on the count of 40 (kept when 20 or more are "
        f"high). The residual is the noiseless threshold at the final code with hold low, in mV at vint and in fF "
        f"(1 mV is {fF:.2f} fF)."), ""]
    lines += [paragraph(
        f"From ``make noisy-trim`` on {record['date']} at commit {record['commit']}: one part at {CORNER} "
        f"(27 C, 1.8 V) without mismatch, simulated from {record['source']}, noise seeds 1 to {record['seeds']}. "
        f"Without noise the search ends on code {noiseless}, whose residual is "
        f"{signed(thresholds[noiseless] * 1e3, 3)} mV ({signed(thresholds[noiseless] * 1e3 * fF)} fF)."), ""]

    body = []
    for decisions in (1, 40):
        trims = record["trims"][decisions]
        residuals = [thresholds[item.code] * 1e3 for item in trims]
        value = spread(residuals)
        off = sum(abs(item.code - noiseless) > 1 for item in trims)
        body.append(["One decision" if decisions == 1 else "Count of 40", f"{min(item.code for item in trims)} to "
                     f"{max(item.code for item in trims)}", str(off), signed(value.mean, 3), f"{value.sigma:.3f}",
                     f"{signed(value.least, 3)} to {signed(value.greatest, 3)}", signed(value.mean * fF),
                     f"{value.sigma * fF:.2f}", f"{signed(value.least * fF)} to {signed(value.greatest * fF)}"])
    lines += crossings.list_table(["Trial decided on", "Codes", "Seeds more than one code off", "Mean (mV)",
                                   "Sigma (mV)", "Range (mV)", "Mean (fF)", "Sigma (fF)", "Range (fF)"], body)
    lines += ["", paragraph("The final code of each seed:"), ""]
    body = []
    for single, counted in zip(record["trims"][1], record["trims"][40]):
        body.append([str(single.seed), str(single.code), str(counted.code)])
    lines += crossings.list_table(["Seed", "One decision", "Count of 40"], body)
    lines += ["", paragraph("The noiseless threshold at each final code, with hold low:"), ""]
    body = [[str(code), signed(value * 1e3, 3), signed(value * 1e3 * fF)] for code, value in sorted(thresholds.items())]
    lines += crossings.list_table(["Code", "Residual (mV)", "Residual (fF)"], body)
    return "\n".join(lines) + "\n"


def _heading(lines, index):
    return index + 1 < len(lines) and lines[index].strip() and re.fullmatch(r"([-=~^])\1*", lines[index + 1]) \
        and len(lines[index + 1]) >= len(lines[index].rstrip())


def place(page, text):
    """The page with the section replaced where it stands, or added at the end."""
    lines = page.splitlines()
    if not lines or not _heading(lines, 0):
        raise ValueError("the page does not begin with a title")
    starts = [index for index, line in enumerate(lines) if line == HEADING and _heading(lines, index)]
    if len(starts) > 1:
        raise ValueError(f"the page holds {len(starts)} '{HEADING}' sections")
    if not starts:
        return page.rstrip("\n") + "\n\n" + text
    start = starts[0]
    end = next((index for index in range(start + 2, len(lines)) if _heading(lines, index)), len(lines))
    after = "\n".join(lines[end:])
    return "\n".join(lines[:start]) + "\n" + text + ("\n" + after + "\n" if after else "")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="make noisy-trim")
    parser.add_argument("--seeds", type=int, default=SEEDS)
    parser.add_argument("--jobs", type=int, default=JOBS)
    parser.add_argument("--page", default=str(PAGE))
    arguments = parser.parse_args(argv)
    if not 2 <= arguments.seeds or not 1 <= arguments.jobs <= 2:
        sys.exit("make noisy-trim: need two seeds or more and one or two jobs")
    try:
        page_path = Path(arguments.page)
        page = page_path.read_text()
        place(page, "")
        FOLDER.mkdir(parents=True, exist_ok=True)
        setup = setups.from_arguments(CORNER, trim.TRIM_TEMPERATURE, trim.TRIM_SUPPLY, FOLDER)
        source = ("the extracted layout of comparator_core and the schematics of the other blocks"
                  if setups.EXTRACTED_CORE.exists() else "the schematics of every block, comparator_core included")
        _, decision = blocks.noise(setup, setup.temperature, setup.supply)
        unit = Macro(setup).unit_capacitance(setup.temperature, setup.supply)
        millivolt_ff = 600 * unit / setup.supply * 1e12
        sigma = decision / millivolt_ff * 1e-3
        print(f"noisy-trim: decision noise {decision:.3f} fF, Cu {unit * 1e15:.3f} fF, "
              f"sigma {sigma * 1e3:.4f} mV at vint", flush=True)

        seeds = range(1, arguments.seeds + 1)
        quiet = run_jobs([(setup, 0.0, "trim", (0, 1))], 1)[0][2]
        jobs = [(setup, sigma, "trim", (seed, decisions)) for decisions in (1, 40) for seed in seeds]
        results = run_jobs(jobs, arguments.jobs)
        trims = {1: [], 40: []}
        for _, (seed, decisions), found in results:
            trims[decisions].append(found)
            print(f"noisy-trim: seed {seed}, {decisions} a trial: code {found.code}", flush=True)
        codes = sorted({quiet.code} | {item.code for group in trims.values() for item in group})
        thresholds = {code: value for _, code, value in
                      run_jobs([(setup, sigma, "threshold", code) for code in codes], arguments.jobs)}
        record = {"date": datetime.date.today().isoformat(), "commit": crossings.commit(), "source": source,
                  "seeds": arguments.seeds, "sigma_mv": sigma * 1e3, "decision_ff": decision,
                  "unit_ff": unit * 1e15, "millivolt_ff": millivolt_ff, "noiseless_code": quiet.code,
                  "thresholds": thresholds, "trims": trims}
        text = section(record)
        page_path.write_text(place(page_path.read_text(), text))
    except (OSError, SimulationError, ValueError) as error:
        sys.exit(f"make noisy-trim: {error}")
    print(text)
    print(f"noisy-trim: wrote the '{HEADING}' section of {page_path}")


if __name__ == "__main__":
    main()
