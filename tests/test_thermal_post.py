import math
import os
import shutil
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import calib  # noqa: E402
import thermal_post  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "thermal")
GRID = list(range(-20, 110, 5))
CHARGE = 0.45e-12
DELAYS = {"fast": 8e-9, "precise": 9e-9}
LEGS = {"fast": 8, "precise": 4}


def current(exponent, temperature, supply=1.8, supply_gain=0.0):
    return 1.4e-6 * ((temperature + 273.15) / 303.15) ** exponent * (1 + supply_gain * (supply - 1.8))


def write_run(folder, exponent, supplies=(1.8,), delays=DELAYS, settling=None, scatter=None, supply_gain=0.0,
              checks=(0, 70), check_error=0.0, offsets=(1e-3, 2e-5)):
    """Oscillator with C V_REF of 0.45 pC, its transients at the dc current times settling[(mode, temperature)].

    scatter[(mode, temperature)] scales the written mean current alone, as a measurement error would.
    The first supply is the corner's, which gets the checks; 1.8 V gets 30 C alone unless it reads.
    """
    settling = settling or {}
    scatter = scatter or {}
    with open(os.path.join(folder, "thermal_dc.txt"), "w") as handle:
        handle.write(" ".join(thermal_post.DC_HEADER) + "\n")
        for supply in supplies:
            handle.write(f" {-25:e}  {supply:e}  {9.9e-6:e}\n")
            for t in GRID:
                handle.write(f" {t:e}  {supply:e}  {current(exponent, t, supply, supply_gain):e}\n")
        if 1.8 not in supplies:
            for t in (25, 30, 35):
                handle.write(f" {t:e}  {1.8:e}  {current(exponent, t):e}\n")
    with open(os.path.join(folder, "thermal_vos.txt"), "w") as handle:
        handle.write("temp vos_v\n")
        for t in (-20, 30, 105):
            handle.write(f"{t} {offsets[0] + offsets[1] * (t - 30):e}\n")
    with open(os.path.join(folder, "thermal_osc.txt"), "w") as handle:
        handle.write(" ".join(thermal_post.OSC_HEADER) + "\n")
        runs = [(s, t) for s in supplies for t in (-20, 30, 105)]
        runs += [(supplies[0], t) for t in checks]
        if 1.8 not in supplies:
            runs.append((1.8, 30))
        for supply, t in runs:
            for mode in ("fast", "precise"):
                ramp = LEGS[mode] / 8 * current(exponent, t, supply, supply_gain) * settling.get((mode, t), 1.0)
                delay = delays[mode] * (1 + check_error if t in checks else 1)
                frequency = 1 / (CHARGE / ramp + delay)
                reported = ramp * scatter.get((mode, t), 1.0)
                handle.write(f"{supply:g} {mode} {t} {frequency:e} {reported:e} {delay:e}\n")


def run_post(folder, *extra):
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "thermal_post.py"), "--dir", folder, *extra],
                          capture_output=True, text=True, env={k: v for k, v in os.environ.items()
                                                               if k != "SIGNOFF_VDD"})


def figures(output, name):
    return [float(line.split("=")[1]) for line in output.splitlines() if line.split("=")[0].strip() == name]


def make_curve(folder, exponent=1.5):
    write_run(folder, exponent)
    curve = os.path.join(folder, "curve.csv")
    result = run_post(folder, "--write-cal", curve)
    if result.returncode != 0:
        raise AssertionError(result.stderr)
    return curve


