import shutil
from pathlib import Path

import numpy as np
import pytest

from dricap import crossings, mismatch, mismatchdiff

CASES = Path(__file__).parent / "cases" / "mismatchdiff"
RUN = {"date": "2026-12-24", "commit": "abc1234", "source": "the schematic netlists of every block"}
NOMINAL, HOT_LOW = (27.0, 1.8), (125.0, 1.62)
WORST_SIGMA = np.sqrt(31.5 / 3)


def read(name="values.csv", count=4):
    return mismatchdiff.read_samples(crossings.read_values(CASES / name), count)


def edited(tmp_path, old, new, name="values.csv"):
    text = (CASES / name).read_text()
    assert text.count(old) == 1
    path = tmp_path / "values.csv"
    path.write_text(text.replace(old, new))
    return crossings.read_values(path)


def table(text):
    """{figure: [cells]} of the record's table."""
    lines = [line.strip() for line in text.splitlines()]
    rows = {}
    for index, line in enumerate(lines):
        if line.startswith("* - ") and line != "* - Figure":
            rows[line[4:]] = [cell[2:] for cell in lines[index + 1:index + 7]]
    return rows


def section(name="values.csv", count=4):
    samples, missing, nominal = read(name, count)
    return mismatchdiff.section(samples, missing, nominal, RUN)


def test_samples_are_read_whole():
    samples, missing, nominal = read()
    assert missing == [] and nominal == {"worst": -0.5, "common_mode": 0.5}
    assert [sample.code for sample in samples] == [17, 14, 16, 19]
    assert [sample.worst for sample in samples] == [-2.0, 3.0, -1.5, 4.5]
    assert samples[0].offsets[HOT_LOW] == -2.0 and samples[3].offsets[NOMINAL] == 0.5
    assert [sample.mode_difference for sample in samples] == [0.5, 1.25, -2.0, 1.0]
    assert (samples[2].common_low, samples[2].common_high, samples[2].common_mode) == (-1.0, 0.25, 1.25)


def test_known_statistics():
    rows = table(section())
    assert rows["DIFF offset, worst of five (fF)"] == [
        "+1.00", f"{WORST_SIGMA:.2f}", "-2.00", "+4.50", f"{1 - 3 * WORST_SIGMA:+.2f}", f"{1 + 3 * WORST_SIGMA:+.2f}"]
    assert rows["DIFF offset, worst of five (fF)"][1] == "3.24"
    assert rows["DIFF offset, 27 C, 1.8 V (fF)"][:4] == ["+0.19", f"{np.std([-0.25, 1.5, -1, 0.5], ddof=1):.2f}",
                                                         "-1.00", "+1.50"]
    assert rows["DIFF offset, 125 C, 1.62 V (fF)"][:4] == ["-0.25", "1.32", "-2.00", "+1.00"]
    assert rows["Single-mode offset, 27 C, 1.8 V (fF)"][:4] == ["+0.00", "0.79", "-0.75", "+1.00"]
    assert rows["DIFF less single, 27 C, 1.8 V (fF)"][:4] == ["+0.19", "1.49", "-2.00", "+1.25"]
    assert rows["Common-mode shift, 0.5 to 6 pF (fF)"] == ["+0.75", "0.35", "+0.50", "+1.25", "-0.31", "+1.81"]
    assert len(rows) == 9


def test_spread_is_the_sample_deviation():
    value = mismatch.spread(sample.worst for sample in read()[0])
    assert value.mean == pytest.approx(1.0) and value.sigma == pytest.approx(WORST_SIGMA)
    assert value.sigma != pytest.approx(np.sqrt(31.5 / 4))


def test_section_text():
    text = section()
    flat = " ".join(text.split())
    assert text.startswith("Differential mode\n-----------------\n\n") and text.endswith(".\n")
    assert "From ``make mismatch-diff`` on 2026-12-24 at commit abc1234" in flat
    assert "4 fixed-seed mismatch samples (seeds 1 to 4) at the typical corner" in flat
    assert "simulated from the schematic netlists of every block" in flat
    assert "Sigma is the sample standard deviation (n - 1)." in flat
    assert "Without mismatch the worst DIFF offset after trim is -0.50 fF." in flat
    assert "Without mismatch the common-mode shift is 0.50 fF." in flat
    assert (f"Mean - 3 sigma of the worst DIFF offset is {1 - 3 * WORST_SIGMA:+.2f} fF and mean + 3 sigma is "
            f"{1 + 3 * WORST_SIGMA:+.2f} fF, within the aim of +-12.5 fF.") in flat
    assert "The trim codes ran from 14 to 19." in flat
    assert "gave no figures" not in flat
    assert len(mismatch.kept_section(text, "Differential mode")) == len(text)


