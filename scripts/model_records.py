"""Long records of the real-number model: each mode's transfer curve and the calibrated reading at every corner.

Each corner's parameters come from a run of the model bench (signoff sim ... model --corner CORNER). The model
is swept in Icarus at a fine step and every count's ratio to a stored count is read through the fixed curve
of cal/, twice: stored as the one count of the sweep's 30 C step, and stored as the mean of CAL_CONVERSIONS
counts at 30 C. The model holds one supply, so calibration and reading share the corner's supply.
"""
import argparse
import csv
import os
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import calib  # noqa: E402
import model  # noqa: E402

SOURCES = ("rtl/skotem_ctrl.sv", "model/skotem_model.sv", "model/skotem_model_sweep.sv")
CAL_CONVERSIONS = 16


def read_cal(path):
    """{mode: mean count} of the calibration conversions at 30 C."""
    counts = {mode: [] for mode in calib.MODES}
    for mode, count in calib.read_table(path, ["mode", "count"], 2):
        if mode not in counts or not count.isdigit() or int(count) <= 0:
            raise ValueError(f"{path}: bad line {mode} {count}")
        counts[mode].append(int(count))
    for mode, values in counts.items():
        if not values:
            raise ValueError(f"{path}: no {mode} count")
    return {mode: sum(values) / len(values) for mode, values in counts.items()}


def sweep(parameters, folder, step):
    os.makedirs(folder, exist_ok=True)
    shutil.copy(parameters, os.path.join(folder, "model_params.txt"))
    subprocess.run(["iverilog", "-g2012", "-Wno-timescale", "-o", "sweep.vvp"]
                   + [os.path.join(ROOT, source) for source in SOURCES], cwd=folder, check=True)
    result = subprocess.run(["vvp", "-n", "sweep.vvp", f"+step={step}", f"+cal={CAL_CONVERSIONS}"], cwd=folder,
                            capture_output=True, text=True)
    if result.returncode != 0 or "FATAL" in result.stdout:
        raise RuntimeError(f"model sweep failed in {folder}:\n{result.stdout}{result.stderr}")
    return (model.read_sweep(os.path.join(folder, "model_sweep.txt")),
            read_cal(os.path.join(folder, "model_cal.txt")))


def readings(rows, curve, stored=None):
    """(temperature, f, count, reading) of each row; the stored count is the sweep's count at 30 C unless given."""
    if stored is None:
        at_30 = [row[2] for row in rows if abs(row[0] - 30.0) < 1e-6]
        if not at_30:
            raise ValueError("the sweep has no count at 30 C")
        stored = at_30[0]
    if not stored > 0:
        raise ValueError(f"stored count {stored} is not positive")
    temperatures, ratios = curve
    return [(t, f, count, calib.read_temperature(count / stored, temperatures, ratios))
            for t, f, count, _ in rows]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--runs", default="build/records", help="folder with one model run folder a corner")
    parser.add_argument("--corners", nargs="+", default=["tt", "ss_cold", "ff_hot"])
    parser.add_argument("--step", type=float, default=0.1)
    parser.add_argument("--curve", default=os.path.join(ROOT, "cal", "thermal_tt.csv"))
    args = parser.parse_args()

    curve = calib.read_curve(args.curve)
    table = []
    for corner in args.corners:
        parameters = os.path.join(args.runs, corner, "spec", "model", corner, "model_params.txt")
        if not os.path.isfile(parameters):
            raise FileNotFoundError(f"no model run at {corner}: {parameters}")
        result, means = sweep(parameters, os.path.join(args.runs, "sweep", corner), args.step)
        for mode in calib.MODES:
            single = readings(result[mode], curve[mode])
            averaged = readings(result[mode], curve[mode], means[mode])
            for (temperature, frequency, count, reading), (*_, mean_reading) in zip(single, averaged):
                table.append((corner, mode, temperature, frequency, int(count), reading, reading - temperature,
                              means[mode], mean_reading - temperature))

    path = os.path.join(args.runs, "records.csv")
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "mode", "temp_c", "f_hz", "count", "reading_c", "error_c", "stored_mean",
                         "error_mean_c"])
        for row in table:
            writer.writerow([row[0], row[1], f"{row[2]:.2f}", f"{row[3]:.6e}", row[4], f"{row[5]:.4f}",
                             f"{row[6]:.4f}", f"{row[7]:.4f}", f"{row[8]:.4f}"])

    print(f"records in {path}, step {args.step:g} C")
    print(f"error in C, stored as one count at 30 C, or as the mean of {CAL_CONVERSIONS} counts at 30 C")
    print(f"{'corner':8} {'mode':8} {'count -20 C':>11} {'count 30 C':>10} {'count 105 C':>11} "
          f"{'error, one count':>18} {'mean at 30 C':>12} {'error, mean':>16}")
    for corner in args.corners:
        for mode in calib.MODES:
            rows = [row for row in table if row[0] == corner and row[1] == mode]
            counts = {round(row[2], 2): row[4] for row in rows}
            single = [row[6] for row in rows]
            averaged = [row[8] for row in rows]
            print(f"{corner:8} {mode:8} {counts[-20.0]:>11} {counts[30.0]:>10} {counts[105.0]:>11} "
                  f"{min(single):>8.3f} to {max(single):>6.3f} {rows[0][7]:>12.2f} "
                  f"{min(averaged):>6.3f} to {max(averaged):>6.3f}")


if __name__ == "__main__":
    main()
