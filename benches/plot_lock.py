"""Plot the loop bench's phase error per reference cycle."""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt


def main(folder, picture):
    found = sorted(Path(folder).glob("**/phase_error.csv"))
    if not found:
        sys.exit(f"{folder}: no phase_error.csv from a loop run")
    with open(found[-1]) as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        sys.exit(f"{found[-1]}: empty")
    cycle = [int(row["cycle"]) for row in rows]
    error = [float(row["phase_error_ps"]) for row in rows]

    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.plot(cycle, error, marker="o", markersize=3)
    axes.axhspan(-100, 100, xmin=0, xmax=1, color="0.92", zorder=0)
    axes.axvspan(30.5, 40.5, color="0.85", zorder=0)
    axes.set_xlabel("reference cycle")
    axes.set_ylabel("feedback - reference (ps)")
    axes.set_title(f"Whole loop on transistors, N = 24 ({found[-1].parent.name}, schematic)")
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    Path(picture).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(picture)
    print("wrote", picture, "from", found[-1])


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
