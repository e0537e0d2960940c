"""Records of the Verilog-A channel model at tt, ss and ff, from the parameters that the model bench
wrote at each corner: trim code sweep, response at the model's own trim choice, a long pseudo-random
NRZ pattern, and photocurrent steps.

    python3 -m studies.model_records RECORDS DOCS

RECORDS holds the bench runs model_<corner> (signoff sim ... model --out RECORDS/model_<corner>) and
tree_<corner>.txt (the commit each ran on); the decks and raw files go to RECORDS/model_records, the
tables to RECORDS/model_records.md, the plots to DOCS. Exit 1 when a corner has no parameters, when a
bench run withheld its figures, or when a simulation or a measurement fails."""

import math
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy  # noqa: E402

from benches.harness import ROOT, trim_levels  # noqa: E402
from benches.model import MODEL, model_deck  # noqa: E402
from tolvane import measure  # noqa: E402
from tolvane.spice import SpiceOutputError, read_plot  # noqa: E402

CORNERS = ("tt", "ss", "ff")
LIMITS = ROOT / "signoff" / "tolvane.limits.toml"
GENERATOR = "studies/model_records.py"
NGSPICE_AT_ONCE = 3

LIGHT_UA = 75.0
CODES = range(16)
TARGET_HZ = 2.0e6
BAND_MHZ = (1.84, 2.16)
SWEEP = "ac dec 100 1k 100meg"
PLOT_FROM_HZ = 10e3
GAIN_AT_HZ = 1.0e6
STOP_HZ = 20e6
# the transistor trim bench's choice at 27 C on the extractions (clean-clone run of 277b386, C1 of
# 33 units), for comparison only
TRANSISTOR_CODES = {"tt": 8, "ss": 14, "ff": 3}

# pattern: 40 Mb/s NRZ, so that 1010 is the channel bench's 20 MHz square
SEED = 20261223
BITS = 10_000
BIT_S = 25e-9
EDGE_S = 1e-9
HIGH_UA, LOW_UA = LIGHT_UA + 50, LIGHT_UA - 50
PREAMBLE_S = 1e-6
SETTLE_BITS = 200
WINDOWS = 10
PATTERN_STEP_S = 0.5e-9

# steps the monitor loop sees
STEP_UA = (LIGHT_UA, 100.0)
STEP_AT_S = (2e-6, 12e-6)
STEP_END_S = 22e-6
STEP_STEP_S = 1e-9
FINAL_S = 1e-6


class RecordError(Exception):
    pass


def corners_of_limits():
    with open(LIMITS, "rb") as handle:
        found = {c["name"]: c for c in tomllib.load(handle)["corner"]}
    missing = [c for c in CORNERS if c not in found]
    if missing:
        raise RecordError(f"{LIMITS.relative_to(ROOT)} has no corner {', '.join(missing)}")
    return {c: (float(found[c]["vdd"]), float(found[c]["temp"])) for c in CORNERS}


class Corner:
    """One corner's bench run: its parameters, its verdict and the tree it ran on."""

    def __init__(self, records, name, vdd, temp):
        self.name, self.vdd, self.temp = name, vdd, temp
        run = records / f"model_{name}"
        found = sorted(run.rglob("model_parameters.txt"))
        if len(found) != 1:
            raise RecordError(f"{name}: {len(found)} model_parameters.txt under {run}, one expected")
        self.parameters_file = found[0]
        self.parameters = {}
        for number, line in enumerate(found[0].read_text().splitlines(), 1):
            match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
            if not match:
                raise RecordError(f"{found[0]}:{number}: not 'name = value': {line!r}")
            self.parameters[match.group(1)] = float(match.group(2))
        if "zt" not in self.parameters:
            raise RecordError(f"{found[0]}: no zt")
        log = found[0].parent / "command.log"
        text = log.read_text() if log.exists() else ""
        error = re.search(r"(?m)^fc_err_pct\s*=\s*(\S+)", text)
        self.bench_err_pct = float(error.group(1)) if error else None
        withheld = [line for line in text.splitlines() if "withheld" in line]
        self.bench_note = withheld[-1] if withheld else ("" if error else f"no fc_err_pct in {log}")
        tree = records / f"tree_{name}.txt"
        if not tree.exists():
            raise RecordError(f"{tree} is missing: the commit of the bench run is unknown")
        lines = tree.read_text().split()
        if not lines:
            raise RecordError(f"{tree} is empty: the commit of the bench run is unknown")
        self.commit = lines[0][:7]
        self.dirty = lines[1:]
        self.folder = records / "model_records" / name
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text("set num_threads=1\n")

    @property
    def tree(self):
        return self.commit + (" with uncommitted changes in " + ", ".join(self.dirty) if self.dirty else "")

    def deck(self, title, code, analyses, light="dc 75u ac 1", include=None):
        text = model_deck(f"tolvane model records, {self.name}: {title}", self.parameters, code, self.vdd,
                          self.temp, analyses, light)
        if include:
            text = "\n".join(f".include {include}" if line.startswith("ipd ") else line
                              for line in text.splitlines())
        return text

    def run(self, name, text):
        (self.folder / f"{name}.sp").write_text(text)
        log = self.folder / f"{name}.log"
        with open(log, "w") as handle:
            result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=self.folder, stdout=handle,
                                    stderr=subprocess.STDOUT)
        output = log.read_text()
        if result.returncode != 0 or re.search(r"(?im)^\s*error|simulation\(s\) aborted|no such vector", output):
            raise RecordError(f"{self.name}: ngspice failed on {name}.sp; see {log}")

    def plot(self, name, kind):
        try:
            return read_plot(self.folder / name, kind)
        except SpiceOutputError as err:
            raise RecordError(f"{self.name}: {err}") from None


