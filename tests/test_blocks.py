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
    assert text.splitlines()[0] == "Dricap integrator and preamp noise"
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

