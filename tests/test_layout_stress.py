import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).parent.parent / "layout" / "comparator_core.py"


@pytest.fixture(scope="module")
def core():
    spec = importlib.util.spec_from_file_location("comparator_core", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def balanced(means):
    return abs(means["a"] - means["b"]) <= 0.01 * min(means.values())


def test_drawn_pair_is_balanced(core):
    layout, rows = core.draw()
    means = core.stress_terms(rows)
    assert balanced(means)
    # sixteen 15 um fingers a device at l 3, from 1/(2 + 3.5 i) + 1/(61.5 - 3.5 i) over i = 1 to 16
    assert means["a"] == pytest.approx(0.09773, abs=2e-4)
    assert means["b"] == pytest.approx(0.09773, abs=2e-4)
    assert [sum(row.order.count(device) for row in rows) for device in "ab"] == [16, 16]


def test_terms_come_from_the_drawn_diffusion(core):
    layout, rows = core.draw()
    diffusion = layout.layer(*core.LAYERS["diff"])
    drawn = {tuple(round(edge, 3) for edge in (box.left, box.right, box.bottom, box.top))
             for box in (shape.dbox for shape in layout.top_cell().shapes(diffusion).each())}
    for row in rows:
        assert tuple(round(edge, 3) for edge in (row.left, row.right, row.bottom, row.top)) in drawn


def test_one_row_aabbbbaa_is_refused(core):
    core.new_layout()
    row = core.PairRow("daabbbbaad", -10.25, 0.0, 15.0, 1.5, 0.5)
    means = core.stress_terms([row])
    assert means["a"] == pytest.approx(0.311, abs=1e-3)
    assert means["b"] == pytest.approx(0.205, abs=1e-3)
    assert not balanced(means)
    assert not balanced({"a": means["b"], "b": means["a"]})


def test_gate_off_its_diffusion_fails(core):
    core.new_layout()
    row = core.PairRow("dabbad", 0.0, 0.0, 15.0, 3.0, 0.5)
    row.gates[1] = row.left - 1.0
    with pytest.raises(ValueError, match="outside"):
        core.stress_terms([row])


def test_device_without_fingers_fails(core):
    core.new_layout()
    row = core.PairRow("daaaad", 0.0, 0.0, 15.0, 3.0, 0.5)
    with pytest.raises(ValueError, match="no finger"):
        core.stress_terms([row])
