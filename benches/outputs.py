#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bsc import measure, spice  # noqa: E402

SWING = 0.5
EDGE = 40e-12
REF_PERIOD = 20e-9
SHORTEST_PULSE = 0.8e-9
# 600 MHz, less 8 ps of numerical allowance on an exact 1.6667 ns period
SHORTEST_PERIOD = 1.667e-9 * 0.995
OUTPUTS = ("clk_i", "clk_ib", "clk_q", "clk_qb")

# SEQUENCE TIMES
# Four quick reference edges clear the reference-side selects, whose power-up state is arbitrary.
# After them the reference is a plain 50 MHz clock, and the logic moves its controls just after
# a rising reference edge.
BURST = (0.3e-9, 1.3e-9, 2.3e-9, 3.3e-9)
OUT_EN_RISE = 2.5e-9
OUT_EN_FALL = 13.5e-9
PD_RISE = OUT_EN_FALL + 2 * REF_PERIOD
RUN_STOP = PD_RISE + 4.5e-9
COUNT_FROM = 4e-9
BYPASS_RISE = 1e-9
BYPASS_FIRST_EDGE = 2e-9
BYPASS_STOP = 45e-9


def pwl(points):
    return "pwl(" + " ".join(f"{time * 1e9:.4f}n {level}" for time, level in points) + ")"


def step(time, before, after, rise=100e-12):
    return [(0.0, before), (time, before), (time + rise, after)]


def reference_edges(stop, burst):
    """Edge times of the reference: the clearing burst if asked, then 50 MHz from the last rise."""
    edges = list(burst) if burst else [BYPASS_FIRST_EDGE]
    while edges[-1] + REF_PERIOD / 2 < stop:
        edges.append(edges[-1] + REF_PERIOD / 2)
    points, level = [(0.0, "0")], "0"
    for time in edges:
        new = "{vdd}" if level == "0" else "0"
        points += [(time, level), (time + 100e-12, new)]
        level = new
    return points


def deck(setting, title, clock_mhz, stop, data, burst, controls, analysis=None):
    start = ""
    if controls.get("level") is not None:
        level = controls["level"]
        start = f"""* START
* The converters' coupling capacitors take their charge from the operating point, and their bias
* settles in 25 ns. The four CML lines are therefore held at their common running mean (the
* balanced level of the latches) for the operating point, where a mismatched latch would sit at
* its amplified offset. A 1 fC kick then starts the divider.
.ic v(ip)={level:.4f} v(in)={level:.4f} v(qp)={level:.4f} v(qn)={level:.4f}
ikick 0 ip pulse(0 20u 0.1n 20p 20p 30p 1)"""
    if clock_mhz:
        period = 1e-6 / clock_mhz
        high = period / 2 - EDGE
        clock = (f"vclk_p clk_src_p 0 pulse({{vdd}} {{vdd-{SWING}}} 0 {EDGE} {EDGE} {high:.5e} {period:.5e})\n"
                 f"vclk_n clk_src_n 0 pulse({{vdd-{SWING}}} {{vdd}} 0 {EDGE} {EDGE} {high:.5e} {period:.5e})")
        step_max = period / 50
    else:
        clock = "vclk_p clk_src_p 0 {vdd}\nvclk_n clk_src_n 0 {vdd}"
        step_max = 50e-12
    analysis = analysis or (f"tran 1p {stop:.4e} 0 {step_max:.4e}\n"
                            f"wrdata {data} v(ref_clk) v(clk_i) v(clk_ib) v(clk_q) v(clk_qb) i(vdda) i(vccd)")
    return f"""{title}
{setting.includes()}.options method=trap

* SUPPLIES
vdda vdda 0 {{vdd}}
vccd vccd 0 {{vdd}}
vlogic vlogic 0 {{vdd}}

* RING CLOCK
* The ring's CML buffer: levels at vdda and 0.5 V below, 40 ps edges, 1 kohm output resistance.
{clock}
rclk_p clk_src_p ckp 1k
rclk_n clk_src_n ckn 1k
cw_ckp ckp 0 5f
cw_ckn ckn 0 5f

* BIAS
* Both bias currents stop with analog_pd, as bsc_bias does.
iib_div2 vdda ib_div2 {pwl(controls["bias"])}
iib_buf vdda ib_buf {pwl(controls["bias"])}

* REFERENCE AND CONTROLS
vref_src ref_src 0 {pwl(reference_edges(stop, burst))}
xref_drv ref_src 0 0 vlogic vlogic ref_clk sky130_fd_sc_hd__buf_2
vout_en_src out_en_src 0 {pwl(controls["out_en"])}
xout_en_drv out_en_src 0 0 vlogic vlogic out_en sky130_fd_sc_hd__buf_1
vbypass_src bypass_src 0 {pwl(controls["bypass"])}
xbypass_drv bypass_src 0 0 vlogic vlogic bypass sky130_fd_sc_hd__buf_1
vpd_src pd_src 0 {pwl(controls["pd"])}
xpd_drv pd_src 0 0 vlogic vlogic analog_pd sky130_fd_sc_hd__buf_1

* DIVIDER AND OUTPUTS
xdiv2 vdda 0 ckp ckn ib_div2 ip in qp qn bsc_div2
xout vdda 0 vccd 0 ip in qp qn ib_buf ref_clk out_en bypass analog_pd clk_i clk_ib clk_q clk_qb bsc_outbuf
cw_ip ip 0 5f
cw_in in 0 5f
cw_qp qp 0 5f
cw_qn qn 0 5f
cload_i clk_i 0 100f
cload_ib clk_ib 0 100f
cload_q clk_q 0 100f
cload_qb clk_qb 0 100f

{start}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{analysis}
.endc
.end
"""


