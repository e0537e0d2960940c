"""TIA loop bench: loop gain of the TIA inside the whole channel, dark and at 300 uA."""

import re
import sys

from tolvane import measure

from .harness import (BenchError, Environment, State, levels_above, main_guard, read, report, settle,
                      solve, subcircuits)

LEVELS_UA = (0, 300)
CODE = 7
SWEEP = "ac dec 40 0.1 1g"
DUT = "xdut vdd 0 iin vref out t0 t1 t2 t3 fb channel_open"

# Tian's probe between the photodiode node and the op-amp's input: voltage injection, then current
PROBE = """
vprobe fb iin dc 0 ac 1
iprobe 0 iin dc 0 ac 0
"""


def opened_channel(env):
    """The channel with the TIA's fb pin brought out as a port of its own (channel_open)."""
    ports = subcircuits(env.netlist, env.folder).get("tia", (None,))[0]
    if not ports or "fb" not in ports:
        raise BenchError("the tia has no pin fb")
    text = re.sub(r"\n\+", " ", levels_above())
    body = re.search(r"(?ims)^\.subckt\s+channel\s.*?^\.ends\b.*?$", text)
    if not body:
        raise BenchError("no .subckt channel in the SPICE levels")
    lines, opened = [], 0
    for line in body.group(0).splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            line = " ".join(["*", "channel with the loop opened\n.subckt channel_open", *words[2:], "fb"])
        elif words and words[0].lower().startswith("x") and words[-1].lower() == "tia":
            nodes = words[1:-1]
            if len(nodes) != len(ports):
                raise BenchError(f"the tia instance has {len(nodes)} nodes for {len(ports)} pins")
            nodes[ports.index("fb")] = "fb"
            line = " ".join([words[0], *nodes, words[-1]])
            opened += 1
        lines.append(line)
    if opened != 1:
        raise BenchError(f"{opened} tia instances in the channel, one expected")
    return text + "\n" + "\n".join(lines) + "\n"


def loop_gain(env, tag, state, above):
    analyses = [SWEEP, f"write {tag}_v.raw v(iin) v(fb)",
                "alter @vprobe[acmag]=0", "alter @iprobe[acmag]=1",
                SWEEP, f"write {tag}_i.raw i(vprobe)"]
    solve(env, tag, state, analyses, dut=DUT, above=above, extra=PROBE)
    voltage = read(env, f"{tag}_v.raw", "ac")
    current = read(env, f"{tag}_i.raw", "ac")
    into_load = -current["i(vprobe)"]
    try:
        loop = measure.tian_loop_gain(-voltage["v(iin)"] / voltage["v(fb)"], (1 - into_load) / into_load)
        return measure.phase_margin(voltage.scale.real, loop)
    except measure.MeasureError as err:
        raise BenchError(f"{state!r}: {err}") from None


def main():
    env = Environment()
    above = opened_channel(env)
    # 75 uA is settled only for the function check, which needs two levels in the linear range
    *states, check = settle(env, "settle", [State(CODE, level) for level in LEVELS_UA] + [State(CODE, 75)],
                            dut=DUT, above=above, extra=PROBE)
    margins = [loop_gain(env, f"loop{state.light_ua:g}", state, above) for state in states]
    for state, (margin, crossing) in zip(states, margins):
        print(f"tia_loop: {state!r}: phase margin {margin:.2f} deg at {crossing / 1e6:.3f} MHz", file=sys.stderr)

    if not report("tia_loop", states + [check]):
        return 0
    margin, crossing = min(margins)
    print(f"pm_dark_deg = {margins[0][0]:.3f}")
    print(f"pm_light_deg = {margins[1][0]:.3f}")
    print(f"pm_deg = {margin:.3f}")
    print(f"ugf_mhz = {crossing / 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main_guard("tia_loop", main))
