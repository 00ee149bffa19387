"""Plot the loop bench's phase error per reference cycle."""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

# file name, label and whether the run is held to the lock window
RUNS = [
    ("phase_error.csv", "settling run: transistor detector, pump, filter, bias; behavioural ring and dividers", True),
    ("ten_phase_error.csv", "ten cycles, every block on transistors", False),
    ("full_phase_error.csv", "40 cycles, every block on transistors", True),
]


def read(path):
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        sys.exit(f"{path}: empty")
    try:
        return [int(row["cycle"]) for row in rows], [float(row["phase_error_ps"]) for row in rows]
    except (KeyError, ValueError) as error:
        sys.exit(f"{path}: {error}")


def main(folder, picture):
    found = []
    for name, label, windowed in RUNS:
        paths = sorted(Path(folder).glob(f"**/{name}"))
        if paths:
            found.append((paths[-1], label, windowed))
    if not found:
        sys.exit(f"{folder}: no phase error table of a loop run")

    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for path, label, windowed in found:
        cycle, error = read(path)
        axes.plot(cycle, error, marker="o", markersize=3, label=label)
        if windowed:
            axes.axvspan(30.5, 40.5, color="0.88", zorder=0)
    axes.axhspan(-100, 100, color="0.94", zorder=0)
    axes.set_xlabel("reference cycle")
    axes.set_ylabel("feedback - reference (ps)")
    axes.set_title(f"Loop at N = 24, steps to 25 and 23 ({found[0][0].parent.name}, schematic)", fontsize=10)
    axes.legend(fontsize=7, loc="upper right")
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    Path(picture).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(picture)
    print("wrote", picture, "from", ", ".join(str(path) for path, _, _ in found))


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_lock.py RUN_FOLDER PICTURE")
    main(sys.argv[1], sys.argv[2])
