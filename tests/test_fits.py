import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bsc import fits  # noqa: E402
from bsc.fits import FitError  # noqa: E402


# PARAMETER FILE

def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "a.params"
    fits.write_params(path, {"ref_hz": 50e6, "lf_r2_ohm": 12001.5}, "made by a test")
    assert path.read_text().splitlines()[0] == "# made by a test"
    assert fits.read_params(path) == {"ref_hz": 50e6, "lf_r2_ohm": 12001.5}


@pytest.mark.parametrize("text", ["ref_hz\n", "ref_hz fifty\n", "ref_hz 5e7 Hz\n", "ref_hz 5e7\nref_hz 5e7\n"])
def test_read_params_refuses_bad_lines(tmp_path, text):
    path = tmp_path / "bad.params"
    path.write_text(text)
    with pytest.raises(FitError):
        fits.read_params(path)


def test_read_params_needs_the_file(tmp_path):
    with pytest.raises(FitError):
        fits.read_params(tmp_path / "none.params")


def test_write_params_refuses_nan(tmp_path):
    with pytest.raises(FitError):
        fits.write_params(tmp_path / "a.params", {"ref_hz": float("nan")})


def test_table_reads_every_band():
    params = {"vco_volts_0": 0.5, "vco_volts_1": 1.0}
    params |= {f"vco_hz_{band}_{i}": band * 1e6 + i for band in range(16) for i in range(2)}
    volts, hertz = fits.table(params)
    assert volts.tolist() == [0.5, 1.0]
    assert hertz[7, 1] == 7e6 + 1
    del params["vco_hz_15_1"]
    with pytest.raises(FitError):
        fits.table(params)


# RING TABLE

def sine_segments(segments, step=2e-12):
    """A clean differential ring signal holding each segment's frequency, with continuous phase."""
    time = np.arange(0.0, segments[-1][4], step)
    hertz = np.zeros_like(time)
    for _, _, start, _, stop in segments:
        hertz[(time >= start) & (time < stop)] = segments[[s[2] for s in segments].index(start)][1]
    phase = np.cumsum(hertz) * step
    return time, np.sin(2 * np.pi * phase)


def test_segment_frequencies_reads_each_window():
    segments = [(0, 1.0e9, 0.0, 2e-9, 10e-9), (0, 1.3e9, 10e-9, 12e-9, 20e-9)]
    time, wave = sine_segments(segments)
    found = fits.segment_frequencies(time, wave, segments)
    assert found == pytest.approx([1.0e9, 1.3e9], rel=1e-4)


def test_segment_frequencies_needs_three_edges():
    segments = [(0, 1.0e9, 0.0, 2e-9, 3.5e-9)]
    time, wave = sine_segments(segments)
    with pytest.raises(FitError):
        fits.segment_frequencies(time, wave, segments)


def pole_edges(f0, f1, tau, step_at, stop, drift=0.0):
    """Rising edges of a ring whose frequency follows a step from f0 to f1 through a pole, plus a drift in Hz/s."""
    time = np.arange(0.0, stop, 1e-13)
    hertz = np.where(time < step_at, f0, f1 + (f0 - f1) * np.exp(-(time - step_at) / tau)) + drift * time
    phase = np.cumsum(hertz) * 1e-13
    index = np.nonzero(np.diff(np.floor(phase)) > 0)[0]
    return time[index + 1]


def test_pole_from_up_and_down_steps():
    tau = 1 / (2 * math.pi * 120e6)
    up = pole_edges(1.000e9, 1.020e9, tau, 10e-9, 30e-9)
    down = pole_edges(1.020e9, 1.000e9, tau, 10e-9, 30e-9)
    lags = [fits.pole_lag(up, 10e-9, 16e-9, 30e-9), fits.pole_lag(down, 10e-9, 16e-9, 30e-9)]
    assert lags[0][0] == pytest.approx(20e6 * tau, rel=0.02)
    assert lags[1][0] == pytest.approx(-20e6 * tau, rel=0.02)
    assert fits.pole_from_steps(lags) == pytest.approx(120e6, rel=0.02)


