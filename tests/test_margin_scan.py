"""Known-answer cases for bench/margin_scan.cir, the loop testbench's margin scan."""
import pathlib
import re
import subprocess
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "margin_scan"


def scan(case):
    run = subprocess.run(
        ["ngspice", "-b", str(CASES / case)],
        cwd=ROOT, capture_output=True, text=True, timeout=120, check=False,
    )
    found = re.findall(r"^pm = ([-+0-9.eE]+)\s*$", run.stdout, re.MULTILINE)
    return [float(value) for value in found], run.stdout + run.stderr


class MarginScan(unittest.TestCase):

    def assert_margin(self, case, expected):
        margins, log = scan(case)
        self.assertEqual(len(margins), 1, log)
        self.assertAlmostEqual(margins[0], expected, delta=0.2)

    def test_single_pole(self):
        self.assert_margin("single_pole.cir", 95.74)

    def test_twice_the_gain(self):
        self.assert_margin("gain_doubled.cir", 92.87)

    def test_integrator_and_pole(self):
        self.assert_margin("integrator_pole.cir", 45.0)

    def test_worst_crossing_last(self):
        self.assert_margin("worst_last.cir", 20.0)

    def test_worst_crossing_first(self):
        self.assert_margin("worst_first.cir", 17.5)

    def test_no_crossing_prints_nothing(self):
        margins, log = scan("no_crossing.cir")
        self.assertEqual(margins, [], log)

    def test_missing_gain_prints_nothing(self):
        margins, log = scan("missing_gain.cir")
        self.assertEqual(margins, [], log)
        self.assertIn("Error", log)


if __name__ == "__main__":
    unittest.main()
