#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from bsc import spice  # noqa: E402
import cp  # noqa: E402
import spo  # noqa: E402

CASES = [(63, 1.2), (8, 0.5)]


def main():
    parser = argparse.ArgumentParser(description="net charge and offset of the cp or spo bench after a given "
                                                 "number of settling cycles, without mismatch")
    parser.add_argument("bench", choices=("cp", "spo"))
    parser.add_argument("settle", type=int, help="settling cycles before the first measured window")
    parser.add_argument("--corner", required=True, choices=sorted(spice.CORNERS))
    parser.add_argument("--dir", required=True)
    arguments = parser.parse_args()
    where = ["--corner", arguments.corner, "--dir", arguments.dir]

    if arguments.bench == "cp":
        # The cp bench takes its cycle count from the module, so the check sets it there.
        cp.SETTLE_CYCLES = arguments.settle
        setting = spice.setting(["bsc_cp", "bsc_cp_amp"], argv=where)
        spice.run(cp.deck(setting, CASES), setting.folder, "cp", minutes=60)
        for case in CASES:
            cp.report_case(setting, *case)
    else:
        setting = spice.setting(spo.BLOCKS, argv=where)
        title = f"bsc_pfd, bsc_cp and bsc_lf: zero-charge phase after {arguments.settle} settling cycles"
        spice.run(spo.deck(setting, title, arguments.settle, spo.PHASES, CASES, probes=("v(up)", "v(dn)")),
                  setting.folder, "spo", minutes=60)
        for code, volts in CASES:
            offset, charges, *_ = spo.case_figures(setting, code, volts, settle=arguments.settle)
            name = spo.case_name(code, volts)
            print(f"offset_{name}_ps = {offset * 1e12:.3f}")
            print(f"charge_{name}_fc = {charges[0] * 1e15:.4f}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")


if __name__ == "__main__":
    spice.bench_main(main, "settle_check")
