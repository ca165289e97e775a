"""Offset over 32 fixed-seed mismatch samples at typical, and doc/mismatch.rst."""

import datetime
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from dricap import crossings, search
from dricap.offset import CONDITIONS, condition_name

SAMPLES = 32
CORNER = "typical"
CONFIG = Path("build/mismatch/mismatch.toml")
OUT = Path("build/signoff/mismatch")
PAGE = Path("doc/mismatch.rst")
KEPT_HEADING = "Earlier design"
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
    for name, figure, unit, about in rows:
        lines += ["[[spec]]", f'name = "{name}"', f'figure = "offset.{figure}"']
        lines += [f'unit = "{unit}"'] if unit else []
        lines += [f"samples = {samples}", "stretch = true", f'about = "{about}"', ""]
    return "\n".join(lines)


@dataclass
class Sample:
    number: int
    code: int
    worst_trimmed: float
    worst_untrimmed: float
    trimmed: dict = field(default_factory=dict)
    untrimmed: dict = field(default_factory=dict)


def read_samples(values, count):
    """Samples 1 to count that hold every figure, the numbers of those that do not, and the offset
    after trim without mismatch (None when it was not run)."""
    rows = {CODE_ROW, TRIMMED_ROW, UNTRIMMED_ROW}
    for temperature, supply in CONDITIONS:
        rows |= {trimmed_row(temperature, supply), untrimmed_row(temperature, supply)}
    figures = {}
    for (row, where), value in values.items():
        if row == NOMINAL_ROW and where == CORNER:
            continue
        match = re.fullmatch(rf"{CORNER} sample ([0-9]+)", where)
        if row not in rows or not match or not 1 <= int(match.group(1)) <= count:
            raise ValueError(f"values.csv gives {row} at {where}, which this run does not hold")
        figures.setdefault(int(match.group(1)), {})[row] = value.value

    samples, missing = [], []
    for number in range(1, count + 1):
        found = figures.get(number, {})
        if set(found) != rows:
            missing.append(number)
            continue
        code = found[CODE_ROW]
        if code != int(code) or not 0 <= code <= 31:
            raise ValueError(f"sample {number} has trim code {code:g}")
        sample = Sample(number, int(code), found[TRIMMED_ROW], found[UNTRIMMED_ROW])
        for condition in CONDITIONS:
            sample.trimmed[condition] = found[trimmed_row(*condition)]
            sample.untrimmed[condition] = found[untrimmed_row(*condition)]
        check_worst(sample.worst_trimmed, sample.trimmed.values(), number, "after trim")
        check_worst(sample.worst_untrimmed, sample.untrimmed.values(), number, "at code 16")
        samples.append(sample)
    nominal = values.get((NOMINAL_ROW, CORNER))
    return samples, missing, None if nominal is None else nominal.value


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


def kept_section(text):
    """The section under KEPT_HEADING, up to the next heading of any level."""
    lines = text.splitlines()

    def heading(index):
        return index + 1 < len(lines) and lines[index].strip() and \
            re.fullmatch(r"([-=~^])\1*", lines[index + 1]) and len(lines[index + 1]) >= len(lines[index])
    for start, line in enumerate(lines):
        if line == KEPT_HEADING and heading(start):
            end = next((index for index in range(start + 2, len(lines)) if heading(index)), len(lines))
            return "\n".join(lines[start:end]).rstrip() + "\n"
    return None


def numbered(missing):
    return f"sample {missing[0]}" if len(missing) == 1 else f"samples {', '.join(map(str, missing))}"


def signed(value):
    return f"{value:+.2f}"


