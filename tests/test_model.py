import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from bsc import fits, model, spice  # noqa: E402
from bsc.model import ModelError  # noqa: E402

CASES = ROOT / "tests" / "cases"
FIRST_CUT = {"lf_r2_ohm": 12e3, "lf_c2_f": 45e-12, "lf_c1_f": 1.0e-12, "lf_r3_ohm": 6e3, "lf_c3_f": 0.6e-12}
# R3 and C3 this small leave a plain R2-C2 zero and nothing else.
SECOND_ORDER = {"lf_r2_ohm": 12e3, "lf_c2_f": 45e-12, "lf_c1_f": 1e-30, "lf_r3_ohm": 1e-30, "lf_c3_f": 1e-30}
FAR = 1e18


# LOOP DYNAMICS

def test_second_order_loop_by_hand():
    # |L| = K * |R2 + 1/(jwC2)| / w with K = I*Kvco/N = 55 uA * 480 MHz/V / 24 = 1100 A Hz/V, so w^2 solves
    # w^4 - (K R2)^2 w^2 - (K/C2)^2 = 0, and the phase margin is 90 deg - atan(1/(w R2 C2)).
    k, r2, c2 = 1100.0, 12e3, 45e-12
    a, b = (k * r2) ** 2, (k / c2) ** 2
    omega = math.sqrt((a + math.sqrt(a * a + 4 * b)) / 2)
    hertz, degrees = model.bandwidth_and_margin(current=55e-6, gain=480e6, ratio=24, values=SECOND_ORDER,
                                                pole_hz=FAR, reference_hz=FAR)
    assert hertz == pytest.approx(omega / (2 * math.pi), rel=1e-6)  # 2.121 MHz
    assert degrees == pytest.approx(90 - math.degrees(math.atan(1 / (omega * r2 * c2))), abs=1e-4)  # 82.09 deg


def test_first_cut_filter_gives_the_planned_loop():
    # The plan's first cut: 2.0 MHz and 59 deg at 1100 A Hz/V with the half-period sampling delay.
    hertz, degrees = model.bandwidth_and_margin(current=55e-6, gain=480e6, ratio=24, values=FIRST_CUT, pole_hz=FAR)
    assert hertz == pytest.approx(2.0e6, rel=0.01)
    assert degrees == pytest.approx(59.0, abs=0.5)


def test_sampling_delay_costs_half_a_reference_period_of_phase():
    plain = model.bandwidth_and_margin(current=55e-6, gain=480e6, ratio=24, values=FIRST_CUT, pole_hz=FAR,
                                       reference_hz=FAR)
    sampled = model.bandwidth_and_margin(current=55e-6, gain=480e6, ratio=24, values=FIRST_CUT, pole_hz=FAR)
    assert sampled[0] == pytest.approx(plain[0])
    assert plain[1] - sampled[1] == pytest.approx(360 * plain[0] / (2 * 50e6), rel=1e-6)


def test_pole_and_ratio_move_the_loop_the_right_way():
    base = model.bandwidth_and_margin(current=55e-6, gain=480e6, ratio=24, values=FIRST_CUT, pole_hz=FAR)
    slow_pole = model.bandwidth_and_margin(current=55e-6, gain=480e6, ratio=24, values=FIRST_CUT, pole_hz=10e6)
    assert slow_pole[1] < base[1] - 5
    double = model.bandwidth_and_margin(current=110e-6, gain=480e6, ratio=48, values=FIRST_CUT, pole_hz=FAR)
    assert double == pytest.approx(base)
    halved = model.bandwidth_and_margin(current=55e-6, gain=480e6, ratio=48, values=FIRST_CUT, pole_hz=FAR)
    assert halved[0] < 0.6 * base[0]


