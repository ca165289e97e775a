"""Model of the conversion: eight charge decisions with bank weights, offset, settling and noise.

A decision keeps its trial bit when

    ((Cs - sum_k w_k b_k Cu) (1 - r) - q_os(T, V) + n) VDD > 0

with w_k the charge of bank k in units of Cu, q_os the offset after trim at
the condition, r the fraction of a transfer left unsettled when the strobe
fires and n the decision noise: the integrator's, the preamp's and the
latch's.  VDD multiplies every term alike, so the model works in charge as
capacitance (fF).

In DIFF mode a bridged pair C1 (on EXC) and C2 (on EXCN) is converted and
bank 7 is driven inverted, so a decision keeps its trial bit when

    ((C1 - e C2 + w7i Cu (1 - b_7) - sum_{k<7} w_k b_k Cu) (1 - r_d) - q_d(T, V) + n) VDD > 0

with w7i bank 7's charge in DIFF mode, e the charge EXCN moves through a
capacitor over the charge EXC moves through it (+1 nominally), r_d the
residual at the lower feedback factor of the mode and q_d its offset after
the same trim.  The ideal code is floor(128 + (C1 - C2)/Cu).
"""

import json
import math
import numbers
from dataclasses import MISSING, asdict, dataclass, fields

import numpy as np
from scipy.stats import norm

from dricap import search

BITS = 8
CODES = 1 << BITS
MIDSCALE = CODES // 2
DIFF_FIELDS = ("msb_inverted", "excn_ratio", "diff_offset_ff", "diff_settling")


def _finite(value):
    return isinstance(value, numbers.Real) and not isinstance(value, bool) and math.isfinite(value)


