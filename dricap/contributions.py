"""Shares of the comparator's raw offset at trim code 16, group by group, by Monte Carlo with the
other devices held, and the threshold's weights for a gate-source shift of each device."""

import argparse
import ast
import json
import math
import os
import re
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from dricap import crossings, setup as setups
from dricap.modelrun import mismatch_header

CORE, WRAPPER = "comparator_core", "comparator"
BENCH = Path("benches/comparator.sp")
CELLS = {"bias": Path("spice/bias.spice"), CORE: Path("spice/comparator_core.spice"),
         WRAPPER: Path("spice/comparator.spice")}
LAYOUT = Path("layout/comparator_core.py")
OUT = Path("build/contrib")
PROGRESS = OUT / "progress.txt"
RESULTS = OUT / "results.json"
TABLE = OUT / "contributions.rst"

CORNER, TEMPERATURE, SUPPLY, CODE = "tt", 27.0, 1.8, 16
HELD = "1e12"
WORKERS = 3
BENCH_CELL = "bench"
KIT_TYPES = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8",
             "sky130_fd_pr__pfet_01v8_lvt", "sky130_fd_pr__res_high_po", "sky130_fd_pr__cap_mim_m3_1")
TRANSISTORS = KIT_TYPES[:4]

# window half-widths about the nominal threshold and bisection counts, so the final interval is
# 7.8 uV for the Monte Carlo and 2 uV for the weights
WINDOW, STEPS = 8e-3, 11
WEIGHT_WINDOW, WEIGHT_STEPS = 4e-3, 12
WIDENING, WIDENINGS = 4, 2
SHIFT = 2e-3
RAIL = 0.1
REFERENCE_SAMPLES = 32


@dataclass(frozen=True)
class Group:
    key: str
    title: str
    members: tuple
    samples: int = 16


GROUPS = (
    Group("preamp_pair", "Preamp pair xm1/xm2", ((CORE, r"xm[12]"),), 32),
    Group("latch_input", "Latch input pair xla/xlb", ((CORE, r"xl[ab]"),), 32),
    Group("latch_nmos_cross", "Latch nmos cross pair xna/xnb", ((CORE, r"xn[ab]"),), 32),
    Group("latch_pmos_cross", "Latch pmos cross pair xpa/xpb", ((CORE, r"xp[ab]"),), 32),
    Group("trim_pair", "Trim pair xta/xtb", ((CORE, r"xt[ab]"),)),
    Group("precharge", "Precharge xra to xrd", ((CORE, r"xr[a-d]"),)),
    Group("loads", "Preamp loads xr1*/xr2*", ((CORE, r"xr[12][a-d]"),)),
    Group("cascodes", "Cascodes xc1/xc2", ((CORE, r"xc[12]"),)),
    Group("latch_tail", "Latch tail xlt", ((CORE, r"xlt"),)),
    Group("sample_switch", "Sample switch and dummy xsw/xsd", ((CORE, r"xs[wd]"),)),
    Group("preamp_tail", "Preamp tail and bias mirror xmt/xmd", ((WRAPPER, r"xm[td]"),)),
    Group("cascode_gate", "Cascode gate string xmg/xrg*", ((WRAPPER, r"xmg|xrg\d+"),)),
    Group("trim_strings", "Trim strings xrtrim*", ((WRAPPER, r"xrtrim[pm]\d+"),)),
    Group("mode_sinks", "Common-mode sinks xmcp/xmcm", ((WRAPPER, r"xmc[pm]"),)),
    Group("flat_sources", "Near-flat sources xfsp/xfsm, xfkp/xfkm", ((WRAPPER, r"xf[sk][pm]"),)),
    Group("flat_generator", "Near-flat generator xmx*/xmf1/xrf*", ((WRAPPER, r"xmx\d+|xmf1|xrf\d+"),)),
    Group("dac", "DAC units and switches xu*/xuf/xs*", ((WRAPPER, r"xu\d+_\d+|xuf|xs[fh]|xs[pm]\d+"),)),
    Group("inverters", "Trim and hold inverters", ((WRAPPER, r"xi[np]\d|xi[np]h"),)),
    Group("output_logic", "Latch buffers, SR latch, output buffer",
          ((WRAPPER, r"xg[ab][12][np]|xq[pn][ab]|xr[pn][ab]|xb[np][12]"),)),
    Group("mim", "Hold capacitor and other MIM", ((WRAPPER, r"xc(hold|op|om|g|tp|tm)"),)),
)

# the groups whose devices get a gate shift each
WEIGHTED = ("preamp_pair", "latch_input", "latch_nmos_cross", "latch_pmos_cross", "trim_pair", "precharge",
            "cascodes", "latch_tail", "sample_switch", "preamp_tail", "mode_sinks", "flat_sources")
FIRST = ("preamp_pair", "latch_input", "latch_nmos_cross", "latch_pmos_cross", "trim_pair", "precharge", "loads")


class Unbracketed(ValueError):
    def __init__(self, side):
        super().__init__(f"the threshold lies {side} the window")
        self.side = side


# netlists

@dataclass(frozen=True)
class Device:
    cell: str
    name: str
    model: str
    nodes: tuple
    parameters: tuple

    @property
    def key(self):
        return f"{self.cell}.{self.name}"

    def size(self, name):
        for key, value in self.parameters:
            if key == name:
                return float(value)
        raise ValueError(f"{self.key} gives no {name}")


