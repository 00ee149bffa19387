"""Waveform measurements shared by the benches."""

import math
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

