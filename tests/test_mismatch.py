import shutil
from pathlib import Path

import numpy as np
import pytest

from dricap import crossings, mismatch

CASES = Path(__file__).parent / "cases" / "mismatch"
RUN = {"date": "2026-12-23", "commit": "abc1234", "source": "the schematic netlists of every block"}
NOMINAL, COLD_LOW = (27.0, 1.8), (-40.0, 1.62)


STEPS = {"tt": 0.35, "ss": 0.3, "ff": 0.4}


def read(name="values.csv", count=4, corner="typical"):
    return mismatch.read_samples(crossings.read_values(CASES / name), count, corner)


def records(name="values.csv", count=4):
    found = {"typical": read(name, count)}
    found["slow"] = read("values_two.csv", 4, "slow")
    return found


def page(name="values.csv", count=4, kept=(mismatch.KEPT_DEFAULT,)):
    found = records(name, count)
    return mismatch.page(found, mismatch.reaches(found, STEPS), list(kept), RUN)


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
    flat = " ".join(page("values.csv", 6).split())
    assert "At typical, samples 5, 6 gave no figures, and the statistics cover the other 4." in flat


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
    text = page()
    flat = " ".join(text.split())
    assert "on 2026-12-23 at commit abc1234" in flat
    assert "4 fixed-seed mismatch samples at the typical corner and 4 fixed-seed mismatch samples at the slow" in flat
    assert "from the schematic netlists of every block" in flat
    assert "Without mismatch the worst offset after trim at the typical corner is +0.88 fF." in flat
    assert "Without mismatch the worst offset after trim at the slow corner is -0.50 fF." in flat
    sigma = np.sqrt(37.25 / 3)
    after = ["* - After trim, typical (fF)", "- -0.75", f"- {sigma:.2f}", "- -4.00", "- +3.00", "- -4.00",
             f"- {-0.75 - 3 * sigma:+.2f}", f"- {-0.75 + 3 * sigma:+.2f}"]
    lines = [line.strip() for line in text.splitlines()]
    start = lines.index(after[0])
    assert lines[start:start + 8] == after
    slow = lines.index("* - After trim, slow (fF)")
    assert lines[slow + 1:slow + 3] == ["- -1.50", f"- {2 * sigma:.2f}"]
    cold = [index for index, line in enumerate(lines) if line == "- -40 C, 1.62 V"]
    assert lines[cold[0] - 1] == "* - typical" and lines[cold[0] + 7] == "- -9.1%"
    assert lines[cold[1] - 1] == "* - slow" and lines[cold[1] + 7] == "- -9.1%"
    assert "At typical the trim codes ran from 12 to 25." in flat
    assert f"At typical, mean - 3 sigma after trim is {-0.75 - 3 * sigma:+.2f} fF" in flat
    assert "outside the aim of +-12.5 fF" not in flat.split("At slow")[0]
    assert "At slow, mean - 3 sigma after trim is" in flat and "outside the aim of +-12.5 fF" in flat
    assert text.rstrip().endswith("Its trim codes ran from 8 to 25.")
    assert mismatch.kept_section(text) == mismatch.KEPT_DEFAULT


def test_page_names_the_samples_left_out():
    flat = " ".join(page("values_missing.csv").split())
    assert "4 fixed-seed mismatch samples at the typical corner" in flat
    assert "At typical, sample 3 gave no figures, and the statistics cover the other 3." in flat


def test_step_fit_of_known_corrections():
    samples, _, _ = read()
    # corrections of 11, -10, 0 and 25 fF at codes 19, 12, 16 and 25
    assert mismatch.step_fit(samples) == pytest.approx((3 * 11 + 4 * 10 + 9 * 25) / (9 + 16 + 81))
    for sample in samples:
        sample.code = 16
    assert mismatch.step_fit(samples) is None


def test_a_step_of_the_wrong_sign_fails():
    samples, _, _ = read()
    for sample in samples:
        sample.code = 32 - sample.code
    with pytest.raises(ValueError, match="not positive"):
        mismatch.step_fit(samples)


def test_reach_in_sigma():
    found = records()
    reach = mismatch.reaches(found, STEPS)
    step = (3 * 11 + 4 * 10 + 9 * 25) / (9 + 16 + 81)
    sigma = mismatch.spread([-12.0, 10.0, -28.0, samples_worst_untrimmed(found["typical"][0])[2]]).sigma
    assert reach["tt"].step_ff == pytest.approx(step) and reach["tt"].sigma_ff == pytest.approx(sigma)
    assert reach["tt"].sigma_mv == pytest.approx(sigma * 0.35 / step)
    assert reach["tt"].sigmas == pytest.approx(15 * step / sigma)
    # the slow samples are the typical ones doubled, so their step and spread double together
    assert reach["ss"].sigma_mv == pytest.approx(sigma * 0.3 / step)
    assert reach["ff"].sigma_mv == pytest.approx(reach["tt"].sigma_mv) and "tt" in reach["ff"].sigma_from
    assert reach["ff"].sigmas == pytest.approx(15 * 0.4 / reach["tt"].sigma_mv)


def samples_worst_untrimmed(samples):
    return [sample.worst_untrimmed for sample in samples]


