"""Trim bench: the code chosen at 27 C, then the channel's .ac at the run's temperature.

Where ngspice finds no operating point for a state (the npn13G2 model from about 103 C with hbt_typ
and hbt_wcs, and some states at ss on the drawn blocks), that state's response comes from a
transient with small photocurrent tones instead: one transient per code, its levels in turn, each
read over a whole 10 us window; in the code search, one transient a state.

`python3 -m benches.trim --validate`, in signoff's environment, runs both methods on every state and
fails when the tones differ from .ac by more than 0.5 % in cutoff, 0.05 dB at 1 MHz or 1 dB at
20 MHz. Run at tt 100 C and ss 27 C (codes 7, 8 and 7, 13; 0, 75 and 150 uA): within 0.13 % in
cutoff (the tones lower), 0.006 dB at 1 MHz and 0.09 dB at 20 MHz (the tones more attenuated). At ss
100 C ngspice found no operating point either."""

import math
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy

from tolvane import measure
from tolvane.spice import SpiceOutputError

from .harness import (BIAS_NETS, CHECKED_NETS, FIRST_END_US, RAMP_US, BenchError, Environment, State,
                      fixture, main_guard, no_operating_point, read, report, settle, solve, staircase,
                      trim_levels)

LEVELS_UA = (0, 75, 150)
SEARCH_UA = 75
NOMINAL_CODE = 7
TARGET_HZ = 2.0e6
STOP_HZ = 20e6
SWEEP = "ac dec 40 1k 100meg"

# tail current of a code, in units of the bias core's I0
DAC_FIXED = 0.692
DAC_UNIT = 0.044


def dac_share(code):
    return DAC_FIXED + DAC_UNIT * code


def respond(env, tag, state, temp=None):
    """.ac of one settled state: (out, vin) per amp of photocurrent, and the frequencies."""
    analyses = [SWEEP, f"write {tag}_ac.raw v(out) v(xdut.vin)"]
    solve(env, tag, state, analyses, temp=temp, light_ac="ac 1")
    plot = read(env, f"{tag}_ac.raw", "ac")
    return plot.scale.real, plot["v(out)"], plot["v(xdut.vin)"]



# tones, each a whole number of periods in the window; 100 kHz apart across the cutoff
WINDOW_US = 10.0
TONE_SETTLE_US = 5.0
REFERENCE_HZ = 0.1e6
BAND_HZ = tuple(1.0e6 + 0.1e6 * k for k in range(21))
TONE_UA = 0.2
# 20 MHz at 3 uA: about 1.4 mV at VDBA1's input, 6 uV at out
STOP_UA = 3.0
# no tone here: the transient's floor beside 20 MHz
EMPTY_HZ = (19.3e6, 19.6e6, 20.4e6, 20.7e6)
FLOOR_MARGIN_DB = 20.0
# against .ac, gear read 20 MHz 0.3 dB low at a 2 ns step, under 0.1 dB at 1 ns
TONE_STEP_NS = 1
TONE_NETS = tuple(dict.fromkeys(["vref", *CHECKED_NETS.values(), *BIAS_NETS]))


def figures(freqs, out, vin):
    try:
        return (measure.cutoff_hz(freqs, out), measure.gain_error_db(freqs, out, 1.0e6),
                measure.attenuation_db(freqs, out, STOP_HZ), measure.attenuation_db(freqs, out / vin, STOP_HZ))
    except measure.MeasureError as err:
        raise BenchError(str(err)) from None


def tones():
    """(frequency, amplitude in uA, phase in degrees) of every tone; Schroeder phases keep the sum's
    peak low."""
    small = (REFERENCE_HZ,) + BAND_HZ
    count = len(small)
    table = [(f, TONE_UA, -180.0 * k * (k - 1) / count % 360) for k, f in enumerate(small, 1)]
    return table + [(STOP_HZ, STOP_UA, 0.0)]


def tone_windows(states):
    """(start, stop) in us of each state's window; the light steps at each window's stop."""
    first = FIRST_END_US + WINDOW_US
    stops = [first + (TONE_SETTLE_US + WINDOW_US) * i for i in range(len(states))]
    return [(stop - WINDOW_US, stop) for stop in stops]