def test_the_aim_is_missed_on_either_side():
    samples, _, _ = read()
    for sample in samples:
        sample.worst += 1
    assert "+11.72 fF, within the aim" in mismatchdiff.margin_text(samples)
    for sample in samples:
        sample.worst += 2
    assert "+13.72 fF, outside the aim" in mismatchdiff.margin_text(samples)
    for sample in samples:
        sample.worst -= 7
    assert "-12.72 fF and" in mismatchdiff.margin_text(samples) and "outside" in mismatchdiff.margin_text(samples)
    for sample in samples:
        sample.code = 16
    assert mismatchdiff.margin_text(samples).endswith("All samples trimmed to code 16.")


@pytest.mark.parametrize("offsets, worst, good", [
    ([2.0, -3.0, 0.5, 1.0, -1.0], -3.0, True), ([-1.0, 1.0, 0.5, -3.0, 2.0], -3.0, True),
    ([2.0, -3.0, 0.5, 1.0, -1.0], 2.0, False), ([-1.0, 1.0, 0.5, -3.0, 2.0], 2.0, False),
    ([2.0, -3.0, 0.5, 1.0, -1.0], 3.0, False), ([3.5, -3.0, 0.5, 1.0, -1.0], -3.0, False),
    ([-3.0, 0.5, 1.0, -1.0, 3.5], 3.5, True)])
def test_worst_of_five_in_either_order(offsets, worst, good):
    found = {mismatchdiff.condition_row(*condition): value for condition, value in zip(mismatch.CONDITIONS, offsets)}
    found |= {"mismatch_diff_trim_code": 16.0, "mismatch_diff_offset": worst, "mismatch_diff_single_offset": 0.0,
              "mismatch_diff_mode_difference": offsets[0], "mismatch_diff_common_0p5pf": 0.0,
              "mismatch_diff_common_6pf": 0.5, "mismatch_diff_common_mode": 0.5}
    if good:
        assert mismatchdiff.diff_sample(1, found).worst == worst
    else:
        with pytest.raises(ValueError, match="sample 1: the worst offset in DIFF mode"):
            mismatchdiff.diff_sample(1, found)


def test_a_negative_zero_reads_as_zero():
    found = {mismatchdiff.condition_row(*condition): 0.25 for condition in mismatch.CONDITIONS}
    found |= {"mismatch_diff_trim_code": 16.0, "mismatch_diff_offset": 0.25, "mismatch_diff_single_offset": 0.25,
              "mismatch_diff_mode_difference": -0.0, "mismatch_diff_common_0p5pf": -0.0,
              "mismatch_diff_common_6pf": 0.5, "mismatch_diff_common_mode": 0.5}
    sample = mismatchdiff.diff_sample(1, found)
    assert mismatch.signed(sample.mode_difference) == "+0.00" and mismatch.signed(sample.common_low) == "+0.00"


@pytest.mark.parametrize("old, new, message", [
    ("mode_difference,typical sample 1,0.5,", "mode_difference,typical sample 1,-0.5,", "mode difference"),
    ("mode_difference,typical sample 2,1.25,", "mode_difference,typical sample 2,2.5,", "mode difference"),
    ("common_mode,typical sample 1,0.75,", "common_mode,typical sample 1,-0.75,", "common-mode shift"),
    ("common_mode,typical sample 3,1.25,", "common_mode,typical sample 3,2.5,", "common-mode shift"),
    ("trim_code,typical sample 2,14.0,", "trim_code,typical sample 2,14.5,", "trim code 14.5"),
    ("trim_code,typical sample 2,14.0,", "trim_code,typical sample 2,32.0,", "trim code 32")])
def test_a_sample_at_odds_with_itself_fails(tmp_path, old, new, message):
    with pytest.raises(ValueError, match=message):
        mismatchdiff.read_samples(edited(tmp_path, old, new), 4)


