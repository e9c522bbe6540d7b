"""Tests of the loop bench's measurement code (benches/loop.py; design review R24) other than the
judge's (tests/test_loopjudge.py) and the settling run's (tests/test_settle.py): the DCO's frequency,
the code search's fit and choice, the tib runs' figures, the power (the supplies' and the trim loop's
means, the locked window), the thin-oxide and HBT figures, fb's landing and phase errors, the
reference's alignment (the control block's meas ref_delay and fb_first against the waves), the
tib window check, tib's code from its bits and the amp code table read from the RTL.

Run from the project's root: python3 -m unittest discover -s tests. No simulator runs: every input
is a synthetic wave or text. loop.py reads signoff's $SIGNOFF_* variables and rtl/band_search.sv
when it is imported: outside signoff the tests give the variables where they are not set already
(the typical corner's supplies, the system's scratch folder, a hand-written netlist that is not
read), and each test holds vdd at 1.2 V and vcc at 2.5 V itself.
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
import loop  # noqa: E402

NS, PS = 1e-9, 1e-12


class Supplies(unittest.TestCase):
    def setUp(self):
        patcher = mock.patch.multiple(loop, VDD=1.2, VCC=2.5)
        patcher.start()
        self.addCleanup(patcher.stop)


def edges(t, rises, width, slew, vdd=1.2):
    """A node that rises through vdd / 2 at each of rises and falls width later, at slew V/s."""
    v = np.zeros_like(t)
    for rise in rises:
        up = np.clip(vdd / 2 + slew * (t - rise), 0.0, vdd)
        down = np.clip(vdd / 2 - slew * (t - rise - width), 0.0, vdd)
        v = np.maximum(v, np.minimum(up, down))
    return v


class Frequency(Supplies):
    """frequency: tp and tn 0.3 V a side at 8 GHz about 1.25 V, sampled every 2.5 ps (the pinned step)."""
    t = np.arange(0.0, 9e-9, 2.5e-12)

    def wave(self, f=8e9, amplitude=0.3):
        s = amplitude * np.sin(2 * np.pi * f * self.t + 0.4)
        return {"time": self.t, "v(xtop.tp)": 1.25 + s, "v(xtop.tn)": 1.25 - s}

    def test_known_answer(self):
        # 8 GHz to a part in 1e6 from 40 rising crossings; the amplitude a side (a quarter of tp - tn's
        # peak to peak) 0.3 V within the sampling of the peak (0.5 %)
        f, amplitude = loop.frequency(self.wave(), 4e-9, 9e-9)
        self.assertAlmostEqual(f / 8e9, 1.0, delta=1e-6)
        self.assertAlmostEqual(amplitude, 0.3, delta=0.0015)
        f, _ = loop.frequency(self.wave(f=7.8e9), 4e-9, 9e-9)
        self.assertAlmostEqual(f / 7.8e9, 1.0, delta=1e-6)

    def test_too_few_cycles_missing_or_nan_fails(self):
        with self.assertRaises(RuntimeError):                   # 8 cycles in 4-5 ns
            loop.frequency(self.wave(), 4e-9, 5e-9)
        with self.assertRaises(RuntimeError):                   # an oscillator that did not start
            loop.frequency(self.wave(amplitude=0.0), 4e-9, 9e-9)
        wave = self.wave()
        wave["v(xtop.tp)"][2000] = np.nan                       # 5 ns
        with self.assertRaises(RuntimeError):
            loop.frequency(wave, 4e-9, 9e-9)
        with self.assertRaises(KeyError):
            loop.frequency({"time": self.t, "v(xtop.tp)": self.t}, 4e-9, 9e-9)


def law(code, u0=1.6e-20, slope=9e-25):
    """A bank whose 1/f^2 is u0 + slope code: (code, f)."""
    return code, (u0 + slope * code) ** -0.5


class CodeSearch(unittest.TestCase):
    def test_fit_code_both_orders(self):
        # 1/f^2 = 1.6e-20 + 9e-25 code reaches 1/(7.9 GHz)^2 = 1.60231e-20 at code 2.3073e-23 / 9e-25 = 25.637,
        # its slope 9e-25 a code, whichever run comes first
        code = (7.9e9 ** -2 - 1.6e-20) / 9e-25
        self.assertAlmostEqual(code, 25.637, delta=1e-3)
        for points in ([law(24), law(40)], [law(40), law(24)]):
            exact, slope = loop.fit_code(points, 7.9e9)
            self.assertAlmostEqual(exact, code, delta=1e-6)
            self.assertAlmostEqual(slope / 9e-25, 1.0, delta=1e-7)

    def test_choice_rounds_and_stays_in_range(self):
        # 25.64 rounds to 26, a target at code 25.3 to 25; a target below the bank's reach gives its top,
        # one above it 0
        self.assertEqual(loop.code_choice([law(24), law(40)], 7.9e9, 63)[0], 26)
        self.assertEqual(loop.code_choice([law(24), law(40)], law(25.3)[1], 63)[0], 25)
        self.assertEqual(loop.code_choice([law(24), law(40)], 7.0e9, 63)[0], 63)
        self.assertEqual(loop.code_choice([law(24), law(40)], 9.0e9, 63)[0], 0)

    def test_tib_figures_and_steps(self):
        # the tib runs at 10 and 34: the step is the frequency's change a code, negative (a code adds
        # capacitance); at 8 GHz a slope of 9e-25 s^2 a code is 8e9^3 x 9e-25 / 2 = 230.4 kHz a code
        exact, step = loop.tib_figures([law(10), law(34)], 7.9e9)
        self.assertAlmostEqual(exact, 25.637, delta=1e-3)
        self.assertAlmostEqual(step, (law(34)[1] - law(10)[1]) / 24)
        self.assertLess(step, 0)
        back = loop.tib_figures([law(34), law(10)], 7.9e9)
        self.assertAlmostEqual(back[0], exact, delta=1e-9)
        self.assertAlmostEqual(back[1], step, delta=1e-6)
        self.assertAlmostEqual(loop.step_from_slope(9e-25, 8e9), 230.4e3, delta=1e-6)
        self.assertAlmostEqual(loop.step_from_slope(-9e-25, 8e9), 230.4e3, delta=1e-6)

    def test_garbled_points_fail(self):
        # two runs at one code, two at one frequency, a NaN or a zero frequency
        for points in ([law(24), law(24)], [(24, 8e9), (40, 8e9)], [(24, float("nan")), law(40)], [(24, 0.0), law(40)]):
            with self.assertRaises(RuntimeError):
                loop.fit_code(points, 7.9e9)
        with self.assertRaises(RuntimeError):
            loop.tib_figures([law(10), law(10)], 7.9e9)


class Power(Supplies):
    """The supplies' mean power: 200 ns at 10 ps steps, vcc drawing 8 mA from 100 to 180 ns and 20 mA
    elsewhere, vdd 2 mA, the trim loop's sources 0.2 and 0.25 mA."""
    t = np.linspace(0.0, 200e-9, 20001)

    def wave(self):
        window = (self.t >= 100e-9) & (self.t <= 180e-9)
        return {"time": self.t, "i(vvcc)": np.where(window, -8e-3, -20e-3), "i(vvdd)": np.full_like(self.t, -2e-3),
                "i(v.xtop.vtrimcc)": np.full_like(self.t, 0.2e-3), "i(v.xtop.vtrimdd)": np.full_like(self.t, 0.25e-3)}

    def test_supply_power_known_answer(self):
        # 8 mA x 2.5 V + 2 mA x 1.2 V = 22.4 mW over the window alone
        self.assertAlmostEqual(loop.supply_power(self.wave(), 100e-9, 180e-9) * 1e3, 22.4, delta=1e-9)

    def test_trim_power_known_answer(self):
        # 0.2 mA x 2.5 V + 0.25 mA x 1.2 V = 0.8 mW
        self.assertAlmostEqual(loop.trim_power(self.wave(), 100e-9, 180e-9) * 1e3, 0.8, delta=1e-12)

    def test_power_window(self):
        # from the edge where the error came back (BEFORE + 8 = 18) to the last of the 50; never back:
        # from the first edge after the step; fewer edges: the last there is
        edges = np.arange(50) * 4e-9
        self.assertEqual(loop.power_window(edges, 8), (edges[18], edges[49]))
        self.assertEqual(loop.power_window(edges, -1), (edges[10], edges[49]))
        self.assertEqual(loop.power_window(edges[:30], 8), (edges[18], edges[29]))
        with self.assertRaises(RuntimeError):                 # came back after the last edge
            loop.power_window(edges, 45)

    def test_garbled_fails(self):
        # a supply not saved, a current of the other sign, a NaN, a window with no timepoint
        wave = self.wave()
        with self.assertRaises(RuntimeError):
            loop.supply_power({key: value for key, value in wave.items() if key != "i(vvdd)"}, 100e-9, 180e-9)
        with self.assertRaises(RuntimeError):
            loop.supply_power({**wave, "i(vvcc)": -wave["i(vvcc)"], "i(vvdd)": -wave["i(vvdd)"]}, 100e-9, 180e-9)
        with self.assertRaises(RuntimeError):
            loop.trim_power({**wave, "i(v.xtop.vtrimcc)": -wave["i(v.xtop.vtrimcc)"],
                             "i(v.xtop.vtrimdd)": -wave["i(v.xtop.vtrimdd)"]}, 100e-9, 180e-9)
        with self.assertRaises(RuntimeError):
            loop.trim_power({key: value for key, value in wave.items() if key != "i(v.xtop.vtrimdd)"}, 100e-9, 180e-9)
        nan = wave["i(vvcc)"].copy()
        nan[15000] = np.nan
        with self.assertRaises(RuntimeError):
            loop.supply_power({**wave, "i(vvcc)": nan}, 100e-9, 180e-9)
        with self.assertRaises(RuntimeError):
            loop.supply_power(wave, 100.001e-9, 100.002e-9)


