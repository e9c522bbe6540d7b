"""Tests of the varactor-pair bench's measurements (benches/varpair.py, design review R24): a side's
capacitance from the fundamental of the current its tank source drives (fundamental_c), the code search's
fit (search_code), and the tib step figures (step_figures: the largest and least step, the worst code,
df/dC), on synthetic records of known answer made here. No ngspice."""

import pathlib
import sys
import unittest

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import varpair  # noqa: E402

F0 = varpair.F0
W = 2 * np.pi * F0
T0 = 1 / F0
FF = 1e-15


def side(c, amp, sign, cycles=1, points=321, loss=0.0, harmonic=0.0, start=0.0):
    """(t, i(v)) of a tank source sin or -sin (sign) of amp a side into a capacitance c, with a loss
    conductance (a current in phase with V) and a second harmonic of the given share, as ngspice
    reports a source's current (positive into its + node: minus the current it drives)."""
    t = np.linspace(start, start + cycles * T0, points)
    dv = sign * amp * W * np.cos(W * t)
    v = sign * amp * np.sin(W * t)
    drive = c * dv + loss * v + harmonic * c * amp * W * np.cos(2 * W * t)
    return t, -drive


class Capacitance(unittest.TestCase):
    def test_known_capacitance_each_side(self):
        # 1.234 fF driven at 0.397 V a side: tp (sin, sign +1) and tn (-sin, sign -1) both read +1.234 fF
        for sign in (1, -1):
            t, i = side(1.234 * FF, 0.397, sign)
            got = varpair.fundamental_c(t, i, 0.397, 0.0, T0, sign)
            self.assertAlmostEqual(got / FF, 1.234, delta=2e-4, msg=f"sign {sign}")

    def test_sign_and_amplitude(self):
        """the wrong side's sign, half the amplitude and a reversed current each move C as they must."""
        t, i = side(1.0 * FF, 0.4, 1)
        # the wrong side's sign reads minus the capacitance; half the amplitude reads it double
        self.assertAlmostEqual(varpair.fundamental_c(t, i, 0.4, 0.0, T0, -1) / FF, -1.0, delta=2e-4)
        self.assertAlmostEqual(varpair.fundamental_c(t, i, 0.2, 0.0, T0, 1) / FF, 2.0, delta=4e-4)
        # a source current of the other sign (a capacitance the tank would drive negative) reads negative
        self.assertAlmostEqual(varpair.fundamental_c(t, -i, 0.4, 0.0, T0, 1) / FF, -1.0, delta=2e-4)

    def test_phase_loss_and_harmonic_fall_out(self):
        # a loss current in phase with V (1 mS: 0.4 mA, 25 times the 1 fF's 20 uA) and a second harmonic
        # of half the fundamental leave C; C's own current a quarter cycle off would read nothing
        t, i = side(1.0 * FF, 0.4, 1, cycles=2, points=1281, loss=1e-3, harmonic=0.5)
        self.assertAlmostEqual(varpair.fundamental_c(t, i, 0.4, 0.0, 2 * T0, 1) / FF, 1.0, delta=2e-3)
        t = np.linspace(0, T0, 321)
        quarter = -1.0 * FF * 0.4 * W * np.sin(W * t)
        self.assertAlmostEqual(varpair.fundamental_c(t, quarter, 0.4, 0.0, T0, 1) / FF, 0.0, delta=2e-4)

    def test_window_from_half_a_cycle(self):
        # MEAS_FROM = 0.5: cycles 0.5-1.5 of a record from 0
        t, i = side(2.0 * FF, 0.35, -1, cycles=1.5, points=481)
        self.assertAlmostEqual(varpair.fundamental_c(t, i, 0.35, 0.5 * T0, 1.5 * T0, -1) / FF, 2.0, delta=4e-4)

    def test_garbled_input_fails(self):
        """NaN, truncated, short, empty, falling, zero or NaN amplitude, sign 0 and part of a cycle raise."""
        t, i = side(1.0 * FF, 0.4, 1)
        bad = i.copy()
        bad[100] = np.nan
        cases = {"NaN current": (t, bad, 0.4, 0.0, T0, 1),
                 "truncated current": (t, i[:-10], 0.4, 0.0, T0, 1),
                 "record shorter than the window": (t[:200], i[:200], 0.4, 0.0, T0, 1),
                 "empty": (np.array([]), np.array([]), 0.4, 0.0, T0, 1),
                 "time not rising": (t[::-1], i, 0.4, 0.0, T0, 1),
                 "zero amplitude": (t, i, 0.0, 0.0, T0, 1),
                 "NaN amplitude": (t, i, float("nan"), 0.0, T0, 1),
                 "sign 0": (t, i, 0.4, 0.0, T0, 0),
                 "part of a cycle": (t, i, 0.4, 0.0, 0.7 * T0, 1)}
        for what, args in cases.items():
            with self.assertRaises(ValueError, msg=what):
                varpair.fundamental_c(*args)


