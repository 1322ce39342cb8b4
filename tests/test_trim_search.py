"""Unit tests of the trim search bench's readings (bench/trim_search.py)."""

import importlib.util
import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "bench" / "trim_search.py"

spec = importlib.util.spec_from_file_location("trim_search", SCRIPT)
trim_search = importlib.util.module_from_spec(spec)
spec.loader.exec_module(trim_search)
Error = trim_search.SimulationError

HIGH = 1.8


def pins(bits):
    return [HIGH if bit == "1" else 0.0 for bit in bits]


class Code(unittest.TestCase):

    def test_known_codes(self):
        # two's complement, TRIM5 first
        self.assertEqual(trim_search.code_from_pins(pins("000000"), HIGH), 0)
        self.assertEqual(trim_search.code_from_pins(pins("000001"), HIGH), 1)
        self.assertEqual(trim_search.code_from_pins(pins("000010"), HIGH), 2)
        self.assertEqual(trim_search.code_from_pins(pins("111111"), HIGH), -1)
        self.assertEqual(trim_search.code_from_pins(pins("100000"), HIGH), -32)
        self.assertEqual(trim_search.code_from_pins(pins("011111"), HIGH), 31)
        self.assertEqual(trim_search.code_from_pins(pins("110110"), HIGH), -10)

    def test_levels_at_a_lower_supply(self):
        self.assertEqual(trim_search.code_from_pins([1.55, 0.05, 0, 0, 0, 1.5], 1.62), -31)

    def test_round_trip(self):
        for code in range(-32, 32):
            bits = "".join(str(bit) for bit in trim_search.pin_levels(code))
            self.assertEqual(trim_search.code_from_pins(pins(bits), HIGH), code)

    def test_code_out_of_range_fails(self):
        for code in (-33, 32):
            with self.assertRaises(Error):
                trim_search.pin_levels(code)

    def test_pin_between_levels_fails(self):
        with self.assertRaises(Error):
            trim_search.code_from_pins([0, 0, 0.9, 0, 0, 0], HIGH)

    def test_missing_or_garbled_pins_fail(self):
        with self.assertRaises(Error):
            trim_search.code_from_pins(pins("00000"), HIGH)
        with self.assertRaises(Error):
            trim_search.code_from_pins([0, 0, float("nan"), 0, 0, 0], HIGH)


class Worst(unittest.TestCase):

    def test_largest_magnitude_with_its_sign(self):
        self.assertEqual(trim_search.worst([0.1, -0.3, 0.2]), -0.3)
        self.assertEqual(trim_search.worst([-0.3, 0.1, 0.2]), -0.3)
        self.assertEqual(trim_search.worst([0.05, 0.4]), 0.4)
        self.assertEqual(trim_search.worst([0.4, 0.05]), 0.4)

    def test_empty_or_garbled_fails(self):
        with self.assertRaises(Error):
            trim_search.worst([])
        with self.assertRaises(Error):
            trim_search.worst([0.1, float("nan")])


class Names(unittest.TestCase):

    def test_temperature_suffixes(self):
        self.assertEqual(trim_search.temperature_name(-40), "m40")
        self.assertEqual(trim_search.temperature_name(27), "27")
        self.assertEqual(trim_search.temperature_name(85), "85")


class Deck(unittest.TestCase):

    def test_search_and_read_decks(self):
        search = trim_search.deck("h.spice", "n.spice", 1.8, "search", "light", "100p", 1e6, 27)
        self.assertIn("rloadp OUTP AGND 1meg", search)
        self.assertIn("vstart start_a 0 pwl(0 0 2e-05 0 2.001e-05 1.8)", search)
        self.assertIn("vload load_a 0 0\n", search)
        self.assertIn("option temp=27", search)
        self.assertIn("t_done", search)
        read = trim_search.deck("h.spice", "n.spice", 1.8, "read", "standard", "1n", 5e5, -40, code=-3)
        self.assertIn("rloadp OUTP AGND 20k", read)
        self.assertIn("cloadp OUTP AGND 1n", read)
        self.assertIn("vstart start_a 0 pwl(0 0 2e-05 0 2.001e-05 0)", read)
        self.assertIn("option temp=-40", read)
        self.assertNotIn("t_done", read)
        # -3 is 111101
        for bit, level in zip(range(5, -1, -1), ("1.8", "1.8", "1.8", "1.8", "0", "1.8")):
            self.assertIn(f"vcode{bit} code_a{bit} 0 {level}\n", read)

    def test_search_lasts_seven_trials(self):
        search = trim_search.deck("h", "n", 1.8, "search", "light", "100p", 1e6, 27)
        stop = 20e-6 + 7 * 256e-6 + 0.2e-3 + 2e-6
        self.assertIn(f"tran 1u {stop:.9g} 0 4e-07", search)
        # the search's clock runs to the end
        self.assertIn(f"vrun run_a 0 pwl(0 1.8 {stop:.9g} 1.8 ", search)
        slow = trim_search.deck("h", "n", 1.8, "search", "light", "100p", 5e5, 27)
        self.assertIn(f"tran 1u {20e-6 + 7 * 512e-6 + 0.2e-3 + 2e-6:.9g} 0 8e-07", slow)

    def test_read_waits_for_the_settling_phase(self):
        read = trim_search.deck("h", "n", 1.8, "read", "standard", "100p", 1e6, 85, code=4)
        self.assertIn(f"tran 1u {20e-6 + 2 * 256e-6 + 0.4e-3 + 2e-6:.9g} 0 5e-06", read)
        light = trim_search.deck("h", "n", 1.8, "read", "light", "100p", 1e6, 85, code=4)
        self.assertIn(f"tran 1u {20e-6 + 2 * 256e-6 + 3e-3 + 2e-6:.9g} 0 5e-06", light)

    def test_read_clock_stops_after_the_settling_phase(self):
        # 512 clocks of 1 us after load at 20 us, and 10 us to spare; at 500 kHz twice as long
        read = trim_search.deck("h", "n", 1.8, "read", "light", "100p", 1e6, 27, code=4)
        self.assertIn(f"vrun run_a 0 pwl(0 1.8 {20e-6 + 512e-6 + 10e-6:.9g} 1.8 ", read)
        slow = trim_search.deck("h", "n", 1.8, "read", "light", "100p", 5e5, 27, code=4)
        self.assertIn(f"vrun run_a 0 pwl(0 1.8 {20e-6 + 1024e-6 + 10e-6:.9g} 1.8 ", slow)
        self.assertIn("aclkgate [d_osc_out d_run] d_clk clock_gate", read)


