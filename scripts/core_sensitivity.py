#!/usr/bin/env python3
"""Temperature sweeps of the full core in the linesens circuit: ratio, p, shape against tt, V_X / U_T,
and the error caused by a 1 mV source in series with the gates of one matched group.

core_sensitivity.py candidate [--core FILE]       ratio, p, shape and V_X / U_T at tt, ss and ff
core_sensitivity.py offset GROUP [GROUP ...]      C per mV at -20 and 105 C, tt, 1.8 V
core_sensitivity.py budget GROUP [GROUP ...]      the same, times each group's sigma_VT from the kit
GROUP is a device prefix of the cell (XMN1, XMP3, ...); its gates see the source.
"""
import argparse
import math
import os
import re
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A")
CORNERS = {"tt": ("tt", 1.8), "ss": ("ss", 1.62), "ff": ("ff", 1.98)}
TEMPERATURES = list(range(-20, 110, 5))
NODES = ("pg", "pc", "b", "x", "y", "xcore.s1", "xcore.s2", "xcore.q", "xcore.u", "xcore.r", "d2",
         "xcore.g1", "xcore.g2", "xcore.nb")
BOLTZMANN_OVER_Q = 8.617333e-5
LIBRARY = os.path.join(PDK, "libs.tech", "combined", "continuous")
KIT_FILES = os.path.join(PDK, "libs.ref", "sky130_fd_pr", "spice")


def with_offset(cell, group, millivolts):
    out, found = [], 0
    for line in cell.splitlines():
        fields = line.split()
        if fields and re.fullmatch(rf"{group}(_\d+)*", fields[0]):
            fields[2] = f"{fields[2]}_offset"
            line = " ".join(fields)
            gate = fields[2]
            found += 1
        elif fields and fields[0] == ".ends" and found:
            out.append(f"VOFFSET {gate} {gate[:-len('_offset')]} {millivolts}m")
        out.append(line)
    if not found:
        raise SystemExit(f"no device {group} in the cell")
    return "\n".join(out) + "\n"


def deck(core_path, process, supply, nodeset, temperature=None):
    with open(os.path.join(ROOT, "benches", "linesens.sp")) as handle:
        bench = handle.read()
    circuit = [line for line in bench[:bench.index(".control")].split("\n")[1:] if not line.startswith((".nodeset", "+"))]
    header = [f".lib {PDK}/libs.tech/combined/sky130.lib.spice {process}", f".include {core_path}"]
    header += [f".include {ROOT}/cells/{cell}.spice" for cell in ("startup", "out_mirror", "comparator", "osc_reset")]
    header += [f".include {PDK}/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
               f".param vdd={supply} vref=0.9", ".option klu"]
    header += [".nodeset " + " ".join(f"v({node})={value}" for node, value in nodeset.items())]
    control = [".control", "set num_threads=1", "save i(viout) " + " ".join(NODES)]
    if temperature is None:
        control += ["dc temp -20 105 5", "wrdata sweep.txt i(viout) v(x) v(y)"]
    else:
        control += [f"set temp={temperature}", "op"]
        control += [f'echo "NODE {node} $&v({node})"' for node in NODES]
        control += ['echo "NODE iout $&i(viout)"']
    return "\n".join(["core sweep"] + header + circuit + control + [".endc", ".end"]) + "\n"


def simulate(text):
    with tempfile.TemporaryDirectory() as folder:
        with open(os.path.join(folder, "run.sp"), "w") as handle:
            handle.write(text)
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=3600)
        sweep = os.path.join(folder, "sweep.txt")
        rows = []
        if os.path.exists(sweep):
            with open(sweep) as handle:
                rows = [[float(v) for v in line.split()] for line in handle if line.strip()]
    return result.stdout, rows


