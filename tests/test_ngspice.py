"""Known-answer tests of the measurement code the benches share (benches/ngspice.py): crossings,
transition_time, worse_end, after_rises, terminal_stress, the walk down a netlist to the kit's devices
(subcircuits, devices) and read_raw. Synthetic waves are built here; the raw file is written at test
time by tests/cases/raw_cases.py (rc_tran) and the netlist, tests/cases/thin_walk.sp, is hand-written (not generated).
No test runs ngspice."""

import math
import pathlib
import re
import sys
import tempfile
import unittest

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(CASES))
import ngspice  # noqa: E402
import raw_cases  # noqa: E402

FOLDER = tempfile.TemporaryDirectory()
RC_RAW = raw_cases.rc_tran(pathlib.Path(FOLDER.name) / "rc_tran.raw")
RLC_RAW = raw_cases.rlc_ac(pathlib.Path(FOLDER.name) / "rlc_ac.raw")

PS = 1e-12
NS = 1e-9


def trapezoid(t, starts, ramp, high, vdd=1.2):
    """A 0..vdd wave of linear edges: rising edges of ramp (0-100 %) at each start, high for `high` after
    the end of each rise, then falling edges of ramp."""
    v = np.zeros_like(t)
    for s in starts:
        up = np.clip((t - s) / ramp, 0, 1)
        down = np.clip((t - (s + ramp + high)) / ramp, 0, 1)
        v = v + vdd * (up - down)
    return v


class Crossings(unittest.TestCase):
    def test_rising_and_falling_interpolated(self):
        # checks: a triangle sampled at 1 ns crosses 0.25 rising at 0.25 ns and falling at 1.75 ns, by
        # linear interpolation between samples (not at a sample), and each edge only in its own list
        t = np.array([0.0, 1.0, 2.0, 3.0]) * NS
        v = np.array([0.0, 1.0, 0.0, 0.0])
        np.testing.assert_allclose(ngspice.crossings(t, v, 0.25, rising=True) / NS, [0.25], atol=1e-12)
        np.testing.assert_allclose(ngspice.crossings(t, v, 0.25, rising=False) / NS, [1.75], atol=1e-12)

    def test_sine_known_times(self):
        # checks: an 8 GHz sine crosses 0 rising at k/f and falling at (k + 1/2)/f, within 0.01 ps at 200
        # points a cycle (a factor of 2 in frequency or a swapped edge misses by 62 ps)
        f = 8e9
        t = np.arange(0, 2 * NS, 1 / f / 200) + 0.1 * PS
        v = np.sin(2 * np.pi * f * t)
        up, down = ngspice.crossings(t, v, 0.0, True), ngspice.crossings(t, v, 0.0, False)
        np.testing.assert_allclose(up, np.arange(1, len(up) + 1) / f, atol=0.01 * PS)
        np.testing.assert_allclose(down, (np.arange(len(down)) + 0.5) / f, atol=0.01 * PS)
        self.assertEqual(len(up), 15)
        self.assertEqual(len(down), 16)

    def test_level_never_crossed(self):
        # checks: a level above the whole wave gives no crossing either way (an empty array, not an error)
        t = np.linspace(0, 1 * NS, 101)
        v = np.sin(2 * np.pi * 3e9 * t)
        self.assertEqual(len(ngspice.crossings(t, v, 1.5, True)), 0)
        self.assertEqual(len(ngspice.crossings(t, v, 1.5, False)), 0)

    def test_real_raw_file(self):
        # checks: an RC step in a raw file (rc_tran: 1 kohm, 1 pF, a 10 ps step centred at 1.005 ns)
        # crosses 0.5 V at 1.005 ns + ln 2 ns, within 0.2 ps
        wave = ngspice.read_raw(RC_RAW)
        got = ngspice.crossings(wave["time"], wave["v(out)"], 0.5)
        self.assertEqual(len(got), 1)
        self.assertAlmostEqual(got[0] / PS, (1e-9 + 5e-12 + 1e-9 * math.log(2)) / PS, delta=0.2)

    def test_garbled_input_fails(self):
        # checks: NaN in the wave or time, unequal lengths, a single point, time running backwards and a
        # NaN level each raise ValueError, never a crossing list
        t = np.linspace(0, 1 * NS, 11)
        v = np.linspace(-1, 1, 11)
        bad = v.copy()
        bad[5] = np.nan
        cases = [(t, bad, 0.0), (np.where(np.arange(11) == 3, np.nan, t), v, 0.0), (t[:-1], v, 0.0),
                 (t[:1], v[:1], 0.0), (t[::-1], v, 0.0), (t, v, float("nan"))]
        for args in cases:
            with self.assertRaises(ValueError):
                ngspice.crossings(*args)


