"""Tests of the divider-chain bench's measurements (benches/divchain.py, design review R24): the chirp's
frequency and phase and their inverse, the source check and the pins' delay, div8's state, the
attribution of an event to a frequency, the count, fb and fbb checks, and the figures the bench prints
(judge), on waves of an exact chain made by tests/cases/divchain_waves.py with a fault planted where a
case asks for one. No ngspice."""

import contextlib
import io
import pathlib
import sys
import unittest

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests" / "cases"))
import divchain  # noqa: E402
import divchain_waves as waves  # noqa: E402

NS, PS = 1e-9, 1e-12
STOP = divchain.RUN_NS * NS
VDD = waves.VDD


def run_judge(t, w):
    """judge's lines, printed as the bench prints them (captured, and echoed for a reader of the test
    log), and its figures."""
    out = io.StringIO()
    with contextlib.redirect_stdout(out):
        lines, figures = divchain.judge(t, w, VDD, STOP)
        print("\n".join(lines))
    return out.getvalue(), figures


class Chirp(unittest.TestCase):
    def test_frequency_known_answer(self):
        # held at 3.4 GHz, half-way up the sweep at 4.15 GHz, held at 4.9 GHz after it (DCO/2)
        self.assertAlmostEqual(divchain.f_in(0.0) / 1e9, 3.4, places=9)
        self.assertAlmostEqual(divchain.f_in(divchain.T_HOLD + divchain.T_SWEEP / 2) / 1e9, 4.15, places=9)
        self.assertAlmostEqual(divchain.f_in(30 * NS) / 1e9, 4.9, places=9)
        got = divchain.f_in([1 * NS, 10 * NS])
        self.assertAlmostEqual(got[1] / 1e9, 3.4 + 1.5 * 3 / 14, places=9)   # 3 ns into the 14 ns sweep

    def test_phase_known_answer(self):
        # -0.3 + 3.4 GHz x 7 ns = 23.5 cycles at the end of the hold; the sweep adds its mean 4.15 GHz x 14 ns
        self.assertAlmostEqual(float(divchain.phase(divchain.T_HOLD)), 23.5, places=9)
        self.assertAlmostEqual(float(divchain.phase(divchain.T_HOLD + divchain.T_SWEEP)), 23.5 + 58.1, places=9)
        self.assertAlmostEqual(float(divchain.phase(22 * NS)), 23.5 + 58.1 + 4.9, places=9)
        # its slope is f_in, to a part in 10^6, in each part of the run
        for at in (3 * NS, 12 * NS, 21.5 * NS):
            slope = (divchain.phase(at + 1 * PS) - divchain.phase(at - 1 * PS)) / (2 * PS)
            self.assertAlmostEqual(slope / divchain.f_in(at), 1.0, places=6)

    def test_time_at_inverts_phase(self):
        # in the hold, the sweep and the top: the time at which the phase reaches x, back to x
        times = np.array([1.0, 6.9, 7.1, 14.0, 20.9, 21.5]) * NS
        np.testing.assert_allclose(divchain.time_at(divchain.phase(times)), times, rtol=0, atol=1e-16)
        self.assertAlmostEqual(float(divchain.time_at(0.7)), 1.0 / 3.4e9, delta=1e-18)   # -0.3 + 1 cycle

    def test_garbled_input_fails(self):
        """NaN, infinite, missing or text times and phases raise, never give a number; none gives none."""
        for function in (divchain.f_in, divchain.phase, divchain.time_at, divchain.clocked):
            for bad in (float("nan"), [1e-9, float("inf")], None, "garbled"):
                with self.assertRaises(ValueError, msg=f"{function.__name__}({bad!r})"):
                    function(bad)
            self.assertEqual(len(function([])), 0)      # no edge is no value, not an error


