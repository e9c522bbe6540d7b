"""Known answers for benches/edge_noise.py, the arithmetic behind the model bench's jitter sources.

Run: python3 -m unittest discover -s tests
"""

import math
import pathlib
import sys
import unittest

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import edge_noise  # noqa: E402

K_T = 1.380649e-23 * 300.0


def rc_density(f, r, c):
    """The thermal noise density (V/rtHz) on C through R: 4kTR / (1 + (2 pi f R C)^2), whose
    integral over all frequencies is kT/C."""
    return np.sqrt(4 * K_T * r / (1 + (2 * np.pi * f * r * c) ** 2))


def rc_impedance(f, r, c):
    return r / np.sqrt(1 + (2 * np.pi * f * r * c) ** 2)


class NoiseRms(unittest.TestCase):
    def test_kt_over_c(self):
        # 1 kohm on 1 fF: kT/C = 4.14e-6 V^2, 2.035 mV rms; the sweep to 1e16 Hz holds all but 1e-4 of it
        f = np.geomspace(1e6, 1e16, 201)
        rms = edge_noise.noise_rms(f, rc_density(f, 1e3, 1e-15), f[-1])
        self.assertAlmostEqual(rms / math.sqrt(K_T / 1e-15), 1.0, delta=2e-3)

    def test_coarse_sweep_and_a_cut_top(self):
        # 10 points a decade, cut between points at the pole (15.9 GHz for 2 kohm, 5 fF): a single pole
        # holds 2/pi atan(1) = 1/2 of kT/C below its pole
        f = np.geomspace(1e4, 1e13, 91)
        f_pole = 1 / (2 * np.pi * 2e3 * 5e-15)
        rms = edge_noise.noise_rms(f, rc_density(f, 2e3, 5e-15), f_pole)
        self.assertAlmostEqual(rms ** 2 / (K_T / 5e-15), 0.5, delta=5e-3)

    def test_bad_inputs_raise(self):
        f = np.geomspace(1e6, 1e16, 201)
        d = rc_density(f, 1e3, 1e-15)
        d_nan = d.copy()
        d_nan[50] = np.nan
        for args in ((f, d_nan, 1e12), (f[::-1], d[::-1], 1e12), (f[:100], d, 1e12), (f[:2], d[:2], 1e7),
                     ([], [], 1e7), (f, -d, 1e12), (f, d, 1e17), (f, d, 1e5), (f, d, float("nan")), (f, d, None)):
            with self.assertRaises((ValueError, TypeError)):
                edge_noise.noise_rms(*args)


class NodeNoise(unittest.TestCase):
    def test_bandwidth_of_a_pole(self):
        f = np.geomspace(1e4, 1e13, 91)
        f_pole = 1 / (2 * np.pi * 3e3 * 20e-15)                  # 2.65 GHz
        self.assertAlmostEqual(edge_noise.node_bandwidth(f, rc_impedance(f, 3e3, 20e-15)) / f_pole, 1.0, delta=5e-3)

    def test_known_answer(self):
        # thermal noise of R on C, read as .noise gives it with a current input into the node:
        # onoise = sqrt(4kTR) |Z| / R, inoise = onoise / |Z|; up to 10 poles: kT/C 2/pi atan(10)
        f = np.geomspace(1e4, 1e13, 91)
        r, c = 3e3, 20e-15
        onoise = rc_density(f, r, c)
        inoise = onoise / rc_impedance(f, r, c)
        vn, f_node = edge_noise.node_noise(f, onoise, inoise)
        self.assertAlmostEqual(f_node * 2 * np.pi * r * c, 1.0, delta=5e-3)
        self.assertAlmostEqual(vn ** 2 / (K_T / c * 2 / np.pi * math.atan(10)), 1.0, delta=1e-2)

    def test_no_roll_off_or_bad_input_raises(self):
        f = np.geomspace(1e4, 1e9, 51)                          # stops below the 2.65 GHz pole
        r, c = 3e3, 20e-15
        onoise = rc_density(f, r, c)
        inoise = onoise / rc_impedance(f, r, c)
        with self.assertRaises(ValueError):
            edge_noise.node_noise(f, onoise, inoise)
        f = np.geomspace(1e4, 2e10, 71)                          # the pole inside, 10 poles not
        onoise = rc_density(f, r, c)
        inoise = onoise / rc_impedance(f, r, c)
        with self.assertRaises(ValueError):
            edge_noise.node_noise(f, onoise, inoise)
        f = np.geomspace(1e4, 1e13, 91)
        onoise = rc_density(f, r, c)
        inoise = onoise / rc_impedance(f, r, c)
        for bad in (np.zeros_like(f), np.where(f > 1e8, np.nan, inoise), inoise[:-1]):
            with self.assertRaises(ValueError):
                edge_noise.node_noise(f, onoise, bad)


