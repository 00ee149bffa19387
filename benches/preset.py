#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bsc import fits, measure, model, spice  # noqa: E402

LEAVES = ["bsc_bias", "bsc_cp", "bsc_cp_amp", "bsc_lf", "bsc_vco"]
SEQUENCER = spice.ROOT / "rtl" / "bsc_sequencer.sv"
CYCLE = 20e-9
GAIN_HZ_PER_V = 55e6  # K_vco/N at the top of the code range
COUNT_LIMIT = 0.1
POWER_UP = 10e-9
MAX_STEP = 2e-9

# Each step: name, preset selected, hold, and the cycles after the step at which the sequencer relies on it
# (power-up: BIAS, PRESET and the first band's settling; acquire: the preset held before the pump starts).
STEPS = (("power_up", 1, 2.0e-6, 32 + 16 + 8), ("gain_low", 0, 2.0e-6, None), ("gain_high", 3, 3.0e-6, None),
         ("acquire", 2, 1.5e-6, 16))
LEAK_VOLTS = (0.5, 0.85, 1.2)
LEAK_SELECT = 2  # the sequencer leaves the 0.85 V preset selected while the pump runs


def gain_settle(path=SEQUENCER):
    """GAIN_SETTLE of the sequencer, in reference cycles."""
    found = re.findall(r"parameter\s+int\s+GAIN_SETTLE\s*=\s*(\d+)", Path(path).read_text())
    if len(found) != 1:
        raise measure.MeasureError(f"{path}: {len(found)} GAIN_SETTLE parameters")
    return int(found[0])


def schedule():
    """Start time of each step, the power-up step at pd falling."""
    times, time = [], POWER_UP
    for _, _, hold, _ in STEPS:
        times.append(time)
        time += hold
    return times, time


def circuit(setting, loads=True):
    """bsc_bias and bsc_lf, with the pump (pump_en low) and the oscillator's tuning input as loads."""
    lines = fits.bias_lines(loads=("ib_cp", "ib_amp", "ib_vco") if loads else ())
    lines[0] = "rpd pd_source pd 1k"
    lines.append("xlf vdda 0 vctrl vtune vp055 vp070 vp085 vp115 sel0 sel1 preset_en bsc_lf")
    if loads:
        lines += fits.preset_loads(setting.vdd)
    return lines


def leakage_deck(setting):
    """Current into vctrl held at each level with the preset released, bsc_lf on bsc_bias alone."""
    vdd = setting.vdd
    lines = fits.header("bsc_lf leakage with the preset released", setting)
    lines += ["vpd pd_source 0 0", f"vsel0 sel0_source 0 {vdd * (LEAK_SELECT & 1):g}", "rsel0 sel0_source sel0 1k",
              f"vsel1 sel1_source 0 {vdd * (LEAK_SELECT >> 1):g}", "rsel1 sel1_source sel1 1k",
              "vpreset preset_en 0 0", "vhold vctrl 0 0.85"]
    lines += circuit(setting, loads=False)
    lines += [".option klu"]
    control = []
    for k, volts in enumerate(LEAK_VOLTS):
        control += [f"alter vhold dc = {volts:g}", "op", f"let leak{k} = i(vhold)", f"print leak{k}"]
    lines += fits.control(control)
    return "\n".join(lines)


def step_deck(setting):
    """pd falls with the 0.70 V preset selected, then the preset steps as GAIN and ACQUIRE step it."""
    vdd = setting.vdd
    times, stop = schedule()
    sels = [sel for _, sel, _, _ in STEPS]
    lines = fits.header("bsc_bias and bsc_lf preset steps", setting)
    power_down = fits.steps([(0.0, 1), (POWER_UP, 0)])
    lines.append(f"vpd pd_source 0 {fits.pwl([(t, vdd * level) for t, level in power_down])}")
    for bit in range(2):
        points = fits.steps([(0.0, sels[0] >> bit & 1)] + [(t, s >> bit & 1) for t, s in zip(times[1:], sels[1:])])
        lines += fits.control_lines(f"sel{bit}", points, vdd)
    lines += ["vpreset preset_en 0 {vdd}"]
    lines += circuit(setting)
    lines += [".option method=trap klu"]
    probes = "v(vctrl) v(xlf.nz) v(vtune) v(vp055) v(vp070) v(vp085) v(vp115)"
    lines += fits.control([f"tran 1n {stop:.6e} 0 {MAX_STEP:.3e}", f"wrdata preset.txt {probes}"])
    return "\n".join(lines)


