#!/usr/bin/env python3
"""Bench `varpair`: the integer tracking step from the varactor-pair capacitance over the swing, times
the oscillator's df/dC measured in the same run (a signoff command bench; specification, limit 2;
design review R10). One run of it is one corner and one mismatch sample (signoff seeds it).

Two parts, every bank unit its own instance (no m-scaled group: under mismatch a group draws one
sample for all its units):
  osc   the search top of the loop bench (bias, dco, dco_buf, qdiv; loop.search_top) at the corner's
        pvt and acq codes near 8 GHz (PVT_ACQ) and at two tib codes near mid-range, TIB_A and TIB_B,
        each its own run from the loop bench's DC seed and start-up kick; the frequency and the swing
        a side over the same window of both runs (OSC_WINDOW), so that the start-up's drift is common
        to both and falls out of their difference.
  bank  the tib bank (spice/tib_bank.sp: 64 varpair units, the coupling cap_cmim and gate rppd a side)
        with its drivers (spice/bank_drv.sp, the kit's inverter making each db) and the bias block that
        makes vg, driven from an ideal 8 GHz differential sine round vcc whose amplitude a side is the
        oscillator's swing in that window (the sine stands for the oscillator's tank across the bank:
        a capacitance measurement at the swing the oscillator sets, in which the tank's impedance
        does not enter); one ngspice run, one transient at each code 0..64
        (thermometer: the logic's bit t<i> on d<i>, its driver's inverse on db<i>), each from the
        code's own operating point (bank_run). The effective capacitance of a side at a code is the
        fundamental of the current the tank source drives into it, in phase with dV/dt, over the
        whole cycle(s) MEAS_FROM..MEAS_FROM + MEAS_CYCLES (fundamental_c); the tank sees the two
        sides in series (C_diff).
df/dC = (f(TIB_B) - f(TIB_A)) / (C_diff(TIB_B) - C_diff(TIB_A)), the two capacitances from the bank
run at the oscillator's own swing; each of the 64 steps is dC_diff(k) x df/dC, signed so that a step
in the bank's direction (a bit to 1 adds capacitance and lowers the frequency) is positive. Prints,
as "name = number":
  step_max_khz, step_min_khz    the largest and the smallest of the 64 steps (rows tib_step, tib_monotonic)
  step_mid_khz                  the step from code 31 to 32
  step_worst_code               the code from which the largest step leaves (to code + 1)
  step_mean_khz                 the 64 steps' mean
  dfdc_khz_per_af               -df/dC of the oscillator, per aF of differential capacitance
  f_a_ghz, f_b_ghz              the oscillator at TIB_A and TIB_B, over OSC_WINDOW
  amp_v                         the swing a side that drove the bank (the oscillator's, over OSC_WINDOW)
  cdiff_span_ff                 C_diff(64) - C_diff(0)
  gate_offset_max_mv            the largest departure of either gate node's mean from vg over a measured
                                cycle (the swing's rectification on the gate node)
The two parts are two decks, so under mismatch the oscillator's tib units 24..39 and the bank run's
draw their own samples: df/dC carries the difference (5.89-6.08 kHz/aF over 8 samples at tt, sigma
1.2 %, against 6.007 without mismatch; signoff sim at e907cb8). The swing the bank is driven at is
the oscillator's early one (397 mV a side at tt), above its settled swing (349 mV at tt, loop bench
at eef3632); driven at 349 mV the bank gave every step within 0.1 kHz of it (BONIQ_VARPAIR_AMP=0.349
at tt, 96d9f74), as df/dC takes its capacitances at the same swing.
BONIQ_VARPAIR_PART=search runs the loop bench's pvt and acq search instead (how PVT_ACQ was found);
BONIQ_VARPAIR_AMP=V drives the bank at V a side instead of the oscillator's swing (a check of the
step's dependence on the swing; df/dC then uses the bank's capacitances at V). BONIQ_VARPAIR_FROM and
BONIQ_VARPAIR_MEAS (cycles), BONIQ_VARPAIR_OSC_FROM_NS and BONIQ_VARPAIR_OSC_NS move the measured cycles
and the oscillator's window from their defaults, for the checks named beside them; signoff runs the
defaults.
CPU: the CPU table's line is 2 CPU-minutes a run (CI time split, "CPU table"); measured in
docs/ci-time.md.
It exits non-zero when a simulation fails, the oscillator does not start, or a figure cannot be formed.
"""

