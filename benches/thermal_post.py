"""Reads the thermal bench's data and prints the accuracy, slope and oscillator-overhead figures.

The frequency at the settled dc current is f = 1 / (C V_REF / I + t_o). At each of -20, 30 and 105 C the
fast and the precise transient give two periods at two measured ramp currents, which fix C V_REF and t_o,
and the dc sweep gives the settled current. The terms are joined by quadratics over temperature. This
holds while the core is still settling in the transient, because each period is set against the ramp
current averaged over the same periods.
"""
import argparse
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import calib  # noqa: E402

OSC_TEMPERATURES = (-20.0, 30.0, 105.0)
KELVIN = 273.15


def read_dc(path):
    with open(path) as handle:
        kept = sorted((t, i) for t, i in calib.read_pairs(handle, path) if t >= -20.0)
    temperatures, currents = [t for t, _ in kept], [i for _, i in kept]
    if len(temperatures) < 3:
        raise ValueError(f"{path}: too few points")
    if any(not math.isfinite(i) or i <= 0 for i in currents):
        raise ValueError(f"{path}: mirror current must be positive")
    if 30.0 not in temperatures or min(temperatures) > -20 or max(temperatures) < 105:
        raise ValueError(f"{path}: sweep must cover -20 to 105 C and hold 30 C")
    return temperatures, currents


def read_oscillator(path):
    table = {}
    with open(path) as handle:
        header = handle.readline().split()
        if header != ["mode", "temp", "f_hz", "fto", "i_a"]:
            raise ValueError(f"{path}: bad header {header}")
        for line in handle:
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 5 or fields[0] not in calib.MODES:
                raise ValueError(f"{path}: bad line {line!r}")
            frequency, overhead, current = float(fields[2]), float(fields[3]), float(fields[4])
            if not (math.isfinite(frequency) and frequency > 0 and 0 <= overhead < 1
                    and math.isfinite(current) and current > 0):
                raise ValueError(f"{path}: implausible oscillator figures {line!r}")
            table[(fields[0], float(fields[1]))] = (frequency, overhead, current)
    for mode in calib.MODES:
        for temperature in OSC_TEMPERATURES:
            if (mode, temperature) not in table:
                raise ValueError(f"{path}: no {mode} run at {temperature:g} C")
    return table


def quadratic(points, x):
    (x0, y0), (x1, y1), (x2, y2) = points
    return (y0 * (x - x1) * (x - x2) / ((x0 - x1) * (x0 - x2))
            + y1 * (x - x0) * (x - x2) / ((x1 - x0) * (x1 - x2))
            + y2 * (x - x0) * (x - x1) / ((x2 - x0) * (x2 - x1)))


def label(temperature):
    return f"m{-temperature:g}" if temperature < 0 else f"{temperature:g}"


def oscillator_terms(oscillator):
    """(C V_REF, t_o, precise-to-fast current ratio) at each transient temperature."""
    terms = {}
    for temperature in OSC_TEMPERATURES:
        fast, _, fast_current = oscillator[("fast", temperature)]
        precise, _, precise_current = oscillator[("precise", temperature)]
        if not precise_current < fast_current:
            raise ValueError(f"precise ramp current is not below fast at {temperature:g} C")
        charge = (1 / precise - 1 / fast) / (1 / precise_current - 1 / fast_current)
        delay = 1 / fast - charge / fast_current
        terms[temperature] = (charge, delay, precise_current / fast_current)
    return terms


def settled_frequencies(temperatures, currents, oscillator):
    """{mode: f(T)} on the dc grid, at the settled current; the dc current is the fast mode's."""
    terms = oscillator_terms(oscillator)
    joined = [[(t, terms[t][k]) for t in OSC_TEMPERATURES] for k in range(3)]
    frequencies = {mode: [] for mode in calib.MODES}
    for t, i in zip(temperatures, currents):
        charge, delay, share = (quadratic(points, t) for points in joined)
        frequencies["fast"].append(1.0 / (charge / i + delay))
        frequencies["precise"].append(1.0 / (charge / (share * i) + delay))
    return frequencies, terms


def least_local_slope(temperatures, frequencies):
    """Least df/dT between neighbouring points, in Hz per C."""
    slopes = [(f1 - f0) / (t1 - t0) for t0, t1, f0, f1 in
              zip(temperatures, temperatures[1:], frequencies, frequencies[1:])]
    return min(slopes)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--curve", default="cal/thermal_tt.csv")
    parser.add_argument("--write-cal", metavar="PATH")
    args = parser.parse_args()

    temperatures, currents = read_dc(os.path.join(args.dir, "thermal_dc.txt"))
    oscillator = read_oscillator(os.path.join(args.dir, "thermal_osc.txt"))
    frequencies, terms = settled_frequencies(temperatures, currents, oscillator)
    at30 = temperatures.index(30.0)
    ratios = {mode: [f / frequencies[mode][at30] for f in frequencies[mode]] for mode in calib.MODES}

    if args.write_cal:
        calib.write_curve(args.write_cal, temperatures, ratios,
                          "generated by make cal from the thermal bench at tt (schematic)")
        return

    ratio_105 = calib.interpolate(105.0, temperatures, currents) / currents[temperatures.index(30.0)]
    print(f"iu_ratio_105 = {ratio_105:.5f}")
    print(f"p = {math.log(ratio_105) / math.log((105 + KELVIN) / (30 + KELVIN)):.4f}")

    curve = calib.read_curve(args.curve)
    for temperature in OSC_TEMPERATURES:
        print(f"c_vref_{label(temperature)}_pc = {terms[temperature][0] * 1e12:.5f}")
        print(f"t_o_{label(temperature)}_ns = {terms[temperature][1] * 1e9:.4f}")
    for mode in calib.MODES:
        for temperature in OSC_TEMPERATURES:
            settled = frequencies[mode][temperatures.index(temperature)]
            print(f"fto_{mode}_{label(temperature)}_pct = {100 * settled * terms[temperature][1]:.4f}")
        print(f"f_{mode}_30_mhz = {frequencies[mode][at30] / 1e6:.5f}")
        slope = least_local_slope(temperatures, frequencies[mode])
        print(f"slope_{mode}_khz_per_c = {slope / 1e3:.4f}")
        curve_temperatures, curve_ratios = curve[mode]
        for temperature, ratio in zip(temperatures, ratios[mode]):
            if temperature == 30.0:
                continue
            error = calib.read_temperature(ratio, curve_temperatures, curve_ratios) - temperature
            print(f"err_c = {error:.4f}")


if __name__ == "__main__":
    main()
