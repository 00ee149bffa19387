"""Block fits of the real-number model, from short simulations of this corner's netlist."""

import math
from pathlib import Path

import numpy as np

from bsc import measure, spice

BANDS = 16
# Band 0 runs alone on a slow guess; every later group is planned from the bands below it.
GROUPS = ((0,), (1, 2, 3, 4, 5), (6, 7, 8, 9, 10), (11, 12, 13, 14, 15))
GRID = (0.3, 0.55, 0.70, 0.85, 1.0, 1.15, 1.3)  # the supply is the last point
SHAPE_BANDS = (0, 5, 10, 15)  # the whole grid
PRESET_LEVELS = (0.55, 0.70, 0.85, 1.15)  # every other band, at the voltages the sequencer presets
REFERENCE_LEVEL = 0.85
STEPS_PER_CYCLE = 40  # within 0.12 % of 50 at tt, under the 0.3 % that three of the pole's time constants leave
POLE_STEPS_PER_CYCLE = 50
START_UP = 20e-9
SETTLE_CYCLES = 2
SETTLE_TAUS = 3  # after each step, in time constants of the tuning pole
WINDOW_CYCLES = 3  # three periods hold at least three rising edges, two whole cycles
SETTLE_LEAST = 2e-9
PLAN_MARGIN = 0.9  # planned windows assume a ring this much slower than expected
# Band 0 at 0.55 V and the shape over the grid, below the slow corner, for the first group's plan
FIRST_GUESS_HZ = 270e6
FIRST_GUESS_SHAPE = {0.3: 0.74, 0.55: 1.0, 0.70: 1.07, 0.85: 1.13, 1.0: 1.18, 1.15: 1.24, 1.3: 1.28}
FIRST_GUESS_STEP = 1.09
FIRST_GUESS_MARGIN = 0.5  # the pole's run takes its time step from the guess, which may be this slow

POLE_BAND, POLE_VOLTS, POLE_STEP = 8, 0.85, 0.05
POLE_SETTLE, POLE_HOLD, POLE_IGNORE = 16e-9, 24e-9, 10e-9

PUMP_VOLTS, PUMP_CODE = 0.85, 22
REFERENCE_PERIOD = 20e-9
PFD_OFFSET = 8e-9
CONTROL_EDGE = 100e-12

AC_HZ = 2e6
PRESET_STEP_AT = 5e-9
PRESET_STOP = 700e-9
PRESET_FROM, PRESET_TO = 0, 3  # GAIN's step from 0.55 to 1.15 V, the largest it makes

RATIO_COUNT = 13  # M = 3, S = 1: both moduli in every frame
DIVIDER_FRAMES = 2
LIMIT_VOLTS = (1.3, 1.15, 1.0)  # below the supply, each tried only if the level above miscounts
DIVIDER_START = 12e-9


class FitError(measure.MeasureError):
    pass


# PARAMETER FILE

