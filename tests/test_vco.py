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


def write_run(folder, name, segments, hertz_at, step=20e-12):
    """A wrdata file of ckp and ckn whose frequency in each segment is hertz_at(band, level), and its windows."""
    t = np.arange(0, segments[-1].stop, step)
    frequency = np.zeros_like(t)
    for segment in segments:
        frequency[(t >= segment.start) & (t < segment.stop)] = hertz_at(segment.band, segment.level)
    phase = np.cumsum(frequency) * step
    plus = 0.9 + 0.4 * np.sin(2 * np.pi * phase)
    columns = {"time": t, "v(ckp)": plus, "v(ckn)": 1.8 - plus}
    lines = [" ".join(columns)] + [" ".join(f"{value:.12e}" for value in row) for row in zip(*columns.values())]
    (folder / f"{name}.txt").write_text("\n".join(lines) + "\n")
    vco.write_windows(folder, [(name, segments, step)])


def hertz_at(band, level):
    return 400e6 * 1.09 ** band * (1 + 0.4 * (level - 0.5))


def test_schedule_settles_by_the_kind_of_change():
    visits = [(3, 0.55), (4, 0.55), (3, 0.65), (4, 0.65)]
    segments = vco.schedule(visits, lambda band, level: 2e9, 12 * NS, 7 * NS, 4)
    settles = [segment.measure - segment.start for segment in segments]
    assert settles == pytest.approx([12 * NS, vco.SWITCH, 7 * NS, vco.SWITCH])
    for segment in segments:
        assert segment.stop - segment.measure == pytest.approx(2.5 * NS)
    assert all(a.stop == b.start for a, b in zip(segments, segments[1:]))
    slow = vco.schedule([(0, 0.5), (1, 0.5)], lambda band, level: 0.5e9, 12 * NS, 7 * NS, 4)
    assert slow[1].measure - slow[1].start == pytest.approx(vco.SWITCH_CYCLES / 0.5e9)
    with pytest.raises(MeasureError):
        vco.schedule(visits, lambda band, level: 0.0, 12 * NS, 7 * NS, 4)


def test_cover_runs_read_every_band_at_both_ends_once():
    runs = vco.cover_runs(400e6, 1500e6)
    keys = [(segment.band, segment.level) for _, segments, _ in runs for segment in segments]
    assert sorted(keys) == sorted((band, level) for band in vco.BANDS for level in vco.ENDS)
    for _, segments, step in runs:
        fastest = max(vco.plan_hertz(segment.band, segment.level, 400e6, 1500e6) for segment in segments)
        assert step == pytest.approx(1 / (vco.STEPS_PER_CYCLE * fastest))


def test_plan_passes_through_the_probed_bands():
    assert vco.plan_hertz(0, vco.PROBE_LEVEL, 400e6, 1500e6) == pytest.approx(400e6)
    assert vco.plan_hertz(15, vco.PROBE_LEVEL, 400e6, 1500e6) == pytest.approx(1500e6)
    assert vco.plan_hertz(15, vco.PROBE_LEVEL + 0.5, 400e6, 1500e6) == pytest.approx(1500e6 * (1 + 0.5 * vco.PLAN_SLOPE))


def test_gain_runs_skip_the_first_pass_and_keep_the_band_order():
    ends = {(band, level): hertz_at(band, level) for band in vco.BANDS for level in vco.ENDS}
    for name, measured, step, segments in vco.gain_runs(ends, 9 * NS):
        group = next(group for group in vco.GAIN_GROUPS if name == f"gain_{group[0]}")
        assert [segment.band for segment in segments] == list(group) * (len(vco.GAIN_LEVELS) + 1)
        assert measured == segments[len(group):]
        assert [segment.level for segment in measured[::len(group)]] == list(vco.GAIN_LEVELS)
        for segment in measured:
            cycles = hertz_at(segment.band, segment.level) * (segment.stop - segment.measure)
            assert cycles == pytest.approx(vco.GAIN_CYCLES + 1)
            level_changed = segment.band == group[0] and segment is not measured[0]
            assert segment.measure - segment.start == pytest.approx(9 * NS if level_changed else max(
                vco.SWITCH, vco.SWITCH_CYCLES / vco.interpolated(ends, segment.band, segment.level)))


def test_interpolated_is_the_straight_line():
    ends = {(2, 0.5): 500e6, (2, 1.2): 640e6}
    assert vco.interpolated(ends, 2, 0.85) == pytest.approx(570e6)
    assert vco.interpolated(ends, 2, 0.5) == pytest.approx(500e6)
    with pytest.raises(KeyError):
        vco.interpolated(ends, 3, 0.85)


def test_gain_wait_follows_the_pole():
    assert vco.gain_wait(2 * NS, 0.05) == pytest.approx(2 * NS * math.log(0.05 / vco.RESIDUAL))
    assert vco.gain_wait(4 * NS, 0.05) == pytest.approx(2 * vco.gain_wait(2 * NS, 0.05))
    assert vco.gain_wait(0.01 * NS, 0.05) == vco.WAIT_LEAST
    for tau, largest in ((0.0, 0.05), (2 * NS, 0.0), (-NS, 0.05)):
        with pytest.raises(MeasureError):
            vco.gain_wait(tau, largest)


