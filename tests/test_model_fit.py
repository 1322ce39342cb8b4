"""Known answers for model/fit.py and the pure parts of model/bench.py."""
import math
import pathlib
import sys
import tempfile
import unittest
from unittest import mock

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import bench as model_bench  # noqa: E402
import fit as model_fit  # noqa: E402
from fit import FitError  # noqa: E402


class Close(unittest.TestCase):

    def assert_close(self, actual, expected, relative):
        self.assertLessEqual(abs(actual - expected), relative * abs(expected),
                             f"{actual:g} is not within {100 * relative:g} % of {expected:g}")


class Crossing(Close):

    def test_interpolates_between_samples(self):
        self.assertAlmostEqual(model_fit.crossing([0, 1, 2, 3], [0, 1, 3, 7], 2.0), 1.5)

    def test_level_on_a_sample(self):
        self.assertEqual(model_fit.crossing([0, 1, 2, 3], [-2, -1, 0, 1], 0.0), 2.0)
        self.assertEqual(model_fit.crossing([0, 1, 2], [-2, -1, 0], 0.0), 2.0)

    def test_first_edge_wins(self):
        # slow rise then fast fall, so the two edges cross at different fractions
        self.assertAlmostEqual(model_fit.crossing([0, 1, 2, 3, 4, 5], [0, 0, 4, 4, 4, 0], 1.0), 1.25)
        self.assertAlmostEqual(model_fit.crossing([0, 1, 2, 3, 4, 5], [4, 4, 0, 0, 0, 4], 1.0), 1.75)

    def test_falling_x(self):
        self.assertAlmostEqual(model_fit.crossing([3, 2, 1, 0], [9, 4, 1, 0], 2.0), 4 / 3)

    def test_bad_input(self):
        cases = {
            "one point": ([0.0], [1.0]),
            "lengths differ": ([0, 1, 2], [0, 1]),
            "never reaches": ([0, 1, 2], [0, 1, 1.5]),
            "all NaN": ([0, 1, 2], [math.nan] * 3),
        }
        for name, (x, y) in cases.items():
            with self.subTest(name), self.assertRaises(FitError):
                model_fit.crossing(x, y, 2.0)


class SlopeAt(Close):

    x = np.linspace(0, 1, 11)

    def test_chord_of_a_parabola(self):
        # a parabola's chord slope is its derivative at the chord's middle
        self.assertAlmostEqual(model_fit.slope_at(self.x, 3 * self.x ** 2, 0.55), 3.3)

    def test_falling_line(self):
        self.assertAlmostEqual(model_fit.slope_at(self.x, 1 - 2 * self.x, 0.31), -2.0)

    def test_outside_the_range(self):
        self.assertAlmostEqual(model_fit.slope_at(self.x, 3 * self.x ** 2, -5.0), 0.3)
        self.assertAlmostEqual(model_fit.slope_at(self.x, 3 * self.x ** 2, 5.0), 5.7)

    def test_one_point(self):
        with self.assertRaises(FitError):
            model_fit.slope_at([1.0], [2.0], 1.0)

    def test_falling_x(self):
        with self.assertRaises(FitError):
            model_fit.slope_at([3.0, 2.0, 1.0, 0.0], [9.0, 4.0, 1.0, 0.0], 1.5)


class TanhPair(Close):

    vid = np.linspace(-0.3, 0.3, 601)

    def pair(self, vos, i1max=10e-6, vlin=0.06):
        return 2 * i1max * np.tanh((self.vid - vos) / vlin)

    def test_positive_offset(self):
        i1max, vlin, vos = model_fit.fit_tanh_pair(self.vid, self.pair(3e-3))
        self.assert_close(i1max, 10e-6, 0.01)
        self.assert_close(vlin, 0.06, 0.01)
        self.assert_close(vos, 3e-3, 0.01)

    def test_negative_offset(self):
        i1max, vlin, vos = model_fit.fit_tanh_pair(self.vid, self.pair(-3e-3))
        self.assert_close(i1max, 10e-6, 0.01)
        self.assert_close(vlin, 0.06, 0.01)
        self.assert_close(vos, -3e-3, 0.01)

    def test_unequal_saturation(self):
        # levels of +20.5 and -19.5 uA with the balance still at vos; the midpoint of
        # the levels would sit 1.5 mV off it
        x = (self.vid - 3e-3) / 0.06
        difference = 20e-6 * np.tanh(x) + 0.5e-6 * np.tanh(x) ** 2
        i1max, vlin, vos = model_fit.fit_tanh_pair(self.vid, difference)
        self.assert_close(vos, 3e-3, 0.01)
        self.assert_close(vlin, 0.06, 0.01)
        self.assert_close(i1max, 10e-6, 0.01)

    def test_bad_input(self):
        difference = self.pair(3e-3)
        garbled = difference.copy()
        garbled[300] = math.nan
        cases = {
            "falling vid": (self.vid[::-1], difference),
            "repeated vid": (np.concatenate([self.vid[:10], self.vid[9:]]),
                             np.concatenate([difference[:10], difference[9:]])),
            "no sign change": (self.vid, difference + 1e-3),
            "falling transfer": (self.vid, -difference),
            "one point": (self.vid[:1], difference[:1]),
            "NaN": (self.vid, garbled),
        }
        for name, (vid, values) in cases.items():
            with self.subTest(name), self.assertRaises(FitError):
                model_fit.fit_tanh_pair(vid, values)


