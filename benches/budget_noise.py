"""Noise budget bench: the noise bench's .noise at 75 uA with each device's share of out, grouped
by block; the blocks' shares add (root-sum-square) to the total."""

import math
import re
import sys

import numpy

from tolvane import measure

from .harness import BenchError, Environment, State, main_guard, read, report, settle, solve, subcircuits
from .noise import BOLTZMANN, CODE, HIGH_HZ, LIGHT_UA, LOW_HZ, RPPD_TEST, RPPD_WINDOW, SWEEP_HZ, printed_value

# block of a device by the instance path of its device, first match wins
BLOCKS = [
    ("tia", re.compile(r"\bxdut\.xtia\.")),
    ("vdba1", re.compile(r"\bxdut\.xcore\.x1\.")),
    ("vdba2", re.compile(r"\bxdut\.xcore\.x2\.")),
    ("vdba3", re.compile(r"\bxdut\.xcore\.x3\.")),
    ("bias_dac", re.compile(r"\bxdut\.x(bias|dac)\.")),
    ("rest", re.compile(r".")),
]
# the extracted core is flat: its devices (xdut.xcore.xN) go to VDBA k by their nets, first the
# VDBA's own inner nets x<k>_*, then its capacitor node, follower bias and tail; the rest (the
# clamps) stays in the rest, as in the schematic, where they lie outside the vdba instances
CORE_DEVICE = re.compile(r"\bxdut\.xcore\.(x[^.]+)\.")
TOTAL = "onoise_spectrum"
# the blocks' root-sum-square against the total, relative
ADD_UP = 1e-3


def flat_core(netlist):
    """{device: vdba block} of an extracted (flat) filter_core in the run's netlist, its .include
    lines followed; empty when the core holds vdba instances (the schematic)."""
    core = subcircuits(netlist).get("filter_core")
    if core is None:
        raise BenchError("the run's netlist holds no filter_core")
    found = {}
    for name, model, nodes in core[1]:
        if model in ("vdba", "vdba1"):
            return {}
        for k in (1, 2, 3):
            own = {f"z{k}", f"ib_buf{k}", f"it{k}"}
            if any(n.startswith(f"x{k}_") for n in nodes) or own & set(nodes):
                found[name] = f"vdba{k}"
                break
    return found


def block_of(vector, flat):
    match = CORE_DEVICE.search(vector.lower())
    if flat and match:
        return flat.get(match.group(1), "rest")
    for name, pattern in BLOCKS:
        if pattern.search(vector.lower()):
            return name
    raise BenchError(f"no block for {vector}")


def device_totals(names):
    """The share of each device: ngspice writes a device's total as onoise_DEVICE and each of its
    generators as onoise_DEVICE_GENERATOR (some generator names twice), so the totals are taken."""
    shares = [n for n in names if n.lower().startswith("onoise_") and n.lower() != TOTAL]
    lower = {n.lower() for n in shares}
    return [n for n in shares
            if not any(n.lower()[:i] in lower for i in range(len("onoise_"), len(n)) if n[i] == "_")]


def main():
    env = Environment()
    flat = flat_core(env.netlist)
    if flat:
        counts = {b: sum(1 for v in flat.values() if v == b) for b in sorted(set(flat.values()))}
        print(f"budget_noise: extracted core, devices by block from their nets: {counts}", file=sys.stderr)
    dark, state = settle(env, "settle", [State(CODE, 0), State(CODE, LIGHT_UA)])
    analyses = [f"noise v(out) ipd dec 20 {LOW_HZ:g} {SWEEP_HZ:g} 1", "setplot noise1",
                "write contributions.raw", f"write noise.raw {TOTAL}",
                "noise v(rtest) itest dec 1 1e6 1e7", "setplot noise3", "write rppd.raw onoise_spectrum",
                "setplot op1", "print v(rtest)"]
    output = solve(env, "noise", state, analyses, light_ac="ac 1", extra=RPPD_TEST)

    plot = read(env, "contributions.raw", "noise")
    freqs = plot.scale.real
    devices = device_totals(plot.names)
    if not devices:
        raise BenchError("ngspice wrote no device's share of the output noise (pts_per_summary)")
    try:
        total = measure.integrated_noise(freqs, plot[TOTAL].real, LOW_HZ, HIGH_HZ)
        power = {}
        for vector in devices:
            share = measure.integrated_noise(freqs, plot[vector].real, LOW_HZ, HIGH_HZ)
            power[block_of(vector, flat)] = power.get(block_of(vector, flat), 0.0) + share ** 2
    except measure.MeasureError as err:
        raise BenchError(str(err)) from None

    # the devices' densities against the total at every frequency, and the integrals
    summed = numpy.sqrt(sum(plot[v].real ** 2 for v in devices))
    worst = float(numpy.max(numpy.abs(summed / plot[TOTAL].real - 1)))
    rss = math.sqrt(sum(power.values()))
    print(f"budget_noise: {len(devices)} devices; their root-sum-square density is within "
          f"{worst:.2e} of the total at every point", file=sys.stderr)
    largest = sorted(((measure.integrated_noise(freqs, plot[v].real, LOW_HZ, HIGH_HZ), v) for v in devices),
                     reverse=True)[:12]
    for value, vector in largest:
        print(f"budget_noise: {vector} ({block_of(vector, flat)}): {value * 1e6:.3f} uVrms", file=sys.stderr)

    resistance = printed_value(output, "v(rtest)") / 10e-6
    thermal = math.sqrt(4 * BOLTZMANN * (env.temp + 273.15) * resistance)
    rppd = read(env, "rppd.raw", "noise")["onoise_spectrum"].real[0] / thermal
    print(f"rppd_noise_ratio = {rppd:.4f}")

    if not report("budget_noise", [dark, state]):
        return 0
    if not RPPD_WINDOW[0] <= rppd <= RPPD_WINDOW[1]:
        print("budget_noise: rppd resistors are not making their thermal noise; figures withheld", file=sys.stderr)
        return 0
    if abs(rss / total - 1) > ADD_UP or worst > ADD_UP:
        print(f"budget_noise: the blocks add to {rss * 1e6:.3f} uVrms against a total of {total * 1e6:.3f}; "
              f"figures withheld", file=sys.stderr)
        return 0
    for name, _ in BLOCKS:
        value = math.sqrt(power.get(name, 0.0))
        print(f"{name}_uv = {value * 1e6:.3f}")
        print(f"{name}_share_pct = {100 * value ** 2 / total ** 2:.2f}")
    print(f"rss_uv = {rss * 1e6:.3f}")
    print(f"vn_uv = {total * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main_guard("budget_noise", main))
