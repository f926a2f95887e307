import os
import shutil
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import datasheet_plots  # noqa: E402
import model  # noqa: E402
import model_records  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "model")
GRID = list(range(-20, 110, 5))
CAPACITANCE = 0.35e-12
VREF = 0.9
DELAYS = {"fast": 8e-9, "precise": 11e-9}
SHARES = {"fast": 1.0, "precise": 0.5}


def current(temperature):
    return 0.8e-6 * ((temperature + 273.15) / 303.15) ** 1.4


def write_blocks(folder, ratio=0.5, skip=None):
    with open(os.path.join(folder, "model_dc.txt"), "w") as handle:
        handle.write(" ".join(model.DC_HEADER) + "\n")
        for t in [30] + GRID[::-1]:
            if t <= 30:
                handle.write(f" {t:e}  {current(t):e}\n")
        for t in GRID:
            if t >= 30:
                handle.write(f" {t:e}  {current(t):e}\n")
    with open(os.path.join(folder, "model_osc.txt"), "w") as handle:
        handle.write(f"precise_ratio {ratio}\n")
        for t in model.TRANSIENT_TEMPERATURES:
            for mode in ("precise", "fast"):
                if (mode, t) == skip:
                    continue
                ramp = SHARES[mode] * current(t)
                period = CAPACITANCE * VREF / ramp + DELAYS[mode]
                ramp_time = CAPACITANCE * model.RAMP_SWING / ramp
                handle.write(f"osc {mode} {t:g} {period:e} {ramp_time:e} 3e-9\n")


def read_lines(path):
    with open(path) as handle:
        return handle.readlines()


def sweep_rows(slopes, start=1.0e6, interval=246.0):
    """Rows at -20 C and up, 1 C apart, with the given slopes in Hz per C between them."""
    rows, frequency = [], start
    for k, slope in enumerate(slopes):
        rows.append((-20.0 + k, frequency, 0, interval))
        frequency += slope
    rows.append((-20.0 + len(slopes), frequency, 0, interval))
    return rows


class Parameters(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, self.folder)

    def load(self):
        dc = model.read_dc(os.path.join(self.folder, "model_dc.txt"))
        ratio, runs = model.read_oscillator(os.path.join(self.folder, "model_osc.txt"))
        return dc, ratio, runs

    def test_known_capacitance_and_delays(self):
        write_blocks(self.folder)
        values = model.parameters(*self.load(), VREF)
        self.assertAlmostEqual(values["c_farad"] / CAPACITANCE, 1.0, places=6)
        self.assertAlmostEqual(values["t_o_fast"] / DELAYS["fast"], 1.0, places=5)
        self.assertAlmostEqual(values["t_o_precise"] / DELAYS["precise"], 1.0, places=5)
        self.assertAlmostEqual(values["k_precise"] / values["k_fast"], 0.5, places=9)

    def test_unit_current_table(self):
        write_blocks(self.folder)
        dc, ratio, runs = self.load()
        path = os.path.join(self.folder, "model_params.txt")
        model.write_parameters(path, model.parameters(dc, ratio, runs, VREF), dc)
        table = {float(line.split()[1]): float(line.split()[2]) for line in read_lines(path) if line.startswith("iu ")}
        self.assertEqual(sorted(table), [float(t) for t in GRID])
        self.assertAlmostEqual(table[30.0] * model.K_FAST / current(30), 1.0, places=6)

    def test_missing_run_fails(self):
        write_blocks(self.folder, skip=("precise", 105.0))
        with self.assertRaises(ValueError):
            self.load()

    def test_implausible_ratio_fails(self):
        write_blocks(self.folder, ratio=1.0)
        with self.assertRaises(ValueError):
            self.load()

    def test_garbled_and_short_files_fail(self):
        for name in ("garbled_dc.txt", "no_30c_dc.txt"):
            with self.subTest(name=name), self.assertRaises(ValueError):
                model.read_dc(os.path.join(CASES, name))
        with self.assertRaises(ValueError):
            model.read_oscillator(os.path.join(CASES, "garbled_osc.txt"))
        with self.assertRaises(FileNotFoundError):
            model.read_dc(os.path.join(self.folder, "absent.txt"))


