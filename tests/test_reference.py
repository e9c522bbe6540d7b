"""Tests of the reference's helpers in benches/ngspice.py (design review R20): the worse of a figure
over the two ends of ref's transition (the sampler bench's row figures), the ramp of a stated 10-90 %
transition, and the retime deck's driver lines, which are written out in the deck itself, against the
project's driver. Run with `python3 -m unittest discover -s tests` (make unit)."""

import math
import pathlib
import re
import sys
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import ngspice  # noqa: E402
import retime_post  # noqa: E402

import numpy as np  # noqa: E402


class WorseEnd(unittest.TestCase):
    def test_max_in_both_orders(self):
        self.assertEqual(ngspice.worse_end({"t50": 1.25, "t150": 3.75}, "max"), ("t150", 3.75))
        self.assertEqual(ngspice.worse_end({"t150": 3.75, "t50": 1.25}, "max"), ("t150", 3.75))
        self.assertEqual(ngspice.worse_end({"t50": 3.75, "t150": 1.25}, "max"), ("t50", 3.75))

    def test_min_in_both_orders(self):
        self.assertEqual(ngspice.worse_end({"t50": -240.4, "t150": -310.0}, "min"), ("t150", -310.0))
        self.assertEqual(ngspice.worse_end({"t150": -310.0, "t50": -240.4}, "min"), ("t150", -310.0))

    def test_magnitude_keeps_the_sign(self):
        # a two-sided row: -5 is worse than +2, and +3 worse than -1, whichever end comes first
        for values, want in (({"t50": 2.0, "t150": -5.0}, ("t150", -5.0)),
                             ({"t150": -5.0, "t50": 2.0}, ("t150", -5.0)),
                             ({"t50": -1.0, "t150": 3.0}, ("t150", 3.0)),
                             ({"t50": 3.0, "t150": -1.0}, ("t50", 3.0))):
            self.assertEqual(ngspice.worse_end(values, "magnitude"), want)

    def test_magnitude_is_not_max(self):
        # the larger value is not the worse one here: a max would give +4, a magnitude -9
        self.assertEqual(ngspice.worse_end({"t50": 4.0, "t150": -9.0}, "magnitude")[1], -9.0)
        self.assertEqual(ngspice.worse_end({"t50": 4.0, "t150": -9.0}, "max")[1], 4.0)

    def test_missing_or_garbled_figures_fail(self):
        for values in ({}, {"t50": 1.0, "t150": None}, {"t50": float("nan"), "t150": 1.0},
                       {"t50": "1.2 ps", "t150": 1.0}, {"t50": math.inf, "t150": 1.0}):
            with self.assertRaises(ValueError):
                ngspice.worse_end(values, "max")
        with self.assertRaises(ValueError):
            ngspice.worse_end({"t50": 1.0, "t150": 2.0}, "mean")


class Ramp(unittest.TestCase):
    def test_ramp_of_a_10_90_transition(self):
        # a linear edge spends 80 % of its ramp between 10 and 90 %
        self.assertAlmostEqual(ngspice.ref_ramp(150e-12), 187.5e-12, delta=1e-16)
        self.assertAlmostEqual(ngspice.ref_ramp(50e-12), 62.5e-12, delta=1e-16)
        self.assertEqual(ngspice.REF_TRANSITIONS, (50e-12, 150e-12))


class RetimeDeck(unittest.TestCase):
    """benches/retime.sp is a plain deck that signoff runs itself, so its driver is written out: it must
    be the project's, at the slower end of the transition."""

    deck = (ROOT / "benches" / "retime.sp").read_text()

    def test_driver_lines_are_the_projects(self):
        for line in ngspice.reference_driver("ref_src", "ref"):
            self.assertIn(line, self.deck.splitlines(), f"retime.sp lacks the driver's line {line!r}")

    def test_source_edges_are_the_slower_end(self):
        ramp = re.search(r"(?m)^\.param\s+tramp\s*=\s*([\d.]+)p", self.deck)
        self.assertIsNotNone(ramp, "retime.sp has no .param tramp")
        self.assertAlmostEqual(float(ramp[1]) * 1e-12, ngspice.ref_ramp(ngspice.REF_SLOW), delta=1e-16)
        # both pulse trains use it for their rise and fall, and feed the driver's source node
        trains = re.findall(r"(?m)^Vref[ab]\s+(\S+)\s+\S+\s+pulse\(0 \{vdd\} \S+ \{tramp\} \{tramp\} ", self.deck)
        self.assertEqual(sorted(trains), ["ref_src", "refa"])

    def test_no_ideal_edge_on_the_pin(self):
        # nothing but the driver's wire drives the pin: no source and no B element on node ref
        for line in self.deck.splitlines():
            words = line.split()
            if words and words[0][0].lower() in "vbei" and "ref" in words[1:3]:
                self.fail(f"retime.sp drives ref directly: {line}")


def clock(rise, fall, stop=None, back=None, vdd=1.2, period=4e-9, end=40e-9, step=0.5e-12):
    """A clock of linear edges (0-100 % ramps rise and fall), its rising edges' 50 % points at 2 ns plus
    whole periods, and none from stop to back (held low after the falling edge before stop)."""
    t = np.arange(0.0, end, step)
    v = np.zeros_like(t)
    start = 2e-9
    while start < end:
        running = stop is None or start < stop or start >= back
        if running:
            up = np.clip((t - (start - rise / 2)) / rise, 0, 1)
            down = np.clip((t - (start + period / 2 - fall / 2)) / fall, 0, 1)
            v = np.maximum(v, vdd * (up - down) * (t < start + period / 2 + fall))
        start += period
    return t, v


class RetimePin(unittest.TestCase):
    """retime_post.py's measurements of ref at the pin."""

    def test_edges_10_90(self):
        # ramps of 187.5 and 62.5 ps: 150 and 50 ps from 10 to 90 %, rising and falling told apart
        t, v = clock(187.5e-12, 62.5e-12)
        self.assertAlmostEqual(retime_post.edge_10_90(t, v, 1.2, True), 150e-12, delta=1e-12)
        self.assertAlmostEqual(retime_post.edge_10_90(t, v, 1.2, False), 50e-12, delta=1e-12)

    def test_edges_missing(self):
        t = np.arange(0.0, 10e-9, 1e-12)
        with self.assertRaises(ValueError):
            retime_post.edge_10_90(t, np.zeros_like(t), 1.2, True)

    def test_stop_at_the_pin(self):
        # rising edges at 2 + 4k ns; none from 18 to 30 ns: the last edge is the fall at 16 ns, the
        # first rise back at 30 ns
        t, v = clock(187.5e-12, 187.5e-12, stop=18e-9, back=30e-9)
        last, back = retime_post.pin_stop(t, v, 0.6, 16e-9, 30e-9, 4e-9)
        self.assertAlmostEqual(last, 16e-9, delta=1e-12)
        self.assertAlmostEqual(back, 30e-9, delta=1e-12)
        # a deck whose stop is elsewhere than the waveform's fails
        with self.assertRaises(ValueError):
            retime_post.pin_stop(t, v, 0.6, 12e-9, 26e-9, 4e-9)
        with self.assertRaises(ValueError):
            retime_post.pin_stop(t, np.zeros_like(t), 0.6, 16e-9, 30e-9, 4e-9)


if __name__ == "__main__":
    unittest.main()
