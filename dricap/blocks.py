"""Block simulations that give the model its parameters, at the conversion's own corner."""

import re
import subprocess

from dricap import measure
from dricap.ngspice import SimulationError
from dricap.setup import ROOT

DECK_MINUTES = 10
CF_UNITS = 600


def compose(setup, deck, temperature, supply):
    """A bench deck with the corner's models and cells in place of the project's relative includes."""
    try:
        lines = (ROOT / "benches" / deck).read_text().splitlines()
    except OSError as error:
        raise SimulationError(f"cannot read the {deck} deck: {error}") from None
    title, body = lines[0], lines[1:]
    body = [re.sub(r"^\.include\s+spice/", f".include {ROOT}/spice/", line) for line in body]
    return "\n".join([title, setup.header, f".temp {temperature:g}", f".param vdd={supply:g}",
                      setup.netlist] + body) + "\n"


def run_deck(setup, deck, temperature, supply):
    """Run one bench deck in batch ngspice in its own folder; returns what it printed."""
    folder = setup.folder / deck.replace(".sp", "")
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / deck
    path.write_text(compose(setup, deck, temperature, supply))
    try:
        result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True,
                                text=True, timeout=DECK_MINUTES * 60)
    except (OSError, subprocess.SubprocessError) as error:
        raise SimulationError(f"{deck}: {error}") from None
    (folder / "run.log").write_text(result.stdout + result.stderr)
    errors = [line for line in result.stdout.splitlines() if line.lower().startswith("error")]
    if result.returncode != 0 or errors:
        raise SimulationError(f"{deck} failed: {' | '.join(errors) or result.returncode}")
    return folder, result.stdout


def printed(text, name):
    """The number a deck echoed as 'name = number'; an empty or garbled value is an error."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S*)\s*$", text, re.MULTILINE)
    if not found:
        raise SimulationError(f"the deck printed no {name}")
    try:
        return float(found[-1])
    except ValueError:
        raise SimulationError(f"{name} = {found[-1]!r} is not a number") from None


def noise(setup, temperature, supply):
    """Input-referred noise in fF from the noise bench's estimate: the integrator's and preamp's
    (the locked figure), and the decision noise, which adds the latch's own."""
    _, text = run_deck(setup, "noise.sp", temperature, supply)
    locked, latch, decision = (printed(text, name) for name in ("noise_ff", "latch_ff", "decision_ff"))
    for name, value in (("noise", locked), ("latch noise", latch)):
        if not value > 0:
            raise SimulationError(f"{name} estimate {value:g} fF is not positive")
    # the deck adds the two as powers; a total that is not their sum was read from another run
    if abs(decision - (locked ** 2 + latch ** 2) ** 0.5) > 0.01:
        raise SimulationError(f"decision noise {decision:g} fF is not the power sum of {locked:g} and {latch:g} fF")
    return locked, decision


def drv_to_strobe(setup, temperature, supply):
    """Time from drv rising to the strobe, in s, from the phase generator's bench."""
    _, text = run_deck(setup, "phases.sp", temperature, supply)
    value = printed(text, "drv_strobe_ns") * 1e-9
    if not 100e-9 < value < 1e-6:
        raise SimulationError(f"drv to strobe of {value * 1e9:g} ns lies outside a ph2")
    return value


def unsettled(path, supply, strobe_delay):
    """Fraction of the step in one settling record still unsettled at strobe_delay after drv rises."""
    time, vint, drive = measure.read_columns(path, 3)
    start = measure.rising_crossing(time, drive, supply / 2)
    return measure.residual(time, vint, start, start + strobe_delay)


def settling_residuals(setup, temperature, supply, strobe_delay):
    """Fractions of the largest transfer still unsettled at the strobe in single and in diff mode,
    both from one run of the settling bench."""
    folder, _ = run_deck(setup, "settling.sp", temperature, supply)
    return (unsettled(folder / "settling.dat", supply, strobe_delay),
            unsettled(folder / "settling_diff.dat", supply, strobe_delay))


def settling(setup, temperature, supply, strobe_delay):
    """Fraction of the largest transfer still unsettled at the strobe, from the settling bench."""
    folder, _ = run_deck(setup, "settling.sp", temperature, supply)
    return unsettled(folder / "settling.dat", supply, strobe_delay)