def tone_response(env, tag, states, temp=None):
    """Supply ramp, then each state in turn under the tones: the response of each state as
    (frequencies, out, vin) per amp, and its settled nets as window means."""
    windows = tone_windows(states)
    stops = [stop for _, stop in windows]
    bits = [trim_levels(s.code, "{vdd}") for s in states]
    trim = [staircase([b[bit] for b in bits], stops) for bit in range(4)]
    light = staircase([f"{s.light_ua:g}u" for s in states], stops, start="0")
    circuit = fixture(f"pwl(0 0 {RAMP_US:g}u {{vdd}})", f"pwl(0 0 {RAMP_US:g}u 1.2)", light, trim)
    table = tones()
    circuit += "".join(f"itone{i} iin 0 sin(0 {a:g}u {f:g} 0 0 {p:.4f})\n" for i, (f, a, p) in enumerate(table))
    saved = " ".join(f"v({n})" for n in TONE_NETS)
    control = [f"save {saved}", f"tran {TONE_STEP_NS:g}n {stops[-1]:g}u 0 {TONE_STEP_NS:g}n uic",
               f"linearize {saved}", f"write {tag}.raw {saved}"]
    title = "tolvane trim tones: " + "; ".join(map(repr, states))
    env.run(tag, env.deck(title, circuit, control, temp=temp))
    plot = read(env, f"{tag}.raw", "transient")
    time = plot.scale
    freqs = numpy.array([f for f, _, _ in table])
    # photocurrent phasor of each tone: a sin(wt + p) is a e^(j(p - 90 deg))
    current = numpy.array([a * 1e-6 * numpy.exp(1j * math.radians(p - 90)) for _, a, p in table])
    responses = []
    try:
        traces = {net: plot[f"v({net})"] for net in TONE_NETS}
        for state, (start, stop) in zip(states, windows):
            start, stop = start * 1e-6, stop * 1e-6
            state.settled = {net: measure.window_mean(time, traces[net], start, stop, WINDOW_US * 1e-6)
                             for net in TONE_NETS}
            out = measure.tone_phasors(time, traces["out"], start, stop, list(freqs) + list(EMPTY_HZ))
            vin = measure.tone_phasors(time, traces["xdut.vin"], start, stop, freqs)
            floor = max(abs(out[len(freqs):]))
            out = out[:len(freqs)]
            margin = 20 * math.log10(abs(out[-1]) / floor) if floor > 0 else math.inf
            # one write: two transients run side by side
            sys.stderr.write(f"trim: tones, {state!r}: 20 MHz at out {abs(out[-1]) * 1e6:.3g} uV, "
                             f"{margin:.1f} dB above the floor beside it\n")
            if margin < FLOOR_MARGIN_DB:
                raise BenchError(f"{tag}, {state!r}: the 20 MHz tone at out is only {margin:.1f} dB above "
                                 f"the transient's floor; at least {FLOOR_MARGIN_DB:g} dB")
            responses.append((freqs, out / current, vin / current))
    except (measure.MeasureError, SpiceOutputError) as err:
        raise BenchError(f"{tag}: {err}") from None
    return responses


def tone_figures(freqs, out, vin):
    """figures() on the tones: the cutoff inside the band, 20 MHz against the reference tone."""
    band = freqs < STOP_HZ
    ends = numpy.array([0, len(freqs) - 1])
    try:
        fc = measure.cutoff_hz(freqs[band], out[band])
        if fc < BAND_HZ[0]:
            raise BenchError(f"the tones put the cutoff at {fc / 1e6:.3f} MHz, below their band")
        return (fc, measure.gain_error_db(freqs[band], out[band], 1.0e6),
                measure.attenuation_db(freqs[ends], out[ends], STOP_HZ),
                measure.attenuation_db(freqs[ends], (out / vin)[ends], STOP_HZ))
    except measure.MeasureError as err:
        raise BenchError(str(err)) from None


def search_code(env, temp=27, searched=None):
    """The code whose cutoff at 75 uA lies nearest 2.0 MHz (in ratio) at temp; each state run is
    appended to searched as (state, cutoff in Hz)."""
    cutoffs = {}

    def run(codes, tag):
        states = settle(env, tag, [State(c, SEARCH_UA) for c in codes], temp=temp)
        for state in states:
            name = f"{tag}_code{state.code}"
            try:
                cutoffs[state.code] = figures(*respond(env, name, state, temp=temp))[0]
            except BenchError:
                if not no_operating_point(env, name):
                    raise
                [response] = tone_response(env, f"{name}_tones", [state], temp=temp)
                cutoffs[state.code] = tone_figures(*response)[0]
                print(f"trim: search at {temp:g} C, {state!r}: no operating point by Newton, cutoff from "
                      f"tones", file=sys.stderr)
            if searched is not None:
                searched.append((state, cutoffs[state.code]))

    # predict from gm's share of the code, then walk to the nearest of the neighbours
    run([NOMINAL_CODE], "search")
    share = dac_share(NOMINAL_CODE) * TARGET_HZ / cutoffs[NOMINAL_CODE]
    code = min(15, max(0, round((share - DAC_FIXED) / DAC_UNIT)))
    for step in range(4):
        missing = [c for c in (code - 1, code, code + 1) if 0 <= c <= 15 and c not in cutoffs]
        if missing:
            run(missing, f"search{step}")
        best = min((c for c in (code - 1, code, code + 1) if 0 <= c <= 15),
                   key=lambda c: abs(math.log(cutoffs[c] / TARGET_HZ)))
        if best == code:
            return code
        code = best
    raise BenchError(f"the code search did not settle; cutoffs by code: {cutoffs}")


