import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bsc import measure  # noqa: E402
from bsc.measure import MeasureError  # noqa: E402

NS = 1e-9


def stepped_edges(before, after, tau, step, stop):
    """Rising edges of a clock whose frequency moves from before to after with one pole at step."""
    t = np.linspace(0, stop, 400001)
    late = np.clip(t - step, 0, None)
    phase = before * t + (after - before) * (late - tau * (1 - np.exp(-late / tau)))
    return np.interp(np.arange(1, math.floor(phase[-1])), phase, t)


# TUNING POLE

@pytest.mark.parametrize("tau", [0.5 * NS, 2 * NS, 6 * NS])
def test_step_pole_finds_the_time_constant(tau):
    edges = stepped_edges(1.30e9, 1.32e9, tau, 20 * NS, 60 * NS)
    found, final = measure.step_pole(edges, 20 * NS, 1.30e9)
    assert found == pytest.approx(tau, rel=0.02)
    assert final == pytest.approx(1.32e9, rel=1e-5)


def test_step_pole_of_a_falling_step():
    edges = stepped_edges(1.32e9, 1.30e9, 3 * NS, 20 * NS, 60 * NS)
    found, final = measure.step_pole(edges, 20 * NS, 1.32e9)
    assert found == pytest.approx(3 * NS, rel=0.02)
    assert final == pytest.approx(1.30e9, rel=1e-5)


def test_step_pole_refuses_too_few_edges_or_no_frequency():
    edges = stepped_edges(1.30e9, 1.32e9, 2 * NS, 20 * NS, 60 * NS)
    with pytest.raises(MeasureError):
        measure.step_pole(edges[edges < 22 * NS], 20 * NS, 1.30e9)
    with pytest.raises(MeasureError):
        measure.step_pole(edges, 20 * NS, 0.0)


# PHASE NOISE

def test_phase_noise_of_a_known_current():
    # 5e11 Hz/A and 50 pA/rtHz give 25 Hz/rtHz of frequency noise: 10*log10(625 / 2e12) = -95.05 dBc/Hz
    assert measure.phase_noise_dbc(5e11, (50e-12) ** 2, 1e6) == pytest.approx(-95.051, abs=0.001)
    # twice the current noise is 6 dB more, twice the offset 6 dB less
    assert measure.phase_noise_dbc(5e11, (100e-12) ** 2, 1e6) == pytest.approx(-89.031, abs=0.001)
    assert measure.phase_noise_dbc(5e11, (50e-12) ** 2, 2e6) == pytest.approx(-101.072, abs=0.001)


def test_phase_noise_refuses_nonsense():
    for gain, density, offset in ((0.0, 1e-21, 1e6), (5e11, -1e-21, 1e6), (5e11, 1e-21, 0.0), (5e11, math.nan, 1e6)):
        with pytest.raises(MeasureError):
            measure.phase_noise_dbc(gain, density, offset)


NOISE_LOG = """\
frequency = 1.000000e+06
inoise_spectrum = 6.35e-08
onoise_spectrum = 6.35e-11
onoise.m.xvco.xmfix.msky130_fd_pr__nfet_01v8 = 3.0e-11
onoise.m.xvco.xmfix.msky130_fd_pr__nfet_01v8.1overf = 2.0e-11
onoise.m.xvco.xmfix.msky130_fd_pr__nfet_01v8.id = 2.2e-11
onoise.m.xvco.xmr1pn.msky130_fd_pr__nfet_01v8_lvt = 4.0e-11
onoise_r.xvco.xrvi.rbody = 4.0e-12
onoise_r.xvco.xrvi.rbody_thermal = 4.0e-12
onoise.m.xbias.xmref.msky130_fd_pr__pfet_01v8_lvt = 3.0e-12
"""


def test_noise_contributions_by_device():
    found = measure.noise_contributions(NOISE_LOG)
    assert found == {"m.xvco.xmfix.msky130_fd_pr__nfet_01v8": 3.0e-11,
                     "m.xvco.xmr1pn.msky130_fd_pr__nfet_01v8_lvt": 4.0e-11,
                     "r.xvco.xrvi.rbody": 4.0e-12,
                     "m.xbias.xmref.msky130_fd_pr__pfet_01v8_lvt": 3.0e-12}


def test_summed_noise_keeps_the_path_only():
    found = measure.noise_contributions(NOISE_LOG)
    path = measure.summed_noise(found, r"xmfix|xrvi|xbias", required=[r"xmfix"])
    assert path == pytest.approx(math.sqrt(3e-11 ** 2 + 4e-12 ** 2 + 3e-12 ** 2))
    assert measure.summed_noise(found, r".") == pytest.approx(math.sqrt(3e-11 ** 2 + 4e-11 ** 2 + 4e-12 ** 2 + 3e-12 ** 2))