def test_loop_refuses_nonsense():
    for current, gain, pole in ((0.0, 480e6, FAR), (55e-6, -1.0, FAR), (55e-6, 480e6, 0.0), (float("nan"), 1.0, FAR)):
        with pytest.raises(ModelError):
            model.bandwidth_and_margin(current=current, gain=gain, ratio=24, values=FIRST_CUT, pole_hz=pole)
    with pytest.raises(ModelError):
        model.crossover(lambda hertz: 0.5)


# OSCILLATOR TABLE

VOLTS = [0.3, 0.55, 0.70, 0.85, 1.0]
HERTZ = [700e6, 800e6, 860e6, 910e6, 940e6]


def test_local_gain_is_the_segment_slope():
    assert model.local_gain(VOLTS, HERTZ, 0.6) == pytest.approx(60e6 / 0.15)
    assert model.local_gain(VOLTS, HERTZ, 0.9) == pytest.approx(30e6 / 0.15)
    assert model.local_gain(VOLTS, HERTZ, 1.0) == pytest.approx(30e6 / 0.15)
    with pytest.raises(ModelError):
        model.local_gain(VOLTS, HERTZ, 1.2)


def test_table_voltage_inverts_the_table():
    assert model.table_voltage(VOLTS, HERTZ, 830e6) == pytest.approx(0.625)
    assert model.table_voltage(VOLTS, HERTZ, 910e6) == pytest.approx(0.85)
    with pytest.raises(ModelError):
        model.table_voltage(VOLTS, HERTZ, 1.2e9)


# TESTBENCH RESULTS

LINE = ("result ratio=24 locked=1 lock_ns=17740.000 band=11 code=22 band_read=11 code_read=22 gain_passes=1 "
        "status=1 vctrl=0.692022 ring_hz=1.199985e+09 lock_now=1")


def test_parse_result_reads_the_line():
    result = model.parse_result("some output\n" + LINE + "\nfinish\n")
    assert result["lock_ns"] == 17740.0
    assert result["code"] == 22
    assert result["vctrl"] == pytest.approx(0.692022)


@pytest.mark.parametrize("text", [
    "",
    LINE + "\n" + LINE,
    LINE.replace("code=22", "code=x"),
    LINE.replace("gain_passes=1 ", ""),
])
def test_parse_result_refuses_bad_output(text):
    with pytest.raises(ModelError):
        model.parse_result(text)


def test_summary_takes_the_worst_of_every_ratio():
    plain = {"bw_mhz": 2.0, "pm_deg": 56.0, "lock_us": 9.0, "gain_repeats": 0}
    figures = {ratio: dict(plain) for ratio in range(12, 25)}
    figures[12] |= {"bw_mhz": 1.6, "lock_us": 8.5}
    figures[17] |= {"pm_deg": 50.0, "gain_repeats": 1}
    figures[20] |= {"lock_us": 17.5}
    figures[24] |= {"bw_mhz": 2.9, "lock_us": 9.5}
    summary = model.summary(figures)
    assert summary["bw_min_mhz"] == 1.6
    assert summary["bw_max_mhz"] == 2.9
    assert summary["pm_min_deg"] == 50.0
    assert summary["lock_us"] == 17.5  # N = 20, neither end
    assert summary["gain_repeats_max"] == 1
    reordered = dict(sorted(figures.items(), reverse=True))
    assert model.summary(reordered) == summary


@pytest.mark.parametrize("ratio", [12, 18, 24])
def test_summary_refuses_a_missing_ratio(ratio):
    plain = {"bw_mhz": 2.0, "pm_deg": 56.0, "lock_us": 9.0, "gain_repeats": 0}
    figures = {each: dict(plain) for each in range(12, 25) if each != ratio}
    with pytest.raises(ModelError):
        model.summary(figures)


