#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bsc import measure, spice  # noqa: E402

VOLTS = (0.5, 0.85, 1.2)
STATIC_CODES = (8, 22, 63)
PULSED_CODES = (8, 63)
NOMINAL_CODE = 22
IB_CP = 10e-6
IB_AMP = 10e-6
PERIOD = 20e-9
WIDTH = 400e-12  # at half swing, the detector's reset delay
EDGE = 40e-12
FIRST_PULSE = 3e-9
RELEASE = 1e-9  # preset switch opens
CYCLES = 8
AVERAGED = 2  # last cycles whose charge is averaged


def bits(code):
    return [(code >> k) & 1 for k in range(6)]


def code_alters(code, vdd):
    return "\n".join(f"alter vcode{k} dc={vdd * bit:g}" for k, bit in enumerate(bits(code)))


def common(setting, title):
    # The code and en sources start at code 22 and are altered per case; vdd stays the corner's.
    codes = "\n".join(f"vcode{k} code{k} 0 dc {{vdd*{bit}}}" for k, bit in enumerate(bits(NOMINAL_CODE)))
    return f"""{title}
{setting.includes()}.options method=trap

* SUPPLIES AND BIAS
vdda vdda 0 {{vdd}}
vlogic vlogic 0 {{vdd}}
iib_cp vdda ib_cp {IB_CP}
iib_amp vdda ib_amp {IB_AMP}

* CODE
{codes}
ven en 0 {{vdd}}
vpd pd 0 0

* PHASE DRIVERS
* Kit inverters stand in for the detector's output stage, so each source is inverted.
xdrv_up up_src 0 0 vlogic vlogic up sky130_fd_sc_hd__inv_1
xdrv_upb upb_src 0 0 vlogic vlogic upb sky130_fd_sc_hd__inv_1
xdrv_dn dn_src 0 0 vlogic vlogic dn sky130_fd_sc_hd__inv_1
xdrv_dnb dnb_src 0 0 vlogic vlogic dnb sky130_fd_sc_hd__inv_1

* PUMP
xcp vdda 0 up upb dn dnb code0 code1 code2 code3 code4 code5 en pd ib_cp ib_amp vctrl bsc_cp
"""


def static_deck(setting):
    """Up and down currents into a held vctrl, swept over 0.5 to 1.2 V, for each code."""
    vdd = setting.vdd
    steps = []
    for code in STATIC_CODES:
        for phase, up, dn in (("up", 1, 0), ("dn", 0, 1)):
            steps.append(f"""{code_alters(code, vdd)}
alter vup_src dc={0 if up else vdd:g}
alter vupb_src dc={vdd if up else 0:g}
alter vdn_src dc={0 if dn else vdd:g}
alter vdnb_src dc={vdd if dn else 0:g}
dc vctrl {VOLTS[0]} {VOLTS[-1]} {VOLTS[1] - VOLTS[0]}
wrdata {phase}_c{code}.txt i(vctrl) i(vdda)""")
    idle = f"""{code_alters(NOMINAL_CODE, vdd)}
alter vup_src dc={vdd:g}
alter vupb_src dc=0
alter vdn_src dc={vdd:g}
alter vdnb_src dc=0
dc vctrl {VOLTS[0]} {VOLTS[-1]} {VOLTS[1] - VOLTS[0]}
wrdata idle.txt i(vctrl) i(vdda)
alter ven dc=0
dc vctrl {VOLTS[0]} {VOLTS[-1]} {VOLTS[1] - VOLTS[0]}
wrdata off.txt i(vctrl) i(vdda)"""
    return common(setting, "pump static currents") + f"""vup_src up_src 0 dc {{vdd}}
vupb_src upb_src 0 dc 0
vdn_src dn_src 0 dc {{vdd}}
vdnb_src dnb_src 0 dc 0
vctrl vctrl 0 {VOLTS[1]}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{chr(10).join(steps)}
{idle}
.endc
.end
"""