def test_pole_steps_cancel_a_common_drift():
    tau = 1 / (2 * math.pi * 120e6)
    drift = 2e6 / 20e-9  # 0.2 % over the window, as large as a tenth of the step
    up = pole_edges(1.000e9, 1.020e9, tau, 10e-9, 30e-9, drift)
    down = pole_edges(1.020e9, 1.000e9, tau, 10e-9, 30e-9, drift)
    lags = [fits.pole_lag(up, 10e-9, 16e-9, 30e-9), fits.pole_lag(down, 10e-9, 16e-9, 30e-9)]
    assert fits.pole_from_steps(lags) == pytest.approx(120e6, rel=0.05)


def test_pole_refuses_a_ring_that_does_not_follow():
    with pytest.raises(FitError):
        fits.pole_from_steps([(0.01, 1.0e9, 1.0e9), (-0.01, 1.0e9, 1.0e9)])
    with pytest.raises(FitError):
        fits.pole_from_steps([(-0.01, 1.00e9, 1.02e9), (0.01, 1.02e9, 1.00e9)])  # a lead
    with pytest.raises(FitError):
        fits.pole_lag(np.arange(10) * 1e-9, 1e-9, 5e-9, 9e-9)  # too few edges before the step


def separable(vdd, scale=1.0):
    """A table in which every band has the same shape, the grid's frequency at band b being base * 1.09^b."""
    grid = fits.levels(vdd)
    shape = {volts: 1 + 0.5 * (min(volts, 1.3) - 0.85) + 0.01 * (volts - 0.85) ** 2 for volts in grid}
    return {band: {volts: scale * 1e9 * 1.09 ** band * shape[volts] for volts in fits.levels(vdd, band)}
            for band in range(16)}


def test_fill_table_keeps_simulated_points_and_a_common_shape():
    vdd = 1.8
    full = separable(vdd)
    measured = {band: dict(points) for band, points in full.items()}
    measured[7][0.70] *= 1.004  # a band that bends off the shape where it was simulated
    grid, hertz = fits.fill_table(measured, vdd)
    assert grid.tolist() == list(fits.levels(vdd))
    every = separable(vdd) | {band: {volts: 1e9 * 1.09 ** band * (1 + 0.5 * (min(volts, 1.3) - 0.85)
                                                                     + 0.01 * (volts - 0.85) ** 2)
                                     for volts in grid} for band in range(16)}
    for band in (0, 3, 12, 15):
        assert hertz[band] == pytest.approx([every[band][volts] for volts in grid], rel=1e-9)
    assert hertz[7][list(grid).index(0.70)] == pytest.approx(every[7][0.70] * 1.004, rel=1e-12)
    assert hertz[7][list(grid).index(0.55)] == pytest.approx(every[7][0.55], rel=1e-9)


def test_fill_table_refuses_missing_or_falling_bands():
    vdd = 1.8
    measured = separable(vdd)
    del measured[9][fits.REFERENCE_LEVEL]
    with pytest.raises(FitError):
        fits.fill_table(measured, vdd)
    measured = separable(vdd)
    measured[5][1.0] = measured[5][0.85] * 0.99
    with pytest.raises(FitError):
        fits.fill_table(measured, vdd)


def test_scaled_plan_follows_the_band_step():
    vdd = 1.8
    measured = {band: points for band, points in separable(vdd).items() if band <= 5}
    plan = fits.scaled_plan(measured, (6, 7))
    assert plan[7][0.85] == pytest.approx(measured[5][0.85] * 1.09 ** 2)
    assert plan[6][vdd] == pytest.approx(measured[5][vdd] * 1.09)


def test_windows_snake_and_cover_three_periods():
    vdd = 1.8
    plan = separable(vdd)
    segments = fits.ring_windows((4, 5), plan, vdd, tau=0.1e-9)
    assert [s[1] for s in segments] == list(fits.PRESET_LEVELS) + list(reversed(fits.levels(vdd)))
    for band, volts, start, settled, stop in segments:
        assert (stop - settled) * plan[band][volts] * fits.PLAN_MARGIN == pytest.approx(fits.WINDOW_CYCLES)
        assert settled - start >= fits.SETTLE_CYCLES / (plan[band][volts] * fits.PLAN_MARGIN) - 1e-18
    slow = fits.ring_windows((4,), plan, vdd, tau=3e-9)
    assert all(settled - start == pytest.approx(fits.SETTLE_TAUS * 3e-9) for _, _, start, settled, _ in slow)


