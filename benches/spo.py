#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bsc import measure, spice  # noqa: E402

BLOCKS = ["bsc_bias", "bsc_pfd", "bsc_cp", "bsc_cp_amp", "bsc_lf"]
CODES = (8, 63)
VOLTS = (0.5, 0.85, 1.2)
PERIOD = 20e-9
FIRST_EDGE = 4e-9
SOURCE_EDGE = 100e-12
# The pump's net charge is a small difference of large charges and its inner nodes take about ten cycles
# to reach their periodic state, so twelve cycles at zero phase come before the first measured one.
SETTLE_CYCLES = 12
# A mismatch sample at ss put its zero-charge phase near -102 ps, so the points stand at 200 ps, where the
# net charge is still linear in the phase on either side.
STEP = 200e-12
PHASES = (0.0, STEP, -STEP)  # one measured cycle each, in this order, after the settling cycles
# After the reference edge and past the clocks' falling edges, the pump still delivers the tail of its
# pulse charge as its inner nodes drain into vctrl, so this window reads that tail, not leakage.
QUIET = (11e-9, 15.5e-9)
LEAD = 4e-9  # each charge window opens this long before its reference edge, on a breakpoint
RELEASE = 10e-9  # preset switch opens this long after the last settling edge
PRESET_OHM = 2e3  # source resistance of the ladder taps
LOGIC_OHM = 1e3
# Against reltol 1e-4 and a 0.5 ns step, reltol 1e-3 moved the tt offset by 11 ps and a 2 ns step by 2 ps.
MAX_STEP = 1e-9
RELTOL = 3e-4


def bits(code):
    return [(code >> k) & 1 for k in range(6)]


def edge_times(settle, phases):
    """Reference and feedback rising edges: settling cycles at zero phase, then one cycle a phase."""
    offsets = [0.0] * settle + list(phases)
    reference = FIRST_EDGE + PERIOD * np.arange(len(offsets))
    return reference, reference + np.array(offsets)


def window_edges(settle, phases):
    """Every edge of the charge windows: one period a phase from LEAD before its reference edge, and the quiet
    window of the zero-phase cycle."""
    reference, _ = edge_times(settle, phases)
    zero = reference[settle + list(phases).index(0.0)]
    return [*(reference[settle:] - LEAD), zero + QUIET[0], zero + QUIET[1]]


def pwl_points(rising, high, stop, level):
    points = [(0.0, 0.0)]
    for edge in rising:
        points += [(edge - SOURCE_EDGE / 2, 0.0), (edge + SOURCE_EDGE / 2, level),
                   (edge + high - SOURCE_EDGE / 2, level), (edge + high + SOURCE_EDGE / 2, 0.0)]
    return points + [(stop, 0.0)]


def clock_pwl(rising, high, stop):
    points = pwl_points(rising, high, stop, 1.0)
    return "pwl(" + " ".join(f"{time * 1e9:.5f}n {'{vdd}' if level else '0'}" for time, level in points) + ")"


def step_pwl(time, before, after, stop):
    return (f"pwl(0 {before} {time * 1e9:.4f}n {before} {(time + SOURCE_EDGE) * 1e9:.4f}n {after} "
            f"{stop * 1e9:.4f}n {after})")


def deck(setting, title, settle, phases, cases, probes=("v(up)", "v(dn)", "v(vtune)"), max_step=MAX_STEP):
    """Detector, pump, filter and bias, one transient per (code, volts) case, each written to its own file."""
    reference, _ = edge_times(settle, phases)
    stop = reference[-1] + PERIOD - LEAD
    runs = [f"save v(qmeter) {' '.join(probes)}"]
    for code, volts in cases:
        runs += [f"alter vcode{k} dc={setting.vdd * bit:g}" for k, bit in enumerate(bits(code))]
        runs += [f"alter vpreset dc={volts:g}", f"tran 2p {stop:.6g} 0 {max_step:.4g}",
                 f"wrdata {case_name(code, volts)}.txt v(qmeter) {' '.join(probes)}"]
    return netlist(setting, title, settle, phases) + control(runs)


