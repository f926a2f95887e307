#!/usr/bin/env python3
"""Temperature sweeps of the full core in the linesens circuit: ratio, p, shape against tt, V_X / U_T,
and the error caused by a 1 mV source in series with the gates of one matched group.

core_sensitivity.py candidate [--core FILE]       ratio, p, shape and V_X / U_T at tt, ss and ff
core_sensitivity.py offset GROUP [GROUP ...]      C per mV at -20 and 105 C, tt, 1.8 V
core_sensitivity.py budget GROUP [GROUP ...]      the same, times each group's sigma_VT from the kit
GROUP is a device prefix of the core or of the output mirror (XMN1, XMUP1, out_mirror:XMUF2, ...), or
legs for the mirror legs on the ramp in that mode; its gates see the source.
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
SELECT = {"fast": "{vdd}", "precise": "0"}
SETS = ("signoff", "subvt")

# select lines held low in each mode, trim 0 as in the linesens circuit
LOW_SELECTS = {"fast": {"mode_b", "trim0", "trim1"}, "precise": {"mode_q", "trim0", "trim1"}}


def with_offset(cell, group, millivolts):
    out, found = [], 0
    for line in cell.splitlines():
        fields = line.split()
        if fields and re.fullmatch(rf"{re.escape(group)}(_\d+)*", fields[0]):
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


def resolve(group, cells):
    """Cell and device prefix of a GROUP, written as CELL:PREFIX or as a prefix found in one cell only."""
    if ":" in group:
        name, prefix = group.split(":", 1)
        if name not in cells:
            raise SystemExit(f"{group}: no cell {name}, only {', '.join(cells)}")
        holders = [name] if units_of(cells[name], prefix) else []
    else:
        prefix = group
        holders = [name for name, text in cells.items() if units_of(text, prefix)]
    if len(holders) != 1:
        raise SystemExit(f"{group}: found in {len(holders)} cells, need one")
    return holders[0], prefix


def units_of(cell, prefix):
    return [line.split() for line in cell.splitlines()
            if line.split() and re.fullmatch(rf"{re.escape(prefix)}(_\d+)*", line.split()[0])]


def ramp_legs(mirror, mode):
    """Unit groups of the output mirror whose cascode reaches iout through switches that are on in the mode."""
    if mode not in LOW_SELECTS:
        raise SystemExit(f"no mode {mode}, only {', '.join(LOW_SELECTS)}")
    low = LOW_SELECTS[mode]
    outputs, paths = {}, {}
    for line in mirror.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0].startswith("XMC"):
            outputs[fields[0][len("XMC"):]] = fields[1]
        elif fields[0].startswith("XS") and fields[2] in low:
            paths.setdefault(fields[1], []).append(fields[3])
    legs = []
    for tag, node in outputs.items():
        reached, front = {node}, [node]
        while front:
            following = [target for source in front for target in paths.get(source, []) if target not in reached]
            reached.update(following)
            front = following
        if "iout" in reached and units_of(mirror, f"XMU{tag}"):
            legs.append(f"XMU{tag}")
    if not legs:
        raise SystemExit(f"no mirror leg reaches iout in {mode} mode")
    return legs


def deck(core_path, process, supply, nodeset, temperature=None, mirror_path=None, mode="fast"):
    with open(os.path.join(ROOT, "benches", "linesens.sp")) as handle:
        bench = handle.read()
    circuit = [line for line in bench[:bench.index(".control")].split("\n")[1:] if not line.startswith((".nodeset", "+"))]
    selects = [k for k, line in enumerate(circuit) if line.split()[:3] == ["VSEL", "sel", "0"]]
    if mode not in SELECT or len(selects) != 1:
        raise SystemExit(f"{mode} mode: no such mode, or not one VSEL sel 0 line in benches/linesens.sp")
    circuit[selects[0]] = f"VSEL sel 0 {SELECT[mode]}"
    header = [f".lib {PDK}/libs.tech/combined/sky130.lib.spice {process}", f".include {core_path}"]
    paths = {cell: os.path.join(ROOT, "cells", f"{cell}.spice") for cell in ("startup", "out_mirror", "comparator", "osc_reset")}
    paths["out_mirror"] = mirror_path or paths["out_mirror"]
    header += [f".include {path}" for path in paths.values()]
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


def sweep(core_path, process, supply, nodeset, mirror_path=None, mode="fast"):
    stdout, rows = simulate(deck(core_path, process, supply, nodeset, mirror_path=mirror_path, mode=mode))
    if len(rows) != len(TEMPERATURES):
        raise SystemExit(f"sweep failed at {process}, {mode} mode\n{stdout[-3000:]}")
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


def state_change(current, reference, limit=0.01):
    """Temperature where ln(current / reference) bends by more than limit, or None if it stays smooth.

    A shifted sweep can start at -20 C in another operating point of twice the current, which would pass
    for a sensitivity of a hundred C per mV, so such a sweep gives no figure.
    """
    if len(current) != len(reference) or min(current + reference) <= 0:
        raise ValueError("need two positive sweeps of the same length")
    shift = [math.log(sample / typical) for sample, typical in zip(current, reference)]
    bends = [abs(shift[k - 1] - 2 * shift[k] + shift[k + 1]) for k in range(1, len(shift) - 1)]
    worst = max(range(len(bends)), key=bends.__getitem__)
    return TEMPERATURES[worst + 1] if bends[worst] > limit else None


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
    for fields in units_of(cell, group):
        sizes = dict(field.split("=") for field in fields[6:] if "=" in field)
        found.append((fields[5].replace("sky130_fd_pr__", ""), float(sizes["W"]), float(sizes["L"])))
    if not found or len(set(found)) != 1:
        raise SystemExit(f"{group}: no units, or units of different sizes")
    return found[0] + (len(found),)


def geometry_term(model, width, length):
    if model != "nfet_01v8":
        return 1.0
    return (0.008 * 8 / length + 0.992) * (0.035 * 7 / width + 0.965) * (0.001 * 56 / (width * length) + 0.999)


def simulated_slope(model, width, length):
    """mV um of the delvto draw in the simulated library; nfet_01v8 scales its draw with the geometry term."""
    with open(os.path.join(LIBRARY, "models_global.spice")) as handle:
        text = handle.read()
    slope = float(re.search(rf"sw_mm_vth0_sky130_fd_pr__{model}\s*=\s*([-0-9.eE+]+)", text).group(1)) * 1e3
    return slope * geometry_term(model, width, length)


def subvt_slope(model, width, length):
    """mV um of the kit's subthreshold set as benches/mismatch_subvt.sp draws it.

    Its vth0 and voff slopes add in quadrature into the delvto draw, since voff moves a weak-inversion
    current as vth0 does, and the draw keeps nfet_01v8's geometry term.
    """
    with open(os.path.join(KIT_FILES, f"sky130_fd_pr__{model}__subvt_mismatch.corner.spice")) as handle:
        values = dict(re.findall(rf"{model}__(vth0|voff)_slope=([-0-9.eE+]+)", handle.read()))
    if set(values) != {"vth0", "voff"}:
        raise SystemExit(f"{model}: no vth0 and voff slopes in the kit's subthreshold set")
    return math.hypot(float(values["vth0"]), float(values["voff"])) * 1e3 * geometry_term(model, width, length)


def group_sigmas(name, model, width, length, area):
    """Text and (label, sigma in mV) pairs of a group under one mismatch set."""
    root = math.sqrt(area)
    if name == "signoff":
        simulated = simulated_slope(model, width, length) / root
        vth0, voff = kit_slopes(model, width, length)
        kit = math.hypot(vth0, voff) / root
        text = f"sigma {simulated:.3f} mV simulated, {kit:.3f} mV from vth0 {vth0:.3f} and voff {voff:.3f} mV um"
        return text, [("simulated", simulated), ("from the kit files", kit)]
    if name == "subvt":
        subvt = subvt_slope(model, width, length) / root
        return f"sigma {subvt:.3f} mV subvt", [("subvt", subvt)]
    raise SystemExit(f"no mismatch set {name}, only {', '.join(SETS)}")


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


def arguments():
    parser = argparse.ArgumentParser()
    parser.add_argument("mode", choices=("candidate", "offset", "budget", "op"))
    parser.add_argument("groups", nargs="*")
    parser.add_argument("--core", default=os.path.join(ROOT, "cells", "ptat_core.spice"))
    parser.add_argument("--mirror", default=os.path.join(ROOT, "cells", "out_mirror.spice"))
    parser.add_argument("--nodeset", required=True, help="file of node value lines")
    parser.add_argument("--millivolts", type=float, default=1.0)
    parser.add_argument("--ramp", choices=("fast", "precise", "both"), default="fast",
                        help="mode of the output mirror for offset and budget: mode_q high (fast) or low (precise)")
    parser.add_argument("--set", dest="sets", nargs="+", choices=SETS, default=["signoff"],
                        help="mismatch sets whose sigmas the budget applies")
    return parser


def plan(groups, cells, mode):
    """Cell and prefix of every group in the mode, legs standing for the mirror's legs on the ramp."""
    names = []
    for group in groups:
        names += ramp_legs(cells["out_mirror"], mode) if group == "legs" else [group]
    return [resolve(name, cells) for name in names]


