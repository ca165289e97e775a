"""Offset over 32 fixed-seed mismatch samples at typical and at slow, and doc/mismatch.rst."""

import datetime
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from dricap import crossings, search
from dricap.offset import CONDITIONS, condition_name

SAMPLES = 32
CORNERS = {"typical": "tt", "slow": "ss"}
CONFIG = Path("build/mismatch/mismatch.toml")
OUT = Path("build/signoff/mismatch")
STEP_CONFIG = "benches/trimstep.toml"
STEP_OUT = Path("build/signoff/mismatch_step")
STEP_CORNERS = {"tt": "tt_27c_1p8v", "ss": "ss_27c_1p8v", "ff": "ff_27c_1p8v"}
STEP_ROW = "trim_step"
PAGE = Path("doc/mismatch.rst")
KEPT_HEADING = "Earlier design"
KEPT_OPTIONAL = ("Trim with noise", "Differential mode", "Design before the resize")
AIM_FF = 12.5
REACH_CODES = 15
NOMINAL_ROW = "offset_after_trim"
TRIMMED_ROW = "offset_after_trim_mismatch"
UNTRIMMED_ROW = "offset_before_trim"
CODE_ROW = "mismatch_trim_code"
ROUNDING = 0.006

KEPT_DEFAULT = f"""{KEPT_HEADING}
{'-' * len(KEPT_HEADING)}

.. make mismatch keeps this section as it stands when it writes the page again

The earlier design, which compared vint with VREF and trimmed on the preamp, gave these
figures in 32 samples of the offset bench at typical, on commit 467e6a5 (schematic).

.. list-table::
   :header-rows: 1

   * - Figure
     - Mean
     - Sigma
     - Least
     - Greatest
     - Mean + 3 sigma
   * - Offset after trim (fF)
     - +3.3
     - 4.2
     - -6.25
     - +9.12
     - +16
   * - Offset before trim, code 16 (fF)
     - not recorded
     - 22.4
     - -44.6
     - +41.5
     - not recorded

Its trim codes ran from 8 to 25.
"""


def trimmed_row(temperature, supply):
    return f"mismatch_offset_{condition_name(temperature, supply)}"


def untrimmed_row(temperature, supply):
    return f"mismatch_offset_untrimmed_{condition_name(temperature, supply)}"


def configuration(samples):
    """The sign-off configuration with a reported row for each figure of the offset bench that no
    locked row reads, so that signoff's values.csv holds every figure of every sample."""
    lines = [f'include = "{crossings.SIGNOFF_CONFIG}"', ""]
    rows = [(CODE_ROW, "trim_code", "", "Trim code of each sample")]
    for temperature, supply in CONDITIONS:
        name = condition_name(temperature, supply)
        rows.append((trimmed_row(temperature, supply), f"offset_{name}_ff", "fF",
                     f"Offset after trim at {temperature:g} C and {supply:g} V"))
        rows.append((untrimmed_row(temperature, supply), f"offset_untrimmed_{name}_ff", "fF",
                     f"Offset at trim code 16 at {temperature:g} C and {supply:g} V"))
    return "\n".join(lines + reported_rows("offset", rows, samples))


def reported_rows(bench, rows, samples):
    """Reported-only rows of (name, figure, unit, about) on a bench's figures, in every sample."""
    lines = []
    for name, figure, unit, about in rows:
        lines += ["[[spec]]", f'name = "{name}"', f'figure = "{bench}.{figure}"']
        lines += [f'unit = "{unit}"'] if unit else []
        lines += [f"samples = {samples}", "stretch = true", f'about = "{about}"', ""]
    return lines


@dataclass
class Sample:
    number: int
    code: int
    worst_trimmed: float
    worst_untrimmed: float
    trimmed: dict = field(default_factory=dict)
    untrimmed: dict = field(default_factory=dict)