def operating_point(core_path, process, supply, temperature, nodeset):
    stdout, _ = simulate(deck(core_path, process, supply, nodeset, temperature))
    found = {}
    for line in stdout.splitlines():
        if line.startswith("NODE "):
            _, node, value = line.split()
            found[node] = float(value)
    if len(found) != len(NODES) + 1:
        raise SystemExit(f"op failed at {process} {supply} V {temperature} C\n{stdout[-3000:]}")
    return found


def sweep(core_path, process, supply, nodeset):
    stdout, rows = simulate(deck(core_path, process, supply, nodeset))
    if len(rows) != len(TEMPERATURES):
        raise SystemExit(f"sweep failed at {process}\n{stdout[-3000:]}")
    current = [row[1] for row in rows]
    vx = [row[3] for row in rows]
    return current, vx


def figures(current):
    """Ratio to 30 C at -20 and 105 C, and the slopes there, as benches/mismatch.sp takes them."""
    if len(current) != len(TEMPERATURES) or min(current) <= 0:
        raise ValueError("need a positive current at every temperature from -20 to 105 C in 5 C steps")
    ratio = [value / current[10] for value in current]
    return {"ratio_m20": ratio[0], "ratio_105": ratio[25],
            "slope_m20": (-3 * ratio[0] + 4 * ratio[1] - ratio[2]) / 10,
            "slope_105": (3 * ratio[25] - 4 * ratio[24] + ratio[23]) / 10}


def error_c(sample, typical):
    """Error in C at -20 and 105 C of a calibrated ratio against the typical curve."""
    return ((sample["ratio_m20"] - typical["ratio_m20"]) / typical["slope_m20"],
            (sample["ratio_105"] - typical["ratio_105"]) / typical["slope_105"])


def exponent(ratio_105):
    return math.log(ratio_105) / math.log(378.15 / 303.15)


def load_nodeset(path):
    values = {}
    with open(path) as handle:
        for line in handle:
            node, value = line.split()
            values[node] = float(value)
    return values


def group_units(cell, group):
    """Model, W and L of the group's units, and how many there are."""
    found = []
    for line in cell.splitlines():
        fields = line.split()
        if fields and re.fullmatch(rf"{group}(_\d+)*", fields[0]):
            sizes = dict(field.split("=") for field in fields[6:] if "=" in field)
            found.append((fields[5].replace("sky130_fd_pr__", ""), float(sizes["W"]), float(sizes["L"])))
    if not found or len(set(found)) != 1:
        raise SystemExit(f"{group}: no units, or units of different sizes")
    return found[0] + (len(found),)


def simulated_slope(model, width, length):
    """mV um of the delvto draw in the simulated library; nfet_01v8 scales its draw with the geometry term."""
    with open(os.path.join(LIBRARY, "models_global.spice")) as handle:
        text = handle.read()
    slope = float(re.search(rf"sw_mm_vth0_sky130_fd_pr__{model}\s*=\s*([-0-9.eE+]+)", text).group(1)) * 1e3
    if model == "nfet_01v8":
        slope *= (0.008 * 8 / length + 0.992) * (0.035 * 7 / width + 0.965) * (0.001 * 56 / (width * length) + 0.999)
    return slope


