"""The datasheet's curves, drawn from the run folders of a sign-off run of signoff/skotem.toml."""
import argparse
import glob
import math
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import calib  # noqa: E402
import model  # noqa: E402
import thermal_post  # noqa: E402

CORNERS = {"tt": 1.8, "ss_cold": 1.62, "ff_hot": 1.98}
STYLES = {"tt": "-", "ss_cold": "--", "ff_hot": ":"}
SIZE = (5.0, 3.2)


def unit_currents(path):
    points = []
    with open(path) as handle:
        for line in handle:
            if line.startswith("iu "):
                _, temperature, current = line.split()
                points.append((float(temperature), float(current)))
    if len(points) < 2:
        raise ValueError(f"{path}: no unit-current table")
    return zip(*points)


def thermal_errors(folder, supply):
    """{mode: (temperatures, errors)} of the thermal bench's reading at the corner's supply."""
    dc = thermal_post.read_dc(os.path.join(folder, "thermal_dc.txt"))
    oscillator = thermal_post.read_oscillator(os.path.join(folder, "thermal_osc.txt"))
    calibration = thermal_post.calibration_frequencies(dc, oscillator)
    reading = thermal_post.Reading(round(supply, 3), dc[round(supply, 3)], oscillator)
    curve = calib.read_curve(os.path.join(ROOT, "cal", "thermal_tt.csv"))
    errors = {}
    for mode in calib.MODES:
        temperatures = reading.temperatures
        values = [calib.read_temperature(f / calibration[mode], *curve[mode]) - t
                  for t, f in zip(temperatures, reading.grid(mode))]
        errors[mode] = (temperatures, values)
    return errors


def sample_figures(spec, name):
    """The figure NAME of every mismatch sample's log, one value a sample."""
    values = []
    for log in sorted(glob.glob(os.path.join(spec, "mismatch", "tt_sample_*", "run.log"))):
        with open(log) as handle:
            found = re.findall(rf"^{name} = (\S+)$", handle.read(), re.MULTILINE)
        if len(found) != 1 or not math.isfinite(float(found[0])):
            raise ValueError(f"{log}: expected one {name}")
        values.append(float(found[0]))
    if not values:
        raise FileNotFoundError(f"no mismatch samples under {spec}")
    return values


def save(plt, figure, axes, path, title):
    axes.set_title(title, fontsize=9)
    axes.grid(True, linewidth=0.4)
    axes.tick_params(labelsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)
    print(f"wrote {path}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--spec", default="build/signoff/skotem/spec", help="spec folder of a sign-off run")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args()

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        temperatures, currents = unit_currents(os.path.join(args.spec, "model", corner, "model_params.txt"))
        axes.plot(list(temperatures), [1e9 * c for c in currents], STYLES[corner], label=corner)
    axes.set_xlabel("Temperature (C)", fontsize=8)
    axes.set_ylabel("I_U (nA)", fontsize=8)
    axes.legend(fontsize=8)
    save(plt, figure, axes, os.path.join(args.out, "curve_unit_current.png"), "Unit current, extracted core")

    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        sweep = model.read_sweep(os.path.join(args.spec, "model", corner, "model_sweep.txt"))
        for mode, colour in (("fast", "tab:red"), ("precise", "tab:blue")):
            rows = sweep[mode]
            axes.plot([r[0] for r in rows], [r[1] / 1e6 for r in rows], STYLES[corner], color=colour,
                      label=f"{mode}, {corner}")
    axes.set_xlabel("Temperature (C)", fontsize=8)
    axes.set_ylabel("f (MHz)", fontsize=8)
    axes.legend(fontsize=7, ncol=2)
    save(plt, figure, axes, os.path.join(args.out, "curve_frequency.png"), "Oscillator frequency, model")

    figure, axes = plt.subplots(figsize=SIZE)
    for corner, supply in CORNERS.items():
        errors = thermal_errors(os.path.join(args.spec, "thermal", corner), supply)
        for mode, colour in (("fast", "tab:red"), ("precise", "tab:blue")):
            axes.plot(*errors[mode], STYLES[corner], color=colour, label=f"{mode}, {corner}")
    axes.axhline(3, color="black", linewidth=0.6)
    axes.axhline(-3, color="black", linewidth=0.6)
    axes.set_xlabel("Temperature (C)", fontsize=8)
    axes.set_ylabel("Error after calibration (C)", fontsize=8)
    axes.legend(fontsize=7, ncol=2)
    save(plt, figure, axes, os.path.join(args.out, "curve_error.png"), "Error after calibration at 30 C, extracted core")

    figure, axes = plt.subplots(figsize=SIZE)
    cold = sample_figures(args.spec, "err_m20_c")
    hot = sample_figures(args.spec, "err_105_c")
    axes.hist([cold, hot], bins=12, label=["-20 C", "105 C"], color=["tab:blue", "tab:red"])
    axes.set_xlabel("Error after calibration (C)", fontsize=8)
    axes.set_ylabel("Samples", fontsize=8)
    axes.legend(fontsize=8)
    save(plt, figure, axes, os.path.join(args.out, "curve_mismatch.png"),
         f"Mismatch, {len(cold)} samples at tt, schematic core")


if __name__ == "__main__":
    main()