class Stress(unittest.TestCase):
    """stress_figures: two thin-oxide devices and two HBTs over 100 points, the trace from point 20."""
    t = np.linspace(0.0, 1e-9, 100)
    trace = t >= t[20]

    def wave(self):
        bump = np.exp(-((self.t - 0.5e-9) / 0.1e-9) ** 2)
        w = {"time": self.t,
             # xa: 1.1 V from a1 to ground at its peak; xb: 1.3 V from b2 to b3 (b1 at 0.2 V)
             "v(a1)": 1.1 * bump, "v(a2)": 0.5 * bump, "v(b1)": np.full_like(self.t, 0.2),
             "v(b2)": 0.9 + 0.2 * bump, "v(b3)": -0.2 * bump}
        early = np.exp(-((self.t - 0.3e-9) / 0.05e-9) ** 2)
        # q1: Vce 0.1 V before the trace, at least 1.0 V in it, up to 1.6 V; Vbc up to 0.2 V
        w["v(c1)"] = np.where(self.t < self.t[10], 0.1, 1.0) + 0.6 * bump
        w["v(bq1)"] = w["v(c1)"] - 0.3 + 0.5 * early
        w["v(e1)"] = np.zeros_like(self.t)
        # q2 (emitter at ground): Vbc up to 0.35 V, Vce down to 0.4 V in the trace
        w["v(c2)"], w["v(bq2)"] = 0.9 - 0.5 * bump, np.full_like(self.t, 0.75)
        return w

    THIN = [("xa", ("a1", "a2", "0", "0")), ("xb", ("b1", "b2", "b3", "0"))]
    HBTS = [("q1", ("c1", "bq1", "e1")), ("q2", ("c2", "bq2", "0"))]

    def test_largest_in_both_orders(self):
        # xb's 1.3 V and q2's 0.35 V whichever comes first; the least Vce inside the trace only (q1's
        # 0.1 V before it left out), the largest anywhere
        for thin, hbts in ((self.THIN, self.HBTS), (self.THIN[::-1], self.HBTS[::-1])):
            (vmax, where), (vbc, at), vce_min, vce_max = loop.stress_figures(self.wave(), thin, hbts, self.trace)
            self.assertAlmostEqual(vmax, 1.3, delta=0.002)
            self.assertEqual(where, "xb")
            self.assertAlmostEqual(vbc, 0.35, delta=0.002)
            self.assertEqual(at, "q2")
            self.assertAlmostEqual(vce_min, 0.4, delta=0.002)
            self.assertAlmostEqual(vce_max, 1.6, delta=0.002)

    def test_nan_missing_or_no_device_fails(self):
        # a NaN on a terminal is never taken as no stress; an unsaved terminal; no device at all
        for node in ("v(b3)", "v(e1)"):
            wave = self.wave()
            wave[node] = wave[node].copy()
            wave[node][50] = np.nan
            with self.assertRaises((RuntimeError, ValueError)):     # ngspice.terminal_stress raises ValueError
                loop.stress_figures(wave, self.THIN, self.HBTS, self.trace)
        with self.assertRaises(KeyError):
            loop.stress_figures({k: v for k, v in self.wave().items() if k != "v(b2)"}, self.THIN, self.HBTS, self.trace)
        for thin, hbts in (([], self.HBTS), (self.THIN, [])):
            with self.assertRaises(RuntimeError):
                loop.stress_figures(self.wave(), thin, hbts, self.trace)