def test_a_sample_without_every_figure_is_named_not_zeroed():
    samples, missing, _ = read("values_missing.csv")
    assert missing == [3] and [sample.number for sample in samples] == [1, 2, 4]
    flat = " ".join(section("values_missing.csv").split())
    assert "4 fixed-seed mismatch samples (seeds 1 to 4)" in flat
    assert "Sample 3 gave no figures, and the statistics cover the other 3." in flat
    samples, missing, _ = read("values.csv", count=6)
    assert missing == [5, 6] and len(samples) == 4
    assert "Samples 5, 6 gave no figures" in " ".join(section("values.csv", 6).split())


def test_a_run_without_the_nominal_rows_says_nothing_of_them(tmp_path):
    values = edited(tmp_path, "diff_offset,typical,-0.5,fF,layout\ndiff_common_mode,typical,0.5,fF,layout\n", "")
    samples, missing, nominal = mismatchdiff.read_samples(values, 4)
    assert nominal == {} and len(samples) == 4
    assert "Without mismatch" not in mismatchdiff.section(samples, missing, nominal, RUN)


@pytest.mark.parametrize("old, new", [
    ("diff_offset,typical,", "diff_offset,slow,"),
    ("diff_common_mode,typical,", "diff_code_error,typical,"),
    ("mismatch_diff_offset,typical sample 1,", "mismatch_diff_offset,slow sample 1,"),
    ("mismatch_diff_single_offset,typical sample 4,", "mismatch_diff_single_offset,typical sample 5,"),
    ("mismatch_diff_common_6pf,typical sample 2,", "mismatch_diff_common_6pf,typical,")])
def test_an_unexpected_row_fails(tmp_path, old, new):
    with pytest.raises(ValueError, match="which this run does not hold"):
        mismatchdiff.read_samples(edited(tmp_path, old, new), 4)


def test_unexpected_and_garbled_files_fail():
    with pytest.raises(ValueError, match="mismatch_offset_27c_1p8v at typical sample 2"):
        read("values_unexpected.csv")
    with pytest.raises(ValueError, match="line 17"):
        read("values_garbled.csv")


def test_configuration_reports_every_figure():
    text = mismatchdiff.configuration(32)
    assert text.startswith('include = "signoff/dricap.toml"')
    assert text.count("[[spec]]") == 12 and text.count("samples = 32") == 12 and text.count("stretch = true") == 12
    for figure in ("trim_code", "offset_ff", "offset_m40c_1p62v_ff", "offset_125c_1p98v_ff",
                   "single_offset_27c_1p8v_ff", "mode_difference_ff", "offset_common_0p5pf_ff",
                   "offset_common_6pf_ff", "common_mode_ff"):
        assert f'figure = "diff_offset.{figure}"' in text
    assert "min =" not in text and "max =" not in text


def test_the_section_is_inserted_ahead_of_the_history():
    page = (CASES / "page.rst").read_text()
    text = section()
    placed = mismatchdiff.place(page, text)
    start = page.index("Design before the resize\n")
    assert placed == page[:start] + text + "\n\n" + page[start:]
    assert placed.index("Trim with noise") < placed.index("Differential mode") < placed.index("Design before")


def test_the_section_is_replaced_where_it_stands():
    page = (CASES / "page_with_section.rst").read_text()
    text = section()
    placed = mismatchdiff.place(page, text)
    start, end = page.index("Differential mode\n"), page.index("Design before the resize\n")
    assert placed == page[:start] + text + "\n\n" + page[end:]
    assert "+9.99" not in placed and "Old differential text" not in placed
    assert mismatchdiff.place(placed, text) == placed
    assert mismatchdiff.place(mismatchdiff.place((CASES / "page.rst").read_text(), text), text) == \
        mismatchdiff.place((CASES / "page.rst").read_text(), text)


def test_the_section_at_the_end_of_a_page_is_replaced():
    page = (CASES / "page.rst").read_text() + "\nDifferential mode\n-----------------\n\nOld text.\n"
    placed = mismatchdiff.place(page, section())
    assert placed == page[:page.index("Differential mode\n")] + section()


@pytest.mark.parametrize("page, message", [
    ((CASES / "page_without_history.rst").read_text(), "Earlier design"),
    ((CASES / "page.rst").read_text().split("\n", 2)[2], "title"),
    ((CASES / "page_with_section.rst").read_text().replace("Design before the resize\n---",
                                                           "Differential mode\n-----------------\n\nDesign "
                                                           "before the resize\n---"), "2 'Differential mode'")])
def test_a_page_without_the_headings_it_needs_fails(page, message):
    with pytest.raises(ValueError, match=message):
        mismatchdiff.place(page, section())