class Softplus(Close):

    def test_known_values(self):
        values = model_fit.softplus([-50.0, 0.0, 1.0, 100.0, 1000.0])
        self.assertAlmostEqual(values[0] / math.exp(-50.0), 1.0)
        self.assertAlmostEqual(values[1], math.log(2))
        self.assertAlmostEqual(values[2], math.log(1 + math.e))
        self.assertEqual(values[3], 100.0)
        self.assertEqual(values[4], 1000.0)

    def test_mirror(self):
        z = np.linspace(-40, 40, 81)
        differences = model_fit.softplus(z) - model_fit.softplus(-z)
        self.assertLess(np.max(np.abs(differences - z)), 1e-9)

    def test_not_a_number(self):
        with self.assertRaises(ValueError):
            model_fit.softplus("high")


class DeviceCurrent(Close):

    law = (30e-6, 0.6, 0.1, 1.6, 0.0, 1)

    def test_at_threshold(self):
        self.assert_close(float(model_fit.device_current(0.6, self.law)), 30e-6 * math.log(2) ** 1.6, 1e-9)

    def test_strong_and_weak_drive(self):
        self.assert_close(float(model_fit.device_current(2.6, self.law)), 30e-6 * 20 ** 1.6, 1e-6)
        self.assert_close(float(model_fit.device_current(0.0, self.law)), 30e-6 * math.exp(-6 * 1.6), 0.01)

    def test_floor_adds(self):
        law = self.law[:4] + (1e-6, 1)
        self.assert_close(float(model_fit.device_current(0.6, law)), 30e-6 * math.log(2) ** 1.6 + 1e-6, 1e-9)

    def test_negative_sign_mirrors(self):
        mirrored = self.law[:5] + (-1,)
        for step in (-0.3, 0.05, 0.4):
            with self.subTest(step=step):
                self.assert_close(float(model_fit.device_current(0.6 - step, mirrored)),
                                  float(model_fit.device_current(0.6 + step, self.law)), 1e-12)

    def test_short_law(self):
        with self.assertRaises(ValueError):
            model_fit.device_current(0.6, self.law[:5])


class FitDevice(Close):

    v = np.linspace(0.2, 1.6, 71)
    # the grids fit_device searches for this v
    thresholds = np.linspace(v.min() - 0.6, v.max() + 0.3, 181)
    knees = np.geomspace(0.02, 0.6, 40)

    def assert_reproduced(self, sign, threshold, knee, power, floor):
        law = (30e-6, threshold, knee, power, floor, sign)
        current = model_fit.device_current(self.v, law)
        fitted, error = model_fit.fit_device(self.v, current, sign, floor)
        self.assertEqual(fitted[4:], (floor, sign))
        self.assertLess(error, 0.01)
        share = model_fit.device_current(self.v, fitted) / current - 1
        self.assertLess(np.max(np.abs(share)), 0.02)

    def test_nmos(self):
        self.assert_reproduced(1, self.thresholds[80], self.knees[22], 1.6, 0.0)

    def test_pmos(self):
        self.assert_reproduced(-1, self.thresholds[110], self.knees[18], 1.4, 0.0)

    def test_nmos_with_floor(self):
        self.assert_reproduced(1, self.thresholds[80], self.knees[22], 1.6, 2e-7)

    def test_pmos_with_floor(self):
        self.assert_reproduced(-1, self.thresholds[110], self.knees[18], 1.4, 5e-7)

    def test_wrong_sign_shows_in_the_error(self):
        current = model_fit.device_current(self.v, (30e-6, self.thresholds[80], self.knees[22], 1.6, 0.0, 1))
        _, error = model_fit.fit_device(self.v, current, -1)
        self.assertGreater(error, 1.0)

    def test_bad_input(self):
        current = model_fit.device_current(self.v, (30e-6, self.thresholds[80], self.knees[22], 1.6, 0.0, 1))
        garbled = current.copy()
        garbled[30] = math.nan
        cases = {
            "nine points": (self.v[:9], current[:9], 0.0),
            "lengths differ": (self.v, current[:-1], 0.0),
            "negative currents": (self.v, -current, 0.0),
            "below the floor": (self.v, current, float(current[5])),
            "NaN": (self.v, garbled, 0.0),
        }
        for name, (v, values, floor) in cases.items():
            with self.subTest(name), self.assertRaises(FitError):
                model_fit.fit_device(v, values, 1, floor)


class TriodeConductance(Close):

    def test_tanh_triode(self):
        # I = Isat tanh(V / vsat) with Isat / vsat = 1 mS and 0.25 mS
        saturated = np.array([100e-6, 25e-6])
        triode = saturated * np.tanh(0.01 / 0.1)
        conductance = model_fit.triode_conductance(0.01, triode, saturated)
        self.assert_close(conductance[0], 1e-3, 1e-9)
        self.assert_close(conductance[1], 0.25e-3, 1e-9)

    def test_deep_triode_is_the_linear_slope(self):
        conductance = model_fit.triode_conductance(1e-4, [1e-7], [1e-3])
        self.assert_close(float(conductance[0]), 1e-3, 1e-6)

    def test_bad_input(self):
        cases = {
            "currents swapped": (0.01, [100e-6], [50e-6]),
            "equal currents": (0.01, [50e-6], [50e-6]),
            "negative triode current": (0.01, [-5e-6], [50e-6]),
            "no drain voltage": (0.0, [5e-6], [50e-6]),
            "lengths differ": (0.01, [5e-6, 6e-6], [50e-6]),
            "NaN": (0.01, [math.nan], [50e-6]),
        }
        for name, arguments in cases.items():
            with self.subTest(name), self.assertRaises(FitError):
                model_fit.triode_conductance(*arguments)


