"""DC benches: each level settled from the seed nearest the run's corner, supply and temperature
(benches/seeds; harness settle).

    python3 -m benches.dcstate offset    out - vref in the dark at code 7, and 75 uA for the check; each
                                         state's operating point by Newton from its settled nets,
                                         within 2 mV of them
    python3 -m benches.dcstate dc        the transfer from photocurrent to out, 0 to 150 uA in 10 uA
                                         steps at code 7, from the settled nets, each of which may
                                         move at most 0.01 mV over the last half microsecond of its
                                         segment

The dc bench reads the settled nets because Newton cycles in the npn13G2 model at tt and 105 C
(failures.md, channel), where one of its sixteen levels found no operating point. Figures are
printed only when every point's bias lies in 4 .. 20 uA, the transimpedance fitted through the
origin lies in 1.6 .. 2.4 kOhm and every point lies within 30 mV of vref + Zt x Iph."""

import sys

import numpy

from tolvane import measure

from .harness import (BIAS_NETS, CHECKED_NETS, FIT_RANGE_OHM, FUNCTION_WINDOW_MV, GRID_US, OP_WINDOW_MV,
                      BenchError, Environment, State, bias_in_window, main_guard, settle, solve)

CODE = 7
TRANSIMPEDANCE = 2.0e3
R_REPLICA_CURRENT = 10e-6
SETTLED_DRIFT_MV = 0.01
LEVELS_UA = {"offset": (0, 75), "dc": tuple(range(0, 151, 10))}


def levels(env, bench):
    """(photocurrent, out, out - vref, bias current) at each level, in A, V, V and uA, and whether every
    state is settled: its operating point within 2 mV of its nets (offset), or its nets still to
    0.01 mV (dc)."""
    states = settle(env, "levels", [State(CODE, light) for light in LEVELS_UA[bench]])
    if bench == "offset":
        for state in states:
            solve(env, f"op_{state.light_ua:g}", state, [])
            how = "gmin or source stepping, then Newton" if state.stepped else "Newton"
            print(f"{bench}: {state!r}: operating point by {how}, within {state.op_err_mv:.3g} mV of its "
                  f"settled nets", file=sys.stderr)
        print(f"op_stepped = {int(any(state.stepped for state in states))}")
        nets = [state.solved for state in states]
        settled = all(state.op_err_mv <= OP_WINDOW_MV for state in states)
    else:
        drift = max(1e3 * abs(s.settled[n] - s.earlier[n]) for s in states for n in CHECKED_NETS.values())
        print(f"{bench}: the settled nets moved at most {drift:.3g} mV over the last {GRID_US:g} us of a "
              f"segment", file=sys.stderr)
        nets = [state.settled for state in states]
        settled = drift <= SETTLED_DRIFT_MV
    light = numpy.array(LEVELS_UA[bench]) * 1e-6
    out = numpy.array([n["out"] for n in nets])
    above = out - numpy.array([n["vref"] for n in nets])
    bias = numpy.array([1e6 * (n[BIAS_NETS[0]] - n[BIAS_NETS[1]]) / (n[BIAS_NETS[2]] / R_REPLICA_CURRENT)
                        for n in nets])
    return light, out, above, bias, settled


def working(light, above, bias, close):
    """Prints the bias and the fit; True when the figures may be printed."""
    fit = measure.slope_through_origin(light, above)
    errors = above - fit * light
    print(f"ib_ua = {min(bias):.5g}")
    print(f"ib_max_ua = {max(bias):.5g}")
    print(f"fit_kohm = {fit / 1e3:.5g}")
    print(f"fit_err_mv = {measure.farthest(errors, 0.0) * 1e3:.4g}")
    good = bias_in_window(*bias) and FIT_RANGE_OHM[0] <= fit <= FIT_RANGE_OHM[1]
    good &= all(abs(e) * 1e3 <= FUNCTION_WINDOW_MV for e in errors) and close
    if not good:
        print("a bias outside 4 .. 20 uA, a fitted transimpedance outside 1.6 .. 2.4 kOhm, out more than "
              "30 mV from vref + Zt x Iph, or a state not settled; figures withheld", file=sys.stderr)
    return good


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in LEVELS_UA:
        raise BenchError(f"usage: python3 -m benches.dcstate {{{','.join(LEVELS_UA)}}}")
    bench = sys.argv[1]
    light, out, above, bias, close = levels(Environment(), bench)
    if not working(light, above, bias, close):
        return 0
    if bench == "offset":
        print(f"vos_mv = {above[0] * 1e3:.5g}")
    else:
        slopes = measure.incremental_slopes(light, above)
        print(f"zt_kohm = {measure.farthest(slopes, TRANSIMPEDANCE) / 1e3:.5g}")
        print(f"vout_dark_v = {out[0]:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main_guard("dcstate", main))
