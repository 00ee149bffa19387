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
# The extraction names a net after the schematic only where the match is unique, so the units of a
# segment keep Magic's names (net_...) for their inner nets, and only a segment's single unit gets
# the schematic's (xpu0_0/d becomes xpu0_0_d). Units are found by their inner nets instead.
INNER_NET = re.compile(r"^(?:net_\S+|x(?:pu|nu)\d_\d+_[a-z]|x(?:pmaster|prep|pdib|pdmaster|ppush|pref|nmaster|nrep|ndmaster|nsink|nref|nppull)\d+_[a-z])$")


def mos_key(model, drain, gate, source, bulk, values):
    if source < drain:
        drain, source = source, drain
    return (model, drain, gate, source, bulk, values["w"], values["l"], values.get("m", "1"))


def merge_units(text, ground="vssa"):
    """Devices joined by inner nets form a unit; units drawn alike on the same outer nets become one
    instance of a subcircuit of m = their count, holding one unit's devices with mult = the count, so
    that mismatch keeps the spread of the group's sum, and the group's mean junctions and inner
    capacitance. A capacitor between two units' inner nets goes to ground from each."""
    lines = joined_lines(text)
    devices, capacitors, kept = [], [], []
    for number, line in enumerate(lines, start=1):
        words = line.split()
        kind = words[0][0].upper() if words and not words[0].startswith("*") else ""
        if kind == "X" and len(words) > 5 and MOS.match(words[5]) and any(INNER_NET.match(net) for net in words[1:5]):
            values = parameters(words[6:], number)
            if values.get("m", "1") != values.get("mult", values.get("m", "1")):
                raise NetlistError(f"line {number}: m and mult differ")
            devices.append((words[1:6], values, number))
        elif kind == "C" and len(words) == 4 and any(INNER_NET.match(net) for net in words[1:3]):
            capacitors.append((words[1], words[2], number_of(words[3], number)))
        else:
            kept.append(line)

    # units: devices joined through inner nets
    parent = list(range(len(devices)))

    def root(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    first_on = {}
    for index, (nets, _, _) in enumerate(devices):
        for net in nets[:4]:
            if INNER_NET.match(net):
                if net in first_on:
                    parent[root(index)] = root(first_on[net])
                else:
                    first_on[net] = index
    units = {}
    for index in range(len(devices)):
        units.setdefault(root(index), []).append(index)
    owner = {net: root(index) for net, index in first_on.items()}

    # inner nets named by what touches them, so that alike units compare equal
    shapes = {}
    for unit, members in units.items():
        profiles = {}
        for index in members:
            nets, values, _ = devices[index]
            for position, net in enumerate(nets[:4]):
                if INNER_NET.match(net):
                    role = "g" if position == 1 else "b" if position == 3 else "sd"
                    others = tuple(sorted("*" if INNER_NET.match(other) else other for other in nets[:4]))
                    profiles.setdefault(net, []).append((nets[4], values["w"], values["l"], role, others))
        ordered = sorted(profiles, key=lambda net: sorted(profiles[net]))
        keys = [tuple(sorted(profiles[net])) for net in ordered]
        if len(set(keys)) != len(keys):
            shapes[unit] = None
            continue
        local = {net: f"i{position}" for position, net in enumerate(ordered)}
        body = []
        for index in members:
            nets, values, _ = devices[index]
            named = [local.get(net, net) for net in nets[:4]]
            body.append(mos_key(nets[4], *named, values))
        shapes[unit] = (tuple(sorted(body)), local)

    groups = {}
    for unit in sorted(units):
        if shapes[unit] is not None:
            groups.setdefault(shapes[unit][0], []).append(unit)
    merged = {unit for members in groups.values() if len(members) > 1 for unit in members}

    # capacitors of merged units, by unit and local net pair
    unit_caps, loose = {}, []
    for first, second, value in capacitors:
        ends = [owner.get(net) if INNER_NET.match(net) else None for net in (first, second)]
        if ends[0] is not None and ends[1] is not None and ends[0] != ends[1]:
            pairs = [((first, ground), ends[0]), ((second, ground), ends[1])]
        else:
            pairs = [((first, second), ends[0] if ends[0] is not None else ends[1])]
        for (a, b), unit in pairs:
            if unit in merged:
                local = shapes[unit][1]
                pair = tuple(sorted(local.get(net, net) for net in (a, b)))
                unit_caps.setdefault(unit, {})
                unit_caps[unit][pair] = unit_caps[unit].get(pair, 0.0) + value
            else:
                loose.append(f"Cu{len(loose)} {a} {b} {value:.6g}")

    subcircuits, instances = [], []
    for number, (shape, members) in enumerate(sorted((s, m) for s, m in groups.items() if len(m) > 1)):
        count = len(members)
        ports = sorted({net for key in shape for net in key[1:5] if not re.fullmatch(r"i\d+", net)}
                       | {net for unit in members for pair in unit_caps.get(unit, {}) for net in pair
                          if not re.fullmatch(r"i\d+", net)})
        name = f"bsc_cp_units{number}"
        body = [f".subckt {name} {' '.join(ports)}"]
        for position, key in enumerate(shape):
            model, drain, gate, source, bulk, width, length, fingers = key
            sums = {junction: 0.0 for junction in JUNCTIONS}
            for unit in members:
                local = shapes[unit][1]
                for index in units[unit]:
                    nets, values, line = devices[index]
                    named = [local.get(net, net) for net in nets[:4]]
                    if mos_key(nets[4], *named, values) == key:
                        swapped = named[2] < named[0]
                        for junction in JUNCTIONS:
                            source_side = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}[junction] if swapped else junction
                            sums[junction] += number_of(values[source_side], line)
                        break
            if shape.count(key) > 1:
                raise NetlistError(f"a unit of {name} holds two alike devices on the same nets")
            junctions = " ".join(f"{j}={sums[j] / count:.6g}" for j in JUNCTIONS)
            multiplier = f"m={fingers} mult={int(fingers) * count}" if fingers != "1" else f"mult={count}"
            body.append(f"X{position} {drain} {gate} {source} {bulk} {model} {junctions} w={width} l={length} {multiplier}")
        pairs = sorted({pair for unit in members for pair in unit_caps.get(unit, {})})
        for position, pair in enumerate(pairs):
            value = sum(unit_caps.get(unit, {}).get(pair, 0.0) for unit in members) / count
            if value > 0:
                body.append(f"C{position} {pair[0]} {pair[1]} {value:.6g}")
        body.append(".ends")
        subcircuits.append("\n".join(body))
        instances.append(f"xunits{number} {' '.join(ports)} {name} m={count}")

    flat = [index for unit, members in units.items() if unit not in merged for index in members]
    out = []
    for line in kept:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            out.extend(subcircuits)
            out.append(line)
            out.extend(instances)
            for index in sorted(flat):
                nets, values, _ = devices[index]
                params = " ".join(f"{key}={value}" for key, value in values.items())
                out.append(f"Xf{index} {' '.join(nets)} {params}")
            out.extend(loose)
        else:
            out.append(line)
    return "\n".join(out) + "\n"


