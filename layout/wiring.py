#!/usr/bin/env python3
"""Wire capacitance of the pump's nets in Magic's flat extraction, against the floorplan's targets."""

import re
import sys
from collections import defaultdict
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bsc.netlist import INNER_NET, NetlistError, joined_lines, number_of  # noqa: E402

SEGMENT_NET = re.compile(r"^(?:(?:pp|pq|px|py|qp|qq|qx|qy)(?:_s|_d1|_d2)?|e|eb|en_x|codeb|code|pg_out|pg_dump|ng_out|ng_dump)(\d)$")
# Code and enable lines hold still while the pump runs, so their coupling is counted apart
STATIC_NET = re.compile(r"^(?:e|eb|en_x|codeb|code)\d$")
PHASES = ("pg_out", "pg_dump", "ng_out", "ng_dump")
TARGETS = {"vctrl_fF": 50, "phase_fF": 30, "inner_fF": 5, "between_segments_fF": 1, "wiring_fF": 3000}


def unit_nets(text):
    """Inner nets of the units that devices reach (dummy poly has none), each with its segment, or None
    for a unit outside the segments. A unit's inner nets mostly keep Magic's names, so a unit takes its
    segment from the segment nets on its devices' gates."""
    devices = [words[1:5] for words in (line.split() for line in joined_lines(text))
               if words and words[0][0].upper() == "X" and len(words) > 5]
    parent = {}

    def root(net):
        while parent[net] != net:
            parent[net] = parent[parent[net]]
            net = parent[net]
        return net

    for nets in devices:
        inner = [net for net in nets if INNER_NET.match(net)]
        for net in inner:
            parent.setdefault(net, net)
        for net in inner[1:]:
            parent[root(net)] = root(inner[0])
    segments = defaultdict(set)
    for nets in devices:
        inner = [net for net in nets if INNER_NET.match(net)]
        match = SEGMENT_NET.match(nets[1])
        if inner and match:
            segments[root(inner[0])].add(int(match[1]))
    return {net: (min(segments[root(net)]) if len(segments[root(net)]) == 1 else None) for net in parent}


def capacitors(text):
    found = []
    for number, line in enumerate(joined_lines(text), start=1):
        words = line.split()
        if words and words[0][0].upper() == "C" and not words[0].startswith("*"):
            if len(words) < 4:
                raise NetlistError(f"line {number}: a capacitor needs two nets and a value")
            found.append((words[1], words[2], number_of(words[3], number)))
    if not found:
        raise NetlistError("the extraction holds no capacitor")
    return found


def figures(text):
    units = unit_nets(text)

    def segment(net):
        match = SEGMENT_NET.match(net)
        return int(match[1]) if match else units.get(net)

    wire = defaultdict(float)
    between = defaultdict(float)
    between_static = defaultdict(float)
    total = 0.0
    for first, second, value in capacitors(text):
        total += value
        wire[first] += value
        wire[second] += value
        a, b = segment(first), segment(second)
        if a is not None and b is not None and a != b:
            if STATIC_NET.match(first) or STATIC_NET.match(second):
                between_static[tuple(sorted((first, second)))] += value
            else:
                between[tuple(sorted((first, second)))] += value
    result = {"wiring_fF": total * 1e15, "vctrl_fF": wire["vctrl"] * 1e15, "dump_fF": wire["dump"] * 1e15}
    for phase in PHASES:
        for k in range(6):
            result[f"{phase}{k}_fF"] = wire[f"{phase}{k}"] * 1e15
    result["phase_fF"] = max(result[f"{phase}{k}_fF"] for phase in PHASES for k in range(6))
    inner = [wire[net] for net in units]
    if not inner:
        raise NetlistError("the extraction holds no unit's inner net")
    result["inner_fF"] = max(inner) * 1e15
    result["between_segments_fF"] = max(between.values(), default=0.0) * 1e15
    result["between_segments_static_fF"] = max(between_static.values(), default=0.0) * 1e15
    return result


def main(path):
    result = figures(Path(path).read_text())
    for name, value in result.items():
        target = TARGETS.get(name)
        verdict = "" if target is None else f"   target {target}: {'met' if value <= target else 'missed'}"
        print(f"{name} = {value:.2f}{verdict}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python3 layout/wiring.py build/extracted/bsc_cp.spice")
    try:
        main(sys.argv[1])
    except (NetlistError, OSError) as error:
        sys.exit(f"wiring: {error}")
