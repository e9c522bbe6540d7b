"""Known-answer tests of the retime bench's measurements (benches/retime_post.py): ref's stop at the pin
(pin_stop), its edges (edge_10_90) and lag (pin_lag), the watchdog's figures (watchdog, watchdog_lines),
the retiming count (retiming) and the thin-oxide walk (thin_oxide); and the deck's sources (design review
R25: no ideal source on fb or bb, and every output into the logic's first stage). Synthetic waves are
built here; tests/cases/retime_walk.sp is a small hand-written retime (not generated). No test runs ngspice."""

import pathlib
import re
import sys
import unittest

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
import retime_post as rp  # noqa: E402

NS, PS = 1e-9, 1e-12
VDD, HALF, TREF = 1.2, 0.6, 4 * NS


def edges_wave(t, rises, falls, ramp=50 * PS, fall_ramp=None, vdd=VDD):
    """0..vdd with linear edges centred on each rise and fall time: rising edges of ramp and falling
    edges of fall_ramp (ramp when None), 0-100 %; low before the first edge if it is a rise."""
    fall_ramp = ramp if fall_ramp is None else fall_ramp
    marks = sorted([(r, 1) for r in rises] + [(f, 0) for f in falls])
    level = 0.0 if not marks or marks[0][1] == 1 else vdd
    times, values = [t[0]], [level]
    for at, up in marks:
        width = ramp if up else fall_ramp
        times += [at - width / 2, at + width / 2]
        values += [vdd * (1 - up), vdd * up]
    times.append(t[-1])
    values.append(values[-1])
    return np.interp(t, times, values)


def ref_train(t, first, count, tref=TREF):
    """Rising edges at first + k tref and falling edges tref/2 later, for count cycles."""
    rises = first + tref * np.arange(count)
    return rises, rises + tref / 2


class PinStop(unittest.TestCase):
    def setUp(self):
        self.t = np.arange(0, 1500 * NS, 10 * PS)
        r1, f1 = ref_train(self.t, 2 * NS, 50)              # last edge: the 50th fall at 200 ns
        r2, f2 = ref_train(self.t, 1202 * NS, 70)
        self.ref = edges_wave(self.t, np.r_[r1, r2], np.r_[f1, f2])

    def test_known_stop(self):
        # checks: ref's last edge before the stop is its falling edge at 200 ns (not the rising one at
        # 198 ns) and its first edge back the rising one at 1202 ns
        last, back = rp.pin_stop(self.t, self.ref, HALF, 200 * NS, 1202 * NS, TREF)
        self.assertAlmostEqual(last / NS, 200.0, places=6)
        self.assertAlmostEqual(back / NS, 1202.0, places=6)

    def test_stop_away_from_the_deck_fails(self):
        # checks: a stop 2 ns from the deck's tlast, or a ref that never returns, raises ValueError
        with self.assertRaises(ValueError):
            rp.pin_stop(self.t, self.ref, HALF, 202 * NS, 1202 * NS, TREF)
        stopped = np.where(self.t > 600 * NS, 0.0, self.ref)
        with self.assertRaises(ValueError):
            rp.pin_stop(self.t, stopped, HALF, 200 * NS, 1202 * NS, TREF)


class PinEdges(unittest.TestCase):
    def test_edges_and_lag(self):
        # checks: ref of 150 ps rising and 100 ps falling edges (0-100 %) reads 120 and 80 ps from 10 to
        # 90 %; ref 5 ps after fb lags +5 ps, 5 ps before it -5 ps
        t = np.arange(0, 40 * NS, 1 * PS)
        r, f = ref_train(t, 2 * NS, 9)
        ref = edges_wave(t, r, f, ramp=150 * PS, fall_ramp=100 * PS)
        self.assertAlmostEqual(rp.edge_10_90(t, ref, VDD, True) / PS, 120.0, delta=0.01)
        self.assertAlmostEqual(rp.edge_10_90(t, ref, VDD, False) / PS, 80.0, delta=0.01)
        self.assertAlmostEqual(rp.pin_lag(r + 5 * PS, r) / PS, 5.0, places=6)
        self.assertAlmostEqual(rp.pin_lag(r - 5 * PS, r) / PS, -5.0, places=6)

    def test_no_edge_fails(self):
        # checks: a ref that never swings full and no edges for the lag raise ValueError
        t = np.arange(0, 10 * NS, 1 * PS)
        with self.assertRaises(ValueError):
            rp.edge_10_90(t, 0.5 * np.sin(2 * np.pi * 250e6 * t) + 0.6, VDD, True)
        with self.assertRaises(ValueError):
            rp.pin_lag([], [1e-9])