def main():
    args = arguments().parse_args()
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

    paths = {"ptat_core": core, "out_mirror": os.path.abspath(args.mirror)}
    cells = {}
    for name, path in paths.items():
        with open(path) as handle:
            cells[name] = handle.read()
    modes = ("fast", "precise") if args.ramp == "both" else (args.ramp,)

    # groups and sigmas before any sweep, so that a bad name fails at once
    plans = {mode: plan(args.groups, cells, mode) for mode in modes}
    sigmas = {}
    for name, prefix in {target for targets in plans.values() for target in targets} if args.mode == "budget" else ():
        model, width, length, count = group_units(cells[name], prefix)
        area = width * length * count
        found = [group_sigmas(set_name, model, width, length, area) for set_name in args.sets]
        sigmas[name, prefix] = (f"{model} {count} x W={width:g} L={length:g} ({area:.0f} um2)", found)

    process, supply = CORNERS["tt"]
    missing = []
    for mode in modes:
        print(f"{mode} mode, tt, {supply:g} V")
        base, _ = sweep(core, process, supply, nodeset, paths["out_mirror"], mode)
        typical = figures(base)
        budget, failed = {}, []
        for name, prefix in plans[mode]:
            label = prefix if name == "ptat_core" else f"{name}:{prefix}"
            with tempfile.NamedTemporaryFile("w", suffix=".spice", delete=False) as handle:
                handle.write(with_offset(cells[name], prefix, args.millivolts))
                shifted = dict(paths, **{name: handle.name})
            try:
                current, _ = sweep(shifted["ptat_core"], process, supply, nodeset, shifted["out_mirror"], mode)
            finally:
                os.unlink(shifted[name])
            jump = state_change(current, base)
            if jump is not None:
                print(f"{label}: the sweep changed operating point near {jump} C, no figure")
                failed.append(label)
                continue
            low, high = (value / args.millivolts for value in error_c(figures(current), typical))
            if args.mode == "offset":
                print(f"{label}: {low:+.2f} C/mV at -20 C, {high:+.2f} C/mV at 105 C")
                continue
            sizes, found = sigmas[name, prefix]
            parts = []
            for text, pairs in found:
                parts.append(text + "; " + ", ".join(f"{abs(low * sigma):.2f} / {abs(high * sigma):.2f} C" for _, sigma in pairs))
                for key, sigma in pairs:
                    budget.setdefault(key, []).append((low * sigma, high * sigma))
            print(f"{label} {sizes}: {low:+.2f} / {high:+.2f} C/mV, " + "; ".join(parts))
        if budget:
            totals = [(3 * math.sqrt(sum(row[0] ** 2 for row in rows)), 3 * math.sqrt(sum(row[1] ** 2 for row in rows)), key)
                      for key, rows in budget.items()]
            without = f" without {', '.join(failed)}" if failed else ""
            print(f"3-sigma root sum{without}: " + ", ".join(f"{low:.2f} / {high:.2f} C {key}" for low, high, key in totals))
        missing += [f"{label} ({mode})" for label in failed]
    if missing:
        raise SystemExit(f"no figure for {', '.join(missing)}")


if __name__ == "__main__":
    sys.exit(main())
