import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "top_tt")
CURVE = "temp_c,fast,precise\n-20,0.7,0.7\n30,1.0,1.0\n105,1.45,1.45\n"


def run_post(folder, counts):
    with open(os.path.join(folder, "top_tt_counts.txt"), "w") as handle:
        handle.write(counts)
    curve = os.path.join(folder, "curve.csv")
    with open(curve, "w") as handle:
        handle.write(CURVE)
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "top_tt_post.py"), "--dir", folder,
                           "--curve", curve], capture_output=True, text=True)


def figures(output, name):
    return [float(line.split("=")[1]) for line in output.splitlines() if line.split("=")[0].strip() == name]


class TopTtPost(unittest.TestCase):
    def test_known_readings(self):
        with tempfile.TemporaryDirectory() as folder:
            # the curve rises 0.006 per C on both sides of 30 C, so each reading is a straight line
            result = run_post(folder, "temp count\n-20 442\n30 600\n105 856\n")
            self.assertEqual(result.returncode, 0, result.stderr)
            errors = figures(result.stdout, "reading_err_c")
            self.assertAlmostEqual(errors[0], (442 / 600 - 1.0) / 0.006 + 30 + 20, delta=0.01)
            self.assertGreater(errors[0], 5.0)
            self.assertAlmostEqual(errors[1], (856 / 600 - 1.0) / 0.006 + 30 - 105, delta=0.01)
            self.assertLess(errors[1], -2.0)

    def test_unusable_counts_fail(self):
        for case in ("fault_code_counts.txt", "garbled_counts.txt", "missing_counts.txt"):
            with tempfile.TemporaryDirectory() as folder, open(os.path.join(CASES, case)) as source:
                self.assertNotEqual(run_post(folder, source.read()).returncode, 0, case)

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "top_tt_post.py"), "--dir", folder],
                                    capture_output=True, text=True)
            self.assertNotEqual(result.returncode, 0)


if __name__ == "__main__":
    unittest.main()