import os
import pathlib
import re
import resource
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).parent))
import ngspice  # noqa: E402

# signoff's environment and the loop bench (search_top, spice_files, common, code_sources, dc_seed,
# tran, frequency, open_loop, TMAX, ROOT), whose import reads that environment, are taken by main()
# (setup), so that the measurement functions below can be imported and tested without a run.
HEADER = NETLIST = DIR = VDD = VCC = ROOT = TMAX = loop = None
F0 = 32 * 250e6                  # 8 GHz: the ideal tank's frequency (the loop bench's N_DIV x F_REF)
T0 = 1 / F0
CORNER = os.environ.get("SIGNOFF_CORNER", "tt")

# bank run: each code's transient runs MEAS_FROM + MEAS_CYCLES cycles and is measured over the last MEAS_CYCLES
# The first cycle from the code's operating point: cycles 0.5-1.5 gave each step within 0.10 aF (0.25 %)
# of it (BONIQ_VARPAIR_FROM = 0.5 and 0, two runs at tt while the bench was written, not kept) for 30
# CPU-seconds more.
MEAS_FROM = float(os.environ.get("BONIQ_VARPAIR_FROM", "0"))
MEAS_CYCLES = int(os.environ.get("BONIQ_VARPAIR_MEAS", "1"))
# osc runs
# pvt and acq near 8 GHz at each corner: the loop bench's search (pvt 24 and 40, then acq 16 and 48,
# tib 32, 4-9 ns of the search top, every bank grouped), run by this bench as BONIQ_VARPAIR_PART=search
# while it was written (signoff sim on the circuits of 5c7a0c3, no mismatch): tt 8.0397 / 7.9656 GHz at acq 16 / 48 on pvt 28 (the
# loop bench's own codes at tt), ss_hot 8.0604 / 7.9755 on pvt 20, ff_cold 8.0288 / 7.9650 on pvt 38.
# df/dC goes as f^3: a code a few MHz off 8 GHz moves it by a few parts in a thousand, so the codes
# are fixed here rather than searched in every run (about 60 CPU-seconds a run).
PVT_ACQ = {"tt": (28, 33), "ss_hot": (20, 39), "ff_cold": (38, 30)}
TIB_A, TIB_B = 24, 40
OSC_STOP = float(os.environ.get("BONIQ_VARPAIR_OSC_NS", "3.75")) * 1e-9
OSC_WINDOW = (float(os.environ.get("BONIQ_VARPAIR_OSC_FROM_NS", "1")) * 1e-9, OSC_STOP)


def fundamental_c(t, current, amp, start, end, sign, f0=F0):
    """The effective capacitance of a side, from the current its tank source drives into it: the
    fundamental of that current in phase with the side's dV/dt = sign A w cos(w t) (the source is
    sin(w t) from its zero crossing, A = amp a side; sign +1 for tp, -1 for tn), over the whole cycles
    start..end, on a grid of 400 points a cycle: C = sign (2 / (end - start)) / (A w) x the integral
    of i_in cos(w t), i_in = -current (current being the source's i(v), positive into its + node). A
    current in phase with V (a loss) gives no C. Raises ValueError on a garbled record, a non-positive
    amp, a sign other than +-1, a window that is not whole cycles or lies outside the record."""
    t = np.asarray(t, dtype=float)
    i = np.asarray(current, dtype=float)
    if t.ndim != 1 or t.shape != i.shape or len(t) < 3 or not (np.all(np.isfinite(t)) and np.all(np.isfinite(i))):
        raise ValueError("capacitance: the record is empty, of unequal lengths or not finite")
    if np.any(np.diff(t) <= 0):
        raise ValueError("capacitance: time does not rise")
    if not (np.isfinite(amp) and amp > 0) or sign not in (1, -1) or not (np.isfinite(f0) and f0 > 0):
        raise ValueError(f"capacitance: amp {amp}, sign {sign}, f0 {f0}")
    cycles = (end - start) * f0
    if not np.isfinite(cycles) or round(cycles) < 1 or abs(cycles - round(cycles)) > 1e-6:
        raise ValueError(f"capacitance: the window {start}..{end} s is not a whole number of cycles")
    if start < t[0] - 1e-15 or end > t[-1] + 1e-15:
        raise ValueError(f"capacitance: the window {start}..{end} s lies outside the record {t[0]}..{t[-1]} s")
    omega = 2 * np.pi * f0
    grid = np.linspace(start, end, 400 * round(cycles) + 1)
    scale = 2 / (end - start) / (amp * omega)
    return sign * np.trapezoid(-np.interp(grid, t, i) * np.cos(omega * grid), grid) * scale


