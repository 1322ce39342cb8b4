"""Tables of the model's long records from a values.csv."""
import pathlib
import subprocess
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "model_records"
sys.path.insert(0, str(ROOT / "model"))

import records as model_records  # noqa: E402
from fit import FitError  # noqa: E402


class Tables(unittest.TestCase):

    def test_levels_signed_and_sorted(self):
        thd, _spectrum, clips = model_records.tables(CASES / "values.csv")
        self.assertEqual([(corner, level) for corner, level, _ in thd],
                         [("ss_cold", 0), ("tt", -40), ("tt", 0), ("tt", 3)])
        self.assertEqual(thd[1][2], -185.1)
        self.assertEqual(thd[3][2], -117.3)
        self.assertIn(("tt", "clip_record_agnd", 18.76), clips)

    def test_frequencies_in_hertz_and_sorted(self):
        _thd, spectrum, _clips = model_records.tables(CASES / "values.csv")
        self.assertEqual(spectrum, [("ss_cold", 500, -150.9), ("tt", 20, -141.8),
                                    ("tt", 1000, -123.2), ("tt", 20000, -96.4)])

    def test_frequency_names(self):
        self.assertEqual([model_records.frequency_name(hertz) for hertz in (20, 500, 1000, 20000)],
                         ["thd_f20hz", "thd_f500hz", "thd_f1khz", "thd_f20khz"])

    def test_written_csv_and_markdown(self):
        with tempfile.TemporaryDirectory() as folder:
            csv_path = pathlib.Path(folder) / "thd.csv"
            frequency_path = pathlib.Path(folder) / "spectrum.csv"
            markdown = pathlib.Path(folder) / "records.md"
            model_records.write_tables(CASES / "values.csv", csv_path, markdown, "a test run", frequency_path)
            lines = csv_path.read_text().splitlines()
            self.assertEqual(lines[0], "level_db,thd_db,corner")
            self.assertIn("-40,-185.1,tt", lines)
            lines = frequency_path.read_text().splitlines()
            self.assertEqual(lines, ["frequency_hz,thd_db,corner", "500,-150.9,ss_cold", "20,-141.8,tt",
                                     "1000,-123.2,tt", "20000,-96.4,tt"])
            text = markdown.read_text()
            self.assertIn("| OUT- at AGND | tt | 18.8 uA |", text)
            self.assertIn("| OUT- at VSS | ss_cold | 218.7 uA |", text)
            self.assertIn("| -40 | not run | -185.1 dB |", text)
            self.assertIn("| 20 kHz | not run | -96.4 dB |", text)
            self.assertIn("| 500 Hz | -150.9 dB | not run |", text)

    def test_command_writes_the_frequency_table_beside(self):
        with tempfile.TemporaryDirectory() as folder:
            folder = pathlib.Path(folder)
            run = subprocess.run(
                [sys.executable, "model/records.py", "--tables", str(CASES / "values.csv"),
                 str(folder / "thd_level.csv"), str(folder / "records.md")],
                cwd=ROOT, capture_output=True, text=True, timeout=60, check=False)
            self.assertEqual(run.returncode, 0, run.stderr)
            self.assertIn("20000,-96.4,tt", (folder / "thd_frequency.csv").read_text().splitlines())

    def test_command_fails_on_a_foreign_row(self):
        with tempfile.TemporaryDirectory() as folder:
            folder = pathlib.Path(folder)
            run = subprocess.run(
                [sys.executable, "model/records.py", "--tables", str(CASES / "foreign_frequency.csv"),
                 str(folder / "thd_level.csv"), str(folder / "records.md"), str(folder / "thd_frequency.csv")],
                cwd=ROOT, capture_output=True, text=True, timeout=60, check=False)
            self.assertNotEqual(run.returncode, 0)
            self.assertIn("thd_f30hz", run.stderr)
            self.assertFalse((folder / "thd_frequency.csv").exists())

    def test_missing_file(self):
        with self.assertRaises(OSError):
            model_records.tables(CASES / "absent.csv")

    def test_garbled_value(self):
        with self.assertRaises(ValueError):
            model_records.tables(CASES / "garbled.csv")

    def test_foreign_row(self):
        with self.assertRaises(FitError):
            model_records.tables(CASES / "foreign_row.csv")

    def test_garbled_frequency(self):
        with self.assertRaises(ValueError):
            model_records.tables(CASES / "garbled_frequency.csv")

    def test_foreign_frequency(self):
        for case in ("foreign_frequency.csv", "unlisted_frequency.csv"):
            with self.subTest(case), self.assertRaises(FitError):
                model_records.tables(CASES / case)

    def test_run_without_frequency_rows(self):
        with self.assertRaisesRegex(FitError, "no records"):
            model_records.tables(CASES / "no_frequency.csv")


if __name__ == "__main__":
    unittest.main()
