import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import preset  # noqa: E402
from bsc.measure import MeasureError  # noqa: E402


def test_gain_settle_is_read_from_the_sequencer(tmp_path):
    path = tmp_path / "sequencer.sv"
    path.write_text("module s #(\n  parameter int GAIN_SETTLE       = 24,\n  parameter int GAIN_WINDOW = 256\n);\n")
    assert preset.gain_settle(path) == 24
    assert preset.gain_settle() > 0


@pytest.mark.parametrize("text", ["module s;\nendmodule\n",
                                  "parameter int GAIN_SETTLE = 24,\nparameter int GAIN_SETTLE = 32,\n"])
def test_gain_settle_needs_exactly_one_parameter(tmp_path, text):
    path = tmp_path / "sequencer.sv"
    path.write_text(text)
    with pytest.raises(MeasureError):
        preset.gain_settle(path)


def test_schedule_follows_the_holds():
    times, stop = preset.schedule()
    holds = [hold for _, _, hold, _ in preset.STEPS]
    assert times[0] == preset.POWER_UP
    assert times[2] - times[1] == pytest.approx(holds[1])
    assert stop == pytest.approx(preset.POWER_UP + sum(holds))


def synthetic_wave(levels, tau):
    """Every node settling exponentially at each step of the schedule, from the power-down level."""
    times, stop = preset.schedule()
    time = np.linspace(0.0, stop, 80001)
    volts = np.full_like(time, 1.2)
    previous = 1.2
    for start, (_, sel, _, _) in zip(times, preset.STEPS):
        after = time >= start
        target = levels[f"preset{sel}"]
        volts[after] = target + (previous - target) * np.exp(-(time[after] - start) / tau)
        previous = target
    return {"time": time, "v(vctrl)": volts, "v(xlf.nz)": volts, "v(vtune)": volts}


def test_step_figures_of_a_known_settling():
    levels = {"preset0": 0.55, "preset1": 0.70, "preset2": 0.85, "preset3": 1.15}
    tau = 70e-9
    figures = preset.step_figures(synthetic_wave(levels, tau), levels, 24)
    for name, *_ in preset.STEPS:
        assert figures[f"{name}_tau_nz_ns"] == pytest.approx(70, rel=0.02)
    expected = -55e6 * 0.6 * tau * math.exp(-480e-9 / tau)
    assert figures["gain_high_counts"] == pytest.approx(expected, rel=0.02)
    assert figures["gain_low_counts"] == pytest.approx(-expected / 4, rel=0.02)
    assert figures["gain_high_vctrl_left_mv"] == pytest.approx(-600 * math.exp(-480e-9 / tau), rel=0.02)
    # 0.1 count is first reached where 55 MHz/V x 0.6 V x 70 ns x exp(-T/70 ns) falls below it
    least = math.ceil(tau * math.log(55e6 * 0.6 * tau / 0.1) / 20e-9)
    assert figures["gain_high_least_cycles"] == least
    assert figures["acquire_vctrl_left_mv"] == pytest.approx(300 * math.exp(-320e-9 / tau), rel=0.02)
