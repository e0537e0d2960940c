"""Plumbing of the command benches: signoff's environment, decks, ngspice runs and netlists."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy

from tolvane import measure
from tolvane.spice import SpiceOutputError, read_plot

ROOT = Path(__file__).resolve().parent.parent
BIAS_WINDOW_UA = (4.0, 20.0)

LINEAR_UA = 150.0
FUNCTION_WINDOW_MV = 30.0
# rppd at its corners (+/-10 %) and over temperature, with room
FIT_RANGE_OHM = (1.6e3, 2.4e3)
FIT_SPAN_UA = 50.0
OP_WINDOW_MV = 2.0

# nodesets of the dark channel at code 7 at each corner, supply and temperature (benches/seeds.py)
SEEDS = ROOT / "benches" / "seeds"
SEED_CODE = 7
SEED_NAME = re.compile(r"(?P<corner>.+)_(?P<vdd>[0-9.]+)V_(?P<temp>-?[0-9.]+)C\.nodeset$")

# nets whose operating point must match the state it was solved from
CHECKED_NETS = {"out": "out", "vin": "xdut.vin", "w1": "xdut.xcore.w1", "w2": "xdut.xcore.w2",
                "z1": "xdut.xcore.z1", "z2": "xdut.xcore.z2", "z3": "xdut.xcore.z3"}
BIAS_NETS = ("xdut.xbias.rb_p", "xdut.xbias.rb_m", "rrep")

DUT = "xdut vdd 0 iin vref out t0 t1 t2 t3 channel"

# supply and host reference through their source impedances, photodiode with 2 pF and its
# junction, the ADC's 2 pF, trim pins through 1 kOhm and a replica of the bias core's R_B
FIXTURE = """
vsup vsup 0 {supply}
rsup vsup vdd 1
vrefs vrefs 0 {reference}
rref vrefs vref 100
ipd iin 0 {light}
cpd iin 0 2p
dpd 0 iin photodiode
.model photodiode d(is=1e-15 cjo=0)
cadc out 0 2p
vt0 t0s 0 {trim[0]}
vt1 t1s 0 {trim[1]}
vt2 t2s 0 {trim[2]}
vt3 t3s 0 {trim[3]}
rt0 t0s t0 1k
rt1 t1s t1 1k
rt2 t2s t2 1k
rt3 t3s t3 1k
{dut}
irep 0 rrep 10u
xrrep1 rrep rrep_1 0 rppd w=1u l=6.87u b=0 m=1
xrrep2 rrep_1 rrep_2 0 rppd w=1u l=6.87u b=0 m=1
xrrep3 rrep_2 0 0 rppd w=1u l=6.87u b=0 m=1
"""

# the seeds' settle transient (make seeds): supply ramp, then one segment per state; a state is read
# at its segment's end. The benches' settle starts from a seed instead and holds it SEED_HOLD_US.
RAMP_US = 10.0
FIRST_END_US = 30.0
SEED_HOLD_US = 1.0
SEGMENT_US = 4.0
# the steps from a seed take a microsecond: at 100 ns a step from code 7 to code 0 stopped ngspice
# (timestep too small; an npn13G2's self-heating node took NaN) at tt, 27 C. At 1 us the step from
# code 7 to code 0 stopped so at ss, -40 C (the bias core's npn13G2), and at 2 us it went through or
# not with the transient's stop time: where ngspice stops a settle from the seed, the bench settles
# from the supply ramp instead (settle_transient), as the seeds themselves were
SEED_EDGE_US = 1.0
EDGE_US = 0.1
GRID_US = 0.5
# at 100 ns the ramp stopped at ff with 'timestep too small' in VDBA1's pair; 20 ns gave the trim
# bench's figures of 10 ns to the last printed digit at tt, ss and ff (27 C) in two thirds of the time
MAX_STEP_NS = 20

# Newton from the settled nets; where it cycles, gmin and then source stepping, both of which end in
# Newton on the unchanged circuit. Never the transient fallback: a zero step deselects it. The
# npn13G2 model's quasi-saturation node cycles under plain Newton from about 103 C with hbt_typ
# and hbt_wcs, from any start.
NEWTON = "optran 1 1 1 0 10u 0"
FALLBACKS = re.compile(r"(?i)transient op")
# ngspice's words when the operating point fails, in op and in the .ac's own
NO_OP = re.compile(r"(?i)operating point could not be simulated|operating point failed|transient op")
STEPPING = re.compile(r"(?i)gmin stepping|source stepping")


class BenchError(Exception):
    pass


class Environment:
    def __init__(self, folder=None):
        try:
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            if folder is not None:
                self.folder = self.folder / folder
                self.folder.mkdir(exist_ok=True)
            self.header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
            self.temp = float(os.environ["SIGNOFF_TEMP"])
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.corner = os.environ["SIGNOFF_CORNER"]
            self.process = os.environ["SIGNOFF_PROCESS"]
        except (KeyError, OSError, ValueError) as err:
            raise BenchError(f"signoff environment incomplete: {err}") from None
        pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
        lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
        lines += [f"osdi {pdk / name}" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
        (self.folder / ".spiceinit").write_text("\n".join(lines) + "\n")

    def deck(self, title, circuit, control, temp=None, above=None):
        header = self.header
        if temp is not None:
            header = re.sub(r"(?im)^\.temp\s+\S+", f".temp {temp}", header)
        return "\n".join([title, header, self.netlist, above or levels_above(), circuit,
                          ".control", "set filetype=ascii", *control, ".endc", ".end", ""])

    def run(self, name, text):
        path = self.folder / f"{name}.sp"
        path.write_text(text)
        log = self.folder / f"{name}.log"
        with open(log, "w") as handle:
            result = subprocess.run(["ngspice", "-b", path.name], cwd=self.folder, stdout=handle,
                                    stderr=subprocess.STDOUT, timeout=1500)
        output = log.read_text()
        if result.returncode != 0 or re.search(r"(?im)^\s*error|simulation\(s\) aborted|no such vector", output):
            raise BenchError(f"ngspice failed on {name}.sp; see {log}{unconverged(output)}")
        return output


def unconverged(output):
    """The nets that ngspice marks as not converged in its last-node-voltages dump."""
    nets = re.findall(r"(?m)^(\S+)\s+\S+\s+\S+\s+\*\s*$", output)
    return f" (not converged: {', '.join(nets[:12])})" if nets else ""


def levels_above():
    """The SPICE level above the cells; filter_core is a cell of its own since it was drawn."""
    return (ROOT / "spice" / "channel.spice").read_text()


def trim_levels(code, level="{vdd}"):
    if not 0 <= code <= 15:
        raise BenchError(f"trim code {code} is outside 0 .. 15")
    return [level if code >> bit & 1 else "0" for bit in range(4)]


def fixture(supply="{vdd}", reference="1.2", light="dc 75u", trim=("0", "0", "0", "0"), dut=DUT):
    return FIXTURE.format(supply=supply, reference=reference, light=light, trim=trim, dut=dut)


def printed(output, name):
    match = re.search(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)", output)
    if not match:
        raise BenchError(f"ngspice printed no {name}")
    try:
        return float(match.group(1))
    except ValueError:
        raise BenchError(f"{name} is not a number: {match.group(1)}") from None


def bias_in_window(*values):
    low, high = BIAS_WINDOW_UA
    return all(low <= v <= high for v in values)


def main_guard(name, body):
    try:
        return body()
    except BenchError as err:
        print(f"{name}: {err}", file=sys.stderr)
        return 1


# one state of the channel, settled at DC from a seed (or by the seeds' transient), then solved
class State:
    """One settled condition of the channel: trim code and photocurrent."""

    def __init__(self, code, light_ua):
        self.code = code
        self.light_ua = light_ua
        self.settled = {}
        self.earlier = {}
        self.solved = {}
        self.stepped = False
        self.seeded = False

    def __repr__(self):
        return f"code {self.code}, {self.light_ua:g} uA"

    @property
    def ib_ua(self):
        """Bias current of the operating point, or of the settled state before it is solved."""
        rb_p, rb_m, rep = ((self.solved or self.settled)[n] for n in BIAS_NETS)
        return 1e6 * (rb_p - rb_m) / (rep / 10e-6)

    @property
    def op_err_mv(self):
        return 1e3 * max(abs(self.solved[n] - self.settled[n]) for n in CHECKED_NETS.values())

    @property
    def linear(self):
        return self.light_ua <= LINEAR_UA

    @property
    def above_vref(self):
        return self.settled["out"] - self.settled["vref"]


def segment_ends(states):
    return [FIRST_END_US + SEGMENT_US * i for i in range(len(states))]


def staircase(values, ends, start=0.0):
    """pwl text: a ramp to the first value over RAMP_US, then a step of EDGE_US at each segment end."""
    points = [(0.0, start), (RAMP_US, values[0])]
    for end, before, after in zip(ends, values, values[1:]):
        points += [(end, before), (end + EDGE_US, after)]
    return "pwl(" + " ".join(f"{t:g}u {v}" for t, v in points) + ")"


def settle(env, tag, states, temp=None, dut=DUT, above=None, extra=""):
    """Every circuit net of each state, settled: a transient at the run's supply that starts from the
    nearest seed (its nets held by .ic while the initial operating point solves the devices' inner
    nodes; with uic those started at zero and an npn13G2 took NaN at tt, -40 C), holds the seed's
    code in the dark for SEED_HOLD_US and then steps to each state in turn, SEGMENT_US each; a state
    is read at its segment's end. Where ngspice stops that transient, the states settle from the
    supply ramp instead (settle_transient; a note on stderr says so). The figures then come from Newton's
    operating point from those nets (solve), which must lie within 2 mV of them."""
    seed = nearest_seed(env, env.temp if temp is None else temp)
    initial = [".ic " + line[len(".nodeset "):] for line in seed.read_text().splitlines()
               if line.startswith(".nodeset")]
    try:
        output, ends = settle_run(env, tag, states, seed, initial, temp, dut, above, extra)
    except BenchError as err:
        print(f"{tag}: {err}; settled from the supply ramp instead ({tag}_ramp)", file=sys.stderr)
        settle_transient(env, f"{tag}_ramp", states, temp=temp, dut=dut, above=above, extra=extra)
    else:
        if FALLBACKS.search(output):
            raise BenchError(f"{tag}: ngspice left Newton ({FALLBACKS.search(output).group(0)}); see {tag}.log")
        read_segments(env, tag, states, ends)
        for state in states:
            state.seeded = True
    return states


def settle_run(env, tag, states, seed, initial, temp, dut, above, extra):
    """One settle transient from the seed; ngspice's output and the segments' ends."""
    ends = [SEED_HOLD_US + SEGMENT_US * (i + 1) for i in range(len(states))]
    bits = [trim_levels(s.code, "{vdd}") for s in states]
    seed_bits = trim_levels(SEED_CODE, "{vdd}")
    trim = [steps(seed_bits[bit], [b[bit] for b in bits], ends) for bit in range(4)]
    light = steps("0", [f"{s.light_ua:g}u" for s in states], ends)
    circuit = fixture("dc {vdd}", "dc 1.2", light, trim, dut) + extra
    control = [NEWTON, f"tran {GRID_US:g}u {ends[-1]:g}u 0 {MAX_STEP_NS:g}n", "linearize", f"write {tag}.raw"]
    title = f"tolvane settle from seed {seed.name}: " + "; ".join(map(repr, states))
    output = env.run(tag, env.deck(title, "\n".join([circuit, *initial]), control, temp=temp, above=above))
    return output, ends


def steps(start, values, ends):
    """pwl text: start until the first segment begins, then a ramp of SEED_EDGE_US into each value."""
    points = [(0.0, start)]
    begins = [SEED_HOLD_US] + ends[:-1]
    for begin, before, after in zip(begins, [start] + values[:-1], values):
        points += [(begin, before), (begin + SEED_EDGE_US, after)]
    return "pwl(" + " ".join(f"{t:g}u {v}" for t, v in points) + ")"


def nearest_seed(env, temp):
    """The seed of the run's corner (or, failing that, of its process) nearest in temperature and
    supply: benches/seeds, written by make seeds."""
    found = []
    for path in SEEDS.glob("*.nodeset"):
        match = SEED_NAME.match(path.name)
        if match:
            found.append((match["corner"], float(match["vdd"]), float(match["temp"]), path))
    for name in (env.corner, env.process):
        candidates = [f for f in found if f[0] == name]
        if candidates:
            return min(candidates, key=lambda f: abs(f[2] - temp) / 65 + abs(f[1] - env.vdd) / 0.3)[3]
    raise BenchError(f"no seed in {SEEDS} for corner {env.corner} or process {env.process}; run make seeds")


def settle_transient(env, tag, states, temp=None, dut=DUT, above=None, extra=""):
    """Supply ramp, then each state in turn; fills every circuit net's settled value into each state."""
    ends = segment_ends(states)
    bits = [trim_levels(s.code, "{vdd}") for s in states]
    trim = [staircase([b[bit] for b in bits], ends) for bit in range(4)]
    light = staircase([f"{s.light_ua:g}u" for s in states], ends, start="0")
    circuit = fixture(f"pwl(0 0 {RAMP_US:g}u {{vdd}})", f"pwl(0 0 {RAMP_US:g}u 1.2)", light, trim, dut) + extra
    stop = ends[-1]
    control = [f"tran {GRID_US:g}u {stop:g}u 0 {MAX_STEP_NS:g}n uic", "linearize", f"write {tag}.raw"]
    title = "tolvane settle: " + "; ".join(map(repr, states))
    env.run(tag, env.deck(title, circuit, control, temp=temp, above=above))
    return read_segments(env, tag, states, ends)