class EdgeSigma(unittest.TestCase):
    def test_known_answer_both_edges(self):
        # 1 mV rms on a 10 V/ns edge: 0.1 ps, rising or falling
        self.assertAlmostEqual(edge_noise.edge_sigma(1e-3, 1e10) * 1e12, 0.1, places=12)
        self.assertAlmostEqual(edge_noise.edge_sigma(1e-3, -1e10) * 1e12, 0.1, places=12)
        self.assertAlmostEqual(edge_noise.edge_sigma(2e-3, 0.5e10) * 1e12, 0.4, places=12)

    def test_bad_inputs_raise(self):
        for vn, slew in ((None, 1e10), (1e-3, None), (float("nan"), 1e10), (1e-3, float("nan")),
                         (-1e-3, 1e10), (1e-3, 0.0)):
            with self.assertRaises(ValueError):
                edge_noise.edge_sigma(vn, slew)


class PathSigma(unittest.TestCase):
    def test_power_sum_and_weights(self):
        self.assertAlmostEqual(edge_noise.path_sigma([(3.0, 1.0), (4.0, 1.0)]), 5.0)
        self.assertAlmostEqual(edge_noise.path_sigma([(4.0, 1.0), (3.0, 1.0)]), 5.0)
        self.assertAlmostEqual(edge_noise.path_sigma([(2.0, 0.5)]), 1.0)
        self.assertAlmostEqual(edge_noise.path_sigma([(2.0, 0.5), (2.0, 0.5)]), math.sqrt(2.0))

    def test_bad_inputs_raise(self):
        for items in ([], [(float("nan"), 1.0)], [(1.0, None)], [(-1.0, 1.0)], [(1.0, -0.5)]):
            with self.assertRaises(ValueError):
                edge_noise.path_sigma(items)


class InBand(unittest.TestCase):
    def test_known_answer(self):
        # edges at 4 GHz: 10 kHz-100 MHz holds 2 * 99.99 MHz / 4 GHz = 5.0 % of the power
        self.assertAlmostEqual(edge_noise.in_band(1.0, 4e9, 10e3, 100e6), math.sqrt(0.049995), places=9)
        # the whole Nyquist band holds all of it
        self.assertAlmostEqual(edge_noise.in_band(0.3, 4e9, 0.0, 2e9), 0.3, places=12)

    def test_bad_inputs_raise(self):
        for args in ((1.0, 4e9, 10e3, 3e9), (1.0, 4e9, 1e8, 1e7), (float("nan"), 4e9, 10e3, 1e8),
                     (-1.0, 4e9, 10e3, 1e8), (1.0, None, 10e3, 1e8)):
            with self.assertRaises(ValueError):
                edge_noise.in_band(*args)


class Crossing(unittest.TestCase):
    def setUp(self):
        self.t = np.arange(0, 3e-9, 1e-12)
        self.v = np.cos(2 * np.pi * 1e9 * self.t)      # 1 V at 1 GHz: crossings at 0.25, 0.75, ... ns

    def test_first_and_last_with_their_sign(self):
        tc, slew = edge_noise.crossing(self.t, self.v, 0.0, after=0.1e-9)
        self.assertAlmostEqual(tc * 1e9, 0.25, places=5)
        self.assertAlmostEqual(slew / (2 * np.pi * 1e9), -1.0, delta=1e-4)     # falling
        tc, slew = edge_noise.crossing(self.t, self.v, 0.0, after=0.1e-9, before=1.0e-9, last=True)
        self.assertAlmostEqual(tc * 1e9, 0.75, places=5)
        self.assertAlmostEqual(slew / (2 * np.pi * 1e9), 1.0, delta=1e-4)      # rising

    def test_level_off_zero(self):
        # cos crosses 0.5 falling at 1/6 ns, with slew -2 pi f sin(pi/3)
        tc, slew = edge_noise.crossing(self.t, self.v, 0.5, after=0.0)
        self.assertAlmostEqual(tc * 1e9, 1 / 6, places=5)
        self.assertAlmostEqual(slew / (-2 * np.pi * 1e9 * math.sin(math.pi / 3)), 1.0, delta=2e-3)

    def test_no_crossing_or_bad_wave_raises(self):
        with self.assertRaises(ValueError):
            edge_noise.crossing(self.t, self.v, 2.0, after=0.0)
        with self.assertRaises(ValueError):
            edge_noise.crossing(self.t, self.v, 0.0, after=0.26e-9, before=0.74e-9)
        v = self.v.copy()
        v[10] = np.nan
        with self.assertRaises(ValueError):
            edge_noise.crossing(self.t, v, 0.0, after=0.0)
        with self.assertRaises(ValueError):
            edge_noise.crossing(self.t[:-1], self.v, 0.0, after=0.0)


if __name__ == "__main__":
    unittest.main()
