"""Plot the tuning curve of every band from an oscillator bench run folder."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent))
import vco  # noqa: E402


def main(folder, picture):
    runs = sorted(Path(folder).glob("**/band15.txt"))
    if not runs:
        sys.exit(f"{folder}: no oscillator bench run")
    run = runs[-1].parent

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for band in range(16):
        hertz, _ = vco.band_figures(run / f"band{band}.txt", band)
        volts = sorted(hertz)
        megahertz = [hertz[level] / 1e6 for level in volts]
        axes.plot(volts, megahertz, marker=".", linewidth=1, color="C0" if band % 2 else "C1")
        axes.annotate(str(band), (volts[-1], megahertz[-1]), xytext=(4, -3), textcoords="offset points", fontsize=7)
    axes.axhspan(600, 1200, color="0.92", zorder=0)
    axes.set_xlabel("vtune (V)")
    axes.set_ylabel("ring frequency (MHz)")
    axes.set_title(f"Oscillator bands ({run.name}, schematic)")
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    Path(picture).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(picture)
    print("wrote", picture, "from", run)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
