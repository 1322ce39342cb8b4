"""Input parsing and output of doc/plots.py on the cases in tests/cases/plots."""
import pathlib
import struct
import subprocess
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "plots"
sys.path.insert(0, str(ROOT / "doc"))

import plots  # noqa: E402
from datasheet_table import DatasheetError, read_values  # noqa: E402
from plots import PlotError  # noqa: E402


def png_size(path):
    data = path.read_bytes()
    if data[:8] != b"\x89PNG\r\n\x1a\n":
        raise AssertionError(f"{path} is not a PNG")
    return struct.unpack(">II", data[16:24])


def draw(*arguments):
    return subprocess.run(
        [sys.executable, "doc/plots.py", *arguments, "--run", "test case"],
        cwd=ROOT, capture_output=True, text=True, timeout=120, check=False,
    )


class LoopGain(unittest.TestCase):

    def test_single_pole_at_its_pole(self):
        frequency, gain_db, phase_deg = plots.read_loop_gain(
            CASES / "loop" / "tt" / "loop_differential.txt", ["tdm_db", "tdm_ph"])
        self.assertEqual(len(frequency), 5)
        self.assertAlmostEqual(frequency[3], 1e6)
        self.assertAlmostEqual(gain_db[3], 36.99, places=2)
        self.assertAlmostEqual(phase_deg[3], -45.0, places=3)

    def test_common_mode_columns(self):
        frequency, gain_db, phase_deg = plots.read_loop_gain(
            CASES / "loop" / "ss_cold" / "loop_common_mode.txt", ["tcm_db1", "tcm_ph1"])
        self.assertAlmostEqual(frequency[2], 1e5)
        self.assertAlmostEqual(gain_db[2], 30.97, places=2)
        self.assertAlmostEqual(phase_deg[2], -45.0, places=3)

    def test_wrong_columns_fail(self):
        with self.assertRaises(PlotError):
            plots.read_loop_gain(CASES / "loop" / "tt" / "loop_common_mode.txt", ["tdm_db", "tdm_ph"])

    def test_garbled_fails(self):
        with self.assertRaisesRegex(PlotError, "loop_differential.txt:3"):
            plots.read_loop_gain(CASES / "loop" / "garbled" / "loop_differential.txt", ["tdm_db", "tdm_ph"])

    def test_missing_corner_fails(self):
        run = draw("loop-gain", "--folder", str(CASES / "loop"), "--corners", "tt,ff_hot",
                   "--output", "/nonexistent/loop_gain.png")
        self.assertNotEqual(run.returncode, 0)
        self.assertIn("no such file", run.stderr)


class CommonMode(unittest.TestCase):

    def test_samples_by_row(self):
        standard = plots.common_mode_samples(read_values(CASES / "values.csv"), ["offset_common_mode"])
        self.assertEqual(standard, {"offset_common_mode": [0.26, -0.27, 0.1]})

        light_values = read_values(CASES / "light_load.csv")
        rows = plots.light_load_rows(light_values)
        self.assertEqual(rows, ["common_mode_20k", "common_mode_1meg"])
        light = plots.common_mode_samples(light_values, rows)
        self.assertEqual(min(light["common_mode_1meg"]), -2.5)
        self.assertEqual(max(light["common_mode_20k"]), 0.2)

    def test_row_in_another_unit_fails(self):
        with self.assertRaises(PlotError):
            plots.common_mode_samples(read_values(CASES / "values.csv"), ["clip_current"])

    def test_absent_row_fails(self):
        with self.assertRaises(PlotError):
            plots.common_mode_samples(read_values(CASES / "light_load.csv"), ["offset_common_mode"])

    def test_garbled_fails(self):
        with self.assertRaises(DatasheetError):
            read_values(CASES / "light_load_garbled.csv")


class ThdLevel(unittest.TestCase):

    def test_sorted_by_level(self):
        curves = plots.read_thd_level(CASES / "thd_level.csv")
        self.assertEqual(list(curves), ["tt", "ss_cold"])
        level, thd = curves["tt"]
        self.assertEqual(list(level), [-40, -20, 0, 3])
        self.assertEqual(list(thd), [-90, -100, -110, -60])

    def test_garbled_fails(self):
        with self.assertRaisesRegex(PlotError, "thd_level_garbled.csv:3"):
            plots.read_thd_level(CASES / "thd_level_garbled.csv")

    def test_missing_fails(self):
        with self.assertRaisesRegex(PlotError, "no such file"):
            plots.read_thd_level(CASES / "absent.csv")