def simulate(setting, name, clock_mhz, stop, burst, **changes):
    """One run; controls not given stay at out_en=0, bypass=0, analog_pd=0 with the bias on."""
    controls = {"out_en": [(0.0, "0")], "bypass": [(0.0, "0")], "pd": [(0.0, "0")], "bias": [(0.0, "20u")],
                "level": None}
    controls.update(changes)
    data = setting.folder / f"{name}.txt"
    text = deck(setting, f"bsc_div2 and bsc_outbuf, {name}", clock_mhz, stop, data.name, burst, controls)
    spice.run(text, setting.folder, name)
    wave = measure.read_wrdata(data)
    names = {key.lower(): key for key in wave}
    for vector in ("time", "v(ref_clk)", "i(vdda)", "i(vccd)", *(f"v({output})" for output in OUTPUTS)):
        if vector not in names:
            raise measure.MeasureError(f"{data.name}: no column {vector}")
    return {vector: wave[key] for vector, key in names.items()}


def balanced_level(setting):
    """Mean of the four CML lines at the operating point, where the latches sit balanced."""
    controls = {"out_en": [(0.0, "0")], "bypass": [(0.0, "0")], "pd": [(0.0, "0")], "bias": [(0.0, "20u")]}
    text = deck(setting, "bsc_div2 and bsc_outbuf, balanced level", 600, 1e-9, "", None, controls,
                analysis="op\nprint v(ip) v(in) v(qp) v(qn)")
    log = spice.run(text, setting.folder, "level")
    values = spice.measures(log, ("v(ip)", "v(in)", "v(qp)", "v(qn)"))
    return float(np.mean(list(values.values())))


def edges(wave, output, level, start=0.0, stop=np.inf):
    return measure.window_edges(wave["time"], wave[f"v({output})"], level, start, stop)


def runts(wave, output, level):
    rise, fall = edges(wave, output, level, COUNT_FROM)
    return measure.runt_count(rise, fall, SHORTEST_PULSE, SHORTEST_PERIOD)