def step_figures(wave, levels, settle_cycles):
    """Time constants, residuals and GAIN count errors of each step."""
    times, _ = schedule()
    time = wave["time"]
    figures = {}
    for (name, sel, hold, relied), start in zip(STEPS, times):
        inside = time <= start + hold
        t, final = time[inside], levels[f"preset{sel}"]
        edge = start + 2e-9
        figures[f"{name}_tau_nz_ns"] = fits.settling_tau(t, wave["v(xlf.nz)"][inside], final, edge) * 1e9
        figures[f"{name}_tau_vctrl_ns"] = fits.settling_tau(t, wave["v(vctrl)"][inside], final, edge) * 1e9
        cycles = settle_cycles if relied is None else relied
        at = start + cycles * CYCLE
        for node, key in (("vctrl", "v(vctrl)"), ("nz", "v(xlf.nz)")):
            figures[f"{name}_{node}_left_mv"] = (np.interp(at, t, wave[key][inside]) - final) * 1e3
        if relied is None:
            tau = figures[f"{name}_tau_nz_ns"] * 1e-9
            figures[f"{name}_counts"] = fits.residual_counts(t, wave["v(vtune)"][inside], final, at,
                                                             GAIN_HZ_PER_V, tau)
            least = next((n for n in range(4, 257) if abs(fits.residual_counts(
                t, wave["v(vtune)"][inside], final, start + n * CYCLE, GAIN_HZ_PER_V, tau)) < COUNT_LIMIT),
                None)
            if least is None:
                raise measure.MeasureError(f"{name}: no settling up to 256 cycles brings the count within {COUNT_LIMIT}")
            figures[f"{name}_least_cycles"] = least
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Preset settling of bsc_lf on bsc_bias with its loads.")
    parser.add_argument("--settle", type=int, help="GAIN settling cycles (default: the sequencer's)")
    arguments, rest = parser.parse_known_args(argv)
    setting = spice.setting(LEAVES, parser.description, rest)
    folder = setting.folder
    settle_cycles = arguments.settle or gain_settle()
    start = spice.cpu_seconds()

    # LEVELS AND LEAKAGE
    log = spice.run(fits.preset_levels_deck(setting), folder, "levels", minutes=10)
    levels = spice.measures(log, [f"preset{sel}" for sel in range(4)])
    log = spice.run(leakage_deck(setting), folder, "leakage", minutes=10)
    leaks = spice.measures(log, [f"leak{k}" for k in range(len(LEAK_VOLTS))])

    # STEPS
    spice.run(step_deck(setting), folder, "preset", minutes=60)
    probes = ["time", "v(vctrl)", "v(xlf.nz)", "v(vtune)"]
    wave = fits.columns(folder / "preset.txt", probes)
    figures = step_figures(wave, levels, settle_cycles)

    # FIGURES
    print(f"gain_settle_cycles = {settle_cycles}")
    for sel in range(4):
        print(f"preset_v_{sel} = {levels[f'preset{sel}']:.5g}")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    print(f"worst_tau_nz_ns = {max(figures[f'{name}_tau_nz_ns'] for name, *_ in STEPS):.4g}")
    print(f"leak_na = {max(abs(value) for value in leaks.values()) * 1e9:.4g}")
    print(f"cpu_s = {spice.cpu_seconds() - start:.4g}")


if __name__ == "__main__":
    spice.bench_main(main, "preset")