def test_noise_refuses_a_log_without_devices_or_a_missing_one():
    with pytest.raises(MeasureError):
        measure.noise_contributions("inoise_spectrum = 1e-8\nonoise_spectrum = 1e-11\n")
    with pytest.raises(MeasureError):
        measure.noise_contributions("onoise.m.xvco.xmfix.msky130_fd_pr__nfet_01v8 = 3.0e-1x1\n")
    with pytest.raises(MeasureError):
        measure.summed_noise(measure.noise_contributions(NOISE_LOG), r"xvco", required=[r"xmtune"])


# START-UP AND HEADROOM

def test_settle_error_in_both_directions():
    assert measure.settle_error_pct(999.0, 1000.0) == pytest.approx(0.1)
    assert measure.settle_error_pct(1002.0, 1000.0) == pytest.approx(0.2)
    with pytest.raises(MeasureError):
        measure.settle_error_pct(1000.0, 0.0)
    with pytest.raises(MeasureError):
        measure.settle_error_pct(math.nan, 1000.0)


def test_headroom_is_the_least_in_the_window():
    t = np.linspace(0, 10 * NS, 101)
    vds = 0.40 - 0.1 * np.sin(2 * np.pi * t / (2 * NS))
    vdsat = np.full_like(t, 0.20)
    assert measure.headroom(t, vds, vdsat, 0.0, 10 * NS) == pytest.approx(0.10, abs=1e-3)
    assert measure.headroom(t, vdsat, vds, 0.0, 10 * NS) == pytest.approx(-0.30, abs=1e-3)
    with pytest.raises(MeasureError):
        measure.headroom(t, vds, vdsat, 11 * NS, 12 * NS)
    with pytest.raises(MeasureError):
        measure.headroom(t, vds[:-1], vdsat, 0.0, 10 * NS)


# LOCK BAND

def test_nearest_band_in_either_order():
    assert measure.nearest({12: 1.15e9, 13: 1.19e9, 14: 1.26e9}, 1.2e9) == 13
    assert measure.nearest({14: 1.26e9, 13: 1.19e9, 12: 1.15e9}, 1.2e9) == 13
    assert measure.nearest({3: 1.1e9, 4: 1.3e9}, 1.2e9) == 3


def test_nearest_refuses_nothing_or_nan():
    with pytest.raises(MeasureError):
        measure.nearest({}, 1.2e9)
    with pytest.raises(MeasureError):
        measure.nearest({1: math.nan, 2: 1.2e9}, 1.2e9)


# BENCH FILES

BENCH = Path(__file__).resolve().parent.parent / "benches"
sys.path.insert(0, str(BENCH))
import vco  # noqa: E402


def band_file(path, band, hertz_at):
    """A wrdata file of ckp and ckn whose frequency at each level of the band's staircase is hertz_at(level)."""
    step, windows = vco.plan(band)
    t = np.arange(0, windows[-1][2], step / 4)
    frequency = np.zeros_like(t)
    for level, start, stop in windows:
        frequency[(t >= start) & (t < stop)] = hertz_at(level)
    phase = np.cumsum(frequency) * (t[1] - t[0])
    plus = 0.9 + 0.4 * np.sin(2 * np.pi * phase)
    minus = 1.8 - plus
    columns = {"time": t, "v(ckp)": plus, "v(ckn)": minus, "i(vsup)": np.full_like(t, -3e-3)}
    lines = [" ".join(columns)] + [" ".join(f"{value:.12e}" for value in row) for row in zip(*columns.values())]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_band_figures_read_each_level(tmp_path):
    def hertz_at(level):
        return 400e6 * (1 + 0.4 * (level - 0.5))
    path = band_file(tmp_path / "band0.txt", 0, hertz_at)
    hertz, amperes = vco.band_figures(path, 0)
    assert sorted(hertz) == list(vco.LEVELS)
    for level in vco.LEVELS:
        assert hertz[level] == pytest.approx(hertz_at(level), rel=2e-4)
        assert amperes[level] == pytest.approx(3e-3)


def test_band_figures_refuse_a_missing_column(tmp_path):
    path = tmp_path / "band0.txt"
    path.write_text(" time v(ckp)\n 0 0.9\n 1e-9 1.2\n 2e-9 0.6\n")
    with pytest.raises(MeasureError):
        vco.band_figures(path, 0)


def test_foot_margin_is_the_worse_device(tmp_path):
    step, windows = vco.plan(15)
    stop = windows[-1][2]
    t = np.linspace(0, stop, 2001)
    extra = {}
    for name, vdsat in (("xmfix", 0.20), ("xmtune", 0.25)):
        device = "@" + vco.DEVICE.format(name)
        extra[f"{device}[vds]"] = np.full_like(t, 0.35)
        extra[f"{device}[vdsat]"] = np.full_like(t, vdsat)
    path = tmp_path / "band15.txt"
    lines = [" ".join(["time", *extra])] + [" ".join(f"{value:.9e}" for value in row) for row in zip(t, *extra.values())]
    path.write_text("\n".join(lines) + "\n")
    assert vco.foot_margin(path) == pytest.approx(0.10)