def logical_lines(text):
    """Lines with their '+' continuations joined on."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            code = [index for index, line in enumerate(lines) if line.strip() and not line.lstrip().startswith("*")]
            if not code:
                raise ValueError("a continuation line opens the file")
            lines[code[-1]] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def read_device(line, cell):
    """The kit device on an instance line, or None for another line."""
    words = line.split()
    if not words or words[0].startswith("*") or words[0].startswith("."):
        return None
    if "sky130_fd_pr__" not in line.lower():
        return None
    positional = [word for word in words if "=" not in word]
    pairs = [word.split("=", 1) for word in words if "=" in word]
    model = positional[-1].lower()
    if not words[0].lower().startswith("x") or not model.startswith("sky130_fd_pr__") or \
            any(not key or not value for key, value in pairs) or len(positional) < 4:
        raise ValueError(f"cannot read the device line '{line}' in {cell}")
    parameters = tuple((key.lower(), value) for key, value in pairs)
    if any(key in ("mult", "m") for key, _ in parameters):
        raise ValueError(f"{cell}.{words[0]} already has a multiplier")
    return Device(cell, positional[0].lower(), model, tuple(positional[1:-1]), parameters)


def devices(lines, top=BENCH_CELL):
    """Every kit device with the subcircuit that holds it."""
    found, cell = [], top
    for line in lines:
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            if cell != top:
                raise ValueError(f".subckt {words[1]} opens inside {cell}")
            cell = words[1]
        elif head == ".ends":
            cell = top
        else:
            device = read_device(line, cell)
            if device:
                found.append(device)
    keys = [device.key for device in found]
    twice = sorted({key for key in keys if keys.count(key) > 1})
    if twice:
        raise ValueError(f"devices named twice: {', '.join(twice)}")
    return found


def assign(found, groups=GROUPS):
    """{group key: [device keys]}; every device of the comparator lies in exactly one group."""
    members = {group.key: [] for group in groups}
    for device in found:
        if device.cell not in (CORE, WRAPPER):
            continue
        owners = [group.key for group in groups for cell, pattern in group.members
                  if cell == device.cell and re.fullmatch(pattern, device.name)]
        if len(owners) != 1:
            where = "no group" if not owners else f"groups {', '.join(owners)}"
            raise ValueError(f"{device.key} lies in {where}")
        members[owners[0]].append(device.key)
    empty = [key for key, keys in members.items() if not keys]
    if empty:
        raise ValueError(f"groups without a device: {', '.join(empty)}")
    return members


def render(lines, varying=(), shifts=None, top=BENCH_CELL):
    """The lines with every kit device outside varying held at mult=HELD; shifts puts a source of
    the given voltage in series with each named device's gate."""
    shifts = dict(shifts or {})
    out, cell = [], top
    for line in lines:
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            cell = words[1]
        elif head == ".ends":
            cell = top
        device = read_device(line, cell)
        if device is None:
            out.append(line)
            continue
        if device.key in shifts:
            if device.model not in TRANSISTORS:
                raise ValueError(f"{device.key} has no gate")
            gate = device.nodes[1]
            moved = f"shifted_{device.name}"
            words[2] = moved
            out.append(f"vshift_{device.name} {moved} {gate} dc {shifts.pop(device.key):.6g}")
        out.append(" ".join(words) if device.key in varying else " ".join(words) + f" mult={HELD}")
    if shifts:
        raise ValueError(f"no device {', '.join(shifts)} to shift")
    return out


# bench

@dataclass
class Bench:
    title: str
    lines: list
    step: str
    stop: str
    read_at: str


def read_bench(text):
    """The comparator bench's title and circuit lines, and how one decision is run and read."""
    lines = logical_lines(text)
    if not lines or not lines[0].strip():
        raise ValueError("the comparator bench has no title line")
    try:
        end = next(index for index, line in enumerate(lines) if line.strip().lower() == ".control")
    except StopIteration:
        raise ValueError("the comparator bench has no .control block") from None
    body = [line for line in lines[1:end] if not line.strip().lower().startswith((".include", ".lib", ".end"))]
    decision = re.search(r"^\s*tran\s+(\S+)\s+(\S+)\s*\n\s*meas\s+tran\s+cmp_final\s+find\s+v\(cmp\)\s+at=(\S+)",
                         "\n".join(lines[end:]), re.MULTILINE | re.IGNORECASE)
    if not decision:
        raise ValueError("the comparator bench runs no decision as 'tran' and 'meas tran cmp_final find v(cmp)'")
    for name in ("vamplitude", "vhold", *(f"vtrim{bit}" for bit in range(5)), "xdut"):
        if not any(line.split() and line.split()[0].lower() == name for line in body):
            raise ValueError(f"the comparator bench has no {name}")
    return Bench(lines[0], body, *decision.groups())


def control(bench, center, half, steps, supply=SUPPLY, code=CODE):
    """Both ends of the window, then a fixed count of bisection steps, each decision echoed."""
    levels = [supply * ((code >> bit) & 1) for bit in (4, 3, 2, 1, 0)]
    lines = [".control", "set num_threads=1", "set numdgt=12", "save v(cmp)",
             *(f"alter vtrim{bit} dc = {level:g}" for bit, level in zip((4, 3, 2, 1, 0), levels)),
             "alter vhold dc = 0",
             f"let half = {supply / 2:g}", f"let low = {center - half:.9e}", f"let high = {center + half:.9e}",
             "let middle = 0", "let decision = 0", "let low_decision = 0", "let high_decision = 0"]

    def decide(level):
        return [f"alter vamplitude dc = $&{level}", "let cmp_final = -1", f"tran {bench.step} {bench.stop}",
                f"meas tran cmp_final find v(cmp) at={bench.read_at} > /dev/null", "let decision = cmp_final",
                f'echo "decision $&{level} $&decision"', "destroy all"]

    lines += ["* window ends", *decide("low"), "let low_decision = decision", *decide("high"),
              "let high_decision = decision",
              "if (low_decision lt half) and (low_decision gt -0.5) and (high_decision gt half)",
              f"  repeat {steps}", "    let middle = (low + high)/2",
              *("    " + line for line in decide("middle")),
              "    if decision gt half", "      let high = middle", "    else", "      let low = middle", "    end",
              "  end", "end", ".endc"]
    return lines


