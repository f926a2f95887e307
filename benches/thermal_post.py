"""Reads the thermal bench's data and prints the accuracy, slope and oscillator-overhead figures.

Each transient gives its period, its mean ramp current and its own t_o, the period less VREF over the
ramp's slope. The rest of the period is the charge term, C V_REF over the mode's share of the dc sweep's
current I, so the frequency is f = 1 / (K / I + t_o) with K = I (1 / f - t_o) in each mode. K and t_o
are joined by quadratics through -20, 30 and 105 C and evaluated at the dc current on its 5 C grid. The
count stored at 30 C and 1.8 V divides every reading, which is taken at the supply of the corner.
Transients at further temperatures check the quadratics, and their difference from the model is
printed in C. The transient's own mean current only shows that the transient ran at the dc sweep's
operating point. It spikes at every reset, so its mean over four periods depends on the time step,
and the dc current is the better measure of the charge that the ramp receives.
"""
import argparse
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import calib  # noqa: E402

MODEL_TEMPERATURES = (-20.0, 30.0, 105.0)
CALIBRATION_SUPPLY = 1.8
CALIBRATION_TEMPERATURE = 30.0
KELVIN = 273.15
DC_HEADER = ["temp-sweep", "supply_column", "i(vprobe)"]
VOS_HEADER = ["temp", "vos_v"]
OSC_HEADER = ["supply", "mode", "temp", "f_hz", "i_a", "t_o_s"]

# each mode's ramp current as a share of the dc sweep's fast-mode current
SHARES = {"fast": 1.0, "precise": 0.5}
SHARE_TOLERANCE = 0.02


def same(a, b):
    return abs(a - b) < 1e-3


def read_dc(path):
    """{supply: (temperatures, currents)} from the dc points, -20 C and above.

    The bench writes one operating point a temperature. A temperature given twice for a supply (the
    two dc sweeps that earlier benches ran out from 30 C converged apart there by up to about 1e-4 at
    ff_hot, which is 0.04 C) must agree to 5e-4, and the mean is kept.
    """
    sweeps = {}
    for fields in calib.read_table(path, DC_HEADER, 3):
        temperature, supply, current = (float(field) for field in fields)
        if not all(math.isfinite(value) for value in (temperature, supply, current)):
            raise ValueError(f"{path}: bad line {' '.join(fields)!r}")
        if current <= 0:
            raise ValueError(f"{path}: mirror current must be positive")
        if temperature >= -20.0:
            sweeps.setdefault(round(supply, 3), []).append((temperature, current))
    if not sweeps:
        raise ValueError(f"{path}: no points")
    result = {}
    for supply, points in sweeps.items():
        points.sort()
        merged = []
        for temperature, current in points:
            if merged and merged[-1][0] == temperature:
                if abs(current - merged[-1][1]) > 5e-4 * merged[-1][1]:
                    raise ValueError(f"{path}: dc points at {temperature:g} C and {supply:g} V disagree")
                merged[-1] = (temperature, (current + merged[-1][1]) / 2)
                continue
            merged.append((temperature, current))
        result[supply] = tuple(list(column) for column in zip(*merged))
        calib.check_increasing(result[supply][0], f"{path} temperatures at {supply:g} V")
    return result


def read_offsets(path):
    """{temperature: offset} of the comparator at -20, 30 and 105 C."""
    offsets = {}
    for fields in calib.read_table(path, VOS_HEADER, 2):
        temperature, offset = float(fields[0]), float(fields[1])
        if not (math.isfinite(offset) and abs(offset) < 0.1):
            raise ValueError(f"{path}: implausible offset {' '.join(fields)!r}")
        offsets[temperature] = offset
    for temperature in MODEL_TEMPERATURES:
        if temperature not in offsets:
            raise ValueError(f"{path}: no offset at {temperature:g} C")
    return offsets


def read_oscillator(path):
    """{(supply, mode, temperature): (frequency, current, t_o)}"""
    table = {}
    for fields in calib.read_table(path, OSC_HEADER, 6):
        line = " ".join(fields)
        if fields[1] not in calib.MODES:
            raise ValueError(f"{path}: bad line {line!r}")
        supply, temperature, frequency, current, overhead = (float(fields[k]) for k in (0, 2, 3, 4, 5))
        if not (all(math.isfinite(v) for v in (supply, temperature, frequency, current, overhead))
                and frequency > 0 and current > 0 and 0 <= overhead < 1 / frequency):
            raise ValueError(f"{path}: implausible oscillator figures {line!r}")
        table[(round(supply, 3), fields[1], temperature)] = (frequency, current, overhead)
    return table