class RailSpan(unittest.TestCase):

    current = [9.0, 7.0, 5.0, 1.0, 0.5, 2.0, 6.0, 8.0]

    def test_from_the_start(self):
        span = model_fit.rail_span(self.current, 5.0, at_end=False)
        self.assertEqual(span.tolist(), [True, True, True, False, False, False, False, False])

    def test_from_the_end(self):
        span = model_fit.rail_span(self.current, 5.0, at_end=True)
        self.assertEqual(span.tolist(), [False, False, False, False, False, False, True, True])

    def test_whole_sweep_and_none(self):
        self.assertTrue(model_fit.rail_span(self.current, 0.1, at_end=True).all())
        self.assertFalse(model_fit.rail_span(self.current, 10.0, at_end=False).any())

    def test_bad_input(self):
        for name, current in {"empty": [], "NaN": [1.0, math.nan, 2.0]}.items():
            with self.subTest(name), self.assertRaises(FitError):
                model_fit.rail_span(current, 1.0, at_end=False)


class GateShift(Close):

    gate = np.linspace(0.8, 1.6, 401)
    levels = np.geomspace(1e-6, 100e-6, 5)

    @staticmethod
    def nmos(gate, shift=0.0):
        return 1e-6 * np.exp((gate + shift - 1.0) / 0.05)

    def test_rising_curve(self):
        # the shifted curve carries each current 20 mV lower on the gate
        shift = model_fit.gate_shift(self.gate, self.nmos(self.gate), self.nmos(self.gate, 0.02), self.levels)
        self.assert_close(shift, -0.02, 0.01)

    def test_falling_curve_and_swapped_order(self):
        reference = self.nmos(2.4 - self.gate)
        shifted = self.nmos(2.4 - self.gate, 0.02)
        self.assert_close(model_fit.gate_shift(self.gate, reference, shifted, self.levels), 0.02, 0.01)
        self.assert_close(model_fit.gate_shift(self.gate, shifted, reference, self.levels), -0.02, 0.01)

    def test_bad_input(self):
        with self.assertRaises(FitError):
            model_fit.gate_shift(self.gate, self.nmos(self.gate), self.nmos(self.gate, 0.02), [])
        with self.assertRaises(FitError):
            model_fit.gate_shift(self.gate, self.nmos(self.gate), self.nmos(self.gate, 0.02), [1.0])


class SoftplusBand(Close):

    v_drive = np.linspace(0.0, 3.0, 601)

    def current(self, resistance=30e3, v_t=1.25, knee=0.18, i_max=120e-6):
        linear = knee / resistance * np.log1p(np.exp((self.v_drive - v_t) / knee))
        return np.minimum(linear, i_max)

    def test_known_law(self):
        # the band covers the knee and stops well short of the saturated current
        resistance, v_t, knee = model_fit.fit_softplus_band(self.v_drive, self.current(), 1.2, 2.4)
        self.assert_close(resistance, 30e3, 0.02)
        self.assertLess(abs(v_t - 1.25), 0.01)
        self.assert_close(knee, 0.18, 0.1)

    def test_saturated_points_left_out(self):
        # a band reaching into the saturated current still gives the linear law
        resistance, v_t, _ = model_fit.fit_softplus_band(self.v_drive, self.current(i_max=40e-6), 1.2, 3.0)
        self.assert_close(resistance, 30e3, 0.02)
        self.assertLess(abs(v_t - 1.25), 0.01)

    def test_tail_limited_uses_the_rising_part(self):
        # saturated at 20 uA below the band: the law still follows the rising part
        current = self.current(i_max=20e-6)
        resistance, v_t, _ = model_fit.fit_softplus_band(self.v_drive, current, 2.0, 2.9)
        self.assert_close(resistance, 30e3, 0.05)
        self.assertLess(abs(v_t - 1.25), 0.03)

    def test_halved_resistance(self):
        resistance, _, _ = model_fit.fit_softplus_band(self.v_drive, self.current(resistance=15e3), 1.2, 2.4)
        self.assert_close(resistance, 15e3, 0.02)

    def test_bad_input(self):
        garbled = self.current()
        garbled[300] = math.nan
        cases = {
            "band too narrow": (self.v_drive, self.current(), 1.5, 1.51),
            "falling": (self.v_drive, self.current()[::-1], 1.2, 2.4),
            "flat": (self.v_drive, np.full_like(self.v_drive, 30e-6), 1.2, 2.4),
            "zero": (self.v_drive, np.zeros_like(self.v_drive), 1.2, 2.4),
            "NaN": (self.v_drive, garbled, 1.2, 2.4),
            "lengths differ": (self.v_drive[:-1], self.current(), 1.2, 2.4),
        }
        for name, (v_drive, current, low, high) in cases.items():
            with self.subTest(name), self.assertRaises(FitError):
                model_fit.fit_softplus_band(v_drive, current, low, high)


