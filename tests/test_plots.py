import importlib.util
import itertools
import json
import os
import struct
import subprocess
import sys

import pytest

from dricap import model, offset_curve
from dricap.setup import ROOT

UNIT_FF = 25.06


def run(script, *arguments):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, str(ROOT / "doc" / "plots" / script), *arguments], cwd=ROOT,
                          env=environment, capture_output=True, text=True)


def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


def parameters(path, source="made-up parameters", diff=True):
    mode = {}
    if diff:
        mode = dict(msb_inverted=127.7, excn_ratio=0.995, diff_offset_ff={"27,1.8": 3.1}, diff_settling=0.003)
    model.Parameters(corner="tt", unit_ff=UNIT_FF, weights=[1.01, 1.98, 4.03, 7.96, 16.05, 31.9, 64.1, 127.8],
                     offset_ff={"27,1.8": 0.6}, trim_code=18, trim_step_ff=2.2, noise_ff=2.1, decision_noise_ff=2.2,
                     settling=0.001, source=source, **mode).dump(path)
    spread = {"seeds": 4, "dnl_min": [-0.02] * 254, "dnl_max": [0.02] * 254, "inl_min": [-0.01] * 255,
              "inl_max": [0.01] * 255}
    path.with_name(path.stem + "_samples.json").write_text(json.dumps(spread))


def result(path, error=None):
    parts = []
    for supply, values in ((1.62, [-2.5, -1.0, 0.75, None, 4.5]), (1.98, [-1.0, 0.25, 0.5, 1.5, 2.0])):
        points = [offset_curve.point(temperature, value, "no transition")
                  for temperature, value in zip(offset_curve.TEMPERATURES, values)]
        parts.append({"supply": supply, "trim_code": 18, "unit_ff": UNIT_FF, "error": error, "points": points,
                      "source": "extracted core", "circuit": "0123456789abcdef"})
    offset_curve.write(path, offset_curve.record(parts, "ddd8e3d", [], "2026-12-23"))


def test_transfer_writes_every_plot(tmp_path):
    parameters(tmp_path / "model.json")
    done = run("transfer.py", "--model", str(tmp_path / "model.json"), "--out", str(tmp_path))
    assert done.returncode == 0, done.stderr
    assert png_size(tmp_path / "transfer.png") == (600, 400)
    assert png_size(tmp_path / "linearity.png") == (600, 400)
    assert png_size(tmp_path / "transfer_diff.png") == (600, 400)


