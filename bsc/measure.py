"""Waveform measurements shared by the benches."""

import math
import re
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    pass


def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two samples")
    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(names):
            raise MeasureError(f"{path}:{number}: {len(words)} columns, header has {len(names)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {line!r}") from None
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: a sample is not finite")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return {name: table[:, column] for column, name in enumerate(names)}


def crossings(t, v, level, edge="rise"):
    """Times at which v crosses level, linearly interpolated."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    if t.shape != v.shape or t.size < 2:
        raise MeasureError("time and value must be equal arrays of two or more samples")
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be rise or fall, not {edge!r}")
    above = v > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = v[index], v[index + 1]
    return t[index] + (level - v0) / (v1 - v0) * (t[index + 1] - t[index])


def frequency(t, v, level, start=None, stop=None):
    """Mean frequency over the whole cycles between start and stop, from rising crossings."""
    edges = crossings(t, v, level)
    if start is not None:
        edges = edges[edges >= start]
    if stop is not None:
        edges = edges[edges <= stop]
    if edges.size < 3:
        raise MeasureError(f"{edges.size} rising crossings of {level} V; at least 3 are needed")
    return (edges.size - 1) / (edges[-1] - edges[0])


def edge_errors(reference, feedback):
    """Feedback edge minus the nearest reference edge, one value a feedback edge (positive: feedback late)."""
    reference, feedback = np.asarray(reference, float), np.asarray(feedback, float)
    if reference.size < 2 or feedback.size < 1:
        raise MeasureError("too few edges to pair")
    index = np.clip(np.searchsorted(reference, feedback), 1, reference.size - 1)
    before, after = reference[index - 1], reference[index]
    nearest = np.where(feedback - before <= after - feedback, before, after)
    return feedback - nearest


def mean_power(t, current, volts, start=None, stop=None):
    """Mean power drawn from a supply of volts whose source current is given (ngspice sign: negative when it delivers)."""
    t, current = np.asarray(t, float), np.asarray(current, float)
    keep = np.ones(t.size, bool)
    if start is not None:
        keep &= t >= start
    if stop is not None:
        keep &= t <= stop
    if keep.sum() < 2:
        raise MeasureError("fewer than two samples in the power window")
    t, current = t[keep], current[keep]
    return -volts * np.trapezoid(current, t) / (t[-1] - t[0])


def band_overlap_pct(low, high):
    """Overlap of each band k with band k + 1 as a share of band k's span (negative is a gap)."""
    low, high = np.asarray(low, float), np.asarray(high, float)
    if low.shape != high.shape or low.size < 2:
        raise MeasureError("need the low and high ends of two or more bands")
    span = high[:-1] - low[:-1]
    if np.any(span <= 0):
        raise MeasureError("a band's high end is not above its low end")
    return list((high[:-1] - low[1:]) / span * 100)


