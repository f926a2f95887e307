"""Conversions through the real-number model at -20, 30 and 105 C in both modes, at each corner.

Each corner's parameters are a committed copy of the model bench's parameter file (model/params/,
remade by `make model-params`). The model runs in Icarus with the controller's RTL: 16 conversions at
30 C are stored as the calibration count of each mode, then one conversion at each temperature is read
through the fixed curve of cal/, as the power manager reads it.
"""
import argparse
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import calib  # noqa: E402
import model_records  # noqa: E402

TEMPERATURES = (-20.0, 30.0, 105.0)


def conversions(result, means, curve):
    """(mode, temperature, count, reading) at each of TEMPERATURES, from a sweep and its stored means."""
    table = []
    for mode in calib.MODES:
        rows = model_records.readings(result[mode], curve[mode], means[mode])
        by_temperature = {round(row[0], 3): row for row in rows}
        for temperature in TEMPERATURES:
            if temperature not in by_temperature:
                raise ValueError(f"the {mode} sweep has no conversion at {temperature:g} C")
            _, _, count, reading = by_temperature[temperature]
            table.append((mode, temperature, int(count), reading))
    return table


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--params", default=os.path.join(ROOT, "model", "params"),
                        help="folder with one parameter file a corner, CORNER.txt")
    parser.add_argument("--corners", nargs="+", default=["tt", "ss_cold", "ff_hot"])
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "conversion"))
    parser.add_argument("--curve", default=os.path.join(ROOT, "cal", "thermal_tt.csv"))
    args = parser.parse_args()

    curve = calib.read_curve(args.curve)
    print(f"{'corner':8} {'mode':8} {'temp (C)':>8} {'count':>6} {'reading (C)':>11}")
    for corner in args.corners:
        parameters = os.path.join(args.params, f"{corner}.txt")
        if not os.path.isfile(parameters):
            raise FileNotFoundError(f"no model parameters for {corner}: {parameters}")
        # a 5 C step from -20 C lands on 30 and 105 C
        result, means = model_records.sweep(parameters, os.path.join(args.out, corner), 5.0)
        for mode, temperature, count, reading in conversions(result, means, curve):
            print(f"{corner:8} {mode:8} {temperature:>8.0f} {count:>6} {reading:>11.2f}")


if __name__ == "__main__":
    main()
