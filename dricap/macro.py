"""Whole-macro decks: one decision, one conversion, and the array's unit capacitance."""

import json
import os

import numpy as np

from dricap import measure
from dricap.ngspice import SimulationError, session
from dricap.setup import ROOT

PERIOD = 2e-6
START_REQUEST = 0.6e-6       # START high across the first CLK fall at 1 us
DECISION_TRANSFER = 1.6e-6   # inside the first ph2
DECISION_READ = 2.1e-6       # after the strobe at the second CLK rise
CONVERSION_START = 1e-6
CONVERSION_END = 17e-6
CONVERSION_READ = 17.5e-6
SEL_BITS = 8
CODE_NODES = [f"code{bit}" for bit in reversed(range(SEL_BITS))]
TOLERANCES = "method=gear reltol=1e-4 chgtol=1e-15"
MAX_STEP = 2e-9


def _trim_levels(code, supply):
    if not 0 <= code <= 31:
        raise ValueError(f"trim code {code} is not 5-bit")
    return [supply * ((code >> bit) & 1) for bit in (4, 3, 2, 1, 0)]


def _bench(setup, temperature, supply, stimulus, save, stop):
    """Deck text around the afe: supply, clock, reference, sensor model and trim pins."""
    return f"""* dricap macro bench
{setup.header}.temp {temperature:g}
.param vdd={supply:g}
{setup.netlist}
.include {ROOT / 'spice' / 'comparator.spice'}
.include {ROOT / 'spice' / 'afe.spice'}
.param cs=3.2p cs2=0 trim4=0 trim3=0 trim2=0 trim1=0 trim0=0 hold=0

vdd vdd 0 {{vdd}}

* bench clock and reference through their source resistance
vclock clock_source 0 pulse(0 {{vdd}} 0 5n 5n 995n {PERIOD:g})
rclock clock_source clk 200
vreference reference_source 0 {{vdd/2}}
rreference reference_source vref 10k

* sensor model
csensor exc sensor_plate {{cs}}
csensor2 excn sensor_plate {{cs2}}
rsensor sensor_plate sns 1k
cparasitic sensor_plate 0 2p

* trim and mode pins
vdiff diff_source 0 0
rdiff diff_source diff 1k
vtrim4 trim4_source 0 {{trim4}}
vtrim3 trim3_source 0 {{trim3}}
vtrim2 trim2_source 0 {{trim2}}
vtrim1 trim1_source 0 {{trim1}}
vtrim0 trim0_source 0 {{trim0}}
rtrim4 trim4_source trim4 1k
rtrim3 trim3_source trim3 1k
rtrim2 trim2_source trim2 1k
rtrim1 trim1_source trim1 1k
rtrim0 trim0_source trim0 1k
vhold hold_source 0 {{hold}}
rhold hold_source hold 1k

xafe vdd 0 clk vref exc excn sns diff hold trim4 trim3 trim2 trim1 trim0
+ sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0 cmp afe

{stimulus}
* trapezoidal steps through the hold period made the strobe edge ring
* 1 fF of sensor is 0.12 mV at vint; the default reltol (0.9 mV there) and chgtol (10 fC)
* made the decision flip back and forth over 8 fF, and 1e-15 moves no transition by 0.1 fF
* against 1e-16 (make tolerances)
.options {TOLERANCES}
.save {save}
.tran 2n {stop:g} 0 {MAX_STEP:g}
.end
"""


