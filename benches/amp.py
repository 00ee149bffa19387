#!/usr/bin/env python3
import argparse
import concurrent.futures
import statistics
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bsc import spice  # noqa: E402
from bsc.measure import MeasureError  # noqa: E402

BLOCKS = ["bsc_bias", "bsc_cp_amp"]
OUTPUTS = (0.45, 0.6, 0.8)
COMMON = (0.5, 1.2, 0.05)
FINE = (-20e-3, 20e-3, 1e-3)
WIDE = 0.1


def sample_setting(setting, seed):
    """The setting with the kit's mismatch switch on and the seed set as the sign-off tool sets it."""
    folder = setting.folder / f"sample{seed}"
    folder.mkdir(parents=True, exist_ok=True)
    text = setting.header.read_text()
    if "MC_MM_SWITCH=0" not in text:
        raise MeasureError(f"{setting.header}: no mismatch switch to turn on")
    header = folder / "header.spice"
    header.write_text(text.replace("MC_MM_SWITCH=0", "MC_MM_SWITCH=1") + f".option seed={seed}\n")
    return spice.Setting(header, setting.netlist, folder, setting.vdd, setting.corner)


def deck(setting):
    """One amplifier fed by bsc_bias, out held by a source, inp swept about inn at every common mode."""
    steps = []
    for number, level in enumerate(OUTPUTS):
        steps += [f"alter vout dc={level}",
                  f"dc vdiff {FINE[0]} {FINE[1]} {FINE[2]} vcm {COMMON[0]} {COMMON[1]} {COMMON[2]}",
                  f"wrdata fine{number}.txt v(inp) v(inn) i(vout) i(vdda_amp) i(vib)",
                  f"dc vdiff {-WIDE} {WIDE} {WIDE} vcm {COMMON[0]} {COMMON[1]} {COMMON[2]}",
                  f"wrdata wide{number}.txt v(inp) v(inn) i(vout) i(vdda_amp) i(vib)"]
    return f"""bsc_cp_amp offset, gm and current
{setting.includes()}
* SUPPLIES
vdda vdda 0 {{vdd}}
vdda_amp vdda_amp 0 {{vdd}}  $ amplifier alone, for its current
vpd analog_pd 0 0

* BIAS
{spice.BIAS}
xload_cp ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* INPUTS AND OUTPUT
vcm inn 0 0.85
vdiff inp inn 0
vout out 0 0.6
vib ib_amp ib_in 0  $ ammeter for ib_amp
xamp vdda_amp 0 inp inn out ib_in bsc_cp_amp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{chr(10).join(steps)}
.endc
.end
"""


def table(path):
    """Rows of (inp, inn, current into out, supply current, bias current) from one wrdata file."""
    lines = Path(path).read_text().split("\n")
    rows = []
    for line in lines[1:]:
        if not line.strip():
            continue
        values = [float(field) for field in line.split()]
        if len(values) != 6:
            raise MeasureError(f"{path}: unexpected line {line!r}")
        rows.append((values[1], values[2], values[3], -values[4], values[5]))
    if not rows:
        raise MeasureError(f"{path}: no data")
    return rows


def by_common_mode(rows):
    """{common mode in mV: [(differential input, current into out, supply current, bias current)]}, sorted by input."""
    groups = {}
    for inp, inn, current, supply, bias in rows:
        groups.setdefault(round(inn * 1000), []).append((inp - inn, current, supply, bias))
    return {key: sorted(points) for key, points in groups.items()}


def zero_crossing(points):
    """Differential input at zero output current, and the slope there, from the straddling points."""
    for (x0, y0, *_), (x1, y1, *_) in zip(points, points[1:]):
        if y0 <= 0 <= y1 or y1 <= 0 <= y0:
            if y1 == y0:
                raise MeasureError("flat output current at the zero crossing")
            return x0 - y0 * (x1 - x0) / (y1 - y0), (y1 - y0) / (x1 - x0)
    raise MeasureError("the output current does not cross zero in the sweep")


