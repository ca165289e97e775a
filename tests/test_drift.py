import pytest

from dricap import drift


def test_change_scales_by_supply():
    # 40 fF at 1.8 V; the same threshold in mV is worth 40*1.8/1.62 fF at 1.62 V
    held = 40 * 1.8 / 1.62
    found = drift.changes({30: [40.0, held, 40 * 1.8 / 1.98, 44.0 * 1.8 / 1.62, 40 * 1.8 / 1.98 * 0.95]})
    assert found[30] == pytest.approx([0.0, 0.0, 10.0, -5.0], abs=1e-9)


def test_change_keeps_the_sign_of_a_negative_correction():
    found = drift.changes({2: [-40.0, -44.0 * 1.8 / 1.62, -40.0 * 1.8 / 1.98, -36.0 * 1.8 / 1.62, -40 * 1.8 / 1.98]})
    assert found[2] == pytest.approx([10.0, 0.0, -10.0, 0.0], abs=1e-9)


def test_figures_give_the_change_of_largest_magnitude_in_either_order():
    neutral = [1.0, 2.0, 3.0, 4.0, 5.0]
    first = drift.figures(neutral, {2: [-40.0, -40 * 1.8 / 1.62 * 1.03, -40 * 1.8 / 1.98 * 0.92, -40 * 1.8 / 1.62, -40 * 1.8 / 1.98]})
    second = drift.figures(neutral, {2: [-40.0, -40 * 1.8 / 1.62 * 0.92, -40 * 1.8 / 1.98 * 1.03, -40 * 1.8 / 1.62, -40 * 1.8 / 1.98]})
    assert "change_code2_pct = -8.00" in first
    assert "change_code2_pct = -8.00" in second
    assert "offset_code16_m40c_1p62v_ff = 2.00" in first
    assert "correction_code2_27c_1p8v_ff = -40.00" in first


def test_a_missing_condition_fails():
    with pytest.raises(ValueError):
        drift.changes({30: [40.0, 41.0, 42.0, 43.0]})
    with pytest.raises(ValueError):
        drift.figures([1.0, 2.0], {30: [40.0, 41.0, 42.0, 43.0, 44.0]})


def test_a_correction_too_small_to_scale_fails():
    with pytest.raises(ValueError):
        drift.changes({2: [0.1, 0.2, 0.1, 0.1, 0.1]})


def test_the_record_needs_each_process_once_at_the_nominal_condition():
    corner = {"name": "typical", "process": "tt", "temp": 27, "vdd": 1.8}
    with pytest.raises(ValueError):
        drift.corners({"corner": [corner]})
    with pytest.raises(ValueError):
        drift.corners({"corner": [corner, dict(corner, name="hot", process="ss", temp=125),
                                  dict(corner, name="fast", process="ff")]})
    found = drift.corners({"corner": [corner, dict(corner, name="slow", process="ss"),
                                      dict(corner, name="fast", process="ff")]})
    assert found == {"tt": "typical", "ss": "slow", "ff": "fast"}


def test_table_gives_each_change_and_names_a_missing_process():
    from dricap.crossings import Value
    from dricap.offset import CONDITIONS, condition_name
    names = {"tt": "typical", "ss": "slow", "ff": "fast"}
    values = {}
    for code, sign in ((2, -1), (30, 1)):
        for index, (temperature, supply) in enumerate(CONDITIONS):
            grown = 1.05 if index == 3 else 1.0
            values[f"correction_code{code}_{condition_name(temperature, supply)}", "typical"] = \
                Value(sign * 40 * grown * 1.8 / supply, "fF", "extracted")
    run = {"date": "2026-12-23", "commit": "abc1234", "source": "the schematic netlists of every block"}
    text = drift.table(names, values, {"tt": "typical", "ss": "high", "ff": "low"}, run)
    lines = [line.strip() for line in text.splitlines()]
    hot = lines.index("- 125 C, 1.62 V")
    assert lines[hot - 1] == "* - tt" and lines[hot + 3:hot + 5] == ["- +5.0%", "- +5.0%"]
    # two processes, five conditions, four cells each
    assert lines.count("- not measured") == 2 * 5 * 4
    assert "commit abc1234" in " ".join(text.split())


def test_each_correction_the_table_reads_is_a_row_of_the_record():
    # signoff's values.csv holds rows, not figures: a correction printed without a row of its own
    # would leave every cell of the record unmeasured
    from dricap import crossings
    from dricap.offset import CONDITIONS, condition_name
    rows = {spec["name"]: spec["figure"] for spec in crossings.load(drift.CONFIG)["spec"]}
    printed = drift.figures([1.0] * len(CONDITIONS), {2: [-40.0] * len(CONDITIONS), 30: [40.0] * len(CONDITIONS)})
    names = {line.split(" = ")[0] for line in printed}
    for code in drift.CODES:
        for condition in CONDITIONS:
            row = f"correction_code{code}_{condition_name(*condition)}"
            assert row in rows
            assert rows[row] == f"drift.{row}_ff" and f"{row}_ff" in names
