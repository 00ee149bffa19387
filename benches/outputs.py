#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bsc import measure, spice  # noqa: E402

OUTPUTS = ("clk_i", "clk_ib", "clk_q", "clk_qb")
PAIRS = {"": ("clk_i", "clk_q"), "b": ("clk_ib", "clk_qb")}
SUPPLIES = {"ring_bias": "vdda", "div2": "vdda_div2", "conv": "vdda_out", "logic": "vccd"}
REF_PERIOD = 20e-9

# RING SETTINGS
# Band and vtune that put the ring on bsc_bias near each frequency, from short runs of bsc_bias and
# bsc_vco at each corner, then trimmed to the frequencies that this bench reaches.
RING_POINTS = {
    "tt": {1200: (11, 0.86), 600: (4, 0.735)},
    "ss": {1200: (14, 0.875), 600: (7, 0.82)},
    "ff": {1200: (7, 0.9), 600: (1, 0.5)},
}
RING_TOLERANCE = 0.1

# SEQUENCE TIMES
# Four quick reference edges clear the reference-side selects, whose power-up state is arbitrary.
# After them the reference is a plain 50 MHz clock, and the logic moves its controls just after
# a rising reference edge.
BURST = (0.2e-9, 0.7e-9, 1.2e-9, 1.7e-9)
OUT_EN_RISE = 1e-9
# The converters' bias feedback settles with a time constant of about 5 ns. Each ring frequency
# therefore runs a transient of its own from its own operating point, SETTLE long before its
# window, which settles closer than a change of band in one run does in the same time. Under
# mismatch the I and Q converters start up to 2.6 deg apart, and 20 ns leaves about 0.1 deg of it;
# 10 ns left 0.7 deg at 1200 MHz.
SETTLE = 20e-9
WINDOW_CYCLES = 3
# Both rings take the largest step of 50 a cycle at 1200 MHz. At 50 a cycle of the 600 MHz ring
# (33 ps) its I/Q errors were off by up to 0.6 deg against a run at 4 ps.
STEP_MAX = 1e-6 / 1200 / 50


def pwl(points):
    return "pwl(" + " ".join(f"{time * 1e9:.4f}n {level}" for time, level in points) + ")"


def step(time, before, after, rise=100e-12):
    return [(0.0, before), (time, before), (time + rise, after)]


def reference_edges(stop, burst, first=2e-9):
    """Edge times of the reference: the clearing burst if asked, then 50 MHz from the last rise."""
    edges = list(burst) if burst else [first]
    while edges[-1] + REF_PERIOD / 2 < stop:
        edges.append(edges[-1] + REF_PERIOD / 2)
    points, level = [(0.0, "0")], "0"
    for time in edges:
        new = "{vdd}" if level == "0" else "0"
        points += [(time, level), (time + 100e-12, new)]
        level = new
    return points


def ring_controls(band, tune, vdd):
    """Levels of the four band bits and of vtune."""
    return [[(0.0, f"{vdd * (band >> bit & 1):g}")] for bit in range(4)], [(0.0, f"{tune:g}")]


def ring_alters(band, tune, vdd):
    """Control lines that move the constant band bits and vtune to another setting between transients."""
    bits, levels = ring_controls(band, tune, vdd)
    lines = [f"alter vb{bit}_src dc = {points[0][1]}" for bit, points in enumerate(bits)]
    return lines + [f"alter vtune_src dc = {levels[0][1]}"]


def source(points):
    """A constant level as a DC value, so that alter can move it, or else a PWL."""
    return f"dc {points[0][1]}" if len(points) == 1 else pwl(points)


