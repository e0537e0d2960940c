"""Isolbox bench: the trim bench's code search at 27 C and its .ac on the channel as extracted, and
again with the three followers' isolation diodes appended to the extracted core.

Magic extracts no isolbox, so the drawn core's extraction lacks each follower's p-well to n-well and
n-well to substrate junctions (about 113 fF from w to vdd). This shows what they move."""

import re
import sys
from concurrent.futures import ThreadPoolExecutor

from tolvane import measure

from .harness import BenchError, Environment, State, main_guard, report, settle
from .trim import LEVELS_UA, TARGET_HZ, measure_states, search_code

# the isolbox of xschem/vdba.sch on each follower's output: w1, w2 and out (VDBA3's w)
DIODES = ["xiso1 w1 vdd vss isolbox l=22u w=10u", "xiso2 w2 vdd vss isolbox l=22u w=10u",
          "xiso3 out vdd vss isolbox l=22u w=10u"]


def with_diodes(netlist):
    core = re.search(r"(?ims)^\.subckt\s+filter_core\s.*?^(\.ends\b)", netlist)
    if not core:
        raise BenchError("no .subckt filter_core in the netlist")
    if re.search(r"(?im)^x\S*\s.*\bisolbox\b", core.group(0)):
        raise BenchError("the core already holds an isolbox")
    return netlist[:core.start(1)] + "\n".join(DIODES) + "\n" + netlist[core.start(1):]


def figures(env, name):
    """(code, cutoff farthest from 2.0 MHz, lowest 20 MHz attenuation, states) over 0, 75 and 150 uA;
    the code chosen at 27 C, the response at the run's temperature by .ac or tones, as the trim bench
    does."""
    code = search_code(env, temp=27)
    states = settle(env, "levels", [State(code, level) for level in LEVELS_UA])
    results, methods = measure_states(env, states)
    for state in states:
        print(f"isolbox: {name}, {state!r}: by {methods[state]}", file=sys.stderr)
    cutoffs = [results[s][0] for s in states]
    return code, measure.farthest(cutoffs, TARGET_HZ), min(results[s][2] for s in states), states


def main():
    plain = Environment("extracted")
    diodes = Environment("with_diodes")
    diodes.netlist = with_diodes(diodes.netlist)
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = [pool.submit(figures, plain, "extracted"), pool.submit(figures, diodes, "with isolation diodes")]
        (code, fc, atten, states), (code_d, fc_d, atten_d, states_d) = [run.result() for run in runs]
    if not report("isolbox", states + states_d):
        return 0
    print(f"code_plain = {code}")
    print(f"code = {code_d}")
    print(f"fc_plain_mhz = {fc / 1e6:.5f}")
    print(f"fc_mhz = {fc_d / 1e6:.5f}")
    print(f"fc_shift_pct = {100 * (fc_d / fc - 1):.4f}")
    print(f"atten_plain_20mhz_db = {atten:.3f}")
    print(f"atten_20mhz_db = {atten_d:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main_guard("isolbox", main))