class Landing(Supplies):
    def test_release_landing_sign(self):
        # div8 released at 38 ns: fb's first edge after 40 ns at 41.9 ns against ref's at 42 ns is -100 ps
        # (fb early); at 42.25 ns it is +250 ps
        ref = 2e-9 + np.arange(15) * 4e-9
        self.assertAlmostEqual(loop.release_landing(np.array([41.9e-9, 45.9e-9]), ref) / PS, -100.0, delta=1e-6)
        self.assertAlmostEqual(loop.release_landing(np.array([39.0e-9, 42.25e-9]), ref) / PS, 250.0, delta=1e-6)

    def test_missing_edges_fail(self):
        ref = 2e-9 + np.arange(15) * 4e-9
        with self.assertRaises(RuntimeError):                     # no fb edge after the release
            loop.release_landing(np.array([30e-9]), ref)
        with self.assertRaises(RuntimeError):                     # no ref edge after it
            loop.release_landing(np.array([41.9e-9]), ref[:10])
        with self.assertRaises(RuntimeError):                     # two ref edges in its period: garbled
            loop.release_landing(np.array([41.9e-9]), np.sort(np.append(ref, 43e-9)))

    def test_phase_errors(self):
        # fb 30 ps late on the 3rd ref edge, 20 ps early on the 4th, none beside the 5th: two pairs
        t = np.arange(0.0, 30e-9, 1e-12)
        ref_rises = 2e-9 + np.arange(7) * 4e-9
        fb_rises = [ref_rises[2] + 30e-12, ref_rises[3] - 20e-12]
        wave = {"time": t, "v(ref)": edges(t, ref_rises, 2e-9, 20e9), "v(xtop.fb)": edges(t, fb_rises, 2e-9, 20e9)}
        pairs = loop.phase_errors(wave, 5e-9)
        self.assertEqual(pairs.shape, (2, 2))
        np.testing.assert_allclose(pairs[:, 0], ref_rises[2:4], atol=1e-16)
        np.testing.assert_allclose(pairs[:, 1] / PS, [30.0, -20.0], atol=1e-3)