def read_segments(env, tag, states, ends):
    """Fills each state's nets at its segment's end, and GRID_US before it, from the transient."""
    try:
        plot = read_plot(env.folder / f"{tag}.raw", "transient")
    except SpiceOutputError as err:
        raise BenchError(str(err)) from None
    stop = ends[-1]
    time = plot.scale
    if time[-1] < stop * 1e-6 * (1 - 1e-9):
        raise BenchError(f"{tag}: the transient ended early, at {time[-1]:g} s")
    nets = [n for n in plot.names[1:] if circuit_net(n)]
    for state, end in zip(states, ends):
        index = int(numpy.argmin(abs(time - end * 1e-6)))
        if abs(time[index] - end * 1e-6) > 1e-12:
            raise BenchError(f"{tag}: no sample at {end:g} us")
        state.settled = {net_name(n): float(plot[n][index]) for n in nets}
        before = int(numpy.argmin(abs(time - (end - GRID_US) * 1e-6)))
        state.earlier = {net_name(n): float(plot[n][before]) for n in nets}
        missing = [n for n in list(CHECKED_NETS.values()) + ["vref"] if n not in state.settled]
        if missing:
            raise BenchError(f"{tag}: the transient holds no {', '.join(missing)}")
    return states


def circuit_net(name):
    """A node voltage of a circuit net: no branch current, no device-internal node."""
    lower = name.lower()
    if lower.startswith("i(") or "#" in lower or lower == "time":
        return False
    return True


