"""Whole-loop bench: this corner's band, gain and lock voltage, then 40 reference cycles of the loop at N = 24."""

import argparse
import os
import select
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bsc import measure, spice  # noqa: E402

LEAVES = ["bsc_bias", "bsc_pfd", "bsc_cp", "bsc_cp_amp", "bsc_lf", "bsc_vco", "bsc_presc", "bsc_swallow",
          "bsc_div2", "bsc_outbuf"]
SWAPPABLE = ["bias", "pfd", "cp", "lf", "vco", "presc", "swallow", "div2", "outbuf"]
BEHAVIOURAL = spice.ROOT / "benches" / "behav"

REFERENCE_HZ = 50e6
RATIO = 24
TARGET_HZ = RATIO * REFERENCE_HZ
RING_PERIOD = 1 / TARGET_HZ
GAIN_TARGET = 1100.0  # I_cp * K_vco / N in A Hz/V
UNIT_CODE = 22  # code at which the unit current is measured
SEARCH_VOLTS = 0.70
CHORD_VOLTS = 0.95
REFINE_STEP = 0.015
CYCLES = 40
SETTLE_WINDOW = (31, 40)
POWER_CYCLES = (10, 40)
MAX_STEP = 17e-12
STARTUP = 30e-9  # the transistor ring needs about 30 ns from its operating point to come within 0.1%
SETTLE = 5e-9  # after each step of band or control voltage
WINDOW = 8e-9
HOLD = 30e-9  # divider reset at the start of the loop run, while the ring starts up
ALIGN_STOP = HOLD + 15e-9
TRIAL_DELAY = HOLD
ALIGNMENT = 50e-12  # largest start phase error the run accepts

CONTROLS = ["band0", "band1", "band2", "band3", "code0", "code1", "code2", "code3", "code4", "code5", "pump_en",
            "preset_en", "sel0", "sel1", "analog_pd", "vco_settle", "div_rst", "out_en", "bypass"]
RATIO_PINS = ["m0", "m1", "m2", "s0", "s1"]
CORE_PORTS = ["vdda", "0", "vccd", "0", "ref_clk", *CONTROLS[:10], *RATIO_PINS, *CONTROLS[10:], "fb_clk", "far_up",
              "far_dn", "clk_i", "clk_ib", "clk_q", "clk_qb"]
HELD = ["xcore.vctrl", "xcore.vtune", "xcore.xlf.nz"]
RING_KICK = ("xcore.xvco.s1p", "xcore.xvco.s1n")  # held low and high while the operating point is found
PROBES = {"ref": "v(ref_clk)", "fb": "v(fb_clk)", "ckp": "v(xcore.ckp)", "ckn": "v(xcore.ckn)", "vdda": "i(vdda)",
          "vccd": "i(vccd)", "vctrl": "v(xcore.vctrl)", "vtune": "v(xcore.vtune)"}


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

    def cpu_seconds(self):
        """CPU time of the running ngspice process."""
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