# The closed loop's alignment: the reference's source rises at 2 + 4k ns up to 42 ns (its ramp's
# midpoint RAMP / 2 later), the pin follows 140 ps later, div8's released fb first rises at 42.13562 ns;
# the aligned source edges then rise so that their midpoint falls at fb_first - ref_delay + 4k ns.
FB_FIRST, DELAY = 42.13562e-9, 140e-12
LOG = (f"fb_first            =  {FB_FIRST:e}\n"
       f"ref_delay           =  {DELAY:e} targ=  {38e-9 + loop.RAMP / 2 + DELAY:e} trig=  {38e-9 + loop.RAMP / 2:e}\n")


def alignment_waves(aligned=True, delay=DELAY, shift=0.0):
    t = np.arange(0.0, 60e-9, 1e-12) + 0.4e-12
    slew = 1.2 / loop.RAMP
    pre = 2e-9 + np.arange(11) * 4e-9 + loop.RAMP / 2
    post = FB_FIRST - DELAY + shift + np.arange(1, 4) * 4e-9 if aligned else []
    src = edges(t, [*pre, *post], 2e-9, slew)
    pin = edges(t, [*(pre + delay), *(np.array(post) + delay)], 2e-9, slew)
    fb = edges(t, FB_FIRST + np.arange(4) * 4e-9, 2e-9, 20e9)
    return t, src, pin, fb