def interpolate_zero(x, y):
    """x at which y, linear between its two samples that bracket zero, reaches zero."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    for k in range(x.size - 1):
        if y[k] == 0:
            return float(x[k])
        if y[k] * y[k + 1] < 0:
            return float(x[k] - y[k] * (x[k + 1] - x[k]) / (y[k + 1] - y[k]))
    if y.size and y[-1] == 0:
        return float(x[-1])
    raise MeasureError("the samples do not bracket zero")


def finite(name, value):
    if value is None or not math.isfinite(value):
        raise MeasureError(f"{name} is not a finite number")
    return value


def lock_point(volts, hertz, target):
    """Control voltage at which the line through two (volts, hertz) points reaches target, and its slope in Hz/V."""
    volts, hertz = np.asarray(volts, float), np.asarray(hertz, float)
    if volts.shape != (2,) or hertz.shape != (2,):
        raise MeasureError("need exactly two control voltages and two frequencies")
    if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(hertz)) and math.isfinite(target)):
        raise MeasureError("a control voltage, frequency or target is not finite")
    if volts[1] == volts[0]:
        raise MeasureError("the two control voltages are equal")
    slope = (hertz[1] - hertz[0]) / (volts[1] - volts[0])
    if slope <= 0:
        raise MeasureError(f"frequency falls with control voltage ({slope:.4g} Hz/V)")
    return float(volts[0] + (target - hertz[0]) / slope), float(slope)


def pump_code(gain, unit, ratio, target=1100.0, low=8, high=63):
    """Pump code whose current meets I_cp * K_vco / N = target (A Hz/V), rounded half up and clamped to low..high."""
    for name, value in (("gain", gain), ("unit current", unit), ("ratio", ratio)):
        if not math.isfinite(value) or value <= 0:
            raise MeasureError(f"{name} must be a positive number, not {value}")
    return int(min(high, max(low, math.floor(target * ratio / (gain * unit) + 0.5))))


def cycle_errors(reference, feedback, cycles):
    """Feedback edge k minus reference edge k for k = 0 to cycles; the feedback must have exactly cycles + 1 edges."""
    reference, feedback = np.asarray(reference, float), np.asarray(feedback, float)
    if feedback.size != cycles + 1:
        raise MeasureError(f"{feedback.size} feedback edges; {cycles + 1} expected")
    if reference.size < cycles + 1:
        raise MeasureError(f"{reference.size} reference edges; {cycles + 1} needed")
    return feedback - reference[:cycles + 1]


def worst_error(errors, first, last):
    """Largest |error| over edges first to last, both included."""
    errors = np.asarray(errors, float)
    if not 0 <= first <= last < errors.size:
        raise MeasureError(f"edges {first} to {last} are not all among the {errors.size} measured")
    return float(np.max(np.abs(errors[first:last + 1])))


def first_late(errors, limit):
    """Index of the first edge after edge 0 that is late by more than limit."""
    late = np.nonzero(np.asarray(errors, float)[1:] > limit)[0]
    if late.size == 0:
        raise MeasureError(f"no edge is late by more than {limit:.4g}")
    return int(late[0]) + 1



# BLOCK BENCH FIGURES

def window_edges(t, v, level, start=0.0, stop=np.inf):
    """Rising and falling crossings of level between start and stop, both included."""
    rise, fall = crossings(t, v, level, "rise"), crossings(t, v, level, "fall")
    return tuple(times[(times >= start) & (times <= stop)] for times in (rise, fall))


def mean_period(rise):
    """Mean period of a clock from its rising edges."""
    rise = np.asarray(rise, float)
    if rise.size < 3:
        raise MeasureError(f"{rise.size} rising edges; 3 are needed for a period")
    if not np.all(np.isfinite(rise)) or np.any(np.diff(rise) <= 0):
        raise MeasureError("the rising edges are not finite and increasing")
    return float((rise[-1] - rise[0]) / (rise.size - 1))


def quadrature_errors(rise_i, fall_i, rise_q, fall_q, period=None):
    """Signed error from 90 deg of the mean Q-after-I delay, of the rising edges and of the falling edges.

    Without a period each delay is taken against the I period that it starts, so that a slow drift
    of the clock frequency does not read as a phase error."""
    if period is not None and not period > 0:
        raise MeasureError(f"the period must be positive, not {period}")
    errors = []
    for edges_i, edges_q in ((rise_i, rise_q), (fall_i, fall_q)):
        edges_i, edges_q = np.asarray(edges_i, float), np.asarray(edges_q, float)
        if edges_i.size < 3 or edges_q.size < 3:
            raise MeasureError(f"{edges_i.size} I and {edges_q.size} Q edges; 3 of each are needed")
        for edges in (edges_i, edges_q):
            if not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
                raise MeasureError("the edge times are not finite and increasing")
        periods = np.diff(edges_i) if period is None else np.full(edges_i.size - 1, period)
        starts = edges_i[:-1]
        index = np.searchsorted(edges_q, starts)
        paired = index < edges_q.size
        if paired.sum() < 2:
            raise MeasureError("fewer than two Q edges follow an I edge")
        delays = edges_q[index[paired]] - starts[paired]
        errors.append(float(np.mean(360.0 * delays / periods[paired]) - 90.0))
    return tuple(errors)


def quadrature_error(rise_i, fall_i, rise_q, fall_q, period=None):
    """|phase(Q) - phase(I) - 90 deg|, the worse of the rising-edge and falling-edge figures."""
    return max(abs(error) for error in quadrature_errors(rise_i, fall_i, rise_q, fall_q, period))


def duty_pct(rise, fall):
    """Mean high time over the mean period, from whole cycles."""
    rise, fall = np.asarray(rise, float), np.asarray(fall, float)
    if rise.size < 3:
        raise MeasureError(f"{rise.size} rising edges; 3 are needed for a duty cycle")
    index = np.searchsorted(fall, rise[:-1])
    if np.any(index >= fall.size):
        raise MeasureError("a rising edge has no falling edge after it")
    period = (rise[-1] - rise[0]) / (rise.size - 1)
    return 100.0 * np.mean(fall[index] - rise[:-1]) / period


def runt_count(rise, fall, shortest_pulse, shortest_period):
    """Pulses shorter than shortest_pulse and periods shorter than shortest_period among one output's edges."""
    rise, fall = np.asarray(rise, float), np.asarray(fall, float)
    if not (np.all(np.isfinite(rise)) and np.all(np.isfinite(fall))):
        raise MeasureError("an edge time is not finite")

    # An output that stays still has no edges and so no runts.
    times = np.concatenate([rise, fall])
    kinds = np.concatenate([np.ones(rise.size), np.zeros(fall.size)])
    order = np.argsort(times)
    times, kinds = times[order], kinds[order]
    if np.any(kinds[1:] == kinds[:-1]):
        raise MeasureError("two edges of one direction in a row")

    short_pulses = int(np.sum(np.diff(times) < shortest_pulse))
    short_periods = int(np.sum(np.diff(rise) < shortest_period) + np.sum(np.diff(fall) < shortest_period))
    return short_pulses + short_periods


