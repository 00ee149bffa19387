import importlib.util
import sys
import tomllib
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

PERIOD = 1 / 1.2e9


def project_row(name):
    rows = tomllib.loads((ROOT / "signoff" / "bigstrobeclock.toml").read_text())["spec"]
    found = [row for row in rows if row["name"] == name]
    assert len(found) == 1, f"no single row {name}"
    return found[0]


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
    assert measure.first_late([0, 830e-12, 700e-12, -450e-12], PERIOD / 2) == 1
    assert measure.first_late([0, 300e-12, 600e-12, -450e-12], PERIOD / 2) == 2
    assert measure.first_late([500e-12, -10e-12, 450e-12], PERIOD / 2) == 2  # edge 0 never counts
    with pytest.raises(MeasureError):
        measure.first_late([0, -830e-12, -700e-12], PERIOD / 2)  # early, not late


# CORRECTION

def square(edges, stop, vdd=1.8, step=10e-12):
    """A clock that rises at each edge and falls 5 ns later, sampled every step with 100 ps ramps."""
    t = np.arange(0.0, stop, step)
    v = np.zeros_like(t)
    for edge in edges:
        v = np.maximum(v, vdd * np.clip(np.minimum((t - edge + 50e-12) / 100e-12,
                                                   (edge + 5e-9 + 50e-12 - t) / 100e-12), 0, 1))
    return t, v


def synthetic_run(errors, vctrl_at_cycles, first_edge=40e-9):
    reference = first_edge + np.arange(len(errors)) * 20e-9
    stop = reference[-1] + 10e-9
    t, ref = square(reference, stop)
    _, fb = square(reference + np.asarray(errors), stop)
    vctrl = np.interp(t, reference, vctrl_at_cycles)
    return {"time": t, "ref": ref, "fb": fb, "vctrl": vctrl}


def open_loop_errors(cycles):
    """Feedback edges of a ring held exactly at 24 times the reference under the ratio steps: no correction."""
    frames = np.array(loop.expected_counts(cycles))
    return np.concatenate([[0.0], np.cumsum(frames - 24) * PERIOD])


def test_open_loop_edges_fail_the_correction_rows():
    cycles = 10
    errors = open_loop_errors(cycles)
    assert errors[1] == pytest.approx(PERIOD) and errors[4] == pytest.approx(0.0, abs=1e-15)
    wave = synthetic_run(errors, np.full(cycles + 1, 0.85))
    _, _, found, vctrl = loop.phase_errors(wave, 40e-9, cycles, 1.8)
    dropped, rise = loop.correction(found, vctrl)
    assert dropped * 1e12 == pytest.approx(0.0, abs=0.5)
    assert rise == pytest.approx(0.0, abs=1e-9)
    assert dropped * 1e12 < project_row("loop_correction")["min"]
    assert rise * 1e3 < project_row("loop_vctrl_rise")["min"]
    assert dropped * 1e12 < project_row("ten_correction")["min"]
    assert rise * 1e3 < project_row("ten_vctrl_rise")["min"]


def test_corrected_edges_pass_the_correction_rows():
    errors = np.array([5, 833, 610, 400, -250, -180, -90, -40, -10, 0, 2]) * 1e-12
    vctrl = 0.85 + np.array([0, 0, 1.2, 2.3, 2.0, 1.5, 1.2, 1.0, 0.9, 0.9, 0.9]) * 1e-3
    wave = synthetic_run(errors, vctrl)
    _, _, found, sampled = loop.phase_errors(wave, 40e-9, 10, 1.8)
    dropped, rise = loop.correction(found, sampled)
    assert dropped * 1e12 == pytest.approx(433, abs=1)
    assert rise * 1e3 == pytest.approx(2.3, abs=0.01)
    assert dropped * 1e12 >= project_row("loop_correction")["min"]
    assert rise * 1e3 >= project_row("loop_vctrl_rise")["min"]


def test_correction_sign():
    # a loop that pushes the wrong way grows the error and lowers vctrl
    dropped, rise = loop.correction([0, 833e-12, 1000e-12, 1200e-12], [0.85, 0.85, 0.849, 0.848])
    assert dropped < 0 and rise < 0