class DividerCaps(Close):

    frequencies = np.linspace(0.5e6, 2e6, 7)

    def transfer(self, c_top, c_node, r_top=200e3, r_bottom=50e3):
        omega = 2 * np.pi * self.frequencies
        top = 2 * (1 / r_top + 1j * omega * c_top)
        bottom = 1 / r_bottom + 1j * omega * c_node
        return top / (top + bottom)

    def test_two_tops_and_a_node(self):
        c_top, c_node = model_fit.fit_divider_caps(self.frequencies, self.transfer(0.4e-12, 3e-12), 200e3, 50e3)
        self.assert_close(c_top, 0.4e-12, 0.02)
        self.assert_close(c_node, 3e-12, 0.02)

    def test_caps_swapped(self):
        c_top, c_node = model_fit.fit_divider_caps(self.frequencies, self.transfer(3e-12, 0.4e-12), 200e3, 50e3)
        self.assert_close(c_top, 3e-12, 0.02)
        self.assert_close(c_node, 0.4e-12, 0.02)

    def test_one_top(self):
        omega = 2 * np.pi * self.frequencies
        top = 1 / 100e3 + 1j * omega * 0.8e-12
        transfer = top / (top + 1 / 50e3 + 1j * omega * 3e-12)
        c_top, c_node = model_fit.fit_divider_caps(self.frequencies, transfer, 100e3, 50e3, top_count=1)
        self.assert_close(c_top, 0.8e-12, 0.02)
        self.assert_close(c_node, 3e-12, 0.02)

    def test_nan(self):
        transfer = self.transfer(0.4e-12, 3e-12)
        transfer[3] = complex(math.nan, math.nan)
        with self.assertRaises(FitError):
            model_fit.fit_divider_caps(self.frequencies, transfer, 200e3, 50e3)


class PiAdmittance(Close):

    frequencies = (1e3, 2e6)

    def admittance(self, frequency, r_out=30e6, c_pi=0.3e-12, r_z=21e3, c_i=104e-12):
        omega = 2 * math.pi * frequency
        return 1 / r_out + 1j * omega * c_pi + 1 / (r_z + 1 / (1j * omega * c_i))

    def test_known_node(self):
        values = [self.admittance(frequency) for frequency in self.frequencies]
        r_z, c_i, c_pi = model_fit.fit_pi_admittance(self.frequencies, values, 30e6)
        self.assert_close(r_z, 21e3, 0.02)
        self.assert_close(c_i, 104e-12, 0.02)
        self.assert_close(c_pi, 0.3e-12, 0.02)

    def test_bad_input(self):
        values = [self.admittance(frequency) for frequency in self.frequencies]
        cases = {
            "one frequency": ((1e3,), values[:1]),
            "frequencies falling": ((2e6, 1e3), values[::-1]),
            "inductive at 1 kHz": (self.frequencies, [values[0].conjugate(), values[1]]),
            "no conductance at 2 MHz": (self.frequencies, [values[0], complex(1 / 30e6, values[1].imag)]),
            "NaN": (self.frequencies, [complex(math.nan, math.nan), values[1]]),
        }
        for name, (frequencies, admittance) in cases.items():
            with self.subTest(name), self.assertRaises(FitError):
                model_fit.fit_pi_admittance(frequencies, admittance, 30e6)


class Leak(Close):

    @staticmethod
    def bump(voltage, height, v_rise, w_rise, v_fall, w_fall):
        return -height * 0.5 * (np.tanh((voltage - v_rise) / w_rise) - np.tanh((voltage - v_fall) / w_fall))

    def test_known_bump(self):
        voltage = np.linspace(0.8, 3.0, 441)
        leaving = self.bump(voltage, 2.5e-6, 1.05, 0.08, 1.9, 0.5)
        height, v_rise, w_rise, v_fall, w_fall = model_fit.fit_leak(voltage, leaving, 0.9, 2.8)
        self.assert_close(height, -leaving.min(), 0.01)
        self.assertGreater(height, 2e-6)
        self.assert_close(v_rise, 1.05, 0.03)
        self.assert_close(v_fall, 1.9, 0.05)
        self.assert_close(w_rise, 0.08, 0.3)
        self.assert_close(w_fall, 0.5, 0.3)

    def test_edges_not_swapped(self):
        voltage = np.linspace(0.8, 3.0, 441)
        leaving = self.bump(voltage, 1e-6, 1.0, 0.05, 2.2, 0.1)
        _, v_rise, _, v_fall, _ = model_fit.fit_leak(voltage, leaving, 0.85, 2.8)
        self.assertLess(v_rise, v_fall)
        self.assert_close(v_rise, 1.0, 0.03)
        self.assert_close(v_fall, 2.2, 0.03)

    def test_no_low_edge_in_the_sweep(self):
        voltage = np.linspace(1.0, 3.0, 401)
        leaving = -1e-6 * 0.5 * (1 - np.tanh((voltage - 1.6) / 0.2))
        height, v_rise, _, v_fall, _ = model_fit.fit_leak(voltage, leaving, 1.05, 2.8)
        self.assertEqual(v_rise, 1.05 - 0.3)
        self.assert_close(v_fall, 1.6, 0.03)
        self.assert_close(height, 1e-6, 0.05)

    def test_no_leak(self):
        voltage = np.linspace(0.8, 3.0, 221)
        leaving = 1e-9 * np.exp((voltage - 2.5) / 0.1)
        self.assertEqual(model_fit.fit_leak(voltage, leaving, 0.9, 2.8)[0], 0.0)

    def test_dip_without_a_falling_edge_is_no_leak(self):
        voltage = np.linspace(0.8, 3.0, 221)
        leaving = 5e-7 * np.exp(-(voltage - 0.8) / 0.5) - 2e-7 * (voltage > 2.75)
        self.assertEqual(model_fit.fit_leak(voltage, leaving, 0.9, 2.8)[0], 0.0)
        sinking = 5e-7 * np.exp(-(voltage - 0.8) / 0.5) - 3e-7 * np.clip(voltage - 2.2, 0, None)
        self.assertEqual(model_fit.fit_leak(voltage, sinking, 0.9, 2.8)[0], 0.0)
        dip = leaving - 1e-6 * np.exp(-((voltage - 2.0) / 0.1) ** 2)
        self.assertGreater(model_fit.fit_leak(voltage, dip, 0.9, 2.8)[0], 9e-7)

    def test_bad_input(self):
        voltage = np.linspace(0.8, 3.0, 221)
        with self.assertRaises(FitError):
            model_fit.fit_leak(voltage[::-1], self.bump(voltage, 1e-6, 1, 0.1, 2, 0.2), 0.9, 2.8)
        with self.assertRaises(FitError):
            model_fit.fit_leak(voltage[:5], voltage[:5] * 0, 0.9, 2.8)

    def test_current_matches_the_bump(self):
        voltage = np.linspace(0.8, 3.0, 45)
        expected = self.bump(voltage, 2.5e-6, 1.05, 0.08, 1.9, 0.5)
        actual = model_fit.leak_current(voltage, 2.5e-6, 1.05, 0.08, 1.9, 0.5)
        self.assertLess(np.max(np.abs(actual - expected)), 1e-15)
        self.assertLess(float(model_fit.leak_current(1.5, 2.5e-6, 1.05, 0.08, 1.9, 0.5)), 0)


