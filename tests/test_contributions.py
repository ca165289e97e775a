import math
from pathlib import Path

import pytest

from dricap import contributions

CASES = Path(__file__).parent / "cases" / "contributions"
CENTER, HALF, STEPS = 0.0, 8e-3, 3


def threshold(name, steps=STEPS):
    return contributions.threshold((CASES / name).read_text(), CENTER, HALF, steps)


def test_threshold_from_the_decisions():
    # low at 0, high at 4 and 2 mV leaves 0 to 2 mV
    assert threshold("threshold_1mv.txt") == pytest.approx(1e-3, abs=1e-12)


def test_threshold_follows_a_moved_window():
    text = "\n".join(f"decision {level + 5e-3:g} {value}" for level, value in
                     ((-8e-3, 0), (8e-3, 1.8), (0, 0), (4e-3, 1.8), (2e-3, 1.8)))
    assert contributions.threshold(text, 5e-3, HALF, STEPS) == pytest.approx(6e-3, abs=1e-12)
    with pytest.raises(ValueError, match="window end"):
        contributions.threshold(text, 0.0, HALF, STEPS)


def test_threshold_outside_the_window_names_its_side():
    with pytest.raises(contributions.Unbracketed) as found:
        threshold("unbracketed_low.txt")
    assert found.value.side == "below"
    swapped = "decision -0.008 1.8\ndecision 0.008 0\n"
    with pytest.raises(ValueError, match="low end decided high"):
        contributions.threshold(swapped, CENTER, HALF, STEPS)


@pytest.mark.parametrize("name, message", [
    ("undecided.txt", "neither rail"), ("not_measured.txt", "not measured"), ("short.txt", "2 bisection steps"),
    ("wrong_middle.txt", "not at"), ("garbled.txt", "cannot read"), ("error.txt", "ngspice")])
def test_a_broken_run_gives_no_threshold(name, message):
    with pytest.raises(ValueError, match=message):
        threshold(name)


def test_an_empty_run_gives_no_threshold():
    with pytest.raises(ValueError, match="decided 0 times"):
        contributions.threshold("", CENTER, HALF, STEPS)


def netlist():
    return contributions.logical_lines((CASES / "netlist.spice").read_text())


def test_devices_are_read_with_their_cell():
    found = contributions.devices(netlist())
    assert [device.key for device in found] == ["comparator_core.xm1", "comparator_core.xm2",
                                                 "comparator_core.xr1a", "comparator.xchold", "bench.xload"]
    assert found[1].size("l") == 1.5 and found[1].nodes == ("outb", "inm", "tail", "vss")


def test_every_device_lies_in_one_group():
    groups = (contributions.Group("pair", "pair", (("comparator_core", r"xm[12]"),)),
              contributions.Group("rest", "rest", (("comparator_core", r"xr\w+"), ("comparator", r"xc\w+"))))
    found = contributions.devices(netlist())
    assert contributions.assign(found, groups) == {"pair": ["comparator_core.xm1", "comparator_core.xm2"],
                                                   "rest": ["comparator_core.xr1a", "comparator.xchold"]}
    with pytest.raises(ValueError, match="comparator.xchold lies in no group"):
        contributions.assign(found, groups[:1] + (contributions.Group("r", "r", (("comparator_core", "xr1a"),)),))
    with pytest.raises(ValueError, match="groups pair, all"):
        contributions.assign(found, groups + (contributions.Group("all", "all", (("comparator_core", r"xm1"),)),))


def test_every_other_device_is_held():
    lines = contributions.render(netlist(), {"comparator_core.xm2"})
    held = [line for line in lines if line.endswith(f"mult={contributions.HELD}")]
    assert [line.split()[0] for line in held] == ["xm1", "xr1a", "xchold", "xload"]
    assert any(line.startswith("xm2 ") and "mult" not in line for line in lines)
    assert "cw1 out vss 2f" in lines and "xcore vdd vss inp inm out comparator_core" in lines


def test_a_gate_shift_sits_in_series_with_the_gate():
    lines = contributions.render(netlist(), {"comparator_core.xm1"}, {"comparator_core.xm1": -2e-3})
    index = lines.index("vshift_xm1 shifted_xm1 inp dc -0.002")
    assert lines[index + 1].startswith("xm1 out shifted_xm1 tail vss ")
    with pytest.raises(ValueError, match="no gate"):
        contributions.render(netlist(), (), {"comparator.xchold": 2e-3})
    with pytest.raises(ValueError, match="no device"):
        contributions.render(netlist(), (), {"comparator_core.xm9": 2e-3})