def _sar_stimulus(supply, start_rise):
    """The SAR through d_cosim; START is high for one CLK fall from start_rise."""
    sar = ROOT / "build" / "sar_cosim.vvp"
    if not sar.exists():
        raise SimulationError(f"{sar} is not built")
    return f"""* sar through d_cosim, outputs through 2 kohm as a standard cell drives them
vreset reset_source 0 pwl(0 0 500n 0 505n {{vdd}})
vstart start_source 0 pwl(0 0 {start_rise:g} 0 {start_rise + 5e-9:g} {{vdd}} {start_rise + 2e-6:g} {{vdd}} {start_rise + 2.005e-6:g} 0)
ainputs [cmp start_source reset_source clk] [d_cmp d_start d_reset d_clk] sar_in
.model sar_in adc_bridge in_low={supply / 2:g} in_high={supply / 2:g} rise_delay=1n fall_delay=1n
asar [d_cmp d_start d_reset d_clk] [d_done d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0
+ d_sel7 d_sel6 d_sel5 d_sel4 d_sel3 d_sel2 d_sel1 d_sel0] sar_logic
.model sar_logic d_cosim simulation="ivlng" sim_args=["{sar}"]
aselect [d_sel7 d_sel6 d_sel5 d_sel4 d_sel3 d_sel2 d_sel1 d_sel0] [s7 s6 s5 s4 s3 s2 s1 s0] sar_out
aresult [d_done d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0] [done {' '.join(CODE_NODES)}] sar_out
.model sar_out dac_bridge out_low=0 out_high={supply:g} t_rise=2n t_fall=2n
""" + "\n".join(f"rsel{bit} s{bit} sel{bit} 2k" for bit in range(SEL_BITS)) + "\n" + \
        "\n".join(f"rcode{bit} code{bit} 0 1meg" for bit in range(SEL_BITS)) + "\nrdone done 0 1meg\n"


