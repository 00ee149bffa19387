#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bsc import measure, spice  # noqa: E402

CODES = (8, 63)
VOLTS = (0.5, 0.85, 1.2)
PERIOD = 20e-9
FIRST_EDGE = 4e-9
EDGE = 100e-12
# Both phases stand on together for the detector's reset overlap at the corner (pfd bench, schematic).
WIDTHS = {"tt": 400e-12, "ss": 540e-12, "ff": 310e-12}
# Equal pulses from the operating point on, SETTLE_CYCLES of them before the first measured window. The
# bench prints the drift over the averaged cycles, so a pump that has not settled shows.
SETTLE_CYCLES = 12
# After the settling cycles: AVERAGE equal cycles, whose mean is the net charge, then up leading, equal
# pulses, dn leading. The leading cycles give the pump current at the pulse edges. The charge meter needs
# no averaging, and two cycles still show the drift.
AVERAGE = 2
LEADS = (0.0, 1e-9, 0.0, -1e-9)
WINDOW_LEAD = 2e-9  # each charge window opens this long before its reference edge, on a breakpoint
MAX_STEP = 1e-9
BIAS = spice.ROOT / "spice" / "bsc_bias.spice"
DETECTOR = spice.ROOT / "spice" / "bsc_pfd.spice"
UNIT = 2.5e-6

# SWITCH GATES
# One entry a segment: the gate that is low while up steers to vctrl, and the gate that is high while dn
# steers. Only the segments that the code turns on pulse.
GATES = {str(k): (f"xcp.pg_out{k}", f"xcp.ng_out{k}") for k in range(6)}

# A pump whose pulses do not reach its switches delivers almost no charge, equal or not, so every case
# must show its switch gates pulsing for half the pulse width and half its nominal current.
LEAST_SHARE = 0.5


def bits(code):
    return [(code >> k) & 1 for k in range(6)]


def pwl(points):
    return "pwl(" + " ".join(f"{time * 1e9:.5f}n {level}" for time, level in points) + ")"


def cycle_leads():
    """How far up leads dn in each cycle of the run."""
    return [0.0] * (SETTLE_CYCLES + AVERAGE - 1) + list(LEADS)


def reference_edges():
    return FIRST_EDGE + PERIOD * np.arange(len(cycle_leads()))


def window_starts():
    """Start of each measured charge window, the averaged cycles first; the last window ends the run."""
    return reference_edges()[SETTLE_CYCLES:] - WINDOW_LEAD


def gate_probes():
    return [f"v({net})" for pair in GATES.values() for net in pair]


def phase_pulses(phase, width, stop, idle, active):
    """One pulse a cycle, ending width after the reference edge; the leading phase starts earlier."""
    points = [(0.0, idle)]
    for edge, lead in zip(reference_edges(), cycle_leads()):
        early = lead if phase == "up" else -lead
        start = edge - max(early, 0.0)
        points += [(start - EDGE / 2, idle), (start + EDGE / 2, active), (edge + width - EDGE / 2, active),
                   (edge + width + EDGE / 2, idle)]
    return pwl(points + [(stop, idle)])


def case_name(code, volts):
    return f"code{code}_{volts:.2f}v"


def static_runs(setting):
    """With both phases idle, the replica and the dump node against a held vctrl swept over VOLTS, at each code."""
    runs = []
    for code in CODES:
        runs += [f"alter vcode{k} dc = {setting.vdd * bit}" for k, bit in enumerate(bits(code))]
        runs += [f"dc vhold {VOLTS[0]} {VOLTS[-1]} 0.05", f"wrdata static_code{code}.txt v(vctrl) v(xcp.rep) v(xcp.dump)"]
    return runs


def static_errors(folder):
    """Largest |rep - vctrl| and |dump - vctrl| over the codes and the sweep, in V."""
    replica = dump = 0.0
    for code in CODES:
        table = {name.lower(): values for name, values in measure.read_wrdata(folder / f"static_code{code}.txt").items()}
        for vector in ("v(vctrl)", "v(xcp.rep)", "v(xcp.dump)"):
            if vector not in table:
                raise measure.MeasureError(f"static_code{code}.txt: no column {vector}")
        if len(table["v(vctrl)"]) < 2 or table["v(vctrl)"].min() > VOLTS[0] + 1e-6 or table["v(vctrl)"].max() < VOLTS[-1] - 1e-6:
            raise measure.MeasureError(f"static_code{code}.txt: the sweep does not cover {VOLTS[0]} to {VOLTS[-1]} V")
        replica = max(replica, float(np.max(np.abs(table["v(xcp.rep)"] - table["v(vctrl)"]))))
        dump = max(dump, float(np.max(np.abs(table["v(xcp.dump)"] - table["v(vctrl)"]))))
    return replica, dump


