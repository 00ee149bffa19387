import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bsc import measure, spice  # noqa: E402
from bsc.measure import MeasureError  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import spo  # noqa: E402

PS = 1e-12
NS = 1e-9


def charges_of(offset, up=150e-6, down=100e-6, phases=(0.0, 100 * PS, -100 * PS)):
    """Net charge per cycle of a pump whose zero-charge phase is offset; up sets the slope above zero phase, dn below."""
    start = -offset * (up if offset > 0 else down)
    return [start + phase * (up if phase > 0 else down) for phase in phases]


# ZERO-CHARGE PHASE

@pytest.mark.parametrize("offset", [23 * PS, -41 * PS, 0.0])
def test_zero_charge_phase_finds_the_offset_on_either_side(offset):
    phases = (0.0, 100 * PS, -100 * PS)
    charges = charges_of(offset, phases=phases)
    assert measure.zero_charge_phase(phases, charges) == pytest.approx(offset, abs=1e-15)


def test_zero_charge_phase_takes_points_in_any_order():
    phases = [100 * PS, -100 * PS, 0.0]
    assert measure.zero_charge_phase(phases, charges_of(-30 * PS, phases=phases)) == pytest.approx(-30 * PS)


def test_zero_charge_phase_refuses_points_that_do_not_bracket():
    phases = (0.0, 100 * PS, -100 * PS)
    with pytest.raises(MeasureError, match="bracket"):
        measure.zero_charge_phase(phases, charges_of(150 * PS, phases=phases))


@pytest.mark.parametrize("offset", [150 * PS, -130 * PS])
def test_zero_charge_phase_extrapolates_on_request(offset):
    phases = (0.0, 100 * PS, -100 * PS)
    assert measure.zero_charge_phase(phases, charges_of(offset, phases=phases), extrapolate=True) == pytest.approx(offset, abs=1e-15)


@pytest.mark.parametrize("offset", [-150 * PS, 170 * PS, -102 * PS])
def test_bench_phase_points_reach_an_offset_beyond_100_ps(offset):
    charges = charges_of(offset, phases=spo.PHASES)
    assert measure.zero_charge_phase(spo.PHASES, charges) == pytest.approx(offset, abs=1e-15)
    down, up = measure.side_currents(spo.PHASES, charges)
    assert (down, up) == pytest.approx((100e-6, 150e-6))


def test_zero_charge_phase_refuses_a_falling_charge_or_bad_input():
    with pytest.raises(MeasureError, match="rise"):
        measure.zero_charge_phase([0.0, 1e-10, -1e-10], [0.0, -1e-15, 1e-15])
    with pytest.raises(MeasureError):
        measure.zero_charge_phase([0.0, 1e-10], [0.0, 1e-15])
    with pytest.raises(MeasureError):
        measure.zero_charge_phase([0.0, 1e-10, -1e-10], [0.0, float("nan"), -1e-15])


# SIDE CURRENTS AND TERMS

def test_side_currents_tell_dn_from_up():
    phases = (0.0, 100 * PS, -100 * PS)
    down, up = measure.side_currents(phases, charges_of(-20 * PS, up=150e-6, down=100e-6, phases=phases))
    assert (down, up) == pytest.approx((100e-6, 150e-6))
    down, up = measure.side_currents(phases, [0.0, 15e-15, -10e-15])
    assert down == pytest.approx(100e-6) and up == pytest.approx(150e-6)


def test_side_currents_refuse_a_missing_side_or_wrong_sign():
    with pytest.raises(MeasureError):
        measure.side_currents([0.0, 1e-10, 2e-10], [0.0, 1e-15, 2e-15])
    with pytest.raises(MeasureError, match="sign"):
        measure.side_currents([0.0, 1e-10, -1e-10], [0.0, -1e-15, -2e-15])