@dataclass
class Parameters:
    corner: str
    unit_ff: float
    weights: list       # w_0 .. w_7 in units of Cu
    offset_ff: dict     # "T,V" -> q_os after trim
    trim_code: int
    # None where a run did not measure it, as the differential bench's fit leaves them
    trim_step_ff: float
    noise_ff: float           # integrator and preamp, the locked figure
    decision_noise_ff: float  # with the latch's own, the noise that flips decisions
    settling: float
    source: str         # the run that measured them

    # DIFF mode, absent from a file written by the single-mode conversion bench
    msb_inverted: float = None   # w7i, bank 7's charge in units of Cu
    excn_ratio: float = None     # e
    diff_offset_ff: dict = None  # "T,V" -> q_d after trim
    diff_settling: float = None  # r_d

    def __post_init__(self):
        if len(self.weights) != BITS:
            raise ValueError(f"need {BITS} bank weights, got {len(self.weights)}")
        if not self.unit_ff > 0:
            raise ValueError("the unit capacitance must be positive")
        for name in ("trim_step_ff", "noise_ff", "decision_noise_ff"):
            value = getattr(self, name)
            if value is not None and not _finite(value):
                raise ValueError(f"{name} {value!r} is not a finite number")
        if (self.noise_ff is None) != (self.decision_noise_ff is None):
            raise ValueError("the noise and the decision noise come from one run, so both or neither are given")
        if self.noise_ff is not None:
            if self.noise_ff < 0:
                raise ValueError("noise must not be negative")
            # the total holds the locked figure, so it cannot be the smaller beyond rounding
            if not self.decision_noise_ff >= self.noise_ff - 0.01:
                raise ValueError(f"decision noise {self.decision_noise_ff!r} fF is below the integrator "
                                 f"and preamp's {self.noise_ff!r} fF")
        if not -1 < self.settling < 1:
            raise ValueError(f"settling residual {self.settling!r} is not a fraction")

        if self.msb_inverted is not None and not (_finite(self.msb_inverted) and self.msb_inverted > 0):
            raise ValueError(f"bank 7's DIFF charge {self.msb_inverted!r} is not a positive number of units")
        if self.excn_ratio is not None and not _finite(self.excn_ratio):
            raise ValueError(f"EXCN's charge ratio {self.excn_ratio!r} is not a finite number")
        if self.diff_settling is not None and not (_finite(self.diff_settling) and -1 < self.diff_settling < 1):
            raise ValueError(f"DIFF settling residual {self.diff_settling!r} is not a fraction")
        if self.diff_offset_ff is not None and not (
                isinstance(self.diff_offset_ff, dict) and all(map(_finite, self.diff_offset_ff.values()))):
            raise ValueError(f"DIFF offsets {self.diff_offset_ff!r} are not a table of numbers by condition")

    def offset(self, temperature, supply, code=None):
        """q_os at a condition; a trim code other than the trimmed one moves it by whole steps."""
        return self._trimmed(self.offset_ff, "offset", temperature, supply, code)

    def diff_offset(self, temperature, supply, code=None):
        """q_d at a condition, moved by the same trim steps as q_os."""
        self.require_diff()
        return self._trimmed(self.diff_offset_ff, "DIFF offset", temperature, supply, code)

    def _trimmed(self, table, name, temperature, supply, code):
        key = condition(temperature, supply)
        if key not in table:
            raise ValueError(f"the model has no {name} measured at {key}")
        if code is None or code == self.trim_code:
            return table[key]
        if self.trim_step_ff is None:
            raise ValueError(f"the model has no trim step, so no {name} at code {code}")
        return table[key] + (code - self.trim_code) * self.trim_step_ff

    def diff_missing(self):
        """Names of the DIFF mode parameters that were not given."""
        return [name for name in DIFF_FIELDS if getattr(self, name) is None]

    def has_diff(self):
        return not self.diff_missing()

    def require_diff(self):
        missing = self.diff_missing()
        if missing:
            raise ValueError(f"the model parameters lack the DIFF mode's {', '.join(missing)}")

    def dump(self, path):
        data = {name: value for name, value in asdict(self).items() if not (name in DIFF_FIELDS and value is None)}
        with open(path, "w") as stream:
            json.dump(data, stream, indent=1)

    @classmethod
    def load(cls, path):
        try:
            with open(path) as stream:
                data = json.load(stream)
        except (OSError, json.JSONDecodeError) as error:
            raise ValueError(f"cannot read model parameters from {path}: {error}") from None
        if not isinstance(data, dict):
            raise ValueError(f"{path} holds no table of model parameters")
        names = [item.name for item in fields(cls)]
        required = [item.name for item in fields(cls) if item.default is MISSING]
        missing = [name for name in required if name not in data]
        if missing:
            raise ValueError(f"{path} lacks the model parameter {', '.join(missing)}")
        unknown = sorted(set(data) - set(names))
        if unknown:
            raise ValueError(f"{path} holds unknown model parameters {', '.join(unknown)}")
        try:
            return cls(**data)
        except TypeError as error:
            raise ValueError(f"cannot read model parameters from {path}: {error}") from None


def condition(temperature, supply):
    return f"{float(temperature):g},{float(supply):g}"


def _banks(weights, trial):
    """Sum of the weights whose trial bits are set, in units of Cu."""
    return sum(w * ((trial >> k) & 1) for k, w in enumerate(weights))


def _approximate(decision, shape, rng=None, noise_ff=0.0):
    """Charge at each decision, MSB first, and the codes; decision(trial, noise) gives the charge."""
    code = np.zeros(shape, dtype=int)
    found = []
    if rng is not None and noise_ff is None:
        raise ValueError("the model has no decision noise to draw from")
    for bit in reversed(range(BITS)):
        trial = code | (1 << bit)
        noise = 0.0 if rng is None else rng.normal(0.0, noise_ff, shape)
        found.append(decision(trial, noise))
        code = np.where(found[-1] > 0, trial, code)
    return np.array(found), code


def _pairs(c1_ff, c2_ff):
    return np.broadcast_arrays(np.asarray(c1_ff, dtype=float), np.asarray(c2_ff, dtype=float))


