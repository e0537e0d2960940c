"""Model bench: the Verilog-A channel model against the transistors at the run's corner.

Each block is measured in place, at the channel's operating point and with its real loads, by
small-signal currents injected into its own nets; the model's parameters follow from those runs,
and the model's .ac is compared with the transistor channel's on the cutoff.

For VDBA i, with v_d = v_p - v_n, a run from the photodiode (A) and one with 1 A into z_i (B) give
  G v_dA = Y v_zA  and  1 + G v_dB = Y v_zB,
so the transconductance to z is G = v_zA / (v_dA v_zB - v_dB v_zA) and the z node's admittance
Y = G v_dA / v_zA. One amp into the pair's tail node (E) gives the emitter conductance of one
side, g_m = -1 / (v_p + v_n - 2 v_e), hence alpha = G / g_m. One amp into w_i (C) gives the
follower's output resistance, w = beta v_z + r_o i, and run A's w / z its pole on the w node.
These are read at 1 kHz, the w pole at the transistors' cutoff. C_z and the excess pole are then
set so that the model's stage gives run A's w / v_d at the cutoff in magnitude and phase, and the
TIA's closed loop is the pole pair that gives its response there."""

import math
import sys

import numpy

from tolvane import measure

from .harness import (ROOT, BenchError, Environment, State, fixture, main_guard, read, report, settle,
                      solve, trim_levels)
from .trim import dac_share

CODE = 7
LIGHT_UA = 75
LEVELS_UA = (0, LIGHT_UA, 150)
# the model's law of trim against the transistors at the ends of the code range
CHECK_CODES = (0, 15)
LOW_HZ = 1e3
SWEEP = "ac dec 100 1k 100meg"
ADC_LOAD_F = 2e-12
GU = 1e-3

MODEL = ROOT / "build" / "models" / "tolvane_channel.osdi"
SOURCE = ROOT / "models" / "tolvane_channel.va"

STAGES = (1, 2, 3)
P_NET = {1: "xdut.vin", 2: "xdut.xcore.w1", 3: "xdut.xcore.w2"}
W_NET = {1: "xdut.xcore.w1", 2: "xdut.xcore.w2", 3: "out"}
Z_NET = {i: f"xdut.xcore.z{i}" for i in STAGES}
TAIL_NET = {i: f"xdut.it{i}" for i in STAGES}
TIA_NET = "xdut.xtia.oa"

# one small-signal source per injection, all off until the run that uses it
INJECTIONS = {**{f"iz{i}": Z_NET[i] for i in STAGES}, **{f"iw{i}": W_NET[i] for i in STAGES},
              **{f"ie{i}": TAIL_NET[i] for i in STAGES}}
RUNS = {"a": "ipd", **{name: name for name in INJECTIONS}}


def saved():
    nets = ["iin", TIA_NET, "xdut.vin", "out", *Z_NET.values(), "xdut.xcore.w1", "xdut.xcore.w2",
            *TAIL_NET.values()]
    return " ".join(f"v({n})" for n in nets)


def injected_runs(env, state):
    """The ten .ac runs from one operating point: {run: plot}. Only the photodiode's run is read at
    the cutoff; the injections are read at LOW_HZ alone, so they sweep that one frequency."""
    analyses = []
    previous = "ipd"
    for run, source in RUNS.items():
        if source != previous:
            analyses += [f"alter @{previous}[acmag]=0", f"alter @{source}[acmag]=1"]
            previous = source
        sweep = SWEEP if run == "a" else f"ac lin 1 {LOW_HZ:g} {LOW_HZ:g}"
        analyses += [sweep, f"write blocks_{run}.raw {saved()}"]
    extra = "".join(f"{name} 0 {net} dc 0 ac 0\n" for name, net in INJECTIONS.items())
    output = solve(env, "blocks", state, analyses, light_ac="ac 1", extra=extra)
    return output, {run: read(env, f"blocks_{run}.raw", "ac") for run in RUNS}