class Watchdog(unittest.TestCase):
    TLAST, TBACK = 200 * NS, 1202 * NS

    def refok(self, t, fall=None, back=None, glitches=()):
        """refok: rises at 30 ns, falls at fall, rises again at back, and drops for 1 ns at each glitch."""
        rises, falls = [30 * NS], []
        if fall is not None:
            falls.append(fall)
        if back is not None:
            rises.append(back)
        for g in glitches:
            falls.append(g)
            rises.append(g + 1 * NS)
        return edges_wave(t, rises, falls)

    def setUp(self):
        self.t = np.arange(0, 1482 * NS, 10 * PS)

    def test_known_answer(self):
        # checks: a fall 3.1 fb cycles after ref's last edge and a return 6.2 ns after it read 3.100
        # cycles, 6.200 ns and 1.550 cycles, with no drop and no note
        dog = rp.watchdog(self.t, self.refok(self.t, self.TLAST + 3.1 * TREF, self.TBACK + 6.2 * NS),
                          HALF, self.TLAST, self.TBACK, TREF)
        self.assertAlmostEqual(dog["fall_cycles"], 3.1, places=6)
        self.assertAlmostEqual(dog["return_ns"], 6.2, places=6)
        self.assertAlmostEqual(dog["return_cycles"], 1.55, places=6)
        self.assertEqual(dog["drops"], 0)
        self.assertEqual(dog["notes"], [])

    def test_drops_in_lock_counted_both_sides(self):
        # checks: a drop before the stop and one after the return count 2; one inside the stop none
        dog = rp.watchdog(self.t, self.refok(self.t, self.TLAST + 3.1 * TREF, self.TBACK + 6.2 * NS,
                                             glitches=(100 * NS, 700 * NS, 1300 * NS)),
                          HALF, self.TLAST, self.TBACK, TREF)
        self.assertEqual(dog["drops"], 2)
        self.assertAlmostEqual(dog["fall_cycles"], 3.1, places=6)

    def test_failing_watchdog_prints_its_bound(self):
        # checks: a watchdog that never falls in the stop prints the stop's length, 250.5 fb cycles (which
        # the row's 64 fails), and one that never returns prints the time to the end, 70 cycles, each
        # with its note: the failing verdict, printed
        dog = rp.watchdog(self.t, self.refok(self.t), HALF, self.TLAST, self.TBACK, TREF)
        lines = rp.watchdog_lines(dog)
        print("\nretime watchdog, failing case:\n  " + "\n  ".join(lines))
        self.assertIn("refok_fall_fb_cycles = 250.500", lines)
        self.assertIn("refok_return_fb_cycles = 70.000", lines)
        self.assertTrue(any("did not fall" in line for line in lines))
        self.assertTrue(any("did not rise again" in line for line in lines))
        self.assertGreater(dog["fall_cycles"], 64)
        self.assertGreater(dog["return_cycles"], 64)

    def test_never_rises_or_nan_fails(self):
        # checks: a refok that never rises, and a NaN in it, raise ValueError
        with self.assertRaises(ValueError):
            rp.watchdog(self.t, np.zeros_like(self.t), HALF, self.TLAST, self.TBACK, TREF)
        bad = self.refok(self.t, self.TLAST + 3.1 * TREF, self.TBACK + 6.2 * NS)
        bad[1000] = np.nan
        with self.assertRaises(ValueError):
            rp.watchdog(self.t, bad, HALF, self.TLAST, self.TBACK, TREF)


PATTERN = [1, 1, 1, 0, 0, 1, 0]


