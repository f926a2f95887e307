#!/usr/bin/env python3
"""Operating-point table of the core and start-up: V_DS against V_DS,sat for every group of units.

Runs the linesens bench's circuit at one process, supply and temperature and prints the first unit of each group
(the top of a stack) and the group's least margin.
Usage: op_table.py ss 1.62 -20
"""
import os
import re
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A")
BLOCKS = (("ptat_core", "xcore"), ("startup", "xstart"))


def device_list():
    found = []
    for cell, instance in BLOCKS:
        with open(os.path.join(ROOT, "cells", f"{cell}.spice")) as handle:
            for line in handle:
                match = re.match(r"^(X\w+)\s.*(sky130_fd_pr__\w+)", line)
                if match and "cap_mim" not in match.group(2):
                    name, model = match.groups()
                    found.append((cell, name, model, f"@m.{instance}.{name.lower()}.m{model}"))
    return found


def deck(process, supply, temperature, found):
    with open(os.path.join(ROOT, "benches", "linesens.sp")) as handle:
        bench = handle.read()
    circuit = bench[:bench.index(".control")].split("\n")
    header = [f".lib {PDK}/libs.tech/combined/sky130.lib.spice {process}"]
    header += [f".include {ROOT}/cells/{cell}.spice" for cell in ("ptat_core", "startup", "out_mirror", "comparator", "osc_reset")]
    header += [f".include {PDK}/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
               f".param vdd={supply} vref=0.9", f".temp {temperature}"]
    control = [".control", "save all " + " ".join(f"{r}[vds] {r}[vdsat] {r}[id]" for *_, r in found), "op"]
    for cell, name, _, reference in found:
        control += [f"let a = {reference}[vds]", f"let b = {reference}[vdsat]", f"let c = {reference}[id]",
                    f'echo "DEVICE {cell} {name} $&a $&b $&c"']
    return "\n".join([circuit[0]] + header + circuit[1:] + control + [".endc", ".end"]) + "\n"


def main():
    process, supply, temperature = sys.argv[1:4]
    found = device_list()
    models = {(cell, name): model for cell, name, model, _ in found}
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "op.sp")
        with open(path, "w") as handle:
            handle.write(deck(process, supply, temperature, found))
        result = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True, timeout=600)
    rows = [line.split()[1:] for line in result.stdout.splitlines() if line.startswith("DEVICE ")]
    if len(rows) != len(found):
        sys.exit(f"op failed: {len(rows)} of {len(found)} devices read\n{result.stdout[-2000:]}")
    print(table(rows, models))


def table(rows, models):
    """One line per group of units (XMN4_3_2 belongs to XMN4): the first unit, which is the top of a stack,
    and the least margin in the group."""
    groups = {}
    for cell, name, vds, vdsat, current in rows:
        vds, vdsat = abs(float(vds)), abs(float(vdsat))
        key = (cell, name.split("_")[0])
        entry = (vds - vdsat, vds, vdsat, abs(float(current)))
        if key not in groups:
            groups[key] = {"model": models[(cell, name)], "count": 0, "first": entry, "least": entry[0]}
        groups[key]["count"] += 1
        groups[key]["least"] = min(groups[key]["least"], entry[0])
    lines = [f"{'block':<10} {'group':<7} {'units':>5} {'model':<28} {'|V_DS| (V)':>10} {'V_DS,sat (V)':>12} "
             f"{'margin (V)':>10} {'I_D (nA)':>9} {'least (V)':>9}"]
    for (cell, group), found in groups.items():
        margin, vds, vdsat, current = found["first"]
        lines.append(f"{cell:<10} {group:<7} {found['count']:>5} {found['model'].replace('sky130_fd_pr__', ''):<28} "
                     f"{vds:10.3f} {vdsat:12.3f} {margin:10.3f} {current * 1e9:9.1f} {found['least']:9.3f}")
    return "\n".join(lines)


if __name__ == "__main__":
    main()
