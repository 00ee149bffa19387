"""Band, code, lock voltage and bandwidth at every N from the model bench's logs of a sign-off run, as Markdown."""

import re
import sys
from pathlib import Path

CORNERS = ("tt", "ss", "ff")
FIGURE = re.compile(r"(?m)^(band|code|vlock|bw|pm)_n(\d+)(?:_v|_mhz|_deg)?\s*=\s*([0-9.eE+-]+)\s*$")


def read_corner(log):
    """{N: {name: value}} from one model bench log."""
    found = {}
    for name, ratio, value in FIGURE.findall(Path(log).read_text()):
        found.setdefault(int(ratio), {})[name] = float(value)
    return found


def table(folder):
    corners = {}
    for corner in CORNERS:
        log = Path(folder) / "spec" / "model" / corner / "command.log"
        if not log.is_file():
            raise SystemExit(f"{log}: no model bench log")
        corners[corner] = read_corner(log)
    ratios = sorted(set().union(*(found.keys() for found in corners.values())))
    if ratios != list(range(12, 25)):
        raise SystemExit(f"{folder}: the model logs cover N = {ratios}, not 12 to 24")
    lines = ["| N | " + " | ".join(f"{corner}: band, code, vlock (V), BW (MHz), PM (deg)" for corner in CORNERS) + " |",
             "|---|" + "---|" * len(CORNERS)]
    for ratio in ratios:
        cells = []
        for corner in CORNERS:
            each = corners[corner].get(ratio, {})
            missing = {"band", "code", "vlock", "bw", "pm"} - each.keys()
            if missing:
                raise SystemExit(f"{corner}, N = {ratio}: no {', '.join(sorted(missing))} in the model log")
            cells.append(f"{each['band']:.0f}, {each['code']:.0f}, {each['vlock']:.3f}, {each['bw']:.2f}, {each['pm']:.1f}")
        lines.append(f"| {ratio} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: model_table.py SIGNOFF_FOLDER")
    print(table(sys.argv[1]))
