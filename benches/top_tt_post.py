"""Reads the fast-mode counts of top_tt and prints the calibrated reading's error at -20 and 105 C."""
import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import calib  # noqa: E402

TEMPERATURES = (-20.0, 30.0, 105.0)


def read_counts(path):
    counts = {}
    for temperature, count in calib.read_table(path, ["temp", "count"], 2):
        counts[float(temperature)] = int(float(count))
    for temperature in TEMPERATURES:
        if temperature not in counts:
            raise ValueError(f"{path}: no conversion at {temperature:g} C")
        if counts[temperature] <= 0:
            raise ValueError(f"{path}: count {counts[temperature]} at {temperature:g} C is the fault code or empty")
    return counts


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--curve", default="cal/thermal_tt.csv")
    args = parser.parse_args()

    counts = read_counts(os.path.join(args.dir, "top_tt_counts.txt"))
    curve_temperatures, curve_ratios = calib.read_curve(args.curve)["fast"]
    for temperature in (-20.0, 105.0):
        reading = calib.read_temperature(counts[temperature] / counts[30.0], curve_temperatures, curve_ratios)
        print(f"reading_c = {reading:.3f}")
        print(f"reading_err_c = {reading - temperature:.3f}")


if __name__ == "__main__":
    main()
