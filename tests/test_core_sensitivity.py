import contextlib
import os
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import core_sensitivity  # noqa: E402

CELL = os.path.join(ROOT, "tests", "cases", "core_sensitivity", "cell.spice")
MIRROR = os.path.join(ROOT, "tests", "cases", "core_sensitivity", "mirror.spice")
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

    def test_smooth_shift_keeps_its_state(self):
        shifted = [value * (0.99 + 1e-4 * k) for k, value in enumerate(linear(0.003))]
        self.assertIsNone(core_sensitivity.state_change(shifted, linear(0.003)))

    def test_jump_to_another_state_is_found(self):
        first = linear(0.003)
        first[0] *= 2.25
        self.assertEqual(core_sensitivity.state_change(first, linear(0.003)), -15)
        middle = linear(0.003)
        middle[12] *= 1.05
        self.assertEqual(core_sensitivity.state_change(middle, linear(0.003)), 40)
        with self.assertRaises(ValueError):
            core_sensitivity.state_change(middle[:-1], linear(0.003))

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


class Mirror(unittest.TestCase):
    def setUp(self):
        self.cells = {}
        for name, path in (("ptat_core", CELL), ("out_mirror", MIRROR)):
            with open(path) as handle:
                self.cells[name] = handle.read()

    def test_group_found_in_its_cell(self):
        self.assertEqual(core_sensitivity.resolve("XMUP1", self.cells), ("out_mirror", "XMUP1"))
        self.assertEqual(core_sensitivity.resolve("out_mirror:XMUF1", self.cells), ("out_mirror", "XMUF1"))
        self.assertEqual(core_sensitivity.resolve("XMN1", self.cells), ("ptat_core", "XMN1"))
        self.assertEqual(core_sensitivity.group_units(self.cells["out_mirror"], "XMUP1"), ("pfet_01v8", 20.0, 2.0, 2))

    def test_legs_on_the_ramp(self):
        self.assertEqual(core_sensitivity.ramp_legs(self.cells["out_mirror"], "fast"), ["XMUP1", "XMUF1"])
        self.assertEqual(core_sensitivity.ramp_legs(self.cells["out_mirror"], "precise"), ["XMUP1"])
        self.assertEqual(core_sensitivity.plan(["XMN2", "legs"], self.cells, "precise"),
                         [("ptat_core", "XMN2"), ("out_mirror", "XMUP1")])

    def test_source_on_a_leg(self):
        lines = core_sensitivity.with_offset(self.cells["out_mirror"], "XMUF1", 1.0).splitlines()
        self.assertIn("XMUF1_2 sF1 pg_offset vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=2 ad=5.8 as=5.8 pd=40.58 ps=40.58", lines)
        self.assertTrue(all(" pg vdd " in line for line in lines if line.startswith(("XMUP1_", "XMUB1_"))))
        self.assertEqual(lines[-2:], ["VOFFSET pg_offset pg 1.0m", ".ends out_mirror"])

    def test_precise_mode_holds_mode_q_low(self):
        fast = core_sensitivity.deck("core.spice", "tt", 1.8, {"pg": 1.0}).splitlines()
        precise = core_sensitivity.deck("core.spice", "tt", 1.8, {"pg": 1.0}, mirror_path="leg.spice", mode="precise").splitlines()
        self.assertIn("VSEL sel 0 {vdd}", fast)
        self.assertIn("VSEL sel 0 0", precise)
        self.assertNotIn("VSEL sel 0 {vdd}", precise)
        self.assertIn(".include leg.spice", precise)

    def test_unknown_or_ambiguous_group_fails(self):
        for group in ("XMUP9", "XMU", "ptat_core:XMUP1", "mirror:XMUP1", "XMN1("):
            with self.assertRaises(SystemExit, msg=group):
                core_sensitivity.resolve(group, self.cells)
        with self.assertRaises(SystemExit):
            core_sensitivity.resolve("XMN1", {"ptat_core": self.cells["ptat_core"], "out_mirror": self.cells["ptat_core"]})

    def test_unknown_mode_fails(self):
        with self.assertRaises(SystemExit):
            core_sensitivity.deck("core.spice", "tt", 1.8, {"pg": 1.0}, mode="slow")
        with self.assertRaises(SystemExit):
            core_sensitivity.ramp_legs(self.cells["out_mirror"], "slow")


class Sigma(unittest.TestCase):
    def test_subvt_known_answers(self):
        # root sums of the kit's subthreshold set over the root of the gate area, nfet_01v8 W5 L1 times 1.0817
        pfet = core_sensitivity.group_sigmas("subvt", "pfet_01v8", 20, 2, 320)[1]
        self.assertAlmostEqual(pfet[0][1], 17.42 / 320 ** 0.5, delta=0.002)
        lvt = core_sensitivity.group_sigmas("subvt", "nfet_01v8_lvt", 40, 9, 2880)[1]
        self.assertAlmostEqual(lvt[0][1], 7.40 / 2880 ** 0.5, delta=0.0005)
        nfet = core_sensitivity.group_sigmas("subvt", "nfet_01v8", 5, 1, 800)[1]
        self.assertAlmostEqual(nfet[0][1], 7.76 * 1.0817 / 800 ** 0.5, delta=0.001)

    def test_signoff_set_unchanged(self):
        text, pairs = core_sensitivity.group_sigmas("signoff", "pfet_01v8", 20, 2, 1080)
        self.assertEqual([label for label, _ in pairs], ["simulated", "from the kit files"])
        self.assertAlmostEqual(pairs[0][1], 5.856 / 1080 ** 0.5, delta=0.0005)
        self.assertTrue(text.startswith("sigma 0.178 mV simulated"))

    def test_unknown_set_fails(self):
        with self.assertRaises(SystemExit):
            core_sensitivity.group_sigmas("subvth", "pfet_01v8", 20, 2, 320)
        with open(os.devnull, "w") as sink, contextlib.redirect_stderr(sink), self.assertRaises(SystemExit):
            core_sensitivity.arguments().parse_args(["budget", "XMN1", "--nodeset", "n.txt", "--set", "mc"])
        found = core_sensitivity.arguments().parse_args(["budget", "XMN1", "--nodeset", "n.txt", "--set", "subvt", "signoff"])
        self.assertEqual((found.sets, found.ramp), (["subvt", "signoff"], "fast"))


if __name__ == "__main__":
    unittest.main()