def test_fast_takes_the_larger_spread_in_either_order():
    found = records()
    larger_at_slow = mismatch.reaches(found, {"tt": 0.3, "ss": 0.35, "ff": 0.4})
    assert larger_at_slow["ff"].sigma_mv == pytest.approx(larger_at_slow["ss"].sigma_mv)
    assert larger_at_slow["ff"].sigma_mv > larger_at_slow["tt"].sigma_mv
    larger_at_typical = mismatch.reaches(found, {"tt": 0.35, "ss": 0.3, "ff": 0.4})
    assert larger_at_typical["ff"].sigma_mv == pytest.approx(larger_at_typical["tt"].sigma_mv)


def test_steps_are_read_by_process():
    assert mismatch.read_steps(crossings.read_values(CASES / "steps.csv")) == STEPS
    with pytest.raises(ValueError, match="typical"):
        mismatch.read_steps(crossings.read_values(CASES / "steps_other_corner.csv"))
    found = records()
    with pytest.raises(ValueError, match="ff"):
        mismatch.reaches(found, {"tt": 0.35, "ss": 0.3})


def test_slow_samples_are_read_apart_from_typical():
    typical, _, nominal = read("values_two.csv", 4, "typical")
    slow, missing, slow_nominal = read("values_two.csv", 4, "slow")
    assert missing == [] and (nominal, slow_nominal) == (0.88, -0.5)
    assert [sample.worst_untrimmed for sample in slow] == [2 * sample.worst_untrimmed for sample in typical]


def test_configuration_reports_every_figure():
    text = mismatch.configuration(32)
    assert text.startswith('include = "signoff/dricap.toml"')
    assert text.count("[[spec]]") == 11 and text.count("samples = 32") == 11
    assert 'figure = "offset.offset_untrimmed_m40c_1p62v_ff"' in text
    assert 'figure = "offset.trim_code"' in text


@pytest.fixture
def folders(monkeypatch, tmp_path):
    monkeypatch.setattr(mismatch, "OUT", tmp_path / "out")
    monkeypatch.setattr(mismatch, "STEP_OUT", tmp_path / "steps")
    monkeypatch.setattr(mismatch, "PAGE", tmp_path / "mismatch.rst")
    monkeypatch.setattr(mismatch, "CONFIG", tmp_path / "mismatch.toml")
    monkeypatch.setattr(mismatch, "SAMPLES", 4)
    return tmp_path


def fake_run(values, steps="steps.csv"):
    def run(arguments, out):
        (out / "spec").mkdir(parents=True)
        if arguments[2] == "offset":
            assert arguments[:2] == ["sim", str(mismatch.CONFIG)]
            assert arguments[3:] == ["--corner", "typical,slow", "--samples", "4"]
            shutil.copy(CASES / values, out / "spec" / "values.csv")
        else:
            assert arguments == ["sim", mismatch.STEP_CONFIG, "comparator_trim", "--corner",
                                 "tt_27c_1p8v,ss_27c_1p8v,ff_27c_1p8v", "--samples", "0"]
            shutil.copy(CASES / steps, out / "spec" / "values.csv")
        return 0
    return run


def test_main_keeps_the_earlier_section(folders, monkeypatch, capsys):
    shutil.copy(CASES / "page_edited.rst", folders / "mismatch.rst")
    monkeypatch.setattr(crossings, "run_signoff", fake_run("values_two.csv"))
    mismatch.main()
    text = (folders / "mismatch.rst").read_text()
    assert "Edited by hand" in text and "Generated text" not in text and "Codes 1 to 2" not in text
    output = capsys.readouterr().out
    assert "typical: trim codes 12 to 25" in output and "slow: trim codes 12 to 25" in output


def test_main_keeps_the_noise_section(folders, monkeypatch):
    noise = "Trim with noise\n---------------\n\nWritten by its own generator.\n"
    shutil.copy(CASES / "page_edited.rst", folders / "mismatch.rst")
    edited = (folders / "mismatch.rst").read_text().replace("Earlier design\n", noise + "\nEarlier design\n", 1)
    (folders / "mismatch.rst").write_text(edited)
    monkeypatch.setattr(crossings, "run_signoff", fake_run("values_two.csv"))
    mismatch.main()
    text = (folders / "mismatch.rst").read_text()
    assert "Written by its own generator." in text and text.index("Trim with noise") < text.index("Earlier design")


def test_main_refuses_a_page_without_the_section(folders, monkeypatch):
    shutil.copy(CASES / "page_without_kept.rst", folders / "mismatch.rst")
    monkeypatch.setattr(crossings, "run_signoff", fake_run("values.csv"))
    with pytest.raises(SystemExit) as stop:
        mismatch.main()
    assert "Earlier design" in str(stop.value.code)
    assert (folders / "mismatch.rst").read_text() == (CASES / "page_without_kept.rst").read_text()


def test_main_fails_loudly_on_a_missing_sample(folders, monkeypatch):
    monkeypatch.setattr(crossings, "run_signoff", fake_run("values_two_missing.csv"))
    with pytest.raises(SystemExit) as stop:
        mismatch.main()
    assert "sample 3 gave no figures" in str(stop.value.code)
    assert "At typical, sample 3 gave no figures" in " ".join((folders / "mismatch.rst").read_text().split())


def test_main_fails_without_values(folders, monkeypatch):
    monkeypatch.setattr(crossings, "run_signoff", lambda arguments, out: 1)
    with pytest.raises(SystemExit) as stop:
        mismatch.main()
    assert "values.csv" in str(stop.value.code)
    assert not (folders / "mismatch.rst").exists()