def shortest_phase(rise, fall):
    """Shortest time between neighbouring edges of one output, whichever level it holds."""
    rise, fall = np.asarray(rise, float), np.asarray(fall, float)
    if not (np.all(np.isfinite(rise)) and np.all(np.isfinite(fall))):
        raise MeasureError("an edge time is not finite")
    times = np.concatenate([rise, fall])
    if times.size < 2:
        raise MeasureError(f"{times.size} edges; 2 are needed for a phase")
    kinds = np.concatenate([np.ones(rise.size), np.zeros(fall.size)])
    order = np.argsort(times)
    if np.any(kinds[order][1:] == kinds[order][:-1]):
        raise MeasureError("two edges of one direction in a row")
    return float(np.min(np.diff(times[order])))


def following_edge_count(reference, edges, within):
    """Number of edges that lie within `within` of a reference edge."""
    reference, edges = np.asarray(reference, float), np.asarray(edges, float)
    if reference.size == 0:
        raise MeasureError("no reference edges to follow")
    near = np.abs(reference[np.newaxis, :] - edges[:, np.newaxis]) < within
    return int(np.count_nonzero(np.any(near, axis=1)))


def missed_edges(reference, edges, start, stop, within):
    """Reference edges from start to stop that no edge follows within the given time."""
    reference, edges = np.asarray(reference, float), np.sort(np.asarray(edges, float))
    if not (np.all(np.isfinite(reference)) and np.all(np.isfinite(edges))):
        raise MeasureError("an edge time is not finite")
    due = reference[(reference >= start) & (reference <= stop)]
    if due.size == 0:
        raise MeasureError(f"no reference edge between {start:.4g} and {stop:.4g} s")
    index = np.searchsorted(edges, due)
    following = np.full(due.size, np.inf)
    inside = index < edges.size
    following[inside] = edges[index[inside]] - due[inside]
    return int(np.count_nonzero(following >= within))