def _worst_disagreement(unit, model_codes, transistor_codes, values):
    differences = [search.code_error(int(mine), value, unit) - search.code_error(int(theirs), value, unit)
                   for mine, theirs, value in zip(model_codes, transistor_codes, values)]
    return float(np.max(np.abs(differences)))


def _bisect(read, span, iterations):
    """Lowest input of codes 1 to 255 between -span and span, read(inputs) giving the codes.

    Every decision rises with the input, so the code never falls as the input
    rises, whatever the weights, and bisection finds each transition; a missing
    code shows as two equal transitions.
    """
    codes = np.arange(1, CODES)
    low, high = np.full(codes.shape, -span), np.full(codes.shape, span)
    if np.any(read(high) < codes):
        raise ValueError("the model never reaches the top code")
    if np.any(read(low) > 0):
        raise ValueError("the model never falls to code 0")
    for _ in range(iterations):
        middle = 0.5 * (low + high)
        above = read(middle) >= codes
        high, low = np.where(above, middle, high), np.where(above, low, middle)
    return high


def _endpoint(edges, unit, first):
    """DNL, INL and errors of transitions against the endpoint line; first is the ideal first one in Cu."""
    step = (edges[-1] - edges[0]) / (CODES - 2)
    return {
        "transitions_ff": edges,
        "dnl": np.diff(edges) / step - 1,
        "inl": (edges - edges[0]) / step - np.arange(CODES - 1),
        "step_ff": step,
        "offset_lsb": edges[0] / unit - first,
        "gain_error": step / unit - 1,
    }


# single mode

def charge(parameters, sensor_ff, trial, temperature, supply, noise_ff=0.0):
    """Charge at the comparator, in fF, for a trial code."""
    trial = np.asarray(trial)
    array = _banks(parameters.weights, trial) * parameters.unit_ff
    settled = (np.asarray(sensor_ff) - array) * (1 - parameters.settling)
    return settled - parameters.offset(temperature, supply) + noise_ff


def convert(parameters, sensor_ff, temperature, supply, rng=None):
    """Codes for sensor values in fF; noise is drawn from rng for each decision, none without it."""
    sensor_ff = np.asarray(sensor_ff, dtype=float)
    _, code = _approximate(lambda trial, noise: charge(parameters, sensor_ff, trial, temperature, supply, noise),
                           sensor_ff.shape, rng, parameters.decision_noise_ff)
    return code


def agreement(parameters, sensor_ff, transistor_codes, temperature, supply):
    """Worst |model code error - transistor code error| over the sensor values.

    ngspice devices are silent in transient, so the transistor codes carry no
    noise and the model is compared with n = 0.
    """
    model_codes = convert(parameters, sensor_ff, temperature, supply)
    return _worst_disagreement(parameters.unit_ff, model_codes, transistor_codes, sensor_ff), model_codes


def transitions(parameters, temperature, supply, iterations=60):
    """Lowest input of codes 1 to 255, by bisection of the noiseless model."""
    span = (sum(abs(w) for w in parameters.weights) + 2) * parameters.unit_ff + 4 * abs(
        parameters.offset(temperature, supply)) / (1 - parameters.settling)
    return _bisect(lambda sensor: convert(parameters, sensor, temperature, supply), span, iterations)


def linearity(parameters, temperature, supply):
    """DNL of codes 1 to 254 and INL of every transition, in steps of the endpoint line
    through the first and last transitions."""
    return _endpoint(transitions(parameters, temperature, supply), parameters.unit_ff, 1)


def margins(parameters, sensor_ff, temperature, supply):
    """Charge at each decision of the noiseless conversions, MSB first, and their codes."""
    sensor_ff = np.asarray(sensor_ff, dtype=float)
    return _approximate(lambda trial, noise: charge(parameters, sensor_ff, trial, temperature, supply, noise),
                        sensor_ff.shape)


def code_spread(parameters, sensor_ff, temperature, supply):
    """Probability that the noise flips each decision of the noiseless conversion."""
    if parameters.decision_noise_ff is None:
        raise ValueError("the model has no decision noise")
    found, _ = margins(parameters, sensor_ff, temperature, supply)
    if parameters.decision_noise_ff == 0:
        return np.zeros(found.shape)
    return norm.sf(np.abs(found) / parameters.decision_noise_ff)