def check_ramp_currents(dc, oscillator):
    """Fails a transient whose mean ramp current is not the dc sweep's at its supply and temperature.

    A transient that started from a wrong or unsettled operating point runs at another current, and
    its frequency then stands for another temperature. The mean current itself strayed by up to 0.8 %
    (ff_hot, 105 C, fast mode), so the tolerance of 2 % is there to catch such a start (1.5 to 1.7
    times the current were seen), and smaller departures show in the checks against the model.
    """
    for (supply, mode, temperature), (_, current, _) in sorted(oscillator.items()):
        if supply not in dc:
            raise ValueError(f"no dc sweep at {supply:g} V for the {mode} run at {temperature:g} C")
        temperatures, currents = dc[supply]
        matches = [k for k, t in enumerate(temperatures) if abs(t - temperature) < 1e-6]
        if not matches:
            raise ValueError(f"no dc point at {temperature:g} C and {supply:g} V for the {mode} run")
        ratio = current / (SHARES[mode] * currents[matches[0]])
        if abs(ratio - 1) > SHARE_TOLERANCE:
            raise ValueError(f"{mode} ramp current at {supply:g} V and {temperature:g} C is {ratio:.4f} times "
                             f"{SHARES[mode]:g} of the dc sweep's, so the transient did not run at the settled "
                             f"operating point")


def quadratic(points, x):
    (x0, y0), (x1, y1), (x2, y2) = points
    return (y0 * (x - x1) * (x - x2) / ((x0 - x1) * (x0 - x2))
            + y1 * (x - x0) * (x - x2) / ((x1 - x0) * (x1 - x2))
            + y2 * (x - x0) * (x - x1) / ((x2 - x0) * (x2 - x1)))


def label(temperature):
    return f"m{-temperature:g}" if temperature < 0 else f"{temperature:g}"


def run_terms(oscillator, supply, temperature, dc_current):
    """{mode: (K, t_o)} of the transients at one point, K being the charge term times the dc current."""
    terms = {}
    for mode in calib.MODES:
        key = (supply, mode, temperature)
        if key not in oscillator:
            raise ValueError(f"no {mode} run at {supply:g} V and {temperature:g} C")
        frequency, _, overhead = oscillator[key]
        terms[mode] = (dc_current * (1 / frequency - overhead), overhead)
    return terms


def frequency(terms, dc_current):
    charge, overhead = terms
    return 1.0 / (charge / dc_current + overhead)


class Reading:
    """The model of one supply: dc sweep and transients at -20, 30 and 105 C."""

    def __init__(self, supply, dc, oscillator):
        self.supply = supply
        self.temperatures, self.currents = dc
        if min(self.temperatures) > -20 or max(self.temperatures) < 105 or 30.0 not in self.temperatures:
            raise ValueError(f"dc sweep at {supply:g} V must cover -20 to 105 C and hold 30 C")
        self.points = {t: run_terms(oscillator, supply, t, self.current(t)) for t in MODEL_TEMPERATURES}

    def terms(self, mode, temperature):
        return tuple(quadratic([(t, self.points[t][mode][k]) for t in MODEL_TEMPERATURES], temperature)
                     for k in range(2))

    def current(self, temperature):
        return calib.interpolate(temperature, self.temperatures, self.currents)

    def frequency(self, mode, temperature):
        return frequency(self.terms(mode, temperature), self.current(temperature))

    def grid(self, mode):
        return [self.frequency(mode, t) for t in self.temperatures]


def calibration_frequencies(dc, oscillator):
    """{mode: f} at 30 C and 1.8 V, where the count is stored."""
    supply = round(CALIBRATION_SUPPLY, 3)
    if supply not in dc:
        raise ValueError(f"no dc point at {CALIBRATION_SUPPLY:g} V")
    temperatures, currents = dc[supply]
    if CALIBRATION_TEMPERATURE not in temperatures:
        raise ValueError(f"no dc point at {CALIBRATION_TEMPERATURE:g} C and {CALIBRATION_SUPPLY:g} V")
    current = currents[temperatures.index(CALIBRATION_TEMPERATURE)]
    terms = run_terms(oscillator, supply, CALIBRATION_TEMPERATURE, current)
    return {mode: frequency(terms[mode], current) for mode in calib.MODES}


def reading_supplies(dc, oscillator):
    """Supplies with transients at every model temperature, in the order of the dc file."""
    supplies = [s for s in dc if all((s, m, t) in oscillator for m in calib.MODES for t in MODEL_TEMPERATURES)]
    if not supplies:
        raise ValueError("no supply has transients at -20, 30 and 105 C in both modes")
    return supplies


def check_points(reading, oscillator, calibration):
    """(mode, temperature, fit residual in C, reading error in C) of each transient between the model's points."""
    checks = []
    temperatures = sorted({t for s, _, t in oscillator if s == reading.supply} - set(MODEL_TEMPERATURES))
    for temperature in temperatures:
        if not reading.temperatures[0] < temperature < reading.temperatures[-1]:
            raise ValueError(f"check at {temperature:g} C is outside the dc sweep")
        for mode in calib.MODES:
            if (reading.supply, mode, temperature) not in oscillator:
                raise ValueError(f"no {mode} run at {reading.supply:g} V and {temperature:g} C")
            measured = oscillator[(reading.supply, mode, temperature)][0]
            model = reading.frequency(mode, temperature)
            step = 1.0
            log_slope = (math.log(reading.frequency(mode, temperature + step))
                         - math.log(reading.frequency(mode, temperature - step))) / (2 * step)
            residual = math.log(measured / model) / log_slope
            checks.append((mode, temperature, residual, measured / calibration[mode]))
    return checks


