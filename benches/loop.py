"""Whole-loop bench: band, gain and lock voltage on the transistor core, the settling run, its model replay and ten transistor cycles."""

import argparse
import json
import os
import resource
import select
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bsc import measure, spice  # noqa: E402

LEAVES = ["bsc_bias", "bsc_pfd", "bsc_cp", "bsc_cp_amp", "bsc_lf", "bsc_vco", "bsc_presc", "bsc_swallow",
          "bsc_div2", "bsc_outbuf"]
BEHAVIOURAL_RING = spice.ROOT / "benches" / "behav" / "behav_ring.spice"
MODEL = spice.ROOT / "model"
REPLAY = spice.ROOT / "benches" / "loop_replay.sv"

REFERENCE_HZ = 50e6
REFERENCE_PERIOD = 1 / REFERENCE_HZ
RATIO = 24
TARGET_HZ = RATIO * REFERENCE_HZ
RING_PERIOD = 1 / TARGET_HZ
GAIN_TARGET = 1100.0  # I_cp * K_vco / N in A Hz/V
UNIT_CODE = 22  # code at which the unit current is measured
SEARCH_VOLTS = 0.70
CHORD_VOLTS = 0.95
REFINE_STEP = 0.015

SETTLING_CYCLES = 40
TEN_CYCLES = 10
FULL_CYCLES = 40
LOCK_WINDOW = (31, 40)
TEN_POWER = (5, 10)
FULL_POWER = (10, 40)

MAX_STEP = 17e-12
LOOSE_STEP = 100e-12  # settling run away from detector edges
STARTUP = 30e-9  # the transistor ring needs about 30 ns from its operating point to come within 0.1%
SETTLE = 5e-9  # after each step of band or control voltage
WINDOW = 8e-9
HOLD = 30e-9  # divider reset while the ring starts
PROBE_EDGE = 5e-9  # one reference edge early in the open-loop run, to time the reference drivers
LEAD = 10.5e-9  # least time from the pause to the first reference edge of a run
RELEASE = 2e-9  # filter nodes let go this long after the first reference edge
TRIAL_EDGE = 10e-9  # reference edge of the settling pre-run
SETTLING_START = 1e-9  # the settling run counts 25 from its start
ALIGNMENT = 50e-12  # largest start phase error a run accepts

CONTROLS = ["band0", "band1", "band2", "band3", "code0", "code1", "code2", "code3", "code4", "code5", "pump_en",
            "preset_en", "sel0", "sel1", "analog_pd", "vco_settle", "div_rst", "out_en", "bypass"]
RATIO_PINS = ["m0", "m1", "m2", "s0", "s1"]
CORE_PORTS = ["vdda", "0", "vccd", "0", "ref_clk", *CONTROLS[:10], *RATIO_PINS, *CONTROLS[10:], "fb_clk", "far_up",
              "far_dn", "clk_i", "clk_ib", "clk_q", "clk_qb"]
HELD = ["xcore.vctrl", "xcore.vtune", "xcore.xlf.nz"]
RING_KICK = ("xcore.xvco.s1p", "xcore.xvco.s1n")  # held low and high while the operating point is found
PROBES = {"ref": "v(ref_clk)", "fb": "v(fb_clk)", "ckp": "v(xcore.ckp)", "ckn": "v(xcore.ckn)",
          "pout": "v(xcore.pout)", "vctrl": "v(xcore.vctrl)", "vtune": "v(xcore.vtune)", "vnz": "v(xcore.xlf.nz)",
          "ip": "v(xcore.ip)", "in": "v(xcore.in)", "vdda": "i(vdda)", "vccd": "i(vccd)"}
OPEN_LOOP = ("ref", "fb", "ckp", "ckn", "pout", "ip", "in")


class Session:
    """One ngspice process that keeps its parsed circuit between analyses."""

    def __init__(self, folder, name, deck, minutes=120):
        self.folder, self.name, self.minutes, self.count = Path(folder), name, minutes, 0
        (self.folder / f"{name}.sp").write_text(deck)
        self.log = open(self.folder / f"{name}.log", "w")
        # ngspice buffers its output into a pipe, so without stdbuf the closing echo can wait there for ever.
        self.process = subprocess.Popen(["stdbuf", "-oL", "-eL", "ngspice", "-p", f"{name}.sp"], cwd=self.folder,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                        env=os.environ | {"OMP_NUM_THREADS": "1"})
        self.command()

    def command(self, *lines):
        """Send lines and return what ngspice printed for them; any ngspice error raises."""
        self.count += 1
        done = f"@@loop-{self.count}@@"
        self.process.stdin.write("".join(f"{line}\n" for line in (*lines, f"echo {done}")).encode())
        self.process.stdin.flush()
        output, deadline = "", time.monotonic() + self.minutes * 60
        while f"\n{done}\n" not in f"\n{output}":
            if not select.select([self.process.stdout], [], [], max(0.0, deadline - time.monotonic()))[0]:
                self.close()
                raise spice.SimulationError(f"{self.name}: ngspice ran over {self.minutes} minutes")
            chunk = os.read(self.process.stdout.fileno(), 65536)
            if not chunk:
                self.log.write(output)
                self.close()
                raise spice.SimulationError(f"{self.name}: ngspice ended; see {self.name}.log")
            output += chunk.decode(errors="replace")
        text = f"\n{output}".split(f"\n{done}\n")[0]
        self.log.write(text + "\n")
        self.log.flush()
        found = [line for line in spice.ERRORS.findall(text) if "warning" not in line.lower()]
        if found:
            raise spice.SimulationError(f"{self.name}: {found[0].strip()}")
        return text

    def waves(self, name, probes, stop):
        """Write the named probes of the analysis in hand and read them back by name."""
        output = f"{name}.txt"
        self.command(f"wrdata {output} {' '.join(probes.values())}")
        table = measure.read_wrdata(self.folder / output)
        columns = list(table.values())
        if len(columns) != len(probes) + 1:
            raise measure.MeasureError(f"{output}: {len(columns)} columns for {len(probes)} probes and time")
        if columns[0][-1] < stop - 1e-12:
            raise measure.MeasureError(f"{output}: the analysis stopped at {columns[0][-1]:.4e} s of {stop:.4e} s")
        return {"time": columns[0]} | dict(zip(probes, columns[1:]))

    def cpu_seconds(self):
        fields = Path(f"/proc/{self.process.pid}/stat").read_text().rsplit(")", 1)[1].split()
        return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.communicate(b"quit\n", timeout=60)
            except subprocess.TimeoutExpired:
                self.process.kill()
                self.process.wait()
        self.log.close()


# STIMULUS

def ratio_points(ratios, bit, vdd):
    """PWL times and values of one ratio pin (m0, m1, m2, s0, s1 by bit) for (time, N) steps with 100 ps edges."""
    def level(ratio):
        m, s = divmod(ratio, 4)
        if not 3 <= m <= 7 or s > m:
            raise ValueError(f"N = {ratio} is not reachable with the 4/5 prescaler")
        return vdd * ((m >> bit if bit < 3 else s >> (bit - 3)) & 1)

    points = [0.0, level(ratios[0][1])]
    for moment, ratio in ratios[1:]:
        points += [moment, points[-1], moment + 100e-12, level(ratio)]
    return points