class RefineLeak(Close):

    # overlapping edges, as the floating PMOS's well current at ss with 5.5 V and -40 C
    voltage = np.linspace(0.95, 3.2, 451)
    truth = (2.5e-6, 1.0, 0.15, 1.6, 0.5)

    def leaving(self):
        return model_fit.leak_current(self.voltage, *self.truth)

    @staticmethod
    def slope(parameters, at):
        return (model_fit.leak_current(at + 1e-3, *parameters) - model_fit.leak_current(at - 1e-3, *parameters)) / 2e-3

    def test_slope_near_rest(self):
        guess = model_fit.fit_leak(self.voltage, self.leaving(), 0.95, 3.2)
        refined = model_fit.refine_leak(self.voltage, self.leaving(), guess)
        for at in (1.1, 1.2, 1.3):
            with self.subTest(at=at):
                self.assert_close(self.slope(refined, at), self.slope(self.truth, at), 0.05)
        self.assertLess(np.max(np.abs(model_fit.leak_current(self.voltage, *refined) - self.leaving())), 0.02e-6)

    def test_the_rule_alone_misses(self):
        guess = model_fit.fit_leak(self.voltage, self.leaving(), 0.95, 3.2)
        self.assertGreater(abs(self.slope(guess, 1.2) / self.slope(self.truth, 1.2) - 1), 0.2)

    def test_no_leak_unchanged(self):
        guess = (0.0, 0.65, 0.1, 2.8, 0.1)
        self.assertEqual(model_fit.refine_leak(self.voltage, self.leaving() * 0, guess), guess)

    def test_bounds(self):
        refined = model_fit.refine_leak(self.voltage, self.leaving(), (2e-6, 1.1, 0.001, 1.5, 0.4))
        self.assertGreaterEqual(refined[0], 0.0)
        self.assertGreaterEqual(refined[2], 0.01)
        self.assertGreaterEqual(refined[4], 0.01)

    def test_bad_input(self):
        garbled = self.leaving()
        garbled[100] = math.nan
        cases = {
            "nine points": (self.voltage[:9], self.leaving()[:9], self.truth),
            "lengths differ": (self.voltage, self.leaving()[:-1], self.truth),
            "NaN": (self.voltage, garbled, self.truth),
            "four numbers": (self.voltage, self.leaving(), self.truth[:4]),
            "NaN guess": (self.voltage, self.leaving(), (math.nan,) + self.truth[1:]),
        }
        for name, (voltage, leaving, guess) in cases.items():
            with self.subTest(name), self.assertRaises(FitError):
                model_fit.refine_leak(voltage, leaving, guess)


class ClipError(unittest.TestCase):

    def test_floor_of_30_ua(self):
        self.assertAlmostEqual(model_bench.clip_error_pct(170, 140), 100.0)
        self.assertAlmostEqual(model_bench.clip_error_pct(110, 140), 100.0)
        self.assertAlmostEqual(model_bench.clip_error_pct(115, 100), 50.0)

    def test_share_of_20_percent(self):
        self.assertAlmostEqual(model_bench.clip_error_pct(240, 300), 100.0)
        self.assertAlmostEqual(model_bench.clip_error_pct(360, 300), 100.0)
        self.assertAlmostEqual(model_bench.clip_error_pct(550, 500), 50.0)

    def test_agreement(self):
        self.assertEqual(model_bench.clip_error_pct(140, 140), 0.0)

    def test_negative_peak(self):
        for model_ua, transistor_ua in ((-1, 140), (140, -1), (math.nan, 140)):
            with self.subTest(model_ua=model_ua, transistor_ua=transistor_ua), self.assertRaises(FitError):
                model_bench.clip_error_pct(model_ua, transistor_ua)