def deck(setting, cases, static=False):
    """The pump alone with vctrl held and driven by the detector's output stage, one transient for each
    (code, volts) case in one session."""
    if setting.corner not in WIDTHS:
        raise ValueError(f"no pulse width for the corner {setting.corner!r}")
    width = WIDTHS[setting.corner]
    edges = reference_edges()
    stop = edges[-1] + PERIOD - WINDOW_LEAD
    first_code, first_volts = cases[0]
    codes = "\n".join(f"vcode{k} code_src{k} 0 {{vdd*{bit}}}\nxcode{k} code_src{k} 0 0 vlogic vlogic code{k} sky130_fd_sc_hd__buf_1"
                      for k, bit in enumerate(bits(first_code)))
    # A kit buffer stands in for the detector's q inverter and feeds a copy of its output stage.
    drives = "\n".join(f"v{phase}_src {phase}_src 0 {phase_pulses(phase, width, stop, '0', '{vdd}')}\n"
                       f"xq_{phase} {phase}_src 0 0 vlogic vlogic q_{phase} sky130_fd_sc_hd__buf_2\n"
                       f"cw_q_{phase} q_{phase} 0 5f\n"
                       f"xdrive_{phase} vlogic 0 q_{phase} {phase} {phase}b bsc_pfd_drive"
                       for phase in ("up", "dn"))
    probes = " ".join(gate_probes())
    runs = static_runs(setting) if static else []
    runs += [f"save v(qmeter) {probes}"]
    for code, volts in cases:
        runs += [f"alter vcode{k} dc = {setting.vdd * bit}" for k, bit in enumerate(bits(code))]
        runs += [f"alter vhold dc = {volts}",
                 f"tran 2p {stop:.6g} 0 {MAX_STEP:.4g}",
                 f"wrdata {case_name(code, volts)}.txt v(qmeter) {probes}"]
    control = "\n".join(runs)
    return f"""bsc_cp alone with equal up and dn pulses
{setting.includes()}.include {BIAS}
.include {DETECTOR}
.options method=trap reltol=1e-4 klu

* SUPPLIES
vdda vdda 0 {{vdd}}
vlogic vlogic 0 {{vdd}}

* CONTROLS
{codes}
ven en_src 0 {{vdd}}
xen en_src 0 0 vlogic vlogic pump_en sky130_fd_sc_hd__buf_1
vpd pd_src 0 0
xpd pd_src 0 0 vlogic vlogic analog_pd sky130_fd_sc_hd__buf_1

* PHASES
* q carries the reset gate's and the far flag sampler's inputs, and each phase the detector's own 2 fF
* of wire with 3 fF of route to the pump.
{drives}
cw_up up 0 5f
cw_upb upb 0 5f
cw_dn dn 0 5f
cw_dnb dnb 0 5f

* WINDOW EDGES
* Every charge window opens and closes on a breakpoint of this source.
{spice.marker("mark", window_starts(), stop)}

* BIAS
{spice.BIAS}
* The ladder taps see the filter's preset switches.
cload_vp055 vp055 0 50f
cload_vp070 vp070 0 50f
cload_vp085 vp085 0 50f
cload_vp115 vp115 0 50f

* PUMP
* A bench source holds vctrl, so every cycle sees the same voltage.
xcp vdda 0 up upb dn dnb code0 code1 code2 code3 code4 code5 pump_en analog_pd ib_cp ib_amp vpump bsc_cp
vmeter vpump vctrl 0
vhold vctrl 0 {first_volts}
{spice.charge_meter("vmeter")}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{control}
.endc
.end
"""


def switch_pulses(table, names, vdd, up_gate, down_gate):
    """Widths of the up switch gate's low pulse and the dn switch gate's high pulse in the first averaged cycle."""
    start = window_starts()[0]
    stop = start + WINDOW_LEAD + PERIOD / 2
    time = table[names["time"]]
    up = measure.pulse_width(time, vdd - table[names[f"v({up_gate})"]], vdd / 2, start, stop)
    down = measure.pulse_width(time, table[names[f"v({down_gate})"]], vdd / 2, start, stop)
    return up, down