def pulsed_deck(setting):
    """Up and down pulsed together into the loop filter, from each preset vctrl, for each code."""
    high = WIDTH - EDGE  # pulse() counts the flat top only
    stop = FIRST_PULSE + CYCLES * PERIOD
    steps = []
    for code in PULSED_CODES:
        for volts in VOLTS:
            steps.append(f"""{code_alters(code, setting.vdd)}
alter vpreset dc={volts}
tran 2p {stop:.4g} 0 50p
wrdata pulsed_c{code}_{volts * 1000:.0f}mv.txt i(vmeter) v(vctrl)""")
    timing = f"{FIRST_PULSE:.4g} {EDGE:.4g} {EDGE:.4g} {high:.4g} {PERIOD:.4g}"
    return common(setting, "pump pulsed charge") + f"""vup_src up_src 0 pulse({{vdd}} 0 {timing})
vupb_src upb_src 0 pulse(0 {{vdd}} {timing})
vdn_src dn_src 0 pulse({{vdd}} 0 {timing})
vdnb_src dnb_src 0 pulse(0 {{vdd}} {timing})

* LOOP FILTER
vmeter vctrl filter 0
c1 filter 0 1p
r2 filter zero 12k
c2 zero 0 45p
r3 filter vtune 6k
c3 vtune 0 0.6p

* PRESET
* The filter starts at the case's vctrl through a switch that opens before the first pulse.
vpreset preset 0 {VOLTS[1]}
vrelease release 0 pwl(0 1 {RELEASE:.4g} 1 {RELEASE + 10e-12:.4g} 0)
spreset filter preset release 0 preset_switch
.model preset_switch sw vt=0.5 vh=0.1 ron=1 roff=1e13

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{chr(10).join(steps)}
.endc
.end
"""


def static_currents(folder):
    """{(phase, code): [current at each of VOLTS]}, positive out of the pump for up and into it for dn."""
    currents = {}
    for code in STATIC_CODES:
        for phase, sign in (("up", 1), ("dn", -1)):
            table = measure.read_wrdata(folder / f"{phase}_c{code}.txt")
            currents[phase, code] = [sign * value for value in measure.values_at(table, "i(vctrl)", VOLTS)]
    return currents


def cycle_charges(folder, code, volts):
    """Charge into vctrl in each reference cycle, windows starting 1 ns before each pulse."""
    table = measure.read_wrdata(folder / f"pulsed_c{code}_{volts * 1000:.0f}mv.txt")
    time, current = next(iter(table.values())), measure.find_column(table, "i(vmeter)")
    return measure.cycle_charges(time, current, FIRST_PULSE - 1e-9, PERIOD, CYCLES)


def main():
    setting = spice.setting(["bsc_cp", "bsc_cp_amp"], description="charge pump bench")
    folder = setting.folder

    spice.run(static_deck(setting), folder, "pump_static", minutes=10)
    currents = static_currents(folder)
    middle = VOLTS.index(0.85)
    mismatch = []
    for code in STATIC_CODES:
        try:
            mismatch += [measure.mismatch_pct(up, dn) for up, dn in zip(currents["up", code], currents["dn", code])]
        except measure.MeasureError as error:
            raise measure.MeasureError(f"code {code}: {error}") from None
    idle = measure.read_wrdata(folder / "idle.txt")
    off = measure.read_wrdata(folder / "off.txt")
    supply = -measure.values_at(idle, "i(vdda)", VOLTS)[middle]
    idle_leak = max(abs(value) for value in measure.values_at(idle, "i(vctrl)", VOLTS))
    off_leak = max(abs(value) for value in measure.values_at(off, "i(vctrl)", VOLTS))

    spice.run(pulsed_deck(setting), folder, "pump_pulsed", minutes=20)
    residuals, offsets = [], []
    for code in PULSED_CODES:
        for index, volts in enumerate(VOLTS):
            charges = cycle_charges(folder, code, volts)
            net = float(np.mean(charges[-AVERAGED:]))
            residuals.append(net)
            offsets.append(measure.static_offset(net, currents["up", code][index], currents["dn", code][index]))
            print(f"qnet_c{code}_{volts * 1000:.0f}mv_fc = {net * 1e15:.4f}")

    for code in STATIC_CODES:
        print(f"iup_c{code}_ua = {currents['up', code][middle] * 1e6:.4f}")
        print(f"idn_c{code}_ua = {currents['dn', code][middle] * 1e6:.4f}")
    print(f"mismatch_max_pct = {max(mismatch):.4f}")
    print(f"qnet_max_fc = {max(abs(value) for value in residuals) * 1e15:.4f}")
    print(f"spo_est_max_ps = {max(offsets) * 1e12:.3f}")
    print(f"current_ma = {supply * 1e3:.5f}")
    print(f"leak_idle_na = {idle_leak * 1e9:.4f}")
    print(f"leak_off_na = {off_leak * 1e9:.4f}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError) as error:
        sys.exit(f"pump: {error}")
