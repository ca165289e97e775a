import numpy as np
import pytest

from dricap import arraybench, setup as setups
from dricap.macro import pair_figures
from dricap.ngspice import SimulationError

BINARY = [2.0 ** bit for bit in range(8)]
UNIT = 25e-15


def test_weight_error_of_known_weights():
    assert arraybench.weight_error(BINARY) == 0
    assert arraybench.weight_error(np.array(BINARY)) == 0

    early = list(BINARY)
    early[0], early[7] = 1.3, 127.9
    late = list(BINARY)
    late[0], late[7] = 0.9, 128.4
    assert arraybench.weight_error(early) == pytest.approx(0.3)
    assert arraybench.weight_error(late) == pytest.approx(0.4)

    swapped = list(BINARY)
    swapped[3], swapped[4] = 16.0, 8.0
    assert arraybench.weight_error(swapped) == pytest.approx(8)

    slipped = list(BINARY)
    slipped[5] = -32.0
    assert arraybench.weight_error(slipped) == pytest.approx(64)

    doubled = list(BINARY)
    doubled[6] = 128.0
    assert arraybench.weight_error(doubled) == pytest.approx(64)
    assert arraybench.weight_error([2 * weight for weight in BINARY]) == pytest.approx(128)


@pytest.mark.parametrize("weights", [BINARY[:7], BINARY + [256.0], BINARY[:7] + [float("nan")], []])
def test_weight_error_refuses_a_short_or_broken_set(weights):
    with pytest.raises(ValueError):
        arraybench.weight_error(weights)


def test_weight_lines():
    weights = list(BINARY)
    weights[2] = 4.25
    lines = arraybench.weight_lines(weights)
    assert lines == ["w0 = 1.0000", "w1 = 2.0000", "w2 = 4.2500", "w3 = 8.0000", "w4 = 16.0000",
                     "w5 = 32.0000", "w6 = 64.0000", "w7 = 128.0000", "weight_error_units = 0.2500"]


class FakeMacro:
    unit = UNIT
    banks = np.array(BINARY) * UNIT

    def __init__(self, setup):
        self.conditions = []

    def unit_capacitance(self, temperature, supply):
        self.conditions.append((temperature, supply))
        if isinstance(self.unit, Exception):
            raise self.unit
        return self.unit

    def bank_capacitances(self, temperature, supply):
        self.conditions.append((temperature, supply))
        if isinstance(self.banks, Exception):
            raise self.banks
        return self.banks

    pair = (-128 * UNIT * 1.62, -256 * UNIT * 1.62, 256 * UNIT * 1.62, 0.0, 0.4e-9)

    def pair_drive(self, temperature, supply):
        self.conditions.append((temperature, supply))
        if isinstance(self.pair, Exception):
            raise self.pair
        return self.pair


@pytest.fixture
def signoff(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(".include models.spice\n.temp -40\n.param vdd=1.62\n")
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(".subckt array vdd vss sns exc drv sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0\n.ends\n")
    for name, value in (("HEADER", header), ("NETLIST", netlist), ("DIR", tmp_path),
                        ("TEMP", "-40"), ("VDD", "1.62"), ("CORNER", "slow")):
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    monkeypatch.setattr(arraybench, "Macro", FakeMacro)
    return netlist


def test_printed_lines_at_the_corner_conditions(signoff, monkeypatch, capsys):
    made = []
    monkeypatch.setattr(arraybench, "Macro", lambda setup: made.append(FakeMacro(setup)) or made[-1])
    arraybench.main()
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "cu_ff = 25.000"
    assert lines[1:10] == arraybench.weight_lines(BINARY)
    assert lines[10:] == arraybench.pair_lines(UNIT, 1.62, *FakeMacro.pair)
    assert made[0].conditions == [(-40.0, 1.62)] * 3


def test_weights_are_in_units_of_the_measured_unit(signoff, monkeypatch, capsys):
    monkeypatch.setattr(FakeMacro, "unit", 2 * UNIT)
    arraybench.main()
    out = capsys.readouterr().out
    assert "cu_ff = 50.000" in out
    assert "w7 = 64.0000" in out and "weight_error_units = 64.0000" in out


def assert_failed(error, capsys):
    assert error.value.code not in (0, None)
    return capsys.readouterr().out


def test_a_failed_unit_run_prints_nothing(signoff, monkeypatch, capsys):
    monkeypatch.setattr(FakeMacro, "unit", SimulationError("timestep too small"))
    with pytest.raises(SystemExit) as error:
        arraybench.main()
    assert assert_failed(error, capsys) == ""


@pytest.mark.parametrize("banks", [SimulationError("no vector i(vsense)"), np.array(BINARY[:7]) * UNIT,
                                   np.array(BINARY[:7] + [np.nan]) * UNIT])
def test_a_failed_bank_run_prints_no_weight(signoff, monkeypatch, capsys, banks):
    monkeypatch.setattr(FakeMacro, "banks", banks)
    with pytest.raises(SystemExit) as error:
        arraybench.main()
    out = assert_failed(error, capsys)
    assert out == "cu_ff = 25.000\n"


@pytest.mark.parametrize("pair", [SimulationError("no crossing of 0.81"), (-128 * UNIT, 256 * UNIT, 256 * UNIT, 0.0, 1e-9)])
def test_a_failed_pair_run_prints_no_pair_figure(signoff, monkeypatch, capsys, pair):
    monkeypatch.setattr(FakeMacro, "pair", pair)
    with pytest.raises(SystemExit) as error:
        arraybench.main()
    out = assert_failed(error, capsys)
    assert "weight_error_units" in out and "diff_error_units" not in out and "excn_skew_ns" not in out


def figures_of(lines):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines}