class Search(unittest.TestCase):
    def runs(self, a, b, codes):
        """Two runs of an oscillator whose 1/f^2 is a + b code."""
        return [(c, (a + b * c) ** -0.5) for c in codes]

    def test_known_code_in_either_order(self):
        # 1/f^2 = a + b code reaches 8 GHz at code 30.4: 30, whichever run comes first
        b = 1.0 / (8e9 ** 2) / 300
        a = 1.0 / 8e9 ** 2 - 30.4 * b
        found = self.runs(a, b, (24, 40))
        self.assertEqual(varpair.search_code(found, 8e9, 63), 30)
        self.assertEqual(varpair.search_code(found[::-1], 8e9, 63), 30)
        # at code 30.6 it rounds up; a frequency that falls as the code rises or rises is followed
        a = 1.0 / 8e9 ** 2 - 30.6 * b
        self.assertEqual(varpair.search_code(self.runs(a, b, (24, 40)), 8e9, 63), 31)
        a = 1.0 / 8e9 ** 2 + 30.4 * b
        self.assertEqual(varpair.search_code(self.runs(a, -b, (16, 48)), 8e9, 64), 30)

    def test_held_within_the_bank(self):
        """a code beyond the bank is held at 63 or 0."""
        b = 1.0 / (8e9 ** 2) / 300
        self.assertEqual(varpair.search_code(self.runs(1.0 / 8e9 ** 2 - 80 * b, b, (24, 40)), 8e9, 63), 63)
        self.assertEqual(varpair.search_code(self.runs(1.0 / 8e9 ** 2 + 10 * b, b, (24, 40)), 8e9, 63), 0)

    def test_garbled_input_fails(self):
        """one run, one code twice, one frequency twice, NaN or negative frequency, no run raise."""
        for found in ([(24, 8.1e9)], [(24, 8.1e9), (24, 7.9e9)], [(24, 8.0e9), (40, 8.0e9)],
                      [(24, float("nan")), (40, 7.9e9)], [(24, -8.1e9), (40, 7.9e9)], []):
            with self.assertRaises(ValueError, msg=str(found)):
                varpair.search_code(found, 8e9, 63)


class Steps(unittest.TestCase):
    def cdiff(self, steps_af, c0=600 * FF):
        return c0 + np.concatenate([[0.0], np.cumsum(steps_af)]) * 1e-18

    def test_known_steps(self):
        # 64 steps of 40 aF but 45 at code 10 and 35 at code 50; the oscillator 6 kHz/aF over codes 24..40
        steps = np.full(64, 40.0)
        steps[10], steps[50] = 45.0, 35.0
        cdiff = self.cdiff(steps)
        fa = 8.0e9
        fb = fa - 6e3 * (cdiff[40] - cdiff[24]) / 1e-18
        fig = varpair.step_figures(cdiff, fa, fb, 24, 40)
        self.assertAlmostEqual(-fig["dfdc"] * 1e-18, 6e3, places=6)
        self.assertAlmostEqual(fig["step_max"], 270e3, places=3)
        self.assertAlmostEqual(fig["step_min"], 210e3, places=3)
        self.assertEqual(fig["step_worst_code"], 10)
        self.assertAlmostEqual(fig["step_mid"], 240e3, places=3)
        self.assertAlmostEqual(fig["step_mean"], 6e3 * (cdiff[64] - cdiff[0]) / 1e-18 / 64, places=3)

    def test_largest_and_least_in_either_order(self):
        """the largest and least step found whichever end of the bank holds them."""
        steps = np.full(64, 40.0)
        steps[5], steps[60] = 45.0, 35.0
        fig = varpair.step_figures(self.cdiff(steps), 8e9, 8e9 - 6e3 * 640, 24, 40)
        back = varpair.step_figures(self.cdiff(steps[::-1]), 8e9, 8e9 - 6e3 * 640, 24, 40)
        for got in (fig, back):
            self.assertAlmostEqual(got["step_max"], 270e3, places=3)
            self.assertAlmostEqual(got["step_min"], 210e3, places=3)
        self.assertEqual((fig["step_worst_code"], back["step_worst_code"]), (5, 58))

    def test_non_monotonic_code(self):
        # code 33 -> 34 takes 5 aF away: the least step is negative (-30 kHz), tib_monotonic's figure
        steps = np.full(64, 40.0)
        steps[33] = -5.0
        cdiff = self.cdiff(steps)
        fig = varpair.step_figures(cdiff, 8e9, 8e9 - 6e3 * (cdiff[40] - cdiff[24]) / 1e-18, 24, 40)
        self.assertAlmostEqual(fig["step_min"], -30e3, places=3)
        self.assertEqual(int(np.argmin(fig["steps"])), 33)
        self.assertAlmostEqual(fig["step_max"], 240e3, places=3)

    def test_wrong_sign_or_garbled_fails(self):
        """df/dC not negative raises RuntimeError; a NaN, a short C_diff or a NaN frequency ValueError."""
        cdiff = self.cdiff(np.full(64, 40.0))
        with self.assertRaises(RuntimeError):          # the frequency rises with the capacitance
            varpair.step_figures(cdiff, 8e9, 8e9 + 1e6, 24, 40)
        with self.assertRaises(RuntimeError):          # no frequency difference
            varpair.step_figures(cdiff, 8e9, 8e9, 24, 40)
        bad = cdiff.copy()
        bad[12] = np.nan
        for args in ((bad, 8e9, 7.99e9), (cdiff[:64], 8e9, 7.99e9), (cdiff, float("nan"), 7.99e9)):
            with self.assertRaises(ValueError):
                varpair.step_figures(*args, 24, 40)


if __name__ == "__main__":
    unittest.main()