def search_code(found, target, top):
    """The code at which the oscillator reaches target from two runs found = [(code, f), (code, f)]: 1/f^2
    is linear in the tank's capacitance, so in a unit bank's code (the loop bench's fit_code, the same
    line), rounded and held within 0..top. Two runs at one code or frequency, a non-positive or
    non-finite frequency, or anything but two runs raises ValueError."""
    if len(found) != 2:
        raise ValueError(f"search: {len(found)} runs, two needed")
    (c0, f0), (c1, f1) = [(float(c), float(f)) for c, f in found]
    if not all(np.isfinite([c0, f0, c1, f1, target])) or min(f0, f1, target) <= 0 or c0 == c1 or f0 == f1:
        raise ValueError(f"search: runs {found} and target {target} do not give a code")
    slope = (f1 ** -2 - f0 ** -2) / (c1 - c0)
    exact = c0 + (target ** -2 - f0 ** -2) / slope
    return int(min(top, max(0, round(exact))))


def step_figures(cdiff, fa, fb, tib_a=24, tib_b=40):
    """The tib steps from C_diff at each code 0..64 (F) and the oscillator at tib_a and tib_b (Hz):
    df/dC = (fb - fa) / (C_diff(tib_b) - C_diff(tib_a)); each step dC_diff(k) x -df/dC, positive in the
    bank's direction (a bit to 1 adds capacitance and lowers the frequency). Returns {name: value} of
    the figures printed (Hz, Hz/F, the worst step's code). A df/dC that is not negative, or a C_diff
    that is not 65 finite values, raises ValueError (RuntimeError for the sign: a run gone wrong)."""
    cdiff = np.asarray(cdiff, dtype=float)
    if cdiff.shape != (65,) or not np.all(np.isfinite(cdiff)) or not np.all(np.isfinite([fa, fb])):
        raise ValueError("steps: C_diff is not 65 finite values, or a frequency is not finite")
    dfdc = (fb - fa) / (cdiff[tib_b] - cdiff[tib_a])
    if not dfdc < 0:
        raise RuntimeError(f"df/dC = {dfdc:.4g} Hz/F is not negative: the oscillator or the bank run is wrong")
    steps = -np.diff(cdiff) * dfdc
    return {"dfdc": dfdc, "steps": steps, "step_max": float(steps.max()), "step_min": float(steps.min()),
            "step_mid": float(steps[31]), "step_worst_code": int(np.argmax(steps)), "step_mean": float(steps.mean())}


def kit_cells():
    """Writes kit_cells.sp to the run folder: the kit's sg13g2_inv_1 (bank_drv's driver), from the kit's
    standard-cell netlist, which signoff adds to $SIGNOFF_NETLIST only after a listed leaf that uses it
    (here none does). Returns its path."""
    kit = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    found = re.search(r"(?ims)^\.subckt\s+sg13g2_inv_1\s.*?^\.ends\b[^\n]*", kit.read_text())
    if not found:
        raise RuntimeError(f"{kit} has no .subckt sg13g2_inv_1")
    path = DIR / "kit_cells.sp"
    path.write_text(f"* the kit's sg13g2_inv_1, from {kit}\n{found[0]}\n")
    return path