def control(runs):
    return f""".control
set num_threads=1
set wr_singlescale
set wr_vecnames
{chr(10).join(runs)}
.endc
.end
"""


def netlist(setting, title, settle, phases):
    reference, feedback = edge_times(settle, phases)
    stop = reference[-1] + PERIOD - LEAD
    release = reference[settle - 1] + RELEASE
    codes = "\n".join(f"vcode{k} code_src{k} 0 dc 0\nrcode{k} code_src{k} code{k} {LOGIC_OHM:g}" for k in range(6))
    return f"""{title}
{setting.includes()}.options method=trap reltol={RELTOL:g} klu

* SUPPLIES
vdda vdda 0 {{vdd}}
vccd vccd 0 {{vdd}}
vlogic vlogic 0 {{vdd}}

* CONTROLS
* The static controls and the preset's release come through a resistor each, the source impedance of a
* small kit buffer, since eleven kit buffers cost 9% of the bench's CPU.
{codes}
ven en_src 0 {{vdd}}
ren en_src pump_en {LOGIC_OHM:g}
vpd pd_src 0 0
rpd pd_src analog_pd {LOGIC_OHM:g}
vsel sel_src 0 0
rsel0 sel_src sel0 {LOGIC_OHM:g}
rsel1 sel_src sel1 {LOGIC_OHM:g}
vpreset_en preset_en_src 0 {step_pwl(release, "{vdd}", "0", stop)}
rpreset_en preset_en_src preset_en {LOGIC_OHM:g}

* CLOCKS
vref ref_src 0 {clock_pwl(reference, PERIOD / 2, stop)}
vfb fb_src 0 {clock_pwl(feedback, PERIOD / 2, stop)}
xref ref_src 0 0 vlogic vlogic ref_clk sky130_fd_sc_hd__buf_2
xfb fb_src 0 0 vlogic vlogic fb_clk sky130_fd_sc_hd__buf_2

* BIAS
{spice.BIAS}

* PRESET SOURCE
* The case's control voltage replaces the 0.55 V tap, through the ladder's source resistance.
vpreset preset_src 0 0.85
rpreset preset_src vp_case {PRESET_OHM:g}

* WINDOW EDGES
* Every charge window opens and closes on a breakpoint of this source.
{spice.marker("mark", window_edges(settle, phases), stop)}

* DETECTOR, PUMP AND FILTER
xpfd vccd 0 ref_clk fb_clk up upb dn dnb far_up far_dn bsc_pfd
xcp vdda 0 up upb dn dnb code0 code1 code2 code3 code4 code5 pump_en analog_pd ib_cp ib_amp vpump bsc_cp
vmeter vpump vctrl 0
{spice.charge_meter("vmeter")}
xlf vdda 0 vctrl vtune vp_case vp070 vp085 vp115 sel0 sel1 preset_en bsc_lf
cw_up up 0 3f
cw_upb upb 0 3f
cw_dn dn 0 3f
cw_dnb dnb 0 3f
cfar_up far_up 0 5f
cfar_dn far_dn 0 5f

* V-TO-I INPUT
* A copy of the oscillator's input: the 300/0.35 follower in its own well at about 40 uA, which a resistor
* sets here, and the gate and degeneration of the converter behind it.
xvi_in 0 vtune vi_shift vi_shift sky130_fd_pr__pfet_01v8_lvt w=300 l=0.35 ad=87 as=87 pd=600.58 ps=600.58
xvi_bias vi_shift vdda 0 sky130_fd_pr__res_high_po w=0.35 l=16
xvi_gate vdda vi_shift vi_source 0 sky130_fd_pr__nfet_01v8_lvt w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58
xvi_degen vi_source 0 0 sky130_fd_pr__res_high_po w=1.41 l=5.45
cw_vi_shift vi_shift 0 100f

"""


def case_name(code, volts):
    return f"c{code}_{volts * 1000:.0f}mv"


