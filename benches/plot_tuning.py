"""Plot the tuning curve of every band from an oscillator bench run folder."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent))
import vco  # noqa: E402


def main(folder, picture):
    runs = sorted(Path(folder).glob(f"**/{vco.WINDOWS}"))
    if not runs:
        sys.exit(f"{folder}: no oscillator bench run")
    run = runs[-1].parent
    hertz = vco.frequencies(run)

    # Bands read only at the ends of the range are drawn as straight lines between them.
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for band in vco.BANDS:
        volts = sorted(level for number, level in hertz if number == band)
        megahertz = [hertz[(band, level)] / 1e6 for level in volts]
        style = "-" if len(volts) > len(vco.ENDS) else ":"
        axes.plot(volts, megahertz, style, marker=".", linewidth=1, color="C0" if band % 2 else "C1")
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