class Figures(unittest.TestCase):
    def runs(self, frequencies):
        return {(mode, t): (1 / frequencies[mode][t], 1e-7, 3e-9)
                for mode in frequencies for t in model.TRANSIENT_TEMPERATURES}

    def test_least_slope_either_order(self):
        self.assertAlmostEqual(model.least_local_slope(sweep_rows([5000, 3000, 6000])), 3000)
        self.assertAlmostEqual(model.least_local_slope(sweep_rows([3000, 5000, 6000])), 3000)
        self.assertAlmostEqual(model.least_local_slope(sweep_rows([6000, 5000, 3000])), 3000)

    def test_lsb_conversion_and_agreement(self):
        fast = sweep_rows([4800.0] * 125, start=2.0e6)
        precise = sweep_rows([2400.0] * 125, start=1.0e6, interval=3991.0)
        fast[3] = fast[3][:3] + (250.0,)
        transistors = {mode: {t: model.frequency_at(rows, t) for t in model.TRANSIENT_TEMPERATURES}
                       for mode, rows in (("fast", fast), ("precise", precise))}
        transistors["fast"][105.0] /= 1.02
        transistors["precise"][-20.0] *= 1.01
        figures = model.figures({"fast": fast, "precise": precise}, self.runs(transistors))
        values = {}
        for name, value in figures:
            values.setdefault(name, []).append(value)
        self.assertAlmostEqual(values["lsb_fast_c"][0], 1 / (4800 * 240e-6), places=6)
        self.assertAlmostEqual(values["lsb_precise_c"][0], 1 / (2400 * 3984e-6), places=6)
        self.assertEqual(values["tconv_fast_us"], [250.0])
        self.assertEqual(values["tconv_precise_ms"], [3.991])
        self.assertAlmostEqual(max(values["f_err_fast_pct"]), 2.0, places=6)
        self.assertAlmostEqual(min(values["f_err_precise_pct"]), 100 * (1 / 1.01 - 1), places=6)
        self.assertEqual(len(values["f_err_fast_pct"]), 3)

    def test_falling_frequency_gives_no_resolution(self):
        rows = sweep_rows([4800.0] * 60 + [-10.0] + [4800.0] * 64)
        runs = self.runs({mode: {t: 1e6 for t in model.TRANSIENT_TEMPERATURES} for mode in ("fast", "precise")})
        values = dict(model.figures({"fast": rows, "precise": rows}, runs))
        self.assertEqual(values["lsb_fast_c"], float("inf"))

    def test_short_or_garbled_sweep_fails(self):
        for name in ("short_sweep.txt", "garbled_sweep.txt"):
            with self.subTest(name=name), self.assertRaises(ValueError):
                model.read_sweep(os.path.join(CASES, name))


class Records(unittest.TestCase):
    CURVE = ([-20.0, 30.0, 105.0], [0.8, 1.0, 1.3])

    def test_reading_through_curve(self):
        rows = [(-20.0, 0.0, 800, 246.0), (30.0, 0.0, 1000, 246.0), (80.0, 0.0, 1200, 246.0)]
        readings = model_records.readings(rows, self.CURVE)
        self.assertEqual([round(r[3], 6) for r in readings], [-20.0, 30.0, 80.0])
        rows[1] = (30.0, 0.0, 1100, 246.0)
        self.assertLess(model_records.readings(rows, self.CURVE)[2][3], 80.0)

    def test_no_stored_count_fails(self):
        with self.assertRaises(ValueError):
            model_records.readings([(-20.0, 0.0, 800, 246.0), (31.0, 0.0, 1000, 246.0)], self.CURVE)
        with self.assertRaises(ValueError):
            model_records.readings([(30.0, 0.0, 1000, 246.0)], self.CURVE, 0.0)

    def test_given_stored_count(self):
        rows = [(30.0, 0.0, 1000, 246.0), (80.0, 0.0, 1200, 246.0)]
        self.assertAlmostEqual(model_records.readings(rows, self.CURVE, 1000.0)[1][3], 80.0, places=6)
        self.assertAlmostEqual(model_records.readings(rows, self.CURVE, 500.0)[0][3], 105.0 + (2.0 - 1.3) / 0.3 * 75,
                               places=3)

    def write_cal(self, text):
        folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, folder)
        path = os.path.join(folder, "model_cal.txt")
        with open(path, "w") as handle:
            handle.write(text)
        return path

    def test_cal_mean_per_mode(self):
        path = self.write_cal("mode count\nfast 612\nfast 614\nprecise 5114\nprecise 5113\nprecise 5115\n")
        self.assertEqual(model_records.read_cal(path), {"fast": 613.0, "precise": 5114.0})
        path = self.write_cal("mode count\nprecise 5114\nfast 612\nfast 614\n")
        self.assertEqual(model_records.read_cal(path), {"fast": 613.0, "precise": 5114.0})

    def test_missing_or_garbled_cal_fails(self):
        with self.assertRaises(FileNotFoundError):
            model_records.read_cal("/nonexistent/model_cal.txt")
        for text in ("mode count\nfast 612\n", "mode count\nfast 612\nprecise x\n",
                     "mode count\nfast 0\nprecise 5114\n", "count\nfast 612\nprecise 5114\n",
                     "mode count\nslow 612\nfast 612\nprecise 5114\n"):
            with self.assertRaises(ValueError):
                model_records.read_cal(self.write_cal(text))


