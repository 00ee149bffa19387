#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from bsc import measure, spice  # noqa: E402
import spo  # noqa: E402

BLOCKS = spo.BLOCKS + ["bsc_vco"]
CODES = (8, 63)
VOLTS = (0.85,)
REFERENCE_HZ = 1 / spo.PERIOD

# RING
# The ring's gain grows with its frequency. Band 15 from 0.5 to 0.85 V runs from about 1070 to 1230 MHz at
# ss and above that at tt and ff, so its steeper step there bounds the gain at any lock up to 1200 MHz.
# At tt the step from 0.5 to 0.6 V was the steepest, 643 MHz/V against 600 and 555 above it.
BAND = 15
RING_LEVELS = (0.5, 0.6, 0.85)
RING_STEPS_PER_CYCLE = 50
RING_SLOWEST_HZ = 900e6  # sets the window's length; a slower ring fails the bench
RING_CYCLES = 4
RING_LOAD = "42f"  # one prescaler and one divide-by-two input on each output, and their wire

# Each level starts from its own operating point, because a vtune step would wait on the tuning pole
# (2 to 3 ns) and a short wait would understate the gain. The start-up error is common to both levels.
RING_START = 10e-9


def ring_window():
    return RING_START, RING_START + (RING_CYCLES + 1) / RING_SLOWEST_HZ


def ring_deck(setting):
    """The oscillator on its own bias at band BAND, one run from the operating point at each of RING_LEVELS."""
    step = 1 / (RING_STEPS_PER_CYCLE * 2.5e9)
    stop = ring_window()[1]
    bands = "\n".join(f"vband{bit} band_src{bit} 0 {{vdd*{(BAND >> bit) & 1}}}\n"
                      f"xband{bit} band_src{bit} 0 0 vlogic vlogic b{bit} sky130_fd_sc_hd__buf_1" for bit in range(4))
    runs = "\n".join(f"alter vtune dc={level:g}\ntran {step:.4g} {stop:.6g} 0 {step:.4g}\n"
                     f"wrdata {ring_name(level)}.txt v(ckp) v(ckn)" for level in RING_LEVELS)
    return f"""bsc_vco gain at band {BAND}
{setting.includes()}.options method=trap

* SUPPLIES
vdda vdda 0 {{vdd}}
vlogic vlogic 0 {{vdd}}

* CONTROLS
{bands}
vpd pd_src 0 0
xpd pd_src 0 0 vlogic vlogic analog_pd sky130_fd_sc_hd__buf_1
* settle stays high so that the ring's fixed current is at its final value from the operating point on
vsettle settle_src 0 {{vdd}}
xsettle settle_src 0 0 vlogic vlogic vco_settle sky130_fd_sc_hd__buf_1

* BIAS
xbias vdda 0 analog_pd vp055 vp070 vp085 vp115 ib_cp ib_amp ib_vco ib_presc ib_div2 ib_buf bsc_bias
xload_cp ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 w=2.8 l=1.4 ad=0.812 as=0.812 pd=6.18 ps=6.18 mult=4 m=4
xload_amp ib_amp ib_amp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_presc ib_presc ib_presc 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload_div2 ib_div2 ib_div2 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload_buf ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* OSCILLATOR
* vtune comes through the filter's R3.
vtune tune_src 0 {RING_LEVELS[0]:g}
rtune tune_src vtune 6k
xvco vdda 0 vtune b0 b1 b2 b3 analog_pd vco_settle ib_vco ckp ckn bsc_vco
cload_ckp ckp 0 {RING_LOAD}
cload_ckn ckn 0 {RING_LOAD}
.ic v(xvco.s1p)=0 v(xvco.s1n)={{vdd}}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{runs}
.endc
.end
"""


def ring_name(level):
    return f"ring_{level * 1000:.0f}mv"


def ring_gain(setting):
    """Worst local gain of the ring over RING_LEVELS, in Hz/V, with the frequency at each level."""
    start, stop = ring_window()
    hertz = {}
    for level in RING_LEVELS:
        path = setting.folder / f"{ring_name(level)}.txt"
        table = {name.lower(): values for name, values in measure.read_wrdata(path).items()}
        for vector in ("time", "v(ckp)", "v(ckn)"):
            if vector not in table:
                raise measure.MeasureError(f"{path.name}: no column {vector}")
        difference = table["v(ckp)"] - table["v(ckn)"]
        hertz[level] = measure.window_frequencies(table["time"], difference, 0.0, [(level, start, stop)],
                                                  RING_CYCLES)[level]
    return measure.worst_gain(list(hertz), list(hertz.values())), hertz


def ripple(setting, code, volts, offset):
    """Amplitude of the reference component on vtune at the zero-charge phase.

    Each phase cycle gives the phasor of its own ripple, and the phasor at the zero-charge phase lies between
    those of the two phases that bracket it. At tt this agreed with a separate run at that phase within 1%."""
    table = spo.read_case(setting, code, volts, ("v(vtune)",))
    reference, _ = spo.edge_times(spo.SETTLE_CYCLES, spo.PHASES)
    phasors = [measure.fundamental_phasor(table["time"], table["v(vtune)"], spo.PERIOD,
                                          reference[spo.SETTLE_CYCLES + index] - spo.LEAD, 1)
               for index in range(len(spo.PHASES))]
    return abs(measure.phasor_at(spo.PHASES, phasors, offset))


def main():
    setting = spice.setting(BLOCKS, description="reference spur from the control ripple and the ring's gain")
    cases = [(code, volts) for code in CODES for volts in VOLTS]

    # ZERO-CHARGE PHASE AND RIPPLE
    spice.run(spo.deck(setting, "bsc_pfd, bsc_cp and bsc_lf: ripple at the zero-charge phase", spo.SETTLE_CYCLES,
                       spo.PHASES, cases, probes=("v(up)", "v(dn)", "v(vtune)")), setting.folder, "phase", minutes=30)
    offsets = {case: spo.case_figures(setting, *case)[0] for case in cases}
    amplitudes = {case: ripple(setting, *case, offsets[case]) for case in cases}

    # RING GAIN
    spice.run(ring_deck(setting), setting.folder, "ring", minutes=15)
    gain, hertz = ring_gain(setting)
    for level, value in hertz.items():
        print(f"ring_{level * 1000:.0f}mv_mhz = {value / 1e6:.2f}")
    print(f"kvco_mhz_per_v = {gain / 1e6:.2f}")

    spurs = {case: measure.spur_dbc(gain, amplitudes[case], REFERENCE_HZ) for case in cases}
    for (code, volts), value in spurs.items():
        name = spo.case_name(code, volts)
        print(f"offset_{name}_ps = {offsets[code, volts] * 1e12:.3f}")
        print(f"ripple_{name}_uv = {amplitudes[code, volts] * 1e6:.3f}")
        print(f"spur_{name}_dbc = {value:.2f}")
    print(f"ref_spur_dbc = {max(spurs.values()):.2f}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError) as error:
        sys.exit(f"spur: {error}")
