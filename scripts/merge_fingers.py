#!/usr/bin/env python3
"""Merge the parallel fingers of an extracted netlist into one device each, with nf."""

import argparse
import re
import sys
from pathlib import Path

from netlist_spice import stable_capacitors

DEVICE = re.compile(r"(?i)^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__\S*fet\S*)\s+(.*)$")
SUMMED = ("ad", "as", "pd", "ps")
MATE = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


class NetlistError(ValueError):
    pass


def parameters(text):
    values = {}
    for item in text.split():
        name, sep, value = item.partition("=")
        if not sep:
            raise NetlistError(f"unreadable device parameter {item!r}")
        values[name.lower()] = float(value)
    return values


def merge(lines):
    """Fingers are parallel when model, length, finger width, gate and body agree and they join the
    same two nets. Each group becomes one device with the fingers' total width, nf and the sum of
    their junctions, taken on the first finger's drain and source, so the kit's binning (by the
    finger's width) and mismatch (by the total area) see what they saw finger by finger."""
    groups = {}
    order = []
    others = []
    for line in lines:
        device = DEVICE.match(line)
        if device:
            name, drain, gate, source, body, model, rest = device.groups()
            values = parameters(rest)
            if "w" not in values or "l" not in values:
                raise NetlistError(f"{name} has no w or l")
            fingers = values.get("nf", 1.0)
            key = (model, values["l"], round(values["w"] / fingers, 6), gate, body, frozenset((drain, source)))
            if key not in groups:
                groups[key] = {"name": name, "drain": drain, "source": source, "w": 0.0, "nf": 0.0,
                               **{item: 0.0 for item in SUMMED}}
                order.append(key)
            group = groups[key]
            swapped = drain != group["drain"]
            group["w"] += values["w"]
            group["nf"] += fingers
            for item in SUMMED:
                group[item] += values.get(MATE[item] if swapped else item, 0.0)
        else:
            others.append(line)

    devices = []
    for key in order:
        group = groups[key]
        model, length = key[0], key[1]
        gate, body = key[3], key[4]
        junctions = " ".join(f"{item}={group[item]:.6g}" for item in SUMMED)
        devices.append(f"{group['name']} {group['drain']} {gate} {group['source']} {body} {model} "
                       f"{junctions} w={group['w']:.6g} l={length:.6g} nf={group['nf']:.0f}")
    return devices, others


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extracted", help="flat netlist from Magic")
    parser.add_argument("schematic", help="schematic whose .subckt line gives the name and port order")
    parser.add_argument("output")
    args = parser.parse_args(argv)

    text = Path(args.extracted).read_text().replace("\n+", " ")
    lines = [line.strip() for line in text.split("\n")]
    headers = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt")]
    ends = [index for index, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(headers) != 1 or len(ends) != 1 or ends[0] < headers[0]:
        raise SystemExit(f"merge_fingers: {args.extracted} does not hold one subcircuit")
    schematic = re.search(r"(?im)^\.subckt\s+(\S+)\s+([^\n]*)", Path(args.schematic).read_text())
    if not schematic:
        raise SystemExit(f"merge_fingers: no .subckt in {args.schematic}")
    name = schematic.group(1)
    ports = [port for port in schematic.group(2).split() if "=" not in port]
    found = lines[headers[0]].split()[2:]
    if sorted(found) != sorted(ports):
        raise SystemExit(f"merge_fingers: extracted ports {found} differ from the schematic's {ports}")

    body = [line for line in lines[headers[0] + 1:ends[0]] if line and not line.startswith("*")]
    try:
        devices, others = merge(body)
    except NetlistError as error:
        raise SystemExit(f"merge_fingers: {error}")
    # capacitors of zero dropped, the others sorted as netlist_spice does for the standard cells
    out = stable_capacitors([f".subckt {name} {' '.join(ports)}", *devices, *others, ".ends"])
    Path(args.output).write_text("\n".join([f"* {name}, extracted by Magic, parallel fingers merged by scripts/merge_fingers.py", *out, ""]))
    print(f"merge_fingers: {sum(1 for line in body if DEVICE.match(line))} fingers into {len(devices)} devices, "
          f"{sum(1 for line in out if line.startswith('C'))} capacitors")


if __name__ == "__main__":
    sys.exit(main())
