"""Known-answer tests of the oscillator bench's measurements (benches/osc.py): state_frequency, stress,
unit_capacitances, tank_q, read_complex_raw and the step scale of its halving run. Synthetic waves and
.ac vectors are built here; rlc_ac, written at test time by tests/cases/raw_cases.py, is a known RLC
tank in the raw .ac form the bench reads. No test runs ngspice.

benches/osc.py imports the loop bench, which reads signoff's $SIGNOFF_* variables when it is imported:
they are given placeholders here (no test reads them). Run from the repository root (the loop bench
reads rtl/band_search.sv from there)."""

import io
import contextlib
import math
import pathlib
import sys
import tempfile
import unittest

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))
import bench_env  # noqa: E402
bench_env.set_placeholders()
import osc  # noqa: E402
sys.path.insert(0, str(CASES))
import raw_cases  # noqa: E402

FOLDER = tempfile.TemporaryDirectory()
RLC_RAW = raw_cases.rlc_ac(pathlib.Path(FOLDER.name) / "rlc_ac.raw")
RC_RAW = raw_cases.rc_tran(pathlib.Path(FOLDER.name) / "rc_tran.raw")

NS = 1e-9


class StateFrequency(unittest.TestCase):
    def setUp(self):
        self.t = np.arange(0, 3 * NS, 2.5e-12)
        self.v = 0.8 * np.sin(2 * np.pi * 8.0e9 * self.t + 0.3)       # 0.4 V a side

    def test_known_frequency_and_swing(self):
        # checks: an 8 GHz differential sine of 0.8 V peak reads 8 GHz (within 1 kHz) and 0.4 V a side
        f, swing = osc.state_frequency(self.t, self.v, 1 * NS, 2 * NS)
        self.assertAlmostEqual(f / 8e9, 1.0, delta=1e-7)
        self.assertAlmostEqual(swing, 0.4, delta=1e-3)

    def test_window_is_its_own(self):
        # checks: a state at 7 GHz after one at 8 GHz reads 7 GHz in its own window and 8 in the first's
        t = self.t
        phase = np.where(t < 1.5 * NS, 2 * np.pi * 8e9 * t, 2 * np.pi * (8e9 * 1.5 * NS + 7e9 * (t - 1.5 * NS)))
        v = 0.8 * np.sin(phase + 0.3)
        self.assertAlmostEqual(osc.state_frequency(t, v, 0.3 * NS, 1.4 * NS)[0] / 7e9, 8 / 7, delta=1e-6)
        self.assertAlmostEqual(osc.state_frequency(t, v, 1.7 * NS, 2.9 * NS)[0] / 7e9, 1.0, delta=1e-6)

    def test_stopped_or_nan_fails(self):
        # checks: a window of too few crossings (a DCO that stopped) raises RuntimeError, a NaN ValueError
        with self.assertRaises(RuntimeError):
            osc.state_frequency(self.t, self.v, 1 * NS, 1.3 * NS)
        flat = np.where(self.t > 1 * NS, 0.01, self.v)
        with self.assertRaises(RuntimeError):
            osc.state_frequency(self.t, flat, 1.5 * NS, 2.5 * NS)
        bad = self.v.copy()
        bad[500] = np.nan
        with self.assertRaises(ValueError):
            osc.state_frequency(self.t, bad, 1 * NS, 2 * NS)