def at(freqs, values, hz):
    """A complex response at one frequency, interpolated on log frequency."""
    x = numpy.log(freqs)
    return complex(numpy.interp(math.log(hz), x, values.real), numpy.interp(math.log(hz), x, values.imag))


def pole_hz(ratio, hz):
    """Frequency of the single pole that gives a response ratio's phase lag at hz."""
    lag = -math.atan2(ratio.imag, ratio.real)
    if not 0 < lag < math.pi / 2:
        raise BenchError(f"a phase of {-math.degrees(lag):.3g} degrees at {hz / 1e6:.4g} MHz is no single pole's")
    return hz / math.tan(lag)


def pole_pair(ratio, hz):
    """Frequency and Q of the pole pair 1 / (1 - (f/f0)^2 + j f / (f0 Q)) that gives a response ratio
    at hz, in magnitude and phase."""
    inverse = 1 / ratio
    if not 0 < inverse.real < 1 or inverse.imag <= 0:
        raise BenchError(f"a response of {abs(ratio):.4g} at {math.degrees(numpy.angle(ratio)):.3g} degrees at "
                         f"{hz / 1e6:.4g} MHz is no low-pass pole pair's")
    f0 = hz / math.sqrt(1 - inverse.real)
    return f0, (hz / f0) / inverse.imag


def integrator(transfer, gain, gz, hz):
    """C_z and the excess pole's frequency that make gain / ((gz + s C_z) (1 + s / w_ex)) equal a
    stage's transfer at hz in magnitude and phase."""
    omega = 2 * math.pi * hz
    inverse = gain / transfer
    real, imag = inverse.real, inverse.imag / omega
    # imag = C_z + gz u and real = gz - omega^2 C_z u, with u = 1 / w_ex: the small root
    discriminant = omega ** 4 * imag ** 2 - 4 * omega ** 2 * gz * (gz - real)
    if discriminant < 0:
        raise BenchError(f"no integrator fits the stage at {hz / 1e6:.4g} MHz")
    u = 2 * (gz - real) / (omega ** 2 * imag + math.sqrt(discriminant))
    if u <= 0:
        raise BenchError(f"the stage leads an integrator at {hz / 1e6:.4g} MHz: no excess pole fits")
    return imag - gz * u, 1 / (2 * math.pi * u)