def exceeds(t, v, level, start):
    """Whether v is above level at any sample from start on."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    if t.shape != v.shape:
        raise MeasureError("time and value must be equal arrays")
    after = t >= start
    if not np.any(after):
        raise MeasureError(f"no sample at or after {start:.4g} s")
    return bool(np.any(v[after] > level))


def mean_current(t, current, start=None, stop=None):
    """Mean current a supply delivers, from its source current (ngspice sign: negative when it delivers)."""
    return mean_power(t, current, 1.0, start, stop)


def cycle_counts(clock, feedback, least):
    """Clock edges in each whole feedback period; at least least periods are needed."""
    clock, feedback = np.asarray(clock, float), np.asarray(feedback, float)
    if feedback.size < least + 1:
        raise MeasureError(f"{feedback.size} feedback edges; {least + 1} needed")
    return np.diff(np.searchsorted(clock, feedback)).astype(int)


def worst_count(counts, expected):
    """The count farthest from expected, the first of equally far ones."""
    counts = np.asarray(counts)
    if counts.size == 0:
        raise MeasureError("no counts")
    return int(counts[np.argmax(np.abs(counts - expected))])


def step_cycle(feedback, counts, write, ratio):
    """Feedback period in which the count first reads ratio, 1 being the period that starts after write; -1 if none."""
    after = np.nonzero(np.asarray(feedback, float) > write)[0]
    if after.size == 0:
        raise MeasureError(f"no feedback edge after the write at {write:.4g} s")
    changed = np.nonzero(np.asarray(counts) == ratio)[0]
    return int(changed[0] - after[0] + 1) if changed.size else -1


def feedback_delays(clock, trigger, feedback):
    """For each feedback edge, from the clock edge before the trigger edge before it to the feedback edge."""
    clock, trigger = np.asarray(clock, float), np.asarray(trigger, float)
    delays = []
    for edge in np.asarray(feedback, float):
        cause = trigger[trigger < edge]
        if cause.size == 0:
            continue
        before = clock[clock < cause[-1]]
        if before.size:
            delays.append(edge - before[-1])
    if not delays:
        raise MeasureError("no feedback edge with a clock edge before it")
    return np.array(delays)


def highest_passing(frequencies, passes):
    """Highest frequency of a rising sweep below its first failure; 0 if the first fails."""
    if len(frequencies) == 0 or len(frequencies) != len(passes):
        raise MeasureError(f"{len(frequencies)} frequencies and {len(passes)} verdicts")
    highest = 0.0
    for frequency, passed in zip(frequencies, passes):
        if not passed:
            break
        highest = frequency
    return highest


def find_column(table, prefix):
    """The first column whose name starts with prefix, in any case."""
    for name, values in table.items():
        if name.lower().startswith(prefix.lower()):
            return values
    raise MeasureError(f"no column {prefix} among {sorted(table)}")


def values_at(table, prefix, points):
    """Values of a column at each of points of the table's first column, which holds each of them once."""
    if not table:
        raise MeasureError("the table has no columns")
    sweep, values = next(iter(table.values())), find_column(table, prefix)
    result = []
    for point in points:
        index = np.nonzero(np.isclose(sweep, point, atol=1e-6))[0]
        if index.size != 1:
            raise MeasureError(f"the sweep has no single point at {point}")
        result.append(float(values[index[0]]))
    return result


EDGE_TOLERANCE = 0.05e-12  # how far a charge window's edge may lie from the time point that stands for it


def time_point(t, edge):
    """Index of the time point at edge; an edge that falls between time points raises."""
    index = int(np.clip(np.searchsorted(t, edge), 1, t.size - 1))
    index = index - 1 if edge - t[index - 1] < t[index] - edge else index
    if abs(t[index] - edge) > EDGE_TOLERANCE:
        raise MeasureError(f"no time point at {edge:.6g} s (nearest {t[index]:.6g} s); "
                           "a charge window's edges must be breakpoints of the run")
    return index


