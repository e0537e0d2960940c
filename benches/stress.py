"""Stress bench: the largest VCE and reverse VEB of every npn13G2 in the channel.

A signoff command bench. The npn13G2 instances are found by walking the netlists, so every
device is watched. Two transients: a supply ramp in the dark followed by photocurrent steps of
0, 150 and 300 uA, and a supply ramp under 300 uA.
"""

import sys

import numpy

from .harness import (BenchError, Environment, bias_in_window, devices, fixture, levels_above,
                    main_guard, printed, subcircuits)
from tolvane.spice import SpiceOutputError, read_plot

BENCH_NETS = ["vdd", "0", "iin", "vref", "out", "t0", "t1", "t2", "t3"]
RAMP = "pwl(0 0 10u {vdd})"
REFERENCE = "pwl(0 0 10u 1.2)"
STEPS = "pwl(0 0 20u 0 20.1u 150u 30u 150u 30.1u 300u 40u 300u 40.1u 0)"


def npn_terminals(env):
    library = subcircuits(env.netlist, env.folder)
    library.update(subcircuits(levels_above()))
    found = devices(library, "npn13g2", "channel", "xdut", BENCH_NETS)
    if not found:
        raise BenchError("no npn13G2 found below the channel")
    return found


def main():
    env = Environment()
    npns = npn_terminals(env)
    nodes = sorted({net for _, nets in npns for net in nets[:3] if net != "0"})
    saved = " ".join(f"v({n})" for n in nodes)
    control = ["tran 10n 50u uic", f"write dark.raw {saved}",
               "meas tran vrb_p find v(xdut.xbias.rb_p) at=50u", "meas tran vrb_m find v(xdut.xbias.rb_m) at=50u",
               "meas tran vrep find v(rrep) at=50u", "let ib = 1e6 * (vrb_p - vrb_m) / (vrep / 10u)",
               'echo "ib_end = $&ib"']
    output = env.run("dark", env.deck("tolvane stress: ramp in the dark, then steps",
                                      fixture(RAMP, REFERENCE, STEPS), control))
    bias = printed(output, "ib_end")
    control = ["tran 10n 25u uic", f"write light.raw {saved}"]
    env.run("light", env.deck("tolvane stress: ramp under 300 uA", fixture(RAMP, REFERENCE, "dc 300u"), control))

    vce, veb = -1.0, -1.0
    worst_vce = worst_veb = None
    for name in ("dark", "light"):
        try:
            plot = read_plot(env.folder / f"{name}.raw", "transient")
            volts = {n: (numpy.zeros(len(plot.scale)) if n == "0" else plot[f"v({n})"]) for n in nodes + ["0"]}
        except SpiceOutputError as err:
            raise BenchError(str(err)) from None
        for device, (c, b, e, *_) in npns:
            high = float(numpy.max(volts[c] - volts[e]))
            reverse = float(numpy.max(volts[e] - volts[b]))
            if high > vce:
                vce, worst_vce = high, f"{device} in {name}"
            if reverse > veb:
                veb, worst_veb = reverse, f"{device} in {name}"

    print(f"npn_count = {len(npns)}")
    print(f"ib_ua = {bias:.4g}")
    print(f"worst VCE: {worst_vce}; worst reverse VEB: {worst_veb}", file=sys.stderr)
    if not bias_in_window(bias):
        print("stress: bias current outside 4 .. 20 uA; figures withheld", file=sys.stderr)
        return 0
    print(f"vce_max_v = {vce:.4f}")
    print(f"vbe_rev_max_v = {veb:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main_guard("stress", main))
