"""The differential offset over fixed-seed mismatch samples at typical, and its section of doc/mismatch.rst."""

import argparse
import datetime
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from dricap import crossings
from dricap.mismatch import AIM_FF, KEPT_HEADING, KEPT_OPTIONAL, check_worst, numbered, reported_rows, signed, spread
from dricap.offset import CONDITIONS, condition_name

SAMPLES = 32
BENCH = "diff_offset"
CORNER = "typical"
CONFIG = Path("build/mismatch/mismatch_diff.toml")
OUT = Path("build/signoff/mismatch_diff")
PAGE = crossings.ROOT / "doc" / "mismatch.rst"
HEADING = "Differential mode"
NOMINAL_ROWS = {"diff_offset": "worst", "diff_common_mode": "common_mode"}
# a difference of three figures, each printed to 0.01 fF
SUM_ROUNDING = 0.02


def condition_row(temperature, supply):
    return f"mismatch_diff_offset_{condition_name(temperature, supply)}"


def rows():
    """{row: (figure of the bench, unit, about)} for every figure that the record reads."""
    found = {"mismatch_diff_trim_code": ("trim_code", "", "Trim code of each sample"),
             "mismatch_diff_offset": ("offset_ff", "fF", "DIFF offset after trim, worst of five conditions")}
    for temperature, supply in CONDITIONS:
        found[condition_row(temperature, supply)] = (
            f"offset_{condition_name(temperature, supply)}_ff", "fF",
            f"DIFF offset after trim at {temperature:g} C and {supply:g} V")
    found |= {"mismatch_diff_single_offset": ("single_offset_27c_1p8v_ff", "fF",
                                              "Single-mode offset at the same code, 27 C and 1.8 V"),
              "mismatch_diff_mode_difference": ("mode_difference_ff", "fF",
                                                "DIFF offset less the single-mode offset at 27 C and 1.8 V"),
              "mismatch_diff_common_0p5pf": ("offset_common_0p5pf_ff", "fF", "DIFF offset at C1 = C2 near 0.5 pF"),
              "mismatch_diff_common_6pf": ("offset_common_6pf_ff", "fF", "DIFF offset at C1 = C2 near 6 pF"),
              "mismatch_diff_common_mode": ("common_mode_ff", "fF", "Common-mode shift from 0.5 to 6 pF")}
    return found


def configuration(samples):
    """The sign-off configuration with a reported row for each figure of the differential offset
    bench, so that signoff's values.csv holds every figure of every sample."""
    lines = [f'include = "{crossings.SIGNOFF_CONFIG}"', ""]
    table = [(name, *fields) for name, fields in rows().items()]
    return "\n".join(lines + reported_rows(BENCH, table, samples))


@dataclass
class DiffSample:
    number: int
    code: int
    worst: float
    offsets: dict
    single: float
    mode_difference: float
    common_low: float
    common_high: float
    common_mode: float


def diff_sample(number, found):
    """One sample from {row: value}, checked against itself."""
    # adding zero turns the bench's -0.00 into 0, which the record then prints as +0.00
    found = {row: value + 0.0 for row, value in found.items()}
    code = found["mismatch_diff_trim_code"]
    if code != int(code) or not 0 <= code <= 31:
        raise ValueError(f"{CORNER} sample {number} has trim code {code:g}")
    offsets = {condition: found[condition_row(*condition)] for condition in CONDITIONS}
    sample = DiffSample(number, int(code), found["mismatch_diff_offset"], offsets,
                        found["mismatch_diff_single_offset"], found["mismatch_diff_mode_difference"],
                        found["mismatch_diff_common_0p5pf"], found["mismatch_diff_common_6pf"],
                        found["mismatch_diff_common_mode"])
    check_worst(sample.worst, offsets.values(), number, "in DIFF mode")

    nominal = offsets[CONDITIONS[0]]
    if abs(sample.mode_difference - (nominal - sample.single)) > SUM_ROUNDING:
        raise ValueError(f"sample {number}: the mode difference, {sample.mode_difference:g} fF, is not the DIFF "
                         f"offset less the single mode's at 27 C and 1.8 V ({nominal:g} - {sample.single:g} fF)")
    if abs(sample.common_mode - abs(sample.common_high - sample.common_low)) > SUM_ROUNDING:
        raise ValueError(f"sample {number}: the common-mode shift, {sample.common_mode:g} fF, is not the distance "
                         f"between {sample.common_low:g} and {sample.common_high:g} fF")
    return sample


