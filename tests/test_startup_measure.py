import unittest

import deck_runner

# The supply is up at 10 us. The current (in units of I_REF) rises from 0 at 10 us to 1.2 at 40 us and
# falls to 1 at 60 us: last crossings of 0.99 at 34.75 us, of 1.01 at 59 us, of 1.001 at 59.9 us.
# The injector falls from 1 nA at 20 us to 0 at 21 us, through 0.02 % of I_U (20 pA) at 20.98 us.
SUPPLY = "0 0 10u 1.8"
CURRENT = "0 0 10u 0 40u 1.2 60u 1"
INJECTOR = "0 1 20u 1 21u 0"


def ok_rising_at(microseconds):
    return f"0 0 {microseconds}u 0 {microseconds + 0.001:g}u 1.8"


def run_deck(current=CURRENT, injector=INJECTOR, ok=ok_rising_at(45), supply=SUPPLY,
             t_up="let t_up = 10e-6"):
    return deck_runner.run_case("startup_measure", {
        "@ICORE@": current, "@INJECT@": injector, "@SUPPLY@": supply, "@OK@": ok, "@TUP@": t_up,
    }, ("t_start_us", "t_settle_us", "ok_false_us", "i_end_rel"))


class StartupMeasure(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        deck_runner.require_ngspice()

    def test_known_start_and_settling(self):
        figures = run_deck()
        self.assertAlmostEqual(figures["t_start_us"], 49.0, delta=0.05)
        self.assertAlmostEqual(figures["t_settle_us"], 14.9, delta=0.05)
        self.assertEqual(figures["ok_false_us"], 0)
        self.assertAlmostEqual(figures["i_end_rel"], 1.0, delta=1e-6)

    def test_latest_of_current_and_core_ok_in_either_order(self):
        # core_ok after the band: it sets the start, and the settling is counted from it
        figures = run_deck(ok=ok_rising_at(70))
        self.assertAlmostEqual(figures["t_start_us"], 60.0, delta=0.05)
        self.assertEqual(figures["t_settle_us"], 0)
        # the injector's release last
        figures = run_deck(injector="0 1 80u 1 81u 0")
        self.assertAlmostEqual(figures["t_start_us"], 70.98, delta=0.05)

    def test_core_ok_under_half_the_current_fails(self):
        # the current passes half of I_REF at 22.5 us
        figures = run_deck(ok=ok_rising_at(15))
        self.assertAlmostEqual(figures["ok_false_us"], 7.5, delta=0.05)
        self.assertGreaterEqual(figures["t_start_us"], 1e6)

    def test_run_ending_outside_the_band_fails(self):
        figures = run_deck(current="0 0 10u 0 40u 1.2 60u 1 99u 1 99.5u 1.002")
        self.assertAlmostEqual(figures["i_end_rel"], 1.002, delta=1e-6)
        self.assertGreaterEqual(figures["t_start_us"], 1e6)

    def test_supply_never_up_fails(self):
        self.assertGreaterEqual(run_deck(t_up="let t_up = -1")["t_start_us"], 1e6)

    def test_missing_current_fails(self):
        figures = run_deck(t_up="let t_up = 10e-6\nunlet icore")
        self.assertNotIn("t_start_us", figures)


if __name__ == "__main__":
    unittest.main()
