"""Conversions in hold run back to back in one transient, for the production trim's count."""

from dricap import macro
from dricap.macro import Macro
from dricap.ngspice import SimulationError

PERIODS_PER_CONVERSION = 9


def held_start(stimulus):
    """The SAR stimulus with START held high from its first rise.

    The SAR starts a conversion at the CLK fall after DONE whenever START is
    high, so one conversion follows another every nine periods.
    """
    lines = stimulus.splitlines()
    starts = [index for index, line in enumerate(lines) if line.startswith("vstart ")]
    if len(starts) != 1:
        raise SimulationError(f"the SAR stimulus holds {len(starts)} START sources, not one")
    rise = macro.START_REQUEST
    lines[starts[0]] = f"vstart start_source 0 pwl(0 0 {rise:g} 0 {rise + 5e-9:g} {{vdd}})"
    return "\n".join(lines) + "\n"


def read_times(conversions):
    """When each conversion's code is read: after its eighth decision, before the next one's."""
    if conversions < 1:
        raise ValueError("need one conversion or more")
    step = PERIODS_PER_CONVERSION * macro.PERIOD
    return [macro.CONVERSION_READ + index * step for index in range(conversions)]


class CountingMacro(Macro):
    def hold_conversions(self, capacitance, trim, temperature, supply, conversions):
        """Codes of back-to-back conversions with hold high; each bit is one zero-charge decision."""
        times = read_times(conversions)
        key = f"hold_{conversions}_{temperature:g}_{supply:g}"
        if self.loaded != key:
            save = "v(done) " + " ".join(f"v({name})" for name in macro.CODE_NODES)
            stimulus = held_start(macro._sar_stimulus(supply, macro.START_REQUEST))
            self._load(macro._bench(self.setup, temperature, supply, stimulus, save, times[-1] + 50e-9), key)
        values = self._sources(capacitance, trim, supply, True)

        def read(time):
            codes = []
            for index, instant in enumerate(times):
                if not self._level(time, "done", instant, supply):
                    raise SimulationError(f"DONE did not rise after conversion {index + 1}")
                codes.append(sum(self._level(time, f"code{bit}", instant, supply) << bit
                                 for bit in range(macro.SEL_BITS)))
            return codes
        return self._forked(values, read)
