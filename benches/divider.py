#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bsc import measure, spice  # noqa: E402

RING_MHZ = 1200.0
FMAX_RATIO = 13  # M = 3, S = 1: a reload every third prescaler cycle, with both moduli in each frame
SWEEP_STEP = 1.08  # ratio between the frequencies of the speed sweep
SWEEP_BEYOND = 2.0  # the sweep runs to this multiple of the ring's highest frequency
RESET_RELEASE = 1e-9
FIRST_EDGE_LATEST = 6.5e-9  # latest first fb edge after reset at any corner: one prescaler cycle and the output delay
WRITE_25 = 13e-9
WRITE_23 = 33e-9
EDGE = 40e-12
TOP_BAND = 15
TOP_STOP = 34e-9  # four feedback edges at N = 13 from a ring as slow as 1500 MHz
TOP_WINDOW = 4e-9  # the ring's frequency and swing are read over its last 4 ns
BITS = ("m0", "m1", "m2", "s0", "s1")


def ratio_bits(ratio):
    if not 12 <= ratio <= 25 or ratio % 4 > ratio // 4:
        raise ValueError(f"N = {ratio} is not 4*M + S with S <= M")
    m, s = ratio // 4, ratio % 4
    return {"m0": m & 1, "m1": m >> 1 & 1, "m2": m >> 2 & 1, "s0": s & 1, "s1": s >> 1 & 1}


def bit_waves(ratios, vdd):
    """PWL points of each ratio bit's source for three ratios in turn, written at WRITE_25 and WRITE_23.

    The sources drive the pins through kit inverters, so they carry the inverted level."""
    waves = {}
    for name in BITS:
        levels = [0.0 if ratio_bits(ratio)[name] else vdd for ratio in ratios]
        points = [(0.0, levels[0]), (WRITE_25, levels[0]), (WRITE_25 + 1e-10, levels[1]),
                  (WRITE_23, levels[1]), (WRITE_23 + 1e-10, levels[2]), (1e-6, levels[2])]
        waves[name] = " ".join(f"{time:.4e} {level:.4g}" for time, level in points)
    return waves


def ring_wave(mhz, vdd, swing, phase):
    period = 1e-6 / mhz
    high, low = (vdd, vdd - swing) if phase == "p" else (vdd - swing, vdd)
    return f"{high:.4g} {low:.4g} 0 {EDGE:.4e} {EDGE:.4e} {period / 2 - EDGE:.4e} {period:.4e}"


def sweep(top_mhz):
    """Speed sweep from just above 1200 MHz to well past the ring's highest frequency."""
    frequencies, mhz = [], 1450.0
    while mhz < top_mhz * SWEEP_BEYOND:
        frequencies.append(round(mhz, 1))
        mhz *= SWEEP_STEP
    return sorted(set(frequencies) | {round(top_mhz, 1)})


def runs(frequencies):
    """Name, ring frequency, the three ratios in turn and stop time of each run of the clocked deck."""
    period = 1e-6 / RING_MHZ
    yield "n12", RING_MHZ, (12, 12, 12), FIRST_EDGE_LATEST + 3 * 12 * period + 0.5e-9
    yield "n18", RING_MHZ, (18, 18, 18), FIRST_EDGE_LATEST + 3 * 18 * period + 0.5e-9
    yield "step", RING_MHZ, (24, 25, 23), FIRST_EDGE_LATEST + (24 + 25 + 23) * period + 0.5e-9
    for mhz in frequencies:
        ratio = FMAX_RATIO
        yield f"fmax{mhz:.0f}", mhz, (ratio, ratio, ratio), FIRST_EDGE_LATEST + 3 * ratio * 1e-6 / mhz + 0.5e-9