class Loop:
    """The core (transistor or behavioural) and the bench around it, parsed once into one ngspice session."""

    def __init__(self, setting, behavioural, transistor_blocks):
        self.setting, self.vdd, self.folder = setting, setting.vdd, setting.folder
        if behavioural:
            text = (BEHAVIOURAL / "behav_core.spice").read_text()
            for block in transistor_blocks:
                text = text.replace(f" behav_{block}\n", f" bsc_{block}\n")
            core = self.folder / "core.spice"
            core.write_text(text)
            files = sorted(BEHAVIOURAL.glob("behav_*.spice"))
            self.includes = "".join(f".include {path}\n" for path in files if path.name != "behav_core.spice")
            self.includes += f".include {core}\n"
            self.core, self.prefix = "behav_core", {block: "behav_" for block in SWAPPABLE}
            for block in transistor_blocks:
                self.prefix[block] = "bsc_"
        else:
            self.includes = f".include {spice.ROOT / 'spice' / 'bsc_core.spice'}\n"
            self.core, self.prefix = "bsc_core", {block: "bsc_" for block in SWAPPABLE}
        self.session, self.paused = None, None

    # BENCH AROUND THE CORE

    def open(self):
        vdd = self.vdd
        lines = ["* loop core", self.setting.includes() + self.includes.rstrip(), "",
                 "* SUPPLIES", f"Vdda vdda 0 {vdd}", f"Vccd vccd 0 {vdd}", f"Vbench bench 0 {vdd}", "",
                 "* REFERENCE THROUGH KIT INVERTERS", "Vref ref_source 0 pulse(0 0 0 100p 100p 9.9n 20n)",
                 "xref1 ref_source 0 0 bench bench ref_bar sky130_fd_sc_hd__inv_2",
                 "xref2 ref_bar 0 0 bench bench ref_clk sky130_fd_sc_hd__inv_2", "",
                 "* CONTROLS THROUGH 1 KOHM"]
        for pin in CONTROLS:
            source = "pulse(0 0 0 100p 100p 1 2)" if pin == "div_rst" else "0"
            lines += [f"V{pin} {pin}_source 0 {source}", f"R{pin} {pin}_source {pin} 1k"]
        for bit, pin in enumerate(RATIO_PINS):
            points = " ".join(f"{x:.6e}" for x in ratio_points(steady_ratios(RATIO), bit, vdd))
            lines += [f"V{pin} {pin}_source 0 pwl({points})", f"R{pin} {pin}_source {pin} 1k"]
        lines += ["", "* CORE AND ITS LOADS", f"xcore {' '.join(CORE_PORTS)} {self.core}",
                  "Cfb fb_clk 0 5f", "Cfar_up far_up 0 5f", "Cfar_dn far_dn 0 5f",
                  *(f"C{pin} {pin} 0 100f" for pin in ("clk_i", "clk_ib", "clk_q", "clk_qb")), ""]

        # Switches hold the filter nodes for the operating point and let go at 1 ps, as .ic would, but their
        # voltage can be altered between analyses. Held for the whole analysis, they run the ring open loop.
        lines += ["* FILTER START STATE", "Vforce force 0 0", "Vhold hold 0 pulse(1 1 0 1p 1p 1 2)",
                  *(f"Shold{k} {node} force hold 0 holding" for k, node in enumerate(HELD)),
                  ".model holding sw(vt=0.5 vh=0 ron=1 roff=1e12)", ""]

        # The transistor ring is symmetric and stays at its operating point unless one stage is held apart.
        held = {"xcore.up": 0, "xcore.dn": 0, "xcore.upb": vdd, "xcore.dnb": vdd}
        if self.prefix["vco"] == "bsc_":
            held |= dict(zip(RING_KICK, (0.0, vdd)))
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
        return spice.cpu_seconds() + (self.session.cpu_seconds() if self.session else 0.0)

    def stimulus(self, *, band, code, ratios, reference_delay, pump_en, force=None, start=None, hold=0.0):
        """Commands that set every bench source.

        force holds the filter nodes for the whole analysis (open loop), start only for the operating point.
        hold keeps the divider in reset for that long at the start."""
        if (force is None) == (start is None):
            raise ValueError("give either force or start")
        vdd = self.vdd
        levels = {"pump_en": pump_en, "preset_en": 0, "sel0": 0, "sel1": 0, "analog_pd": 0, "out_en": 1,
                  "bypass": 0}
        levels |= {f"band{k}": band >> k & 1 for k in range(4)} | {f"code{k}": code >> k & 1 for k in range(6)}
        commands = [f"alter v{pin} dc = {vdd * level:g}" for pin, level in levels.items()]
        reset = vdd if hold > 0 else 0.0
        commands.append(f"alter @vdiv_rst[pulse] = [ {reset:g} 0 {hold:.6e} 100p 100p 1 2 ]")
        for bit, pin in enumerate(RATIO_PINS):
            points = " ".join(f"{x:.6e}" for x in ratio_points(ratios, bit, vdd))
            commands.append(f"alter @v{pin}[pwl] = [ {points} ]")
        high, delay = (0.0, 0.0) if reference_delay is None else (vdd, reference_delay)
        commands.append(f"alter @vref[pulse] = [ 0 {high:g} {delay:.6e} 100p 100p 9.9n 20n ]")
        commands += [f"alter vforce dc = {force if start is None else start:.6f}",
                     f"alter @vhold[pulse] = [ 1 {1 if start is None else 0} 1p 1p 1p 1 2 ]"]
        return commands

    def waves(self, name, probes, stop):
        """Write the probes of the analysis in hand and read them back."""
        output = f"{name}.txt"
        self.session.command(f"wrdata {output} {' '.join(probes.values())}")
        table = measure.read_wrdata(self.folder / output)
        columns = list(table.values())
        if len(columns) != len(probes) + 1:
            raise measure.MeasureError(f"{output}: {len(columns)} columns for {len(probes)} probes and time")
        if columns[0][-1] < stop - 1e-12:
            raise measure.MeasureError(f"{output}: the analysis stopped at {columns[0][-1]:.4e} s of {stop:.4e} s")
        return {"time": columns[0]} | dict(zip(probes, columns[1:]))

    def transient(self, name, *, stop, probes, **stimulus):
        """One analysis of the core, the waveforms returned by probe name."""
        self.session.command(*self.stimulus(**stimulus), "delete all", f"tran 10p {stop:.6e} 0 {MAX_STEP:.3e}")
        return self.waves(name, probes, stop)

    def ring(self, name, band, vctrl):
        """Frequency of the ring run open loop at a band and control voltage.

        The ring keeps running from one call to the next (the analysis is paused, altered and resumed), so only
        the first call waits for it to start up."""
        probes = {key: PROBES[key] for key in ("ckp", "ckn")}
        if self.paused is None:
            begin = STARTUP
            commands = [*self.stimulus(band=band, code=UNIT_CODE, ratios=steady_ratios(RATIO), reference_delay=None,
                                       pump_en=0, force=vctrl),
                        "delete all", f"stop when time > {begin + WINDOW:.6e}", f"tran 10p 1u 0 {MAX_STEP:.3e}"]
        else:
            begin = self.paused + SETTLE
            commands = [*(f"alter vband{k} dc = {self.vdd * (band >> k & 1):g}" for k in range(4)),
                        f"alter vforce dc = {vctrl:.6f}", "delete all", f"stop when time > {begin + WINDOW:.6e}",
                        "resume"]
        self.session.command(*commands)
        wave = self.waves(name, probes, begin + WINDOW)
        self.paused = wave["time"][-1]
        return measure.frequency(wave["time"], wave["ckp"] - wave["ckn"], 0.0, start=begin, stop=begin + WINDOW)

    # PUMP

    def pump_current(self, name, code, vctrl):
        """Static pump output current into vctrl held at vctrl, up asserted."""
        bias, pump, vdd = self.prefix["bias"] + "bias", self.prefix["cp"] + "cp", self.vdd
        lines = [f"* loop {name}", self.setting.includes() + self.includes.rstrip(), "",
                 f"Vdda vdda 0 {vdd}", "Vpd pd 0 0",
                 f"xbias vdda 0 pd vp055 vp070 vp085 vp115 ib_cp ib_amp ib_vco ib_presc ib_div2 ib_buf {bias}",
                 *(f"R{pin} {pin} 0 20k" for pin in ("ib_vco", "ib_presc", "ib_div2", "ib_buf")),
                 *(f"C{pin} {pin} 0 1p" for pin in ("vp055", "vp070", "vp085", "vp115")),
                 f"Vup up 0 {vdd}", "Vupb upb 0 0", "Vdn dn 0 0", f"Vdnb dnb 0 {vdd}", f"Ven en 0 {vdd}",
                 *(f"Vcode{k} code{k} 0 {vdd * (code >> k & 1)}" for k in range(6)),
                 f"xcp vdda 0 up upb dn dnb code0 code1 code2 code3 code4 code5 en pd ib_cp ib_amp vctrl {pump}",
                 f"Vout vctrl 0 {vctrl:.6f}",
                 ".control", "set num_threads=1", "op", "print i(vout)", ".endc", ".end", ""]
        log = spice.run("\n".join(lines), self.folder, name)
        return measure.finite("pump current", spice.measures(log, ["i(vout)"])["i(vout)"])