def net_name(vector):
    match = re.fullmatch(r"(?i)v\((.*)\)", vector)
    return (match.group(1) if match else vector).lower()


def solve(env, tag, state, analyses, temp=None, dut=DUT, above=None, supply_ac="", light_ac="", extra=""):
    """Operating point of one state by Newton from its settled nets (where Newton cycles, gmin and
    then source stepping, as NEWTON sets; the state records it), then the analyses.

    The transient fallback is switched off and also searched for in the log, because .ac and .noise
    each solve their own operating point."""
    if not state.settled:
        raise BenchError(f"{state!r} has not been settled")
    trim = trim_levels(state.code, "{vdd}")
    circuit = fixture(f"dc {{vdd}} {supply_ac}", "dc 1.2", f"dc {state.light_ua:g}u {light_ac}", trim, dut)
    saved = " ".join(f"v({n})" for n in list(CHECKED_NETS.values()) + ["vref"] + list(BIAS_NETS))
    control = [NEWTON, "op", f"write {tag}_op.raw {saved}", *analyses]
    title = f"tolvane operating point: {state!r}"

    def attempt(seed):
        nodesets = [f".nodeset v({net})={value:.9g}" for net, value in sorted(seed.items())
                    if net not in ("0", "gnd")]
        return env.run(tag, env.deck(title, "\n".join([circuit, extra, *nodesets]), control, temp=temp,
                                     above=above))

    # a start that fails is tried once more from the nets half a microsecond earlier: near the edge
    # of convergence (as with the bias cell's zero-bias dummy npn13G2, since removed) Newton failed
    # from one and converged from the other; the check against the settled nets stays
    try:
        try:
            output = attempt(state.settled)
        except BenchError:
            if not (state.earlier and no_operating_point(env, tag)):
                raise
            (env.folder / f"{tag}.log").replace(env.folder / f"{tag}_first.log")
            print(f"{tag}: {state!r}: no operating point by Newton from the nets at the end of its segment; "
                  f"again from {GRID_US:g} us before it", file=sys.stderr)
            output = attempt(state.earlier)
    except BenchError as err:
        raise BenchError(f"{state!r} at {env.temp if temp is None else temp:g} C: no operating point by "
                         f"Newton from the settled nets, or a failed analysis: {err}") from None
    if FALLBACKS.search(output):
        raise BenchError(f"{tag}: ngspice left Newton ({FALLBACKS.search(output).group(0)}); see {tag}.log")
    state.stepped = state.stepped or bool(STEPPING.search(output))
    try:
        plot = read_plot(env.folder / f"{tag}_op.raw")
    except SpiceOutputError as err:
        raise BenchError(str(err)) from None
    state.solved = {net_name(n): float(plot[n][0]) for n in plot.names}
    return output