def common(setting, ratios):
    """Supplies, bias, ratio bits and reset, prescaler and counters; the clock comes from the caller."""
    first = bit_waves(ratios, setting.vdd)
    sources = "\n".join(f"v{name}_src {name}_src 0 pwl({first[name]})\n"
                        f"x{name}_drv {name}_src 0 0 vlogic vlogic {name} sky130_fd_sc_hd__inv_1" for name in BITS)
    release = RESET_RELEASE
    return f"""{setting.includes()}.options method=trap

* SUPPLIES
vdda vdda 0 {{vdd}}
vccd vccd 0 {{vdd}}
vlogic vlogic 0 {{vdd}}

* BIAS
xbias vdda 0 0 vp055 vp070 vp085 vp115 ib_cp ib_amp ib_vco ib_presc ib_div2 ib_buf bsc_bias
xmload_cp ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ input diodes of the blocks left out
xmload_amp ib_amp ib_amp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmload_div2 ib_div2 ib_div2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmload_buf ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* RATIO AND RESET
{sources}
vrst_src rst_src 0 pwl(0 0 {release:.4e} 0 {release + 1e-10:.4e} {{vdd}})
xrst_drv rst_src 0 0 vlogic vlogic rst sky130_fd_sc_hd__inv_1

* DIVIDER
cdiv2_p ckp 0 15f $ bsc_div2 clock input, taken at the interface limit
cdiv2_n ckn 0 15f
cw_ckp ckp 0 12f
cw_ckn ckn 0 12f
xpresc vdda 0 vccd 0 ckp ckn mc ib_presc pout bsc_presc
xswallow vccd 0 pout rst m0 m1 m2 s0 s1 mc fb bsc_swallow
cfb fb 0 10f $ bsc_pfd clock pin, logic counter and wire
"""


def top_deck(setting):
    """The ring at band 15 with vtune at vdda drives the divider at N = 13."""
    vdd = setting.vdd
    bits = "\n".join(f"vb{bit}_src b{bit}_src 0 {vdd * (TOP_BAND >> bit & 1):g}\n"
                     f"xb{bit}_drv b{bit}_src 0 0 vlogic vlogic b{bit} sky130_fd_sc_hd__buf_1" for bit in range(4))
    return f"""bsc_vco at its highest frequency driving bsc_presc and bsc_swallow
{common(setting, (FMAX_RATIO,) * 3)}
* OSCILLATOR AT ITS TOP
{bits}
vpd_src pd_src 0 0
xpd_drv pd_src 0 0 vlogic vlogic pd sky130_fd_sc_hd__buf_1
vsettle_src settle_src 0 0
xsettle_drv settle_src 0 0 vlogic vlogic settle sky130_fd_sc_hd__buf_1
xrtune vdda vtune 0 sky130_fd_pr__res_high_po w=1.41 l=25.45 $ vtune at the rail through the filter's 6 kohm R3
xvco vdda 0 vtune b0 b1 b2 b3 pd settle ib_vco ckp ckn bsc_vco
ikick 0 xvco.s1p pulse(0 50u 50p 20p 20p 50p 1)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p {TOP_STOP:.4e} 0 6p
wrdata top.txt v(ckp) v(ckn) v(fb) v(xpresc.q2p) v(xpresc.q2n)
.endc
.end
"""


def clocked_deck(setting, frequencies, swing):
    vdd = setting.vdd
    control = []
    for name, mhz, ratios, stop in runs(frequencies):
        control.append(f"* {name.upper()}")
        control += [f"alter @vring_{phase}[pulse] = [ {ring_wave(mhz, vdd, swing, phase)} ]" for phase in "pn"]
        control += [f"alter @v{bit}_src[pwl] = [ {wave} ]" for bit, wave in bit_waves(ratios, vdd).items()]
        control.append(f"tran 1p {stop:.4e} 0 {1e-6 / mhz / 50:.4e}")
        control.append(f"wrdata {name}.txt v(ckp) v(ckn) v(fb) v(xpresc.q2p) v(xpresc.q2n) i(vdda) i(vccd)")
        control.append("")
    control = "\n".join(control)
    return f"""bsc_presc and bsc_swallow: ratios, ratio step and speed
{common(setting, (24, 24, 24))}
* RING CLOCK
* The ring's CML buffer at the swing that the top run measured, 40 ps edges, 1 kohm output resistance.
vring_p ring_p 0 pulse({ring_wave(RING_MHZ, vdd, swing, "p")})
vring_n ring_n 0 pulse({ring_wave(RING_MHZ, vdd, swing, "n")})
rring_p ring_p ckp 1k
rring_n ring_n ckn 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

{control}
.endc
.end
"""