def deck(setting, title, controls, analysis, options="method=trap"):
    """Bias, ring, divider and outputs with their drivers and loads; controls are PWL point lists."""
    bits = "\n".join(f"vb{bit}_src b{bit}_src 0 {source(points)}\n"
                     f"xb{bit}_drv b{bit}_src 0 0 vlogic vlogic b{bit} sky130_fd_sc_hd__buf_1"
                     for bit, points in enumerate(controls["bits"]))
    return f"""{title}
{setting.includes()}.options {options}

* SUPPLIES
* The divider and the converters' first stages have supplies of their own for their currents.
vdda vdda 0 {{vdd}}
vdda_div2 vdda_div2 0 {{vdd}}
vdda_out vdda_out 0 {{vdd}}
vccd vccd 0 {{vdd}}
vlogic vlogic 0 {{vdd}}

* REFERENCE AND CONTROLS
vref_src ref_src 0 {pwl(controls["ref"])}
xref_drv ref_src 0 0 vlogic vlogic ref_clk sky130_fd_sc_hd__buf_2
vout_en_src out_en_src 0 {pwl(controls["out_en"])}
xout_en_drv out_en_src 0 0 vlogic vlogic out_en sky130_fd_sc_hd__buf_1
vbypass_src bypass_src 0 {pwl(controls["bypass"])}
xbypass_drv bypass_src 0 0 vlogic vlogic bypass sky130_fd_sc_hd__buf_1
vpd_src pd_src 0 {pwl(controls["pd"])}
xpd_drv pd_src 0 0 vlogic vlogic analog_pd sky130_fd_sc_hd__buf_1
vsettle_src settle_src 0 0
xsettle_drv settle_src 0 0 vlogic vlogic vco_settle sky130_fd_sc_hd__buf_1
{bits}

* BIAS
xbias vdda 0 analog_pd vp055 vp070 vp085 vp115 ib_cp ib_amp ib_vco ib_presc ib_div2 ib_buf bsc_bias
xmload_cp ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ input diodes of the blocks left out
xmload_amp ib_amp ib_amp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmload_presc ib_presc ib_presc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* OSCILLATOR
* vtune comes through the filter's 6 kohm R3 and holds still in each transient, so C3 is left out.
vtune_src tune_src 0 {source(controls["vtune"])}
xrtune tune_src vtune 0 sky130_fd_pr__res_high_po w=1.41 l=25.45
xvco vdda 0 vtune b0 b1 b2 b3 analog_pd vco_settle ib_vco ckp ckn bsc_vco
cw_ckp ckp 0 12f
cw_ckn ckn 0 12f
cpresc_p ckp 0 3.3f $ bsc_presc clock input
cpresc_n ckn 0 3.3f

* DIVIDER AND OUTPUTS
xdiv2 vdda_div2 0 ckp ckn ib_div2 ip in qp qn bsc_div2
xout vdda_out 0 vccd 0 ip in qp qn ib_buf ref_clk out_en bypass analog_pd clk_i clk_ib clk_q clk_qb bsc_outbuf
cw_ip ip 0 5f
cw_in in 0 5f
cw_qp qp 0 5f
cw_qn qn 0 5f
cload_i clk_i 0 100f
cload_ib clk_ib 0 100f
cload_q clk_q 0 100f
cload_qb clk_qb 0 100f

* START
* Ring and divider start from their balanced operating point, where the CML lines sit at their
* running mean, so the converters' coupling capacitors (25 ns to settle) start with the right charge.
* A kick into each then starts it.
ikick_ring 0 xvco.s1p pulse(0 50u 50p 20p 20p 50p 1)
ikick_div2 0 ip pulse(0 20u 0.1n 20p 20p 30p 1)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{analysis}
.endc
.end
"""


def read(path, vectors):
    wave = measure.read_wrdata(path)
    names = {key.lower(): key for key in wave}
    for vector in ("time", *vectors):
        if vector not in names:
            raise measure.MeasureError(f"{Path(path).name}: no column {vector}")
    return {vector: wave[key] for vector, key in names.items()}


def edges(wave, output, level, start=0.0, stop=np.inf):
    return measure.window_edges(wave["time"], wave[f"v({output})"], level, start, stop)


def window(mhz):
    """Start and stop of the measured output cycles and the stop time of the transient at one ring frequency."""
    # The window holds WINDOW_CYCLES whole output cycles even with the ring at the slow end of its tolerance.
    length = WINDOW_CYCLES * 2e-6 / mhz / (1 - RING_TOLERANCE)
    return SETTLE, SETTLE + length, SETTLE + length + 0.3e-9


def corner_points(setting):
    if setting.corner not in RING_POINTS:
        raise ValueError(f"no ring settings for corner {setting.corner!r}")
    return RING_POINTS[setting.corner]