class Stress(unittest.TestCase):
    """Two states (0-1.5 ns, 1.5-3 ns). Thin-oxide devices ma (d at 1.0 V, g -0.2 V in the second state:
    1.2 V there) and mb (1.3 V across g and s in the first state); a 1.4 V spike on ma 50 ps after the
    code step at 1.5 ns. HBTs q1 (Vbc -0.5 V, Vce 1.3 V) and q2 (Vbc 0.3 V in the second state, 0.1 V
    in the first; Vce 1.0 V)."""

    def setUp(self):
        t = np.arange(0, 3 * NS, 1e-12)
        second = t >= 1.5 * NS
        spike = np.abs(t - 1.55 * NS) < 5e-12
        g_a = np.where(second, -0.2, 0.0) - np.where(spike, 0.2, 0.0)
        self.wave = {"time": t, "v(da)": np.full_like(t, 1.0), "v(ga)": g_a,
                     "v(gb)": np.where(second, 0.5, 1.3), "v(c1)": np.full_like(t, 1.5), "v(b1)": np.full_like(t, 1.0),
                     "v(e1)": np.full_like(t, 0.2), "v(c2)": np.full_like(t, 1.0), "v(b2)": np.where(second, 1.3, 1.1)}
        self.thin = [("ma", ["da", "ga", "0", "0"]), ("mb", ["0", "gb", "0", "gnd"])]
        self.hbts = [("q1", ("c1", "b1", "e1")), ("q2", ("c2", "b2", "0"))]
        self.windows = [(0.0, 1.5 * NS), (1.5 * NS, 3 * NS)]

    def run_stress(self, thin, hbts):
        with contextlib.redirect_stdout(io.StringIO()) as out:
            got = osc.stress(self.wave, thin, hbts, self.windows)
        return got, out.getvalue()

    def test_known_figures_in_both_orders(self):
        # checks: the thin-oxide figure is the 1.4 V spike on ma (the whole run, code steps included),
        # forward Vbc 0.3 V and the least Vce 1.0 V on q2, the largest Vce 1.3 V on q1, whichever order
        # the devices come in; the note away from the code steps names mb at 1.3 V first
        for thin, hbts in ((self.thin, self.hbts), (self.thin[::-1], self.hbts[::-1])):
            ((thin_max, thin_at), (vbc, vce_min, vce_max, at), per_state), note = self.run_stress(thin, hbts)
            self.assertAlmostEqual(thin_max, 1.4, places=9)
            self.assertTrue(thin_at.startswith("ma (1.4000 V"), thin_at)
            self.assertAlmostEqual(vbc, 0.3, places=9)
            self.assertAlmostEqual(vce_min, 1.0, places=9)
            self.assertAlmostEqual(vce_max, 1.3, places=9)
            self.assertEqual(at, {"vbc": "q2", "vce_min": "q2", "vce_max": "q1"})
            self.assertIn("the largest thin-oxide stresses are mb (1.3000 V", note)

    def test_each_state_its_own(self):
        # checks: the per-state table: thin 1.3 / 1.4 V, Vbc 0.1 / 0.3 V, Vce 1.0-1.3 V in both states
        (_, _, per_state), _ = self.run_stress(self.thin, self.hbts)
        np.testing.assert_allclose(per_state, [[1.3, 0.1, 1.0, 1.3], [1.4, 0.3, 1.0, 1.3]], atol=1e-9)

    def test_nan_or_no_device_fails(self):
        # checks: a NaN on an HBT's base or on a thin-oxide gate raises ValueError (a NaN Vbc was skipped
        # as no stress), and no device of a kind raises ValueError
        for node in ("v(b2)", "v(ga)"):
            wave = dict(self.wave)
            wave[node] = self.wave[node].copy()
            wave[node][100] = np.nan
            with self.assertRaises(ValueError):
                osc.stress(wave, self.thin, self.hbts, self.windows)
        with self.assertRaises(ValueError):
            osc.stress(self.wave, [], self.hbts, self.windows)
        with self.assertRaises(ValueError):
            osc.stress(self.wave, self.thin, [], self.windows)


