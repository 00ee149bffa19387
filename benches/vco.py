#!/usr/bin/env python3
"""Band bank of bsc_vco on bsc_bias, with the tuning pole, noise and start-up at the lock point."""

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bsc import measure, spice  # noqa: E402

BANDS = range(16)
LEVELS = (0.5, 0.55, 0.65, 0.8, 0.9, 1.05, 1.15, 1.2)
GAIN_POINTS = ((0.6, 0.55, 0.65), (0.85, 0.8, 0.9), (1.1, 1.05, 1.15))
CHORD = (0.55, 1.15)
LOCK_HZ, LOCK_LEVEL, LOCK_STEP = 1.2e9, 0.85, 0.02
OFFSET = 1e6

# The band plan at tt sets each band's time step and each level's window.
# A corner more than 30% slower than this plan runs out of cycles and fails the bench.
PLAN_HZ = 420e6
PLAN_STEP = 1.088
PLAN_SLOPE = 0.39
STEPS_PER_CYCLE = 50
SLOWEST = 0.7
CYCLES = 3

# Start-up from the operating point reached 0.1% of the final frequency in about 10 ns at tt. A 0.15 V step
# of vtune settles with the tuning pole (2 to 3 ns), and the bench checks that wait against the fitted pole.
START = 12e-9
SETTLE = 12e-9
RAMP = 50e-12
RESIDUAL = 1e-3

# Each output drives a bsc_presc and a bsc_div2 input (about 15 fF each) and 12 fF of wire.
LOAD = "42f"

# Start-up sequence: analog_pd falls, settle is high for the 32 reference cycles of BIAS.
PD_FALL = 5e-9
BIAS_TIME = 640e-9
SETTLE_BAND, SETTLE_LEVEL = 0, 0.70
SETTLE_WINDOW = 30e-9
RELEASE = 10e-9

FOOT = ("xmfix", "xmtune")
DEVICE = "m.xvco.{}.msky130_fd_pr__nfet_01v8"

# Ring devices, band bank, decoder, buffer and power-down switches carry no current of the tuning path.
NOT_PATH = r"^[mr]\.xvco\.(xm[rl]\d|xms\d|xmi\d|xmg\d|xme\d|xmb[abt]\.|xrl[ab]|xmpd)"


def plan(band):
    """Time step of one band, and its vtune levels with the start and end of each."""
    hertz = PLAN_HZ * PLAN_STEP ** band
    step = 1 / (STEPS_PER_CYCLE * hertz)
    windows, start = [], 0.0
    for index, level in enumerate(LEVELS):
        settle = START if index == 0 else SETTLE
        stop = start + settle + (CYCLES + 1) / (SLOWEST * hertz * (1 + PLAN_SLOPE * (level - 0.85)))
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


def circuit(setting, control):
    """The bias, the oscillator and its loads, with logic inputs from kit inverters."""
    vdd = setting.vdd
    return [
        setting.includes().rstrip(),
        ".options method=trap",
        "",
        "* SUPPLIES",
        "vsup vdda 0 {vdd}",
        "vbias bias_vdda 0 {vdd}",
        "vdig vccd 0 {vdd}",
        "",
        "* LOGIC INPUTS",
        *(f"vb{bit}in b{bit}_in 0 {vdd:g}" for bit in range(4)),
        *(f"xinv_b{bit} b{bit}_in 0 0 vccd vccd b{bit} sky130_fd_sc_hd__inv_1" for bit in range(4)),
        f"vpdin pd_in 0 pwl(0 {control['pd']} 1n {control['pd']})",
        "xinv_pd pd_in 0 0 vccd vccd pd sky130_fd_sc_hd__inv_1",
        f"vsettlein settle_in 0 pwl(0 {control['settle']} 1n {control['settle']})",
        "xinv_settle settle_in 0 0 vccd vccd settle sky130_fd_sc_hd__inv_1",
        f"vtune vtune 0 {control['vtune']}",
        "",
        "* BIAS AND ITS OTHER LOADS",
        "xbias bias_vdda 0 pd vp055 vp070 vp085 vp115 ib_cp ib_amp ib_vco ib_presc ib_div2 ib_buf bsc_bias",
        *(f"rload_{pin} {pin} 0 20k" for pin in ("ib_cp", "ib_amp", "ib_presc", "ib_div2", "ib_buf")),
        "",
        "* OSCILLATOR AND ITS LOAD",
        "xvco vdda 0 vtune b0 b1 b2 b3 pd settle ib_vco ckp ckn bsc_vco",
        f"cload_ckp ckp 0 {LOAD}",
        f"cload_ckn ckn 0 {LOAD}",
        "* Start the ring from one side so that it does not sit at its balance point.",
        f".ic v(xvco.s1p)=0 v(xvco.s1n)={vdd:g}",
    ]