class TransitionTime(unittest.TestCase):
    def setUp(self):
        # rising edges of 100 ps (0-100 %: 80 ps from 10 to 90 %) and falling edges of 100 ps, at 1 and 5 ns
        self.t = np.arange(0, 10 * NS, 1 * PS)
        self.v = trapezoid(self.t, [1 * NS, 5 * NS], 100 * PS, 1 * NS)

    def test_known_edges(self):
        # checks: the 10-90 % time of a 100 ps linear ramp is 80 ps, rising and falling
        self.assertAlmostEqual(ngspice.transition_time(self.t, self.v, 1.2, True) / PS, 80.0, places=3)
        self.assertAlmostEqual(ngspice.transition_time(self.t, self.v, 1.2, False) / PS, 80.0, places=3)

    def test_unequal_edges_not_swapped(self):
        # checks: rising 50 ps and falling 200 ps (0-100 %) give 40 and 160 ps, each on its own edge
        t = self.t
        v = np.interp(t, [0, 1 * NS, 1.05 * NS, 3 * NS, 3.2 * NS, 10 * NS], [0, 0, 1.2, 1.2, 0, 0])
        self.assertAlmostEqual(ngspice.transition_time(t, v, 1.2, True) / PS, 40.0, places=3)
        self.assertAlmostEqual(ngspice.transition_time(t, v, 1.2, False) / PS, 160.0, places=3)

    def test_within_and_after(self):
        # checks: `after` leaves out edges that start before it (the 5 ns edge alone is 40 ps here), and
        # `within` leaves out edges slower than it (none left: ValueError)
        t = self.t
        v = trapezoid(t, [1 * NS], 100 * PS, 1 * NS) + trapezoid(t, [5 * NS], 50 * PS, 1 * NS)
        self.assertAlmostEqual(ngspice.transition_time(t, v, 1.2, True) / PS, 60.0, places=3)
        self.assertAlmostEqual(ngspice.transition_time(t, v, 1.2, True, after=3 * NS) / PS, 40.0, places=3)
        with self.assertRaises(ValueError):
            ngspice.transition_time(t, v, 1.2, True, within=30 * PS)

    def test_no_whole_edge_or_nan_fails(self):
        # checks: a wave that never reaches 90 % and a wave with a NaN raise ValueError
        with self.assertRaises(ValueError):
            ngspice.transition_time(self.t, 0.5 * self.v, 1.2, True)
        bad = self.v.copy()
        bad[100] = np.nan
        with self.assertRaises(ValueError):
            ngspice.transition_time(self.t, bad, 1.2, True)