def trim_sweep(corner):
    """.ac at every code: {code: (freqs, out per amp)}."""
    analyses = []
    for code in CODES:
        analyses += [f"alter @vt{bit}[dc] = {level}" for bit, level in enumerate(trim_levels(code, f"{corner.vdd:g}"))]
        analyses += [SWEEP, f"write sweep_code{code}.raw v(out)"]
    corner.run("sweep", corner.deck("trim code sweep, .ac at 75 uA", 0, analyses))
    responses = {}
    for code in CODES:
        plot = corner.plot(f"sweep_code{code}.raw", "ac")
        responses[code] = (plot.scale.real, plot["v(out)"])
    return responses


def low_delay(freqs, response):
    """Group delay at the lowest two frequencies of a sweep."""
    phase = numpy.unwrap(numpy.angle(response))
    return -(phase[1] - phase[0]) / (2 * math.pi * (freqs[1] - freqs[0]))


def pattern_bits():
    return numpy.random.default_rng(SEED).integers(0, 2, BITS)


def longest_run(bits):
    edges = numpy.flatnonzero(numpy.diff(bits)) + 1
    bounds = numpy.concatenate(([0], edges, [len(bits)]))
    return int(numpy.diff(bounds).max())


def pattern_points(bits):
    """Photocurrent of the pattern as PWL points (s, A): the preamble at the mean level, then each bit,
    every change a 1 ns ramp from the bit's start."""
    level = {1: HIGH_UA * 1e-6, 0: LOW_UA * 1e-6}
    points = [(0.0, LIGHT_UA * 1e-6)]
    previous = LIGHT_UA * 1e-6
    for k, bit in enumerate(bits):
        start = PREAMBLE_S + k * BIT_S
        if level[bit] != previous:
            points += [(start, previous), (start + EDGE_S, level[bit])]
            previous = level[bit]
    points.append((PREAMBLE_S + len(bits) * BIT_S, previous))
    return numpy.array(points)


def pattern_run(corner, code, bits, delay_s):
    points = pattern_points(bits)
    with open(corner.folder / "pattern.inc", "w") as handle:
        handle.write(f"* photocurrent: {BITS} NRZ bits, numpy default_rng({SEED}), written by {GENERATOR}\n")
        handle.write("ipd iin 0 pwl(\n")
        handle.writelines(f"+ {t:.6e} {i:.6e}\n" for t, i in points)
        handle.write("+ )\n")
    stop = points[-1, 0]
    steps = round(stop / PATTERN_STEP_S)
    analyses = ["save v(out) v(vref)", f"tran {PATTERN_STEP_S:g} {steps * PATTERN_STEP_S:.9g} 0 {PATTERN_STEP_S:g}",
                "write pattern.raw v(out) v(vref)"]
    corner.run("pattern", corner.deck(f"{BITS}-bit NRZ pattern, code {code}", code, analyses,
                                      include="pattern.inc"))
    plot = corner.plot("pattern.raw", "tran")
    t, out, vref = plot.scale.real, plot["v(out)"].real, plot["v(vref)"].real
    zt = corner.parameters["zt"]
    start = PREAMBLE_S + SETTLE_BITS * BIT_S
    stop = PREAMBLE_S + BITS * BIT_S
    edges = numpy.linspace(start, stop, WINDOWS + 1)

    def error(a, b):
        # the photocurrent's mean over the same window taken a group delay earlier
        mean_i = measure.window_mean(points[:, 0], points[:, 1], a - delay_s, b - delay_s)
        target = measure.window_mean(t, vref, a, b) + zt * mean_i
        return measure.window_mean(t, out, a, b, period=BIT_S) - target

    low, high = measure.window_extremes(t, out, start, stop)
    windows = [error(a, b) for a, b in zip(edges, edges[1:])]
    return {"dc_err_mv": 1e3 * error(start, stop), "window_err_mv": 1e3 * measure.farthest(windows, 0.0),
            "ripple_mvpp": 1e3 * (high - low), "mean_ua": 1e6 * measure.window_mean(points[:, 0], points[:, 1],
                                                                                    start, stop)}


