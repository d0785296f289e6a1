"""Extracted core for simulation"""

import math
import re
import sys
from collections import defaultdict
from pathlib import Path

SIZE_KEYS = ("ad", "as", "pd", "ps")
UNITS = {"f": 1e-15, "a": 1e-18, "p": 1e-12, "k": 1e3, "": 1.0}


class ReduceError(RuntimeError):
    pass


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fapk]?)", text)
    if not match:
        raise ReduceError(f"unreadable value '{text}'")
    return float(match[1]) * UNITS[match[2]]


def logical_lines(text):
    """Lines with their '+' continuations joined, comments dropped."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise ReduceError("a continuation line opens the file")
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*"):
            lines.append(line.strip())
    return lines


def subckt_ports(text, cell):
    for line in logical_lines(text):
        fields = line.split()
        if fields[0].lower() == ".subckt" and fields[1] == cell:
            return fields[2:]
    raise ReduceError(f"no .subckt {cell} found")


def read_extraction(text, cell):
    """Ports, MOS devices and capacitors of Magic's flat netlist of cell."""
    ports = subckt_ports(text, cell)
    devices, capacitors = [], []
    for line in logical_lines(text):
        fields = line.split()
        kind = fields[0][0].upper()
        if kind == "X":
            if len(fields) < 6:
                raise ReduceError(f"short device line '{line}'")
            values = dict(field.split("=", 1) for field in fields[6:])
            devices.append({"nets": fields[1:5], "model": fields[5],
                            **{key: number(value) for key, value in values.items()}})
        elif kind == "C":
            capacitors.append((fields[1], fields[2], number(fields[3])))
        elif fields[0].lower() not in (".subckt", ".ends", ".end"):
            raise ReduceError(f"unexpected line '{line}'")
    if not devices:
        raise ReduceError("the extraction holds no device")
    return ports, devices, capacitors


def bulk_distance(devices):
    """Channel steps from each net to the nearest bulk net, through drains and sources."""
    neighbours = defaultdict(set)
    for device in devices:
        drain, _, source, _ = device["nets"]
        neighbours[drain].add(source)
        neighbours[source].add(drain)
    distance = {device["nets"][3]: 0 for device in devices}
    frontier = list(distance)
    while frontier:
        following = []
        for net in frontier:
            for other in neighbours[net]:
                if other not in distance:
                    distance[other] = distance[net] + 1
                    following.append(other)
        frontier = following
    return distance


def merge_devices(devices):
    """Drop shorted dummies and join parallel fingers into one device of nf fingers."""
    groups = defaultdict(list)
    for device in devices:
        drain, gate, source, bulk = device["nets"]

        # Shorted dummies carry no current
        if drain == source == gate:
            continue
        key = (device["model"], tuple(sorted((drain, source))), gate, bulk, device["l"], device["w"])
        groups[key].append(device)

    # Put each source on the side nearer the bulk, so a cascode reads as in the schematic
    distance = bulk_distance([finger for fingers in groups.values() for finger in fingers])

    merged = []
    for (model, pair, gate, bulk, length, width), fingers in groups.items():

        # Put the junctions on their own nets, since fingers alternate drain and source
        area = defaultdict(lambda: [0.0, 0.0])
        for finger in fingers:
            drain, _, source, _ = finger["nets"]
            area[drain][0] += finger.get("ad", 0.0)
            area[drain][1] += finger.get("pd", 0.0)
            area[source][0] += finger.get("as", 0.0)
            area[source][1] += finger.get("ps", 0.0)
        near, far = (distance.get(net, math.inf) for net in pair)
        drain, source = (pair[1], pair[0]) if near < far else pair
        merged.append({"nets": [drain, gate, source, bulk], "model": model, "l": length,
                       "w": width * len(fingers), "nf": len(fingers),
                       "ad": area[drain][0], "pd": area[drain][1], "as": area[source][0], "ps": area[source][1]})
    return merged


def merge_capacitors(capacitors):
    """Join capacitors between the same two nets; drop empty ones and those on one net."""
    total = defaultdict(float)
    for first, second, value in capacitors:
        if first != second and value > 0:
            total[tuple(sorted((first, second)))] += value
    return total


def write_netlist(cell, ports, devices, capacitors):
    lines = [f"* {cell}, extracted by Magic, parallel fingers joined and shorted dummies dropped",
             f"* written by layout/reduce_extracted.py from build/layout/{cell}.gds",
             f".subckt {cell} " + " ".join(ports)]
    for index, device in enumerate(devices):
        sizes = " ".join(f"{key}={device[key]:.6g}" for key in SIZE_KEYS)
        lines.append(f"X{index} " + " ".join(device["nets"]) + f" {device['model']} w={device['w']:.6g} "
                     f"l={device['l']:.6g} nf={device['nf']} {sizes}")
    for index, ((first, second), value) in enumerate(sorted(capacitors.items())):
        lines.append(f"C{index} {first} {second} {value:.6g}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def main():
    if len(sys.argv) != 5:
        print("usage: reduce_extracted.py CELL MAGIC_NETLIST SCHEMATIC OUTPUT", file=sys.stderr)
        sys.exit(2)
    cell, raw, schematic, output = sys.argv[1], Path(sys.argv[2]), Path(sys.argv[3]), Path(sys.argv[4])
    try:
        ports, devices, capacitors = read_extraction(raw.read_text(), cell)
        order = subckt_ports(schematic.read_text(), cell)
        if sorted(order) != sorted(ports):
            raise ReduceError(f"the extraction's ports {sorted(set(ports) ^ set(order))} differ from the schematic's")
        merged = merge_devices(devices)
        joined = merge_capacitors(capacitors)
    except (OSError, ReduceError) as error:
        print(f"reduce_extracted: error: {error}", file=sys.stderr)
        sys.exit(1)

    # Write with the schematic's port order
    output.write_text(write_netlist(cell, order, merged, joined))
    print(f"{cell}: {len(devices)} extracted devices to {len(merged)}, {len(capacitors)} capacitors to "
          f"{len(joined)}, {sum(joined.values()) * 1e15:.1f} fF")


if __name__ == "__main__":
    main()
