"""Parallel devices of an extracted netlist merged into one instance each."""

import re
import sys
from pathlib import Path

MOS = re.compile(r"^sky130_fd_pr__[np]fet_\w+$")
JUNCTIONS = ("ad", "as", "pd", "ps")


class NetlistError(ValueError):
    pass


def joined_lines(text):
    """Lines with their '+' continuations joined."""
    lines = []
    for number, line in enumerate(text.splitlines(), start=1):
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"line {number}: a continuation with nothing before it")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parameters(words, number):
    values = {}
    for word in words:
        if "=" not in word:
            raise NetlistError(f"line {number}: {word!r} is not a parameter")
        name, value = word.split("=", 1)
        values[name.lower()] = value
    return values


def number_of(text, number):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise NetlistError(f"line {number}: {text!r} is not a number")
    return float(match[1]) * scale.get(match[2] or "", 1.0)


def merge_parallel(text, ground_below=0.0, ground="vssa"):
    """MOS devices on the same nets with the same model, w and l become one instance of m = their count,
    with the mean junction areas. A coupling capacitor under ground_below goes to ground from each of
    its nets; capacitors between the same two nets are summed and zero ones dropped."""
    out, devices, capacitors = [], {}, {}
    ends = 0
    for number, line in enumerate(joined_lines(text), start=1):
        words = line.split()
        if not words or words[0].startswith("*") or words[0].startswith("."):
            if words and words[0].lower() == ".ends":
                ends += 1
            out.append(line)
            continue
        kind = words[0][0].upper()
        if kind == "X" and len(words) > 5 and MOS.match(words[5]):
            drain, gate, source, bulk, model = words[1:6]
            values = parameters(words[6:], number)
            if "m" in values or "mult" in values:
                raise NetlistError(f"line {number}: the device already has a multiplier")
            for name in ("w", "l", *JUNCTIONS):
                if name not in values:
                    raise NetlistError(f"line {number}: no {name}")
            if source < drain:
                drain, source = source, drain
                values["ad"], values["as"] = values["as"], values["ad"]
                values["pd"], values["ps"] = values["ps"], values["pd"]
            key = (model, drain, gate, source, bulk, values["w"], values["l"])
            if key not in devices:
                devices[key] = {"name": words[0], "count": 0, **{name: 0.0 for name in JUNCTIONS}}
                out.append(("device", key))
            device = devices[key]
            device["count"] += 1
            for name in JUNCTIONS:
                device[name] += number_of(values[name], number)
        elif kind == "C" and len(words) == 4:
            value = number_of(words[3], number)
            pairs = [tuple(sorted(words[1:3]))]
            if value < ground_below and ground not in pairs[0]:
                pairs = [tuple(sorted((net, ground))) for net in words[1:3]]
            for pair in pairs:
                if pair not in capacitors:
                    capacitors[pair] = 0.0
                    out.append(("capacitor", pair))
                capacitors[pair] += value
        else:
            out.append(line)
    if ends != 1:
        raise NetlistError(f"{ends} .ends lines; the netlist must hold one subcircuit")
    lines = []
    count = 0
    for entry in out:
        if isinstance(entry, str):
            lines.append(entry)
        elif entry[0] == "device":
            model, drain, gate, source, bulk, width, length = entry[1]
            device = devices[entry[1]]
            count = device["count"]
            junctions = " ".join(f"{name}={device[name] / count:.6g}" for name in JUNCTIONS)
            multiplier = f" mult={count} m={count}" if count > 1 else ""
            lines.append(f"{device['name']} {drain} {gate} {source} {bulk} {model} {junctions} w={width} l={length}{multiplier}")
        elif capacitors[entry[1]] > 0:
            lines.append(f"Cw{count} {entry[1][0]} {entry[1][1]} {capacitors[entry[1]]:.6g}")
            count += 1
    return "\n".join(lines) + "\n"


# Coupling under 1 fF is 1% of the pump's wiring capacitance, and as couplings it tripled the cp
# bench's CPU time.
GROUND_BELOW = 1e-15


def main(source, target):
    text = Path(source).read_text()
    merged = merge_parallel(text, GROUND_BELOW)
    Path(target).write_text(f"* written by bsc/netlist.py from {Path(source).name}: parallel devices merged, "
                            f"coupling under {GROUND_BELOW * 1e15:g} fF to vssa\n" + merged)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python3 bsc/netlist.py EXTRACTED.spice MERGED.spice")
    try:
        main(sys.argv[1], sys.argv[2])
    except (NetlistError, OSError) as error:
        sys.exit(f"netlist: {error}")
