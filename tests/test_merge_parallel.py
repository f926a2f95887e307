import os
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import merge_parallel  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "merge")


def parameters(line):
    return dict(item.split("=") for item in line.split()[6:])


class Merge(unittest.TestCase):
    def setUp(self):
        with open(os.path.join(CASES, "units.spice")) as handle:
            self.lines, self.units, self.instances = merge_parallel.merge(handle.readlines())
        self.devices = [line for line in self.lines if line.startswith("X") and "fet" in line]

    def test_counts(self):
        self.assertEqual((self.units, self.instances), (6, 3))
        self.assertEqual(len(self.devices), 3)

    def test_parallel_units_with_swapped_ends(self):
        line = self.devices[0]
        self.assertEqual(line.split()[1:6], ["a", "g", "b", "vss", "sky130_fd_pr__nfet_01v8"])
        values = parameters(line)
        self.assertEqual((values["m"], values["mult"], values["w"], values["l"]), ("3", "3", "5", "1"))
        # net a: drain areas 1 + 1 + source area 1 of the swapped unit = 3, so 1 a unit; net b: 2 + 3 + 2 = 7
        self.assertAlmostEqual(float(values["ad"]) * 3, 3.0)
        self.assertAlmostEqual(float(values["as"]) * 3, 7.0)
        self.assertAlmostEqual(float(values["pd"]) * 3, 12.0)
        self.assertAlmostEqual(float(values["ps"]) * 3, 20.0)

    def test_other_width_stays_apart(self):
        values = parameters(self.devices[1])
        self.assertEqual(values["w"], "7")
        self.assertNotIn("m", values)

    def test_both_ends_on_one_net(self):
        values = parameters(self.devices[2])
        self.assertEqual(values["m"], "2")
        # areas 2 and 4 on vss for each of two units: 12 in all, 3 a side a unit
        self.assertAlmostEqual(float(values["ad"]), 3.0)
        self.assertAlmostEqual(float(values["as"]), 3.0)

    def test_other_lines_kept(self):
        for line in ("X6 a vss sky130_fd_pr__cap_mim_m3_1 l=5 w=5", "C0 a b 1e-15", ".ends block"):
            self.assertIn(line, self.lines)

    def test_unknown_parameter_fails(self):
        with self.assertRaises(ValueError):
            merge_parallel.merge(["X0 a g b vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=2\n"])
        with self.assertRaises(ValueError):
            merge_parallel.merge(["X0 a g b vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1x\n"])


if __name__ == "__main__":
    unittest.main()