def test_offset_terms_add_up_and_carry_their_signs():
    terms = measure.offset_terms(offset=30 * PS, tail=1e-9, period=20 * NS, down=100e-6, up=102e-6,
                                 up_width=410 * PS, down_width=400 * PS)
    assert terms["tail"] == pytest.approx(-1e-9 * 20e-9 / 101e-6)
    assert terms["skew"] == pytest.approx(-10 * PS)
    assert terms["mismatch"] == pytest.approx(-2 / 101 * 405 * PS)
    assert sum(terms.values()) == pytest.approx(30 * PS)


def test_offset_terms_refuse_bad_input():
    with pytest.raises(MeasureError):
        measure.offset_terms(offset=0.0, tail=0.0, period=20 * NS, down=-1e-6, up=1e-6, up_width=1e-10,
                             down_width=1e-10)
    with pytest.raises(MeasureError):
        measure.offset_terms(offset=float("nan"), tail=0.0, period=20 * NS, down=1e-6, up=1e-6, up_width=1e-10,
                             down_width=1e-10)


def test_pulse_width_of_a_known_pulse_and_a_missing_fall():
    t = np.linspace(0, 10 * NS, 10001)
    v = np.where((t > 2 * NS) & (t < 2.4 * NS), 1.8, 0.0)
    assert measure.pulse_width(t, v, 0.9, 1 * NS, 5 * NS) == pytest.approx(0.4 * NS, abs=2e-12)
    with pytest.raises(MeasureError):
        measure.pulse_width(t, v, 0.9, 1 * NS, 2.2 * NS)
    with pytest.raises(MeasureError):
        measure.pulse_width(t, v, 0.9, 3 * NS, 5 * NS)


# RIPPLE AND SPUR

def test_fundamental_of_a_sine_and_of_its_harmonic():
    period = 20 * NS
    t = np.sort(np.concatenate([np.linspace(0, 60 * NS, 3001), [7.3 * NS, 33.1 * NS]]))
    ripple = 0.85 + 2e-3 * np.sin(2 * np.pi * t / period + 0.4) + 1e-3 * np.cos(4 * np.pi * t / period)
    assert measure.fundamental(t, ripple, period, 10 * NS, 2) == pytest.approx(2e-3, rel=1e-3)


def test_fundamental_ignores_a_slow_drift():
    period = 20 * NS
    t = np.linspace(0, 40 * NS, 4001)
    ripple = 0.85 + 5e-4 * np.sin(2 * np.pi * t / period) + 1e3 * t
    assert measure.fundamental(t, ripple, period, 20 * NS, 1) == pytest.approx(5e-4, rel=1e-3)


def test_fundamental_refuses_a_window_outside_the_run():
    t = np.linspace(0, 40 * NS, 401)
    with pytest.raises(MeasureError):
        measure.fundamental(t, np.zeros_like(t), 20 * NS, 30 * NS, 1)
    with pytest.raises(MeasureError):
        measure.fundamental(t, np.zeros(5), 20 * NS, 0.0, 1)


def test_fundamental_phasor_keeps_the_phase_of_a_sine():
    period = 20 * NS
    t = np.linspace(0, 40 * NS, 8001)
    ripple = 0.85 + 2e-3 * np.cos(2 * np.pi * t / period - 0.7)
    phasor = measure.fundamental_phasor(t, ripple, period, 20 * NS, 1)
    assert abs(phasor) == pytest.approx(2e-3, rel=1e-3)
    assert np.angle(phasor) == pytest.approx(-0.7, abs=1e-3)
    shifted = measure.fundamental_phasor(t, 0.85 + 2e-3 * np.sin(2 * np.pi * t / period - 0.7), period, 20 * NS, 1)
    assert np.angle(shifted) == pytest.approx(-0.7 - np.pi / 2, abs=1e-3)


def test_phasor_at_interpolates_between_the_bracketing_points():
    phases = [0.0, 100 * PS, -100 * PS]
    phasors = [1e-3 + 0j, 3e-3 + 1e-3j, -1e-3 - 1e-3j]
    assert measure.phasor_at(phases, phasors, 25 * PS) == pytest.approx(1.5e-3 + 0.25e-3j)
    assert measure.phasor_at(phases, phasors, -50 * PS) == pytest.approx(0.0 - 0.5e-3j)
    assert measure.phasor_at(phases[::-1], phasors[::-1], -50 * PS) == pytest.approx(0.0 - 0.5e-3j)
    assert measure.phasor_at(phases, phasors, 100 * PS) == pytest.approx(3e-3 + 1e-3j)


