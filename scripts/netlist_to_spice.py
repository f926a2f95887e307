#!/usr/bin/env python3
"""Write a Yosys JSON netlist of kit cells as a SPICE subcircuit with supply pins."""

import argparse
import json
import re
import sys

POWER_PINS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}


def read_cell_pins(path):
    pins = {}
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) > 1 and fields[0].lower() == ".subckt":
                pins[fields[1]] = fields[2:]
    return pins


def net_label(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name).strip("_")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="Yosys write_json output")
    parser.add_argument("cells", help="kit cell SPICE library")
    parser.add_argument("output")
    parser.add_argument("--top", required=True)
    parser.add_argument("--name", required=True, help="subcircuit name")
    parser.add_argument("--ports", required=True, help="pin order after vdd vss, buses as name0 name1 ...")
    parser.add_argument("--header", required=True, help="first comment line")
    parser.add_argument("--buffer", action="append", default=[], metavar="PORT=CELL",
                        help="drive every load of an input port through one kit buffer")
    args = parser.parse_args()

    cell_pins = read_cell_pins(args.cells)
    with open(args.netlist) as handle:
        module = json.load(handle)["modules"][args.top]

    names = {"0": "vss", "1": "vdd"}

    # port bits first so that they keep the pin names
    for port, info in module["ports"].items():
        bits = info["bits"]
        for index, bit in enumerate(bits):
            label = port if len(bits) == 1 else f"{port}{index}"
            if bit in names and names[bit] != label:
                sys.exit(f"port bit {label} is also {names[bit]}, needs a buffer")
            names[bit] = label

    # then named internal nets, shortest name wins
    used = set(names.values())
    for name, info in sorted(module["netnames"].items(), key=lambda item: (item[1]["hide_name"], len(item[0]))):
        for index, bit in enumerate(info["bits"]):
            if bit in names:
                continue
            if info["hide_name"]:
                label = f"n{bit}"
            else:
                label = net_label(name)
                label = label if len(info["bits"]) == 1 else f"{label}_{index}"
            if label in used:
                label = f"{label}_n{bit}"
            names[bit] = label
            used.add(label)

    for bit in ("x", "z"):
        names.pop(bit, None)

    order = args.ports.split()
    missing = set(order) - set(names.values())
    if missing:
        sys.exit(f"ports not in the netlist: {' '.join(sorted(missing))}")

    counts = {}
    lines = [f"* {args.header}", f".subckt {args.name} vdd vss " + " ".join(order)]

    # the loads of a buffered port move to the buffer output
    buffers = dict(item.split("=", 1) for item in args.buffer)
    for port, kind in sorted(buffers.items()):
        if port not in order or kind not in cell_pins:
            sys.exit(f"cannot buffer {port} with {kind}")
        for bit, label in list(names.items()):
            if label == port:
                names[bit] = f"{port}_buf"
        nodes = [POWER_PINS.get(pin, pin) for pin in cell_pins[kind]]
        nodes = [port if pin == "A" else f"{port}_buf" if pin == "X" else node
                 for pin, node in zip(cell_pins[kind], nodes)]
        lines.append(f"xbuf_{port} " + " ".join(nodes) + f" {kind}")
        counts[kind] = counts.get(kind, 0) + 1
    unconnected = 0
    for index, (cell_name, cell) in enumerate(sorted(module["cells"].items()), start=1):
        kind = cell["type"]
        if kind not in cell_pins:
            sys.exit(f"cell {cell_name} has type {kind}, not a kit cell")
        counts[kind] = counts.get(kind, 0) + 1
        nodes = []
        for pin in cell_pins[kind]:
            if pin in POWER_PINS:
                nodes.append(POWER_PINS[pin])
            elif pin in cell["connections"]:
                bit = cell["connections"][pin][0]
                if bit not in names:
                    sys.exit(f"cell {cell_name} pin {pin} is tied to {bit}")
                nodes.append(names[bit])
            else:
                unconnected += 1
                nodes.append(f"nc{unconnected}")
        lines.append(f"x{index} " + " ".join(nodes) + f" {kind}")
    lines.append(f".ends {args.name}")

    with open(args.output, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print(f"{args.output}: {sum(counts.values())} cells, {len(counts)} types")


if __name__ == "__main__":
    main()
