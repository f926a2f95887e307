import os
import shutil
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import datasheet_table  # noqa: E402


class Cells(unittest.TestCase):
    def test_three_sigma_about_the_mean(self):
        row = {"statistic": "3sigma"}
        self.assertEqual(datasheet_table.cell([1.0, 2.0, 3.0], row), "-1 / 5 (3 sigma of 3)")
        self.assertEqual(datasheet_table.cell([3.0, 1.0, 2.0], row), "-1 / 5 (3 sigma of 3)")

    def test_range_in_either_order(self):
        self.assertEqual(datasheet_table.cell([0.5, -0.25], {}), "-0.25 to 0.5")
        self.assertEqual(datasheet_table.cell([-0.25, 0.5], {}), "-0.25 to 0.5")
        self.assertEqual(datasheet_table.cell([7.0], {}), "7")

    def test_limits(self):
        self.assertEqual(datasheet_table.limit({"min": -3.0, "max": 3.0}), "-3 to 3")
        self.assertEqual(datasheet_table.limit({"max": 250.0}), "<= 250")
        self.assertEqual(datasheet_table.limit({"min": 45.0}), ">= 45")


class Values(unittest.TestCase):
    def write(self, text):
        folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, folder)
        path = os.path.join(folder, "values.csv")
        with open(path, "w") as handle:
            handle.write(text)
        return path

    def test_grouped_by_row_and_corner(self):
        path = self.write("row,where,value,unit,netlist\nstartup,tt tramp=1e-06,110.5,us,extracted\n"
                          "startup,tt tramp=0.001,98.0,us,extracted\nstartup,ff_hot tramp=1e-06,80.0,us,extracted\n")
        values = datasheet_table.read_values(path)
        self.assertEqual(values[("startup", "tt")], ([110.5, 98.0], "extracted"))
        self.assertEqual(values[("startup", "ff_hot")], ([80.0], "extracted"))

    def test_garbled_or_empty_fails(self):
        for text in ("row,where,value,unit,netlist\nstartup,tt,abc,us,extracted\n",
                     "row,where,value,unit,netlist\nstartup,tt,nan,us,extracted\n",
                     "row,where,value,unit,netlist\n", "name,value\nx,1\n"):
            with self.subTest(text=text), self.assertRaises(ValueError):
                datasheet_table.read_values(self.write(text))


if __name__ == "__main__":
    unittest.main()


class Source(unittest.TestCase):
    def test_labels(self):
        import datasheet_table
        self.assertEqual(datasheet_table.source({"figure": "model.lsb_fast_c"}, "schematic"), "model")
        self.assertEqual(datasheet_table.source({"figure": "logic_tb.failures"}, "configured"), "RTL")
        self.assertEqual(datasheet_table.source({"figure": "flow.setup_slack_ns"}, "configured"), "routed layout")
        self.assertEqual(datasheet_table.source({"figure": "mismatch.err_m20_c"}, "schematic"),
                         "schematic core, extracted start-up and mirror")
        self.assertEqual(datasheet_table.source({"figure": "thermal.err_c"}, "schematic"),
                         "extracted core, start-up and mirror")
        self.assertEqual(datasheet_table.source({"figure": "linesens.ls_pct_per_v"}, "layout"), "extracted layout")
