#!/usr/bin/env python3
"""Bench `logic`: boniq_ctrl's RTL bench, its lint and its synthesis.

1. verilator --lint-only -Wall on the RTL of boniq_ctrl: each warning or error is a failure.
2. yosys: read_slang, synth -top boniq_ctrl, stat: each latch is a failure, as is an error or a
   problem found by yosys's check.
3. Icarus (iverilog -g2012): benches/logic/tb_boniq.sv runs boniq_ctrl against a behavioural
   macro (DCO and dividers in the phase domain, sampler, retime, qdiv, detectors, comparators),
   one case a run, directed and fixed-seed random (release_early_K and release_late_K land fb
   where div8's release latency puts it at a corner, design review R21; reset_x, trim_beyond,
   trim_chop_end, the +-10 ps reference steps step_*, recentre_187 and recentre_287: design
   review R31 to R33). Each case prints one
   RESULT line: pass or fail and why. A case that fails stays in and counts; a case that prints no RESULT line fails.
It prints one line a check and a case, then `failures = N`, and exits non-zero when anything
fails or cannot run (a missing tool, a compile error, an output it cannot parse).

Usage: python3 benches/logic.py [--out DIR] [--only CASE ...]   (from the repository root;
under signoff the run folder is $SIGNOFF_DIR)
"""

import argparse
import concurrent.futures
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time

sys.path.insert(0, str(pathlib.Path(__file__).parent))
import ngspice  # noqa: E402  (run_in_background: the priority of a bench off the loop's path)

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = [ROOT / "rtl" / f"{name}.sv" for name in (
    "pi_filter", "mash111", "band_search", "lock_det", "recentre", "trim_seq", "regs", "seq",
    "boniq_ctrl")]
TB = ROOT / "benches" / "logic" / "tb_boniq.sv"
TOP = "boniq_ctrl"
PARALLEL = int(os.environ.get("BONIQ_LOGIC_JOBS", "4"))   # simulations at once, one core each
RANDOM_SEEDS = [11, 23, 37, 41, 53, 67]

# name, seed, build ("" or "slow_trim": trim_seq's settling made longer than the acquisition)
CASES = [
    ("handoff", 1, ""),
    *[(f"random_{k}", seed, "") for k, seed in enumerate(RANDOM_SEEDS)],
    ("dead_dco", 2, ""),
    ("dead_then_start", 3, ""),
    ("drop_edges", 4, ""),
    ("drop_edges_always", 5, ""),
    ("ref_stop", 6, ""),
    ("restart_pvt", 7, ""),
    ("lol_pullin", 14, ""),
    ("run_bound", 15, ""),
    ("acq_window", 8, ""),
    ("lock_after_trim", 9, "slow_trim"),
    ("chop_deadzone", 10, ""),
    ("recentre", 12, ""),
    ("regs", 13, ""),
    ("reset_x", 16, ""),
    ("trim_beyond", 17, ""),
    ("trim_chop_end", 18, ""),
    *[(f"step_{sign}10_{khz}", seed, "") for (sign, khz), seed in zip(
        (("p", 187), ("m", 187), ("p", 287), ("m", 287)), (19, 20, 21, 22))],
    # the same steps at six more seeds each, and at 250 kHz: the spread of the recovery runs that
    # the run bound's margin is set against (rtl/boniq_ctrl.sv, design review R31)
    *[(f"step_{sign}10_{khz}_{seed}", seed, "") for khz in (187, 250, 287) for sign in ("p", "m")
      for seed in range(101, 107)],
    ("recentre_187", 24, ""),
    ("recentre_287", 25, ""),
    *[(f"release_early_{k}", seed, "") for k, seed in enumerate((71, 73, 79))],
    *[(f"release_late_{k}", seed, "") for k, seed in enumerate((83, 89, 97))],
]


def need(tool):
    if shutil.which(tool) is None:
        raise RuntimeError(f"{tool} is not on PATH")


def lint_verdict(text, returncode):
    """(count, line) from verilator's output: each %Warning or %Error line counts (not the closing
    '%Error: Exiting'); a non-zero exit with none listed cannot be judged and raises."""
    findings = [line for line in text.splitlines()
                if re.match(r"%(Warning|Error)", line) and not line.startswith("%Error: Exiting")]
    if returncode and not findings:
        raise RuntimeError(f"verilator exited {returncode} with no warning listed")
    summary = "clean" if not findings else "; ".join(i[:160] for i in findings[:5])
    return len(findings), f"verilator --lint-only -Wall: {len(findings)} warnings or errors ({summary})"


def lint(out):
    need("verilator")
    cmd = ["verilator", "--lint-only", "-Wall", "--top-module", TOP, *map(str, RTL)]
    done = subprocess.run(cmd, capture_output=True, text=True, cwd=out)
    (out / "lint.log").write_text(done.stdout + done.stderr)
    return lint_verdict(done.stdout + done.stderr, done.returncode)