def case_offset(path, code, width, vdd):
    """Offset (net charge of the equal cycles over the current of the leading cycles, in s), up and dn
    currents, net charge, drift, the up and dn switch-gate on-times of each segment, and the reasons the
    case cannot stand: switch gates that pulse for less than LEAST_SHARE of the width, or currents under
    LEAST_SHARE of nominal."""
    table = measure.read_wrdata(path)
    names = {name.lower(): name for name in table}
    for vector in ("time", "v(qmeter)", *gate_probes()):
        if vector not in names:
            raise measure.MeasureError(f"{path.name}: no column {vector}")
    problems, ontimes = [], {}
    for segment, gates in GATES.items():
        if not code >> int(segment) & 1:
            continue
        try:
            ontimes[segment] = switch_pulses(table, names, vdd, *gates)
        except measure.MeasureError as error:
            problems.append(f"{path.name}: a switch gate of segment {segment} does not pulse ({error})")
            continue
        if min(ontimes[segment]) < LEAST_SHARE * width:
            problems.append(f"{path.name}: the switch gates of segment {segment} pulse for "
                            f"{ontimes[segment][0] * 1e12:.0f} ps (up) and {ontimes[segment][1] * 1e12:.0f} ps (dn) "
                            f"of {width * 1e12:.0f} ps")
    # vmeter passes the pump's current into vctrl, so up charge is positive.
    charge = table[names["v(qmeter)"]] * spice.METER_COULOMBS_PER_VOLT
    charges = measure.window_charges(table[names["time"]], charge, window_starts()[0], PERIOD, AVERAGE + len(LEADS) - 1)
    equal = float(np.mean(charges[:AVERAGE]))
    drift = float(charges[AVERAGE - 1] - charges[0])
    up_lead, dn_lead = charges[AVERAGE], charges[AVERAGE + 2]
    up, down = (up_lead - equal) / LEADS[1], (equal - dn_lead) / -LEADS[3]
    if min(up, down) < LEAST_SHARE * code * UNIT:
        problems.append(f"{path.name}: the pump delivers {up * 1e6:.1f} uA up and {down * 1e6:.1f} uA dn, "
                        f"under half of {code * UNIT * 1e6:.1f} uA")
        offset = float("nan")
    else:
        offset = measure.static_offset(equal, up, down) * np.sign(equal)
    return offset, up, down, equal, drift, ontimes, problems


def report_case(setting, code, volts):
    """Prints one case's figures; returns its |offset| (nan where it has none), its switch-gate on-times and
    the reasons it cannot stand."""
    name = case_name(code, volts)
    offset, up, down, equal, drift, ontimes, found = case_offset(setting.folder / f"{name}.txt", code,
                                                                 WIDTHS[setting.corner], setting.vdd)
    if np.isfinite(offset):
        print(f"offset_{name}_ps = {offset * 1e12:.3f}")
    print(f"charge_{name}_fc = {equal * 1e15:.4f}")
    print(f"drift_{name}_fc = {drift * 1e15:.4f}")
    print(f"iup_{name}_ua = {up * 1e6:.3f}")
    print(f"idn_{name}_ua = {down * 1e6:.3f}")
    return abs(offset), ontimes, found


def report_ontimes(ontimes):
    """Each segment's on-times from the case where up and dn differ most, and the largest difference."""
    if set(ontimes) != set(GATES) or not all(ontimes.values()):
        raise measure.MeasureError("a segment has no switch-gate on-time")
    worst = 0.0
    for segment, cases in ontimes.items():
        up, down = max(cases, key=lambda pair: abs(pair[0] - pair[1]))
        print(f"ontime_up_{segment}_ps = {up * 1e12:.2f}")
        print(f"ontime_dn_{segment}_ps = {down * 1e12:.2f}")
        worst = max(worst, abs(up - down))
    print(f"ontime_diff_ps = {worst * 1e12:.2f}")


def main():
    setting = spice.setting(["bsc_cp", "bsc_cp_amp"], description="pump offset with equal pulses")
    cases = [(code, volts) for code in CODES for volts in VOLTS]

    # The first case runs alone, so a pump whose pulses do not reach its switches stops the bench
    # before the other five transients are spent on it.
    spice.run(deck(setting, cases[:1], static=True), setting.folder, "cp_first", minutes=30)
    replica, dump = static_errors(setting.folder)
    print(f"replica_error_mv = {replica * 1e3:.3f}")
    print(f"dump_error_mv = {dump * 1e3:.3f}")
    worst, found, problems = report_case(setting, *cases[0])
    ontimes = {segment: [found[segment]] if segment in found else [] for segment in GATES}
    if problems:
        print(f"cpu_s = {spice.cpu_seconds():.1f}")
        raise measure.MeasureError("; ".join(problems) + f"; the other {len(cases) - 1} cases were not run")

    spice.run(deck(setting, cases[1:]), setting.folder, "cp", minutes=30)
    for case in cases[1:]:
        offset, found, failed = report_case(setting, *case)
        problems += failed
        for segment, pair in found.items():
            ontimes[segment].append(pair)
        if np.isfinite(offset):
            worst = max(worst, offset)
    if not problems:
        report_ontimes(ontimes)
    print(f"cpu_s = {spice.cpu_seconds():.1f}")
    if problems:
        raise measure.MeasureError("; ".join(problems))
    print(f"offset_ps = {worst * 1e12:.3f}")


if __name__ == "__main__":
    spice.bench_main(main, "cp")