def measure_states(env, states, validate=False):
    """Figures of each state at the run's temperature and the method that gave them: .ac, or tones
    where ngspice finds no operating point; with validate, both wherever .ac works."""
    def attempt(state):
        tag = f"code{state.code}_{state.light_ua:g}"
        try:
            return figures(*respond(env, tag, state))
        except BenchError:
            if validate or not no_operating_point(env, tag):
                raise
            return None

    # two ngspice runs at a time
    with ThreadPoolExecutor(max_workers=2) as pool:
        attempts = list(pool.map(attempt, states))
    results = {s: a for s, a in zip(states, attempts) if a is not None}
    methods = {s: ".ac" for s in results}
    toned = list(states) if validate else [s for s in states if s not in results]
    codes = sorted({s.code for s in toned})
    groups = [[s for s in toned if s.code == c] for c in codes]
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = [pool.submit(tone_response, env, f"tones_code{c}", group) for c, group in zip(codes, groups)]
        responses = [run.result() for run in runs]
    toned_results = {}
    for group, response in zip(groups, responses):
        for state, (freqs, out, vin) in zip(group, response):
            toned_results[state] = tone_figures(freqs, out, vin)
            methods.setdefault(state, "tones")
    if validate:
        return results, toned_results
    results.update(toned_results)
    return results, methods


# tones against .ac where both work
AGREE = {"fc": ("relative", 0.005), "gain_err": ("dB", 0.05), "atten": ("dB", 1.0), "atten_filter": ("dB", 1.0)}


def validate(env, states):
    """Both methods on every state; False when any figure differs by more than AGREE."""
    by_ac, by_tones = measure_states(env, states, validate=True)
    good = True
    for state in states:
        for (name, (kind, limit)), ac, tone in zip(AGREE.items(), by_ac[state], by_tones[state]):
            diff = tone / ac - 1 if kind == "relative" else tone - ac
            good &= abs(diff) <= limit
            print(f"trim: validate {state!r} {name}: .ac {ac:.6g}, tones {tone:.6g}, difference "
                  f"{diff * 100 if kind == 'relative' else diff:+.4g} {'%' if kind == 'relative' else 'dB'}",
                  file=sys.stderr)
    print(f"tones_agree = {int(good)}")
    return good


def main():
    env = Environment()
    searched = []
    code = search_code(env, temp=27, searched=searched)

    # chosen and nominal code at the run's temperature, dark to full scale
    codes = [code] if code == NOMINAL_CODE else [code, NOMINAL_CODE]
    states = settle(env, "levels", [State(c, level) for c in codes for level in LEVELS_UA])
    if "--validate" in sys.argv[1:]:
        return 0 if validate(env, states) else 1
    results, methods = measure_states(env, states)
    fc, untrimmed, atten, atten_filter, gain_err = [], [], [], [], []
    for state in states:
        f, g, a, af = results[state]
        print(f"trim: {state!r} at {env.temp:g} C by {methods[state]}: fc {f / 1e6:.4f} MHz, 1 MHz "
              f"{g:+.4f} dB, 20 MHz {a:.2f} dB", file=sys.stderr)
        if state.code == NOMINAL_CODE:
            untrimmed.append(f)
        if state.code == code:
            fc.append(f)
            gain_err.append(g)
            atten.append(a)
            atten_filter.append(af)

    everything = [s for s, _ in searched] + states
    for state, cutoff in searched:
        print(f"trim: search at 27 C, {state!r}: fc {cutoff / 1e6:.4f} MHz", file=sys.stderr)
    # a tone state's bias comes from its own transient
    toned = [s for s in states if methods[s] == "tones"]
    for state in toned:
        print(f"trim: {state!r}: bias {state.ib_ua:.4g} uA in its tone transient", file=sys.stderr)
    if not report("trim", everything):
        return 0
    print(f"tone_states = {len(toned)}")
    print(f"code = {code}")
    print(f"fc_search_mhz = {dict((s.code, f) for s, f in searched)[code] / 1e6:.5f}")
    print(f"fc_mhz = {measure.farthest(fc, TARGET_HZ) / 1e6:.5f}")
    print(f"fc_untrimmed_mhz = {measure.farthest(untrimmed, TARGET_HZ) / 1e6:.5f}")
    print(f"atten_20mhz_db = {min(atten):.3f}")
    print(f"filter_atten_20mhz_db = {min(atten_filter):.3f}")
    print(f"gain_1mhz_err_db = {measure.farthest(gain_err, 0.0):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main_guard("trim", main))