def synth_verdict(log, returncode):
    """(bad, line) from yosys's log: a failed run is one failure; otherwise each latch cell of the
    last statistics and each 'Latch inferred' message is one. A log without a cell count raises."""
    if returncode:
        tail = " | ".join(log.strip().splitlines()[-3:])
        return 1, f"yosys synthesis: failed (exit {returncode}): {tail[:300]}"
    stat = log[log.rfind("Printing statistics"):]
    cells = re.search(r"^\s*(\d+)\s+cells\s*$", stat, re.M)
    flops = sum(int(n) for n, kind in re.findall(r"^\s*(\d+)\s+\$_(S?DFF\w*)\s*$", stat, re.M))
    if not cells:
        raise RuntimeError("yosys stat: no cell count found")
    latches = sum(int(n) for n, kind in re.findall(r"^\s*(\d+)\s+\$(\S*)\s*$", stat, re.M)
                  if "latch" in kind.lower())
    inferred = len(re.findall(r"Latch inferred", log))
    bad = latches + inferred
    return bad, (f"yosys read_slang + synth -top {TOP}: {cells.group(1)} cells, {flops} flops, "
                 f"{latches} latch cells, {inferred} 'Latch inferred' messages")


def synth(out):
    need("yosys")
    script = (f"read_slang {' '.join(map(str, RTL))} --top {TOP}; synth -top {TOP}; "
              f"check -assert; stat")
    done = subprocess.run(["yosys", "-p", script], capture_output=True, text=True, cwd=out)
    log = done.stdout + done.stderr
    (out / "yosys.log").write_text(log)
    return synth_verdict(log, done.returncode)


def compile_tb(out, build):
    need("iverilog")
    vvp = out / f"tb_{build or 'base'}.vvp"
    defines = ["-DSLOW_TRIM"] if build == "slow_trim" else []
    cmd = ["iverilog", "-g2012", *defines, "-o", str(vvp), "-s", "tb_boniq", *map(str, RTL), str(TB)]
    done = subprocess.run(cmd, capture_output=True, text=True)
    errors = [line for line in done.stderr.splitlines() if "error" in line.lower()]
    if done.returncode or errors:
        raise RuntimeError(f"iverilog ({build or 'base'}) failed: {' | '.join(errors)[:400]}")
    return vvp


def case_verdict(stdout, returncode, name):
    """(ok, why) from one case's vvp output: exactly one line 'RESULT name pass|fail why' for this
    case and a zero exit, or it cannot be judged and raises."""
    results = [m for m in re.finditer(r"^RESULT (\S+) (pass|fail) (.*)$", stdout, re.M)]
    if returncode or len(results) != 1 or results[0].group(1) != name:
        raise RuntimeError(f"vvp exit {returncode}, {len(results)} RESULT lines "
                           f"(see {name}.log)")
    return results[0].group(2) == "pass", results[0].group(3)


def case_line(name, ok, why, wall):
    """The bench's printed line of a case: its verdict, its time and why."""
    return f"case {name}: {'pass' if ok else 'FAIL'} ({wall:.0f} s) {why}"


def run_case(out, vvp, name, seed):
    need("vvp")
    start = time.monotonic()
    done = subprocess.run(["vvp", "-n", str(vvp), f"+case={name}", f"+seed={seed}"],
                          capture_output=True, text=True, cwd=out)
    wall = time.monotonic() - start
    (out / f"{name}.log").write_text(done.stdout + done.stderr)
    ok, why = case_verdict(done.stdout, done.returncode, name)
    return ok, why, wall


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build" / "logic")))
    parser.add_argument("--only", nargs="*", help="run these cases only (lint and synthesis too)")
    args = parser.parse_args()
    out = pathlib.Path(args.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    cases = [c for c in CASES if not args.only or c[0] in args.only]
    failures = 0
    broken = False
    begin = time.monotonic()

    for label, check in (("lint", lint), ("synthesis", synth)):
        try:
            bad, text = check(out)
        except Exception as fault:      # a tool that cannot run is a failure, never a pass
            bad, text, broken = 1, f"{label}: cannot run: {fault}", True
        failures += bad
        print(f"check {label}: {'pass' if bad == 0 else 'FAIL'} {text}", flush=True)

    vvps = {}
    for build in sorted({c[2] for c in cases}):
        try:
            vvps[build] = compile_tb(out, build)
        except Exception as fault:
            broken = True
            print(f"compile {build or 'base'}: FAIL {fault}", flush=True)

    with concurrent.futures.ThreadPoolExecutor(PARALLEL) as pool:
        jobs = [(name, pool.submit(run_case, out, vvps[build], name, seed))
                for name, seed, build in cases if build in vvps]
        missing = [name for name, seed, build in cases if build not in vvps]
        for name, job in jobs:
            try:
                ok, why, wall = job.result()
                line = case_line(name, ok, why, wall)
            except Exception as fault:  # no result line, a crash: a failure and a broken run
                ok, broken = False, True
                line = f"case {name}: FAIL cannot judge: {fault}"
            failures += 0 if ok else 1
            print(line, flush=True)
        for name in missing:
            failures += 1
            print(f"case {name}: FAIL not run (its testbench did not compile)", flush=True)

    print(f"logic bench: {len(cases)} cases, wall {time.monotonic() - begin:.0f} s")
    print(f"failures = {failures}")
    return 1 if (failures or broken) else 0


if __name__ == "__main__":
    ngspice.run_in_background()   # off the loop bench's path in CI (benches/ngspice.py)
    sys.exit(main())
