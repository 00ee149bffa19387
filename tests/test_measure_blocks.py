import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bsc import measure  # noqa: E402
from bsc.measure import MeasureError  # noqa: E402

NS = 1e-9


def clock_edges(period, high, count, delay=0.0):
    rise = delay + np.arange(count) * period
    return rise, rise + high


def square(t, period, high, delay=0.0):
    return np.where((t - delay) % period < high, 1.8, 0.0)


# EDGES AND QUADRATURE

def test_window_edges_keep_direction_and_window():
    t = np.linspace(0, 10 * NS, 10001)
    rise, fall = measure.window_edges(t, square(t, 2 * NS, 0.5 * NS, 0.2 * NS), 0.9, 2 * NS, 8.2 * NS)
    assert rise == pytest.approx([2.2 * NS, 4.2 * NS, 6.2 * NS, 8.2 * NS], abs=2e-12)
    assert fall == pytest.approx([2.7 * NS, 4.7 * NS, 6.7 * NS], abs=2e-12)


def test_quadrature_error_of_exact_quadrature():
    period = 1.6667 * NS
    rise_i, fall_i = clock_edges(period, period / 2, 8)
    rise_q, fall_q = clock_edges(period, period / 2, 8, period / 4)
    assert measure.quadrature_error(rise_i, fall_i, rise_q, fall_q, period) == pytest.approx(0.0, abs=1e-9)


def test_quadrature_error_sees_q_leading_i():
    period = 1.6667 * NS
    rise_i, fall_i = clock_edges(period, period / 2, 8, period / 4)
    rise_q, fall_q = clock_edges(period, period / 2, 8)
    assert measure.quadrature_error(rise_i, fall_i, rise_q, fall_q, period) == pytest.approx(180.0)


@pytest.mark.parametrize("degrees", [100.0, 80.0])
def test_quadrature_error_either_side_of_90(degrees):
    period = 0.8333 * NS
    rise_i, fall_i = clock_edges(period, period / 2, 8)
    rise_q, fall_q = clock_edges(period, period / 2, 8, period * degrees / 360)
    assert measure.quadrature_error(rise_i, fall_i, rise_q, fall_q, period) == pytest.approx(10.0)


def test_quadrature_error_refuses_too_few_edges_or_no_period():
    rise, fall = clock_edges(NS, NS / 2, 8)
    with pytest.raises(MeasureError):
        measure.quadrature_error(rise[:2], fall, rise + NS / 4, fall + NS / 4, NS)
    with pytest.raises(MeasureError):
        measure.quadrature_error(rise, fall, np.array([]), np.array([]), NS)
    with pytest.raises(MeasureError):
        measure.quadrature_error(rise, fall, rise + NS / 4, fall + NS / 4, 0.0)



def skewed_q(period, rise_degrees, fall_degrees, count=8):
    """I at 50% duty, and Q whose rising and falling edges lag I's by their own phases."""
    rise_i, fall_i = clock_edges(period, period / 2, count)
    return rise_i, fall_i, rise_i + period * rise_degrees / 360, fall_i + period * fall_degrees / 360


def test_quadrature_error_sees_unequal_rising_and_falling_phases():
    # Q rising at 95 deg and falling at 85 deg is a 47.2% duty: the old average of the two read 0
    period = 1.6667 * NS
    edges = skewed_q(period, 95.0, 85.0)
    assert measure.quadrature_errors(*edges, period) == pytest.approx((5.0, -5.0))
    assert measure.quadrature_error(*edges, period) == pytest.approx(5.0)


@pytest.mark.parametrize("rise_degrees, fall_degrees, worst", [(93.0, 88.5, 3.0), (88.5, 93.0, 3.0),
                                                                (91.0, 86.0, 4.0), (86.0, 91.0, 4.0)])
def test_quadrature_error_takes_the_worse_edge_in_either_order(rise_degrees, fall_degrees, worst):
    period = 3.3333 * NS
    edges = skewed_q(period, rise_degrees, fall_degrees)
    rise, fall = measure.quadrature_errors(*edges, period)
    assert rise == pytest.approx(rise_degrees - 90.0)
    assert fall == pytest.approx(fall_degrees - 90.0)
    assert measure.quadrature_error(*edges, period) == pytest.approx(worst)


def test_quadrature_error_refuses_garbled_edges():
    period = 1.6667 * NS
    rise_i, fall_i, rise_q, fall_q = skewed_q(period, 90.0, 90.0)
    with pytest.raises(MeasureError):
        measure.quadrature_error(rise_i, fall_i, rise_q[::-1], fall_q, period)
    with pytest.raises(MeasureError):
        measure.quadrature_error(rise_i, np.where(np.arange(fall_i.size) == 3, np.nan, fall_i), rise_q, fall_q, period)
    with pytest.raises(MeasureError):
        measure.quadrature_error(rise_i, fall_i, rise_q, fall_q, -period)