def kit_slopes(model, width, length):
    """vth0 and voff slopes (mV um) of the bin that holds W and L, from the kit's per-bin mismatch files."""
    with open(os.path.join(KIT_FILES, f"sky130_fd_pr__{model}__mismatch.corner.spice")) as handle:
        values = dict(re.findall(rf"{model}__(\w+?_slope\d?)=([-0-9.eE+]+)", handle.read()))
    with open(os.path.join(KIT_FILES, f"sky130_fd_pr__{model}__tt.pm3.spice")) as handle:
        blocks = re.split(r"\n\.model ", handle.read())[1:]
    for block in blocks:
        limit = {key: float(re.search(rf"\b{key}\s*=\s*([-0-9.eE+]+)", block).group(1))
                 for key in ("lmin", "lmax", "wmin", "wmax")}
        if limit["lmin"] <= length * 1.000001e-6 < limit["lmax"] and limit["wmin"] <= width * 1.000001e-6 < limit["wmax"]:
            names = [re.search(rf"{term} = \{{[^}}]*?({term}_slope\d?)", block) for term in ("vth0", "voff")]
            return tuple(float(values[match.group(1)]) * 1e3 if match else 0.0 for match in names)
    raise SystemExit(f"{model} W={width} L={length}: no bin")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("mode", choices=("candidate", "offset", "budget", "op"))
    parser.add_argument("groups", nargs="*")
    parser.add_argument("--core", default=os.path.join(ROOT, "cells", "ptat_core.spice"))
    parser.add_argument("--nodeset", required=True, help="file of node value lines")
    parser.add_argument("--millivolts", type=float, default=1.0)
    args = parser.parse_args()
    core = os.path.abspath(args.core)
    nodeset = load_nodeset(args.nodeset)

    if args.mode == "op":
        for name in ("tt", "ss", "ff"):
            process, supply = CORNERS[name]
            for temperature in (-20, 30, 105):
                found = operating_point(core, process, supply, temperature, nodeset)
                print(name, temperature, " ".join(f"{node.replace('xcore.', '')}={value:.4g}" for node, value in found.items()))
        return

    if args.mode == "candidate":
        typical = None
        for name in ("tt", "ss", "ff"):
            process, supply = CORNERS[name]
            current, vx = sweep(core, process, supply, nodeset)
            result = figures(current)
            typical = typical or result
            shape = error_c(result, typical)
            thermal = [vx[k] / (BOLTZMANN_OVER_Q * (TEMPERATURES[k] + 273.15)) for k in (0, 10, 25)]
            print(f"{name}: I_U30 {current[10] * 1e9:.0f} nA (iout), r105 {result['ratio_105']:.4f}, "
                  f"p {exponent(result['ratio_105']):.3f}, shape {shape[0]:+.2f} / {shape[1]:+.2f} C, "
                  f"V_X/U_T {thermal[0]:.2f} / {thermal[1]:.2f} / {thermal[2]:.2f}")
        return

    process, supply = CORNERS["tt"]
    base, _ = sweep(core, process, supply, nodeset)
    typical = figures(base)
    with open(core) as handle:
        cell = handle.read()
    budget = []
    for group in args.groups:
        with tempfile.NamedTemporaryFile("w", suffix=".spice", delete=False) as handle:
            handle.write(with_offset(cell, group, args.millivolts))
            shifted = handle.name
        try:
            current, _ = sweep(shifted, process, supply, nodeset)
        finally:
            os.unlink(shifted)
        low, high = (value / args.millivolts for value in error_c(figures(current), typical))
        if args.mode == "offset":
            print(f"{group}: {low:+.2f} C/mV at -20 C, {high:+.2f} C/mV at 105 C")
            continue
        model, width, length, count = group_units(cell, group)
        area = width * length * count
        simulated = simulated_slope(model, width, length) / math.sqrt(area)
        vth0, voff = kit_slopes(model, width, length)
        kit = math.hypot(vth0, voff) / math.sqrt(area)
        budget.append((low * simulated, high * simulated, low * kit, high * kit))
        print(f"{group} {model} {count} x W={width:g} L={length:g} ({area:.0f} um2): {low:+.2f} / {high:+.2f} C/mV, "
              f"sigma {simulated:.3f} mV simulated, {kit:.3f} mV from vth0 {vth0:.3f} and voff {voff:.3f} mV um; "
              f"{abs(low * simulated):.2f} / {abs(high * simulated):.2f} C, "
              f"{abs(low * kit):.2f} / {abs(high * kit):.2f} C")
    if budget:
        total = [3 * math.sqrt(sum(row[k] ** 2 for row in budget)) for k in range(4)]
        print(f"3-sigma root sum: {total[0]:.2f} / {total[1]:.2f} C simulated, {total[2]:.2f} / {total[3]:.2f} C from the kit files")


if __name__ == "__main__":
    sys.exit(main())
