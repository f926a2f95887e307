"""Fixed calibration curves: a count's ratio to its 30 C value, read back as a temperature."""
import csv
import math

MODES = ("fast", "precise")


def read_curve(path):
    """Returns {mode: (temperatures, ratios)} from a curve file of cal/."""
    with open(path, newline="") as handle:
        rows = [row for row in csv.reader(line for line in handle if not line.startswith("#"))]
    if not rows or rows[0] != ["temp_c"] + list(MODES):
        raise ValueError(f"{path}: header must be temp_c,{','.join(MODES)}")
    temperatures, columns = [], {mode: [] for mode in MODES}
    for row in rows[1:]:
        if len(row) != 1 + len(MODES):
            raise ValueError(f"{path}: bad row {row}")
        temperatures.append(float(row[0]))
        for mode, value in zip(MODES, row[1:]):
            columns[mode].append(float(value))
    curve = {mode: (temperatures, columns[mode]) for mode in MODES}
    for mode, (_, ratios) in curve.items():
        check_increasing(ratios, f"{path} {mode}")
    return curve


def read_table(path, header, width):
    """Fields of each line of a whitespace table under the given header line.

    Blank lines are skipped; a wrong header or a line of another width is refused.
    """
    rows = []
    with open(path) as handle:
        found = handle.readline().split()
        if found != header:
            raise ValueError(f"{path}: bad header {found}")
        for line in handle:
            fields = line.split()
            if not fields:
                continue
            if len(fields) != width:
                raise ValueError(f"{path}: bad line {line!r}")
            rows.append(fields)
    return rows


def write_curve(path, temperatures, columns, note):
    with open(path, "w", newline="") as handle:
        handle.write(f"# {note}\n")
        writer = csv.writer(handle)
        writer.writerow(["temp_c"] + list(MODES))
        for index, temperature in enumerate(temperatures):
            writer.writerow([f"{temperature:g}"] + [f"{columns[mode][index]:.7f}" for mode in MODES])


def check_increasing(values, what):
    if len(values) < 2 or any(not math.isfinite(v) for v in values):
        raise ValueError(f"{what}: too few or non-finite points")
    if any(b <= a for a, b in zip(values, values[1:])):
        raise ValueError(f"{what}: not strictly increasing")


def interpolate(x, xs, ys):
    """Piecewise-linear y(x), extended linearly past both ends."""
    check_increasing(xs, "interpolation abscissa")
    if x <= xs[0]:
        k = 0
    elif x >= xs[-1]:
        k = len(xs) - 2
    else:
        k = max(i for i in range(len(xs) - 1) if xs[i] <= x)
    return ys[k] + (ys[k + 1] - ys[k]) * (x - xs[k]) / (xs[k + 1] - xs[k])


def read_temperature(ratio, curve_temperatures, curve_ratios):
    if not math.isfinite(ratio) or ratio <= 0:
        raise ValueError(f"ratio {ratio} is not a positive number")
    return interpolate(ratio, curve_ratios, curve_temperatures)