def test_pair_lines_of_a_right_drive():
    supply = 1.8
    found = figures_of(arraybench.pair_lines(UNIT, supply, -128 * UNIT * supply, -256 * UNIT * supply,
                                             256 * UNIT * supply, 0.0, 0.7e-9))
    assert found == {"w7_inverted": 128, "exc_units": -256, "excn_units": 256, "excn_ratio": 1,
                     "excn_single_units": 0, "diff_error_units": 0, "excn_skew_ns": 0.7}


def test_pair_lines_catch_each_slip():
    supply, charge = 1.8, UNIT * 1.8
    right = dict(bank7=-128 * charge, exc=-256 * charge, excn=256 * charge, idle=0.0, skew=1e-9)
    cases = {
        # excn in phase with exc
        "excn": (-256 * charge, 512),
        # bank 7 rising where it must fall
        "bank7": (128 * charge, 256),
        # bank 7 at half its charge
        "idle": (3 * charge, 3),
    }
    for key, (value, error) in cases.items():
        values = dict(right, **{key: value})
        assert figures_of(arraybench.pair_lines(UNIT, supply, **values))["diff_error_units"] == pytest.approx(error)
    half = dict(right, bank7=-64 * charge)
    assert figures_of(arraybench.pair_lines(UNIT, supply, **half))["diff_error_units"] == pytest.approx(64)


def test_pair_lines_take_the_worst_term_in_either_order():
    charge = UNIT * 1.8
    first = figures_of(arraybench.pair_lines(UNIT, 1.8, -128.3 * charge, -256 * charge, 256.1 * charge, 0.0, 1e-9))
    second = figures_of(arraybench.pair_lines(UNIT, 1.8, -128.1 * charge, -256 * charge, 256.3 * charge, 0.0, 1e-9))
    assert first["diff_error_units"] == pytest.approx(0.3)
    assert second["diff_error_units"] == pytest.approx(0.3)


def test_pair_lines_refuse_an_exc_that_does_not_fall():
    with pytest.raises(ValueError):
        arraybench.pair_lines(UNIT, 1.8, -128 * UNIT, 256 * UNIT, 256 * UNIT, 0.0, 1e-9)
    with pytest.raises(ValueError):
        arraybench.pair_lines(0.0, 1.8, -128 * UNIT, -256 * UNIT, 256 * UNIT, 0.0, 1e-9)


