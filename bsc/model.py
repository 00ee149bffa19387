"""Model stage of the loop bench: block fits at this corner, then the logic around the model at every N."""

import cmath
import math
import multiprocessing
import os
import re
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor

import numpy as np

from bsc import fits, measure, spice

LEAVES = ["bsc_bias", "bsc_pfd", "bsc_cp", "bsc_cp_amp", "bsc_lf", "bsc_vco", "bsc_presc", "bsc_swallow",
          "bsc_div2", "bsc_outbuf"]
REFERENCE_HZ = 50e6
RATIOS = range(12, 25)
ROWS = (12, 24)
LIMIT_NS = 60000.0
MODEL_FILES = sorted((spice.ROOT / "model").glob("*.sv"))
BENCH = spice.ROOT / "benches" / "model" / "bsc_model_tb.sv"
RESULT = re.compile(r"^result (.*)$", re.M)
WORKERS = min(3, os.cpu_count() or 1)  # processes of one thread each


class ModelError(measure.MeasureError):
    pass


# LOOP DYNAMICS

def filter_transimpedance(s, values):
    """vtune over the pump current into vctrl, in ohms, at complex frequency s (rad/s)."""
    r2, c2, c1 = values["lf_r2_ohm"], values["lf_c2_f"], values["lf_c1_f"]
    r3, c3 = values["lf_r3_ohm"], values["lf_c3_f"]
    admittance = s * c1 + 1 / (r2 + 1 / (s * c2)) + 1 / (r3 + 1 / (s * c3))
    return 1 / admittance / (1 + s * r3 * c3)


def open_loop(hertz, *, current, gain, ratio, values, pole_hz, reference_hz=REFERENCE_HZ):
    """Open-loop gain at hertz: detector and pump (current/2pi A/rad), filter, oscillator (2pi gain/s rad/V
    behind its tuning pole), divider (1/ratio) and the detector's half-period sampling delay."""
    s = 2j * math.pi * hertz
    detector = current / (2 * math.pi)
    oscillator = 2 * math.pi * gain / s / (1 + s / (2 * math.pi * pole_hz))
    sampling = cmath.exp(-s / (2 * reference_hz))
    return detector * filter_transimpedance(s, values) * oscillator / ratio * sampling


def crossover(loop, low=1e3, high=1e9):
    """Frequency where |loop(f)| falls through 1, by bisection in log frequency."""
    if not (abs(loop(low)) > 1 > abs(loop(high))):
        raise ModelError(f"the loop gain does not cross 1 between {low:.0e} and {high:.0e} Hz")
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(loop(middle)) > 1:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def margin(loop, hertz):
    """Phase margin in degrees at hertz: 180 plus the loop's phase, unwrapped from low frequency."""
    points = np.geomspace(hertz / 1e3, hertz, 400)
    phase = np.unwrap([cmath.phase(loop(f)) for f in points])
    return 180.0 + math.degrees(phase[-1])


def bandwidth_and_margin(*, current, gain, ratio, values, pole_hz, reference_hz=REFERENCE_HZ):
    for name, value in (("pump current", current), ("oscillator gain", gain), ("ratio", ratio),
                        ("tuning pole", pole_hz)):
        if not (math.isfinite(value) and value > 0):
            raise ModelError(f"the {name} must be positive, not {value}")

    def loop(hertz):
        return open_loop(hertz, current=current, gain=gain, ratio=ratio, values=values, pole_hz=pole_hz,
                         reference_hz=reference_hz)

    hertz = crossover(loop)
    return hertz, margin(loop, hertz)


# OSCILLATOR TABLE

def local_gain(volts, hertz, v):
    """Slope of the piecewise-linear table at v, in Hz/V, as the model interpolates it."""
    volts, hertz = np.asarray(volts, float), np.asarray(hertz, float)
    if not volts[0] <= v <= volts[-1]:
        raise ModelError(f"{v:.4f} V lies outside the table's {volts[0]:.3f} to {volts[-1]:.3f} V")
    index = min(int(np.searchsorted(volts, v, side="right")) - 1, volts.size - 2)
    return float((hertz[index + 1] - hertz[index]) / (volts[index + 1] - volts[index]))


def table_voltage(volts, hertz, target):
    """Lowest control voltage at which the piecewise-linear table reaches target."""
    volts, hertz = np.asarray(volts, float), np.asarray(hertz, float)
    for k in range(volts.size - 1):
        low, high = hertz[k], hertz[k + 1]
        if min(low, high) <= target <= max(low, high) and high != low:
            return float(volts[k] + (target - low) / (high - low) * (volts[k + 1] - volts[k]))
    raise ModelError(f"the band does not reach {target / 1e6:.1f} MHz")


# LOGIC AROUND THE MODEL

def parse_result(text):
    """The testbench's result line as a dictionary of numbers."""
    found = RESULT.findall(text)
    if len(found) != 1:
        raise ModelError(f"{len(found)} result lines from the testbench; 1 expected")
    result = {}
    for pair in found[0].split():
        key, _, value = pair.partition("=")
        try:
            result[key] = float(value)
        except ValueError:
            raise ModelError(f"the result {key} is not a number: {value!r}") from None
    for key in ("ratio", "locked", "lock_ns", "band", "code", "gain_passes", "vctrl"):
        if key not in result:
            raise ModelError(f"the result line has no {key}")
    return result


