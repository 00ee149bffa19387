import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bsc.netlist import NetlistError, ground_floating, merge_parallel, merge_units  # noqa: E402

CASE = """* extracted
.subckt cell a b c vss
X0 a b c vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=3 ps=8 w=2 l=0.5
X1 c b a vss sky130_fd_pr__nfet_01v8 ad=5 pd=10 as=1 ps=2
+ w=2 l=0.5
X2 a b c vss sky130_fd_pr__nfet_01v8 ad=0 pd=0 as=2 ps=6 w=4 l=0.5
X3 a b c vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=4 as=1 ps=4 w=2 l=0.5
X4 a vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10
Cw0 a b 1.5f
Cw1 b a 0.5f
Cw2 a c 0
.ends
"""


def devices(text):
    return {line.split()[0]: line for line in text.splitlines() if line.startswith("X")}


def test_parallel_devices_become_one_with_their_count_and_mean_junctions():
    merged = devices(merge_parallel(CASE))
    assert set(merged) == {"X0", "X2", "X3", "X4"}
    words = merged["X0"].split()
    assert words[1:5] == ["a", "b", "c", "vss"]
    assert "mult=2" in words and "m=2" in words
    # X1 runs from c to a, so its as belongs with X0's ad
    assert "ad=1" in words and "as=4" in words and "pd=3" in words and "ps=9" in words
    assert "mult" not in merged["X2"] and "mult" not in merged["X3"]
    assert merged["X4"] == "X4 a vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10"


def test_capacitors_between_the_same_nets_add_and_zero_ones_go():
    lines = [line for line in merge_parallel(CASE).splitlines() if line.startswith("C")]
    assert len(lines) == 1
    name, first, second, value = lines[0].split()
    assert {first, second} == {"a", "b"} and float(value) == pytest.approx(2e-15)


@pytest.mark.parametrize("change", [
    ("w=4 l=0.5\n", "w=4 l=0.5 m=2\n"),
    ("X3 a b c vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=4 as=1 ps=4 w=2 l=0.5", "X3 a b c vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=4 w=2 l=0.5"),
    (".ends\n", ".ends\n.ends\n"),
    ("Cw0 a b 1.5f", "Cw0 a b 1.5q"),
    ("X0 a", "+ X0 a"),
])
def test_garbled_netlists_are_refused(change):
    old, new = change
    text = ("+ w=1\n" + CASE) if old == "X0 a" else CASE.replace(old, new)
    with pytest.raises(NetlistError):
        merge_parallel(text)


def test_small_coupling_goes_to_ground_from_both_nets():
    lines = [line.split() for line in merge_parallel(CASE, ground_below=1e-15, ground="vss").splitlines() if line.startswith("C")]
    values = {tuple(sorted(words[1:3])): float(words[3]) for words in lines}
    assert values == pytest.approx({("a", "b"): 1.5e-15, ("a", "vss"): 0.5e-15, ("b", "vss"): 0.5e-15})
    assert len({words[0] for words in lines}) == len(lines)


UNITS = """* extracted
.subckt pump vdda vssa vbp g vctrl
X0 xpu5_0_d vbp vdda vdda sky130_fd_pr__pfet_01v8 ad=1 pd=4 as=1 ps=4 w=5.6 l=1.4
X1 vctrl g xpu5_0_d vdda sky130_fd_pr__pfet_01v8 ad=0.2 pd=2 as=0.4 ps=2 w=0.84 l=0.15
X2 xpu5_1_d vbp vdda vdda sky130_fd_pr__pfet_01v8 ad=3 pd=8 as=3 ps=8 w=5.6 l=1.4
X3 xpu5_1_d g vctrl vdda sky130_fd_pr__pfet_01v8 ad=0.4 pd=2 as=0.2 ps=2 w=0.84 l=0.15
X4 vctrl g vssa vssa sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=1 l=0.15
C0 xpu5_0_d vssa 2f
C1 xpu5_1_d vssa 4f
C2 xpu5_0_d vctrl 1f
C3 xpu5_0_d xpu5_1_d 0.5f
C4 vctrl vssa 10f
.ends
"""


def test_alike_units_become_one_instance_of_their_count():
    merged = merge_units(UNITS.replace("xpu5_0_d", "net_1_0").replace("xpu5_1_d", "net_2_0"))
    lines = merged.splitlines()
    assert "xunits0 g vbp vctrl vdda vssa bsc_cp_units0 m=2" in lines
    body = lines[lines.index(".subckt bsc_cp_units0 g vbp vctrl vdda vssa") + 1:]
    body = body[:body.index(".ends")]
    devices = [line.split() for line in body if line.startswith("X")]
    assert len(devices) == 2 and all("mult=2" in words for words in devices)
    source = next(words for words in devices if "w=5.6" in words)
    assert source[1:5] == ["i0", "vbp", "vdda", "vdda"] and "ad=2" in source and "pd=6" in source
    capacitors = {tuple(words[1:3]): float(words[3]) for words in (line.split() for line in body if line.startswith("C"))}
    # 2 and 4 fF to vssa, the 0.5 fF between the units to vssa from each, and 1 fF to vctrl in one unit
    assert capacitors == pytest.approx({("i0", "vssa"): 3.5e-15, ("i0", "vctrl"): 0.5e-15})
    assert "X4 vctrl g vssa vssa sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=1 l=0.15" in lines
    assert "C4 vctrl vssa 10f" in lines
    assert lines.index(".ends") < lines.index(".subckt pump vdda vssa vbp g vctrl")


def test_units_drawn_unlike_stay_flat():
    text = UNITS.replace("X3 xpu5_1_d g vctrl vdda sky130_fd_pr__pfet_01v8 ad=0.4 pd=2 as=0.2 ps=2 w=0.84",
                         "X3 xpu5_1_d g vctrl vdda sky130_fd_pr__pfet_01v8 ad=0.4 pd=2 as=0.2 ps=2 w=1.68")
    lines = merge_units(text).splitlines()
    assert not any(line.startswith("xunits") for line in lines)
    assert sum(line.startswith("Xf") for line in lines) == 4


def test_nets_without_devices_go_to_ground():
    text = ".subckt a x vssa\nX0 x x vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=1\nC0 x net_9 1f\nC1 net_9 vssa 2f\n.ends\n"
    lines = ground_floating(text).splitlines()
    assert "C0 x vssa 1f" in lines and not any(line.startswith("C1") for line in lines)


def test_a_unit_device_keeps_its_own_fingers():
    text = UNITS.replace("xpu5_0_d", "net_1_0").replace("xpu5_1_d", "net_2_0")
    text = text.replace("w=5.6 l=1.4\n", "w=2.8 l=1.4 mult=2 m=2\n")
    lines = merge_units(text).splitlines()
    source = next(line.split() for line in lines if line.startswith("X") and "w=2.8" in line)
    assert "m=2" in source and "mult=4" in source
    with pytest.raises(NetlistError):
        merge_units(text.replace("mult=2 m=2", "mult=1 m=2", 1))
