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

def test_ring_controls_switch_band_and_vtune_once():
    bits, tune = outputs.ring_controls([(10, 0.87), (3, 0.68)], 1.8, 14e-9)
    assert [points[0][1] for points in bits] == ["0", "1.8", "0", "1.8"]  # band 10
    assert [points[-1][1] for points in bits] == ["1.8", "1.8", "0", "0"]  # band 3
    assert tune[0][1] == "0.87" and tune[-1][1] == "0.68"
    assert tune[-2][0] == pytest.approx(14e-9)
    bits, tune = outputs.ring_controls([(15, 1.2)], 1.71)
    assert all(points == [(0.0, "1.71")] for points in bits) and tune == [(0.0, "1.2")]


def test_windows_follow_each_other():
    spans, switch, stop = outputs.windows([1200, 600])
    (first_start, first_stop), (second_start, second_stop) = spans
    assert first_stop - first_start == pytest.approx(outputs.WINDOW_CYCLES * 2 / 1200e6)
    assert second_stop - second_start == pytest.approx(outputs.WINDOW_CYCLES * 2 / 600e6)
    assert first_stop < switch < second_start < second_stop < stop
