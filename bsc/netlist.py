"""Parallel devices and alike units of an extracted netlist merged into one instance each."""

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


# UNITS
# Inner nets of the pump's units, as the extraction names them after the schematic (xpu5_3/d becomes
# xpu5_3_d); the group is the instance name without its unit index.
UNIT_NET = re.compile(r"^(x(?:pu\d_|nu\d_|pmaster|prep|pdib|pdmaster|ppush|pref|nmaster|nrep|ndmaster|nsink|nref|nppull)\d+)_([a-z])$")


def unit_group(unit):
    return re.sub(r"_?\d+$", "", unit)


def merge_units(text, ground="vssa"):
    """The units of a group (every unit of a segment, of the replica, ...) become one instance of a
    subcircuit of m = their count, holding one unit's devices with mult = the count, so that mismatch
    keeps the spread of the group's sum, and the group's mean junctions and inner capacitance.
    Units must be drawn alike; a capacitor between two units' inner nets goes to ground from each."""
    lines = joined_lines(text)
    units = {}
    kept = []
    for number, line in enumerate(lines, start=1):
        words = line.split()
        if not words or words[0][0].upper() not in "XC" or words[0].startswith("*"):
            kept.append(line)
            continue
        kind = words[0][0].upper()
        nets = words[1:5] if kind == "X" else words[1:3]
        owners = set()
        for net in nets:
            match = UNIT_NET.match(net)
            if match:
                owners.add(match[1])
        if not owners:
            kept.append(line)
            continue
        if kind == "X" and len(owners) > 1:
            raise NetlistError(f"line {number}: a device joins units {sorted(owners)}")
        if kind == "C" and len(owners) > 1:
            value = words[3]
            for net in nets:
                owner = UNIT_NET.match(net)
                units.setdefault(owner[1], []).append(("C", [net, ground], value, number))
            continue
        owner = owners.pop()
        if kind == "X":
            if len(words) < 6 or not MOS.match(words[5]):
                raise NetlistError(f"line {number}: a unit holds a device that is not a MOS")
            units.setdefault(owner, []).append(("X", words[1:6], parameters(words[6:], number), number))
        else:
            units.setdefault(owner, []).append(("C", nets, words[3], number))

    groups = {}
    for unit in sorted(units, key=lambda u: [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", u)]):
        groups.setdefault(unit_group(unit), []).append(unit)

    subcircuits, instances = [], []
    for group, members in groups.items():
        shapes, ports = [], set()
        for unit in members:
            devices, capacitors = {}, {}
            for kind, nets, values, number in units[unit]:
                local = [f"i_{UNIT_NET.match(net)[2]}" if UNIT_NET.match(net) else net for net in nets]
                if kind == "X":
                    drain, gate, source, bulk, model = local
                    if "m" in values or "mult" in values:
                        raise NetlistError(f"line {number}: a unit's device already has a multiplier")
                    junctions = {name: number_of(values[name], number) for name in JUNCTIONS}
                    if source < drain:
                        drain, source = source, drain
                        junctions["ad"], junctions["as"] = junctions["as"], junctions["ad"]
                        junctions["pd"], junctions["ps"] = junctions["ps"], junctions["pd"]
                    key = (model, drain, gate, source, bulk, values["w"], values["l"])
                    devices.setdefault(key, []).append(junctions)
                    ports.update(net for net in (drain, gate, source, bulk) if not net.startswith("i_"))
                else:
                    pair = tuple(sorted(local))
                    capacitors[pair] = capacitors.get(pair, 0.0) + number_of(values, number)
                    ports.update(net for net in pair if not net.startswith("i_"))
            shapes.append((devices, capacitors))
        first = {key: len(found) for key, found in shapes[0][0].items()}
        for unit, (devices, _) in zip(members, shapes):
            if {key: len(found) for key, found in devices.items()} != first:
                raise NetlistError(f"unit {unit} is not drawn like {members[0]}")
        count = len(members)
        ports = sorted(ports)
        body = [f".subckt {group}_units {' '.join(ports)}"]
        for index, key in enumerate(sorted(first)):
            model, drain, gate, source, bulk, width, length = key
            for copy in range(first[key]):
                mean = {name: sum(shape[0][key][copy][name] for shape in shapes) / count for name in JUNCTIONS}
                junctions = " ".join(f"{name}={mean[name]:.6g}" for name in JUNCTIONS)
                body.append(f"X{index}_{copy} {drain} {gate} {source} {bulk} {model} {junctions} w={width} l={length} mult={count}")
        pairs = sorted({pair for shape in shapes for pair in shape[1]})
        for index, pair in enumerate(pairs):
            value = sum(shape[1].get(pair, 0.0) for shape in shapes) / count
            if value > 0:
                body.append(f"C{index} {pair[0]} {pair[1]} {value:.6g}")
        body.append(".ends")
        subcircuits.append("\n".join(body))
        instances.append(f"{group} {' '.join(ports)} {group}_units m={count}")

    out = []
    for line in kept:
        if line.split() and line.split()[0].lower() == ".subckt":
            out.extend(subcircuits)
            out.append(line)
            out.extend(instances)
        else:
            out.append(line)
    return "\n".join(out) + "\n"


# Coupling under 1 fF is 1% of the pump's wiring capacitance, and as couplings it tripled the cp
# bench's CPU time.
GROUND_BELOW = 1e-15


def main(source, target):
    text = Path(source).read_text()
    merged = merge_units(merge_parallel(text, GROUND_BELOW))
    Path(target).write_text(f"* written by bsc/netlist.py from {Path(source).name}: parallel devices merged, "
                            f"coupling under {GROUND_BELOW * 1e15:g} fF to vssa, each group of units one "
                            f"instance\n" + merged)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python3 bsc/netlist.py EXTRACTED.spice MERGED.spice")
    try:
        main(sys.argv[1], sys.argv[2])
    except (NetlistError, OSError) as error:
        sys.exit(f"netlist: {error}")