class Macro:
    """The afe in one ngspice session, at one corner and sample."""

    def __init__(self, setup):
        self.setup = setup
        self.spice = session(str(setup.folder / "ngspice.log"))
        self.loaded = None

    def _load(self, text, key):
        path = self.setup.folder / f"deck_{key}.sp"
        path.write_text(text)
        self.spice.load(str(path))
        self.loaded = key

    def _run(self):
        output = self.spice.command("run")
        if any("timestep too small" in line.lower() for line in output):
            raise SimulationError("timestep too small")

    def _set(self, values):
        for device, value in values.items():
            self.spice.command(f"alter {device} = {value:.6g}")

    def _forked(self, values, read):
        """Set values, run, and return read(time) in a forked copy of this session.

        Icarus keeps its state in the library that d_cosim loads, and a VVP
        simulation cannot run twice in one process.  The parent loads each
        d_cosim deck but never runs one; every run happens in a child that
        alters the sensor and pin sources in place and runs on a fresh copy.
        alter needs no re-parse, where alterparam and reset cost about 1 s.
        """
        reader, writer = os.pipe()
        child = os.fork()
        if child == 0:
            os.close(reader)
            try:
                self._set(values)
                self._run()
                result = {"value": read(self.spice.vector("time"))}
            except (SimulationError, ValueError) as error:
                result = {"error": str(error)}
            except BaseException as error:  # the child must never return into the caller
                result = {"error": f"{type(error).__name__}: {error}"}
            with os.fdopen(writer, "w") as pipe:
                json.dump(result, pipe)
            os._exit(0)
        os.close(writer)
        with os.fdopen(reader) as pipe:
            text = pipe.read()
        _, status = os.waitpid(child, 0)
        try:
            result = json.loads(text)
        except json.JSONDecodeError:
            raise SimulationError(f"the simulation process ended with status {status} and no result") from None
        if "error" in result:
            raise SimulationError(result["error"])
        return result["value"]

    def _level(self, time, name, at, supply):
        """Logic level of a node at one time."""
        return int(float(np.interp(at, time, self._node(name))) > supply / 2)

    def _sources(self, capacitance, trim, supply, hold, second=0.0, diff=False):
        """Values of the sensor capacitors and of the trim, hold and mode sources, by device.

        capacitance is the sensor on EXC (C1 of a bridged pair), second the pair's C2 on EXCN.
        """
        if second < 0 or capacitance < 0:
            raise ValueError(f"a sensor capacitance is negative: {capacitance:g}, {second:g} F")
        levels = _trim_levels(trim, supply)
        values = {"csensor": capacitance, "csensor2": second, "vhold dc": supply if hold else 0.0,
                  "vdiff dc": supply if diff else 0.0}
        values.update({f"vtrim{bit} dc": level for bit, level in zip((4, 3, 2, 1, 0), levels)})
        return values

    def decide(self, capacitance, trim, temperature, supply, hold=False, second=0.0, diff=False):
        """Decision on the MSB trial (or on zero charge when hold) after the first transfer.

        START is taken at the first CLK fall, so the SAR sets sel = 1000_0000
        for the first transfer, and cmp is read after the second CLK rise.
        """
        key = f"decide_{temperature:g}_{supply:g}"
        if self.loaded != key:
            stimulus = _sar_stimulus(supply, START_REQUEST)
            self._load(_bench(self.setup, temperature, supply, stimulus, "v(cmp) v(sel7)",
                              DECISION_READ + 50e-9), key)
        values = self._sources(capacitance, trim, supply, hold, second, diff)

        def read(time):
            if not self._level(time, "sel7", DECISION_TRANSFER, supply):
                raise SimulationError("the SAR did not set sel7 for the first transfer")
            level = float(np.interp(DECISION_READ, time, self._node("cmp")))
            if abs(level - supply / 2) < 0.25 * supply:
                raise SimulationError(f"cmp at {level:.3f} V is not a logic level")
            return int(level > supply / 2)
        return self._forked(values, read)

    def convert(self, capacitance, trim, temperature, supply, second=0.0, diff=False):
        """One conversion closed by the SAR; returns the code and the average supply current."""
        key = f"convert_{temperature:g}_{supply:g}"
        if self.loaded != key:
            save = "v(done) i(vdd) " + " ".join(f"v({name})" for name in CODE_NODES)
            stimulus = _sar_stimulus(supply, START_REQUEST)
            self._load(_bench(self.setup, temperature, supply, stimulus, save, CONVERSION_READ + 50e-9), key)
        values = self._sources(capacitance, trim, supply, False, second, diff)

        def read(time):
            if not self._level(time, "done", CONVERSION_READ, supply):
                raise SimulationError("DONE did not rise")
            code = sum(self._level(time, f"code{bit}", CONVERSION_READ, supply) << bit for bit in range(SEL_BITS))
            average = measure.average_current(time, -self._branch("vdd"), CONVERSION_START, CONVERSION_END)
            return code, float(average)
        return tuple(self._forked(values, read))

    def _node(self, name):
        for candidate in (f"v({name})", name):
            try:
                return self.spice.vector(candidate)
            except SimulationError:
                pass
        raise SimulationError(f"no voltage of {name}")

    def _branch(self, source):
        for name in (f"i({source})", f"{source}#branch"):
            try:
                return self.spice.vector(name)
            except SimulationError:
                pass
        raise SimulationError(f"no current of {source}")

    def _array_run(self, temperature, supply, key, drive, selects, save, analysis, read):
        """Run a deck of the array alone, sns held at VDD/2, and return read() of its vectors."""
        text = f"""* dricap array {key}
{self.setup.header}.temp {temperature:g}
.param vdd={supply:g}
{self.setup.netlist}
vdd vdd 0 {{vdd}}
vsense sns 0 {{vdd/2}}
{drive}
xarray vdd 0 sns exc excn drv diff {selects} array
.save {save}
{analysis}
.end
"""
        self._load(text, key)
        self._run()
        self.loaded = None
        found = read()
        self.spice.command("remcirc")
        return found

    def _array_current(self, temperature, supply, key, drive, selects, stop):
        """Time and the current into sns of the array alone in single mode."""
        return self._array_run(temperature, supply, key, drive + "\nvdiff diff 0 0", selects, "i(vsense)",
                               f".tran 1n {stop:g}",
                               lambda: (self.spice.vector("time"), self._branch("vsense")))

    def unit_capacitance(self, temperature, supply):
        """Total of the array's 255 units over 255, from the charge that moves when all plates rise."""
        drive = "vdrive drv 0 pulse(0 {vdd} 100n 2n 2n 500n 1u)"
        time, current = self._array_current(temperature, supply, "unit", drive, " ".join(["vdd"] * SEL_BITS), 400e-9)
        window = (time >= 90e-9) & (time <= 300e-9)
        unit = abs(np.trapezoid(current[window], time[window])) / supply / 255
        if not 15e-15 < unit < 40e-15:
            raise SimulationError(f"array unit {unit:g} F is not a MIM unit")
        return unit

    def pair_drive(self, temperature, supply):
        """DIFF mode's drive: bank 7's inverted charge on sns, and EXC's and EXCN's into equal
        loads of 1 kohm and 6.4 pF; see pair_figures."""
        window = PAIR_WINDOW
        drive = f"""vdrive drv 0 pulse(0 {{vdd}} 200n 0.5n 0.5n 250n {window:g})
vmode diff 0 pwl(0 {{vdd}} {window - 50e-9:g} {{vdd}} {window - 48e-9:g} 0)
rexc_load exc exc_load 1k
cexc_load exc_load exc_held {PAIR_LOAD:g}
vexc_held exc_held 0 {{vdd/2}}
rexcn_load excn excn_load 1k
cexcn_load excn_load excn_held {PAIR_LOAD:g}
vexcn_held excn_held 0 {{vdd/2}}"""

        def read():
            return (self.spice.vector("time"),
                    [self._branch(source) for source in ("vsense", "vexc_held", "vexcn_held")],
                    [self._node(name) for name in ("exc", "excn")], self._node("drv"))
        time, currents, plates, drive = self._array_run(
            temperature, supply, "pair", drive, " ".join(["0"] * SEL_BITS),
            "i(vsense) i(vexc_held) i(vexcn_held) v(exc) v(excn) v(drv)", f".tran 0.1n {2 * window:g} 0 0.2n", read)
        return pair_figures(time, currents, plates, drive, supply, window)

    def bank_capacitances(self, temperature, supply):
        """Capacitance that each bank moves onto sns, banks 0 to 7: one bank selected in each
        of eight drv pulses, its charge integrated over the rising edge."""
        window = 600e-9
        drive = [f"vdrive drv 0 pulse(0 {{vdd}} 200n 2n 2n 250n {window:g})"]
        for bit in range(SEL_BITS):
            begin = bit * window
            drive.append(f"vsel{bit} sel{bit}_source 0 pwl(0 0 {begin + 50e-9:g} 0 {begin + 52e-9:g} {{vdd}} "
                         f"{begin + 550e-9:g} {{vdd}} {begin + 552e-9:g} 0)")
            drive.append(f"rsel{bit} sel{bit}_source sel{bit} 2k")
        selects = " ".join(f"sel{bit}" for bit in reversed(range(SEL_BITS)))
        time, current = self._array_current(temperature, supply, "banks", "\n".join(drive), selects,
                                            SEL_BITS * window)
        return bank_charges(time, current, window, 150e-9, 400e-9) / supply