def deck(bench, header, netlist, center, half, steps, title):
    return "\n".join([f"{bench.title} ({title})", header.rstrip(), f".temp {TEMPERATURE:g}",
                      f".param vdd={SUPPLY:g}", *netlist,
                      *control(bench, center, half, steps), ".end"]) + "\n"


# reading a run

def decision_lines(text):
    found = []
    for line in text.splitlines():
        if line.startswith("decision"):
            words = line.split()
            try:
                if len(words) != 3:
                    raise ValueError
                found.append((float(words[1]), float(words[2])))
            except ValueError:
                raise ValueError(f"cannot read '{line}'") from None
    return found


def bit(value, supply):
    if value < -0.5:
        raise ValueError("a decision was not measured")
    if value > (1 - RAIL) * supply and value < (1 + RAIL) * supply:
        return 1
    if abs(value) < RAIL * supply:
        return 0
    raise ValueError(f"cmp read {value:g} V, on neither rail")


def threshold(text, center, half, steps, supply=SUPPLY):
    """The threshold in V from a run's echoed decisions: both ends decided one each way, then
    exactly steps bisections, each at the middle of the interval left by those before."""
    errors = [line for line in text.splitlines() if line.lower().startswith("error")]
    if errors:
        raise ValueError(f"ngspice: {errors[0]}")
    found = decision_lines(text)
    if len(found) < 2:
        raise ValueError(f"the run decided {len(found)} times, not both window ends")
    low, high = center - half, center + half
    # echo prints about six digits
    scale = 1e-9 + 1e-5 * half
    for (level, _), end in zip(found[:2], (low, high)):
        if abs(level - end) > scale:
            raise ValueError(f"a window end was decided at {level:g} V, not {end:g} V")
    ends = [bit(value, supply) for _, value in found[:2]]
    if ends == [1, 1]:
        raise Unbracketed("below")
    if ends == [0, 0]:
        raise Unbracketed("above")
    if ends != [0, 1]:
        raise ValueError("the window's low end decided high and its high end low")
    if len(found) != steps + 2:
        raise ValueError(f"the run made {len(found) - 2} bisection steps, not {steps}")
    for level, value in found[2:]:
        middle = 0.5 * (low + high)
        if abs(level - middle) > scale:
            raise ValueError(f"a bisection step decided at {level:g} V, not at {middle:g} V")
        if bit(value, supply):
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


# statistics

@dataclass
class Spread:
    count: int
    mean: float
    sigma: float

    @property
    def error(self):
        """Standard error of sigma for a normal sample."""
        return self.sigma / math.sqrt(2 * (self.count - 1))


def spread(values):
    values = np.asarray([float(value) for value in values])
    if len(values) < 2:
        raise ValueError("a spread needs two values or more")
    if not np.all(np.isfinite(values)):
        raise ValueError("a value is not finite")
    return Spread(len(values), float(values.mean()), float(values.std(ddof=1)))


def root_sum_square(spreads):
    """Root sum of squares of the sigmas and its standard error from each sigma's own."""
    total = math.sqrt(sum(item.sigma ** 2 for item in spreads))
    if total == 0:
        return 0.0, 0.0
    variance_error = math.sqrt(sum((2 * item.sigma * item.error) ** 2 for item in spreads))
    return total, variance_error / (2 * total)


def additivity(reference, groups, nominal):
    """Per seed, the reference's threshold less the nominal one and less every group's own shift,
    over the seeds that every group ran."""
    seeds = sorted(set(reference).intersection(*[set(values) for values in groups.values()]))
    if len(seeds) < 2:
        raise ValueError("fewer than two seeds are common to the reference and every group")
    residual = {seed: reference[seed] - nominal - sum(values[seed] - nominal for values in groups.values())
                for seed in seeds}
    return residual


def weight(plus, minus, shift=SHIFT):
    """Threshold shift for a gate-source shift of the device, from a source of +shift and -shift."""
    return (plus - minus) / (2 * shift)


def quadrature(values):
    return math.sqrt(sum(value ** 2 for value in values))


def read_draws(text, names):
    """{device key: delvto in V} from printed '@name[delvto] = value' lines, one for each name."""
    errors = [line for line in text.splitlines() if line.lower().startswith("error")]
    if errors:
        raise ValueError(f"ngspice: {errors[0]}")
    keys = {name.lower(): key for key, name in names.items()}
    found = {}
    for match in re.finditer(r"^@(\S+)\[delvto\]\s*=\s*(\S+)\s*$", text, re.MULTILINE | re.IGNORECASE):
        if match.group(1).lower() not in keys:
            raise ValueError(f"the run printed {match.group(1)}, which is no comparator transistor")
        try:
            found[keys[match.group(1).lower()]] = float(match.group(2))
        except ValueError:
            raise ValueError(f"cannot read the delvto of {match.group(1)}") from None
    missing = sorted(set(names) - set(found))
    if missing:
        raise ValueError(f"no delvto for {', '.join(missing)}")
    return found


def predicted(draws, nominal, weights):
    """Threshold shift for each seed that a linear threshold model gives from the devices' own draws:
    raising delvto acts as lowering the gate, so each device adds -weight * (draw - nominal)."""
    return {seed: -sum(weight * (values[key] - nominal[key]) for key, weight in weights.items())
            for seed, values in draws.items()}


