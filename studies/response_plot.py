"""Plot of the channel's response at each corner's trimmed code, from a sign-off run's trim bench.

    python3 -m studies.response_plot TRIM_RUN_FOLDER PNG RUN

TRIM_RUN_FOLDER is the trim bench's folder of a run (build/signoff/tolvane/spec/trim); the plot
takes each corner's 27 C state at 75 uA with the code that the bench chose."""

import re
import sys
from pathlib import Path

import matplotlib
import numpy

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from tolvane import measure  # noqa: E402
from tolvane.spice import SpiceOutputError, read_plot  # noqa: E402

CORNERS = {"tt": "tt, 3.3 V", "ss": "ss, 3.0 V", "ff": "ff, 3.6 V"}
STYLES = {"tt": "-", "ss": "--", "ff": ":"}
LIGHT_UA = 75


def chosen_code(folder):
    match = re.search(r"(?m)^code = (\d+)$", (folder / "command.log").read_text())
    if not match:
        raise SpiceOutputError(f"{folder}: the bench printed no code")
    return int(match.group(1))


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m studies.response_plot TRIM_RUN_FOLDER PNG RUN", file=sys.stderr)
        return 2
    base, png, run = Path(argv[0]), argv[1], argv[2]
    figure, axes = plt.subplots(figsize=(6, 3.8), dpi=100)
    try:
        for corner, label in CORNERS.items():
            folder = base / f"{corner}_temp_27"
            code = chosen_code(folder)
            plot = read_plot(folder / f"code{code}_{LIGHT_UA}_ac.raw", "ac")
            freqs, out = plot.scale.real, plot["v(out)"]
            fc = measure.cutoff_hz(freqs, out)
            axes.semilogx(freqs, measure.gain_db(out) - measure.dc_gain_db(freqs, out), STYLES[corner],
                          color="black", linewidth=1.1, label=f"{label}, code {code}: {fc / 1e6:.3f} MHz")
    except (OSError, SpiceOutputError, measure.MeasureError) as err:
        print(f"response_plot: {err}", file=sys.stderr)
        return 1
    ideal = numpy.logspace(3, 8, 500)
    axes.semilogx(ideal, [measure.butterworth_db(f, 2.0e6) for f in ideal], color="0.6", linewidth=0.8,
                  label="ideal third-order Butterworth, 2.0 MHz")
    axes.axvline(20e6, color="0.8", linewidth=0.8)
    axes.set_xlim(1e3, 1e8)
    axes.set_ylim(-100, 5)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("gain relative to DC (dB)")
    axes.set_title("Tolvane response at the trimmed code, 75 uA, 27 C (extracted core)", fontsize=9)
    figure.text(0.99, 0.01, f"studies/response_plot.py, {run}", ha="right", fontsize=6, color="0.4")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(loc="lower left", fontsize=7)
    figure.tight_layout()
    figure.savefig(png)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