class WorseEnd(unittest.TestCase):
    def test_each_rule_in_both_orders(self):
        # checks: max, min and magnitude pick the same end whichever order the ends come in
        for values in ({"a": 1.0, "b": -3.0, "c": 2.0}, {"c": 2.0, "b": -3.0, "a": 1.0}):
            self.assertEqual(ngspice.worse_end(values, "max"), ("c", 2.0))
            self.assertEqual(ngspice.worse_end(values, "min"), ("b", -3.0))
            self.assertEqual(ngspice.worse_end(values, "magnitude"), ("b", -3.0))

    def test_magnitude_keeps_its_sign(self):
        # checks: the largest magnitude comes back with its own sign, positive or negative
        self.assertEqual(ngspice.worse_end({"50": 4.0, "150": -2.5}, "magnitude"), ("50", 4.0))
        self.assertEqual(ngspice.worse_end({"50": -4.0, "150": 2.5}, "magnitude"), ("50", -4.0))

    def test_missing_or_garbled_fails(self):
        # checks: no ends, a None, a NaN, an inf, text and an unknown rule each raise ValueError
        for values in ({}, {"a": None, "b": 1.0}, {"a": float("nan"), "b": 1.0}, {"a": float("inf")},
                       {"a": "x", "b": 1.0}):
            with self.assertRaises(ValueError):
                ngspice.worse_end(values, "max")
        with self.assertRaises(ValueError):
            ngspice.worse_end({"a": 1.0}, "largest")


class AfterRises(unittest.TestCase):
    def test_known_answer(self):
        # checks: a ramp's value 4 ns after each rise of a gate (rises at 10 and 60 ns, the second on an
        # interpolated sample) is 14 and 64
        t = np.linspace(0, 100 * NS, 1001)
        gate = (((t > 10 * NS) & (t < 30 * NS)) | (t > 60.05 * NS)).astype(float)
        got = ngspice.after_rises(t, gate, 0.5, t / NS, 4 * NS)
        np.testing.assert_allclose(got, [14.0, 64.1], atol=0.06)

    def test_nan_value_fails(self):
        # checks: a NaN in the value read (today it would come back as a NaN figure) raises ValueError
        t = np.linspace(0, 10 * NS, 101)
        gate = (t > 2 * NS).astype(float)
        value = np.ones_like(t)
        value[50] = np.nan
        with self.assertRaises(ValueError):
            ngspice.after_rises(t, gate, 0.5, value, 1 * NS)


class TerminalStress(unittest.TestCase):
    def setUp(self):
        self.t = np.linspace(0, 1 * NS, 1001)
        w = 2 * np.pi * 2e9
        # a device with d at 1.2 V, g swinging 0.3 V about 0, s at node 0 and b at gnd: the largest
        # terminal pair is d-g, 1.5 V when g is at -0.3 V
        self.wave = {"time": self.t, "v(d)": np.full_like(self.t, 1.2), "v(g)": 0.3 * np.sin(w * self.t),
                     "v(x)": 0.1 * np.ones_like(self.t)}

    def test_known_pair_and_peak(self):
        # checks: the peak is 1.5 V on the pair (d, g), and at each timepoint the largest pair's voltage
        stress, pair = ngspice.terminal_stress(self.wave, ["d", "g", "0", "gnd"])
        self.assertAlmostEqual(float(stress.max()), 1.5, places=5)
        self.assertEqual(set(pair), {"d", "g"})
        np.testing.assert_allclose(stress, 1.2 - np.minimum(self.wave["v(g)"], 0) + 0 * self.t, atol=1e-12)

    def test_order_of_terminals(self):
        # checks: the same peak and pair whichever order the terminals are listed in
        a = ngspice.terminal_stress(self.wave, ["d", "g", "0", "gnd"])
        b = ngspice.terminal_stress(self.wave, ["gnd", "0", "g", "d"])
        self.assertAlmostEqual(float(a[0].max()), float(b[0].max()))
        self.assertEqual(set(a[1]), set(b[1]))

    def test_one_node_device_has_no_stress(self):
        # checks: a device whose terminals are all one node reads 0 V, with that node as its pair
        stress, pair = ngspice.terminal_stress(self.wave, ["x", "x", "x", "x"])
        self.assertEqual(float(stress.max()), 0.0)
        self.assertEqual(pair, ("x", "x"))

    def test_nan_or_missing_fails(self):
        # checks: a NaN on a terminal raises ValueError (it was skipped as no stress), an unsaved terminal
        # KeyError, a wave shorter than time ValueError, and no terminal ValueError
        bad = dict(self.wave)
        bad["v(g)"] = self.wave["v(g)"].copy()
        bad["v(g)"][10] = np.nan
        with self.assertRaises(ValueError):
            ngspice.terminal_stress(bad, ["d", "g", "0", "0"])
        with self.assertRaises(KeyError):
            ngspice.terminal_stress(self.wave, ["d", "nowhere", "0", "0"])
        short = dict(self.wave)
        short["v(d)"] = self.wave["v(d)"][:-1]
        with self.assertRaises(ValueError):
            ngspice.terminal_stress(short, ["d", "g", "0", "0"])
        with self.assertRaises(ValueError):
            ngspice.terminal_stress(self.wave, [])