# the kit

def model_files(header):
    """Every file the header includes, and the files those include, in order."""
    files, seen = [], set()

    def visit(path):
        path = Path(path).resolve()
        if path in seen:
            return
        seen.add(path)
        if not path.is_file():
            raise ValueError(f"the models include {path}, which does not exist")
        files.append(path)
        for line in path.read_text(errors="replace").splitlines():
            match = re.match(r"\s*\.include\s+['\"]?([^'\"\s]+)", line, re.IGNORECASE)
            if match:
                visit(path.parent / match.group(1))

    for line in header.splitlines():
        match = re.match(r"\s*\.include\s+['\"]?([^'\"\s]+)", line, re.IGNORECASE)
        if match:
            visit(match.group(1))
    return files


def subcircuit(texts, name):
    """The one definition of subcircuit name over the model texts."""
    found = []
    for path, text in texts:
        for match in re.finditer(rf"^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*", text,
                                 re.MULTILINE | re.IGNORECASE | re.DOTALL):
            found.append((path, match.group(0)))
    if len(found) != 1:
        raise ValueError(f"the models define {name} {len(found)} times")
    return found[0]


def assignments(text):
    """{name: expression} of every 'name = value' in the text, comments dropped."""
    kept = [line.split(";")[0] for line in text.splitlines() if not line.lstrip().startswith("*")]
    code = "\n".join(logical_lines("\n".join(kept)))
    return {name.lower(): value.strip("{}'") for name, value in
            re.findall(r"(\w+)\s*=\s*(\{[^{}]*\}|'[^']*'|[^\s{}']+)", code)}


def drawn_terms(text):
    found = []
    for line in logical_lines(text):
        words = line.split()
        owner = f"{words[1]} " if len(words) > 1 and words[0].lower() == ".model" else ""
        found += [owner + name for name, value in assignments(line).items() if "agauss" in value.lower()]
    return found


def mult_uses(text):
    """Each use of mult outside the subcircuit line that is not under a square root of an area."""
    body = "\n".join(line for line in logical_lines(text)[1:] if not line.lstrip().startswith("*"))
    return [match.group(0) for match in re.finditer(r"[^\n]{0,40}\bmult\b[^\n]{0,10}", body, re.IGNORECASE)
            if not re.search(r"/sqrt\(\s*[\w*]*\*\s*mult\s*\)", match.group(0), re.IGNORECASE)]


def evaluate(expression, names):
    """A kit expression with AGAUSS replaced by names['agauss']; unknown names count as 0."""
    text = expression.lower()
    functions = {"sqrt": math.sqrt, "max": max, "min": min, "abs": abs, "exp": math.exp,
                 "agauss": lambda *arguments: names["agauss"]}
    tree = ast.parse(text, mode="eval")
    values = {}
    for node in ast.walk(tree):
        if isinstance(node, ast.Name) and node.id not in functions:
            values[node.id] = names.get(node.id, 0.0)
        elif not isinstance(node, (ast.Expression, ast.BinOp, ast.UnaryOp, ast.Call, ast.Name, ast.Constant,
                                   ast.Load, ast.operator, ast.unaryop)):
            raise ValueError(f"cannot evaluate '{expression}'")
    return eval(compile(tree, "<kit>", "eval"), {"__builtins__": {}}, {**functions, **values})


@dataclass
class Kit:
    definitions: dict
    globals: dict

    def terms(self, model):
        """The parameters whose expressions draw a mismatch number, with their .model's name."""
        _, text = self.definitions[model]
        return drawn_terms(text)

    def vth0_sigma(self, model, width, length):
        """Sigma of the kit's threshold shift (delvto) for one device of this size, in V."""
        _, text = self.definitions[model]
        expressions = assignments(text)
        if "delvto" not in expressions:
            raise ValueError(f"{model} has no delvto")

        def at(draw):
            names = {**self.globals, "l": length, "w": width, "mult": 1.0, "mismatch_factor": 1.0,
                     "mc_mm_switch": 1.0, "agauss": draw}
            for name in ("swx_vth",):
                if name in expressions:
                    names[name] = evaluate(expressions[name], names)
            return evaluate(expressions["delvto"], names)

        slope, again = at(1.0) - at(0.0), at(2.0) - at(1.0)
        if abs(slope - again) > 1e-9 * abs(slope) + 1e-15:
            raise ValueError(f"{model}'s delvto is not linear in its draw")
        return abs(slope)

    def constant(self, model):
        name = f"sw_mm_vth0_{model}"
        if name not in self.globals:
            raise ValueError(f"the kit gives no {name}")
        return self.globals[name]


def read_kit(header, models=KIT_TYPES):
    """Each device type's one definition, checked so that mult enters only its mismatch draws."""
    texts = [(path, path.read_text(errors="replace")) for path in model_files(header)]
    definitions, problems = {}, []
    for model in models:
        path, text = subcircuit(texts, model)
        if not re.search(r"\bmult\s*=\s*1\b", text.splitlines()[0], re.IGNORECASE):
            problems.append(f"{model} takes no mult=1")
        for use in mult_uses(text):
            problems.append(f"{model} uses mult in '{use.strip()}'")
        if not drawn_terms(text):
            problems.append(f"{model} draws no mismatch")
        definitions[model] = (path, text)
    if problems:
        raise ValueError("; ".join(problems))
    constants = {}
    for _, text in texts:
        if "sw_mm_" in text:
            for name, value in re.findall(r"^\s*(?:\.param\s+|\+\s*)(sw_mm_\w+)\s*=\s*([-+0-9.eE]+)\s*(?:;|$)",
                                          text, re.MULTILINE | re.IGNORECASE):
                constants[name.lower()] = float(value)
    if not constants:
        raise ValueError("the models give no sw_mm_ constants")
    return Kit(definitions, constants)


