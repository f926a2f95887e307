import contextlib
import io
import json
import os
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "flow")
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import flow_figures  # noqa: E402


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


class RouteViolations(unittest.TestCase):
    def test_last_count_after_six_passes(self):
        self.assertEqual(flow_figures.route_violations(case("route_clean.log")), 0)

    def test_count_left_at_the_end(self):
        text = case("route_clean.log").replace("Number of violations = 0.", "Number of violations = 7.")
        self.assertEqual(flow_figures.route_violations(text), 7)

    def test_unfinished_route_fails(self):
        text = case("route_clean.log").replace("[INFO DRT-0198] Complete detail routing.\n", "")
        with self.assertRaises(flow_figures.FigureError):
            flow_figures.route_violations(text)

    def test_log_without_count_fails(self):
        with self.assertRaises(flow_figures.FigureError):
            flow_figures.route_violations("[INFO DRT-0198] Complete detail routing.\n")

    def test_garbled_count_fails(self):
        text = case("route_clean.log").replace("Number of violations = 0.", "Number of violations = O.")
        with self.assertRaises(flow_figures.FigureError):
            flow_figures.route_violations(text)


class WorstSlacks(unittest.TestCase):
    def test_fast_corner(self):
        slacks = flow_figures.worst_slacks(case("timing_fast.log"))
        self.assertEqual(slacks, {"setup": 197.5791, "hold": 0.0957})

    def test_negative_hold(self):
        text = case("timing_fast.log").replace("worst slack min 0.0957", "worst slack min -0.0312")
        self.assertEqual(flow_figures.worst_slacks(text)["hold"], -0.0312)

    def test_untimed_side_fails(self):
        text = case("timing_fast.log").replace("worst slack min 0.0957", "worst slack min INF")
        with self.assertRaises(flow_figures.FigureError):
            flow_figures.worst_slacks(text)

    def test_missing_side_fails(self):
        text = case("timing_fast.log").replace("worst slack max 197.5791\n", "")
        with self.assertRaises(flow_figures.FigureError):
            flow_figures.worst_slacks(text)

    def test_repeated_side_fails(self):
        text = case("timing_fast.log") + "worst slack min 0.5000\n"
        with self.assertRaises(flow_figures.FigureError):
            flow_figures.worst_slacks(text)

    def test_garbled_value_fails(self):
        text = case("timing_fast.log").replace("worst slack max 197.5791", "worst slack max 197.57.91")
        with self.assertRaises(flow_figures.FigureError):
            flow_figures.worst_slacks(text)

    def test_tool_error_fails(self):
        text = "[ERROR ORD-0001] cannot read file.\n" + case("timing_fast.log")
        with self.assertRaises(flow_figures.FigureError):
            flow_figures.worst_slacks(text)


class DesignFigures(unittest.TestCase):
    def test_cells_without_taps(self):
        figures = flow_figures.design_figures(json.loads(case("metrics.json")))
        self.assertEqual(figures["cell_count"], 452)
        self.assertAlmostEqual(figures["cell_area_um2"], 4404.225, places=3)
        self.assertAlmostEqual(figures["ctrl_area_um2"], 9240.11, places=2)

    def test_missing_metric_fails(self):
        metrics = json.loads(case("metrics.json"))
        del metrics["finish__design__core__area"]
        with self.assertRaises(flow_figures.FigureError):
            flow_figures.design_figures(metrics)


class Command(unittest.TestCase):
    def run_main(self, route_log, timing_fast):
        with tempfile.TemporaryDirectory() as folder:
            paths = {}
            for name, text in (("route.log", route_log), ("fast.log", timing_fast),
                               ("slow.log", case("timing_fast.log")), ("metrics.json", case("metrics.json"))):
                paths[name] = os.path.join(folder, name)
                with open(paths[name], "w") as handle:
                    handle.write(text)
            out, err = io.StringIO(), io.StringIO()
            with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
                code = flow_figures.main([
                    "--route-log", paths["route.log"], "--metrics", paths["metrics.json"],
                    "--timing", f"slow={paths['slow.log']}", "--timing", f"fast={paths['fast.log']}"])
            return code, out.getvalue()

    def test_judged_lines(self):
        code, out = self.run_main(case("route_clean.log"), case("timing_fast.log"))
        self.assertEqual(code, 0)
        lines = out.splitlines()
        self.assertEqual(lines[0], "route_violations = 0")
        self.assertEqual([line for line in lines if line.startswith("setup_slack_ns")], ["setup_slack_ns = 197.5791"] * 2)
        self.assertEqual([line for line in lines if line.startswith("hold_slack_ns")], ["hold_slack_ns = 0.0957"] * 2)
        self.assertIn("ctrl_area_um2 = 9240.1", lines)

    def test_failure_prints_no_figure(self):
        code, out = self.run_main(case("route_clean.log"), "")
        self.assertEqual(code, 1)
        self.assertEqual(out, "")

    def test_missing_file_fails(self):
        out = io.StringIO()
        with contextlib.redirect_stdout(out), contextlib.redirect_stderr(io.StringIO()):
            code = flow_figures.main(["--route-log", os.path.join(CASES, "absent.log"),
                                      "--metrics", os.path.join(CASES, "metrics.json"),
                                      "--timing", f"fast={os.path.join(CASES, 'timing_fast.log')}"])
        self.assertEqual(code, 1)
        self.assertEqual(out.getvalue(), "")


if __name__ == "__main__":
    unittest.main()
