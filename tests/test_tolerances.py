from dricap import tolerances


def result(corner, setting, transitions, codes, trim_code=16):
    return {"corner": corner, "setting": setting, "trim_code": trim_code, "transitions_ff": transitions, "codes": codes}


REFERENCE = [result(corner, "reference", [-0.4, -0.5, -0.4, -1.2, -1.1], [20, 75, 130, 185, 239]) for corner in ("tt", "ss")]


def test_a_setting_within_the_move_and_with_every_code_is_accepted():
    trial = [result(corner, "loose", [-0.45, -0.5, -0.33, -1.2, -1.1], [20, 75, 130, 185, 239]) for corner in ("tt", "ss")]
    lines = tolerances.compare(REFERENCE + trial)
    assert "tt loose: largest move 0.070 fF, codes the same" in lines
    assert lines[-1] == "loose: accepted"


def test_one_transition_moved_too_far_at_one_corner_rejects_the_setting():
    for moved in ([-0.4, -0.5, -0.4, -1.31, -1.1], [-0.29, -0.5, -0.4, -1.2, -1.1]):
        trial = [result("tt", "loose", [-0.4, -0.5, -0.4, -1.2, -1.1], [20, 75, 130, 185, 239]),
                 result("ss", "loose", moved, [20, 75, 130, 185, 239])]
        assert tolerances.compare(REFERENCE + trial)[-1] == "loose: rejected"
        assert tolerances.compare(list(reversed(REFERENCE + trial)))[-1] == "loose: rejected"


def test_a_changed_code_or_trim_code_rejects_the_setting():
    for changed in (result("tt", "loose", [-0.4, -0.5, -0.4, -1.2, -1.1], [20, 75, 131, 185, 239]),
                    result("tt", "loose", [-0.4, -0.5, -0.4, -1.2, -1.1], [20, 75, 130, 185, 239], trim_code=17)):
        lines = tolerances.compare(REFERENCE + [changed])
        assert "tt loose: largest move 0.000 fF, codes changed" in lines
        assert lines[-1] == "loose: rejected"


def test_a_failed_run_or_a_missing_reference_rejects_the_setting():
    failed = {"corner": "tt", "setting": "loose", "error": "timestep too small"}
    assert tolerances.compare(REFERENCE + [failed])[-1] == "loose: rejected"
    lone = result("ff", "loose", [-0.4, -0.5, -0.4, -1.2, -1.1], [20, 75, 130, 185, 239])
    lines = tolerances.compare(REFERENCE + [lone])
    assert "ff loose: not compared (no reference run)" in lines and lines[-1] == "loose: rejected"