def parameters(plots, state, fc_hz):
    """The model's parameters from the injected runs and the operating point."""
    op = state.solved

    def v(run, net, hz):
        freqs = plots[run].scale.real
        if not freqs[0] * (1 - 1e-9) <= hz <= freqs[-1] * (1 + 1e-9):
            raise BenchError(f"run {run} was not swept at {hz:g} Hz")
        return at(freqs, plots[run][f"v({net})"], hz)

    def vd(run, stage, hz):
        return v(run, P_NET[stage], hz) - v(run, "out", hz)

    found = {}

    # tia: Zt through the closed loop's pole pair at the op-amp's output, then Ro Co
    low, high = v("a", TIA_NET, LOW_HZ), v("a", TIA_NET, fc_hz)
    found["zt"] = low.real
    found["f_cl"], found["q_cl"] = pole_pair(high / low, fc_hz)
    found["f_out"] = pole_hz((v("a", "xdut.vin", fc_hz) / high) / (v("a", "xdut.vin", LOW_HZ) / low), fc_hz)
    found["r_in"] = -v("a", "iin", LOW_HZ).real
    found["vos_tia"] = op["xdut.vin"] - state.settled["vref"] - found["zt"] * state.light_ua * 1e-6
    found["vos1"] = op["out"] - op["xdut.vin"]

    share = dac_share(state.code)
    for i in STAGES:
        b, c, e = f"iz{i}", f"iw{i}", f"ie{i}"

        # transconductance and z admittance at 1 kHz
        za, zb = v("a", Z_NET[i], LOW_HZ), v(b, Z_NET[i], LOW_HZ)
        da, db = vd("a", i, LOW_HZ), vd(b, i, LOW_HZ)
        g = za / (da * zb - db * za)
        gm = -1 / (v(e, P_NET[i], LOW_HZ) + v(e, "out", LOW_HZ) - 2 * v(e, TAIL_NET[i], LOW_HZ)).real
        found[f"gm{i}"] = gm / share
        found[f"alpha{i}"] = g.real / gm
        found[f"gz{i}"] = max((g * da / za).real, 0.0)
        found[f"zq{i}"] = op[Z_NET[i]]

        # follower: gain, output resistance, level shift, and its pole on the w node
        beta = (v("a", W_NET[i], LOW_HZ) / za).real
        found[f"beta{i}"] = beta
        found[f"ro{i}"] = (v(c, W_NET[i], LOW_HZ) - beta * v(c, Z_NET[i], LOW_HZ)).real
        found[f"vsh{i}"] = op[Z_NET[i]] - op[W_NET[i]] / beta
        follower = v("a", W_NET[i], fc_hz) / v("a", Z_NET[i], fc_hz)
        found[f"cw{i}"] = (beta / follower).imag / (2 * math.pi * fc_hz * found[f"ro{i}"])

        # C_z and the excess pole from the stage's w / (v_p - v_n) at the cutoff
        transfer = v("a", W_NET[i], fc_hz) / vd("a", i, fc_hz) * (beta / follower)
        found[f"cz{i}"], found[f"f_ex{i}"] = integrator(transfer, g.real * beta, found[f"gz{i}"], fc_hz)
    # the host's ADC load sits in the bench, not in the model
    found["cw3"] -= ADC_LOAD_F

    bad = [name for name in ("zt", "r_in", "gm1", "gm2", "gm3", "alpha1", "alpha2", "alpha3", "beta1", "beta2",
                             "beta3", "ro1", "ro2", "ro3", "cz1", "cz2", "cz3")
           if not found[name] > 0]
    bad += [name for name in ("cw1", "cw2", "cw3") if found[name] < 0]
    if bad:
        raise BenchError(f"measured model parameters out of their range: {', '.join(bad)}")
    return found


def model_deck(title, found, code, vdd, temp, analyses, light=f"dc {LIGHT_UA}u ac 1"):
    """A deck of the Verilog-A model with its parameters in the transistors' fixture."""
    values = " ".join(f"{name}={value:.9g}" for name, value in sorted(found.items()))
    dut = "nchan vdd 0 iin vref out t0 t1 t2 t3 channel_model"
    circuit = fixture("dc {vdd}", "dc 1.2", light, trim_levels(code, "{vdd}"), dut)
    # the model has no bias core, so the fixture's replica of R_B goes
    lines = [line for line in circuit.replace("{vdd}", f"{vdd:g}").splitlines() if "rrep" not in line]
    return "\n".join([title, *lines, f".model channel_model tolvane_channel {values}", f".temp {temp:g}",
                      ".control", "set num_threads=1", "set filetype=ascii", f"pre_osdi {MODEL}", *analyses,
                      ".endc", ".end", ""])


def model_response(env, found, code, tag="model"):
    """.ac of the Verilog-A model in the transistors' fixture: (frequencies, out per amp)."""
    if not MODEL.exists() or MODEL.stat().st_mtime < SOURCE.stat().st_mtime:
        raise BenchError(f"{MODEL.relative_to(ROOT)} is missing or older than its source: run make model")
    env.run(tag, model_deck(f"tolvane model: code {code}", found, code, env.vdd, env.temp,
                            ["op", SWEEP, f"write {tag}.raw v(out)"]))
    plot = read(env, f"{tag}.raw", "ac")
    return plot.scale.real, plot["v(out)"]