def compile_bench(folder):
    sources = sorted((spice.ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise ModelError("rtl/ holds no SystemVerilog for bsc_logic")
    binary = folder / "model.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-s", "bsc_model_tb", "-o", str(binary),
                           *map(str, sources + MODEL_FILES + [BENCH])], capture_output=True, text=True)
    (folder / "iverilog.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise ModelError(f"iverilog failed; see iverilog.log\n{done.stderr[-2000:]}")
    return binary


def run_ratio(binary, params, ratio, folder):
    done = subprocess.run(["vvp", "-n", str(binary), f"+params={params}", f"+ratio={ratio}", f"+limit_ns={LIMIT_NS:g}"],
                          capture_output=True, text=True, cwd=folder, timeout=1800)
    text = done.stdout + done.stderr
    (folder / f"n{ratio}.log").write_text(text)
    if done.returncode != 0 or "FATAL" in text or "ERROR" in text:
        raise ModelError(f"the model run at N = {ratio} failed; see n{ratio}.log")
    return parse_result(text)


# STAGE

def figure(name, value):
    print(f"{name} = {measure.finite(name, value):.6g}", flush=True)


def timed(function, *arguments):
    """function(*arguments) in a worker, and the CPU time of the worker and its children while it ran."""
    begin = spice.cpu_seconds()
    return function(*arguments), spice.cpu_seconds() - begin


def fit_blocks(setting, pool):
    """Every block's fits, each in a worker as soon as what it needs is known, and the CPU time of each.

    The band table's groups are planned from the bands below them and settle for a few time constants of
    the tuning pole, so they run one after another. Group 0 starts beside the pole's run, planned as if the
    pole set none of its settling times, and runs again only where the pole changes its deck."""
    vdd, cpu = setting.vdd, {}
    pole = pool.submit(timed, fits.tuning_pole, setting)
    guess = fits.group_deck(setting, 0, {}, 0.0)
    early = pool.submit(timed, fits.group_run, setting, 0, *guess)
    detector = pool.submit(timed, fits.detector, setting)
    filtering = pool.submit(timed, fits.loop_filter, setting)

    # BAND TABLE
    found, cpu["pole"] = pole.result()
    tau = 1 / (2 * math.pi * found["vco_pole_hz"])
    measured = {}
    for number in range(len(fits.GROUPS)):
        deck = fits.group_deck(setting, number, measured, tau)
        if number == 0 and deck[0] == guess[0]:
            group, spent = early.result()
        else:
            # A guess that the pole overruled is waited for, because the run again uses its folder.
            spent = early.result()[1] if number == 0 and early.exception() is None else 0.0
            group, seconds = pool.submit(timed, fits.group_run, setting, number, *deck).result()
            spent += seconds
        measured |= group
        cpu[f"ring_group{number}"] = spent
    volts, hertz = fits.fill_table(measured, vdd)
    (limit, tried), cpu["divider"] = pool.submit(timed, fits.divider_limit, setting, volts, hertz).result()

    detector, cpu["detector"] = detector.result()
    (filtering, preset), cpu["filter"] = filtering.result()
    params = {"ref_hz": REFERENCE_HZ}
    params |= {f"vco_volts_{i}": float(v) for i, v in enumerate(volts)}
    params |= {f"vco_hz_{band}_{i}": float(hertz[band, i]) for band in range(fits.BANDS) for i in range(len(volts))}
    params |= {"vco_pole_hz": found["vco_pole_hz"]} | detector | filtering | limit
    params |= {"div2_delay_s": found["div2_delay_s"]}
    notes = {"preset_rms_mv": preset["preset_rms_v"] * 1e3, "preset_tau_ns": preset["preset_tau_s"] * 1e9,
             "limit_levels_tried": len(tried)}
    return params, notes, cpu


def loop_figures(params, results):
    volts, hertz = fits.table(params)
    values = {key: params[key] for key in ("lf_r2_ohm", "lf_c2_f", "lf_c1_f", "lf_r3_ohm", "lf_c3_f")}
    unit = (params["cp_unit_up_a"] + params["cp_unit_dn_a"]) / 2
    figures, problems = {}, []
    for ratio in RATIOS:
        result = results[ratio]
        band, code = int(result["band"]), int(result["code"])
        target = ratio * params["ref_hz"]
        try:
            vlock = table_voltage(volts, hertz[band], target)
            gain = local_gain(volts, hertz[band], vlock)
            bw, pm = bandwidth_and_margin(current=code * unit, gain=gain, ratio=ratio, values=values,
                                          pole_hz=params["vco_pole_hz"], reference_hz=params["ref_hz"])
        except ModelError as error:
            problems.append(f"N = {ratio}: {error}")
            continue
        if result["locked"]:
            vlock = result["vctrl"]
        else:
            problems.append(f"N = {ratio}: no lock within {LIMIT_NS / 1000:.0f} us")
        if result["gain_passes"] < 1:
            problems.append(f"N = {ratio}: the gain calibration never ran")
        figures[ratio] = {"vlock_v": vlock, "code": code, "band": band, "gain_repeats": result["gain_passes"] - 1,
                          "bw_mhz": bw / 1e6, "pm_deg": pm, "kvco_mhz_per_v": gain / 1e6,
                          "lock_us": result["lock_ns"] / 1000 if result["locked"] else LIMIT_NS / 1000}
    return figures, problems


def summary(figures):
    """Worst figures over every N from 12 to 24."""
    missing = [ratio for ratio in RATIOS if ratio not in figures]
    if missing:
        raise ModelError(f"no figures at N = {missing}")
    each = [figures[ratio] for ratio in RATIOS]
    return {"lock_us": max(item["lock_us"] for item in each),
            "bw_min_mhz": min(item["bw_mhz"] for item in each),
            "bw_max_mhz": max(item["bw_mhz"] for item in each),
            "pm_min_deg": min(item["pm_deg"] for item in each),
            "gain_repeats_max": max(item["gain_repeats"] for item in each)}


def main(argv=None):
    setting = spice.setting(LEAVES, __doc__, argv)
    folder = setting.folder
    start = spice.cpu_seconds()

    # FITS AND LOGIC IN WORKERS
    # Each worker runs one ngspice or vvp process at a time. The workers are joined before cpu_s is read,
    # so it counts them and their children. A failure drops the runs not yet started.
    pool = ProcessPoolExecutor(WORKERS, mp_context=multiprocessing.get_context("fork"))
    try:
        compiled = pool.submit(timed, compile_bench, folder)
        params, notes, cpu = fit_blocks(setting, pool)
        corner = setting.corner or "this corner"
        path = folder / "model.params"
        fits.write_params(path, params, f"written by python3 benches/loop.py --stage model at {corner}")
        binary, cpu["logic"] = compiled.result()
        runs = {ratio: pool.submit(timed, run_ratio, binary, path, ratio, folder) for ratio in RATIOS}
        results = {}
        for ratio, run in runs.items():
            results[ratio], seconds = run.result()
            cpu["logic"] += seconds
    finally:
        pool.shutdown(cancel_futures=True)
    figures, problems = loop_figures(params, results)

    # FIGURES
    for ratio in ROWS:
        if ratio in figures:
            figure(f"bw_n{ratio}_mhz", figures[ratio]["bw_mhz"])
            figure(f"pm_n{ratio}_deg", figures[ratio]["pm_deg"])
    names = {"vlock_v": ("vlock", "_v"), "code": ("code", ""), "band": ("band", ""),
             "gain_repeats": ("gain_repeats", ""), "bw_mhz": ("bw", "_mhz"), "pm_deg": ("pm", "_deg"),
             "kvco_mhz_per_v": ("kvco", "_mhz_per_v"), "lock_us": ("lock", "_us")}
    for ratio, each in figures.items():
        for name, (stem, unit) in names.items():
            figure(f"{stem}_n{ratio}{unit}", each[name])
    try:
        for name, value in summary(figures).items():
            figure(name, value)
    except ModelError as error:
        problems.append(str(error))
    figure("fit_vco_pole_mhz", params["vco_pole_hz"] / 1e6)
    figure("fit_cp_unit_up_ua", params["cp_unit_up_a"] * 1e6)
    figure("fit_cp_unit_dn_ua", params["cp_unit_dn_a"] * 1e6)
    figure("fit_pfd_reset_ps", params["pfd_reset_s"] * 1e12)
    figure("fit_pfd_delay_ps", params["pfd_delay_s"] * 1e12)
    figure("fit_lf_r2_kohm", params["lf_r2_ohm"] / 1e3)
    figure("fit_lf_c2_pf", params["lf_c2_f"] * 1e12)
    figure("fit_lf_c1_pf", params["lf_c1_f"] * 1e12)
    figure("fit_lf_r3_kohm", params["lf_r3_ohm"] / 1e3)
    figure("fit_lf_c3_pf", params["lf_c3_f"] * 1e12)
    for sel in range(4):
        figure(f"fit_preset_v_{sel}", params[f"preset_v_{sel}"])
    figure("fit_preset_r_kohm", params["preset_r_ohm"] / 1e3)
    figure("fit_preset_rms_mv", notes["preset_rms_mv"])
    figure("fit_preset_tau_ns", notes["preset_tau_ns"])
    figure("fit_div_levels_tried", notes["limit_levels_tried"])
    figure("fit_div_delay_ps", params["div_delay_s"] * 1e12)
    figure("fit_div_fmax_mhz", params["div_fmax_hz"] / 1e6)
    figure("fit_div2_delay_ps", params["div2_delay_s"] * 1e12)
    for step, seconds in cpu.items():
        figure(f"cpu_{step}_s", seconds)
    figure("cpu_s", spice.cpu_seconds() - start)
    if problems:
        raise ModelError("; ".join(problems))


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, spice.SimulationError, OSError, subprocess.SubprocessError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