def step_ratios(first_edge, before=RATIO, first_change=None):
    """N = 25 for feedback cycle 1 and 23 for cycle 4, each change at a falling reference edge.

    The change to 25 comes at the falling edge before the first reference edge, or at first_change, while
    the divider still counts before. Every schedule has the same number of steps, so that an altered
    source keeps its shape."""
    falling = [first_edge + (k - 0.5) * REFERENCE_PERIOD for k in range(5)]
    if first_change is not None:
        falling[0] = first_change
    return [(0.0, before), (falling[0], 25), (falling[1], RATIO), (falling[3], 23), (falling[4], RATIO)]


def steady_ratios(ratio):
    return [(0.0, ratio), (1e-6, ratio), (2e-6, ratio), (3e-6, ratio), (4e-6, ratio)]


def expected_counts(cycles):
    """Ring periods in feedback periods 1 to cycles under step_ratios."""
    counts = [RATIO] * cycles
    counts[0], counts[3] = 25, 23
    return counts


def band_search(ring_hz, target_hz, bits=4):
    """Binary search from the MSB: a band is kept while its ring frequency is at most the target."""
    band = 0
    for bit in reversed(range(bits)):
        trial = band | 1 << bit
        if ring_hz(trial) <= target_hz:
            band = trial
    return band


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


# MEASUREMENTS

def ring_edges(wave):
    return measure.crossings(wave["time"], wave["ckp"] - wave["ckn"], 0.0)


def edges_after(edges, start, stop=np.inf):
    edges = np.asarray(edges, float)
    return edges[(edges >= start) & (edges <= stop)]


def tuning_pole(before, after, step_time, settled):
    """Pole of the tuning path from ring edges around a step of the control voltage.

    before: edges at the old frequency up to step_time; after: edges from step_time on, of which at least four
    come after settled. The edges after the step are fitted to the phase of a first-order step from the old
    frequency, least squares in the new frequency for each time constant on a grid. Returns (pole in Hz, f0, f1)."""
    before, after = np.asarray(before, float), np.asarray(after, float)
    if before.size < 4 or np.count_nonzero(after >= settled) < 4:
        raise measure.MeasureError(f"{before.size} edges before the step and {np.count_nonzero(after >= settled)} "
                                   "after it settled; 4 of each are needed")
    if np.any(after < step_time) or np.any(before > step_time):
        raise measure.MeasureError("the edges are not split at the step")
    f0, phase0 = np.polyfit(before, np.arange(before.size), 1)
    if after[0] - before[-1] > 1.5 / f0:
        raise measure.MeasureError("a ring edge is missing at the step")
    elapsed = after - step_time
    lag = before.size + np.arange(after.size) - (phase0 + f0 * step_time)

    def fit(tau):
        shape = tau * (1 - np.exp(-elapsed / tau))
        ramp = elapsed - shape
        f1 = np.dot(ramp, lag - f0 * shape) / np.dot(ramp, ramp)
        return np.sum((lag - f1 * ramp - f0 * shape) ** 2), f1

    grid = np.geomspace(1e-12, 50e-9, 600)
    residuals = [fit(tau)[0] for tau in grid]
    best = int(np.argmin(residuals))
    if best in (0, grid.size - 1):
        raise measure.MeasureError("the tuning pole lies outside 3 MHz to 160 GHz")
    low, high = grid[best - 1], grid[best + 1]
    for _ in range(60):
        one, two = low + (high - low) * 0.382, low + (high - low) * 0.618
        if fit(one)[0] < fit(two)[0]:
            high = two
        else:
            low = one
    tau = (low + high) / 2
    f1 = fit(tau)[1]
    if abs(f1 - f0) < 1e-4 * f0:
        raise measure.MeasureError("the step moved the ring frequency by less than 0.01%")
    return 1 / (2 * np.pi * tau), float(f0), float(f1)


def divider_delays(ring, pout, fb, start):
    """Ring edge to prescaler output fall, and that fall to the feedback edge, for feedback edges after start."""
    ring, pout = np.asarray(ring, float), np.asarray(pout, float)
    stage = []
    for edge in edges_after(fb, start):
        falls = pout[pout < edge]
        if falls.size == 0:
            continue
        rises = ring[ring < falls[-1]]
        if rises.size == 0:
            continue
        stage.append((falls[-1] - rises[-1], edge - falls[-1]))
    if not stage:
        raise measure.MeasureError(f"no feedback edge after {start * 1e9:.3f} ns with a ring and prescaler edge before it")
    ring_to_pout, pout_to_fb = np.array(stage).T
    return float(np.mean(ring_to_pout)), float(np.mean(pout_to_fb)), len(stage)


def following_delay(cause, effect):
    """Mean delay from the last cause edge before each effect edge to it."""
    cause = np.asarray(cause, float)
    delays = [edge - cause[cause < edge][-1] for edge in np.asarray(effect, float) if np.any(cause < edge)]
    if not delays:
        raise measure.MeasureError("no effect edge has a cause edge before it")
    return float(np.mean(delays))


def frame_rates(ring, fb, delay, ratio=RATIO):
    """Mean ring frequency of each feedback period that holds exactly ratio ring periods, and the count of
    those that do not.

    Each feedback edge is moved back to a quarter ring period after the ring edge that caused it, so that a
    step of the ring's frequency inside the divider's delay does not add or drop an edge in the count."""
    ring, fb = np.asarray(ring, float), np.asarray(fb, float)
    if fb.size < 2:
        raise measure.MeasureError(f"{fb.size} feedback edges; 2 needed")
    cause = fb - delay
    index = np.clip(np.searchsorted(ring, cause), 1, ring.size - 1)
    boundaries = cause + 0.25 * (ring[index] - ring[index - 1])
    counts = measure.cycle_counts(ring, boundaries, 1)
    lengths = np.diff(fb)
    right = counts == ratio
    return ratio / lengths[right], int(np.count_nonzero(~right))


def detector_timing(t, reference, up, dn, vdd, start):
    """Reference edge to up edge, and the overlap of up and dn, averaged over the reference edges after start."""
    half = vdd / 2
    ref_rise = measure.crossings(t, reference, half)
    up_rise, up_fall = measure.crossings(t, up, half), measure.crossings(t, up, half, "fall")
    dn_rise, dn_fall = measure.crossings(t, dn, half), measure.crossings(t, dn, half, "fall")
    delays, overlaps = [], []
    for edge in ref_rise[ref_rise >= start]:
        rising_up, rising_dn = up_rise[up_rise > edge], dn_rise[dn_rise > edge - RING_PERIOD]
        if rising_up.size == 0 or rising_dn.size == 0:
            continue
        falling_up, falling_dn = up_fall[up_fall > rising_up[0]], dn_fall[dn_fall > rising_dn[0]]
        if falling_up.size == 0 or falling_dn.size == 0 or rising_up[0] - edge > 2e-9:
            continue
        delays.append(rising_up[0] - edge)
        overlaps.append(min(falling_up[0], falling_dn[0]) - max(rising_up[0], rising_dn[0]))
    if len(delays) < 3:
        raise measure.MeasureError(f"{len(delays)} reference edges with an up and dn pulse after them; 3 needed")
    if min(overlaps) <= 0:
        raise measure.MeasureError("up and dn do not overlap at lock")
    return float(np.mean(delays)), float(np.mean(overlaps))


