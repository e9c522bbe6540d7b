"""Known answers for benches/disturb.py: the tank's lag, its steps at switching events, its periodic
part over a clk_log period, the model's Fourier offset (in Python and as the deck writes it), the
bank bits' toggle count and the line taken out of a record."""

import math
import pathlib
import sys
import unittest

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "benches"))
import disturb  # noqa: E402

CASES = HERE / "cases"


def read_case(name):
    """(t, lag) in s from a tests/cases CSV of t_ns,lag_fs (a value that does not parse is NaN)."""
    data = np.genfromtxt(CASES / name, delimiter=",", comments="#", invalid_raise=False)
    return data[:, 0] * 1e-9, data[:, 1] * 1e-15


class TankLag(unittest.TestCase):
    def test_known_lag_and_sign(self):
        b = np.arange(1, 200) / 16e9
        a = b + np.where(b > 5e-9, 2e-15, 0.0)          # run A late by 2 fs after 5 ns
        t, lag = disturb.tank_lag(a, b, 1e-9)
        self.assertAlmostEqual(lag[t > 5.1e-9].mean() / 1e-15, 2.0, places=9)
        self.assertEqual(lag[t < 4.9e-9].max(), 0.0)
        t, lag = disturb.tank_lag(b, a, 1e-9)           # swapped runs: the sign turns
        self.assertAlmostEqual(lag[t > 5.1e-9].mean() / 1e-15, -2.0, places=9)

    def test_one_crossing_more_is_paired(self):
        b = np.arange(1, 200) / 16e9
        t, lag = disturb.tank_lag(np.append(b, 1.0), b, 0.0)
        self.assertEqual(len(t), len(b))
        self.assertEqual(float(np.max(abs(lag))), 0.0)

    def test_runs_that_differ_fail(self):
        b = np.arange(1, 200) / 16e9
        with self.assertRaises(ValueError):
            disturb.tank_lag(b[:-5], b, 0.0)            # five crossings missing
        with self.assertRaises(ValueError):
            disturb.tank_lag(b + 0.5 / 16e9, b, 0.0)    # half a period apart: not the same cycle
        bad = b.copy()
        bad[50] = np.nan
        with self.assertRaises(ValueError):
            disturb.tank_lag(bad, b, 0.0)
        with self.assertRaises(ValueError):
            disturb.tank_lag([], b, 0.0)


class EventSteps(unittest.TestCase):
    def test_case_file(self):
        t, lag = read_case("disturb_steps.csv")
        steps, slopes, residuals = disturb.event_steps(t, lag, [1e-9, 2e-9, 4e-9], 0.1e-9, 0.2e-9)
        np.testing.assert_allclose(steps / 1e-15, [0.4, 0.0, -1.5], atol=1e-4)
        np.testing.assert_allclose(slopes / (1e-15 / 1e-9), [0.0, 0.0, 30.0, 0.0], atol=1e-4)   # fs a ns
        self.assertLess(residuals.max(), 1e-21)

    def test_factor_and_sign(self):
        t, lag = read_case("disturb_steps.csv")
        double, _, _ = disturb.event_steps(t, 2 * lag, [1e-9, 2e-9, 4e-9], 0.1e-9, 0.2e-9)
        np.testing.assert_allclose(double / 1e-15, [0.8, 0.0, -3.0], atol=1e-4)
        negative, _, _ = disturb.event_steps(t, -lag, [1e-9, 2e-9, 4e-9], 0.1e-9, 0.2e-9)
        np.testing.assert_allclose(negative / 1e-15, [-0.4, 0.0, 1.5], atol=1e-4)

    def test_step_is_taken_at_the_event_on_a_slope(self):
        # a step of 1 fs at 3 ns inside a 30 fs/ns ramp: the lines either side meet it at 3 ns
        t = np.arange(1, 96) / 16e9
        lag = t * 30e-15 / 1e-9 + np.where(t > 3e-9, 1e-15, 0.0)
        steps, _, _ = disturb.event_steps(t, lag, [3e-9], 0.1e-9, 0.2e-9)
        self.assertAlmostEqual(steps[0] / 1e-15, 1.0, places=6)

    def test_garbled_and_bad_input_fail(self):
        t, lag = read_case("disturb_steps_garbled.csv")
        with self.assertRaises(ValueError):
            disturb.event_steps(t, lag, [1e-9, 2e-9, 4e-9], 0.1e-9, 0.2e-9)
        t, lag = read_case("disturb_steps.csv")
        with self.assertRaises(ValueError):            # events out of order
            disturb.event_steps(t, lag, [2e-9, 1e-9], 0.1e-9, 0.2e-9)
        with self.assertRaises(ValueError):            # an event outside the samples
            disturb.event_steps(t, lag, [1e-9, 9e-9], 0.1e-9, 0.2e-9)
        with self.assertRaises(ValueError):            # a segment too short for its line
            disturb.event_steps(t, lag, [1e-9, 1.2e-9], 0.1e-9, 0.2e-9)
        with self.assertRaises(ValueError):            # lengths differ
            disturb.event_steps(t, lag[:-1], [1e-9], 0.1e-9, 0.2e-9)


