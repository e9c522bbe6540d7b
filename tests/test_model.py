"""Tests of the model bench's measurement code (benches/model.py; design review R24): the jitter over
the band and the row's figure, the tones in dBc, the spur figure, the disturbance's tone, the reference stop's figures, the
resampling onto the record, the DCO's fit, its steps and the codes it gives, the sampler's offset and
hysteresis, the dividers' delay, ngspice's transient time and timepoints, the edge run's crossings
and the jitter sources from them, the reference floor, the DCO's ISF, noise density and phase noise,
the tank disturbance's figures and its form in the model, the DCO's time with it, the model's noise
sources' sizes, a lock run's figures and the worst of them, and the names read from the netlist.

Run from the project's root: python3 -m unittest discover -s tests. No simulator runs: every input
is a synthetic wave or a hand-written case (tests/cases/model_cells*.spice). model.py (through the
loop and sampler benches it imports) reads signoff's $SIGNOFF_* variables when it is imported:
outside signoff the tests give them, where they are not set already, the typical corner's supplies,
the system's scratch folder and the hand-written netlist, which the benches only parse at import.
"""

import math
import pathlib
import sys
import unittest
from unittest import mock

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tests"))
import bench_env  # noqa: E402
bench_env.set_placeholders()
sys.path.insert(0, str(ROOT / "benches"))
import model  # noqa: E402
import loop   # noqa: E402

NS, PS = 1e-9, 1e-12


class AtTypical(unittest.TestCase):
    """A test whose measurement reads vdd / 2 (loop.VDD, from $SIGNOFF_VDD): held at the typical 1.2 V,
    whatever the variables were when the benches were imported."""
    def setUp(self):
        patcher = mock.patch.object(loop, "VDD", 1.2)
        patcher.start()
        self.addCleanup(patcher.stop)


def dbc_of(amplitude_ps):
    """A time tone's sideband at the 4 GHz phases, written out: theta = 2 pi 4e9 A, 20 log10(theta / 2)."""
    return 20 * math.log10(2 * math.pi * 4e9 * amplitude_ps * PS / 2)


class NetlistNames(unittest.TestCase):
    def tearDown(self):
        model.core_bases.cache_clear()
        model.bbpd_chains.cache_clear()

    def test_bases_and_chains_read_from_the_netlist(self):
        # the core's bases are XQ1's and XQ2's second nodes; each chain's nodes are its stages' drains, in order
        with mock.patch.object(loop, "NETLIST", str(CASES / "model_cells.spice")):
            model.core_bases.cache_clear()
            model.bbpd_chains.cache_clear()
            self.assertEqual(model.core_bases(), ("xtop.xdco.xcore.cb1", "xtop.xdco.xcore.cb2"))
            fb, ref = model.bbpd_chains()
        self.assertEqual(fb, ("xbbpd.f1", "xbbpd.f2", "xbbpd.f3", "xbbpd.f4"))
        self.assertEqual(ref, ("xbbpd.r1", "xbbpd.r2", "xbbpd.r3", "xbbpd.r4"))

    def test_missing_device_fails(self):
        # XQ2 and XMR3N left out: neither name list can be formed, and both raise
        with mock.patch.object(loop, "NETLIST", str(CASES / "model_cells_garbled.spice")):
            model.core_bases.cache_clear()
            model.bbpd_chains.cache_clear()
            with self.assertRaises(RuntimeError):
                model.core_bases()
            with self.assertRaises(RuntimeError) as caught:
                model.bbpd_chains()
        self.assertIn("xmr3n", str(caught.exception))


class BandJitter(unittest.TestCase):
    """band_jitter_ps: a 100 us record at 1 ns (bins of 10 kHz), tones on bins."""
    t = np.arange(100000) * NS

    def tone(self, amplitude_ps, f, phase=0.3):
        return amplitude_ps * np.sin(2 * np.pi * f * self.t + phase)

    def test_tone_in_band_gives_its_rms(self):
        # a 0.5 ps tone at 1 MHz: rms 0.5 / sqrt 2 = 0.35355 ps; the band's lowest bin is 10 kHz
        rms, lowest = model.band_jitter_ps(self.tone(0.5, 1e6) + 7.0)
        self.assertAlmostEqual(rms, 0.5 / math.sqrt(2), delta=0.002)
        self.assertAlmostEqual(lowest, 10e3, places=6)

    def test_two_tones_add_in_power(self):
        # 0.3 and 0.4 ps: sqrt(0.3^2 / 2 + 0.4^2 / 2) = 0.35355 ps (in amplitude they would give 0.49)
        rms, _ = model.band_jitter_ps(self.tone(0.3, 2e6) + self.tone(0.4, 30e6, 1.1))
        self.assertAlmostEqual(rms, 0.35355, delta=0.002)

    def test_tone_outside_band_is_left_out(self):
        # 1 ps at 200 MHz and at 150 MHz (above 100 MHz): under 1 % of its rms in the band
        for f in (200e6, 150e6):
            rms, _ = model.band_jitter_ps(self.tone(1.0, f))
            self.assertLess(rms, 0.007, f)

    def test_band_edges(self):
        # a 0.5 ps tone at 50 MHz is in a band to 60 MHz and out of one to 40 MHz; at 20 kHz it is out
        # of a band from 50 kHz (the Hann window spreads a bin's tone over one bin each side)
        x = self.tone(0.5, 50e6)
        self.assertAlmostEqual(model.band_jitter_ps(x, f_hi=60e6)[0], 0.35355, delta=0.002)
        self.assertLess(model.band_jitter_ps(x, f_hi=40e6)[0], 0.0035)
        y = self.tone(0.5, 20e3)
        self.assertAlmostEqual(model.band_jitter_ps(y)[0], 0.35355, delta=0.002)
        self.assertLess(model.band_jitter_ps(y, f_lo=50e3)[0], 0.0035)

    def test_short_record_starts_higher(self):
        # a 10 us record's first bin is 100 kHz, and the band starts there
        _, lowest = model.band_jitter_ps(self.tone(0.5, 1e6)[:10000])
        self.assertAlmostEqual(lowest, 100e3, places=6)

    def test_garbled_record_fails(self):
        # a NaN, an infinity, too few points, a 2-D record, a band with no bin, a bad step: each raises
        x = self.tone(0.5, 1e6)
        nan, inf = x.copy(), x.copy()
        nan[5000], inf[5000] = np.nan, np.inf
        for bad in (nan, inf, x[:3], np.array([]),
                    x.reshape(1000, 100)):
            with self.assertRaises(RuntimeError):
                model.band_jitter_ps(bad)
        with self.assertRaises(RuntimeError):
            model.band_jitter_ps(x, f_lo=600e6, f_hi=700e6)
        with self.assertRaises(RuntimeError):
            model.band_jitter_ps(x, step=0.0)


class Tones(unittest.TestCase):
    """tones_dbc: a 10 us record at 1 ns (bins of 100 kHz)."""
    t = np.arange(10000) * NS

    def test_reference_tone(self):
        # 0.01 ps at 250 MHz: theta = 2 pi 4e9 1e-14 = 2.513e-4 rad, 20 log10(1.2566e-4) = -78.02 dBc, at 250 MHz
        fs, dbc = model.tones_dbc(0.01 * np.cos(2 * np.pi * 250e6 * self.t) + 3.0)
        top = int(np.argmax(dbc[1:])) + 1
        self.assertAlmostEqual(fs[top], 250e6)
        self.assertAlmostEqual(dbc[top], -78.02, delta=0.02)
        self.assertAlmostEqual(dbc[top], dbc_of(0.01), delta=0.01)

    def test_twice_the_tone_is_6_db_more(self):
        _, one = model.tones_dbc(0.01 * np.sin(2 * np.pi * 250e6 * self.t))
        _, two = model.tones_dbc(0.02 * np.sin(2 * np.pi * 250e6 * self.t))
        self.assertAlmostEqual(two[2500] - one[2500], 20 * math.log10(2), delta=0.01)

    def test_garbled_record_fails(self):
        x = 0.01 * np.sin(2 * np.pi * 250e6 * self.t)
        x[77] = np.nan
        with self.assertRaises(RuntimeError):
            model.tones_dbc(x)
        with self.assertRaises(RuntimeError):
            model.tones_dbc([])


class RowJitter(unittest.TestCase):
    def test_worst_in_both_orders(self):
        # 0.30, 0.42 and 0.28 ps from 10 kHz: the row reads jitter_ps 0.42, whichever order
        runs = {243.75e6: (0.30, 10e3), 250e6: (0.42, 10e3), 256.25e6: (0.28, 10e3)}
        self.assertEqual(model.row_jitter(runs), ("jitter_ps", 0.42, 10e3))
        self.assertEqual(model.row_jitter(dict(reversed(list(runs.items())))), ("jitter_ps", 0.42, 10e3))

    def test_short_record_is_not_the_row(self):
        # one record from 20 kHz: the figure is jitter_from_record_ps, and the row reads as not measured
        # (the verdict printed)
        figure, jitter, f_row = model.row_jitter({243.75e6: (0.30, 10e3), 250e6: (0.42, 20e3), 256.25e6: (0.28, 10e3)})
        print(f"\n  row_jitter with a record from 20 kHz: {figure} = {jitter:.4f} (from {f_row / 1e3:.0f} kHz); no jitter_ps")
        self.assertEqual((figure, f_row), ("jitter_from_record_ps", 20e3))

    def test_garbled_fails(self):
        for runs in ({}, {250e6: (float("nan"), 10e3)}, {250e6: (0.3, float("nan"))}):
            with self.assertRaises(RuntimeError):
                model.row_jitter(runs)


