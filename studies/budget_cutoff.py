"""The cutoff budget's tables from the runs of make budget_cutoff.

    python3 studies/budget_cutoff.py build/budget/cutoff [doc/model_records.md]

Reads the trim bench's command.log of each run: the figures it printed ("name = value") and its
lines per state ("trim: code C, L uA at T C by M: fc F MHz" and "trim: search at 27 C, code C, 75
uA: fc F MHz"). Prints, as markdown tables: the untrimmed and trimmed cutoff at each corner and
temperature on the extracted core; the trimmed cutoff's move with temperature from 27 C and with
light from 75 uA; the half step of the code at the chosen code from the transistors' search and from
the model's code sweep; the schematic core against the extracted; the untrimmed spread over the
mismatch samples, on the extractions and on the schematic netlists. Exits non-zero when a run, a figure or a line is missing, after printing what it
could."""

import re
import statistics
import sys
from pathlib import Path

TARGET_MHZ = 2.0
CORNERS = ("tt", "ss", "ff")
TEMPS = (-40, 27, 105)
KINDS = ("extracted", "schematic")
SAMPLES = {"bias": 30, "all": 20}
# codes a die may need about its corner's code: two codes are 0.088 I0, the bias core's 3 sigma
SPREAD_CODES = 2
FIGURE = re.compile(r"(?m)^(\w+)\s*=\s*(\S+)\s*$")
STATE = re.compile(r"(?m)^trim: code (\d+), (\d+) uA at (\S+) C by (\S+): fc (\S+) MHz")
SEARCH = re.compile(r"(?m)^trim: search at 27 C, code (\d+), 75 uA: fc (\S+) MHz")
NEEDED = ("code", "fc_mhz", "fc_untrimmed_mhz", "tone_states")


class SummaryError(Exception):
    pass


def pct(value, reference):
    return 100.0 * (value / reference - 1.0)


def run_log(path):
    """Figures, per-state cutoffs {(code, light): (MHz, method)} and search cutoffs {code: MHz}."""
    try:
        text = path.read_text()
    except OSError as err:
        raise SummaryError(f"{path}: {err}") from None
    figures = {name: float(value) for name, value in FIGURE.findall(text)}
    missing = [name for name in NEEDED if name not in figures]
    if missing:
        raise SummaryError(f"{path}: no {', '.join(missing)} (figures withheld or run failed)")
    states = {(int(c), int(l)): (float(f), m) for c, l, _, m, f in STATE.findall(text)}
    search = {int(c): float(f) for c, f in SEARCH.findall(text)}
    code = int(figures["code"])
    if (code, 75) not in states or code not in search:
        raise SummaryError(f"{path}: no state line for the chosen code {code}")
    return figures, states, search


def corner_runs(runs, kind, corner):
    found = {}
    for temp in TEMPS:
        found[temp] = run_log(runs / f"trim_{kind}_{corner}" / "spec" / "trim" / f"{corner}_temp_{temp}" / "command.log")
    return found


def model_sweep(path):
    """{corner: {code: MHz}} from the model records' table of cutoff against trim code."""
    text = path.read_text()
    part = text.split("## Cutoff against trim code", 1)
    if len(part) != 2:
        raise SummaryError(f"{path}: no section 'Cutoff against trim code'")
    sweep = {corner: {} for corner in CORNERS}
    for line in part[1].splitlines():
        cells = [c.strip().strip("*") for c in line.strip().strip("|").split("|")]
        if len(cells) == 4 and cells[0].isdigit():
            for corner, cell in zip(CORNERS, cells[1:]):
                sweep[corner][int(cells[0])] = float(cell)
        elif sweep["tt"] and not line.startswith("|"):
            break
    if any(len(sweep[c]) != 16 for c in CORNERS):
        raise SummaryError(f"{path}: the code table does not hold codes 0 to 15 at tt, ss and ff")
    return sweep