class Alignment(Supplies):
    def test_aligned_run(self):
        # the log's meas values equal the waves', and the first aligned source edge lies on its aim
        fb_first, delay, off = loop.check_alignment(*alignment_waves(), LOG)
        self.assertAlmostEqual(fb_first, FB_FIRST, delta=1e-18)
        self.assertAlmostEqual(delay, DELAY, delta=1e-18)
        self.assertLess(abs(off), 1e-15)

    def test_meas_value(self):
        self.assertAlmostEqual(loop.meas_value(LOG, "ref_delay"), 140e-12)
        for log in ("", "fb_first = 4.2e-08\n", LOG + LOG, LOG.replace(f"{DELAY:e}", "failed", 1),
                    LOG.replace(f"{DELAY:e}", "nan", 1)):
            with self.assertRaises(RuntimeError):
                loop.meas_value(log, "ref_delay")

    def test_failed_alignment_fails(self):
        # a meas that failed (no line), one that kept another value, a control block that never set the
        # aligned edges, and edges set 1 ps off their aim: each raises; one verdict is printed
        with self.assertRaises(RuntimeError):
            loop.check_alignment(*alignment_waves(), LOG.split("\n")[0] + "\n")
        with self.assertRaises(RuntimeError) as caught:
            loop.check_alignment(*alignment_waves(delay=120e-12), LOG)
        print(f"\n  check_alignment on a ref_delay the waves do not show: {caught.exception}")
        with self.assertRaises(RuntimeError):
            loop.check_alignment(*alignment_waves(aligned=False), LOG)
        with self.assertRaises(RuntimeError):
            loop.check_alignment(*alignment_waves(shift=1e-12), LOG)