def test_phasor_at_refuses_a_phase_outside_or_garbled_input():
    with pytest.raises(MeasureError, match="outside"):
        measure.phasor_at([0.0, 100 * PS, -100 * PS], [1, 2, 3], 150 * PS)
    with pytest.raises(MeasureError):
        measure.phasor_at([0.0, 0.0], [1, 2], 0.0)
    with pytest.raises(MeasureError):
        measure.phasor_at([0.0, 100 * PS], [1, complex("nan")], 50 * PS)
    with pytest.raises(MeasureError):
        measure.phasor_at([0.0, 100 * PS], [1], 50 * PS)


def test_search_band_finds_the_highest_band_under_the_target():
    # bands of exactly 10% steps, band 11 at 1000 MHz
    high, low = 1000e6 * 1.1 ** 4, 1000e6
    assert measure.search_band(high, low, 15, 11, 1200e6) == 12
    assert measure.search_band(high, low, 15, 11, 1000e6) == 11
    assert measure.search_band(high, low, 15, 11, 1099e6) == 11
    assert measure.search_band(high, low, 15, 11, 1500e6) == 15
    assert measure.search_band(high, low, 15, 11, 100e6) == 0


def test_search_band_refuses_swapped_or_garbled_bands():
    with pytest.raises(MeasureError):
        measure.search_band(1000e6, 1400e6, 15, 11, 1200e6)
    with pytest.raises(MeasureError):
        measure.search_band(1400e6, 1000e6, 11, 15, 1200e6)
    with pytest.raises(MeasureError):
        measure.search_band(float("nan"), 1000e6, 15, 11, 1200e6)


def test_spur_of_a_known_case():
    # 400 MHz/V and 1 mV at 50 MHz give a 4 MHz deviation: 20*log10(0.004) = -47.96 dBc
    assert measure.spur_dbc(400e6, 1e-3, 50e6) == pytest.approx(20 * math.log10(0.004))
    assert measure.spur_dbc(800e6, 1e-3, 50e6) == pytest.approx(measure.spur_dbc(400e6, 1e-3, 50e6) + 6.0206, abs=1e-3)


def test_spur_refuses_zero_or_garbled_input():
    with pytest.raises(MeasureError):
        measure.spur_dbc(400e6, 0.0, 50e6)
    with pytest.raises(MeasureError):
        measure.spur_dbc(float("nan"), 1e-3, 50e6)


@pytest.mark.parametrize("hertz", [[1000e6, 1040e6, 1100e6], [1000e6, 1060e6, 1100e6]])
def test_worst_gain_picks_the_steeper_half_in_either_order(hertz):
    assert measure.worst_gain([1.0, 1.1, 1.2], hertz) == pytest.approx(600e6)
    assert measure.worst_gain([1.2, 1.0, 1.1], [hertz[2], hertz[0], hertz[1]]) == pytest.approx(600e6)


def test_worst_gain_refuses_a_falling_curve_or_one_point():
    with pytest.raises(MeasureError):
        measure.worst_gain([1.0, 1.1], [1000e6, 990e6])
    with pytest.raises(MeasureError):
        measure.worst_gain([1.0], [1000e6])


# PUMP ENABLE

def test_settling_errors_against_the_last_cycles():
    errors = measure.settling_errors_pct([90.0, 99.0, 100.5, 99.5])
    assert errors == pytest.approx([-10.0, -1.0, 0.5, -0.5])


def test_settling_errors_refuse_too_few_or_bad_values():
    with pytest.raises(MeasureError):
        measure.settling_errors_pct([1.0, 1.0])
    with pytest.raises(MeasureError):
        measure.settling_errors_pct([1.0, -1.0, -1.0])
    with pytest.raises(MeasureError):
        measure.settling_errors_pct([1.0, float("inf"), 1.0, 1.0])


