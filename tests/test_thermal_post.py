import os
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


def power_law(exponent):
    return [((t + 273.15) / 303.15) ** exponent for t in GRID]


def write_run(folder, exponent, delay=8e-9, settling=1.0):
    """Oscillator with C V_REF of 0.45 pC, its transients at settling times the dc current."""
    with open(os.path.join(folder, "thermal_dc.txt"), "w") as handle:
        handle.write(f" {-25:e}  {9.9e-6:e}\n")
        for t, i in zip(GRID, power_law(exponent)):
            handle.write(f" {t:e}  {1.4e-6 * i:e}\n")
    with open(os.path.join(folder, "thermal_osc.txt"), "w") as handle:
        handle.write("mode temp f_hz fto i_a\n")
        for mode, legs in (("fast", 8), ("precise", 4)):
            for t in (-20, 30, 105):
                current = legs / 8 * 1.4e-6 * ((t + 273.15) / 303.15) ** exponent * settling
                frequency = 1 / (0.45e-12 / current + delay)
                handle.write(f"{mode} {t} {frequency:e} {frequency * delay} {current:e}\n")


def run_post(folder, *extra):
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "thermal_post.py"), "--dir", folder, *extra],
                          capture_output=True, text=True)


def figures(output, name):
    return [float(line.split("=")[1]) for line in output.splitlines() if line.split("=")[0].strip() == name]


class ThermalPost(unittest.TestCase):
    def test_known_error_against_a_steeper_part(self):
        with tempfile.TemporaryDirectory() as folder:
            write_run(folder, 1.5)
            curve = os.path.join(folder, "curve.csv")
            self.assertEqual(run_post(folder, "--write-cal", curve).returncode, 0)
            same = run_post(folder, "--curve", curve)
            self.assertEqual(same.returncode, 0, same.stderr)
            self.assertLess(max(abs(e) for e in figures(same.stdout, "err_c")), 1e-6)

            write_run(folder, 1.6)
            steeper = run_post(folder, "--curve", curve)
            self.assertEqual(steeper.returncode, 0, steeper.stderr)
            errors = figures(steeper.stdout, "err_c")
            expected_105 = 303.15 * (378.15 / 303.15) ** (1.6 / 1.5) - 273.15 - 105
            expected_m20 = 303.15 * (253.15 / 303.15) ** (1.6 / 1.5) - 273.15 + 20
            self.assertAlmostEqual(errors[-1], expected_105, delta=0.05)
            self.assertAlmostEqual(errors[0], expected_m20, delta=0.05)
            self.assertGreater(errors[-1], 4.0)
            self.assertLess(errors[0], -2.5)
            self.assertAlmostEqual(figures(steeper.stdout, "p")[0], 1.6, delta=0.01)

    def test_unsettled_transient_current_cancels(self):
        with tempfile.TemporaryDirectory() as folder:
            write_run(folder, 1.5)
            curve = os.path.join(folder, "curve.csv")
            run_post(folder, "--write-cal", curve)
            write_run(folder, 1.5, settling=1.7)
            result = run_post(folder, "--curve", curve)
            self.assertEqual(result.returncode, 0, result.stderr)
            self.assertLess(max(abs(e) for e in figures(result.stdout, "err_c")), 1e-3)

    def test_slope_is_the_least_local_one_in_either_order(self):
        self.assertEqual(thermal_post.least_local_slope([0, 5, 10], [0, 50, 150]), 10)
        self.assertEqual(thermal_post.least_local_slope([0, 5, 10], [0, 100, 150]), 10)

    def test_known_slope_and_overhead(self):
        with tempfile.TemporaryDirectory() as folder:
            write_run(folder, 1.0, delay=0.0)
            curve = os.path.join(folder, "curve.csv")
            run_post(folder, "--write-cal", curve)
            result = run_post(folder, "--curve", curve)
            slope = figures(result.stdout, "slope_fast_khz_per_c")[0]
            self.assertAlmostEqual(slope, 1.4e-6 / 0.45e-12 / 303.15 / 1e3, delta=0.01)
            self.assertAlmostEqual(figures(result.stdout, "f_fast_30_mhz")[0], 1.4e-6 / 0.45e-12 / 1e6, delta=1e-4)
            write_run(folder, 1.0, delay=8e-9, settling=1.7)
            result = run_post(folder, "--curve", curve)
            f30 = 1 / (0.45e-12 / 1.4e-6 + 8e-9)
            self.assertAlmostEqual(figures(result.stdout, "fto_fast_30_pct")[0], 100 * f30 * 8e-9, delta=1e-3)

    def test_garbled_or_missing_input_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_run(folder, 1.5)
            curve = os.path.join(folder, "curve.csv")
            run_post(folder, "--write-cal", curve)
            for case in ("garbled_osc.txt", "missing_precise_osc.txt"):
                with open(os.path.join(CASES, case)) as source, \
                        open(os.path.join(folder, "thermal_osc.txt"), "w") as target:
                    target.write(source.read())
                self.assertNotEqual(run_post(folder, "--curve", curve).returncode, 0, case)
            os.remove(os.path.join(folder, "thermal_dc.txt"))
            self.assertNotEqual(run_post(folder, "--curve", curve).returncode, 0)

    def test_curve_must_rise(self):
        with self.assertRaises(ValueError):
            calib.read_curve(os.path.join(CASES, "falling_curve.csv"))

    def test_reading_extends_past_the_curve(self):
        self.assertAlmostEqual(calib.read_temperature(1.3, [-20, 30, 105], [0.8, 1.0, 1.25]), 120, delta=1e-9)


if __name__ == "__main__":
    unittest.main()