def figures_of(setting, mhz, wave, start, stop, figures):
    """Ring frequency, I/Q errors, duty and shortest phase over one window."""
    hertz = measure.frequency(wave["time"], wave["v(ckp)"] - wave["v(ckn)"], 0.0, start, stop)
    if abs(hertz / (mhz * 1e6) - 1) > RING_TOLERANCE:
        raise measure.MeasureError(f"the ring runs at {hertz / 1e6:.1f} MHz, not near {mhz} MHz")
    figures[f"ring_{mhz}_mhz"] = hertz / 1e6

    found = {output: edges(wave, output, setting.vdd / 2, start, stop) for output in OUTPUTS}
    errors = []
    for pair, (first, second) in PAIRS.items():
        rise, fall = measure.quadrature_errors(*found[first], *found[second])
        figures[f"iq_rise{pair}_{mhz}_deg"], figures[f"iq_fall{pair}_{mhz}_deg"] = rise, fall
        errors += [rise, fall]
    figures[f"iq_err_{mhz}_deg"] = max(abs(error) for error in errors)

    duties = [measure.duty_pct(*found[output]) for output in OUTPUTS]
    figures[f"duty_min_{mhz}_pct"] = min(duties)
    figures[f"duty_max_{mhz}_pct"] = max(duties)

    # The shortest phase is scaled to the exact ring frequency, which the bench reaches only nearly.
    scale = (2e-6 / mhz) / measure.mean_period(found["clk_i"][0])
    figures[f"pulse_min_{mhz}_ns"] = min(measure.shortest_phase(*found[output]) for output in OUTPUTS) * scale * 1e9
    for block, supply in SUPPLIES.items():
        figures[f"current_{block}_{mhz}_ma"] = measure.mean_current(wave["time"], wave[f"i({supply})"], start, stop) * 1e3
    figures[f"current_{mhz}_ma"] = sum(figures[f"current_{block}_{mhz}_ma"] for block in SUPPLIES)


def main():
    setting = spice.setting(["bsc_bias", "bsc_vco", "bsc_div2", "bsc_outbuf"],
                            "I/Q phase, duty and pulses of the divide-by-two and outputs, driven by the ring")
    points = corner_points(setting)
    frequencies = list(points)
    stop = max(window(mhz)[2] for mhz in frequencies)
    bits, tune = ring_controls(*points[frequencies[0]], setting.vdd)
    controls = {"ref": reference_edges(stop, BURST), "out_en": step(OUT_EN_RISE, "0", "{vdd}"),
                "bypass": [(0.0, "0")], "pd": [(0.0, "0")], "bits": bits, "vtune": tune}
    vectors = "v(ckp) v(ckn) " + " ".join(f"v({output})" for output in OUTPUTS) + "".join(f" i({supply})" for supply in SUPPLIES.values())

    # One transient a ring frequency, in one session so that the netlist is parsed once
    analysis = []
    for index, mhz in enumerate(frequencies):
        if index:
            analysis += ring_alters(*points[mhz], setting.vdd)
        analysis += [f"tran 1p {window(mhz)[2]:.4e} 0 {STEP_MAX:.4e}", f"wrdata iq_{mhz}.txt {vectors}"]
    spice.run(deck(setting, "bsc_vco, bsc_div2 and bsc_outbuf on bsc_bias: I/Q phase", controls, "\n".join(analysis),
                   "method=trap klu"), setting.folder, "iq")

    figures = {}
    for mhz in frequencies:
        wave = read(setting.folder / f"iq_{mhz}.txt", vectors.split())
        start, end, _ = window(mhz)
        figures_of(setting, mhz, wave, start, end, figures)
    figures["phase_error_deg"] = max(figures[f"iq_err_{mhz}_deg"] for mhz in frequencies)
    figures["duty_min_pct"] = min(figures[f"duty_min_{mhz}_pct"] for mhz in frequencies)
    figures["duty_max_pct"] = max(figures[f"duty_max_{mhz}_pct"] for mhz in frequencies)
    figures["pulse_min_ns"] = figures[f"pulse_min_{max(frequencies)}_ns"]
    figures["cpu_s"] = spice.cpu_seconds()
    measure.print_figures(figures)


if __name__ == "__main__":
    spice.bench_main(main, "iq bench")