def test_pole_windows_step_up_and_back():
    pole = fits.pole_windows()
    assert [s[1] for s in pole] == [fits.POLE_VOLTS, fits.POLE_VOLTS + fits.POLE_STEP, fits.POLE_VOLTS]
    assert pole[1][2] == pytest.approx(fits.START_UP + fits.POLE_SETTLE)
    assert pole[2][4] - pole[2][2] == pytest.approx(fits.POLE_HOLD)


# DETECTOR AND PUMP

def test_detector_figures_from_known_edges():
    vdd, step = 1.8, 1e-12
    reference = [5e-9 + k * 20e-9 for k in range(4)]
    time = np.arange(0.0, reference[3] + 6e-9, step)

    def pulse(rise, fall):
        return np.where((time >= rise) & (time < fall), vdd, 0.0)

    delay, overlap = 300e-12, 420e-12
    ref = sum(pulse(edge, edge + 2e-9) for edge in reference)
    up = sum(pulse(edge + delay, edge + delay + overlap) for edge in reference[:2])
    dn = sum(pulse(edge + delay + 10e-12, edge + delay + overlap) for edge in reference[:2])
    current = np.zeros_like(time)
    current[(time > reference[2] + 1e-9) & (time < reference[2] + 8e-9)] = 22 * 2.4e-6
    current[(time > reference[3] - 7e-9) & (time < reference[3])] = -22 * 2.5e-6
    wave = {"time": time, "v(ref)": ref, "v(up)": up, "v(dn)": dn, "i(vhold)": current}
    found = fits.detector_figures(wave, reference, vdd)
    assert found["pfd_delay_s"] == pytest.approx(delay, abs=2e-12)
    assert found["pfd_reset_s"] == pytest.approx(overlap - 10e-12, abs=2e-12)
    assert found["cp_unit_up_a"] == pytest.approx(2.4e-6)
    assert found["cp_unit_dn_a"] == pytest.approx(2.5e-6)

    wave["i(vhold)"] = -current  # the pump wired the wrong way round
    with pytest.raises(FitError):
        fits.detector_figures(wave, reference, vdd)


# FILTER AND PRESET

def impedance_of(r2, c2, c1, r3, c3, omega):
    admittance = np.array([[1 / r2 + 1 / r3 + 1j * omega * c1, -1 / r2, -1 / r3],
                           [-1 / r2, 1 / r2 + 1j * omega * c2, 0],
                           [-1 / r3, 0, 1 / r3 + 1j * omega * c3]])
    return np.linalg.inv(admittance)


def test_filter_values_from_the_impedance_matrix():
    omega = 2 * math.pi * 2e6
    found = fits.filter_values(impedance_of(12.1e3, 44e-12, 1.05e-12, 5.9e3, 0.55e-12, omega), omega)
    assert found == pytest.approx({"lf_r2_ohm": 12.1e3, "lf_c2_f": 44e-12, "lf_c1_f": 1.05e-12,
                                   "lf_r3_ohm": 5.9e3, "lf_c3_f": 0.55e-12}, rel=1e-9)
    swapped = impedance_of(12.1e3, 44e-12, 1.05e-12, 5.9e3, 0.55e-12, omega)
    with pytest.raises(FitError):
        fits.filter_values(-swapped, omega)


FILTER = {"lf_r2_ohm": 12e3, "lf_c2_f": 45e-12, "lf_c1_f": 1e-12, "lf_r3_ohm": 6e3, "lf_c3_f": 0.6e-12}