def next_feedback(ring, fb, delay, after, ratio=RATIO):
    """First feedback edge at or after `after`, from the ring edges and one feedback edge of a steady divider.

    The ring's last measured edges give its period; edges beyond the data are extrapolated at that period."""
    ring, fb = np.asarray(ring, float), np.asarray(fb, float)
    if fb.size == 0 or ring.size < 8:
        raise measure.MeasureError("too few ring or feedback edges to predict the next feedback edge")
    source = np.searchsorted(ring, fb[-1] - delay + RING_PERIOD / 4) - 1
    if source < 0 or abs(ring[source] + delay - fb[-1]) > RING_PERIOD / 4:
        raise measure.MeasureError("the last feedback edge does not follow a ring edge by the divider delay")
    period = (ring[-1] - ring[-8]) / 7
    index = source
    while True:
        index += ratio
        edge = ring[index] if index < ring.size else ring[-1] + (index - ring.size + 1) * period
        if edge + delay >= after:
            return float(edge + delay)


def correction(errors, vctrl):
    """Phase error drop from cycle 1 to 3 and vctrl rise over the same cycles, from per-cycle samples."""
    errors, vctrl = np.asarray(errors, float), np.asarray(vctrl, float)
    if errors.size < 4 or vctrl.size < 4:
        raise measure.MeasureError("the correction needs cycles 0 to 3")
    if not (np.all(np.isfinite(errors[:4])) and np.all(np.isfinite(vctrl[:4]))):
        raise measure.MeasureError("a phase error or vctrl sample of cycles 0 to 3 is not finite")
    return float(errors[1] - errors[3]), float(vctrl[3] - vctrl[1])


def count_errors(counts, expected):
    """Feedback periods whose ring count differs from the ratio schedule."""
    counts, expected = np.asarray(counts), np.asarray(expected)
    if counts.shape != expected.shape or counts.size == 0:
        raise measure.MeasureError(f"{counts.size} counted periods for {expected.size} expected")
    return int(np.count_nonzero(counts != expected))


def agreement_pct(model, transistor, first=1):
    """Largest cycle-by-cycle difference of two phase-error series from cycle first on, over the transistors' peak."""
    model, transistor = np.asarray(model, float), np.asarray(transistor, float)
    if model.shape != transistor.shape or model.size <= first:
        raise measure.MeasureError(f"{model.size} model cycles against {transistor.size} transistor cycles")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(transistor))):
        raise measure.MeasureError("a phase error is not finite")
    peak = np.max(np.abs(transistor[first:]))
    if not peak > 0:
        raise measure.MeasureError("the transistors' phase error has no peak")
    return float(np.max(np.abs(model[first:] - transistor[first:])) / peak * 100)


def write_errors(path, reference, feedback, errors, vctrl):
    with open(path, "w") as table:
        table.write("cycle,reference_ns,feedback_ns,phase_error_ps,vctrl_v\n")
        for k, error in enumerate(errors):
            table.write(f"{k},{reference[k] * 1e9:.6f},{feedback[k] * 1e9:.6f},{error * 1e12:.3f},{vctrl[k]:.6f}\n")


def phase_errors(wave, first_edge, cycles, vdd):
    """Reference and feedback edges of a closed-loop run from first_edge on, their errors and vctrl at each
    reference edge."""
    t = wave["time"]
    reference = edges_after(measure.crossings(t, wave["ref"], vdd / 2), first_edge - RING_PERIOD)
    feedback = edges_after(measure.crossings(t, wave["fb"], vdd / 2), first_edge - RING_PERIOD)
    errors = measure.cycle_errors(reference, feedback, cycles)
    vctrl = np.interp(reference[:cycles + 1], t, wave["vctrl"])
    return reference, feedback, errors, vctrl


def run_figures(prefix, wave, first_edge, cycles, vdd):
    """Phase errors of a closed-loop run and the figures common to every run, printed under prefix."""
    reference, feedback, errors, vctrl = phase_errors(wave, first_edge, cycles, vdd)
    dropped, rise = correction(errors, vctrl)
    figure(f"{prefix}start_phase_ps", errors[0] * 1e12)
    figure(f"{prefix}peak_phase_ps", measure.worst_error(errors, 0, cycles) * 1e12)
    figure(f"{prefix}first_late_edge", measure.first_late(errors, RING_PERIOD / 2))
    figure(f"{prefix}correction_ps", dropped * 1e12)
    figure(f"{prefix}vctrl_rise_mv", rise * 1e3)
    return reference, feedback, errors, vctrl


# TRANSISTOR CORE

