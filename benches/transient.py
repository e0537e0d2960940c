"""Figures of the transient benches, printed only when the record shows a working channel."""

import math
import sys
from dataclasses import dataclass, field

import numpy

from tolvane import measure
from tolvane.measure import MeasureError
from tolvane.spice import SpiceOutputError, read_plot

from .harness import FIT_RANGE_OHM as FIT_RANGE
from .harness import FUNCTION_WINDOW_MV, LINEAR_UA, bias_in_window

RAMP_END = 10e-6
TRANSIMPEDANCE = 2.0e3
PERIOD = 50e-9
LINEAR_TOP = LINEAR_UA * 1e-6
FIT_TOLERANCE = FUNCTION_WINDOW_MV * 1e-3
DRIFT_LIMIT = 2e-3
SETTLE_BAND = 2e-3
R_REPLICA_CURRENT = 10e-6
BOLTZMANN_OVER_Q = 8.617333e-5


class CheckError(Exception):
    pass


@dataclass
class Window:
    name: str
    start: float
    stop: float
    modulated: bool = False

    @property
    def period(self):
        return PERIOD if self.modulated else None


@dataclass
class Record:
    """One transient: its vectors and the windows that its deck holds steady."""
    path: str
    levels: list
    overloads: list = field(default_factory=list)
    bias: str = "xdut.xbias"

    def __post_init__(self):
        try:
            self.plot = read_plot(self.path, "transient")
        except SpiceOutputError as err:
            raise CheckError(str(err)) from None
        self.time = self.plot.scale

    def vector(self, name):
        try:
            return self.plot[name]
        except SpiceOutputError as err:
            raise CheckError(str(err)) from None

    def mean(self, name, window):
        return measure.window_mean(self.time, self.vector(name), window.start, window.stop, window.period)

    def drift(self, name, window):
        return measure.window_drift(self.time, self.vector(name), window.start, window.stop, window.period)

    def at(self, name, when):
        slack = 1e-9 * (self.time[-1] - self.time[0])
        if not self.time[0] - slack <= when <= self.time[-1] + slack:
            raise CheckError(f"{when:g} s is outside the record")
        return float(numpy.interp(when, self.time, self.vector(name)))

    def window(self, name):
        for window in self.levels:
            if window.name == name:
                return window
        raise CheckError(f"no window named {name}")

    def bias_ua(self):
        """Bias core current at the end of the record, from R_B's drop and the replica rppd."""
        end = self.time[-1]
        drop = self.at(f"v({self.bias}.rb_p)", end) - self.at(f"v({self.bias}.rb_m)", end)
        return 1e6 * drop / (self.at("v(rrep)", end) / R_REPLICA_CURRENT)


@dataclass
class Level:
    record: Record
    window: Window
    light: float
    out: float
    drift: float


def levels_of(record):
    found = []
    for window in record.levels:
        light = record.mean("i(vph)", window)
        if abs(record.drift("i(vph)", window)) > 0.1e-6:
            raise CheckError(f"the photocurrent is not steady in window {window.name}: the deck and its "
                             "windows disagree")
        if not -1e-6 <= light <= LINEAR_TOP + 0.5e-6:
            raise CheckError(f"window {window.name} is at {light * 1e6:.1f} uA, outside 0 to 150 uA")
        out = record.mean("v(out)", window) - record.mean("v(vref)", window)
        found.append(Level(record, window, light, out, record.drift("v(out)", window)))
    for start, stop in record.overloads:
        light = measure.window_mean(record.time, record.vector("i(vph)"), start, stop)
        if light <= LINEAR_TOP:
            raise CheckError(f"the overload span {start:g} .. {stop:g} s is at {light * 1e6:.1f} uA")
        if not any(w.start >= stop for w in record.levels):
            raise CheckError(f"no settled window follows the overload span ending at {stop:g} s")
    return found


def check_function(records):
    """Every settled window between 0 and 150 uA within 30 mV of vref + Zt x Iph, Zt fitted through
    the origin on the bench's own windows and Iph averaged over whole modulation periods; out's drift
    over each window at most 2 mV; a window after every overload. Prints the fit, its worst error and
    drift, and returns what failed."""
    levels = [level for record in records for level in levels_of(record)]
    lights = [level.light for level in levels]
    if max(lights) - min(lights) < 50e-6:
        raise CheckError("the windows span less than 50 uA: no transimpedance can be fitted")
    fit = measure.slope_through_origin(lights, [level.out for level in levels])
    errors = [level.out - fit * level.light for level in levels]
    worst_error = measure.farthest(errors, 0.0)
    worst_drift = measure.farthest([level.drift for level in levels], 0.0)
    after = [level.out - fit * level.light for level in levels
             if any(level.window.start >= stop for _, stop in level.record.overloads)]

    print(f"fit_kohm = {fit / 1e3:.5g}")
    print(f"fit_err_mv = {worst_error * 1e3:.4g}")
    print(f"drift_mv = {worst_drift * 1e3:.4g}")
    if after:
        print(f"recovery_err_mv = {measure.farthest(after, 0.0) * 1e3:.4g}")

    failed = []
    if not FIT_RANGE[0] <= fit <= FIT_RANGE[1]:
        failed.append(f"fitted transimpedance {fit / 1e3:.4g} kOhm outside 1.6 to 2.4 kOhm")
    for level, error in zip(levels, errors):
        where = f"window {level.window.name} ({level.light * 1e6:.1f} uA)"
        if abs(error) > FIT_TOLERANCE:
            failed.append(f"{where} is {error * 1e3:+.1f} mV off vref + Zt x Iph (limit 30 mV)")
        if abs(level.drift) > DRIFT_LIMIT:
            failed.append(f"{where} drifts {level.drift * 1e3:+.2f} mV (limit 2 mV)")
    return failed