class QuietTones(unittest.TestCase):
    """quiet_tones and worst_tone on a 10 us record at 1 ns: tones at 250 MHz (the reference), 125 MHz
    (the banks' switching) and 31 MHz (the loop's own)."""
    t = np.arange(10000) * NS

    def tones(self, a250, a125, a31):
        x = (a250 * np.sin(2 * np.pi * 250e6 * self.t) + a125 * np.cos(2 * np.pi * 125e6 * self.t)
             + a31 * np.sin(2 * np.pi * 31e6 * self.t + 0.2))
        return model.tones_dbc(x)

    def test_each_tone_at_its_level(self):
        # 0.01, 0.004 and 0.02 ps: -78.02, -85.98 and -72.00 dBc; the largest bin is the 31 MHz tone
        ref, bank, (f, other) = model.quiet_tones(*self.tones(0.01, 0.004, 0.02), 250e6, 1e5)
        self.assertAlmostEqual(ref, dbc_of(0.01), delta=0.02)
        self.assertAlmostEqual(bank, dbc_of(0.004), delta=0.02)
        self.assertAlmostEqual(f, 31e6)
        self.assertAlmostEqual(other, dbc_of(0.02), delta=0.02)

    def test_bins_by_hand(self):
        # levels set in the test on 100 kHz bins: the DC bin (below 10 kHz) is never the largest bin; the
        # reference's tone is the largest bin within 200 kHz of 250 MHz (250.2 MHz here, not 250.3)
        fs = np.arange(5001) * 1e5
        dbc = np.full(len(fs), -150.0)
        for f, level in ((0.0, -60.0), (31e6, -70.0), (250e6, -80.0), (250.2e6, -75.0), (250.3e6, -65.0), (125e6, -85.0)):
            dbc[int(round(f / 1e5))] = level
        self.assertEqual(model.quiet_tones(fs, dbc, 250e6, 1e5), (-75.0, -85.0, (250.3e6, -65.0)))
        dbc[int(round(250.3e6 / 1e5))] = -150.0
        self.assertEqual(model.quiet_tones(fs, dbc, 250e6, 1e5), (-75.0, -85.0, (31e6, -70.0)))

    def test_worst_in_both_orders(self):
        # the worst over the references and the kinds of tone, the larger first and last
        a = model.quiet_tones(*self.tones(0.03, 0.004, 0.02), 250e6, 1e5)
        b = model.quiet_tones(*self.tones(0.01, 0.05, 0.02), 250e6, 1e5)
        runs = [(a[0], a[1], a[2][1]), (b[0], b[1], b[2][1])]
        self.assertAlmostEqual(model.worst_tone(runs), dbc_of(0.05), delta=0.02)
        self.assertAlmostEqual(model.worst_tone(runs[::-1]), dbc_of(0.05), delta=0.02)
        self.assertAlmostEqual(model.worst_tone([runs[0]]), dbc_of(0.03), delta=0.02)

    def test_missing_or_garbled_fails(self):
        # no bin near the reference (a record that stops below it), a NaN level, no tone at all
        fs, dbc = self.tones(0.01, 0.004, 0.02)
        with self.assertRaises(RuntimeError):
            model.quiet_tones(fs[:2000], dbc[:2000], 250e6, 1e5)
        bad = dbc.copy()
        bad[300] = np.nan
        with self.assertRaises(RuntimeError):
            model.quiet_tones(fs, bad, 250e6, 1e5)
        for runs in ([], [(-80.0, float("nan"), -70.0)]):
            with self.assertRaises(RuntimeError):
                model.worst_tone(runs)


class ReferenceStop(unittest.TestCase):
    """refstop_figures: ref edges each 4 ns; the reference stops at 3.001 us and returns at 3.501 us. fb
    sits at -3 ps before the stop, wanders in the gap, and from 3.504 us decays from +20 ps back to -3."""
    t = np.arange(0.0, 6.6e-6, 1e-9)

    def wave(self, back=23.0):
        lead = np.where(self.t < 3.001e-6, -3.0, 500.0)
        after = self.t >= 3.502e-6
        lead[after] = -3.0 + back * np.exp(-(self.t[after] - 3.504e-6) / 0.2e-6)
        return {"time": self.t, "v(lead)": lead}

    def test_known_answer(self):
        # +23 ps from the lock point at the first edge after the return; within 10 ps from edge 42 on
        # (23 exp(-4 ns k / 0.2 us) > 10 up to k = 41, 0.2 ln 2.3 = 0.1666 us); no slip; 749 edges, 3.504-6.496 us
        err, settled, slipped, cycles = model.refstop_figures(self.wave(), 3.001e-6, 0.5e-6, 3e-6, 4e-9)
        self.assertAlmostEqual(err, 23.0, delta=1e-6)
        self.assertEqual(settled, 42)
        self.assertFalse(slipped)
        self.assertEqual(cycles, 749)
        err, settled, _, _ = model.refstop_figures(self.wave(back=-23.0), 3.001e-6, 0.5e-6, 3e-6, 4e-9)
        self.assertAlmostEqual(err, -23.0, delta=1e-6)
        self.assertEqual(settled, 42)
        _, _, slipped, _ = model.refstop_figures(self.wave(back=4000.0), 3.001e-6, 0.5e-6, 3e-6, 4e-9)
        self.assertTrue(slipped)

    def test_truncated_or_garbled_fails(self):
        # a run that ended at 5 us, a NaN after the return, a stop with no edge before it
        wave = self.wave()
        with self.assertRaises(RuntimeError):
            model.refstop_figures({key: value[:5000] for key, value in wave.items()}, 3.001e-6, 0.5e-6, 3e-6, 4e-9)
        wave["v(lead)"][4000] = np.nan
        with self.assertRaises(RuntimeError):
            model.refstop_figures(wave, 3.001e-6, 0.5e-6, 3e-6, 4e-9)
        with self.assertRaises(RuntimeError):
            model.refstop_figures(self.wave(), 2e-9, 0.5e-6, 3e-6, 4e-9)


def disturbance_wave(a250, a125, end=12e-6):
    """A model run's v(adv) (the loop's own motion) and v(dco) (it plus the disturbance: tones of a250 ps
    at 250 MHz and a125 ps at 125 MHz, an offset and a drift of 1 ps a us) on a 0.25 ns grid to end."""
    t = np.arange(0.0, end + 0.1 * NS, 0.25 * NS)
    adv = 0.3 * np.sin(2 * np.pi * 1.3e6 * t) + 40.0 * t / 1e-6
    dist = a250 * np.sin(2 * np.pi * 250e6 * t) + a125 * np.cos(2 * np.pi * 125e6 * t) + 5.0 + t / 1e-6
    return {"time": t, "v(adv)": adv, "v(dco)": adv + dist}


class DisturbanceTone(unittest.TestCase):
    stop = model.T_SETTLE + model.T_RECORD

    def test_largest_tone_in_both_orders(self):
        # 0.02 ps at 250 MHz over 0.01 ps at 125 MHz, then the other way round: the larger, at its own
        # frequency, 20 log10(pi 4e9 2e-14) = -72.00 dBc; the drift is taken out, the loop's motion too
        f, dbc = model.disturbance_tone(disturbance_wave(0.02, 0.01), self.stop)
        self.assertAlmostEqual(f, 250e6)
        self.assertAlmostEqual(dbc, -72.00, delta=0.02)
        f, dbc = model.disturbance_tone(disturbance_wave(0.01, 0.02), self.stop)
        self.assertAlmostEqual(f, 125e6)
        self.assertAlmostEqual(dbc, dbc_of(0.02), delta=0.02)

    def test_truncated_missing_or_nan_fails(self):
        # a run that ended before the record's stop, a run without v(adv), a NaN in v(dco)
        with self.assertRaises(RuntimeError):
            model.disturbance_tone(disturbance_wave(0.02, 0.01, end=8e-6), self.stop)
        wave = disturbance_wave(0.02, 0.01)
        with self.assertRaises(KeyError):
            model.disturbance_tone({key: wave[key] for key in ("time", "v(dco)")}, self.stop)
        wave["v(dco)"][20000] = np.nan
        with self.assertRaises(RuntimeError):
            model.disturbance_tone(wave, self.stop)