def step_points():
    low, high = (i * 1e-6 for i in STEP_UA)
    up, down = STEP_AT_S
    return [(0.0, low), (up, low), (up + EDGE_S, high), (down, high), (down + EDGE_S, low), (STEP_END_S, low)]


def crossing(t, y, start, level, rising):
    """First time after start at which y reaches level, interpolated."""
    index = numpy.flatnonzero((t >= start) & ((y >= level) if rising else (y <= level)))
    if not len(index):
        raise RecordError(f"the step response never reaches {level:.6g} V")
    k = index[0]
    return t[k - 1] + (level - y[k - 1]) * (t[k] - t[k - 1]) / (y[k] - y[k - 1])


def step_run(corner, code):
    light = "pwl(" + " ".join(f"{t:.6e} {i:.6e}" for t, i in step_points()) + ")"
    steps = round(STEP_END_S / STEP_STEP_S)
    analyses = ["save v(out)", f"tran {STEP_STEP_S:g} {steps * STEP_STEP_S:.9g} 0 {STEP_STEP_S:g}",
                "write step.raw v(out)"]
    corner.run("step", corner.deck(f"photocurrent steps {STEP_UA[0]:g} -> {STEP_UA[1]:g} -> {STEP_UA[0]:g} uA, "
                                   f"code {code}", code, analyses, light=light))
    plot = corner.plot("step.raw", "tran")
    t, out = plot.scale.real, plot["v(out)"].real
    found = {}
    ends = (STEP_AT_S[1], STEP_END_S)
    for name, at, end in zip(("up", "down"), STEP_AT_S, ends):
        before = measure.window_mean(t, out, at - FINAL_S, at)
        final = measure.window_mean(t, out, end - FINAL_S, end)
        size = final - before
        rising = size > 0
        low, high = measure.window_extremes(t, out, at, end)
        peak = high if rising else low
        found[name] = {
            "step_mv": 1e3 * size,
            "overshoot_pct": 100 * max((peak - final) / size, 0.0),
            "rise_ns": 1e9 * (crossing(t, out, at, before + 0.9 * size, rising)
                              - crossing(t, out, at, before + 0.1 * size, rising)),
            "settle_1pct_ns": 1e9 * measure.settle_time(t, out, at, end, final, 0.01 * abs(size)),
            "settle_01pct_ns": 1e9 * measure.settle_time(t, out, at, end, final, 0.001 * abs(size)),
            "trace": (t[(t >= at) & (t <= at + 3e-6)] - at, (out[(t >= at) & (t <= at + 3e-6)] - before) / size),
        }
    return found


def record(corner):
    """Every record of one corner."""
    sweep = trim_sweep(corner)
    cutoffs = {code: measure.cutoff_hz(*sweep[code]) for code in CODES}
    code = min(CODES, key=lambda c: abs(cutoffs[c] - TARGET_HZ))
    freqs, out = sweep[code]
    delay = low_delay(freqs, out)
    response = {"fc_mhz": cutoffs[code] / 1e6, "gain_1mhz_db": measure.gain_at_db(freqs, out, GAIN_AT_HZ),
                "gain_1mhz_err_db": measure.gain_error_db(freqs, out, GAIN_AT_HZ),
                "atten_20mhz_db": measure.attenuation_db(freqs, out, STOP_HZ), "delay_ns": 1e9 * delay}
    pattern = pattern_run(corner, code, pattern_bits(), delay)
    steps = step_run(corner, code)
    return {"cutoffs": cutoffs, "code": code, "sweep": sweep, "response": response, "pattern": pattern,
            "steps": steps}


def footer(figure, corners):
    trees = {c.commit + ("+" if c.dirty else "") for c in corners}
    runs = ", ".join(sorted(trees)) if len(trees) == 1 else ", ".join(
        f"{c.name} {c.commit}{'+' if c.dirty else ''}" for c in corners)
    figure.text(0.01, 0.01, f"{GENERATOR}; Verilog-A model with the model bench's parameters "
                f"({', '.join(c.name for c in corners)}, commit {runs})", fontsize=6, color="0.4")


