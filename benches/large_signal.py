"""In-band large-signal limit: the photocurrent sine about 75 uA at which out's fundamental is 1 %
below its small-signal value, at 1 and 2 MHz, and the shift of out's mean at that level.

VDBA1's pair is linear only over about +/-V_T of v_p - v_n, and near the cutoff v_p - v_n is about
as large as vin's swing. Run at the code chosen at 27 C, as the channel is used."""

import math
import sys

from tolvane import measure

from .harness import BenchError, Environment, State, main_guard, read, report, settle, trim_levels, fixture
from .trim import search_code

MEAN_UA = 75
TONES_HZ = (1e6, 2e6)
SMALL_UA = 1.0
LARGEST_UA = 75.0
COMPRESSION = 0.01
# bisection on the amplitude's logarithm, a fixed count of steps: the result lies within
# (75 / 1)^(1 / 2^8), 1.7 %, of the amplitude for exactly 1 %
STEPS = 8
START_US = 30.0
SETTLE_PERIODS = 4
PERIODS = 16


def tone(env, code, freq, amplitude_ua):
    """Out's mean and fundamental over whole periods of a tone, and the settled mean before it."""
    stop_us = START_US + (SETTLE_PERIODS + PERIODS) * 1e6 / freq
    light = f"sin({MEAN_UA}u {amplitude_ua:.6g}u {freq:g} {START_US:g}u)"
    trim = trim_levels(code, "pwl(0 0 10u {vdd})")
    circuit = fixture("pwl(0 0 10u {vdd})", "pwl(0 0 10u 1.2)", light, trim)
    tag = f"tone_{freq / 1e6:g}mhz"
    control = [f"tran 2n {stop_us:g}u 0 5n uic", f"write {tag}.raw v(out) v(vref)"]
    env.run(tag, env.deck(f"tolvane large signal: code {code}, {amplitude_ua:.4g} uA at {freq:g} Hz",
                          circuit, control))
    plot = read(env, f"{tag}.raw", "transient")
    try:
        mean, amplitudes = measure.harmonics(plot.scale, plot["v(out)"], freq, PERIODS)
        before = measure.window_mean(plot.scale, plot["v(out)"], START_US * 1e-6 - 2e-6, START_US * 1e-6)
    except measure.MeasureError as err:
        raise BenchError(str(err)) from None
    return mean, amplitudes[0], before


def limit(env, code, freq):
    """(amplitude in uA for 1 % compression or None past 75 uA, shift of the mean there in mV)."""
    _, small, _ = tone(env, code, freq, SMALL_UA)
    gain = small / SMALL_UA

    def compression(amplitude):
        mean, fundamental, before = tone(env, code, freq, amplitude)
        return 1 - fundamental / amplitude / gain, mean - before

    top, shift = compression(LARGEST_UA)
    print(f"large_signal: {freq / 1e6:g} MHz: {LARGEST_UA:g} uA compresses {100 * top:.2f} %", file=sys.stderr)
    if top < COMPRESSION:
        return None, shift
    low, high = SMALL_UA, LARGEST_UA
    for _ in range(STEPS):
        middle = math.sqrt(low * high)
        squeezed, shift_middle = compression(middle)
        print(f"large_signal: {freq / 1e6:g} MHz: {middle:.3f} uA compresses {100 * squeezed:.3f} %, mean "
              f"{shift_middle * 1e3:+.3f} mV", file=sys.stderr)
        if squeezed < COMPRESSION:
            low = middle
        else:
            high, shift = middle, shift_middle
    return high, shift


def main():
    env = Environment()
    code = search_code(env, temp=27)
    states = settle(env, "levels", [State(code, level) for level in (0, MEAN_UA, 150)])
    if not report("large_signal", states):
        return 0
    print(f"code = {code}")
    for freq in TONES_HZ:
        amplitude, shift = limit(env, code, freq)
        name = f"{freq / 1e6:g}mhz"
        if amplitude is None:
            print(f"large_signal: {freq / 1e6:g} MHz: under 1 % compression up to {LARGEST_UA:g} uA", file=sys.stderr)
            print(f"amp_{name}_ua = {LARGEST_UA:g}")
            print(f"under_1pct_at_{name} = 1")
        else:
            print(f"amp_{name}_ua = {amplitude:.4g}")
        print(f"shift_{name}_mv = {shift * 1e3:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main_guard("large_signal", main))
