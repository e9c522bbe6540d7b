"""Tests of the loop bench's measurements and verdict (benches/loopjudge.py; design review R19, R24).

Each measurement gets a signal with a known answer, tight enough to catch a factor of 2 or a swapped
edge or sign; a worst or a direction is checked both ways; a missing or garbled input must raise.
Run: python3 -m unittest discover -s tests (make test runs it before signoff).
"""

import pathlib
import sys
import unittest

import numpy as np

HERE = pathlib.Path(__file__).parent
sys.path.insert(0, str(HERE.parent / "benches"))
import loopjudge as lj  # noqa: E402

CASES = HERE / "cases"


class PairErrors(unittest.TestCase):
    def test_known_answer_and_sign(self):
        ref = np.arange(5) * 4e-9
        fb = ref + 3e-12                       # fb 3 ps late: fb minus ref is +3 ps
        self.assertTrue(np.allclose(lj.pair_errors(ref, fb, 4e-9), 3e-12, atol=1e-18))
        self.assertTrue(np.allclose(lj.pair_errors(ref, ref - 3e-12, 4e-9), -3e-12, atol=1e-18))

    def test_missing_fb_is_nan_not_dropped(self):
        ref = np.arange(6) * 4e-9
        errors = lj.pair_errors(ref, ref[:4] + 1e-12, 4e-9)
        self.assertEqual(len(errors), 6)
        self.assertTrue(np.all(np.isnan(errors[4:])) and np.all(np.isfinite(errors[:4])))

    def test_garbled(self):
        with self.assertRaises(lj.Unjudgeable):
            lj.pair_errors([0, np.nan, 8e-9], [0, 4e-9], 4e-9)
        with self.assertRaises(lj.Unjudgeable):
            lj.pair_errors([8e-9, 4e-9], [0, 4e-9], 4e-9)
        with self.assertRaises(lj.Unjudgeable):
            lj.pair_errors([0, 4e-9], [0, 4e-9], 0)


class Decisions(unittest.TestCase):
    def wave(self, pattern):
        """clk_log rising at 1, 3, 5 ... ns; bb1 and bb0 as given for each edge, changing 0.5 ns after it."""
        t = np.arange(0, 2e-9 * len(pattern) + 1e-9, 1e-12)
        clk = np.where(((t - 1e-9) % 2e-9 < 1e-9) & (t >= 1e-9), 1.2, 0.0)
        bb1, bb0 = np.zeros_like(t), np.zeros_like(t)
        for k, (a, b) in enumerate(pattern):
            span = t >= 1e-9 + 2e-9 * k - 1.5e-9
            bb1[span], bb0[span] = a * 1.2, b * 1.2
        return t, clk, bb1, bb0

    def test_order_and_sign(self):
        times, values = lj.decisions(*self.wave([(1, 0), (0, 1), (1, 1)]), 0.6)
        self.assertEqual(values.tolist(), [1, -1, -1, 1, 1, 1])   # bb1 first; bb high is +1 (fb early)
        self.assertTrue(np.allclose(times[::2], [1e-9, 3e-9, 5e-9], atol=2e-12))

    def test_nan(self):
        t, clk, bb1, bb0 = self.wave([(1, 0)])
        bb0[3] = np.nan
        with self.assertRaises(lj.Unjudgeable):
            lj.decisions(t, clk, bb1, bb0, 0.6)


class Codes(unittest.TestCase):
    def test_moves_both_orders(self):
        self.assertEqual(lj.code_moves([20, 21, 21, 23, 22]), (2, 1))
        self.assertEqual(lj.code_moves([22, 23, 21, 21, 20]), (1, 2))

    def test_counts(self):
        dco = np.arange(0, 200) * 125e-12 + 10e-12
        fb = dco[5::32][:5] + 60e-12
        self.assertEqual(lj.count_errors(dco, fb, 32), 0)
        self.assertEqual(lj.count_errors(dco, fb, 16), 4)          # a factor of 2 is caught
        bad = fb.copy()
        bad[2] += 125e-12                                          # one period 33, the next 31
        self.assertEqual(lj.count_errors(dco, bad, 32), 2)
        with self.assertRaises(lj.Unjudgeable):
            lj.count_errors(dco, fb[:1], 32)