COLOURS = {"tt": "black", "ss": "tab:blue", "ff": "tab:red"}


def plot_trim(results, corners, path):
    figure, axes = plt.subplots(figsize=(6, 3.8), dpi=100)
    axes.axhspan(*BAND_MHZ, color="0.9", zorder=0, label="cutoff_trimmed, 1.84 to 2.16 MHz")
    for c in corners:
        r = results[c.name]
        axes.plot(list(CODES), [r["cutoffs"][k] / 1e6 for k in CODES], "o-", ms=3, lw=1, color=COLOURS[c.name],
                  label=f"{c.name}, trim choice {r['code']}")
        axes.plot([r["code"]], [r["cutoffs"][r["code"]] / 1e6], "s", ms=8, mfc="none", color=COLOURS[c.name])
    axes.axhline(TARGET_HZ / 1e6, color="0.5", lw=0.6, ls="--")
    axes.set_xlabel("trim code")
    axes.set_ylabel("cutoff, -3 dB (MHz)")
    axes.set_xticks(list(CODES))
    axes.set_title("Model cutoff against trim code, 75 uA, at each corner's temperature", fontsize=9)
    axes.grid(True, lw=0.3)
    axes.legend(fontsize=7, loc="upper left")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    footer(figure, corners)
    figure.savefig(path)
    plt.close(figure)


def plot_response(results, corners, path):
    figure, axes = plt.subplots(figsize=(6, 3.8), dpi=100)
    for c in corners:
        r = results[c.name]
        freqs, out = r["sweep"][r["code"]]
        keep = freqs >= PLOT_FROM_HZ * (1 - 1e-9)
        gain = measure.gain_db(out) - measure.gain_db(out)[0]
        axes.semilogx(freqs[keep], gain[keep], lw=1, color=COLOURS[c.name], label=f"{c.name}, code {r['code']}")
    axes.axvline(STOP_HZ, color="0.5", lw=0.6, ls="--", label="20 MHz")
    axes.axhline(-3.01, color="0.5", lw=0.6, ls=":", label="-3 dB")
    axes.set_xlim(PLOT_FROM_HZ, 100e6)
    axes.set_ylim(-120, 5)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("gain relative to DC (dB)")
    axes.set_title("Model response, photocurrent to out, at each corner's trim choice (no feedthrough path)",
                   fontsize=8)
    axes.grid(True, which="both", lw=0.3)
    axes.legend(fontsize=7, loc="lower left")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    footer(figure, corners)
    figure.savefig(path)
    plt.close(figure)


def plot_step(results, corners, path):
    figure, axes = plt.subplots(figsize=(6, 3.8), dpi=100)
    for c in corners:
        steps = results[c.name]["steps"]
        for name, style in (("up", "-"), ("down", "--")):
            t, y = steps[name]["trace"]
            axes.plot(1e6 * t, y, style, lw=1, color=COLOURS[c.name],
                      label=f"{c.name}, {'75 -> 100' if name == 'up' else '100 -> 75'} uA")
    axes.axhspan(0.99, 1.01, color="0.9", zorder=0)
    axes.set_xlim(0, 3)
    axes.set_xlabel("time from the step (us)")
    axes.set_ylabel("out, share of the step")
    axes.set_title("Model step response at each corner's trim choice (band: 1 % of the step)", fontsize=9)
    axes.grid(True, lw=0.3)
    axes.legend(fontsize=7, loc="lower right", ncol=2)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    footer(figure, corners)
    figure.savefig(path)
    plt.close(figure)


