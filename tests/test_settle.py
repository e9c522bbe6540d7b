"""Known-answer tests of the settling run's measurement (benches/settle.py): its phase trace, its
settle criterion and its DCO fit. Synthetic edge trains at 250 MHz, built here."""

import math
import pathlib
import sys
import unittest

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import settle  # noqa: E402

T = 4e-9


def edges(errors_ps, start=10e-9):
    """ref edges every T from start, and fb edges errors_ps after each (a None: no fb edge there)."""
    ref = start + T * np.arange(len(errors_ps))
    fb = np.array([r + e * 1e-12 for r, e in zip(ref, errors_ps) if e is not None])
    return ref, fb


def limit_cycle(n, lock_ps, amp_ps=2.0):
    """A bang-bang limit cycle about lock_ps, period 4 cycles (+a, +a, -a, -a), and its decisions
    (1: fb early against the lock point)."""
    pattern = np.array([amp_ps, amp_ps, -amp_ps, -amp_ps])
    err = lock_ps + np.resize(pattern, n)
    return err, (err < lock_ps).astype(float)


class PhaseTrace(unittest.TestCase):
    def test_sign_and_size(self):
        ref, fb = edges([5.0, -7.0, 120.0])
        got = settle.phase_trace(ref, fb, T) * 1e12
        np.testing.assert_allclose(got, [5.0, -7.0, 120.0], atol=1e-6)

    def test_missing_fb_edge_is_nan(self):
        ref, fb = edges([1.0, None, 2.0])
        got = settle.phase_trace(ref, fb, T)
        self.assertTrue(math.isnan(got[1]))
        self.assertAlmostEqual(got[2] * 1e12, 2.0, places=6)


class Criterion(unittest.TestCase):
    def test_settling_trace_settles(self):
        # 100 cycles 60 ps late, then a limit cycle of +-2 ps about +16 ps: settles at cycle 100
        lead = np.full(100, 60.0)
        tail, bits = limit_cycle(200, 16.0)
        ref, fb = edges(np.concatenate([lead, tail]))
        got = settle.settle_figures(ref, fb, bits[-80:], T)
        self.assertEqual(got["settled"], 1, got["why"])
        self.assertEqual(got["settle_cycles"], 100)
        self.assertAlmostEqual(got["lock_point_ps"], 16.0, places=6)   # a swapped sign gives -16
        self.assertEqual(got["missing_fb"], 0)

    def test_error_outside_window_fails(self):
        # one judged error 11.6 ps from the lock point (a window taken twice as wide would pass it)
        tail, bits = limit_cycle(200, 0.0)
        tail[-10] += 14.0
        ref, fb = edges(tail)
        got = settle.settle_figures(ref, fb, bits[-80:], T)
        self.assertEqual(got["settled"], 0)
        # and 8 ps stays inside
        tail, bits = limit_cycle(200, 0.0)
        tail[-10] += 6.0
        ref, fb = edges(tail)
        self.assertEqual(settle.settle_figures(ref, fb, bits[-80:], T)["settled"], 1)

    def test_free_running_drift_does_not_settle(self):
        # fb 30 ppm slow of ref: 0.12 ps a cycle, crossing the decision point mid-window (within
        # +-10 ps and under 5 ps of drift, so only the decisions catch it), then 60 ppm (the drift too)
        for ppm, why in ((30, "changes of sign"), (60, "drift")):
            k = np.arange(200)
            err = (k - 180) * T * ppm * 1e-6 * 1e12
            ref, fb = edges(err)
            bits = (err < 0).astype(float)
            got = settle.settle_figures(ref, fb, np.repeat(bits[-40:], 2), T)
            self.assertEqual(got["settled"], 0, ppm)
            self.assertIn(why, got["why"])
        # all of one sign: never
        err = 3.0 + 0.01 * np.arange(200)
        ref, fb = edges(err)
        got = settle.settle_figures(ref, fb, np.ones(80), T)
        self.assertEqual(got["settled"], 0)

    def test_trace_that_stops_early_does_not_settle(self):
        tail, bits = limit_cycle(200, 4.0)
        err = list(tail[:-5]) + [None] * 5
        ref, fb = edges(err)
        got = settle.settle_figures(ref, fb, bits[-80:], T)
        self.assertEqual(got["settled"], 0)
        self.assertEqual(got["missing_fb"], 5)
        self.assertIn("fb", got["why"])

    def test_missing_or_garbled_input_raises(self):
        tail, bits = limit_cycle(100, 0.0)
        ref, fb = edges(tail)
        bad_ref = ref.copy()
        bad_ref[50] = np.nan
        for args in ((bad_ref, fb, bits), (ref, [], bits), (ref, fb, []), (ref, fb, np.full(10, 2.0)),
                     (ref[::-1], fb, bits), (ref[:20], fb[:20], bits), (ref, fb, [0, 1, np.nan])):
            with self.assertRaises(ValueError):
                settle.settle_figures(*args, T)


class DcoFit(unittest.TestCase):
    def test_preset_and_step(self):
        fnom, lc0, lc_tib, lc_tfb = settle.dco_fit(250e6, -237.98e3, 20.742)
        self.assertEqual(lc_tfb, lc_tib)                  # tfb's step is tib's unless a measured one is given
        f = lambda x: 1 / math.sqrt(lc0 + lc_tib * x)  # noqa: E731
        x = 20.742 + 3
        self.assertAlmostEqual(fnom, 8e9)
        self.assertAlmostEqual(f(x) / 8e9, 1.0, places=12)
        self.assertAlmostEqual((f(x + 0.5) - f(x - 0.5)) / 237.98e3, -1.0, places=4)

    def test_measured_tfb_step(self):
        fnom, lc0, lc_tib, lc_tfb = settle.dco_fit(250e6, -237.98e3, 20.742, tfb_step_hz=-118.99e3)
        self.assertAlmostEqual(lc_tfb / lc_tib, 0.5, places=9)
        f = lambda tib, tfb: 1 / math.sqrt(lc0 + lc_tib * tib + lc_tfb * tfb)  # noqa: E731
        self.assertAlmostEqual(f(20, 3.742) / 8e9, 1.0, places=12)
        self.assertAlmostEqual((f(20, 4.242) - f(20, 3.242)) / 118.99e3, -1.0, places=3)
        with self.assertRaises(ValueError):
            settle.dco_fit(250e6, -237.98e3, 20.742, tfb_step_hz=118.99e3)

    def test_unsigned_step_raises(self):
        with self.assertRaises(ValueError):
            settle.dco_fit(250e6, 237.98e3, 20.742)


if __name__ == "__main__":
    unittest.main()


class Edge(unittest.TestCase):
    def test_20_80_of_a_linear_edge(self):
        # 250 MHz, 1.2 V, linear edges of 100 ps 0-100 %: 20-80 % is 60 ps (the fall is not counted)
        t = np.arange(0, 20e-9, 1e-12)
        phase = t % T
        v = 1.2 * np.clip(np.minimum((phase - 1e-9) / 100e-12, (3e-9 - phase) / 250e-12), 0, 1)
        self.assertAlmostEqual(settle.edge_2080(t, v, 1.2, 0.0) * 1e12, 60.0, places=3)

    def test_no_edge_or_nan_raises(self):
        t = np.linspace(0, 1e-9, 100)
        with self.assertRaises(RuntimeError):
            settle.edge_2080(t, np.zeros(100), 1.2, 0.0)
        v = np.zeros(100)
        v[5] = np.nan
        with self.assertRaises(ValueError):
            settle.edge_2080(t, v, 1.2, 0.0)