def pair_record(skew=2e-9, polarity=1.0, supply=1.8, window=600e-9):
    """Plates and currents of a pair run with first-order edges, EXCN late by skew."""
    time = np.linspace(0, 2 * window, 24001)
    drive = np.where((time % window >= 200e-9) & (time % window < 450e-9), supply, 0.0)

    def edge(delay):
        high = ((time % window) >= 200e-9 + delay) & ((time % window) < 450e-9 + delay)
        return np.where(high, supply, 0.0)
    exc = supply - edge(0.5e-9)
    excn = edge(0.5e-9 + skew) if polarity > 0 else supply - edge(0.5e-9 + skew)
    first = time < window
    pulse = np.where(first & (np.abs(time - 210e-9) < 5e-9), 1.0, 0.0)
    charge = np.trapezoid(pulse, time)
    sense = -128 * UNIT * supply / charge * pulse
    exc_current = -256 * UNIT * supply / charge * pulse
    excn_current = polarity * 256 * UNIT * supply / charge * pulse
    return time, [sense, exc_current, excn_current], [exc, excn], drive


def test_pair_figures_of_a_known_record():
    time, currents, plates, drive = pair_record(skew=2e-9)
    bank7, exc, excn, idle, skew = pair_figures(time, currents, plates, drive, 1.8)
    assert bank7 == pytest.approx(-128 * UNIT * 1.8, rel=1e-3)
    assert exc == pytest.approx(-256 * UNIT * 1.8, rel=1e-3)
    assert excn == pytest.approx(256 * UNIT * 1.8, rel=1e-3)
    assert idle == 0
    assert skew == pytest.approx(2e-9, abs=0.1e-9)


def test_pair_figures_see_an_early_excn_and_a_slip():
    time, currents, plates, drive = pair_record(skew=-3e-9)
    assert pair_figures(time, currents, plates, drive, 1.8)[4] == pytest.approx(3e-9, abs=0.1e-9)
    time, currents, plates, drive = pair_record(skew=1e-9, polarity=-1.0)
    _, exc, excn, _, skew = pair_figures(time, currents, plates, drive, 1.8)
    assert excn == pytest.approx(exc, rel=1e-3)
    assert skew == pytest.approx(1e-9, abs=0.1e-9)


def test_pair_figures_refuse_a_still_plate():
    time, currents, plates, drive = pair_record()
    plates[1] = np.zeros_like(time)
    with pytest.raises(ValueError):
        pair_figures(time, currents, plates, drive, 1.8)
    with pytest.raises(ValueError):
        pair_figures(time, currents, plates, np.zeros_like(time), 1.8)


def test_a_netlist_without_the_array_prints_nothing(signoff, capsys):
    signoff.write_text(".subckt bias vdd vss\n.ends\n")
    with pytest.raises(SystemExit) as error:
        arraybench.main()
    assert assert_failed(error, capsys) == ""


def test_missing_signoff_input_prints_nothing(signoff, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_TEMP")
    with pytest.raises(SystemExit) as error:
        arraybench.main()
    assert assert_failed(error, capsys) == ""


def test_setup_takes_the_cells_a_bench_names(signoff):
    assert setups.from_signoff(["array"]).temperature == -40
    with pytest.raises(ValueError):
        setups.from_signoff()
    with pytest.raises(ValueError):
        setups.from_signoff([])


def test_typical_array(tmp_path):
    setup = setups.from_arguments("tt", 27.0, 1.8, tmp_path)
    groups = list(arraybench.figures(arraybench.Macro(setup), setup))
    figures = {}
    for lines in groups:
        for line in lines:
            name, value = line.split(" = ")
            figures[name] = float(value)
    assert list(figures) == ["cu_ff"] + [f"w{bit}" for bit in range(8)] + ["weight_error_units"] + [
        "w7_inverted", "exc_units", "excn_units", "excn_ratio", "excn_single_units", "diff_error_units", "excn_skew_ns"]
    assert figures["w7_inverted"] == pytest.approx(128, abs=0.05)
    assert figures["excn_units"] == pytest.approx(-figures["exc_units"], abs=0.05)
    assert figures["exc_units"] * figures["cu_ff"] == pytest.approx(-6400, rel=1e-3)
    assert figures["excn_ratio"] == pytest.approx(1, abs=1e-3)
    assert 0 < figures["excn_skew_ns"] < 1
    assert 15 < figures["cu_ff"] < 40
    assert [figures[f"w{bit}"] for bit in range(8)] == pytest.approx(BINARY, abs=0.05)
    assert figures["weight_error_units"] == pytest.approx(
        arraybench.weight_error([figures[f"w{bit}"] for bit in range(8)]), abs=1e-3)