class Clocked(unittest.TestCase):
    def test_two_ck2g_periods_before(self):
        # 10 ns: DCO/2 at 3.4 + 1.5 x 3 / 14 GHz, two ck2g periods = 4 input cycles before the edge
        f = (3.4 + 1.5 * 3 / 14) * 1e9
        self.assertAlmostEqual(float(divchain.clocked(10 * NS)) / NS, 10 - 4 / f / NS, places=9)
        self.assertLess(float(divchain.clocked(10 * NS)), 10 * NS)     # before the edge, not after


class Source(unittest.TestCase):
    def test_exact_source_passes_and_pins_delay(self):
        """an exact steering passes, and the pins' delay reads the 11 ps put in."""
        t, w = waves.wave()
        divchain.check_source(t, w)
        lo, hi = divchain.pin_delay(t, w)
        self.assertAlmostEqual(lo / PS, waves.PIN_DELAY / PS, delta=0.2)
        self.assertAlmostEqual(hi / PS, waves.PIN_DELAY / PS, delta=0.2)

    def test_shifted_or_inverted_source_fails(self):
        """a steering 5 ps late, inverted, or missing a cycle raises."""
        t, w = waves.wave()
        late = dict(w)
        late["v(dri)"] = np.tanh(divchain.STEER * np.sin(2 * np.pi * divchain.phase(np.maximum(t - 5 * PS, 0)))) / np.tanh(divchain.STEER)
        with self.assertRaises(RuntimeError):          # 5 ps off the phase function
            divchain.check_source(t, late)
        inverted = dict(w, **{"v(dri)": -w["v(dri)"]})
        with self.assertRaises(RuntimeError):          # rising where the phase is half a cycle on
            divchain.check_source(t, inverted)
        dropped = dict(w)
        dropped["v(dri)"] = np.where((t > 10 * NS) & (t < 10.4 * NS), -1.0, w["v(dri)"])
        with self.assertRaises(RuntimeError):          # a cycle missing
            divchain.check_source(t, dropped)

    def test_pins_swapped_or_missing_fail(self):
        """I swapped at the pins (half a cycle off) or never crossing there raises."""
        t, w = waves.wave()
        swapped = dict(w, **{"v(ip)": w["v(in)"], "v(in)": w["v(ip)"]})
        with self.assertRaises(RuntimeError):          # I inverted at the pins: half a cycle off
            divchain.pin_delay(t, swapped)
        flat = dict(w, **{"v(ip)": np.full(len(t), waves.VCC)})
        with self.assertRaises(RuntimeError):          # I never crosses at the pins
            divchain.pin_delay(t, flat)

    def test_garbled_run_fails(self):
        """a NaN, a missing vector or a short time record raises."""
        t, w = waves.wave()
        for name in ("v(dri)", "v(ip)"):
            nan = dict(w)
            nan[name] = w[name].copy()
            nan[name][4000] = np.nan
            with self.assertRaises(ValueError):
                divchain.pin_delay(t, nan)
        with self.assertRaises(ValueError):
            divchain.check_source(t, {k: v for k, v in w.items() if k != "v(dri)"})
        with self.assertRaises(ValueError):
            divchain.check_source(t[:-5], w)           # a time record shorter than its waves