class ThdChoice(unittest.TestCase):

    CORNERS = ["tt", "ss_cold", "ff_hot"]

    def choice(self, plot, agreement, corners=None):
        model = CASES / ("thd_model_level.csv" if plot == "thd-level" else "thd_model_frequency.csv")
        return plots.thd_choice(plot, model, CASES / "thd_transistors.csv", CASES / agreement,
                                corners or self.CORNERS)

    def sources(self, chosen):
        return [chosen[corner][0] for corner in self.CORNERS]

    def test_level_met_then_missed(self):
        chosen = self.choice("thd-level", "thd_agreement_a.csv")
        self.assertEqual(self.sources(chosen), ["model", "transistors", "model"])
        _source, level, thd = chosen["tt"]
        self.assertEqual(list(level), [-40, -20, 0, 3])
        self.assertEqual(list(thd), [-150, -140, -120, -110])
        _source, level, thd = chosen["ss_cold"]
        self.assertEqual(list(level), [-20, -6, 0, 3])
        self.assertEqual(list(thd), [-115, -108, -100, -90])

    def test_level_missed_then_met(self):
        chosen = self.choice("thd-level", "thd_agreement_b.csv")
        self.assertEqual(self.sources(chosen), ["transistors", "model", "transistors"])
        self.assertEqual(list(chosen["tt"][2]), [-125, -118, -110, -100])
        self.assertEqual(list(chosen["ss_cold"][2]), [-145, -135, -115, -105])

    def test_frequency_needs_both_rows(self):
        chosen = self.choice("thd-frequency", "thd_agreement_a.csv")
        self.assertEqual(self.sources(chosen), ["model", "transistors", "transistors"])
        _source, frequency, thd = chosen["tt"]
        self.assertEqual(list(frequency), [20, 1000, 20000])
        self.assertEqual(list(thd), [-125, -120, -100])
        _source, frequency, thd = chosen["ff_hot"]
        self.assertEqual(list(frequency), [1000, 5000, 10000, 20000])
        self.assertEqual(list(thd), [-105, -91, -85, -75])

    def test_frequency_missed_then_met(self):
        chosen = self.choice("thd-frequency", "thd_agreement_b.csv")
        self.assertEqual(self.sources(chosen), ["transistors", "model", "transistors"])
        self.assertEqual(list(chosen["tt"][2]), [-110, -96, -90, -80])
        self.assertEqual(list(chosen["ss_cold"][2]), [-120, -115, -95])

    def test_missing_agreement_row_fails(self):
        self.assertEqual(self.sources(self.choice("thd-level", "thd_agreement_missing.csv")), ["model"] * 3)
        with self.assertRaisesRegex(PlotError, "model_thd_agreement_20k has no value at ff_hot"):
            self.choice("thd-frequency", "thd_agreement_missing.csv")

    def test_corner_without_agreement_rows_fails(self):
        with self.assertRaisesRegex(PlotError, "no value at ss_cold_high"):
            self.choice("thd-level", "thd_agreement_a.csv", ["tt", "ss_cold_high"])

    def test_transistor_point_missing_fails(self):
        with self.assertRaisesRegex(PlotError, "ss_cold at \\+0 dB at 20000 Hz"):
            plots.thd_choice("thd-frequency", CASES / "thd_model_frequency.csv", CASES / "thd_transistors_short.csv",
                             CASES / "thd_agreement_a.csv", self.CORNERS)

    def test_model_corner_missing_fails(self):
        with self.assertRaisesRegex(PlotError, "no curve at ff_hot"):
            plots.thd_choice("thd-level", CASES / "thd_level.csv", CASES / "thd_transistors.csv",
                             CASES / "thd_agreement_a.csv", self.CORNERS)

    def test_garbled_transistors_fail(self):
        with self.assertRaisesRegex(PlotError, "thd_transistors_garbled.csv:6"):
            plots.read_thd_transistors(CASES / "thd_transistors_garbled.csv")

    def test_garbled_model_fails_even_where_unused(self):
        with self.assertRaisesRegex(PlotError, "thd_level_garbled.csv:3"):
            plots.thd_choice("thd-level", CASES / "thd_level_garbled.csv", CASES / "thd_transistors.csv",
                             CASES / "thd_agreement_b.csv", ["tt", "ff_hot"])


