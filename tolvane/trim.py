"""Trim bench: choose the code at 27 C, then measure the channel's AC at the run's temperature.

A signoff command bench: the code is searched at 75 uA with the corner's process and supply at
27 C; the chosen and the nominal code are then run at 0, 75 and 150 uA at the run's temperature,
and each figure is the worst of the three levels.
"""

import math
import sys

from . import measure
from .bench import BIAS_PROBE, BenchError, Environment, bias_in_window, fixture, main_guard, printed
from .spice import SpiceOutputError, read_plot

LEVELS_UA = (0, 75, 150)
SEARCH_UA = 75
NOMINAL_CODE = 7
TARGET_HZ = 2.0e6


def code_lines(code, vdd):
    return [f"alter vt{bit} dc={vdd if code >> bit & 1 else 0}" for bit in range(4)]


def sweep(tag):
    return ["ac dec 40 1e5 1e8", f"write {tag}.raw v(out) v(xdut.vin)"]


def bias_probe(tag):
    return ["op", f"let ib_{tag} = {BIAS_PROBE}", f'echo "ib_{tag} = $&ib_{tag}"']


def response(env, tag, vector="v(out)"):
    try:
        plot = read_plot(env.folder / f"{tag}.raw", "ac")
        return plot.scale.real, plot[vector]
    except SpiceOutputError as err:
        raise BenchError(str(err)) from None


def main():
    env = Environment()
    circuit = fixture(light="dc 75u ac 1")

    # one operating point first, so that a channel that does not converge fails at once
    control = code_lines(NOMINAL_CODE, env.vdd) + bias_probe("check")
    env.run("check", env.deck("tolvane trim operating point at 27 C", circuit, control, temp=27))

    # code search at 27 C
    control = [f"alter ipd dc={SEARCH_UA}u"]
    for code in range(16):
        control += code_lines(code, env.vdd) + sweep(f"search{code}")
    control += code_lines(NOMINAL_CODE, env.vdd) + bias_probe("search")
    output = env.run("search", env.deck("tolvane trim search at 27 C", circuit, control, temp=27))
    search_bias = printed(output, "ib_search")
    cutoffs = [measure.cutoff_hz(*response(env, f"search{code}")) for code in range(16)]
    code = min(range(16), key=lambda c: abs(math.log(cutoffs[c] / TARGET_HZ)))

    # chosen and nominal code at the run's temperature, dark to full scale
    control = []
    for chosen in (code, NOMINAL_CODE):
        control += code_lines(chosen, env.vdd)
        for level in LEVELS_UA:
            control += [f"alter ipd dc={level}u"] + sweep(f"code{chosen}_{level}")
    control += [f"alter ipd dc={SEARCH_UA}u"] + code_lines(code, env.vdd) + bias_probe("run")
    output = env.run("run", env.deck(f"tolvane trim at {env.temp:g} C", circuit, control))
    run_bias = printed(output, "ib_run")

    fc, untrimmed, atten, atten_filter, gain_err = [], [], [], [], []
    for level in LEVELS_UA:
        freqs, h = response(env, f"code{code}_{level}")
        _, vin = response(env, f"code{code}_{level}", "v(xdut.vin)")
        fc.append(measure.cutoff_hz(freqs, h))
        atten.append(measure.attenuation_db(freqs, h, 20e6))
        atten_filter.append(measure.attenuation_db(freqs, h / vin, 20e6))
        gain_err.append(measure.gain_error_db(freqs, h, 1e6))
        untrimmed.append(measure.cutoff_hz(*response(env, f"code{NOMINAL_CODE}_{level}")))

    print(f"ib_ua = {run_bias:.4g}")
    print(f"ib_search_ua = {search_bias:.4g}")
    if not bias_in_window(run_bias, search_bias):
        print("trim: bias current outside 4 .. 20 uA; figures withheld", file=sys.stderr)
        return 0
    print(f"code = {code}")
    print(f"fc_search_mhz = {cutoffs[code] / 1e6:.5f}")
    print(f"fc_mhz = {measure.farthest(fc, TARGET_HZ) / 1e6:.5f}")
    print(f"fc_untrimmed_mhz = {measure.farthest(untrimmed, TARGET_HZ) / 1e6:.5f}")
    print(f"atten_20mhz_db = {min(atten):.3f}")
    print(f"filter_atten_20mhz_db = {min(atten_filter):.3f}")
    print(f"gain_1mhz_err_db = {measure.farthest(gain_err, 0.0):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main_guard("trim", main))
