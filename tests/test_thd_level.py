"""Tables of make thd-level from the cases in tests/cases/thd_level."""
import contextlib
import io
import pathlib
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "thd_level"
sys.path.insert(0, str(ROOT / "runs"))

import thd_level  # noqa: E402
from thd_level import TableError  # noqa: E402


class Points(unittest.TestCase):

    def test_names_and_settings(self):
        self.assertEqual(thd_level.point_of("thd_m20db_1khz"), (-20, 1000))
        self.assertEqual(thd_level.point_of("thd_p3db_1khz"), (3, 1000))
        self.assertEqual(thd_level.point_of("thd_p0db_20khz"), (0, 20000))
        self.assertEqual(thd_level.settings_of("v.csv", 2, "ss_cold freq=20k level=-6"), ("ss_cold", -6, 20000))

    def test_known_answer(self):
        points = thd_level.read_points(CASES / "values.csv")
        self.assertEqual(len(points), 5)
        self.assertEqual(points["tt", -20, 1000], -131.5)
        self.assertEqual(points["ss_cold", -20, 1000], -120.25)
        self.assertEqual(points["tt", 3, 1000], -88.4)
        self.assertEqual(points["ss_cold", 0, 20000], -72.7)
        self.assertEqual(points["tt", 0, 20000], -80.4)

    def test_written_tables(self):
        with tempfile.TemporaryDirectory() as folder:
            csv_path = pathlib.Path(folder) / "thd.csv"
            markdown = pathlib.Path(folder) / "thd.md"
            missing = thd_level.write_tables(CASES / "values.csv", csv_path, markdown, "a test run, 2026-01-02")
            self.assertEqual(csv_path.read_text().splitlines(), [
                "level_db,frequency_hz,thd_db,corner",
                "-20,1000,-131.5,tt", "3,1000,-88.4,tt", "0,20000,-80.4,tt",
                "-20,1000,-120.25,ss_cold", "0,20000,-72.7,ss_cold",
            ])
            text = markdown.read_text()
            self.assertTrue(text.startswith("Written by make thd-level from a test run, 2026-01-02 (extracted core)."))
            self.assertIn("| -20 | 1 kHz | -131.5 dB | -120.2 dB | not run | not run | not run |", text)
            self.assertIn("| +0 | 20 kHz | -80.4 dB | -72.7 dB | not run | not run | not run |", text)
            self.assertIn("+3 dB at 1 kHz, ss_cold", missing)
            self.assertEqual(len(missing), 5 * 7 - 5)

    def test_command_fails_on_missing_points(self):
        with tempfile.TemporaryDirectory() as folder:
            folder = pathlib.Path(folder)
            messages = io.StringIO()
            with contextlib.redirect_stderr(messages):
                status = thd_level.main(["--values", str(CASES / "values.csv"), "--csv", str(folder / "t.csv"),
                                         "--markdown", str(folder / "t.md"), "--run", "a test run"])
            self.assertEqual(status, 1)
            self.assertIn("-6 dB at 1 kHz, tt", messages.getvalue())
            self.assertTrue((folder / "t.md").is_file())

    def test_missing_file(self):
        with self.assertRaisesRegex(TableError, "no such file"):
            thd_level.read_points(CASES / "absent.csv")

    def test_garbled_value(self):
        with self.assertRaisesRegex(TableError, "garbled.csv:3"):
            thd_level.read_points(CASES / "garbled.csv")

    def test_foreign_row(self):
        with self.assertRaisesRegex(TableError, "clip_overrange_8db_current"):
            thd_level.read_points(CASES / "foreign_row.csv")

    def test_row_run_at_another_point(self):
        with self.assertRaisesRegex(TableError, "ran at"):
            thd_level.read_points(CASES / "wrong_point.csv")

    def test_row_twice(self):
        with self.assertRaisesRegex(TableError, "twice"):
            thd_level.read_points(CASES / "twice.csv")


if __name__ == "__main__":
    unittest.main()