class Resampling(unittest.TestCase):
    """uniform and record on a ramp v = 3 t (ns) + 1, sampled every 0.7 ns to 12 us."""
    t = np.arange(0.0, 12e-6 + 0.1 * NS, 0.7 * NS)
    wave = {"time": t, "v(x)": 3 * t / NS + 1}

    def test_uniform_known_answer(self):
        # from start each 1 ns below stop (np.arange: its last point may fall a rounding below stop)
        t, v = model.uniform(self.wave, "v(x)", 2e-6, 3e-6)
        self.assertIn(len(t), (1000, 1001))
        self.assertAlmostEqual(t[0], 2e-6, places=18)
        self.assertTrue(np.all(t < 3e-6 + 1e-15) and np.allclose(np.diff(t), 1e-9, rtol=1e-6, atol=0))
        np.testing.assert_allclose(v, 3 * t / NS + 1, rtol=1e-12)

    def test_record_has_exactly_its_points(self):
        # 10 us at 1 ns: 10000 points from start, so that its first bin is 100 kHz
        v = model.record(self.wave, "v(x)", 2e-6, 10e-6)
        self.assertEqual(len(v), 10000)
        self.assertAlmostEqual(v[0], 3 * 2000 + 1, places=6)
        self.assertAlmostEqual(v[-1], 3 * (12000 - 1) + 1, places=6)
        self.assertAlmostEqual(np.fft.rfftfreq(len(v), 1e-9)[1], 100e3)

    def test_short_or_garbled_run_fails(self):
        # a record longer than the run, a record that starts before it, a NaN in it, time that goes back
        with self.assertRaises(RuntimeError):
            model.record(self.wave, "v(x)", 2e-6, 10.5e-6)
        with self.assertRaises(RuntimeError):
            model.uniform(self.wave, "v(x)", 2e-6, 12.5e-6)
        with self.assertRaises(RuntimeError):
            model.uniform(self.wave, "v(x)", -1e-6, 1e-6)
        bad = {"time": self.t, "v(x)": np.where(self.t > 5e-6, np.nan, 1.0)}
        with self.assertRaises(RuntimeError):
            model.uniform(bad, "v(x)", 2e-6, 3e-6)
        back = {"time": self.t[::-1].copy(), "v(x)": self.wave["v(x)"]}
        with self.assertRaises(RuntimeError):
            model.record(back, "v(x)", 0.0, 1e-6)
        with self.assertRaises(KeyError):
            model.record(self.wave, "v(y)", 2e-6, 1e-6)


# A DCO law, 1/f^2 = LC0 + LP pvt + LA acq + LT tib + LF tfb, with a pvt unit 103 tib units and an acq
# unit 10 (so that only pvt 20, acq 30 puts tib within 0.75 of 32 at 8 GHz, at 32.25: 103 m + 10 n is
# never 0 for |m| < 10), a tib unit 9e-25 s^2 (about 230 kHz at 8 GHz) and a tfb unit 1.2 tib units.
LT = 9e-25
LAW = {"lc_pvt": 103 * LT, "lc_acq": 10 * LT, "lc_tib": LT, "lc_tfb": 1.2 * LT}
LAW["lc0"] = 8e9 ** -2 - LT * (103 * 20 + 10 * 30 + 32.25) - LAW["lc_tfb"] * loop.FIXED_TFB


def law_f(pvt, acq, tib, tfb=loop.FIXED_TFB, law=LAW):
    return (law["lc0"] + law["lc_pvt"] * pvt + law["lc_acq"] * acq + law["lc_tib"] * tib + law["lc_tfb"] * tfb) ** -0.5


def fit_points(pvt=28, law=LAW):
    keys = [(24, 32, 32), (40, 32, 32), (pvt, 16, 32), (pvt, 48, 32), (pvt, 48, 8)]
    f = {key: law_f(*key, law=law) for key in keys}
    f[(pvt, 48, 32, model.TFB_HI)] = law_f(pvt, 48, 32, model.TFB_HI, law=law)
    return f


class FitAndCodes(unittest.TestCase):
    def test_fit_gives_the_law(self):
        # each coefficient to a part in 1e7, with the points given in either order
        for points in (fit_points(), dict(reversed(list(fit_points().items())))):
            fit = model.fit_dco(points, 28, 48)
            for key, value in LAW.items():
                self.assertAlmostEqual(fit[key] / value, 1.0, delta=1e-7, msg=key)

    def test_fit_reads_each_bank_from_its_own_runs(self):
        # a tib unit twice as large moves lc_tib alone (and lc0 with it): a factor of 2 is seen
        law = {**LAW, "lc_tib": 2 * LT}
        fit = model.fit_dco(fit_points(law=law), 28, 48)
        self.assertAlmostEqual(fit["lc_tib"] / LT, 2.0, delta=1e-6)
        self.assertAlmostEqual(fit["lc_acq"] / LAW["lc_acq"], 1.0, delta=1e-6)

    def test_codes_for_a_target(self):
        # 8 GHz: pvt 20, acq 30 and tib 32.25 (the next nearest, pvt 17 and acq 61, gives 31.25); a target
        # half a tib unit lower in 1/f^2 gives 31.75 at the same codes, one a pvt unit higher pvt 21
        fit = model.fit_dco(fit_points(), 28, 48)
        pvt, acq, word = model.codes_for(fit, 8e9)
        self.assertEqual((pvt, acq), (20, 30))
        self.assertAlmostEqual(word, 32.25, delta=1e-5)
        pvt, acq, word = model.codes_for(fit, (8e9 ** -2 - 0.5 * LT) ** -0.5)
        self.assertEqual((pvt, acq), (20, 30))
        self.assertAlmostEqual(word, 31.75, delta=1e-5)
        pvt, acq, word = model.codes_for(fit, (8e9 ** -2 + 103 * LT) ** -0.5)
        self.assertEqual((pvt, acq), (21, 30))
        self.assertAlmostEqual(word, 32.25, delta=1e-5)
        self.assertAlmostEqual(law_f(pvt, acq, word) / (8e9 ** -2 + 103 * LT) ** -0.5, 1.0, delta=1e-12)

    def test_garbled_points_fail(self):
        # a missing run (KeyError), a NaN or a zero frequency, a bank whose two runs give one frequency
        points = fit_points()
        with self.assertRaises(KeyError):
            model.fit_dco({key: value for key, value in points.items() if key != (28, 48, 8)}, 28, 48)
        for bad in (float("nan"), 0.0, -8e9):
            with self.assertRaises(RuntimeError):
                model.fit_dco({**points, (40, 32, 32): bad}, 28, 48)
        with self.assertRaises(RuntimeError):
            model.fit_dco({**points, (28, 48, 8): points[(28, 48, 32)]}, 28, 48)

    def test_codes_for_an_unreachable_or_garbled_target_fail(self):
        fit = model.fit_dco(fit_points(), 28, 48)
        for target in (20e9, 1e9, float("nan"), 0.0):
            with self.assertRaises(RuntimeError):
                model.codes_for(fit, target)
        with self.assertRaises(RuntimeError):
            model.codes_for({**fit, "lc_tib": float("nan")}, 8e9)
        with self.assertRaises(RuntimeError):
            model.codes_for({**fit, "lc_tib": 0.0}, 8e9)


class BankSteps(unittest.TestCase):
    def test_known_answer(self):
        # a tib slope of 9e-25 s^2 a code at 8 GHz: 9e-25 x 5.12e29 / 2 = 230.4 kHz a code; the law's
        # pvt unit, 103 of them, 23.73 MHz
        steps = model.bank_steps(model.fit_dco(fit_points(), 28, 48), 8e9)
        self.assertAlmostEqual(steps["tib"] / 230.4e3, 1.0, delta=1e-6)
        self.assertAlmostEqual(steps["pvt"] / (103 * 230.4e3), 1.0, delta=1e-6)
        self.assertAlmostEqual(steps["acq"] / (10 * 230.4e3), 1.0, delta=1e-6)
        self.assertAlmostEqual(steps["tfb"] / (1.2 * 230.4e3), 1.0, delta=1e-6)


class SamplerFigures(unittest.TestCase):
    def test_offset_and_hysteresis_sign(self):
        # after a 1 at +3.5 ps and after a 0 at +2.5 ps: offset +3.0, hysteresis +1.0; the other way round -1.0
        self.assertEqual(model.sampler_figures(3.5, 2.5), (3.0, 1.0))
        self.assertEqual(model.sampler_figures(2.5, 3.5), (3.0, -1.0))

    def test_missing_point_fails(self):
        for args in ((None, 2.5), (3.5, float("nan")), (float("inf"), 2.5)):
            with self.assertRaises(RuntimeError):
                model.sampler_figures(*args)


