import re
import shlex
import shutil
import subprocess
import sys

import pytest

from dricap import arguments, cli, setup


@pytest.mark.parametrize("text, value", [("3.2p", 3.2e-12), ("1.892p", 1.892e-12), ("3200f", 3.2e-12),
                                         ("3.2e-12", 3.2e-12), ("0", 0.0), ("6.375pF", 6.375e-12)])
def test_capacitance(text, value):
    assert arguments.capacitance(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "abc", "-1p", "9p", "3.2q", "1e-9"])
def test_capacitance_refused(text):
    with pytest.raises(ValueError):
        arguments.capacitance(text)


@pytest.mark.parametrize("arguments, message", [
    (["run", "--corner", "nokit"], "corner"),
    (["run", "--temp", "150"], "temperature"),
    (["run", "--temp", "hot"], "temperature"),
    (["run", "--vdd", "3.3"], "supply"),
    (["run", "--cs", "20p"], "capacitance"),
    (["run", "--trim", "32"], "trim"),
    (["run", "--diff", "2"], "diff"),
    (["run", "--diff", "yes"], "diff"),
    (["run", "--cs2", "1p"], "needs diff=1"),
    (["run", "--diff", "1", "--cs2", "9p"], "capacitance"),
])
def test_bad_arguments_give_one_line(arguments, message, capsys, tmp_path):
    assert cli.main(arguments + ["--folder", str(tmp_path)]) == 2
    error = capsys.readouterr().err.strip()
    assert len(error.splitlines()) == 1 and message in error


def test_header_needs_conditions_and_models():
    good = ".include models.spice\n.temp 27\n.param vdd=1.8\n"
    assert ".temp" not in setup._strip_conditions(good)
    with pytest.raises(ValueError):
        setup._strip_conditions(".include models.spice\n.param vdd=1.8\n")
    with pytest.raises(ValueError):
        setup._strip_conditions(".temp 27\n.param vdd=1.8\n")