def cpu():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def osc_run(tib):
    """One run of the search top at the corner's pvt and acq and tib code tib: (frequency, swing a side)."""
    pvt, acq = PVT_ACQ[CORNER]
    name = f"osc_t{tib}"
    body = [*loop.common([*loop.spice_files(top=loop.search_top(name)), kit_cells()]), *loop.code_sources(pvt, acq, tib)]
    before = cpu()
    deck = [f"* BONIQ varpair bench, the oscillator at pvt {pvt} acq {acq} tib {tib}", *body, *loop.dc_seed(name, body)]
    seeded = cpu()
    deck += loop.tran(name, OSC_STOP, ["xtop.tp", "xtop.tn"])
    text = ngspice.run("\n".join(deck) + "\n", DIR, name)
    loop.speed(name, text)
    print(f"note {name}: CPU {seeded - before:.1f} s for the DC seed, {cpu() - seeded:.1f} s for the run", flush=True)
    wave = ngspice.read_raw(DIR / f"{name}.raw")
    np.save(DIR / f"{name}.npy", np.vstack([wave["time"], wave["v(xtop.tp)"] - wave["v(xtop.tn)"]]))
    return loop.frequency(wave, *OSC_WINDOW)


def bank_run(amp):
    """The tib bank from an ideal tank of amp a side: (C_p, C_n in F, gate offsets in V) at each code 0..64.

    One ngspice run, one transient a code: the control block sets the code's bits (alter), and each
    transient starts from the code's own operating point, where each gate node sits at vg as it does
    settled, and runs MEAS_FROM + MEAS_CYCLES cycles of the sine from its zero crossing. So no code
    carries the charge that switching its bit puts on the gate nodes, which a stepped run would carry
    for the 3.2 ns of the gate node's rppd (a ramp of one code a quarter nanosecond, run while this
    bench was written, held the gates up to 25 mV off vg). Every transient takes the same time grid.
    """
    name = "bank"
    t_bits = " ".join(f"t{k}" for k in range(64))
    tb_bits = " ".join(f"tb{k}" for k in range(64))
    stop = (MEAS_FROM + MEAS_CYCLES) * T0
    deck = [f"* BONIQ varpair bench: the tib bank from an ideal tank, {amp * 1e3:.1f} mV a side, each code 0..64",
            f".include \"{HEADER}\"", f".include \"{NETLIST}\"",
            *(f".include \"{ROOT / 'spice' / f}.sp\"" for f in ("tib_bank", "bank_drv")), f".include \"{kit_cells()}\"",
            "Vvcc vcc 0 {vcc}", "Vvdd vdd 0 {vdd}", "Iiref iref 0 50u",
            "* the bias block makes vg, as in spice/boniq.sp (its 2 fF wire load too)",
            "Xbias iref ib_core ib_buf ib_qdiv ib_div2 ib_c2c ib_iq ib_ddi ib_ddq vg vcc vdd 0 bias", "Cw_vg vg 0 2f",
            "* the tank: an ideal differential sine round vcc, from its zero crossing. It stands for the oscillator's",
            "* tank across the bank, whose swing the oscillator sets (measured in the osc runs, OSC_WINDOW): the bench",
            "* measures the bank's capacitance at that swing, the current the swing drives into it, so the tank's own",
            "* impedance does not enter the figure (the bank's loss and its detuning are the oscillator's, in df/dC)",
            f"Vtp tp 0 sin({{vcc}} {amp:.6g} {F0:.6g} 0 0 0)", f"Vtn tn 0 sin({{vcc}} {amp:.6g} {F0:.6g} 0 0 180)",
            "* the logic's bits, a thermometer (set by the control block); tfb's bits held at 0"]
    deck += [f"Vt{k} t{k} 0 0" for k in range(64)]
    deck += [f"Vf{k} f{k} 0 0" for k in range(8)]
    deck += [f"Xdrv vdd 0 {t_bits} f0 f1 f2 f3 f4 f5 f6 f7 {tb_bits} fx0 fx1 fx2 fx3 fx4 fx5 fx6 fx7 bank_drv",
             f"Xtib vdd 0 tp tn vg {t_bits} {tb_bits} tib_bank",
             ".options method=trap",
             ".save i(vtp) i(vtn) v(vg) v(xtib.gp) v(xtib.gn)",
             ".control", "set num_threads=1"]
    for k in range(65):
        if k:
            deck.append(f"alter vt{k - 1} dc = {VDD:.6g}")
        deck += [f"tran {TMAX:.3e} {stop:.6e} 0 {TMAX:.3e}", f"write {name}_{k}.raw", "destroy all"]
    deck += [f"tran {TMAX:.3e} {T0:.6e} 0 {TMAX:.3e}", f"write {name}.raw", ".endc", ".end"]
    ngspice.run("\n".join(deck) + "\n", DIR, name)
    cp, cn, offset, points = [], [], [], 0
    for k in range(65):
        path = DIR / f"{name}_{k}.raw"
        if not path.is_file():
            raise RuntimeError(f"{path.name} was not written: the transient of code {k} did not run")
        w = ngspice.read_raw(path)
        t = w["time"]
        points += len(t)
        start, end = MEAS_FROM * T0, (MEAS_FROM + MEAS_CYCLES) * T0
        if abs(t[-1] - end) > 1e-15:
            raise RuntimeError(f"the transient of code {k} ended at {t[-1] * 1e12:.3f} ps, not {end * 1e12:.3f}")
        # tp's dV/dt is A w cos, tn's -A w cos
        cp.append(fundamental_c(t, w["i(vtp)"], amp, start, end, +1))
        cn.append(fundamental_c(t, w["i(vtn)"], amp, start, end, -1))
        grid = np.linspace(start, end, 400 * MEAS_CYCLES + 1)
        vg = np.interp(grid, t, w["v(vg)"])
        offset.append(max(abs(float(np.mean(np.interp(grid, t, w[f"v(xtib.{g})"]) - vg))) for g in ("gp", "gn")))
    print(f"note {name}: 65 transients, {points} timepoints in all", flush=True)
    np.save(DIR / "bank_c.npy", np.vstack([cp, cn, offset]))
    return np.array(cp), np.array(cn), np.array(offset)