def test_quadrature_error_follows_a_drifting_clock():
    # I's period shrinks by 2% over the run and Q lags each I edge by a share of that I period
    periods = 1.6667 * NS * np.linspace(1.0, 0.98, 10)
    rise_i = np.concatenate([[0.0], np.cumsum(periods)])
    fall_i = rise_i + 0.8 * NS
    rise_q = rise_i[:-1] + np.diff(rise_i) * 93.0 / 360
    fall_q = fall_i[:-1] + np.diff(fall_i) * 88.0 / 360
    rise, fall = measure.quadrature_errors(rise_i, fall_i, rise_q, fall_q)
    assert rise == pytest.approx(3.0)
    assert fall == pytest.approx(-2.0)
    assert measure.quadrature_error(rise_i, fall_i, rise_q, fall_q) == pytest.approx(3.0)


def test_mean_period_of_a_clock():
    rise, _ = clock_edges(0.8333 * NS, 0.4 * NS, 9, 0.1 * NS)
    assert measure.mean_period(rise) == pytest.approx(0.8333 * NS)
    with pytest.raises(MeasureError):
        measure.mean_period(rise[:2])
    with pytest.raises(MeasureError):
        measure.mean_period(rise[::-1])


# DUTY CYCLE AND RUNTS

def test_duty_of_a_40_60_square_wave():
    t = np.linspace(0, 20 * NS, 20001)
    rise, fall = measure.window_edges(t, square(t, 2 * NS, 0.8 * NS, 0.3 * NS), 0.9)
    assert measure.duty_pct(rise, fall) == pytest.approx(40.0, abs=0.05)
    assert measure.duty_pct(fall, rise) == pytest.approx(60.0, abs=0.05)


def test_duty_refuses_too_few_edges():
    with pytest.raises(MeasureError):
        measure.duty_pct([0.0, 2 * NS], [NS, 3 * NS])
    with pytest.raises(MeasureError):
        measure.duty_pct([0.0, 2 * NS, 4 * NS], [])


def runts(rise, fall):
    return measure.runt_count(rise, fall, 0.8 * NS, 1.65 * NS)


def test_clean_clock_has_no_runts():
    assert runts(*clock_edges(1.6667 * NS, 0.8333 * NS, 10)) == 0


def test_half_nanosecond_runt_is_found():
    rise, fall = clock_edges(1.6667 * NS, 0.8333 * NS, 10)
    fall[4] = rise[4] + 0.5 * NS

    # The cut pulse counts, and so does the shortened period from the fall before it.
    assert runts(rise, fall) == 2


def test_short_periods_count_with_long_pulses():
    assert runts(*clock_edges(1.62 * NS, 0.81 * NS, 3)) == 4


def test_still_output_has_no_runts():
    assert runts([], []) == 0


def test_runts_refuse_garbled_edges():
    with pytest.raises(MeasureError):
        runts([0.0, 0.5 * NS], [2 * NS])
    with pytest.raises(MeasureError):
        runts([0.0, np.nan], [NS])


# BYPASS AND POWER-DOWN

def test_shortest_phase_of_high_and_low_times():
    rise, fall = clock_edges(1.6667 * NS, 0.87 * NS, 5)
    assert measure.shortest_phase(rise, fall) == pytest.approx(0.7967 * NS)
    rise, fall = clock_edges(1.6667 * NS, 0.79 * NS, 5)
    assert measure.shortest_phase(rise, fall) == pytest.approx(0.79 * NS)
    with pytest.raises(MeasureError):
        measure.shortest_phase(rise, np.append(fall, fall[-1] + 0.1 * NS))
    with pytest.raises(MeasureError):
        measure.shortest_phase([1 * NS], [])
    with pytest.raises(MeasureError):
        measure.shortest_phase(rise, np.append(fall[:-1], np.nan))


def test_following_edges_within_a_nanosecond():
    reference = np.arange(5) * 20 * NS
    edges = np.array([0.3, 20.3, 45.0, 60.9]) * NS
    assert measure.following_edge_count(reference, edges, NS) == 3
    assert measure.following_edge_count(reference, [], NS) == 0
    with pytest.raises(MeasureError):
        measure.following_edge_count([], edges, NS)


def test_missed_edges_counts_only_late_or_absent_followers():
    reference = np.array([2.0, 22.0, 42.0, 62.0]) * NS
    edges = np.array([22.4, 43.9, 70.0]) * NS  # 22 followed, 42 followed late but within, 62 too late
    assert measure.missed_edges(reference, edges, 20 * NS, 65 * NS, 2 * NS) == 1
    assert measure.missed_edges(reference, edges, 20 * NS, 65 * NS, 1.5 * NS) == 2
    # an edge just before its reference edge does not follow it
    assert measure.missed_edges(reference, [21.9 * NS], 20 * NS, 23 * NS, 2 * NS) == 1
    assert measure.missed_edges(reference, [], 0.0, 70 * NS, 2 * NS) == 4
    with pytest.raises(MeasureError):
        measure.missed_edges(reference, edges, 70 * NS, 80 * NS, 2 * NS)
    with pytest.raises(MeasureError):
        measure.missed_edges(reference, [np.nan], 0.0, 70 * NS, 2 * NS)


