import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import prescaler  # noqa: E402


def ring(band):
    """A ring 12% faster a band from 400 MHz at band 0."""
    return 400e6 * 1.12 ** band


def test_search_keeps_the_fastest_band_at_or_below_n_times_the_reference():
    band, tried = prescaler.search_bands(ring, 12)
    assert band == 3  # 562 MHz; band 4 runs at 629 MHz
    assert [trial for trial, _ in tried] == [8, 4, 2, 3]
    assert prescaler.search_bands(ring, 24)[0] == 9  # 1109 MHz; band 10 runs at 1242 MHz


def test_search_at_either_end():
    assert prescaler.search_bands(lambda band: 2e9, 12) == (0, [(8, 2e9), (4, 2e9), (2, 2e9), (1, 2e9)])
    assert prescaler.search_bands(lambda band: 3e8, 12)[0] == 15


def test_frame_errors_judge_the_whole_frames_after_the_first():
    assert prescaler.frame_errors([7, 12, 12], 12) == 0
    assert prescaler.frame_errors([7, 12, 9], 12) == 1
    assert prescaler.frame_errors([7, 9, 12], 12) == 1
    assert prescaler.frame_errors([7, 6, 6, 12], 12) == 2
    assert prescaler.frame_errors([7, 12, 12, 9], 12) == 0  # beyond the judged frames
    assert prescaler.frame_errors([13, 13, 13], 12) == 2


def test_missing_frames_count_as_errors():
    assert prescaler.frame_errors([7, 12], 12) == 1
    assert prescaler.frame_errors([7], 12) == 2
    assert prescaler.frame_errors([], 12) == 2


def test_ratio_lines():
    lines = "\n".join(prescaler.ratio_lines(13, 1.8))
    assert "vm0 m0_source 0 pwl(0.000000e+00 1.8)" in lines
    assert "vm2 m2_source 0 pwl(0.000000e+00 0)" in lines
    assert "vs0 s0_source 0 pwl(0.000000e+00 1.8)" in lines
    with pytest.raises(ValueError):
        prescaler.ratio_lines(11, 1.8)