class Reversal(unittest.TestCase):

    def test_less_than_the_limit_is_tolerated(self):
        # 0.34 us ahead, a notice of sample 26 of a 30-sample run at 1 MHz
        line = "Error: time reversal (0.0013005->0.001300163579) in Icarus Shim VPI!"
        self.assertTrue(trim_search.reversal_tolerated(line, 0.5e-6))
        self.assertTrue(trim_search.reversal_tolerated(line + "\n", 0.5e-6))

    def test_the_limit_or_more_fails(self):
        # 0.75 us, from sample 19 of the same run with steps of up to 1 us, fails against
        # half a clock at 1 MHz and passes against half a clock at 500 kHz
        line = "Error: time reversal (0.0018125->0.00181175) in Icarus Shim VPI!"
        with self.assertRaises(Error):
            trim_search.reversal_tolerated(line, 0.5e-6)
        self.assertTrue(trim_search.reversal_tolerated(line, 1e-6))
        # 3.8 us in a read, against its longest step of 5 us
        self.assertTrue(trim_search.reversal_tolerated(
            "Error: time reversal (0.000532501->0.0005287113729) in Icarus Shim VPI!", 5e-6))

    def test_steps_hold_at_most_one_edge_in_a_search(self):
        for clock_hz in (1e6, 5e5):
            self.assertLess(trim_search.max_step("search", clock_hz), 0.5 / clock_hz)
        self.assertEqual(trim_search.max_step("read", 1e6), 5e-6)

    def test_times_in_the_wrong_order_fail(self):
        # Icarus behind ngspice is no reversal that the shim prints
        with self.assertRaises(Error):
            trim_search.reversal_tolerated("Error: time reversal (0.001811->0.0018125) in Icarus Shim VPI!", 1e-6)

    def test_garbled_times_fail(self):
        for line in ("Error: time reversal (0.00181x->0.0018) in Icarus Shim VPI!",
                     "Error: time reversal (nan->0.0018) in Icarus Shim VPI!",
                     "Error: time reversal (->0.0018) in Icarus Shim VPI!"):
            with self.assertRaises(Error, msg=line):
                trim_search.reversal_tolerated(line, 1e-6)

    def test_other_errors_are_not_tolerated(self):
        self.assertFalse(trim_search.reversal_tolerated("Error: no such vector trim5", 1e-6))
        self.assertFalse(trim_search.reversal_tolerated("Error: time reversal in something else", 1e-6))


class RunDeck(unittest.TestCase):
    """A deck that prints the shim's notice passes only with the notice tolerated."""

    DECK = """* notice
r1 a 0 1k
v1 a 0 1
.control
op
echo "Error: time reversal (2e-06->1.5e-06) in Icarus Shim VPI!"
echo "value = 1"
.endc
.end
"""

    def test_tolerated_notice(self):
        with tempfile.TemporaryDirectory() as folder:
            seen = []

            def tolerated(line):
                seen.append(line)
                return trim_search.reversal_tolerated(line, 1e-6)

            values, _ = trim_search.run_deck(Path(folder), "notice", self.DECK, tolerated=tolerated)
            self.assertEqual(values["value"], 1.0)
            self.assertEqual(len(seen), 1)

    def test_notice_fails_without_tolerance(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(Error):
                trim_search.run_deck(Path(folder), "notice", self.DECK)
            with self.assertRaises(Error):
                trim_search.run_deck(Path(folder), "notice", self.DECK,
                                     tolerated=lambda line: trim_search.reversal_tolerated(line, 0.4e-6))


class SearchTime(unittest.TestCase):

    def test_search_time_within_the_clock_after_its_trials(self):
        # 7 x 256 clocks and the first edge half a clock after start, at 1 MHz and 500 kHz
        trim_search.check_search_time(1792.5e-6 + 2e-9, 1e6)
        trim_search.check_search_time(3585e-6 + 2e-9, 5e5)

    def test_a_clock_counted_twice_or_lost_fails(self):
        for seconds in (1791.5e-6, 1793.5e-6, 1792e-6, 896.25e-6, float("nan")):
            with self.assertRaises(Error, msg=seconds):
                trim_search.check_search_time(seconds, 1e6)


class Command(unittest.TestCase):

    def test_fails_outside_signoff(self):
        environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
        with tempfile.TemporaryDirectory() as folder:
            run = subprocess.run([sys.executable, str(SCRIPT)], cwd=folder, env=environment,
                                 capture_output=True, text=True, check=False)
        self.assertNotEqual(run.returncode, 0)
        self.assertNotIn(" = ", run.stdout)


if __name__ == "__main__":
    unittest.main()