def window_charges(t, charge, first, period, cycles):
    """Charge of each of cycles windows of period, the first starting at first, from a running total.

    Every window edge must be a time point, so that no charge is interpolated inside a step."""
    t, charge = np.asarray(t, float), np.asarray(charge, float)
    if t.shape != charge.shape or t.size < 2:
        raise MeasureError("time and charge must be equal arrays of two or more samples")
    if first < t[0] - EDGE_TOLERANCE:
        raise MeasureError(f"the run starts at {t[0]:.3g} s, after the first cycle starts")
    charges = []
    for cycle in range(cycles):
        start = first + cycle * period
        stop = start + period
        if stop > t[-1] + EDGE_TOLERANCE:
            raise MeasureError(f"the run stops at {t[-1]:.3g} s, before cycle {cycle} ends")
        charges.append(charge[time_point(t, stop)] - charge[time_point(t, start)])
    return np.array(charges)


def mismatch_pct(up, down):
    """|up - down| over their mean, in percent, of two currents that must both be positive."""
    if not (up > 0 and down > 0):
        raise MeasureError(f"the pump current has the wrong sign (up {up:.4g} A, dn {down:.4g} A)")
    return abs(up - down) / ((up + down) / 2) * 100


def static_offset(charge, up, down):
    """Time the mean of the up and down currents takes to deliver |charge|: the static phase offset it implies."""
    current = (up + down) / 2
    if not current > 0:
        raise MeasureError(f"the mean pump current is not positive ({current:.4g} A)")
    return abs(charge) / current


def window_frequencies(t, v, level, windows, least):
    """Frequency in each (name, start, stop) window, each of which must hold least whole cycles."""
    edges = crossings(t, v, level)
    hertz = {}
    for name, start, stop in windows:
        cycles = np.count_nonzero((edges >= start) & (edges <= stop)) - 1
        if cycles < least:
            raise MeasureError(f"window {name}: {max(cycles, 0)} whole cycles, {least} needed")
        hertz[name] = frequency(t, v, level, start, stop)
    return hertz


def span_pct(low, high):
    """How far each band's high end lies above its low end, in percent of the low end."""
    low, high = np.asarray(low, float), np.asarray(high, float)
    if low.shape != high.shape or low.size == 0:
        raise MeasureError("need the low and high ends of one or more bands")
    if np.any(low <= 0):
        raise MeasureError("a band's low end is not positive")
    return list((high / low - 1) * 100)


def chord_ratios(points, chord, pairs):
    """Slope between each (lower, upper) pair of points relative to the slope over the chord (lower, upper)."""
    missing = sorted({level for pair in (chord, *pairs) for level in pair} - set(points))
    if missing:
        raise MeasureError(f"no point at {', '.join(str(level) for level in missing)}")
    first, last = chord
    slope = (points[last] - points[first]) / (last - first)
    if not slope > 0:
        raise MeasureError("frequency does not rise over the chord")
    return [(points[upper] - points[lower]) / (upper - lower) / slope for lower, upper in pairs]


# PUMP BENCH FIGURES

def zero_charge_phase(phases, charges, extrapolate=False):
    """Feedback phase at which the net charge per cycle is zero, linear between the two points that bracket it,
    or with extrapolate beyond the outer two points on the side where it lies."""
    phases, charges = np.asarray(phases, float), np.asarray(charges, float)
    if phases.shape != charges.shape or phases.size < 3:
        raise MeasureError("need three or more phase points, each with its charge")
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(charges))):
        raise MeasureError("a phase or a charge is not finite")
    order = np.argsort(phases)
    phases, charges = phases[order], charges[order]
    if np.any(np.diff(phases) <= 0):
        raise MeasureError("two phase points are equal")
    if np.any(np.diff(charges) <= 0):
        raise MeasureError("the net charge does not rise with the feedback phase")
    try:
        return interpolate_zero(phases, charges)
    except MeasureError:
        if not extrapolate:
            raise MeasureError(f"the phase points {phases[0]:.3g} to {phases[-1]:.3g} s do not bracket zero charge") from None
    pair = slice(0, 2) if charges[0] > 0 else slice(-2, None)
    (x0, x1), (y0, y1) = phases[pair], charges[pair]
    return float(x0 - y0 * (x1 - x0) / (y1 - y0))