class ClipDeck(unittest.TestCase):

    cell = "* cell under test\n.subckt renflo VDD VSS AGND IREF INP INN OUTP OUTN\n.ends renflo"

    def test_cell_in_place_of_the_netlist(self):
        deck = model_bench.clip_deck(self.cell)
        self.assertIn(self.cell, deck)
        self.assertNotIn(".include netlist/renflo.spice", deck)
        self.assertLess(deck.index(".ends renflo"), deck.index("xdut "))

    def test_supply_by_absolute_path(self):
        deck = model_bench.clip_deck(self.cell)
        self.assertIn(f".include {ROOT / 'bench' / 'supply.spice'}\n", deck)
        self.assertNotIn(".include bench/supply.spice", deck)

    def test_default_three_ms(self):
        deck = model_bench.clip_deck(self.cell)
        self.assertIn("tran 1u 3m 0 1u\n", deck)
        self.assertIn("from=1m to=3m\n", deck)

    def test_twenty_ms(self):
        deck = model_bench.clip_deck(self.cell, 20)
        self.assertIn("tran 1u 20m 0 1u\n", deck)
        self.assertIn("from=1m to=20m\n", deck)
        self.assertNotIn("tran 1u 3m", deck)
        self.assertNotIn("to=3m", deck)

    def test_waveform_after_common(self):
        lines = model_bench.clip_deck(self.cell).splitlines()
        index = lines.index("let common = abs(i(vsensep) + i(vsensen))")
        self.assertEqual(lines[index + 1], "wrdata clip_wave.txt common")
        self.assertEqual(lines.count("wrdata clip_wave.txt common"), 1)

    def test_rest_unchanged(self):
        bench = (ROOT / "bench" / "clip.spice").read_text().splitlines()
        deck = model_bench.clip_deck(self.cell).splitlines()
        self.assertEqual(len(deck), len(bench) + len(self.cell.splitlines()))
        for line in ("vemf EMF AGND dc 0 sin(0 1 1k)", "vsensen OUTN VSS 0", "set num_threads=1"):
            self.assertIn(line, deck)

    def assert_refused(self, text):
        with tempfile.TemporaryDirectory() as folder:
            bench = pathlib.Path(folder) / "clip.spice"
            bench.write_text(text)
            with mock.patch.object(model_bench, "CLIP_BENCH", bench), self.assertRaises(FitError):
                model_bench.clip_deck(self.cell)

    def test_missing_line(self):
        text = (ROOT / "bench" / "clip.spice").read_text()
        for line in (".include netlist/renflo.spice", ".include bench/supply.spice", "tran 1u 3m 0 1u",
                     "from=1m to=3m", "let common = abs(i(vsensep) + i(vsensen))"):
            with self.subTest(line):
                self.assertEqual(text.count(line), 1)
                self.assert_refused(text.replace(line, ""))

    def test_doubled_line(self):
        text = (ROOT / "bench" / "clip.spice").read_text()
        self.assert_refused(text.replace("tran 1u 3m 0 1u", "tran 1u 3m 0 1u\ntran 1u 3m 0 1u"))


class StageGate(Close):

    frequencies = np.geomspace(1e3, 1e7, 21)

    def test_lead_and_direct(self):
        admittance = model_fit.stage_gate_admittance(self.frequencies, 0.16e-12, 8e-12, 280e3)
        c_direct, c_lead, r_lead = model_fit.fit_stage_gate(self.frequencies, admittance)
        self.assert_close(c_direct, 0.16e-12, 1e-6)
        self.assert_close(c_lead, 8e-12, 1e-6)
        self.assert_close(r_lead, 280e3, 1e-6)

    def test_fast_lead_and_no_direct(self):
        admittance = model_fit.stage_gate_admittance(self.frequencies, 0.0, 1.5e-12, 40e3)
        c_direct, c_lead, r_lead = model_fit.fit_stage_gate(self.frequencies, admittance)
        self.assertLess(c_direct, 1e-17)
        self.assert_close(c_lead, 1.5e-12, 1e-6)
        self.assert_close(r_lead, 40e3, 1e-6)

    def test_low_frequency_is_the_sum(self):
        admittance = model_fit.stage_gate_admittance([1.0], 0.5e-12, 2e-12, 1e5)[0]
        self.assert_close(admittance.imag / (2 * math.pi), 2.5e-12, 1e-6)
        self.assertGreater(admittance.real, 0)

    def test_bad_input(self):
        good = model_fit.stage_gate_admittance(self.frequencies, 0.16e-12, 8e-12, 280e3)
        cases = {
            "two points": (self.frequencies[:2], good[:2]),
            "lengths differ": (self.frequencies, good[:-1]),
            "falling frequency": (self.frequencies[::-1], good),
            "NaN": (self.frequencies, np.where(np.arange(len(good)) == 3, np.nan, good)),
            "zero": (self.frequencies, np.where(np.arange(len(good)) == 3, 0, good)),
            "a resistor": (self.frequencies, np.full(len(good), 1e-5 + 0j)),
            "wrong sign": (self.frequencies, -good),
        }
        for name, (frequencies, admittance) in cases.items():
            with self.subTest(name), self.assertRaises(FitError):
                model_fit.fit_stage_gate(frequencies, admittance)