def no_operating_point(env, tag):
    """True when ngspice's log of a solve says that no operating point was found."""
    try:
        return bool(NO_OP.search((env.folder / f"{tag}.log").read_text()))
    except OSError:
        return False


def fitted_transimpedance(states):
    """Zt fitted through the origin on the settled linear states: (Zt in Ohm, each state's error in V)."""
    linear = [s for s in states if s.linear]
    lights = [s.light_ua * 1e-6 for s in linear]
    if not lights or max(lights) - min(lights) < FIT_SPAN_UA * 1e-6:
        raise BenchError("the settled states span less than 50 uA: no transimpedance can be fitted")
    fit = measure.slope_through_origin(lights, [s.above_vref for s in linear])
    return fit, [(s, s.above_vref - fit * s.light_ua * 1e-6) for s in linear]


def report(name, states):
    """Print the checks of the states; True when every figure may be printed.

    Every settled state between 0 and 150 uA lies within 30 mV of vref + Zt x Iph, with Zt fitted
    by the bench itself; every solved state's operating point lies within 2 mV of its settled nets
    and its bias within 4 .. 20 uA."""
    fit, errors = fitted_transimpedance(states)
    good = FIT_RANGE_OHM[0] <= fit <= FIT_RANGE_OHM[1]
    for state, error in errors:
        print(f"{name}: {state!r}: settled out {state.settled['out']:.4f} V, {error * 1e3:+.2f} mV off "
              f"vref + {fit / 1e3:.4f} kOhm x Iph", file=sys.stderr)
        good &= abs(error) * 1e3 <= FUNCTION_WINDOW_MV
    solved = [s for s in states if s.solved]
    for state in solved:
        how = "gmin or source stepping, then Newton" if state.stepped else "Newton"
        start = "the nets settled from its seed" if state.seeded else "the nets settled from the supply ramp"
        print(f"{name}: {state!r}: operating point by {how}, within {state.op_err_mv:.3g} mV of {start}",
              file=sys.stderr)
        good &= state.op_err_mv <= OP_WINDOW_MV
    good &= bias_in_window(*(s.ib_ua for s in states))
    print(f"ib_ua = {min(s.ib_ua for s in states):.4g}")
    print(f"ib_max_ua = {max(s.ib_ua for s in states):.4g}")
    if solved:
        print(f"op_err_mv = {max(s.op_err_mv for s in solved):.4g}")
        print(f"op_stepped = {sum(s.stepped for s in solved)}")
    print(f"fit_kohm = {fit / 1e3:.5g}")
    print(f"fit_err_mv = {measure.farthest([e for _, e in errors], 0.0) * 1e3:.4g}")
    if not good:
        print(f"{name}: a bias outside 4 .. 20 uA, an operating point more than 2 mV from its settled "
              f"state, a fitted transimpedance outside 1.6 .. 2.4 kOhm, or out more than 30 mV from "
              f"vref + Zt x Iph; figures withheld", file=sys.stderr)
    return good