class Core:
    """The transistor core in one ngspice session and one transient, paused between the bench's steps."""

    def __init__(self, setting):
        self.setting, self.vdd, self.folder = setting, setting.vdd, setting.folder
        self.session, self.paused = None, None
        self.band, self.code = 8, UNIT_CODE

    def open(self):
        vdd = self.vdd
        lines = ["* loop core", self.setting.includes() + f".include {spice.ROOT / 'spice' / 'bsc_core.spice'}", "",
                 "* SUPPLIES", f"Vdda vdda 0 {vdd}", f"Vccd vccd 0 {vdd}", f"Vbench bench 0 {vdd}", "",
                 "* REFERENCE THROUGH KIT INVERTERS",
                 f"Vref ref_source 0 pulse(0 {vdd} {PROBE_EDGE:.6e} 100p 100p 9.9n 1)",
                 "xref1 ref_source 0 0 bench bench ref_bar sky130_fd_sc_hd__inv_2",
                 "xref2 ref_bar 0 0 bench bench ref_clk sky130_fd_sc_hd__inv_2", "",
                 "* CONTROLS THROUGH 1 KOHM"]
        levels = {"out_en": 1} | {f"code{k}": UNIT_CODE >> k & 1 for k in range(6)}
        levels |= {f"band{k}": self.band >> k & 1 for k in range(4)}
        # pump_en stays low in the open-loop run, where dn stands high for microseconds, and rises with the
        # filter's release, as the sequencer raises it on the edge that ends the preset.
        pulses = {"div_rst": f"pulse({vdd} 0 {HOLD:.6e} 100p 100p 1 2)", "pump_en": f"pulse(0 {vdd} 1 100p 100p 1 2)"}
        for pin in CONTROLS:
            source = pulses.get(pin, f"{vdd * levels.get(pin, 0):g}")
            lines += [f"V{pin} {pin}_source 0 {source}", f"R{pin} {pin}_source {pin} 1k"]
        for bit, pin in enumerate(RATIO_PINS):
            points = " ".join(f"{x:.6e}" for x in ratio_points(steady_ratios(RATIO), bit, vdd))
            lines += [f"V{pin} {pin}_source 0 pwl({points})", f"R{pin} {pin}_source {pin} 1k"]
        lines += ["", "* CORE AND ITS LOADS", f"xcore {' '.join(CORE_PORTS)} bsc_core",
                  "Cfb fb_clk 0 5f", "Cfar_up far_up 0 5f", "Cfar_dn far_dn 0 5f",
                  *(f"C{pin} {pin} 0 100f" for pin in ("clk_i", "clk_ib", "clk_q", "clk_qb")), ""]

        # Switches hold the filter nodes at vforce until vhold falls, which the bench moves to the start of
        # a closed-loop run. Until then the ring runs open loop at whatever vforce is altered to.
        lines += ["* FILTER HELD", f"Vforce force 0 {SEARCH_VOLTS}", "Vhold hold 0 pulse(1 1 0 1p 1p 1 2)",
                  *(f"Shold{k} {node} force hold 0 holding" for k, node in enumerate(HELD)),
                  ".model holding sw(vt=0.5 vh=0 ron=1 roff=1e12)", ""]

        # The transistor ring is symmetric and stays at its operating point unless one stage is held apart.
        held = {"xcore.up": 0, "xcore.dn": 0, "xcore.upb": vdd, "xcore.dnb": vdd} | dict(zip(RING_KICK, (0.0, vdd)))
        lines += ["* DETECTOR AND RING START STATE",
                  ".ic " + " ".join(f"v({node})={value:g}" for node, value in held.items()), "",
                  ".option method=trap klu", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                  f"save {' '.join(PROBES.values())}", ".endc", ".end", ""]
        self.session = Session(self.folder, "core", "\n".join(lines))

    def close(self):
        if self.session is not None:
            self.session.close()
            self.session = None

    def cpu_seconds(self):
        return self.session.cpu_seconds() if self.session else 0.0

    def advance(self, name, stop, commands=(), probes=OPEN_LOOP):
        """Alter sources, run the transient on to stop (starting it the first time) and read the probes."""
        run = f"tran 10p 2u 0 {MAX_STEP:.3e}" if self.paused is None else "resume"
        self.session.command(*commands, "delete all", f"stop when time > {stop:.6e}", run)
        wave = self.session.waves(name, {key: PROBES[key] for key in probes}, stop)
        self.paused = float(wave["time"][-1])
        return wave

    def set_band(self, band):
        self.band = band
        return [f"alter vband{k} dc = {self.vdd * (band >> k & 1):g}" for k in range(4)]

    def set_code(self, code):
        self.code = code
        return [f"alter vcode{k} dc = {self.vdd * (code >> k & 1):g}" for k in range(6)]

    def ring(self, name, band, vctrl):
        """Ring frequency open loop at a band and control voltage, SETTLE after the step, and the wave."""
        begin = STARTUP if self.paused is None else self.paused + SETTLE
        wave = self.advance(name, begin + WINDOW, [*self.set_band(band), f"alter vforce dc = {vctrl:.6f}"])
        return measure.frequency(wave["time"], wave["ckp"] - wave["ckn"], 0.0, start=begin, stop=begin + WINDOW)

    def close_loop(self, name, first_edge, reference_delay, cycles):
        """Continue the paused transient as a closed-loop run whose first reference edge is first_edge."""
        vdd, release = self.vdd, first_edge + RELEASE
        commands = [f"alter @vref[pulse] = [ 0 {vdd:g} {first_edge - reference_delay:.6e} 100p 100p 9.9n 20n ]",
                    f"alter @vhold[pulse] = [ 1 0 {release:.6e} 1p 1p 1 2 ]",
                    f"alter @vpump_en[pulse] = [ 0 {vdd:g} {release:.6e} 100p 100p 1 2 ]"]
        for bit, pin in enumerate(RATIO_PINS):
            points = " ".join(f"{x:.6e}" for x in ratio_points(step_ratios(first_edge), bit, vdd))
            commands.append(f"alter @v{pin}[pwl] = [ {points} ]")
        stop = first_edge + cycles * REFERENCE_PERIOD + 5e-9
        return self.advance(name, stop, commands, probes=tuple(PROBES))

    def pump_current(self, name, code, vctrl, side="up"):
        """Static pump output current into vctrl held at vctrl, up or dn asserted, in a deck of its own."""
        vdd = self.vdd
        up = side == "up"
        lines = [f"* loop {name}", self.setting.includes().rstrip(), "",
                 f"Vdda vdda 0 {vdd}", "Vpd pd 0 0",
                 "xbias vdda 0 pd vp055 vp070 vp085 vp115 ib_cp ib_amp ib_vco ib_presc ib_div2 ib_buf bsc_bias",
                 *(f"R{pin} {pin} 0 2k" for pin in ("ib_vco", "ib_presc", "ib_div2", "ib_buf")),
                 *(f"C{pin} {pin} 0 1p" for pin in ("vp055", "vp070", "vp085", "vp115")),
                 f"Vup up 0 {vdd * up}", f"Vupb upb 0 {vdd * (not up)}", f"Vdn dn 0 {vdd * (not up)}",
                 f"Vdnb dnb 0 {vdd * up}", f"Ven en 0 {vdd}",
                 *(f"Vcode{k} code{k} 0 {vdd * (code >> k & 1)}" for k in range(6)),
                 "xcp vdda 0 up upb dn dnb code0 code1 code2 code3 code4 code5 en pd ib_cp ib_amp vctrl bsc_cp",
                 f"Vout vctrl 0 {vctrl:.6f}",
                 ".control", "set num_threads=1", "op", "print i(vout)", ".endc", ".end", ""]
        log = spice.run("\n".join(lines), self.folder, name)
        return measure.finite("pump current", spice.measures(log, ["i(vout)"])["i(vout)"])

    def vtune_load(self, band, vtune):
        """Capacitance that the transistor oscillator puts on vtune, from a 1 MHz AC current, in a deck of its own."""
        vdd = self.vdd
        lines = ["* loop vtune load", self.setting.includes().rstrip(), "",
                 f"Vdda vdda 0 {vdd}", "Vpd pd 0 0", "Vsettle settle 0 0",
                 "xbias vdda 0 pd vp055 vp070 vp085 vp115 ib_cp ib_amp ib_vco ib_presc ib_div2 ib_buf bsc_bias",
                 *(f"R{pin} {pin} 0 2k" for pin in ("ib_cp", "ib_amp", "ib_presc", "ib_div2", "ib_buf")),
                 *(f"Vb{k} b{k} 0 {vdd * (band >> k & 1)}" for k in range(4)),
                 f"Vtune vtune 0 dc {vtune:.6f} ac 1",
                 "xvco vdda 0 vtune b0 b1 b2 b3 pd settle ib_vco ckp ckn bsc_vco",
                 "Cckp ckp 0 20f", "Cckn ckn 0 20f",
                 ".control", "set num_threads=1", "ac lin 1 1meg 1meg",
                 "let load = -imag(i(vtune)) / (2 * pi * 1e6)", "print load", ".endc", ".end", ""]
        log = spice.run("\n".join(lines), self.folder, "vtune_load")
        return measure.finite("vtune load", spice.measures(log, ["load"])["load"])


def cpu_now(core):
    return spice.cpu_seconds() + core.cpu_seconds()


