"""Model of the conversion: eight charge decisions with bank weights, offset, settling and noise.

A decision keeps its trial bit when

    ((Cs - sum_k w_k b_k Cu) (1 - r) - q_os(T, V) + n) VDD > 0

with w_k the charge of bank k in units of Cu, q_os the offset after trim at
the condition, r the fraction of a transfer left unsettled when the strobe
fires and n the decision noise: the integrator's, the preamp's and the
latch's.  VDD multiplies every term alike, so the model works in charge as
capacitance (fF).
"""

import json
from dataclasses import asdict, dataclass, fields

import numpy as np
from scipy.stats import norm

from dricap import search

BITS = 8
CODES = 1 << BITS


@dataclass
class Parameters:
    corner: str
    unit_ff: float
    weights: list       # w_0 .. w_7 in units of Cu
    offset_ff: dict     # "T,V" -> q_os after trim
    trim_code: int
    trim_step_ff: float
    noise_ff: float           # integrator and preamp, the locked figure
    decision_noise_ff: float  # with the latch's own, the noise that flips decisions
    settling: float
    source: str         # the run that measured them

    def __post_init__(self):
        if len(self.weights) != BITS:
            raise ValueError(f"need {BITS} bank weights, got {len(self.weights)}")
        if not self.unit_ff > 0:
            raise ValueError("the unit capacitance must be positive")
        if self.noise_ff < 0:
            raise ValueError("noise must not be negative")
        # the total holds the locked figure, so it cannot be the smaller beyond rounding
        if not self.decision_noise_ff >= self.noise_ff - 0.01:
            raise ValueError(f"decision noise {self.decision_noise_ff!r} fF is below the integrator "
                             f"and preamp's {self.noise_ff!r} fF")
        if not -1 < self.settling < 1:
            raise ValueError(f"settling residual {self.settling!r} is not a fraction")

    def offset(self, temperature, supply, code=None):
        """q_os at a condition; a trim code other than the trimmed one moves it by whole steps."""
        key = condition(temperature, supply)
        if key not in self.offset_ff:
            raise ValueError(f"the model has no offset measured at {key}")
        shift = 0 if code is None else (code - self.trim_code) * self.trim_step_ff
        return self.offset_ff[key] + shift

    def dump(self, path):
        with open(path, "w") as stream:
            json.dump(asdict(self), stream, indent=1)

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
        missing = [name for name in names if name not in data]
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


def charge(parameters, sensor_ff, trial, temperature, supply, noise_ff=0.0):
    """Charge at the comparator, in fF, for a trial code."""
    trial = np.asarray(trial)
    array = sum(w * ((trial >> k) & 1) for k, w in enumerate(parameters.weights)) * parameters.unit_ff
    settled = (np.asarray(sensor_ff) - array) * (1 - parameters.settling)
    return settled - parameters.offset(temperature, supply) + noise_ff


def convert(parameters, sensor_ff, temperature, supply, rng=None):
    """Codes for sensor values in fF; noise is drawn from rng for each decision, none without it."""
    sensor_ff = np.asarray(sensor_ff, dtype=float)
    code = np.zeros(sensor_ff.shape, dtype=int)
    for bit in reversed(range(BITS)):
        trial = code | (1 << bit)
        noise = 0.0 if rng is None else rng.normal(0.0, parameters.decision_noise_ff, sensor_ff.shape)
        keep = charge(parameters, sensor_ff, trial, temperature, supply, noise) > 0
        code = np.where(keep, trial, code)
    return code


def agreement(parameters, sensor_ff, transistor_codes, temperature, supply):
    """Worst |model code error - transistor code error| over the sensor values.

    ngspice devices are silent in transient, so the transistor codes carry no
    noise and the model is compared with n = 0.
    """
    model_codes = convert(parameters, sensor_ff, temperature, supply)
    differences = [search.code_error(int(mine), value, parameters.unit_ff) - search.code_error(int(theirs), value, parameters.unit_ff)
                   for mine, theirs, value in zip(model_codes, transistor_codes, sensor_ff)]
    return float(np.max(np.abs(differences))), model_codes


def transitions(parameters, temperature, supply, iterations=60):
    """Lowest input of codes 1 to 255, by bisection of the noiseless model.

    Every decision rises with the input, so the code never falls as the input
    rises, whatever the weights, and bisection finds each transition; a missing
    code shows as two equal transitions.
    """
    span = (sum(abs(w) for w in parameters.weights) + 2) * parameters.unit_ff + 4 * abs(
        parameters.offset(temperature, supply)) / (1 - parameters.settling)
    codes = np.arange(1, CODES)
    low, high = np.full(codes.shape, -span), np.full(codes.shape, span)
    if np.any(convert(parameters, high, temperature, supply) < codes):
        raise ValueError("the model never reaches the top code")
    for _ in range(iterations):
        middle = 0.5 * (low + high)
        above = convert(parameters, middle, temperature, supply) >= codes
        high, low = np.where(above, middle, high), np.where(above, low, middle)
    return high


def linearity(parameters, temperature, supply):
    """DNL of codes 1 to 254 and INL of every transition, in steps of the endpoint line
    through the first and last transitions."""
    edges = transitions(parameters, temperature, supply)
    step = (edges[-1] - edges[0]) / (CODES - 2)
    return {
        "transitions_ff": edges,
        "dnl": np.diff(edges) / step - 1,
        "inl": (edges - edges[0]) / step - np.arange(CODES - 1),
        "step_ff": step,
        "offset_lsb": edges[0] / parameters.unit_ff - 1,
        "gain_error": step / parameters.unit_ff - 1,
    }


def margins(parameters, sensor_ff, temperature, supply):
    """Charge at each decision of the noiseless conversions, MSB first, and their codes."""
    sensor_ff = np.asarray(sensor_ff, dtype=float)
    code = np.zeros(sensor_ff.shape, dtype=int)
    found = []
    for bit in reversed(range(BITS)):
        trial = code | (1 << bit)
        found.append(charge(parameters, sensor_ff, trial, temperature, supply))
        code = np.where(found[-1] > 0, trial, code)
    return np.array(found), code


def code_spread(parameters, sensor_ff, temperature, supply):
    """Probability that the noise flips each decision of the noiseless conversion."""
    found, _ = margins(parameters, sensor_ff, temperature, supply)
    if parameters.decision_noise_ff == 0:
        return np.zeros(found.shape)
    return norm.sf(np.abs(found) / parameters.decision_noise_ff)
