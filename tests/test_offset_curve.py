import json

import pytest

from dricap import offset_curve
from dricap.ngspice import SimulationError

UNIT = 25.06e-15
OFFSETS = {-40.0: -3.0, 0.0: -1.0, 27.0: 0.5, 85.0: 2.0, 125.0: 6.0}


class FakeMacro:
    """Decides 1 above a transition of 128 units plus a known offset at each temperature."""

    def __init__(self, offsets, failing=()):
        self.offsets = offsets
        self.failing = failing
        self.seen = []

    def decide(self, capacitance, code, temperature, supply, hold=False):
        self.seen.append((temperature, supply, code))
        if temperature in self.failing:
            raise SimulationError("timestep too small")
        return int(capacitance > 128 * UNIT + self.offsets[temperature] * 1e-15)


def test_curve_finds_each_offset():
    macro = FakeMacro(OFFSETS)
    curve = offset_curve.measure_curve(macro, 19, UNIT, 1.62)
    assert set(curve) == set(OFFSETS)
    for temperature, expected in OFFSETS.items():
        value, error = curve[temperature]
        assert error is None
        assert value == pytest.approx(expected, abs=0.26)
    assert {code for _, _, code in macro.seen} == {19}
    assert {supply for _, supply, _ in macro.seen} == {1.62}


def test_curve_follows_a_sign_reversal():
    reversed_offsets = {temperature: -value for temperature, value in OFFSETS.items()}
    curve = offset_curve.measure_curve(FakeMacro(reversed_offsets), 12, UNIT, 1.98)
    assert curve[125.0][0] == pytest.approx(-6.0, abs=0.26)
    assert curve[-40.0][0] == pytest.approx(3.0, abs=0.26)


def test_failed_search_is_unmeasured_not_zero():
    curve = offset_curve.measure_curve(FakeMacro(OFFSETS, failing=(85.0,)), 19, UNIT, 1.62)
    assert curve[85.0] == (None, "timestep too small")
    assert curve[125.0][0] == pytest.approx(6.0, abs=0.26)


def test_search_starts_at_the_trim_temperature():
    assert offset_curve.search_order(offset_curve.TEMPERATURES) == [27.0, 0.0, 85.0, -40.0, 125.0]
    assert offset_curve.nearest_transition({27.0: 1.0, 0.0: 2.0, 85.0: None}, 125.0) == 1.0
    assert offset_curve.nearest_transition({85.0: None}, 125.0) is None


def part(supply, code, values, error=None):
    points = [offset_curve.point(temperature, value, None if value is not None else "no transition")
              for temperature, value in zip(offset_curve.TEMPERATURES, values)]
    return {"supply": supply, "trim_code": code, "unit_ff": 25.06, "error": error, "points": points,
            "source": "extracted core", "circuit": "0123456789abcdef"}


def content():
    parts = [part(1.98, 18, [-1.0, 0.25, 0.5, 1.5, 2.0]), part(1.62, 18, [-2.5, -1.0, 0.75, None, 4.5])]
    return offset_curve.record(parts, "ddd8e3d", [], "2026-12-23")


def test_record_round_trip(tmp_path):
    path = tmp_path / "offsets.json"
    offset_curve.write(path, content())
    loaded = offset_curve.load(path)
    assert loaded["source"] == "extracted core"
    assert [entry["supply"] for entry in loaded["supplies"]] == [1.62, 1.98]
    curves = offset_curve.curves(loaded)
    assert curves[1.62][0] == (-40.0, -2.5)
    assert curves[1.62][3] == (85.0, None)
    assert curves[1.98][-1] == (125.0, 2.0)
    assert offset_curve.unmeasured(loaded) == [(1.62, 85.0, "no transition")]


def test_table_marks_unmeasured_points():
    lines = offset_curve.table(content()).splitlines()
    assert "tt, extracted core, commit ddd8e3d" in lines[0]
    assert lines[1].split() == ["Temperature", "1.62", "V", "1.98", "V"]
    assert lines[2].split() == ["-40", "C", "-2.50", "-1.00"]
    assert lines[5].split() == ["85", "C", "not", "measured", "+1.50"]
    assert lines[-1].split() == ["Trim", "code", "18", "18"]


def test_parts_from_different_circuits_are_refused():
    other = part(1.98, 18, [0.0] * 5)
    other["source"] = "schematic"
    with pytest.raises(ValueError, match="different circuits"):
        offset_curve.record([part(1.62, 18, [0.0] * 5), other], "ddd8e3d", [], "2026-12-23")


def test_missing_part_is_a_failed_supply(tmp_path, monkeypatch):
    monkeypatch.setattr(offset_curve, "ROOT", tmp_path)
    found = offset_curve.read_part(1.62, 1)
    assert found["error"] == "the 1.62 V run ended with status 1 and wrote no result"
    assert all(item["offset_ff"] is None for item in found["points"])

    merged = offset_curve.record([found, part(1.98, 18, [0.0] * 5)], "ddd8e3d", [], "2026-12-23")
    path = tmp_path / "offsets.json"
    offset_curve.write(path, merged)
    loaded = offset_curve.load(path)
    assert loaded["supplies"][0]["error"] == found["error"]
    assert len(offset_curve.unmeasured(loaded)) == 5
    assert "not measured" in offset_curve.table(loaded).splitlines()[2]

    with pytest.raises(ValueError, match="no supply"):
        offset_curve.record([found, offset_curve.read_part(1.98, 1)], "ddd8e3d", [], "2026-12-23")


def test_missing_file_fails(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        offset_curve.load(tmp_path / "offsets.json")


@pytest.mark.parametrize("garble", [
    lambda text: text[: len(text) // 2],
    lambda text: text.replace('"offset_ff": -2.5', '"offset_ff": "-2.5"'),
    lambda text: text.replace('"offset_ff": -2.5', '"offset_ff": NaN'),
    lambda text: text.replace('"error": "no transition"', '"error": ""'),
    lambda text: text.replace('"extracted core"', '"nokit"'),
    lambda text: text.replace('"trim_code": 18', '"trim_code": 32', 1),
    lambda text: text.replace('"temperature": 125.0', '"temperature": 120.0', 1),
    lambda text: text.replace('"supply": 1.98', '"supply": 1.8'),
    lambda text: text.replace('"commit"', '"revision"'),
])
def test_garbled_file_fails(tmp_path, garble):
    path = tmp_path / "offsets.json"
    path.write_text(garble(json.dumps(content(), indent=1)))
    with pytest.raises(ValueError, match=str(path)):
        offset_curve.load(path)


def test_offset_without_trim_code_fails(tmp_path):
    broken = content()
    broken["supplies"][0]["trim_code"] = None
    path = tmp_path / "offsets.json"
    offset_curve.write(path, broken)
    with pytest.raises(ValueError, match="without a trim code"):
        offset_curve.load(path)