@pytest.mark.parametrize("line, message", [
    ("xm3 a b c d sky130_fd_pr__nfet_01v8 w = 1 l=1", "cannot read"),
    ("mm3 a b c d sky130_fd_pr__nfet_01v8 w=1 l=1", "cannot read"),
    ("xm3 a b c d sky130_fd_pr__nfet_01v8 w=1 l=1 mult=2", "multiplier"),
    ("xm1 a b c d sky130_fd_pr__nfet_01v8 w=1 l=1", "named twice")])
def test_a_garbled_device_line_fails(line, message):
    with pytest.raises(ValueError, match=message):
        contributions.devices(netlist() + [".subckt comparator_core a", line, ".ends"])


def test_the_bench_gives_its_circuit_and_decision():
    bench = contributions.read_bench((CASES / "bench.sp").read_text())
    assert bench.title == "comparator decision time, trim and kickback"
    assert (bench.step, bench.stop, bench.read_at) == ("0.5n", "1.1u", "1.09u")
    assert not any(line.startswith(".include") for line in bench.lines)
    text = "\n".join(contributions.control(bench, 1e-4, HALF, 11))
    assert "alter vtrim4 dc = 1.8" in text and "alter vtrim0 dc = 0" in text and "repeat 11" in text
    assert "let low = -7.900000000e-03" in text and "let high = 8.100000000e-03" in text


@pytest.mark.parametrize("old, new, message", [
    (".control", "* no control", "no .control"),
    ("meas tran cmp_final find v(cmp)", "meas tran cmp_last find v(cmp)", "runs no decision"),
    ("vhold hold 0 0", "", "no vhold")])
def test_a_changed_bench_fails(old, new, message):
    with pytest.raises(ValueError, match=message):
        contributions.read_bench((CASES / "bench.sp").read_text().replace(old, new))


def test_spread_and_its_error():
    found = contributions.spread([1.0, 2.0, 3.0, 4.0, 5.0])
    assert found.mean == 3.0 and found.sigma == pytest.approx(math.sqrt(2.5))
    assert found.error == pytest.approx(math.sqrt(2.5) / math.sqrt(8))
    with pytest.raises(ValueError):
        contributions.spread([1.0])
    with pytest.raises(ValueError):
        contributions.spread([1.0, float("nan")])


def test_root_sum_of_squares():
    three, four = contributions.spread([0, 6, 0, 6, 3]), contributions.spread([0, 8, 0, 8, 4])
    assert three.sigma == pytest.approx(3) and four.sigma == pytest.approx(4)
    total, error = contributions.root_sum_square([three, four])
    assert total == pytest.approx(5)
    # the error of each sigma is sigma/sqrt(8), carried through the squares
    assert error == pytest.approx(math.hypot(9, 16) / math.sqrt(8) / 5)


def test_additivity_over_common_seeds():
    reference = {1: 1.0 + 0.5, 2: 1.0 - 0.2, 3: 1.0 + 0.1}
    groups = {"a": {1: 1.3, 2: 0.9, 3: 1.1}, "b": {1: 1.2, 2: 0.9}}
    residual = contributions.additivity(reference, groups, 1.0)
    assert sorted(residual) == [1, 2]
    assert residual[1] == pytest.approx(0.0) and residual[2] == pytest.approx(0.0)
    groups["b"][2] = 1.0
    assert contributions.additivity(reference, groups, 1.0)[2] == pytest.approx(-0.1)
    with pytest.raises(ValueError, match="fewer than two"):
        contributions.additivity(reference, {"a": {1: 1.0}}, 1.0)


def test_weight_has_the_sign_of_the_shift():
    assert contributions.weight(1.003e-3, -0.997e-3) == pytest.approx(0.5)
    assert contributions.weight(-0.997e-3, 1.003e-3) == pytest.approx(-0.5)


NOKIT = f".param MC_MM_SWITCH=0\n.include {CASES / 'nokit' / 'models.spice'}\n"