class DividerDelay(AtTypical):
    """divider_delay: the I phase at 4 GHz, rising through 0 at 0.05 + 0.25 k ns; fb rising at 7.10 and
    11.105 ns (the last clock rises before them at 7.05 and 11.05 ns)."""
    t = np.arange(0.0, 14e-9, 1e-12) + 0.2e-12

    def wave(self, fb_rises=(7.10e-9, 11.105e-9)):
        ip = clock(self.t, 4e9, 0.05e-9, 20e9)
        fb = sum(trapezoid(self.t, r, r + 2e-9, 30e9) for r in fb_rises)
        return {"time": self.t, "v(ip)": ip, "v(in)": 0.4 - ip, "v(fb)": fb}

    def test_known_answer(self):
        # 50 and 55 ps: their mean 52.5 ps, spread 5 ps
        mean, spread = model.divider_delay(self.wave())
        self.assertAlmostEqual(mean, 52.5, delta=1e-3)
        self.assertAlmostEqual(spread, 5.0, delta=1e-3)

    def test_too_few_edges_or_nan_fails(self):
        with self.assertRaises(RuntimeError):              # one fb edge after 6 ns
            model.divider_delay(self.wave(fb_rises=(7.10e-9,)))
        wave = self.wave()
        wave["v(fb)"][9000] = np.nan
        with self.assertRaises(RuntimeError):
            model.divider_delay(wave)
        with self.assertRaises(KeyError):
            model.divider_delay({key: value for key, value in self.wave().items() if key != "v(in)"})


class TranSeconds(unittest.TestCase):
    def test_known_answer(self):
        # the line as ngspice's rusage prints it
        text = "Transient timepoints = 133116\nTransient analysis time = 17.0039\n"
        self.assertAlmostEqual(model.tran_seconds(text, "quiet"), 17.0039)

    def test_timepoints(self):
        self.assertEqual(model.tran_points("Transient timepoints = 133116\nTransient analysis time = 17.0039\n", "q"), 133116)
        for text in ("", "Transient timepoints = many\n", "Transient timepoints = 12.5\n"):
            with self.assertRaises(RuntimeError):
                model.tran_points(text, "q")

    def test_missing_or_garbled_fails(self):
        for text in ("", "Transient timepoints = 133116\n", "Transient analysis time = n/a\n",
                     "Transient analysis time = nan\n", "Transient analysis time = -3\n"):
            with self.assertRaises(RuntimeError):
                model.tran_seconds(text, "quiet")


def trapezoid(t, rise, fall, slew, vdd=1.2):
    """A node that rises through vdd / 2 at rise and falls through it at fall (None: never), at
    slew V/s, clipped to 0..vdd."""
    up = np.clip(vdd / 2 + slew * (t - rise), 0.0, vdd)
    if fall is None:
        return up
    return np.minimum(up, np.clip(vdd / 2 - slew * (t - fall), 0.0, vdd))


def clock(t, f, rise, slew, vdd=0.4):
    """A clock of frequency f between 0 and vdd, rising through vdd / 2 at rise + k / f, falling half a
    period later, at slew V/s in its edges."""
    tri = 2 / np.pi * np.arcsin(np.sin(2 * np.pi * f * (t - rise)))   # a triangle: 0 at the rise, 1, 0 at the fall, -1
    return vdd / 2 + vdd / 2 * np.clip(tri * slew / (2 * vdd * f), -1.0, 1.0)


class EdgeCrossings(unittest.TestCase):
    """The edge run's crossings on a synthetic run: fb rises at 5 ns, the divider path's nodes each
    20 ps before the next (div2's clock a 4 GHz clock, whose last crossing before the next node's is
    the one), bbpd's chains 15 ps a stage after fb's edge and ref's (6 ns), and 8 and
    4 GHz clocks for qdiv's nodes. Nodes alternate their direction, so a swapped edge shows in a sign."""
    t = np.arange(0.0, 9e-9, 1e-12) + 0.3e-12
    SLEW = 30e9                                           # V/s, single nodes
    TF, TREF = 5.0e-9, 6.0e-9
    CHAINS = (("xbbpd.f1", "xbbpd.f2", "xbbpd.f3", "xbbpd.f4"), ("xbbpd.r1", "xbbpd.r2", "xbbpd.r3", "xbbpd.r4"))

    def wave(self):
        w = {"time": self.t}
        expected = []
        n = len(model.DIVIDER_PATH)
        for k, node in enumerate(model.DIVIDER_PATH):
            tc = self.TF - (n - 1 - k) * 20e-12
            rising = (n - 1 - k) % 2 == 0                 # fb rises, the node before it falls, ...
            v = trapezoid(self.t, tc, None, self.SLEW) if rising else 1.2 - trapezoid(self.t, tc, None, self.SLEW)
            if k == 0:                                    # div2's clock: 4 GHz, three crossings in its window, the last one taken
                v = clock(self.t, 4e9, tc - 125e-12, self.SLEW, vdd=1.2)
            if isinstance(node, tuple):
                w[f"v({node[0]})"], w[f"v({node[1]})"] = v, 1.2 - v
                expected.append(("dividers", model.node_label(node), tc, (1 if rising else -1) * 2 * self.SLEW))
            else:
                w[f"v({node})"] = v
                expected.append(("dividers", node, tc, (1 if rising else -1) * self.SLEW))
        w["v(ref)"] = trapezoid(self.t, self.TREF, None, self.SLEW)
        for start, chain in zip((self.TF, self.TREF), self.CHAINS):
            for j, node in enumerate(chain):
                tc = start + 15e-12 * (j + 1)
                rising = j % 2 == 1                       # each inverter turns the edge over
                w[f"v({node})"] = trapezoid(self.t, tc, None, self.SLEW) if rising else 1.2 - trapezoid(self.t, tc, None, self.SLEW)
                expected.append(("sampler", node, tc, (1 if rising else -1) * self.SLEW))
        # qdiv: dco_buf's 8 GHz output and the 4 GHz phases (q a quarter period after i), 25.6 V/ns a side
        for (p, n_), f, rise in ((("ckp", "ckn"), 8e9, 0.0203e-9), (("ip", "in"), 4e9, 0.0411e-9),
                                 (("qp", "qn"), 4e9, 0.1036e-9)):
            w[f"v({p})"] = clock(self.t, f, rise, 25.6e9)
            w[f"v({n_})"] = 0.4 - w[f"v({p})"]
            first = rise + math.ceil((3.5e-9 - rise) * f) / f
            expected += [("qdiv", f"{p}-{n_}", first, 51.2e9), ("qdiv", f"{p}-{n_}", first + 0.5 / f, -51.2e9)]
        return w, expected

    def crossings(self, w):
        with mock.patch.object(model, "bbpd_chains", return_value=self.CHAINS):
            return model.edge_crossings(w)

    def test_known_crossings(self):
        # every crossing's block, label, time (to 1 fs) and signed slew (to a part in 1e6), in order
        w, expected = self.wave()
        got = self.crossings(w)
        self.assertEqual(len(got), len(expected))
        order = {"dividers": 0, "sampler": 1, "qdiv": 2}
        expected.sort(key=lambda item: order[item[0]])
        for (block, label, node, tc, slew, weight), (b, lab, t_c, s) in zip(got, expected):
            self.assertEqual((block, label), (b, lab))
            self.assertAlmostEqual(tc, t_c, delta=1e-15, msg=label)
            self.assertAlmostEqual(slew / s, 1.0, delta=1e-6, msg=label)
            self.assertEqual(weight, 1.0)

    def test_node_wave(self):
        # a pair crosses 0; a node the middle of its swing after EDGE_FROM, whatever it did before
        w, _ = self.wave()
        v, level = model.node_wave(w, ("ckp", "ckn"))
        np.testing.assert_allclose(v, w["v(ckp)"] - w["v(ckn)"])
        self.assertEqual(level, 0.0)
        spiked = {**w, "v(fb)": np.where(self.t < 1e-9, 5.0, w["v(fb)"])}
        self.assertAlmostEqual(model.node_wave(spiked, "fb")[1], 0.6, places=9)

    def test_no_fb_edge_missing_node_or_nan_fails(self):
        w, _ = self.wave()
        with self.assertRaises(RuntimeError):                 # fb never rises after EDGE_FROM + 1 ns
            self.crossings({**w, "v(fb)": trapezoid(self.t, 4.2e-9, None, self.SLEW)})
        with self.assertRaises(KeyError):                     # a path node not saved
            self.crossings({key: value for key, value in w.items() if key != "v(ck2g)"})
        nan = w["v(xbbpd.f2)"].copy()
        nan[5100] = np.nan
        with self.assertRaises(RuntimeError):
            self.crossings({**w, "v(xbbpd.f2)": nan})
        with self.assertRaises(RuntimeError):                 # a node with no sample after EDGE_FROM
            model.node_wave({"time": self.t[:100], "v(fb)": w["v(fb)"][:100]}, "fb")


