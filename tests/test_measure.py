import numpy as np
import pytest

from dricap import measure


def exponential(tau=45e-9, start=100e-9, step=0.35, stop=5e-6):
    time = np.linspace(0, stop, 50001)
    signal = np.where(time < start, 0.0, step * (1 - np.exp(-(time - start) / tau)))
    return time, signal


def test_settling_time_of_an_exponential():
    time, signal = exponential()
    band = 0.27e-3
    expected = 45e-9 * np.log(0.35 / band)
    assert measure.settling_time(time, signal, 100e-9, band) == pytest.approx(expected, rel=0.01)


def test_settling_time_counts_a_late_excursion():
    time, signal = exponential()
    signal = signal.copy()
    signal[(time > 900e-9) & (time < 910e-9)] += 0.01
    assert measure.settling_time(time, signal, 100e-9, 0.27e-3) == pytest.approx(810e-9, abs=2e-9)


def test_settling_time_sign_of_step_does_not_matter():
    time, signal = exponential()
    assert measure.settling_time(time, -signal, 100e-9, 0.27e-3) == pytest.approx(
        measure.settling_time(time, signal, 100e-9, 0.27e-3))


def test_settling_time_refuses_bad_input():
    time, signal = exponential()
    with pytest.raises(ValueError):
        measure.settling_time(time, signal, 100e-9, 0.0)
    with pytest.raises(ValueError):
        measure.settling_time(time, signal, 6e-6, 1e-3)
    ramp = np.linspace(0, 1, len(time))
    with pytest.raises(ValueError):
        measure.settling_time(time, ramp, 100e-9, 1e-3)


def test_settling_time_of_a_flat_signal_fails():
    time = np.linspace(0, 5e-6, 5001)
    with pytest.raises(ValueError, match="no step"):
        measure.settling_time(time, np.full_like(time, 0.9), 100e-9, 0.27e-3)
    # a step smaller than the band is no step either
    time, signal = exponential(step=0.2e-3)
    with pytest.raises(ValueError, match="no step"):
        measure.settling_time(time, signal, 100e-9, 0.27e-3)


def test_crossings_pick_the_edge_asked_for():
    time = np.linspace(0, 4e-6, 4001)
    clock = np.where((time % 2e-6) < 1e-6, 1.8, 0.0)
    assert measure.falling_crossing(time, clock, 0.9) == pytest.approx(1e-6, abs=2e-9)
    assert measure.rising_crossing(time, clock, 0.9) == pytest.approx(2e-6, abs=2e-9)
    with pytest.raises(ValueError):
        measure.rising_crossing(time, clock, 2.0)


def single_pole_loop(gain=1000.0, pole=1e4, second=None):
    frequency = np.logspace(2, 9, 701)
    response = gain / (1 + 1j * frequency / pole)
    if second:
        response = response / (1 + 1j * frequency / second)
    phase = np.degrees(np.unwrap(np.angle(response)))
    return frequency, 20 * np.log10(np.abs(response)), phase


def test_phase_margin_of_one_pole_is_ninety():
    margin, crossing = measure.phase_margin(*single_pole_loop())
    assert margin == pytest.approx(90.0, abs=0.5)
    assert crossing == pytest.approx(1e7, rel=0.02)


def test_phase_margin_falls_with_a_second_pole_near_crossing():
    margin, _ = measure.phase_margin(*single_pole_loop(second=1e7))
    # crossing moves to 7.86 MHz, where the second pole adds 38.2 degrees of lag
    assert margin == pytest.approx(51.8, abs=0.5)
    assert measure.phase_margin(*single_pole_loop(second=1e9))[0] > 85


def test_phase_margin_of_two_poles_crossing_at_the_second():
    # 100*sqrt(2)/((1 + jf/10 kHz)(1 + jf/1 MHz)) has |L| = 1 at 1 MHz very nearly,
    # where the phase is -atan(100) - 45 degrees
    margin, crossing = measure.phase_margin(*single_pole_loop(gain=100 * np.sqrt(2), second=1e6))
    expected = 135.0 - np.degrees(np.arctan(100.0))
    assert margin == pytest.approx(expected, abs=0.2)
    assert crossing == pytest.approx(1e6, rel=0.01)


def test_phase_margin_outside_0_to_180_fails():
    frequency, gain, phase = single_pole_loop()
    with pytest.raises(ValueError, match="outside 0 to 180"):
        measure.phase_margin(frequency, gain, phase + 180.0)
    # three poles at 10 kHz cross 0 dB at 99.5 kHz with 253 degrees of lag
    response = 1000 / (1 + 1j * frequency / 1e4) ** 3
    unstable = (20 * np.log10(np.abs(response)), 3 * np.degrees(-np.arctan(frequency / 1e4)))
    with pytest.raises(ValueError, match="outside 0 to 180"):
        measure.phase_margin(frequency, *unstable)