def test_the_kit_sigma_follows_its_expression():
    kit = contributions.read_kit(NOKIT, models=("nokit__nfet",))
    # 0.01/sqrt(4) before the geometry term, which is 2 at l = 4
    assert kit.vth0_sigma("nokit__nfet", 1.0, 4.0) == pytest.approx(0.01)
    assert kit.terms("nokit__nfet") == ["swx_vth"]
    assert kit.constant("nokit__nfet") == 0.01


def test_a_kit_that_uses_mult_elsewhere_fails():
    with pytest.raises(ValueError, match="nokit__pfet uses mult"):
        contributions.read_kit(NOKIT, models=("nokit__nfet", "nokit__pfet"))
    with pytest.raises(ValueError, match="define nokit__diode 0 times"):
        contributions.read_kit(NOKIT, models=("nokit__diode",))
    with pytest.raises(ValueError, match="does not exist"):
        contributions.read_kit(".include /nonexistent/models.spice\n", models=("nokit__nfet",))


def test_the_real_kit_scales_by_area_alone(tmp_path):
    header = contributions.setups.from_arguments("tt", 27.0, 1.8, tmp_path).header
    kit = contributions.read_kit(header)
    assert kit.vth0_sigma("sky130_fd_pr__nfet_01v8_lvt", 60, 1.5) == pytest.approx(5.456e-3 / math.sqrt(90))
    assert kit.vth0_sigma("sky130_fd_pr__pfet_01v8_lvt", 2, 0.5) == pytest.approx(10.89e-3)
    # nfet_01v8 multiplies its draw by the geometry terms of its threshold
    geometry = (0.008 * 8 / 0.3 + 0.992) * (0.035 * 7 / 8 + 0.965) * (0.001 * 56 / 2.4 + 0.999)
    assert kit.vth0_sigma("sky130_fd_pr__nfet_01v8", 8, 0.3) == pytest.approx(3.356e-3 * geometry / math.sqrt(2.4))


def test_fingers_as_drawn():
    sizes = contributions.fingers('X = 1\nSIZES = {"xm": (60, 1.5, 4), "xla": (8, 0.3, 2)}\n')
    found = {device.name: device for device in contributions.devices(netlist() + [
        ".subckt comparator_core a", "xlb a b c d sky130_fd_pr__nfet_01v8 w=8 l=0.3", ".ends"])}
    assert contributions.drawn(found["xm2"], sizes) == (15, 4)
    assert contributions.drawn(found["xlb"], sizes) == (4, 2)
    assert contributions.drawn(found["xr1a"], sizes) == (0.69, 1)
    with pytest.raises(ValueError, match="layout script"):
        contributions.drawn(found["xm1"], {"xm": (50, 1.5, 4)})
    with pytest.raises(ValueError, match="no SIZES"):
        contributions.fingers("SIZE = {}\n")


NAMES = {"comparator_core.xm1": "m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8_lvt",
         "comparator_core.xm2": "m.xdut.xcore.xm2.msky130_fd_pr__nfet_01v8_lvt"}


def test_draws_are_read_for_every_device():
    found = contributions.read_draws((CASES / "draws.txt").read_text(), NAMES)
    assert found == {"comparator_core.xm1": 6.062643e-04, "comparator_core.xm2": -8.66504e-05}
    with pytest.raises(ValueError, match="no delvto for comparator_core.xm3"):
        contributions.read_draws((CASES / "draws.txt").read_text(), {**NAMES, "comparator_core.xm3": "m.x.xm3"})
    with pytest.raises(ValueError, match="no comparator transistor"):
        contributions.read_draws((CASES / "draws.txt").read_text(), {"comparator_core.xm1": NAMES["comparator_core.xm1"]})
    with pytest.raises(ValueError, match="cannot read"):
        contributions.read_draws((CASES / "draws.txt").read_text().replace("6.062643e-04", "6.06x"), NAMES)


def test_a_raised_threshold_acts_as_a_lowered_gate():
    draws = {1: {"a": 0.003, "b": 0.001}, 2: {"a": 0.001, "b": 0.002}}
    found = contributions.predicted(draws, {"a": 0.001, "b": 0.001}, {"a": -1.0, "b": 0.5})
    assert found[1] == pytest.approx(0.002) and found[2] == pytest.approx(-0.0005)