class JitterFigures(unittest.TestCase):
    """jitter_figures on the edge run's items (block, label, node, time, slew, weight) with sigmas set in the test."""
    FS = 1e-15

    def items(self):
        out = [("dividers", f"d{k}", f"d{k}", 0.0, 1.0, 1.0) for k in range(12)]
        out += [("sampler", f"s{k}", f"s{k}", 0.0, 1.0, 1.0) for k in range(8)]
        out += [("qdiv", "ckp-ckn", ("ckp", "ckn"), 0.0, 1.0, 1.0)] * 2
        out += [("qdiv", "ip-in", ("ip", "in"), 0.0, 1.0, 1.0)] * 2 + [("qdiv", "qp-qn", ("qp", "qn"), 0.0, 1.0, 1.0)] * 2
        return out

    def sigmas(self):
        return [200 * self.FS] * 12 + [100 * self.FS] * 8 + [30 * self.FS, 50 * self.FS] + [20 * self.FS, 40 * self.FS] * 2

    def test_known_answer(self):
        # sampler: 8 nodes of 100 fs in power, 0.2828 ps; dividers: 12 of 200 fs, 0.6928 ps; qdiv: dco_buf's
        # mean power (30^2 + 50^2) / 2 = 1700 fs^2 and the phases' (20^2 + 40^2) / 2 = 1000 fs^2, an edge
        # sqrt(2700) = 51.96 fs, in band x sqrt(2 (100 MHz - 10 kHz) / 4 GHz) = 0.22358: 0.011618 ps
        got = model.jitter_figures(self.items(), self.sigmas())
        self.assertAlmostEqual(got["sampler_ps"], 0.28284, delta=1e-5)
        self.assertAlmostEqual(got["dividers_ps"], 0.69282, delta=1e-5)
        self.assertAlmostEqual(got["qdiv_edge_ps"], 0.051962, delta=1e-6)
        self.assertAlmostEqual(got["qdiv_ps"], 0.011618, delta=1e-6)

    def test_missing_or_garbled_fails(self):
        # one sigma short, no sampler crossing, no phase crossing, a NaN sigma
        items, sigmas = self.items(), self.sigmas()
        with self.assertRaises(RuntimeError):
            model.jitter_figures(items, sigmas[:-1])
        keep = [k for k, item in enumerate(items) if item[0] != "sampler"]
        with self.assertRaises(RuntimeError):
            model.jitter_figures([items[k] for k in keep], [sigmas[k] for k in keep])
        keep = [k for k, item in enumerate(items) if item[1] not in ("ip-in", "qp-qn")]
        with self.assertRaises(RuntimeError):
            model.jitter_figures([items[k] for k in keep], [sigmas[k] for k in keep])
        with self.assertRaises((RuntimeError, ValueError)):
            model.jitter_figures(items, sigmas[:3] + [float("nan")] + sigmas[4:])


class LockFigures(unittest.TestCase):
    """lock_figures on a synthetic lock run of 20 us at 10 ns: en at 1 us; div8 released at 1.5 us, held
    at 5 us and released again at 5.2 us; pvt searched 32, 16, then 27 from 1.5 us (40 from 6 us); acq from 32 to 51 and
    tib over 6-64 after en; lock rising at 15 us; fb's lead 10 ps a us."""
    t = np.arange(2001) * 10e-9

    def wave(self, lock_at=15e-6, release=True):
        t = self.t
        run = ((t >= 1.5e-6) & (t < 5e-6)) | (t >= 5.2e-6) if release else t < 0.5e-6
        pvt = np.where(t < 2e-6, 32.0, np.where(t < 3e-6, 16.0, 27.0))
        pvt = np.where(t >= 6e-6, 40.0, pvt)           # after the search's first hold: not in its span
        acq = np.where(t < 1e-6, 0.0, np.clip(32 + 2 * (t - 2e-6) / 1e-6, 32, 51))
        tib = np.where(t < 1e-6, 0.0, np.where(t < 8e-6, 6.0 + 58.0 * ((t * 1e6) % 2 < 1), 29.0))
        # the sequencer: idle, band search from 1.2 us, count pull-in from 4 us (acq 36 to 38: two steps
        # up), a second band search from 5 us, pull-in from 5.8 us (acq 39.6 to 40.98, rounded 40 to 41:
        # one more up), release and gears from 6.5 us
        st = np.select([t < 1.2e-6, t < 4e-6, t < 5e-6, t < 5.8e-6, t < 6.5e-6], [0.0, 1.0, 2.0, 1.0, 2.0], 5.0)
        return {"time": t, "v(lock)": np.where(t >= lock_at, 1.0, 0.0), "v(run)": run.astype(float),
                "v(lead)": 10 * t / 1e-6, "v(npvt)": pvt, "v(nacq)": acq, "v(ntib)": tib, "v(nst)": st}

    def test_known_answer(self):
        # lock 14 us after en; at lock pvt 40, acq 51, tib 29, fb 150 ps; the search's pvt 16-32; acq 32-51
        # and tib 6-64 from en; the two releases (run crosses 0.5 at 1.495 and 5.195 us, between its
        # samples) land fb at 14.99 and 51.99 ps, 4 ns after each
        got = model.lock_figures(self.wave(), 1e-6, 4e-9)
        self.assertAlmostEqual(got["lock_s"], 14e-6, delta=1e-15)
        self.assertAlmostEqual(got["end_s"], 19e-6, delta=1e-15)
        self.assertEqual((got["pvt"], got["acq"], got["tib"]), (40.0, 51.0, 29.0))
        self.assertAlmostEqual(got["lead_ps"], 150.0, delta=1e-9)
        self.assertEqual(got["pvt_span"], (16.0, 32.0))
        self.assertEqual(got["acq_span"], (32.0, 51.0))
        self.assertEqual(got["tib_span"], (6.0, 64.0))
        np.testing.assert_allclose(got["landings_ps"], [14.99, 51.99], atol=1e-6)
        # the first band search ends at 4 us (3 us from en) on pvt 27, acq 36, tib 64; count pull-in steps
        # acq up twice and then once in its two spells, never down; one band search after the first
        self.assertAlmostEqual(got["search_end_s"], 3e-6, delta=1e-15)
        self.assertEqual(got["search_codes"], (27.0, 36.0, 64.0))
        self.assertEqual((got["pull_up"], got["pull_dn"], got["restarts"]), (3, 0, 1))

    def test_pull_down_and_no_search_end(self):
        # acq falling through pull-in counts down, not up; a run whose search never ends has no search figures
        wave = self.wave()
        wave["v(nacq)"] = 80.0 - wave["v(nacq)"]
        got = model.lock_figures(wave, 1e-6, 4e-9)
        self.assertEqual((got["pull_up"], got["pull_dn"]), (0, 3))
        wave["v(nst)"] = np.where(self.t < 1.2e-6, 0.0, 1.0)
        got = model.lock_figures(wave, 1e-6, 4e-9)
        self.assertIsNone(got["search_end_s"])
        self.assertIsNone(got["search_codes"])
        self.assertEqual((got["pull_up"], got["pull_dn"], got["restarts"]), (0, 0, 0))

    def test_miss(self):
        # lock never rises: no lock time, the codes at the end
        got = model.lock_figures(self.wave(lock_at=1.0), 1e-6, 4e-9)
        self.assertIsNone(got["lock_s"])
        self.assertAlmostEqual(got["lead_ps"], 200.0, delta=1e-9)

    def test_garbled_fails(self):
        with self.assertRaises(RuntimeError):                 # div8 never released after en
            model.lock_figures(self.wave(release=False), 1e-6, 4e-9)
        wave = self.wave()
        wave["v(ntib)"][700] = np.nan
        with self.assertRaises(RuntimeError):
            model.lock_figures(wave, 1e-6, 4e-9)
        with self.assertRaises(KeyError):
            model.lock_figures({k: v for k, v in self.wave().items() if k != "v(nacq)"}, 1e-6, 4e-9)
        with self.assertRaises(KeyError):
            model.lock_figures({k: v for k, v in self.wave().items() if k != "v(nst)"}, 1e-6, 4e-9)
        wave = self.wave()
        wave["v(nst)"][300] = np.nan
        with self.assertRaises(RuntimeError):
            model.lock_figures(wave, 1e-6, 4e-9)


class LockWorst(unittest.TestCase):
    def test_worst_in_both_orders(self):
        # 12 and 18.5 us at one reference, 15 us at another: 18.5 us whichever comes first; a miss counts 40 us
        runs = [{"f_ref": 250e6, "lock_s": 12e-6}, {"f_ref": 250e6, "lock_s": 18.5e-6}, {"f_ref": 243.75e6, "lock_s": 15e-6}]
        for order in (runs, runs[::-1]):
            worst, by_ref = model.lock_worst(order)
            self.assertAlmostEqual(worst, 18.5, delta=1e-9)
            self.assertEqual(sorted(by_ref[250e6]), [12.0, 18.5])
        worst, by_ref = model.lock_worst(runs + [{"f_ref": 256.25e6, "lock_s": None}])
        self.assertAlmostEqual(worst, 40.0, delta=1e-9)
        self.assertEqual(by_ref[256.25e6], [40.0])

    def test_garbled_fails(self):
        with self.assertRaises(RuntimeError):
            model.lock_worst([])
        with self.assertRaises(RuntimeError):
            model.lock_worst([{"f_ref": 250e6, "lock_s": float("nan")}])
        with self.assertRaises(KeyError):
            model.lock_worst([{"f_ref": 250e6}])