# figures of each bench, computed only after the check passed
def channel_figures(record):
    settled = record.window("settled")
    modulated = record.window("modulated")
    final = record.mean("v(out)", settled)
    shift = (record.mean("v(out)", modulated) - record.mean("v(vref)", modulated)) - \
            (final - record.mean("v(vref)", settled))
    ideal = record.mean("v(vref)", modulated) + TRANSIMPEDANCE * record.mean("i(vph)", modulated)
    out = record.vector("v(out)")
    low, high = measure.window_extremes(record.time, out, modulated.start, modulated.stop)
    figures = {
        "dev_mv": 1e3 * abs(measure.worst_deviation(record.time, out, modulated.start, modulated.stop, ideal)),
        "ripple_mvpp": 1e3 * (high - low),
        "mod_shift_signed_mv": 1e3 * shift,
        "mod_shift_mv": 1e3 * abs(shift),
    }
    # what the ADC sees at power-up: out's highest point before the settled window, and when it
    # comes, from the end of the supply ramp
    rising = record.time <= settled.start
    peak = int(numpy.argmax(out[rising]))
    figures["powerup_peak_v"] = float(out[rising][peak])
    figures["powerup_peak_us"] = 1e6 * (float(record.time[rising][peak]) - RAMP_END)
    step_back = record.overloads[0][1]
    figures["settle_us"] = settling(record, RAMP_END, settled.stop, final)
    figures["recovery_us"] = settling(record, step_back, record.window("recovered").stop, final)
    return figures


def settling(record, start, stop, final):
    """Microseconds from start until out stays within 2 mV of final, or None (said why) when it is
    still outside at stop."""
    try:
        return 1e6 * measure.settle_time(record.time, record.vector("v(out)"), start, stop, final, SETTLE_BAND)
    except MeasureError as err:
        print(f"out does not settle between {start * 1e6:g} and {stop * 1e6:g} us: {err}")
        return None


def idd_figures(record):
    dark = record.window("dark")
    return {"idd_ua": -1e6 * record.mean("i(vsup)", dark)}


def startup_figures(record):
    end = record.time[-1]
    resistance = record.at("v(rrep)", end) / R_REPLICA_CURRENT
    ideal = BOLTZMANN_OVER_Q * record.at("v(tk)", end) * math.log(8) / resistance
    current = record.at("i(vam)", end)
    return {"iref_ua": 1e6 * current, "ib_ratio": current / ideal}


BENCHES = {
    "channel": (channel_figures, dict(
        levels=[Window("settled", 32e-6, 34e-6), Window("modulated", 36e-6, 38e-6, modulated=True),
                Window("before", 39e-6, 40e-6), Window("recovered", 52e-6, 54e-6), Window("dark", 56e-6, 57e-6)],
        overloads=[(40e-6, 44e-6)])),
    "idd": (idd_figures, dict(levels=[Window("dark", 30e-6, 34e-6), Window("lit", 36e-6, 37e-6)])),
    "startup": (startup_figures, dict(
        levels=[Window("dark", 30e-6, 32e-6), Window("lit", 35e-6, 36e-6), Window("dark again", 39e-6, 40e-6)],
        bias="xbias")),
}


def report(name, records, figures):
    """Prints ib_ua, the check and, when both pass, the figures; returns the exit status."""
    bias = [record.bias_ua() for record in records]
    print(f"ib_ua = {measure.farthest(bias, 10.0):.5g}")
    if not all(bias_in_window(b) for b in bias):
        print(f"{name}: bias current outside 4 to 20 uA; figures withheld")
        return 0
    failed = check_function(records)
    if failed:
        for reason in failed:
            print(f"{name}: {reason}")
        print(f"{name}: the channel does not work; figures withheld")
        return 0
    for key, value in figures().items():
        if value is not None:
            print(f"{key} = {value:.5g}")
    return 0


def main(argv):
    if len(argv) != 2 or argv[0] not in BENCHES:
        print(f"usage: python3 -m benches.transient {{{','.join(BENCHES)}}} RAW", file=sys.stderr)
        return 2
    name, path = argv
    figures, plan = BENCHES[name]
    try:
        record = Record(path, **plan)
        return report(name, [record], lambda: figures(record))
    except (CheckError, MeasureError) as err:
        print(f"{name}: {err}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