def read_samples(values, count):
    """Samples 1 to count that hold every figure, the numbers of those that do not, and
    {"worst": value, "common_mode": value} of the run without mismatch, as far as it was run."""
    wanted = set(rows())
    figures, nominal = {}, {}
    for (row, where), value in values.items():
        if row in NOMINAL_ROWS and where == CORNER:
            nominal[NOMINAL_ROWS[row]] = value.value + 0.0
            continue
        match = re.fullmatch(r"([a-z]+) sample ([0-9]+)", where)
        if row not in wanted or not match or match.group(1) != CORNER or not 1 <= int(match.group(2)) <= count:
            raise ValueError(f"values.csv gives {row} at {where}, which this run does not hold")
        figures.setdefault(int(match.group(2)), {})[row] = value.value

    samples, missing = [], []
    for number in range(1, count + 1):
        found = figures.get(number, {})
        if set(found) != wanted:
            missing.append(number)
            continue
        samples.append(diff_sample(number, found))
    return samples, missing, nominal


def figures(samples):
    """[(name, spread)] in the order of the record's table."""
    found = [("DIFF offset, worst of five (fF)", spread(sample.worst for sample in samples))]
    for condition in CONDITIONS:
        found.append((f"DIFF offset, {condition[0]:g} C, {condition[1]:g} V (fF)",
                      spread(sample.offsets[condition] for sample in samples)))
    found += [("Single-mode offset, 27 C, 1.8 V (fF)", spread(sample.single for sample in samples)),
              ("DIFF less single, 27 C, 1.8 V (fF)", spread(sample.mode_difference for sample in samples)),
              ("Common-mode shift, 0.5 to 6 pF (fF)", spread(sample.common_mode for sample in samples))]
    return found


def codes_text(samples):
    codes = [sample.code for sample in samples]
    if min(codes) == max(codes):
        return f"All samples trimmed to code {codes[0]}."
    return f"The trim codes ran from {min(codes)} to {max(codes)}."


def margin_text(samples):
    worst = spread(sample.worst for sample in samples)
    low, high = worst.mean - 3 * worst.sigma, worst.mean + 3 * worst.sigma
    place = "within" if -AIM_FF <= low and high <= AIM_FF else "outside"
    return (f"Mean - 3 sigma of the worst DIFF offset is {signed(low)} fF and mean + 3 sigma is {signed(high)} fF, "
            f"{place} the aim of +-{AIM_FF:g} fF. {codes_text(samples)}")


def section(samples, missing, nominal, run):
    """The page's "Differential mode" section, ending in a newline."""
    paragraph = crossings.paragraph
    count = len(samples) + len(missing)
    lines = [HEADING, "-" * len(HEADING), "",
             paragraph("In the differential mode (DIFF high) a bridged pair is measured, C1 on EXC and C2 on EXCN, "
                       "both on SNS. Its offset is C1 - C2 at the 127/128 transition with C1 = C2 = 3.2 pF. The "
                       "differential offset testbench trims once at 27 C and 1.8 V, as the single mode does, with "
                       "the sample's own mismatch. It then holds the code and measures the offset at the same five "
                       "conditions, the single mode's offset at 27 C and 1.8 V, and the common-mode shift, which is "
                       "the change of the transition as C1 = C2 moves from 0.5 to 6 pF at 27 C and 1.8 V."), ""]
    text = (f"From ``make mismatch-diff`` on {run['date']} at commit {run['commit']}: the differential offset "
            f"testbench in {count} fixed-seed mismatch samples (seeds 1 to {count}) at the typical corner (tt, "
            f"27 C and 1.8 V), simulated from {run['source']}. Sigma is the sample standard deviation (n - 1).")
    if missing:
        text += f" {numbered(missing).capitalize()} gave no figures, and the statistics cover the other {len(samples)}."
    if "worst" in nominal:
        text += f" Without mismatch the worst DIFF offset after trim is {signed(nominal['worst'])} fF."
    if "common_mode" in nominal:
        text += f" Without mismatch the common-mode shift is {nominal['common_mode']:.2f} fF."
    lines += [paragraph(text), ""]

    body = [[name, signed(value.mean), f"{value.sigma:.2f}", signed(value.least), signed(value.greatest),
             signed(value.mean - 3 * value.sigma), signed(value.mean + 3 * value.sigma)]
            for name, value in figures(samples)]
    lines += crossings.list_table(["Figure", "Mean", "Sigma", "Least", "Greatest", "Mean - 3 sigma",
                                   "Mean + 3 sigma"], body)
    lines += ["", paragraph(margin_text(samples))]
    return "\n".join(lines) + "\n"


