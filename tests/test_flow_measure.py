import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"
PROGRAM = ROOT / "flow" / "measure.py"
sys.path.insert(0, str(PROGRAM.parent))

import measure  # noqa: E402


class Slacks(unittest.TestCase):
    def test_known_answer(self):
        slacks = measure.read_slacks(CASES / "corners_routed.rpt")
        self.assertEqual(slacks, {("slow", "setup"): 8.8024, ("slow", "hold"): 0.3752,
                                  ("fast", "setup"): 9.5308, ("fast", "hold"): 0.1226})

    def test_slow_worse_setup_fast_worse_hold(self):
        slacks = measure.read_slacks(CASES / "corners_routed.rpt")
        self.assertAlmostEqual(measure.worst(slacks, "setup"), 8.8024, places=4)
        self.assertAlmostEqual(measure.worst(slacks, "hold"), 0.1226, places=4)

    def test_fast_worse_setup_slow_worse_hold(self):
        slacks = measure.read_slacks(CASES / "corners_fast_worse.rpt")
        self.assertAlmostEqual(measure.worst(slacks, "setup"), -0.3520, places=4)
        self.assertAlmostEqual(measure.worst(slacks, "hold"), 0.0415, places=4)

    def test_missing_corner_fails(self):
        with self.assertRaisesRegex(measure.MeasureError, "setup at fast"):
            measure.read_slacks(CASES / "corners_missing_fast.rpt")

    def test_garbled_line_fails(self):
        with self.assertRaisesRegex(measure.MeasureError, "line 3"):
            measure.read_slacks(CASES / "corners_garbled.rpt")

    def test_unconstrained_corner_fails(self):
        with self.assertRaisesRegex(measure.MeasureError, "no constrained hold path"):
            measure.read_slacks(CASES / "corners_unconstrained.rpt")

    def test_missing_report_fails(self):
        with self.assertRaisesRegex(measure.MeasureError, "cannot read"):
            measure.read_slacks(CASES / "absent.rpt")


class Violations(unittest.TestCase):
    def test_known_answer(self):
        self.assertEqual(measure.read_violations(CASES / "route_violations.json"), 3)

    def test_missing_count_fails(self):
        with self.assertRaisesRegex(measure.MeasureError, "no detailedroute__route__drc_errors"):
            measure.read_violations(CASES / "route_missing.json")

    def test_garbled_metrics_fail(self):
        with self.assertRaisesRegex(measure.MeasureError, "not JSON"):
            measure.read_violations(CASES / "route_garbled.json")


class Program(unittest.TestCase):
    def setUp(self):
        self.work = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, self.work)

    def place(self, corners, route):
        for case, target in ((corners, measure.CORNER_REPORT), (route, measure.ROUTE_METRICS)):
            (self.work / target).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy(CASES / case, self.work / target)

    def run_program(self):
        return subprocess.run([sys.executable, str(PROGRAM), str(self.work)], capture_output=True, text=True)

    def test_prints_three_figures(self):
        self.place("corners_fast_worse.rpt", "route_violations.json")
        done = self.run_program()
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertEqual(done.stdout.splitlines(),
                         ["setup_slack_ns = -0.352", "hold_slack_ns = 0.0415", "route_violations = 3"])

    def test_missing_metrics_print_nothing(self):
        (self.work / measure.CORNER_REPORT).parent.mkdir(parents=True)
        shutil.copy(CASES / "corners_routed.rpt", self.work / measure.CORNER_REPORT)
        done = self.run_program()
        self.assertNotEqual(done.returncode, 0)
        self.assertEqual(done.stdout, "")
        self.assertIn("5_2_route.json", done.stderr)

    def test_garbled_report_prints_nothing(self):
        self.place("corners_garbled.rpt", "route_violations.json")
        done = self.run_program()
        self.assertNotEqual(done.returncode, 0)
        self.assertEqual(done.stdout, "")


if __name__ == "__main__":
    unittest.main()