class ClipWave(unittest.TestCase):

    def test_peak_inside_the_window(self):
        time, current = plots.read_clip_wave(CASES / "clip_wave_transistor.txt")
        self.assertEqual(len(time), 301)
        time_ms, current_ua = plots.clip_window(time, current, 1e-3, 3e-3)
        self.assertAlmostEqual(time_ms[0], 1.0)
        self.assertAlmostEqual(time_ms[-1], 3.0)
        self.assertAlmostEqual(current_ua.max(), 150.0, delta=0.01)
        self.assertGreaterEqual(current_ua.min(), 0.0)

    def test_model_without_header(self):
        time, current = plots.read_clip_wave(CASES / "clip_wave_model.txt")
        _time_ms, current_ua = plots.clip_window(time, current, 1e-3, 3e-3)
        self.assertAlmostEqual(current_ua.max(), 120.0, delta=0.01)

    def test_spike_outside_the_window_is_left_out(self):
        time, current = plots.read_clip_wave(CASES / "clip_wave_transistor.txt")
        _time_ms, current_ua = plots.clip_window(time, current, 0.4e-3, 3e-3)
        self.assertAlmostEqual(current_ua.max(), 400.0, delta=0.01)

    def test_short_record_fails(self):
        time, current = plots.read_clip_wave(CASES / "clip_wave_short.txt")
        with self.assertRaises(PlotError):
            plots.clip_window(time, current, 1e-3, 3e-3)

    def test_garbled_fails(self):
        with self.assertRaisesRegex(PlotError, "clip_wave_garbled.txt:3"):
            plots.read_clip_wave(CASES / "clip_wave_garbled.txt")


class Pictures(unittest.TestCase):

    def check(self, name, *arguments):
        with tempfile.TemporaryDirectory() as folder:
            output = pathlib.Path(folder) / name
            run = draw(*arguments, "--output", str(output))
            self.assertEqual(run.returncode, 0, run.stderr)
            self.assertEqual(png_size(output), (600, 400))
            self.assertLess(output.stat().st_size, 60_000)

    def test_loop_gain(self):
        self.check("loop_gain.png", "loop-gain", "--folder", str(CASES / "loop"), "--corners", "tt,ss_cold")

    def test_common_mode(self):
        self.check("common_mode_mismatch.png", "common-mode", "--values", str(CASES / "values.csv"),
                   "--light-values", str(CASES / "light_load.csv"), "--light-run", "light test case")

    def thd_arguments(self, agreement):
        return ["--transistors", str(CASES / "thd_transistors.csv"), "--values", str(CASES / agreement),
                "--corners", "tt,ss_cold,ff_hot", "--transistor-run", "transistor test case",
                "--agreement-run", "agreement test case"]

    def test_thd_level(self):
        self.check("thd_level.png", "thd-level", "--input", str(CASES / "thd_model_level.csv"),
                   *self.thd_arguments("thd_agreement_a.csv"))

    def test_thd_frequency(self):
        self.check("thd_frequency.png", "thd-frequency", "--input", str(CASES / "thd_model_frequency.csv"),
                   *self.thd_arguments("thd_agreement_b.csv"))

    def test_thd_missing_agreement_row_fails(self):
        run = draw("thd-frequency", "--input", str(CASES / "thd_model_frequency.csv"),
                   *self.thd_arguments("thd_agreement_missing.csv"), "--output", "/nonexistent/thd.png")
        self.assertNotEqual(run.returncode, 0)
        self.assertIn("plots: row model_thd_agreement_20k has no value at ff_hot", run.stderr)

    def test_clip_waveform(self):
        self.check("clip_waveform.png", "clip-waveform", "--transistor", str(CASES / "clip_wave_transistor.txt"),
                   "--model", str(CASES / "clip_wave_model.txt"))

    def test_garbled_input_fails(self):
        run = draw("thd-level", "--input", str(CASES / "thd_level_garbled.csv"),
                   *self.thd_arguments("thd_agreement_a.csv"), "--output", "/nonexistent/thd.png")
        self.assertNotEqual(run.returncode, 0)
        self.assertIn("plots:", run.stderr)


if __name__ == "__main__":
    unittest.main()