def waves(setting, name, supply=True):
    data = setting.folder / f"{name}.txt"
    wave = measure.read_wrdata(data)
    names = {key.lower(): key for key in wave}

    def column(vector):
        if vector not in names:
            raise measure.MeasureError(f"{data.name}: no column {vector}")
        return wave[names[vector]]

    time = column("time")
    result = {"time": time,
              "ckp": column("v(ckp)"), "ckn": column("v(ckn)"),
              "ring": measure.crossings(time, column("v(ckp)") - column("v(ckn)"), 0.0),
              "fb": measure.crossings(time, column("v(fb)"), setting.vdd / 2),
              "q2_fall": measure.crossings(time, column("v(xpresc.q2p)") - column("v(xpresc.q2n)"), 0.0, edge="fall")}
    if supply:
        result["supply"] = column("i(vdda)") + column("i(vccd)")
    return result


def cycle_counts(run, least):
    return measure.cycle_counts(run["ring"], run["fb"], least)


def steady_counts(run):
    """Counts of the whole frames after the first, which the reset release cuts at a phase that
    depends on the clock frequency."""
    try:
        return cycle_counts(run, 3)[1:]
    except measure.MeasureError:  # too few feedback edges: the divider stopped
        return np.array([0])


def top_figures(setting, figures):
    """Highest ring frequency and its swing, and whether the divider counts right behind it."""
    top = waves(setting, "top", supply=False)
    start, stop = TOP_STOP - TOP_WINDOW, TOP_STOP
    hertz = measure.frequency(top["time"], top["ckp"] - top["ckn"], 0.0, start, stop)
    late = top["time"] >= start
    swing = float(np.max(top["ckp"][late] - top["ckn"][late]))
    figures["ring_top_mhz"] = hertz / 1e6
    figures["ring_swing_v"] = swing
    counts = steady_counts(top)
    figures[f"n{FMAX_RATIO}_count_top"] = measure.worst_count(counts, FMAX_RATIO)
    return hertz / 1e6, swing, bool(np.all(counts == FMAX_RATIO))


def main():
    setting = spice.setting(["bsc_bias", "bsc_vco", "bsc_presc", "bsc_swallow"],
                            "prescaler and swallow counters: counts, ratio step, and speed up to past the ring's top")
    figures = {}

    # RING AT ITS TOP
    spice.run(top_deck(setting), setting.folder, "top")
    top_mhz, swing, top_right = top_figures(setting, figures)

    # CLOCKED RUNS
    frequencies = sweep(top_mhz)
    spice.run(clocked_deck(setting, frequencies, swing), setting.folder, "divider")

    static_right = True
    for ratio in (12, 18):
        counts = steady_counts(waves(setting, f"n{ratio}"))
        figures[f"n{ratio}_count"] = measure.worst_count(counts, ratio)
        static_right &= bool(np.all(counts == ratio))

    # RATIO STEP
    # The writes fall on reference falling edges, with the reference rising near the feedback edges
    # as in lock, so each lands mid-period whatever the first edge's corner-dependent delay.
    step = waves(setting, "step")
    counts = cycle_counts(step, 3)[:3]
    figures["n24_count"] = int(counts[0])
    figures["n25_count"] = int(counts[1])
    figures["n23_count"] = int(counts[2])
    figures["step_cycle"] = measure.step_cycle(step["fb"], counts, WRITE_25, 25)
    figures["current_ma"] = measure.mean_current(step["time"], step["supply"], step["fb"][0], step["fb"][1]) * 1e3
    delays = measure.feedback_delays(step["ring"], step["q2_fall"], step["fb"])
    figures["fb_delay_ps"] = float(np.mean(delays)) * 1e12

    # HIGHEST INPUT FREQUENCY
    # 1200 MHz counts as right when every ratio above divided right; above it, N = 13 in every
    # whole frame after the first.
    passes = [static_right and np.array_equal(counts, [24, 25, 23])]
    for mhz in frequencies:
        counts = steady_counts(waves(setting, f"fmax{mhz:.0f}"))
        figures[f"n{FMAX_RATIO}_count_{mhz:.0f}"] = measure.worst_count(counts, FMAX_RATIO)
        passes.append(bool(np.all(counts == FMAX_RATIO)))
    figures["fmax_mhz"] = measure.highest_passing((RING_MHZ, *frequencies), passes)
    figures["limit_found"] = int(not all(passes))  # 0: the divider still counted right at the end of the sweep
    figures["top_counts_right"] = int(top_right)
    figures["fmax_over_top"] = figures["fmax_mhz"] / top_mhz

    figures["cpu_s"] = spice.cpu_seconds()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    spice.bench_main(main, "divider bench")