def side_currents(phases, charges):
    """Slopes of net charge against feedback phase just below and just above zero phase: the dn and up currents."""
    phases, charges = np.asarray(phases, float), np.asarray(charges, float)
    if phases.shape != charges.shape:
        raise MeasureError("phases and charges differ in length")
    zero = np.nonzero(phases == 0)[0]
    below, above = np.nonzero(phases < 0)[0], np.nonzero(phases > 0)[0]
    if zero.size != 1 or below.size == 0 or above.size == 0:
        raise MeasureError("need one point at zero phase and one on each side")
    low, high = below[np.argmax(phases[below])], above[np.argmin(phases[above])]
    down = (charges[zero[0]] - charges[low]) / (0 - phases[low])
    up = (charges[high] - charges[zero[0]]) / phases[high]
    if not (down > 0 and up > 0):
        raise MeasureError(f"a pump current has the wrong sign (dn {down:.4g} A, up {up:.4g} A)")
    return float(down), float(up)


def pulse_width(t, v, level, start, stop):
    """From the first rise through level after start to the fall that follows, which must come before stop."""
    rise, fall = window_edges(t, v, level, start, stop)
    if rise.size == 0:
        raise MeasureError(f"no rising edge between {start:.4g} and {stop:.4g} s")
    fall = fall[fall > rise[0]]
    if fall.size == 0:
        raise MeasureError(f"the pulse that rises at {rise[0]:.4g} s does not fall before {stop:.4g} s")
    return float(fall[0] - rise[0])


def offset_terms(offset, tail, period, down, up, up_width, down_width):
    """Shares of a zero-charge phase, in s: the pump's tail current between pulses, detector skew, up-to-down
    mismatch and the rest (residual)."""
    for name, value in (("offset", offset), ("tail", tail), ("period", period), ("dn current", down),
                        ("up current", up), ("up width", up_width), ("dn width", down_width)):
        finite(name, value)
    if not (down > 0 and up > 0 and period > 0 and up_width > 0 and down_width > 0):
        raise MeasureError("currents, period and widths must be positive")
    mean = (up + down) / 2
    terms = {"tail": -tail * period / mean,
             "skew": -(up_width - down_width),
             "mismatch": -(up - down) / mean * (up_width + down_width) / 2}
    terms["residual"] = offset - sum(terms.values())
    return terms