def ac_units(acq_f, pvt_f, z=100 + 50j, swap=None):
    """Synthetic .ac vectors of the bench's form: 1 A into a tank of impedance z (so v(tp) - v(tn) = z),
    each acq unit k and pvt bit b a differential capacitance acq_f[k], pvt_f[b] (F) behind its side's
    sense sources. swap: an acq unit whose p and n senses are exchanged."""
    f = np.linspace(5e9, 13e9, 161)
    w = 2 * np.pi * f
    vd = np.full_like(f, z, dtype=complex)
    ac = {"frequency": f + 0j, "v(xtop.tp)": vd / 2, "v(xtop.tn)": -vd / 2}
    for k, c in enumerate(acq_f):
        p, n = ("n", "p") if k == swap else ("p", "n")
        ac[f"i(v.xtop.xdco.xacq.vs{p}{k})"] = 1j * w * c * vd
        ac[f"i(v.xtop.xdco.xacq.vs{n}{k})"] = -1j * w * c * vd
    for b, c in enumerate(pvt_f):
        ac[f"i(v.xtop.xdco.xpvt.vs{b}p)"] = 1j * w * c * vd
        ac[f"i(v.xtop.xdco.xpvt.vs{b}n)"] = -1j * w * c * vd
    return ac


class UnitCapacitances(unittest.TestCase):
    def setUp(self):
        self.acq = (200 + 3 * np.arange(64)) * 1e-18            # 200 to 389 aF, each unit its own
        self.pvt = 10e-15 * 2.0 ** np.arange(6)                  # binary bits from 10 fF

    def test_known_answer(self):
        # checks: each unit's and bit's differential capacitance comes back as built (a factor of 2 from a
        # single-ended reading, or a unit in the wrong place, misses)
        acq, pvt = osc.unit_capacitances(ac_units(self.acq, self.pvt))
        np.testing.assert_allclose(acq, self.acq, rtol=1e-9)
        np.testing.assert_allclose(pvt, self.pvt, rtol=1e-9)

    def test_swapped_sides_read_negative(self):
        # checks: a unit whose p and n senses are exchanged reads its capacitance negated, so the bench's
        # check that every unit adds capacitance catches it
        acq, _ = osc.unit_capacitances(ac_units(self.acq, self.pvt, swap=7))
        self.assertAlmostEqual(acq[7] / self.acq[7], -1.0, places=9)

    def test_missing_nan_or_no_8ghz_fails(self):
        # checks: a missing sense vector raises KeyError; a NaN current, a zero tank voltage and a sweep
        # without 8 GHz raise ValueError
        ac = ac_units(self.acq, self.pvt)
        del ac["i(v.xtop.xdco.xpvt.vs3n)"]
        with self.assertRaises(KeyError):
            osc.unit_capacitances(ac)
        ac = ac_units(self.acq, self.pvt)
        ac["i(v.xtop.xdco.xacq.vsp5)"] = ac["i(v.xtop.xdco.xacq.vsp5)"] * np.nan
        with self.assertRaises(ValueError):
            osc.unit_capacitances(ac)
        with self.assertRaises(ValueError), np.errstate(invalid="ignore", divide="ignore"):
            osc.unit_capacitances(ac_units(self.acq, self.pvt, z=0j))
        ac = ac_units(self.acq, self.pvt)
        ac["frequency"] = ac["frequency"] / 4
        with self.assertRaises(ValueError):
            osc.unit_capacitances(ac)


