"""The model bench's two steps: parameters from the block simulations, and figures from the model's sweep.

parameters: the fast-mode dc sweep gives I_U(T) = I_fast / K_FAST. The precise point at 30 C gives the
precise ratio. The fast transient at 30 C gives C from the ramp's slope at the dc current, and each
mode's t_o is its period at 30 C less C V_REF over its current.

figures: the least local slope of the model's frequency over -20 to 105 C, as C per LSB of each mode's
window, the longest interval between valid pulses in steady mode, and the model's frequency against
each transient.
"""
import argparse
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import calib  # noqa: E402

# fast-mode units of I_U / 24 on the ramp, and the trim's step in eighths of the mode's current
K_FAST = 64 / 24
TRIM_STEP = 0.125
RAMP_SWING = 0.5
WINDOW_S = {"fast": 240e-6, "precise": 3984e-6}
TRANSIENT_TEMPERATURES = (-20.0, 30.0, 105.0)
DC_HEADER = ["temp-sweep", "i(vprobe)"]
SWEEP_HEADER = ["mode", "temp_c", "f_hz", "count", "interval_us"]


def label(temperature):
    return f"m{-temperature:g}" if temperature < 0 else f"{temperature:g}"


def finite(fields, path):
    try:
        values = [float(field) for field in fields]
    except ValueError:
        raise ValueError(f"{path}: bad line {' '.join(fields)!r}") from None
    if not all(math.isfinite(value) for value in values):
        raise ValueError(f"{path}: bad line {' '.join(fields)!r}")
    return values


def read_dc(path):
    """(temperatures, currents) of the fast-mode sweeps, both halves merged at 30 C."""
    points = {}
    for fields in calib.read_table(path, DC_HEADER, 2):
        temperature, current = finite(fields, path)
        if current <= 0:
            raise ValueError(f"{path}: ramp current must be positive")
        if temperature in points and abs(current - points[temperature]) > 5e-4 * current:
            raise ValueError(f"{path}: the two sweeps disagree at {temperature:g} C")
        points[temperature] = current
    temperatures = sorted(points)
    if not temperatures or temperatures[0] > -20 or temperatures[-1] < 105 or 30.0 not in points:
        raise ValueError(f"{path}: the sweep must cover -20 to 105 C and hold 30 C")
    return temperatures, [points[t] for t in temperatures]


def read_oscillator(path):
    """(precise ratio, {(mode, temperature): (period, ramp time, pulse)})"""
    ratio = None
    runs = {}
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if not fields:
                continue
            if fields[0] == "precise_ratio" and len(fields) == 2:
                ratio = finite(fields[1:], path)[0]
            elif fields[0] == "osc" and len(fields) == 6 and fields[1] in calib.MODES:
                temperature, period, ramp_time, pulse = finite(fields[2:], path)
                if not (0 < ramp_time < period and 0 < pulse < period):
                    raise ValueError(f"{path}: implausible run {line.strip()!r}")
                runs[(fields[1], temperature)] = (period, ramp_time, pulse)
            else:
                raise ValueError(f"{path}: bad line {line.strip()!r}")
    if ratio is None or not 0.3 < ratio < 0.7:
        raise ValueError(f"{path}: no plausible precise ratio")
    for mode in calib.MODES:
        for temperature in TRANSIENT_TEMPERATURES:
            if (mode, temperature) not in runs:
                raise ValueError(f"{path}: no {mode} run at {temperature:g} C")
    return ratio, runs


def parameters(dc, ratio, runs, vref):
    temperatures, currents = dc
    fast_30 = currents[temperatures.index(30.0)]
    ramp_current = {"fast": fast_30, "precise": ratio * fast_30}
    period, ramp_time, pulse = runs[("fast", 30.0)]
    capacitance = fast_30 * ramp_time / RAMP_SWING
    result = {"c_farad": capacitance, "vref_volt": vref, "k_fast": K_FAST, "k_precise": K_FAST * ratio,
              "trim_step": TRIM_STEP, "pulse_s": pulse}
    for mode in calib.MODES:
        overhead = runs[(mode, 30.0)][0] - capacitance * vref / ramp_current[mode]
        if not 0 < overhead < 0.2 * runs[(mode, 30.0)][0]:
            raise ValueError(f"{mode} t_o of {overhead:g} s is implausible")
        result[f"t_o_{mode}"] = overhead
    return result


