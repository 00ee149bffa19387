import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bsc.measure import MeasureError  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import cp  # noqa: E402
from bsc.spice import METER_COULOMBS_PER_VOLT as METER  # noqa: E402

PS = 1e-12
NS = 1e-9


def write_run(path, net, up, down, column="v(qmeter)"):
    """The meter's running charge for a pump current of one rectangular pulse a cycle: net charge in the equal
    cycles, up or dn alone for the leads."""
    edges = cp.reference_edges()
    time = np.arange(0.0, edges[-1] + cp.PERIOD, 10 * PS)
    current = np.zeros_like(time)
    leads = cp.cycle_leads()
    for edge, lead in zip(edges, leads):
        charge = net + (up * lead if lead > 0 else down * lead)
        window = (time >= edge + 2 * NS) & (time < edge + 3 * NS)
        current[window] = charge / NS
    meter = np.concatenate([[0.0], np.cumsum(current[1:] * np.diff(time))]) / METER
    lines = [f"time {column}"] + [f"{t:.6e} {q:.10e}" for t, q in zip(time, meter)]
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("net", [0.8e-15, -2.4e-15])
def test_case_offset_of_a_known_charge(tmp_path, net):
    up, down = 20e-6, 25e-6
    path = write_checked_run(tmp_path / "case.txt", net, up, down, 400 * PS)
    offset, measured_up, measured_down, equal, drift, ontimes, problems = cp.case_offset(path, 8, 400 * PS, 1.8)
    assert problems == []
    assert measured_up == pytest.approx(up, rel=3e-2)
    assert measured_down == pytest.approx(down, rel=3e-2)
    assert equal == pytest.approx(net, rel=3e-2)
    assert abs(drift) < 2e-2 * abs(net)
    assert set(ontimes) == {"3"}
    assert ontimes["3"] == pytest.approx((400 * PS, 400 * PS), abs=15 * PS)
    assert offset == pytest.approx(net / ((up + down) / 2), rel=5e-2)


def test_case_offset_refuses_a_missing_column_or_file(tmp_path):
    with pytest.raises(MeasureError):
        cp.case_offset(write_run(tmp_path / "case.txt", 1e-15, 20e-6, 20e-6, column="v(vctrl)"), 8, 400 * PS, 1.8)
    with pytest.raises(MeasureError):
        cp.case_offset(write_run(tmp_path / "bare.txt", 1e-15, 20e-6, 20e-6), 8, 400 * PS, 1.8)
    with pytest.raises(MeasureError):
        cp.case_offset(tmp_path / "missing.txt", 8, 400 * PS, 1.8)


def test_phases_lead_in_turn_and_end_together():
    text = cp.phase_pulses("up", 400 * PS, 1e-6, "0", "1")
    points = [(float(time.rstrip("n")) * NS, level) for time, level in zip(text[4:-1].split()[::2], text[4:-1].split()[1::2])]
    rises = [time for (time, level), (_, before) in zip(points[1:], points[:-1]) if level == "1" and before == "0"]
    edges = cp.reference_edges()
    assert len(rises) == len(edges)
    starts = np.array(rises) - cp.EDGE / 2
    expected = edges - np.array([max(lead, 0.0) for lead in cp.cycle_leads()])
    assert starts == pytest.approx(expected, abs=1e-15)


def test_deck_refuses_an_unknown_corner():
    class Setting:
        corner, vdd = "nokit_corner", 1.8

        def includes(self):
            return ""

    with pytest.raises(ValueError):
        cp.deck(Setting(), [(8, 0.5)])


def write_checked_run(path, net, up, down, gate_width):
    """As write_run, with the switch gates pulsing for gate_width in every cycle."""
    write_run(path, net, up, down)
    lines = path.read_text().splitlines()
    edges = cp.reference_edges()
    rows = [lines[0] + " " + " ".join(cp.gate_probes())]
    for line in lines[1:]:
        time = float(line.split()[0])
        on = any(edge <= time < edge + gate_width for edge in edges)
        rows.append(line + f" {0.0 if on else 1.8:.3f} {1.8 if on else 0.0:.3f}" * len(cp.GATES))
    path.write_text("\n".join(rows) + "\n")
    return path


def test_a_pump_at_its_current_with_its_switches_pulsing_passes(tmp_path):
    path = write_checked_run(tmp_path / "case.txt", 0.5e-15, 20e-6, 20e-6, 400 * PS)
    offset, *_, problems = cp.case_offset(path, 8, 400 * PS, 1.8)
    assert offset == pytest.approx(25 * PS, rel=5e-2)
    assert problems == []


