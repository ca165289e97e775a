import numpy as np
import pytest

from dricap import arraybench, setup as setups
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
    assert lines[1:] == arraybench.weight_lines(BINARY)
    assert made[0].conditions == [(-40.0, 1.62), (-40.0, 1.62)]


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
    assert list(figures) == ["cu_ff"] + [f"w{bit}" for bit in range(8)] + ["weight_error_units"]
    assert 15 < figures["cu_ff"] < 40
    assert [figures[f"w{bit}"] for bit in range(8)] == pytest.approx(BINARY, abs=0.05)
    assert figures["weight_error_units"] == pytest.approx(
        arraybench.weight_error([figures[f"w{bit}"] for bit in range(8)]), abs=1e-3)