PAIR_LOAD = 6.4e-12
PAIR_WINDOW = 600e-9


def _window_charge(time, current, begin, end):
    inside = (time >= begin) & (time <= end)
    if inside.sum() < 3:
        raise SimulationError(f"the record holds nothing from {begin:g} to {end:g} s")
    return float(np.trapezoid(current[inside], time[inside]))


def pair_figures(time, currents, plates, drive, supply, window=PAIR_WINDOW):
    """Charges and edges of the differential drive from the pair record.

    currents holds the current into sns, and into the held ends of EXC's and
    EXCN's loads, each positive for a plate that rises.  The first window runs
    with DIFF high and the second with DIFF low, every select line low.
    Returns bank 7's charge, EXC's and EXCN's with DIFF high and EXCN's with
    DIFF low, in coulombs, and the worst delay of an EXCN edge from EXC's.
    """
    sense, exc, excn = currents
    charges = [_window_charge(time, current, 150e-9, 400e-9) for current in (sense, exc, excn)]
    idle = _window_charge(time, excn, window + 150e-9, window + 400e-9)

    # excn crosses in either direction, so a polarity slip still shows its delay; each plate's
    # crossing is looked for from 50 ns before drv's, so an early one counts too
    rise = measure.rising_crossing(time, drive, supply / 2)
    fall = measure.falling_crossing(time, drive, supply / 2, after=rise)
    if fall > window:
        raise SimulationError("drv did not fall inside the first window")
    skews = []
    for edge in (rise, fall):
        exc_edge, excn_edge = (measure.crossing(time, plate, supply / 2, after=edge - 50e-9) for plate in plates)
        skews.append(abs(excn_edge - exc_edge))
    return charges[0], charges[1], charges[2], idle, max(skews)


def bank_charges(time, current, window, begin, end):
    """Charge in [begin, end) of each window, one window a bank."""
    charges = []
    for bit in range(SEL_BITS):
        inside = (time >= bit * window + begin) & (time <= bit * window + end)
        if inside.sum() < 3:
            raise SimulationError(f"the record holds no edge of bank {bit}")
        charges.append(abs(np.trapezoid(current[inside], time[inside])))
    return np.array(charges)