def write_parameters(path, values, dc):
    with open(path, "w") as handle:
        handle.write("# written by benches/model.py from the model bench's block simulations\n")
        for key, value in values.items():
            handle.write(f"{key} {value:.7e}\n")
        for temperature, current in zip(*dc):
            handle.write(f"iu {temperature:g} {current / K_FAST:.7e}\n")


def read_sweep(path):
    """{mode: [(temperature, f, count, interval)]} in rising temperature."""
    sweep = {mode: [] for mode in calib.MODES}
    for fields in calib.read_table(path, SWEEP_HEADER, 5):
        if fields[0] not in sweep:
            raise ValueError(f"{path}: bad mode {fields[0]!r}")
        temperature, frequency, count, interval = finite(fields[1:], path)
        if frequency <= 0 or interval <= 0:
            raise ValueError(f"{path}: bad line {' '.join(fields)!r}")
        sweep[fields[0]].append((temperature, frequency, count, interval))
    for mode, rows in sweep.items():
        rows.sort()
        temperatures = [row[0] for row in rows]
        if len(rows) < 2 or temperatures[0] > -20 or temperatures[-1] < 105:
            raise ValueError(f"{path}: the {mode} sweep must cover -20 to 105 C")
        calib.check_increasing(temperatures, f"{path} {mode} temperatures")
    return sweep


def least_local_slope(rows):
    """Least df/dT between neighbouring rows, in Hz per C."""
    return min((f1 - f0) / (t1 - t0) for (t0, f0, *_), (t1, f1, *_) in zip(rows, rows[1:]))


def frequency_at(rows, temperature):
    for row in rows:
        if abs(row[0] - temperature) < 1e-6:
            return row[1]
    raise ValueError(f"the model's sweep has no point at {temperature:g} C")


def figures(sweep, runs):
    lines = []
    for mode in calib.MODES:
        rows = sweep[mode]
        slope = least_local_slope(rows)
        lsb = math.inf if slope <= 0 else 1 / (slope * WINDOW_S[mode])
        interval = max(row[3] for row in rows)
        lines.append((f"slope_{mode}_khz_per_c", slope / 1e3))
        lines.append((f"lsb_{mode}_c", lsb))
        if mode == "fast":
            lines.append(("tconv_fast_us", interval))
        else:
            lines.append(("tconv_precise_ms", interval / 1e3))
        for temperature in TRANSIENT_TEMPERATURES:
            transistors = 1 / runs[(mode, temperature)][0]
            error = 100 * (frequency_at(rows, temperature) / transistors - 1)
            lines.append((f"f_{mode}_{label(temperature)}_mhz", transistors / 1e6))
            lines.append((f"f_err_{mode}_pct", error))
    return lines


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("step", choices=("parameters", "figures"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--vref", type=float, default=0.9)
    args = parser.parse_args()

    dc = read_dc(os.path.join(args.dir, "model_dc.txt"))
    ratio, runs = read_oscillator(os.path.join(args.dir, "model_osc.txt"))
    if args.step == "parameters":
        values = parameters(dc, ratio, runs, args.vref)
        write_parameters(os.path.join(args.dir, "model_params.txt"), values, dc)
        print(f"c_pf = {values['c_farad'] * 1e12:.5g}")
        print(f"t_o_fast_ns = {values['t_o_fast'] * 1e9:.5g}")
        print(f"t_o_precise_ns = {values['t_o_precise'] * 1e9:.5g}")
        print(f"k_precise = {values['k_precise']:.5g}")
        return

    for name, value in figures(read_sweep(os.path.join(args.dir, "model_sweep.txt")), runs):
        print(f"{name} = {value:.5g}")


if __name__ == "__main__":
    main()