class TibCode(unittest.TestCase):
    """tib_code and tib_at: 64 bits over 40 ns at 0.1 ns; tib 20, then 21 from 10.5 ns, 19 from 18.5 ns."""
    t = np.arange(400) * 0.1e-9

    def wave(self):
        code = np.where(self.t >= 18.5e-9, 19, np.where(self.t >= 10.5e-9, 21, 20))
        return {"time": self.t, **{f"v(t{k})": np.where(code > k, 1.2, 0.0) for k in range(64)}}

    def test_known_code(self):
        # the code from the bits; once a clk_log, 1 ns after every other decision (decisions at 4 ns steps
        # from 2 ns, two a clk_log edge): 20, 21 (from 10.5 ns: the one at 10 ns is read at 11 ns), 19
        codes = loop.tib_code(self.wave(), 0.6)
        self.assertEqual(int(codes[0]), 20)
        self.assertEqual(int(codes[150]), 21)
        self.assertEqual(int(codes[-1]), 19)
        when = 2e-9 + np.arange(9) * 4e-9                # 2, 6, ..., 34 ns: read at 3, 11, 19, 27 and 35 ns
        self.assertEqual(loop.tib_at(self.t, codes, when).tolist(), [20, 21, 19, 19, 19])

    def test_missing_or_nan_bit_fails(self):
        wave = self.wave()
        wave["v(t19)"] = wave["v(t19)"].copy()
        wave["v(t19)"][100] = np.nan
        with self.assertRaises(RuntimeError):
            loop.tib_code(wave, 0.6)
        wave = self.wave()
        del wave["v(t63)"]
        with self.assertRaises(KeyError):
            loop.tib_code(wave, 0.6)


class AmpTable(unittest.TestCase):
    def test_known_answer(self):
        # 32'h8765_4321: pvt 0-7 take the lowest nibble (1), 8-15 the next (2), ... 56-63 the top one (8)
        amp = loop.amp_table("  parameter logic [31:0] AMP_BY_PVT      = 32'h8765_4321,\n")
        self.assertEqual(len(amp), 64)
        self.assertEqual(amp, [(k >> 3) + 1 for k in range(64)])
        self.assertEqual(loop.amp_table("AMP_BY_PVT = 32'h0000000f")[:9], [15] * 8 + [0])

    def test_missing_or_garbled_fails(self):
        # no parameter, a value not in hex, 9 or 7 hex digits
        for text in ("", "AMP_BY_PVT = 8", "AMP_BY_PVT = 32'hxyz", "AMP_BY_PVT = 32'h1_8765_4321", "AMP_BY_PVT = 32'h765_4321"):
            with self.assertRaises(RuntimeError):
                loop.amp_table(text)


class TibWindow(Supplies):
    """check_window: 64 tib bits over 100 points, live window 10..28; t0..t18 rise at point 5 (the
    preset 19), the live bits 19..22 move later."""
    t = np.arange(100) * 1e-9

    def wave(self):
        w = {"time": self.t}
        for k in range(64):
            w[f"v(t{k})"] = np.where(self.t >= 5e-9, 1.2, 0.0) if k < 19 else np.zeros(100)
        for k in range(19, 23):
            w[f"v(t{k})"] = np.where((self.t >= 40e-9) & (self.t < 70e-9), 1.2, 0.0)
        return w

    def test_inside_the_window_passes(self):
        loop.check_window(self.wave(), (10, 28))

    def test_a_bit_outside_the_window_fails(self):
        # bit 30 rises at 50 ns (above the window), then bit 3 falls at 60 ns (below it): the first named
        wave = self.wave()
        wave["v(t30)"] = np.where(self.t >= 50e-9, 1.2, 0.0)
        with self.assertRaises(RuntimeError) as caught:
            loop.check_window(wave, (10, 28))
        print(f"\n  check_window on a bit that left the window: {caught.exception}")
        self.assertIn("t30", str(caught.exception))
        wave = self.wave()
        wave["v(t3)"] = np.where(self.t >= 60e-9, 0.0, wave["v(t3)"])
        with self.assertRaises(RuntimeError):
            loop.check_window(wave, (10, 28))

    def test_missing_bit_or_no_preset_fails(self):
        wave = self.wave()
        del wave["v(t40)"]
        with self.assertRaises(RuntimeError):
            loop.check_window(wave, (10, 28))
        wave = self.wave()
        for k in range(19):
            wave[f"v(t{k})"] = np.zeros(100)
        with self.assertRaises(RuntimeError):
            loop.check_window(wave, (10, 28))


if __name__ == "__main__":
    unittest.main()