class ReferenceFloor(unittest.TestCase):
    def test_known_answer(self):
        # worked out: -150 + 20 log10(16) = -125.92 dBc/Hz at 4 GHz, 10^-12.592 = 2.559e-13 /Hz; twice that
        # over 10 kHz-100 MHz is 5.117e-5 rad^2, 7.153e-3 rad rms, over 2 pi 4 GHz 0.2846 ps
        self.assertAlmostEqual(model.ref_floor_ps(250e6), 0.2846, delta=0.0005)
        # a lower reference is multiplied more: 0.2846 x 250 / 243.75 = 0.2919 ps
        self.assertAlmostEqual(model.ref_floor_ps(243.75e6), 0.2919, delta=0.0005)

    def test_garbled_reference_fails(self):
        for bad in (0.0, -250e6, float("nan"), float("inf")):
            with self.assertRaises(RuntimeError):
                model.ref_floor_ps(bad)


# The disturbance's form in the model (print_disturbance's dict), in ps: a 125 MHz cosine of 1 fs and a
# 250 MHz sine of 0.5 fs, a bit's step of 2 fs and a toggle's of 3 fs.
DIST = {"coefficients": [(0.001, 0.0), (0.0, 0.0005), (0.0, 0.0)], "drift": 0.0, "clk_first": True,
        "bit_step": 0.002, "toggle_step": 0.003}


class PrintDisturbance(unittest.TestCase):
    """print_disturbance: the figures it prints and the disturbance's form in the model that it returns."""
    DIST = {"coefficients": [(0.2e-15, -0.1e-15), (0.3e-15, 0.4e-15), (0.0, 0.05e-15)], "drift": -0.1e-15, "pp": 0.8e-15,
            "clk_first": True, "bit_up": 80e-15, "bit_down": -30e-15, "bit_df_hz": -239e3, "floor_s": 0.06e-15,
            "kick_fb_v": 73e-6, "kick_fbb_v": 59e-6, "fb_err_s": [2e-12, 2.1e-12], "f0": 8e9, "seconds": 100.0,
            "stop_s": 22.5e-9}

    def printed(self, isf_rms=None):
        import contextlib
        import io
        text = io.StringIO()
        with contextlib.redirect_stdout(text):
            got = model.print_disturbance(self.DIST, -238e3, isf_rms)
        figures = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.getvalue().splitlines()
                   if " = " in line and not line.startswith("note")}
        return got, figures

    def test_known_answer(self):
        # the model's form in ps: the bit's own step the half difference of its rise and fall, (80 + 30) / 2 =
        # 55 fs, a toggle's the half sum, 25 fs; the terms' sizes printed in fs: 250 MHz |0.3 + 0.4j| = 0.5,
        # 125 MHz 0.2236, 375 MHz 0.05; with the ISF's rms, 2 pi 8 GHz 0.8 fs / 1e12 rad/C = 0.0402 fC
        got, figures = self.printed()
        self.assertAlmostEqual(got["bit_step"], 0.055, delta=1e-12)
        self.assertAlmostEqual(got["toggle_step"], 0.025, delta=1e-12)
        np.testing.assert_allclose(got["coefficients"][1], (0.3e-3, 0.4e-3), rtol=1e-12)
        self.assertAlmostEqual(got["drift"], -0.1e-3, delta=1e-15)
        self.assertTrue(got["clk_first"])
        self.assertAlmostEqual(figures["kick_phase_fs"], 0.5, delta=1e-4)
        self.assertAlmostEqual(figures["kick_clk_log_fs"], 0.2236, delta=1e-4)
        self.assertAlmostEqual(figures["kick_375_fs"], 0.05, delta=1e-4)
        self.assertAlmostEqual(figures["drv_rise_fs"], 80.0, delta=1e-4)
        self.assertAlmostEqual(figures["drv_fall_fs"], -30.0, delta=1e-4)
        self.assertAlmostEqual(figures["drv_step_khz"], -239.0, delta=1e-2)
        self.assertNotIn("kick_charge_fc", figures)
        _, figures = self.printed(isf_rms=1e12)
        self.assertAlmostEqual(figures["kick_charge_fc"], 2 * math.pi * 8e9 * 0.8e-15 / 1e12 * 1e15, delta=1e-6)
        self.assertAlmostEqual(figures["kick_charge_fc"], 0.0402, delta=1e-4)

    def test_missing_part_fails(self):
        with self.assertRaises(KeyError):
            model.print_disturbance({k: v for k, v in self.DIST.items() if k != "bit_down"}, -238e3)


class NoiseSizes(unittest.TestCase):
    def test_dco_source(self):
        # L(1 MHz) = -110 dBc/Hz: h = 1e-11 x 1e12 = 10 Hz, held 4 ns: sqrt(2 x 10 / (2 x 4 ns)) = 50 kHz;
        # 3 dB more noise is sqrt 2 more; a longer period, less
        self.assertAlmostEqual(model.dco_sigma_hz(-110.0, 250e6), 50e3, delta=1e-6)
        self.assertAlmostEqual(model.dco_sigma_hz(-110.0 + 10 * math.log10(2), 250e6) / 50e3, math.sqrt(2), delta=1e-9)
        self.assertAlmostEqual(model.dco_sigma_hz(-110.0, 125e6) / 50e3, 1 / math.sqrt(2), delta=1e-9)

    def test_qdiv_source(self):
        # 0.02 ps in 10 kHz-100 MHz of a 500 MHz band: 0.02 / sqrt(99.99 / 500) = 0.044723 ps a 1 ns step
        self.assertAlmostEqual(model.qdiv_sigma_ps(0.02), 0.044723, delta=1e-6)

    def test_garbled_fails(self):
        for args in ((float("nan"), 250e6), (-110.0, 0.0), (-110.0, float("nan"))):
            with self.assertRaises(RuntimeError):
                model.dco_sigma_hz(*args)
        for bad in (float("nan"), -0.01):
            with self.assertRaises(RuntimeError):
                model.qdiv_sigma_ps(bad)


class ModelDisturbance(unittest.TestCase):
    def test_start_and_period(self):
        # at 250 MHz: clk_log rose after the first ref rise, so t0 = 4 - 0.3 = 3.7 ns and the period 8 ns;
        # after the second, 7.7 ns; at 243.75 MHz both scale by 250 / 243.75 (0.3 ns to 0.30769 ns)
        params, t0, period = model.model_disturbance(DIST, 4e-9)
        self.assertAlmostEqual(t0 / NS, 3.7, places=9)
        self.assertAlmostEqual(period / NS, 8.0, places=9)
        self.assertEqual(params["bit_step"], 0.002)
        self.assertIn(f"{t0:.17g}", params["disturbance"])
        _, t0, period = model.model_disturbance({**DIST, "clk_first": False}, 4e-9)
        self.assertAlmostEqual(t0 / NS, 7.7, places=9)
        _, t0, period = model.model_disturbance(DIST, 1 / 243.75e6)
        self.assertAlmostEqual(t0 / NS, 4.102564 - 0.307692, places=5)
        self.assertAlmostEqual(period / NS, 8.205128, places=5)

    def test_garbled_fails(self):
        for tref in (0.0, float("nan"), -4e-9):
            with self.assertRaises(RuntimeError):
                model.model_disturbance(DIST, tref)
        with self.assertRaises(KeyError):
            model.model_disturbance({key: value for key, value in DIST.items() if key != "clk_first"}, 4e-9)