def open_loop(core, vdd, cpu):
    """Band, lock voltage, pump code and the open-loop fits on the paused transistor transient."""
    core.open()
    cpu["parse"] = cpu_now(core)

    # BAND SEARCH
    search = {}

    def search_hz(band):
        search[band] = core.ring(f"band{band:02d}", band, SEARCH_VOLTS)
        return search[band]

    band = band_search(search_hz, TARGET_HZ)
    cpu["band"] = cpu_now(core)
    figure("band", band)

    # LOCK VOLTAGE
    band_set = core.paused
    table = {SEARCH_VOLTS: search[band]} if band in search else {}
    if not table:
        table[SEARCH_VOLTS] = core.ring("chord_low", band, SEARCH_VOLTS)
    table[CHORD_VOLTS] = core.ring("chord_high", band, CHORD_VOLTS)
    vlock, gain = measure.lock_point([SEARCH_VOLTS, CHORD_VOLTS], [table[SEARCH_VOLTS], table[CHORD_VOLTS]], TARGET_HZ)

    # A lock point inside a 30 mV pair is interpolated to well within 2 mV, so one pair is enough when it
    # brackets the lock point and a second is centred on the new estimate when it does not.
    for attempt in range(2):
        volts = [vlock - REFINE_STEP, vlock + REFINE_STEP]
        table[volts[0]] = core.ring(f"lock{attempt}_low", band, volts[0])
        step_time = core.paused
        table[volts[1]] = core.ring(f"lock{attempt}_high", band, volts[1])
        vlock, gain = measure.lock_point(volts, [table[v] for v in volts], TARGET_HZ)
        if volts[0] <= vlock <= volts[1]:
            break
    else:
        raise measure.MeasureError(f"the lock voltage {vlock:.4f} V lies outside its refining pair twice")
    cpu["gain"] = cpu_now(core)
    figure("vlock_v", vlock)
    figure("kvco_mhz_per_v", gain / 1e6)
    figure("kvco_over_n_mhz_per_v", gain / RATIO / 1e6)

    # PUMP CODE
    unit = core.pump_current("pump_unit", UNIT_CODE, vlock) / UNIT_CODE
    code = measure.pump_code(gain, unit, RATIO, GAIN_TARGET)
    current = core.pump_current("pump_code", code, vlock)
    sink = -core.pump_current("pump_code_dn", code, vlock, "dn")
    figure("code", code)
    figure("icp_ua", current * 1e6)
    figure("icp_dn_ua", sink * 1e6)

    # LOCK POINT, CODE SET
    begin = core.paused + SETTLE
    wave = core.advance("lock_point", begin + WINDOW, [*core.set_code(code), f"alter vforce dc = {vlock:.6f}"])
    t = wave["time"]
    table[vlock] = measure.frequency(t, wave["ckp"] - wave["ckn"], 0.0, start=begin, stop=begin + WINDOW)
    cpu["pump"] = cpu_now(core)
    figure("lock_error_ppm", (table[vlock] / TARGET_HZ - 1) * 1e6)

    # DIVIDER AND REFERENCE TIMING
    ring = ring_edges(wave)
    pout = measure.crossings(t, wave["pout"], vdd / 2, "fall")
    fb = measure.crossings(t, wave["fb"], vdd / 2)
    ring_to_pout, pout_to_fb, used = divider_delays(ring, pout, fb, band_set + SETTLE)
    probe = measure.crossings(t, wave["ref"], vdd / 2)
    if probe.size != 1:
        raise measure.MeasureError(f"{probe.size} reference edges in the open-loop run; 1 expected")
    figure("div_delay_ps", (ring_to_pout + pout_to_fb) * 1e12)
    figure("div_stage_ps", pout_to_fb * 1e12)
    figure("div_edges", used)
    fall = pout_fall_time(t, wave["pout"], vdd, pout)
    return {"band": band, "code": code, "vlock": vlock, "gain": gain, "unit_up": current / code,
            "unit_dn": sink / code, "table": table, "ring": ring, "fb": fb, "ring_to_pout": ring_to_pout,
            "pout_to_fb": pout_to_fb, "reference_delay": float(probe[0]) - PROBE_EDGE, "pout_fall": fall,
            "step_time": step_time, "band_set": band_set, "wave": wave}


def divider_figures(fit, wave):
    """The divide-by-two's delay for the model's file, and the open-loop frames' count and fastest rate.

    The output gate stays shut without a reference, so the divide-by-two is timed at its CML output."""
    t, ring = wave["time"], fit["ring"]
    quadrature = measure.crossings(t, wave["ip"] - wave["in"], 0.0)
    fit["div2_delay_s"] = following_delay(ring, edges_after(quadrature, fit["band_set"] + SETTLE))
    delay = fit["ring_to_pout"] + fit["pout_to_fb"]
    rates, miscounts = frame_rates(ring, edges_after(fit["fb"], HOLD + RING_PERIOD), delay)
    if miscounts or rates.size == 0:
        raise measure.MeasureError(f"{miscounts} of the open-loop feedback periods do not hold {RATIO} ring periods")
    figure("div2_delay_ps", fit["div2_delay_s"] * 1e12)
    figure("open_frames", rates.size)
    figure("div_fmax_seen_mhz", rates.max() / 1e6)


def pout_fall_time(t, pout, vdd, falls):
    """20-80% fall time of the prescaler output at its last fall."""
    if falls.size == 0:
        raise measure.MeasureError("the prescaler output never falls")
    edge = falls[-1]
    near = (t > edge - 200e-12) & (t < edge + 200e-12)
    high = measure.crossings(t[near], pout[near], 0.8 * vdd, "fall")
    low = measure.crossings(t[near], pout[near], 0.2 * vdd, "fall")
    if high.size != 1 or low.size != 1:
        raise measure.MeasureError("the prescaler output's last fall has no clean 20-80% edge")
    return float(low[0] - high[0])


def closed_loop(core, fit, cycles, name):
    """Align the first reference edge on the running feedback and run cycles reference cycles closed loop."""
    delay = fit["ring_to_pout"] + fit["pout_to_fb"]
    first_edge = next_feedback(fit["ring"], fit["fb"], delay, core.paused + LEAD)
    wave = core.close_loop(name, first_edge, fit["reference_delay"], cycles)
    return first_edge, wave


# SETTLING RUN

