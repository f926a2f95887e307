import os
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import core_sensitivity  # noqa: E402

CELL = os.path.join(ROOT, "tests", "cases", "core_sensitivity", "cell.spice")
GRID = list(range(-20, 110, 5))


def linear(slope, offset=0.0):
    """Current whose ratio to 30 C is 1 + slope (T - 30), plus offset on the ratio away from 30 C."""
    return [2e-7 * (1 + slope * (t - 30) + (offset if t != 30 else 0.0)) for t in GRID]


class Figures(unittest.TestCase):
    def test_known_ratio_and_slope(self):
        found = core_sensitivity.figures(linear(0.003))
        self.assertAlmostEqual(found["ratio_m20"], 0.85, places=9)
        self.assertAlmostEqual(found["ratio_105"], 1.225, places=9)
        self.assertAlmostEqual(found["slope_m20"], 0.003, places=9)
        self.assertAlmostEqual(found["slope_105"], 0.003, places=9)

    def test_error_sign_and_size(self):
        typical = core_sensitivity.figures(linear(0.003))
        high = core_sensitivity.figures(linear(0.003, offset=0.006))
        low = core_sensitivity.figures(linear(0.003, offset=-0.003))
        self.assertAlmostEqual(core_sensitivity.error_c(high, typical)[0], 2.0, places=6)
        self.assertAlmostEqual(core_sensitivity.error_c(high, typical)[1], 2.0, places=6)
        self.assertAlmostEqual(core_sensitivity.error_c(low, typical)[1], -1.0, places=6)

    def test_exponent_of_ptat(self):
        self.assertAlmostEqual(core_sensitivity.exponent(378.15 / 303.15), 1.0, places=9)
        self.assertAlmostEqual(core_sensitivity.exponent((378.15 / 303.15) ** 0.5), 0.5, places=9)

    def test_short_sweep_fails(self):
        with self.assertRaises(ValueError):
            core_sensitivity.figures(linear(0.003)[:-1])

    def test_dead_core_fails(self):
        current = linear(0.003)
        current[3] = 0.0
        with self.assertRaises(ValueError):
            core_sensitivity.figures(current)


class Offset(unittest.TestCase):
    def setUp(self):
        with open(CELL) as handle:
            self.cell = handle.read()

    def test_source_in_series_with_the_group_gates(self):
        lines = core_sensitivity.with_offset(self.cell, "XMN2", 1.0).splitlines()
        self.assertIn("XMN2_1 d2 b_offset y vss sky130_fd_pr__nfet_01v8_lvt W=27 L=9 ad=7.83 as=7.83 pd=54.58 ps=54.58", lines)
        self.assertIn("VOFFSET b_offset b 1.0m", lines)
        self.assertTrue(any(line.startswith("XMN21 d2 b y") for line in lines))
        self.assertTrue(all(" b b x " in line for line in lines if line.startswith("XMN1_")))
        self.assertLess(lines.index("VOFFSET b_offset b 1.0m"), lines.index(".ends pair"))

    def test_negative_source(self):
        text = core_sensitivity.with_offset(self.cell, "XMN1", -0.5)
        self.assertIn("VOFFSET b_offset b -0.5m", text)
        self.assertIn("XMN1_2 b b_offset x vss", text)

    def test_unknown_group_fails(self):
        with self.assertRaises(SystemExit):
            core_sensitivity.with_offset(self.cell, "XMN9", 1.0)


if __name__ == "__main__":
    unittest.main()
