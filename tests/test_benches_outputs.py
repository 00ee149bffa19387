import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from bsc.measure import MeasureError  # noqa: E402


def load(name):
    specification = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    return module


outputs = load("outputs")
sequences = load("sequences")
NS = 1e-9


# RUNTS AGAINST A RING OFF 1200 MHZ

def test_runt_limits_follow_the_running_ring():
    # A ring at 1230 MHz gives 1.626 ns output periods and 0.813 ns phases, none of them runts.
    period = 2 / 1230e6
    rise = np.arange(6) * period
    fall = rise + period / 2
    assert sequences.scaled_runts(rise, fall, period) == 0
    # A 0.75 ns pulse is short against 0.813 ns, and it also shortens one fall-to-fall period.
    short_pulse = fall.copy()
    short_pulse[2] = rise[2] + 0.75 * NS
    assert sequences.scaled_runts(rise, short_pulse, period) == 2
    short_period = rise.copy()
    short_period[3:] -= 0.02 * period
    assert sequences.scaled_runts(short_period, np.sort(short_period + period / 2), period) >= 1
    with pytest.raises(MeasureError):
        sequences.scaled_runts(rise, np.append(fall, fall[-1] + 0.1 * NS), period)


# RING SETTINGS

def test_ring_controls_give_band_bits_and_vtune():
    bits, tune = outputs.ring_controls(10, 0.87, 1.8)
    assert bits == [[(0.0, "0")], [(0.0, "1.8")], [(0.0, "0")], [(0.0, "1.8")]]  # band 10
    assert tune == [(0.0, "0.87")]
    assert outputs.source(bits[1]) == "dc 1.8"
    assert outputs.source([(0.0, "0"), (1e-9, "0"), (1.1e-9, "1.8")]).startswith("pwl(")
    assert outputs.ring_alters(3, 0.68, 1.71) == ["alter vb0_src dc = 1.71", "alter vb1_src dc = 1.71",
                                                  "alter vb2_src dc = 0", "alter vb3_src dc = 0",
                                                  "alter vtune_src dc = 0.68"]


def test_window_holds_whole_cycles_of_a_slow_ring():
    for mhz in (1200, 600):
        start, stop, end = outputs.window(mhz)
        assert start == outputs.SETTLE and start < stop < end
        slowest = 2 / (mhz * 1e6 * (1 - outputs.RING_TOLERANCE))
        assert stop - start == pytest.approx(outputs.WINDOW_CYCLES * slowest)
    assert outputs.window(600)[1] - outputs.window(600)[0] == pytest.approx(
        2 * (outputs.window(1200)[1] - outputs.window(1200)[0]))


# SIGNED I/Q ERRORS AND SUPPLY CURRENTS

def square(time, rises, falls, vdd, edge=20e-12):
    """A clock with straight edges of edge length centred on the given times."""
    level = np.zeros_like(time)
    for rise, fall in zip(rises, falls):
        level += np.clip((time - rise) / edge + 0.5, 0, 1) - np.clip((time - fall) / edge + 0.5, 0, 1)
    return vdd * level


def quadrature_wave(rise_deg, fall_deg, vdd=1.8, mhz=1200):
    period = 2e-6 / mhz
    time = np.arange(0, 30e-9, 1e-12)
    starts = 1e-9 + np.arange(16) * period
    late_rise, late_fall = (period / 4 + error / 360 * period for error in (rise_deg, fall_deg))
    wave = {"time": time, "v(ckp)": np.sin(2 * np.pi * mhz * 1e6 * time), "v(ckn)": np.zeros_like(time),
            "v(clk_i)": square(time, starts, starts + period / 2, vdd),
            "v(clk_q)": square(time, starts + late_rise, starts + period / 2 + late_fall, vdd)}
    wave["v(clk_ib)"], wave["v(clk_qb)"] = vdd - wave["v(clk_i)"], vdd - wave["v(clk_q)"]
    for index, supply in enumerate(outputs.SUPPLIES.values()):
        wave[f"i({supply})"] = np.full_like(time, -1e-3 * (index + 1))
    return wave


def test_signed_errors_keep_their_sign():
    setting = type("Setting", (), {"vdd": 1.8, "corner": "tt"})()
    figures = {}
    outputs.figures_of(setting, 1200, quadrature_wave(1.0, -1.5), 5e-9, 25e-9, figures)
    assert figures["iq_rise_1200_deg"] == pytest.approx(1.0, abs=0.02)
    assert figures["iq_fall_1200_deg"] == pytest.approx(-1.5, abs=0.02)
    # The complements pair the other edges.
    assert figures["iq_riseb_1200_deg"] == pytest.approx(-1.5, abs=0.02)
    assert figures["iq_fallb_1200_deg"] == pytest.approx(1.0, abs=0.02)
    assert figures["iq_err_1200_deg"] == pytest.approx(1.5, abs=0.02)
    assert figures["current_ring_bias_1200_ma"] == pytest.approx(1.0)
    assert figures["current_logic_1200_ma"] == pytest.approx(4.0)
    assert figures["current_1200_ma"] == pytest.approx(10.0)


def test_missing_supply_column(tmp_path):
    # A wave file without the divider's supply column is refused.
    path = tmp_path / "iq_1200.txt"
    path.write_text("time v(ckp) i(vdda)\n0 0 0\n1e-12 0.1 0\n2e-12 0.2 0\n")
    with pytest.raises(MeasureError):
        outputs.read(path, ["v(ckp)", "i(vdda)", "i(vdda_div2)"])