class Retiming(unittest.TestCase):
    """ref at 250 MHz from 2 ns, a decision d_k a ref edge (PATTERN repeated; bb changes 250 ps after
    edge k), clk_log rising 300 ps after every even ref edge, and (bb1, bb0) changing 2 ns after each
    clk_log rise to the pair the next clk_log rise should sample: (d_{k-2}, d_{k-1}) at edge k."""

    CYCLES = 110

    def build(self, order=(2, 1), every=2, clk_delay=300 * PS):
        t = np.arange(0, (2 + 4 * self.CYCLES + 4) * NS, 5 * PS)
        r, f = ref_train(t, 2 * NS, self.CYCLES)
        d = [PATTERN[k % 7] for k in range(self.CYCLES)]
        ref = edges_wave(t, r, f)
        bb = np.zeros_like(t)
        for k, at in enumerate(r):
            bb = np.where(t >= at + 250 * PS, VDD * d[k], bb)
        clk_up = [r[k] + clk_delay for k in range(0, self.CYCLES, every)]
        clk = edges_wave(t, clk_up, [c + 2 * NS for c in clk_up])
        bb1, bb0 = np.zeros_like(t), np.zeros_like(t)
        for k in range(0, self.CYCLES - every, every):
            # from 2 ns after the clk_log rise at edge k: the pair for the rise at edge k + every
            at = r[k] + clk_delay + 2 * NS
            j = k + every
            if j - order[0] >= 0:
                bb1 = np.where(t >= at, VDD * d[j - order[0]], bb1)
                bb0 = np.where(t >= at, VDD * d[j - order[1]], bb0)
        self.d = d
        return t, ref, clk, bb, bb1, bb0

    def windows(self, t):
        return [(2 * NS + 4 * TREF, t[-1] - TREF)]

    def test_known_right_pair(self):
        # checks: the right pair at every clk_log edge gives 0 errors, with a 2 ns margin (the pair changes
        # 2 ns after each clk_log rise), over at least 40 checked edges
        t, ref, clk, bb, bb1, bb0 = self.build()
        errors, margin, checked = rp.retiming(t, ref, clk, bb, bb1, bb0, HALF, self.windows(t), TREF)
        self.assertEqual(errors, 0)
        self.assertAlmostEqual(margin / NS, 2.0, delta=0.01)
        self.assertGreaterEqual(checked, 50)

    def test_swapped_pair_counted(self):
        # checks: bb1 and bb0 exchanged count one error at each checked edge whose two decisions differ
        t, ref, clk, bb, bb1, bb0 = self.build()
        errors, _, _ = rp.retiming(t, ref, clk, bb, bb0, bb1, HALF, self.windows(t), TREF)
        ref_up = np.arange(self.CYCLES) * TREF + 2 * NS
        start, end = self.windows(t)[0]
        want = sum(1 for k in range(2, self.CYCLES, 2) if start <= ref_up[k] < end and self.d[k - 2] != self.d[k - 1])
        self.assertGreater(want, 10)
        self.assertEqual(errors, want)

    def test_pair_a_cycle_late_counted(self):
        # checks: the pair of the edges three and two before (one cycle late) is counted wrong
        t, ref, clk, bb, bb1, bb0 = self.build(order=(3, 2))
        self.assertGreater(rp.retiming(t, ref, clk, bb, bb1, bb0, HALF, self.windows(t), TREF)[0], 10)

    def test_clk_log_at_ref_rate_counted(self):
        # checks: clk_log rising at every ref edge (ref/1, not ref/2) fails the one-rise-a-pair count in
        # every pair of cycles
        t, ref, clk, bb, bb1, bb0 = self.build(every=1)
        errors, _, _ = rp.retiming(t, ref, clk, bb, bb1, bb0, HALF, self.windows(t), TREF)
        self.assertGreaterEqual(errors, 50)

    def test_too_few_or_nan_fails(self):
        # checks: a window with fewer than 40 checkable clk_log edges, and a NaN on clk_log, raise ValueError
        t, ref, clk, bb, bb1, bb0 = self.build()
        with self.assertRaises(ValueError):
            rp.retiming(t, ref, clk, bb, bb1, bb0, HALF, [(20 * NS, 200 * NS)], TREF)
        clk = clk.copy()
        clk[2000] = np.nan
        with self.assertRaises(ValueError):
            rp.retiming(t, ref, clk, bb, bb1, bb0, HALF, self.windows(t), TREF)