def test_correction_refuses_short_or_garbled_input():
    with pytest.raises(MeasureError):
        loop.correction([0, 1e-10, 0], [0.8, 0.8, 0.8])
    with pytest.raises(MeasureError):
        loop.correction([0, 1e-10, float("nan"), 0], [0.8] * 4)


# RING COUNTS

def test_expected_counts_follow_the_ratio_steps():
    assert loop.expected_counts(10) == [25, 24, 24, 23, 24, 24, 24, 24, 24, 24]


def test_count_errors_from_ring_edges():
    counts = loop.expected_counts(10)
    ring = np.arange(260) * PERIOD + 0.3e-9
    feedback = ring[np.concatenate([[2], 2 + np.cumsum(counts)])] + 0.6e-9
    found = measure.cycle_counts(ring, feedback, 10)
    assert loop.count_errors(found, counts) == 0
    slipped = np.array(counts)
    slipped[5] += 1
    slipped[7] -= 1
    feedback = ring[np.concatenate([[2], 2 + np.cumsum(slipped)])] + 0.6e-9
    assert loop.count_errors(measure.cycle_counts(ring, feedback, 10), counts) == 2


def test_count_errors_refuse_a_wrong_length():
    with pytest.raises(MeasureError):
        loop.count_errors([24, 24], [25, 24, 24])
    with pytest.raises(MeasureError):
        loop.count_errors([], [])


# MODEL AGREEMENT

def test_agreement_is_the_worst_difference_over_the_peak():
    transistor = np.array([0, 800, 600, 400, -200, 0]) * 1e-12
    model = np.array([0, 780, 650, 380, -240, 10]) * 1e-12
    assert loop.agreement_pct(model, transistor) == pytest.approx(50 / 800 * 100)
    assert loop.agreement_pct(transistor, model) == pytest.approx(50 / 780 * 100)
    model_early = transistor.copy()
    model_early[2] -= 120e-12
    assert loop.agreement_pct(model_early, transistor) == pytest.approx(15.0)


def test_agreement_skips_cycle_zero():
    transistor = np.array([40, 800, 600]) * 1e-12
    model = np.array([0, 800, 600]) * 1e-12
    assert loop.agreement_pct(model, transistor) == pytest.approx(0.0)


def test_agreement_refuses_garbled_input():
    with pytest.raises(MeasureError):
        loop.agreement_pct([0, 1, 2], [0, 1])
    with pytest.raises(MeasureError):
        loop.agreement_pct([0, 1, float("nan")], [0, 1, 2])
    with pytest.raises(MeasureError):
        loop.agreement_pct([0, 1, 2], [0, 0, 0])


# TUNING POLE

def stepped_ring(f0, f1, tau, step_time, stop, delay=0.0):
    """Rising edges of a ring whose frequency moves from f0 to f1 through a pole at tau after step_time."""
    t = np.arange(0.0, stop, 0.1e-12)
    rise = np.where(t > step_time + delay, 1 - np.exp(-(t - step_time - delay) / tau), 0.0)
    phase = np.concatenate([[0.0], np.cumsum((f0 + (f1 - f0) * rise)[:-1] * 0.1e-12)]) + 0.3
    index = np.nonzero(np.floor(phase[1:]) > np.floor(phase[:-1]))[0] + 1
    return t[index] - (phase[index] - np.floor(phase[index])) / (f0 + (f1 - f0) * rise[index])


@pytest.mark.parametrize("f0, f1", [(1.19e9, 1.21e9), (1.21e9, 1.19e9)])
def test_tuning_pole_known_answer(f0, f1):
    tau = 1 / (2 * np.pi * 80e6)
    edges = stepped_ring(f0, f1, tau, 10e-9, 24e-9)
    before, after = edges[edges < 10e-9], edges[edges >= 10e-9]
    pole, low, high = loop.tuning_pole(before[before > 2e-9], after, 10e-9, 16e-9)
    assert pole == pytest.approx(80e6, rel=0.02)
    assert low == pytest.approx(f0, rel=1e-5) and high == pytest.approx(f1, rel=1e-4)


