#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from bsc import measure, spice  # noqa: E402
import spo  # noqa: E402

BLOCKS = spo.BLOCKS + ["bsc_vco"]
CODES = (8, 63)
VOLTS = (0.85,)
REFERENCE_HZ = 1 / spo.PERIOD
PRESET_CYCLES = 2
RIPPLE_CYCLES = 5  # at the zero-charge phase after the preset opens; the last one is measured

# RING
# Band 15 at the bottom of the control range runs at or above 1200 MHz at every corner, the top of the
# calibrated range, and the ring's gain grows with its frequency, so no calibrated point has a higher gain.
BAND = 15
RING_LEVELS = (0.5, 0.6)
RING_STEPS_PER_CYCLE = 50
RING_SLOWEST_HZ = 900e6  # sets each window's length; a slower ring fails the bench
RING_START = 6e-9
RING_SETTLE = 2.5e-9
RING_CYCLES = 4
RING_LOAD = "30f"  # one prescaler and one divide-by-two input on each output


def ring_windows():
    windows, start = [], RING_START
    for level in RING_LEVELS:
        stop = start + RING_SETTLE + (RING_CYCLES + 1) / RING_SLOWEST_HZ
        windows.append((level, start + RING_SETTLE, stop))
        start = stop
    return windows


def ring_deck(setting):
    """The oscillator on its own bias at band BAND, vtune stepped through RING_LEVELS."""
    windows = ring_windows()
    points = [(0.0, RING_LEVELS[0])]
    for index, (level, start, stop) in enumerate(windows):
        if index:
            points.append((start - RING_SETTLE + 50e-12, level))
        points.append((stop, level))
    staircase = " ".join(f"{time * 1e9:.4f}n {volts:g}" for time, volts in points)
    step = 1 / (RING_STEPS_PER_CYCLE * 2.5e9)
    bands = "\n".join(f"vband{bit} band_src{bit} 0 {{vdd*{(BAND >> bit) & 1}}}\n"
                      f"xband{bit} band_src{bit} 0 0 vlogic vlogic b{bit} sky130_fd_sc_hd__buf_1" for bit in range(4))
    return f"""bsc_vco gain at band {BAND}
{setting.includes()}.options method=trap

* SUPPLIES
vdda vdda 0 {{vdd}}
vlogic vlogic 0 {{vdd}}

* CONTROLS
{bands}
vpd pd_src 0 0
xpd pd_src 0 0 vlogic vlogic analog_pd sky130_fd_sc_hd__buf_1
* settle stays high so that the ring's fixed current is at its final value from the operating point on
vsettle settle_src 0 {{vdd}}
xsettle settle_src 0 0 vlogic vlogic vco_settle sky130_fd_sc_hd__buf_1

* BIAS
xbias vdda 0 analog_pd vp055 vp070 vp085 vp115 ib_cp ib_amp ib_vco ib_presc ib_div2 ib_buf bsc_bias
xload_cp ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 w=2.8 l=1.4 ad=0.812 as=0.812 pd=6.18 ps=6.18 mult=4 m=4
xload_amp ib_amp ib_amp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_presc ib_presc ib_presc 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload_div2 ib_div2 ib_div2 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload_buf ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* OSCILLATOR
* vtune comes through the filter's R3 from the staircase source.
vtune tune_src 0 pwl({staircase})
rtune tune_src vtune 6k
xvco vdda 0 vtune b0 b1 b2 b3 analog_pd vco_settle ib_vco ckp ckn bsc_vco
cload_ckp ckp 0 {RING_LOAD}
cload_ckn ckn 0 {RING_LOAD}
.ic v(xvco.s1p)=0 v(xvco.s1n)={{vdd}}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {step:.4g} {windows[-1][2]:.6g} 0 {step:.4g}
wrdata ring.txt v(ckp) v(ckn)
.endc
.end
"""


def ring_gain(setting):
    """Worst local gain of the ring over RING_LEVELS, in Hz/V."""
    table = measure.read_wrdata(setting.folder / "ring.txt")
    names = {name.lower(): name for name in table}
    for vector in ("time", "v(ckp)", "v(ckn)"):
        if vector not in names:
            raise measure.MeasureError(f"ring.txt: no column {vector}")
    difference = table[names["v(ckp)"]] - table[names["v(ckn)"]]
    hertz = measure.window_frequencies(table[names["time"]], difference, 0.0, ring_windows(), RING_CYCLES)
    return measure.worst_gain(list(hertz), list(hertz.values())), hertz


def ripple(setting, code, volts):
    """Amplitude of the reference component on vtune over the last cycle of the ripple run."""
    table = measure.read_wrdata(setting.folder / f"{spo.case_name(code, volts)}.txt")
    names = {name.lower(): name for name in table}
    for vector in ("time", "v(vtune)"):
        if vector not in names:
            raise measure.MeasureError(f"{spo.case_name(code, volts)}: no column {vector}")
    reference, _ = spo.edge_times(PRESET_CYCLES, [0.0] * RIPPLE_CYCLES)
    return measure.fundamental(table[names["time"]], table[names["v(vtune)"]], spo.PERIOD,
                               reference[-1] - spo.LEAD, 1)


def main():
    setting = spice.setting(BLOCKS, description="reference spur from the control ripple and the ring's gain")
    cases = [(code, volts) for code in CODES for volts in VOLTS]

    # ZERO-CHARGE PHASE
    spice.run(spo.deck(setting, "bsc_pfd, bsc_cp and bsc_lf: zero-charge phase", spo.SETTLE_CYCLES, spo.PHASES,
                       cases), setting.folder, "phase", minutes=30)
    offsets = {case: spo.case_figures(setting, *case)[0] for case in cases}

    # RIPPLE AT THAT PHASE
    spice.run(spo.deck(setting, "bsc_pfd, bsc_cp and bsc_lf: ripple at the zero-charge phase", PRESET_CYCLES,
                       [0.0] * RIPPLE_CYCLES, cases, probes=("v(vtune)", "v(vctrl)"),
                       case_phases={case: [offsets[case]] * RIPPLE_CYCLES for case in cases}),
              setting.folder, "ripple", minutes=30)
    amplitudes = {case: ripple(setting, *case) for case in cases}

    # RING GAIN
    spice.run(ring_deck(setting), setting.folder, "ring", minutes=15)
    gain, hertz = ring_gain(setting)
    for level, value in hertz.items():
        print(f"ring_{level * 1000:.0f}mv_mhz = {value / 1e6:.2f}")
    print(f"kvco_mhz_per_v = {gain / 1e6:.2f}")

    spurs = {case: measure.spur_dbc(gain, amplitudes[case], REFERENCE_HZ) for case in cases}
    for (code, volts), value in spurs.items():
        name = spo.case_name(code, volts)
        print(f"offset_{name}_ps = {offsets[code, volts] * 1e12:.3f}")
        print(f"ripple_{name}_uv = {amplitudes[code, volts] * 1e6:.3f}")
        print(f"spur_{name}_dbc = {value:.2f}")
    print(f"ref_spur_dbc = {max(spurs.values()):.2f}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError) as error:
        sys.exit(f"spur: {error}")