class ThinOxide(unittest.TestCase):
    """tests/cases/retime_walk.sp: xm1 (ref, net1, vss), xm2 (bb1, net1, vdd) thin, xmhv thick."""

    def setUp(self):
        t = np.linspace(0, 10 * NS, 1001)
        self.text = (CASES / "retime_walk.sp").read_text()
        # net1 dips to -0.15 V: xm2 sees vdd - net1 = 1.35 V; xm1 sees at most ref 1.0 V + 0.15 V = 1.15 V;
        # the thick-oxide device sees 2.0 V across fb and bb0, which the walk leaves out
        self.wave = {"time": t, "v(xret.net1)": -0.15 * np.sin(np.pi * t / (10 * NS)), "v(ref)": np.full_like(t, 1.0),
                     "v(vdd)": np.full_like(t, 1.2), "v(bb1)": np.full_like(t, 0.6), "v(bb0)": np.full_like(t, 2.0),
                     "v(fb)": np.zeros_like(t)}

    def test_known_worst(self):
        # checks: the worst is 1.35 V on xret.xm2 across net1 and vdd, of the 2 thin-oxide devices
        worst, where, count = rp.thin_oxide(self.wave, self.text)
        self.assertAlmostEqual(worst, 1.35, places=4)
        self.assertEqual(where, "xret.xm2 xret.net1-vdd")
        self.assertEqual(count, 2)

    def test_either_order(self):
        # checks: the same worst with the devices listed in the other order, and with xm1 the worse one
        swapped = self.text.replace("xm1 net1", "xmA net1").replace("xm2 bb1", "xm1 bb1").replace("xmA net1", "xm2 net1")
        worst, where, _ = rp.thin_oxide(self.wave, swapped)
        self.assertAlmostEqual(worst, 1.35, places=4)
        self.assertEqual(where, "xret.xm1 xret.net1-vdd")
        wave = dict(self.wave)
        wave["v(ref)"] = np.full_like(self.wave["v(ref)"], 1.3)      # xm1: 1.3 + 0.15 = 1.45 V
        worst, where, _ = rp.thin_oxide(wave, self.text)
        self.assertAlmostEqual(worst, 1.45, places=4)
        self.assertTrue(where.startswith("xret.xm1 "), where)

    def test_nan_unsaved_or_none_fails(self):
        # checks: a NaN node raises ValueError (not skipped as no stress), an unsaved node KeyError, a
        # retime with no thin-oxide device ValueError
        wave = dict(self.wave)
        wave["v(xret.net1)"] = self.wave["v(xret.net1)"] + np.where(np.arange(1001) == 500, np.nan, 0.0)
        with self.assertRaises(ValueError):
            rp.thin_oxide(wave, self.text)
        wave = dict(self.wave)
        del wave["v(bb1)"]
        with self.assertRaises(KeyError):
            rp.thin_oxide(wave, self.text)
        no_thin = "\n".join(line for line in self.text.splitlines() if not re.match(r"xm[12] ", line))
        with self.assertRaises(ValueError):
            rp.thin_oxide(self.wave, no_thin)


class DeckSources(unittest.TestCase):
    """benches/retime.sp (design review R25): fb and bb are driven by device stages, never by a source,
    and each of retime's outputs drives the logic's first stage (a kit cell input)."""

    def setUp(self):
        text = re.sub(r"\n\+", " ", (ROOT / "benches" / "retime.sp").read_text().lower())
        self.lines = [line.split(";")[0].split() for line in text.splitlines()
                      if line.strip() and not line.startswith("*") and not line.startswith(".")]

    def test_no_source_on_fb_or_bb(self):
        # checks: no V or I source has fb or bb as a node, and a MOS drain of the deck drives each
        for line in self.lines:
            if line[0][0] in "vi":
                self.assertFalse({"fb", "bb"} & set(line[1:3]), " ".join(line))
        drains = {line[1] for line in self.lines if line[0].startswith("xm")}
        self.assertTrue({"fb", "bb"} <= drains)

    def test_outputs_load_the_logic(self):
        # checks: bb1, bb0 and refok are each a kit flop's D, clk_log the flops' clock and a kit buffer's input
        flops = [line for line in self.lines if line[-1] == "sg13g2_dfrbp_1"]
        self.assertEqual(sorted(line[4] for line in flops), ["bb0", "bb1", "refok"])
        self.assertTrue(all(line[3] == "clk_log" for line in flops))
        self.assertTrue(any(line[-1].startswith("sg13g2_buf") and line[2] == "clk_log" for line in self.lines))

    def test_missing_param_fails(self):
        # checks: a .param the deck does not have raises KeyError
        with self.assertRaises(KeyError):
            rp.deck_param("tnowhere")
        self.assertAlmostEqual(rp.deck_param("tref"), 4e-9)


if __name__ == "__main__":
    unittest.main()