class Isf(unittest.TestCase):
    """isf_from_runs on two synthetic tanks at 8 GHz (tp - tn 0.8 V, rising through 0 at 0.1 of the
    cycle past each 125 ps) sampled every 0.5 ps: at each of the bench's 24 kicks the kicked tank's
    phase steps by ISF_Q h(x), h(x) = 1e11 (sin 2 pi x + 0.3) rad/C at the kick's phase x."""
    t = np.arange(0.0, 31e-9, 0.5e-12)
    BASES = ("xtop.xdco.xcore.b1", "xtop.xdco.xcore.b2")

    @staticmethod
    def h_true(x):
        return 1e11 * (np.sin(2 * np.pi * x) + 0.3)

    def runs(self, sign=1.0):
        kicks, stop = model.isf_kicks()
        phase = 2 * np.pi * (8e9 * self.t - 0.1)
        x_k = [((k_t * 8e9 - 0.1) % 1.0) for k_t in kicks]
        steps = sum(sign * model.ISF_Q * self.h_true(x) * (self.t >= k_t) for x, k_t in zip(x_k, kicks))
        def wave(phi):
            return {"time": self.t, "v(xtop.tp)": 1.25 + 0.4 * np.sin(phi), "v(xtop.tn)": 1.25 - 0.4 * np.sin(phi),
                    f"v({self.BASES[0]})": 0.9 + 0.1 * np.sin(phi), f"v({self.BASES[1]})": 0.9 - 0.1 * np.sin(phi)}
        return wave(phase), wave(phase + steps), kicks, stop, np.array(x_k)

    def isf(self, ref, kicked, kicks, stop):
        with mock.patch.object(model, "core_bases", return_value=self.BASES):
            return model.isf_from_runs(ref, kicked, kicks, stop)

    def test_kicks(self):
        # 24 kicks from 12 ns, each 6 + 1/24 periods of 8 GHz (755.2 ps) after the last; the stop 6 periods after
        kicks, stop = model.isf_kicks()
        self.assertEqual(len(kicks), 24)
        self.assertAlmostEqual(kicks[0], 12e-9, delta=1e-21)
        self.assertAlmostEqual(kicks[1] - kicks[0], (6 + 1 / 24) / 8e9, delta=1e-21)
        self.assertAlmostEqual(stop - kicks[-1], 6 / 8e9, delta=1e-21)

    def test_known_isf(self):
        # each kick's phase (0.9 past the crossing at the first, 1/24 more at each next), h(x) to 0.5 % of
        # its peak, f0, and the tank's and bases' voltages at the eight bias points (a quarter cycle: +0.4 V)
        ref, kicked, kicks, stop, x_k = self.runs()
        x, h, f0, points = self.isf(ref, kicked, kicks, stop)
        np.testing.assert_allclose(x, x_k, atol=1e-6)
        self.assertAlmostEqual(x[0], 0.9, delta=1e-6)
        np.testing.assert_allclose(h, self.h_true(x_k), atol=0.005 * 1.3e11)
        self.assertAlmostEqual(f0 / 8e9, 1.0, delta=1e-7)
        self.assertEqual(len(points), model.BIAS_POINTS)
        self.assertAlmostEqual(points[2][0], 0.25)
        np.testing.assert_allclose(points[2][1:], [1.65, 0.85, 1.0, 0.8], atol=1e-4)
        np.testing.assert_allclose(points[6][1:], [0.85, 1.65, 0.8, 1.0], atol=1e-4)

    def test_sign(self):
        # kicks that retard the phase give h of the other sign
        ref, kicked, kicks, stop, x_k = self.runs(sign=-1.0)
        _, h, _, _ = self.isf(ref, kicked, kicks, stop)
        np.testing.assert_allclose(h, -self.h_true(x_k), atol=0.005 * 1.3e11)

    def test_garbled_runs_fail(self):
        # a kicked run two cycles short, a NaN in it, a NaN on a base, no cycles before the kicks
        ref, kicked, kicks, stop, _ = self.runs()
        short = {key: value[self.t < stop - 0.25e-9] for key, value in kicked.items()}
        with self.assertRaises(RuntimeError):
            self.isf(ref, short, kicks, stop)
        bad = {**kicked, "v(xtop.tp)": kicked["v(xtop.tp)"].copy()}
        bad["v(xtop.tp)"][40000] = np.nan
        with self.assertRaises(RuntimeError):
            self.isf(ref, bad, kicks, stop)
        bad = {**ref, f"v({self.BASES[1]})": np.full_like(self.t, np.nan)}
        with self.assertRaises(RuntimeError):
            self.isf(bad, kicked, kicks, stop)
        late = {key: value[self.t > 10e-9] for key, value in ref.items()}
        with self.assertRaises(RuntimeError):
            self.isf(late, {key: value[self.t > 10e-9] for key, value in kicked.items()}, kicks, stop)


class PhaseNoise(unittest.TestCase):
    X = np.arange(24) / 24 + 0.01
    XB = np.arange(8) / 8

    def test_known_answer(self):
        # h 1e11 rad/C and S_i 1e-22 A^2/Hz flat: h^2 S_i = 1, over 2 (2 pi 1 MHz)^2 = 7.896e13:
        # L(1 MHz) = -138.97 dBc/Hz; h = 1e11 sqrt 2 cos 2 pi x gives the same (its mean square is 1e22);
        # S_i twice as large, 3.01 dB more
        flat = model.phase_noise_dbc(self.X, np.full(24, 1e11), self.XB, np.full(8, 1e-22))
        self.assertAlmostEqual(flat, -138.97, delta=0.01)
        wave = model.phase_noise_dbc(self.X, 1e11 * math.sqrt(2) * np.cos(2 * np.pi * self.X), self.XB, np.full(8, 1e-22))
        self.assertAlmostEqual(wave, -138.97, delta=0.05)
        self.assertAlmostEqual(model.phase_noise_dbc(self.X, np.full(24, 1e11), self.XB, np.full(8, 2e-22)) - flat,
                               10 * math.log10(2), delta=1e-9)

    def test_density_where_the_isf_is(self):
        # the density counts where h is: S_i only in the half cycle where h is large gives more than where it is small
        h = 1e11 * (1 + 0.9 * np.sin(2 * np.pi * self.X))
        near = model.phase_noise_dbc(self.X, h, self.XB, 1e-22 * (1 + np.sin(2 * np.pi * self.XB)))
        far = model.phase_noise_dbc(self.X, h, self.XB, 1e-22 * (1 - np.sin(2 * np.pi * self.XB)))
        self.assertGreater(near - far, 3.0)

    def test_garbled_fails(self):
        for args in ((self.X, np.full(24, np.nan), self.XB, np.full(8, 1e-22)),
                     (self.X, np.full(24, 1e11), self.XB, np.full(8, -1e-22)),
                     (self.X, np.zeros(24), self.XB, np.full(8, 1e-22)),
                     (self.X, np.full(23, 1e11), self.XB, np.full(8, 1e-22)),
                     (self.X, np.full(24, 1e11), self.XB, [])):
            with self.assertRaises(RuntimeError):
                model.phase_noise_dbc(*args)


class NoiseDensity(unittest.TestCase):
    def test_known_answer(self):
        # ngspice prints the onoise spectrum's root (V/rtHz, 1 V a A): its square
        text = "Index   frequency\n onoise_spectrum = 3.000000e-11\n"
        self.assertAlmostEqual(model.noise_density(text, "noise_0") / 9e-22, 1.0, delta=1e-12)

    def test_missing_or_garbled_fails(self):
        for text in ("", "onoise_spectrum = 3e-11\nonoise_spectrum = 3e-11\n", "onoise_spectrum = nan\n",
                     "onoise_spectrum = -3e-11\n", "onoise_spectrum = 3e-11x\n"):
            with self.assertRaises(RuntimeError):
                model.noise_density(text, "noise_0")