def half_step(cutoffs, code):
    """Half the larger step from code to a neighbour, in % of the code's cutoff (the most that the
    nearest code misses by); None without a neighbour."""
    steps = [abs(cutoffs[code + d] / cutoffs[code] - 1) for d in (-1, 1) if code + d in cutoffs]
    return 100.0 * max(steps) / 2 if steps else None


def table(head, rows):
    print("| " + " | ".join(head) + " |")
    print("|" + "---|" * len(head))
    for row in rows:
        print("| " + " | ".join(row) + " |")
    print()


def corners_part(runs, model):
    errors = []
    extracted, schematic = {}, {}
    for kind, store in (("extracted", extracted), ("schematic", schematic)):
        for corner in CORNERS:
            try:
                store[corner] = corner_runs(runs, kind, corner)
            except SummaryError as err:
                errors.append(str(err))

    print("## Process corner and temperature (extracted core)\n")
    rows = []
    for corner, temps in extracted.items():
        for temp, (fig, states, _) in temps.items():
            toned = sum(method == "tones" for _, method in states.values())
            rows.append([corner, f"{temp}", f"{int(fig['code'])}", f"{fig['fc_untrimmed_mhz']:.4f}",
                         f"{pct(fig['fc_untrimmed_mhz'], TARGET_MHZ):+.2f}", f"{fig['fc_mhz']:.4f}",
                         f"{pct(fig['fc_mhz'], TARGET_MHZ):+.2f}",
                         f"{toned} of {len(states)} by tones" if toned else ".ac"])
    table(["Corner", "Temperature (C)", "Code", "Untrimmed (MHz)", "Untrimmed (%)", "Trimmed (MHz)",
           "Trimmed (%)", "Method"], rows)

    print("## Trimmed cutoff against temperature and light (extracted core, 75 uA and 27 C reference)\n")
    rows = []
    for corner, temps in extracted.items():
        if 27 not in temps:
            continue
        code = int(temps[27][0]["code"])
        ref = temps[27][1][(code, 75)][0]
        by_temp = {t: temps[t][1][(code, 75)][0] for t in temps}
        light = []
        for t in temps:
            levels = [f for (c, _), (f, _) in temps[t][1].items() if c == code]
            light.append((min(levels) / temps[t][1][(code, 75)][0] - 1, max(levels) / temps[t][1][(code, 75)][0] - 1))
        rows.append([corner, f"{code}", f"{by_temp[-40]:.4f}", f"{by_temp[27]:.4f}", f"{by_temp[105]:.4f}",
                     f"{min(pct(v, ref) for v in by_temp.values()):+.2f} to {max(pct(v, ref) for v in by_temp.values()):+.2f}",
                     f"{100 * min(l for l, _ in light):+.2f} to {100 * max(h for _, h in light):+.2f}"])
    table(["Corner", "Code", "-40 C (MHz)", "27 C (MHz)", "105 C (MHz)", "Temperature (% of 27 C)",
           "Light 0 to 150 uA (% of 75 uA)"], rows)

    print("## Quantisation: half the larger step to a neighbouring code, % of the code's cutoff\n")
    rows = []
    for corner in CORNERS:
        temps = extracted.get(corner)
        if not temps or 27 not in temps:
            continue
        fig, _, search = temps[27]
        code = int(fig["code"])
        transistors = half_step(search, code)
        tried = ", ".join(f"{c}: {f:.4f}" for c, f in sorted(search.items()))
        row = [corner, f"{code}", tried, f"{transistors:.2f}" if transistors is not None else "-"]
        if model:
            window = range(max(0, code - SPREAD_CODES), min(15, code + SPREAD_CODES) + 1)
            row += [f"{half_step(model[corner], code):.2f}",
                    f"{max(half_step(model[corner], c) for c in window):.2f} ({window[0]} to {window[-1]})"]
        rows.append(row)
    head = ["Corner", "Code at 27 C", "Searched codes at 27 C (MHz)", "Transistors"]
    if model:
        head += ["Model, same code", f"Model, worst within {SPREAD_CODES} codes"]
    table(head, rows)

    print("## Schematic core against extracted core (same commands with --schematic; 75 uA, and the "
          "bench's figure, the farthest of 0, 75 and 150 uA)\n")
    rows = []
    for corner in CORNERS:
        if corner not in extracted or corner not in schematic:
            continue
        for temp in TEMPS:
            e, s = extracted[corner][temp], schematic[corner][temp]
            ce, cs = int(e[0]["code"]), int(s[0]["code"])
            ue, us = e[1][(7, 75)][0], s[1][(7, 75)][0]
            te, ts = e[1][(ce, 75)][0], s[1][(cs, 75)][0]
            rows.append([corner, f"{temp}", f"{ce} / {cs}", f"{ue:.4f} / {us:.4f}", f"{pct(us, ue):+.2f}",
                         f"{te:.4f} / {ts:.4f}", f"{pct(ts, te):+.2f}",
                         f"{e[0]['fc_mhz']:.4f} / {s[0]['fc_mhz']:.4f}", f"{pct(s[0]['fc_mhz'], e[0]['fc_mhz']):+.2f}"])
    table(["Corner", "Temperature (C)", "Code ext. / sch.", "Code 7, 75 uA, ext. / sch. (MHz)", "Sch. - ext. (%)",
           "Trimmed, 75 uA, ext. / sch. (MHz)", "Sch. - ext. (%)", "Trimmed figure ext. / sch. (MHz)",
           "Sch. - ext. (%)"], rows)
    return errors