def search():
    """BONIQ_VARPAIR_PART=search: the loop bench's pvt and acq search at the corner (two pairs of 9 ns
    runs on the search top, every bank grouped), which gave PVT_ACQ; prints the codes and frequencies."""
    window = (4e-9, 9e-9)
    target = F0
    # loop.grouped_banks copies the kit's inverter from $SIGNOFF_NETLIST (loop.kit_copies), which has
    # none here: the runs read $SIGNOFF_NETLIST with the kit's cell after it
    joined = DIR / "cells_and_kit.spice"
    joined.write_text(pathlib.Path(NETLIST).read_text() + "\n" + kit_cells().read_text())
    loop.NETLIST = str(joined)

    def pair(trial, bank, top):
        found = []
        for code in trial:
            wave = loop.open_loop(f"search_p{code[0]}_a{code[1]}", *code, 9e-9, search=True)
            f = loop.frequency(wave, *window)[0]
            print(f"note search pvt {code[0]} acq {code[1]} tib {code[2]}: {f / 1e9:.5f} GHz", flush=True)
            found.append((code[bank], f))
        return search_code(found, target, top)
    pvt = pair([(24, 32, 32), (40, 32, 32)], 0, 63)
    acq = pair([(pvt, 16, 32), (pvt, 48, 32)], 1, 64)
    print(f"search_pvt = {pvt}")
    print(f"search_acq = {acq}")


def setup():
    """signoff's environment and the loop bench into the module's globals; outside signoff the bench
    stops here."""
    global HEADER, NETLIST, DIR, VDD, VCC, ROOT, TMAX, loop
    HEADER, NETLIST, DIR, VDD, VCC = ngspice.signoff_env("varpair", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR",
                                                        "SIGNOFF_VDD", "SIGNOFF_VCC")
    DIR, VDD, VCC = pathlib.Path(DIR), float(VDD), float(VCC)
    import loop as loop_bench
    loop = loop_bench
    ROOT = loop.ROOT
    TMAX = loop.TMAX                 # the pinned maximum step (design review R6)
    if loop.N_DIV * loop.F_REF != F0:
        raise RuntimeError(f"the loop bench's DCO is {loop.N_DIV * loop.F_REF:.6g} Hz, this bench's tank {F0:.6g}")


