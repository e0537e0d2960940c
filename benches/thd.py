"""THD bench: 200 kHz about 75 uA, 100 mV peak at out, at the code chosen at 27 C."""

import sys

from tolvane import measure

from .harness import (BenchError, Environment, State, fitted_transimpedance, fixture, main_guard, read,
                      report, settle, trim_levels)
from .trim import search_code

MEAN_UA = 75
F0_HZ = 200e3
PEAK_V = 0.1
PEAK_TOLERANCE = 0.02
MEAN_WINDOW_MV = 30.0
# the tone starts after the settle row's time; one period for the start-up transient, four measured
START_US = 30.0
PERIODS = 4
STOP_US = START_US + (1 + PERIODS) * 1e6 / F0_HZ


def record(env, code, amplitude):
    light = f"sin({MEAN_UA}u {amplitude * 1e6:.5g}u {F0_HZ:g} {START_US:g}u)"
    trim = trim_levels(code, "pwl(0 0 10u {vdd})")
    circuit = fixture("pwl(0 0 10u {vdd})", "pwl(0 0 10u 1.2)", light, trim)
    control = [f"tran 5n {STOP_US:g}u 0 10n uic", "write thd.raw v(out) v(vref)"]
    env.run("thd", env.deck(f"tolvane thd: code {code}, {amplitude * 1e6:.3f} uA peak", circuit, control))
    plot = read(env, "thd.raw", "transient")
    return plot.scale, plot["v(out)"], plot["v(vref)"]


def main():
    env = Environment()
    code = search_code(env, temp=27)

    # the transimpedance at the run's temperature sets the tone's amplitude
    states = settle(env, "levels", [State(code, level) for level in (0, MEAN_UA, 150)])
    fit, _ = fitted_transimpedance(states)
    amplitude = PEAK_V / fit
    good = report("thd", states)

    time, out, vref = record(env, code, amplitude)
    try:
        mean, amplitudes = measure.harmonics(time, out, F0_HZ, PERIODS)
        reference, _ = measure.harmonics(time, vref, F0_HZ, PERIODS)
        thd = measure.thd_dbc(time, out, F0_HZ, PERIODS)
    except measure.MeasureError as err:
        raise BenchError(str(err)) from None
    mean_err = mean - (reference + fit * MEAN_UA * 1e-6)
    fundamental = amplitudes[0]

    print(f"code = {code}")
    print(f"tone_ua = {amplitude * 1e6:.4g}")
    print(f"mean_err_mv = {mean_err * 1e3:.4g}")
    print(f"fundamental_mv = {fundamental * 1e3:.4g}")
    if abs(mean_err) * 1e3 > MEAN_WINDOW_MV:
        print(f"thd: out's mean is {mean_err * 1e3:+.1f} mV off vref + Zt x 75 uA; figure withheld", file=sys.stderr)
        good = False
    if abs(fundamental / PEAK_V - 1) > PEAK_TOLERANCE:
        print(f"thd: fundamental {fundamental * 1e3:.2f} mV, more than 2 % off 100 mV; figure withheld",
              file=sys.stderr)
        good = False
    if good:
        print(f"thd_dbc = {thd:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main_guard("thd", main))
