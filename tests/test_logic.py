"""Tests of the logic bench's judges (benches/logic.py): verilator's warnings counted, yosys's cell,
flop and latch figures read from the last statistics, and each case's verdict read from its one
RESULT line. Inputs are typed-in logs in tests/cases/logic_*.log. No simulator is run."""

import pathlib
import sys
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import logic  # noqa: E402

CASES = ROOT / "tests" / "cases"


def case(name):
    return (CASES / name).read_text()


class LintVerdict(unittest.TestCase):
    def test_clean_run_counts_nothing(self):
        # a report with no %Warning line and exit 0 is clean
        n, text = logic.lint_verdict("- V e r i l a t i o n   R e p o r t: Verilator 5.046\n", 0)
        self.assertEqual(n, 0)
        self.assertIn("0 warnings or errors (clean)", text)

    def test_each_warning_and_error_counts_once(self):
        # two warnings and an error are three findings; the closing "%Error: Exiting" is not one
        log = ("%Warning-UNUSED: rtl/seq.sv:10: Signal is not used: 'x'\n"
               "%Warning-WIDTH: rtl/regs.sv:20: Operator ASSIGN expects 16 bits\n"
               "%Error: rtl/recentre.sv:30: syntax error\n"
               "%Error: Exiting due to 3 warning(s)\n")
        n, text = logic.lint_verdict(log, 1)
        self.assertEqual(n, 3)
        self.assertIn("UNUSED", text)

    def test_failed_run_without_a_warning_raises(self):
        # verilator stopped with no finding listed: cannot be judged, never a pass
        with self.assertRaises(RuntimeError):
            logic.lint_verdict("segmentation fault\n", 139)


class SynthVerdict(unittest.TestCase):
    def test_known_figures_from_the_last_statistics(self):
        # 6679 cells and 411 + 16 + 293 + 51 + 12 = 783 flops in the last block; the earlier
        # block's 999 cells, 7 flops and 3 latches are not read
        bad, text = logic.synth_verdict(case("logic_yosys_stat.log"), 0)
        self.assertEqual(bad, 0)
        self.assertIn("6679 cells, 783 flops, 0 latch cells, 0 'Latch inferred' messages", text)

    def test_latch_cells_and_messages_each_fail(self):
        # two $_DLATCH_N_ cells and one "Latch inferred" message: three failures
        bad, text = logic.synth_verdict(case("logic_yosys_latch.log"), 0)
        self.assertEqual(bad, 3)
        self.assertIn("100 cells, 10 flops, 2 latch cells, 1 'Latch inferred' messages", text)

    def test_failed_synthesis_is_a_failure(self):
        # a non-zero exit is one failure, whatever the log holds
        bad, text = logic.synth_verdict(case("logic_yosys_stat.log"), 1)
        self.assertEqual(bad, 1)
        self.assertIn("failed (exit 1)", text)

    def test_truncated_or_missing_statistics_raise(self):
        # a log cut off inside its statistics, and one with none, have no cell count
        with self.assertRaises(RuntimeError):
            logic.synth_verdict(case("logic_yosys_garbled.log"), 0)
        with self.assertRaises(RuntimeError):
            logic.synth_verdict("", 0)


class CaseVerdict(unittest.TestCase):
    def test_pass_line(self):
        # one RESULT line of this case, pass: its text is the reason printed
        ok, why = logic.case_verdict(case("logic_case_pass.log"), 0, "handoff")
        self.assertTrue(ok)
        self.assertEqual(why, "lock 1 at 13.33 us from en (limit 20.0)")

    def test_fail_line_prints_its_failing_verdict(self):
        # a case that fails is printed as FAIL with its reason, and counts
        ok, why = logic.case_verdict(case("logic_case_fail.log"), 0, "step_p10_187")
        self.assertFalse(ok)
        line = logic.case_line("step_p10_187", ok, why, 7.0)
        print(f"\n  the bench prints: {line}")
        self.assertTrue(line.startswith("case step_p10_187: FAIL (7 s) tib step 187 kHz"))
        self.assertIn("against the bound 131", line)

    def test_missing_doubled_or_other_verdict_raises(self):
        # no RESULT line, two of them, another case's, or a crash: cannot be judged
        with self.assertRaises(RuntimeError):
            logic.case_verdict(case("logic_case_none.log"), 0, "handoff")
        with self.assertRaises(RuntimeError):
            logic.case_verdict(case("logic_case_two.log"), 0, "handoff")
        with self.assertRaises(RuntimeError):
            logic.case_verdict(case("logic_case_pass.log"), 0, "regs")
        with self.assertRaises(RuntimeError):
            logic.case_verdict(case("logic_case_pass.log"), 1, "handoff")
        with self.assertRaises(RuntimeError):
            logic.case_verdict("RESULT handoff maybe lock 1\n", 0, "handoff")


class CaseList(unittest.TestCase):
    def test_the_review_cases_are_listed(self):
        # design review R31 to R33: the reset test, the trims beyond range, the steps at both ends
        # of the measured tib step and the re-centres there are all in the bench, with fixed seeds
        names = [name for name, seed, build in logic.CASES]
        for name in ("reset_x", "trim_beyond", "trim_chop_end", "step_p10_187", "step_m10_187",
                     "step_p10_287", "step_m10_287", "recentre_187", "recentre_287", "run_bound"):
            self.assertIn(name, names)
        self.assertEqual(len(names), len(set(names)))
        self.assertTrue(all(isinstance(seed, int) for name, seed, build in logic.CASES))


if __name__ == "__main__":
    unittest.main()