def write_params(path, params, comment=None):
    """The model's parameter file: a comment line if given, then one key and value a line."""
    lines = [f"# {comment}"] if comment else []
    for key, value in params.items():
        if not math.isfinite(value):
            raise FitError(f"{key} is not a finite number")
        lines.append(f"{key} {value:.9g}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_params(path):
    """Keys and values of a parameter file; a line that is not one key and one number is an error."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path}: no such file")
    params = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if len(words) != 2:
            raise FitError(f"{path}:{number}: not one key and one number")
        try:
            value = float(words[1])
        except ValueError:
            raise FitError(f"{path}:{number}: {words[1]!r} is not a number") from None
        if words[0] in params:
            raise FitError(f"{path}:{number}: {words[0]} given twice")
        params[words[0]] = value
    return params


def table(params):
    """Control-voltage grid and the frequency of every band on it, from a parameter dictionary."""
    volts = []
    while f"vco_volts_{len(volts)}" in params:
        volts.append(params[f"vco_volts_{len(volts)}"])
    if len(volts) < 2:
        raise FitError("the oscillator table needs two control voltages or more")
    try:
        hertz = np.array([[params[f"vco_hz_{band}_{i}"] for i in range(len(volts))] for band in range(BANDS)])
    except KeyError as missing:
        raise FitError(f"the oscillator table has no {missing.args[0]}") from None
    return np.array(volts), hertz


# DECK PIECES

def pwl(points):
    return "pwl(" + " ".join(f"{time:.6e} {level:.6g}" for time, level in points) + ")"


def steps(levels, edge=CONTROL_EDGE):
    """PWL points of a staircase: (start time, level) pairs, each change taking edge."""
    points = [(0.0, levels[0][1])]
    for time, level in levels[1:]:
        points += [(time, points[-1][1]), (time + edge, level)]
    return points


def bias_lines(loads=()):
    """bsc_bias with pd low; the outputs not taken by a block of the deck sink into 20 kohm."""
    outputs = ("ib_cp", "ib_amp", "ib_vco", "ib_presc", "ib_div2", "ib_buf")
    lines = ["vpd pd 0 0",
             "xbias vdda 0 pd vp055 vp070 vp085 vp115 ib_cp ib_amp ib_vco ib_presc ib_div2 ib_buf bsc_bias"]
    lines += [f"r{name} {name} 0 20k" for name in outputs if name not in loads]
    return lines


def control_lines(name, points, vdd):
    """A logic input of a block, driven from a PWL through 1 kohm."""
    return [f"v{name} {name}_source 0 {pwl([(time, vdd * level) for time, level in points])}",
            f"r{name} {name}_source {name} 1k"]


def header(title, setting):
    return [title, setting.includes().rstrip(), "vdda vdda 0 {vdd}", "vccd vccd 0 {vdd}"]


def control(lines):
    return [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", *lines, ".endc", ".end", ""]


def columns(path, names):
    """Columns of a wrdata file by vector name, each required."""
    data = measure.read_wrdata(path)
    lower = {key.lower(): key for key in data}
    found = {}
    for name in names:
        key = lower.get(name.lower()) or lower.get(name.lower().replace("i(", "").replace(")", "#branch"))
        if key is None:
            raise FitError(f"{Path(path).name}: no column {name}")
        found[name] = data[key]
    return found


# RING TABLE AND TUNING POLE

def levels(vdd, band=None):
    """The table's grid, or the levels at which one band is simulated."""
    if band is None or band in SHAPE_BANDS:
        return (*GRID, vdd)
    return PRESET_LEVELS


def guess_plan(vdd):
    """Expected frequency of every band and level before anything is measured, slow on purpose."""
    return {band: {volts: FIRST_GUESS_HZ * FIRST_GUESS_STEP ** band * FIRST_GUESS_SHAPE.get(volts, FIRST_GUESS_SHAPE[1.3])
                   for volts in levels(vdd)} for band in range(BANDS)}


def scaled_plan(measured, bands):
    """Expected frequencies of new bands from the highest measured band and its step over the one below."""
    top = max(measured)
    below = measured[top - 1] if top - 1 in measured else None
    ratio = measured[top][REFERENCE_LEVEL] / below[REFERENCE_LEVEL] if below else FIRST_GUESS_STEP
    shape = measured[max(band for band in measured if band in SHAPE_BANDS)]
    plan = {}
    for band in bands:
        scale = measured[top][REFERENCE_LEVEL] * max(ratio, 1.0) ** (band - top) / shape[REFERENCE_LEVEL]
        plan[band] = {volts: hertz * scale for volts, hertz in shape.items()}
    return plan


def ring_windows(group, plan, vdd, tau):
    """Segments of one group's run: (band, volts, start, measured from, stop), bands in snake order, each
    settling for SETTLE_CYCLES and SETTLE_TAUS time constants of the tuning pole."""
    segments, time = [], START_UP
    for index, band in enumerate(group):
        order = levels(vdd, band) if index % 2 == 0 else tuple(reversed(levels(vdd, band)))
        for volts in order:
            hertz = plan[band][volts] * PLAN_MARGIN
            settle = max(SETTLE_LEAST, SETTLE_CYCLES / hertz, SETTLE_TAUS * tau)
            stop = time + settle + WINDOW_CYCLES / hertz
            segments.append((band, volts, time, time + settle, stop))
            time = stop
    return segments


def pole_windows():
    """Segments of the pole's run at POLE_BAND: settling, the up step and the down step."""
    up = START_UP + POLE_SETTLE
    down = up + POLE_HOLD
    return [(POLE_BAND, POLE_VOLTS, 0.0, 0.0, up), (POLE_BAND, POLE_VOLTS + POLE_STEP, up, up, down),
            (POLE_BAND, POLE_VOLTS, down, down, down + POLE_HOLD)]


def ring_deck(setting, segments, step, count=False):
    vdd = setting.vdd
    first = segments[0]
    tune = steps([(0.0, first[1])] + [(start, volts) for _, volts, start, _, _ in segments[1:]], 50e-12)
    lines = header("bsc_vco band table", setting)
    lines += bias_lines(loads=("ib_vco", "ib_presc", "ib_div2"))
    for bit in range(4):
        levels_of_bit = [(0.0, first[0] >> bit & 1)] + [(start, band >> bit & 1) for band, _, start, _, _ in segments[1:]]
        lines += control_lines(f"b{bit}", steps(levels_of_bit), vdd)
    lines += [f"vtune vtune 0 {pwl(tune)}", "vsettle settle 0 {vdd}",
              "xvco vdda 0 vtune b0 b1 b2 b3 pd settle ib_vco ckp ckn bsc_vco",
              "* The ring drives the prescaler and the divide-by-two, as in the core, with the core's wires.",
              "cw_ckp ckp 0 12f", "cw_ckn ckn 0 12f",
              "xpresc vdda 0 vccd 0 ckp ckn 0 ib_presc pout bsc_presc", "cpout pout 0 5f",
              "xdiv2 vdda 0 ckp ckn ib_div2 ip in qp qn bsc_div2",
              *(f"c{name} {name} 0 20f" for name in ("ip", "in", "qp", "qn"))]
    probes = "v(ckp) v(ckn) v(ip) v(in)"
    if count:
        m, s = divmod(RATIO_COUNT, 4)
        for name, level in (("m0", m & 1), ("m1", m >> 1 & 1), ("m2", m >> 2 & 1), ("s0", s & 1), ("s1", s >> 1 & 1)):
            lines += control_lines(name, [(0.0, level)], vdd)
        lines = [line.replace("xpresc vdda 0 vccd 0 ckp ckn 0 ib_presc pout bsc_presc",
                              "xpresc vdda 0 vccd 0 ckp ckn mc ib_presc pout bsc_presc") for line in lines]
        lines = [line for line in lines if line != "cpout pout 0 5f"]
        lines += control_lines("div_rst", steps([(0.0, 1), (2e-9, 0)]), vdd)
        lines += ["cw_pout pout 0 4f", "cw_mc mc 0 3f", "xswallow vccd 0 pout div_rst m0 m1 m2 s0 s1 mc fb bsc_swallow",
                  "cfb fb 0 10f"]
        probes += " v(fb) v(xpresc.q2p) v(xpresc.q2n)"
    lines += [f".ic v(xvco.s1p)=0 v(xvco.s1n)={vdd:g}", ".option method=trap klu"]
    lines += control([f"tran {step:.4e} {segments[-1][4]:.6e} 0 {step:.4e}", f"wrdata ring.txt {probes}"])
    return "\n".join(lines)


def segment_frequencies(time, difference, segments):
    """Frequency of each segment over the whole cycles of its window."""
    edges = measure.crossings(time, difference, 0.0)
    result = []
    for band, volts, _, start, stop in segments:
        inside = edges[(edges >= start) & (edges <= stop)]
        if inside.size < 3:
            raise FitError(f"band {band} at {volts:.3g} V: {inside.size} rising edges in its window, 3 needed")
        result.append((inside.size - 1) / (inside[-1] - inside[0]))
    return result


def pole_lag(edges, step_at, settle_from, stop):
    """Phase lag of the ring behind a control step, in cycles, and the frequencies before and after it.

    Lines through the edges before the step and through those after the response has died give the
    phase at the step time; a single pole of time constant tau leaves the later line (f1 - f0) * tau behind."""
    edges = np.asarray(edges, float)
    before = edges[(edges < step_at) & (edges >= step_at - POLE_IGNORE)]
    after = edges[(edges >= settle_from) & (edges <= stop)]
    if before.size < 4 or after.size < 4:
        raise FitError(f"{before.size} edges before and {after.size} after the control step; 4 of each needed")
    index = np.arange(edges.size)
    early = np.polyfit(index[(edges < step_at) & (edges >= step_at - POLE_IGNORE)], before, 1)
    late = np.polyfit(index[(edges >= settle_from) & (edges <= stop)], after, 1)
    phase_early = (step_at - early[1]) / early[0]
    phase_late = (step_at - late[1]) / late[0]
    return phase_early - phase_late, 1 / early[0], 1 / late[0]


def pole_from_steps(lags):
    """Pole frequency from (lag, f0, f1) of an up step and a down step.

    A slow drift of the ring adds the same lag to both steps while the response changes sign, so the
    difference of the two lags over the difference of the two frequency steps cancels it."""
    (lag_up, f0_up, f1_up), (lag_down, f0_down, f1_down) = lags
    jump = (f1_up - f0_up) - (f1_down - f0_down)
    if not jump > 0:
        raise FitError("the ring frequency does not follow the control steps")
    tau = (lag_up - lag_down) / jump
    if not tau > 0:
        raise FitError(f"the ring leads its control step ({tau * 1e12:.1f} ps)")
    return 1 / (2 * math.pi * tau)


def tuning_pole(setting):
    """Tuning pole and divide-by-two delay from a step of the control voltage at POLE_BAND."""
    folder = setting.folder / "pole"
    pole, plan = pole_windows(), guess_plan(setting.vdd)
    step = 1 / (POLE_STEPS_PER_CYCLE * plan[POLE_BAND][1.0] / FIRST_GUESS_MARGIN)  # the grid level above the step
    spice.run(ring_deck(setting, pole, step), folder, "ring", minutes=20)
    wave = columns(folder / "ring.txt", ["time", "v(ckp)", "v(ckn)", "v(ip)", "v(in)"])
    edges = measure.crossings(wave["time"], wave["v(ckp)"] - wave["v(ckn)"], 0.0)
    up, down, stop = pole[1][2], pole[2][2], pole[2][4]
    lags = [pole_lag(edges, up, up + POLE_IGNORE, down), pole_lag(edges, down, down + POLE_IGNORE, stop)]
    # I changes at every rising ring edge, so both directions of its crossing are taken.
    latch = np.sort(np.concatenate([measure.crossings(wave["time"], wave["v(ip)"] - wave["v(in)"], 0.0, edge)
                                    for edge in ("rise", "fall")]))
    return {"vco_pole_hz": pole_from_steps(lags), "div2_delay_s": latch_delay(edges, latch, START_UP, stop)}


def group_deck(setting, number, measured, tau):
    """Deck and segments of one group of the band table. The group is planned from the bands measured below
    it, and its levels settle for a few of the pole's time constants."""
    vdd, group = setting.vdd, GROUPS[number]
    plan = scaled_plan(measured, group) if measured else guess_plan(vdd)
    segments = ring_windows(group, plan, vdd, tau)
    fastest = max(plan[band][volts] for band in group for volts in levels(vdd, band)) / PLAN_MARGIN
    return ring_deck(setting, segments, 1 / (STEPS_PER_CYCLE * fastest)), segments


def group_run(setting, number, deck, segments):
    """Ring frequency of each band and level of one group, {band: {volts: Hz}}."""
    folder = setting.folder / f"ring{number}"
    spice.run(deck, folder, "ring", minutes=20)
    wave = columns(folder / "ring.txt", ["time", "v(ckp)", "v(ckn)"])
    hertz = segment_frequencies(wave["time"], wave["v(ckp)"] - wave["v(ckn)"], segments)
    measured = {}
    for (band, volts, *_), value in zip(segments, hertz):
        measured.setdefault(band, {})[volts] = value
    return measured


def latch_delay(ring, latch, start, stop):
    """Median time from a rising ring edge to the next crossing of the divide-by-two's I output."""
    ring, latch = np.asarray(ring, float), np.asarray(latch, float)
    delays = []
    for edge in latch[(latch >= start) & (latch <= stop)]:
        before = ring[ring < edge]
        if before.size:
            delays.append(edge - before[-1])
    if len(delays) < 3:
        raise FitError(f"{len(delays)} divide-by-two edges in the window; 3 needed")
    return float(np.median(delays))


def counter_figures(wave, ring, start, stop, vdd):
    """Ring cycles in each feedback period, the ring frequency and the ring edge to fb_clk delay."""
    time = wave["time"]
    feedback = measure.crossings(time, wave["v(fb)"], vdd / 2)
    feedback = feedback[(feedback >= start) & (feedback <= stop)]
    hertz = measure.frequency(time, wave["v(ckp)"] - wave["v(ckn)"], 0.0, start=start, stop=stop)
    try:
        counts = measure.cycle_counts(ring, feedback, DIVIDER_FRAMES)
    except measure.MeasureError:
        return {"counts": [0], "hz": hertz, "delay": None}  # too few feedback edges: the divider stopped
    trigger = measure.crossings(time, wave["v(xpresc.q2p)"] - wave["v(xpresc.q2n)"], 0.0, "fall")
    delay = float(np.median(measure.feedback_delays(ring, trigger, feedback)))
    return {"counts": counts.tolist(), "hz": hertz, "delay": delay}


def fill_table(measured, vdd):
    """The whole grid of every band, from its own levels and the shape of the whole-grid bands around it.

    The frequency over the reference level is interpolated between the two nearest whole-grid bands,
    then corrected by the band's own ratio to that shape at its simulated levels, interpolated in
    control voltage and held beyond them. Simulated points are kept as they are."""
    grid = levels(vdd)
    shape_bands = [band for band in SHAPE_BANDS if band in measured]
    for band in shape_bands:
        if any(volts not in measured[band] for volts in grid):
            raise FitError(f"band {band} lacks a level of the grid")
    shapes = {band: np.array([measured[band][volts] / measured[band][REFERENCE_LEVEL] for volts in grid])
              for band in shape_bands}
    filled = {}
    for band in range(BANDS):
        if band not in measured or REFERENCE_LEVEL not in measured[band]:
            raise FitError(f"band {band} was not simulated at {REFERENCE_LEVEL} V")
        lower = max((b for b in shape_bands if b <= band), default=None)
        upper = min((b for b in shape_bands if b >= band), default=None)
        if lower is None or upper is None:
            raise FitError(f"band {band} has no whole-grid band on each side")
        share = 0.0 if upper == lower else (band - lower) / (upper - lower)
        shape = (1 - share) * shapes[lower] + share * shapes[upper]
        own = sorted(measured[band])
        ratio = [measured[band][volts] / (measured[band][REFERENCE_LEVEL] * np.interp(volts, grid, shape)) for volts in own]
        correction = np.interp(grid, own, ratio)
        filled[band] = [measured[band].get(volts, measured[band][REFERENCE_LEVEL] * shape[i] * correction[i])
                        for i, volts in enumerate(grid)]
        # Above the last grid point below the supply the ring may flatten or turn down, and the table
        # keeps what was simulated there.
        if np.any(np.diff(filled[band][:len(GRID)]) <= 0):
            raise FitError(f"band {band}: the frequency does not rise with the control voltage up to {GRID[-1]} V")
    return np.array(grid), np.array([filled[band] for band in range(BANDS)])


# DETECTOR AND PUMP

def detector_deck(setting):
    """Detector driving the pump into a held vctrl: two aligned cycles, then up and down pulses of PFD_OFFSET."""
    vdd, period = setting.vdd, REFERENCE_PERIOD
    reference = [5e-9 + k * period for k in range(4)]
    feedback = [reference[0], reference[1], reference[2] + PFD_OFFSET, reference[3] - PFD_OFFSET]
    stop = reference[3] + 6e-9

    def clock(edges):
        points, level = [(0.0, 0)], 0
        for edge in edges:
            points += [(edge, 0), (edge + CONTROL_EDGE, 1), (edge + 2e-9, 1), (edge + 2e-9 + CONTROL_EDGE, 0)]
        return [(time, vdd * (1 - value)) for time, value in points]

    lines = header("bsc_pfd into bsc_cp", setting)
    lines += bias_lines(loads=("ib_cp", "ib_amp"))
    lines += [f"vref_source ref_source 0 {pwl(clock(reference))}",
              f"vfb_source fb_source 0 {pwl(clock(feedback))}",
              "* Kit inverters give the clocks real edges, so the sources carry the inverse.",
              "xref_drive ref_source 0 0 vccd vccd ref sky130_fd_sc_hd__inv_1",
              "xfb_drive fb_source 0 0 vccd vccd fb sky130_fd_sc_hd__inv_1",
              "xpfd vccd 0 ref fb up upb dn dnb far_up far_dn bsc_pfd",
              "cfar_up far_up 0 5f", "cfar_dn far_dn 0 5f",
              *(f"vcode{k} code{k} 0 {vdd * (PUMP_CODE >> k & 1):g}" for k in range(6)),
              "ven en 0 {vdd}",
              "xcp vdda 0 up upb dn dnb code0 code1 code2 code3 code4 code5 en pd ib_cp ib_amp vctrl bsc_cp",
              f"vhold vctrl 0 {PUMP_VOLTS}",
              ".option method=trap klu"]
    lines += control([f"tran 2p {stop:.6e} 0 50p", "wrdata pfd.txt v(ref) v(up) v(dn) i(vhold)"])
    return "\n".join(lines), reference, feedback


def detector_figures(wave, reference, vdd):
    """Delay, overlap and the up and down unit currents from the detector run."""
    time, half = wave["time"], vdd / 2
    ref_rise = measure.crossings(time, wave["v(ref)"], half)
    up_rise, up_fall = measure.crossings(time, wave["v(up)"], half), measure.crossings(time, wave["v(up)"], half, "fall")
    dn_rise, dn_fall = measure.crossings(time, wave["v(dn)"], half), measure.crossings(time, wave["v(dn)"], half, "fall")

    def after(edges, start, name):
        later = edges[edges > start]
        if later.size == 0:
            raise FitError(f"no {name} edge after {start * 1e9:.1f} ns")
        return later[0]

    # The second aligned cycle is read, the first having cleared the power-up state.
    start = reference[1] - 1e-9
    ref_edge = after(ref_rise, start, "reference")
    rise_up, rise_dn = after(up_rise, start, "up"), after(dn_rise, start, "dn")
    fall_up, fall_dn = after(up_fall, rise_up, "up"), after(dn_fall, rise_dn, "dn")
    delay = rise_up - ref_edge
    overlap = min(fall_up, fall_dn) - max(rise_up, rise_dn)
    if not 0 < delay < 2e-9 or not 0 < overlap < 2e-9:
        raise FitError(f"detector delay {delay * 1e12:.0f} ps or overlap {overlap * 1e12:.0f} ps out of range")

    # The pump's flat top, from 3 ns into each long pulse to 1 ns before its end.
    current = wave["i(vhold)"]

    def mean(start, stop):
        inside = (time >= start) & (time <= stop)
        if inside.sum() < 10:
            raise FitError("too few samples on the pump's flat top")
        return np.trapezoid(current[inside], time[inside]) / (time[inside][-1] - time[inside][0])

    up = mean(reference[2] + 3e-9, reference[2] + PFD_OFFSET - 1e-9) / PUMP_CODE
    down = -mean(reference[3] - PFD_OFFSET + 3e-9, reference[3] - 1e-9) / PUMP_CODE
    if not (up > 0 and down > 0):
        raise FitError(f"the pump current has the wrong sign (up {up:.3g} A, dn {down:.3g} A a unit)")
    return {"pfd_delay_s": delay, "pfd_reset_s": overlap, "cp_unit_up_a": up, "cp_unit_dn_a": down}


def detector(setting):
    text, reference, _ = detector_deck(setting)
    folder = setting.folder / "pfd"
    spice.run(text, folder, "pfd", minutes=10)
    wave = columns(folder / "pfd.txt", ["time", "v(ref)", "v(up)", "v(dn)", "i(vhold)"])
    return detector_figures(wave, reference, setting.vdd)


# FILTER AND PRESET

FILTER_NODES = ("vctrl", "xlf.nz", "vtune")


def filter_deck(setting):
    """Admittance of the filter's three nodes with their loads."""
    vdd = setting.vdd
    lines = header("bsc_lf with its loads", setting)
    lines += bias_lines(loads=("ib_cp", "ib_amp", "ib_vco"))
    lines += ["vup up 0 0", "vupb upb 0 {vdd}", "vdn dn 0 0", "vdnb dnb 0 {vdd}", "ven en 0 {vdd}",
              *(f"vcode{k} code{k} 0 {vdd * (PUMP_CODE >> k & 1):g}" for k in range(6)),
              "xcp vdda 0 up upb dn dnb code0 code1 code2 code3 code4 code5 en pd ib_cp ib_amp vctrl bsc_cp",
              "vsel0 sel0 0 0", "vsel1 sel1 0 0", "vpreset preset_en 0 0",
              "xlf vdda 0 vctrl vtune vp055 vp070 vp085 vp115 sel0 sel1 preset_en bsc_lf",
              *(f"vb{bit} b{bit} 0 {vdd * (POLE_BAND >> bit & 1):g}" for bit in range(4)),
              "vsettle settle 0 {vdd}",
              "xvco vdda 0 vtune b0 b1 b2 b3 pd settle ib_vco ckp ckn bsc_vco",
              "cckp ckp 0 30f", "cckn ckn 0 30f",
              "* Holds the operating point. It sits on the diagonal of the admittance and leaves R2, R3 and the capacitors alone.",
              f"vlevel level 0 {PUMP_VOLTS}", "rhold level vctrl 100k",
              *(f"iac{k} 0 {node} dc 0 ac 0" for k, node in enumerate(FILTER_NODES))]
    steps_of_control = []
    for k in range(3):
        steps_of_control += [f"alter @iac{j}[acmag] = {1 if j == k else 0}" for j in range(3)]
        steps_of_control += [f"ac lin 1 {AC_HZ:g} {AC_HZ:g}"]
        for j, node in enumerate(FILTER_NODES):
            steps_of_control += [f"let z{j}{k}_re = real(v({node}))", f"let z{j}{k}_im = imag(v({node}))",
                                 f"print z{j}{k}_re z{j}{k}_im"]
    lines += control(steps_of_control)
    return "\n".join(lines)


def preset_levels_deck(setting):
    """vctrl at each preset. The loads draw no current, so bsc_lf on bsc_bias alone gives the same levels."""
    vdd = setting.vdd
    lines = header("bsc_lf preset levels", setting)
    lines += bias_lines()
    lines += ["vsel0 sel0 0 0", "vsel1 sel1 0 0", "vpreset preset_en 0 {vdd}",
              "xlf vdda 0 vctrl vtune vp055 vp070 vp085 vp115 sel0 sel1 preset_en bsc_lf"]
    steps_of_control = []
    for sel in range(4):
        steps_of_control += [f"alter vsel0 dc = {vdd * (sel & 1):g}", f"alter vsel1 dc = {vdd * (sel >> 1):g}", "op",
                             f"let preset{sel} = v(vctrl)", f"print preset{sel}"]
    lines += control(steps_of_control)
    return "\n".join(lines)


def filter_values(impedance, omega):
    """R2, C2, C1, R3 and C3 (totals to ground) from the 3x3 impedance matrix of vctrl, C2's node and vtune."""
    admittance = np.linalg.inv(np.asarray(impedance, complex))
    r2 = -1 / admittance[0, 1].real
    r3 = -1 / admittance[0, 2].real
    to_ground = admittance.sum(axis=1).imag / omega
    values = {"lf_r2_ohm": r2, "lf_c2_f": to_ground[1], "lf_c1_f": to_ground[0], "lf_r3_ohm": r3, "lf_c3_f": to_ground[2]}
    for key, value in values.items():
        if not value > 0:
            raise FitError(f"{key} came out {value:.4g}")
    return values


def preset_loads(vdd):
    """The pump with pump_en low on vctrl and the oscillator's tuning input on vtune, for a deck with bsc_bias.

    The ring is held in power-down, because a running ring would need a step of a few ps for microseconds.
    Its tuning input then loads vtune with the follower's whole gate, more than while it runs."""
    return ["vup up 0 0", "vupb upb 0 {vdd}", "vdn dn 0 0", "vdnb dnb 0 {vdd}", "ven en 0 0",
            *(f"vcode{k} code{k} 0 {vdd * (PUMP_CODE >> k & 1):g}" for k in range(6)),
            "xcp vdda 0 up upb dn dnb code0 code1 code2 code3 code4 code5 en pd ib_cp ib_amp vctrl bsc_cp",
            *(f"vb{bit} b{bit} 0 {vdd * (POLE_BAND >> bit & 1):g}" for bit in range(4)),
            "xvco vdda 0 vtune b0 b1 b2 b3 vdda 0 ib_vco ckp ckn bsc_vco", "cckp ckp 0 30f", "cckn ckn 0 30f"]


def preset_deck(setting):
    """C2's node through the preset path, from the 0.55 V preset to the 1.15 V one as GAIN steps it."""
    vdd = setting.vdd
    lines = header("bsc_lf preset step", setting)
    lines += bias_lines(loads=("ib_cp", "ib_amp", "ib_vco"))
    for bit in range(2):
        lines += control_lines(f"sel{bit}", steps([(0.0, PRESET_FROM >> bit & 1), (PRESET_STEP_AT, PRESET_TO >> bit & 1)]),
                               vdd)
    lines += ["vpreset preset_en 0 {vdd}", "xlf vdda 0 vctrl vtune vp055 vp070 vp085 vp115 sel0 sel1 preset_en bsc_lf",
              *preset_loads(vdd), ".option method=trap klu"]
    lines += control([f"tran 100p {PRESET_STOP:.4e} 0 1n", "wrdata preset.txt v(vctrl)"])
    return "\n".join(lines)


def preset_response(values, preset_ohms, start_volts, preset_volts, times):
    """vctrl of the model's filter after the preset source steps from start_volts to preset_volts at time 0."""
    g2, g3, gp = 1 / values["lf_r2_ohm"], 1 / values["lf_r3_ohm"], 1 / preset_ohms
    conductance = np.array([[g2 + g3, -g2, -g3], [-g2, g2 + gp, 0.0], [-g3, 0.0, g3]])
    capacitance = np.array([values["lf_c1_f"], values["lf_c2_f"], values["lf_c3_f"]])
    rates, vectors = np.linalg.eig(-conductance / capacitance[:, None])
    start = np.linalg.solve(vectors, np.full(3, start_volts - preset_volts))
    times = np.asarray(times, float)
    return preset_volts + (vectors[0] * start * np.exp(np.outer(times, rates))).real.sum(axis=1)


def preset_resistance(values, time, vctrl, step_at, start_volts, preset_volts):
    """The model's preset source resistance whose vctrl follows a simulated preset step best, in the least
    squares over the run, and the rms error left. Model and transistors both drive C2's node alone, and
    vctrl follows it through R2."""
    time, vctrl = np.asarray(time, float), np.asarray(vctrl, float)
    after = time > step_at
    if after.sum() < 20:
        raise FitError("the preset step has too few samples")
    if abs(vctrl[after][-1] - start_volts) < 0.5 * abs(preset_volts - start_volts):
        raise FitError("vctrl does not follow the preset step")

    def error(log_ohms):
        model = preset_response(values, 10 ** log_ohms, start_volts, preset_volts, time[after] - step_at)
        return float(np.sqrt(np.mean((model - vctrl[after]) ** 2)))

    low, high = 2.0, 6.0
    golden = (math.sqrt(5) - 1) / 2
    for _ in range(80):
        left, right = high - golden * (high - low), low + golden * (high - low)
        if error(left) < error(right):
            high = right
        else:
            low = left
    best = (low + high) / 2
    if not 2.01 < best < 5.99:
        raise FitError(f"the preset fit ran to the end of its range ({10 ** best:.3g} ohm)")
    return 10 ** best, error(best)


def settling_tau(time, volts, final, start, upper=0.3, lower=0.01):
    """Time constant of the slowest part of a step response from start towards final: a line through
    log|v - final| over the samples after the residual first falls below upper times the step, down to lower."""
    time, volts = np.asarray(time, float), np.asarray(volts, float)
    after = time >= start
    if after.sum() < 2:
        raise FitError("no samples after the step")
    residual = np.abs(volts[after] - final)
    step = residual[0]
    if not step > 0:
        raise FitError("the response starts at its final value")
    below = np.nonzero(residual < upper * step)[0]
    if below.size == 0:
        raise FitError(f"the response never comes within {upper:.0%} of its step")
    tail = np.arange(residual.size) >= below[0]
    keep = tail & (residual > lower * step)
    if keep.sum() < 10:
        raise FitError(f"{keep.sum()} samples between {upper:.0%} and {lower:.0%} of the step; 10 needed")
    slope = np.polyfit(time[after][keep], np.log(residual[keep]), 1)[0]
    if not slope < 0:
        raise FitError("the residual does not decay")
    return -1 / slope


def residual_counts(time, volts, final, settle_from, gain, tau):
    """Feedback counts that the residual of a step adds to a count opened at settle_from and long enough for the
    residual to die: gain (Hz/V) times the integral of v - final, the part beyond the record taken as its last
    residual times tau."""
    time, volts = np.asarray(time, float), np.asarray(volts, float)
    keep = time >= settle_from
    if keep.sum() < 2:
        raise FitError("the record ends before the count would open")
    residual = volts[keep] - final
    return gain * (np.trapezoid(residual, time[keep]) + residual[-1] * tau)


def loop_filter(setting):
    folder = setting.folder / "filter"
    log = spice.run(filter_deck(setting), folder, "filter", minutes=10)
    names = [f"z{j}{k}_{part}" for j in range(3) for k in range(3) for part in ("re", "im")]
    found = spice.measures(log, names)
    impedance = [[found[f"z{j}{k}_re"] + 1j * found[f"z{j}{k}_im"] for k in range(3)] for j in range(3)]
    values = filter_values(impedance, 2 * math.pi * AC_HZ)
    log = spice.run(preset_levels_deck(setting), folder, "levels", minutes=10)
    found = spice.measures(log, [f"preset{sel}" for sel in range(4)])
    presets = {f"preset_v_{sel}": found[f"preset{sel}"] for sel in range(4)}

    spice.run(preset_deck(setting), folder, "preset", minutes=10)
    wave = columns(folder / "preset.txt", ["time", "v(vctrl)"])
    start, final = presets[f"preset_v_{PRESET_FROM}"], presets[f"preset_v_{PRESET_TO}"]
    step_at = PRESET_STEP_AT + CONTROL_EDGE / 2
    ohms, rms = preset_resistance(values, wave["time"], wave["v(vctrl)"], step_at, start, final)
    tau = settling_tau(wave["time"], wave["v(vctrl)"], final, step_at)
    return values | presets | {"preset_r_ohm": ohms}, {"preset_rms_v": rms, "preset_tau_s": tau}


# DIVIDER LIMIT

def divider_deck(setting, band, volts, stop, step):
    """Ring, prescaler and counters at N = RATIO_COUNT, with the divide-by-two as the ring's other load."""
    segments = [(band, volts, 0.0, DIVIDER_START, stop)]
    return ring_deck(setting, segments, step, count=True)


def divider_limit(setting, table_volts, table_hz):
    """Ring edge to fb_clk delay and the highest ring frequency at which the divider counts right: band 15
    with vtune at the supply, then lower levels of band 15 only while it miscounts."""
    tried, delay = [], None
    for volts in (setting.vdd, *LIMIT_VOLTS):
        hertz = float(np.interp(volts, table_volts, table_hz[BANDS - 1]))
        stop = DIVIDER_START + (DIVIDER_FRAMES + 1.2) * RATIO_COUNT / (hertz * PLAN_MARGIN)
        folder = setting.folder / f"divider{len(tried)}"
        spice.run(divider_deck(setting, BANDS - 1, volts, stop, 1 / (STEPS_PER_CYCLE * hertz / PLAN_MARGIN)),
                  folder, "ring", minutes=15)
        names = ["time", "v(ckp)", "v(ckn)", "v(fb)", "v(xpresc.q2p)", "v(xpresc.q2n)"]
        wave = columns(folder / "ring.txt", names)
        edges = measure.crossings(wave["time"], wave["v(ckp)"] - wave["v(ckn)"], 0.0)
        figures = counter_figures(wave, edges, DIVIDER_START, stop, setting.vdd)
        tried.append((figures["hz"], all(count == RATIO_COUNT for count in figures["counts"])))
        if tried[-1][1]:
            delay = figures["delay"]
            break
    if delay is None:
        raise FitError(f"the divider miscounts at every level tried, down to {tried[-1][0] / 1e6:.0f} MHz")
    return {"div_delay_s": delay, "div_fmax_hz": tried[-1][0]}, tried
