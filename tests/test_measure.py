import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bsc import measure  # noqa: E402
from bsc.measure import MeasureError  # noqa: E402


# WRDATA FILES

def write(path, text):
    path.write_text(text)
    return path


def test_read_wrdata_columns(tmp_path):
    path = write(tmp_path / "a.txt", " time v(a) i(vdd)\n 0 1.5 -2e-3\n 1e-9 1.25 -3e-3\n 2e-9 1.0 -4e-3\n")
    table = measure.read_wrdata(path)
    assert list(table) == ["time", "v(a)", "i(vdd)"]
    assert table["v(a)"].tolist() == [1.5, 1.25, 1.0]
    assert table["i(vdd)"][2] == -4e-3


@pytest.mark.parametrize("text", [
    " time v(a)\n 0 1\n 1e-9\n",  # truncated row
    " time v(a)\n 0 1\n 1e-9 x\n",  # garbled number
    " time v(a)\n 0 1\n 1e-9 nan\n",  # not finite
    " time v(a)\n 0 1\n 0 2\n",  # time does not increase
    " time v(a)\n 0 1\n",  # a single sample
    "",
])
def test_read_wrdata_refuses_bad_files(tmp_path, text):
    with pytest.raises(MeasureError):
        measure.read_wrdata(write(tmp_path / "bad.txt", text))


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_wrdata(tmp_path / "absent.txt")


# EDGES AND FREQUENCY

def test_crossings_rise_and_fall():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 2.0, 2.0, 0.0, 0.0])
    assert measure.crossings(t, v, 0.5).tolist() == [0.25]
    assert measure.crossings(t, v, 0.5, "fall").tolist() == [2.75]


def test_crossings_refuses_bad_input():
    with pytest.raises(MeasureError):
        measure.crossings([0, 1], [0, 1, 2], 0.5)
    with pytest.raises(MeasureError):
        measure.crossings([0, 1], [0, 1], 0.5, "both")


def test_frequency_of_a_sine():
    t = np.linspace(0, 20e-9, 20001)
    v = 0.9 + 0.4 * np.sin(2 * math.pi * 1.2e9 * t + 0.3)
    assert measure.frequency(t, v, 0.9) == pytest.approx(1.2e9, rel=1e-4)
    assert measure.frequency(t, v, 0.9, start=5e-9, stop=15e-9) == pytest.approx(1.2e9, rel=1e-4)


def test_frequency_needs_three_edges():
    t = np.linspace(0, 1e-9, 1001)
    with pytest.raises(MeasureError):
        measure.frequency(t, np.sin(2 * math.pi * 1.5e9 * t), 0.0)


def test_edge_errors_both_signs():
    reference = np.array([0.0, 20.0, 40.0, 60.0])
    feedback = np.array([0.5, 19.2, 40.0, 61.0])
    assert measure.edge_errors(reference, feedback) == pytest.approx([0.5, -0.8, 0.0, 1.0])


def test_edge_errors_needs_edges():
    with pytest.raises(MeasureError):
        measure.edge_errors([0.0], [0.1])


# POWER AND BANDS

def test_mean_power_of_a_known_current():
    t = np.linspace(0, 10e-9, 101)
    current = np.where(t < 5e-9, -2e-3, -4e-3)
    assert measure.mean_power(t, current, 1.8, start=0, stop=4e-9) == pytest.approx(3.6e-3)
    assert measure.mean_power(t, current, 1.8, start=6e-9) == pytest.approx(7.2e-3)
    assert measure.mean_power(t, current, 1.8) == pytest.approx(5.4e-3, rel=0.02)


def test_mean_power_needs_samples_in_window():
    with pytest.raises(MeasureError):
        measure.mean_power([0, 1e-9, 2e-9], [-1e-3] * 3, 1.8, start=3e-9)


def test_band_overlap_with_a_gap():
    low = [600.0, 700.0, 900.0]
    high = [800.0, 880.0, 1100.0]
    assert measure.band_overlap_pct(low, high) == pytest.approx([50.0, -11.111111])