def test_preset_response_settles_with_the_slow_mode():
    # Late on, the three capacitors charge together through the preset resistance on C2's node.
    tau = 3.3e3 * (45e-12 + 1e-12 + 0.6e-12)
    times = np.array([0.0, 2 * tau, 4 * tau, 1e-3])
    response = fits.preset_response(FILTER, 3.3e3, 0.70, 1.15, times)
    assert response[0] == pytest.approx(0.70)
    assert response[-1] == pytest.approx(1.15)
    left = 1.15 - response[1:3]
    assert left[0] / left[1] == pytest.approx(math.exp(2), rel=0.03)


def test_preset_resistance_recovers_a_model_step():
    time = np.linspace(0.0, 700e-9, 1500)
    vctrl = np.where(time > 5e-9, fits.preset_response(FILTER, 16e3, 0.70, 1.15, np.clip(time - 5e-9, 0, None)), 0.70)
    ohms, rms = fits.preset_resistance(FILTER, time, vctrl, 5e-9, 0.70, 1.15)
    assert ohms == pytest.approx(16e3, rel=1e-3)
    assert rms < 1e-4
    down = np.where(time > 5e-9, fits.preset_response(FILTER, 4e3, 1.15, 0.70, np.clip(time - 5e-9, 0, None)), 1.15)
    assert fits.preset_resistance(FILTER, time, down, 5e-9, 1.15, 0.70)[0] == pytest.approx(4e3, rel=1e-3)


def test_preset_resistance_refuses_a_step_that_is_not_followed():
    time = np.linspace(0.0, 700e-9, 1500)
    with pytest.raises(FitError):
        fits.preset_resistance(FILTER, time, np.full_like(time, 0.70), 5e-9, 0.70, 1.15)


def test_settling_tau_reads_the_slow_mode_in_both_directions():
    time = np.linspace(0.0, 1e-6, 4001)
    for start, final in ((0.55, 1.15), (1.15, 0.85)):
        # a fast mode holding a fifth of the step, and the 80 ns mode that the fit must read
        volts = final + (start - final) * (0.2 * np.exp(-time / 5e-9) + 0.8 * np.exp(-time / 80e-9))
        assert fits.settling_tau(time, volts, final, 0.0) == pytest.approx(80e-9, rel=0.01)


def test_settling_tau_refuses_a_flat_or_growing_response():
    time = np.linspace(0.0, 1e-6, 1001)
    with pytest.raises(FitError):
        fits.settling_tau(time, np.full_like(time, 0.7), 0.7, 0.0)
    with pytest.raises(FitError):
        fits.settling_tau(time, 0.7 + 0.1 * time / 1e-6, 0.6, 0.0)
    with pytest.raises(FitError):
        fits.settling_tau(time, np.full_like(time, 0.7), 0.6, 2e-6)


def test_residual_counts_of_an_exponential():
    tau, gain = 90e-9, 55e6
    time = np.linspace(0.0, 3e-6, 30001)
    volts = 1.15 - 0.6 * np.exp(-time / tau)
    expected = -gain * 0.6 * tau * math.exp(-480e-9 / tau)
    assert fits.residual_counts(time, volts, 1.15, 480e-9, gain, tau) == pytest.approx(expected, rel=1e-3)
    # a record cut short is completed by its last residual times tau
    short = time <= 700e-9
    assert fits.residual_counts(time[short], volts[short], 1.15, 480e-9, gain, tau) == pytest.approx(expected, rel=1e-3)
    assert fits.residual_counts(time, 2 * 1.15 - volts, 1.15, 480e-9, gain, tau) == pytest.approx(-expected, rel=1e-3)


def test_residual_counts_needs_the_count_inside_the_record():
    time = np.linspace(0.0, 400e-9, 401)
    with pytest.raises(FitError):
        fits.residual_counts(time, np.full_like(time, 1.0), 1.15, 480e-9, 55e6, 90e-9)


# DIVIDERS

def test_latch_delay_follows_the_ring_edge():
    ring = np.arange(40) * 0.8e-9
    latch = ring[::2] + 70e-12
    assert fits.latch_delay(ring, latch, 0.0, 40e-9) == pytest.approx(70e-12)
    with pytest.raises(FitError):
        fits.latch_delay(ring, latch, 0.0, 1e-9)
