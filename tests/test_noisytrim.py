import re
from pathlib import Path

import numpy as np
import pytest

from dricap import noisytrim
from dricap.ngspice import SimulationError

CASES = Path(__file__).resolve().parent / "cases" / "noisytrim"


def points(text):
    numbers = [float(value) for value in re.fullmatch(r"pwl\((.*)\)", text).group(1).split()]
    return np.array(numbers[0::2]), np.array(numbers[1::2])


def level(text, time):
    times, values = points(text)
    assert np.all(np.diff(times) > 0)
    return float(np.interp(time, times, values))


def test_each_decision_sees_its_own_noise_while_the_sample_is_held():
    shapes = noisytrim.timing(3, 1.8)
    noise = noisytrim.noise_pwl([1e-3, -2e-3, 0.5e-3])
    for index, (strobe, value) in enumerate(zip([1e-6, 3e-6, 5e-6], [1e-3, -2e-3, 0.5e-3])):
        # strobe rises at each decision and the sample switch is open around it
        assert level(shapes["strobe"], strobe - 5e-9) == 0 and level(shapes["strobe"], strobe + 5e-9) == 1.8
        assert level(shapes["sample"], strobe - 0.84e-6) == 0 and level(shapes["sample"], strobe + 0.2e-6) == 0
        assert level(shapes["sample_b"], strobe) == 1.8
        # noise and step are on from 50 ns after the sample opens until after the decision is read
        for time in (strobe - 0.79e-6, strobe, strobe + noisytrim.READ):
            assert level(noise, time) == pytest.approx(value)
            assert level(shapes["window"], time) == 1.0
        # and off whenever the sample switch is closed
        for time in (strobe + 0.26e-6, strobe + 1.0e-6):
            assert level(shapes["sample"], time) == 1.8
            assert level(noise, time) == 0 and level(shapes["window"], time) == 0
    assert level(shapes["sample"], 0.1e-6) == 1.8 and level(noise, 0.1e-6) == 0


def test_decisions_are_read_after_each_strobe():
    time = np.linspace(0, 6e-6, 6001)
    cmp = np.where((time > 1.05e-6) & (time < 3.05e-6), 1.8, 0.0)
    assert noisytrim.decisions_from(time, cmp, 1.8, 3) == [1, 0, 0]
    assert noisytrim.decisions_from(time, 1.8 - cmp, 1.8, 2) == [0, 1]
    with pytest.raises(SimulationError):
        noisytrim.decisions_from(time, np.full(time.shape, 0.9), 1.8, 1)
    with pytest.raises(SimulationError):
        noisytrim.decisions_from(time[:3000], cmp[:3000], 1.8, 3)


def test_trim_levels_are_binary():
    assert noisytrim.trim_levels(19, 1.8) == {4: 1.8, 3: 0.0, 2: 0.0, 1: 1.8, 0: 1.8}
    with pytest.raises(ValueError):
        noisytrim.trim_levels(32, 1.8)


class FakeBench:
    """Decisions high when the noise exceeds the hold threshold, 0.12 mV at code 16, 0.35 mV a code."""

    def __init__(self):
        self.calls = []

    def decisions(self, code, hold, noise, amplitude=0.0):
        self.calls.append((code, hold, len(noise)))
        return [int(value > -0.053e-3 + 0.175e-3 + (code - 16) * 0.35e-3) for value in noise]


def test_a_noiseless_trim_ends_on_the_nearest_code():
    bench = FakeBench()
    code, trials = noisytrim.noisy_trim(bench, 1, 40, 0.0)
    assert code == 16 and {call[1:] for call in bench.calls} == {(True, 40)}
    assert noisytrim.noisy_trim(FakeBench(), 1, 1, 0.0)[0] == 16


def test_noise_is_seeded_and_the_count_resists_it():
    single = [noisytrim.noisy_trim(FakeBench(), seed, 1, 0.5e-3)[0] for seed in range(1, 21)]
    again = [noisytrim.noisy_trim(FakeBench(), seed, 1, 0.5e-3)[0] for seed in range(1, 21)]
    counted = [noisytrim.noisy_trim(FakeBench(), seed, 40, 0.5e-3)[0] for seed in range(1, 21)]
    assert single == again
    assert len(set(single)) > 2
    assert set(counted) <= {15, 16, 17}


def record():
    trims = {1: [noisytrim.Trim(seed, 1, code, []) for seed, code in ((1, 17), (2, 16), (3, 14))],
             40: [noisytrim.Trim(seed, 40, code, []) for seed, code in ((1, 16), (2, 16), (3, 16))]}
    return {"date": "2026-12-23", "commit": "abc1234", "source": "the schematics of every block", "seeds": 3,
            "sigma_mv": 0.2607, "decision_ff": 2.178, "unit_ff": 25.064, "millivolt_ff": 8.3547,
            "noiseless_code": 16, "thresholds": {14: -0.753e-3, 16: -0.053e-3, 17: 0.297e-3}, "trims": trims}


def test_the_section_gives_codes_and_residuals_in_both_units():
    text = noisytrim.section(record())
    assert text.startswith("Trim with noise\n---------------\n")
    rows = re.findall(r"   \* - (One decision|Count of 40)\n((?:     - .*\n)+)", text)
    cells = {name: [cell[len("     - "):] for cell in body.splitlines()] for name, body in rows}
    # one decision: residuals +0.297, -0.053 and -0.753 mV, one seed two codes off
    assert cells["One decision"][:3] == ["14 to 17", "1", "-0.170"]
    assert cells["One decision"][5] == "-1.42"
    assert cells["Count of 40"][:4] == ["16 to 16", "0", "-0.053", "0.000"]
    assert cells["Count of 40"][5] == "-0.44"
    words = " ".join(text.split())
    assert "commit abc1234" in words and "search ends on code 16" in words


def test_the_section_is_written_in_place_and_the_rest_is_kept():
    page = (CASES / "page.rst").read_text()
    first = noisytrim.place(page, noisytrim.section(record()))
    assert first.startswith(page.rstrip("\n")) and first.count("Trim with noise\n---") == 1
    again = noisytrim.place(first, "Trim with noise\n---------------\n\nNew text.\n")
    assert again == page.rstrip("\n") + "\n\nTrim with noise\n---------------\n\nNew text.\n"

    middle = (CASES / "page_with_section.rst").read_text()
    placed = noisytrim.place(middle, "Trim with noise\n---------------\n\nNew text.\n")
    assert "Old text" not in placed and "New text." in placed
    assert placed.index("New text.") < placed.index("Earlier design")
    assert placed.split("Earlier design")[1] == middle.split("Earlier design")[1]


@pytest.mark.parametrize("page", ["no title here\n", "",
                                  "Title\n=====\n\nTrim with noise\n---------------\n\nTrim with noise\n---------------\n"])
def test_a_garbled_page_is_refused(page):
    with pytest.raises(ValueError):
        noisytrim.place(page, "Trim with noise\n---------------\n")