def figures(folder):
    """Offset and gm at each output level and common mode, the output range and the supply current."""
    result = {"offset": {}, "gm": {}, "source": {}, "sink": {}, "supply": [], "bias": []}
    for number, level in enumerate(OUTPUTS):
        fine = by_common_mode(table(Path(folder) / f"fine{number}.txt"))
        wide = by_common_mode(table(Path(folder) / f"wide{number}.txt"))
        if set(fine) != set(wide) or len(fine) < 2:
            raise MeasureError("the sweeps do not cover the same common modes")
        for common in sorted(fine):
            offset, gm = zero_crossing(fine[common])
            result["offset"][level, common] = offset
            result["gm"][level, common] = gm
            currents = [current for _, current, *_ in wide[common]]
            result["source"][level, common] = max(currents)
            result["sink"][level, common] = min(currents)
            result["supply"] += [supply for _, _, supply, _ in fine[common]]
            result["bias"] += [bias for *_, bias in fine[common]]
    return result


def report(result):
    offsets = result["offset"]
    print(f"{'out V':>6} {'cm V':>5} {'offset mV':>10} {'gm uS':>7} {'source uA':>10} {'sink uA':>8}")
    for level, common in sorted(offsets):
        key = level, common
        print(f"{level:6.2f} {common / 1000:5.2f} {offsets[key] * 1e3:10.3f} {result['gm'][key] * 1e6:7.1f}"
              f" {result['source'][key] * 1e6:10.2f} {result['sink'][key] * 1e6:8.2f}")
    print(f"amp_offset_max_mv = {max(abs(value) for value in offsets.values()) * 1e3:.4g}")
    print(f"amp_gm_min_us = {min(result['gm'].values()) * 1e6:.4g}")
    print(f"amp_source_min_ua = {min(result['source'].values()) * 1e6:.4g}")
    print(f"amp_sink_min_ua = {-max(result['sink'].values()) * 1e6:.4g}")
    print(f"amp_supply_min_ua = {min(result['supply']) * 1e6:.4g}")
    print(f"amp_supply_max_ua = {max(result['supply']) * 1e6:.4g}")
    print(f"amp_ib_ua = {statistics.mean(result['bias']) * 1e6:.4g}")


def main():
    parser = argparse.ArgumentParser(add_help=False)
    parser.add_argument("--samples", type=int, default=0, help="mismatch samples, seeds 1 to N")
    parser.add_argument("--jobs", type=int, default=1, help="ngspice runs at a time for the samples")
    own, rest = parser.parse_known_args()
    setting = spice.setting(BLOCKS, description="bsc_cp_amp design bench", argv=rest)
    spice.run(deck(setting), setting.folder, "amp")
    result = figures(setting.folder)
    report(result)
    if own.samples:
        def one(seed):
            sampled = sample_setting(setting, seed)
            spice.run(deck(sampled), sampled.folder, "amp")
            return figures(sampled.folder)

        with concurrent.futures.ThreadPoolExecutor(max_workers=own.jobs) as pool:
            samples = list(pool.map(one, range(1, own.samples + 1)))
        shifts = {}
        for seed, sample in enumerate(samples, 1):
            for key, offset in sample["offset"].items():
                shifts.setdefault(key, []).append(offset - result["offset"][key])
            print(f"sample {seed}: offset at out 0.6 V, cm 0.85 V = {sample['offset'][0.6, 850] * 1e3:.3f} mV")
        sigmas = {key: statistics.stdev(values) for key, values in shifts.items()}
        worst = max(sigmas, key=sigmas.get)
        print(f"amp_random_offset_sigma_mv = {sigmas[worst] * 1e3:.4g}  (out {worst[0]} V, cm {worst[1] / 1000} V)")


if __name__ == "__main__":
    spice.bench_main(main, "amp")