def test_exceeds_from_start_on():
    t = np.linspace(0, 10 * NS, 101)
    v = np.where(t < 5 * NS, 1.8, 0.0)
    assert measure.exceeds(t, v, 0.9, 4 * NS)
    assert not measure.exceeds(t, v, 0.9, 6 * NS)
    assert measure.exceeds(t, 1.8 - v, 0.9, 6 * NS)
    with pytest.raises(MeasureError):
        measure.exceeds(t, v, 0.9, 11 * NS)


def test_mean_current_of_a_known_supply():
    t = np.linspace(0, 10 * NS, 101)
    current = np.where(t < 5 * NS, -2e-3, -6e-3)
    assert measure.mean_current(t, current, 0, 4 * NS) == pytest.approx(2e-3)
    assert measure.mean_current(t, current, 6 * NS, 10 * NS) == pytest.approx(6e-3)
    with pytest.raises(MeasureError):
        measure.mean_current(t, current, 11 * NS, 12 * NS)


# DIVIDER COUNTS

def test_cycle_counts_between_feedback_edges():
    clock = np.arange(100) * 0.8333 * NS
    feedback = clock[[3, 15, 40, 63]] + 0.2 * NS
    assert measure.cycle_counts(clock, feedback, 3).tolist() == [12, 25, 23]
    with pytest.raises(MeasureError):
        measure.cycle_counts(clock, feedback, 4)
    with pytest.raises(MeasureError):
        measure.cycle_counts(clock, [], 1)


def test_worst_count_in_either_order():
    assert measure.worst_count([11, 14], 12) == 14
    assert measure.worst_count([14, 11], 12) == 14
    assert measure.worst_count([13, 10, 12], 12) == 10
    assert measure.worst_count([12, 12], 12) == 12
    with pytest.raises(MeasureError):
        measure.worst_count([], 12)


def test_step_cycle_counts_from_the_write():
    feedback = np.array([5.0, 25.0, 46.0, 65.0]) * NS
    assert measure.step_cycle(feedback, [24, 25, 23], 13 * NS, 25) == 1
    assert measure.step_cycle(feedback, [24, 24, 25], 13 * NS, 25) == 2
    assert measure.step_cycle(feedback, [24, 24, 23], 13 * NS, 25) == -1
    with pytest.raises(MeasureError):
        measure.step_cycle(feedback, [24, 25, 23], 70 * NS, 25)


def test_feedback_delays_from_the_causing_clock_edge():
    clock = np.arange(40) * NS
    trigger = np.array([11.1, 23.1]) * NS
    feedback = np.array([0.5, 11.45, 23.45]) * NS
    assert measure.feedback_delays(clock, trigger, feedback) == pytest.approx([0.45 * NS, 0.45 * NS], abs=1e-15)
    with pytest.raises(MeasureError):
        measure.feedback_delays(clock, [], feedback)


def test_highest_passing_stops_at_the_first_failure():
    sweep = (1200.0, 1450.0, 1700.0, 2000.0)
    assert measure.highest_passing(sweep, [True, True, True, True]) == 2000.0
    assert measure.highest_passing(sweep, [True, True, False, True]) == 1450.0
    assert measure.highest_passing(sweep, [True, False, True, True]) == 1200.0
    assert measure.highest_passing(sweep, [False, True, True, True]) == 0.0
    with pytest.raises(MeasureError):
        measure.highest_passing(sweep, [True, True])
    with pytest.raises(MeasureError):
        measure.highest_passing((), ())


# PUMP CURRENTS AND CHARGE

def sweep_table():
    return {"v-sweep": np.array([0.5, 0.85, 1.2]), "I(vctrl)": np.array([1e-6, 2e-6, 3e-6])}


def test_find_column_in_any_case():
    assert measure.find_column(sweep_table(), "i(vctrl)").tolist() == [1e-6, 2e-6, 3e-6]
    with pytest.raises(MeasureError):
        measure.find_column(sweep_table(), "i(vdda)")


def test_values_at_sweep_points():
    assert measure.values_at(sweep_table(), "i(vctrl)", (1.2, 0.5)) == [3e-6, 1e-6]
    with pytest.raises(MeasureError):
        measure.values_at(sweep_table(), "i(vctrl)", (0.7,))
    with pytest.raises(MeasureError):
        measure.values_at({"v-sweep": np.array([0.5, 0.5]), "i(vctrl)": np.zeros(2)}, "i(vctrl)", (0.5,))
    with pytest.raises(MeasureError):
        measure.values_at({}, "i(vctrl)", (0.5,))


