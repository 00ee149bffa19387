#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bsc import fits, measure, spice  # noqa: E402
from divider import ratio_bits  # noqa: E402

REF_HZ = 50e6
SEARCH_RATIO = 12
TOP_BAND = 15
TOP_RATIO = 13  # M = 3, S = 1: both moduli in every frame
SEARCH_STOP = 24e-9
SEARCH_FROM = 8e-9  # the ring's frequency is read from here to the end of a search run
RESET_RELEASE = 8e-9
WHOLE_FRAMES = 2  # judged after the first frame, which the release cuts at an arbitrary phase
# The first feedback edge comes up to a prescaler cycle and the divider's delay (about 1 ns at ss)
# after the release.
FIRST_EDGE_CYCLES = 8
FIRST_EDGE_DELAY = 1.5e-9
STEPS_PER_CYCLE = 50
TOP_STEP = 6e-12
TOP_GUESS_HZ = 1.2e9  # below the slowest ring top of any corner, for the top run's length
SEARCH_STEP = 12e-12  # 50 a cycle of a ring at 1.6 GHz, above any band the search tries


# BAND SEARCH
# The sequencer keeps a band bit while the feedback counts at most one edge a reference cycle, so a
# divider that counts right keeps it while the ring runs at most N times the reference.

def search_bands(hertz_of, ratio=SEARCH_RATIO):
    """Bands the binary search tries at the 0.70 V preset, their frequencies, and the band it keeps."""
    band, tried = 0, []
    for bit in (3, 2, 1, 0):
        trial = band | 1 << bit
        hertz = hertz_of(trial)
        tried.append((trial, hertz))
        if hertz <= ratio * REF_HZ:
            band = trial
    return band, tried


def frame_errors(counts, ratio, frames=WHOLE_FRAMES):
    """Whole frames after the first whose count is not the ratio, and each frame missing from `frames`
    (a divider that stopped)."""
    judged = np.asarray(counts, int)[1:1 + frames]
    return int(np.count_nonzero(judged != ratio)) + frames - judged.size


# DECK

def ratio_lines(ratio, vdd):
    return [line for name, level in ratio_bits(ratio).items() for line in fits.control_lines(name, [(0.0, level)], vdd)]


def deck(setting, band, tune, ratio, stop, step):
    """bsc_bias, the ring with vtune at a preset tap or the supply through the filter's R3, bsc_div2 and
    bsc_presc on its buffer, and bsc_swallow released from reset at RESET_RELEASE."""
    vdd = setting.vdd
    lines = fits.header(f"bsc_presc behind the ring: band {band}, vtune from {tune}, N = {ratio}", setting)
    lines += fits.bias_lines(loads=("ib_vco", "ib_presc", "ib_div2"))
    for bit in range(4):
        lines += fits.control_lines(f"b{bit}", [(0.0, band >> bit & 1)], vdd)
    lines += ratio_lines(ratio, vdd)
    lines += fits.control_lines("div_rst", [(0.0, 1), (RESET_RELEASE, 1), (RESET_RELEASE + 100e-12, 0)], vdd)
    lines += [
        "vsettle settle 0 0",
        "xrtune " + tune + " vtune 0 sky130_fd_pr__res_high_po w=1.41 l=25.45 $ the filter's 6 kohm R3",
        "xvco vdda 0 vtune b0 b1 b2 b3 pd settle ib_vco ckp ckn bsc_vco",
        "cw_ckp ckp 0 12f", "cw_ckn ckn 0 12f",
        "xdiv2 vdda 0 ckp ckn ib_div2 ip in qp qn bsc_div2",
        *(f"c{name} {name} 0 20f $ converter input and wire" for name in ("ip", "in", "qp", "qn")),
        "xpresc vdda 0 vccd 0 ckp ckn mc ib_presc pout bsc_presc",
        "cw_pout pout 0 4f", "cw_mc mc 0 3f",
        "xswallow vccd 0 pout div_rst m0 m1 m2 s0 s1 mc fb bsc_swallow",
        "cfb fb 0 10f $ detector clock pin, logic counter and wire",
        f".ic v(xvco.s1p)=0 v(xvco.s1n)={vdd:g}",
        ".options method=trap klu",
    ]
    lines += fits.control([f"tran {step:.4e} {stop:.4e} 0 {step:.4e}", "wrdata ring.txt v(ckp) v(ckn) v(fb)"])
    return "\n".join(lines)


