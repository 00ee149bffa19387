import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bsc.measure import MeasureError  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import cp  # noqa: E402

PS = 1e-12
NS = 1e-9


def write_run(path, net, up, down, column="i(vmeter)"):
    """A pump current of one rectangular pulse a cycle: net charge in the equal cycles, up or dn alone for the leads."""
    edges = cp.reference_edges()
    time = np.arange(0.0, edges[-1] + cp.PERIOD, 10 * PS)
    current = np.zeros_like(time)
    leads = [0.0] * cp.SETTLE_CYCLES + list(cp.LEADS)
    for edge, lead in zip(edges, leads):
        charge = net + (up * lead if lead > 0 else down * lead)
        window = (time >= edge + 2 * NS) & (time < edge + 3 * NS)
        current[window] = charge / NS
    lines = [f"time {column}"] + [f"{t:.6e} {i:.6e}" for t, i in zip(time, current)]
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("net", [0.8e-15, -2.4e-15])
def test_case_offset_of_a_known_charge(tmp_path, net):
    up, down = 20e-6, 25e-6
    offset, measured_up, measured_down, equal, drift = cp.case_offset(write_run(tmp_path / "case.txt", net, up, down))
    assert measured_up == pytest.approx(up, rel=3e-2)
    assert measured_down == pytest.approx(down, rel=3e-2)
    assert equal == pytest.approx(net, rel=3e-2)
    assert abs(drift) < 1e-3 * abs(net)
    assert offset == pytest.approx(net / ((up + down) / 2), rel=5e-2)


def test_case_offset_refuses_a_missing_column_or_file(tmp_path):
    with pytest.raises(MeasureError):
        cp.case_offset(write_run(tmp_path / "case.txt", 1e-15, 20e-6, 20e-6, column="v(vctrl)"))
    with pytest.raises(MeasureError):
        cp.case_offset(tmp_path / "missing.txt")


def test_phases_lead_in_turn_and_end_together():
    text = cp.phase_pulses("up", 400 * PS, 1e-6, "0", "1")
    points = [(float(time.rstrip("n")) * NS, level) for time, level in zip(text[4:-1].split()[::2], text[4:-1].split()[1::2])]
    rises = [time for (time, level), (_, before) in zip(points[1:], points[:-1]) if level == "1" and before == "0"]
    edges = cp.reference_edges()
    assert len(rises) == len(edges)
    starts = np.array(rises) - cp.EDGE / 2
    expected = edges - np.array([0.0] * cp.SETTLE_CYCLES + [max(lead, 0.0) for lead in cp.LEADS])
    assert starts == pytest.approx(expected, abs=1e-15)


def test_deck_refuses_an_unknown_corner():
    class Setting:
        corner, vdd = "nokit_corner", 1.8

        def includes(self):
            return ""

    with pytest.raises(ValueError):
        cp.deck(Setting())
