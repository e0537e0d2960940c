"""Noise bench: .noise of the whole channel at out, from the photodiode source, at 75 uA."""

import math
import sys

from tolvane import measure

from .harness import BenchError, Environment, State, main_guard, read, report, settle, solve

LIGHT_UA = 75
CODE = 7
LOW_HZ = 100
HIGH_HZ = 2e6
# a decade sweep stops short of its end point
SWEEP_HZ = 4e6
BOLTZMANN = 1.380649e-23

# an rppd of Rf's size on its own net, to show that rppd is noisy in .noise
RPPD_TEST = """
itest 0 rtest dc 10u ac 1
xrtest rtest 0 0 rppd w=2u l=15.2u b=0 m=1
"""
RPPD_WINDOW = (0.95, 1.05)


def main():
    env = Environment()
    dark, state = settle(env, "settle", [State(CODE, 0), State(CODE, LIGHT_UA)])
    analyses = [f"noise v(out) ipd dec 20 {LOW_HZ:g} {SWEEP_HZ:g}", "setplot noise1",
                "write noise.raw onoise_spectrum",
                "noise v(rtest) itest dec 1 1e6 1e7", "setplot noise3", "write rppd.raw onoise_spectrum",
                "setplot op1", "print v(rtest)"]
    output = solve(env, "noise", state, analyses, light_ac="ac 1", extra=RPPD_TEST)

    plot = read(env, "noise.raw", "noise")
    try:
        vn = measure.integrated_noise(plot.scale.real, plot["onoise_spectrum"].real, LOW_HZ, HIGH_HZ)
    except measure.MeasureError as err:
        raise BenchError(str(err)) from None

    # rppd thermal noise against 4kTR at the run's temperature
    resistance = printed_value(output, "v(rtest)") / 10e-6
    thermal = math.sqrt(4 * BOLTZMANN * (env.temp + 273.15) * resistance)
    rppd = read(env, "rppd.raw", "noise")["onoise_spectrum"].real[0] / thermal
    print(f"rppd_noise_ratio = {rppd:.4f}")
    print(f"noise: rppd of {resistance:.1f} Ohm gives {rppd:.4f} of its 4kTR noise at 1 MHz", file=sys.stderr)

    if not report("noise", [dark, state]):
        return 0
    if not RPPD_WINDOW[0] <= rppd <= RPPD_WINDOW[1]:
        print("noise: rppd resistors are not making their thermal noise; figure withheld", file=sys.stderr)
        return 0
    print(f"vn_uv = {vn * 1e6:.3f}")
    return 0


def printed_value(output, vector):
    for line in output.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == vector and words[1] == "=":
            try:
                return float(words[2])
            except ValueError:
                break
    raise BenchError(f"ngspice printed no {vector}")


if __name__ == "__main__":
    sys.exit(main_guard("noise", main))