def settling_deck(setting, fit, trial_edge):
    """The transistor detector, pump, filter and bias around the behavioural ring and dividers."""
    vdd, table = setting.vdd, fit["behavioural"]
    volts = " ".join(f"{v:.6f}" for v in table["volts"])
    hertz = " ".join(f"{f:.6e}" for f in table["hertz"])
    stage_fall = fit["pout_fall"] / 0.6
    # The dac_bridge edge crosses half swing half its ramp after the event, and three 1 ps gates lie before it.
    delay = fit["ring_to_pout"] - stage_fall / 2 - 3e-12
    if delay <= 0:
        raise measure.MeasureError(f"the ring-to-prescaler delay {fit['ring_to_pout'] * 1e12:.1f} ps is shorter "
                                   "than the behavioural edge")
    lines = ["* loop settling run", setting.includes() + f".include {BEHAVIOURAL_RING}", "",
             "* SUPPLIES", f"Vdda vdda 0 {vdd}", f"Vccd vccd 0 {vdd}", f"Vbench bench 0 {vdd}", "",
             "* REFERENCE THROUGH KIT INVERTERS", f"Vref ref_source 0 pulse(0 {vdd} {trial_edge:.6e} 100p 100p 9.9n 20n)",
             "xref1 ref_source 0 0 bench bench ref_bar sky130_fd_sc_hd__inv_2",
             "xref2 ref_bar 0 0 bench bench ref_clk sky130_fd_sc_hd__inv_2", "",
             "* CONTROLS THROUGH 1 KOHM"]
    levels = {"pump_en": 1} | {f"code{k}": fit["code"] >> k & 1 for k in range(6)}
    for pin in ("code0", "code1", "code2", "code3", "code4", "code5", "pump_en", "preset_en", "sel0", "sel1",
                "analog_pd"):
        lines += [f"V{pin} {pin}_source 0 {vdd * levels.get(pin, 0):g}", f"R{pin} {pin}_source {pin} 1k"]
    for bit, pin in enumerate(RATIO_PINS):
        points = " ".join(f"{x:.6e}" for x in ratio_points(step_ratios(trial_edge, 25, SETTLING_START), bit, vdd))
        lines += [f"V{pin} {pin}_source 0 pwl({points})", f"R{pin} {pin}_source {pin} 1k"]
    lines += ["", "* TRANSISTOR BLOCKS",
              "xbias vdda 0 analog_pd vp055 vp070 vp085 vp115 ib_cp ib_amp ib_vco ib_presc ib_div2 ib_buf bsc_bias",
              *(f"R{pin} {pin} 0 2k" for pin in ("ib_vco", "ib_presc", "ib_div2", "ib_buf")),
              "xpfd vccd 0 ref_clk fb_clk up upb dn dnb far_up far_dn bsc_pfd",
              "xcp vdda 0 up upb dn dnb code0 code1 code2 code3 code4 code5 pump_en analog_pd ib_cp ib_amp vctrl bsc_cp",
              "xlf vdda 0 vctrl vtune vp055 vp070 vp085 vp115 sel0 sel1 preset_en bsc_lf", "",
              "* BEHAVIOURAL RING AND DIVIDERS",
              f".model ring_table d_osc(cntl_array=[{volts}] freq_array=[{hertz}] duty_cycle=0.5 init_phase=0 "
              "rise_delay=1p fall_delay=1p)",
              f".model ring_delay d_buffer(rise_delay={delay:.4e} fall_delay={delay:.4e})",
              f".model ratio_in adc_bridge(in_low={vdd / 2:g} in_high={vdd / 2:g} rise_delay=1p fall_delay=1p)",
              f".model stage_out dac_bridge(out_low=0 out_high={vdd:g} out_undef={vdd / 2:g} t_rise={stage_fall:.4e} "
              f"t_fall={stage_fall:.4e})",
              f"xring vtune 0 m0 m1 m2 s0 s1 ring_clk ring_rst_b behav_ring tau={1 / (2 * np.pi * fit['pole_hz']):.6e} "
              f"cin={fit['vtune_load']:.6e}", "",
              "* FEEDBACK REGISTER AND BUFFER OF THE COUNTERS",
              "xclkbuf ring_clk 0 0 vccd vccd clk_int sky130_fd_sc_hd__clkbuf_4",
              "xfbreg clk_int vccd ring_rst_b 0 0 vccd vccd fb_q sky130_fd_sc_hd__dfrtn_1",
              "xfbbuf fb_q 0 0 vccd vccd fb_clk sky130_fd_sc_hd__buf_4",
              "cw_pout ring_clk 0 4f", "cw_clk_int clk_int 0 5f", "cw_fb_q fb_q 0 1f",
              "Cclk_pins clk_int 0 13f $ clock pins of the seven other counter flops", "",
              "* CORE WIRES AND LOADS",
              "cw_fb fb_clk 0 6f", "Cfb fb_clk 0 5f", "cw_up up 0 3f", "cw_upb upb 0 3f", "cw_dn dn 0 3f",
              "cw_dnb dnb 0 3f", "cw_ib_cp ib_cp 0 3f", "Cfar_up far_up 0 5f", "Cfar_dn far_dn 0 5f", "",
              "* FILTER START STATE",
              f"Vforce force 0 {table['lock']:.6f}", "Vhold hold 0 pulse(1 0 1p 1p 1p 1 2)",
              "Shold0 vctrl force hold 0 holding", "Shold1 vtune force hold 0 holding", "Shold2 xlf.nz force hold 0 holding",
              ".model holding sw(vt=0.5 vh=0 ron=1 roff=1e12)", "",
              ".ic v(up)=0 v(dn)=0 " + f"v(upb)={vdd:g} v(dnb)={vdd:g}",
              ".option method=trap klu", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "save v(ref_clk) v(fb_clk) v(ring_clk) v(vctrl) v(vtune) v(xlf.nz) v(up) v(dn)", ".endc", ".end", ""]
    return "\n".join(lines)


def behavioural_table(table, target=TARGET_HZ, reach=0.4):
    """The measured (volts, Hz) points of the chosen band, extended linearly by reach volts at each end, and
    the control voltage at which the table meets target."""
    volts = np.array(sorted(table))
    hertz = np.array([table[v] for v in volts])
    if volts.size < 2 or np.any(np.diff(hertz) <= 0):
        raise measure.MeasureError("the ring table needs two or more points rising with control voltage")
    low = hertz[0] - (hertz[1] - hertz[0]) / (volts[1] - volts[0]) * reach
    high = hertz[-1] + (hertz[-1] - hertz[-2]) / (volts[-1] - volts[-2]) * reach
    volts = np.concatenate([[volts[0] - reach], volts, [volts[-1] + reach]])
    hertz = np.concatenate([[low], hertz, [high]])
    if hertz[0] <= 0:
        raise measure.MeasureError("the ring table runs below zero frequency")
    if not hertz[0] < target < hertz[-1]:
        raise measure.MeasureError(f"the ring table does not reach {target / 1e6:.1f} MHz")
    lock = float(np.interp(target, hertz, volts))
    return {"volts": volts, "hertz": hertz, "lock": lock}


def settling_run(setting, fit):
    """The settling run: a pre-run times the first feedback edge, the run places the reference on it."""
    folder = setting.folder
    session = Session(folder, "settling", settling_deck(setting, fit, TRIAL_EDGE))
    try:
        probes = {"ref": "v(ref_clk)", "fb": "v(fb_clk)", "ring_clk": "v(ring_clk)"}
        session.command(f"tran 10p {TRIAL_EDGE + 2e-9:.6e} 0 {LOOSE_STEP:.3e}")
        wave = session.waves("settling_pre", probes, TRIAL_EDGE + 2e-9)
        t, vdd = wave["time"], setting.vdd
        reference = measure.crossings(t, wave["ref"], vdd / 2)
        feedback = measure.crossings(t, wave["fb"], vdd / 2)
        clock = measure.crossings(t, wave["ring_clk"], vdd / 2, "fall")
        if reference.size != 1 or feedback.size != 1 or clock.size != 1:
            raise measure.MeasureError(f"the settling pre-run has {reference.size} reference, {feedback.size} "
                                       f"feedback and {clock.size} divider clock edges; one of each expected")
        first_edge, stage = float(feedback[0]), float(feedback[0] - clock[0])
        source = first_edge - (reference[0] - TRIAL_EDGE)
        stop = first_edge + SETTLING_CYCLES * REFERENCE_PERIOD + 5e-9
        commands = [f"alter @vref[pulse] = [ 0 {vdd:g} {source:.6e} 100p 100p 9.9n 20n ]"]
        for bit, pin in enumerate(RATIO_PINS):
            points = " ".join(f"{x:.6e}" for x in ratio_points(step_ratios(first_edge, 25, SETTLING_START), bit, vdd))
            commands.append(f"alter @v{pin}[pwl] = [ {points} ]")
        session.command(*commands, f"tran 10p {stop:.6e} 0 {LOOSE_STEP:.3e}")
        probes = {"ref": "v(ref_clk)", "fb": "v(fb_clk)", "vctrl": "v(vctrl)", "vtune": "v(vtune)", "vnz": "v(xlf.nz)",
                  "up": "v(up)", "dn": "v(dn)"}
        wave = session.waves("settling_run", probes, stop)
    finally:
        session.close()
    return first_edge, wave, stage


