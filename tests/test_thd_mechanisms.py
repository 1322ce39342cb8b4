"""Shares and table of the THD mechanism study from a values.csv."""
import pathlib
import subprocess
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "thd_mechanisms"
SCRIPT = ROOT / "runs" / "thd_mechanisms.py"
sys.path.insert(0, str(ROOT / "runs"))

import thd_mechanisms as study  # noqa: E402


def run_script(values):
    with tempfile.TemporaryDirectory() as folder:
        markdown = pathlib.Path(folder) / "thd_mechanisms.md"
        done = subprocess.run([sys.executable, str(SCRIPT), str(values), str(markdown)],
                              capture_output=True, text=True)
        return done, markdown.read_text() if markdown.exists() else None


class Shares(unittest.TestCase):

    def setUp(self):
        self.values = study.read_values(CASES / "values.csv")
        self.shares = study.shares(self.values)

    def test_known_share(self):
        # H2 10 dB down at equal H3: (1e-11 + 1e-12) / (1e-10 + 1e-12) of the power is left
        self.assertAlmostEqual(self.shares["pair_body", "tt", 0], 0.891089, places=5)

    def test_unchanged_copy_has_no_share(self):
        self.assertAlmostEqual(self.shares["pair_body", "tt", 3], 0.0, places=12)

    def test_worse_copy_has_negative_share(self):
        self.assertAlmostEqual(self.shares["legs_linear", "tt", 0], -2.140869, places=5)

    def test_levels_and_corners_apart(self):
        self.assertAlmostEqual(self.shares["legs_linear", "ss_cold", 0], 9.0e-5, places=7)
        self.assertNotIn(("pair_body", "ss_cold", 0), self.shares)


class Table(unittest.TestCase):

    def test_written_table(self):
        done, text = run_script(CASES / "values.csv")
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertIn("Written by `make thd-mechanisms` from `signoff run runs/thd_mechanisms.toml`", text)
        self.assertIn("| Copy | Level | tt | ss_cold |", text)
        self.assertIn("| pair_body | full scale | 89.1 % | no figure |", text)
        self.assertIn("| legs_linear | full scale | -214.1 % | 0.0 % |", text)
        self.assertIn("| base | +3 dB | H2 | -96.0 dB | no figure |", text)

    def test_missing_file(self):
        done, text = run_script(CASES / "absent.csv")
        self.assertNotEqual(done.returncode, 0)
        self.assertIsNone(text)

    def test_garbled_value(self):
        done, text = run_script(CASES / "garbled.csv")
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("no number", done.stderr)
        self.assertIsNone(text)

    def test_not_a_values_file(self):
        done, text = run_script(CASES / "not_values.csv")
        self.assertNotEqual(done.returncode, 0)
        self.assertIsNone(text)

    def test_missing_base(self):
        done, text = run_script(CASES / "no_base.csv")
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("no base", done.stderr)
        self.assertIsNone(text)


if __name__ == "__main__":
    unittest.main()