def read_samples(values, count, corner="typical"):
    """Samples 1 to count of corner that hold every figure, the numbers of those that do not, and
    the corner's offset after trim without mismatch (None when it was not run)."""
    rows = {CODE_ROW, TRIMMED_ROW, UNTRIMMED_ROW}
    for temperature, supply in CONDITIONS:
        rows |= {trimmed_row(temperature, supply), untrimmed_row(temperature, supply)}
    figures = {}
    for (row, where), value in values.items():
        if row == NOMINAL_ROW and where in CORNERS:
            continue
        match = re.fullmatch(r"([a-z]+) sample ([0-9]+)", where)
        if row not in rows or not match or match.group(1) not in CORNERS or not 1 <= int(match.group(2)) <= count:
            raise ValueError(f"values.csv gives {row} at {where}, which this run does not hold")
        if match.group(1) == corner:
            figures.setdefault(int(match.group(2)), {})[row] = value.value

    samples, missing = [], []
    for number in range(1, count + 1):
        found = figures.get(number, {})
        if set(found) != rows:
            missing.append(number)
            continue
        code = found[CODE_ROW]
        if code != int(code) or not 0 <= code <= 31:
            raise ValueError(f"{corner} sample {number} has trim code {code:g}")
        sample = Sample(number, int(code), found[TRIMMED_ROW], found[UNTRIMMED_ROW])
        for condition in CONDITIONS:
            sample.trimmed[condition] = found[trimmed_row(*condition)]
            sample.untrimmed[condition] = found[untrimmed_row(*condition)]
        check_worst(sample.worst_trimmed, sample.trimmed.values(), number, "after trim")
        check_worst(sample.worst_untrimmed, sample.untrimmed.values(), number, "at code 16")
        samples.append(sample)
    nominal = values.get((NOMINAL_ROW, corner))
    return samples, missing, None if nominal is None else nominal.value


def read_steps(values):
    """{process: trim step in mV at 27 C and 1.8 V} from the comparator testbench."""
    names = {name: process for process, name in STEP_CORNERS.items()}
    steps = {}
    for (row, where), value in values.items():
        if where not in names:
            raise ValueError(f"values.csv gives {row} at {where}, which the step run does not hold")
        if row == STEP_ROW:
            if not value.value > 0:
                raise ValueError(f"the trim step at {where} is {value.value:g} mV, not positive")
            steps[names[where]] = value.value
    return steps


def step_fit(samples):
    """Trim step in fF at 27 C and 1.8 V, a least-squares fit of each sample's correction
    (offset at its code less that at code 16) against its distance from code 16."""
    nominal = CONDITIONS[0]
    distance = np.array([sample.code - search.TRIM_NEUTRAL for sample in samples], dtype=float)
    correction = np.array([sample.trimmed[nominal] - sample.untrimmed[nominal] for sample in samples])
    power = float(np.dot(distance, distance))
    if power == 0:
        return None
    step = float(np.dot(distance, correction)) / power
    if not step > 0:
        raise ValueError(f"the corrections give a trim step of {step:g} fF, not positive")
    return step


@dataclass
class Reach:
    process: str
    step_mv: float
    step_ff: float = None
    sigma_ff: float = None
    sigma_mv: float = None
    sigma_from: str = ""

    @property
    def sigmas(self):
        return None if self.sigma_mv is None else REACH_CODES * self.step_mv / self.sigma_mv


def reaches(records, steps):
    """The trim's reach in sigma of the raw spread at tt, ss and ff.  tt and ss take their spread
    from their own samples, converted to mV by their own step in fF and in mV; ff has no samples
    and takes the larger of those two in mV, since the kit's mismatch is a threshold shift."""
    found = {}
    for corner, (samples, _, _) in records.items():
        process = CORNERS[corner]
        if process not in steps:
            raise ValueError(f"no trim step in mV at {process}")
        step_ff = step_fit(samples)
        if step_ff is None:
            raise ValueError(f"every {corner} sample sits at code 16, so no step in fF")
        sigma_ff = spread(sample.worst_untrimmed for sample in samples).sigma
        found[process] = Reach(process, steps[process], step_ff, sigma_ff, sigma_ff * steps[process] / step_ff,
                               f"its own {len(samples)} samples")
    own = [reach for reach in found.values()]
    for process in STEP_CORNERS:
        if process in found:
            continue
        if process not in steps:
            raise ValueError(f"no trim step in mV at {process}")
        largest = max(own, key=lambda reach: reach.sigma_mv)
        found[process] = Reach(process, steps[process], sigma_mv=largest.sigma_mv,
                               sigma_from=f"the larger spread in mV, at {largest.process}")
    return {process: found[process] for process in STEP_CORNERS}


def check_worst(worst, values, number, what):
    """The bench's worst of five must be one of its five values, and the largest."""
    values = list(values)
    if abs(abs(worst) - abs(search.worst(values))) > ROUNDING or \
            not any(abs(worst - value) <= ROUNDING for value in values):
        raise ValueError(f"sample {number}: the worst offset {what}, {worst:g} fF, is not the worst of "
                         f"its five conditions ({', '.join(f'{value:g}' for value in values)})")


