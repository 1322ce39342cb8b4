"""Unit tests of the trim flow's report reader (flow/trim_flow.py)."""

import importlib.util
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "trim_flow"
SCRIPT = ROOT / "flow" / "trim_flow.py"

spec = importlib.util.spec_from_file_location("trim_flow", SCRIPT)
trim_flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(trim_flow)


class FlowReports(unittest.TestCase):

    def setUp(self):
        self.folder = self.fresh()

    def fresh(self):
        folder = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, folder)
        shutil.copytree(CASES / "known", folder, dirs_exist_ok=True)
        return folder

    def use(self, case, name):
        shutil.copy(CASES / case, self.folder / name)

    def read(self):
        return trim_flow.read_flow(self.folder, self.folder, self.folder)

    def test_known_answer(self):
        figures = self.read()
        self.assertEqual(figures["route_drc"], 2)
        self.assertEqual(figures["antenna_nets"], 1)
        self.assertEqual(figures["unrouted_nets"], 3)
        self.assertEqual(figures["violations"], 6)
        self.assertAlmostEqual(figures["setup_slack_ns"], 12.25)
        self.assertAlmostEqual(figures["hold_slack_ns"], -0.075)
        self.assertAlmostEqual(figures["setup_slack_fast_ns"], 30.0)
        self.assertAlmostEqual(figures["hold_slack_slow_ns"], 0.35)
        self.assertEqual(figures["cells"], 121)
        self.assertAlmostEqual(figures["area_um2"], 1351.0)

    def test_worse_corner_either_way(self):
        for case in ("slow_setup_fast_hold.rpt", "fast_setup_slow_hold.rpt"):
            with self.subTest(case=case):
                self.use(case, "6_trim_signoff.rpt")
                figures = self.read()
                self.assertAlmostEqual(figures["setup_slack_ns"], 5.0)
                self.assertAlmostEqual(figures["hold_slack_ns"], 0.1)
                self.assertEqual(figures["violations"], 3)

    def test_clean_route_report_is_empty(self):
        (self.folder / "5_route_drc.rpt").write_text("")
        self.assertEqual(self.read()["route_drc"], 0)

    def test_missing_files_fail(self):
        for name in ("5_route_drc.rpt", "5_2_route.log", "6_trim_signoff.rpt", "6_report.log", "6_1_fill.sdc"):
            with self.subTest(name=name):
                folder = self.fresh()
                (folder / name).unlink()
                with self.assertRaises(trim_flow.ReportError):
                    trim_flow.read_flow(folder, folder, folder)

    def test_garbled_reports_fail(self):
        cases = [
            ("garbled_slack.rpt", "6_trim_signoff.rpt"),
            ("missing_corner.rpt", "6_trim_signoff.rpt"),
            ("missing_unrouted.rpt", "6_trim_signoff.rpt"),
            ("garbled_drc.rpt", "5_route_drc.rpt"),
        ]
        for case, name in cases:
            with self.subTest(case=case):
                self.folder = self.fresh()
                self.use(case, name)
                with self.assertRaises(trim_flow.ReportError):
                    self.read()

    def test_route_log_without_antenna_check_fails(self):
        (self.folder / "5_2_route.log").write_text("[INFO DRT-0199]   Number of violations = 0.\n")
        with self.assertRaises(trim_flow.ReportError):
            self.read()

    def test_missing_derate_fails(self):
        for text in ("set_timing_derate -early 0.9500\n", "set_timing_derate -early 0.9800\n"
                     "set_timing_derate -late 1.0200\n"):
            with self.subTest(text=text):
                (self.folder / "6_1_fill.sdc").write_text(text)
                with self.assertRaises(trim_flow.ReportError):
                    self.read()

    def test_command_exits_non_zero_without_figures(self):
        (self.folder / "6_trim_signoff.rpt").unlink()
        result = subprocess.run([sys.executable, str(SCRIPT), "--reports", str(self.folder)],
                                capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("violations =", result.stdout)
        self.assertNotIn("slack", result.stdout)

    def test_command_prints_figures(self):
        result = subprocess.run([sys.executable, str(SCRIPT), "--reports", str(self.folder)],
                                capture_output=True, text=True)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("violations = 6\n", result.stdout)
        self.assertIn("setup_slack_ns = 12.2500\n", result.stdout)
        self.assertIn("hold_slack_ns = -0.0750\n", result.stdout)


if __name__ == "__main__":
    unittest.main()
