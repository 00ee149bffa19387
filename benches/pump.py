#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from bsc import measure, spice  # noqa: E402
import spo  # noqa: E402

BLOCKS = ["bsc_bias", "bsc_pfd", "bsc_cp", "bsc_cp_amp", "bsc_lf"]
VOLTS = (0.5, 0.85, 1.2)
STATIC_CODES = (8, 22, 63)
PULSED_CODES = (8, 63)
MIDDLE = VOLTS.index(0.85)


def code_alters(code, vdd):
    return [f"alter vcode{k} dc={vdd * bit:g}" for k, bit in enumerate(spo.bits(code))]


def static_deck(setting):
    """Up and down currents into a held vctrl, swept over 0.5 to 1.2 V, for each code; idle and disabled leakage."""
    vdd = setting.vdd
    sweep = f"dc vctrl {VOLTS[0]} {VOLTS[-1]} {VOLTS[1] - VOLTS[0]:.4g}"
    steps = []
    for code in STATIC_CODES:
        for phase, up, dn in (("up", 1, 0), ("dn", 0, 1)):
            steps += code_alters(code, vdd)
            steps += [f"alter vup_src dc={0 if up else vdd:g}", f"alter vupb_src dc={vdd if up else 0:g}",
                      f"alter vdn_src dc={0 if dn else vdd:g}", f"alter vdnb_src dc={vdd if dn else 0:g}",
                      sweep, f"wrdata {phase}_c{code}.txt i(vctrl) i(vdda)"]
    steps += code_alters(22, vdd)
    steps += [f"alter vup_src dc={vdd:g}", "alter vupb_src dc=0", f"alter vdn_src dc={vdd:g}", "alter vdnb_src dc=0",
              sweep, "wrdata idle.txt i(vctrl) i(vdda)", "alter ven dc=0", sweep, "wrdata off.txt i(vctrl) i(vdda)"]
    codes = "\n".join(f"vcode{k} code_src{k} 0 dc 0\nxcode{k} code_src{k} 0 0 vlogic vlogic code{k} sky130_fd_sc_hd__buf_1"
                      for k in range(6))
    return f"""bsc_cp static currents
{setting.includes()}
* SUPPLIES
vdda vdda 0 {{vdd}}
vlogic vlogic 0 {{vdd}}

* CONTROLS
{codes}
ven en_src 0 dc {{vdd}}
xen en_src 0 0 vlogic vlogic pump_en sky130_fd_sc_hd__buf_1
vpd pd_src 0 0
xpd pd_src 0 0 vlogic vlogic analog_pd sky130_fd_sc_hd__buf_1

* PHASES
* Each phase comes from a kit inverter, so the sources carry the inverted levels.
vup_src up_src 0 dc {{vdd}}
vupb_src upb_src 0 dc 0
vdn_src dn_src 0 dc {{vdd}}
vdnb_src dnb_src 0 dc 0
xup up_src 0 0 vlogic vlogic up sky130_fd_sc_hd__inv_2
xupb upb_src 0 0 vlogic vlogic upb sky130_fd_sc_hd__inv_2
xdn dn_src 0 0 vlogic vlogic dn sky130_fd_sc_hd__inv_2
xdnb dnb_src 0 0 vlogic vlogic dnb sky130_fd_sc_hd__inv_2

* BIAS AND PUMP
{spice.BIAS}
xcp vdda 0 up upb dn dnb code0 code1 code2 code3 code4 code5 pump_en analog_pd ib_cp ib_amp vctrl bsc_cp
vctrl vctrl 0 {VOLTS[1]}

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


def main():
    setting = spice.setting(BLOCKS, description="charge pump design bench: static currents and pulsed charge")
    folder = setting.folder

    # STATIC
    spice.run(static_deck(setting), folder, "pump_static", minutes=10)
    currents = static_currents(folder)
    mismatch = {}
    for code in STATIC_CODES:
        try:
            mismatch[code] = max(measure.mismatch_pct(up, dn) for up, dn in zip(currents["up", code], currents["dn", code]))
        except measure.MeasureError as error:
            raise measure.MeasureError(f"code {code}: {error}") from None
    idle = measure.read_wrdata(folder / "idle.txt")
    off = measure.read_wrdata(folder / "off.txt")
    supply = -measure.values_at(idle, "i(vdda)", VOLTS)[MIDDLE]
    idle_leak = max(abs(value) for value in measure.values_at(idle, "i(vctrl)", VOLTS))
    off_leak = max(abs(value) for value in measure.values_at(off, "i(vctrl)", VOLTS))

    # PULSED, FROM THE DETECTOR
    cases = [(code, volts) for code in PULSED_CODES for volts in VOLTS]
    spice.run(spo.deck(setting, "bsc_pfd, bsc_cp and bsc_lf: charge at three phases", spo.SETTLE_CYCLES, spo.PHASES,
                       cases), folder, "pump_pulsed", minutes=40)
    for code, volts in cases:
        offset, charges, _, (up_width, down_width) = spo.case_figures(setting, code, volts)
        down, up = measure.side_currents(spo.PHASES, charges)
        name = spo.case_name(code, volts)
        print(f"offset_{name}_ps = {offset * 1e12:.3f}")
        print(f"qnet_{name}_fc = {charges[0] * 1e15:.4f}")
        print(f"slope_up_{name}_ua = {up * 1e6:.3f}")
        print(f"slope_dn_{name}_ua = {down * 1e6:.3f}")

    for code in STATIC_CODES:
        print(f"iup_c{code}_ua = {currents['up', code][MIDDLE] * 1e6:.4f}")
        print(f"idn_c{code}_ua = {currents['dn', code][MIDDLE] * 1e6:.4f}")
        print(f"mismatch_c{code}_pct = {mismatch[code]:.4f}")
    print(f"overlap_ps = {(up_width + down_width) / 2 * 1e12:.1f}")
    print(f"current_ma = {supply * 1e3:.5f}")
    print(f"leak_idle_na = {idle_leak * 1e9:.4f}")
    print(f"leak_off_na = {off_leak * 1e9:.4f}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")


if __name__ == "__main__":
    spice.bench_main(main, "pump")