@dataclass
class Spread:
    mean: float
    sigma: float
    least: float
    greatest: float
    worst: float


def spread(values):
    """Mean, sample standard deviation (n - 1), range and the value of largest magnitude."""
    values = [float(value) for value in values]
    if len(values) < 2:
        raise ValueError("a spread needs two values or more")
    worst = search.worst(values)
    return Spread(float(np.mean(values)), float(np.std(values, ddof=1)), min(values), max(values), worst)


def step_change(samples, condition):
    """Change in percent of the trim correction at condition against 27 C and 1.8 V, from a
    least-squares fit over the samples; None when every sample sits at code 16."""
    nominal = CONDITIONS[0]
    reference = np.array([sample.trimmed[nominal] - sample.untrimmed[nominal] for sample in samples])
    # scaled by the supply, since a threshold in mV at vint is worth Cf/VDD in fF
    moved = np.array([sample.trimmed[condition] - sample.untrimmed[condition] for sample in samples])
    moved = moved * condition[1] / nominal[1]
    power = float(np.dot(reference, reference))
    if power == 0:
        return None
    return 100 * (float(np.dot(reference, moved)) / power - 1)


def drifts(samples):
    """{condition: (spread of the drift after trim, spread of the drift at code 16, step change)}."""
    nominal = CONDITIONS[0]
    result = {}
    for condition in CONDITIONS[1:]:
        trimmed = [sample.trimmed[condition] - sample.trimmed[nominal] for sample in samples]
        untrimmed = [sample.untrimmed[condition] - sample.untrimmed[nominal] for sample in samples]
        result[condition] = (spread(trimmed), spread(untrimmed), step_change(samples, condition))
    return result


def histogram(samples):
    counts = {}
    for sample in samples:
        counts[sample.code] = counts.get(sample.code, 0) + 1
    return dict(sorted(counts.items()))


def kept_section(text, heading=KEPT_HEADING):
    """The section under heading, up to the next heading of any level."""
    lines = text.splitlines()

    def is_heading(index):
        return index + 1 < len(lines) and lines[index].strip() and \
            re.fullmatch(r"([-=~^])\1*", lines[index + 1]) and len(lines[index + 1]) >= len(lines[index])
    for start, line in enumerate(lines):
        if line == heading and is_heading(start):
            end = next((index for index in range(start + 2, len(lines)) if is_heading(index)), len(lines))
            return "\n".join(lines[start:end]).rstrip() + "\n"
    return None


def numbered(missing):
    return f"sample {missing[0]}" if len(missing) == 1 else f"samples {', '.join(map(str, missing))}"


def signed(value):
    return f"{value:+.2f}"


def margin_text(corner, samples):
    after = spread(sample.worst_trimmed for sample in samples)
    low, high = after.mean - 3 * after.sigma, after.mean + 3 * after.sigma
    place = "within" if -AIM_FF <= low and high <= AIM_FF else "outside"
    nominal = CONDITIONS[0]
    widest = max(CONDITIONS, key=lambda condition: spread(sample.trimmed[condition] for sample in samples).sigma)
    widest_sigma = spread(sample.trimmed[widest] for sample in samples).sigma
    text = (f"At {corner}, mean - 3 sigma after trim is {signed(low)} fF and mean + 3 sigma is {signed(high)} fF, "
            f"{place} the aim of +-{AIM_FF:g} fF.")
    if widest == nominal:
        return text + f" The trimmed spread is widest at 27 C and 1.8 V (sigma {widest_sigma:.2f} fF)."
    return text + (f" The trimmed spread is widest at {widest[0]:g} C and {widest[1]:g} V "
                   f"(sigma {widest_sigma:.2f} fF).")