def samples_part(runs):
    errors = []
    print("## Untrimmed spread over mismatch samples (tt, 27 C)\n")
    rows = []
    for kind, (block, count) in ((k, item) for k in KINDS for item in SAMPLES.items()):
        folder = runs / f"samples_{kind}_{block}" / "spec" / "trim"
        logs = sorted(folder.glob("tt_sample_*/command.log"), key=lambda p: int(p.parent.name.rsplit("_", 1)[1]))
        values = []
        for log in logs:
            try:
                values.append(run_log(log)[0])
            except SummaryError as err:
                errors.append(str(err))
        if len(logs) != count:
            errors.append(f"{folder}: {len(logs)} samples, {count} expected")
        if len(values) < 2:
            continue
        untrimmed = [v["fc_untrimmed_mhz"] for v in values]
        trimmed = [v["fc_mhz"] for v in values]
        codes = [int(v["code"]) for v in values]
        mean, sigma = statistics.mean(untrimmed), statistics.stdev(untrimmed)
        rows.append([kind, block, f"{len(values)}", f"{mean:.4f}", f"{sigma:.4f}", f"{300 * sigma / mean:.2f}",
                     f"{min(untrimmed):.4f} to {max(untrimmed):.4f}", f"{min(codes)} to {max(codes)}",
                     f"{min(trimmed):.4f} to {max(trimmed):.4f}",
                     f"{sum(not 1.84 <= t <= 2.16 for t in trimmed)}"])
    table(["Netlists", "Mismatch in", "Samples", "Untrimmed mean (MHz)", "Sigma (MHz)", "3 sigma (% of mean)",
           "Untrimmed range (MHz)", "Codes", "Trimmed range (MHz)", "Outside 1.84 to 2.16"], rows)
    return errors


def main(argv):
    if len(argv) not in (1, 2):
        print("usage: python3 studies/budget_cutoff.py RUNS [MODEL_RECORDS]", file=sys.stderr)
        return 2
    runs = Path(argv[0])
    errors = []
    model = None
    try:
        model = model_sweep(Path(argv[1] if len(argv) == 2 else "doc/model_records.md"))
    except (OSError, ValueError, SummaryError) as err:
        errors.append(f"model sweep: {err}")
    errors += corners_part(runs, model)
    errors += samples_part(runs)
    for error in errors:
        print(f"budget_cutoff: {error}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