def record_fits(path, fit):
    """The fitted values of this run, for reading by hand; the bench never reads them back."""
    plain = {key: value for key, value in fit.items() if key not in ("ring", "fb", "table", "behavioural")}
    plain["table"] = {f"{volts:.6f}": hertz for volts, hertz in sorted(fit["table"].items())}
    plain["behavioural"] = {key: np.asarray(value).tolist() for key, value in fit["behavioural"].items()}
    path.write_text(json.dumps(plain, indent=1) + "\n")


# MODEL REPLAY

def model_params(fit, timing, div_delay):
    """The model's parameters for a replay that holds the chosen band.

    Every band gets the chosen band's table, because the parameter file needs them all and the replay never
    leaves that band. The transistor divider counted every frame of the open-loop and closed-loop runs right,
    so the model's divider limit is put just above the top of the table, where the model's ring cannot go."""
    table = fit["behavioural"]
    params = {"ref_hz": REFERENCE_HZ}
    params |= {f"vco_volts_{i}": volts for i, volts in enumerate(table["volts"])}
    params |= {f"vco_hz_{band}_{i}": hertz for band in range(16) for i, hertz in enumerate(table["hertz"])}
    params |= {"vco_pole_hz": fit["pole_hz"], "cp_unit_up_a": fit["unit_up"], "cp_unit_dn_a": fit["unit_dn"],
               "pfd_reset_s": timing["pfd_reset_s"], "pfd_delay_s": timing["pfd_delay_s"]}
    params |= fit["filter"]
    params |= {"div_delay_s": div_delay, "div_fmax_hz": 1.01 * max(table["hertz"]), "div2_delay_s": fit["div2_delay_s"]}
    return params


def write_pairs(path, pairs, comment):
    lines = [f"# {comment}"]
    for key, value in pairs.items():
        if not np.isfinite(value):
            raise measure.MeasureError(f"{key} is not a finite number")
        lines.append(f"{key} {value:.12g}")
    Path(path).write_text("\n".join(lines) + "\n")


def compile_replay(folder):
    sources = sorted(MODEL.glob("*.sv"))
    if not sources:
        raise measure.MeasureError(f"no model under {MODEL.relative_to(spice.ROOT)}")
    target = folder / "replay.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(target), *map(str, sources), str(REPLAY)],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise spice.SimulationError(f"iverilog: {(done.stdout + done.stderr).strip()[:400]}")
    return target


def replay(program, name, params, state, band, code, first_edge, cycles, stop=None):
    """One replay in Icarus; returns the reference edges, vctrl at each and the feedback edges, in seconds."""
    folder = Path(program).parent
    write_pairs(folder / f"{name}.params", params, f"model parameters of the {name} replay")
    write_pairs(folder / f"{name}.state", state, f"state at the start of the {name} replay")
    arguments = [f"+params={name}.params", f"+state={name}.state", f"+band={band}", f"+code={code}",
                 f"+first={first_edge * 1e9:.6f}", f"+cycles={cycles}"]
    if stop is not None:
        arguments.append(f"+stop={stop * 1e9:.6f}")
    done = subprocess.run(["vvp", "-n", str(program), *arguments], cwd=folder, capture_output=True, text=True,
                          timeout=600)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "FATAL" in done.stdout + done.stderr:
        raise spice.SimulationError(f"the {name} replay failed; see {name}.log")
    reference, vctrl, feedback = [], [], []
    for line in done.stdout.splitlines():
        words = line.split()
        if words[:1] == ["ref"] and len(words) == 3:
            reference.append(float(words[1]) * 1e-9)
            vctrl.append(float(words[2]))
        elif words[:1] == ["fb"] and len(words) == 2:
            feedback.append(float(words[1]) * 1e-9)
    return np.array(reference), np.array(vctrl), np.array(feedback)


def model_errors(program, name, params, state, band, code, start_error, cycles):
    """The model's phase errors under the run's stimulus, its first reference edge placed start_error ahead
    of its own first feedback edge, as in the run it replays."""
    _, _, early = replay(program, f"{name}_pre", params, state, band, code, 1e-6, 0, stop=30e-9)
    if early.size == 0:
        raise measure.MeasureError(f"the {name} replay gives no feedback edge in 30 ns")
    first_edge = early[0] - start_error
    reference, vctrl, feedback = replay(program, name, params, state, band, code, first_edge, cycles)
    feedback = edges_after(feedback, first_edge - RING_PERIOD)
    errors = measure.cycle_errors(reference, feedback, cycles)
    if abs(feedback[0] - early[0]) > 1e-12:
        raise measure.MeasureError(f"the {name} replay's first feedback edge moved from its pre-run")
    return errors, vctrl


def agreement_figures(suffix, model, transistor):
    figure(f"model_error{suffix}_pct", agreement_pct(model, transistor))
    model_late = measure.first_late(model, RING_PERIOD / 2)
    figure(f"model{suffix}_first_late_edge", model_late)
    return model_late, measure.first_late(transistor, RING_PERIOD / 2)


def write_comparison(path, transistor, model):
    with open(path, "w") as table:
        table.write("cycle,run_ps,model_ps\n")
        for k, (one, other) in enumerate(zip(transistor, model)):
            table.write(f"{k},{one * 1e12:.3f},{other * 1e12:.3f}\n")


# BENCH STAGES

def stage_loop(setting):
    vdd, folder = setting.vdd, setting.folder
    cpu = {"start": spice.cpu_seconds()}
    core, failed = Core(setting), []
    try:
        fit = open_loop(core, vdd, cpu)

        # FITS FOR THE SETTLING RUN
        wave = fit.pop("wave")
        divider_figures(fit, wave)
        edges = ring_edges(wave)
        before = edges_after(edges, fit["step_time"] - WINDOW, fit["step_time"])
        after = edges_after(edges, fit["step_time"], fit["step_time"] + SETTLE + WINDOW)
        fit["pole_hz"], _, _ = tuning_pole(before, after, fit["step_time"], fit["step_time"] + SETTLE)
        fit["behavioural"] = behavioural_table(fit["table"])
        figure("pole_mhz", fit["pole_hz"] / 1e6)

        # SETTLING RUN BESIDE THE TEN TRANSISTOR CYCLES
        # The settling run has a deck and an ngspice process of its own, so a thread drives it while this
        # one continues the core's paused transient. Only the side's processes finish inside this window,
        # so the ten cycles' CPU time is the core's own and this thread's.
        fork = cpu_now(core)
        with ThreadPoolExecutor(max_workers=1) as pool:
            side = pool.submit(settling_side, core, setting, fit)
            ten_start = core.cpu_seconds() + time.thread_time()
            try:
                ten_edge, ten_wave = closed_loop(core, fit, TEN_CYCLES, "ten")
            finally:
                ten_cpu = core.cpu_seconds() + time.thread_time() - ten_start
            fit, side_fits_cpu, (first_edge, wave, stage), model = side.result()
        cpu["fits"] = fork + side_fits_cpu
        cpu["ten"] = cpu_now(core)
        cpu["settling"] = cpu["ten"] - ten_cpu
        figure("vtune_load_ff", fit["vtune_load"] * 1e15)
        figure("table_points", len(fit["table"]))
        figure("table_lock_v", fit["behavioural"]["lock"])
        filter_figures(fit)
        record_fits(folder / "fits.json", fit)

        # SETTLING RUN
        figure("settling_stage_ps", stage * 1e12)
        reference, feedback, errors, vctrl = run_figures("", wave, first_edge, SETTLING_CYCLES, vdd)
        write_errors(folder / "phase_error.csv", reference, feedback, errors, vctrl)
        figure("phase_error_ps", measure.worst_error(errors, *LOCK_WINDOW) * 1e12)
        delay, overlap = detector_timing(wave["time"], wave["ref"], wave["up"], wave["dn"], vdd,
                                         reference[LOCK_WINDOW[0]] - 1e-9)
        figure("pfd_delay_ps", delay * 1e12)
        figure("pfd_overlap_ps", overlap * 1e12)

        # MODEL REPLAY OF THE SETTLING RUN
        if model:
            timing = {"pfd_delay_s": delay, "pfd_reset_s": overlap}
            start = {key: float(np.interp(first_edge, wave["time"], wave[key])) for key in ("vctrl", "vnz", "vtune")}
            start |= {"vpole": fit["behavioural"]["lock"], "ring_phase": 0.0}
            params = model_params(fit, timing, fit["ring_to_pout"] + stage)
            replayed = replay_case("settling", model, params, start, fit, errors, SETTLING_CYCLES, "", failed)
            if replayed is not None:
                model_late, transistor_late = replayed
                figure("first_late_mismatch", abs(model_late - transistor_late))
        cpu["replay"] = cpu_now(core)

        # TEN TRANSISTOR CYCLES
        errors = ten_figures(ten_wave, ten_edge, vdd, folder)

        # MODEL REPLAY OF THE TEN CYCLES
        if model:
            start = {key: float(np.interp(ten_edge, ten_wave["time"], ten_wave[key]))
                     for key in ("vctrl", "vnz", "vtune")}
            start |= {"vpole": fit["vlock"], "ring_phase": 0.0}
            params = model_params(fit, timing, fit["ring_to_pout"] + fit["pout_to_fb"])
            replay_case("ten", model, params, start, fit, errors, TEN_CYCLES, "_ten", failed)
        cpu["ten_replay"] = cpu_now(core)
    finally:
        core.close()
    report_cpu(cpu, ["fits", "settling", "ten", "replay", "ten_replay"])
    if failed:
        raise measure.MeasureError("; ".join(failed))