def case_figures(setting, code, volts, settle=SETTLE_CYCLES, phases=PHASES):
    """Zero-charge phase of one case with its cycle charges, the tail current at zero phase and the up and dn widths."""
    table = read_case(setting, code, volts, ("v(qmeter)", "v(up)", "v(dn)"))
    time, up, down = table["time"], table["v(up)"], table["v(dn)"]
    charge = table["v(qmeter)"] * spice.METER_COULOMBS_PER_VOLT
    half = setting.vdd / 2
    if up[0] > half or down[0] > half:
        raise measure.MeasureError(f"{case_name(code, volts)}: the detector is not idle at the operating point")

    reference, _ = edge_times(settle, phases)
    charges = measure.window_charges(time, charge, reference[settle] - LEAD, PERIOD, len(phases))
    offset = measure.zero_charge_phase(phases, charges, extrapolate=True)
    if not min(phases) <= offset <= max(phases):
        print(f"spo: {case_name(code, volts)}: zero charge lies beyond the phase points, at {offset * 1e12:.1f} ps "
              f"from the two outer points on its side", flush=True)
    zero = reference[settle + list(phases).index(0.0)]
    tail = measure.window_charges(time, charge, zero + QUIET[0], QUIET[1] - QUIET[0], 1)[0] / (QUIET[1] - QUIET[0])
    widths = [measure.pulse_width(time, wave, half, zero - LEAD, zero + PERIOD / 2) for wave in (up, down)]
    return offset, charges, tail, widths


def read_case(setting, code, volts, vectors):
    """The case's table with the given columns and time, under lower-case names."""
    path = setting.folder / f"{case_name(code, volts)}.txt"
    table = {name.lower(): values for name, values in measure.read_wrdata(path).items()}
    for vector in ("time", *vectors):
        if vector not in table:
            raise measure.MeasureError(f"{path.name}: no column {vector}")
    return table


def main():
    setting = spice.setting(BLOCKS, description="static phase offset of detector, pump and filter")
    cases = [(code, volts) for code in CODES for volts in VOLTS]
    title = "bsc_pfd, bsc_cp and bsc_lf: zero-charge phase"
    spice.run(deck(setting, title, SETTLE_CYCLES, PHASES, cases, probes=("v(up)", "v(dn)")), setting.folder, "spo",
              minutes=40)

    results = {case: case_figures(setting, *case) for case in cases}
    for (code, volts), (offset, *_) in results.items():
        print(f"offset_{case_name(code, volts)}_ps = {offset * 1e12:.3f}")
    for code in CODES:
        signed = max((results[code, volts][0] for volts in VOLTS), key=abs)
        print(f"offset_c{code}_ps = {signed * 1e12:.3f}")
    worst = max(results, key=lambda case: abs(results[case][0]))
    offset, charges, tail, (up_width, down_width) = results[worst]
    print(f"offset_ps = {abs(offset) * 1e12:.3f}")

    # SHARES OF THE WORST CASE
    # tail: mean output current in the quiet part of the zero-phase cycle, over the whole period.
    # skew: up width less dn width at zero phase. mismatch: up and dn currents from the charge added by
    # the up and the dn pulse standing out 200 ps alone, over the mean overlap. residual: the rest, the
    # switching charge of the units.
    down, up = measure.side_currents(PHASES, charges)
    terms = measure.offset_terms(offset, tail, PERIOD, down, up, up_width, down_width)
    print(f"worst_code = {worst[0]}")
    print(f"worst_mv = {worst[1] * 1000:.0f}")
    for name in ("residual", "tail", "skew", "mismatch"):
        print(f"{name}_ps = {terms[name] * 1e12:.3f}")
    print(f"tail_ua = {tail * 1e6:.4f}")
    print(f"iup_ua = {up * 1e6:.3f}")
    print(f"idn_ua = {down * 1e6:.3f}")
    print(f"mismatch_pct = {(up - down) / ((up + down) / 2) * 100:.3f}")
    print(f"overlap_ps = {(up_width + down_width) / 2 * 1e12:.2f}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")


if __name__ == "__main__":
    spice.bench_main(main, "spo")
