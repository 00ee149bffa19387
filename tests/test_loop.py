import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from bsc import measure  # noqa: E402
from bsc.measure import MeasureError  # noqa: E402

specification = importlib.util.spec_from_file_location("loop", ROOT / "benches" / "loop.py")
loop = importlib.util.module_from_spec(specification)
specification.loader.exec_module(loop)


# LOCK VOLTAGE AND GAIN

def test_lock_point_between_and_beyond():
    volts, slope = measure.lock_point([0.70, 0.95], [1.15e9, 1.275e9], 1.2e9)
    assert volts == pytest.approx(0.80)
    assert slope == pytest.approx(500e6)
    volts, _ = measure.lock_point([0.95, 0.70], [1.275e9, 1.15e9], 1.3e9)
    assert volts == pytest.approx(1.00)


def test_lock_point_refuses_bad_pairs():
    with pytest.raises(MeasureError):
        measure.lock_point([0.7, 0.9], [1.3e9, 1.1e9], 1.2e9)  # gain of the wrong sign
    with pytest.raises(MeasureError):
        measure.lock_point([0.7, 0.7], [1.1e9, 1.3e9], 1.2e9)
    with pytest.raises(MeasureError):
        measure.lock_point([0.7], [1.1e9], 1.2e9)
    with pytest.raises(MeasureError):
        measure.lock_point([0.7, 0.9], [1.1e9, float("nan")], 1.2e9)


# PUMP CODE

def test_pump_code_meets_the_gain_target():
    # 1100 * 24 / (504 MHz/V * 2.5 uA) = 20.95
    assert measure.pump_code(504e6, 2.5e-6, 24) == 21
    assert measure.pump_code(504e6, 5e-6, 24) == 10
    assert measure.pump_code(252e6, 2.5e-6, 12) == 21


def test_pump_code_rounds_half_up_and_clamps():
    assert measure.pump_code(2200.0, 1.0, 41) == 21  # exactly 20.5
    assert measure.pump_code(2200.0, 1.0, 39) == 20  # exactly 19.5
    assert measure.pump_code(2e9, 2.5e-6, 12) == 8
    assert measure.pump_code(50e6, 2.5e-6, 24) == 63


def test_pump_code_refuses_nonsense():
    for gain, unit in ((0.0, 2.5e-6), (-5e8, 2.5e-6), (5e8, 0.0), (float("nan"), 2.5e-6)):
        with pytest.raises(MeasureError):
            measure.pump_code(gain, unit, 24)


# PHASE ERRORS

def run_edges(errors):
    reference = 3e-9 + np.arange(42) * 20e-9
    return reference, reference[:len(errors)] + np.asarray(errors)


def test_cycle_errors_pair_by_index():
    errors = np.zeros(41)
    errors[1], errors[4], errors[35], errors[38] = 820e-12, -400e-12, 30e-12, -45e-12
    reference, feedback = run_edges(errors)
    found = measure.cycle_errors(reference, feedback, 40)
    assert found == pytest.approx(errors, abs=1e-15)
    assert measure.worst_error(found, 31, 40) == pytest.approx(45e-12)
    assert measure.worst_error(found, 0, 40) == pytest.approx(820e-12)


def test_worst_error_picks_either_order():
    assert measure.worst_error([0, 10.0, -20.0, 5.0], 1, 3) == 20.0
    assert measure.worst_error([0, -20.0, 10.0, 5.0], 1, 3) == 20.0
    assert measure.worst_error([0, 5.0, 10.0, 90.0], 1, 2) == 10.0
    with pytest.raises(MeasureError):
        measure.worst_error([0.0, 1.0], 1, 2)


def test_cycle_errors_refuse_a_wrong_count():
    reference, feedback = run_edges(np.zeros(41))
    with pytest.raises(MeasureError):
        measure.cycle_errors(reference, feedback[:-1], 40)
    with pytest.raises(MeasureError):
        measure.cycle_errors(reference, np.append(feedback, feedback[-1] + 20e-9), 40)
    with pytest.raises(MeasureError):
        measure.cycle_errors(reference[:30], feedback, 40)


def test_first_late_edge():
    period = 1 / 1.2e9
    assert measure.first_late([0, 830e-12, 700e-12, -450e-12], period / 2) == 1
    assert measure.first_late([0, 300e-12, 600e-12, -450e-12], period / 2) == 2
    assert measure.first_late([500e-12, -10e-12, 450e-12], period / 2) == 2  # edge 0 never counts
    with pytest.raises(MeasureError):
        measure.first_late([0, -830e-12, -700e-12], period / 2)  # early, not late


# BAND SEARCH

def linear_bands(band):
    return 500e6 * 1.08 ** band * 0.94


@pytest.mark.parametrize("target, expected", [(1.2e9, 12), (1.0e9, 9), (400e6, 0), (5e9, 15)])
def test_band_search(target, expected):
    tried = []

    def ring_hz(band):
        tried.append(band)
        return linear_bands(band)

    assert loop.band_search(ring_hz, target) == expected
    assert len(tried) == 4 and tried[0] == 8


def test_band_search_keeps_a_band_at_the_target():
    assert loop.band_search(lambda band: 1.2e9 if band <= 5 else 1.3e9, 1.2e9) == 5


# STIMULUS

def test_aligned_delay():
    assert loop.aligned_delay(2e-9, 2.06e-9, 7.5e-9) == pytest.approx(7.44e-9)
    assert loop.aligned_delay(2e-9, 2.06e-9, 1.0e-9) == pytest.approx(0.94e-9)
    with pytest.raises(MeasureError):
        loop.aligned_delay(0.1e-9, 2.06e-9, 1.0e-9)


def test_step_ratios_change_at_falling_edges():
    steps = loop.step_ratios(4e-9)
    assert [ratio for _, ratio in steps] == [25, 24, 23, 24]
    assert [time for time, _ in steps] == pytest.approx([0.0, 14e-9, 54e-9, 74e-9])


def test_ratio_points_bits():
    ratios = [(0.0, 25), (10e-9, 24), (50e-9, 23)]
    # 25 = 4 * 6 + 1, 24 = 4 * 6 + 0, 23 = 4 * 5 + 3; bits m0 m1 m2 s0 s1
    expected = {0: (0, 0, 1), 1: (1, 1, 0), 2: (1, 1, 1), 3: (1, 0, 1), 4: (0, 0, 1)}
    for bit, levels in expected.items():
        points = loop.ratio_points(ratios, bit, 1.8)
        pairs = list(zip(points[::2], points[1::2]))
        assert len(pairs) == 5
        assert pairs[0] == (0.0, 1.8 * levels[0])
        assert pairs[1] == pytest.approx((10e-9, 1.8 * levels[0]))
        assert pairs[2] == pytest.approx((10.1e-9, 1.8 * levels[1]))
        assert pairs[4] == pytest.approx((50.1e-9, 1.8 * levels[2]))


def test_steady_ratios_keep_the_shape_of_a_run():
    steady, run = loop.steady_ratios(24), loop.step_ratios(3e-9)
    assert len(steady) == len(run)
    assert {ratio for _, ratio in steady} == {24}
    assert all(t1 < t2 for (t1, _), (t2, _) in zip(steady, steady[1:]))


def test_ratio_points_refuse_unreachable_ratios():
    for ratio in (2, 11, 32):
        with pytest.raises(ValueError):
            loop.ratio_points([(0.0, ratio)], 0, 1.8)