def ratio_points(ratios, bit, vdd):
    """PWL times and values of one ratio pin (m0, m1, m2, s0, s1 by bit) for (time, N) steps with 100 ps edges."""
    def level(ratio):
        m, s = divmod(ratio, 4)
        if not 3 <= m <= 7 or s > m:
            raise ValueError(f"N = {ratio} is not reachable with the 4/5 prescaler")
        return vdd * ((m >> bit if bit < 3 else s >> (bit - 3)) & 1)

    points = [0.0, level(ratios[0][1])]
    for time, ratio in ratios[1:]:
        points += [time, points[-1], time + 100e-12, level(ratio)]
    return points


def steady_ratios(ratio):
    """One ratio in the four-step shape of a run, so that the ratio sources keep their number of points."""
    return [(0.0, ratio), (1e-6, ratio), (2e-6, ratio), (3e-6, ratio)]


def step_ratios(delay):
    """N = 25 for feedback cycle 1 and 23 for cycle 4, each change at a falling reference edge."""
    falling = [delay + k / REFERENCE_HZ + 0.5 / REFERENCE_HZ for k in range(4)]
    return [(0.0, 25), (falling[0], RATIO), (falling[2], 23), (falling[3], RATIO)]


def band_search(ring_hz, target_hz, bits=4):
    """Binary search from the MSB: a band is kept while its ring frequency is at most the target."""
    band = 0
    for bit in reversed(range(bits)):
        trial = band | 1 << bit
        if ring_hz(trial) <= target_hz:
            band = trial
    return band


