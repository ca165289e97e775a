import numpy as np
import pytest

from dricap import post
from dricap.setup import ROOT

CASES = ROOT / "tests" / "cases" / "measure"


def write(path, columns):
    data = np.column_stack(columns)
    lines = ["time a b c"[: 2 + 2 * len(columns)]] + [" ".join(f"{v:.9e}" for v in row) for row in data]
    path.write_text("\n".join(lines) + "\n")


def step_record(path, start, tau, height, vdd):
    time = np.linspace(0, 6e-6, 60001)
    drive = np.where(time < start, 0.0, vdd)
    vint = 0.81 + np.where(time < start, 0.0, height * (1 - np.exp(-(time - start) / tau)))
    write(path, [time, vint, drive])


def settling_folder(tmp_path, tau=45e-9, vdd=1.62, unit=29.5e-15, diff_tau=60e-9):
    time = np.linspace(0, 6e-6, 60001)
    step_record(tmp_path / "settling.dat", 1.0e-6, tau, 0.3, vdd)
    # the diff record steps down from a later edge, so a swapped record or edge shows
    step_record(tmp_path / "settling_diff.dat", 1.2e-6, diff_tau, -0.3, vdd)
    reset = np.where((time % 2e-6) < 1e-6, vdd, 0.0)
    held = 0.81 + np.where((time % 2e-6) >= 1e-6, 0.05, 0.0) + np.where(time > 2.5e-6, 0.2e-3, 0.0)
    write(tmp_path / "recovery.dat", [time, held, reset])
    (tmp_path / "run.log").write_text(f"cu_ff = {unit * 1e15}\nvdd_v = {vdd}\n")


def test_settling_figures(tmp_path, capsys, monkeypatch):
    settling_folder(tmp_path)
    post.settling(tmp_path)
    out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    band = 2.5e-15 * 1.62 / (600 * 29.5e-15)
    assert float(out["settling_ns"]) == pytest.approx(45 * np.log(0.3 / band), rel=0.01)
    assert float(out["recovery_ff"]) == pytest.approx(0.2e-3 * 600 * 29.5 / 1.62, rel=0.01)
    assert float(out["settling_diff_ns"]) == pytest.approx(60 * np.log(0.3 / band), rel=0.01)
    assert list(out) == ["settling_ns", "recovery_ff", "settling_diff_ns"]


def test_settling_diff_band_is_the_single_band(tmp_path, capsys):
    # one time constant for both records, so a band off by a factor of 2 moves one figure by 45 ln 2 ns
    settling_folder(tmp_path, diff_tau=45e-9)
    post.settling(tmp_path)
    out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(out["settling_diff_ns"]) == pytest.approx(float(out["settling_ns"]), abs=0.2)


def broken_diff_record(tmp_path, fault):
    path = tmp_path / "settling_diff.dat"
    if fault == "missing":
        path.unlink()
    elif fault == "garbled":
        lines = path.read_text().splitlines()
        lines[30000] = lines[30000].replace("e-", "x-", 1)
        path.write_text("\n".join(lines[:40000]) + "\n" + lines[40000][:20] + "\n")
    elif fault == "empty":
        path.write_text("time v(vint) v(drv)\n")
    elif fault == "falling_drive":
        time, vint, drive = np.loadtxt(path, skiprows=1).T
        write(path, [time, vint, 1.62 - drive])
    elif fault == "unsettled":
        time, vint, drive = np.loadtxt(path, skiprows=1).T
        write(path, [time, vint + np.where(time > 5.8e-6, 1e-3, 0.0), drive])


@pytest.mark.parametrize("fault", ["missing", "garbled", "empty", "falling_drive", "unsettled"])
def test_settling_diff_fails_without_a_good_record(tmp_path, capsys, monkeypatch, fault):
    settling_folder(tmp_path)
    broken_diff_record(tmp_path, fault)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        post.main(["post", "settling"])
    assert stop.value.code not in (None, 0)
    out = capsys.readouterr().out
    assert "settling_diff_ns" not in out
    assert "settling_ns" in out