class States(unittest.TestCase):
    def test_codes_and_positions(self):
        """known codes and Johnson positions, a non-Johnson code as -1, bits read at vdd/2."""
        t = np.array([0.0, 1.0, 2.0, 3.0])
        bits = {0: [0, 1, 0, 1], 1: [0, 1, 1, 1], 2: [0, 1, 1, 0], 3: [0, 1, 0, 0]}
        w = {f"v(s{k})": np.array(v) * 1.2 for k, v in bits.items()}
        code, pos = divchain.states(t, w, 1.2)
        self.assertEqual(list(code), [0b0000, 0b1111, 0b0110, 0b0011])
        self.assertEqual(list(pos), [0, 4, -1, 2])     # 0110 is not a Johnson code
        # each bit read at vdd/2: 0.7 V is a 1 at 1.2 V and a 0 at 1.6 V
        w = {f"v(s{k})": np.full(4, 0.7) for k in range(4)}
        self.assertEqual(list(divchain.states(t, w, 1.2)[0]), [15] * 4)
        self.assertEqual(list(divchain.states(t, w, 1.6)[0]), [0] * 4)

    def test_garbled_fails(self):
        """a missing bit, a NaN or a time record that does not rise raises."""
        t = np.array([0.0, 1.0, 2.0])
        w = {f"v(s{k})": np.zeros(3) for k in range(4)}
        with self.assertRaises(ValueError):
            divchain.states(t, {k: v for k, v in w.items() if k != "v(s2)"}, 1.2)
        with self.assertRaises(ValueError):
            divchain.states(t, dict(w, **{"v(s3)": np.array([0.0, np.nan, 0.0])}), 1.2)
        with self.assertRaises(ValueError):
            divchain.states(np.array([0.0, 2.0, 1.0]), w, 1.2)


class Checks(unittest.TestCase):
    def setUp(self):
        self.start = float(divchain.time_at(waves.FIRST_PHASE))

    def test_exact_chain(self):
        """an exact chain: no event, the steps and fb's edges where they were made, every window read."""
        t, w = waves.wave()
        events, steps, windows = divchain.count_checks(t, w, self.start, STOP, VDD)
        self.assertEqual(events, [])
        want, _ = waves.step_times()
        self.assertEqual(len(steps), len(want))
        self.assertLess(np.max(abs(steps - want)), 0.1 * PS)
        expect = sum(len(np.arange(steps[0] + divchain.WINDOW_GRID / 2, STOP - p, divchain.WINDOW_GRID))
                     for p in divchain.CLK_LOG)
        self.assertEqual(windows, expect)
        events, edges = divchain.fb_checks(t, w, self.start, STOP, VDD)
        self.assertEqual(events, [])
        self.assertLess(np.max(abs(edges[0] - waves.fb_rises())), 0.1 * PS)
        self.assertEqual(divchain.fbb_checks(t, w, edges[1][0], STOP, VDD), [])

    def test_window_from_the_first_step(self):
        # an exact chain whose first step's crossing, interpolated, reads its bit a rounding above vdd/2:
        # windows sampled from that crossing read one edge more than they count (two events, in 57 of
        # 400 start phases tried); sampled from half a grid step after it, none
        first = waves.FIRST_PHASE + 2 * 0.0137
        t, w = waves.wave(first=first)
        steps, _ = waves.step_times(first=first)
        events, _, _ = divchain.count_checks(t, w, float(steps[0]), STOP, VDD)
        self.assertEqual(events, [])

    def test_miscount(self):
        # step 20 dropped: the state waits a ck2g cycle, so the steps after it lie a DCO/4 cycle late
        t, w = waves.wave(skip=20)
        steps, _ = waves.step_times(skip=20)
        events, _, _ = divchain.count_checks(t, w, self.start, STOP, VDD)
        self.assertEqual(len(events), 1)
        self.assertAlmostEqual(events[0][0] / NS, float(divchain.clocked(steps[20])) / NS, places=4)
        self.assertIn("+1.00 DCO/4 cycles", events[0][1])
        events, _ = divchain.fb_checks(t, w, self.start, STOP, VDD)
        self.assertEqual(len(events), 2)                # one period of each kind spans 18 input cycles
        self.assertTrue(all("of 18.0" in what for _, what in events))

    def test_late_fb_edge(self):
        # fb's third rising edge (and fbb with it) 0.4 ns late: the period into it long, the next short
        t, w = waves.wave(late_fb=(2, 0.4 * NS))
        late = waves.fb_rises()[2] + 0.4 * NS
        events, _ = divchain.fb_checks(t, w, self.start, STOP, VDD)
        self.assertEqual(len(events), 2)
        self.assertAlmostEqual(events[0][0] / NS, float(divchain.clocked(late)) / NS, places=4)
        spans = sorted(float(what.split(" of ")[1].split()[0]) for _, what in events)
        self.assertLess(spans[0], 15.5)
        self.assertGreater(spans[1], 16.5)
        self.assertEqual(divchain.count_checks(t, w, self.start, STOP, VDD)[0], [])
        self.assertEqual(divchain.fbb_checks(t, w, self.start, STOP, VDD), [])

    def test_late_fbb_edge(self):
        # fbb falls 300 ps after fb's third rise, more than half a ck2g period (one input cycle, 240 ps)
        t, w = waves.wave(late_fbb=(2, 0.3 * NS))
        events = divchain.fbb_checks(t, w, self.start, STOP, VDD)
        self.assertEqual(len(events), 1)
        self.assertIn("fbb falls +300 ps", events[0][1])
        self.assertAlmostEqual(events[0][0] / NS, float(divchain.clocked(waves.fb_rises()[2])) / NS, places=4)
        # 200 ps late is within half a ck2g period there: no event
        t, w = waves.wave(late_fbb=(2, 0.2 * NS))
        self.assertEqual(divchain.fbb_checks(t, w, self.start, STOP, VDD), [])

    def test_fb_that_stops(self):
        # fb held low from 15 ns: more than 16.5 input cycles after its last edges of each kind
        t, w = waves.wave()
        stopped = dict(w, **{"v(fb)": np.where(t > 15 * NS, 0.0, w["v(fb)"])})
        events, _ = divchain.fb_checks(t, stopped, self.start, STOP, VDD)
        self.assertEqual(len(events), 2)
        self.assertTrue(all("after the last" in what for _, what in events))

    def test_garbled_fails(self):
        """a NaN in fb, a missing fb, a NaN start or a short bit raises."""
        t, w = waves.wave()
        nan = dict(w, **{"v(fb)": np.where(t > 9 * NS, np.nan, w["v(fb)"])})
        for check in (divchain.fb_checks, divchain.fbb_checks):
            with self.assertRaises(ValueError):
                check(t, nan, self.start, STOP, VDD)
            with self.assertRaises(ValueError):
                check(t, {k: v for k, v in w.items() if k != "v(fb)"}, self.start, STOP, VDD)
            with self.assertRaises(ValueError):
                check(t, w, float("nan"), STOP, VDD)
        with self.assertRaises(ValueError):
            divchain.count_checks(t, dict(w, **{"v(s1)": w["v(s1)"][:-1]}), self.start, STOP, VDD)


