"""Trim bench: choose the code at 27 C, then measure the channel's response at the run's temperature.

A signoff command bench. The channel's DC operating point does not converge in ngspice, so the
response is measured in transient: after a supply ramp and 30 us of settling, photocurrent tones
at 0.1 to 3.0 MHz (0.3 uA each) and at 20 MHz (3 uA) are added to the mean photocurrent, and one
whole 10 us period of out is taken apart by single-bin Fourier transforms. The tones are kept
small because VDBA1's input range is about +/-V_T: 3 uA tones near the cutoff compressed its gm
and read the cutoff 30 % low. The code is chosen at
75 uA with the corner's process and supply at 27 C; the chosen and the nominal code are then run
at 0, 75 and 150 uA at the run's temperature, and each figure is the worst of the three levels.
"""

import math
import sys

import numpy

from tolvane import measure
from tolvane.spice import SpiceOutputError, read_plot

from .harness import BenchError, Environment, bias_in_window, fixture, main_guard, printed

LEVELS_UA = (0, 75, 150)
SEARCH_UA = 75
NOMINAL_CODE = 7
TARGET_HZ = 2.0e6
SMALL_TONES_HZ = (0.1e6, 1.0e6, 1.4e6, 1.6e6, 1.8e6, 2.0e6, 2.2e6, 2.4e6, 2.6e6, 2.8e6, 3.0e6)
SMALL_UA = 0.3
STOP_HZ = 20e6
STOP_UA = 3.0
START_US = 30.0
WINDOW_US = 10.0
END_US = 45.0


def tones():
    lines = [f"itone{i} iin 0 sin(0 {SMALL_UA}u {f:g} {START_US}u)" for i, f in enumerate(SMALL_TONES_HZ)]
    lines.append(f"itone_stop iin 0 sin(0 {STOP_UA}u {STOP_HZ:g} {START_US}u)")
    return "\n".join(lines) + "\n"


def simulate(env, tag, code, level_ua, temp=None):
    circuit = fixture(supply="pwl(0 0 10u {vdd})", reference="pwl(0 0 10u 1.2)", light=f"dc {level_ua}u")
    circuit = circuit.replace("vt0 t0s 0 0\nvt1 t1s 0 0\nvt2 t2s 0 0\nvt3 t3s 0 0\n",
                              "".join(f"vt{bit} t{bit}s 0 pwl(0 0 10u {{vdd * {code >> bit & 1}}})\n"
                                      for bit in range(4)))
    control = [f"tran 1n {END_US}u 0 2n uic",
               f"write {tag}.raw v(out) v(xdut.vin)",
               f"meas tran vrb_p find v(xdut.xbias.rb_p) at={END_US}u",
               f"meas tran vrb_m find v(xdut.xbias.rb_m) at={END_US}u",
               f"meas tran vrep find v(rrep) at={END_US}u",
               "let ib = 1e6 * (vrb_p - vrb_m) / (vrep / 10u)",
               'echo "ib_end = $&ib"']
    title = f"tolvane trim: code {code}, {level_ua} uA"
    output = env.run(tag, env.deck(title, circuit + tones(), control, temp=temp))
    bias = printed(output, "ib_end")
    try:
        plot = read_plot(env.folder / f"{tag}.raw", "transient")
        time, out, vin = plot.scale, plot["v(out)"], plot["v(xdut.vin)"]
    except SpiceOutputError as err:
        raise BenchError(str(err)) from None
    return bias, response(time, out), response(time, vin)


def response(time, signal):
    """Complex amplitude of each tone over the last whole period, per amp of its photocurrent."""
    start = (END_US - WINDOW_US) * 1e-6
    if time[-1] < END_US * 1e-6 * (1 - 1e-9):
        raise BenchError("the transient ended early")
    grid = start + numpy.arange(20000) * WINDOW_US * 1e-6 / 20000
    uniform = numpy.interp(grid, time, signal)
    result = {}
    for f, amplitude in [(f, SMALL_UA) for f in SMALL_TONES_HZ] + [(STOP_HZ, STOP_UA)]:
        phasor = 2 * numpy.mean(uniform * numpy.exp(-2j * math.pi * f * grid))
        result[f] = phasor / (amplitude * 1e-6)
    return result


def figures(out, vin):
    freqs = numpy.array(SMALL_TONES_HZ)
    h = numpy.array([out[f] for f in SMALL_TONES_HZ])
    fc = measure.cutoff_hz(freqs, h)
    gain_err = measure.gain_error_db(freqs, h, 1.0e6)
    atten = 20 * math.log10(abs(out[SMALL_TONES_HZ[0]]) / abs(out[STOP_HZ]))
    filter_dc = abs(out[SMALL_TONES_HZ[0]] / vin[SMALL_TONES_HZ[0]])
    filter_stop = abs(out[STOP_HZ] / vin[STOP_HZ])
    return fc, gain_err, atten, 20 * math.log10(filter_dc / filter_stop)


def main():
    env = Environment()
    biases = []

    # code search at 27 C: start at the nominal code, predict from gm's share of the code, then
    # settle on the nearest of the neighbours
    cutoffs = {}

    def cutoff_at(code):
        if code not in cutoffs:
            bias, out, vin = simulate(env, f"search{code}", code, SEARCH_UA, temp=27)
            biases.append(bias)
            cutoffs[code] = figures(out, vin)[0]
        return cutoffs[code]

    fc = cutoff_at(NOMINAL_CODE)
    share = (0.72 + 0.04 * NOMINAL_CODE) * TARGET_HZ / fc
    code = min(15, max(0, round((share - 0.72) / 0.04)))
    for _ in range(4):
        best = min((c for c in (code - 1, code, code + 1) if 0 <= c <= 15),
                   key=lambda c: abs(math.log(cutoff_at(c) / TARGET_HZ)))
        if best == code:
            break
        code = best

    # chosen and nominal code at the run's temperature, dark to full scale
    fc, untrimmed, atten, atten_filter, gain_err = [], [], [], [], []
    for level in LEVELS_UA:
        bias, out, vin = simulate(env, f"code{code}_{level}", code, level)
        biases.append(bias)
        f, g, a, af = figures(out, vin)
        fc.append(f)
        gain_err.append(g)
        atten.append(a)
        atten_filter.append(af)
        if code == NOMINAL_CODE:
            untrimmed.append(f)
        else:
            bias, out, vin = simulate(env, f"code{NOMINAL_CODE}_{level}", NOMINAL_CODE, level)
            biases.append(bias)
            untrimmed.append(figures(out, vin)[0])

    print(f"ib_ua = {min(biases):.4g}")
    print(f"ib_max_ua = {max(biases):.4g}")
    if not bias_in_window(*biases):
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
