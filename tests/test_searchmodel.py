import json

import pytest

from dricap import searchmodel


@pytest.mark.parametrize("offset, code", [(-0.3, 16), (0.3, 16), (2.4, 14), (-2.6, 19), (0.6, 15), (-0.6, 17),
                                          (-13.2, 29), (12.9, 3)])
def test_a_noiseless_search_rounds_to_the_nearest_code(offset, code):
    assert searchmodel.noiseless_code(offset) == code
    assert abs(offset + code - 16) <= 0.5


def test_without_hold_the_search_ends_a_whole_step_high():
    # the residual then lies between 0 and one step, of one sign
    assert searchmodel.noiseless_code(0.3, hold=0.0) == 16
    assert searchmodel.noiseless_code(0.7, hold=0.0) == 16
    assert searchmodel.noiseless_code(-0.3, hold=0.0) == 17


def test_a_noiseless_count_lands_on_the_noiseless_code():
    outcome = searchmodel.run(0.0, 40, parts=400)
    assert outcome.off == 0 and outcome.exhausted == 0
    # a residual uniform over one step has a sigma of 1/sqrt(12)
    assert outcome.residual == pytest.approx(0.2887, abs=0.02)


def test_the_count_holds_the_bound_where_one_decision_does_not():
    single = searchmodel.run(0.84, 1, parts=3000)
    counted = searchmodel.run(0.84, 40, parts=3000)
    assert single.off > 0.03
    assert counted.off < searchmodel.BOUND


def test_a_large_noise_fails_the_bound(capsys):
    assert searchmodel.run(4.0, 40, parts=2000).off > searchmodel.BOUND
    assert searchmodel.main(["--step-ff", "2.6", "--noise-ff", "10.4", "--parts", "2000"]) == 1
    assert "against 0.5%" in capsys.readouterr().err
    assert searchmodel.main(["--step-ff", "2.6", "--noise-ff", "2.2", "--parts", "2000"]) == 0


def test_the_figures_come_from_a_parameters_file(tmp_path, capsys):
    data = {"corner": "tt", "unit_ff": 25.06, "weights": [1, 2, 4, 8, 16, 32, 64, 128], "offset_ff": {"27,1.8": 0.0},
            "trim_code": 16, "trim_step_ff": 2.6, "noise_ff": 2.1, "decision_noise_ff": 2.2, "settling": 0.0,
            "source": "test run"}
    path = tmp_path / "model.json"
    path.write_text(json.dumps(data))
    assert searchmodel.main(["--parameters", str(path), "--parts", "500"]) == 0
    out = capsys.readouterr().out
    assert "step 2.60 fF, decision noise 2.20 fF (0.85 step)" in out and "test run" in out
    del data["decision_noise_ff"]
    path.write_text(json.dumps(data))
    with pytest.raises(SystemExit, match="decision_noise_ff"):
        searchmodel.main(["--parameters", str(path), "--parts", "500"])
    path.write_text("{garbled")
    with pytest.raises(SystemExit):
        searchmodel.main(["--parameters", str(path)])
