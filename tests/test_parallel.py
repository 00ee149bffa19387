import importlib.util
import multiprocessing
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from bsc import fits, model  # noqa: E402

specification = importlib.util.spec_from_file_location("loop", ROOT / "benches" / "loop.py")
loop = importlib.util.module_from_spec(specification)
specification.loader.exec_module(loop)

BUSY = "import time\nend = time.process_time() + {seconds}\nwhile time.process_time() < end:\n    pass\n"


def burn(seconds):
    subprocess.run([sys.executable, "-c", BUSY.format(seconds=seconds)], check=True)
    return seconds


# FAKE BLOCK FITS

class Setting:
    def __init__(self, folder, pole_hz):
        self.folder, self.vdd, self.pole_hz = Path(folder), 1.8, pole_hz

    def includes(self):
        return ""


def ring_law(band, volts):
    return 300e6 * 1.09 ** band * (0.7 + 0.4 * volts)


def fake_tuning_pole(setting):
    burn(0.2)
    return {"vco_pole_hz": setting.pole_hz, "div2_delay_s": 40e-12}


def fake_group_run(setting, number, deck, segments):
    with open(setting.folder / "runs.txt", "a") as runs:
        runs.write(f"{number}\n")
    measured = {}
    for band, volts, *_ in segments:
        measured.setdefault(band, {})[volts] = ring_law(band, volts)
    return measured


def fake_divider_limit(setting, volts, hertz):
    assert hertz.shape == (fits.BANDS, len(volts))
    return {"div_delay_s": 300e-12, "div_fmax_hz": float(hertz[-1, -1])}, [(hertz[-1, -1], True)]


def fake_detector(setting):
    burn(0.3)
    return {"pfd_delay_s": 150e-12, "pfd_reset_s": 450e-12, "cp_unit_up_a": 2.5e-6, "cp_unit_dn_a": 2.4e-6}


def fake_loop_filter(setting):
    return {"lf_r2_ohm": 12e3, "preset_r_ohm": 5e3}, {"preset_rms_v": 2e-3, "preset_tau_s": 50e-9}


def broken_detector(setting):
    raise fits.FitError("no up edge after 45.0 ns")


@pytest.fixture
def pool():
    workers = ProcessPoolExecutor(2, mp_context=multiprocessing.get_context("fork"))
    yield workers
    workers.shutdown(cancel_futures=True)


@pytest.fixture
def fakes(monkeypatch):
    monkeypatch.setattr(fits, "tuning_pole", fake_tuning_pole)
    monkeypatch.setattr(fits, "group_run", fake_group_run)
    monkeypatch.setattr(fits, "divider_limit", fake_divider_limit)
    monkeypatch.setattr(fits, "detector", fake_detector)
    monkeypatch.setattr(fits, "loop_filter", fake_loop_filter)


# MODEL BENCH WORKERS

def test_timed_counts_the_workers_children(pool):
    result, seconds = pool.submit(model.timed, burn, 0.4).result()
    assert result == 0.4
    assert 0.35 < seconds < 2.0


def test_fit_blocks_joins_every_fit_with_its_cpu(pool, fakes, tmp_path):
    # A 200 MHz pole settles in 2.4 ns, inside every settling time that the plan gives group 0.
    params, notes, cpu = model.fit_blocks(Setting(tmp_path, 200e6), pool)
    assert (tmp_path / "runs.txt").read_text().split() == ["0", "1", "2", "3"]
    assert list(cpu) == ["pole", "ring_group0", "ring_group1", "ring_group2", "ring_group3", "divider", "detector",
                         "filter"]
    assert cpu["pole"] > 0.15 and cpu["detector"] > 0.25
    assert params["vco_pole_hz"] == 200e6
    assert params["vco_volts_2"] == 0.70
    assert params["vco_hz_15_2"] == pytest.approx(ring_law(15, 0.70))
    assert params["vco_hz_7_2"] == pytest.approx(ring_law(7, 0.70))
    assert params["div_fmax_hz"] == params["vco_hz_15_7"]
    assert params["cp_unit_dn_a"] == 2.4e-6 and params["lf_r2_ohm"] == 12e3
    assert notes == {"preset_rms_mv": pytest.approx(2.0), "preset_tau_ns": pytest.approx(50.0), "limit_levels_tried": 1}


def test_a_slow_pole_runs_group_0_again(pool, fakes, tmp_path):
    # A 20 MHz pole needs 24 ns to settle, longer than the plan's two cycles of band 0.
    model.fit_blocks(Setting(tmp_path, 20e6), pool)
    assert (tmp_path / "runs.txt").read_text().split() == ["0", "0", "1", "2", "3"]


def test_fit_blocks_passes_a_workers_failure_on(pool, fakes, monkeypatch, tmp_path):
    monkeypatch.setattr(fits, "detector", broken_detector)
    with pytest.raises(fits.FitError, match="no up edge"):
        model.fit_blocks(Setting(tmp_path, 200e6), pool)


# LOOP BENCH SIDE RUN

def test_children_seconds_count_a_finished_child():
    begin = loop.children_seconds()
    burn(0.3)
    assert 0.25 < loop.children_seconds() - begin < 2.0


def test_children_seconds_leave_out_a_running_child():
    child = subprocess.Popen([sys.executable, "-c", BUSY.format(seconds=0.3)])
    begin = loop.children_seconds()
    time.sleep(0.1)
    during = loop.children_seconds() - begin
    child.wait()
    assert during == 0.0
