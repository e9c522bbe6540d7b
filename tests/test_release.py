"""Tests of div8's release window as the model bench takes it: the window formed from the sampler
bench's runs (benches/ngspice.py release_window), each release's landing read from a lock run
(after_rises), and model/div8.sp landing fb inside the window at a release."""

import pathlib
import re
import shutil
import subprocess
import sys
import tempfile
import unittest

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import ngspice  # noqa: E402

PS = 1e-12


class ReleaseWindow(unittest.TestCase):
    def test_known_answer(self):
        # fb lands 100 ps early at the land run's phase, its count starting 300 ps after the ref edge;
        # the count's start jumps at a ck phase of 200 ps, starting 150 ps after that ck edge
        lo, hi = ngspice.release_window(-100 * PS, 300 * PS, 200 * PS, 150 * PS, 500 * PS)
        self.assertAlmostEqual(lo / PS, -50.0, places=6)
        self.assertAlmostEqual(hi / PS, 450.0, places=6)

    def test_each_input_moves_it_its_own_way(self):
        base = ngspice.release_window(-100 * PS, 300 * PS, 200 * PS, 150 * PS, 500 * PS)[0]
        self.assertAlmostEqual((ngspice.release_window(-90 * PS, 300 * PS, 200 * PS, 150 * PS, 500 * PS)[0] - base) / PS, 10)
        self.assertAlmostEqual((ngspice.release_window(-100 * PS, 310 * PS, 200 * PS, 150 * PS, 500 * PS)[0] - base) / PS, -10)
        self.assertAlmostEqual((ngspice.release_window(-100 * PS, 300 * PS, 210 * PS, 150 * PS, 500 * PS)[0] - base) / PS, 10)
        self.assertAlmostEqual((ngspice.release_window(-100 * PS, 300 * PS, 200 * PS, 160 * PS, 500 * PS)[0] - base) / PS, 10)
        lo, hi = ngspice.release_window(-100 * PS, 300 * PS, 200 * PS, 150 * PS, 250 * PS)
        self.assertAlmostEqual((hi - lo) / PS, 250.0)

    def test_missing_or_garbled_input_fails(self):
        good = [-100 * PS, 300 * PS, 200 * PS, 150 * PS, 500 * PS]
        for k in range(5):
            for bad in (None, float("nan"), float("inf")):
                args = list(good)
                args[k] = bad
                with self.assertRaises(ValueError):
                    ngspice.release_window(*args)
        with self.assertRaises(ValueError):          # the boundary outside a ck period
            ngspice.release_window(-100 * PS, 300 * PS, 600 * PS, 150 * PS, 500 * PS)
        with self.assertRaises(ValueError):          # a count that starts before the release
            ngspice.release_window(-100 * PS, -300 * PS, 200 * PS, 150 * PS, 500 * PS)


class AfterRises(unittest.TestCase):
    def test_known_answer_and_order(self):
        t = np.linspace(0, 100e-9, 100001)
        gate = ((t > 10e-9) & (t < 30e-9)) | (t > 60e-9)      # rises at 10 and 60 ns
        value = t * 1e9                                          # ns
        got = ngspice.after_rises(t, gate.astype(float), 0.5, value, 4e-9)
        self.assertEqual(len(got), 2)
        self.assertAlmostEqual(got[0], 14.0, places=2)
        self.assertAlmostEqual(got[1], 64.0, places=2)
        # a start after the first rise leaves it out; a rise without delay after it is left out
        self.assertEqual(len(ngspice.after_rises(t, gate.astype(float), 0.5, value, 4e-9, start=20e-9)), 1)
        self.assertEqual(len(ngspice.after_rises(t, gate.astype(float), 0.5, value, 45e-9)), 1)

    def test_garbled_input_fails(self):
        t = np.linspace(0, 1, 11)
        with self.assertRaises(ValueError):
            ngspice.after_rises(t, np.zeros(10), 0.5, np.zeros(11), 0.1)
        with self.assertRaises(ValueError):
            ngspice.after_rises(t, np.zeros(11), 0.5, np.zeros(12), 0.1)
        with self.assertRaises(ValueError):
            ngspice.after_rises([], [], 0.5, [], 0.1)


DECK = """* test: model/div8.sp released at 20 ns, adv held at ADV ps
.param fnom = 8e9
Vadv adv 0 ADV
Vrun run 0 pwl(0 0 20n 0 20.01n 1)
Xdiv adv run lead s3 s2 s1 s0 boniq_div8 fnom={fnom} c0=C0 t0=4n tref=4nLO
.include div8.sp
.ic v(xdiv.h)=0
.options method=gear
.control
set num_threads=1
tran 0.1n 30n 0 0.1n uic
meas tran la find v(lead) at=24.5n
meas tran lb find v(lead) at=29n
print la lb
.endc
.end
"""


@unittest.skipIf(shutil.which("ngspice") is None, "ngspice is not on PATH")
class Div8Landing(unittest.TestCase):
    """model/div8.sp: a release with DCO/4 phase u = frac(c0 + h/P) lands fb lo + (1 - u) P after ref,
    i.e. lead = -(lo + (1 - u) P) (+ = fb early), inside the window lo .. lo + P."""

    def lead(self, adv_ps, c0, lo_ps=None):
        with tempfile.TemporaryDirectory() as folder:
            shutil.copy(ROOT / "model" / "div8.sp", folder)
            deck = (DECK.replace("ADV", f"{adv_ps:g}").replace("C0", f"{c0:g}")
                    .replace("LO", "" if lo_ps is None else f" lo={lo_ps:g}"))
            (pathlib.Path(folder) / "t.sp").write_text(deck)
            done = subprocess.run(["ngspice", "-b", "t.sp"], cwd=folder, capture_output=True, text=True, timeout=60)
            found = dict(re.findall(r"^(l[ab])\s*=\s*([-\d.eE+]+)\s*$", done.stdout, flags=re.M))
            found = [float(found[key]) for key in ("la", "lb") if key in found]
            if done.returncode or len(found) != 2:
                self.fail(f"ngspice: exit {done.returncode}, {done.stdout[-600:]} {done.stderr[-600:]}")
            return found

    def test_window_at_ff_cold_lands_fb_early(self):
        # the ff_cold window of the sampler bench, -886..-386 ps (fb early), c0 = 0.3 at adv 0: fb lands
        # -886 + 0.7 * 500 = -536 ps after ref, so it leads by +536 ps
        at, later = self.lead(0.0, 0.3, -886.0)
        self.assertAlmostEqual(at, 536.0, places=3)
        self.assertAlmostEqual(later, 536.0, places=3)

    def test_phase_and_adv_move_it_within_the_window(self):
        self.assertAlmostEqual(self.lead(0.0, 0.9, -886.0)[0], 886.0 - 0.1 * 500, places=3)
        # adv 100 ps at the release: u = frac(0.3 + 0.2) = 0.5, and lead is relative to the held adv
        self.assertAlmostEqual(self.lead(100.0, 0.3, -886.0)[0], 886.0 - 0.5 * 500, places=3)

    def test_default_is_the_ideal_centred_release(self):
        # lo defaults to -P/2: lead = (u - 1/2) P, -100 ps at u = 0.3
        self.assertAlmostEqual(self.lead(0.0, 0.3)[0], -100.0, places=3)
        self.assertAlmostEqual(self.lead(0.0, 0.3, -250.0)[0], -100.0, places=3)


if __name__ == "__main__":
    unittest.main()