def tables(results, corners, bits):
    lines = [f"# Model records (generated by {GENERATOR})", ""]
    lines += ["Every figure below comes from the Verilog-A channel model (models/tolvane_channel.va) with the "
              "parameters that the model bench wrote at the corner.", ""]
    lines += ["| Corner | vdd | temp | Bench run on | Bench fc_err_pct | Bench note |", "|---|---|---|---|---|---|"]
    for c in corners:
        err = "none (withheld)" if c.bench_err_pct is None else f"{c.bench_err_pct:.4g}"
        lines.append(f"| {c.name} | {c.vdd:g} V | {c.temp:g} C | {c.tree} | {err} | {c.bench_note} |")
    lines += ["", "## Parameters", "", "| Parameter | " + " | ".join(c.name for c in corners) + " |",
              "|---|" + "---|" * len(corners)]
    for name in sorted(corners[0].parameters):
        lines.append(f"| {name} | " + " | ".join(f"{c.parameters.get(name, float('nan')):.6g}" for c in corners)
                     + " |")
    lines += ["", "## Cutoff against trim code (MHz)", "", "| Code | " + " | ".join(c.name for c in corners) + " |",
              "|---|" + "---|" * len(corners)]
    for code in CODES:
        lines.append(f"| {code} | " + " | ".join(
            f"{results[c.name]['cutoffs'][code] / 1e6:.4f}" + (" *" if results[c.name]["code"] == code else "")
            for c in corners) + " |")
    lines += ["", "\\* the code nearest 2.0 MHz.", "", "## Response at the trim choice", "",
              "| Corner | Code | Transistor code (27 C, CI) | Cutoff | Gain at 1 MHz | Error to ideal | "
              "Attenuation at 20 MHz | Group delay at 1 kHz |", "|---|---|---|---|---|---|---|---|"]
    for c in corners:
        r = results[c.name]
        x = r["response"]
        lines.append(f"| {c.name} | {r['code']} | {TRANSISTOR_CODES[c.name]} | {x['fc_mhz']:.4f} MHz | "
                     f"{x['gain_1mhz_db']:.3f} dB | {x['gain_1mhz_err_db']:+.3f} dB | {x['atten_20mhz_db']:.1f} dB | "
                     f"{x['delay_ns']:.1f} ns |")
    ones = int(bits.sum())
    lines += ["", f"## Pattern: {BITS} bits, numpy default_rng({SEED}), {ones} ones, longest run {longest_run(bits)}",
              "", f"Settled record: bits {SETTLE_BITS} to {BITS}; DC error against vref + zt x mean photocurrent "
              f"(the photocurrent's mean over the same window a group delay earlier); worst of {WINDOWS} equal "
              "windows beside it.", "",
              "| Corner | Code | Mean photocurrent | DC error | Worst window | Ripple |", "|---|---|---|---|---|---|"]
    for c in corners:
        r = results[c.name]
        p = r["pattern"]
        lines.append(f"| {c.name} | {r['code']} | {p['mean_ua']:.3f} uA | {p['dc_err_mv']:+.4f} mV | "
                     f"{p['window_err_mv']:+.4f} mV | {p['ripple_mvpp']:.1f} mVpp |")
    lines += ["", "## Steps", "", "| Corner | Code | Step | Size | Overshoot | Rise 10-90 % | Settle 1 % | "
              "Settle 0.1 % |", "|---|---|---|---|---|---|---|---|"]
    for c in corners:
        r = results[c.name]
        for name, label in (("up", "75 -> 100 uA"), ("down", "100 -> 75 uA")):
            s = r["steps"][name]
            lines.append(f"| {c.name} | {r['code']} | {label} | {s['step_mv']:+.2f} mV | {s['overshoot_pct']:.2f} % | "
                         f"{s['rise_ns']:.0f} ns | {s['settle_1pct_ns']:.0f} ns | {s['settle_01pct_ns']:.0f} ns |")
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m studies.model_records RECORDS DOCS", file=sys.stderr)
        return 2
    records, docs = Path(argv[0]), Path(argv[1])
    failed = []
    try:
        if not MODEL.exists():
            raise RecordError(f"{MODEL.relative_to(ROOT)} is missing: run make model")
        corners = []
        for name, (vdd, temp) in corners_of_limits().items():
            try:
                corners.append(Corner(records, name, vdd, temp))
            except (RecordError, OSError) as err:
                failed.append(str(err))
        for c in corners:
            if c.bench_err_pct is None:
                failed.append(f"{c.name}: the model bench run withheld its figures ({c.bench_note}); its "
                              "parameters are recorded and used, marked so")
        results = {}
        with ThreadPoolExecutor(NGSPICE_AT_ONCE) as pool:
            futures = {c.name: pool.submit(record, c) for c in corners}
            for name, future in futures.items():
                try:
                    results[name] = future.result()
                except (RecordError, measure.MeasureError, OSError) as err:
                    failed.append(f"{name}: {err}")
        done = [c for c in corners if c.name in results]
        if not done:
            raise RecordError("no corner gave its records")
        text = tables(results, done, pattern_bits())
        if failed:
            text += "\n## Failures\n\n" + "".join(f"- {f}\n" for f in failed)
        (records / "model_records.md").write_text(text)
        print(text)
        docs.mkdir(parents=True, exist_ok=True)
        plot_trim(results, done, docs / "model_records_trim.png")
        plot_response(results, done, docs / "model_records_response.png")
        plot_step(results, done, docs / "model_records_step.png")
    except RecordError as err:
        failed.append(str(err))
    for f in failed:
        print(f"model_records: {f}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