def fingers(layout_text):
    """{layout key: (width, length, fingers)} from the layout script's SIZES."""
    for node in ast.walk(ast.parse(layout_text)):
        if isinstance(node, ast.Assign) and any(isinstance(target, ast.Name) and target.id == "SIZES"
                                                for target in node.targets):
            sizes = ast.literal_eval(node.value)
            return {key: tuple(value) for key, value in sizes.items()}
    raise ValueError("the layout script has no SIZES")


def drawn(device, sizes):
    """(finger width, fingers) of a core device as drawn; one entry of the layout script serves
    both sides of a pair and all four precharge devices."""
    candidates = [device.name, re.sub(r"[bcd]$", "a", device.name), re.sub(r"\d+$", "", device.name)]
    key = next((candidate for candidate in candidates if candidate in sizes), None)
    if key is None:
        return device.size("w"), 1
    width, length, count = sizes[key]
    if abs(width - device.size("w")) > 1e-6 or abs(length - device.size("l")) > 1e-6:
        raise ValueError(f"{device.key} is {device.size('w'):g}/{device.size('l'):g} in the schematic "
                         f"but {width:g}/{length:g} in the layout script")
    return width / count, int(count)


# running

@dataclass
class Job:
    name: str
    group: str
    seed: int
    varying: frozenset
    shifts: dict
    center: float
    half: float
    steps: int
    kind: str = "threshold"


class Study:
    def __init__(self, out=OUT, workers=WORKERS, resume=False):
        self.out = Path(out)
        self.workers = workers
        self.resume = resume
        self.bench = read_bench(setups.deck_text(BENCH))
        self.lines = []
        for path in CELLS.values():
            self.lines += logical_lines(path.read_text())
        self.lines += self.bench.lines
        self.devices = devices(self.lines)
        self.members = assign(self.devices)
        kinds = sorted({device.model for device in self.devices} - set(KIT_TYPES))
        if kinds:
            raise ValueError(f"the study checked mult for the six kit types only, not {', '.join(kinds)}")
        self.comparator = frozenset(key for keys in self.members.values() for key in keys)
        self.nominal_header = setups.from_arguments(CORNER, TEMPERATURE, SUPPLY, self.out).header
        self.kit = read_kit(self.nominal_header)
        self.sizes = fingers(LAYOUT.read_text())
        self.lock = threading.Lock()
        self.results = {}
        self.failures = {}

    def simulate(self, path, log_path, text, folder, environment):
        """Write the deck and run ngspice on it; a resumed study keeps a finished run only when
        its deck is the same to the byte, and says whether it kept one."""
        if self.resume and path.exists() and log_path.exists() and path.read_text() == text:
            return True
        path.write_text(text)
        with open(log_path, "w") as log:
            status = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment,
                                    stdout=log, stderr=subprocess.STDOUT).returncode
        if status != 0:
            raise ValueError(f"ngspice exited {status} on {path}")
        return False

    def environment(self):
        folder = self.out / "spiceinit"
        folder.mkdir(parents=True, exist_ok=True)
        # as signoff runs its decks
        (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\n"
                                           "set ngbehavior=hsa\n")
        return {**os.environ, "SPICE_USERINIT_DIR": str(folder.resolve())}

    def run(self, job, environment):
        folder = self.out / "runs" / job.group
        folder.mkdir(parents=True, exist_ok=True)
        header = self.nominal_header if job.seed == 0 else mismatch_header(self.nominal_header, job.seed)
        netlist = render(self.lines, job.varying, job.shifts)
        if job.kind == "draws":
            return self.draws(job, folder, header, netlist, environment)
        center, half, steps = job.center, job.half, job.steps
        for attempt in range(WIDENINGS + 1):
            stem = job.name.replace(".", "_") + (f"_wide{attempt}" if attempt else "")
            path, log_path = folder / f"{stem}.sp", folder / f"{stem}.log"
            text = deck(self.bench, header, netlist, center, half, steps, f"{job.group}, {job.name}")
            kept = self.simulate(path, log_path, text, folder, environment)
            try:
                return threshold(log_path.read_text(errors="replace"), center, half, steps)
            except Unbracketed:
                half, steps = half * WIDENING, steps + 2
            except ValueError:
                if not kept:
                    raise
                log_path.unlink()
                return self.run(job, environment)
        raise ValueError(f"{job.group} {job.name}: no window up to +-{half / WIDENING * 1e3:g} mV held the threshold")

    def instances(self):
        """{device key: ngspice name of the kit's transistor inside it} for every comparator transistor."""
        dut = next((line.split()[0].lower() for line in self.bench.lines
                    if line.split() and line.split()[0].lower().startswith("x")
                    and [word for word in line.split() if "=" not in word][-1].lower() == WRAPPER), None)
        core = next((line.split()[0].lower() for line in logical_lines(CELLS[WRAPPER].read_text())
                     if line.split() and line.split()[0].lower().startswith("x")
                     and [word for word in line.split() if "=" not in word][-1].lower() == CORE), None)
        if dut is None or core is None:
            raise ValueError("the bench holds no comparator, or the comparator no comparator_core")
        names = {}
        for device in self.devices:
            if device.key in self.comparator and device.model in TRANSISTORS:
                path = [dut, core] if device.cell == CORE else [dut]
                names[device.key] = "m." + ".".join(path + [device.name, "m" + device.model])
        return names

    def draws(self, job, folder, header, netlist, environment):
        """Each comparator transistor's delvto in this sample, from an operating point."""
        names = self.instances()
        stem = job.name.replace(".", "_")
        path, log_path = folder / f"{stem}.sp", folder / f"{stem}.log"
        lines = [f"{self.bench.title} ({job.group}, {job.name})", header.rstrip(), f".temp {TEMPERATURE:g}",
                 f".param vdd={SUPPLY:g}", *netlist, ".control", "set num_threads=1", "op",
                 *(f"print @{name}[delvto]" for name in names.values()), ".endc", ".end"]
        text = "\n".join(lines) + "\n"
        self.simulate(path, log_path, text, folder, environment)
        return read_draws(log_path.read_text(errors="replace"), names)

    def execute(self, jobs, on_done=None):
        environment = self.environment()
        remaining = {}
        for job in jobs:
            remaining[job.group] = remaining.get(job.group, 0) + 1

        def work(job):
            try:
                value = self.run(job, environment)
                error = None
            except (ValueError, OSError) as problem:
                value, error = None, str(problem)
            with self.lock:
                if error:
                    self.failures[(job.group, job.name)] = error
                    print(f"contributions: {job.group} {job.name}: {error}", file=sys.stderr)
                else:
                    self.results.setdefault(job.group, {})[job.name] = value
                remaining[job.group] -= 1
                if remaining[job.group] == 0 and on_done:
                    on_done(job.group)

        with ThreadPoolExecutor(max_workers=self.workers) as pool:
            for future in [pool.submit(work, job) for job in jobs]:
                future.result()


