#!/usr/bin/env python3
"""Band bank of bsc_vco on bsc_bias, with the tuning pole, noise and start-up at the lock point."""

import json
import re
import sys
from collections import namedtuple
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bsc import measure, spice  # noqa: E402

BANDS = range(16)
ENDS = (0.5, 1.2)
GAIN_LEVELS = (0.55, 0.65, 0.8, 0.9, 1.05, 1.15)
GAIN_POINTS = ((0.6, 0.55, 0.65), (0.85, 0.8, 0.9), (1.1, 1.05, 1.15))
CHORD = (0.55, 1.15)
LOCK_HZ, LOCK_LEVEL, LOCK_STEP = 1.2e9, 0.85, 0.02
OFFSET = 1e6

# Every band is read at the two ends of the range, four neighbouring bands to a transient.
COVER_GROUPS = ((0, 1, 2, 3), (4, 5, 6, 7), (8, 9, 10, 11), (12, 13, 14, 15))

# The low bands share one tuning shape within the bench's resolution, and the least local gain at the
# slow-cold crossing falls in the top three bands, so the local gain is read on band 0 and on those three.
GAIN_GROUPS = ((0,), (13, 14, 15))

# The band plan at tt plans the probe runs of bands 0 and 15 at 0.70 V, and their frequencies plan the rest.
PLAN_HZ = 380e6
PLAN_STEP = 1.095
PLAN_SLOPE = 0.34
STEPS_PER_CYCLE = 50
SLOWEST = 0.85
CYCLES = 3
GAIN_CYCLES = 6

# Start-up from the operating point reaches 0.1% of the final frequency in about 10 ns. After a band change
# the frequency is within 0.05% in 3 ns. A vtune step waits for the fitted tuning pole (gain run only).
START = 12e-9
SWITCH = 2e-9
SWITCH_CYCLES = 3
RAMP = 50e-12
RESIDUAL = 2e-4
WAIT_LEAST = 3e-9

# Each output drives a bsc_presc input (about 15 fF), a bsc_div2 clock input (about 44 fF) and 12 fF of wire.
LOAD = "71f"

# Start-up sequence: analog_pd falls, settle is high for the 32 reference cycles of BIAS.
PD_FALL = 5e-9
BIAS_TIME = 640e-9
SETTLE_BAND, SETTLE_LEVEL = 0, 0.70
PROBE_LEVEL = SETTLE_LEVEL
SETTLE_WINDOW = 30e-9
RELEASE = 10e-9

FOOT = ("xmfix", "xmtune")
DEVICE = "m.xvco.{}.msky130_fd_pr__nfet_01v8"
WINDOWS = "windows.json"

# Ring devices, band bank, decoder, buffer and power-down switches carry no current of the tuning path.
NOT_PATH = r"^[mr]\.xvco\.(xm[rl]\d|xms\d|xmi\d|xmg\d|xme\d|xmb[abt]\.|xrl[ab]|xmpd)"

Segment = namedtuple("Segment", "band level start measure stop")


# PLANS

def plan_hertz(band, level, low=PLAN_HZ, high=PLAN_HZ * PLAN_STEP ** BANDS[-1]):
    """Expected frequency from bands 0 and 15 at PROBE_LEVEL, with equal ratios between them and a straight tuning line."""
    return low * (high / low) ** (band / BANDS[-1]) * (1 + PLAN_SLOPE * (level - PROBE_LEVEL))


def schedule(visits, hertz, first, wait, cycles):
    """Segments for (band, level) visits in order, each window long enough for cycles whole cycles at hertz.

    The first visit settles for first, a change of level for wait, and a change of band alone for SWITCH.
    """
    segments, time = [], 0.0
    for index, (band, level) in enumerate(visits):
        expected = hertz(band, level)
        if not expected > 0:
            raise measure.MeasureError(f"band {band} at {level} V: no expected frequency")
        if index == 0:
            settle = first
        elif level != visits[index - 1][1]:
            settle = wait
        else:
            settle = max(SWITCH, SWITCH_CYCLES / expected)
        stop = time + settle + (cycles + 1) / expected
        segments.append(Segment(band, level, time, time + settle, stop))
        time = stop
    return segments


def cover_runs(low, high):
    """One transient for each group at each end of the range, planned from the probed bands 0 and 15."""
    runs = []
    for level in ENDS:
        for group in COVER_GROUPS:
            segments = schedule([(band, level) for band in group], lambda b, v: SLOWEST * plan_hertz(b, v, low, high),
                                START, 0.0, CYCLES)
            top = max(plan_hertz(band, level, low, high) for band in group)
            runs.append((f"cover_{level:g}_{group[0]}", segments, 1 / (STEPS_PER_CYCLE * top)))
    return runs


