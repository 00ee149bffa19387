import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
from bsc.netlist import NetlistError  # noqa: E402
import wiring  # noqa: E402

CASE = """.subckt bsc_cp vdda vssa vctrl
X0 vctrl pg_out5 xpu5_0_a vdda sky130_fd_pr__pfet_01v8 ad=1 pd=4 as=1 ps=4 w=0.84 l=0.15
C0 vctrl vssa 20f
C1 vctrl dump 5f
C2 pg_out5 vssa 12f
C3 pg_out5 pg_dump4 0.5f
C4 pg_out5 px_d25 2f
C5 xpu5_0_a vssa 1.5f
C6 ng_dump0 vssa 31f
C7 code4 code5 3f
.ends
"""


def test_wire_of_each_net_adds_ground_and_coupling():
    result = wiring.figures(CASE)
    assert result["vctrl_fF"] == pytest.approx(25)
    assert result["pg_out5_fF"] == pytest.approx(14.5)
    assert result["phase_fF"] == pytest.approx(31)
    assert result["inner_fF"] == pytest.approx(1.5)
    assert result["wiring_fF"] == pytest.approx(75)
    # px_d25 belongs to segment 5 like pg_out5, so only the 0.5 fF to pg_dump4 lies between segments
    assert result["between_segments_fF"] == pytest.approx(0.5)
    assert result["between_segments_static_fF"] == pytest.approx(3)


def test_an_extraction_without_capacitors_or_units_is_refused():
    with pytest.raises(NetlistError):
        wiring.figures(".subckt a b\n.ends\n")
    with pytest.raises(NetlistError):
        wiring.figures(CASE.replace("xpu5_0_a", "vdda"))


def test_an_inner_net_with_magic_s_name_takes_its_unit_s_segment():
    text = CASE.replace("C6 ng_dump0 vssa 31f", "C6 ng_dump0 vssa 31f\nX1 net_4_2 pg_out3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15\n"
                        "C8 net_4_2 vssa 3f\nC9 net_4_2 pg_out5 0.8f\nC10 net_7_7 vssa 9f")
    result = wiring.figures(text)
    assert result["inner_fF"] == pytest.approx(3.8)
    assert result["between_segments_fF"] == pytest.approx(0.8)