def test_make_mismatch_keeps_the_section():
    page = mismatchdiff.place((CASES / "page.rst").read_text(), section())
    kept = mismatch.kept_sections(page)
    assert [part.split("\n", 1)[0] for part in kept] == ["Trim with noise", "Differential mode",
                                                        "Design before the resize", "Earlier design"]
    assert kept[1] == section() + "\n"


@pytest.fixture
def folders(monkeypatch, tmp_path):
    monkeypatch.setattr(mismatchdiff, "OUT", tmp_path / "out")
    monkeypatch.setattr(mismatchdiff, "CONFIG", tmp_path / "mismatch_diff.toml")
    monkeypatch.setattr(crossings, "commit", lambda: "abc1234")
    monkeypatch.delenv("CORES", raising=False)
    shutil.copy(CASES / "page.rst", tmp_path / "mismatch.rst")
    return tmp_path


def fake_run(values, cores=()):
    def run(arguments, out):
        assert arguments == ["sim", str(mismatchdiff.CONFIG), "diff_offset", "--corner", "typical",
                             "--samples", "4", *cores]
        (out / "spec").mkdir(parents=True)
        if values:
            shutil.copy(CASES / values, out / "spec" / "values.csv")
        return 0
    return run


def page_arguments(folders, *more):
    return ["--samples", "4", "--page", str(folders / "mismatch.rst"), *more]


def test_main_writes_its_own_section(folders, monkeypatch, capsys):
    monkeypatch.setattr(crossings, "run_signoff", fake_run("values.csv", ("-j", "2")))
    mismatchdiff.main(page_arguments(folders, "--cores", "2"))
    page, text = (CASES / "page.rst").read_text(), (folders / "mismatch.rst").read_text()
    start = page.index("Design before the resize\n")
    written = text[start:text.index("Design before the resize\n")]
    assert text[:start] == page[:start] and text.endswith(page[start:])
    assert "at commit abc1234" in " ".join(written.split()) and "diff_offset.common_mode_ff" in \
        (folders / "mismatch_diff.toml").read_text()
    assert "within the aim of +-12.5 fF" in " ".join(written.split())
    assert "mismatch-diff: wrote the 'Differential mode' section" in capsys.readouterr().out


def test_main_fails_loudly_on_a_missing_sample(folders, monkeypatch):
    monkeypatch.setattr(crossings, "run_signoff", fake_run("values_missing.csv"))
    with pytest.raises(SystemExit) as stop:
        mismatchdiff.main(page_arguments(folders))
    assert "sample 3 gave no figures" in str(stop.value.code)
    assert "Sample 3 gave no figures" in " ".join((folders / "mismatch.rst").read_text().split())


@pytest.mark.parametrize("values, message", [(None, "values.csv"), ("values_garbled.csv", "not a number"),
                                             ("values_unexpected.csv", "does not hold")])
def test_main_fails_on_bad_values_and_leaves_the_page(folders, monkeypatch, values, message):
    monkeypatch.setattr(crossings, "run_signoff", fake_run(values))
    with pytest.raises(SystemExit) as stop:
        mismatchdiff.main(page_arguments(folders))
    assert message in str(stop.value.code)
    assert (folders / "mismatch.rst").read_text() == (CASES / "page.rst").read_text()


def test_main_checks_the_page_before_it_runs(folders, monkeypatch):
    shutil.copy(CASES / "page_without_history.rst", folders / "mismatch.rst")
    monkeypatch.setattr(crossings, "run_signoff", lambda arguments, out: pytest.fail("signoff was run"))
    with pytest.raises(SystemExit) as stop:
        mismatchdiff.main(page_arguments(folders))
    assert "Earlier design" in str(stop.value.code)
    with pytest.raises(SystemExit) as stop:
        mismatchdiff.main(["--page", str(folders / "absent.rst")])
    assert "cannot read" in str(stop.value.code)


def test_main_takes_the_cores_once(folders, monkeypatch):
    monkeypatch.setenv("CORES", "2")
    monkeypatch.setattr(crossings, "run_signoff", lambda arguments, out: pytest.fail("signoff was run"))
    with pytest.raises(SystemExit) as stop:
        mismatchdiff.main(page_arguments(folders, "--cores", "2"))
    assert "not both" in str(stop.value.code)
    for arguments in (["--samples", "1"], ["--cores", "0"]):
        with pytest.raises(SystemExit):
            mismatchdiff.main(page_arguments(folders) + arguments)