def interpolated(ends, band, level):
    """Frequency of a band at level on the straight line through its 0.5 and 1.2 V points.

    The tuning curve bends down, so the line reads low inside the range and the windows come out long.
    """
    low, high = ends[(band, ENDS[0])], ends[(band, ENDS[1])]
    return low + (high - low) * (level - ENDS[0]) / (ENDS[1] - ENDS[0])


def gain_wait(tau, largest):
    """Wait after a vtune step whose relative frequency change is largest, down to RESIDUAL of the frequency."""
    if not (tau > 0 and largest > 0):
        raise measure.MeasureError(f"no wait for a pole of {tau} s and a step of {largest}")
    return max(WAIT_LEAST, tau * np.log(largest / RESIDUAL))


def gain_runs(ends, wait):
    """One transient for each gain group: every band at each level in turn, bands in the same order each time.

    The first pass at the lowest level is not read. It lets the floating bottom plates of the band bank
    charge after the operating point, which would otherwise creep the first level by about 0.1%.
    """
    runs = []
    for group in GAIN_GROUPS:
        visits = [(band, level) for level in (GAIN_LEVELS[0], *GAIN_LEVELS) for band in group]
        segments = schedule(visits, lambda b, v: interpolated(ends, b, v), START, wait, GAIN_CYCLES)
        top = max(ends[(band, ENDS[1])] for band in group)
        runs.append((f"gain_{group[0]}", segments[len(group):], 1 / (STEPS_PER_CYCLE * top), segments))
    return runs


# DECKS

