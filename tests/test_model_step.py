"""Tests of benches/model_step.py: the phase-domain model's reference phase step.

Run from the project's root: python3 -m unittest discover -s tests
The known answer runs the model (openvaf, iverilog and ngspice on PATH) at the typical corner's
figures of the loop bench: 250 MHz, a tib step of -237.98 kHz (df/dtib), preset 20.742, lock point
-4.27 ps, hysteresis 1.25 ps.
"""

import os
import pathlib
import shutil
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import model_step  # noqa: E402

TT = {"f_ref": 250e6, "tib_step_hz": -237.98e3, "tib_preset": 20.742, "offset_ps": -4.27, "hyst_ps": 1.25}


class KnownAnswer(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        cls.errors = model_step.step_response(cls.folder.name, **TT)
        cls.half = model_step.step_response(pathlib.Path(cls.folder.name) / "half", **TT, step_ps=5.0)
        cls.back = model_step.step_response(pathlib.Path(cls.folder.name) / "back", **TT, step_ps=-10.0)

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def test_length_and_start(self):
        self.assertEqual(len(self.errors), 50)
        self.assertLess(abs(self.errors[0]), 1e-3)          # fb on ref at the first edge

    def test_pull_toward_lock_point(self):
        # from 0 the loop walks fb toward the lock point (-4.27 ps: fb early), never past 0 the other way
        self.assertLess(self.errors[9], -2.0)
        self.assertTrue(all(value < 0.01 for value in self.errors[:10]))

    def test_step_sign_and_size(self):
        # the reference moves 10 ps later: fb minus ref falls by 10 ps (within one cycle's loop motion)
        jump = self.errors[10] - self.errors[9]
        self.assertGreater(jump, -11.0)
        self.assertLess(jump, -9.0)
        jump5 = self.half[10] - self.half[9]
        self.assertGreater(jump5, -6.0)
        self.assertLess(jump5, -4.0)
        # a reference 10 ps earlier: fb minus ref rises by 10 ps
        jump_back = self.back[10] - self.back[9]
        self.assertGreater(jump_back, 9.0)
        self.assertLess(jump_back, 11.0)
        # before the step the runs are the same loop
        for other in (self.half, self.back):
            self.assertLess(max(abs(a - b) for a, b in zip(self.errors[:10], other[:10])), 1e-6)

    def test_recovers(self):
        # the loop brings fb back later (toward the lock point) after the step
        self.assertGreater(max(self.errors[20:]), self.errors[10] + 8.0)


def copy_tree(target):
    """The model and RTL files model_step reads, under target (a stand-in for the project's root)."""
    for part in ("model", "rtl"):
        shutil.copytree(ROOT / part, target / part)


class Fit(unittest.TestCase):
    def test_tfb_gain_is_set(self):
        # tfb's step is tib's unless a measured one is given; never dco.va's default 0
        fnom, lc0, lc_tib, lc_tfb = model_step.fit(250e6, -237.98e3, 20.742)
        self.assertEqual(lc_tfb, lc_tib)
        self.assertGreater(lc_tfb, 0.0)
        f = (lc0 + lc_tib * 20 + lc_tfb * (3 + 0.742)) ** -0.5
        self.assertLess(abs(f - 8e9), 1.0)
        # df/dtib at the preset is the asked step (a factor of 2 or a sign would show)
        f1 = (lc0 + lc_tib * 21 + lc_tfb * (3 + 0.742)) ** -0.5
        self.assertLess(abs((f1 - f) / -237.98e3 - 1), 0.01)

    def test_measured_tfb_step(self):
        _, lc0, lc_tib, lc_tfb = model_step.fit(250e6, -237.98e3, 20.742, tfb_step_hz=-118.99e3)
        self.assertAlmostEqual(lc_tfb / lc_tib, 0.5, places=9)
        f = (lc0 + lc_tib * 20 + lc_tfb * (3 + 0.742)) ** -0.5
        self.assertLess(abs(f - 8e9), 1.0)
        with self.assertRaises(ValueError):
            model_step.fit(250e6, -237.98e3, 20.742, tfb_step_hz=118.99e3)

    def test_deck_sets_lc_tfb(self):
        deck = (ROOT / "model" / "loop.sp").read_text()
        self.assertIn(".param lc_tfb = 1.5", model_step.set_param(deck, "lc_tfb", 1.5))


class Failures(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = pathlib.Path(self.folder.name)
        self.root = model_step.ROOT

    def tearDown(self):
        model_step.ROOT = self.root
        self.folder.cleanup()

    def test_missing_tool(self):
        saved = os.environ["PATH"]
        os.environ["PATH"] = str(self.path)                  # no openvaf, iverilog or ngspice here
        try:
            with self.assertRaisesRegex(RuntimeError, "not on PATH"):
                model_step.step_response(self.path / "run", **TT)
        finally:
            os.environ["PATH"] = saved

    def test_missing_rtl(self):
        copy_tree(self.path / "root")
        (self.path / "root" / "rtl" / "mash111.sv").unlink()
        model_step.ROOT = self.path / "root"
        with self.assertRaisesRegex(RuntimeError, "iverilog failed"):
            model_step.step_response(self.path / "run", **TT)

    def test_failed_simulation(self):
        copy_tree(self.path / "root")
        deck = self.path / "root" / "model" / "loop.sp"
        deck.write_text(deck.read_text().replace(".include dividers.sp", ""))   # boniq_dividers undefined
        model_step.ROOT = self.path / "root"
        with self.assertRaises(RuntimeError):
            model_step.step_response(self.path / "run", **TT)

    def test_step_not_acting(self):
        copy_tree(self.path / "root")
        deck = self.path / "root" / "model" / "loop.sp"
        text = deck.read_text()
        self.assertIn("dstep={dstep}", text)
        deck.write_text(text.replace("dstep={dstep}", "dstep=0"))                # the step never reaches lead
        model_step.ROOT = self.path / "root"
        with self.assertRaisesRegex(RuntimeError, "did not act"):
            model_step.step_response(self.path / "run", **TT)

    def test_garbled_deck(self):
        copy_tree(self.path / "root")
        deck = self.path / "root" / "model" / "loop.sp"
        deck.write_text(deck.read_text().replace(".param tstep", ".param tstep_gone"))
        model_step.ROOT = self.path / "root"
        with self.assertRaisesRegex(RuntimeError, "no single .param tstep"):
            model_step.step_response(self.path / "run", **TT)

    def test_wrong_sign_of_tib_step(self):
        with self.assertRaises(ValueError):
            model_step.step_response(self.path / "run", **{**TT, "tib_step_hz": 237.98e3})


if __name__ == "__main__":
    unittest.main()
