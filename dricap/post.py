"""Figures of the settling, loop and start-up benches, from the data their decks write."""

import os
import re
import sys

from dricap import measure

CF_UNITS = 600
SETTLING_CHARGE_FF = 2.5


def logged_value(folder, name):
    """A 'name = number' line that the deck printed into run.log."""
    path = os.path.join(folder, "run.log")
    try:
        text = open(path).read()
    except OSError:
        raise ValueError(f"no run.log in {folder}") from None
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", text, re.MULTILINE)
    if not found:
        raise ValueError(f"run.log does not give {name}")
    return float(found[-1])


def settled_after(folder, record, vdd, band):
    """Settling time of vint from the rise of drv, in s, from one record of the settling deck."""
    time, vint, drive = measure.read_columns(os.path.join(folder, record), 3)
    start = measure.rising_crossing(time, drive, vdd / 2)
    return measure.settling_time(time, vint, start, band)


def settling(folder):
    unit = logged_value(folder, "cu_ff") * 1e-15
    vdd = logged_value(folder, "vdd_v")
    feedback = CF_UNITS * unit
    band = SETTLING_CHARGE_FF * 1e-15 * vdd / feedback

    print(f"settling_ns = {settled_after(folder, 'settling.dat', vdd, band) * 1e9:.1f}")

    time, vint, reset = measure.read_columns(os.path.join(folder, "recovery.dat"), 3)
    first_end = measure.falling_crossing(time, reset, vdd / 2)
    second_start = measure.rising_crossing(time, reset, vdd / 2, after=first_end)
    second_end = measure.falling_crossing(time, reset, vdd / 2, after=second_start)
    before = measure.value_at(time, vint, first_end - 5e-9)
    after = measure.value_at(time, vint, second_end - 5e-9)
    print(f"recovery_ff = {abs(after - before) * feedback / vdd * 1e15:.2f}")

    print(f"settling_diff_ns = {settled_after(folder, 'settling_diff.dat', vdd, band) * 1e9:.1f}")


def loop(folder):
    names = {"settle": "phase_margin_deg", "cs0": "pm_cs0_deg", "reset": "pm_reset_deg", "diff": "pm_diff_deg"}
    for case, figure in names.items():
        frequency, gain, phase = measure.read_columns(os.path.join(folder, f"loop_{case}.dat"), 3)
        margin, crossing = measure.phase_margin(frequency, gain, phase)
        print(f"{figure} = {margin:.1f}")
        if case == "settle":
            print(f"ugf_mhz = {crossing / 1e6:.2f}")


def startup(folder):
    time, _, *currents = measure.read_columns(os.path.join(folder, "startup.dat"), 4)
    started = measure.start_time(time, currents)
    if started is None:
        print(f"the bias had not started at {time[-1] * 1e6:.1f} us, the end of the record")
        return
    print(f"start_us = {started * 1e6:.2f}")


def main(argv):
    benches = {"settling": settling, "loop": loop, "startup": startup}
    if len(argv) != 2 or argv[1] not in benches:
        sys.exit(f"usage: python3 -m dricap.post {{{'|'.join(benches)}}}")
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        benches[argv[1]](folder)
    except ValueError as error:
        sys.exit(f"{argv[1]}: {error}")


if __name__ == "__main__":
    main(sys.argv)