class NetlistWalk(unittest.TestCase):
    """tests/cases/thin_walk.sp, hand-written: cell blk holds two inverters (cell inv, each a thin
    nmos and pmos), a thick-oxide nmos, an HBT, a cap_cmim and an rppd, on a continuation line and with
    parameters; inv is defined twice (ngspice keeps the first)."""

    def setUp(self):
        self.subckts = ngspice.subcircuits((CASES / "thin_walk.sp").read_text())
        self.found = list(ngspice.devices(self.subckts, "xtop", ["a", "y", "vdd", "0"], "blk"))

    def test_every_thin_device_with_its_terminals(self):
        # checks: the four thin-oxide devices, each with its path (instance names joined by dots) and its
        # nodes: ports mapped to the instance's nodes, inner nodes prefixed with the instance path, 0 kept
        thin = sorted((path, tuple(nodes)) for kind, path, nodes in self.found if kind in ngspice.THIN)
        self.assertEqual(thin, sorted([
            ("xtop.xi1.xmn", ("xtop.mid", "a", "0", "0")),
            ("xtop.xi1.xmp", ("xtop.mid", "a", "vdd", "vdd")),
            ("xtop.xi2.xmn", ("y", "xtop.mid", "0", "0")),
            ("xtop.xi2.xmp", ("y", "xtop.mid", "vdd", "vdd")),
        ]))

    def test_other_kinds(self):
        # checks: the thick-oxide nmos, the HBT (c, b, e, substrate) and the passives are found with their
        # kinds and nodes, and nothing else
        rest = sorted((kind, path, tuple(nodes)) for kind, path, nodes in self.found if kind not in ngspice.THIN)
        self.assertEqual(rest, sorted([
            ("sg13_hv_nmos", "xtop.xmhv", ("y", "xtop.bias", "0", "0")),
            ("npn13g2", "xtop.xq1", ("vdd", "xtop.bias", "xtop.e1", "0")),
            ("cap_cmim", "xtop.xc1", ("xtop.e1", "0")),
            ("rppd", "xtop.xr1", ("xtop.bias", "vdd", "0")),
        ]))

    def test_first_definition_kept(self):
        # checks: the second definition of inv (with an hv pmos) is ignored, as ngspice ignores it
        self.assertFalse(any(kind in ngspice.THICK and "xi" in path for kind, path, _ in self.found))

    def test_missing_cell_or_wrong_ports_fail(self):
        # checks: an undefined cell raises KeyError, an instance with the wrong node count ValueError
        with self.assertRaises(KeyError):
            list(ngspice.devices(self.subckts, "xtop", ["a", "y", "vdd", "0"], "nocell"))
        with self.assertRaises(ValueError):
            list(ngspice.devices(self.subckts, "xtop", ["a", "y", "vdd"], "blk"))
        broken = ngspice.subcircuits((CASES / "thin_walk.sp").read_text().replace("xi2 mid y vdd vss inv",
                                                                                 "xi2 mid y vdd vss nand"))
        with self.assertRaises(KeyError):
            list(ngspice.devices(broken, "xtop", ["a", "y", "vdd", "0"], "blk"))