def headings(text):
    """[(title, underline, offset of the title line)] of every section heading in text."""
    lines = text.splitlines(keepends=True)
    found, offset = [], 0
    for index, line in enumerate(lines):
        title = line.rstrip("\r\n")
        if index + 1 < len(lines) and title.strip():
            underline = lines[index + 1].rstrip("\r\n")
            if re.fullmatch(r"([-=~^])\1*", underline) and len(underline) >= len(title):
                found.append((title, underline[0], offset))
        offset += len(line)
    return found


def place(page, text):
    """The page with text in place of its differential section, or ahead of the history sections
    when it has none; every other byte of the page is kept."""
    found = headings(page)
    if not found or found[0][1] != "=" or found[0][2] != 0:
        raise ValueError("the page does not begin with a title")
    if not any(title == KEPT_HEADING for title, _, _ in found):
        raise ValueError(f"the page has no '{KEPT_HEADING}' section")
    own = [index for index, (title, mark, _) in enumerate(found) if title == HEADING and mark == "-"]
    if len(own) > 1:
        raise ValueError(f"the page holds {len(own)} '{HEADING}' sections")
    if own:
        start = found[own[0]][2]
        end = found[own[0] + 1][2] if own[0] + 1 < len(found) else len(page)
        return page[:start] + text + ("\n\n" if end < len(page) else "") + page[end:]
    later = KEPT_OPTIONAL[KEPT_OPTIONAL.index(HEADING) + 1:] + (KEPT_HEADING,)
    start = next(offset for title, _, offset in found if title in later)
    return page[:start] + text + "\n\n" + page[start:]


def read_page(path):
    try:
        return path.read_text()
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error.strerror}") from None


def core_arguments(cores):
    if cores is None:
        return []
    if crossings.cores():
        raise ValueError("give the cores by CORES or by --cores, not both")
    return ["-j", str(cores)]


def summary(samples):
    return [f"{name}: mean {signed(value.mean)}, sigma {value.sigma:.2f}, range {signed(value.least)} to "
            f"{signed(value.greatest)}, mean +- 3 sigma {signed(value.mean - 3 * value.sigma)} to "
            f"{signed(value.mean + 3 * value.sigma)}" for name, value in figures(samples)] + [margin_text(samples)]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="make mismatch-diff")
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--cores", type=int)
    parser.add_argument("--page", type=Path, default=PAGE)
    arguments = parser.parse_args(argv)
    if arguments.samples < 2 or arguments.cores is not None and arguments.cores < 1:
        sys.exit("mismatch-diff: need two samples or more and one core or more")
    try:
        place(read_page(arguments.page), "")
        cores = core_arguments(arguments.cores)
        reference = crossings.load(crossings.SIGNOFF_CONFIG)
        run = {"date": datetime.date.today().isoformat(), "commit": crossings.commit(),
               "source": crossings.netlist_source(reference)}
        (crossings.ROOT / CONFIG).parent.mkdir(parents=True, exist_ok=True)
        (crossings.ROOT / CONFIG).write_text(configuration(arguments.samples))

        crossings.run_signoff(["sim", str(CONFIG), BENCH, "--corner", CORNER, "--samples", str(arguments.samples),
                               *cores], OUT)
        values = crossings.read_values(crossings.ROOT / OUT / "spec" / "values.csv")
        samples, missing, nominal = read_samples(values, arguments.samples)
        if len(samples) < 2:
            raise ValueError(f"{len(samples)} of {arguments.samples} samples hold every figure")

        text = section(samples, missing, nominal, run)
        arguments.page.write_text(place(read_page(arguments.page), text))
    except (OSError, ValueError) as error:
        sys.exit(f"mismatch-diff: {error}")
    for line in summary(samples):
        print(f"mismatch-diff: {line}")
    print(f"mismatch-diff: wrote the '{HEADING}' section of {arguments.page}")
    if missing:
        sys.exit(f"mismatch-diff: {numbered(missing)} gave no figures")


if __name__ == "__main__":
    main()