# SPUR BENCH BAND SEARCH

def fake_ring(monkeypatch, band_hz, gain=500e6):
    """spur.ring_gain on a ring of the given 0.70 V band frequencies and a straight tuning line; the decks run."""
    import spur
    runs = []

    def run(deck, folder, name, minutes):
        runs.append((name, sorted(line.split()[1] for line in deck.splitlines() if line.startswith("wrdata"))))
        return ""

    def hertz(setting, band, level):
        files = [file for _, written in runs for file in written]
        assert files.count(f"{spur.ring_name(band, level)}.txt") == 1
        return band_hz[band] + gain * (level - spur.SEARCH_LEVEL)

    monkeypatch.setattr(spur.spice, "run", run)
    monkeypatch.setattr(spur, "ring_hertz", hertz)
    setting = spice.Setting("header.spice", "cells.spice", "/nowhere", 1.8, "tt")
    return spur.ring_gain(setting), runs


def test_band_search_runs_each_band_once_and_the_levels_at_the_final_band(monkeypatch):
    band_hz = {band: 1.2e9 * 1.095 ** (band - 12.6) for band in range(16)}
    (band, gain, hertz), runs = fake_ring(monkeypatch, band_hz)
    assert band == 12
    assert gain == pytest.approx(500e6)
    assert list(hertz) == [0.6, 0.70, 0.85]
    assert hertz[0.70] == pytest.approx(band_hz[12])
    files = [file for _, written in runs for file in written]
    assert len(files) == len(set(files))
    assert runs[-1] == ("levels", ["ring_b12_600mv.txt", "ring_b12_850mv.txt"])


def test_band_search_moves_down_when_the_guess_runs_fast(monkeypatch):
    # Unequal steps: bands 15 and 11 guess band 13, which already runs above 1200 MHz.
    band_hz = {band: 1.0e9 * 1.085 ** (band - 11) for band in range(16)}
    band_hz.update({12: 1.18e9, 13: 1.25e9, 14: 1.32e9, 15: 1.4e9})
    (band, _, _), runs = fake_ring(monkeypatch, band_hz)
    assert band == 12
    assert [name for name, _ in runs] == ["bands", "ring0", "ring1", "levels"]
    files = [file for _, written in runs for file in written]
    assert len(files) == len(set(files)) == 7


def test_band_search_gives_up_after_its_rounds(monkeypatch):
    import spur
    monkeypatch.setattr(spur, "SEARCH_ROUNDS", 1)
    band_hz = {band: 0.9e9 for band in range(12)}
    band_hz.update({12: 1.25e9, 13: 1.3e9, 14: 1.4e9, 15: 1.5e9})
    with pytest.raises(MeasureError, match="rounds"):
        fake_ring(monkeypatch, band_hz)


def marker_corners(text):
    points = text.split("pwl(")[1].rstrip(")").split()
    return np.array([float(time.rstrip("n")) * 1e-9 for time in points[::2]]), [int(level) for level in points[1::2]]


def test_marker_puts_a_corner_at_every_window_edge():
    edges = spo.window_edges(spo.SETTLE_CYCLES, spo.PHASES)
    reference, _ = spo.edge_times(spo.SETTLE_CYCLES, spo.PHASES)
    stop = reference[-1] + spo.PERIOD - spo.LEAD
    times, levels = marker_corners(spice.marker("mark", edges, stop))
    assert times[0] == 0 and times[-1] == pytest.approx(stop, abs=1e-17)
    assert np.all(np.diff(times) > 0)
    for edge in edges:
        assert np.min(np.abs(times - edge)) < 1e-17
    assert all(level in (0, 1) for level in levels) and np.any(np.diff(levels) != 0)
    assert len(edges) == len(spo.PHASES) + 2


def test_enable_deck_meters_the_charge_and_the_power_down_deck_does_not():
    import pump_enable

    class Setting:
        corner, vdd = "tt", 1.8

        def includes(self):
            return ""

    assert "fmeter" in pump_enable.deck(Setting(), "up")
    assert "qmeter" not in pump_enable.power_down_deck(Setting())