class TankQ(unittest.TestCase):
    def test_known_rlc(self):
        # checks: rlc_ac's raw file, 1 nH with 0.3 pF and 500 ohm and a core of 0.1 pF and 2 kohm:
        # Q without the core's conductance 10.00 (within 1 %; 8.00 with it), at 7.9577 GHz
        q, f0 = osc.tank_q(osc.read_complex_raw(RLC_RAW), "rlc")
        self.assertAlmostEqual(q, 10.0, delta=0.1)
        self.assertAlmostEqual(f0 / 1e9, 1 / (2 * math.pi * math.sqrt(1e-9 * 0.4e-12)) / 1e9, delta=0.005)

    def synthetic(self, g, c, l, core_g=0.0):
        """.ac vectors of a parallel G, C, L tank with a core conductance core_g behind the core's senses."""
        f = np.linspace(5e9, 13e9, 161)
        w = 2 * np.pi * f
        y = g + core_g + 1j * (w * c - 1 / (w * l))
        vd = 1 / y
        return {"frequency": f + 0j, "v(xtop.tp)": vd / 2, "v(xtop.tn)": -vd / 2,
                "i(v.xtop.xdco.vscp)": core_g * vd, "i(v.xtop.xdco.vscn)": -core_g * vd}

    def test_q_scales_with_conductance(self):
        # checks: halving the tank's conductance doubles Q (Q = w0 C / G: 5 and 10 for 1 nH, 0.4 pF,
        # 250 and 500 ohm), and the core's own conductance is left out
        q1 = osc.tank_q(self.synthetic(1 / 250, 0.4e-12, 1e-9), "a")[0]
        q2 = osc.tank_q(self.synthetic(1 / 500, 0.4e-12, 1e-9, core_g=1e-3), "b")[0]
        self.assertAlmostEqual(q1, 5.0, delta=0.05)
        self.assertAlmostEqual(q2, 10.0, delta=0.1)

    def test_no_single_resonance_or_garbled_fails(self):
        # checks: no resonance in the sweep, a negative conductance without the core and a NaN each raise
        # RuntimeError, never a Q
        with self.assertRaises(RuntimeError):
            osc.tank_q(self.synthetic(1 / 500, 0.4e-12, 10e-9), "low")          # resonance at 2.5 GHz
        with self.assertRaises(RuntimeError):
            osc.tank_q(self.synthetic(-1 / 500, 0.4e-12, 1e-9, core_g=4e-3), "neg")
        ac = self.synthetic(1 / 500, 0.4e-12, 1e-9)
        ac["i(v.xtop.xdco.vscp)"] = ac["i(v.xtop.xdco.vscp)"] + np.nan
        with self.assertRaises(RuntimeError):
            osc.tank_q(ac, "nan")


class ReadComplexRaw(unittest.TestCase):
    def test_known_file(self):
        # checks: the RLC case reads back as written: 161 points from 5 to 13 GHz, and
        # v(tp) - v(tn) at 5 GHz equal to 1 / Y of the tank and core (within 1e-6)
        ac = osc.read_complex_raw(RLC_RAW)
        f = ac["frequency"].real
        self.assertEqual(len(f), 161)
        self.assertAlmostEqual(f[0], 5e9)
        self.assertAlmostEqual(f[-1], 13e9)
        w = 2 * math.pi * 5e9
        z = 1 / (1 / 500 + 1 / 2000 + 1j * (w * 0.4e-12 - 1 / (w * 1e-9)))
        got = ac["v(xtop.tp)"][0] - ac["v(xtop.tn)"][0]
        self.assertAlmostEqual(abs(got / z - 1), 0.0, delta=1e-6)

    def test_real_truncated_or_garbled_fails(self):
        # checks: a real (transient) raw file, the complex file cut by one value, and a garbled header
        # raise ValueError
        data = RLC_RAW.read_bytes()
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "x.raw"
            for bad in (RC_RAW.read_bytes(), data[:-16], data.replace(b"No. Variables", b"No. Vars")):
                path.write_bytes(bad)
                with self.assertRaises(ValueError):
                    osc.read_complex_raw(path)


class StepScale(unittest.TestCase):
    def test_scale(self):
        # checks: unset or empty is 1 (the pinned step), 0.5 halves it; zero, negative, above 1, NaN and
        # text raise ValueError
        self.assertEqual(osc.step_scale(None), 1.0)
        self.assertEqual(osc.step_scale(""), 1.0)
        self.assertEqual(osc.step_scale("0.5"), 0.5)
        for bad in ("0", "-0.5", "2", "nan", "half"):
            with self.assertRaises(ValueError):
                osc.step_scale(bad)


if __name__ == "__main__":
    unittest.main()