@pytest.mark.parametrize("current, gate_width", [(5e-6, 400 * PS), (20e-6, 100 * PS), (20e-6, 0.0)])
def test_a_pump_that_does_not_pump_fails(tmp_path, current, gate_width):
    path = write_checked_run(tmp_path / "case.txt", 0.5e-15, current, current, gate_width)
    *_, problems = cp.case_offset(path, 8, 400 * PS, 1.8)
    assert len(problems) == 1


def test_ontimes_report_the_largest_difference(capsys):
    even = {segment: [(400 * PS, 400 * PS)] for segment in cp.GATES}
    cp.report_ontimes(even | {"3": [(400 * PS, 390 * PS), (380 * PS, 410 * PS), (400 * PS, 400 * PS)]})
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["ontime_up_3_ps"]) == pytest.approx(380)
    assert float(printed["ontime_dn_3_ps"]) == pytest.approx(410)
    assert float(printed["ontime_diff_ps"]) == pytest.approx(30)
    with pytest.raises(MeasureError):
        cp.report_ontimes(even | {"3": []})
    with pytest.raises(MeasureError):
        cp.report_ontimes({"other": [(400 * PS, 400 * PS)]})


def test_static_errors_read_the_largest_departure(tmp_path):
    volts = np.arange(0.5, 1.2001, 0.05)
    for code, shift in zip(cp.CODES, (1e-3, -3e-3)):
        rows = ["v(vctrl) v(xcp.rep) v(xcp.dump)"] + [f"{v:.4f} {v + shift:.6f} {v - shift / 2:.6f}" for v in volts]
        (tmp_path / f"static_code{code}.txt").write_text("\n".join(rows) + "\n")
    replica, dump = cp.static_errors(tmp_path)
    assert replica == pytest.approx(3e-3, rel=1e-3)
    assert dump == pytest.approx(1.5e-3, rel=1e-3)
    (tmp_path / "static_code63.txt").write_text("v(vctrl) v(xcp.rep)\n0.5 0.5\n1.2 1.2\n")
    with pytest.raises(MeasureError):
        cp.static_errors(tmp_path)


def test_dump_sweep_shifts_the_amplifier_before_its_transient():
    import spo_dump
    deck = "title\n.control\nsave v(qmeter)\nalter vcode0 dc=1.8\ntran 2p 1u\nwrdata c63_850mv.txt v(qmeter)\n.endc\n.end\n"
    text = spo_dump.shifted(deck, 3e-3, "dump_plus", spo_dump.SCHEMATIC_DEVICES)
    lines = text.splitlines()
    shifts = [number for number, line in enumerate(lines) if "[delvto]=0.003" in line]
    assert len(shifts) == len(spo_dump.SCHEMATIC_DEVICES)
    assert max(shifts) < lines.index("alter vcode0 dc=1.8") < lines.index("tran 2p 1u")
    assert "wrdata dump_plus.txt v(qmeter)" in lines and "c63_850mv.txt" not in text
    assert "save v(qmeter) v(xcp.dump) v(vctrl)" in lines


EXTRACTED_AMP = """.subckt bsc_cp vdda vssa vctrl
X7 xdumpamp_left dump xdumpamp_tail_n vssa sky130_fd_pr__nfet_01v8_lvt ad=1 pd=4 as=1 ps=4 w=8 l=1 mult=2 m=2
X8 xdumpamp_right vctrl xdumpamp_tail_n vssa sky130_fd_pr__nfet_01v8_lvt ad=1 pd=4 as=1 ps=4 w=8 l=1
X9 xdumpamp_tail_p dump xdumpamp_ndiode_p vdda sky130_fd_pr__pfet_01v8_lvt ad=1 pd=4 as=1 ps=4 w=10 l=1.5
X10 xamp_left rep xamp_tail_n vssa sky130_fd_pr__nfet_01v8_lvt ad=1 pd=4 as=1 ps=4 w=8 l=1
.ends
"""


def test_dump_pair_is_found_by_its_nets_in_an_extraction(tmp_path):
    import spo_dump
    (tmp_path / "pump.spice").write_text(EXTRACTED_AMP)
    (tmp_path / "cells.spice").write_text(f".include {tmp_path / 'pump.spice'}\n")
    assert spo_dump.pair_devices(tmp_path / "cells.spice") == (
        "xcp.x7.msky130_fd_pr__nfet_01v8_lvt", "xcp.x9.msky130_fd_pr__pfet_01v8_lvt")
    (tmp_path / "pump.spice").write_text(EXTRACTED_AMP.replace("X9 xdumpamp_tail_p dump", "X9 xdumpamp_tail_p rep"))
    with pytest.raises(MeasureError):
        spo_dump.pair_devices(tmp_path / "cells.spice")
