import shutil
from pathlib import Path

import numpy as np
import pytest

from dricap import crossings, mismatch

CASES = Path(__file__).parent / "cases" / "mismatch"
RUN = {"date": "2026-12-23", "commit": "abc1234", "source": "the schematic netlists of every block"}
NOMINAL, COLD_LOW = (27.0, 1.8), (-40.0, 1.62)


def read(name="values.csv", count=4):
    return mismatch.read_samples(crossings.read_values(CASES / name), count)


def test_samples_are_read_whole():
    samples, missing, nominal = read()
    assert missing == [] and nominal == 0.88
    assert [sample.code for sample in samples] == [19, 12, 16, 25]
    assert samples[0].trimmed[COLD_LOW] == 2.0 and samples[0].untrimmed[COLD_LOW] == -12.0
    assert samples[3].worst_trimmed == -4.0 and samples[3].worst_untrimmed == -28.0


def test_a_sample_without_every_figure_is_named_not_zeroed():
    samples, missing, _ = read("values_missing.csv")
    assert missing == [3] and [sample.number for sample in samples] == [1, 2, 4]
    samples, missing, nominal = read("values.csv", count=6)
    assert missing == [5, 6] and len(samples) == 4
    flat = " ".join(mismatch.page(samples, missing, nominal, mismatch.KEPT_DEFAULT, RUN).split())
    assert "Samples 5, 6 gave no figures" in flat


@pytest.mark.parametrize("name, message", [("values_wrong_worst.csv", "worst"), ("values_half_code.csv", "code"),
                                           ("values_other_sample.csv", "sample 5")])
def test_garbled_samples_fail(name, message):
    with pytest.raises(ValueError, match=message):
        read(name)


def test_spread_of_known_values():
    value = mismatch.spread([3.0, -3.5, 1.5, -4.0])
    assert value.mean == pytest.approx(-0.75)
    assert value.sigma == pytest.approx(np.sqrt(37.25 / 3))
    assert (value.least, value.greatest, value.worst) == (-4.0, 3.0, -4.0)


def test_spread_worst_in_either_order():
    assert mismatch.spread([5.0, -6.0]).worst == -6.0
    assert mismatch.spread([-6.0, 5.0]).worst == -6.0
    assert mismatch.spread([-5.0, 6.0]).worst == 6.0


def test_spread_refuses_too_few_or_nan():
    with pytest.raises(ValueError):
        mismatch.spread([1.0])
    with pytest.raises(ValueError):
        mismatch.spread([1.0, float("nan")])


def test_drift_after_trim_and_at_code_16():
    samples, _, _ = read()
    trimmed, untrimmed, change = mismatch.drifts(samples)[COLD_LOW]
    assert trimmed.mean == pytest.approx(-0.25) and trimmed.worst == -4.0
    assert untrimmed.mean == pytest.approx(-0.75) and untrimmed.worst == -3.0
    # corrections of 11, -10, 0 and 25 fF at 27 C, 14, -10, 0 and 24 fF at -40 C and 1.62 V
    assert change == pytest.approx(100 * ((11 * 12.6 + 10 * 9 + 25 * 21.6) / (121 + 100 + 625) - 1))


def test_a_step_constant_in_mv_shows_no_change():
    samples, _, _ = read()
    for sample in samples:
        correction = sample.trimmed[NOMINAL] - sample.untrimmed[NOMINAL]
        for condition in mismatch.CONDITIONS[1:]:
            sample.trimmed[condition] = sample.untrimmed[condition] + correction * 1.8 / condition[1]
    changes = {condition: change for condition, (_, _, change) in mismatch.drifts(samples).items()}
    assert all(change == pytest.approx(0, abs=1e-9) for change in changes.values())


def test_a_step_that_grows_when_hot_shows_its_sign():
    samples, _, _ = read()
    for sample in samples:
        correction = sample.trimmed[NOMINAL] - sample.untrimmed[NOMINAL]
        sample.trimmed[125.0, 1.98] = sample.untrimmed[125.0, 1.98] + 1.16 * correction * 1.8 / 1.98
    assert mismatch.step_change(samples, (125.0, 1.98)) == pytest.approx(16.0)


def test_no_change_when_every_sample_sits_at_code_16():
    samples, _, _ = read()
    for sample in samples:
        sample.trimmed = dict(sample.untrimmed)
    assert mismatch.step_change(samples, COLD_LOW) is None


def test_histogram():
    samples, _, _ = read()
    samples.append(mismatch.Sample(5, 12, 1.0, 2.0))
    assert mismatch.histogram(samples) == {12: 2, 16: 1, 19: 1, 25: 1}


def test_kept_section():
    kept = mismatch.kept_section((CASES / "page_edited.rst").read_text())
    assert kept.startswith("Earlier design\n--------------\n") and "Edited by hand" in kept
    assert "Trim codes" not in kept and kept.endswith("8 to 25.\n")
    assert mismatch.kept_section((CASES / "page_without_kept.rst").read_text()) is None
    later = (CASES / "page_edited.rst").read_text() + "\nLater\n-----\n\nMore.\n"
    assert "More" not in mismatch.kept_section(later)
    assert mismatch.kept_section(mismatch.KEPT_DEFAULT) == mismatch.KEPT_DEFAULT