def circuit(setting, control, band=None, solver="klu"):
    """The bias, the oscillator and its loads, with logic inputs from kit inverters.

    The band inputs are constant for one band, or piecewise linear to be set by alter.
    """
    vdd = setting.vdd
    if band is None:
        bits = [f"vb{bit}in b{bit}_in 0 pwl(0 {vdd:g} 1n {vdd:g})" for bit in range(4)]
    else:
        bits = [f"vb{bit}in b{bit}_in 0 {vdd * (1 - ((band >> bit) & 1)):g}" for bit in range(4)]
    return [
        setting.includes().rstrip(),
        f".options method=trap {solver}",
        "",
        "* SUPPLIES",
        "vsup vdda 0 {vdd}",
        "vbias bias_vdda 0 {vdd}",
        "vdig vccd 0 {vdd}",
        "",
        "* LOGIC INPUTS",
        *bits,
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


def control_lines():
    return [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set numdgt=12"]


def staircase(segments, value):
    """PWL points that hold value(segment) over each segment, changing in RAMP at each segment's start."""
    points = [(0.0, value(segments[0]))]
    for previous, segment in zip(segments, segments[1:]):
        if value(segment) != value(previous):
            points += [(segment.start, value(previous)), (segment.start + RAMP, value(segment))]
    points.append((segments[-1].stop, value(segments[-1])))
    return " ".join(f"{time:.6g} {volts:g}" for time, volts in points)


def band_input(setting, bit):
    """Inverter input for one band bit: each inverter drives its bit, so its input is the complement."""
    return lambda segment: setting.vdd * (1 - ((segment.band >> bit) & 1))


def foot_vectors():
    return " ".join(f"@{DEVICE.format(name)}[{key}]" for name in FOOT for key in ("vds", "vdsat"))


def transient_lines(setting, name, segments, step, probes="v(ckp) v(ckn)"):
    lines = [""]
    lines += [f"alter @vb{bit}in[pwl] = [ {staircase(segments, band_input(setting, bit))} ]" for bit in range(4)]
    lines.append(f"alter @vtune[pwl] = [ {staircase(segments, lambda segment: segment.level)} ]")
    lines.append(f"tran {step:.4g} {segments[-1].stop:.6g} 0 {step:.4g}")
    lines.append(f"wrdata {name}.txt {probes}")
    return lines


def bands_deck(setting, title, runs, extra=None):
    """Every run of a band plan in one session; extra names the run that also writes the foot vectors."""
    lines = [title] + circuit(setting, {"pd": f"{setting.vdd:g}", "settle": f"{setting.vdd:g}",
                                        "vtune": f"pwl(0 {ENDS[0]} 1n {ENDS[0]})"})
    lines += control_lines()
    lines.append(f"save v(ckp) v(ckn) {foot_vectors()}")
    for name, segments, step, *timed in runs:
        probes = f"v(ckp) v(ckn) {foot_vectors()}" if name == extra else "v(ckp) v(ckn)"
        lines += transient_lines(setting, name, timed[0] if timed else segments, step, probes)
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def probe_windows():
    """Band 0 is read for SETTLE_WINDOW, the op-start reference; band 15 for a few cycles of a ring half as fast as planned."""
    return [(BANDS[0], START + SETTLE_WINDOW), (BANDS[-1], START + (CYCLES + 1) / (0.5 * plan_hertz(BANDS[-1], PROBE_LEVEL)))]


def probe_deck(setting):
    """Bands 0 and 15 at PROBE_LEVEL from the operating point: the corner's band plan, and the op-start error."""
    lines = ["bsc_vco probe"] + circuit(setting, {"pd": f"{setting.vdd:g}", "settle": f"{setting.vdd:g}",
                                                   "vtune": f"pwl(0 {PROBE_LEVEL} 1n {PROBE_LEVEL})"})
    lines += control_lines()
    lines.append("save v(ckp) v(ckn)")
    for band, stop in probe_windows():
        segments = [Segment(band, PROBE_LEVEL, 0.0, START, stop)]
        lines += transient_lines(setting, f"probe_{band}", segments, 1 / (STEPS_PER_CYCLE * plan_hertz(band, PROBE_LEVEL)))
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def lock_deck(setting, band, hertz, rail_hertz, settle_hertz):
    """Lock band: a small vtune step for the tuning pole; band 15 at the rail; the start-up from analog_pd."""
    step_time = START + 10 / hertz
    stop = step_time + 30e-9
    rail_stop = START + (CYCLES + 1) / rail_hertz
    settle_stop = PD_FALL + BIAS_TIME + RELEASE + SETTLE_WINDOW
    vdd = setting.vdd
    lines = ["bsc_vco lock point"] + circuit(setting, {"pd": f"{vdd:g}", "settle": f"{vdd:g}",
                                                       "vtune": f"pwl(0 {LOCK_LEVEL} 1n {LOCK_LEVEL})"})
    lines += control_lines()
    lines.append("save v(ckp) v(ckn) i(vsup) v(xvco.ring_low)")

    def bits(number):
        return [f"alter @vb{bit}in[pwl] = [ 0 {vdd * (1 - ((number >> bit) & 1)):g} 1n {vdd * (1 - ((number >> bit) & 1)):g} ]"
                for bit in range(4)]

    lines.append("")
    lines += bits(band)
    lines.append(f"alter @vtune[pwl] = [ 0 {LOCK_LEVEL} {step_time:.6g} {LOCK_LEVEL} {step_time + 10e-12:.6g} "
                 f"{LOCK_LEVEL + LOCK_STEP} {stop:.6g} {LOCK_LEVEL + LOCK_STEP} ]")
    lines.append(f"tran {1 / (STEPS_PER_CYCLE * hertz):.4g} {stop:.6g} 0 {1 / (STEPS_PER_CYCLE * hertz):.4g}")
    lines.append("wrdata lock.txt v(ckp) v(ckn) i(vsup) v(xvco.ring_low)")

    lines.append("")
    lines += bits(15)
    lines.append(f"alter @vtune[pwl] = [ 0 {vdd:g} {rail_stop:.6g} {vdd:g} ]")
    lines.append(f"tran {1 / (STEPS_PER_CYCLE * rail_hertz):.4g} {rail_stop:.6g} 0 {1 / (STEPS_PER_CYCLE * rail_hertz):.4g}")
    lines.append("wrdata rail.txt v(ckp) v(ckn)")

    # Start-up: analog_pd falls with settle rising, and settle falls at the end of BIAS.
    settle_step = 1 / (STEPS_PER_CYCLE * settle_hertz)
    lines.append("")
    lines += bits(SETTLE_BAND)
    lines.append(f"alter @vtune[pwl] = [ 0 {SETTLE_LEVEL} {settle_stop:.6g} {SETTLE_LEVEL} ]")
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
    lines = ["bsc_vco current path noise"] + circuit(setting, {"pd": f"{setting.vdd:g}", "settle": f"{setting.vdd:g}",
                                                               "vtune": f"dc {LOCK_LEVEL} ac 1"}, band=band, solver="sparse")
    lines = [line for line in lines if not line.startswith(".ic")]
    lines += [f"vhold hold 0 {ring_low:.6g}", "vsense xvco.ring_low hold 0", "hsense sense 0 vsense 1"]
    lines += control_lines()
    lines.append(f"noise v(sense) vtune dec 1 {OFFSET:g} {OFFSET:g} 1")
    lines.append("print all")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# READING

def write_windows(folder, runs):
    """The measured window of every band and level of each run, beside its data file."""
    path = Path(folder) / WINDOWS
    table = json.loads(path.read_text()) if path.is_file() else {}
    for name, segments, *_ in runs:
        table[f"{name}.txt"] = [[segment.band, segment.level, segment.measure, segment.stop] for segment in segments]
    path.write_text(json.dumps(table, indent=1) + "\n")


def read(path, names):
    table = measure.read_wrdata(path)
    lower = {name.lower(): values for name, values in table.items()}
    missing = [name for name in names if name not in lower]
    if missing:
        raise measure.MeasureError(f"{path}: columns missing ({', '.join(missing)})")
    return [lower[name] for name in names]


def frequencies(folder, prefix=""):
    """Frequency of every band and level read in the runs whose files start with prefix, keyed (band, level)."""
    folder = Path(folder)
    path = folder / WINDOWS
    if not path.is_file():
        raise measure.MeasureError(f"{path}: no such file")
    try:
        table = json.loads(path.read_text())
        runs = {name: [(int(band), float(level), float(start), float(stop)) for band, level, start, stop in rows]
                for name, rows in table.items() if name.startswith(prefix)}
    except (ValueError, TypeError) as error:
        raise measure.MeasureError(f"{path}: {error}") from None
    if not runs:
        raise measure.MeasureError(f"{path}: no run starting {prefix!r}")
    hertz = {}
    for name, rows in runs.items():
        time, plus, minus = read(folder / name, ("time", "v(ckp)", "v(ckn)"))
        windows = [((band, level), start, stop) for band, level, start, stop in rows]
        try:
            found = measure.window_frequencies(time, plus - minus, 0.0, windows, CYCLES)
        except measure.MeasureError as error:
            raise measure.MeasureError(f"{name}: {error}") from None
        for key, value in found.items():
            if key in hertz:
                raise measure.MeasureError(f"band {key[0]} at {key[1]} V is read twice")
            hertz[key] = value
    return hertz


def foot_margin(path, start, stop):
    """Least V_DS - V_DSAT of the two foot devices between start and stop."""
    table = measure.read_wrdata(path)
    lower = {name.lower(): values for name, values in table.items()}
    margins = []
    for name in FOOT:
        vds, vdsat = (f"@{DEVICE.format(name)}[{key}]".lower() for key in ("vds", "vdsat"))
        if vds not in lower or vdsat not in lower:
            raise measure.MeasureError(f"{path}: no V_DS or V_DSAT of {name}")
        margins.append(measure.headroom(lower["time"], lower[vds], lower[vdsat], start, stop))
    return min(margins)


def lock_band(ends):
    """The band nearest LOCK_HZ at 0.85 V, the middle of the range, read as the mean of its two ends."""
    middle = {band: (ends[(band, ENDS[0])] + ends[(band, ENDS[1])]) / 2 for band in BANDS}
    return measure.nearest(middle, LOCK_HZ)


def lock_figures(folder, band, hertz):
    """Frequency, supply current and foot voltage before the step; the fitted pole and the gain after it."""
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


def supply_current(lower):
    for name in ("i(vsup)", "vsup#branch"):
        if name in lower:
            return lower[name]
    raise measure.MeasureError("no supply current column")


def main():
    setting = spice.setting(["bsc_bias", "bsc_vco"], description=__doc__)
    folder = setting.folder
    (folder / WINDOWS).unlink(missing_ok=True)

    # Bands 0 and 15 at 0.70 V, started from the operating point
    spice.run(probe_deck(setting), folder, "probe", minutes=5)
    probed = []
    for band, stop in probe_windows():
        time, plus, minus = read(folder / f"probe_{band}.txt", ("time", "v(ckp)", "v(ckn)"))
        probed.append(measure.frequency(time, plus - minus, 0.0, START, stop))
    op_start = probed[0]

    # Every band at 0.5 and 1.2 V
    runs = cover_runs(*probed)
    write_windows(folder, runs)
    foot_run = next(name for name, segments, _ in runs if any(s.band == BANDS[-1] and s.level == ENDS[1] for s in segments))
    spice.run(bands_deck(setting, "bsc_vco band ends", runs, extra=foot_run), folder, "cover", minutes=20)
    ends = frequencies(folder, "cover_")
    low = [ends[(band, ENDS[0])] / 1e6 for band in BANDS]
    high = [ends[(band, ENDS[1])] / 1e6 for band in BANDS]
    overlaps = measure.band_overlap_pct(low, high)
    spans = measure.span_pct(low, high)
    figures = {
        "cover_low_mhz": low[0],
        "cover_high_mhz": high[-1],
        "overlap_min_pct": min(overlaps),
        "span_min_pct": min(spans),
    }
    top = next(s for name, segments, _ in runs if name == foot_run for s in segments if s.band == BANDS[-1])
    figures["foot_margin_mv"] = foot_margin(folder / f"{foot_run}.txt", top.measure, top.stop) * 1e3

    # Lock point: the pole, the rail and the start-up
    band = lock_band(ends)
    middle = (ends[(band, ENDS[0])] + ends[(band, ENDS[1])]) / 2
    rail_hertz = ends[(BANDS[-1], ENDS[1])]
    settle_hertz = interpolated(ends, SETTLE_BAND, SETTLE_LEVEL)
    spice.run(lock_deck(setting, band, middle, rail_hertz, settle_hertz), folder, "lock", minutes=15)
    lock = lock_figures(folder, band, middle)
    gain = (lock["after"] - lock["before"]) / LOCK_STEP
    if not gain > 0:
        raise measure.MeasureError(f"the ring slows when vtune rises at band {band} ({gain:.4g} Hz/V)")

    # Local gain, each level waiting for the fitted pole to leave RESIDUAL of its largest step
    largest = max(abs(b - a) for a, b in zip(GAIN_LEVELS, GAIN_LEVELS[1:])) * gain / lock["before"]
    wait = gain_wait(lock["tau"], largest)
    runs = gain_runs(ends, wait)
    write_windows(folder, runs)
    spice.run(bands_deck(setting, "bsc_vco local gain", runs), folder, "gain", minutes=20)
    levels = frequencies(folder, "gain_")
    pairs = [(lower, upper) for _, lower, upper in GAIN_POINTS]
    ratios = {}
    for gain_band in sorted({key[0] for key in levels}):
        points = {level: levels[(gain_band, level)] for level in GAIN_LEVELS if (gain_band, level) in levels}
        try:
            ratios[gain_band] = measure.chord_ratios(points, CHORD, pairs)
        except measure.MeasureError as error:
            raise measure.MeasureError(f"band {gain_band}: {error}") from None
    figures["f065_b0_mhz"] = levels[(BANDS[0], 0.65)] / 1e6
    figures["chord_ratio_min"] = min(min(values) for values in ratios.values())
    figures["chord_ratio_max"] = max(max(values) for values in ratios.values())
    for number in BANDS:
        figures[f"span_pct_b{number}"] = spans[number]
        if number in ratios:
            figures[f"chord_ratio_min_b{number}"] = min(ratios[number])
            figures[f"chord_ratio_max_b{number}"] = max(ratios[number])
        figures[f"f05_b{number}_mhz"] = low[number]
        figures[f"f12_b{number}_mhz"] = high[number]
    for number, overlap in enumerate(overlaps):
        figures[f"overlap_pct_b{number}"] = overlap

    time, plus, minus = read(folder / "rail.txt", ("time", "v(ckp)", "v(ckn)"))
    rail = measure.frequency(time, plus - minus, 0.0, START)

    # The final frequency is read after settle has opened, so that its charge injection is in it. The
    # fixed current's filter then holds the gate for tens of microseconds, longer than any run here.
    time, plus, minus = read(folder / "startup.txt", ("time", "v(ckp)", "v(ckn)"))
    end_of_bias = PD_FALL + BIAS_TIME
    early = measure.frequency(time, plus - minus, 0.0, end_of_bias - SETTLE_WINDOW, end_of_bias)
    final = measure.frequency(time, plus - minus, 0.0, end_of_bias + RELEASE, end_of_bias + RELEASE + SETTLE_WINDOW)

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
    figures["gain_wait_ns"] = wait * 1e9
    figures["ring_current_gain_mhz_per_ma"] = current_gain / 1e9
    figures["vtoi_noise_pa"] = density * 1e12
    figures["vtoi_pn_dbc"] = measure.phase_noise_dbc(current_gain, density ** 2, OFFSET)
    figures["f070_b0_mhz"] = final / 1e6
    figures["settle_error_pct"] = measure.settle_error_pct(early, final)
    figures["op_start_error_pct"] = (op_start / final - 1) * 100
    figures["f_rail_b15_mhz"] = rail / 1e6
    figures["current_ma"] = lock["amperes"] * 1e3

    for name, value in figures.items():
        print(f"{name} = {measure.finite(name, value):.6g}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")


if __name__ == "__main__":
    spice.bench_main(main, "vco bench")