def test_phase_margin_refuses_bad_input():
    frequency, gain, phase = single_pole_loop()
    with pytest.raises(ValueError):
        measure.phase_margin(frequency[::-1], gain, phase)
    with pytest.raises(ValueError):
        measure.phase_margin(frequency, gain - 200, phase)
    with pytest.raises(ValueError):
        measure.phase_margin(frequency, gain + 200, phase)


def pulse_record():
    """100 uA with a 300 uA pulse from 2 to 3 us, on a grid that is coarse before the pulse
    and fine after it."""
    time = np.unique(np.concatenate([np.linspace(0, 2e-6, 21), np.linspace(2e-6, 3e-6, 7),
                                     np.linspace(3e-6, 6e-6, 301), [2.001e-6, 2.999e-6]]))
    current = np.where((time > 2.0005e-6) & (time < 2.9995e-6), 400e-6, 100e-6)
    current[time == 2.001e-6] = 400e-6
    current[time == 2.999e-6] = 400e-6
    return time, current


def test_average_current_of_a_pulse():
    time, current = pulse_record()
    assert measure.average_current(time, current, 1e-6, 5e-6) == pytest.approx(175e-6, rel=0.002)
    assert measure.average_current(time, current, 3.5e-6, 5.5e-6) == pytest.approx(100e-6, rel=1e-9)
    # a window that starts and ends between samples
    assert measure.average_current(time, current, 0.55e-6, 4.55e-6) == pytest.approx(175e-6, rel=0.002)


def test_average_current_refuses_a_negative_or_missing_record():
    time, current = pulse_record()
    with pytest.raises(ValueError, match="positive"):
        measure.average_current(time, -current, 1e-6, 5e-6)
    with pytest.raises(ValueError, match="positive"):
        measure.average_current(time, 0 * current, 1e-6, 5e-6)
    with pytest.raises(ValueError, match="outside the record"):
        measure.average_current(time, current, 1e-6, 7e-6)
    with pytest.raises(ValueError, match="outside the record"):
        measure.average_current(time, current, 3e-6, 2e-6)
    with pytest.raises(ValueError, match="too few"):
        measure.average_current(time[:2], current[:2], 0, 0.1e-6)
    with pytest.raises(ValueError, match="too few"):
        measure.average_current(time, current, 0.51e-6, 0.59e-6)
    with pytest.raises(ValueError):
        measure.average_current(time[::-1], current, 1e-6, 5e-6)


def test_start_time_takes_the_later_output():
    time = np.linspace(0, 60e-6, 6001)
    early = 5e-6 * (1 - np.exp(-np.clip(time - 8e-6, 0, None) / 1e-6))
    late = 5e-6 * (1 - np.exp(-np.clip(time - 12e-6, 0, None) / 1e-6))
    expected = 12e-6 + 1e-6 * np.log(20)
    assert measure.start_time(time, [early, late]) == pytest.approx(expected, abs=0.05e-6)
    assert measure.start_time(time, [late, early]) == pytest.approx(expected, abs=0.05e-6)


def test_start_time_of_a_dead_bias_is_none():
    time = np.linspace(0, 60e-6, 601)
    assert measure.start_time(time, [np.full_like(time, 1e-9)]) is None


def test_read_columns(tmp_path):
    good = tmp_path / "good.dat"
    good.write_text("time v(a) v(b)\n0 1 2\n1e-9 1.5 2.5\n2e-9 1.6 2.6\n")
    time, a, b = measure.read_columns(good, 3)
    assert list(a) == [1, 1.5, 1.6]
    with pytest.raises(ValueError):
        measure.read_columns(good, 4)
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("time v(a)\n0 1\n1e-9 x\n2e-9 3\n")
    with pytest.raises(ValueError):
        measure.read_columns(garbled, 2)
    with pytest.raises(ValueError):
        measure.read_columns(tmp_path / "missing.dat", 2)


def test_crossing_takes_the_first_in_either_direction():
    time = np.linspace(0, 10, 1001)
    falling_first = np.where(time < 3, 1.0, np.where(time < 6, 0.0, 1.0))
    rising_first = 1.0 - falling_first
    assert measure.crossing(time, falling_first, 0.5) == pytest.approx(2.995, abs=0.01)
    assert measure.crossing(time, rising_first, 0.5) == pytest.approx(2.995, abs=0.01)
    assert measure.crossing(time, rising_first, 0.5, after=4) == pytest.approx(5.995, abs=0.01)
    with pytest.raises(ValueError):
        measure.crossing(time, np.ones_like(time), 0.5)


@pytest.mark.parametrize("value", ["nan", "inf", "-inf"])
def test_read_columns_refuses_a_value_that_is_not_finite(tmp_path, value):
    path = tmp_path / "record.dat"
    path.write_text(f"time v(vint)\n0 0.9\n1e-9 {value}\n2e-9 0.9\n")
    with pytest.raises(ValueError, match="not finite"):
        measure.read_columns(path, 2)