def test_hand_runs_get_the_start_up_file(tmp_path, monkeypatch):
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    spice.hand_start_up(tmp_path)
    folder = Path(os.environ["SPICE_USERINIT_DIR"])
    assert "set ngbehavior=hsa" in (folder / ".spiceinit").read_text().splitlines()
    monkeypatch.setenv("SPICE_USERINIT_DIR", "/somewhere/else")
    spice.hand_start_up(tmp_path / "second")
    assert os.environ["SPICE_USERINIT_DIR"] == "/somewhere/else"
    assert not (tmp_path / "second").exists()


# MODELS IN ICARUS

def simulate(tmp_path, case, params=CASES / "model_case.params", extra=()):
    binary = tmp_path / "case.vvp"
    sources = sorted((ROOT / "model").glob("*.sv")) + [CASES / "model_cases_tb.sv"]
    subprocess.run(["iverilog", "-g2012", "-s", "model_cases_tb", "-o", str(binary), *map(str, sources)], check=True)
    done = subprocess.run(["vvp", "-n", str(binary), f"+params={params}", f"+case={case}", *extra],
                          capture_output=True, text=True, cwd=tmp_path)
    text = done.stdout + done.stderr
    figures = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name.strip()] = float(value)
    return done.returncode, text, figures


def filter_state(charge_time, current, settle):
    """vctrl, C2's node and vtune of the case's filter after a current pulse, by the matrix exponential."""
    r2, c2, c1, r3, c3 = 10e3, 40e-12, 2e-12, 5e3, 1e-12
    g = np.array([[1 / r2 + 1 / r3, -1 / r2, -1 / r3], [-1 / r2, 1 / r2, 0.0], [-1 / r3, 0.0, 1 / r3]])
    c = np.array([c1, c2, c3])
    a = -g / c[:, None]
    values, vectors = np.linalg.eig(a)

    def propagate(x, b, seconds):
        # x' = a x + b, solved mode by mode; the zero mode integrates b.
        z, beta = np.linalg.solve(vectors, x), np.linalg.solve(vectors, b)
        out = []
        for lam, z0, bb in zip(values, z, beta):
            if abs(lam) < 1e-3:
                out.append(z0 + bb * seconds)
            else:
                out.append((z0 + bb / lam) * np.exp(lam * seconds) - bb / lam)
        return (vectors @ np.array(out)).real

    x = np.array([0.5, 0.5, 0.5])
    x = propagate(x, np.array([current / c1, 0.0, 0.0]), charge_time)
    return propagate(x, np.zeros(3), settle)


def test_filter_is_exact_between_events(tmp_path):
    code, text, figures = simulate(tmp_path, "filter")
    assert code == 0, text
    expected = filter_state(2e-9, 100e-6, 3e-9)
    assert figures["vctrl"] == pytest.approx(expected[0], abs=1e-9)
    assert figures["vnz"] == pytest.approx(expected[1], abs=1e-9)
    assert figures["vtune"] == pytest.approx(expected[2], abs=1e-9)
    # After long settling every node holds the charge over the total capacitance.
    assert figures["vctrl_late"] == pytest.approx(0.5 + 100e-6 * 2e-9 / 43e-12, abs=1e-9)


def test_ring_follows_the_table_and_its_pole(tmp_path):
    code, text, figures = simulate(tmp_path, "ring")
    assert code == 0, text
    # Band 3 at the 0.85 V preset: 800 MHz * 1.1^3 * (1 + 0.5 * 0.15) by the case's table.
    assert figures["ring_hz"] == pytest.approx(800e6 * 1.1 ** 3 * 1.075, rel=1e-6)
    assert figures["counted_hz"] == pytest.approx(figures["ring_hz"], rel=1e-3)
    # A control step behind a 50 MHz pole leaves the ring (f1 - f0) * tau cycles behind.
    edges = np.array([float(line.split()[1]) * 1e-9 for line in text.splitlines() if line.startswith("edge ")])
    step = [float(line.split()[1]) * 1e-9 for line in text.splitlines() if line.startswith("step ")][0]
    lag, before, after = fits.pole_lag(edges, step, step + 40e-9, edges[-1])
    assert after - before == pytest.approx(figures["step_hz"], rel=1e-3)
    assert lag == pytest.approx(figures["step_hz"] / (2 * math.pi * 50e6), rel=0.01)


