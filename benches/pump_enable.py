#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bsc import measure, spice  # noqa: E402

BLOCKS = ["bsc_bias", "bsc_cp", "bsc_cp_amp", "bsc_lf"]
CODE = 63
VOLTS = 0.85
PERIOD = 20e-9
FIRST_EDGE = 4e-9
EDGE = 100e-12
OVERLAP = 400e-12  # both phases on together, as the detector's reset leaves them
LEAD = 6e-9  # the leading phase starts this much earlier
PLATEAU = 2e-9  # the current is read over the last part of the lead, after the unit drain nodes have charged
CYCLES_BEFORE = 12  # the bias and the filter settle this many cycles with the pump off
CYCLES_AFTER = 6
ENABLE_AFTER = 10e-9  # pump_en rises this long after the last reference edge with the pump off
WINDOW_LEAD = 4e-9
DETECTOR = spice.ROOT / "spice" / "bsc_pfd.spice"
MAX_STEP = 1e-9


def bits(code):
    return [(code >> k) & 1 for k in range(6)]


def pwl(points):
    return "pwl(" + " ".join(f"{time * 1e9:.5f}n {level}" for time, level in points) + ")"


def pulses(starts, width, stop, idle="0", active="{vdd}"):
    """Pulses of width from each start, as a PWL between the idle and active levels."""
    points = [(0.0, idle)]
    for start in starts:
        points += [(start - EDGE / 2, idle), (start + EDGE / 2, active), (start + width - EDGE / 2, active),
                   (start + width + EDGE / 2, idle)]
    return pwl(points + [(stop, idle)])


def edges():
    return FIRST_EDGE + PERIOD * np.arange(CYCLES_BEFORE + CYCLES_AFTER)


def windows():
    """Start of each cycle's charge window, over the end of the lead."""
    return edges()[CYCLES_BEFORE:] + LEAD - PLATEAU


def deck(setting, leading):
    """The pump into the filter with vctrl held at VOLTS, with one phase leading; pump_en rises mid-run."""
    reference = edges()
    stop = reference[-1] + PERIOD - WINDOW_LEAD
    enable = reference[CYCLES_BEFORE - 1] + ENABLE_AFTER
    long_starts, short_starts = reference, reference + LEAD
    phases = {"up": long_starts, "dn": short_starts} if leading == "up" else {"up": short_starts, "dn": long_starts}
    widths = {"up": LEAD + OVERLAP if leading == "up" else OVERLAP, "dn": LEAD + OVERLAP if leading == "dn" else OVERLAP}
    codes = "\n".join(f"vcode{k} code_src{k} 0 {{vdd*{bit}}}\nxcode{k} code_src{k} 0 0 vlogic vlogic code{k} sky130_fd_sc_hd__buf_1"
                      for k, bit in enumerate(bits(CODE)))
    # A kit buffer stands in for the detector's q inverter and feeds a copy of its output stage.
    drives = "\n".join(f"v{phase}_src {phase}_src 0 {pulses(phases[phase], widths[phase], stop)}\n"
                       f"xq_{phase} {phase}_src 0 0 vlogic vlogic q_{phase} sky130_fd_sc_hd__buf_2\n"
                       f"cw_q_{phase} q_{phase} 0 5f\n"
                       f"xdrive_{phase} vlogic 0 q_{phase} {phase} {phase}b bsc_pfd_drive"
                       for phase in ("up", "dn"))
    marks = [start + offset for start in windows() for offset in (0.0, PLATEAU)]
    return f"""bsc_cp with pump_en rising, {leading} leading
{setting.includes()}.include {DETECTOR}
.options method=trap reltol=1e-4 klu

* SUPPLIES
vdda vdda 0 {{vdd}}
vdda_lf vdda_lf 0 {{vdd}}
vlogic vlogic 0 {{vdd}}

* CONTROLS
{codes}
ven en_src 0 {pwl([(0.0, "0"), (enable - EDGE / 2, "0"), (enable + EDGE / 2, "{vdd}"), (stop, "{vdd}")])}
xen en_src 0 0 vlogic vlogic pump_en sky130_fd_sc_hd__buf_1
vpd pd_src 0 0
xpd pd_src 0 0 vlogic vlogic analog_pd sky130_fd_sc_hd__buf_1
vsel sel_src 0 0
xsel0 sel_src 0 0 vlogic vlogic sel0 sky130_fd_sc_hd__buf_1
xsel1 sel_src 0 0 vlogic vlogic sel1 sky130_fd_sc_hd__buf_1
vpreset_en preset_en_src 0 {{vdd}}
xpreset_en preset_en_src 0 0 vlogic vlogic preset_en sky130_fd_sc_hd__buf_1

* PHASES
* q carries the reset gate's and the far flag sampler's inputs.
{drives}

* WINDOW EDGES
* Every charge window opens and closes on a breakpoint of this source.
{spice.marker("mark", marks, stop)}

* BIAS
{spice.BIAS}

* PUMP AND FILTER
* The preset drives only C2's node, so each pulse would move vctrl through R2. A bench source holds
* vctrl, so that every cycle sees the same voltage.
vpreset preset_src 0 {VOLTS}
rpreset preset_src vp_case 200
xcp vdda 0 up upb dn dnb code0 code1 code2 code3 code4 code5 pump_en analog_pd ib_cp ib_amp vpump bsc_cp
vmeter vpump vctrl 0
vhold vctrl 0 {VOLTS}
{spice.charge_meter("vmeter")}
xlf vdda_lf 0 vctrl vtune vp_case vp070 vp085 vp115 sel0 sel1 preset_en bsc_lf
* The detector's own 2 fF of wire on each phase and 3 fF of route to the pump
cw_up up 0 5f
cw_upb upb 0 5f
cw_dn dn 0 5f
cw_dnb dnb 0 5f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(qmeter) v(pump_en)
tran 2p {stop:.6g} 0 {MAX_STEP:.4g}
wrdata enable_{leading}.txt v(qmeter) v(pump_en)
.endc
.end
"""