def transfer_module():
    spec = importlib.util.spec_from_file_location("transfer", ROOT / "doc" / "plots" / "transfer.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_diff_transfer_curve_against_its_ideal_line(tmp_path, monkeypatch):
    transfer = transfer_module()
    saved = []
    monkeypatch.setattr(transfer, "save", lambda figure, path, text: saved.append((figure, path, text)))
    parameters(tmp_path / "model.json", source="make model CORNER=tt, test run")
    values = model.Parameters.load(tmp_path / "model.json")
    text = transfer.caption(values, 27.0, 1.8)
    transfer.transfer_diff(values, 27.0, 1.8, tmp_path / "transfer_diff.png", text)
    figure, path, caption = saved[0]
    assert path == tmp_path / "transfer_diff.png" and caption.endswith("from make model CORNER=tt, test run")
    steps, ideal = figure.axes[0].get_lines()
    difference = steps.get_xdata() * 1e3
    assert difference[0] == pytest.approx(-128.5 * UNIT_FF) and difference[-1] == pytest.approx(128.5 * UNIT_FF)
    assert list(steps.get_ydata()) == list(model.convert_diff(values, 3200.0 + difference / 2, 3200.0 - difference / 2,
                                                              27.0, 1.8))
    middle = len(difference) // 2
    assert difference[middle] == pytest.approx(0.0, abs=1e-9) and ideal.get_ydata()[middle] == pytest.approx(127.5)
    assert ideal.get_ydata()[middle + 1000] - ideal.get_ydata()[middle] == pytest.approx(
        (difference[middle + 1000] - difference[middle]) / UNIT_FF)
    assert ideal.get_ydata()[0] == 0 and ideal.get_ydata()[-1] == 255
    assert "C1 + C2 = 6.4 pF" in figure.axes[0].get_title()


def test_transfer_fails_without_the_diff_parameters(tmp_path):
    parameters(tmp_path / "model.json", diff=False)
    done = run("transfer.py", "--model", str(tmp_path / "model.json"), "--out", str(tmp_path))
    assert done.returncode != 0
    assert "msb_inverted, excn_ratio, diff_offset_ff, diff_settling" in done.stderr
    assert not list(tmp_path.glob("*.png"))


def test_transfer_fails_without_the_samples(tmp_path):
    parameters(tmp_path / "model.json")
    (tmp_path / "model_samples.json").unlink()
    done = run("transfer.py", "--model", str(tmp_path / "model.json"), "--out", str(tmp_path))
    assert done.returncode != 0
    assert "mismatch samples" in done.stderr
    parameters(tmp_path / "model.json")
    (tmp_path / "model_samples.json").write_text(json.dumps({"seeds": 4, "dnl_min": [0.0] * 10}))
    done = run("transfer.py", "--model", str(tmp_path / "model.json"), "--out", str(tmp_path))
    assert done.returncode != 0


def test_transfer_fails_without_parameters(tmp_path):
    done = run("transfer.py", "--model", str(tmp_path / "model.json"), "--out", str(tmp_path))
    assert done.returncode != 0
    assert "no model parameters" in done.stderr
    assert not list(tmp_path.glob("*.png"))


def test_transfer_fails_on_garbled_parameters(tmp_path):
    path = tmp_path / "model.json"
    parameters(path)
    content = json.loads(path.read_text())
    content["weights"] = content["weights"][:7]
    path.write_text(json.dumps(content))
    done = run("transfer.py", "--model", str(path), "--out", str(tmp_path))
    assert done.returncode != 0
    assert "bank weights" in done.stderr
    path.write_text("{\"corner\": \"tt\", ")
    done = run("transfer.py", "--model", str(path), "--out", str(tmp_path))
    assert done.returncode != 0
    assert "cannot read model parameters" in done.stderr


def test_transfer_needs_the_run_named(tmp_path):
    parameters(tmp_path / "model.json", source="")
    done = run("transfer.py", "--model", str(tmp_path / "model.json"), "--out", str(tmp_path))
    assert done.returncode != 0
    assert "name no run" in done.stderr


def test_transfer_needs_an_offset_at_the_condition(tmp_path):
    parameters(tmp_path / "model.json")
    done = run("transfer.py", "--model", str(tmp_path / "model.json"), "--out", str(tmp_path), "--temp", "125")
    assert done.returncode != 0
    assert "no offset measured at 125,1.8" in done.stderr

    path = tmp_path / "model.json"
    content = json.loads(path.read_text())
    content["offset_ff"]["125,1.8"] = 1.0
    path.write_text(json.dumps(content))
    done = run("transfer.py", "--model", str(path), "--out", str(tmp_path), "--temp", "125")
    assert done.returncode != 0
    assert "no DIFF offset measured at 125,1.8" in done.stderr
    assert not list(tmp_path.glob("*.png"))


def test_offset_plot(tmp_path):
    result(tmp_path / "offsets.json")
    output = tmp_path / "offset.png"
    done = run("offset_curve.py", "--input", str(tmp_path / "offsets.json"), "--output", str(output))
    assert done.returncode == 0, done.stderr
    assert png_size(output) == (600, 400)


def test_offset_plot_fails_without_result(tmp_path):
    done = run("offset_curve.py", "--input", str(tmp_path / "offsets.json"), "--output", str(tmp_path / "o.png"))
    assert done.returncode != 0
    assert "no result at" in done.stderr


def test_offset_plot_fails_on_garbled_result(tmp_path):
    path = tmp_path / "offsets.json"
    result(path)
    path.write_text(path.read_text()[:200])
    done = run("offset_curve.py", "--input", str(path), "--output", str(tmp_path / "o.png"))
    assert done.returncode != 0
    assert "is not JSON" in done.stderr
    assert not (tmp_path / "o.png").exists()


def test_offset_plot_fails_on_a_failed_run(tmp_path):
    path = tmp_path / "offsets.json"
    result(path, error="the circuit files changed during the run")
    done = run("offset_curve.py", "--input", str(path), "--output", str(tmp_path / "o.png"))
    assert done.returncode != 0
    assert "circuit files changed" in done.stderr


def rows_table(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + "".join(line + "\n" for line in lines))
    return run("rows.py", str(path), "the test run")


def test_rows_table_places_corners_and_the_worst_sample(tmp_path):
    for order in ((1.5, -4.37), (-4.37, 1.5)):
        done = rows_table(tmp_path, ["code_error,typical,0.4,LSB,extracted core", "code_error,slow,0.6,LSB,extracted core",
                                     f"offset_after_trim_mismatch,typical sample 1,{order[0]},fF,extracted core",
                                     f"offset_after_trim_mismatch,typical sample 2,{order[1]},fF,extracted core"])
        assert done.returncode == 0, done.stderr
        text = done.stdout
        block = text[text.index("Code error after trim, five values"):].split("* -")[0].split("\n")
        assert [cell.strip(" -") for cell in block[1:5]] == ["at most 1", "0.4", "0.6", ""]
        assert "-4.37 (2)" in text
        assert "\\|code error\\|" in text


def rows_module():
    spec = importlib.util.spec_from_file_location("rows", ROOT / "doc" / "plots" / "rows.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_rows_table_gives_the_largest_magnitude_of_a_reported_row(tmp_path):
    for order in itertools.permutations((-4, -19.62, 18.38)):
        done = rows_table(tmp_path, [f"offset_before_trim,typical sample {number},{value},fF,extracted core"
                                     for number, value in enumerate(order, 1)])
        assert done.returncode == 0, done.stderr
        block = done.stdout[done.stdout.index("Offset before trim"):].split("* -")[0].split("\n")
        assert block[5] == "     - -19.62 (3)"


@pytest.mark.parametrize("row, numbers, expected", [
    ({"max": 2}, (-5, 1.5), 1.5),
    ({"min": 3}, (10, -1), -1),
    ({"min": -1, "max": 5}, (4.5, -0.8), -0.8),
    ({"min": -1, "max": 5}, (6, -3), -3),
    ({}, (3.5, -0.5), 3.5),
    ({}, (2, -7), -7)])
def test_worst_in_both_orders(row, numbers, expected):
    rows = rows_module()
    assert rows.worst(list(numbers), row) == expected
    assert rows.worst(list(reversed(numbers)), row) == expected


@pytest.mark.parametrize("lines", [["code_error,typical,zero,LSB,schematic"], [],
                                   ["code_error,typical,nan,LSB,schematic"],
                                   ["code_error,typical,0.4,LSB"],
                                   ["code_error,typical,0.4,LSB,schematic,extra"],
                                   ["code_error,typical,0.4,LSB,schematic", "code_error,typical,0.6,LSB,schematic"],
                                   ["no_such_row,typical,0.4,LSB,schematic"]])
def test_rows_table_fails_on_garbled_values(tmp_path, lines):
    done = rows_table(tmp_path, lines)
    assert done.returncode != 0 and done.stdout == ""
    assert done.stderr.startswith("rows: ")


def test_rows_table_fails_without_values(tmp_path):
    assert run("rows.py", str(tmp_path / "none.csv"), "x").returncode != 0


def test_summary_gives_worst_where_least_and_greatest_in_either_order(tmp_path):
    for order in itertools.permutations((-4, -19.62, 18.38)):
        path = tmp_path / "values.csv"
        path.write_text("row,where,value,unit,netlist\n" + "".join(
            f"offset_before_trim,typical sample {number},{value},fF,extracted core\n" for number, value in enumerate(order, 1)))
        done = run("rows.py", str(path), "x", "--markdown")
        assert done.returncode == 0, done.stderr
        line = next(text for text in done.stdout.splitlines() if text.startswith("| Offset before trim"))
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        assert cells[2] == "-19.62" and cells[5] == "-19.62" and cells[6] == "18.38"
        assert cells[4] == f"typical sample {order.index(-19.62) + 1}"
    assert "| not measured |" in done.stdout
