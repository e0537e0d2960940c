"""Stress bench: the largest VCE and reverse VEB of every npn13G2 in the channel.

A signoff command bench. The npn13G2 instances are found by walking the netlists, so every
device is watched. Two transients at trim code 7: a supply ramp in the dark followed by
photocurrent steps of 150 and 300 uA and back to the dark, and a supply ramp under 300 uA that
steps down to 150 uA.
"""

import sys

import numpy

from .harness import (BenchError, Environment, devices, fixture, levels_above, main_guard, subcircuits,
                      trim_levels)
from .transient import CheckError, Record, Window, report
from tolvane.measure import MeasureError

BENCH_NETS = ["vdd", "0", "iin", "vref", "out", "t0", "t1", "t2", "t3"]
RAMP = "pwl(0 0 10u {vdd})"
REFERENCE = "pwl(0 0 10u 1.2)"
CODE = 7
CHECKED = ["v(out)", "v(vref)", "i(vph)", "v(rrep)", "v(xdut.xbias.rb_p)", "v(xdut.xbias.rb_m)"]

# photocurrent through the ammeter vph, with the windows that the function check reads; the
# window after an overload ends 10 us after it, the time that the overload_recovery row allows
DARK = dict(light="pwl(0 0 32u 0 32.01u 150u 36u 150u 36.01u 300u 40u 300u 40.01u 0)", stop="50u",
            levels=[Window("dark", 30e-6, 32e-6), Window("150 uA", 35e-6, 36e-6),
                    Window("dark after 300 uA", 49e-6, 50e-6)],
            overloads=[(36e-6, 40e-6)])
LIGHT = dict(light="pwl(0 300u 25u 300u 25.01u 150u)", stop="35u",
             levels=[Window("150 uA after a ramp under 300 uA", 34e-6, 35e-6)],
             overloads=[(10e-6, 25e-6)])


def npn_terminals(env):
    library = subcircuits(env.netlist, env.folder)
    library.update(subcircuits(levels_above()))
    found = devices(library, "npn13g2", "channel", "xdut", BENCH_NETS)
    if not found:
        raise BenchError("no npn13G2 found below the channel")
    return found


def transient(env, name, title, plan, saved):
    trim = trim_levels(CODE, RAMP)
    circuit = fixture(RAMP, REFERENCE, "dc 0", trim) + f"ilight ph 0 {plan['light']}\nvph iin ph 0\n"
    control = [f"tran 10n {plan['stop']} uic", f"write {name}.raw {saved}"]
    env.run(name, env.deck(title, circuit, control))
    return Record(str(env.folder / f"{name}.raw"), plan["levels"], plan["overloads"])


def stress(npns, nodes, records):
    vce, veb = -1.0, -1.0
    worst_vce = worst_veb = None
    for name, record in records.items():
        volts = {n: (numpy.zeros(len(record.time)) if n == "0" else record.vector(f"v({n})")) for n in nodes + ["0"]}
        for device, (c, b, e, *_) in npns:
            high = float(numpy.max(volts[c] - volts[e]))
            reverse = float(numpy.max(volts[e] - volts[b]))
            if high > vce:
                vce, worst_vce = high, f"{device} in {name}"
            if reverse > veb:
                veb, worst_veb = reverse, f"{device} in {name}"
    print(f"worst VCE: {worst_vce}; worst reverse VEB: {worst_veb}", file=sys.stderr)
    return {"vce_max_v": vce, "vbe_rev_max_v": veb}


def main():
    env = Environment()
    npns = npn_terminals(env)
    nodes = sorted({net for _, nets in npns for net in nets[:3] if net != "0"})
    vectors = [f"v({n})" for n in nodes]
    saved = " ".join(vectors + [v for v in CHECKED if v not in vectors])
    try:
        records = {
            "dark": transient(env, "dark", "tolvane stress: ramp in the dark, then steps", DARK, saved),
            "light": transient(env, "light", "tolvane stress: ramp under 300 uA, then 150 uA", LIGHT, saved),
        }
        print(f"npn_count = {len(npns)}")
        return report("vce", list(records.values()), lambda: stress(npns, nodes, records))
    except (CheckError, MeasureError) as err:
        raise BenchError(str(err)) from None


if __name__ == "__main__":
    sys.exit(main_guard("stress", main))
