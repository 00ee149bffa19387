import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bsc.measure import MeasureError  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import amp  # noqa: E402

UA = 1e-6


def sweep_lines(offset, gm, commons, step, span, supply=25 * UA, bias=10 * UA):
    """wrdata lines of a transconductor with a known offset and gm, one block a common mode."""
    lines = [" v-sweep v(inp) v(inn) i(vout) i(vdda_amp) i(vib)"]
    count = round(span / step)
    for common in commons:
        for index in range(-count, count + 1):
            difference = index * step
            current = gm * (difference - offset)
            lines.append(f" {difference:.6e} {common + difference:.6e} {common:.6e} {current:.6e} {-supply:.6e} {bias:.6e}")
    return "\n".join(lines) + "\n"


def write_case(folder, offsets, gm, supply=25 * UA):
    commons = [0.5, 0.85, 1.2]
    for number, offset in enumerate(offsets):
        (folder / f"fine{number}.txt").write_text(sweep_lines(offset, gm, commons, 1e-3, 20e-3, supply))
        (folder / f"wide{number}.txt").write_text(sweep_lines(offset, gm, commons, amp.WIDE, amp.WIDE, supply))


def test_offset_gm_and_range_of_a_known_line(tmp_path):
    write_case(tmp_path, [-0.7e-3, 0.25e-3, 1.3e-3], 80e-6)
    result = amp.figures(tmp_path)
    assert result["offset"][0.45, 850] == pytest.approx(-0.7e-3, abs=1e-6)
    assert result["offset"][0.8, 1200] == pytest.approx(1.3e-3, abs=1e-6)
    assert result["gm"][0.6, 500] == pytest.approx(80e-6, rel=1e-6)
    assert result["source"][0.6, 500] == pytest.approx(80e-6 * (amp.WIDE - 0.25e-3), rel=1e-6)
    assert result["sink"][0.6, 500] == pytest.approx(-80e-6 * (amp.WIDE + 0.25e-3), rel=1e-6)
    assert min(result["supply"]) == pytest.approx(25 * UA)
    assert min(result["bias"]) == pytest.approx(10 * UA)


def test_sign_follows_the_output_current():
    points = [(-2e-3, 1e-7, 0, 0), (0.0, -1e-7, 0, 0), (2e-3, -3e-7, 0, 0)]
    offset, gm = amp.zero_crossing(points)
    assert offset == pytest.approx(-1e-3)
    assert gm == pytest.approx(-1e-4)


def test_no_crossing_fails(tmp_path):
    write_case(tmp_path, [30e-3, 0.0, 0.0], 80e-6)
    with pytest.raises(MeasureError, match="does not cross zero"):
        amp.figures(tmp_path)


def test_garbled_or_missing_files_fail(tmp_path):
    write_case(tmp_path, [0.0, 0.0, 0.0], 80e-6)
    (tmp_path / "fine1.txt").write_text(" v-sweep v(inp) v(inn) i(vout)\n 0 0.5 0.5 1e-9\n")
    with pytest.raises(MeasureError, match="unexpected line"):
        amp.figures(tmp_path)
    (tmp_path / "fine1.txt").unlink()
    with pytest.raises(OSError):
        amp.figures(tmp_path)
    (tmp_path / "fine1.txt").write_text(" v-sweep v(inp) v(inn) i(vout) i(vdda_amp) i(vib)\n")
    with pytest.raises(MeasureError, match="no data"):
        amp.figures(tmp_path)
