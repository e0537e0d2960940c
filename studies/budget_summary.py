"""The offset budget's table from the runs of make budget_offset.

    python3 studies/budget_summary.py build/budget/runs

Each block's mean and 3 sigma are those signoff wrote for its offset_block row (values.csv: mean
- 3 sigma and mean + 3 sigma); the root-sum-square of the blocks' sigmas is set beside the sigma
of the run with every device's mismatch on. The run with no mismatch must give one value in every
sample."""

import csv
import math
import re
import sys
from pathlib import Path

BLOCKS = ("tia", "pair", "mirror", "rest")
CORNERS = ("tt", "ff")
ROW = "offset_block"


class SummaryError(Exception):
    pass


def spread(folder):
    """(mean, sigma) of the offset_block row from signoff's mean +/- 3 sigma."""
    path = folder / "spec" / "values.csv"
    try:
        with open(path) as handle:
            values = [float(r["value"]) for r in csv.DictReader(handle) if r["row"] == ROW]
    except (OSError, KeyError, ValueError) as err:
        raise SummaryError(f"{path}: {err}") from None
    if len(values) != 2:
        raise SummaryError(f"{path}: {len(values)} values of {ROW}, 2 expected (mean -/+ 3 sigma)")
    low, high = sorted(values)
    return (low + high) / 2, (high - low) / 6


def sample_values(folder, corner):
    """vos_mv of each sample, as the offset bench printed it."""
    found = []
    for log in sorted((folder / "spec" / "offset").glob(f"{corner}_sample_*/command.log")):
        match = re.search(r"(?m)^vos_mv\s*=\s*(\S+)", log.read_text())
        if not match:
            raise SummaryError(f"{log}: no vos_mv")
        found.append(float(match.group(1)))
    if not found:
        raise SummaryError(f"{folder}: no sample printed vos_mv")
    return found


def main(argv):
    if len(argv) != 1:
        print("usage: python3 studies/budget_summary.py RUNS", file=sys.stderr)
        return 2
    runs = Path(argv[0])
    status = 0
    try:
        values = sample_values(runs / "offset_none_tt", "tt")
        if max(values) != min(values):
            raise SummaryError(f"no mismatch: the samples differ ({min(values)} to {max(values)} mV)")
        print(f"none tt: {len(values)} samples, each {values[0]:.4f} mV (sigma 0)")
    except SummaryError as err:
        print(f"budget_summary: {err}", file=sys.stderr)
        status = 1
    for corner in CORNERS:
        try:
            print(f"{corner}: block, mean, sigma, 3 sigma, mean - 3 sigma, mean + 3 sigma (mV)")
            sigmas = []
            for block in BLOCKS + ("all",):
                mean, sigma = spread(runs / f"offset_{block}_{corner}")
                print(f"{corner} {block}: {mean:+.3f} {sigma:.3f} {3 * sigma:.3f} "
                      f"{mean - 3 * sigma:+.3f} {mean + 3 * sigma:+.3f}")
                if block != "all":
                    sigmas.append(sigma)
            rss = math.sqrt(sum(s * s for s in sigmas))
            print(f"{corner} rss of the blocks' sigmas: {rss:.3f} mV against {sigma:.3f} mV with every device")
        except SummaryError as err:
            print(f"budget_summary: {err}", file=sys.stderr)
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
