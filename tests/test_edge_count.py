import unittest

import deck_runner

# edges at 0.1001 + 0.4 k us: 25 before the gate opens at 10 us, 625 before it closes at 250 us
EDGES_IN_WINDOW = 600


def run_deck(count, close_us=250.0, valid_level=1.8):
    return deck_runner.run_case("edge_count", {
        "@BITS@": deck_runner.count_sources(count),
        "@CLOSE_END@": f"{close_us + 0.002:g}", "@CLOSE@": f"{close_us:g}", "@VALID@": f"{valid_level:g}",
    }, ("count", "edges", "window_us", "count_err_lsb"))


class EdgeCount(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        deck_runner.require_ngspice()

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