class CommonModeGain(Close):

    common_mode = np.linspace(-0.5, 0.5, 101)

    def test_known_slope_and_curvature(self):
        gain = 94e-6 * (1 - 0.0125 * self.common_mode - 0.0044 * self.common_mode ** 2)
        k1, k2 = model_fit.fit_common_mode_gain(self.common_mode, gain, 0.4)
        self.assert_close(k1, -0.0125, 1e-6)
        self.assert_close(k2, -0.0044, 1e-6)

    def test_rising_gain_and_negative_gain(self):
        gain = 94e-6 * (1 + 0.05 * self.common_mode)
        k1, k2 = model_fit.fit_common_mode_gain(self.common_mode, gain, 0.4)
        self.assert_close(k1, 0.05, 1e-6)
        self.assertLess(abs(k2), 1e-9)
        k1, _ = model_fit.fit_common_mode_gain(self.common_mode, -gain[::-1] * -1, 0.4)
        self.assert_close(k1, -0.05, 1e-6)

    def test_only_the_span_counts(self):
        gain = np.where(abs(self.common_mode) <= 0.4, 1 + 0.02 * self.common_mode, 5.0)
        k1, _ = model_fit.fit_common_mode_gain(self.common_mode, gain, 0.4)
        self.assert_close(k1, 0.02, 1e-6)

    def test_bad_input(self):
        gain = 1 + 0.02 * self.common_mode
        cases = {
            "four points": (self.common_mode[:4], gain[:4], 0.4),
            "lengths differ": (self.common_mode, gain[:-1], 0.4),
            "one side of zero": (self.common_mode + 1.0, gain, 2.0),
            "span too small": (self.common_mode, gain, 0.01),
            "NaN": (self.common_mode, np.where(self.common_mode > 0.2, np.nan, gain), 0.4),
            "negative gain": (self.common_mode, -gain, 0.4),
        }
        for name, (common_mode, values, span) in cases.items():
            with self.subTest(name), self.assertRaises(FitError):
                model_fit.fit_common_mode_gain(common_mode, values, span)


class ThdError(unittest.TestCase):

    def test_distance_either_order(self):
        self.assertAlmostEqual(model_bench.thd_error_db(-100.0, -97.5), 2.5)
        self.assertAlmostEqual(model_bench.thd_error_db(-97.5, -100.0), 2.5)
        self.assertAlmostEqual(model_bench.thd_error_db(-74.0, -80.0), 6.0)

    def test_floor(self):
        self.assertEqual(model_bench.thd_error_db(-145.0, -112.0), 0.0)
        self.assertAlmostEqual(model_bench.thd_error_db(-145.0, -104.0), 6.0)
        self.assertAlmostEqual(model_bench.thd_error_db(-104.0, -145.0), 6.0)
        self.assertAlmostEqual(model_bench.thd_error_db(-104.0, -145.0, floor_db=-120.0), 16.0)

    def test_bad_input(self):
        for model_db, transistor_db in ((math.nan, -100.0), (-100.0, math.inf), (3.0, -100.0), (-100.0, 0.0)):
            with self.subTest(model_db=model_db, transistor_db=transistor_db), self.assertRaises(FitError):
                model_bench.thd_error_db(model_db, transistor_db)


class ThdDeck(unittest.TestCase):

    cell = "* cell under test\n.subckt renflo VDD VSS AGND IREF INP INN OUTP OUTN\n.ends renflo"

    def test_full_scale_at_1khz_is_the_bench(self):
        bench = (ROOT / "bench" / "thd.spice").read_text()
        deck = model_bench.thd_deck(self.cell)
        for line in ("vemf EMF AGND dc 0 sin(0 1 1000)", "tran 5e-07 0.003 0 5e-07", "fourier 1000 vod"):
            self.assertIn(line + "\n", deck)
        self.assertIn(self.cell, deck)
        self.assertNotIn(".include netlist/renflo.spice", deck)
        self.assertEqual(len(deck.splitlines()), len(bench.splitlines()) - 1 + len(self.cell.splitlines()))

    def test_over_at_20khz(self):
        deck = model_bench.thd_deck(self.cell, 3.0, 20e3)
        self.assertIn("vemf EMF AGND dc 0 sin(0 1.41254 20000)\n", deck)
        self.assertIn("tran 2.5e-08 0.00015 0 2.5e-08\n", deck)
        self.assertIn("fourier 20000 vod\n", deck)

    def test_below_full_scale(self):
        self.assertIn("sin(0 0.1 1000)", model_bench.thd_deck(self.cell, -20.0))

    def test_missing_line(self):
        text = (ROOT / "bench" / "thd.spice").read_text()
        for line in ("fourier 1k vod", "tran 0.5u 3m 0 0.5u", "vemf EMF AGND dc 0 sin(0 1 1k)"):
            with self.subTest(line), tempfile.TemporaryDirectory() as folder:
                bench = pathlib.Path(folder) / "thd.spice"
                bench.write_text(text.replace(line, ""))
                with mock.patch.object(model_bench, "THD_BENCH", bench), self.assertRaises(FitError):
                    model_bench.thd_deck(self.cell)