def aligned_delay(delay, reference_edge, feedback_edge):
    """Reference source delay that moves the reference edge onto the feedback edge."""
    moved = delay + feedback_edge - reference_edge
    if moved < 0:
        raise measure.MeasureError(f"the first feedback edge at {feedback_edge * 1e9:.3f} ns comes before any "
                                   "reference edge can")
    return moved


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def measure_loop(loop, vdd):
    cpu = {"start": loop.cpu_seconds()}
    loop.open()
    cpu["parse"] = loop.cpu_seconds()

    # BAND SEARCH
    search = {}

    def search_hz(band):
        search[band] = loop.ring(f"band{band:02d}", band, SEARCH_VOLTS)
        return search[band]

    band = band_search(search_hz, TARGET_HZ)
    cpu["band"] = loop.cpu_seconds()
    figure("band", band)

    # LOCK VOLTAGE AND GAIN
    low_hz = search[band] if band in search else loop.ring("chord_low", band, SEARCH_VOLTS)
    high_hz = loop.ring("chord_high", band, CHORD_VOLTS)
    vlock, gain = measure.lock_point([SEARCH_VOLTS, CHORD_VOLTS], [low_hz, high_hz], TARGET_HZ)

    # A lock point inside a 30 mV pair is interpolated to well within 2 mV, so one pair is enough when it
    # brackets the lock point and a second is centred on the new estimate when it does not.
    for attempt in range(2):
        volts = [vlock - REFINE_STEP, vlock + REFINE_STEP]
        hertz = [loop.ring(f"lock{attempt}_{side}", band, v) for side, v in zip(("low", "high"), volts)]
        vlock, gain = measure.lock_point(volts, hertz, TARGET_HZ)
        if volts[0] <= vlock <= volts[1]:
            break
    else:
        raise measure.MeasureError(f"the lock voltage {vlock:.4f} V lies outside its refining pair twice")
    cpu["gain"] = loop.cpu_seconds()
    figure("vlock_v", vlock)
    figure("kvco_mhz_per_v", gain / 1e6)
    figure("kvco_over_n_mhz_per_v", gain / RATIO / 1e6)

    # PUMP CODE
    unit = loop.pump_current("pump_unit", UNIT_CODE, vlock) / UNIT_CODE
    code = measure.pump_code(gain, unit, RATIO, GAIN_TARGET)
    current = loop.pump_current("pump_code", code, vlock)
    cpu["pump"] = loop.cpu_seconds()
    figure("code", code)
    figure("icp_ua", current * 1e6)

    # ALIGNMENT PRE-RUN
    probes = {key: PROBES[key] for key in ("ref", "fb", "ckp", "ckn")}
    wave = loop.transient("align", stop=ALIGN_STOP, probes=probes, band=band, code=code, ratios=steady_ratios(25),
                          reference_delay=TRIAL_DELAY, pump_en=0, start=vlock, hold=HOLD)
    reference = measure.crossings(wave["time"], wave["ref"], vdd / 2)
    feedback = measure.crossings(wave["time"], wave["fb"], vdd / 2)
    if reference.size == 0 or feedback.size == 0:
        raise measure.MeasureError("the pre-run has no reference or no feedback edge")
    if feedback[0] < HOLD:
        raise measure.MeasureError(f"a feedback edge at {feedback[0] * 1e9:.3f} ns, during the divider reset")
    delay = aligned_delay(TRIAL_DELAY, reference[0], feedback[0])
    start_hz = measure.frequency(wave["time"], wave["ckp"] - wave["ckn"], 0.0, start=HOLD)
    cpu["align"] = loop.cpu_seconds()
    figure("start_freq_ppm", (start_hz / TARGET_HZ - 1) * 1e6)

    # LOOP RUN
    stop = delay + CYCLES / REFERENCE_HZ + 5e-9
    probes = {key: PROBES[key] for key in ("ref", "fb", "vdda", "vccd", "vctrl", "vtune")}
    wave = loop.transient("run", stop=stop, probes=probes, band=band, code=code, ratios=step_ratios(delay),
                          reference_delay=delay, pump_en=1, start=vlock, hold=HOLD)
    cpu["run"] = loop.cpu_seconds()
    loop.close()
    t = wave["time"]
    reference = measure.crossings(t, wave["ref"], vdd / 2)
    feedback = measure.crossings(t, wave["fb"], vdd / 2)
    errors = measure.cycle_errors(reference, feedback, CYCLES)
    window = (reference[POWER_CYCLES[0]], reference[POWER_CYCLES[1]])
    power = sum(measure.mean_power(t, wave[supply], vdd, *window) for supply in ("vdda", "vccd"))
    vctrl = np.interp(reference, t, wave["vctrl"])
    with open(loop.folder / "phase_error.csv", "w") as table:
        table.write("cycle,reference_ns,feedback_ns,phase_error_ps,vctrl_v\n")
        for k, error in enumerate(errors):
            table.write(f"{k},{reference[k] * 1e9:.6f},{feedback[k] * 1e9:.6f},{error * 1e12:.3f},{vctrl[k]:.6f}\n")

    # FIGURES
    figure("phase_error_ps", measure.worst_error(errors, *SETTLE_WINDOW) * 1e12)
    figure("power_mw", power * 1e3)
    figure("start_phase_ps", errors[0] * 1e12)
    figure("first_late_edge", measure.first_late(errors, RING_PERIOD / 2))
    figure("peak_phase_ps", measure.worst_error(errors, 0, CYCLES) * 1e12)
    steps = ["parse", "band", "gain", "pump", "align", "run"]
    for previous, step in zip(["start", *steps], steps):
        figure(f"cpu_{step}_s", cpu[step] - cpu[previous])
    figure("cpu_s", spice.cpu_seconds())
    if abs(errors[0]) > ALIGNMENT:
        raise measure.MeasureError(f"the first feedback edge is {errors[0] * 1e12:.1f} ps from its reference edge")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--behavioural", action="store_true", help="run behav_core instead of bsc_core")
    parser.add_argument("--transistor", default="", help="with --behavioural, comma-separated blocks on transistors")
    parser.add_argument("--stage", choices=["model"], help="run only this stage: block fits and the logic around the model")
    arguments, rest = parser.parse_known_args()
    if arguments.stage == "model":
        from bsc import model
        model.main(rest)
        return
    swapped = [block for block in arguments.transistor.split(",") if block]
    unknown = sorted(set(swapped) - set(SWAPPABLE))
    if unknown:
        parser.error(f"unknown blocks {unknown}")
    if arguments.behavioural:
        blocks = [f"bsc_{block}" for block in swapped] + (["bsc_cp_amp"] if "cp" in swapped else [])
    else:
        blocks = LEAVES
    setting = spice.setting(blocks, __doc__, rest)
    loop = Loop(setting, arguments.behavioural, swapped)
    try:
        measure_loop(loop, setting.vdd)
    finally:
        loop.close()


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, spice.SimulationError, OSError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