class ThermalPost(unittest.TestCase):
    def test_known_error_against_a_steeper_part(self):
        with tempfile.TemporaryDirectory() as folder:
            curve = make_curve(folder)
            same = run_post(folder, "--curve", curve)
            self.assertEqual(same.returncode, 0, same.stderr)
            self.assertLess(max(abs(e) for e in figures(same.stdout, "err_c")), 1e-3)

            write_run(folder, 1.6, delays={"fast": 0.0, "precise": 0.0})
            steeper = run_post(folder, "--curve", make_curve_without_delay(folder))
            self.assertEqual(steeper.returncode, 0, steeper.stderr)
            errors = figures(steeper.stdout, "err_c")
            expected_105 = 303.15 * (378.15 / 303.15) ** (1.6 / 1.5) - 273.15 - 105
            expected_m20 = 303.15 * (253.15 / 303.15) ** (1.6 / 1.5) - 273.15 + 20
            self.assertAlmostEqual(errors[len(GRID) - 2], expected_105, delta=0.05)
            self.assertAlmostEqual(errors[0], expected_m20, delta=0.05)
            self.assertGreater(errors[len(GRID) - 2], 4.0)
            self.assertLess(errors[0], -2.5)
            self.assertAlmostEqual(figures(steeper.stdout, "p")[0], 1.6, delta=0.01)

    def test_scatter_of_the_mean_current_stays_out_of_the_reading(self):
        with tempfile.TemporaryDirectory() as folder:
            curve = make_curve(folder)
            factors = {("fast", -20): 1.019, ("precise", 0): 0.981, ("fast", 70): 0.99, ("precise", 105): 1.012}
            write_run(folder, 1.5, scatter=factors)
            result = run_post(folder, "--curve", curve)
            self.assertEqual(result.returncode, 0, result.stderr)
            self.assertLess(max(abs(e) for e in figures(result.stdout, "err_c")), 1e-3)
            self.assertLess(max(abs(e) for e in figures(result.stdout, "fit_err_c")), 1e-3)

    def test_transient_off_the_dc_current_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            curve = make_curve(folder)
            cases = {"operating point at 0 C": {("fast", 0): 1.686, ("precise", 0): 1.587},
                     "fast only, high": {("fast", 105): 1.021},
                     "fast only, low": {("fast", -20): 0.979},
                     "fast at half": {("fast", 30): 0.5},
                     "precise at the fast current": {("precise", 70): 2.0},
                     "precise only, low": {("precise", -20): 0.979}}
            for case, settling in cases.items():
                write_run(folder, 1.5, settling=settling)
                result = run_post(folder, "--curve", curve)
                self.assertNotEqual(result.returncode, 0, case)
                mode, temperature = next(iter(settling))
                self.assertIn(f"{mode} ramp current at 1.8 V and {temperature:g} C", result.stderr, case)
                written = os.path.join(folder, "refused.csv")
                self.assertNotEqual(run_post(folder, "--write-cal", written).returncode, 0, case)
                self.assertFalse(os.path.exists(written), case)

    def test_recorded_unsettled_start_fails_at_0_c(self):
        dc = thermal_post.read_dc(os.path.join(CASES, "unsettled_dc.txt"))
        oscillator = thermal_post.read_oscillator(os.path.join(CASES, "unsettled_osc.txt"))
        with self.assertRaisesRegex(ValueError, r"fast ramp current at 1.8 V and 0 C is 1.68"):
            thermal_post.check_ramp_currents(dc, oscillator)
        settled = {key: value for key, value in oscillator.items() if key[2] != 0}
        self.assertEqual(len(settled), 2)
        thermal_post.check_ramp_currents(dc, settled)

    def test_two_sweeps_out_from_30_c_share_their_first_point(self):
        dc = thermal_post.read_dc(os.path.join(CASES, "two_sweeps_dc.txt"))
        temperatures, currents = dc[1.8]
        self.assertEqual(temperatures, [float(t) for t in range(-20, 110, 5)])
        self.assertEqual(temperatures.count(30.0), 1)
        self.assertAlmostEqual(currents[temperatures.index(30.0)], 9.394e-07 * (1 + 1e-4 / 2), delta=1e-13)
        with self.assertRaisesRegex(ValueError, "dc points at 30 C and 1.8 V disagree"):
            thermal_post.read_dc(os.path.join(CASES, "two_sweeps_disagree_dc.txt"))

    def test_transient_without_its_dc_point_fails(self):
        dc = {1.8: ([-20.0, 30.0, 105.0], [1e-6, 1.2e-6, 1.5e-6])}
        with self.assertRaisesRegex(ValueError, "no dc point at 0 C"):
            thermal_post.check_ramp_currents(dc, {(1.8, "fast", 0.0): (2e6, 1.1e-6, 8e-9)})
        with self.assertRaisesRegex(ValueError, "no dc sweep at 1.62 V"):
            thermal_post.check_ramp_currents(dc, {(1.62, "fast", 30.0): (2e6, 1.2e-6, 8e-9)})

    def test_overhead_is_each_mode_own(self):
        with tempfile.TemporaryDirectory() as folder:
            curve = make_curve(folder)
            result = run_post(folder, "--curve", curve)
            f30 = 1 / (CHARGE / 1.4e-6 + 8e-9)
            p30 = 1 / (CHARGE / 0.7e-6 + 9e-9)
            self.assertAlmostEqual(figures(result.stdout, "t_o_fast_30_ns")[0], 8.0, delta=1e-3)
            self.assertAlmostEqual(figures(result.stdout, "t_o_precise_30_ns")[0], 9.0, delta=1e-3)
            self.assertAlmostEqual(figures(result.stdout, "fto_fast_30_pct")[0], 100 * f30 * 8e-9, delta=1e-3)
            self.assertAlmostEqual(figures(result.stdout, "fto_precise_30_pct")[0], 100 * p30 * 9e-9, delta=1e-3)
            self.assertAlmostEqual(figures(result.stdout, "f_precise_30_mhz")[0], p30 / 1e6, delta=1e-4)
            f105 = 1 / (CHARGE / current(1.5, 105) + 8e-9)
            drift = 100 * (f105 - f30) * 8e-9
            self.assertAlmostEqual(figures(result.stdout, "fto_drift_fast_105_pct")[0], drift, delta=1e-3)
            self.assertGreater(drift, 0.1)

    def test_known_slope(self):
        with tempfile.TemporaryDirectory() as folder:
            write_run(folder, 1.0, delays={"fast": 0.0, "precise": 0.0})
            curve = os.path.join(folder, "curve.csv")
            run_post(folder, "--write-cal", curve)
            result = run_post(folder, "--curve", curve)
            slope = figures(result.stdout, "slope_fast_khz_per_c")[0]
            self.assertAlmostEqual(slope, 1.4e-6 / CHARGE / 303.15 / 1e3, delta=0.01)
            self.assertAlmostEqual(figures(result.stdout, "slope_precise_khz_per_c")[0], slope / 2, delta=0.01)

    def test_slope_is_the_least_local_one_in_either_order(self):
        self.assertEqual(thermal_post.least_local_slope([0, 5, 10], [0, 50, 150]), 10)
        self.assertEqual(thermal_post.least_local_slope([0, 5, 10], [0, 100, 150]), 10)

    def test_supply_error_reads_against_the_calibration_supply(self):
        with tempfile.TemporaryDirectory() as folder:
            write_run(folder, 1.0, supplies=(1.62,), delays={"fast": 0.0, "precise": 0.0}, supply_gain=0.01)
            result = run_post(folder, "--curve", make_curve_without_delay(folder, 1.0), "--vdd", "1.62")
            self.assertEqual(result.returncode, 0, result.stderr)
            # 0.18 V at 1 %/V is a current 0.18 % low, 0.546 C at 30 C for a PTAT current
            errors = figures(result.stdout, "err_c")
            at30 = GRID.index(30)
            self.assertAlmostEqual(errors[at30], -303.15 * 0.0018, delta=0.01)

    def test_low_supply_prints_its_own_figures(self):
        with tempfile.TemporaryDirectory() as folder:
            curve = make_curve(folder)
            write_run(folder, 1.5, supplies=(1.98, 1.62), supply_gain=0.01)
            result = run_post(folder, "--curve", curve, "--vdd", "1.98")
            self.assertEqual(result.returncode, 0, result.stderr)
            self.assertEqual(len(figures(result.stdout, "slope_fast_khz_per_c")), 2)
            self.assertEqual(len(figures(result.stdout, "p_1v62")), 1)
            high = figures(result.stdout, "f_fast_30_mhz")[0]
            low = figures(result.stdout, "f_fast_30_1v62_mhz")[0]
            self.assertGreater(high, low)
            self.assertNotEqual(run_post(folder, "--curve", curve).returncode, 0)

    def test_known_check_residual(self):
        with tempfile.TemporaryDirectory() as folder:
            curve = make_curve(folder)
            write_run(folder, 1.5, check_error=0.5)
            result = run_post(folder, "--curve", curve)
            self.assertEqual(result.returncode, 0, result.stderr)
            f70 = 1 / (CHARGE / current(1.5, 70) + 8e-9)
            slow = 1 / (CHARGE / current(1.5, 70) + 12e-9)
            log_slope = 1.5 / (70 + 273.15) * (1 - 8e-9 * f70)
            expected = math.log(slow / f70) / log_slope
            self.assertAlmostEqual(figures(result.stdout, "fit_fast_70_c")[0], expected, delta=0.03)
            self.assertLess(expected, -1.0)
            self.assertEqual(len(figures(result.stdout, "fit_err_c")), 4)

    def test_offset_drift(self):
        with tempfile.TemporaryDirectory() as folder:
            curve = make_curve(folder)
            result = run_post(folder, "--curve", curve)
            self.assertAlmostEqual(figures(result.stdout, "vos_30_mv")[0], 1.0, delta=1e-6)
            self.assertAlmostEqual(figures(result.stdout, "vos_drift_105_mv")[0], 1.5, delta=1e-6)
            self.assertAlmostEqual(figures(result.stdout, "vos_drift_m20_mv")[0], -1.0, delta=1e-6)

    def test_garbled_or_missing_input_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            curve = make_curve(folder)
            for case in ("garbled_osc.txt", "missing_precise_osc.txt", "no_calibration_osc.txt"):
                shutil.copy(os.path.join(CASES, case), os.path.join(folder, "thermal_osc.txt"))
                self.assertNotEqual(run_post(folder, "--curve", curve).returncode, 0, case)
            write_run(folder, 1.5)
            shutil.copy(os.path.join(CASES, "garbled_dc.txt"), os.path.join(folder, "thermal_dc.txt"))
            self.assertNotEqual(run_post(folder, "--curve", curve).returncode, 0)
            write_run(folder, 1.5)
            shutil.copy(os.path.join(CASES, "missing_offset_vos.txt"), os.path.join(folder, "thermal_vos.txt"))
            self.assertNotEqual(run_post(folder, "--curve", curve).returncode, 0)
            os.remove(os.path.join(folder, "thermal_dc.txt"))
            self.assertNotEqual(run_post(folder, "--curve", curve).returncode, 0)

    def test_curve_must_rise(self):
        with self.assertRaises(ValueError):
            calib.read_curve(os.path.join(CASES, "falling_curve.csv"))

    def test_reading_extends_past_the_curve(self):
        self.assertAlmostEqual(calib.read_temperature(1.3, [-20, 30, 105], [0.8, 1.0, 1.25]), 120, delta=1e-9)


def make_curve_without_delay(folder, exponent=1.5):
    """A curve of the reference part with no overhead, written beside the run."""
    with tempfile.TemporaryDirectory() as reference:
        write_run(reference, exponent, delays={"fast": 0.0, "precise": 0.0})
        curve = os.path.join(folder, f"curve_{exponent:g}.csv")
        result = run_post(reference, "--write-cal", curve)
        if result.returncode != 0:
            raise AssertionError(result.stderr)
    return curve


if __name__ == "__main__":
    unittest.main()