class DisturbanceFigures(AtTypical):
    """disturbance_figures on two synthetic runs of 22.5 ns at 1 ps: the quiet run's tank at 8 GHz; the
    switched run's the same, its DCO time d(t) ahead: the tfb bit high from 10 to 12 ns steps it by
    +80 fs at its rise and -30 fs at its fall beyond a -240 kHz step while high; from 13.7 ns (0.3 ns
    before the first aligned ref rise at 14 ns) a periodic part over the 8 ns clk_log period with a
    drift of -0.1 fs; and throughout, the switched run's tank 1 ppm fast (8 kHz). fb moves 100 and 80 uV
    within 300 ps of the two aligned ref rises, fbb 60 uV."""
    t = np.arange(0.0, 22.5e-9, 1e-12)
    F0, UP, DOWN, DF, DRIFT, FAST = 8e9, 80e-15, -30e-15, -240e3, -0.1e-15, 1e-6
    COEF = [(0.1e-15, 0.2e-15), (0.05e-15, -0.1e-15), (0.0, 0.03e-15)]

    def periodic(self, t):
        u = (t - 13.7e-9) / 8e-9
        part = self.DRIFT * u + sum(a * (np.cos(2 * np.pi * k * u) - 1) + b * np.sin(2 * np.pi * k * u)
                                    for k, (a, b) in enumerate(self.COEF, start=1))
        return np.where(t >= 13.7e-9, part, 0.0)

    def ahead(self, t, up=UP, down=DOWN):
        high = np.clip(t, 10e-9, 12e-9) - 10e-9
        return (up * (t >= 10e-9) + self.DF / self.F0 * high + down * (t >= 12e-9)) + self.periodic(t) + self.FAST * t

    def runs(self, up=UP, down=DOWN, kicks=(100e-6, 80e-6), clk_late=False, bit_fall=12e-9):
        t = self.t
        pulse = lambda rises, width: sum(np.clip((t - r) / 20e-12 + 0.5, 0, 1) * np.clip((r + width - t) / 20e-12 + 0.5, 0, 1)
                                         for r in rises)
        bump = lambda at, size: size * np.exp(-((t - at) / 20e-12) ** 2)
        fb_b = 1.2 * pulse([14e-9 + 2e-12, 18e-9 + 2e-12], 2e-9)
        quiet = {"time": t, "v(xtop.tp)": 1.25 + 0.4 * np.sin(2 * np.pi * self.F0 * t),
                 "v(xtop.tn)": 1.25 - 0.4 * np.sin(2 * np.pi * self.F0 * t), "v(xtop.fb)": fb_b, "v(xtop.fbb)": 1.2 - fb_b}
        d = self.ahead(t, up, down)
        moved = t + d                                  # the switched run is where the quiet one is d later
        fb_a = np.interp(moved, t, fb_b) + bump(14.1e-9, kicks[0]) + bump(18.1e-9, kicks[1])
        switched = {"time": t, "v(xtop.tp)": 1.25 + 0.4 * np.sin(2 * np.pi * self.F0 * moved),
                    "v(xtop.tn)": 1.25 - 0.4 * np.sin(2 * np.pi * self.F0 * moved),
                    "v(xtop.fb)": fb_a, "v(xtop.fbb)": np.interp(moved, t, 1.2 - fb_b) + bump(14.15e-9, 60e-6),
                    "v(ref)": 1.2 * pulse([2e-9, 6e-9, 14e-9, 18e-9], 2e-9),
                    "v(clk_log)": 1.2 * pulse([(19e-9 if clk_late else 15e-9)], 4e-9),
                    f"v(f{model.DIST_BIT})": 1.2 * pulse([10e-9], bit_fall - 10e-9)}
        return switched, quiet

    def test_known_answer(self):
        # each step and the bit's own step to 1 %, the lines' residual under 0.05 fs, the periodic part's terms to 0.005 fs, the drift, the
        # peak to peak, the kicks (the larger of the two edges), fb's 2 ps lead and the tank's 8 GHz
        got = model.disturbance_figures(*self.runs())
        self.assertAlmostEqual(got["bit_up"] / self.UP, 1.0, delta=0.01)
        self.assertAlmostEqual(got["bit_down"] / self.DOWN, 1.0, delta=0.01)
        self.assertAlmostEqual(got["bit_df_hz"] / self.DF, 1.0, delta=0.01)
        self.assertLess(got["floor_s"], 0.05e-15)         # the periodic part's first 0.2 ns in the last line
        self.assertAlmostEqual(got["drift"] / 1e-15, (self.DRIFT + self.FAST * 8e-9) / 1e-15, delta=0.005)
        for (a, b), (ea, eb) in zip(got["coefficients"], self.COEF):
            self.assertAlmostEqual(a / 1e-15, ea / 1e-15, delta=0.005)
            self.assertAlmostEqual(b / 1e-15, eb / 1e-15, delta=0.005)
        grid = np.linspace(13.7e-9, 21.7e-9, 8001)
        shape = self.periodic(grid) - self.DRIFT * (grid - 13.7e-9) / 8e-9     # the 1 ppm is drift too
        # (the drift's end lines straddle the part's start at 13.7 ns: the peak to peak within 0.02 fs)
        self.assertAlmostEqual(got["pp"] / 1e-15, float(np.ptp(shape)) / 1e-15, delta=0.02)
        self.assertTrue(got["clk_first"])
        self.assertAlmostEqual(got["kick_fb_v"] / 1e-6, 100.0, delta=2.0)
        self.assertAlmostEqual(got["kick_fbb_v"] / 1e-6, 60.0, delta=2.0)
        np.testing.assert_allclose(np.array(got["fb_err_s"]) / PS, [2.0, 2.0], atol=0.05)   # 2 ps less the fs of d
        self.assertAlmostEqual(got["f0"] / 8e9, 1.0, delta=1e-6)
        self.assertAlmostEqual(got["stop_s"], self.t[-1])

    def test_signs_and_order(self):
        # the steps of the other sign give the other sign; the larger kick on the later edge is still
        # the one taken; clk_log rising in the second reference period gives clk_first false
        got = model.disturbance_figures(*self.runs(up=-50e-15, down=40e-15, kicks=(30e-6, 90e-6), clk_late=True))
        self.assertAlmostEqual(got["bit_up"] / -50e-15, 1.0, delta=0.01)
        self.assertAlmostEqual(got["bit_down"] / 40e-15, 1.0, delta=0.01)
        self.assertAlmostEqual(got["kick_fb_v"] / 1e-6, 90.0, delta=2.0)
        self.assertFalse(got["clk_first"])

    def test_garbled_runs_fail(self):
        # the bit falling after the first aligned ref rise, the bit never falling, a NaN in fb (a NaN
        # kick read as none), a quiet run without fbb
        with self.assertRaises(RuntimeError):
            model.disturbance_figures(*self.runs(bit_fall=15e-9))
        with self.assertRaises(RuntimeError):
            model.disturbance_figures(*self.runs(bit_fall=30e-9))
        switched, quiet = self.runs()
        switched["v(xtop.fb)"][14100] = np.nan
        with self.assertRaises(RuntimeError):
            model.disturbance_figures(switched, quiet)
        switched, quiet = self.runs()
        del quiet["v(xtop.fbb)"]
        with self.assertRaises(KeyError):
            model.disturbance_figures(switched, quiet)


class DcoTime(unittest.TestCase):
    """dco_time on a 250 MHz run of 200 ns: tib at 20 with a step to 21 at 100 ns, tfb toggling
    between 3 and 4 every 8 ns from 20 ns."""
    t = np.arange(0.0, 200e-9 + 0.01e-9, 0.05e-9)

    def wave(self, sign=1.0, tstop=1.0, tgap=1.0):
        t = self.t
        adv = 0.5 * np.sin(2 * np.pi * 3e6 * t)
        ntib = np.where(t >= 100e-9, 21.0, 20.0)
        ntfb = np.where((t >= 20e-9) & (np.floor((t - 20e-9) / 8e-9) % 2 == 0), 4.0, 3.0)
        u = (t - 3.7e-9) / 8e-9                                 # t0 3.7 ns, period 8 ns (ModelDisturbance)
        gate = np.where((t > tstop) & (t <= tstop + tgap), 0.0, 1.0)
        own = gate * (0.001 * np.cos(2 * np.pi * u) + 0.0005 * np.sin(4 * np.pi * u)) + 0.002 * (ntib + ntfb)
        return {"time": t, "v(adv)": adv, "v(advd)": adv + sign * own, "v(ntib)": ntib, "v(ntfb)": ntfb}, own

    def toggle_part(self, ntib, ntfb, start):
        """toggle_step times the toggles' count less its line from start, written out here."""
        count = np.concatenate([[0.0], np.cumsum(abs(np.diff(ntib)) + abs(np.diff(ntfb)))])
        keep = self.t >= start
        slope, offset = np.polyfit(self.t[keep] - start, count[keep], 1)
        return 0.003 * (count - offset - slope * (self.t - start))

    def test_known_answer(self):
        # v(dco) = v(adv) + the disturbance (the Fourier terms from 3.7 ns each 8 ns, 2 fs a bit high)
        # + 3 fs a toggle less its line from 50 ns
        wave, own = self.wave()
        got = model.dco_time(wave, DIST, 4e-9, 50e-9)
        expected = wave["v(adv)"] + own + self.toggle_part(wave["v(ntib)"], wave["v(ntfb)"], 50e-9)
        np.testing.assert_allclose(got["v(dco)"], expected, rtol=0, atol=1e-12)
        # at 3.7 + 8 k ns the 125 MHz cosine is at its peak: 1 fs + 2 fs x 23 bits (tib 20, tfb 3) before 20 ns
        k = int(np.argmin(abs(self.t - 11.7e-9)))
        self.assertAlmostEqual(own[k], 0.001 + 0.046, places=9)

    def test_reference_stop_gates_the_periodic_part(self):
        # from 60.02 to 90.02 ns the reference is stopped: only the bits' part is left
        wave, own = self.wave(tstop=60.02e-9, tgap=30e-9)
        got = model.dco_time(wave, DIST, 4e-9, 50e-9, 60.02e-9, 30e-9)
        gap = (self.t > 61e-9) & (self.t < 89e-9)
        part = got["v(dco)"] - wave["v(adv)"] - self.toggle_part(wave["v(ntib)"], wave["v(ntfb)"], 50e-9)
        np.testing.assert_allclose(part[gap], 0.002 * (wave["v(ntib)"] + wave["v(ntfb)"])[gap], atol=1e-12)

    def test_deck_of_the_other_sign_fails(self):
        # a deck whose disturbance has the other sign, or holds a NaN, fails the check: its verdict is printed
        wave, _ = self.wave(sign=-1.0)
        with self.assertRaises(RuntimeError) as caught:
            model.dco_time(wave, DIST, 4e-9, 50e-9)
        print(f"\n  dco_time on a deck of the other sign: {caught.exception}")
        wave, _ = self.wave()
        wave["v(advd)"] = wave["v(advd)"].copy()
        wave["v(advd)"][1000] = np.nan
        with self.assertRaises(RuntimeError):
            model.dco_time(wave, DIST, 4e-9, 50e-9)
        with self.assertRaises(KeyError):
            model.dco_time({key: value for key, value in wave.items() if key != "v(ntfb)"}, DIST, 4e-9, 50e-9)


if __name__ == "__main__":
    unittest.main()
