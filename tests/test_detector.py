"""Known-answer tests of the detector bench's measurement (benches/detector.py): the load node's and the
follower's fits, the settled outputs, the phases' crossings and edge, the chop and same-sample checks,
the trip point from the states that bracket it, the comparators' flip points from the cmp run's log,
and the figures. Synthetic waves are built here; the cmp logs are tests/cases/detector_cmp*.log,
hand-written (not generated) in the form the cmp run's ngspice log has. No ngspice run."""

import math
import pathlib
import sys
import unittest

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import detector  # noqa: E402

CASES = ROOT / "tests" / "cases"
NS, PS = 1e-9, 1e-12
VCC = 2.5


def verdict(test, error):
    """Print a judge's failing verdict, as the bench would stop on it."""
    print(f"\n  {test}: verdict printed: {error}")


def node_amps(spans, us, first, tau):
    """A_k of each state of a continuous node: the first state starts first above its U, each next one
    where the last ended."""
    amps, level = [], us[0] + first
    for (start, end), u in zip(spans, us):
        amps.append(level - u)
        level = u + amps[-1] * math.exp(-(end - start) / tau)
    return amps


def node_wave(spans, us, first, tau, dt=1 * PS, ripple=1e-3):
    """A load node: U_k + A_k exp(-(t - start_k) / tau) in each state, continuous (node_amps), with a
    4 GHz ripple (which the window means over whole periods remove). spans: [(start, end)] back to back."""
    t = np.arange(spans[0][0], spans[-1][1] + dt / 2, dt)
    v = np.full_like(t, np.nan)
    for k, ((start, end), u, a) in enumerate(zip(spans, us, node_amps(spans, us, first, tau))):
        inside = (t >= start) & ((t < end) if k < len(spans) - 1 else True)
        v[inside] = u + a * np.exp(-(t[inside] - start) / tau)
    return t, v + ripple * np.sin(2 * np.pi * detector.F * t)


def follower_wave(t, spans, us, first, tau, g, c, tau2):
    """The output of a first-order follower, tau2 dout/dt + out = g node + c, on the node of node_wave
    (without ripple), settled at the start: exact solution piece by piece."""
    out = np.full_like(t, np.nan)
    amps = node_amps(spans, us, first, tau)
    level = g * (us[0] + first) + c
    for k, ((start, end), u, a) in enumerate(zip(spans, us, amps)):
        inside = (t >= start) & ((t < end) if k < len(spans) - 1 else True)
        s = t[inside] - start
        forced = g * a * tau / (tau - tau2)
        free = level - (g * u + c) - forced
        out[inside] = g * u + c + forced * np.exp(-s / tau) + free * np.exp(-s / tau2)
        end_s = end - start
        level = g * u + c + forced * math.exp(-end_s / tau) + free * math.exp(-end_s / tau2)
    return out


def phase_wave(table, dt=0.5 * PS, sharp=5.5, swing=0.3, swap_q=False):
    """ip, in, qp, qn as the first bench's ideal sources: vcc - swing / 2 + swing / 2 tanh(sharp (sin + k)),
    Q a quarter period plus the state's skew after I, each phase's duty 50 % + the state's (k = sin(pi duty
    / 100)). swap_q exchanges qp and qn (Q upside down)."""
    t = np.arange(0.0, table[-1][5] + dt / 2, dt)
    skew, duty_i, duty_q = (np.zeros_like(t) for _ in range(3))
    for chop, s, di, dq, start, end in table:
        inside = (t >= start) & (t <= end)
        skew[inside], duty_i[inside], duty_q[inside] = s, di, dq
    arg_i = 2 * np.pi * detector.F * t
    arg_q = 2 * np.pi * (detector.F * t - 0.25 - skew / 360)
    wave = {"time": t}
    for name, sign, arg, duty in (("ip", 1, arg_i, duty_i), ("in", -1, arg_i, duty_i),
                                  ("qp", 1, arg_q, duty_q), ("qn", -1, arg_q, duty_q)):
        wave[f"v({name})"] = VCC - swing / 2 + sign * swing / 2 * np.tanh(sharp * (np.sin(arg) + np.sin(np.pi * duty / 100)))
    if swap_q:
        wave["v(qp)"], wave["v(qn)"] = wave["v(qn)"], wave["v(qp)"]
    return wave