def least_local_slope(temperatures, frequencies):
    """Least df/dT between neighbouring points, in Hz per C."""
    slopes = [(f1 - f0) / (t1 - t0) for t0, t1, f0, f1 in
              zip(temperatures, temperatures[1:], frequencies, frequencies[1:])]
    return min(slopes)


def corner_supply(argument, supplies):
    if argument is not None:
        return round(argument, 3)
    if len(supplies) == 1:
        return supplies[0]
    raise ValueError("several reading supplies and no --vdd to name the corner's")


def print_offsets(offsets):
    for temperature in MODEL_TEMPERATURES:
        print(f"vos_{label(temperature)}_mv = {1e3 * offsets[temperature]:.4f}")
        if temperature != 30.0:
            print(f"vos_drift_{label(temperature)}_mv = {1e3 * (offsets[temperature] - offsets[30.0]):.4f}")


def print_reading(reading, oscillator, calibration, curve, suffix):
    at30 = reading.temperatures.index(30.0)
    ratio_105 = reading.current(105.0) / reading.currents[at30]
    print(f"iu_ratio_105{suffix} = {ratio_105:.5f}")
    print(f"p{suffix} = {math.log(ratio_105) / math.log((105 + KELVIN) / (30 + KELVIN)):.4f}")

    for mode in calib.MODES:
        overhead30 = reading.points[30.0][mode][1] * reading.frequency(mode, 30.0)
        for temperature in MODEL_TEMPERATURES:
            settled = reading.frequency(mode, temperature)
            overhead = reading.points[temperature][mode][1]
            tag = f"{mode}_{label(temperature)}{suffix}"
            print(f"f_{tag}_mhz = {settled / 1e6:.5f}")
            print(f"t_o_{tag}_ns = {overhead * 1e9:.4f}")
            print(f"fto_{tag}_pct = {100 * settled * overhead:.4f}")
            if temperature != 30.0:
                print(f"fto_drift_{tag}_pct = {100 * (settled * overhead - overhead30):.4f}")
        frequencies = reading.grid(mode)
        print(f"slope_{mode}_khz_per_c = {least_local_slope(reading.temperatures, frequencies) / 1e3:.4f}")

        curve_temperatures, curve_ratios = curve[mode]
        for temperature, settled in zip(reading.temperatures, frequencies):
            if temperature == CALIBRATION_TEMPERATURE and same(reading.supply, CALIBRATION_SUPPLY):
                continue
            ratio = settled / calibration[mode]
            error = calib.read_temperature(ratio, curve_temperatures, curve_ratios) - temperature
            print(f"err_c = {error:.4f}")

    for mode, temperature, residual, ratio in check_points(reading, oscillator, calibration):
        curve_temperatures, curve_ratios = curve[mode]
        error = calib.read_temperature(ratio, curve_temperatures, curve_ratios) - temperature
        print(f"fit_{mode}_{label(temperature)}{suffix}_c = {residual:.4f}")
        print(f"fit_err_c = {residual:.4f}")
        print(f"err_c = {error:.4f}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--curve", default="cal/thermal_tt.csv")
    parser.add_argument("--vdd", type=float, default=float(os.environ["SIGNOFF_VDD"])
                        if os.environ.get("SIGNOFF_VDD") else None)
    parser.add_argument("--write-cal", metavar="PATH")
    args = parser.parse_args()

    dc = read_dc(os.path.join(args.dir, "thermal_dc.txt"))
    oscillator = read_oscillator(os.path.join(args.dir, "thermal_osc.txt"))
    check_ramp_currents(dc, oscillator)
    calibration = calibration_frequencies(dc, oscillator)
    supplies = reading_supplies(dc, oscillator)

    if args.write_cal:
        reading = Reading(round(CALIBRATION_SUPPLY, 3), dc[round(CALIBRATION_SUPPLY, 3)], oscillator)
        ratios = {mode: [f / calibration[mode] for f in reading.grid(mode)] for mode in calib.MODES}
        calib.write_curve(args.write_cal, reading.temperatures, ratios,
                          "generated by make cal from the thermal bench at tt (extracted layout)")
        return

    corner = corner_supply(args.vdd, supplies)
    if corner not in supplies:
        raise ValueError(f"no readings at the corner's supply of {corner:g} V")
    offsets = read_offsets(os.path.join(args.dir, "thermal_vos.txt"))
    curve = calib.read_curve(args.curve)
    print_offsets(offsets)
    for supply in [corner] + [s for s in supplies if s != corner]:
        suffix = "" if supply == corner else f"_{supply:.2f}".replace(".", "v")
        print_reading(Reading(supply, dc[supply], oscillator), oscillator, calibration, curve, suffix)


if __name__ == "__main__":
    main()