class Slope(unittest.TestCase):
    def trace(self, rate, step=10.0, point=-4.0):
        before = [point] * 10
        after = [point - step + rate * k for k in range(40)]
        return np.array(before + [min(e, point + 0.5) if rate > 0 else max(e, point - 0.5) for e in after])

    def test_known_slope(self):
        slope, fitted = lj.recovery_slope(self.trace(0.5), 10)
        self.assertAlmostEqual(slope, 0.5, places=6)
        self.assertEqual(fitted, 22)                # the run holds -3.5 at its end: -14 + 0.5 k reaches it at k = 21
        slope, _ = lj.recovery_slope(self.trace(0.25), 10)
        self.assertAlmostEqual(slope, 0.25, places=6)   # half the rate is half the slope

    def test_walk_before_the_step(self):
        """The run starts with fb on ref and walks to its lock point of -4 ps before the step: the lock
        point is the level held at the end, not the mean before the step (-2 ps), which it never regains."""
        before = [-4.0 * k / 9 for k in range(10)]
        after = [max(-14.0 + 0.5 * k, -14.0) if -14.0 + 0.5 * k < -4.0 else -4.0 for k in range(40)]
        errors = np.array(before + after)
        self.assertAlmostEqual(lj.lock_point(errors), -4.0)
        slope, fitted = lj.recovery_slope(errors, 10)
        self.assertAlmostEqual(slope, 0.5, places=6)
        self.assertEqual(fitted, 21)
        moves = np.array([1] * 20 + [-1, 1] * 10)
        self.assertEqual(lj.verdict(errors, moves, 3, 2, 0)[0], 1)

    def test_negative_step(self):
        slope, _ = lj.recovery_slope(self.trace(-0.5, step=-10.0), 10)
        self.assertAlmostEqual(slope, -0.5, places=6)

    def test_agreement_both_orders(self):
        self.assertAlmostEqual(lj.slope_error_pct(0.6, 0.5), 20.0)
        self.assertAlmostEqual(lj.slope_error_pct(0.5, 0.6), 100 / 6)
        self.assertEqual(lj.slope_error_pct(-0.5, 0.5), float("inf"))
        self.assertEqual(lj.slope_error_pct(0.5, 0.0), float("inf"))

    def test_garbled(self):
        with self.assertRaises(lj.Unjudgeable):
            lj.recovery_slope([0.0] * 11, 10)
        with self.assertRaises(lj.Unjudgeable):
            lj.recovery_slope([0.0] * 20 + [np.nan], 10)
        with self.assertRaises(lj.Unjudgeable):
            lj.slope_error_pct(np.nan, 0.5)


class Verdict(unittest.TestCase):
    def judge(self, name):
        locked, reasons, figures = lj.verdict(*lj.read_case(CASES / name))
        print(f"\n{name}: locked = {locked}" + "".join(f"\n  not locked: {r}" for r in reasons))
        return locked, reasons, figures

    def test_locked(self):
        locked, reasons, figures = self.judge("loop_locked.csv")
        self.assertEqual((locked, reasons), (1, []))
        errors = lj.read_case(CASES / "loop_locked.csv")[0]
        self.assertAlmostEqual(figures["lock_point_ps"], np.mean(errors[-15:]), places=9)
        self.assertAlmostEqual(figures["step_seen_ps"], -14.0 - np.mean(errors[-15:]), places=9)
        self.assertEqual(figures["recovered_cycle"], 16)       # -14 + 0.6 k first reaches -4.57 at k = 16

    def test_free_running_prints_0(self):
        locked, reasons, _ = self.judge("loop_free_running.csv")
        self.assertEqual(locked, 0)
        self.assertTrue(any("tib moved 0 times" in r for r in reasons))

    def test_fb_that_stops_prints_0(self):
        locked, reasons, _ = self.judge("loop_fb_stops.csv")
        self.assertEqual(locked, 0)
        self.assertTrue(any("no fb edge" in r for r in reasons))

    def test_miscount_prints_0(self):
        self.assertEqual(self.judge("loop_miscount.csv")[0], 0)

    def test_wrong_sign_prints_0(self):
        errors, moves, rises, falls, count = lj.read_case(CASES / "loop_locked.csv")
        locked, reasons, _ = lj.verdict(errors, -moves, rises, falls, count)
        self.assertEqual(locked, 0)
        self.assertTrue(any("wrong sign" in r for r in reasons))

    def test_garbled_case(self):
        bad = CASES / "loop_garbled.csv"
        with self.assertRaises(lj.Unjudgeable):
            lj.read_case(bad)
        with self.assertRaises(lj.Unjudgeable):
            lj.read_case(CASES / "no_such_case.csv")



class EarlierStep(unittest.TestCase):
    def test_minus_step_mirrors(self):
        """A -10 ps step mirrored from the locked case: locked, and the unmirrored decisions are the wrong sign."""
        errors, moves, rises, falls, count = lj.read_case(CASES / "loop_locked.csv")
        point = np.mean(errors[:10])
        mirrored = 2 * point - errors
        self.assertEqual(lj.verdict(mirrored, -moves, falls, rises, count, step_ps=-10.0)[0], 1)
        locked, reasons, _ = lj.verdict(mirrored, moves, falls, rises, count, step_ps=-10.0)
        self.assertEqual(locked, 0)
        self.assertTrue(any("wrong sign" in r for r in reasons))
        self.assertEqual(lj.verdict(mirrored, -moves, falls, rises, count, step_ps=10.0)[0], 0)


if __name__ == "__main__":
    unittest.main()