def test_staircase_holds_each_value_over_its_segment():
    segments = vco.schedule([(1, 0.55), (2, 0.55), (1, 0.65)], lambda band, level: 1e9, 10 * NS, 5 * NS, 4)
    levels = vco.staircase(segments, lambda segment: segment.level).split()
    times, values = [float(x) for x in levels[0::2]], [float(x) for x in levels[1::2]]
    assert values == [0.55, 0.55, 0.65, 0.65]
    assert times[1] == pytest.approx(segments[2].start)
    assert times[2] == pytest.approx(segments[2].start + vco.RAMP)
    assert times[-1] == pytest.approx(segments[-1].stop)

    class Setting:
        vdd = 1.8
    bit0 = [float(x) for x in vco.staircase(segments, vco.band_input(Setting, 0)).split()[1::2]]
    assert bit0 == [0.0, 0.0, 1.8, 1.8, 0.0, 0.0]


def test_frequencies_read_each_window(tmp_path):
    segments = vco.schedule([(band, level) for level in (0.5, 1.2) for band in (12, 13)], lambda band, level: 0.8e9,
                            12 * NS, 8 * NS, vco.CYCLES)
    write_run(tmp_path, "cover_a", segments, hertz_at)
    low = vco.schedule([(band, 0.55) for band in (0, 1)], lambda band, level: 0.3e9, 12 * NS, 8 * NS, vco.CYCLES)
    write_run(tmp_path, "gain_a", low, hertz_at)
    found = vco.frequencies(tmp_path, "cover_")
    assert sorted(found) == [(12, 0.5), (12, 1.2), (13, 0.5), (13, 1.2)]
    for key, value in found.items():
        assert value == pytest.approx(hertz_at(*key), rel=2e-4)
    assert sorted(vco.frequencies(tmp_path)) == sorted([*found, (0, 0.55), (1, 0.55)])


def test_frequencies_refuse_missing_or_short_input(tmp_path):
    with pytest.raises(MeasureError):
        vco.frequencies(tmp_path)
    segments = vco.schedule([(0, 0.5), (1, 0.5)], lambda band, level: 0.3e9, 12 * NS, 8 * NS, vco.CYCLES)
    write_run(tmp_path, "cover_a", segments, hertz_at)
    with pytest.raises(MeasureError):
        vco.frequencies(tmp_path, "gain_")
    (tmp_path / "cover_a.txt").write_text(" time v(ckp)\n 0 0.9\n 1e-9 1.2\n 2e-9 0.6\n")
    with pytest.raises(MeasureError):
        vco.frequencies(tmp_path)
    write_run(tmp_path, "cover_a", segments, lambda band, level: 0.05e9)
    with pytest.raises(MeasureError):
        vco.frequencies(tmp_path)
    (tmp_path / "cover_a.txt").unlink()
    with pytest.raises(MeasureError):
        vco.frequencies(tmp_path)


def test_frequencies_refuse_a_point_read_twice(tmp_path):
    segments = vco.schedule([(0, 0.5), (1, 0.5)], lambda band, level: 0.3e9, 12 * NS, 8 * NS, vco.CYCLES)
    write_run(tmp_path, "cover_a", segments, hertz_at)
    write_run(tmp_path, "cover_b", segments, hertz_at)
    with pytest.raises(MeasureError):
        vco.frequencies(tmp_path)


def test_frequencies_refuse_a_garbled_window_file(tmp_path):
    (tmp_path / vco.WINDOWS).write_text('{"cover_a.txt": [[0, 0.5, 1e-9]]}\n')
    with pytest.raises(MeasureError):
        vco.frequencies(tmp_path)
    (tmp_path / vco.WINDOWS).write_text('{"cover_a.txt": [[0, 0.5, 1e-9, 9e-9]')
    with pytest.raises(MeasureError):
        vco.frequencies(tmp_path)


def test_lock_band_reads_the_middle_of_the_range():
    # The middle of band 11 is 1200 MHz; its 0.5 V end alone would pick band 12, its 1.2 V end band 10.
    ends = {(band, level): 100e6 * band + (220e6 if level == 1.2 else -20e6) for band in vco.BANDS for level in vco.ENDS}
    assert vco.lock_band(ends) == 11
    assert vco.lock_band(dict(reversed(list(ends.items())))) == 11
    del ends[(7, 1.2)]
    with pytest.raises(KeyError):
        vco.lock_band(ends)


def test_foot_margin_is_the_worse_device(tmp_path):
    t = np.linspace(0, 40 * NS, 2001)
    extra = {}
    for name, vdsat in (("xmfix", 0.20), ("xmtune", 0.25)):
        device = "@" + vco.DEVICE.format(name)
        extra[f"{device}[vds]"] = np.full_like(t, 0.35) - 0.1 * (t > 30 * NS)
        extra[f"{device}[vdsat]"] = np.full_like(t, vdsat)
    path = tmp_path / "cover.txt"
    lines = [" ".join(["time", *extra])] + [" ".join(f"{value:.9e}" for value in row) for row in zip(t, *extra.values())]
    path.write_text("\n".join(lines) + "\n")
    assert vco.foot_margin(path, 10 * NS, 20 * NS) == pytest.approx(0.10)
    assert vco.foot_margin(path, 10 * NS, 40 * NS) == pytest.approx(0.0)
    path.write_text("\n".join(line.rsplit(" ", 1)[0] for line in lines) + "\n")
    with pytest.raises(MeasureError):
        vco.foot_margin(path, 10 * NS, 20 * NS)
