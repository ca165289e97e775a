from pathlib import Path

import numpy as np
import pytest

from dricap import blocks, measure, setup as setups
from dricap.macro import bank_charges
from dricap.ngspice import SimulationError

ROOT = Path(__file__).resolve().parents[1]


def test_printed_figure():
    text = "noise is an estimate\nnoise_ff = 2.1034\nnoise_transfer_ff = 1.2\n"
    assert blocks.printed(text, "noise_ff") == pytest.approx(2.1034)
    for broken in ("noise_ff = \n", "noise_ff = nan1x\n", "noise_transfer_ff = 1.2\n"):
        with pytest.raises(SimulationError):
            blocks.printed(broken, "noise_ff")


def test_compose_reaches_the_project_cells():
    setup = setups.Setup("* models\n", ".subckt bias a b\n.ends\n", Path("/tmp"), 27.0, 1.8, "tt")
    text = blocks.compose(setup, "noise.sp", -40, 1.62)
    assert text.splitlines()[0] == "Dricap integrator, preamp and latch noise"
    assert f".include {ROOT}/spice/comparator.spice" in text
    assert ".temp -40" in text and ".param vdd=1.62" in text
    with pytest.raises(SimulationError):
        blocks.compose(setup, "nodeck.sp", 27, 1.8)


def test_residual_of_a_known_step():
    time = np.linspace(0, 6e-6, 60001)
    start, tau = 1e-6, 50e-9
    for height in (0.3, -0.2):
        signal = 0.9 + np.where(time < start, 0.0, height * (1 - np.exp(-(time - start) / tau)))
        assert measure.residual(time, signal, start, start + 100e-9) == pytest.approx(np.exp(-2), rel=1e-3)
        assert measure.residual(time, signal, start, start + 200e-9) == pytest.approx(np.exp(-4), rel=1e-3)
    ringing = 0.9 + np.where(time < start, 0.0, 0.3 * (1 + np.exp(-(time - start) / tau)))
    assert measure.residual(time, ringing, start, start + 100e-9) < 0
    with pytest.raises(ValueError):
        measure.residual(time, signal, start + 100e-9, start)
    with pytest.raises(ValueError):
        measure.residual(time, np.full(time.shape, 0.9), start, start + 100e-9)


def test_bank_charges_keep_their_order():
    window = 600e-9
    time = np.linspace(0, 8 * window, 48001)
    charges = np.array([1.0, 2.0, 4.0, 16.0, 8.0, 32.0, 64.0, 128.0]) * 25e-15 * 1.8
    current = np.zeros(time.shape)
    for bit, charge in enumerate(charges):
        edge = (time >= bit * window + 200e-9) & (time < bit * window + 210e-9)
        current[edge] = -charge / 10e-9
        fall = (time >= bit * window + 452e-9) & (time < bit * window + 462e-9)
        current[fall] = charge / 10e-9
    found = bank_charges(time, current, window, 150e-9, 400e-9)
    assert found == pytest.approx(charges, rel=2e-3)
    with pytest.raises(SimulationError):
        bank_charges(time[: len(time) // 2], current[: len(time) // 2], window, 150e-9, 400e-9)



NOISE_TEXT = ("noise is an estimate\nnoise_ff = 2.10345\nlatch_window_ps = 88.854\nlatch_input_mv = 0.43291\n"
              "latch_ff = 0.564630\ndecision_ff = 2.17791\n")


@pytest.mark.parametrize("text, expected", [
    (NOISE_TEXT, (2.10345, 2.17791)),
    (NOISE_TEXT.replace("2.10345", "0.564630", 1).replace("latch_ff = 0.564630", "latch_ff = 2.10345"),
     (0.56463, 2.17791)),
])
def test_noise_gives_the_locked_figure_and_the_decision_noise(monkeypatch, text, expected):
    monkeypatch.setattr(blocks, "run_deck", lambda *arguments: (None, text))
    assert blocks.noise(None, 27, 1.8) == pytest.approx(expected)


@pytest.mark.parametrize("text", [
    NOISE_TEXT.replace("latch_ff = 0.564630\n", ""),
    NOISE_TEXT.replace("decision_ff = 2.17791\n", ""),
    NOISE_TEXT.replace("decision_ff = 2.17791", "decision_ff = 2.66790"),
    NOISE_TEXT.replace("decision_ff = 2.17791", "decision_ff = 2.10345").replace("latch_ff = 0.564630", "latch_ff = 0"),
    NOISE_TEXT.replace("noise_ff = 2.10345", "noise_ff = -2.10345"),
])
def test_noise_refuses_a_missing_or_inconsistent_figure(monkeypatch, text):
    monkeypatch.setattr(blocks, "run_deck", lambda *arguments: (None, text))
    with pytest.raises(SimulationError):
        blocks.noise(None, 27, 1.8)



def write_record(path, start, tau, height, supply=1.62, rising=True):
    time = np.linspace(0, 6e-6, 60001)
    drive = np.clip((time - start) / 2e-9 + 0.5, 0, 1) * supply
    if not rising:
        drive = supply - drive
    vint = 0.81 + np.where(time < start, 0.0, height * (1 - np.exp(-(time - start) / tau)))
    rows = [" ".join(f"{value:.9e}" for value in row) for row in np.column_stack([time, vint, drive])]
    path.write_text("time v(vint) v(drv)\n" + "\n".join(rows) + "\n")


def test_settling_residuals_read_each_record(tmp_path, monkeypatch):
    write_record(tmp_path / "settling.dat", 1.0e-6, 50e-9, 0.3)
    write_record(tmp_path / "settling_diff.dat", 1.2e-6, 70e-9, -0.3)
    monkeypatch.setattr(blocks, "run_deck", lambda *arguments: (tmp_path, ""))
    single, diff = blocks.settling_residuals(None, -40, 1.62, 300e-9)
    assert single == pytest.approx(np.exp(-6), rel=1e-3)
    assert diff == pytest.approx(np.exp(-300 / 70), rel=1e-3)
    assert blocks.settling(None, -40, 1.62, 300e-9) == single


@pytest.mark.parametrize("fault", ["missing", "garbled", "falling_drive"])
def test_settling_residuals_need_the_diff_record(tmp_path, monkeypatch, fault):
    write_record(tmp_path / "settling.dat", 1.0e-6, 50e-9, 0.3)
    path = tmp_path / "settling_diff.dat"
    write_record(path, 1.2e-6, 70e-9, -0.3, rising=fault != "falling_drive")
    if fault == "missing":
        path.unlink()
    elif fault == "garbled":
        path.write_text(path.read_text()[:200000] + " v(vint)\n")
    monkeypatch.setattr(blocks, "run_deck", lambda *arguments: (tmp_path, ""))
    with pytest.raises(ValueError):
        blocks.settling_residuals(None, -40, 1.62, 300e-9)
    assert blocks.settling(None, -40, 1.62, 300e-9) == pytest.approx(np.exp(-6), rel=1e-3)