def table_of(plan):
    return detector.timed(plan)


class FitNode(unittest.TestCase):
    def setUp(self):
        self.spans = [(0.0, 4 * NS), (4 * NS, 6.5 * NS), (6.5 * NS, 9 * NS)]
        self.us, self.amps, self.tau = [2.30, 2.31, 2.28], 0.004, 3.2 * NS
        t, v = node_wave(self.spans, self.us, self.amps, self.tau)
        self.waves = detector.Waves({"time": t, "v(n)": v})
        self.fit = [(start + 0.5 * NS, end) for start, end in self.spans]

    def test_known_answer(self):
        # each state's settled level (U) and the one tau come back from the window means
        values, tau, rms = detector.fit_node(self.waves, "n", self.fit)
        for got, want in zip(values, self.us):
            self.assertAlmostEqual(got, want, delta=2e-7)
        self.assertAlmostEqual(tau / self.tau, 1.0, delta=0.01)
        self.assertLess(rms, 1e-7)

    def test_tau_not_a_factor_of_two(self):
        # a node with twice the tau settles to the same U and its fit finds twice the tau
        t, v = node_wave(self.spans, self.us, self.amps, 2 * self.tau)
        values, tau, _ = detector.fit_node(detector.Waves({"time": t, "v(n)": v}), "n", self.fit)
        self.assertAlmostEqual(tau / (2 * self.tau), 1.0, delta=0.01)
        self.assertAlmostEqual(values[1], self.us[1], delta=2e-7)

    def test_nan_truncated_missing_or_short_fails(self):
        # a NaN, a wave cut short, a node not saved and a span of one window raise, never return
        t, v = node_wave(self.spans, self.us, self.amps, self.tau)
        bad = v.copy()
        bad[len(bad) // 2] = np.nan
        with self.assertRaises(ValueError):
            detector.Waves({"time": t, "v(n)": bad})
        with self.assertRaises(ValueError):
            detector.Waves({"time": t, "v(n)": v[:-10]})
        cut = detector.Waves({"time": t[: len(t) // 2], "v(n)": v[: len(t) // 2]})
        with self.assertRaises(ValueError):
            detector.fit_node(cut, "n", self.fit)
        with self.assertRaises(KeyError):
            detector.fit_node(self.waves, "m", self.fit)
        with self.assertRaises(ValueError):
            detector.fit_node(self.waves, "n", [(1 * NS, 1 * NS + 1.5 * detector.WINDOW)])


class FitFollower(unittest.TestCase):
    def test_known_answer(self):
        # mean(op) = g mean(node) + c - tau2 d(op) / window: g, c and tau2 come back
        spans = [(0.0, 4 * NS), (4 * NS, 6.5 * NS), (6.5 * NS, 9 * NS)]
        us, amps, tau = [2.30, 2.31, 2.28], 0.004, 3.2 * NS
        t, node = node_wave(spans, us, amps, tau, ripple=0.0)
        g, c, tau2 = 0.985, -1.52, 4.4 * NS
        out = follower_wave(t, spans, us, amps, tau, g, c, tau2)
        waves = detector.Waves({"time": t, "v(n)": node, "v(o)": out})
        got = detector.fit_follower(waves, "o", "n", [(start + 0.5 * NS, end) for start, end in spans])
        self.assertAlmostEqual(got[0], g, delta=1e-4)
        self.assertAlmostEqual(got[1], c, delta=3e-4)
        self.assertAlmostEqual(got[2] / tau2, 1.0, delta=0.02)
        self.assertLess(got[3], 2e-6)

    def test_missing_or_too_few_windows_fails(self):
        # an output not saved, or no whole window, raises
        t = np.arange(0, 2 * NS, 1 * PS)
        waves = detector.Waves({"time": t, "v(n)": np.ones_like(t), "v(o)": np.ones_like(t)})
        with self.assertRaises(KeyError):
            detector.fit_follower(waves, "p", "n", [(0.2 * NS, 1.8 * NS)])
        with self.assertRaises(ValueError):
            detector.fit_follower(waves, "o", "n", [(0.2 * NS, 0.2 * NS + detector.WINDOW)])


def detector_waves(table, levels, g=0.99, c=-1.5, tau=3.0 * NS, amp=0.004):
    """Every detector's load nodes and outputs for the states of table: the p node settles at
    levels[key][k] / 2 above 2.3 V and the n node as far below, each output g node + c (tau2 = 0), so the
    settled y = g levels."""
    t = np.arange(0.0, table[-1][5] + 0.5 * PS, 1 * PS)
    spans = [(s[4], s[5]) for s in table]
    wave = {"time": t}
    for key, (inst, p, n, lp, ln) in detector.DETECTORS.items():
        for node, out, sign in ((lp, p, 1), (ln, n, -1)):
            us = [2.3 + sign * y / 2 for y in levels[key]]
            _, v = node_wave(spans, us, amp * sign, tau, ripple=0.0)
            wave[f"v({node})"], wave[f"v({out})"] = v, g * v + c
        wave[f"v({inst}.chb_h)"] = np.where(np.interp(t, [s[4] for s in table], [s[0] for s in table]) > 0.5, 0.0, VCC)
    return wave


class Settled(unittest.TestCase):
    def test_known_answer(self):
        # y = op - on settles at g times the load nodes' difference, state by state, per detector
        table = detector.states()
        levels = {"iq": [0.001 * k for k in range(10)], "di": [-0.002 * k for k in range(10)],
                  "dq": [0.0005 * (k - 5) for k in range(10)]}
        y, notes = detector.settled(detector.Waves(detector_waves(table, levels)), table)
        for key in detector.DETECTORS:
            np.testing.assert_allclose(y[key], 0.99 * np.array(levels[key]), atol=2e-7)
        self.assertTrue(any("follower g 0.99000" in note for note in notes))

    def test_fit_beyond_its_limit_fails(self):
        # a load node that does not settle as one exponential (a 1 mV step inside a state) stops the bench
        table = detector.states()
        wave = detector_waves(table, {key: [0.0] * 10 for key in detector.DETECTORS})
        t = wave["time"]
        wave["v(xiq.net1)"] = wave["v(xiq.net1)"] + 1e-3 * (t > 5.5 * NS) * (t < 6.5 * NS)
        with self.assertRaises(RuntimeError) as caught:
            detector.settled(detector.Waves(wave), table)
        verdict("settled", caught.exception)


class Skip(unittest.TestCase):
    def test_skips(self):
        # the first state skips T_FIRST + SKIP, a chop change SKIP_CHOP, any other state SKIP
        table = detector.states()
        self.assertEqual(detector.skip(table, 0), detector.T_FIRST + detector.SKIP)
        self.assertEqual(detector.skip(table, 1), detector.SKIP)
        change = next(k for k in range(1, len(table)) if table[k][0] != table[k - 1][0])
        self.assertEqual(detector.skip(table, change), detector.SKIP_CHOP)
        self.assertEqual(detector.skip(table, change + 1), detector.SKIP)

    def test_run_starting_in_chop_1(self):
        # a run whose first state is in chop 1 starts from the operating point in chop 0: the chop rises
        # after the ramp, the state is T_FIRST + T_CHOP longer and its fit starts T_FIRST + SKIP_CHOP in
        table = detector.timed([(1, 0, 0, 0), (1, 1, 0, 0)])
        self.assertAlmostEqual(table[0][5], detector.T_STATE + detector.T_FIRST + detector.T_CHOP)
        self.assertAlmostEqual(detector.skip(table, 0), detector.T_FIRST + detector.SKIP_CHOP)
        chop = next(line for line in detector.control_sources(table, 1.2) if line.startswith("Vchop"))
        self.assertIn("0.000000e+00 0", chop)
        self.assertTrue(chop.rstrip(")").endswith("1.2"))

    def test_chop_back_to_zero_fails(self):
        # a plan whose chop returns from 1 to 0 is refused (its level shifters take about 12 ns)
        with self.assertRaises(ValueError):
            detector.timed([(0, 0, 0, 0), (1, 0, 0, 0), (0, 0, 0, 0)])


class PhaseStates(unittest.TestCase):
    def setUp(self):
        self.table = table_of([(0, -2.0, 0.0, 0.0), (0, 3.0, 0.0, 0.0), (0, 0.0, 1.5, -0.5), (1, 0.0, -1.0, 2.0)])

    def test_known_answer(self):
        # each state's skew (Q's rising crossing after I's less 90 degrees) and each phase's duty come back;
        # a phase's duty moves its rising crossing back by half its change (I at 51.5 % and Q at 49.5 %:
        # Q's rising crossing 3.6 degrees later)
        measured, spread = detector.phase_states(detector.Waves(phase_wave(self.table)), self.table)
        for (skew, di, dq), state in zip(measured, self.table):
            self.assertAlmostEqual(skew, state[1] + 1.8 * (state[2] - state[3]), delta=0.01)
            self.assertAlmostEqual(di, state[2], delta=0.005)
            self.assertAlmostEqual(dq, state[3], delta=0.005)
        self.assertLess(spread, 0.01)
        self.assertEqual(detector.check_phases(measured, spread, self.table)[0] < 0.01, True)

    def test_q_upside_down_is_caught(self):
        # qp and qn swapped put Q's rising crossing 180 degrees away: the check stops the bench
        measured, spread = detector.phase_states(detector.Waves(phase_wave(self.table, swap_q=True)), self.table)
        self.assertGreater(abs(measured[0][0] - self.table[0][1]), 170)
        with self.assertRaises(RuntimeError) as caught:
            detector.check_phases(measured, spread, self.table)
        verdict("check_phases", caught.exception)

    def test_duty_sign_and_unsteady_phases(self):
        # a duty with its sign swapped fails the check; a phase moving within a state fails it too
        measured, spread = detector.phase_states(detector.Waves(phase_wave(self.table)), self.table)
        flipped = [(s, -di, dq) for s, di, dq in measured]
        with self.assertRaises(RuntimeError):
            detector.check_phases(flipped, spread, self.table)
        with self.assertRaises(RuntimeError):
            detector.check_phases(measured, 0.2, self.table)

    def test_flat_or_missing_phase_fails(self):
        # a state without crossings, or a phase not saved, raises
        wave = phase_wave(self.table)
        wave["v(qp)"] = np.full_like(wave["time"], VCC)
        wave["v(qn)"] = np.full_like(wave["time"], VCC - 0.3)
        with self.assertRaises(ValueError):
            detector.phase_states(detector.Waves(wave), self.table)
        wave = phase_wave(self.table)
        del wave["v(in)"]
        with self.assertRaises(KeyError):
            detector.phase_states(detector.Waves(wave), self.table)


class PhaseEdge(unittest.TestCase):
    def test_sine_and_sharp_edge(self):
        # a 4 GHz sine's 10-90 % is 2 asin(0.8) / (2 pi f) = 73.8 ps; tanh(5.5 sin) gives about 16 ps;
        # the swing is ip's single-ended peak to peak
        t = np.arange(0, 3 * NS, 0.25 * PS)
        for shape, want in ((np.sin(2 * np.pi * detector.F * t), 2 * math.asin(0.8) / (2 * math.pi * detector.F)),
                            (np.tanh(5.5 * np.sin(2 * np.pi * detector.F * t)) / math.tanh(5.5),
                             2 * math.asin(math.atanh(0.8 * math.tanh(5.5)) / 5.5) / (2 * math.pi * detector.F))):
            waves = detector.Waves({"time": t, "v(ip)": VCC - 0.15 + 0.15 * shape, "v(in)": VCC - 0.15 - 0.15 * shape})
            edge, swing = detector.phase_edge(waves, 1 * NS, 3 * NS)
            self.assertAlmostEqual(edge / want, 1.0, delta=0.005)
            self.assertAlmostEqual(swing, 0.3, delta=1e-3)

    def test_flat_phase_fails(self):
        # ip - in that does not move has no edge
        t = np.arange(0, 3 * NS, 1 * PS)
        waves = detector.Waves({"time": t, "v(ip)": np.full_like(t, VCC), "v(in)": np.full_like(t, VCC)})
        with self.assertRaises(ValueError):
            detector.phase_edge(waves, 1 * NS, 3 * NS)


class CheckChop(unittest.TestCase):
    def test_levels(self):
        # chb_h high in chop 0 and low in chop 1 passes; a level shifter stuck high in chop 1 stops the bench
        table = detector.states()
        wave = detector_waves(table, {key: [0.0] * 10 for key in detector.DETECTORS})
        detector.check_chop(detector.Waves(wave), table, VCC)
        wave["v(xddq.chb_h)"] = np.full_like(wave["time"], VCC)
        with self.assertRaises(RuntimeError) as caught:
            detector.check_chop(detector.Waves(wave), table, VCC)
        verdict("check_chop", caught.exception)


class SameSample(unittest.TestCase):
    def test_same_and_other_draw(self):
        # two runs starting at the same operating point pass (their difference returned); 1 mV apart fails
        t = np.arange(0, 1 * NS, 1 * PS)
        a = detector.Waves({"time": t, "v(x)": np.full_like(t, 1.0), "v(y)": np.full_like(t, 2.0)})
        b = detector.Waves({"time": t, "v(x)": np.full_like(t, 1.0 + 5e-6), "v(y)": np.linspace(2.0, 3.0, len(t))})
        self.assertAlmostEqual(detector.same_sample(a, b), 5e-6, delta=1e-9)
        c = detector.Waves({"time": t, "v(x)": np.full_like(t, 1.001), "v(y)": np.full_like(t, 2.0)})
        with self.assertRaises(RuntimeError) as caught:
            detector.same_sample(a, c)
        verdict("same_sample", caught.exception)
        d = detector.Waves({"time": t, "v(z)": np.full_like(t, 1.0)})
        with self.assertRaises(RuntimeError):
            detector.same_sample(a, d)


class Lines(unittest.TestCase):
    def test_line_known_answer(self):
        # y = 0.5 mV + 2 mV x: offset, gain and a zero residual come back; one distinct x or a NaN raises
        a, g, r = detector.line([-1, 0, 1], [-1.5e-3, 0.5e-3, 2.5e-3])
        self.assertAlmostEqual(a, 0.5e-3, delta=1e-12)
        self.assertAlmostEqual(g, 2e-3, delta=1e-12)
        self.assertLess(r, 1e-12)
        with self.assertRaises(ValueError):
            detector.line([1, 1], [0, 1e-3])
        with self.assertRaises(ValueError):
            detector.line([0, 1], [0, float("nan")])

    def test_bracket_known_line(self):
        # y = 0.5 + 2 x (mV), flip 1.5 mV: the trip at +0.5 between the states at 0 and 1
        trip, lo, hi = detector.bracket_trip([-1, 0, 1, 2], [-1.5e-3, 0.5e-3, 2.5e-3, 4.5e-3], 1.5e-3, 2.5)
        self.assertAlmostEqual(trip, 0.5, delta=1e-12)
        self.assertEqual((lo, hi), (0.0, 1.0))

    def test_bracket_both_orders_and_signs(self):
        # the states in any order give the same trip; a falling line (chop 1) trips on the other side
        x, y = [2, -1, 1, 0], [4.5e-3, -1.5e-3, 2.5e-3, 0.5e-3]
        self.assertAlmostEqual(detector.bracket_trip(x, y, 1.5e-3, 2.5)[0], 0.5, delta=1e-12)
        self.assertAlmostEqual(detector.bracket_trip(x[::-1], y[::-1], 1.5e-3, 2.5)[0], 0.5, delta=1e-12)
        falling = [-v for v in y]
        self.assertAlmostEqual(detector.bracket_trip(x, falling, 1.5e-3, 2.5)[0], -1.0, delta=1e-12)
        self.assertAlmostEqual(detector.bracket_trip(x, falling, -1.5e-3, 2.5)[0], 0.5, delta=1e-12)

    def test_bent_detector_uses_the_bracketing_pair(self):
        # y = x + 0.01 x^3 (bent): the trip between the pair at 9 and 10 lies 0.02 from the true 9.5,
        # against 8.4 for the line through the states at -1, 0 and 1
        x = [-1, 0, 1, 9, 10]
        y = [v + 0.01 * v ** 3 for v in x]
        flip = 9.5 + 0.01 * 9.5 ** 3
        trip, lo, hi = detector.bracket_trip(x, y, flip, 2.5)
        self.assertEqual((lo, hi), (9.0, 10.0))
        self.assertAlmostEqual(trip, 9.5, delta=0.025)
        a, g, _ = detector.line(x[:3], y[:3])
        self.assertGreater(abs((flip - a) / g - 9.5), 0.9)

    def test_trip_outside_the_states_fails(self):
        # a trip beyond every state is never extrapolated: Unbracketed, with the nearest states' estimate
        for flip, estimate in ((9e-3, 4.25), (-6e-3, -3.25)):
            with self.assertRaises(detector.Unbracketed) as caught:
                detector.bracket_trip([-1, 0, 1, 2], [-1.5e-3, 0.5e-3, 2.5e-3, 4.5e-3], flip, 2.5)
            self.assertAlmostEqual(caught.exception.estimate, estimate, delta=1e-9)
        verdict("bracket_trip", caught.exception)

    def test_pair_too_wide_fails(self):
        # states 10 apart around the trip are not trusted (width 2.5): Unbracketed, estimate inside them
        with self.assertRaises(detector.Unbracketed) as caught:
            detector.bracket_trip([0, 10], [0.0, 10e-3], 4e-3, 2.5)
        self.assertAlmostEqual(caught.exception.estimate, 4.0, delta=1e-9)

    def test_garbled_states_fail(self):
        # a NaN, one state only, x and y of different lengths, or an output crossing twice raise ValueError
        for x, y in (([0, 1], [0.0, float("nan")]), ([0], [0.0]), ([0, 1, 2], [0.0, 1e-3])):
            with self.assertRaises(ValueError):
                detector.bracket_trip(x, y, 0.5e-3, 2.5)
        with self.assertRaises(ValueError):
            detector.bracket_trip([0, 1, 2], [0.0, 1e-3, 0.0], 0.5e-3, 2.5)


class TripPoints(unittest.TestCase):
    def test_picks_each_detectors_states(self):
        # the I-Q detector from the states at 50 % duty against skew, each duty detector from the states at
        # no skew against its own phase's duty; what the states do not bracket comes back as Unbracketed
        table = table_of([(0, 0, 0, 0), (0, 0.8, 0, 0), (0, 0, -1, 0.3), (0, 0, 1, 0.7),
                          (1, 5, 0, 0), (1, 7, 0, 0), (1, 0, 2.3, 3), (1, 0, 2.7, 2)])
        measured = [(s[1], s[2], s[3]) for s in table]
        y = {"iq": [2e-3 * s[1] for s in table], "di": [1e-3 * s[2] for s in table], "dq": [-1e-3 * s[3] for s in table]}
        flips = {"iq": 1e-3, "di": 2.5e-3, "dq": -0.5e-3}
        found, missing = detector.trip_points(table, y, measured, flips)
        self.assertAlmostEqual(found["iq", 0][0], 0.5, delta=1e-12)
        self.assertAlmostEqual(found["di", 1][0], 2.5, delta=1e-12)
        self.assertAlmostEqual(found["dq", 0][0], 0.5, delta=1e-12)
        self.assertEqual(set(missing), {("iq", 1), ("di", 0), ("dq", 1)})
        self.assertAlmostEqual(missing["iq", 1].estimate, 0.5, delta=1e-9)

    def test_bracket_states_through_the_source_map(self):
        # the pairs sit at estimate +- HALF_WIDTH in simulated units, turned into states by (x - a) / b of
        # their chop state; the I-Q detector's pair at the duties that give 50 % simulated duty
        mapping = {("iq", 0): (0.1, 1.0), ("iq", 1): (-0.1, 1.0), ("di", 0): (0.0, 1.25), ("di", 1): (0.2, 1.2),
                   ("dq", 0): (0.0, 1.0), ("dq", 1): (-0.1, 1.1)}
        centres = {("iq", 0): 5.0, ("iq", 1): -4.0, ("di", 0): 1.0, ("di", 1): -1.0, ("dq", 0): 0.5, ("dq", 1): -0.5}
        table = detector.bracket_states({("iq", 1), ("di", 0)}, centres, mapping)
        h = detector.HALF_WIDTH
        self.assertEqual([s[0] for s in table], [0, 0, 1, 1])
        self.assertAlmostEqual(table[0][2], (1.0 - h["di"]) / 1.25, delta=1e-12)
        self.assertAlmostEqual(table[1][3], 0.5 + h["dq"], delta=1e-12)
        self.assertEqual(sorted(round(s[1], 9) for s in table[2:]), [round(-4.0 - h["iq"] + 0.1, 9), round(-4.0 + h["iq"] + 0.1, 9)])
        for s in table[2:]:
            self.assertAlmostEqual(s[2], -0.2 / 1.2, delta=1e-12)
            self.assertAlmostEqual(s[3], 0.1 / 1.1, delta=1e-12)

    def test_source_map(self):
        # simulated duty 1.16 times the state's (+0.2 % in chop 1) and skew 0.1 degree late come back as
        # the map's lines, the skew taken without the duty difference's 1.8 degree a %; a duty of the
        # wrong sign fails
        table = detector.states()
        measured = [(s[1] + 0.1 + 1.8 * (1.16 * s[2] - 1.16 * s[3]), 1.16 * s[2] + 0.2 * s[0], 1.16 * s[3]) for s in table]
        measured = [(m[0] + 1.8 * 0.2 * s[0], m[1], m[2]) for m, s in zip(measured, table)]
        mapping = detector.source_map(table, measured)
        self.assertAlmostEqual(mapping["iq", 0][0], 0.1, delta=1e-9)
        self.assertAlmostEqual(mapping["iq", 1][0], 0.1, delta=1e-9)
        self.assertAlmostEqual(mapping["di", 0][1], 1.16, delta=1e-9)
        self.assertAlmostEqual(mapping["di", 1][0], 0.2, delta=1e-9)
        with self.assertRaises(RuntimeError):
            detector.source_map(table, [(s[1], -s[2], s[3]) for s in table])

    def test_iq_states_at_50_percent_only(self):
        # the I-Q detector's trip comes only from states whose phases both lie within DUTY_50 of 50 %: with
        # one phase 0.3 % off in every state there is none, and the estimate for the next pair is given
        table = table_of([(0, 0, 0, 0), (0, 0.8, 0, 0), (0, 0, -0.2, -0.2), (0, 0, 0.2, 0.2),
                          (1, 0, 0.2, 0.2), (1, 0, -0.2, -0.2), (1, 0.8, 0, 0), (1, 0, 0, 0)])
        y = {"iq": [2e-3 * s[1] for s in table], "di": [1e-3 * s[2] for s in table], "dq": [1e-3 * s[3] for s in table]}
        flips = {"iq": 1e-3, "di": 0.0, "dq": 0.0}
        at50 = [(s[1], s[2], s[3] + (0.005 if s[1] else 0.0)) for s in table]
        found, missing = detector.trip_points(table, y, at50, flips)
        self.assertAlmostEqual(found["iq", 0][0], 0.5, delta=1e-12)
        self.assertEqual(missing, {})
        off = [(s[1], s[2] + 0.3, s[3]) for s in table]
        found, missing = detector.trip_points(table, y, off, flips)
        self.assertIn(("iq", 0), missing)
        self.assertAlmostEqual(missing["iq", 0].estimate, 0.5, delta=1e-12)


class Flips(unittest.TestCase):
    def test_known_log(self):
        # the three flip points from the cmp run's echo lines, in volts
        flips = detector.parse_flips((CASES / "detector_cmp.log").read_text())
        self.assertAlmostEqual(flips["iq"], 3.66213e-05, delta=1e-12)
        self.assertAlmostEqual(flips["di"], 0.00818115, delta=1e-12)
        self.assertAlmostEqual(flips["dq"], -0.00548583, delta=1e-12)

    def test_missing_garbled_or_at_the_span_end_fails(self):
        # a log cut before the dq line, a garbled value, a nan, and a flip at the bisection's end raise
        text = (CASES / "detector_cmp.log").read_text()
        for bad in ((CASES / "detector_cmp_truncated.log").read_text(),
                    text.replace("flip_di = 0.00818115", "flip_di = 0.0081x8115"),
                    text.replace("flip_di = 0.00818115", "flip_di = nan"),
                    text.replace("flip_dq = -0.00548583", "flip_dq = -0.0599927"),
                    text.replace("flip_iq = 3.66213E-05", "flip_iq = 0.0599927")):
            with self.assertRaises(RuntimeError) as caught:
                detector.parse_flips(bad)
        verdict("parse_flips", caught.exception)


class Figures(unittest.TestCase):
    def setUp(self):
        self.fitted = {(key, chop): (0.0, (1 if chop == 0 else -1) * gain, 1e-6)
                       for key, gain in (("iq", 2e-3), ("di", 7e-3), ("dq", 7e-3)) for chop in (0, 1)}
        self.flips = {"iq": 2e-3, "di": -7e-3, "dq": 3.5e-3}

    def found(self, iq, di, dq):
        return {(key, chop): (pair[chop], pair[chop] - 0.5, pair[chop] + 0.5)
                for key, pair in (("iq", iq), ("di", di), ("dq", dq)) for chop in (0, 1)}

    def test_known_answer_and_worst_in_both_orders(self):
        # chopped = mean of the chop states; the worst chop state and the worse duty detector are the larger
        # magnitudes whichever comes first; cmp's offset through the gain
        for iq, di, dq in (((3.0, -5.0), (1.0, -0.9), (0.2, -0.4)), ((-5.0, 3.0), (0.2, -0.4), (1.0, -0.9))):
            got = {name: value for name, value, _ in detector.figures(self.found(iq, di, dq), self.fitted, self.flips)}
            self.assertAlmostEqual(got["iq_trip_err_deg"], -1.0)
            self.assertAlmostEqual(got["iq_trip_worst_chop_deg"], 5.0)
            self.assertAlmostEqual(got["duty_trip_err_pct"], -0.1)
            self.assertAlmostEqual(got["iq_bracket_deg"], 1.0)
            self.assertAlmostEqual(got["iq_gain_mv_per_deg"], 2.0)
            self.assertAlmostEqual(got["cmp_iq_offset_deg"], 1.0)
            self.assertAlmostEqual(got["cmp_di_offset_pct"], -1.0)
            self.assertAlmostEqual(got["cmp_offset_mv"], -7.0)
        flips = {"iq": -2e-3, "di": 7.5e-3, "dq": -8e-3}
        got = {name: value for name, value, _ in detector.figures(self.found((0, 0), (0, 0), (0, 0)), self.fitted, flips)}
        self.assertAlmostEqual(got["cmp_offset_mv"], -8.0)

    def test_duty_worst_is_signed(self):
        # the worse duty detector keeps its sign: -0.06 % against +0.05 %, and +0.06 against -0.05
        got = {name: value for name, value, _ in
               detector.figures(self.found((0, 0), (0.94, -1.06), (1.05, -0.95)), self.fitted, self.flips)}
        self.assertAlmostEqual(got["duty_trip_err_pct"], -0.06)
        got = {name: value for name, value, _ in
               detector.figures(self.found((0, 0), (1.06, -0.94), (0.95, -1.05)), self.fitted, self.flips)}
        self.assertAlmostEqual(got["duty_trip_err_pct"], 0.06)

    def test_missing_trip_fails(self):
        # a detector's chop state without a trip point raises: no figure from half the states
        found = self.found((1, -1), (0, 0), (0, 0))
        del found["iq", 1]
        with self.assertRaises(KeyError):
            detector.figures(found, self.fitted, self.flips)


if __name__ == "__main__":
    unittest.main()
