"""Plot of the channel's total output noise density from a noise1 raw file of the budget_noise bench.

    python3 -m studies.noise_plot NOISE_RAW PNG"""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.ticker import NullFormatter, ScalarFormatter  # noqa: E402

from tolvane.spice import SpiceOutputError, read_plot  # noqa: E402

BAND_HZ = (100, 2e6)
TICKS_NV = [10, 20, 30, 50, 100, 200, 300, 500, 1000]


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m studies.noise_plot NOISE_RAW PNG", file=sys.stderr)
        return 2
    try:
        plot = read_plot(argv[0], "noise")
        freqs = plot.scale.real
        density = abs(plot["onoise_spectrum"])
    except SpiceOutputError as err:
        print(f"noise_plot: {err}", file=sys.stderr)
        return 1
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    axes.loglog(freqs, density * 1e9, color="black", linewidth=1.2)
    axes.axvspan(*BAND_HZ, color="0.92", zorder=0, label="integrated band, 100 Hz to 2 MHz")
    axes.set_xlim(freqs[0], freqs[-1])
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("output noise (nV/rtHz)")
    axes.set_title("Tolvane output noise density, 75 uA, code 7, tt (schematic)", fontsize=10)
    axes.set_yticks(TICKS_NV)
    axes.yaxis.set_major_formatter(ScalarFormatter())
    axes.yaxis.set_minor_formatter(NullFormatter())
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(loc="lower left", fontsize=8)
    figure.tight_layout()
    figure.savefig(argv[1])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