def test_window_charges_of_known_pulses():
    period, first = 20 * NS, 2 * NS
    sample = np.arange(50001)
    t = sample * 2e-12

    # 0.4 ns pulses of 10 uA from 3 ns on, and one of the other sign before the first window
    current = np.where((sample - 1500) % 10000 < 200, 10e-6, 0.0)
    current[:1500] = np.where(sample[:1500] < 200, -10e-6, 0.0)
    charge = np.concatenate([[0.0], np.cumsum(current[1:] * 2e-12)])

    charges = measure.window_charges(t, charge, first, period, 4)
    assert charges == pytest.approx([4e-15] * 4, rel=1e-6, abs=0)
    assert measure.window_charges(t, -charge, first, period, 4) == pytest.approx([-4e-15] * 4, rel=1e-6, abs=0)


def test_window_charges_refuse_a_short_run():
    t = np.linspace(0, 50 * NS, 501)
    with pytest.raises(MeasureError):
        measure.window_charges(t, np.zeros(t.size), 2 * NS, 20 * NS, 3)
    with pytest.raises(MeasureError):
        measure.window_charges(t + NS, np.zeros(t.size), 0.0, 20 * NS, 1)
    with pytest.raises(MeasureError):
        measure.window_charges([], [], 0.0, 20 * NS, 1)


def test_mismatch_in_either_order():
    assert measure.mismatch_pct(11e-6, 9e-6) == pytest.approx(20.0)
    assert measure.mismatch_pct(9e-6, 11e-6) == pytest.approx(20.0)
    for up, down in ((-10e-6, 10e-6), (10e-6, 0.0), (np.nan, 10e-6)):
        with pytest.raises(MeasureError):
            measure.mismatch_pct(up, down)


def test_static_offset_of_a_residual_charge():
    assert measure.static_offset(-2e-15, 10e-6, 10e-6) == pytest.approx(0.2 * NS, abs=1e-15)
    assert measure.static_offset(2e-15, 12e-6, 8e-6) == pytest.approx(0.2 * NS, abs=1e-15)
    assert measure.static_offset(2e-15, 24e-6, 16e-6) == pytest.approx(0.1 * NS, abs=1e-15)
    with pytest.raises(MeasureError):
        measure.static_offset(2e-15, 0.0, 0.0)


# OSCILLATOR BANDS

def test_window_frequencies_per_level():
    t = np.linspace(0, 40 * NS, 40001)
    hertz = np.where(t < 20 * NS, 600e6, 900e6)
    phase = 2 * np.pi * np.concatenate(([0.0], np.cumsum(hertz[:-1] * np.diff(t))))
    v = np.sin(phase + 0.1)
    found = measure.window_frequencies(t, v, 0.0, [(0.5, 2 * NS, 20 * NS), (1.2, 22 * NS, 40 * NS)], 4)
    assert found[0.5] == pytest.approx(600e6, rel=1e-4)
    assert found[1.2] == pytest.approx(900e6, rel=1e-4)
    with pytest.raises(MeasureError):
        measure.window_frequencies(t, v, 0.0, [(0.5, 2 * NS, 8 * NS)], 4)


def test_span_of_each_band():
    assert measure.span_pct([500.0, 800.0], [600.0, 880.0]) == pytest.approx([20.0, 10.0])
    assert measure.span_pct([800.0, 500.0], [880.0, 600.0]) == pytest.approx([10.0, 20.0])
    with pytest.raises(MeasureError):
        measure.span_pct([0.0, 800.0], [600.0, 880.0])
    with pytest.raises(MeasureError):
        measure.span_pct([500.0], [600.0, 880.0])
    with pytest.raises(MeasureError):
        measure.span_pct([], [])


def test_chord_ratios_of_a_bent_curve():
    levels = (0.55, 0.65, 0.8, 0.9, 1.05, 1.15)
    straight = {level: 400 + 500 * level for level in levels}
    bent = {level: 400 + 500 * level - 200 * (level - 0.85) ** 2 for level in levels}
    pairs = [(0.55, 0.65), (1.05, 1.15)]
    assert measure.chord_ratios(straight, (0.55, 1.15), pairs) == pytest.approx([1.0, 1.0])
    assert measure.chord_ratios(bent, (0.55, 1.15), pairs) == pytest.approx([1.2, 0.8])
    with pytest.raises(MeasureError):
        measure.chord_ratios({level: 1000 - value for level, value in straight.items()}, (0.55, 1.15), pairs)
    with pytest.raises(MeasureError):
        measure.chord_ratios(straight, (0.5, 1.15), pairs)