def ground_floating(text, ground="vssa"):
    """Nets that reach no device or port (dummy poly, a metal fill) are tied to ground through their
    capacitors, so that the netlist has a DC path at every node."""
    lines = joined_lines(text)
    connected = set()
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            connected.update(words[2:])
        elif words[0][0].upper() == "X":
            connected.update(word for word in words[1:] if "=" not in word)
    out = []
    for line in lines:
        words = line.split()
        if words and words[0][0].upper() == "C" and len(words) == 4:
            ends = [net if net in connected else ground for net in words[1:3]]
            if ends[0] == ends[1]:
                continue
            line = f"{words[0]} {ends[0]} {ends[1]} {words[3]}"
        out.append(line)
    return "\n".join(out) + "\n"


# Coupling under 1 fF is 1% of the pump's wiring capacitance, and as couplings it tripled the cp
# bench's CPU time.
GROUND_BELOW = 1e-15


def main(source, target):
    text = Path(source).read_text()
    merged = ground_floating(merge_units(merge_parallel(text, GROUND_BELOW)))
    Path(target).write_text(f"* written by bsc/netlist.py from {Path(source).name}: parallel devices merged, "
                            f"coupling under {GROUND_BELOW * 1e15:g} fF to vssa, each group of alike units one "
                            f"instance, floating nets to vssa\n" + merged)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python3 bsc/netlist.py EXTRACTED.spice MERGED.spice")
    try:
        main(sys.argv[1], sys.argv[2])
    except (NetlistError, OSError) as error:
        sys.exit(f"netlist: {error}")