def cutoff(freqs, response):
    try:
        return measure.cutoff_hz(freqs, response)
    except measure.MeasureError as err:
        raise BenchError(str(err)) from None


UNITS = {"zt": ("zt_kohm", 1e-3), "f_cl": ("f_cl_mhz", 1e-6), "q_cl": ("q_cl", 1.0), "f_out": ("f_out_mhz", 1e-6),
         "vos_tia": ("vos_tia_mv", 1e3), "vos1": ("vos1_mv", 1e3)}
for _i in STAGES:
    UNITS.update({f"gm{_i}": (f"gm{_i}_us", 1e6), f"alpha{_i}": (f"alpha{_i}", 1.0),
                  f"beta{_i}": (f"beta{_i}", 1.0), f"cz{_i}": (f"cz{_i}_pf", 1e12),
                  f"gz{_i}": (f"gz{_i}_ns", 1e9), f"ro{_i}": (f"ro{_i}_kohm", 1e-3),
                  f"cw{_i}": (f"cw{_i}_pf", 1e12), f"f_ex{_i}": (f"f_ex{_i}_mhz", 1e-6)})


def transistor_response(env, state):
    """.ac of the transistor channel at one settled state: (frequencies, out per amp)."""
    tag = f"code{state.code}"
    solve(env, tag, state, [SWEEP, f"write {tag}_ac.raw v(out)"], light_ac="ac 1")
    plot = read(env, f"{tag}_ac.raw", "ac")
    return plot.scale.real, plot["v(out)"]


def main():
    env = Environment()
    states = settle(env, "settle", [State(CODE, light) for light in LEVELS_UA])
    # each checked code at DC from the seed, its own sweep
    ends = settle(env, "settle_codes", [State(code, LIGHT_UA) for code in CHECK_CODES])
    states += ends
    state = states[LEVELS_UA.index(LIGHT_UA)]
    _, plots = injected_runs(env, state)
    freqs = plots["a"].scale.real
    fc_transistors = cutoff(freqs, plots["a"]["v(out)"])
    found = parameters(plots, state, fc_transistors)
    (env.folder / "model_parameters.txt").write_text(
        "".join(f"{name} = {value:.9g}\n" for name, value in sorted(found.items())))
    fc_model = cutoff(*model_response(env, found, CODE))
    errors = {CODE: 100 * (fc_model / fc_transistors - 1)}
    print(f"model: code {CODE}, {LIGHT_UA} uA: cutoff {fc_model / 1e6:.4f} MHz (model), "
          f"{fc_transistors / 1e6:.4f} MHz (transistors)", file=sys.stderr)
    for checked in ends:
        transistors = cutoff(*transistor_response(env, checked))
        model = cutoff(*model_response(env, found, checked.code, tag=f"model_code{checked.code}"))
        errors[checked.code] = 100 * (model / transistors - 1)
        print(f"model: code {checked.code}, {LIGHT_UA} uA: cutoff {model / 1e6:.4f} MHz (model), "
              f"{transistors / 1e6:.4f} MHz (transistors)", file=sys.stderr)

    if not report("model", states):
        return 0
    for name, value in sorted(found.items()):
        if name in UNITS:
            label, scale = UNITS[name]
            print(f"{label} = {value * scale:.5g}")
    # the three tails are equal copies of the DAC's output; the Butterworth shape needs them so
    mean = sum(found[f"gm{i}"] for i in STAGES) / len(STAGES)
    print(f"gm_match_pct = {max(abs(found[f'gm{i}'] / mean - 1) for i in STAGES) * 100:.4g}")
    print(f"fc_model_mhz = {fc_model / 1e6:.5g}")
    print(f"fc_transistors_mhz = {fc_transistors / 1e6:.5g}")
    for code, error in sorted(errors.items()):
        print(f"fc_err_code{code}_pct = {error:.4g}")
    print(f"fc_err_pct = {measure.farthest(list(errors.values()), 0.0):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main_guard("model", main))