def simulate(setting, name, band, tune, ratio, stop, step):
    folder = setting.folder / name
    spice.run(deck(setting, band, tune, ratio, stop, step), folder, "ring", minutes=15)
    wave = fits.columns(folder / "ring.txt", ["time", "v(ckp)", "v(ckn)", "v(fb)"])
    ring = measure.crossings(wave["time"], wave["v(ckp)"] - wave["v(ckn)"], 0.0)
    feedback = measure.crossings(wave["time"], wave["v(fb)"], setting.vdd / 2)
    return wave, ring, feedback[feedback > RESET_RELEASE]


def frame_stop(hertz, ratio):
    return RESET_RELEASE + FIRST_EDGE_DELAY + ((WHOLE_FRAMES + 1) * ratio + FIRST_EDGE_CYCLES) / hertz


def count_run(setting, name, band, tune, ratio, hertz, step=None):
    """Frames of the divider behind the ring at one setting; the ring's frequency comes from the run."""
    step = step or 1 / (STEPS_PER_CYCLE * hertz)
    wave, ring, feedback = simulate(setting, name, band, tune, ratio, frame_stop(hertz, ratio), step)
    measured = measure.frequency(wave["time"], wave["v(ckp)"] - wave["v(ckn)"], 0.0, start=RESET_RELEASE)
    counts = np.diff(np.searchsorted(ring, feedback)).astype(int)
    return measured, counts


def main():
    setting = spice.setting(["bsc_bias", "bsc_vco", "bsc_div2", "bsc_presc", "bsc_swallow"],
                            "prescaler and counters behind the ring, from the calibration's lowest frequency to the ring's top")
    figures = {}

    # BAND SEARCH AT N = 12
    def search_hertz(band):
        wave, _, _ = simulate(setting, f"search{band}", band, "vp070", SEARCH_RATIO, SEARCH_STOP, SEARCH_STEP)
        return measure.frequency(wave["time"], wave["v(ckp)"] - wave["v(ckn)"], 0.0, start=SEARCH_FROM)

    band, tried = search_bands(search_hertz)
    figures["band"] = band
    lowest_band, lowest_hz = min(tried, key=lambda trial: trial[1])

    # COUNTS
    # The lowest band that the search tries at 0.70 V, the kept band at GAIN's 0.55 V and at 0.70 V
    # (near 600 MHz), each at N = 12 and 13, then the ring's top at N = 13.
    guess_low = lowest_hz * 0.75  # band 0 at 0.55 V lies about 0.83 of band 1 at 0.70 V
    runs = [("search_low", lowest_band, "vp070", 12, lowest_hz, None),
            ("gain_low_n12", band, "vp055", 12, guess_low, None), ("gain_low_n13", band, "vp055", 13, guess_low, None),
            ("preset_n12", band, "vp070", 12, guess_low, None), ("preset_n13", band, "vp070", 13, guess_low, None),
            ("top", TOP_BAND, "vdda", TOP_RATIO, TOP_GUESS_HZ, TOP_STEP)]
    errors, frequencies = 0, []
    for name, run_band, tune, ratio, guess, step in runs:
        hertz, counts = count_run(setting, name, run_band, tune, ratio, guess, step)
        frequencies.append(hertz)
        errors += frame_errors(counts, ratio)
        figures[f"{name}_mhz"] = hertz / 1e6
        if counts.size > 1:
            figures[f"{name}_count"] = measure.worst_count(counts[1:1 + WHOLE_FRAMES], ratio)

    figures["lowest_mhz"] = min(frequencies) / 1e6
    figures["count_errors"] = errors
    figures["cpu_s"] = spice.cpu_seconds()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    spice.bench_main(main, "prescaler bench")