def test_default_section_holds_the_earlier_figures():
    for figure in ("+3.3", "4.2", "-6.25", "+9.12", "+16", "22.4", "-44.6", "+41.5", "8 to 25"):
        assert figure in mismatch.KEPT_DEFAULT


def test_page():
    samples, missing, nominal = read()
    text = mismatch.page(samples, missing, nominal, mismatch.KEPT_DEFAULT, RUN)
    flat = " ".join(text.split())
    assert "on 2026-12-23 at commit abc1234" in flat and "4 fixed-seed mismatch samples" in flat
    assert "from the schematic netlists of every block" in flat
    assert "Without mismatch the worst offset after trim at the typical corner is +0.88 fF." in flat
    sigma = np.sqrt(37.25 / 3)
    after = ["* - After trim (fF)", "- -0.75", f"- {sigma:.2f}", "- -4.00", "- +3.00", "- -4.00",
             f"- {-0.75 - 3 * sigma:+.2f}", f"- {-0.75 + 3 * sigma:+.2f}"]
    lines = [line.strip() for line in text.splitlines()]
    start = lines.index(after[0])
    assert lines[start:start + 8] == after
    assert lines[lines.index("* - -40 C, 1.62 V") + 7] == "- -9.1%"
    assert "The trim codes ran from 12 to 25 over the 4 samples." in flat
    assert text.rstrip().endswith("Its trim codes ran from 8 to 25.")
    assert mismatch.kept_section(text) == mismatch.KEPT_DEFAULT


def test_page_names_the_samples_left_out():
    samples, missing, nominal = read("values_missing.csv")
    flat = " ".join(mismatch.page(samples, missing, nominal, mismatch.KEPT_DEFAULT, RUN).split())
    assert "4 fixed-seed mismatch samples" in flat
    assert "Sample 3 gave no figures. The statistics below cover the other 3." in flat


def test_configuration_reports_every_figure():
    text = mismatch.configuration(32)
    assert text.startswith('include = "signoff/dricap.toml"')
    assert text.count("[[spec]]") == 11 and text.count("samples = 32") == 11
    assert 'figure = "offset.offset_untrimmed_m40c_1p62v_ff"' in text
    assert 'figure = "offset.trim_code"' in text


@pytest.fixture
def folders(monkeypatch, tmp_path):
    monkeypatch.setattr(mismatch, "OUT", tmp_path / "out")
    monkeypatch.setattr(mismatch, "PAGE", tmp_path / "mismatch.rst")
    monkeypatch.setattr(mismatch, "CONFIG", tmp_path / "mismatch.toml")
    monkeypatch.setattr(mismatch, "SAMPLES", 4)
    return tmp_path


def fake_run(values):
    def run(arguments, out):
        assert arguments[:3] == ["sim", str(mismatch.CONFIG), "offset"]
        assert arguments[3:] == ["--corner", "typical", "--samples", "4"]
        (out / "spec").mkdir(parents=True)
        shutil.copy(CASES / values, out / "spec" / "values.csv")
        return 0
    return run


def test_main_keeps_the_earlier_section(folders, monkeypatch, capsys):
    shutil.copy(CASES / "page_edited.rst", folders / "mismatch.rst")
    monkeypatch.setattr(crossings, "run_signoff", fake_run("values.csv"))
    mismatch.main()
    text = (folders / "mismatch.rst").read_text()
    assert "Edited by hand" in text and "Generated text" not in text and "Codes 1 to 2" not in text
    assert "trim codes 12 to 25" in capsys.readouterr().out


def test_main_refuses_a_page_without_the_section(folders, monkeypatch):
    shutil.copy(CASES / "page_without_kept.rst", folders / "mismatch.rst")
    monkeypatch.setattr(crossings, "run_signoff", fake_run("values.csv"))
    with pytest.raises(SystemExit) as stop:
        mismatch.main()
    assert "Earlier design" in str(stop.value.code)
    assert (folders / "mismatch.rst").read_text() == (CASES / "page_without_kept.rst").read_text()


def test_main_fails_loudly_on_a_missing_sample(folders, monkeypatch):
    monkeypatch.setattr(crossings, "run_signoff", fake_run("values_missing.csv"))
    with pytest.raises(SystemExit) as stop:
        mismatch.main()
    assert "sample 3 gave no figures" in str(stop.value.code)
    assert "Sample 3 gave no figures" in " ".join((folders / "mismatch.rst").read_text().split())


def test_main_fails_without_values(folders, monkeypatch):
    monkeypatch.setattr(crossings, "run_signoff", lambda arguments, out: 1)
    with pytest.raises(SystemExit) as stop:
        mismatch.main()
    assert "values.csv" in str(stop.value.code)
    assert not (folders / "mismatch.rst").exists()
