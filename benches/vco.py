#!/usr/bin/env python3
"""Band bank of bsc_vco: every band at the ends of the control range, with span, overlap and local gain."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bsc import measure, spice  # noqa: E402

BANDS = range(16)
LEVELS = (0.5, 0.55, 0.65, 0.8, 0.9, 1.05, 1.15, 1.2)
CURRENT_BAND, CURRENT_LEVEL = 8, 0.85
GAIN_POINTS = ((0.6, 0.55, 0.65), (0.85, 0.8, 0.9), (1.1, 1.05, 1.15))
CHORD = (0.55, 1.15)

# The band plan at tt sets each band's time step and each level's window.
# A corner more than 25% slower than this plan runs out of cycles and fails the bench.
PLAN_HZ = 480e6
PLAN_STEP = 1.09
PLAN_SLOPE = 0.38
STEPS_PER_CYCLE = 50
SETTLE = 2.5e-9
CYCLES = 4
SLOWEST = 0.75
RAMP = 50e-12
LOAD = "30f"


def plan(band):
    """Time step of one band, and its vtune levels with the start and end of each."""
    hertz = PLAN_HZ * PLAN_STEP ** band
    step = 1 / (STEPS_PER_CYCLE * hertz)
    levels = sorted(set(LEVELS) | ({CURRENT_LEVEL} if band == CURRENT_BAND else set()))
    windows, start = [], 0.0
    for level in levels:
        stop = start + SETTLE + (CYCLES + 1) / (SLOWEST * hertz * (1 + PLAN_SLOPE * (level - 0.85)))
        windows.append((level, start, stop))
        start = stop
    return step, windows


def staircase(windows):
    points = [(0.0, windows[0][0])]
    for index, (level, start, stop) in enumerate(windows):
        if index:
            points.append((start + RAMP, level))
        points.append((stop, level))
    return " ".join(f"{time:.6g} {volts:g}" for time, volts in points)


def deck(setting):
    lines = [
        "bsc_vco band bank",
        setting.includes().rstrip(),
        ".options method=trap bypass=1",
        "",
        "* SUPPLY, CONTROLS AND BIAS",
        "vsup vdda 0 {vdd}",
        "vtune vtune 0 pwl(0 0.5 1n 0.5)",
        *(f"vb{bit} b{bit} 0 0" for bit in range(4)),
        "vpd pd 0 0",
        "vsettle settle 0 0",
        "iib vdda ib 20u",
        "",
        "* OSCILLATOR AND ITS LOAD",
        "xvco vdda 0 vtune b0 b1 b2 b3 pd settle ib ckp ckn bsc_vco",
        "* Each output drives one bsc_presc and one bsc_div2 input of about 15 fF; cw_ckp and cw_ckn in the block add the wire.",
        f"cload_ckp ckp 0 {LOAD}",
        f"cload_ckn ckn 0 {LOAD}",
        "* Start the ring from one side so that it does not sit at its balance point.",
        f".ic v(xvco.s1p)=0 v(xvco.s1n)={setting.vdd:g}",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=12",
    ]
    for band in BANDS:
        step, windows = plan(band)
        lines.append("")
        lines += [f"alter vb{bit} dc={setting.vdd * ((band >> bit) & 1):g}" for bit in range(4)]
        lines.append(f"alter @vtune[pwl] = [ {staircase(windows)} ]")
        lines.append(f"tran {step:.4g} {windows[-1][2]:.6g} 0 {step:.4g}")
        lines.append(f"wrdata band{band}.txt v(ckp) v(ckn) i(vsup)")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def band_figures(path, band):
    """Frequency at each level, in Hz, and the mean supply current at the current level, in A."""
    table = measure.read_wrdata(path)
    names = {name.lower(): name for name in table}
    missing = [name for name in ("time", "v(ckp)", "v(ckn)") if name not in names]
    current_name = names.get("i(vsup)") or names.get("vsup#branch")
    if missing or current_name is None:
        raise measure.MeasureError(f"{path}: columns missing ({', '.join(missing) or 'supply current'})")
    time = table[names["time"]]
    difference = table[names["v(ckp)"]] - table[names["v(ckn)"]]
    windows = [(level, start + SETTLE, stop) for level, start, stop in plan(band)[1]]
    try:
        hertz = measure.window_frequencies(time, difference, 0.0, windows, CYCLES)
    except measure.MeasureError as error:
        raise measure.MeasureError(f"band {band}, {error}") from None

    # The mean is over the whole window, not over the span of its samples as in measure.mean_current.
    amperes = None
    for level, start, stop in windows:
        if band == CURRENT_BAND and level == CURRENT_LEVEL:
            inside = (time >= start) & (time <= stop)
            amperes = -np.trapezoid(table[current_name][inside], time[inside]) / (stop - start)
    return hertz, amperes


def main():
    setting = spice.setting(["bsc_vco"], description=__doc__)
    spice.run(deck(setting), setting.folder, "vco", minutes=15)

    results, amperes = {}, None
    for band in BANDS:
        results[band], current = band_figures(setting.folder / f"band{band}.txt", band)
        if current is not None:
            amperes = current
    if amperes is None:
        raise measure.MeasureError("no supply current at the current point")

    mhz = {band: {level: hertz / 1e6 for level, hertz in levels.items()} for band, levels in results.items()}
    low = [mhz[band][0.5] for band in BANDS]
    high = [mhz[band][1.2] for band in BANDS]
    overlaps = measure.band_overlap_pct(low, high)
    spans = measure.span_pct(low, high)

    figures = {
        "cover_low_mhz": low[0],
        "cover_high_mhz": high[-1],
        "overlap_min_pct": min(overlaps),
        "span_min_pct": min(spans),
    }
    pairs = [(lower, upper) for _, lower, upper in GAIN_POINTS]
    for band in BANDS:
        try:
            ratios = measure.chord_ratios(mhz[band], CHORD, pairs)
        except measure.MeasureError as error:
            raise measure.MeasureError(f"band {band}: {error}") from None
        figures[f"span_pct_b{band}"] = spans[band]
        figures[f"chord_ratio_min_b{band}"] = min(ratios)
        figures[f"chord_ratio_max_b{band}"] = max(ratios)
        figures[f"f05_b{band}_mhz"] = low[band]
        figures[f"f12_b{band}_mhz"] = high[band]
    for band, overlap in enumerate(overlaps):
        figures[f"overlap_pct_b{band}"] = overlap
    figures["current_ma"] = amperes * 1e3

    for name, value in figures.items():
        print(f"{name} = {measure.finite(name, value):.6g}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, spice.SimulationError, OSError) as error:
        print(f"vco bench failed: {error}", file=sys.stderr)
        sys.exit(1)
