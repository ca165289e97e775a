import re
import subprocess

from dricap import setup
from dricap.setup import ROOT

BENCH = ROOT / "benches" / "comparator.sp"


def _figures(text):
    return {name: float(value) for name, value in
            re.findall(r"^\s*(\w+) = ([-+0-9.eE]+)\s*$", text, re.MULTILINE)}


def _run_copy(tmp_path, rename=None):
    """The comparator bench at tt, 27 C and 1.8 V with the trim search cut to one trial,
    after replacing the probe rename[0] by rename[1]."""
    corner = setup.from_arguments("tt", 27.0, 1.8, tmp_path)
    body = BENCH.read_text().split("\n", 1)[1]
    body = re.sub(r"(?m)^\.include .*$", "", body)
    body = body.replace("foreach code 0 16 31 16", "foreach code 16").replace("repeat 14", "repeat 1")
    if rename:
        assert rename[0] in body
        body = body.replace(rename[0], rename[1])
    deck = tmp_path / "comparator_copy.sp"
    deck.write_text("comparator bench copy\n" + corner.header + ".temp 27\n.param vdd=1.8\n" + corner.netlist
                    + (ROOT / "spice" / "comparator.spice").read_text() + body)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=600)
    return _figures(result.stdout + result.stderr)


def test_bench_prints_both_figures(tmp_path):
    figures = _run_copy(tmp_path)
    assert 0 < figures["resolve_ns"] < 50
    assert 2 < figures["preamp_gain"] < 20


def test_missing_output_probe_leaves_resolve_unmeasured(tmp_path):
    figures = _run_copy(tmp_path, ("v(cmp)", "v(cmp_absent)"))
    assert "resolve_ns" not in figures
    assert "preamp_gain" in figures


def test_missing_preamp_probe_leaves_gain_unmeasured(tmp_path):
    figures = _run_copy(tmp_path, ("v(xdut.outp)", "v(xdut.absent)"))
    assert "preamp_gain" not in figures
    assert "resolve_ns" in figures
