"""Trim bench: the code chosen at 27 C, then the channel's .ac at the run's temperature."""

import math
import sys

from tolvane import measure

from .harness import BenchError, Environment, State, main_guard, read, report, settle, solve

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


def figures(freqs, out, vin):
    try:
        return (measure.cutoff_hz(freqs, out), measure.gain_error_db(freqs, out, 1.0e6),
                measure.attenuation_db(freqs, out, STOP_HZ), measure.attenuation_db(freqs, out / vin, STOP_HZ))
    except measure.MeasureError as err:
        raise BenchError(str(err)) from None


def search_code(env, temp=27, searched=None):
    """The code whose cutoff at 75 uA lies nearest 2.0 MHz (in ratio) at temp; each state run is
    appended to searched as (state, cutoff in Hz)."""
    cutoffs = {}

    def run(codes, tag):
        states = settle(env, tag, [State(c, SEARCH_UA) for c in codes], temp=temp)
        for state in states:
            freqs, out, vin = respond(env, f"{tag}_code{state.code}", state, temp=temp)
            cutoffs[state.code] = figures(freqs, out, vin)[0]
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


def main():
    env = Environment()
    searched = []
    code = search_code(env, temp=27, searched=searched)

    # chosen and nominal code at the run's temperature, dark to full scale
    codes = [code] if code == NOMINAL_CODE else [code, NOMINAL_CODE]
    states = settle(env, "levels", [State(c, level) for c in codes for level in LEVELS_UA])
    fc, untrimmed, atten, atten_filter, gain_err = [], [], [], [], []
    for state in states:
        f, g, a, af = figures(*respond(env, f"code{state.code}_{state.light_ua:g}", state))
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
    if not report("trim", everything):
        return 0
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
