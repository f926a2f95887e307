import unittest

import deck_runner

# 600 edges of a 2.5 MHz osc_clk in the gate from 10 to 250 us
EDGES_IN_WINDOW = 600


def run_deck(count=EDGES_IN_WINDOW, mode_q_us=2.0, count_mode=1.8):
    return deck_runner.run_case("mode_change", {
        "@BITS@": deck_runner.count_sources(count),
        "@MODE_Q_END@": f"{mode_q_us + 0.002:g}", "@MODE_Q@": f"{mode_q_us:g}", "@COUNT_MODE@": f"{count_mode:g}",
    }, ("word_mode", "settle_us", "f_mhz", "f_start_mhz", "broken"))


class ModeChangeChecks(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        deck_runner.require_ngspice()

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