def test_signoff_setup_needs_its_environment(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(ValueError):
        setup.from_signoff()


@pytest.mark.parametrize("arguments", [["run", "--cs", "-1p"], ["run", "--cs=-1p"], ["run", "--temp", "-41"],
                                       ["run", "--cs"], ["run", "--cs", "--temp", "27"], ["run", "--size", "2"],
                                       ["convert"]])
def test_a_value_like_an_option_gives_one_line(arguments, capsys, tmp_path):
    assert cli.main(arguments + ["--folder", str(tmp_path)]) == 2
    captured = capsys.readouterr()
    assert len(captured.err.strip().splitlines()) == 1
    assert "usage" not in captured.err and captured.out == ""


def test_negative_capacitance_reaches_the_range_check(capsys, tmp_path):
    assert cli.main(["run", "--cs", "-1p", "--folder", str(tmp_path)]) == 2
    assert "outside 0 to 8 pF" in capsys.readouterr().err


def test_joined_keeps_ordinary_words():
    assert arguments.joined(["run", "--cs", "-1p", "--temp=-40", "--vdd", "1.8"]) == \
        ["run", "--cs=-1p", "--temp=-40", "--vdd=1.8"]
    assert arguments.joined(["run", "--cs", "--temp", "-40"]) == ["run", "--cs", "--temp=-40"]


def test_make_run_passes_a_negative_value_whole(tmp_path):
    # make -n prints the recipe without running it, so only the python line is taken
    result = subprocess.run(["make", "-n", "--no-print-directory", "run", "CS=-1p", "TEMP=-40"],
                            cwd=setup.ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    line = [text for text in result.stdout.splitlines() if "dricap.cli run" in text]
    assert len(line) == 1
    words = shlex.split(line[0])
    assert "--cs=-1p" in words and "--temp=-40" in words
    result = subprocess.run([sys.executable, *words[1:], "--folder", str(tmp_path)], cwd=setup.ROOT,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 2
    assert result.stderr.strip().splitlines() == ["dricap run: capacitance '-1p' lies outside 0 to 8 pF"]


@pytest.mark.parametrize("corner, fet, corner_file", [("sf", "parameters_fet_sf", "corners/sf.spice"),
                                                      ("fs", "parameters_fet_fs", "corners/fs.spice")])
def test_skewed_corners_take_typical_passives(corner, fet, corner_file, tmp_path):
    header = setup.from_arguments(corner, 27.0, 1.8, tmp_path).header
    for part in (fet, corner_file, "parameters_res_nom", "parameters_cap_nom", "res_typical__cap_typical.spice"):
        assert part in header
    for part in ("parameters_fet_tt", "res_high", "res_low", "cap_high", "cap_low"):
        assert part not in header


class FakeMacro:
    """Comparator that decides 1 below trim code 19, and a reading of 128."""

    def __init__(self, setup):
        self.setup = setup
        self.decisions = []
        self.conversions = []
        FakeMacro.made = self

    def decide(self, capacitance, code, temperature, supply, hold=False):
        self.decisions.append((temperature, supply, hold))
        return int(code < 19)

    def convert(self, capacitance, code, temperature, supply, second=0.0, diff=False):
        assert (second, diff) == (0.0, False)
        self.conversions.append((capacitance, code, temperature, supply))
        return 128, 200e-6


@pytest.mark.parametrize("corner", ["sf", "fs", "tt"])
def test_skewed_corner_trims_at_27c_and_1p8v_of_its_process(corner, monkeypatch, capsys, tmp_path):
    monkeypatch.setattr(cli, "Macro", FakeMacro)
    assert cli.main(["run", "--corner", corner, "--temp", "-40", "--vdd", "1.62", "--cs", "3.2p",
                     "--folder", str(tmp_path)]) == 0
    macro = FakeMacro.made
    assert f"parameters_fet_{corner}" in macro.setup.header
    assert macro.decisions and set(macro.decisions) == {(27.0, 1.8, True)}
    assert macro.conversions == [(pytest.approx(3.2e-12), 19, -40.0, 1.62)]
    assert capsys.readouterr().out.splitlines() == ["trim code 19", "128"]


class FakeCountingMacro(FakeMacro):
    """Hold conversions whose decisions are high below trim code 19, the 127/128 transition 1.3 fF
    above 128 units at every code, and a 25 fF unit; disagree names a code whose decisions split."""

    disagree = None

    def hold_conversions(self, capacitance, code, temperature, supply, conversions):
        self.conversions.append((capacitance, code, temperature, supply, conversions))
        if code == self.disagree:
            return [255, 255, 0b0101_0101, 255, 255]
        return [255 if code < 19 else 0] * conversions

    def unit_capacitance(self, temperature, supply):
        return 25e-15

    def decide(self, capacitance, code, temperature, supply, hold=False):
        self.decisions.append((temperature, supply, hold))
        return int(capacitance > 128 * 25e-15 + 1.3e-15)


def test_make_trim_counts_five_hold_conversions_a_trial(monkeypatch, capsys, tmp_path):
    monkeypatch.setattr(cli, "CountingMacro", FakeCountingMacro)
    assert cli.main(["trim", "--folder", str(tmp_path)]) == 0
    macro = FakeCountingMacro.made
    assert [code for _, code, _, _, _ in macro.conversions] == [16, 24, 20, 18, 19]
    assert {(temperature, supply, conversions) for _, _, temperature, supply, conversions in macro.conversions} == \
        {(27.0, 1.8, 5)}
    assert set(macro.decisions) == {(27.0, 1.8, False)}
    *lines, last = capsys.readouterr().out.splitlines()
    assert lines == ["trial code 16: 40 of 40 decisions high, kept", "trial code 24: 0 of 40 decisions high, dropped",
                     "trial code 20: 0 of 40 decisions high, dropped", "trial code 18: 40 of 40 decisions high, kept",
                     "trial code 19: 0 of 40 decisions high, dropped"]
    # the transition is bisected on a 0.5 fF grid
    residual = re.fullmatch(r"trim code 19, residual ([-+][0-9.]+) fF at the 127/128 transition", last)
    assert residual and float(residual.group(1)) == pytest.approx(1.3, abs=0.3)


def test_make_trim_fails_when_the_decisions_of_a_trial_disagree(monkeypatch, capsys, tmp_path):
    monkeypatch.setattr(cli, "CountingMacro", FakeCountingMacro)
    monkeypatch.setattr(FakeCountingMacro, "disagree", 24)
    assert cli.main(["trim", "--folder", str(tmp_path)]) == 2
    captured = capsys.readouterr()
    assert captured.out.splitlines() == ["trial code 16: 40 of 40 decisions high, kept",
                                         "trial code 24: 36 of 40 decisions high, kept"]
    assert captured.err.strip().splitlines() == [
        "dricap trim: the 40 decisions at trial code 24 disagree (36 high); a silent transient must decide every one alike"]


BAD_MAKE_ARGUMENTS = [("CORNER=nokit", "corner"), ("TEMP=150", "temperature"), ("VDD=3.3", "supply"),
                      ("CS=20p", "capacitance"), ("TRIM=32", "trim")]


def repository_copy(tmp_path):
    copy = tmp_path / "copy"
    copy.mkdir()
    shutil.copy(setup.ROOT / "Makefile", copy / "Makefile")
    for folder in ("dricap", "rtl"):
        shutil.copytree(setup.ROOT / folder, copy / folder, ignore=shutil.ignore_patterns("__pycache__"))
    return copy


def make(copy, *arguments):
    return subprocess.run(["make", "--no-print-directory", f"PYTHON={sys.executable}", *arguments], cwd=copy,
                          capture_output=True, text=True, timeout=120)


@pytest.mark.parametrize("assignment, message", BAD_MAKE_ARGUMENTS)
def test_check_gives_one_line_for_a_bad_argument(assignment, message):
    name, value = assignment.split("=")
    result = subprocess.run([sys.executable, "-m", "dricap.arguments", "run", f"--{name.lower()}={value}"],
                            cwd=setup.ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("dricap run: ") and message in lines[0]
    assert result.stdout == ""


@pytest.mark.parametrize("assignment, message", BAD_MAKE_ARGUMENTS)
def test_make_run_refuses_a_bad_argument_before_building(assignment, message, tmp_path):
    copy = repository_copy(tmp_path)
    result = make(copy, "run", assignment)
    assert result.returncode != 0
    # make adds its own line naming the target that failed
    lines = [line for line in result.stderr.strip().splitlines() if not re.match(r"make(\[[0-9]+\])?: \*\*\* ", line)]
    assert len(lines) == 1 and lines[0].startswith("dricap run: ") and message in lines[0]
    assert result.stdout == ""
    assert not (copy / "build").exists()


def test_make_trim_refuses_a_bad_corner_before_building(tmp_path):
    copy = repository_copy(tmp_path)
    result = make(copy, "trim", "CORNER=nokit")
    assert result.returncode != 0
    lines = [line for line in result.stderr.strip().splitlines() if not re.match(r"make(\[[0-9]+\])?: \*\*\* ", line)]
    assert lines == ["dricap trim: corner 'nokit' is not one of tt, ss, ff, sf, fs"]
    assert not (copy / "build").exists()


def test_check_of_good_arguments_makes_nothing(capsys, tmp_path, monkeypatch):
    def refused(*arguments):
        raise AssertionError("check must not set up a run")

    monkeypatch.setattr(setup, "from_arguments", refused)
    folder = tmp_path / "run"
    assert arguments.main(["run", "--corner", "ss", "--temp", "-40", "--vdd", "1.62", "--cs", "6.375p",
                           "--trim", "31", "--folder", str(folder)]) == 0
    assert arguments.main(["trim", "--corner", "ff", "--folder", str(folder)]) == 0
    captured = capsys.readouterr()
    assert captured.out == "" and captured.err == ""
    assert not folder.exists()


def test_check_needs_a_command(capsys):
    assert arguments.main([]) == 2
    assert len(capsys.readouterr().err.strip().splitlines()) == 1


def test_check_loads_neither_the_simulator_nor_numpy():
    # make runs the check with the base python3, before the project's environment exists
    probe = ("import sys, dricap.arguments\n"
             "loaded = sorted({'numpy', 'dricap.macro', 'dricap.ngspice'} & set(sys.modules))\n"
             "print(*loaded)\n"
             "sys.exit(1 if loaded else 0)")
    result = subprocess.run([sys.executable, "-c", probe], cwd=setup.ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr


def test_make_run_passes_the_pair_and_its_mode(monkeypatch, capsys, tmp_path):
    calls = []

    class Pair:
        def __init__(self, setup):
            pass

        def convert(self, capacitance, code, temperature, supply, second=0.0, diff=False):
            calls.append((capacitance, code, second, diff))
            return 131, 240e-6
    monkeypatch.setattr(cli, "Macro", Pair)
    assert cli.main(["run", "--cs", "3.3p", "--cs2", "3.1p", "--diff", "1", "--trim", "17",
                     "--folder", str(tmp_path)]) == 0
    assert calls == [(pytest.approx(3.3e-12), 17, pytest.approx(3.1e-12), True)]
    assert capsys.readouterr().out.splitlines() == ["trim code 17", "131"]
    calls.clear()
    assert cli.main(["run", "--cs", "3.3p", "--trim", "17", "--folder", str(tmp_path)]) == 0
    assert calls == [(pytest.approx(3.3e-12), 17, 0.0, False)]