def test_band_overlap_refuses_bad_bands():
    with pytest.raises(MeasureError):
        measure.band_overlap_pct([600.0], [800.0])
    with pytest.raises(MeasureError):
        measure.band_overlap_pct([600.0, 700.0], [550.0, 900.0])


def test_interpolate_zero():
    assert measure.interpolate_zero([0.5, 0.85, 1.2], [-3.0, 1.0, 4.0]) == pytest.approx(0.7625)
    assert measure.interpolate_zero([0.5, 0.85, 1.2], [3.0, -1.0, -4.0]) == pytest.approx(0.7625)
    with pytest.raises(MeasureError):
        measure.interpolate_zero([0.5, 0.85], [1.0, 2.0])


def test_finite():
    assert measure.finite("x", 2.0) == 2.0
    for value in (None, math.nan, math.inf):
        with pytest.raises(MeasureError):
            measure.finite("x", value)


# CHARGE WINDOWS

FIRST, PERIOD = 13.37e-9, 20e-9


def meter_run(cycles=4):
    """A known charge q(t) with a 20 fC pulse a cycle, the current that trap gives it on uneven steps, and the
    meter's running total. Trapezoidal steps start 98 uA off and ring at every kink of q, so the current
    alternates in sign, and the step after each window edge is first order, as after a breakpoint."""
    edges = FIRST + PERIOD * np.arange(cycles + 1)
    pulses = edges[:-1] + 5e-9
    rng = np.random.default_rng(7)
    t = np.unique(np.concatenate([np.cumsum(rng.uniform(2e-12, 60e-12, 4000)), edges, pulses, pulses + 400e-12]))

    def charge(time):
        ramps = sum(np.clip((time - start) / 400e-12, 0, 1) for start in pulses)
        return 3e-15 * time / PERIOD + 0.5e-15 * np.sin(2 * np.pi * time / 7e-9) ** 2 + 20e-15 * ramps

    q = charge(t)
    first_order = set(np.searchsorted(t, edges))
    current, meter = np.empty_like(t), np.zeros_like(t)
    current[0] = 98e-6
    for n in range(t.size - 1):
        step = t[n + 1] - t[n]
        if n in first_order:
            current[n + 1] = (q[n + 1] - q[n]) / step
            meter[n + 1] = meter[n] + step * current[n + 1]
        else:
            current[n + 1] = 2 * (q[n + 1] - q[n]) / step - current[n]
            meter[n + 1] = meter[n] + step / 2 * (current[n] + current[n + 1])
    return t, current, meter, charge(edges[1:]) - charge(edges[:-1])


def test_window_charges_of_a_meter_on_an_alternating_current():
    t, current, meter, expected = meter_run()
    assert np.max(np.abs(np.diff(np.sign(current[t > FIRST])))) == 2
    assert measure.window_charges(t, meter, FIRST, PERIOD, 4) == pytest.approx(expected, rel=1e-6, abs=0)
    assert measure.window_charges(t, -meter, FIRST, PERIOD, 4) == pytest.approx(-expected, rel=1e-6, abs=0)

    # a trapezoid over the sampled current misses the first-order steps
    index = np.searchsorted(t, FIRST + PERIOD * np.arange(5))
    trapezoids = [np.trapezoid(current[low:high + 1], t[low:high + 1]) for low, high in zip(index[:-1], index[1:])]
    assert np.max(np.abs(np.array(trapezoids) - expected)) > 1e-3 * np.max(np.abs(expected))


def test_window_charges_refuse_an_edge_between_time_points():
    t, _, meter, _ = meter_run()
    inside = np.searchsorted(t, FIRST + 2 * PERIOD)
    with pytest.raises(MeasureError):
        measure.window_charges(t, meter, (t[inside] + t[inside + 1]) / 2 - 2 * PERIOD, PERIOD, 4)
    kept = np.ones(t.size, bool)
    kept[inside] = False
    with pytest.raises(MeasureError):
        measure.window_charges(t[kept], meter[kept], FIRST, PERIOD, 4)
    with pytest.raises(MeasureError):
        measure.window_charges(t, meter, FIRST, PERIOD, 40)
    with pytest.raises(MeasureError):
        measure.window_charges(t, meter[:-1], FIRST, PERIOD, 4)
