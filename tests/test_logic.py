import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bsc import logic  # noqa: E402
from bsc.measure import MeasureError  # noqa: E402

LOG = """calibration 1: band 12, c_lo 60, c_hi 74, code 27, repeats 0, cal_fail 0, band_fail 0
lock_us = 8.880
case lock_n24: pass
case lock_n12: fail
"""


# CASE RESULTS

def test_case_result_reads_pass_and_fail():
    assert logic.case_result(LOG, "lock_n24") is True
    assert logic.case_result(LOG, "lock_n12") is False


@pytest.mark.parametrize("text", [
    "",  # missing
    "case lock_n24: pass\ncase lock_n24: pass\n",  # twice
    "case lock_n24: passed\n",  # garbled
    "case lock_n24 pass\n",  # no colon
])
def test_case_result_refuses_bad_logs(text):
    with pytest.raises(MeasureError):
        logic.case_result(text, "lock_n24")


def test_case_result_matches_the_whole_name():
    with pytest.raises(MeasureError):
        logic.case_result("case lock_n240: pass\n", "lock_n24")


# FIGURES

def test_figure_reads_its_own_line():
    assert logic.figure(LOG, "lock_us") == pytest.approx(8.88)
    assert logic.figure("a = 1\nab = 2\n", "ab") == 2.0


@pytest.mark.parametrize("text", ["", "lock_us = 1\nlock_us = 2\n", "lock_us = x\n", "lock_us = nan\n"])
def test_figure_refuses_bad_logs(text):
    with pytest.raises(MeasureError):
        logic.figure(text, "lock_us")


def test_finished_needs_the_whole_line():
    assert logic.finished("x\nreset test finished\n", "reset test finished")
    assert not logic.finished("reset test finished early\n", "reset test finished")
    assert not logic.finished("", "reset test finished")