class PeriodicPart(unittest.TestCase):
    def setUp(self):
        rng = np.random.default_rng(5)
        self.t = np.sort(rng.uniform(0.0, 12e-9, 300))   # not uniform
        self.t0, self.period = 2e-9, 8e-9

    def wave(self, drift, coefficients, offset=3e-15):
        return offset + disturb.fourier_offset(self.t, self.t0, self.period, drift, coefficients)

    def test_known_coefficients(self):
        known = [(0.2e-15, -0.1e-15), (0.0, 0.5e-15), (0.05e-15, 0.0)]
        drift, found = disturb.periodic_part(self.t, self.wave(-0.3e-15, known), self.t0, self.period, 3)
        self.assertAlmostEqual(drift / 1e-15, -0.3, places=2)
        np.testing.assert_allclose(np.array(found) / 1e-15, np.array(known) / 1e-15, atol=2e-3)

    def test_factor_and_sign(self):
        known = [(0.0, 0.5e-15)]
        _, found = disturb.periodic_part(self.t, -2 * self.wave(0.0, known), self.t0, self.period, 1)
        self.assertAlmostEqual(found[0][1] / 1e-15, -1.0, places=3)
        self.assertAlmostEqual(found[0][0] / 1e-15, 0.0, places=3)

    def test_bad_input_fails(self):
        x = self.wave(0.0, [(1e-15, 0.0)])
        with self.assertRaises(ValueError):            # no sample near the period's end
            disturb.periodic_part(self.t, x, self.t0, 20e-9, 1)
        bad = x.copy()
        bad[10] = np.nan
        with self.assertRaises(ValueError):
            disturb.periodic_part(self.t, bad, self.t0, self.period, 1)
        with self.assertRaises(ValueError):
            disturb.periodic_part(self.t[:-1], x, self.t0, self.period, 1)


class FourierOffset(unittest.TestCase):
    def test_known_values(self):
        # drift 1 over the period, a_1 = 2, b_2 = 3: at a quarter period 0.25 + 0 + 0
        value = disturb.fourier_offset([2e-9 + 2e-9], 2e-9, 8e-9, 1.0, [(2.0, 0.0), (0.0, 3.0)])
        self.assertAlmostEqual(float(value[0]), 0.25 + 2 * math.cos(math.pi / 2) + 3 * math.sin(math.pi), places=12)
        value = disturb.fourier_offset([2e-9 + 1e-9], 2e-9, 8e-9, 0.0, [(2.0, 0.0), (0.0, 3.0)])
        self.assertAlmostEqual(float(value[0]), 2 * math.cos(math.pi / 4) + 3 * math.sin(math.pi / 2), places=12)

    def test_deck_expression_agrees(self):
        coefficients = [(0.11, -0.2), (0.03, 0.4), (-0.05, 0.01)]
        text = disturb.spice_fourier(7.7e-9, 8.2e-9, -0.09, coefficients)
        times = np.linspace(0.0, 50e-9, 37)
        deck = np.array([eval(text, {"cos": math.cos, "sin": math.sin, "time": x}) for x in times])
        np.testing.assert_allclose(deck, disturb.fourier_offset(times, 7.7e-9, 8.2e-9, -0.09, coefficients), atol=1e-12)

    def test_nan_fails(self):
        with self.assertRaises(ValueError):
            disturb.fourier_offset([1e-9], 0.0, 8e-9, float("nan"), [(1.0, 0.0)])


class Toggles(unittest.TestCase):
    def test_known_count(self):
        np.testing.assert_array_equal(disturb.toggles([3, 4, 4, 2, 5]), [0, 1, 1, 3, 6])
        # two banks moving opposite ways toggle both: their sum would not show it
        np.testing.assert_array_equal(disturb.toggles([3, 4, 3], [5, 4, 5]), [0, 2, 4])

    def test_bad_input_fails(self):
        with self.assertRaises(ValueError):
            disturb.toggles()
        with self.assertRaises(ValueError):
            disturb.toggles([1, float("nan"), 2])
        with self.assertRaises(ValueError):
            disturb.toggles([1, 2, 3], [1, 2])


class Detrend(unittest.TestCase):
    def test_line_out_tone_kept(self):
        t = np.arange(0, 4000) * 1e-9
        tone = np.sin(2 * np.pi * 25e6 * t)
        out = disturb.detrend(t, 3.0 + 2e6 * t + tone, 0.0)
        self.assertLess(float(np.max(abs(out - tone))), 0.02)   # the line reaches 11

    def test_fit_from_start_only(self):
        t = np.arange(0, 100) * 1.0
        x = np.where(t < 50, 100.0, 2 * t)              # a line from 50 on
        out = disturb.detrend(t, x, 50.0)
        self.assertLess(float(np.max(abs(out[t >= 50]))), 1e-9)

    def test_bad_input_fails(self):
        with self.assertRaises(ValueError):
            disturb.detrend([0.0, 1.0], [1.0, float("nan")], 0.0)
        with self.assertRaises(ValueError):
            disturb.detrend([0.0, 1.0, 2.0], [1.0, 2.0, 3.0], 5.0)


if __name__ == "__main__":
    unittest.main()