def fundamental_phasor(t, v, period, start, cycles):
    """Complex peak amplitude of the component of v at 1/period over whole cycles from start, phase from time zero.

    The straight line through the window's end values is taken off first, so that a slow drift does not count."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    if t.shape != v.shape or t.size < 2:
        raise MeasureError("time and value must be equal arrays of two or more samples")
    if not (period > 0 and cycles >= 1):
        raise MeasureError("need a positive period and one or more cycles")
    stop = start + cycles * period
    if start < t[0] or stop > t[-1] + 1e-15:
        raise MeasureError(f"the window {start:.4g} to {stop:.4g} s is not all inside the run")
    keep = (t > start) & (t < stop)
    grid = np.concatenate(([start], t[keep], [stop]))
    values = np.interp(grid, t, v)
    values = values - (values[0] + (values[-1] - values[0]) * (grid - start) / (stop - start))
    return complex(2 * np.trapezoid(values * np.exp(-2j * np.pi * grid / period), grid) / (stop - start))


def fundamental(t, v, period, start, cycles):
    """Peak amplitude of the component of v at 1/period over whole cycles from start, drift taken off."""
    return abs(fundamental_phasor(t, v, period, start, cycles))


def phasor_at(phases, phasors, phase):
    """Phasor at phase, linear between the two neighbouring points that bracket it."""
    phases, phasors = np.asarray(phases, float), np.asarray(phasors, complex)
    if phases.shape != phasors.shape or phases.size < 2:
        raise MeasureError("need two or more phase points, each with its phasor")
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(phasors)) and math.isfinite(phase)):
        raise MeasureError("a phase or a phasor is not finite")
    order = np.argsort(phases)
    phases, phasors = phases[order], phasors[order]
    if np.any(np.diff(phases) <= 0):
        raise MeasureError("two phase points are equal")
    if not phases[0] <= phase <= phases[-1]:
        raise MeasureError(f"the phase {phase:.4g} s lies outside the points {phases[0]:.4g} to {phases[-1]:.4g} s")
    upper = min(int(np.searchsorted(phases, phase, side="right")), phases.size - 1)
    lower = upper - 1
    share = (phase - phases[lower]) / (phases[upper] - phases[lower])
    return complex(phasors[lower] + share * (phasors[upper] - phasors[lower]))


def search_band(high_hz, low_hz, high_band, low_band, target_hz):
    """Highest band whose frequency stays at or below target_hz, from two bands of a bank of equal frequency ratios."""
    for name, value in (("high", high_hz), ("low", low_hz), ("target", target_hz)):
        if not (math.isfinite(value) and value > 0):
            raise MeasureError(f"the {name} frequency must be a positive number, not {value}")
    if not (high_band > low_band and high_hz > low_hz):
        raise MeasureError("the higher band must run faster than the lower one")
    if high_hz <= target_hz:
        return high_band
    ratio = (high_hz / low_hz) ** (1 / (high_band - low_band))
    return max(0, high_band - math.ceil(math.log(high_hz / target_hz) / math.log(ratio) - 1e-9))


def spur_dbc(gain, amplitude, reference):
    """Sideband at the reference offset, in dBc, of a ring of gain Hz/V whose control carries amplitude V at reference Hz."""
    for name, value in (("gain", gain), ("amplitude", amplitude), ("reference", reference)):
        if not (math.isfinite(value) and value > 0):
            raise MeasureError(f"{name} must be a positive number, not {value}")
    return 20 * math.log10(gain * amplitude / (2 * reference))


def worst_gain(volts, hertz):
    """Largest slope in Hz/V between neighbouring points of a tuning curve, which must rise throughout."""
    volts, hertz = np.asarray(volts, float), np.asarray(hertz, float)
    if volts.shape != hertz.shape or volts.size < 2:
        raise MeasureError("need two or more control voltages, each with its frequency")
    order = np.argsort(volts)
    volts, hertz = volts[order], hertz[order]
    if np.any(np.diff(volts) <= 0):
        raise MeasureError("two control voltages are equal")
    slopes = np.diff(hertz) / np.diff(volts)
    if np.any(slopes <= 0):
        raise MeasureError("the frequency does not rise with the control voltage")
    return float(np.max(slopes))


def settling_errors_pct(values, settled=2):
    """Error of each value against the mean of the last settled ones, in percent of that mean."""
    values = np.asarray(values, float)
    if values.size <= settled or settled < 1:
        raise MeasureError(f"{values.size} values; more than {settled} are needed")
    if not np.all(np.isfinite(values)):
        raise MeasureError("a value is not finite")
    final = float(np.mean(values[-settled:]))
    if not final > 0:
        raise MeasureError(f"the settled value is not positive ({final:.4g})")
    return list((values - final) / final * 100)

# OSCILLATOR BENCH FIGURES

def step_pole(edges, step, before):
    """Single-pole time constant of a frequency step, fitted to the rising edges after it.

    before is the frequency ahead of the step. The fit uses the edge count, so that the phase
    integrates the response and no cycle has to be placed at a point in time.
    """
    edges = np.asarray(edges, float)
    if not before > 0:
        raise MeasureError(f"the frequency before the step must be positive, not {before}")
    after = edges[edges > step]
    if after.size < 8:
        raise MeasureError(f"{after.size} edges after the step; 8 are needed for the fit")
    elapsed = after - step
    count = np.arange(after.size, dtype=float)

    def fit(tau):
        rise = 1.0 - np.exp(-elapsed / tau)
        basis = np.column_stack([np.ones_like(elapsed), elapsed - tau * rise])
        target = count - before * tau * rise
        solution, *_ = np.linalg.lstsq(basis, target, rcond=None)
        residual = target - basis @ solution
        return float(residual @ residual), float(solution[1])

    # Coarse logarithmic search, then golden-section refinement around the best point.
    span = elapsed[-1]
    grid = np.geomspace(span * 1e-4, span, 200)
    errors = [fit(tau)[0] for tau in grid]
    best = int(np.argmin(errors))
    low, high = grid[max(best - 1, 0)], grid[min(best + 1, grid.size - 1)]
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(60):
        left, right = high - ratio * (high - low), low + ratio * (high - low)
        if fit(left)[0] < fit(right)[0]:
            high = right
        else:
            low = left
    tau = (low + high) / 2
    final = fit(tau)[1]
    if not final > 0:
        raise MeasureError(f"the fitted final frequency is not positive ({final:.4g} Hz)")
    return tau, final


def phase_noise_dbc(gain, density, offset):
    """Phase noise in dBc/Hz of an oscillator whose frequency moves gain Hz/A with a current of one-sided density A^2/Hz."""
    for name, value in (("gain", gain), ("density", density), ("offset", offset)):
        if not math.isfinite(value) or value <= 0:
            raise MeasureError(f"the {name} must be a positive number, not {value}")
    return 10 * math.log10(gain ** 2 * density / (2 * offset ** 2))


def noise_contributions(log):
    """Each device's noise density at the output, from ngspice's noise summary (onoise_NAME = value)."""
    found = {}
    for name, value in re.findall(r"(?m)^\s*onoise[._](\S+)\s*=\s*(\S+)\s*$", log):
        if name == "spectrum" or re.search(r"(\.(1overf|id|igb|igd|igs|rbdb|rbpb|rbpd|rbps|rbsb|rd|rg|rs)|_thermal|_1overf)$", name):
            continue
        try:
            found[name] = float(value)
        except ValueError:
            raise MeasureError(f"noise of {name} is not a number ({value!r})") from None
    if not found:
        raise MeasureError("the log has no noise contribution of any device")
    return found


def summed_noise(contributions, keep, required=()):
    """Root sum square of the contributions whose names match keep; each of required must be among them."""
    chosen = {name: value for name, value in contributions.items() if re.search(keep, name)}
    missing = [pattern for pattern in required if not any(re.search(pattern, name) for name in chosen)]
    if missing:
        raise MeasureError(f"no noise contribution matches {', '.join(missing)}")
    if any(not math.isfinite(value) or value < 0 for value in chosen.values()):
        raise MeasureError("a noise contribution is negative or not finite")
    return math.sqrt(sum(value ** 2 for value in chosen.values()))


def settle_error_pct(early, final):
    """How far a frequency lies from the final one, in percent of the final one."""
    if not (math.isfinite(early) and math.isfinite(final)) or final <= 0:
        raise MeasureError(f"frequencies {early} and {final} cannot be compared")
    return abs(early / final - 1) * 100


def headroom(t, drain, saturation, start, stop):
    """Least V_DS - V_DSAT between start and stop."""
    t, drain, saturation = (np.asarray(x, float) for x in (t, drain, saturation))
    if not t.shape == drain.shape == saturation.shape:
        raise MeasureError("time, V_DS and V_DSAT must be equal arrays")
    inside = (t >= start) & (t <= stop)
    if not np.any(inside):
        raise MeasureError(f"no sample between {start:.4g} and {stop:.4g} s")
    return float(np.min(drain[inside] - saturation[inside]))


def nearest(values, target):
    """Key of the value nearest target, the first of equally near ones."""
    if not values:
        raise MeasureError("no values to choose from")
    if not all(math.isfinite(value) for value in values.values()):
        raise MeasureError("a value is not finite")
    return min(values, key=lambda key: abs(values[key] - target))


def print_figures(figures):
    """Each figure as a name = value line; a figure that is not a finite number is an error."""
    for name, value in figures.items():
        print(f"{name} = {finite(name, float(value)):.6g}")
