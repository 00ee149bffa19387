#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from bsc import measure, spice  # noqa: E402
import outputs  # noqa: E402

BLOCKS = ["bsc_bias", "bsc_pfd", "bsc_cp", "bsc_cp_amp", "bsc_lf", "bsc_vco", "bsc_presc", "bsc_swallow", "bsc_div2",
          "bsc_outbuf"]
OUTPUTS = outputs.OUTPUTS
SHORTEST_PULSE = 0.8e-9
SHORTEST_PERIOD = 1.667e-9
MATCH = 2e-9  # an output edge follows its reference edge within this time in bypass
COUNT_FROM = 2.5e-9  # the start-up burst has cleared the reference-side selects
TRANSIENT_OPTIONS = "method=trap klu"

# POWER-DOWN SEQUENCE
# The logic drops out_en just after a rising reference edge (11.7 ns) and raises analog_pd later.
# The bench waits 10 ns, less than the logic's wait of a reference cycle or more.
OUT_EN_FALL = 12e-9
PD_RISE = 22e-9
PD_STOP = 27e-9
LOW_FROM = PD_RISE + 2e-9

# BYPASS WITH THE PLL STOPPED
# The logic raises the bypass pin only once analog_pd is high, and lowers analog_pd one reference
# cycle after the pin falls. The reference rises every 20 ns from 2 ns. The selects take the bypass
# request at the rise at 2 ns and pass the reference from 12 ns. After the exit just past the rise at
# 42 ns, analog_pd falls just past the rise at 62 ns, I and Q end their last pulse at the fall at
# 72 ns, and IB and QB at the rise at 82 ns.
BYPASS_RISE = 1e-9
BYPASS_FALL = 42.3e-9
BYPASS_PD_FALL = 62.3e-9
BYPASS_ENGAGED = 20e-9
BYPASS_STOP = 88e-9
BYPASS_LOW_FROM = 85e-9

# WARM RESET WHILE RUNNING
# rst_n clears out_en and sets the band register to band 0 at once, and analog_pd follows at the
# fifth rising reference edge. The bench resets just ahead of the rise at 11.7 ns, which gives the
# shortest gap the logic allows, 80 ns. vtune is held, because the preset moves it with a time
# constant of about 90 ns while the gate closes within a few ns.
RESET_FALL = 11.6e-9
RESET_BAND = 0
RESET_PD_RISE = 91.9e-9
RESET_STOP = 97e-9
RESET_LOW_FROM = RESET_PD_RISE + 2e-9


def scaled_runts(rise, fall, out_period):
    """Pulses and periods short of 0.8 ns and 1.667 ns, both scaled to the shortest output period of the running ring."""
    scale = out_period / SHORTEST_PERIOD
    return measure.runt_count(rise, fall, SHORTEST_PULSE * scale, SHORTEST_PERIOD * scale * 0.995)


def core_deck(setting):
    """The whole analog top in power-down, for its supply current."""
    vdd = setting.vdd
    low = "0"
    pins = {"ref_clk": low, "band0": low, "band1": low, "band2": low, "band3": vdd, "code0": low, "code1": vdd,
            "code2": vdd, "code3": low, "code4": vdd, "code5": low, "m0": low, "m1": vdd, "m2": vdd, "s0": low, "s1": low,
            "pump_en": low, "preset_en": low, "sel0": vdd, "sel1": low, "analog_pd": vdd, "vco_settle": low,
            "div_rst": vdd, "out_en": low, "bypass": low}
    sources = "\n".join(f"v{pin}_src {pin}_src 0 {level}\nx{pin}_drv {pin}_src 0 0 vlogic vlogic {pin} sky130_fd_sc_hd__buf_1"
                        for pin, level in pins.items())
    return f"""bsc_core in power-down: supply current
{setting.includes()}.include {spice.ROOT / 'spice' / 'bsc_core.spice'}
.options method=trap

* SUPPLIES
vdda vdda 0 {{vdd}}
vccd vccd 0 {{vdd}}
vlogic vlogic 0 {{vdd}}

* CONTROLS
{sources}

* CORE
xcore vdda 0 vccd 0 {' '.join(pins)} fb_clk far_up far_dn clk_i clk_ib clk_q clk_qb bsc_core
cload_i clk_i 0 100f
cload_ib clk_ib 0 100f
cload_q clk_q 0 100f
cload_qb clk_qb 0 100f

.control
set num_threads=1
op
print i(vdda) i(vccd)
.endc
.end
"""


def power_down(setting, ring, figures):
    controls = {"ref": outputs.reference_edges(PD_STOP, outputs.BURST),
                "out_en": outputs.step(outputs.OUT_EN_RISE, "0", "{vdd}") + [(OUT_EN_FALL, "{vdd}"),
                                                                               (OUT_EN_FALL + 100e-12, "0")],
                "bypass": [(0.0, "0")], "pd": outputs.step(PD_RISE, "0", "{vdd}")}
    controls["bits"], controls["vtune"] = outputs.ring_controls(*ring, setting.vdd)
    vectors = "v(ckp) v(ckn) " + " ".join(f"v({output})" for output in OUTPUTS)
    analysis = f"tran 1p {PD_STOP:.4e} 0 25p\nwrdata power_down.txt {vectors}"
    spice.run(outputs.deck(setting, "bsc_vco, bsc_div2 and bsc_outbuf on bsc_bias: power-down", controls, analysis,
                           TRANSIENT_OPTIONS), setting.folder, "power_down")
    wave = outputs.read(setting.folder / "power_down.txt", vectors.split())

    fastest, figures["runts_pd"], figures["high_after_pd"] = shutdown_figures(wave, setting.vdd, PD_RISE, LOW_FROM,
                                                                              "analog_pd")
    figures["ring_max_mhz"] = 1e-6 / fastest