def page(records, reach, kept, run):
    """records is {corner: (samples, missing, nominal)}, reach {process: Reach}, kept the text of the
    sections that the page keeps."""
    paragraph = crossings.paragraph
    lines = ["Offset over mismatch", "====================", "",
             paragraph("The offset is the sensor capacitance at the 127/128 transition less 128 units of the "
                       "array. The offset testbench trims once at 27 C and 1.8 V with the sample's own mismatch, "
                       "then holds the code and measures the offset at 27 C and 1.8 V and at the four extremes "
                       "of -40/125 C and 1.62/1.98 V. It measures the same five offsets at trim code 16, which "
                       "is the offset before trim. The figure of a sample is the worst of its five conditions."),
             "", "Run", "---", ""]
    counts = {corner: len(samples) + len(missing) for corner, (samples, missing, _) in records.items()}
    text = (f"From ``make mismatch`` on {run['date']} at commit {run['commit']}: the offset testbench in "
            + " and ".join(f"{count} fixed-seed mismatch samples at the {corner} corner" for corner, count in counts.items())
            + f", simulated from {run['source']}. The typical corner is tt, 27 C and 1.8 V, and the slow corner "
            f"ss, -40 C and 1.62 V with high resistors and capacitors; the trim is at 27 C and 1.8 V at both. "
            f"Sigma is the sample standard deviation (n - 1).")
    for corner, (samples, missing, nominal) in records.items():
        if missing:
            text += (f" At {corner}, {numbered(missing)} gave no figures, and the statistics cover the "
                     f"other {len(samples)}.")
        if nominal is not None:
            text += f" Without mismatch the worst offset after trim at the {corner} corner is {signed(nominal)} fF."
    lines += [paragraph(text), "", "Offset", "------", ""]
    body = []
    for corner, (samples, _, _) in records.items():
        after = spread(sample.worst_trimmed for sample in samples)
        before = spread(sample.worst_untrimmed for sample in samples)
        for name, value in ((f"After trim, {corner} (fF)", after), (f"Before trim, code 16, {corner} (fF)", before)):
            body.append([name, signed(value.mean), f"{value.sigma:.2f}", signed(value.least), signed(value.greatest),
                         signed(value.worst), signed(value.mean - 3 * value.sigma),
                         signed(value.mean + 3 * value.sigma)])
    lines += crossings.list_table(["Figure", "Mean", "Sigma", "Least", "Greatest", "Worst", "Mean - 3 sigma",
                                   "Mean + 3 sigma"], body)

    lines += ["", "Margin", "------", ""]
    lines += [paragraph(" ".join(margin_text(corner, samples) for corner, (samples, _, _) in records.items())), ""]

    lines += ["Reach of the trim", "-----------------", "",
              paragraph(f"The trim reaches {REACH_CODES} steps from code 16 on its shorter side. The raw spread is "
                        f"the sigma of the worst offset at code 16, in fF from the samples and in mV at the "
                        f"comparator input through the ratio of the step in fF (a least-squares fit of each "
                        f"sample's correction against its distance from code 16) to the step in mV (the "
                        f"comparator testbench at 27 C and 1.8 V with the passives of the process's sign-off "
                        f"corner, from benches/trimstep.toml). The fast process has no samples and takes the "
                        f"larger spread in mV, since the kit's mismatch is a threshold shift, constant in mV."), ""]
    body = []
    for process, value in reach.items():
        body.append([process, f"{value.step_mv:.3f}", "not run" if value.step_ff is None else f"{value.step_ff:.2f}",
                     "not run" if value.sigma_ff is None else f"{value.sigma_ff:.2f}", f"{value.sigma_mv:.3f}",
                     value.sigma_from, f"{value.sigmas:.1f}"])
    lines += crossings.list_table(["Process", "Step (mV)", "Step (fF)", "Raw sigma (fF)", "Raw sigma (mV)",
                                   "Spread from", "Reach (sigma)"], body)

    lines += ["", "Drift against 27 C and 1.8 V", "----------------------------", "",
              paragraph("The drift of a condition is a sample's offset there less its offset at 27 C and 1.8 V, "
                        "in fF. At code 16 it is the drift of the untrimmed offset alone. At the trimmed code it "
                        "also holds the drift of the trim correction, which is the offset at the trimmed code "
                        "less that at code 16. The step change compares the trim correction at each condition "
                        "with that at 27 C and 1.8 V by a least-squares fit over the samples, after scaling by "
                        "the supply to refer it to the integrator output, so that it reads as the drift of the "
                        "trim step in mV."), ""]
    body = []
    for corner, (samples, _, _) in records.items():
        for (temperature, supply), (trimmed, untrimmed, change) in drifts(samples).items():
            body.append([corner, f"{temperature:g} C, {supply:g} V", signed(trimmed.mean), f"{trimmed.sigma:.2f}",
                         signed(trimmed.worst), signed(untrimmed.mean), f"{untrimmed.sigma:.2f}",
                         signed(untrimmed.worst), "not measured" if change is None else f"{change:+.1f}%"])
    lines += crossings.list_table(["Corner", "Condition", "Trimmed mean", "Trimmed sigma", "Trimmed worst",
                                   "Code 16 mean", "Code 16 sigma", "Code 16 worst", "Step change"], body)

    lines += ["", "Trim codes", "----------", ""]
    histograms = {corner: histogram(samples) for corner, (samples, _, _) in records.items()}
    lines += [paragraph(" ".join(f"At {corner} the trim codes ran from {min(codes)} to {max(codes)}."
                                 for corner, codes in histograms.items())), ""]
    every = sorted(set().union(*histograms.values()))
    lines += crossings.list_table(["Code", *[f"Samples at {corner}" for corner in histograms]],
                                  [[str(code), *[str(codes.get(code, 0)) for codes in histograms.values()]]
                                   for code in every])
    return "\n".join(lines) + "\n\n" + "\n".join(kept)


