import pytest

from dricap import cli, setup


@pytest.mark.parametrize("text, value", [("3.2p", 3.2e-12), ("1.892p", 1.892e-12), ("3200f", 3.2e-12),
                                         ("3.2e-12", 3.2e-12), ("0", 0.0), ("6.375pF", 6.375e-12)])
def test_capacitance(text, value):
    assert cli.capacitance(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "abc", "-1p", "9p", "3.2q", "1e-9"])
def test_capacitance_refused(text):
    with pytest.raises(ValueError):
        cli.capacitance(text)


@pytest.mark.parametrize("arguments, message", [
    (["run", "--corner", "nokit"], "corner"),
    (["run", "--temp", "150"], "temperature"),
    (["run", "--temp", "hot"], "temperature"),
    (["run", "--vdd", "3.3"], "supply"),
    (["run", "--cs", "20p"], "capacitance"),
    (["run", "--trim", "32"], "trim"),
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
