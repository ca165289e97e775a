import re
import subprocess

from dricap import setup
from dricap.setup import ROOT

BENCH = ROOT / "benches" / "comparator.sp"
RESOLVE = ROOT / "benches" / "resolve.sp"
THRESHOLD_FIGURES = ("offset_mv", "trim_range_mv", "trim_step_mv", "hold_shift_mv", "hold_step_ratio",
                     "hold_step_ratio_code1", "hold_step_ratio_code30")
SOURCE = "bsource source 0 v = v(ref) + v(amplitude)*v(shape)"


def _figures(text):
    return {name: float(value) for name, value in
            re.findall(r"^\s*(\w+) = ([-+0-9.eE]+)\s*$", text, re.MULTILINE)}


def _replace(body, old, new):
    assert old in body, old
    return body.replace(old, new)


def _run_copy(tmp_path, changes=(), every_code=False, steps=1, entries=None, source=BENCH):
    """A comparator deck at tt, 27 C and 1.8 V, with its fixture in place, after each (old, new)
    replacement in changes; the comparator deck with steps bisection steps a threshold."""
    corner = setup.from_arguments("tt", 27.0, 1.8, tmp_path)
    body = setup.deck_text(source).split("\n", 1)[1]
    body = re.sub(r"(?m)^\.include .*$", "", body)
    if source == BENCH:
        body = _replace(body, "repeat 13", f"repeat {steps}")
        if not every_code:
            body = _replace(body, "foreach entry 0 31 1 2 101 16 17 116 30 130", "foreach entry 16")
        elif entries:
            body = _replace(body, "foreach entry 0 31 1 2 101 16 17 116 30 130", f"foreach entry {entries}")
    for old, new in changes:
        body = _replace(body, old, new)
    deck = tmp_path / "comparator_copy.sp"
    deck.write_text("comparator bench copy\n" + corner.header + ".temp 27\n.param vdd=1.8\n" + corner.netlist
                    + (ROOT / "spice" / "comparator.spice").read_text() + body)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=600)
    return _figures(result.stdout + result.stderr)


def test_bench_prints_every_figure(tmp_path):
    # codes 0 and 31 in every place keep each ratio's two thresholds apart at a coarse search
    figures = _run_copy(tmp_path, every_code=True, steps=1, entries="0 31 0 31 100 0 31 100 0 100")
    assert figures["resolve_ns"] > 0
    assert 2 < figures["preamp_gain"] < 20
    assert figures["idd_ua"] > 0
    for name in THRESHOLD_FIGURES:
        assert name in figures


def test_threshold_outside_the_window_is_not_measured(tmp_path):
    # 20 mv more step at vint puts every threshold near -20 mv, below the window
    shifted = (SOURCE, "bsource source 0 v = v(ref) + (v(amplitude) + 20m)*v(shape)")
    figures = _run_copy(tmp_path, [shifted], every_code=True)
    assert "resolve_ns" in figures
    for name in THRESHOLD_FIGURES:
        assert name not in figures


def test_missing_output_probe_leaves_resolve_unmeasured(tmp_path):
    figures = _run_copy(tmp_path, [("v(cmp)", "v(cmp_absent)")], source=RESOLVE)
    assert "resolve_ns" not in figures
    assert "preamp_gain" in figures


def test_missing_preamp_probe_leaves_gain_unmeasured(tmp_path):
    figures = _run_copy(tmp_path, [("v(xdut.outp)", "v(xdut.absent)")], source=RESOLVE)
    assert "preamp_gain" not in figures
    assert "resolve_ns" in figures


def test_reversed_supply_meter_leaves_current_unmeasured(tmp_path):
    figures = _run_copy(tmp_path, [("vmeter vdd vdd_comparator 0", "vmeter vdd_comparator vdd 0")], source=RESOLVE)
    assert "idd_ua" not in figures
    assert "resolve_ns" in figures