def summary(corner, samples):
    after = spread(sample.worst_trimmed for sample in samples)
    before = spread(sample.worst_untrimmed for sample in samples)
    codes = [sample.code for sample in samples]
    return [f"{corner}: offset after trim: mean {signed(after.mean)} fF, sigma {after.sigma:.2f} fF, "
            f"range {signed(after.least)} to {signed(after.greatest)} fF, "
            f"mean - 3 sigma {signed(after.mean - 3 * after.sigma)} fF, "
            f"mean + 3 sigma {signed(after.mean + 3 * after.sigma)} fF",
            f"{corner}: offset before trim: mean {signed(before.mean)} fF, sigma {before.sigma:.2f} fF, "
            f"range {signed(before.least)} to {signed(before.greatest)} fF",
            f"{corner}: trim codes {min(codes)} to {max(codes)}"]


def kept_sections(text):
    """The sections that the page keeps, the optional ones first when present; the earlier design's
    section is required on a page that exists."""
    if text is None:
        return [KEPT_DEFAULT]
    kept = [section for section in (kept_section(text, heading) for heading in KEPT_OPTIONAL) if section]
    earlier = kept_section(text)
    if earlier is None:
        raise ValueError(f"{PAGE} has no '{KEPT_HEADING}' section to keep")
    return [section + "\n" for section in kept] + [earlier]


def main():
    try:
        page_path = crossings.ROOT / PAGE
        kept = kept_sections(page_path.read_text() if page_path.exists() else None)
        reference = crossings.load(crossings.SIGNOFF_CONFIG)
        run = {"date": datetime.date.today().isoformat(), "commit": crossings.commit(),
               "source": crossings.netlist_source(reference)}
        (crossings.ROOT / CONFIG).parent.mkdir(parents=True, exist_ok=True)
        (crossings.ROOT / CONFIG).write_text(configuration(SAMPLES))
        crossings.run_signoff(["sim", str(CONFIG), "offset", "--corner", ",".join(CORNERS), "--samples",
                               str(SAMPLES)], OUT)
        values = crossings.read_values(crossings.ROOT / OUT / "spec" / "values.csv")
        records = {corner: read_samples(values, SAMPLES, corner) for corner in CORNERS}
        crossings.run_signoff(["sim", STEP_CONFIG, "comparator_trim", "--corner", ",".join(STEP_CORNERS.values()),
                               "--samples", "0"], STEP_OUT)
        steps = read_steps(crossings.read_values(crossings.ROOT / STEP_OUT / "spec" / "values.csv"))
        for corner, (samples, _, _) in records.items():
            if len(samples) < 2:
                raise ValueError(f"{corner} has {len(samples)} samples with every figure")
        reach = reaches(records, steps)
        text = page(records, reach, kept, run)
    except ValueError as error:
        sys.exit(f"mismatch: {error}")
    page_path.write_text(text)
    for corner, (samples, _, _) in records.items():
        for line in summary(corner, samples):
            print(f"mismatch: {line}")
    for process, value in reach.items():
        print(f"mismatch: {process}: raw sigma {value.sigma_mv:.3f} mV, reach {value.sigmas:.1f} sigma")
    print(f"mismatch: wrote {PAGE}")
    missing = [f"{corner} {numbered(lost)}" for corner, (_, lost, _) in records.items() if lost]
    if missing:
        sys.exit(f"mismatch: {', '.join(missing)} gave no figures")


if __name__ == "__main__":
    main()
