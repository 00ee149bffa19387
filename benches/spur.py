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
# The band search keeps the highest band whose ring runs at or below N times the reference at 0.70 V, and
# the ring's gain grows with its frequency, so the worst lock is at 1200 MHz in the band that search picks,
# between 0.70 V and one band step above. Bands 15 and 11 at 0.70 V give a first guess of that band, runs
# at 0.70 V of the guess and the band above it settle the band, each band run once, and the gain is taken
# over 0.6 to 0.85 V with the two other levels run at the final band only.
TARGET_HZ = 1200e6
SEARCH_LEVEL = 0.70
SEARCH_BANDS = (15, 11)
SEARCH_ROUNDS = 3
RING_LEVELS = (0.6, 0.70, 0.85)
# Every ring run takes the same step, 50 a cycle of the 1200 MHz target, so that the levels of the gain
# share their numerical error. The band-15 probe, near 1.5 GHz at tt, then gets about 40 steps a cycle.
RING_STEPS_PER_CYCLE = 50
RING_SLOWEST_HZ = 700e6  # sets the window's length; a slower ring fails the bench
RING_CYCLES = 4
RING_LOAD = "42f"  # one prescaler and one divide-by-two input on each output, and their wire

# Each run starts from its own operating point, because a vtune step would wait on the tuning pole
# (2 to 3 ns) and a short wait would understate the gain. The start-up error is common to all levels.
RING_START = 10e-9


def ring_window():
    return RING_START, RING_START + (RING_CYCLES + 1) / RING_SLOWEST_HZ


def ring_deck(setting, points):
    """The oscillator on its own bias, one run from the operating point at each (band, vtune) point."""
    step = 1 / (RING_STEPS_PER_CYCLE * TARGET_HZ)
    stop = ring_window()[1]
    runs = ["save v(ckp) v(ckn)"]
    for band, level in points:
        runs += [f"alter vband{bit} dc={setting.vdd * ((band >> bit) & 1):g}" for bit in range(4)]
        runs += [f"alter vtune dc={level:g}", f"tran {step:.4g} {stop:.6g} 0 {step:.4g}",
                 f"wrdata {ring_name(band, level)}.txt v(ckp) v(ckn)"]
    bands = "\n".join(f"vband{bit} band_src{bit} 0 0\n"
                      f"xband{bit} band_src{bit} 0 0 vlogic vlogic b{bit} sky130_fd_sc_hd__buf_1" for bit in range(4))
    newline = "\n"
    return f"""bsc_vco gain
{setting.includes()}.options method=trap klu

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
vtune tune_src 0 {SEARCH_LEVEL:g}
rtune tune_src vtune 6k
xvco vdda 0 vtune b0 b1 b2 b3 analog_pd vco_settle ib_vco ckp ckn bsc_vco
cload_ckp ckp 0 {RING_LOAD}
cload_ckn ckn 0 {RING_LOAD}
.ic v(xvco.s1p)=0 v(xvco.s1n)={{vdd}}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{newline.join(runs)}
.endc
.end
"""


def ring_name(band, level):
    return f"ring_b{band}_{level * 1000:.0f}mv"


def ring_hertz(setting, band, level):
    """Ring frequency of one run over its window."""
    start, stop = ring_window()
    path = setting.folder / f"{ring_name(band, level)}.txt"
    table = {name.lower(): values for name, values in measure.read_wrdata(path).items()}
    for vector in ("time", "v(ckp)", "v(ckn)"):
        if vector not in table:
            raise measure.MeasureError(f"{path.name}: no column {vector}")
    difference = table["v(ckp)"] - table["v(ckn)"]
    return measure.window_frequencies(table["time"], difference, 0.0, [(level, start, stop)], RING_CYCLES)[level]


def ring_gain(setting):
    """Band that the search picks for 1200 MHz, and the ring's worst local gain there in Hz/V.

    The bank's steps are not quite equal, so the band from bands 15 and 11 is only a first guess: each
    round needs the guess and the band above it at 0.70 V and moves one band until the pair brackets 1200 MHz."""
    high, low = SEARCH_BANDS
    probed = {}

    def probe(name, bands):
        spice.run(ring_deck(setting, [(band, SEARCH_LEVEL) for band in bands]), setting.folder, name, minutes=10)
        probed.update({band: ring_hertz(setting, band, SEARCH_LEVEL) for band in bands})

    probe("bands", SEARCH_BANDS)
    band = measure.search_band(probed[high], probed[low], high, low, TARGET_HZ)
    for round_ in range(SEARCH_ROUNDS):
        missing = [number for number in (band, band + 1) if number <= high and number not in probed]
        if missing:
            probe(f"ring{round_}", missing)
        if band < high and not probed[band + 1] > TARGET_HZ:
            band += 1
        elif band > 0 and probed[band] > TARGET_HZ:
            band -= 1
        else:
            break
    else:
        raise measure.MeasureError(f"no band bracketed {TARGET_HZ / 1e6:.0f} MHz at {SEARCH_LEVEL} V "
                                   f"in {SEARCH_ROUNDS} rounds")

    others = [level for level in RING_LEVELS if level != SEARCH_LEVEL]
    spice.run(ring_deck(setting, [(band, level) for level in others]), setting.folder, "levels", minutes=10)
    hertz = {level: probed[band] if level == SEARCH_LEVEL else ring_hertz(setting, band, level) for level in RING_LEVELS}
    return band, measure.worst_gain(list(hertz), list(hertz.values())), hertz


def ripple(setting, code, volts, offset):
    """Amplitude of the reference component on vtune at the zero-charge phase.

    Each phase cycle gives the phasor of its own ripple, and the phasor at the zero-charge phase lies between
    those of the two phases that bracket it. At tt, with the points at ±100 ps, this agreed with a separate run at
    that phase within 1%."""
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
    band, gain, hertz = ring_gain(setting)
    print(f"band = {band}")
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
    spice.bench_main(main, "spur")