def seed_name(seed):
    return f"seed{seed}"


def seeds_of(values):
    return {int(name[4:]): value for name, value in values.items() if name.startswith("seed")}


def progress_line(group, values):
    found = spread([value * 1e3 for value in values])
    return f"{group:18s} samples {found.count:3d}  sigma {found.sigma:.3f} mV  mean {found.mean:+.3f} mV"


def run_study(study, groups):
    """Every run of the study in order, with a progress line as each group ends; the results."""
    study.out.mkdir(parents=True, exist_ok=True)
    PROGRESS.write_text("")

    # nominal threshold, and the claim that a held device changes nothing but its draw
    everything = study.comparator
    checks = [Job("nominal", "nominal", 0, everything, {}, 0.0, WINDOW, STEPS),
              Job("held", "nominal", 0, frozenset(), {}, 0.0, WINDOW, STEPS),
              Job("held_seed1", "nominal", 1, frozenset(), {}, 0.0, WINDOW, STEPS)]
    study.execute(checks)
    if study.failures:
        raise ValueError("the nominal runs gave no threshold")
    nominal = study.results["nominal"]["nominal"]

    # the nominal again on the grid that every group's search uses, so a group that moves nothing
    # reads exactly this
    study.execute([Job("grid", "nominal", 0, everything, {}, nominal, WINDOW, STEPS)])
    if study.failures:
        raise ValueError("the nominal run on the search grid gave no threshold")
    with open(PROGRESS, "a") as progress:
        progress.write(f"{'nominal':18s} threshold {nominal * 1e3:+.4f} mV "
                       f"({study.results['nominal']['grid'] * 1e3:+.4f} mV on the groups' grid), all held "
                       f"{study.results['nominal']['held'] * 1e3:+.4f} mV, all held at seed 1 "
                       f"{study.results['nominal']['held_seed1'] * 1e3:+.4f} mV\n")

    def report(group):
        if group.startswith("weights_") or group == "draws":
            return
        values = list(study.results.get(group, {}).values())
        missing = sum(1 for key in study.failures if key[0] == group)
        with open(PROGRESS, "a") as progress:
            if len(values) >= 2:
                progress.write(progress_line(group, values) + (f"  ({missing} failed)" if missing else "") + "\n")
            else:
                progress.write(f"{group:18s} not measured ({missing} failed)\n")

    def group_jobs(group):
        varying = frozenset(study.members[group.key])
        return [Job(seed_name(seed), group.key, seed, varying, {}, nominal, WINDOW, STEPS)
                for seed in range(1, group.samples + 1)]

    def weight_jobs():
        found = []
        for group in groups:
            if group.key not in WEIGHTED:
                continue
            for device in study.members[group.key]:
                for sign, name in ((1, "plus"), (-1, "minus")):
                    found.append(Job(f"{device}_{name}", f"weights_{group.key}", 0, everything,
                                     {device: sign * SHIFT}, nominal, WEIGHT_WINDOW, WEIGHT_STEPS))
        return found

    jobs = [Job(seed_name(seed), "reference", seed, everything, {}, nominal, WINDOW, STEPS)
            for seed in range(1, REFERENCE_SAMPLES + 1)]
    for group in groups:
        jobs += group_jobs(group) if group.key in FIRST else []
    jobs += weight_jobs()
    for group in groups:
        jobs += [] if group.key in FIRST else group_jobs(group)
    jobs += [Job(seed_name(seed), "draws", seed, everything, {}, 0.0, 0.0, 0, "draws")
             for seed in range(0, REFERENCE_SAMPLES + 1)]
    study.execute(jobs, on_done=report)
    return {"nominal": study.results["nominal"], "results": study.results,
            "failures": {f"{group} {name}": error for (group, name), error in study.failures.items()}}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dricap.contributions")
    parser.add_argument("--table", action="store_true", help=f"write the table again from {RESULTS}")
    parser.add_argument("--resume", action="store_true",
                        help="keep each finished run whose deck is unchanged, and run the rest")
    arguments = parser.parse_args(argv)
    try:
        study = Study(resume=arguments.resume)
        if arguments.table:
            found = json.loads(RESULTS.read_text())
        else:
            found = run_study(study, GROUPS)
            RESULTS.write_text(json.dumps(found, indent=1))
        text = table(study, found)
    except (ValueError, OSError) as error:
        sys.exit(f"contributions: {error}")
    TABLE.write_text(text)
    print(text)
    print(f"contributions: wrote {TABLE}")
    if found["failures"]:
        sys.exit(f"contributions: {len(found['failures'])} runs gave no threshold")
    return 0