# netlists: subcircuits and their instances, for walking the hierarchy
def subcircuits(text, base=None):
    """Every .subckt in a netlist text, following .include lines: name -> (ports, instances)."""
    found = {}
    current = None
    lines = re.sub(r"\n\+", " ", text).splitlines()
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".include":
            path = Path(words[1].strip("\"'"))
            if not path.is_absolute() and base is not None:
                path = base / path
            found.update(subcircuits(path.read_text(), path.parent))
        elif keyword == ".subckt":
            current = (words[1].lower(), [w.lower() for w in words[2:] if "=" not in w], [])
            found[current[0]] = current[1:]
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword.startswith("x"):
            nodes = [w.lower() for w in words[1:] if "=" not in w]
            current[2].append((keyword, nodes[-1], nodes[:-1]))
    return found


def devices(library, cell, top, instance, connections):
    """(hierarchical name, nets) of every instance of cell below an instance of top; nets are
    ngspice node names as seen from the bench."""
    found = []

    def walk(subckt, path, outer):
        ports, instances = library[subckt]
        mapping = dict(zip(ports, outer))
        for name, model, nodes in instances:
            nets = [n if n == "0" else mapping.get(n, f"{path}.{n}") for n in nodes]
            if model == cell:
                found.append((f"{path}.{name}", nets))
            elif model in library:
                walk(model, f"{path}.{name}", nets)

    walk(top, instance, connections)
    return found


def read(env, name, kind):
    try:
        return read_plot(env.folder / name, kind)
    except SpiceOutputError as err:
        raise BenchError(str(err)) from None
