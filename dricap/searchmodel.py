"""Script model of the production trim's search under decision noise, without a simulator.

Each part has a raw offset, the threshold at code 16 against zero charge.  In
hold the threshold at code c lies (offset + c - 16 + 1/2) steps from zero
charge, and a decision is high when Gaussian noise exceeds it.  The search is
the production one (dricap.trim.count_trim), deciding each trial on one
decision or on the count of 40.
"""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from dricap import model, search, trim
from dricap.setup import ROOT

PARTS = 20000
SEED = 1
SPAN_STEPS = 14.0
HOLD_SHIFT = 0.5
BOUND = 0.005
PARAMETERS = ROOT / "benches" / "model_typical.json"


def threshold(offset, code, hold=HOLD_SHIFT):
    """Threshold in hold at code, in steps from zero charge."""
    return offset + code - search.TRIM_NEUTRAL + hold


def noiseless_code(offset, hold=HOLD_SHIFT):
    return search.trim_search(lambda code: int(threshold(offset, code, hold) < 0))


def noisy_code(offset, noise, decisions, rng, hold=HOLD_SHIFT):
    """The trimmed code with Gaussian noise of noise steps on every decision, or None when
    the search ran out of range."""
    def count(code):
        high = int(np.count_nonzero(rng.normal(0.0, noise, decisions) > threshold(offset, code, hold)))
        return high, decisions
    try:
        return trim.count_trim(count)[0]
    except ValueError:
        return None


@dataclass
class Outcome:
    decisions: int
    off: float          # fraction of parts ending more than one step from the noiseless code
    residual: float     # sigma of the offset left after trim, in steps
    exhausted: int


def run(noise, decisions, parts=PARTS, seed=SEED, span=SPAN_STEPS, hold=HOLD_SHIFT):
    """Outcome over parts whose offsets are uniform over +-span steps, noise in steps."""
    if not noise >= 0 or decisions < 1 or parts < 1:
        raise ValueError("need a noise of zero or more, one decision or more and one part or more")
    rng = np.random.default_rng([seed, decisions])
    offsets = rng.uniform(-span, span, parts)
    off, exhausted, residuals = 0, 0, []
    for offset in offsets:
        code = noisy_code(offset, noise, decisions, rng, hold)
        if code is None:
            exhausted += 1
            off += 1
            continue
        off += abs(code - noiseless_code(offset, hold)) > 1
        residuals.append(offset + code - search.TRIM_NEUTRAL)
    residual = float(np.std(residuals)) if len(residuals) > 1 else float("nan")
    return Outcome(decisions, off / parts, residual, exhausted)


def figures(path):
    """Step and decision noise in fF from a model parameters file."""
    parameters = model.Parameters.load(path)
    if not parameters.trim_step_ff > 0:
        raise ValueError(f"{path} holds a trim step of {parameters.trim_step_ff!r} fF")
    return parameters.trim_step_ff, parameters.decision_noise_ff, parameters.source


def main(argv=None):
    parser = argparse.ArgumentParser(prog="searchmodel")
    parser.add_argument("--parameters", default=str(PARAMETERS))
    parser.add_argument("--step-ff", type=float)
    parser.add_argument("--noise-ff", type=float)
    parser.add_argument("--parts", type=int, default=PARTS)
    parser.add_argument("--seed", type=int, default=SEED)
    arguments = parser.parse_args(argv)
    try:
        source = "given on the command line"
        step, noise = arguments.step_ff, arguments.noise_ff
        if step is None or noise is None:
            recorded_step, recorded_noise, source = figures(Path(arguments.parameters))
            step = recorded_step if step is None else step
            noise = recorded_noise if noise is None else noise
        if not step > 0 or not noise >= 0:
            raise ValueError(f"a step of {step:g} fF and a noise of {noise:g} fF make no search")
        outcomes = [run(noise / step, decisions, arguments.parts, arguments.seed)
                    for decisions in (1, trim.COUNT_CONVERSIONS * trim.DECISIONS_PER_CONVERSION)]
    except ValueError as error:
        sys.exit(f"searchmodel: {error}")

    print(f"searchmodel: {arguments.parts} parts (seed {arguments.seed}), raw offset uniform over +-{SPAN_STEPS:g} "
          f"steps, step {step:.2f} fF, decision noise {noise:.2f} fF ({noise / step:.2f} step), hold shift "
          f"{HOLD_SHIFT:g} step; step and noise {source}")
    for outcome in outcomes:
        name = "one decision a trial" if outcome.decisions == 1 else f"count of {outcome.decisions} a trial"
        print(f"searchmodel: {name}: {100 * outcome.off:.2f}% of parts more than one step off the noiseless code, "
              f"residual sigma {outcome.residual * step:.2f} fF ({outcome.residual:.3f} step)"
              + (f", {outcome.exhausted} out of range" if outcome.exhausted else ""))
    print(f"searchmodel: noiseless residual sigma {step / 12 ** 0.5:.2f} fF (a uniform half step either way)")
    counted = outcomes[-1]
    if not counted.off < BOUND:
        print(f"searchmodel: the count leaves {100 * counted.off:.2f}% of parts more than one step off, "
              f"against {100 * BOUND:g}%", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