def header(title):
    return [title]


def control_lines():
    return [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set numdgt=12"]


def band_bits(setting, band):
    """Inverter inputs for a band: each inverter drives its bit, so its input is the complement."""
    return [f"alter vb{bit}in dc={setting.vdd * (1 - ((band >> bit) & 1)):g}" for bit in range(4)]


def foot_vectors():
    return " ".join(f"@{DEVICE.format(name)}[{key}]" for name in FOOT for key in ("vds", "vdsat"))


def bands_deck(setting):
    lines = header("bsc_vco band bank") + circuit(setting, {"pd": f"{setting.vdd:g}", "settle": f"{setting.vdd:g}",
                                                            "vtune": "pwl(0 0.5 1n 0.5)"})
    lines += control_lines()
    lines.append(f"save v(ckp) v(ckn) i(vsup) {foot_vectors()}")
    for band in BANDS:
        step, windows = plan(band)
        lines.append("")
        lines += band_bits(setting, band)
        lines.append(f"alter @vtune[pwl] = [ {staircase(windows)} ]")
        lines.append(f"tran {step:.4g} {windows[-1][2]:.6g} 0 {step:.4g}")
        extra = f" {foot_vectors()}" if band == BANDS[-1] else ""
        lines.append(f"wrdata band{band}.txt v(ckp) v(ckn) i(vsup){extra}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def lock_deck(setting, band):
    """Lock band: a small vtune step for the tuning pole; band 15 at the rail; the start-up from analog_pd."""
    hertz = PLAN_HZ * PLAN_STEP ** band
    step_time = START + 10 / hertz
    stop = step_time + 30e-9
    rail_hertz = PLAN_HZ * PLAN_STEP ** 15 * (1 + PLAN_SLOPE * (setting.vdd - 0.85))
    rail_stop = START + (CYCLES + 1) / (SLOWEST * rail_hertz)
    settle_hertz = PLAN_HZ * PLAN_STEP ** SETTLE_BAND * (1 + PLAN_SLOPE * (SETTLE_LEVEL - 0.85))
    settle_stop = PD_FALL + BIAS_TIME + RELEASE + SETTLE_WINDOW
    vdd = setting.vdd
    lines = header("bsc_vco lock point") + circuit(setting, {"pd": f"{vdd:g}", "settle": f"{vdd:g}",
                                                             "vtune": f"pwl(0 {LOCK_LEVEL} 1n {LOCK_LEVEL})"})
    lines += control_lines()
    lines.append("save v(ckp) v(ckn) i(vsup) v(xvco.ring_low)")

    lines.append("")
    lines += band_bits(setting, band)
    lines.append(f"alter @vtune[pwl] = [ 0 {LOCK_LEVEL} {step_time:.6g} {LOCK_LEVEL} {step_time + 10e-12:.6g} "
                 f"{LOCK_LEVEL + LOCK_STEP} {stop:.6g} {LOCK_LEVEL + LOCK_STEP} ]")
    lines.append(f"tran {1 / (STEPS_PER_CYCLE * hertz):.4g} {stop:.6g} 0 {1 / (STEPS_PER_CYCLE * hertz):.4g}")
    lines.append("wrdata lock.txt v(ckp) v(ckn) i(vsup) v(xvco.ring_low)")

    lines.append("")
    lines += band_bits(setting, 15)
    lines.append(f"alter @vtune[pwl] = [ 0 {vdd:g} {rail_stop:.6g} {vdd:g} ]")
    lines.append(f"tran {1 / (STEPS_PER_CYCLE * rail_hertz):.4g} {rail_stop:.6g} 0 {1 / (STEPS_PER_CYCLE * rail_hertz):.4g}")
    lines.append("wrdata rail.txt v(ckp) v(ckn)")

    # The same point started from the operating point, for the size of the op-start error of the band runs.
    settle_step = 1 / (STEPS_PER_CYCLE * settle_hertz)
    final_stop = START + SETTLE_WINDOW
    lines.append("")
    lines += band_bits(setting, SETTLE_BAND)
    lines.append(f"alter @vtune[pwl] = [ 0 {SETTLE_LEVEL} {final_stop:.6g} {SETTLE_LEVEL} ]")
    lines.append(f"tran {settle_step:.4g} {final_stop:.6g} 0 {settle_step:.4g}")
    lines.append("wrdata final.txt v(ckp) v(ckn)")

    # Start-up: analog_pd falls with settle rising, and settle falls at the end of BIAS.
    lines.append("")
    lines.append(f"alter @vpdin[pwl] = [ 0 0 {PD_FALL:.6g} 0 {PD_FALL + RAMP:.6g} {vdd:g} ]")
    lines.append(f"alter @vsettlein[pwl] = [ 0 {vdd:g} {PD_FALL:.6g} {vdd:g} {PD_FALL + RAMP:.6g} 0 "
                 f"{PD_FALL + BIAS_TIME:.6g} 0 {PD_FALL + BIAS_TIME + RAMP:.6g} {vdd:g} ]")
    lines.append(f"tran {settle_step:.4g} {settle_stop:.6g} 0 {settle_step:.4g}")
    lines.append("wrdata startup.txt v(ckp) v(ckn)")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def noise_deck(setting, band, ring_low):
    """Current path from bsc_bias into the ring, with the ring's foot held at its mean voltage in oscillation.

    The sparse solver is set because KLU gives wrong .noise results. The sense source's current is turned
    into a voltage by a noiseless CCVS of 1 ohm, so the output density reads in A/rtHz.
    """
    lines = header("bsc_vco current path noise") + circuit(setting, {"pd": f"{setting.vdd:g}", "settle": f"{setting.vdd:g}",
                                                                     "vtune": f"dc {LOCK_LEVEL} ac 1"})
    lines = [line for line in lines if not line.startswith(".ic")]
    lines += [".options sparse", f"vhold hold 0 {ring_low:.6g}", "vsense xvco.ring_low hold 0", "hsense sense 0 vsense 1"]
    lines += control_lines()
    lines += band_bits(setting, band)
    lines.append(f"noise v(sense) vtune dec 1 {OFFSET:g} {OFFSET:g} 1")
    lines.append("print all")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read(path, names):
    table = measure.read_wrdata(path)
    lower = {name.lower(): values for name, values in table.items()}
    missing = [name for name in names if name not in lower]
    if missing:
        raise measure.MeasureError(f"{path}: columns missing ({', '.join(missing)})")
    return [lower[name] for name in names]


def supply_current(lower):
    for name in ("i(vsup)", "vsup#branch"):
        if name in lower:
            return lower[name]
    raise measure.MeasureError("no supply current column")


def band_figures(path, band):
    """Frequency at each level, in Hz, and the mean oscillator supply current at each level, in A."""
    table = measure.read_wrdata(path)
    lower = {name.lower(): values for name, values in table.items()}
    missing = [name for name in ("time", "v(ckp)", "v(ckn)") if name not in lower]
    if missing:
        raise measure.MeasureError(f"{path}: columns missing ({', '.join(missing)})")
    time, current = lower["time"], supply_current(lower)
    difference = lower["v(ckp)"] - lower["v(ckn)"]
    windows = [(level, start + (START if index == 0 else SETTLE), stop)
               for index, (level, start, stop) in enumerate(plan(band)[1])]
    try:
        hertz = measure.window_frequencies(time, difference, 0.0, windows, CYCLES)
    except measure.MeasureError as error:
        raise measure.MeasureError(f"band {band}, {error}") from None
    amperes = {level: measure.mean_current(time, current, start, stop) for level, start, stop in windows}
    return hertz, amperes


def foot_margin(path):
    """Least V_DS - V_DSAT of the two foot devices over band 15's 1.2 V window."""
    table = measure.read_wrdata(path)
    lower = {name.lower(): values for name, values in table.items()}
    level, start, stop = plan(BANDS[-1])[1][-1]
    margins = []
    for name in FOOT:
        vds, vdsat = (f"@{DEVICE.format(name)}[{key}]".lower() for key in ("vds", "vdsat"))
        if vds not in lower or vdsat not in lower:
            raise measure.MeasureError(f"{path}: no V_DS or V_DSAT of {name}")
        margins.append(measure.headroom(lower["time"], lower[vds], lower[vdsat], start + SETTLE, stop))
    return min(margins)


def lock_figures(folder, band):
    """Frequency, supply current and foot voltage before the step; the fitted pole and the gain after it."""
    hertz = PLAN_HZ * PLAN_STEP ** band
    step_time = START + 10 / hertz
    table = measure.read_wrdata(folder / "lock.txt")
    lower = {name.lower(): values for name, values in table.items()}
    if "v(xvco.ring_low)" not in lower:
        raise measure.MeasureError("lock.txt: no v(xvco.ring_low)")
    time = lower["time"]
    edges = measure.crossings(time, lower["v(ckp)"] - lower["v(ckn)"], 0.0)
    before = measure.frequency(time, lower["v(ckp)"] - lower["v(ckn)"], 0.0, START, step_time)
    tau, after = measure.step_pole(edges, step_time, before)
    inside = (time >= START) & (time <= step_time)
    ring_low = float(np.trapezoid(lower["v(xvco.ring_low)"][inside], time[inside]) / (time[inside][-1] - time[inside][0]))
    amperes = measure.mean_current(time, supply_current(lower), START, step_time)
    return {"before": before, "after": after, "tau": tau, "ring_low": ring_low, "amperes": amperes}


def main():
    setting = spice.setting(["bsc_bias", "bsc_vco"], description=__doc__)
    folder = setting.folder
    spice.run(bands_deck(setting), folder, "vco", minutes=35)

    mhz, amperes = {}, {}
    for band in BANDS:
        hertz, amperes[band] = band_figures(folder / f"band{band}.txt", band)
        mhz[band] = {level: value / 1e6 for level, value in hertz.items()}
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
    ratios = {}
    for band in BANDS:
        try:
            ratios[band] = measure.chord_ratios(mhz[band], CHORD, pairs)
        except measure.MeasureError as error:
            raise measure.MeasureError(f"band {band}: {error}") from None
    figures["chord_ratio_min"] = min(min(values) for values in ratios.values())
    figures["chord_ratio_max"] = max(max(values) for values in ratios.values())
    for band in BANDS:
        figures[f"span_pct_b{band}"] = spans[band]
        figures[f"chord_ratio_min_b{band}"] = min(ratios[band])
        figures[f"chord_ratio_max_b{band}"] = max(ratios[band])
        figures[f"f05_b{band}_mhz"] = low[band]
        figures[f"f12_b{band}_mhz"] = high[band]
    for band, overlap in enumerate(overlaps):
        figures[f"overlap_pct_b{band}"] = overlap
    figures["foot_margin_mv"] = foot_margin(folder / f"band{BANDS[-1]}.txt") * 1e3

    # Lock point: the band whose frequency at 0.85 V, between its 0.8 and 0.9 V points, lies nearest 1200 MHz.
    at_lock = {band: (mhz[band][0.8] + mhz[band][0.9]) / 2 * 1e6 for band in BANDS}
    band = measure.nearest(at_lock, LOCK_HZ)
    spice.run(lock_deck(setting, band), folder, "lock", minutes=15)
    lock = lock_figures(folder, band)
    gain = (lock["after"] - lock["before"]) / LOCK_STEP
    if not gain > 0:
        raise measure.MeasureError(f"the ring slows when vtune rises at band {band} ({gain:.4g} Hz/V)")

    # Settling after a step: the largest step of the band run must be within RESIDUAL when its window opens.
    largest = max(abs(b - a) for a, b in zip(LEVELS, LEVELS[1:])) * gain / lock["before"]
    if largest * np.exp(-SETTLE / lock["tau"]) > RESIDUAL:
        raise measure.MeasureError(f"a tuning pole of {lock['tau'] * 1e9:.3g} ns does not settle in the windows' wait")

    time, plus, minus = read(folder / "rail.txt", ("time", "v(ckp)", "v(ckn)"))
    rail = measure.frequency(time, plus - minus, 0.0, START)

    # The final frequency is read after settle has opened, so that its charge injection is in it. The
    # fixed current's filter then holds the gate for tens of microseconds, longer than any run here.
    time, plus, minus = read(folder / "startup.txt", ("time", "v(ckp)", "v(ckn)"))
    end_of_bias = PD_FALL + BIAS_TIME
    early = measure.frequency(time, plus - minus, 0.0, end_of_bias - SETTLE_WINDOW, end_of_bias)
    final = measure.frequency(time, plus - minus, 0.0, end_of_bias + RELEASE, end_of_bias + RELEASE + SETTLE_WINDOW)
    time, plus, minus = read(folder / "final.txt", ("time", "v(ckp)", "v(ckn)"))
    op_start = measure.frequency(time, plus - minus, 0.0, START)

    log = spice.run(noise_deck(setting, band, lock["ring_low"]), folder, "noise", minutes=10)
    totals = spice.measures(log, ("inoise_spectrum", "onoise_spectrum"))
    transconductance = totals["onoise_spectrum"] / totals["inoise_spectrum"]
    contributions = measure.noise_contributions(log)
    path = {name: value for name, value in contributions.items() if not re.search(NOT_PATH, name)}
    density = measure.summed_noise(path, r".", required=[rf"\.{name}\." for name in FOOT] + [r"^m\.xbias\."])
    current_gain = gain / transconductance

    figures["lock_band"] = band
    figures["kvco_mhz_per_v"] = gain / 1e6
    figures["tuning_pole_mhz"] = 1 / (2 * np.pi * lock["tau"]) / 1e6
    figures["ring_current_gain_mhz_per_ma"] = current_gain / 1e9
    figures["vtoi_noise_pa"] = density * 1e12
    figures["vtoi_pn_dbc"] = measure.phase_noise_dbc(current_gain, density ** 2, OFFSET)
    figures["settle_error_pct"] = measure.settle_error_pct(early, final)
    figures["op_start_error_pct"] = (op_start / final - 1) * 100
    figures["f_rail_b15_mhz"] = rail / 1e6
    figures["current_ma"] = lock["amperes"] * 1e3

    for name, value in figures.items():
        print(f"{name} = {measure.finite(name, value):.6g}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, spice.SimulationError, OSError) as error:
        print(f"vco bench failed: {error}", file=sys.stderr)
        sys.exit(1)