def main():
    setup()
    start = cpu()
    if os.environ.get("BONIQ_VARPAIR_PART") == "search":
        return search()
    pvt, acq = PVT_ACQ[CORNER]
    print(f"note: corner {CORNER}, seed {os.environ.get('SIGNOFF_SEED')}, max step {TMAX * 1e12:.2f} ps; "
          f"oscillator at pvt {pvt} acq {acq}, tib {TIB_A} and {TIB_B}, measured over "
          f"{OSC_WINDOW[0] * 1e9:.2f}-{OSC_WINDOW[1] * 1e9:.2f} ns", flush=True)
    (fa, amp_a), (fb, amp_b) = [osc_run(tib) for tib in (TIB_A, TIB_B)]
    amp = (amp_a + amp_b) / 2
    print(f"note: oscillator {fa / 1e9:.6f} GHz at tib {TIB_A} ({amp_a * 1e3:.1f} mV a side), {fb / 1e9:.6f} GHz at "
          f"tib {TIB_B} ({amp_b * 1e3:.1f} mV); ngspice CPU so far {cpu() - start:.1f} s", flush=True)
    if os.environ.get("BONIQ_VARPAIR_AMP"):
        amp = float(os.environ["BONIQ_VARPAIR_AMP"])
        print(f"note: BONIQ_VARPAIR_AMP: the bank is driven at {amp * 1e3:.1f} mV a side, not the oscillator's swing")
    cp, cn, offset = bank_run(amp)
    cdiff = cp * cn / (cp + cn)
    for k in range(65):
        print(f"note code {k}: C_p {cp[k] * 1e15:.4f} fF, C_n {cn[k] * 1e15:.4f} fF, C_diff {cdiff[k] * 1e15:.4f} fF, "
              f"gate offset {offset[k] * 1e3:.2f} mV")
    dc = np.diff(cdiff)
    print(f"note: dC_diff {dc.min() * 1e18:.2f} to {dc.max() * 1e18:.2f} aF, mean {dc.mean() * 1e18:.2f}")
    print(f"amp_v = {amp:.4f}")
    print(f"cdiff_span_ff = {(cdiff[64] - cdiff[0]) * 1e15:.4f}")
    print(f"gate_offset_max_mv = {offset.max() * 1e3:.3f}")
    fig = step_figures(cdiff, fa, fb, TIB_A, TIB_B)
    dfdc, steps = fig["dfdc"], fig["steps"]
    print(f"f_a_ghz = {fa / 1e9:.6f}")
    print(f"f_b_ghz = {fb / 1e9:.6f}")
    print(f"dfdc_khz_per_af = {-dfdc * 1e-18 / 1e3:.4f}")
    print(f"step_max_khz = {fig['step_max'] / 1e3:.2f}")
    print(f"step_min_khz = {fig['step_min'] / 1e3:.2f}")
    print(f"step_mid_khz = {fig['step_mid'] / 1e3:.2f}")
    print(f"step_worst_code = {fig['step_worst_code']}")
    print(f"step_mean_khz = {fig['step_mean'] / 1e3:.2f}")
    np.savetxt(DIR / "steps.csv", np.column_stack([np.arange(64), cdiff[:-1] * 1e15, cdiff[1:] * 1e15, steps / 1e3]),
               delimiter=",", header="code,cdiff_ff,cdiff_next_ff,step_khz", comments="", fmt="%.6f")
    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f"note: ngspice CPU {cpu() - start:.1f} s in all, the bench's own Python {own.ru_utime + own.ru_stime:.1f} s")


if __name__ == "__main__":
    ngspice.run_in_background()   # off the loop bench's path in CI (benches/ngspice.py)
    ngspice.bench_main("varpair", main)