def seed_text(seeds):
    seeds = sorted(seeds)
    if seeds == list(range(seeds[0], seeds[-1] + 1)):
        return f"{seeds[0]} to {seeds[-1]}"
    return ", ".join(map(str, seeds))


@dataclass
class Weighted:
    device: Device
    weight: float
    schematic: float
    drawn: float
    constant: float
    fingers: int


def weights(study, found):
    """{group: [Weighted]} from the gate-shift runs."""
    by_key = {device.key: device for device in study.devices}
    result = {}
    for name, values in found["results"].items():
        if not name.startswith("weights_"):
            continue
        group, rows = name[len("weights_"):], []
        for key in sorted({run.rsplit("_", 1)[0] for run in values}):
            if f"{key}_plus" not in values or f"{key}_minus" not in values:
                raise ValueError(f"{key} lacks a shifted run")
            device = by_key[key]
            width, length = device.size("w"), device.size("l")
            finger, count = drawn(device, study.sizes) if device.cell == CORE else (width, 1)
            rows.append(Weighted(device, weight(values[f"{key}_plus"], values[f"{key}_minus"]),
                                 study.kit.vth0_sigma(device.model, width, length),
                                 study.kit.vth0_sigma(device.model, finger, length) / math.sqrt(count),
                                 study.kit.constant(device.model) / math.sqrt(width * length), count))
        result[group] = rows
    return result


def area_ratio(study, group):
    """Drop of a group's sigma for four times its area: transistors four times as wide at the same
    length, by the kit's own expression; resistors and capacitors by 1/sqrt(area)."""
    by_key = {device.key: device for device in study.devices}
    ratios = []
    for key in study.members[group]:
        device = by_key[key]
        if device.model in TRANSISTORS:
            width, length = device.size("w"), device.size("l")
            ratios.append(study.kit.vth0_sigma(device.model, 4 * width, length) /
                          study.kit.vth0_sigma(device.model, width, length))
        else:
            ratios.append(0.5)
    return float(np.mean(ratios))


