#!/usr/bin/env python3
"""Write a synthesised JSON netlist as a SPICE subcircuit of the kit's standard cells."""

import argparse
import json
import os
import re
import sys
from pathlib import Path

SUPPLIES = {"VPWR": "vdda", "VPB": "vdda", "VGND": "agnd", "VNB": "agnd"}
# outputs that a cell may leave open
SPARE_OUTPUTS = {"HI", "LO", "Q_N"}


def cell_pins(library):
    """Pin order of every .subckt in the kit's SPICE file."""
    pins = {}
    text = Path(library).read_text().replace("\n+", " ")
    for name, ports in re.findall(r"(?im)^\.subckt\s+(\S+)\s+([^\n]*)", text):
        pins[name] = [port for port in ports.split() if "=" not in port]
    return pins


def net_names(module):
    names = {}
    for name, net in sorted(module["netnames"].items(), key=lambda item: item[1].get("hide_name", 0)):
        for index, bit in enumerate(net["bits"]):
            if bit not in names:
                wide = len(net["bits"]) > 1
                names[bit] = re.sub(r"[^\w]", "_", f"{name}_{index}" if wide else name).strip("_")
                if names[bit][:1].isdigit():
                    names[bit] = "n" + names[bit]
    return names


def stable_capacitors(body):
    """A cell body without its capacitors of zero, and the others sorted. Magic writes a cell's
    capacitors in a different order on each run, and ngspice's result depends on the order of its
    elements, so they are sorted by their nodes and value and numbered again: the same layout then
    gives the same netlist, and CI the same figures."""
    capacitor = re.compile(r"(?i)^C\w*\s+(\S+)\s+(\S+)\s+(\S+)\s*$")
    found = [capacitor.match(line) for line in body]
    caps = sorted((tuple(sorted(match.group(1, 2))), match.group(3)) for match in found if match and match.group(3) != "0")
    others = [line for line, match in zip(body, found) if not match]
    lines = [f"C{index} {a} {b} {value}" for index, ((a, b), value) in enumerate(caps)]
    return others[:-1] + lines + others[-1:]


def extracted_cells(folder, kinds, pins):
    """The extracted cells, each with the kit's port order and without capacitors of zero."""
    texts = []
    for kind in sorted(kinds):
        path = Path(folder, f"{kind}.spice")
        if not path.is_file():
            raise SystemExit(f"netlist_spice: no extracted netlist {path}")
        lines = path.read_text().replace("\n+", " ").split("\n")
        header = [index for index, line in enumerate(lines) if line.lower().startswith(f".subckt {kind}")]
        if len(header) != 1:
            raise SystemExit(f"netlist_spice: {path} does not define {kind} once")
        ports = lines[header[0]].split()[2:]
        if sorted(ports) != sorted(pins[kind]):
            raise SystemExit(f"netlist_spice: {kind} is extracted with ports {ports}, the kit has {pins[kind]}")
        lines[header[0]] = f".subckt {kind} {' '.join(pins[kind])}"
        body = lines[header[0]:]
        end = next(index for index, line in enumerate(body) if line.lower().startswith(".ends"))
        texts.append("\n".join(stable_capacitors(body[:end + 1])))
    return "\n\n".join(texts) + "\n"


def write(module_name, module, pins, wire_ff):
    names = net_names(module)
    ports = [name for name in module["ports"]]
    lines = [f"* {module_name} as sky130_fd_sc_hd cells, written by scripts/netlist_spice.py from the Yosys netlist",
             f".subckt {module_name} {' '.join(ports)} vdda agnd"]
    fanout = {}
    for index, (name, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in pins:
            raise SystemExit(f"netlist_spice: cell {kind} is not in the kit's SPICE file")
        nodes = []
        for pin in pins[kind]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
                continue
            bits = cell["connections"].get(pin)
            if bits is None and pin in SPARE_OUTPUTS:
                nodes.append(f"open_{index}_{pin.lower()}")
                continue
            if bits is None or len(bits) != 1 or not isinstance(bits[0], int):
                raise SystemExit(f"netlist_spice: pin {pin} of {name} ({kind}) is unconnected or constant")
            nodes.append(names[bits[0]])
            fanout[names[bits[0]]] = fanout.get(names[bits[0]], 0) + 1
        lines.append(f"x{index} {' '.join(nodes)} {kind}")

    # estimated wire loads, 1 fF a pin plus 2 fF of route
    for net in sorted(fanout):
        lines.append(f"Cw_{net} {net} agnd {wire_ff * fanout[net] + 2:g}f")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("json")
    parser.add_argument("spice")
    parser.add_argument("--top", default="ctrl")
    parser.add_argument("--wire-ff", type=float, default=1.0)
    parser.add_argument("--cells", help="folder of extracted cells to append")
    parser.add_argument("--list-cells", action="store_true", help="print the cell types used and stop")
    arguments = parser.parse_args()
    library = Path(os.environ["PDK_ROOT"], "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    design = json.loads(Path(arguments.json).read_text())
    if arguments.top not in design["modules"]:
        raise SystemExit(f"netlist_spice: no module {arguments.top} in {arguments.json}")
    module = design["modules"][arguments.top]
    kinds = {cell["type"] for cell in module["cells"].values()}
    if arguments.list_cells:
        print(" ".join(sorted(kinds)))
        return 0
    pins = cell_pins(library)
    text = write(arguments.top, module, pins, arguments.wire_ff)
    if arguments.cells:
        text += "\n* kit cells extracted from their layout by scripts/extract_cells.tcl\n" + extracted_cells(arguments.cells, kinds, pins)
    Path(arguments.spice).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