def test_divider_counts_and_fails_above_its_limit(tmp_path):
    code, text, figures = simulate(tmp_path, "divider")
    assert code == 0, text
    for ratio in (12, 15, 19, 24):
        assert figures[f"count_n{ratio}"] == ratio
    assert figures["count_fast"] != 13  # the ring scaled above div_fmax_hz


def test_divider_drops_an_edge_in_flight_at_reset(tmp_path):
    code, text, figures = simulate(tmp_path, "divider_reset")
    assert code == 0, text
    assert figures["fb_in_reset"] == 0
    assert figures["fb_edges_after_reset"] > 50
    assert figures["count_after_reset"] == 13


def test_detector_overlap_and_far_flags(tmp_path):
    code, text, figures = simulate(tmp_path, "detector")
    assert code == 0, text
    assert figures["overlap_ps"] == pytest.approx(400.0, abs=0.01)
    assert figures["delay_ps"] == pytest.approx(150.0, abs=0.01)
    assert figures["far_up_late2"] == 1 and figures["far_dn_late2"] == 0
    assert figures["far_up_late1"] == 0 and figures["far_dn_late1"] == 0
    assert figures["far_up_early2"] == 0 and figures["far_dn_early2"] == 1
    assert figures["charge_fc"] == pytest.approx(22 * (2.5e-6 - 2.4e-6) * 400e-12 * 1e15, rel=1e-6)
    # Feedback 2 ns late: 2 ns of up alone, then the overlap.
    assert figures["late_charge_fc"] == pytest.approx(22 * (2.5e-6 * 2.4e-9 - 2.4e-6 * 0.4e-9) * 1e15, rel=1e-6)
    # Above the pump's rail only dn acts: the overlap for a late feedback, 2.4 ns of dn for an early one.
    assert figures["late_charge_above_rail_fc"] == pytest.approx(-22 * 2.4e-6 * 0.4e-9 * 1e15, rel=1e-6)
    assert figures["early_charge_above_rail_fc"] == pytest.approx(-22 * 2.4e-6 * 2.4e-9 * 1e15, rel=1e-6)


def test_outputs_quadrature_gate_and_bypass(tmp_path):
    code, text, figures = simulate(tmp_path, "outputs")
    assert code == 0, text
    assert figures["edges_gated"] == 0
    assert figures["period_ns"] == pytest.approx(2e9 / figures["ring_hz"], rel=1e-6)
    assert figures["q_after_i_ns"] == pytest.approx(0.5e9 / figures["ring_hz"], rel=1e-6)
    assert figures["bypass_period_ns"] == pytest.approx(20.0)
    assert figures["edges_pd"] == 0


@pytest.mark.parametrize("change", [
    ("lf_r3_ohm 5e3\n", ""),  # a key missing
    ("lf_r3_ohm 5e3\n", "lf_r3_ohm 5e3\nlf_r4_ohm 1e3\n"),  # an unknown key
    ("lf_r3_ohm 5e3\n", "lf_r3_ohm five\n"),  # not a number
    ("lf_r3_ohm 5e3\n", "lf_r3_ohm 5e3 ohm\n"),  # a word too many
])
def test_parameter_file_errors_stop_the_model(tmp_path, change):
    text = (CASES / "model_case.params").read_text()
    assert change[0] in text
    bad = tmp_path / "bad.params"
    bad.write_text(text.replace(change[0], change[1]))
    code, output, _ = simulate(tmp_path, "filter", params=bad)
    assert code != 0 and "FATAL" in output


def test_missing_parameter_file_stops_the_model(tmp_path):
    code, output, _ = simulate(tmp_path, "filter", params=tmp_path / "none.params")
    assert code != 0 and "FATAL" in output
