#!/usr/bin/env python3
"""Reduced PTAT core for the choice of self-cascode device and bin.

SC1 carries I in its top device and 3 I in its bottom device, SC2 carries 2 I and 3 I, as in the core.
Ideal bench currents stand in for the mirror, and I is the current at which v(y) = v(x).
Usage: sc_sweep.py '{"typ": "nfet_01v8", "w1": 5, "l1": 1, "n1t": 8, "n1b": 4,
                     "w2": 1, "l2": 1, "n2t": 4, "n2b": 2, "m2": 2}' [corner ...]
"""
import json
import os
import subprocess
import sys
import tempfile

import numpy as np

LIB = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/sky130.lib.spice")
TEMPERATURES = (-20, 30, 105)


def devices(name, drain, gate, source, bulk, kind, width, length, parallel, series=1):
    lines = []
    for k in range(parallel):
        nodes = [drain] + [f"{name}_{k}_{j}" for j in range(1, series)] + [source]
        for j in range(series):
            lines.append(f"X{name}_{k}_{j} {nodes[j]} {gate} {nodes[j + 1]} {bulk} sky130_fd_pr__{kind} "
                         f"W={width} L={length} ad={width * 0.29:.4f} as={width * 0.29:.4f} "
                         f"pd={2 * (width + 0.29):.4f} ps={2 * (width + 0.29):.4f}")
    return lines


def deck(p, corner):
    kind = p["typ"]
    lines = ["* reduced core", f".lib {LIB} {corner}", "VDD vdd 0 1.8", "Vs ns 0 0", "Isw 0 ns 1e-7"]
    if kind.startswith("nfet"):
        lines += ["F1 vdd g1 Vs 1", "F1b vdd x Vs 2", "F2 vdd g2 Vs 2", "F2b vdd y Vs 1"]
        rail, sense = "0", ["Ex vx 0 x 0 1", "Ey vy 0 y 0 1"]
    else:
        lines += ["F1 g1 0 Vs 1", "F1b x 0 Vs 2", "F2 g2 0 Vs 2", "F2b y 0 Vs 1"]
        rail, sense = "vdd", ["Ex vx 0 vdd x 1", "Ey vy 0 vdd y 1"]
    lines += devices("T1", "g1", "g1", "x", rail, kind, p["w1"], p["l1"], p["n1t"])
    lines += devices("B1", "x", "g1", rail, rail, kind, p["w1"], p["l1"], p["n1b"])
    lines += devices("T2", "g2", "g2", "y", rail, kind, p["w2"], p["l2"], p["n2t"], p.get("m2", 1))
    lines += devices("B2", "y", "g2", rail, rail, kind, p["w2"], p["l2"], p["n2b"], p.get("m2", 1))
    lines += sense + [".control", "set num_threads=1"]
    for t in TEMPERATURES:
        lines += [f"set temp={t}", "dc Isw 1e-9 3e-6 1e-9", f"wrdata out_{t}.txt v(vx) v(vy)"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def crossing(path):
    data = np.loadtxt(path)
    current, difference = data[:, 0], data[:, 3] - data[:, 1]
    index = np.where(np.diff(np.sign(difference)) != 0)[0]
    if len(index) == 0:
        return float("nan")
    k = index[0]
    return current[k] - difference[k] * (current[k + 1] - current[k]) / (difference[k + 1] - difference[k])


def run(p, corner="tt"):
    with tempfile.TemporaryDirectory() as folder:
        with open(os.path.join(folder, "d.sp"), "w") as handle:
            handle.write(deck(p, corner))
        subprocess.run(["ngspice", "-b", "d.sp"], cwd=folder, capture_output=True, check=True, timeout=900)
        return {t: crossing(os.path.join(folder, f"out_{t}.txt")) for t in TEMPERATURES}


if __name__ == "__main__":
    params = json.loads(sys.argv[1])
    for corner in sys.argv[2:] or ["tt"]:
        currents = run(params, corner)
        ratio = currents[105] / currents[30]
        print(f"{corner} I30 = {currents[30] * 1e9:.0f} nA, I105/I30 = {ratio:.3f}, "
              f"p = {np.log(ratio) / np.log(378.15 / 303.15):.2f}")
