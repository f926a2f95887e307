import pathlib
import sys
import unittest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))
from gen_rgc_probe import probe_copy  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"


class ProbeCopy(unittest.TestCase):
    def test_extracted_core(self):
        text = probe_copy((CASES / "rgc_probe_extracted.spice").read_text(), "case")
        lines = text.splitlines()
        self.assertIn(".subckt ptat_core_probe vdd vss pg pc b x y d2", lines)
        self.assertIn("X3 pg r_gate d2 vss sky130_fd_pr__nfet_01v8_lvt ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=1", lines)
        self.assertIn("X5 b q_gate s2 vdd sky130_fd_pr__pfet_01v8 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=1", lines)
        # the lvt with r on its drain and the pfet with q on its drain keep their nets
        self.assertIn("X4 r d2 x vss sky130_fd_pr__nfet_01v8_lvt ad=11.6 pd=80.58 as=11.6 ps=80.58 w=40 l=9", lines)
        self.assertIn("X6 q u s1 vdd sky130_fd_pr__pfet_01v8 ad=5.8 pd=40.58 as=5.8 ps=40.58 w=20 l=2", lines)
        self.assertIn("Cw0 r vss 1.2e-15", lines)
        self.assertEqual(lines[-1], ".ends ptat_core_probe")
        self.assertIn("VBREAKN r_gate r 0", lines)

    def test_missing_device_fails(self):
        text = (CASES / "rgc_probe_extracted.spice").read_text().replace("pg r d2 vss", "pg b d2 vss")
        with self.assertRaises(SystemExit):
            probe_copy(text, "case")

    def test_second_device_fails(self):
        text = (CASES / "rgc_probe_extracted.spice").read_text().replace(
            "Cw0 r vss", "X9 pg r d2 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1\nCw0 r vss")
        with self.assertRaises(SystemExit):
            probe_copy(text, "case")


if __name__ == "__main__":
    unittest.main()