class LogNumber(unittest.TestCase):
    LOG = ("ref_delay           =  1.400000e-10 targ=  2.140000e-09 trig=  2.000000e-09\n"
           "Transient analysis time = 16.2831\nonoise_spectrum = 3.000000e-11\n")

    def test_known_answers(self):
        # a meas line, an rusage line in another case, a print line: each its own number, not another's
        self.assertEqual(ngspice.log_number(self.LOG, r"^ref_delay\s*=\s*(\S+)", "ref_delay"), 1.4e-10)
        self.assertEqual(ngspice.log_number(self.LOG, r"transient analysis time\s*=\s*(\S+)", "t"), 16.2831)
        self.assertEqual(ngspice.log_number(self.LOG, r"^\s*onoise_spectrum\s*=\s*(\S+)\s*$", "n", least=0), 3e-11)

    def test_twice_takes_the_first_only_when_asked(self):
        # two lines (a meas run twice) fail; first=True takes the first of them, in either order
        for a, b in ((1.0, 2.0), (2.0, 1.0)):
            log = f"x = {a}\nx = {b}\n"
            with self.assertRaises(RuntimeError):
                ngspice.log_number(log, r"^x\s*=\s*(\S+)", "x")
            self.assertEqual(ngspice.log_number(log, r"^x\s*=\s*(\S+)", "x", first=True), a)

    def test_missing_garbled_or_out_of_range_fails(self):
        # a failed meas (no line, or "failed"), NaN, inf, and a value under least raise
        for log, least in (("", -math.inf), ("x = failed\n", -math.inf), ("x = nan\n", -math.inf),
                           ("x = inf\n", -math.inf), ("x = -1e-3\n", 0)):
            with self.assertRaises(RuntimeError, msg=repr(log)):
                ngspice.log_number(log, r"^x\s*=\s*(\S+)", "x", least=least)


class ReadRaw(unittest.TestCase):
    def setUp(self):
        self.data = RC_RAW.read_bytes()
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def write(self, data):
        path = pathlib.Path(self.folder.name) / "x.raw"
        path.write_bytes(data)
        return path

    def test_known_file(self):
        # checks: the RC step's raw file reads back as its vectors: time from 0 to 6 ns, v(in) from 0 to
        # 1 V after the step, v(out) at 1 - exp(-1) 1 ns after it
        wave = ngspice.read_raw(RC_RAW)
        self.assertEqual(sorted(wave), ["time", "v(in)", "v(out)"])
        self.assertEqual(wave["time"][0], 0.0)
        self.assertAlmostEqual(wave["time"][-1] / NS, 6.0, places=6)
        self.assertAlmostEqual(float(np.interp(3 * NS, wave["time"], wave["v(in)"])), 1.0, places=6)
        self.assertAlmostEqual(float(np.interp(2.005 * NS, wave["time"], wave["v(out)"])), 1 - math.exp(-1), places=3)

    def test_truncated_fails(self):
        # checks: the file cut by one value, by one byte, or at its Binary: line raises ValueError
        head = self.data.index(b"Binary:\n") + len(b"Binary:\n")
        for cut in (self.data[:-8], self.data[:-1], self.data[:head]):
            with self.assertRaises(ValueError):
                ngspice.read_raw(self.write(cut))

    def test_garbled_fails(self):
        # checks: no Binary: line, a missing or garbled point count, fewer names than the count, a second
        # analysis appended, a complex file, an empty file and text raise ValueError; no file OSError
        garbled = [self.data.replace(b"Binary:", b"Binery:"),
                   self.data.replace(b"No. Points:", b"No. Pts:"),
                   re.sub(rb"No\. Points: (\d+)", rb"No. Points: x\1", self.data),
                   self.data.replace(b"No. Variables: 3", b"No. Variables: 4"),
                   self.data + self.data,
                   RLC_RAW.read_bytes(),
                   b"",
                   b"this is not a raw file\n"]
        for data in garbled:
            with self.assertRaises(ValueError):
                ngspice.read_raw(self.write(data))
        with self.assertRaises(OSError):
            ngspice.read_raw(pathlib.Path(self.folder.name) / "none.raw")


if __name__ == "__main__":
    unittest.main()