class RestTerms(Close):

    def setUp(self):
        self.gate = np.tile(np.linspace(-0.1, 0.1, 201), 7)
        self.stage = np.repeat(np.linspace(-1.5, 1.5, 7), 201)
        self.truth = [-2.4e-5, 5.7e-6, 1.8e-6, 6.7e-4, 1.8e-5, -6.3e-5, 8.8e-3, -4.2e-3, -0.13]

    def difference(self, truth, offset=0.0):
        return offset + model_fit.rest_terms(self.gate, self.stage, model_fit.LEG_TERMS, 0.1, 2.0) @ np.array(truth)

    def test_known_leg_terms(self):
        found = model_fit.fit_rest_terms(self.gate, self.stage, self.difference(self.truth, 3e-5),
                                         model_fit.LEG_TERMS, 0.1, 2.0, 0.05)
        for value, expected in zip(found, self.truth):
            self.assertLessEqual(abs(value - expected), 1e-6 * abs(expected) + 1e-12)

    def test_sign_and_scale_follow(self):
        doubled = [-2 * value for value in self.truth]
        found = model_fit.fit_rest_terms(self.gate, self.stage, self.difference(doubled),
                                         model_fit.LEG_TERMS, 0.1, 2.0, 0.05)
        self.assert_close(found[-1], 0.26, 1e-6)
        self.assert_close(found[3], -1.34e-3, 1e-6)

    def test_gate_terms_alone(self):
        gate = np.linspace(-0.06, 0.06, 121)
        difference = 5e-8 + model_fit.rest_terms(gate, np.zeros(len(gate)), model_fit.GATE_TERMS, 0.1, 2.0) \
            @ np.array([2.7e-7, -2e-6, 4.9e-5])
        found = model_fit.fit_rest_terms(gate, np.zeros(len(gate)), difference, model_fit.GATE_TERMS, 0.1, 2.0, 0.05)
        for value, expected in zip(found, (2.7e-7, -2e-6, 4.9e-5)):
            self.assert_close(value, expected, 1e-6)

    def test_fade_and_bound(self):
        columns = model_fit.rest_terms([0.0, 0.1, 0.1], [1.0, 1.0, 100.0], ((1, 0), (0, 1)), 0.1, 2.0)
        self.assertEqual(columns[0, 0], 0.0)
        self.assert_close(columns[0, 1], 2.0 * math.tanh(0.5), 1e-12)
        self.assert_close(columns[1, 0], 0.1 * math.exp(-1), 1e-12)
        self.assert_close(columns[2, 1], 2.0 * math.exp(-1), 1e-9)

    def test_bad_input(self):
        good = self.difference(self.truth)
        cases = {
            "lengths differ": (self.gate, self.stage, good[:-1]),
            "NaN": (self.gate, self.stage, np.where(np.arange(len(good)) == 5, np.nan, good)),
            "one side of rest": (abs(self.gate), self.stage, good),
            "too few points": (self.gate[::40], self.stage[::40], good[::40]),
        }
        for name, (gate, stage, difference) in cases.items():
            with self.subTest(name), self.assertRaises(FitError):
                model_fit.fit_rest_terms(gate, stage, difference, model_fit.LEG_TERMS, 0.1, 2.0, 0.05)


class LegCurrent(Close):

    law = {"v_ds_ref": 2.5, "is_n": 3e-4, "vt_n": 1.0, "vk_n": 0.06, "a_n": 1.4, "dibl_n": 0.004,
           "is_p": 1e-2, "vt_p": 0.9, "vk_p": 0.05, "a_p": 1.0, "dibl_p": 0.003, "floor_p": 1e-6,
           "gs_n": 1e3, "gt_n": 0.8, "gk_n": 0.05, "ga_n": 1.0,
           "gs_p": 1e3, "gt_p": 1.0, "gk_p": 0.1, "ga_p": 1.0, "gfloor_p": 1e-6}

    def test_saturated_at_mid_supply(self):
        gate = 1.1
        n_sat = 3e-4 * math.log1p(math.exp(0.1 / 0.06)) ** 1.4
        p_sat = 1e-2 * math.log1p(math.exp(-0.2 / 0.05)) + 1e-6
        self.assert_close(float(model_fit.leg_current(gate, 2.5, 5.0, self.law)), n_sat - p_sat, 1e-6)

    def test_stage_shifts_each_device(self):
        low = float(model_fit.leg_current(1.1, 1.5, 5.0, self.law))
        high = float(model_fit.leg_current(1.1, 3.5, 5.0, self.law))
        n_low = 3e-4 * math.log1p(math.exp((0.1 - 0.004) / 0.06)) ** 1.4
        p_low = 1e-2 * math.log1p(math.exp((-0.2 + 0.003) / 0.05)) + 1e-6
        self.assert_close(low, n_low - p_low, 1e-6)
        self.assertGreater(high, low)

    def test_rises_with_gate(self):
        currents = model_fit.leg_current(np.linspace(0.8, 1.3, 11), 2.5, 5.0, self.law)
        self.assertTrue(np.all(np.diff(currents) > 0))
        self.assertLess(currents[0], 0)
        self.assertGreater(currents[-1], 0)


class GateNodeCurrent(Close):

    law = {"is_cn": 2.4e-5, "vt_cn": 1.9, "vk_cn": 0.14, "a_cn": 1.4,
           "is_cp": 2.5e-6, "vt_cp": 0.73, "vk_cp": 0.02, "a_cp": 1.0,
           "i_leak": 0.0, "v_rise": 0.5, "w_rise": 0.1, "v_leak": 1.7, "w_leak": 0.1}

    def test_each_clamp_and_its_sign(self):
        high = float(model_fit.gate_node_current(2.2, self.law))
        self.assert_close(high, 2.4e-5 * math.log1p(math.exp(0.3 / 0.14)) ** 1.4, 1e-3)
        low = float(model_fit.gate_node_current(0.5, self.law))
        self.assert_close(low, -2.5e-6 * math.log1p(math.exp(0.23 / 0.02)), 1e-3)

    def test_well_current_enters_the_node(self):
        law = dict(self.law, i_leak=1e-6)
        with_leak = float(model_fit.gate_node_current(1.1, law))
        without = float(model_fit.gate_node_current(1.1, self.law))
        self.assert_close(without - with_leak, 1e-6, 1e-3)


if __name__ == "__main__":
    unittest.main()
