"""CPU seconds of each bench of a sign-off folder, summed over its mismatch samples, as a Markdown table."""

import re
import sys
from pathlib import Path

PRINTED = re.compile(r"(?m)^\s*cpu_s\s*=\s*([0-9.eE+-]+)")
NGSPICE = re.compile(r"(?m)^\s*Total (?:CPU|analysis) time \(seconds\)\s*=\s*([0-9.eE+-]+)")


def bench_seconds(folder):
    """{(bench, corner): seconds} from the logs under folder/spec."""
    table = {}
    for log in sorted(Path(folder).glob("spec/*/*/*.log")):
        bench, corner = log.parent.parent.name, log.parent.name.split("_sample_")[0]
        text = log.read_text(errors="replace")
        found = PRINTED.findall(text) or NGSPICE.findall(text)
        if found:
            table[bench, corner] = table.get((bench, corner), 0.0) + float(found[-1])
    return table


def main(report):
    folder = Path(report).parent
    if not Path(report).is_file():
        sys.exit(f"{report}: no sign-off report to read")
    table = bench_seconds(folder)
    if not table:
        sys.exit(f"{folder}: no bench log printed its CPU time")
    corners = sorted({corner for _, corner in table})
    print("| bench | " + " | ".join(corners) + " | total |")
    print("|---|" + "---|" * (len(corners) + 1))
    for bench in sorted({bench for bench, _ in table}):
        cells = [table.get((bench, corner)) for corner in corners]
        total = sum(cell for cell in cells if cell is not None)
        print(f"| {bench} | " + " | ".join("" if cell is None else f"{cell / 60:.1f}" for cell in cells) + f" | {total / 60:.1f} |")
    print("CPU-minutes by bench and corner, from the bench logs of", folder)


if __name__ == "__main__":
    for report in sys.argv[1:] or ["build/signoff/bigstrobeclock/report.json"]:
        main(report)