# DIFF mode

def diff_charge(parameters, c1_ff, c2_ff, trial, temperature, supply, noise_ff=0.0):
    """Charge at the comparator in DIFF mode, in fF, for a trial code."""
    parameters.require_diff()
    trial = np.asarray(trial)
    unit = parameters.unit_ff
    msb = parameters.msb_inverted * (1 - ((trial >> (BITS - 1)) & 1)) * unit
    lower = _banks(parameters.weights[:BITS - 1], trial) * unit
    sensor = np.asarray(c1_ff) - parameters.excn_ratio * np.asarray(c2_ff)
    settled = (sensor + msb - lower) * (1 - parameters.diff_settling)
    return settled - parameters.diff_offset(temperature, supply) + noise_ff


def convert_diff(parameters, c1_ff, c2_ff, temperature, supply, rng=None):
    """Codes in DIFF mode for pairs in fF, broadcast together; noise as in convert()."""
    parameters.require_diff()
    c1_ff, c2_ff = _pairs(c1_ff, c2_ff)
    _, code = _approximate(
        lambda trial, noise: diff_charge(parameters, c1_ff, c2_ff, trial, temperature, supply, noise),
        c1_ff.shape, rng, parameters.decision_noise_ff)
    return code


def agreement_diff(parameters, c1_ff, c2_ff, transistor_codes, temperature, supply):
    """Worst |model code error - transistor code error| over the pairs, against 128 Cu + C1 - C2, with n = 0."""
    parameters.require_diff()
    c1_ff, c2_ff = _pairs(c1_ff, c2_ff)
    if c1_ff.ndim != 1 or np.shape(transistor_codes) != c1_ff.shape:
        raise ValueError(f"{np.size(transistor_codes)} transistor codes for {c1_ff.size} pairs")
    model_codes = convert_diff(parameters, c1_ff, c2_ff, temperature, supply)
    values = MIDSCALE * parameters.unit_ff + c1_ff - c2_ff
    return _worst_disagreement(parameters.unit_ff, model_codes, transistor_codes, values), model_codes


def diff_transitions(parameters, temperature, supply, common_ff, iterations=60):
    """Lowest C1 - C2 of codes 1 to 255 with C1 + C2 = 2 common_ff, by bisection of the noiseless model."""
    parameters.require_diff()
    gain = (1 + parameters.excn_ratio) / 2
    if not gain > 0:
        raise ValueError(f"with EXCN's charge ratio at {parameters.excn_ratio!r} the code does not rise with C1 - C2")
    banks = parameters.msb_inverted + sum(abs(w) for w in parameters.weights[:BITS - 1]) + 2
    span = (abs(common_ff * (1 - parameters.excn_ratio)) + banks * parameters.unit_ff + 4 * abs(
        parameters.diff_offset(temperature, supply)) / (1 - parameters.diff_settling)) / gain
    return _bisect(lambda difference: convert_diff(parameters, common_ff + difference / 2, common_ff - difference / 2,
                                                   temperature, supply), span, iterations)


def diff_linearity(parameters, temperature, supply, common_ff):
    """As linearity(), over C1 - C2 at a common mode; the ideal first transition is at -127 Cu."""
    edges = diff_transitions(parameters, temperature, supply, common_ff)
    return _endpoint(edges, parameters.unit_ff, 1 - MIDSCALE)


def diff_margins(parameters, c1_ff, c2_ff, temperature, supply):
    """Charge at each decision of the noiseless DIFF conversions, MSB first, and their codes."""
    parameters.require_diff()
    c1_ff, c2_ff = _pairs(c1_ff, c2_ff)
    return _approximate(lambda trial, noise: diff_charge(parameters, c1_ff, c2_ff, trial, temperature, supply, noise),
                        c1_ff.shape)