def page(samples, missing, nominal, kept, run):
    after = spread(sample.worst_trimmed for sample in samples)
    before = spread(sample.worst_untrimmed for sample in samples)
    codes = histogram(samples)
    paragraph = crossings.paragraph
    lines = ["Offset over mismatch", "====================", "",
             paragraph("The offset is the sensor capacitance at the 127/128 transition less 128 units of the "
                       "array. The offset testbench trims once at 27 C and 1.8 V with the sample's own mismatch, "
                       "then holds the code and measures the offset at 27 C and 1.8 V and at the four extremes "
                       "of -40/125 C and 1.62/1.98 V. It measures the same five offsets at trim code 16, which "
                       "is the offset before trim. The figure of a sample is the worst of its five conditions."),
             "", "Run", "---", ""]
    text = (f"From ``make mismatch`` on {run['date']} at commit {run['commit']}: the offset testbench in "
            f"{len(samples) + len(missing)} fixed-seed mismatch samples at the typical corner (tt, 27 C, 1.8 V), "
            f"simulated from {run['source']}. Sigma is the sample standard deviation (n - 1).")
    if missing:
        text += (f" {numbered(missing).capitalize()} gave no figures. The statistics below cover the "
                 f"other {len(samples)}.")
    if nominal is not None:
        text += f" Without mismatch the worst offset after trim at the typical corner is {signed(nominal)} fF."
    lines += [paragraph(text), "", "Offset", "------", ""]
    body = []
    for name, value in (("After trim (fF)", after), ("Before trim, code 16 (fF)", before)):
        body.append([name, signed(value.mean), f"{value.sigma:.2f}", signed(value.least), signed(value.greatest),
                     signed(value.worst), signed(value.mean - 3 * value.sigma), signed(value.mean + 3 * value.sigma)])
    lines += crossings.list_table(["Figure", "Mean", "Sigma", "Least", "Greatest", "Worst", "Mean - 3 sigma",
                                   "Mean + 3 sigma"], body)

    lines += ["", "Drift against 27 C and 1.8 V", "----------------------------", "",
              paragraph("The drift of a condition is a sample's offset there less its offset at 27 C and 1.8 V, "
                        "in fF. At code 16 it is the drift of the untrimmed offset alone. At the trimmed code it "
                        "also holds the drift of the trim correction, which is the offset at the trimmed code "
                        "less that at code 16. The step change compares the trim correction at each condition "
                        "with that at 27 C and 1.8 V by a least-squares fit over the samples, after scaling by "
                        "the supply to refer it to the integrator output, so that it reads as the drift of the "
                        "trim step in mV."), ""]
    body = []
    for (temperature, supply), (trimmed, untrimmed, change) in drifts(samples).items():
        body.append([f"{temperature:g} C, {supply:g} V", signed(trimmed.mean), f"{trimmed.sigma:.2f}",
                     signed(trimmed.worst), signed(untrimmed.mean), f"{untrimmed.sigma:.2f}", signed(untrimmed.worst),
                     "not measured" if change is None else f"{change:+.1f}%"])
    lines += crossings.list_table(["Condition", "Trimmed mean", "Trimmed sigma", "Trimmed worst", "Code 16 mean",
                                   "Code 16 sigma", "Code 16 worst", "Step change"], body)

    lines += ["", "Trim codes", "----------", "",
              paragraph(f"The trim codes ran from {min(codes)} to {max(codes)} over the {len(samples)} samples."), ""]
    lines += crossings.list_table(["Code", "Samples"], [[str(code), str(count)] for code, count in codes.items()])
    return "\n".join(lines) + "\n\n" + kept


def summary(samples):
    after = spread(sample.worst_trimmed for sample in samples)
    before = spread(sample.worst_untrimmed for sample in samples)
    codes = [sample.code for sample in samples]
    return [f"offset after trim: mean {signed(after.mean)} fF, sigma {after.sigma:.2f} fF, "
            f"range {signed(after.least)} to {signed(after.greatest)} fF, "
            f"mean + 3 sigma {signed(after.mean + 3 * after.sigma)} fF",
            f"offset before trim: mean {signed(before.mean)} fF, sigma {before.sigma:.2f} fF, "
            f"range {signed(before.least)} to {signed(before.greatest)} fF",
            f"trim codes {min(codes)} to {max(codes)}"]


def main():
    try:
        page_path = crossings.ROOT / PAGE
        kept = KEPT_DEFAULT
        if page_path.exists():
            kept = kept_section(page_path.read_text())
            if kept is None:
                raise ValueError(f"{PAGE} has no '{KEPT_HEADING}' section to keep")
        reference = crossings.load(crossings.SIGNOFF_CONFIG)
        run = {"date": datetime.date.today().isoformat(), "commit": crossings.commit(),
               "source": crossings.netlist_source(reference)}
        (crossings.ROOT / CONFIG).parent.mkdir(parents=True, exist_ok=True)
        (crossings.ROOT / CONFIG).write_text(configuration(SAMPLES))
        crossings.run_signoff(["sim", str(CONFIG), "offset", "--corner", CORNER, "--samples", str(SAMPLES)], OUT)
        values = crossings.read_values(crossings.ROOT / OUT / "spec" / "values.csv")
        samples, missing, nominal = read_samples(values, SAMPLES)
        text = page(samples, missing, nominal, kept, run)
    except ValueError as error:
        sys.exit(f"mismatch: {error}")
    page_path.write_text(text)
    for line in summary(samples):
        print(f"mismatch: {line}")
    print(f"mismatch: wrote {PAGE}")
    if missing:
        sys.exit(f"mismatch: {numbered(missing)} gave no figures")


if __name__ == "__main__":
    main()