def test_tuning_pole_refuses_missing_edges():
    tau = 1 / (2 * np.pi * 80e6)
    edges = stepped_ring(1.19e9, 1.21e9, tau, 10e-9, 24e-9)
    before, after = edges[edges < 10e-9], edges[edges >= 10e-9]
    with pytest.raises(MeasureError):
        loop.tuning_pole(before, np.delete(after, 0), 10e-9, 16e-9)
    with pytest.raises(MeasureError):
        loop.tuning_pole(before[-2:], after, 10e-9, 16e-9)
    with pytest.raises(MeasureError):
        loop.tuning_pole(before, after, 10e-9, 30e-9)
    with pytest.raises(MeasureError):
        loop.tuning_pole(edges, after, 10e-9, 16e-9)


# DIVIDER TIMING

def test_divider_delays_known_answer():
    ring = 0.2e-9 + np.arange(100) * PERIOD
    pout = ring[3::4] + 0.35e-9
    fb = pout[[5, 11]] + 0.42e-9
    to_pout, to_fb, used = loop.divider_delays(ring, pout, fb, 0.0)
    assert to_pout == pytest.approx(0.35e-9)
    assert to_fb == pytest.approx(0.42e-9)
    assert used == 2
    with pytest.raises(MeasureError):
        loop.divider_delays(ring, pout, fb, 80e-9)


def test_next_feedback_counts_ring_edges():
    delay = 0.77e-9
    ring = 0.2e-9 + np.arange(60) * PERIOD
    fb = ring[[7, 31, 55]] + delay
    assert loop.next_feedback(ring, fb, delay, fb[-1] + 1e-9) == pytest.approx(0.2e-9 + 79 * PERIOD + delay)
    assert loop.next_feedback(ring, fb, delay, fb[-1] + 21e-9) == pytest.approx(0.2e-9 + 103 * PERIOD + delay)
    with pytest.raises(MeasureError):
        loop.next_feedback(ring, fb + 0.4e-9, delay, fb[-1] + 1e-9)
    with pytest.raises(MeasureError):
        loop.next_feedback(ring, [], delay, 0.0)


def test_pout_fall_time():
    t = np.arange(0, 2e-9, 1e-12)
    v = 1.8 * np.clip((1.2e-9 - t) / 100e-12, 0, 1)
    falls = measure.crossings(t, v, 0.9, "fall")
    assert loop.pout_fall_time(t, v, 1.8, falls) == pytest.approx(60e-12, rel=0.02)
    with pytest.raises(MeasureError):
        loop.pout_fall_time(t, v, 1.8, np.array([]))


def test_following_delay_takes_the_last_cause():
    ring = 0.1e-9 + np.arange(40) * PERIOD
    outputs = ring[5::2] + 0.3e-9
    assert loop.following_delay(ring, outputs) == pytest.approx(0.3e-9)
    assert loop.following_delay(ring, ring[5:35:2] + 0.9e-9) == pytest.approx(0.9e-9 - PERIOD)
    with pytest.raises(MeasureError):
        loop.following_delay(ring, [0.05e-9])


def test_frame_rates_keep_the_right_frames():
    ring = np.concatenate([np.arange(60) * PERIOD, 60 * PERIOD + np.arange(40) * PERIOD / 1.1])
    fb = ring[[5, 29, 53, 77]] + 0.7e-9
    rates, wrong = loop.frame_rates(ring, fb, 0.7e-9)
    assert wrong == 0
    assert rates[0] == pytest.approx(1.2e9)
    assert rates.max() == pytest.approx(1.2e9 * 1.1, rel=0.05) and rates.max() > 1.25e9
    rates, wrong = loop.frame_rates(ring, ring[[5, 29, 54, 78]] + 0.7e-9, 0.7e-9)
    assert wrong == 1 and rates.size == 2
    with pytest.raises(MeasureError):
        loop.frame_rates(ring, fb[:1], 0.7e-9)


def test_frame_rates_ride_through_a_step_inside_the_delay():
    # The ring speeds up by a third just before a feedback edge: a count from the delayed feedback edges
    # would read 25, the divider counted 24.
    slow = np.arange(52) * PERIOD
    fast = slow[-1] + np.arange(1, 60) * PERIOD * 0.75
    ring = np.concatenate([slow, fast])
    delay = 1.6 * PERIOD
    fb = ring[[3, 27, 51, 75]] + delay
    rates, wrong = loop.frame_rates(ring, fb, delay)
    assert wrong == 0 and rates.size == 3
    assert loop.frame_rates(ring, fb, 0.0)[1] >= 1