def running(setting, name, clock_mhz, cycles, figures, level, stop=None, **changes):
    """Open the gate, let the outputs settle, then measure phase, duty and current over whole cycles."""
    out_period = 2e-6 / clock_mhz
    window_start = OUT_EN_RISE + 3 * out_period
    window_stop = window_start + cycles * out_period
    changes.setdefault("out_en", step(OUT_EN_RISE, "0", "{vdd}"))
    wave = simulate(setting, name, clock_mhz, stop or window_stop + 0.2e-9, BURST, level=level, **changes)
    threshold = setting.vdd / 2
    rise_i, fall_i = edges(wave, "clk_i", threshold, window_start, window_stop)
    rise_q, fall_q = edges(wave, "clk_q", threshold, window_start, window_stop)
    figures[f"iq_err_{clock_mhz}_deg"] = measure.quadrature_error(rise_i, fall_i, rise_q, fall_q, out_period)
    duties = [measure.duty_pct(*edges(wave, output, threshold, window_start, window_stop)) for output in OUTPUTS]
    supply = wave["i(vdda)"] + wave["i(vccd)"]
    return wave, duties, measure.mean_current(wave["time"], supply, window_start, window_stop)


def main():
    setting = spice.setting(["bsc_div2", "bsc_outbuf"], "quadrature divider and outputs: phase, duty, gate, bypass")
    figures = {}
    threshold = setting.vdd / 2
    balanced = balanced_level(setting)

    # LOCKED, THEN OUT_EN FALLS AND ANALOG_PD RISES
    out_en = step(OUT_EN_RISE, "0", "{vdd}") + [(OUT_EN_FALL, "{vdd}"), (OUT_EN_FALL + 100e-12, "0")]
    wave, duties_1200, current = running(setting, "seq_pd", 1200, 4, figures, balanced, stop=RUN_STOP, out_en=out_en,
                                         pd=step(PD_RISE, "0", "{vdd}"), bias=step(PD_RISE, "20u", "0", 500e-12))
    figures["current_ma"] = current * 1e3
    figures["runts_pd"] = sum(runts(wave, output, threshold) for output in OUTPUTS)
    figures["high_after_pd"] = sum(int(measure.exceeds(wave["time"], wave[f"v({output})"], threshold, RUN_STOP - 1e-9))
                                   for output in OUTPUTS)

    # 600 MHZ CLOCK
    _, duties_600, _ = running(setting, "run_600", 600, 4, figures, balanced)
    figures["phase_error_deg"] = max(figures["iq_err_600_deg"], figures["iq_err_1200_deg"])
    figures["duty_min_pct"] = min(duties_600 + duties_1200)
    figures["duty_max_pct"] = max(duties_600 + duties_1200)

    # BYPASS WITH THE PLL NEVER STARTED
    wave = simulate(setting, "seq_bypass", 0, BYPASS_STOP, None, bypass=step(BYPASS_RISE, "0", "{vdd}"),
                    pd=[(0.0, "{vdd}")], bias=[(0.0, "0")])
    rise_ref, _ = edges(wave, "ref_clk", threshold)
    rise_i, _ = edges(wave, "clk_i", threshold)
    figures["bypass_edges"] = measure.following_edge_count(rise_ref, rise_i, 1e-9)
    figures["runts_bypass"] = sum(runts(wave, output, threshold) for output in OUTPUTS)

    figures["cpu_s"] = spice.cpu_seconds()
    order = ("iq_err_600_deg", "iq_err_1200_deg", "phase_error_deg", "duty_min_pct", "duty_max_pct", "current_ma",
             "runts_pd", "high_after_pd", "bypass_edges", "runts_bypass", "cpu_s")
    for name in order:
        value = measure.finite(name, float(figures[name]))
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, spice.SimulationError, ValueError) as error:
        print(f"outputs bench: {error}", file=sys.stderr)
        sys.exit(1)