def children_seconds():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def settling_side(core, setting, fit):
    """The settling run's fits and the run itself, on a copy of fit; prints nothing, because the ten cycles
    run beside it. Returns the copy, the CPU time of the fits in this thread and their processes, the run
    and the replay program."""
    fit, begin = dict(fit), children_seconds() + time.thread_time()
    fit["vtune_load"] = core.vtune_load(fit["band"], fit["vlock"])
    model = model_fits(setting, fit)
    fits_cpu = children_seconds() + time.thread_time() - begin
    return fit, fits_cpu, settling_run(setting, fit), model


def model_fits(setting, fit):
    """The filter fit of the model's own fits and the compiled replay, or None where the model is not built."""
    try:
        from bsc import fits as block_fits
    except ImportError:
        block_fits = None
    if block_fits is None or not list(MODEL.glob("*.sv")):
        return None
    values, _ = block_fits.loop_filter(setting)
    fit["filter"] = values
    return compile_replay(setting.folder)


def filter_figures(fit):
    if "filter" not in fit:
        print("loop: the model replays are not run, because model/ and bsc/fits.py are not both on this "
              "branch; model_error_pct, model_error_ten_pct and first_late_mismatch have no figure", flush=True)
        return
    values = fit["filter"]
    for key in ("lf_r2_ohm", "lf_r3_ohm"):
        figure(f"{key[3:5]}_kohm", values[key] / 1e3)
    for key in ("lf_c1_f", "lf_c2_f", "lf_c3_f"):
        figure(f"{key[3:5]}_pf", values[key] * 1e12)


def replay_case(name, program, params, start, fit, errors, cycles, suffix, failed):
    """One model replay, its figures printed; a failure is noted in failed and the bench goes on."""
    try:
        model, _ = model_errors(program, name, params, start, fit["band"], fit["code"], errors[0], cycles)
        write_comparison(Path(program).parent / f"{name}_model.csv", errors, model)
        return agreement_figures(suffix, model, errors)
    except (measure.MeasureError, spice.SimulationError, subprocess.TimeoutExpired) as error:
        failed.append(f"{name} replay: {error}")
        print(f"loop: {name} replay: {error}", file=sys.stderr, flush=True)
        return None


def ten_figures(wave, first_edge, vdd, folder):
    t = wave["time"]
    reference, feedback, errors, vctrl = run_figures("ten_", wave, first_edge, TEN_CYCLES, vdd)
    write_errors(folder / "ten_phase_error.csv", reference, feedback, errors, vctrl)
    counts = measure.cycle_counts(ring_edges(wave), feedback, TEN_CYCLES)
    figure("ten_count_errors", count_errors(counts, expected_counts(TEN_CYCLES)))
    window = (reference[TEN_POWER[0]], reference[TEN_POWER[1]])
    power = sum(measure.mean_power(t, wave[supply], vdd, *window) for supply in ("vdda", "vccd"))
    figure("power_mw", power * 1e3)
    if abs(errors[0]) > ALIGNMENT:
        raise measure.MeasureError(f"the first feedback edge is {errors[0] * 1e12:.1f} ps from its reference edge")
    return errors


def stage_full(setting):
    vdd, folder = setting.vdd, setting.folder
    cpu = {"start": spice.cpu_seconds()}
    core = Core(setting)
    try:
        fit = open_loop(core, vdd, cpu)
        first_edge, wave = closed_loop(core, fit, FULL_CYCLES, "run")
        cpu["run"] = cpu_now(core)
    finally:
        core.close()
    t = wave["time"]
    reference, feedback, errors, vctrl = run_figures("", wave, first_edge, FULL_CYCLES, vdd)
    write_errors(folder / "full_phase_error.csv", reference, feedback, errors, vctrl)
    figure("phase_error_ps", measure.worst_error(errors, *LOCK_WINDOW) * 1e12)
    counts = measure.cycle_counts(ring_edges(wave), feedback, FULL_CYCLES)
    figure("count_errors", count_errors(counts, expected_counts(FULL_CYCLES)))
    window = (reference[FULL_POWER[0]], reference[FULL_POWER[1]])
    power = sum(measure.mean_power(t, wave[supply], vdd, *window) for supply in ("vdda", "vccd"))
    figure("power_mw", power * 1e3)
    report_cpu(cpu, ["run"])
    if abs(errors[0]) > ALIGNMENT:
        raise measure.MeasureError(f"the first feedback edge is {errors[0] * 1e12:.1f} ps from its reference edge")


def report_cpu(cpu, later):
    steps = ["parse", "band", "gain", "pump", *later]
    for previous, step in zip(["start", *steps], steps):
        figure(f"cpu_{step}_s", cpu[step] - cpu[previous])
    figure("cpu_s", cpu[steps[-1]] - cpu["start"])


STAGES = {"loop": stage_loop, "full": stage_full}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--stage", choices=["loop", "model", "full"], default="loop",
                        help="loop: the loop bench; model: block fits and the logic around the model; "
                             "full: the whole 40-cycle transistor run")
    arguments, rest = parser.parse_known_args()
    if arguments.stage == "model":
        from bsc import model
        model.main(rest)
        return
    setting = spice.setting(LEAVES, __doc__, rest)
    STAGES[arguments.stage](setting)


if __name__ == "__main__":
    spice.bench_main(main, "loop")