def table(study, found):
    results = found["results"]
    if "reference" not in results or len(results["reference"]) < 2:
        raise ValueError("the reference was not measured")
    nominal = found["nominal"]["nominal"]
    if "grid" not in found["nominal"]:
        raise ValueError("the nominal run on the search grid was not measured")
    baseline = found["nominal"]["grid"]
    resolution = 2 * WINDOW / 2 ** STEPS
    reference_seeds = seeds_of(results["reference"])
    reference = spread(value * 1e3 for value in reference_seeds.values())
    weighted = weights(study, found)

    shares, rows = {}, [["Group", "Devices", "Seeds", "Sigma (mV)", "Error (mV)", "Mean shift (mV)", "Of variance",
                         "vth0 only (mV)", "Constant only (mV)", "Factor at 4x area"]]
    for group in GROUPS:
        values = seeds_of(results.get(group.key, {}))
        if len(values) < 2:
            rows.append([group.title, str(len(study.members[group.key])), "-", "not measured", "", "", "", "", "",
                         ""])
            continue
        found_spread = spread(value * 1e3 for value in values.values())
        shares[group.key] = (found_spread, values)
        vth0 = constant = ""
        if group.key in weighted:
            vth0 = f"{quadrature(row.weight * row.schematic for row in weighted[group.key]) * 1e3:.3f}"
            constant = f"{quadrature(row.weight * row.constant for row in weighted[group.key]) * 1e3:.3f}"
        shift = f"{found_spread.mean - baseline * 1e3:+.3f}"
        if found_spread.sigma == 0:
            # every sample fell in the same final interval of the search
            rows.append([group.title, str(len(study.members[group.key])), seed_text(values),
                         f"under {resolution * 1e3:.3f}", "", shift, "0%", vth0, constant, ""])
            continue
        rows.append([group.title, str(len(study.members[group.key])), seed_text(values),
                     f"{found_spread.sigma:.3f}", f"{found_spread.error:.3f}", shift,
                     f"{100 * found_spread.sigma ** 2 / reference.sigma ** 2:.1f}%", vth0, constant,
                     f"{area_ratio(study, group.key):.3f}"])
    total, total_error = root_sum_square([item for item, _ in shares.values()])
    rows.append(["Root sum of squares", str(sum(len(keys) for keys in study.members.values())), "",
                 f"{total:.3f}", f"{total_error:.3f}", "", f"{100 * total ** 2 / reference.sigma ** 2:.1f}%", "", "",
                 ""])
    rows.append(["Every device varying", str(len(study.comparator)), seed_text(reference_seeds),
                 f"{reference.sigma:.3f}", f"{reference.error:.3f}", f"{reference.mean - baseline * 1e3:+.3f}",
                 "100%", "", "", ""])

    lines = [f"Nominal threshold {nominal * 1e3:+.4f} mV, and {baseline * 1e3:+.4f} mV on the groups' search "
             f"grid (final interval {resolution * 1e6:.1f} uV); with every device held at mult={HELD} "
             f"{found['nominal']['held'] * 1e3:+.4f} mV, and so at seed 1 {found['nominal']['held_seed1'] * 1e3:+.4f} mV.",
             ""]
    lines += crossings.simple_table(rows)

    difference = reference.sigma - total
    combined = math.hypot(reference.error, total_error)
    lines += ["", f"Reference less root sum of squares: {difference:+.3f} mV, against a sampling error of "
                  f"{combined:.3f} mV ({difference / combined:+.1f} sigma)."]
    if len(shares) == len(GROUPS):
        residual = additivity(reference_seeds, {key: values for key, (_, values) in shares.items()}, baseline)
        seeds = sorted(residual)
        summed = spread((reference_seeds[seed] - residual[seed] - baseline) * 1e3 for seed in seeds)
        same = spread((reference_seeds[seed] - baseline) * 1e3 for seed in seeds)
        rest = spread(residual[seed] * 1e3 for seed in seeds)
        correlation = float(np.corrcoef([reference_seeds[seed] for seed in seeds],
                                        [reference_seeds[seed] - residual[seed] for seed in seeds])[0, 1])
        lines += [f"On seeds {seed_text(seeds)}, which every group ran: reference sigma {same.sigma:.3f} mV, sum of "
                  f"the groups' shifts {summed.sigma:.3f} mV, correlation {correlation:.4f}, residual (reference "
                  f"less the sum) mean {rest.mean:+.3f} mV and sigma {rest.sigma:.3f} mV."]

    # expected shares: the kit's sigma times the weights where a group has them, else its Monte Carlo
    expected = {}
    for key, (item, _) in shares.items():
        rows_ = weighted.get(key)
        expected[key] = quadrature(row.weight * row.schematic for row in rows_) * 1e3 if rows_ else item.sigma
    whole = quadrature(expected.values())
    top = sorted(expected, key=expected.get, reverse=True)[:4]
    lines += ["", f"Expected sigma from the kit's vth0 sigmas and the weights, with the Monte Carlo share of each "
                  f"group without weights: {whole:.3f} mV."]
    for chosen in [[key] for key in top] + [top]:
        after = quadrature(expected[key] * (area_ratio(study, key) if key in chosen else 1) for key in expected)
        names = ", ".join(next(group.title for group in GROUPS if group.key == key) for key in chosen)
        lines.append(f"Four times the area of {names}: {after:.3f} mV.")

    rows = [["Device", "Type", "W/L (um)", "Fingers", "Weight", "Sigma vth0 (mV)", "As drawn (mV)",
             "Constant only (mV)", "Share (mV)"]]
    for group in GROUPS:
        for row in weighted.get(group.key, []):
            device = row.device
            rows.append([device.key, device.model.replace("sky130_fd_pr__", ""),
                         f"{device.size('w'):g}/{device.size('l'):g}", str(row.fingers), f"{row.weight:+.4f}",
                         f"{row.schematic * 1e3:.3f}", f"{row.drawn * 1e3:.3f}", f"{row.constant * 1e3:.3f}",
                         f"{abs(row.weight) * row.schematic * 1e3:.3f}"])
    lines += ["", f"Threshold weights for a gate-source shift of +-{SHIFT * 1e3:g} mV, without mismatch.", ""]
    lines += crossings.simple_table(rows)
    drawn_total = quadrature(row.weight * row.drawn for rows_ in weighted.values() for row in rows_)
    schematic_total = quadrature(row.weight * row.schematic for rows_ in weighted.values() for row in rows_)
    lines += ["", f"vth0 only over the weighted devices: {schematic_total * 1e3:.3f} mV with the schematic's "
                  f"devices, {drawn_total * 1e3:.3f} mV with each core device split into its drawn fingers."]

    draws = {int(name[4:]): values for name, values in results.get("draws", {}).items()}
    if 0 in draws and len(draws) > 2:
        base = draws.pop(0)
        every = {row.device.key: row.weight for rows_ in weighted.values() for row in rows_}
        rows = [["Group", "Seeds", "Predicted (mV)", "Simulated (mV)", "Residual (mV)", "Slope"]]
        targets = [(group.title, {row.device.key: row.weight for row in weighted[group.key]},
                    seeds_of(results.get(group.key, {}))) for group in GROUPS if group.key in weighted]
        targets.append(("Every device varying (weighted devices predicted)", every, reference_seeds))
        for title, chosen, simulated in targets:
            seeds = sorted(set(simulated) & set(draws))
            if len(seeds) < 3:
                continue
            guess = predicted({seed: draws[seed] for seed in seeds}, base, chosen)
            x = np.array([guess[seed] for seed in seeds]) * 1e3
            y = np.array([simulated[seed] - baseline for seed in seeds]) * 1e3
            slope = f"{np.dot(x, y) / np.dot(x, x):.3f}" if x.std(ddof=1) > resolution * 1e3 else "-"
            rows.append([title, seed_text(seeds), f"{x.std(ddof=1):.3f}", f"{y.std(ddof=1):.3f}",
                         f"{(y - x).std(ddof=1):.3f}", slope])
        lines += ["", "Each sample's own threshold draws (delvto less its nominal value) times the weights, "
                      "against the simulated shift of the same samples.", ""]
        lines += crossings.simple_table(rows)

    lines += ["", "Kit mismatch terms, each scaled by 1/sqrt(area*mult), with mult used nowhere else:", ""]
    for model in KIT_TYPES:
        path, _ = study.kit.definitions[model]
        lines.append(f"* {model}: {', '.join(study.kit.terms(model))} ({path.name})")
    if found["failures"]:
        lines += ["", "Runs that gave no threshold:", ""]
        lines += [f"* {name}: {error}" for name, error in sorted(found["failures"].items())]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    sys.exit(main())