def power_down_deck(setting):
    """Operating point with analog_pd asserted: supply current of bias and pump alone."""
    # The charge meter has no DC path outside a transient, so it is left out.
    text = deck(setting, "up").replace(spice.charge_meter("vmeter"), "")
    text = text.replace("vpd pd_src 0 0", "vpd pd_src 0 {vdd}").split(".control")[0]
    return text.replace("bsc_cp with pump_en rising, up leading", "bsc_bias and bsc_cp in power-down") + """.control
set num_threads=1
op
print -i(vdda)
.endc
.end
"""


def cycle_currents(setting, leading):
    """Mean output current of each cycle after pump_en rises, over the end of the lead, signed by the leading phase."""
    table = measure.read_wrdata(setting.folder / f"enable_{leading}.txt")
    names = {name.lower(): name for name in table}
    for vector in ("time", "v(qmeter)", "v(pump_en)"):
        if vector not in names:
            raise measure.MeasureError(f"enable_{leading}.txt: no column {vector}")
    time, charge = table[names["time"]], table[names["v(qmeter)"]] * spice.METER_COULOMBS_PER_VOLT
    rise = measure.crossings(time, table[names["v(pump_en)"]], setting.vdd / 2, "rise")
    if rise.size != 1:
        raise measure.MeasureError(f"pump_en rises {rise.size} times; once is expected")
    if not rise[0] < edges()[CYCLES_BEFORE]:
        raise measure.MeasureError("pump_en rises after the first measured cycle starts")
    sign = 1 if leading == "up" else -1
    return [sign * measure.window_charges(time, charge, start, PLATEAU, 1)[0] / PLATEAU for start in windows()]


def main():
    setting = spice.setting(BLOCKS, description="pump enable and power-down")
    worst = 0.0
    for leading in ("up", "dn"):
        spice.run(deck(setting, leading), setting.folder, f"enable_{leading}", minutes=15)
        currents = cycle_currents(setting, leading)
        errors = measure.settling_errors_pct(currents)
        for cycle, (amperes, error) in enumerate(zip(currents, errors), start=1):
            print(f"i{leading}_cycle{cycle}_ua = {amperes * 1e6:.3f}")
            print(f"error_{leading}_cycle{cycle}_pct = {error:.3f}")
        worst = max(worst, abs(errors[1]))
    print(f"error_cycle2_pct = {worst:.3f}")

    log = spice.run(power_down_deck(setting), setting.folder, "power_down", minutes=5)
    supply = spice.measures(log, ["-i(vdda)"])["-i(vdda)"]
    print(f"pd_current_ua = {supply * 1e6:.4f}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")


if __name__ == "__main__":
    spice.bench_main(main, "cpen")