class MismatchSamples(unittest.TestCase):
    def write(self, spec, sample, text):
        folder = os.path.join(spec, "mismatch", f"tt_sample_{sample}")
        os.makedirs(folder)
        with open(os.path.join(folder, "run.log"), "w") as handle:
            handle.write(text)

    def test_one_value_a_sample(self):
        spec = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, spec)
        self.write(spec, 1, "repaired_points = 0\nerr_m20_c = -1.25\nerr_105_c = 2.5\n")
        self.write(spec, 2, "err_m20_c = 0.75\nerr_105_c = -0.5\n")
        self.assertEqual(datasheet_plots.sample_figures(spec, "err_m20_c"), [-1.25, 0.75])
        self.assertEqual(datasheet_plots.sample_figures(spec, "err_105_c"), [2.5, -0.5])

    def test_missing_or_garbled_sample_fails(self):
        spec = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, spec)
        with self.assertRaises(FileNotFoundError):
            datasheet_plots.sample_figures(spec, "err_m20_c")
        self.write(spec, 1, "err_m20_c = 1.0\n")
        self.write(spec, 2, "err_m20_c = nan\n")
        with self.assertRaises(ValueError):
            datasheet_plots.sample_figures(spec, "err_m20_c")
        with self.assertRaises(ValueError):
            datasheet_plots.sample_figures(spec, "err_105_c")


class Icarus(unittest.TestCase):
    """The model in Icarus against its own equation, on the synthetic parameters."""

    def test_sweep_follows_equation(self):
        folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, folder)
        shutil.copy(os.path.join(CASES, "params_synthetic.txt"), os.path.join(folder, "model_params.txt"))
        sources = [os.path.join(ROOT, path) for path in
                   ("rtl/skotem_ctrl.sv", "model/skotem_model.sv", "model/skotem_model_sweep.sv")]
        subprocess.run(["iverilog", "-g2012", "-Wno-timescale", "-o", "sweep.vvp"] + sources,
                       cwd=folder, check=True, capture_output=True)
        subprocess.run(["vvp", "-n", "sweep.vvp"], cwd=folder, check=True, capture_output=True)
        sweep = model.read_sweep(os.path.join(folder, "model_sweep.txt"))

        lines = read_lines(os.path.join(CASES, "params_synthetic.txt"))
        values = dict(line.split() for line in lines if line[0] != "#" and not line.startswith("iu "))
        unit = {float(line.split()[1]): float(line.split()[2]) for line in lines if line.startswith("iu ")}
        for mode in ("fast", "precise"):
            ramp = float(values[f"k_{mode}"]) * unit[30.0]
            expected = 1 / (float(values["c_farad"]) * float(values["vref_volt"]) / ramp
                            + float(values[f"t_o_{mode}"]))
            row = [r for r in sweep[mode] if r[0] == 30.0][0]
            self.assertAlmostEqual(row[1] / expected, 1.0, places=5)
            for temperature, frequency, count, _ in sweep[mode]:
                self.assertLessEqual(abs(count - frequency * model.WINDOW_S[mode]), 1.0, f"{mode} {temperature}")
        self.assertEqual(max(r[3] for r in sweep["fast"]), 246.0)


if __name__ == "__main__":
    unittest.main()


class Conversion(unittest.TestCase):
    CURVE = {"fast": ([-20.0, 30.0, 105.0], [0.8, 1.0, 1.3]), "precise": ([-20.0, 30.0, 105.0], [0.8, 1.0, 1.3])}

    def rows(self, counts):
        return [(t, 0.0, count, 246.0) for t, count in zip((-20.0, 30.0, 105.0), counts)]

    def test_readings_at_three_temperatures(self):
        import model_conversion
        result = {"fast": self.rows((800, 1000, 1300)), "precise": self.rows((1600, 2000, 2600))}
        table = model_conversion.conversions(result, {"fast": 1000.0, "precise": 2000.0}, self.CURVE)
        self.assertEqual([(m, t, c) for m, t, c, _ in table][:3], [("fast", -20.0, 800), ("fast", 30.0, 1000),
                                                                    ("fast", 105.0, 1300)])
        self.assertEqual([round(r, 6) for *_, r in table], [-20.0, 30.0, 105.0] * 2)
        # a stored mean 10 % over the 30 C count reads that count as (1000 / 1100 - 0.8) / 0.2 * 50 - 20 C
        table = model_conversion.conversions(result, {"fast": 1100.0, "precise": 2000.0}, self.CURVE)
        self.assertAlmostEqual(table[1][3], 7.2727, places=3)

    def test_missing_temperature_fails(self):
        import model_conversion
        result = {"fast": self.rows((800, 1000, 1300))[:2], "precise": self.rows((1600, 2000, 2600))}
        with self.assertRaises(ValueError):
            model_conversion.conversions(result, {"fast": 1000.0, "precise": 2000.0}, self.CURVE)
