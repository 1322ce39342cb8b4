"""Tables of the model's long records from a values.csv."""
import pathlib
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
        thd, clips = model_records.tables(CASES / "values.csv")
        self.assertEqual([(corner, level) for corner, level, _ in thd],
                         [("ss_cold", 0), ("tt", -40), ("tt", 0), ("tt", 3)])
        self.assertEqual(thd[1][2], -185.1)
        self.assertEqual(thd[3][2], -117.3)
        self.assertIn(("tt", "clip_record_agnd", 18.76), clips)

    def test_written_csv_and_markdown(self):
        with tempfile.TemporaryDirectory() as folder:
            csv_path = pathlib.Path(folder) / "thd.csv"
            markdown = pathlib.Path(folder) / "records.md"
            model_records.write_tables(CASES / "values.csv", csv_path, markdown, "a test run")
            lines = csv_path.read_text().splitlines()
            self.assertEqual(lines[0], "level_db,thd_db,corner")
            self.assertIn("-40,-185.1,tt", lines)
            text = markdown.read_text()
            self.assertIn("| OUT- at AGND | tt | 18.8 uA |", text)
            self.assertIn("| OUT- at VSS | ss_cold | 218.7 uA |", text)
            self.assertIn("| -40 | not run | -185.1 dB |", text)

    def test_missing_file(self):
        with self.assertRaises(OSError):
            model_records.tables(CASES / "absent.csv")

    def test_garbled_value(self):
        with self.assertRaises(ValueError):
            model_records.tables(CASES / "garbled.csv")

    def test_foreign_row(self):
        with self.assertRaises(FitError):
            model_records.tables(CASES / "foreign_row.csv")


if __name__ == "__main__":
    unittest.main()