def pulses(starts, widths, stop, vdd=1.8, step=2e-12):
    t = np.arange(0.0, stop, step)
    v = np.zeros_like(t)
    for start, width in zip(starts, widths):
        v = np.maximum(v, vdd * np.clip(np.minimum((t - start) / 20e-12 + 0.5, (start + width - t) / 20e-12 + 0.5), 0, 1))
    return t, v


@pytest.mark.parametrize("lead", [60e-12, -60e-12])
def test_detector_timing_known_answer(lead):
    reference = 5e-9 + np.arange(5) * 20e-9
    delay, reset = 150e-12, 400e-12
    up_start = reference + delay
    dn_start = up_start + lead  # feedback late for a positive lead
    later = np.maximum(up_start, dn_start)
    t, ref = pulses(reference, [10e-9] * 5, 105e-9)
    _, up = pulses(up_start, later + reset - up_start, 105e-9)
    _, dn = pulses(dn_start, later + reset - dn_start, 105e-9)
    found_delay, overlap = loop.detector_timing(t, ref, up, dn, 1.8, 0.0)
    assert found_delay == pytest.approx(delay, abs=2e-12)
    assert overlap == pytest.approx(reset, abs=2e-12)


def test_detector_timing_refuses_missing_pulses():
    reference = 5e-9 + np.arange(5) * 20e-9
    t, ref = pulses(reference, [10e-9] * 5, 105e-9)
    _, up = pulses(reference + 150e-12, [400e-12] * 5, 105e-9)
    with pytest.raises(MeasureError):
        loop.detector_timing(t, ref, up, np.zeros_like(t), 1.8, 0.0)
    _, dn = pulses(reference + 700e-12, [100e-12] * 5, 105e-9)
    with pytest.raises(MeasureError):
        loop.detector_timing(t, ref, up, dn, 1.8, 0.0)


# BEHAVIOURAL RING TABLE

def test_behavioural_table_extends_and_finds_the_lock_voltage():
    table = loop.behavioural_table({0.70: 1.14e9, 0.835: 1.194e9, 0.865: 1.206e9, 0.95: 1.24e9})
    assert table["lock"] == pytest.approx(0.85)
    assert table["volts"][0] == pytest.approx(0.30) and table["volts"][-1] == pytest.approx(1.35)
    assert table["hertz"][0] == pytest.approx(1.14e9 - 0.4 * 0.4e9)


def test_behavioural_table_refuses_a_falling_or_short_table():
    with pytest.raises(MeasureError):
        loop.behavioural_table({0.70: 1.24e9, 0.95: 1.14e9})
    with pytest.raises(MeasureError):
        loop.behavioural_table({0.70: 1.14e9})
    with pytest.raises(MeasureError):
        loop.behavioural_table({0.70: 0.5e9, 0.95: 0.6e9})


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

def test_step_ratios_change_at_falling_edges():
    steps = loop.step_ratios(44e-9)
    assert [ratio for _, ratio in steps] == [24, 25, 24, 23, 24]
    assert [time for time, _ in steps] == pytest.approx([0.0, 34e-9, 54e-9, 94e-9, 114e-9])
    settling = loop.step_ratios(2.5e-9, 25, 1e-9)
    assert [time for time, _ in settling] == pytest.approx([0.0, 1e-9, 12.5e-9, 52.5e-9, 72.5e-9])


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
    steady, run = loop.steady_ratios(24), loop.step_ratios(40e-9)
    assert len(steady) == len(run)
    assert {ratio for _, ratio in steady} == {24}
    assert all(t1 < t2 for (t1, _), (t2, _) in zip(steady, steady[1:]))
    assert all(t1 < t2 for (t1, _), (t2, _) in zip(run, run[1:]))


def test_ratio_points_refuse_unreachable_ratios():
    for ratio in (2, 11, 32):
        with pytest.raises(ValueError):
            loop.ratio_points([(0.0, ratio)], 0, 1.8)