def shutdown_figures(wave, vdd, event, low_from, name):
    """The ring's fastest cycle before event, the outputs' runts and the outputs still high from low_from on.
    The ring settles from its operating point over the run, so the runt limits follow its fastest cycle."""
    cycles = measure.crossings(wave["time"], wave["v(ckp)"] - wave["v(ckn)"], 0.0)
    cycles = np.diff(cycles[(cycles >= COUNT_FROM) & (cycles <= event)])
    if cycles.size < 4:
        raise measure.MeasureError(f"the ring ran {cycles.size} cycles before {name}")
    fastest = float(np.min(cycles))
    runts, high = 0, 0
    for output in OUTPUTS:
        rise, fall = outputs.edges(wave, output, vdd / 2, COUNT_FROM)
        runts += scaled_runts(rise, fall, 2 * fastest)
        high += int(measure.exceeds(wave["time"], wave[f"v({output})"], vdd / 2, low_from))
    return fastest, runts, high


def bypass(setting, ring, figures):
    controls = {"ref": outputs.reference_edges(BYPASS_STOP, None),
                "out_en": [(0.0, "0")],
                "bypass": outputs.step(BYPASS_RISE, "0", "{vdd}") + [(BYPASS_FALL, "{vdd}"), (BYPASS_FALL + 100e-12, "0")],
                "pd": outputs.step(BYPASS_PD_FALL, "{vdd}", "0")}
    controls["bits"], controls["vtune"] = outputs.ring_controls(*ring, setting.vdd)
    vectors = "v(ref_clk) " + " ".join(f"v({output})" for output in OUTPUTS)
    analysis = f"tran 1p {BYPASS_STOP:.4e} 0 100p\nwrdata bypass.txt {vectors}"
    spice.run(outputs.deck(setting, "bsc_vco, bsc_div2 and bsc_outbuf on bsc_bias: bypass", controls, analysis,
                           TRANSIENT_OPTIONS), setting.folder, "bypass")
    wave = outputs.read(setting.folder / "bypass.txt", vectors.split())

    level = setting.vdd / 2
    ref_rise, ref_fall = outputs.edges(wave, "ref_clk", level)
    missed, runts, high, delays = 0, 0, 0, []
    for output in OUTPUTS:
        rise, fall = outputs.edges(wave, output, level)
        following = ref_rise if output in ("clk_i", "clk_q") else ref_fall
        missed += measure.missed_edges(following, rise, BYPASS_ENGAGED, BYPASS_FALL, MATCH)
        runts += measure.runt_count(rise, fall, SHORTEST_PULSE, SHORTEST_PERIOD)
        high += int(measure.exceeds(wave["time"], wave[f"v({output})"], level, BYPASS_LOW_FROM))
        due = following[(following >= BYPASS_ENGAGED) & (following <= BYPASS_FALL)]
        delays += [rise[np.searchsorted(rise, edge)] - edge for edge in due if np.searchsorted(rise, edge) < rise.size]
    figures["bypass_missed"] = missed
    figures["bypass_delay_ps"] = float(np.max(delays)) * 1e12 if delays else float("nan")
    figures["runts_bypass"] = runts
    figures["high_after_bypass"] = high


def warm_reset(setting, ring, figures):
    band, tune = ring
    controls = {"ref": outputs.reference_edges(RESET_STOP, outputs.BURST),
                "out_en": outputs.step(outputs.OUT_EN_RISE, "0", "{vdd}") + [(RESET_FALL, "{vdd}"),
                                                                               (RESET_FALL + 100e-12, "0")],
                "bypass": [(0.0, "0")], "pd": outputs.step(RESET_PD_RISE, "0", "{vdd}")}
    controls["bits"], controls["vtune"] = outputs.ring_controls(band, tune, setting.vdd)
    for bit, points in enumerate(controls["bits"]):
        after = f"{setting.vdd * (RESET_BAND >> bit & 1):g}"
        if after != points[0][1]:
            controls["bits"][bit] = outputs.step(RESET_FALL, points[0][1], after)
    vectors = "v(ckp) v(ckn) " + " ".join(f"v({output})" for output in OUTPUTS)
    analysis = f"tran 1p {RESET_STOP:.4e} 0 25p\nwrdata warm_reset.txt {vectors}"
    spice.run(outputs.deck(setting, "bsc_vco, bsc_div2 and bsc_outbuf on bsc_bias: warm reset", controls, analysis,
                           TRANSIENT_OPTIONS), setting.folder, "warm_reset")
    wave = outputs.read(setting.folder / "warm_reset.txt", vectors.split())

    _, figures["runts_reset"], figures["high_after_reset"] = shutdown_figures(wave, setting.vdd, RESET_FALL,
                                                                             RESET_LOW_FROM, "the reset")


def main():
    setting = spice.setting(BLOCKS, "power-down and bypass sequences of the outputs, and the power-down current")
    ring = outputs.corner_points(setting)[1200]
    figures = {}
    power_down(setting, ring, figures)
    bypass(setting, ring, figures)
    warm_reset(setting, ring, figures)

    log = spice.run(core_deck(setting), setting.folder, "core_pd")
    currents = spice.measures(log, ("i(vdda)", "i(vccd)"))
    figures["pd_current_ua"] = -(currents["i(vdda)"] + currents["i(vccd)"]) * 1e6

    figures["cpu_s"] = spice.cpu_seconds()
    measure.print_figures(figures)


if __name__ == "__main__":
    spice.bench_main(main, "sequences bench")