def test_settling_needs_its_log(tmp_path):
    settling_folder(tmp_path)
    (tmp_path / "run.log").write_text("vdd_v = 1.62\n")
    with pytest.raises(ValueError):
        post.settling(tmp_path)


LOOP_POLES = {"settle": 1e9, "cs0": 1e7, "reset": 1e8, "diff": 2e7}


def loop_folder(tmp_path):
    frequency = np.logspace(2, 9, 701)
    for case, second in LOOP_POLES.items():
        response = 1000 / (1 + 1j * frequency / 1e4) / (1 + 1j * frequency / second)
        write(tmp_path / f"loop_{case}.dat",
              [frequency, 20 * np.log10(abs(response)), np.degrees(np.unwrap(np.angle(response)))])


def two_pole_margin(gain, first, second):
    # |t| = 1 solved for f squared
    a, b, c = 1 / (first * second) ** 2, 1 / first ** 2 + 1 / second ** 2, 1 - gain ** 2
    crossing = np.sqrt((-b + np.sqrt(b * b - 4 * a * c)) / (2 * a))
    return 180 - np.degrees(np.arctan(crossing / first) + np.arctan(crossing / second))


def test_loop_figures(tmp_path, capsys):
    loop_folder(tmp_path)
    post.loop(tmp_path)
    out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(out["phase_margin_deg"]) > 85
    assert float(out["pm_cs0_deg"]) == pytest.approx(51.8, abs=0.5)
    assert 80 < float(out["pm_reset_deg"]) < 85
    assert float(out["ugf_mhz"]) == pytest.approx(10.0, rel=0.02)
    assert float(out["pm_diff_deg"]) == pytest.approx(two_pole_margin(1000, 1e4, 2e7), abs=0.2)
    assert float(out["pm_cs0_deg"]) == pytest.approx(two_pole_margin(1000, 1e4, 1e7), abs=0.2)


@pytest.mark.parametrize("fault", ["missing", "garbled"])
def test_loop_fails_without_a_good_diff_record(tmp_path, capsys, monkeypatch, fault):
    loop_folder(tmp_path)
    path = tmp_path / "loop_diff.dat"
    if fault == "missing":
        path.unlink()
    else:
        path.write_text(path.read_text().replace("e+", "+", 40))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        post.main(["post", "loop"])
    assert stop.value.code not in (None, 0)
    assert "pm_diff_deg" not in capsys.readouterr().out


def test_loop_needs_every_case(tmp_path):
    with pytest.raises(ValueError):
        post.loop(tmp_path)


def test_startup_figure(tmp_path, capsys):
    time = np.linspace(0, 60e-6, 6001)
    current = 5e-6 * (1 - np.exp(-np.clip(time - 9e-6, 0, None) / 0.5e-6))
    write(tmp_path / "startup.dat", [time, np.clip(time / 10e-6, 0, 1) * 1.8, current, current * 0.99])
    post.startup(tmp_path)
    assert capsys.readouterr().out.strip() == f"start_us = {9 + 0.5 * np.log(20):.2f}"


@pytest.mark.parametrize("case", ["dead_bias.dat", "half_dead_bias.dat"])
def test_startup_of_a_dead_bias_prints_no_figure(tmp_path, capsys, case):
    (tmp_path / "startup.dat").write_text((CASES / case).read_text())
    post.startup(tmp_path)
    out = capsys.readouterr().out
    assert "start_us" not in out
    assert "had not started" in out


def test_startup_main_leaves_the_figure_unprinted(tmp_path, capsys, monkeypatch):
    (tmp_path / "startup.dat").write_text((CASES / "dead_bias.dat").read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    post.main(["post", "startup"])
    assert "start_us" not in capsys.readouterr().out


def test_startup_needs_its_record(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        post.main(["post", "startup"])
    assert stop.value.code not in (None, 0)