class Figures(unittest.TestCase):
    def test_exact_chain_figures(self):
        """an exact chain's printed figures: no error, fmin 6.8 GHz, fmax two ck2g periods before the last fb edge."""
        t, w = waves.wave()
        text, fig = run_judge(t, w)
        edges = waves.fb_edges()
        self.assertEqual((fig["errors"], fig["fb_errors"], fig["count_errors"], fig["fbb_errors"]), (0, 0, 0, 0))
        self.assertEqual(fig["fb_periods"], 7)         # 4 rising and 5 falling edges after the count starts
        self.assertAlmostEqual(fig["fmin_ghz"], 6.8, places=4)
        self.assertAlmostEqual(fig["fmax_ghz"], round(2 * float(divchain.f_in(divchain.clocked(edges[-1]))) / 1e9, 4))
        self.assertIn("errors = 0\n", text)
        self.assertIn(f"fmax_ghz = {fig['fmax_ghz']:.4f}\n", text)

    def test_miscount_verdict_printed(self):
        """a dropped step: its failing verdict printed, fmax at the count's first event."""
        t, w = waves.wave(skip=20)
        text, fig = run_judge(t, w)
        print(f"\n-- divchain verdict on a dropped step (test_divchain):\n{text}", end="")
        steps, _ = waves.step_times(skip=20)
        first = 2 * float(divchain.f_in(divchain.clocked(steps[20]))) / 1e9
        self.assertIn("count_errors = 1\n", text)
        self.assertIn("fb_errors = 2\n", text)
        self.assertIn("errors = 3\n", text)
        self.assertIn(f"fmax_ghz = {first:.4f}\n", text)   # the count's event comes first
        self.assertLess(fig["fmax_ghz"], 9.4)

    def test_late_fb_verdict_printed(self):
        """a late fb edge: its failing verdict printed, fmax at that edge."""
        t, w = waves.wave(late_fb=(2, 0.4 * NS))
        text, fig = run_judge(t, w)
        print(f"\n-- divchain verdict on a late fb edge (test_divchain):\n{text}", end="")
        first = 2 * float(divchain.f_in(divchain.clocked(waves.fb_rises()[2] + 0.4 * NS))) / 1e9
        self.assertIn("fb_errors = 2\n", text)
        self.assertIn("errors = 2\n", text)
        self.assertIn("fbb_errors = 0\n", text)
        self.assertIn(f"fmax_ghz = {first:.4f}\n", text)

    def test_late_fbb_verdict_printed(self):
        """a late fbb edge: its failing verdict printed; fmax is the division's, not moved."""
        t, w = waves.wave(late_fbb=(2, 0.3 * NS))
        text, fig = run_judge(t, w)
        print(f"\n-- divchain verdict on a late fbb edge (test_divchain):\n{text}", end="")
        self.assertIn("fbb_errors = 1\n", text)
        self.assertIn("errors = 0\n", text)
        self.assertEqual(fig["fmax_ghz"], run_judge(*waves.wave())[1]["fmax_ghz"])   # fbb is not the division

    def test_chain_that_never_counts_verdict_printed(self):
        """div8 frozen after the release (no step, fb still): a failing verdict at F_LO, not a failed bench."""
        t, w = waves.wave()
        frozen = dict(w)
        for name in ("v(s0)", "v(s1)", "v(s2)", "v(s3)", "v(fb)"):
            frozen[name] = np.where(t > divchain.REL_AT, w[name][np.searchsorted(t, divchain.REL_AT)], w[name])
        frozen["v(fbb)"] = VDD - frozen["v(fb)"]
        text, fig = run_judge(t, frozen)
        print(f"\n-- divchain verdict on a chain that never counts (test_divchain):\n{text}", end="")
        self.assertIn("the count never starts", text)
        self.assertIn("div8's state never moved after the release", text)
        self.assertIn("fmax_ghz = 6.8000\n", text)
        self.assertNotIn("fmin_ghz =", text)
        self.assertGreaterEqual(fig["errors"], 1)

    def test_fmax_is_the_first_failure_in_either_order(self):
        """fmax at the earliest event whatever the order, the last fb edge without one."""
        early, late = 9 * NS, 15 * NS
        want = 2 * float(divchain.f_in(early))
        self.assertEqual(divchain.fmax_hz([early, late], None), want)
        self.assertEqual(divchain.fmax_hz([late, early], None), want)
        self.assertEqual(divchain.fmax_hz(np.array([late, early, 20 * NS]), 21 * NS), want)
        # with no event: two ck2g periods before the last fb edge
        self.assertEqual(divchain.fmax_hz([], 20 * NS), 2 * float(divchain.f_in(divchain.clocked(20 * NS))))
        with self.assertRaises(ValueError):
            divchain.fmax_hz([], None)
        with self.assertRaises(ValueError):
            divchain.fmax_hz([early, float("nan")], None)

    def test_events_above_the_range_count_in_no_figure(self):
        """an event just above 9.4 GHz counts in no figure, one just below does, in either order."""
        at_9_4 = divchain.T_HOLD + (9.4e9 / 2 - divchain.F_LO) / (divchain.F_HI - divchain.F_LO) * divchain.T_SWEEP
        self.assertAlmostEqual(2 * float(divchain.f_in(at_9_4)) / 1e9, 9.4, places=9)
        events = [(at_9_4 - 1 * PS, "below"), (at_9_4 + 1 * PS, "above")]
        self.assertEqual(divchain.in_range(events), events[:1])
        self.assertEqual(divchain.in_range(events[::-1]), events[:1])

    def test_band_figures(self):
        """a late fb edge makes two period events: at 7.68 and 8.54 GHz one of them counts in band_errors
        (8.2 GHz and below), at 8.54 and 9.31 GHz neither, while errors counts both; a late fbb edge below
        8.2 GHz counts in band_fbb_errors; a chain that never counts counts in band_errors."""
        rises = waves.fb_rises()
        ghz = 2 * divchain.f_in(divchain.clocked(rises + 0.4 * NS)) / 1e9
        low, high = 1, 2
        self.assertTrue(7.6 < ghz[low] < 7.8 and 8.4 < ghz[high] < 8.6 and ghz[high + 1] < 9.4)
        _, fig = run_judge(*waves.wave(late_fb=(low, 0.4 * NS)))
        self.assertEqual((fig["errors"], fig["band_errors"], fig["band_fbb_errors"]), (2, 1, 0))
        text, fig = run_judge(*waves.wave(late_fb=(high, 0.4 * NS)))
        print(f"\n-- divchain verdict on a late fb edge at {ghz[high]:.2f} GHz (test_divchain):\n{text}", end="")
        self.assertEqual((fig["errors"], fig["band_errors"]), (2, 0))
        self.assertIn("band_errors = 0\n", text)
        _, fig = run_judge(*waves.wave(late_fbb=(low, 0.3 * NS)))
        self.assertEqual((fig["fbb_errors"], fig["band_fbb_errors"], fig["band_errors"]), (1, 1, 0))
        t, w = waves.wave()
        frozen = dict(w)
        for name in ("v(s0)", "v(s1)", "v(s2)", "v(s3)", "v(fb)"):
            frozen[name] = np.where(t > divchain.REL_AT, w[name][np.searchsorted(t, divchain.REL_AT)], w[name])
        frozen["v(fbb)"] = VDD - frozen["v(fb)"]
        self.assertGreaterEqual(run_judge(t, frozen)[1]["band_errors"], 1)

    def test_band_edge_in_either_order(self):
        """an event just below 8.2 GHz is in the band, one just above is not, in either order."""
        at = divchain.T_HOLD + (divchain.F_BAND / 2 - divchain.F_LO) / (divchain.F_HI - divchain.F_LO) * divchain.T_SWEEP
        self.assertAlmostEqual(2 * float(divchain.f_in(at)) / 1e9, 8.2, places=9)
        events = [(at - 1 * PS, "below"), (at + 1 * PS, "above")]
        self.assertEqual(divchain.in_range(events, divchain.F_BAND), events[:1])
        self.assertEqual(divchain.in_range(events[::-1], divchain.F_BAND), events[:1])

    def test_garbled_or_truncated_run_fails(self):
        """a run stopped at 15 ns, without fbb, with a NaN or a short wave raises."""
        t, w = waves.wave()
        with self.assertRaises(ValueError):            # the run stopped at 15 ns
            divchain.judge(t[t < 15 * NS], {k: v[t < 15 * NS] for k, v in w.items()}, VDD, STOP)
        with self.assertRaises(ValueError):            # no fbb in the run
            divchain.judge(t, {k: v for k, v in w.items() if k != "v(fbb)"}, VDD, STOP)
        nan = dict(w, **{"v(s0)": np.where(t > 12 * NS, np.nan, w["v(s0)"])})
        with self.assertRaises(ValueError):
            divchain.judge(t, nan, VDD, STOP)
        with self.assertRaises(ValueError):            # a wave shorter than time
            divchain.judge(t, dict(w, **{"v(fb)": w["v(fb)"][:100]}), VDD, STOP)


