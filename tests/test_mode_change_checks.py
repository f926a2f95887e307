import os
import shutil
import subprocess
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TEMPLATE = os.path.join(ROOT, "tests", "cases", "mode_change", "waveforms.sp")

# 600 edges of a 2.5 MHz osc_clk in the gate from 10 to 250 us
EDGES_IN_WINDOW = 600


def run_deck(count=EDGES_IN_WINDOW, mode_q_us=2.0, count_mode=1.8):
    with open(TEMPLATE) as handle:
        deck = handle.read()
    bits = "\n".join(f"VB{bit} count{bit} 0 {1.8 if count >> bit & 1 else 0}" for bit in range(16))
    deck = (deck.replace("@ROOT@", ROOT).replace("@BITS@", bits)
            .replace("@MODE_Q_END@", f"{mode_q_us + 0.002:g}").replace("@MODE_Q@", f"{mode_q_us:g}")
            .replace("@COUNT_MODE@", f"{count_mode:g}"))
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "mode_change.sp")
        with open(path, "w") as handle:
            handle.write(deck)
        result = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True, cwd=folder)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition("=")
        if value and name.strip() in ("word_mode", "settle_us", "f_mhz", "f_start_mhz", "broken"):
            figures[name.strip()] = float(value.split()[0])
    return figures


class ModeChangeChecks(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        if shutil.which("ngspice") is None:
            raise RuntimeError("ngspice is needed for the mode-change check tests")

    def test_known_word(self):
        figures = run_deck()
        self.assertEqual(figures["word_mode"], 1)
        self.assertAlmostEqual(figures["settle_us"], 8.0, delta=0.01)
        self.assertAlmostEqual(figures["f_mhz"], 2.5, delta=1e-4)
        self.assertAlmostEqual(figures["f_start_mhz"], 2.5, delta=1e-4)
        self.assertEqual(figures["broken"], 0)

    def test_count_one_off_either_way_passes(self):
        self.assertEqual(run_deck(count=EDGES_IN_WINDOW - 1)["broken"], 0)
        self.assertEqual(run_deck(count=EDGES_IN_WINDOW + 1)["broken"], 0)

    def test_count_two_off_either_way_fails(self):
        self.assertEqual(run_deck(count=EDGES_IN_WINDOW - 2)["broken"], 1)
        self.assertEqual(run_deck(count=EDGES_IN_WINDOW + 2)["broken"], 1)

    def test_precise_word_fails(self):
        figures = run_deck(count_mode=0)
        self.assertEqual(figures["word_mode"], 0)
        self.assertEqual(figures["broken"], 1)

    def test_gate_opened_early_after_mode_q_fails(self):
        figures = run_deck(mode_q_us=3.0)
        self.assertAlmostEqual(figures["settle_us"], 7.0, delta=0.01)
        self.assertEqual(figures["broken"], 1)

    def test_mode_q_that_never_rises_fails(self):
        self.assertEqual(run_deck(mode_q_us=300.0)["broken"], 1)


if __name__ == "__main__":
    unittest.main()
