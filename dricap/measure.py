"""Waveform measurements for the settling, loop and start-up benches."""

import numpy as np


def read_columns(path, columns):
    """Numeric table written by ngspice's wrdata with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error}") from None
    if len(lines) < 3:
        raise ValueError(f"{path} holds no data")
    body = lines[1:] if not _is_number(lines[0][0]) else lines
    try:
        data = np.array([[float(field) for field in row] for row in body])
    except ValueError:
        raise ValueError(f"{path} has a line that is not numeric") from None
    if data.ndim != 2 or data.shape[1] != columns:
        raise ValueError(f"{path} has {data.shape[1] if data.ndim == 2 else 0} columns, not {columns}")
    if not np.isfinite(data).all():
        raise ValueError(f"{path} holds a value that is not finite")
    return data.T


def _is_number(text):
    try:
        float(text)
        return True
    except ValueError:
        return False


def rising_crossing(time, signal, level, after=-np.inf):
    """First time after 'after' at which signal rises through level, interpolated."""
    above = signal >= level
    for index in range(1, len(time)):
        if time[index] <= after:
            continue
        if above[index] and not above[index - 1]:
            fraction = (level - signal[index - 1]) / (signal[index] - signal[index - 1])
            return time[index - 1] + fraction * (time[index] - time[index - 1])
    raise ValueError(f"no rising crossing of {level:g}")


def falling_crossing(time, signal, level, after=-np.inf):
    return rising_crossing(time, -signal, -level, after)


def crossing(time, signal, level, after=-np.inf):
    """First time after 'after' at which signal passes level in either direction."""
    found = []
    for finder in (rising_crossing, falling_crossing):
        try:
            found.append(finder(time, signal, level, after))
        except ValueError:
            pass
    if not found:
        raise ValueError(f"no crossing of {level:g}")
    return min(found)


def settling_time(time, signal, start, band):
    """Time from start until signal last enters and then stays within band of its final value."""
    if band <= 0:
        raise ValueError("band must be positive")
    if not time[0] <= start < time[-1]:
        raise ValueError("start lies outside the record")
    final = signal[-1]
    outside = np.abs(signal - final) > band
    outside &= time >= start
    if not outside.any():
        raise ValueError("the signal takes no step: it never leaves the band after start")
    last = np.nonzero(outside)[0][-1]
    if time[last] > start + 0.9 * (time[-1] - start):
        raise ValueError("signal does not stay settled for the last tenth of the record")
    # interpolate the entry into the band
    error_before = abs(signal[last] - final)
    error_after = abs(signal[last + 1] - final)
    fraction = (error_before - band) / (error_before - error_after) if error_before != error_after else 1.0
    return time[last] + fraction * (time[last + 1] - time[last]) - start


def value_at(time, signal, instant):
    if not time[0] <= instant <= time[-1]:
        raise ValueError(f"{instant:g} lies outside the record")
    return float(np.interp(instant, time, signal))


def phase_margin(frequency, gain_db, phase_deg):
    """Phase margin and unity-gain frequency from a loop gain with the inversion removed."""
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise ValueError("frequency must rise")
    if gain_db[0] <= 0:
        raise ValueError("loop gain is below 0 dB at the lowest frequency")
    below = np.nonzero(gain_db <= 0)[0]
    if len(below) == 0:
        raise ValueError("loop gain never falls to 0 dB")
    index = below[0]
    span = np.log10(frequency[index]) - np.log10(frequency[index - 1])
    fraction = gain_db[index - 1] / (gain_db[index - 1] - gain_db[index])
    crossing = 10 ** (np.log10(frequency[index - 1]) + fraction * span)
    phase = phase_deg[index - 1] + fraction * (phase_deg[index] - phase_deg[index - 1])
    margin = 180.0 + phase
    # a loop read with its inversion left in shows 180 degrees too much
    if not 0.0 <= margin <= 180.0:
        raise ValueError(f"phase margin {margin:.1f} degrees lies outside 0 to 180")
    return margin, crossing


def average_current(time, current, start, end):
    """Time average of a supply current over [start, end], by the trapezoid rule."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if len(time) != len(current):
        raise ValueError("time and current differ in length")
    if len(time) < 3:
        raise ValueError("the current record holds too few points")
    if np.any(np.diff(time) < 0):
        raise ValueError("time must not fall")
    if not time[0] <= start < end <= time[-1]:
        raise ValueError(f"the window {start:g} to {end:g} s lies outside the record")
    if np.count_nonzero((time >= start) & (time <= end)) < 3:
        raise ValueError("the current record holds too few points inside the window")
    inside = (time > start) & (time < end)
    span = np.concatenate(([start], time[inside], [end]))
    values = np.concatenate(([np.interp(start, time, current)], current[inside], [np.interp(end, time, current)]))
    average = float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(span)) / (end - start))
    if not average > 0:
        raise ValueError(f"the supply current averages {average:g} A, not a positive current")
    return average


def start_time(time, currents, tolerance=0.05, least=1e-6):
    """Latest time at which any current lies outside tolerance of its final value.

    None when a final current is under 'least', so the block never started.
    """
    latest = 0.0
    for current in currents:
        final = current[-1]
        if abs(final) < least:
            return None
        outside = np.nonzero(np.abs(current - final) > tolerance * abs(final))[0]
        if len(outside):
            latest = max(latest, time[min(outside[-1] + 1, len(time) - 1)])
    return latest


def residual(time, signal, start, instant):
    """Fraction of a step not yet settled at instant: the step runs from its value
    just before start to the last value of the record."""
    if not time[0] < start < instant <= time[-1]:
        raise ValueError("start and instant must lie in order inside the record")
    initial = value_at(time, signal, start - (start - time[0]) * 1e-3)
    final = signal[-1]
    if final == initial:
        raise ValueError("the signal takes no step")
    return float((final - value_at(time, signal, instant)) / (final - initial))
