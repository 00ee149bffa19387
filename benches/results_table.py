"""Every row of a sign-off run at each corner, worst over its mismatch samples, as a Markdown table."""

import csv
import sys
import tomllib
from pathlib import Path

MAIN_CORNERS = ("tt", "ss", "ff")


def spec_rows(config):
    """[(name, min, max, unit)] of a configuration and the files it includes, in file order."""
    data = tomllib.loads(Path(config).read_text())
    rows = []
    included = data.get("include", [])
    for path in [included] if isinstance(included, str) else included:
        rows += spec_rows(path)
    for spec in data.get("spec", []):
        rows.append((spec["name"], spec.get("min"), spec.get("max"), spec.get("unit", "")))
    return rows


def corner_of(where):
    """'ss sample 3' and 'ss, 3sigma of 10 samples' -> 'ss'; 'ss temp=-40.0' stays a corner of its own."""
    return where.split(",")[0].split(" sample ")[0]


def worst(values, low, high):
    if high is not None and low is None:
        return max(values)
    if low is not None and high is None:
        return min(values)
    return max(values, key=lambda value: max(low - value, value - high))


def limit_text(low, high, unit):
    unit = f" {unit}" if unit else ""
    if low is not None and high is not None:
        return f"{low:g} to {high:g}{unit}"
    return f"at most {high:g}{unit}" if high is not None else f"at least {low:g}{unit}"


def table(config, values_csv):
    measured = {}
    netlists = {}
    with open(values_csv, newline="") as handle:
        for record in csv.DictReader(handle):
            try:
                value = float(record["value"])
            except ValueError:
                raise SystemExit(f"{values_csv}: row {record['row']} at {record['where']}: no number in {record['value']!r}")
            measured.setdefault(record["row"], {}).setdefault(corner_of(record["where"]), []).append(value)
            netlists.setdefault(record["row"], set()).add(record["netlist"])
    if not measured:
        raise SystemExit(f"{values_csv}: no figures")

    extra = sorted({corner for row in measured.values() for corner in row} - set(MAIN_CORNERS))
    columns = list(MAIN_CORNERS) + extra
    lines = ["| Row | Limit | " + " | ".join(columns) + " | Netlist |", "|---|---|" + "---|" * (len(columns) + 1)]
    for name, low, high, unit in spec_rows(config):
        corners = measured.get(name, {})
        cells = []
        for corner in columns:
            values = corners.get(corner)
            cells.append(f"{worst(values, low, high):.4g}" if values else "")
        source = ", ".join(sorted(netlists.get(name, {"no figure"})))
        lines.append(f"| {name} | {limit_text(low, high, unit)} | " + " | ".join(cells) + f" | {source} |")
    return "\n".join(lines)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: results_table.py CONFIG VALUES_CSV")
    print(table(sys.argv[1], sys.argv[2]))