class Ck2gDuty(unittest.TestCase):
    """ck2g's duty from the release to the end of the run (ck2g_duty, duty_lines)."""

    def duty(self, t, w):
        return divchain.ck2g_duty(t, w, VDD, divchain.REL_AT, STOP)

    @staticmethod
    def rises():
        """The case's rising edges from the release on (waves.ck2g: every even input phase, the last
        one before the end of the run left out)."""
        rises = divchain.time_at(np.arange(2.0, divchain.phase(STOP), 2.0))[:-1]
        return rises[rises >= divchain.REL_AT]

    def test_known_answer(self):
        # 30 % high: a swapped edge reads 70 %, a period taken as half of one 60 %
        t, w = waves.ck2g(0.30)
        lo, hi, periods = self.duty(t, w)
        self.assertAlmostEqual(lo, 30.0, delta=0.05)
        self.assertAlmostEqual(hi, 30.0, delta=0.05)
        self.assertEqual(periods, len(self.rises()) - 1)
        swapped = dict(w, **{"v(ck2g)": VDD - w["v(ck2g)"]})
        lo, hi, _ = self.duty(t, swapped)      # about 70 % (the chirp shortens each period a little)
        self.assertAlmostEqual(lo, 70.0, delta=0.5)
        self.assertAlmostEqual(hi, 70.0, delta=0.5)

    def test_worst_in_both_orders(self):
        # the duty moving from 40 to 60 % over the run, and from 60 to 40 %: least and largest either way
        for a, b in ((0.40, 0.60), (0.60, 0.40)):
            t, w = waves.ck2g(lambda when: a + (b - a) * when / STOP)
            lo, hi, _ = self.duty(t, w)
            first, last = self.rises()[0], self.rises()[-2]   # the first and the last whole period
            ends = sorted(100 * (a + (b - a) * x / STOP) for x in (first, last))
            self.assertAlmostEqual(lo, ends[0], delta=0.05)
            self.assertAlmostEqual(hi, ends[1], delta=0.05)

    def test_stopped_ck2g_printed(self):
        # ck2g stuck low from 15 ns counts 0 %, stuck high 100 %; never toggling after the release, its level
        t, w = waves.ck2g(0.5, stop_at=15 * NS, level=0)
        lines = divchain.duty_lines(t, w, VDD, STOP)
        print("\n-- divchain duty lines on a ck2g stuck low from 15 ns (test_divchain):\n" + "\n".join(lines))
        self.assertIn("ck2g_duty_min_pct = 0.00", lines)
        self.assertAlmostEqual(float(lines[2].split("=")[1]), 50.0, delta=0.1)
        t, w = waves.ck2g(0.5, stop_at=15 * NS, level=1)
        lo, hi, _ = self.duty(t, w)
        self.assertEqual(hi, 100.0)
        self.assertAlmostEqual(lo, 50.0, delta=0.1)
        t, w = waves.ck2g(0.5, stop_at=2 * NS, level=1)
        self.assertEqual(self.duty(t, w)[:2], (100.0, 100.0))

    def test_garbled_fails(self):
        t, w = waves.ck2g(0.5)
        with self.assertRaises(ValueError):            # no ck2g in the run
            self.duty(t, {"time": t})
        with self.assertRaises(ValueError):            # a NaN
            self.duty(t, dict(w, **{"v(ck2g)": np.where(t > 10 * NS, np.nan, w["v(ck2g)"])}))
        with self.assertRaises(ValueError):            # a run that stops at 15 ns
            self.duty(t[t < 15 * NS], {"v(ck2g)": w["v(ck2g)"][t < 15 * NS]})
        with self.assertRaises(ValueError):            # a wave shorter than time
            self.duty(t, {"v(ck2g)": w["v(ck2g)"][:100]})


if __name__ == "__main__":
    unittest.main()
