#!/usr/bin/env python3
"""Bench `behavioural`: the loop logic (rtl/pi_filter.sv, rtl/mash111.sv through rtl/boniq_cosim.sv)
closed around the ideal PLL of benches/loop_behavioural.sp, in ngspice with XSPICE d_cosim (Icarus).

The RTL is compiled once (iverilog -g2012, GEAR_CYCLES of this bench); each case (reference
250 MHz; DCO error at the preset, ref start phase and div8 state lag set per case) runs count
pull-in for a fixed time, the release of div8 on a ref edge, and bang-bang (wide gear, then narrow). Lock is judged from the waveforms only: the rising zero crossings of the ideal divider's
output fbw against the rising crossings of ref (both interpolated), never from a logic flag:
  lock = 1 when |fb - ref| <= 10 ps on each of the last 40 reference cycles and the fitted drift
  over them is <= 5 ps, with an fb edge beside every ref edge (no slipped or missing cycle).
It prints one line a case and `behavioural.failures = N`, and exits non-zero when a case fails or
anything cannot run (a missing tool, an ngspice error, a waveform that cannot be judged).

Usage: benches/loop_behavioural.py [--out build/behavioural]   (run from the repository root)
"""

import argparse
import concurrent.futures
import pathlib
import re
import shutil
import subprocess
import sys
import time

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).parent))
import ngspice  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "loop_behavioural.sp"
RTL = [ROOT / "rtl" / name for name in ("pi_filter.sv", "mash111.sv", "boniq_cosim.sv")]

T_REF = 4e-9            # 250 MHz reference
N_REL = 260             # clk_log cycles of count pull-in before div8 is released (2.08 us)
GEAR_CYCLES = 256       # wide-gear bang-bang clk_log cycles after the release (2.05 us), then narrow
NARROW_CYCLES = 56      # clk_log cycles run in the narrow gear (112 reference cycles)
JUDGED = 40             # reference cycles judged at the end
LOCK_PS = 10.0
DRIFT_PS = 5.0
PARALLEL = 2            # ngspice runs at once, each single-threaded

# name, DCO error at the preset (Hz, + = fast), ref start phase (s), div8 state lag (DCO/4 cycles)
CASES = [
    ("fast3_ph+1.3n_j0.45", +3e6, +1.3e-9, 0.45),
    ("fast3_ph-2.0n_j-0.3", +3e6, -2.0e-9, -0.3),
    ("slow3_ph+2.0n_j0.2", -3e6, +2.0e-9, 0.2),
    ("slow3_ph-0.7n_j-0.45", -3e6, -0.7e-9, -0.45),
]


def compile_logic(out):
    for tool in ("iverilog", "ngspice"):
        if shutil.which(tool) is None:
            raise RuntimeError(f"{tool} is not on PATH")
    vvp = out / "boniq_cosim.vvp"
    command = ["iverilog", "-g2012", "-o", str(vvp), f"-Pboniq_cosim.GEAR_CYCLES={GEAR_CYCLES}",
               "-s", "boniq_cosim", *map(str, RTL)]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode:
        raise RuntimeError(f"iverilog failed: {done.stderr.strip()[:400]}")
    return vvp


def set_param(text, name, value):
    text, count = re.subn(rf"^\.param {name}\s*=\s*\S+", f".param {name} = {value!r}", text, flags=re.M)
    if count != 1:
        raise RuntimeError(f"the deck has no single .param {name}")
    return text


def run_case(out, vvp, name, dfe, tph, jofs):
    folder = out / name
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(vvp, folder / vvp.name)
    t_rel = T_REF + tph + 2 * N_REL * T_REF
    stop = t_rel + (GEAR_CYCLES + NARROW_CYCLES) * 2 * T_REF
    deck = DECK.read_text()
    deck = set_param(deck, "dfe", dfe)
    deck = set_param(deck, "tph", tph)
    deck = set_param(deck, "jofs", jofs)
    deck = set_param(deck, "nrel", N_REL)
    deck, count = re.subn(r"^tran 20p \S+", f"tran 20p {stop:.6g}", deck, flags=re.M)
    if count != 1:
        raise RuntimeError("the deck has no single `tran 20p` line")
    start = time.monotonic()
    ngspice.run(deck, folder, "loop_behavioural")
    wall = time.monotonic() - start
    wave = ngspice.read_raw(folder / "loop_behavioural.raw")
    return judge(name, wave, t_rel, wall)


def judge(name, wave, t_rel, wall):
    t, vref, vfb, ntib = wave["time"], wave["v(ref)"], wave["v(fbw)"], wave["v(ntib)"]
    refs = ngspice.crossings(t, vref, 0.6)
    refs = refs[refs > t_rel + T_REF / 2]
    after = t > t_rel + 1e-12
    fbs = ngspice.crossings(t[after], vfb[after], 0.0)
    if len(refs) < JUDGED + 10 or len(fbs) < JUDGED + 10:
        raise RuntimeError(f"{name}: only {len(refs)} ref and {len(fbs)} fb edges after the release")
    nearest = np.clip(np.searchsorted(fbs, refs), 1, len(fbs) - 1)
    pick = np.where(abs(fbs[nearest] - refs) < abs(fbs[nearest - 1] - refs), nearest, nearest - 1)
    err_ps = (fbs[pick] - refs) * 1e12                # + = fb late
    if np.any(abs(err_ps) > T_REF / 2 * 1e12) or len(np.unique(pick)) != len(pick):
        raise RuntimeError(f"{name}: an fb cycle slipped or is missing (worst {np.max(abs(err_ps)):.0f} ps)")
    last = err_ps[-JUDGED:]
    drift = abs(np.polyfit(np.arange(JUDGED), last, 1)[0]) * (JUDGED - 1)
    worst = float(np.max(abs(last)))
    lock = int(worst <= LOCK_PS and drift <= DRIFT_PS)
    outside = np.nonzero(abs(err_ps) > LOCK_PS)[0]
    t_lock = ((refs[outside[-1] + 1] if len(outside) else refs[0]) - t_rel) * 1e6 if lock else None
    lock_text = f"{t_lock:.2f} us after release" if lock else "never"
    tib = np.rint(ntib[after])
    line = (f"{name}: lock {lock} | last {JUDGED} ref cycles: mean {np.mean(last):+.2f} ps, rms "
            f"{np.std(last):.2f} ps, max |err| {worst:.2f} ps, drift {drift:.2f} ps | first err "
            f"{err_ps[0]:+.1f} ps | lock {lock_text} | tib {int(tib.min())}..{int(tib.max())} "
            f"after release, end {int(tib[-1])} | wall {wall:.1f} s")
    return lock, line


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--out", default=str(ROOT / "build" / "behavioural"))
    out = pathlib.Path(parser.parse_args().out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    failures = 0
    try:
        vvp = compile_logic(out)
    except Exception as fault:          # a missing tool or a compile error is a failure, never a pass
        print(f"compile: FAIL {fault}")
        print(f"behavioural.failures = {len(CASES)}")
        return 1
    with concurrent.futures.ThreadPoolExecutor(PARALLEL) as pool:
        jobs = [(case[0], pool.submit(run_case, out, vvp, *case)) for case in CASES]
        for name, job in jobs:
            try:
                lock, line = job.result()
            except Exception as fault:  # ngspice error, no raw file, unjudgeable waveform
                lock, line = 0, f"{name}: FAIL {fault}"
            failures += 1 - lock
            print(line, flush=True)
    print(f"behavioural.failures = {failures}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
