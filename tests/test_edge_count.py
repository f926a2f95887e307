import os
import shutil
import subprocess
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TEMPLATE = os.path.join(ROOT, "tests", "cases", "edge_count", "waveforms.sp")

# edges at 0.1001 + 0.4 k us: 25 before the gate opens at 10 us, 625 before it closes at 250 us
EDGES_IN_WINDOW = 600


def run_deck(count, close_us=250.0, valid_level=1.8):
    with open(TEMPLATE) as handle:
        deck = handle.read()
    bits = "\n".join(f"VB{bit} count{bit} 0 {1.8 if count >> bit & 1 else 0}" for bit in range(16))
    deck = (deck.replace("@ROOT@", ROOT).replace("@BITS@", bits)
            .replace("@CLOSE_END@", f"{close_us + 0.002:g}").replace("@CLOSE@", f"{close_us:g}")
            .replace("@VALID@", f"{valid_level:g}"))
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "edge_count.sp")
        with open(path, "w") as handle:
            handle.write(deck)
        result = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True, cwd=folder)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition("=")
        if value and name.strip() in ("count", "edges", "window_us", "count_err_lsb"):
            figures[name.strip()] = float(value.split()[0])
    return figures


class EdgeCount(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        if shutil.which("ngspice") is None:
            raise RuntimeError("ngspice is needed for the edge-count tests")

    def test_known_edges(self):
        figures = run_deck(EDGES_IN_WINDOW)
        self.assertEqual(figures["edges"], EDGES_IN_WINDOW)
        self.assertEqual(figures["count"], EDGES_IN_WINDOW)
        self.assertAlmostEqual(figures["window_us"], 240.0, delta=0.01)
        self.assertEqual(figures["count_err_lsb"], 0)

    def test_count_off_either_way(self):
        self.assertEqual(run_deck(EDGES_IN_WINDOW - 3)["count_err_lsb"], 3)
        self.assertEqual(run_deck(EDGES_IN_WINDOW + 5)["count_err_lsb"], 5)

    def test_high_bits_read(self):
        figures = run_deck(EDGES_IN_WINDOW + 4096)
        self.assertEqual(figures["count"], EDGES_IN_WINDOW + 4096)
        self.assertEqual(figures["count_err_lsb"], 4096)

    def test_missing_valid_fails(self):
        self.assertEqual(run_deck(EDGES_IN_WINDOW, valid_level=0)["count_err_lsb"], 1e6)

    def test_fault_code_fails(self):
        self.assertEqual(run_deck(0)["count_err_lsb"], 1e6)

    def test_wrong_window_fails(self):
        figures = run_deck(500, close_us=210.0)
        self.assertEqual(figures["edges"], 500)
        self.assertEqual(figures["count_err_lsb"], 1e6)


if __name__ == "__main__":
    unittest.main()
