#!/usr/bin/env python3
"""Bench `loop`: the whole transistor loop of BONIQ at one corner (a signoff command bench).

In one run at the corner that $SIGNOFF_HEADER gives, on the cells of $SIGNOFF_NETLIST:
 1. measures the oscillator open loop with its codes held, at a few pvt, acq and tib codes: the pvt
    and acq search on the oscillator with its buffer and the buffer's load alone (the search top),
    the tib runs inside the whole top (spice/boniq.sp, the trim loop on 0 V sources of its own for its
    share of the power); every run at the one pinned maximum time step (design review R6), at the
    logic's amp code for its pvt code (rtl/band_search.sv's AMP_BY_PVT), with ref from a source of the
    slower stated transition through the kit's buffer and its wire (benches/ngspice.py,
    reference_driver; design review R20);
 2. picks the pvt and acq codes and the tib preset (integer and fraction) that put the DCO at
    32 x 250 MHz;
 3. runs the whole transistor loop, with pi_filter and mash111 (the real RTL) through d_cosim, in
    one run, on the whole top without the trim loop's detectors and comparators (CLOSED_LEFT_OUT: idle
    in lock and outside the phase-locked loop): div8 released on a ref edge (R4); the run stops at fb's
    first edge after the release, measures it and the reference driver's delay, and sets the
    reference's later edges so that ref at the pin meets fb (aligned_reference): the loop starts in
    lock; BEFORE (10) reference cycles, then a +10 ps reference phase step, then AFTER (40) cycles
    (design review R19: the ten cycles on transistors started in lock, and the specification's step);
 4. prints, from the waveforms, as "name = value" lines that signoff reads as the figures loop.NAME:
    loop.locked (benches/loopjudge.py, verdict: 1 only when fb has an edge beside every ref edge to the
    end, the run starts in lock, the step is seen and corrected with the right sign, the error comes
    back to its lock point and holds within +-10 ps of it and of ref with no drift, decisions of both
    signs and tib moves both ways appear after the step, and every fb period is 32 DCO cycles; each
    failed condition is printed), loop.slope_err_pct (the recovery slope after the step on transistors
    against the model's same step at this run's tib step and preset, benches/model_step.py),
    loop.power_mw (the locked closed loop, both supplies, plus the trim loop from the tib runs; the
    logic in d_cosim not counted), loop.thin_ox_vmax_v (every terminal pair of every thin-oxide device
    of the closed loop over its whole run), and the largest forward Vbc and the least and largest Vce of
    any HBT of the closed loop (R7).
Banks whose bits cannot move during a run are simulated as m-scaled groups of identical units
(design review R15): a fixed code as two groups a bank, and in the closed loop tib outside LIVE
units round the preset as two groups with their drivers; exact without mismatch, and this bench
runs without mismatch samples. The closed loop fails if tib leaves its live window. On the 5 ns
mid-code run at tt (two runs of 2026-12-20) the closed loop's grouping ran 39.3 and 35.1 timepoints
a second against the whole top's 20.6 and 21.9, with tp - tn within 0.14 uV of it.
BONIQ_LOOP_HALFSTEP=1 runs the code search and the tib runs at half the pinned step and stops there
(design review R6's rerun). BONIQ_LOOP_SPEED=1 instead runs the 5 ns mid-code run in every form (whole top, grouped, search
top) and prints each one's speed and its tp - tn difference from the whole top. BONIQ_LOOP_STEP_PS sets
the step (make step_minus: -10). BONIQ_LOOP_REJUDGE=1 reruns the judge alone on a run folder's closed.raw.
It exits non-zero when any simulation fails, a check cannot run, or a figure cannot be formed.
"""

import concurrent.futures
import json
import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).parent))
import ngspice  # noqa: E402
import loopjudge  # noqa: E402  (the closed loop's measurements and verdict, tested in tests/)
import settle     # noqa: E402  (the settling run: behavioural DCO and dividers, bbpd and retime on transistors)

ROOT = pathlib.Path.cwd()
TMAX = 2.5e-12          # the pinned maximum step of every bench that carries the tank (R6): 50 a cycle at 8 GHz
# R6's rerun at half the step (BONIQ_LOOP_HALFSTEP=1, once at tt, not in CI): the code search and the tib
# runs at TMAX / 2, printing the codes and the preset, and the prediction: trapezoidal integration slows
# the tank by f (w h)^2 / 12, so at half the step the same codes run faster by the difference, and the
# search must land that much lower in code. The closed loop is not run (its slope needs the step run).
HALFSTEP = os.environ.get("BONIQ_LOOP_HALFSTEP") == "1"
if HALFSTEP:
    TMAX /= 2
F_REF = 250e6           # the reference of this bench
N_DIV = 32              # DCO / fb
T_REF = 1 / F_REF
T_EN = 36e-9            # div8's en rises here, mid-way between ref rising edges (at 2 + 4k ns) ...
T_REL = 38e-9           # ... so that the ref edge at 38 ns releases div8, once the oscillator's
                        # tail bias has settled under oscillation (about 25 ns; Design failures, the whole transistor loop)
T_RST = T_REL + T_REF   # the logic leaves reset one reference period after the release
BEFORE, AFTER = loopjudge.BEFORE, loopjudge.AFTER   # 10 cycles in lock, the +10 ps step, 40 cycles after it
CYCLES = BEFORE + AFTER  # closed-loop reference cycles after the landing edge
# the reference phase step: +10 ps (ref later) in CI; BONIQ_LOOP_STEP_PS=-10 is the make target step_minus
STEP_PS = float(os.environ.get("BONIQ_LOOP_STEP_PS", loopjudge.STEP_PS))
STEP = STEP_PS * 1e-12
STEP_AT = 0.8           # ... made at this fraction of the period after edge BEFORE, while ref is low both sides of it
RAMP = ngspice.ref_ramp(ngspice.REF_SLOW)   # the source's 0-100 % ramp at the slower stated transition (R20)
LEAF_SPICE = ["coil_pi", "pvt_bank", "acq_bank", "tib_bank", "tfb_bank", "bank_drv", "dco", "boniq"]
FIXED_TFB = 3           # mash111's zero output is tfb code 3
PARALLEL = 2            # open-loop runs at once (each single-threaded)
# The settling run (the specification's two runs, design review R19): one run from each end of div8's
# release window measured at the corner, beside the closed loop, until settled (settle.py stops a run
# once it holds) or this many reference cycles: a wide-gear pull-in from 884 ps took 1908 (settle.py's
# runs at ff_cold, f3086fd).
SETTLE_CAP = 2400
# tib units that keep their own bits and drivers round the preset in the closed loop (R15). In the wide
# gear one decision pair moves tib by the proportional 4 codes and the integral by 1/8 code a clk_log,
# so 50 reference cycles (25 clk_log) of one decision move it at most 4 + 25/8 = 7.1 codes: 9 a side
# (the CI run of f959289 moved it 7 below and 4 above its preset at ss_hot, where the loop did not pull
# in). Each unit kept live costs a varpair and its driver at every timepoint (six devices).
LIVE = 18
GROUPED = ["acq_bank", "tib_bank", "tfb_bank", "bank_drv"]   # spice/ files whose unit instances can be grouped
UNIT_CELLS = {"swcap", "varpair", "sg13g2_inv_1"}           # the cells of those units
# A kit cell that more than one leaf uses stands twice in $SIGNOFF_NETLIST (after each leaf), and
# ngspice 45 then refuses m= on any instance that holds it ("Mismatch: 0 formal but 1 actual
# params"; Design failures, tools and flow). A grouped driver is therefore an instance of a copy of
# the kit cell under its own name, its devices as the kit's netlist gives them (kit_copies).
KIT_COPIES = {"sg13g2_inv_1": "bank_inv_1"}
# The search top leaves out everything that hangs off qdiv's outputs, and the wire loads of the nets
# that only those blocks use. dco_buf keeps its real load (qdiv's clock inputs and 2 fF of wire) and
# qdiv its 30 fF loads, so the tank sees the same buffer input; the blocks left out reach the tank only
# through qdiv's input transistors and dco_buf's emitter followers: -7.5 kHz against the whole top on
# the 5 ns mid-code run at tt (measure_speed), 0.3 % of an acq step.
SEARCH_LEFT_OUT = ["xdiv2", "xc2c", "xdiv8", "xbbpd", "xret", "xddi", "xddq", "xiq", "xcdi", "xcdq", "xciq",
                   "cw_fb", "cw_fbb", "cw_ck2g", "cw_d2p", "cw_d2n", "cw_bb"]
# The closed loop leaves out the trim loop: the duty and I-Q detectors and their three comparators
# (design review R15: fewer device evaluations). They are outside the phase-locked loop, and idle in
# it (trim codes, chop and the comparators' clock held): the comparators' clock is low, the detectors'
# front ends run on the 4 GHz phases, so their 38 HBTs and 33 thick-oxide devices cost every
# timepoint. On the 5 ns mid-code run at tt (measure_speed with two extra forms, a scratch edit at
# 12acc75 that was not kept) the grouped form ran 35.4 timepoints a second without them against 29.8
# with them, and 30.4 without the comparators alone; the DCO ran 7.9 kHz faster than the whole top's,
# 0.03 of a tib step (measure_speed prints this form's difference as speed_grouped_df_khz). They hold
# no thin-oxide device but the comparators' (idle, inputs at DC), and draw supply current:
# loop.power_mw therefore comes from the tib runs on the whole top, every block in.
CLOSED_LEFT_OUT = ["xddi", "xddq", "xiq", "xcdi", "xcdq", "xciq"]
# loop.power_mw is the locked closed loop's power (both supplies, over the cycles it holds lock) plus
# the trim loop's own draw, which the closed loop leaves out: the tib runs, on the whole top, feed the
# trim loop's six instances through 0 V sources of their own (trim_top), whose currents give it.
TRIM_SOURCES = {"vtrimcc": ("vcc", "vcc_trim"), "vtrimdd": ("vdd", "vdd_trim")}


def amp_table(text):
    """The amp code of each pvt code from band_search's text: AMP_BY_PVT = 32'h..., entry k >> 3 of
    4 bits for pvt code k (the RTL's AMP_BY_PVT[{pvt[5:3], 2'b00} +: 4]). No such parameter, or a
    value of other than 8 hex digits, raises."""
    found = re.search(r"AMP_BY_PVT\s*=\s*32'h([0-9a-fA-F_]+)", text)
    if not found:
        raise RuntimeError("rtl/band_search.sv has no AMP_BY_PVT = 32'h... parameter")
    digits = found[1].replace("_", "")
    if len(digits) != 8:
        raise RuntimeError(f"rtl/band_search.sv's AMP_BY_PVT is 32'h{found[1]}: not 8 hex digits")
    table = int(digits, 16)
    return [table >> (4 * (k >> 3)) & 0xF for k in range(64)]


def amp_by_pvt():
    """rtl/band_search.sv's AMP_BY_PVT (amp_table)."""
    return amp_table((ROOT / "rtl" / "band_search.sv").read_text())


AMP = amp_by_pvt()      # the loop bench runs every code at the logic's amp code for its pvt code


HEADER, NETLIST, DIR, VDD, VCC = ngspice.signoff_env("loop", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR",
                                                    "SIGNOFF_VDD", "SIGNOFF_VCC")
DIR, VDD, VCC = pathlib.Path(DIR), float(VDD), float(VCC)


def top_line():
    a = " ".join(f"a{k}" for k in range(64))
    t = " ".join(f"t{k}" for k in range(64))
    f = " ".join(f"f{k}" for k in range(8))
    return (f"Xtop vcc vdd 0 ref en iref ip in qp qn clk_log bb1 bb0 refok s3 s2 s1 s0 amp3 amp2 amp1 amp0 "
            f"p5 p4 p3 p2 p1 p0 {a} {t} {f} chop_d chop_q ck_cmp cmp_di cmp_dq cmp_iq rst_n boniq")


def spice_files(banks=None, top=None):
    """The SPICE files above the leaves that a deck includes: spice/*.sp as they are, or with the
    four bank files replaced by a grouped text (grouped_banks) and boniq.sp by the search top."""
    files = [ROOT / "spice" / f"{name}.sp" for name in LEAF_SPICE]
    if banks:
        files = [path for path in files if path.stem not in GROUPED] + [banks]
    if top:
        files = [top if path.stem == "boniq" else path for path in files]
    return files


def free_reference():
    """The open-loop runs' reference: 250 MHz at the bench's source (ref_src), rising at 2 + 4k ns
    (its ramp's midpoint RAMP / 2 later), through the reference driver to the ref pin (R20)."""
    return [f"Vrefsrc ref_src 0 pulse(0 {{vdd}} 2n {RAMP:.4e} {RAMP:.4e} {T_REF / 2 - RAMP:.6e} {T_REF:.6e})",
            *ngspice.reference_driver("ref_src", "ref")]


def aligned_reference():
    """The closed loop's reference: lines of the deck, and the control lines that set its phase.

    Up to and including the edge at T_REL + T_REF (the one after the edge that releases div8) the
    source's edges are the open-loop runs' own (250 MHz, rising at 2 + 4k ns, RAMP long). The run
    then stops at fb's first rising edge after T_REL + T_REF / 2, measures it (interpolated) and the
    reference driver's own delay from the source to the ref pin on the edge at T_REL, and from one
    reference period after it on, the source's edges are set so that ref crosses vdd/2 at the pin
    together with fb's edge, T_REF apart: the reference is the bench's, so its phase is free, and
    setting it once to where the released fb landed starts the loop in lock (design review R6)
    whatever div8's release latency at the corner. The logic leaves reset on the first such edge.
    After BEFORE aligned edges the source's phase moves STEP later (the specification's +10 ps
    reference phase step), at STEP_AT of the period after edge BEFORE, while ref is low on both
    sides of the move, so no edge is cut. fb's first rising edge is found by stopping the run at
    T_REL + T_REF / 2 and again at fb's next fall (when it is high there) and rise: no node of the
    deck is added for it.
    """
    pre = ["0 0"]
    for k in range(int(round((T_REL + T_REF - 2e-9) / T_REF)) + 1):
        rise = 2e-9 + k * T_REF
        pre += [f"{rise:.6e} 0", f"{rise + RAMP:.6e} {{vdd}}",
                f"{rise + T_REF / 2:.6e} {{vdd}}", f"{rise + T_REF / 2 + RAMP:.6e} 0"]
    rows = [" ".join(pre[j:j + 8]) for j in range(0, len(pre), 8)]
    release_rise = int(round((T_REL - 2e-9) / T_REF)) + 1       # the edge at T_REL is the source's rise number this
    # fbph (in ns, as a volt) is the start of the aligned edges' ramp at the source; the step moves them STEP later
    shifted = f"(time - v(fbph)*1e-9 - {STEP:.4e}*(time > v(fbph)*1e-9 + {(BEFORE + STEP_AT) * T_REF:.6e} ? 1 : 0))"
    phase = f"({shifted} - {T_REF:.6e}*floor({shifted}/{T_REF:.6e}))"
    lines = [
        "* the reference: the open-loop runs' edges up to T_REL + T_REF, then edges aligned to fb, with the",
        f"* +{STEP * 1e12:.0f} ps step after {BEFORE} of them (aligned_reference); the source drives the ref pin",
        "* through the reference driver (R20)",
        f"Vrefpre refpre 0 pwl({rows[0]}", *[f"+ {row}" for row in rows[1:]],
        "Vfbph fbph 0 0", "Valign align 0 0",
        f"Brefpost refpost 0 v = v(align) * (time > v(fbph)*1e-9 + {T_REF * 7 / 8:.6e} ? 1 : 0) * {{vdd}} * "
        f"max(0, min(1, min({phase}/{RAMP:.4e}, ({T_REF / 2 + RAMP:.6e} - {phase})/{RAMP:.4e})))",
        "Bref ref_src 0 v = v(refpre) + v(refpost)",
        *ngspice.reference_driver("ref_src", "ref"),
        f"Brst rst_n 0 v = v(align) * {{vdd}} * max(0, min(1, (time - v(fbph)*1e-9 - {T_REF:.6e})/20p))",
    ]
    # stop at T_REL + T_REF / 2, then at fb's next fall if it is high there (div8's held state can be
    # either; at ss_hot it was high in the clean-clone CI run of c3143e4), then at its rise
    control = [
        f"stop when time > {T_REL + T_REF / 2:.6e}", "run", "delete all",
        f"stop when v(xtop.fb) < {VDD / 2:.6g}", "resume", "delete all",
        f"stop when v(xtop.fb) > {VDD / 2:.6g}", "resume", "delete all",
        f"meas tran fb_first when v(xtop.fb)={VDD / 2:.6g} rise=1 from={T_REL + T_REF / 2:.6e}",
        f"meas tran ref_delay trig v(ref_src) val={VDD / 2:.6g} rise={release_rise} "
        f"targ v(ref) val={VDD / 2:.6g} rise={release_rise}",
        f"let t1ns = (fb_first - ref_delay) * 1e9 - {RAMP / 2 * 1e9:.6f}",
        "alter vfbph dc = $&t1ns",
        "alter valign dc = 1",
        "resume",
    ]
    return lines, control


def common(files, reference=None, amp=8, driver=False):
    """The part of every deck that is the same: models, cells, supplies, reference, loads.
    reference: the closed loop's reference and reset lines (aligned_reference); by default the
    open-loop runs' free-running reference, and the logic's reset released at T_RST. amp: the amp
    code (the loop bench's own runs give the logic's, AMP[pvt]; other benches keep mid code 8).
    driver: the default reference comes through the reference driver (free_reference, R20), as in
    every run of the loop bench; other benches keep their ideal 20 ps edge on ref."""
    lines = [f".include \"{HEADER}\"", f".include \"{NETLIST}\""]
    lines += [f".include \"{path}\"" for path in files]
    if reference or driver:
        lines.append(f".include \"{ngspice.kit_cells(DIR, [ngspice.REF_BUFFER])}\"")
    ideal = [f"Vref ref 0 pulse(0 {{vdd}} 2n 20p 20p {T_REF / 2 - 20e-12:.6e} {T_REF:.6e})"]
    lines += [
        "Vvcc vcc 0 {vcc}", "Vvdd vdd 0 {vdd}",
        "* the chip's bias sinks 50 uA out of iref",
        "Iiref iref 0 50u",
        *(reference or [*(free_reference() if driver else ideal),
                        f"Vrst rst_n 0 pwl(0 0 {T_RST:.6e} 0 {T_RST + 20e-12:.6e} {{vdd}})"]),
        f"Ven en 0 pwl(0 0 {T_EN:.6e} 0 {T_EN + 20e-12:.6e} {{vdd}})",
        f"* amplitude trim at code {amp} of 16",
        *(f"Vamp{k} amp{k} 0 {'{vdd}' if amp >> k & 1 else 0}" for k in (3, 2, 1, 0)),
        "* detectors idle: chop and comparator clock held low (trim_seq is not built yet)",
        "Vchd chop_d 0 0", "Vchq chop_q 0 0", "Vckc ck_cmp 0 0",
        "* each 4 GHz phase drives 30 fF of serializer input and wire",
        "Cli ip 0 30f", "Clin in 0 30f", "Clq qp 0 30f", "Clqn qn 0 30f",
        top_line(),
        "* start-up: the simulated tank is symmetric and has no noise, so a 40 ps, 2 mA kick into tp starts it",
        "Ikick 0 xtop.tp pulse(0 2m 50p 10p 10p 40p 1)",
    ]
    return lines


def code_sources(pvt, acq, tib=None, tfb=FIXED_TFB):
    lines = [f"Vp{k} p{k} 0 {{{'vdd' if pvt >> k & 1 else 0}}}" for k in range(6)]
    lines += [f"Va{k} a{k} 0 {'{vdd}' if k < acq else 0}" for k in range(64)]
    if tib is not None:
        lines += [f"Vt{k} t{k} 0 {'{vdd}' if k < tib else 0}" for k in range(64)]
        lines += [f"Vf{k} f{k} 0 {'{vdd}' if k < tfb else 0}" for k in range(8)]
    return lines


def group_units(text, spans):
    """The bank file text with the unit instances of each held group merged into one m-scaled instance.

    spans maps the instance-name prefix of a kind of unit (X<prefix><k>: "" for the bank units, "t"
    and "f" for the tib and tfb drivers) to (lo, hi): unit k < lo has its bit at 1 for the whole run,
    k >= hi at 0, and the units in between are live and stay as they are. A merged instance is the
    group's first unit on that unit's own nodes (bit, driver output), named X<prefix><first>_<last>,
    with m = the group's size; the other bits of the group drive nothing (they are not connected to
    any unit), so the group stands for them only while they equal the first: held codes are DC
    sources set from the same code, and the closed loop checks its tib bits (check_window).
    ngspice's m= on an X line scales every device inside, the kit's PSP MOS, cap_cmim and rppd
    included: 4 swcap, 3 varpair and 3 sg13g2_inv_1 against m=4 and m=3 gave the same terminal
    currents to 1e-13 A of 3e-4 A (1 ns at tt, 8 GHz drive on tp, tn and the gates; a deck outside
    the repository). The speed run compares the grouped top with the whole top (measure_speed).
    """
    out, groups = [], {}
    for line in text.splitlines():
        match = re.match(r"(?i)x([a-z]*)(\d+)\s", line)
        words = line.split()
        if not (match and words[-1].lower() in UNIT_CELLS and match[1].lower() in spans):
            out.append(line)
            continue
        prefix, k = match[1].lower(), int(match[2])
        lo, hi = spans[prefix]
        if lo <= k < hi:
            out.append(line)
            continue
        key = (prefix, k < lo)
        if key not in groups:
            groups[key] = [len(out), words, k, 0]
            out.append(None)
        groups[key][2:] = [k, groups[key][3] + 1]
    for (prefix, high), (at, words, last, count) in groups.items():
        first = int(re.match(r"(?i)x[a-z]*(\d+)", words[0])[1])
        name = f"X{prefix}{first}_{last}" if count > 1 else words[0]
        cell = KIT_COPIES.get(words[-1].lower(), words[-1])
        out[at] = (f"* units {first}-{last}, bits held at {int(high)}: one instance of m={count}\n"
                   + " ".join([name, *words[1:-1], cell, f"m={count}"]))
    return "\n".join(out) + "\n"


def grouped_banks(name, acq, tib, tfb):
    """Writes name_banks.sp to the run folder: acq_bank, tib_bank, tfb_bank and bank_drv with the same
    ports, each unit group held by its code merged (group_units). acq, tib, tfb are spans (lo, hi);
    a fixed code c is (c, c). Returns the file's path."""
    spans = {"acq_bank": {"": acq}, "tib_bank": {"": tib}, "tfb_bank": {"": tfb}, "bank_drv": {"t": tib, "f": tfb}}
    held = [f"{bank} code {lo} held" if lo == hi else f"{bank} units {lo}..{hi - 1} live"
            for bank, (lo, hi) in (("acq", acq), ("tib", tib), ("tfb", tfb))]
    text = [f"* The banks of the DCO for the run {name}, grouped by the loop bench (design review R15):",
            f"* {', '.join(held)}; the units below at 1 and above at 0",
            "* as one m-scaled instance each, on the nodes of the group's first unit."]
    text += kit_copies()
    text += [group_units((ROOT / "spice" / f"{bank}.sp").read_text(), by_prefix) for bank, by_prefix in spans.items()]
    path = DIR / f"{name}_banks.sp"
    path.write_text("\n".join(text))
    return path


def kit_copies():
    """The lines of each KIT_COPIES cell: the kit cell's first definition in $SIGNOFF_NETLIST, renamed."""
    netlist = pathlib.Path(NETLIST).read_text()
    lines = []
    for cell, copy in KIT_COPIES.items():
        found = re.search(rf"(?ims)^\.subckt\s+{cell}\s.*?^\.ends\b[^\n]*", netlist)
        if not found:
            raise RuntimeError(f"$SIGNOFF_NETLIST has no .subckt {cell}: the grouped drivers cannot be written")
        body = found[0].splitlines()
        head = body[0].split()
        lines += [f"* {copy}: the kit's {cell} as $SIGNOFF_NETLIST gives it, under its own name (KIT_COPIES)",
                  " ".join([head[0], copy, *head[2:]]), *body[1:-1], f".ends {copy}"]
    return lines


def reduced_top(name, left_out, what):
    """Writes name_top.sp to the run folder: boniq (same name and ports) without the instances and
    wire loads in left_out; what says which top it is. Returns its path."""
    out, dropping, found = [], False, set()
    for line in (ROOT / "spice" / "boniq.sp").read_text().splitlines():
        if line.startswith("+"):
            if not dropping:
                out.append(line)
            continue
        words = line.lower().split()
        dropping = bool(words) and words[0] in left_out
        if dropping:
            found.add(words[0])
        else:
            out.append(line)
    missing = set(left_out) - found
    if missing:
        raise RuntimeError(f"spice/boniq.sp has no {', '.join(sorted(missing))}: the list of {what} is out of date")
    head = [f"* {what} for the run {name}, written by the loop bench from spice/boniq.sp; left out:",
            "* " + " ".join(left_out)]
    path = DIR / f"{name}_top.sp"
    path.write_text("\n".join(head + out) + "\n")
    return path


def trim_top(name):
    """The whole top with the trim loop's six instances (CLOSED_LEFT_OUT) fed through 0 V sources of
    their own (TRIM_SOURCES), whose currents the tib runs save: the trim loop's share of the power,
    which the closed loop leaves out. The circuit is the whole top's."""
    lines = (ROOT / "spice" / "boniq.sp").read_text().splitlines()
    heads = [k for k, line in enumerate(lines) if line.lower().startswith(".subckt boniq ")]
    if len(heads) != 1:
        raise RuntimeError("spice/boniq.sp: the top's .subckt boniq line was not found once")
    rename = {supply: inner for supply, inner in TRIM_SOURCES.values()}
    out, inside, found = [], False, set()
    for line in lines:
        words = line.lower().split()
        if words and not line.startswith("+"):
            inside = words[0] in CLOSED_LEFT_OUT
            if inside:
                found.add(words[0])
        out.append(" ".join(rename.get(word, word) for word in line.split()) if inside else line)
    end = heads[0] + 1
    while end < len(out) and out[end].startswith("+"):
        end += 1
    out[end:end] = [f"{source} {supply} {inner} 0" for source, (supply, inner) in TRIM_SOURCES.items()]
    if found != set(CLOSED_LEFT_OUT):
        raise RuntimeError(f"spice/boniq.sp has no {', '.join(sorted(set(CLOSED_LEFT_OUT) - found))}: "
                           "the trim loop's list is out of date")
    head = [f"* The whole top for the run {name}, written by the loop bench from spice/boniq.sp: the trim loop's",
            "* instances " + " ".join(CLOSED_LEFT_OUT) + " on vcc_trim and vdd_trim, fed by 0 V sources from vcc and vdd"]
    path = DIR / f"{name}_top.sp"
    path.write_text("\n".join(head + out) + "\n")
    return path


def window_mean(wave, key, start, stop):
    """The time average of wave's key over the timepoints in [start, stop] (trapezoidal). A key that
    was not saved, fewer than two timepoints in the window, or a NaN there raises."""
    if key not in wave:
        raise RuntimeError(f"{key} was not saved")
    t = wave["time"]
    window = (t >= start) & (t <= stop)
    if window.sum() < 2 or not t[window][-1] > t[window][0]:
        raise RuntimeError(f"{key}: fewer than two timepoints in {start * 1e9:.3f}-{stop * 1e9:.3f} ns")
    values = wave[key][window]
    if not np.all(np.isfinite(values)):
        raise RuntimeError(f"{key} holds a NaN in {start * 1e9:.3f}-{stop * 1e9:.3f} ns")
    return float(np.trapezoid(values, t[window]) / (t[window][-1] - t[window][0]))


def trim_power(wave, start, stop):
    """The trim loop's mean power in W over [start, stop] from the currents of trim_top's sources."""
    power = 0.0
    for source, (supply, _) in TRIM_SOURCES.items():
        key = f"i(v.xtop.{source})"
        if key not in wave:
            raise RuntimeError(f"{key} was not saved: the trim loop's power cannot be formed")
        power += window_mean(wave, key, start, stop) * (VCC if supply == "vcc" else VDD)
    if not power > 0:
        raise RuntimeError(f"the trim loop's power came out {power * 1e3:.3f} mW: its sources' sign or saves are wrong")
    return power


def search_top(name):
    """The pvt and acq search's top (SEARCH_LEFT_OUT): bias, dco, dco_buf and qdiv with their wire loads."""
    return reduced_top(name, SEARCH_LEFT_OUT, "The search top")


def closed_top(name):
    """The closed loop's top (CLOSED_LEFT_OUT): the whole top without the trim loop's detectors."""
    return reduced_top(name, CLOSED_LEFT_OUT, "The closed loop's top")


def live_window(preset):
    """The tib span (lo, hi) of the closed loop: LIVE units round the preset, inside 0..64."""
    lo = min(max(preset - LIVE // 2, 0), 64 - LIVE)
    return lo, lo + LIVE


def tran(name, stop, saves, run=("run",), step=None, currents=()):
    step = step or TMAX
    return [".options method=trap",
            ".save " + " ".join(f"v({node})" for node in saves) + " i(vvcc) i(vvdd)"
            + "".join(f" i({source})" for source in currents),
            f".tran {step:.3e} {stop:.6e} 0 {step:.3e}",
            ".control", "set num_threads=1", *run, f"write {name}.raw", "rusage totiter traniter tranpoints trantime",
            ".endc", ".end"]


SWEEP_STEPS = (24, 120, 240)   # dc_seed's sweeps of vdd, each tried when the one before fails


def dc_seed(name, body):
    """.nodeset lines for every node of the deck body, from a DC sweep of vdd from 0 to the corner's vdd.

    The whole top's operating point does not converge from ngspice's own start (gmin and source
    stepping fail on the HBT self-heating once the CMOS latches are in; Design failures, tools and flow); the
    sweep walks the CMOS supply up from off, each point starting from the last, and its last point
    seeds the run that follows.
    """
    for steps in SWEEP_STEPS:
        deck = [f"* BONIQ loop bench, DC seed for {name}", *body, f".dc Vvdd 0 {VDD:.4f} {VDD / steps:.5f}",
                ".control", "set num_threads=1", "run", f"write {name}_dc.raw", ".endc", ".end"]
        try:
            ngspice.run("\n".join(deck) + "\n", DIR, f"{name}_dc")
            break
        except ngspice.SimulationFailed as failed:
            # the divider chain's static flops at ss_hot lose the sweep at its second point (model
            # bench at cb7c4a4); a sweep five times finer walks through. The disturbance runs' top at
            # tt loses both near vdd = 0.53 V with div8's release latch (model bench at 5ad6451: 24, 50,
            # 97 and 120 steps fail there, 240 walk through, the deck run by ngspice alone). A failure
            # of the finest stands.
            if steps == SWEEP_STEPS[-1]:
                raise
            finer = SWEEP_STEPS[SWEEP_STEPS.index(steps) + 1]
            print(f"note {name}: the DC sweep in {steps} steps failed ({str(failed)[:120]}); again in {finer}", flush=True)
    sweep = ngspice.read_raw(DIR / f"{name}_dc.raw")
    last = {key[2:-1]: float(value[-1]) for key, value in sweep.items()
            if key.startswith("v(") and "#" not in key and key != "v(v-sweep)"}
    if abs(last.get("vdd", 0.0) - VDD) > 1e-6:
        raise RuntimeError(f"{name}: the DC sweep did not reach vdd = {VDD} V")
    items = [f"v({node})={volts:.6g}" for node, volts in sorted(last.items())]
    return [".nodeset " + " ".join(items[k:k + 8]) for k in range(0, len(items), 8)]


def open_loop(name, pvt, acq, tib, stop, search=False, step=None, own=False):
    """One open-loop run with every code held and every bank grouped, on the search top or the whole top.
    own: a run of this bench's own, at the logic's amp code for pvt, ref through the reference driver,
    and on the whole top the trim loop on its own sources (trim_top); other benches' runs keep amp 8
    and the ideal ref edge."""
    fixed = grouped_banks(name, (acq, acq), (tib, tib), (FIXED_TFB, FIXED_TFB))
    top = search_top(name) if search else (trim_top(name) if own else None)
    body = [*common(spice_files(fixed, top), amp=AMP[pvt] if own else 8, driver=own), *code_sources(pvt, acq, tib)]
    deck = [f"* BONIQ loop bench, open loop{' on the search top' if search else ''}: pvt {pvt} acq {acq} tib {tib}"
            f"{f', amp {AMP[pvt]}' if own else ''}", *body, *dc_seed(name, body)]
    extra = [] if search else ["ref", "xtop.fb", "xtop.ck2g"]
    deck += tran(name, stop, ["xtop.tp", "xtop.tn"] + extra, step=step,
                 currents=[f"v.xtop.{source}" for source in TRIM_SOURCES] if own and not search else ())
    text = ngspice.run("\n".join(deck) + "\n", DIR, name)
    speed(name, text)
    return ngspice.read_raw(DIR / f"{name}.raw")


def speed(name, text):
    points = re.search(r"(?i)transient timepoints\s*=\s*(\d+)", text)
    seconds = re.search(r"(?i)transient analysis time\s*=\s*([\d.]+)", text)
    if points and seconds:
        print(f"note {name}: {points[1]} timepoints in {float(seconds[1]):.0f} s, "
              f"{int(points[1]) / max(float(seconds[1]), 1e-9):.0f} a second", flush=True)


def supply_power(wave, start, stop):
    """Mean power in W from both supplies over [start, stop] (the logic runs in d_cosim and is not in it):
    ngspice's supply current flows into the source's + terminal, so a supply that delivers power reads
    negative. A power that is not positive (a swapped sign or a missing supply) raises."""
    power = 0.0
    for source, volts in (("i(vvcc)", VCC), ("i(vvdd)", VDD)):
        power += -window_mean(wave, source, start, stop) * volts
    if not power > 0:
        raise RuntimeError(f"the supplies' power came out {power * 1e3:.3f} mW: their currents' sign or saves are wrong")
    return power


def frequency(wave, start, stop):
    """(DCO frequency, amplitude a side) from the interpolated rising zero crossings of tp - tn in
    [start, stop]; the amplitude is a quarter of tp - tn's peak to peak there. Fewer than 20 cycles or
    a NaN in the window raises."""
    t, v = wave["time"], wave["v(xtop.tp)"] - wave["v(xtop.tn)"]
    if not np.all(np.isfinite(v[(t >= start) & (t <= stop)])):
        raise RuntimeError(f"tp - tn holds a NaN in {start * 1e9:.0f}-{stop * 1e9:.0f} ns")
    edges = ngspice.crossings(t, v, 0.0)
    edges = edges[(edges > start) & (edges < stop)]
    if len(edges) < 20:
        raise RuntimeError(f"the DCO gave only {len(edges)} cycles in {start * 1e9:.0f}-{stop * 1e9:.0f} ns: it did not start")
    return (len(edges) - 1) / (edges[-1] - edges[0]), float(np.ptp(v[(t > start) & (t < stop)]) / 4)


def phase_errors(wave, start=0.0):
    """(ref edge times, fb minus ref in s) for each ref rising edge after start that has an fb edge within half a period."""
    half = VDD / 2
    ref = ngspice.crossings(wave["time"], wave["v(ref)"], half)
    fb = ngspice.crossings(wave["time"], wave["v(xtop.fb)"], half)
    ref = ref[ref > start]
    pairs = []
    for edge in ref:
        if len(fb) == 0:
            break
        near = fb[np.argmin(abs(fb - edge))]
        if abs(near - edge) < T_REF / 2:
            pairs.append((edge, near - edge))
    return np.array(pairs).reshape(-1, 2)


def fit_code(points, target):
    """(code, slope): the code at which 1/f^2 (linear in the tank's capacitance, so in a unit bank's
    code) reaches 1/target^2, and 1/f^2 a code. Two runs at one code or one frequency, or a frequency
    that is not a positive number, raise."""
    (c0, f0), (c1, f1) = points
    if not all(0 < value < math.inf for value in (f0, f1, target)) or c0 == c1:
        raise RuntimeError(f"the code fit: codes {c0} and {c1} at {f0} and {f1} Hz for {target} Hz")
    slope = (f1 ** -2 - f0 ** -2) / (c1 - c0)
    if slope == 0:
        raise RuntimeError(f"the code fit: codes {c0} and {c1} give the same frequency, {f0} Hz")
    return c0 + (target ** -2 - f0 ** -2) / slope, slope


def code_choice(points, target, top):
    """(code, 1/f^2 a code): the search's choice, fit_code's code rounded and held inside 0..top."""
    exact, slope = fit_code(points, target)
    return int(min(top, max(0, round(exact)))), slope


def tib_figures(points, target):
    """(preset, signed tib step in Hz a code) from the two tib runs' (code, frequency): the preset is
    the fractional code at target (fit_code), the step the frequency's change a code between them."""
    exact, _ = fit_code(points, target)
    (t0, fa), (t1, fb_) = points
    return exact, (fb_ - fa) / (t1 - t0)


def step_from_slope(slope, target):
    """A bank's step in Hz a code at target from fit_code's 1/f^2 a code: d(1/f^2) = -2 f^-3 df."""
    return abs(slope / (-2 * target ** -3))


def pool_map(function, jobs):
    with concurrent.futures.ThreadPoolExecutor(PARALLEL) as pool:
        return list(pool.map(lambda job: function(*job), jobs))


def speed_run(name, files):
    """One 5 ns run at mid codes (pvt 32, acq 32, tib 32, tfb 3) on files: (timepoints, seconds, wave)."""
    body = [*common(files), *code_sources(32, 32, 32)]
    deck = [f"* BONIQ loop bench, 5 ns speed run at mid codes: {name}", *body, *dc_seed(name, body)]
    deck += tran(name, 5e-9, ["xtop.tp", "xtop.tn"])
    text = ngspice.run("\n".join(deck) + "\n", DIR, name)
    points = int(re.search(r"(?i)transient timepoints\s*=\s*(\d+)", text)[1])
    seconds = float(re.search(r"(?i)transient analysis time\s*=\s*([\d.]+)", text)[1])
    return points, seconds, ngspice.read_raw(DIR / f"{name}.raw")


def measure_speed():
    """R6 and R15 (BONIQ_LOOP_SPEED=1): the 5 ns run at mid codes in each form the bench simulates.

    speed: the whole top as it is; grouped: as the closed loop groups it (acq in two groups, tib
    outside LIVE units round 32 in two with their drivers, tfb live); fixed: every bank in two groups
    (the tib runs); search: the search top with every bank grouped (the pvt and acq search). Prints
    each form's timepoints a second and, against the whole top, the largest difference of its
    tp - tn (on the whole top's time grid) and of its frequency over 2-5 ns.
    """
    mid = (32, 32)
    forms = [("speed", "speed_5ns", spice_files()),
             ("speed_grouped", "speed_grouped", spice_files(grouped_banks("speed_grouped", mid, live_window(32), (0, 8)),
                                                            closed_top("speed_grouped"))),
             ("speed_fixed", "speed_fixed", spice_files(grouped_banks("speed_fixed", mid, mid, (FIXED_TFB, FIXED_TFB)))),
             ("speed_search", "speed_search", spice_files(grouped_banks("speed_search", mid, mid, (FIXED_TFB, FIXED_TFB)),
                                                          search_top("speed_search")))]
    runs = pool_map(speed_run, [(name, files) for _, name, files in forms])
    t0, v0 = runs[0][2]["time"], runs[0][2]["v(xtop.tp)"] - runs[0][2]["v(xtop.tn)"]
    f0 = frequency(runs[0][2], 2e-9, 5e-9)[0]
    for (figure, name, _), (points, seconds, wave) in zip(forms, runs):
        print(f"{figure}_timepoints = {points}")
        print(f"{figure}_seconds = {seconds:.1f}")
        print(f"{figure}_tp_per_s = {points / seconds:.1f}")
        if figure == "speed":
            continue
        t, v = wave["time"], wave["v(xtop.tp)"] - wave["v(xtop.tn)"]
        same = len(t) == len(t0) and bool(np.all(t == t0))
        print(f"{figure}_dv_max_uv = {float(np.max(abs(np.interp(t0, t, v) - v0))) * 1e6:.4g}")
        print(f"{figure}_df_khz = {(frequency(wave, 2e-9, 5e-9)[0] - f0) / 1e3:.4g}")
        print(f"note {name}: {'the same time grid as' if same else 'another time grid than'} the whole top's "
              f"({len(t)} against {len(t0)} points){'' if same else ': the difference includes linear interpolation'}")


def main():
    if os.environ.get("BONIQ_LOOP_SPEED"):
        return measure_speed()
    if os.environ.get("BONIQ_LOOP_REJUDGE"):
        return rejudge()
    target = N_DIV * F_REF
    stop_open = 9e-9
    window = (4e-9, stop_open)
    print(f"note: corner {os.environ.get('SIGNOFF_CORNER')}, target {target / 1e9:.4f} GHz, max step {TMAX * 1e12:.2f} ps", flush=True)

    def search(trial, bank, top):
        """Two open-loop runs that differ in one bank's code: (the code at the target, 1/f^2 a code)."""
        waves = pool_map(lambda p, a, t: open_loop(f"open_p{p}_a{a}_t{t}", p, a, t, stop_open, search=True, own=True),
                         trial)
        found = [(code[bank], frequency(w, *window)[0]) for code, w in zip(trial, waves)]
        for code, (_, f) in zip(trial, found):
            print(f"note open loop pvt {code[0]} acq {code[1]} tib {code[2]}: {f / 1e9:.5f} GHz", flush=True)
        return code_choice(found, target, top)

    # 1. pvt: two codes, with acq and tib at mid code; 2. acq: two codes at that pvt (both on the search top)
    pvt, _ = search([(24, 32, 32), (40, 32, 32)], 0, 63)
    acq, acq_slope = search([(pvt, 16, 32), (pvt, 48, 32)], 1, 64)

    # 3. tib: two codes at those pvt and acq, run past div8's release to see where fb lands (the whole top)
    stop_rel = T_REL + 2.5 * T_REF
    # tib around the middle less the settling drift (about -3 MHz, 13 codes, after the early windows)
    trial = [(pvt, acq, 10), (pvt, acq, 34)]
    waves = pool_map(lambda p, a, t: open_loop(f"open_p{p}_a{a}_t{t}", p, a, t, stop_rel, own=True), trial)
    found, landing = [], []
    for code, wave in zip(trial, waves):
        f, amplitude = frequency(wave, T_REL - 12e-9, T_REL + 2 * T_REF)
        found.append((code[2], f))
        errors = phase_errors(wave, T_REL + T_REF / 2)
        if len(errors) < 2:
            raise RuntimeError(f"open loop tib {code[2]}: fb did not follow div8's release ({len(errors)} edges)")
        landing.append(errors[0, 1])
        print(f"note open loop pvt {pvt} acq {acq} tib {code[2]}: {f / 1e9:.5f} GHz, {amplitude * 1e3:.0f} mV a side, "
              f"first fb edge {errors[0, 1] * 1e12:+.1f} ps from ref", flush=True)
    # the trim loop's share of the power (the closed loop leaves it out): its own sources in the tib
    # runs on the whole top, over the two reference periods after div8's release; the larger of the two
    # runs (their codes differ only in tib's varactor bits). The whole top's own power there is a note.
    trim = max(trim_power(wave, T_REL + T_REF / 2, stop_rel) for wave in waves)
    whole = max(supply_power(wave, T_REL + T_REF / 2, stop_rel) for wave in waves)
    print(f"trim_loop_mw = {trim * 1e3:.3f}")
    print(f"note: the tib runs (whole top, every block in, amp {AMP[pvt]}) draw {whole * 1e3:.3f} mW after div8's release, "
          f"the trim loop {trim * 1e3:.3f} mW of it", flush=True)
    tib_exact, step_hz = tib_figures(found, target)
    (t0, _), (t1, _) = found
    step_khz = step_hz / 1e3
    print(f"open_tib_step_khz = {abs(step_khz):.2f}")
    print(f"open_acq_step_mhz = {step_from_slope(acq_slope, target) / 1e6:.3f}")
    print(f"pvt_code = {pvt}")
    print(f"acq_code = {acq}")
    print(f"tib_preset = {tib_exact:.3f}")
    if not 4 <= tib_exact <= 60:
        raise RuntimeError(f"the tib preset {tib_exact:.2f} lies outside 4..60: the acq step or the fit is wrong")
    # Where fb would land at the preset, linear in tib between the two runs: a note beside the closed
    # loop's own landing_ps only. It is no prediction where div8's release latency steps by part of
    # a ck period between the runs' DCO phases (ff_cold: +13.5 and -207.7 ps at eef3632), and
    # shifting the whole reference to meet it moved the release against the DCO too (ss_hot: fb
    # landed at +249.3 ps against the +196.1 ps aimed at; design failures, the whole transistor loop).
    guess = landing[0] + (landing[1] - landing[0]) * (tib_exact - t0) / (t1 - t0)
    print(f"note: the two tib runs put fb {guess * 1e12:+.1f} ps from ref at the preset (interpolated)", flush=True)

    # 4. closed loop, its reference set to the released fb inside the run
    if HALFSTEP:
        w = 2 * math.pi * target
        moved = target * ((w * 2 * TMAX) ** 2 - (w * TMAX) ** 2) / 12
        print(f"halfstep_predicted_mhz = {moved / 1e6:.4f}")
        # the same codes (these) at both steps, on the search top: the tank's own move
        code = (pvt, acq, int(round(tib_exact)))
        waves = pool_map(lambda step: open_loop(f"open_p{code[0]}_a{code[1]}_t{code[2]}_h{step * 1e15:.0f}fs",
                                                *code, stop_open, search=True, step=step, own=True), [(TMAX,), (2 * TMAX,)])
        (f_half, _), (f_full, _) = (frequency(wave, *window) for wave in waves)
        print(f"halfstep_same_codes_mhz = {(f_half - f_full) / 1e6:.4f}")
        print(f"halfstep_same_codes_err_tib_steps = {((f_half - f_full) - moved) / (abs(step_khz) * 1e3):.3f}")
        print(f"note: R6's half-step rerun (max step {TMAX * 1e12:.3f} ps): the tank at the same codes runs "
              f"{moved / 1e6:.3f} MHz faster than at {2 * TMAX * 1e12:.2f} ps, so the codes found here lie that much "
              "lower in frequency, counted in the pinned step's acq and tib steps; no closed loop", flush=True)
        return
    # the settling runs, beside the closed loop (each one core): div8's release window at this corner,
    # then one run from each end of it, with the tib runs' step, preset and fb edge
    fb_edge = settle.edge_2080(waves[0]["time"], waves[0]["v(xtop.fb)"], VDD, T_REL + T_REF / 2)
    side = concurrent.futures.ThreadPoolExecutor(1)
    settling = side.submit(settling_runs, step_khz * 1e3, tib_exact, fb_edge)
    closed(pvt, acq, tib_exact, step_khz * 1e3, trim, settling)
    side.shutdown()


def settling_runs(tib_step_hz, tib_preset, fb_edge_s):
    """div8's release window at this corner (sampler.window: the sampler bench's land and release runs,
    imported), then the settling run from each end of it, two at a time: ((lo, hi) in ps, [figures of
    the run from lo, of the run from hi]) (settle.settling_run)."""
    import sampler  # noqa: E402  (div8's release window, measured as the sampler bench measures it)
    lo, hi = (x * 1e12 for x in sampler.window(ngspice.REF_SLOW))

    def one(tag, landing):
        got = settle.settling_run(DIR / f"settle_{tag}", header=HEADER, netlist=NETLIST, vdd=VDD, f_ref=F_REF,
                                  tib_step_hz=tib_step_hz, tib_preset=tib_preset, fb_edge_s=fb_edge_s,
                                  landings_ps=(landing,), cycles=SETTLE_CAP)
        return next(iter(got.values()))
    with concurrent.futures.ThreadPoolExecutor(PARALLEL) as pool:
        runs = list(pool.map(one, ("lo", "hi"), (lo, hi)))
    return (lo, hi), runs


def compile_logic(tib_exact):
    preset = int(math.floor(tib_exact))
    frac = int(round((tib_exact - preset) * 65536)) % 65536
    vvp = DIR / "boniq_cosim.vvp"
    rtl = [ROOT / "rtl" / name for name in ("pi_filter.sv", "mash111.sv", "boniq_cosim.sv")]
    command = ["iverilog", "-g2012", "-o", str(vvp), f"-Pboniq_cosim.TIB_PRESET={preset}",
               f"-Pboniq_cosim.FRAC_PRESET={frac}", "-s", "boniq_cosim", *map(str, rtl)]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode:
        raise RuntimeError(f"iverilog failed: {done.stderr.strip()[:400]}")
    return vvp.name, preset, frac


def stress_nodes(files):
    """The thin-oxide devices and HBTs of the top as simulated (the cells and files, grouped or not),
    with their terminal nodes (ngspice names). A grouped instance is one path: its units are identical
    and see identical voltages, so its stress is theirs."""
    texts = [pathlib.Path(NETLIST).read_text()] + [pathlib.Path(path).read_text() for path in files]
    subckts = ngspice.subcircuits("\n".join(texts))
    ports = top_line().lower().split()[1:-1]
    found = list(ngspice.devices(subckts, "xtop", ports, "boniq"))
    thin = [(path, nodes[:4]) for kind, path, nodes in found if kind in ngspice.THIN]
    hbts = [(path, nodes[:3]) for kind, path, nodes in found if kind in ngspice.HBT]
    return thin, hbts


def closed(pvt, acq, tib_exact, tib_step_hz, trim_w, settling=None):
    """The closed loop: one run, its reference set once to where the released fb lands
    (aligned_reference), BEFORE reference cycles in lock, the +10 ps reference step, AFTER cycles;
    judged by loopjudge (judge). tib_step_hz: the tib runs' signed step (Hz a code); trim_w: the trim
    loop's power from the tib runs (W)."""
    vvp, preset, frac = compile_logic(tib_exact)
    stop = T_REL + (CYCLES + 1) * T_REF + T_REF / 2
    # acq is held by DC sources (two groups); tib keeps LIVE units with their own bits and drivers round
    # the preset, the units below and above as one group each on its first unit's bit. The logic still
    # drives all 64 bits; the bits outside the window are connected to no unit, saved, and checked to
    # have stayed equal to their group's bit at its level (check_window). tfb dithers: all 8 units live.
    live = live_window(preset)
    files = spice_files(grouped_banks("closed", (acq, acq), live, (0, 8)), closed_top("closed"))
    thin, hbts = stress_nodes(files)
    nodes = {node for _, terminals in thin + hbts for node in terminals if node not in ("0", "gnd")}
    saves = sorted(nodes | {"ref", "ref_src", "xtop.fb", "xtop.tp", "xtop.tn", "clk_log", "bb1", "bb0", "rst_n"}
                   | {f"t{k}" for k in range(64)} | {f"f{k}" for k in range(8)})
    reference, align = aligned_reference()
    amp = AMP[pvt]
    seed = dc_seed("closed", [*common(files, reference, amp=amp), *code_sources(pvt, acq, preset, FIXED_TFB)])
    deck = [f"* BONIQ loop bench, closed loop: pvt {pvt} acq {acq} amp {amp} tib preset {preset} + {frac}/65536, "
            f"tib units {live[0]}..{live[1] - 1} live", *common(files, reference, amp=amp), *code_sources(pvt, acq), *seed]
    t_bits = " ".join(f"t{k}_d" for k in reversed(range(64)))
    f_bits = " ".join(f"f{k}_d" for k in reversed(range(8)))
    deck += [
        "* the logic: pi_filter and mash111 (the RTL) through d_cosim, in_i = {clk_log rst_n bb1 bb0 cnt_mode s3 s2 s1 s0}",
        "Vcnt cnt_mode 0 0",
        ".model toD adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)",
        ".model toA dac_bridge(out_low=0 out_high={vdd} out_undef=0 t_rise=20p t_fall=20p)",
        "Ain [clk_log rst_n bb1 bb0 cnt_mode s3 s2 s1 s0] [clk_log_d rst_n_d bb1_d bb0_d cnt_mode_d s3_d s2_d s1_d s0_d] toD",
        f".model logic d_cosim simulation=\"ivlng\" sim_args=[\"./{vvp}\"] delay=10p",
        f"Alogic [clk_log_d rst_n_d bb1_d bb0_d cnt_mode_d s3_d s2_d s1_d s0_d] [{t_bits} {f_bits}] logic",
        f"Aout [{' '.join(f't{k}_d' for k in range(64))} {' '.join(f'f{k}_d' for k in range(8))}] "
        f"[{' '.join(f't{k}' for k in range(64))} {' '.join(f'f{k}' for k in range(8))}] toA",
    ]
    deck += tran("closed", stop, saves, align)
    # what the judge needs besides the waveforms, for BONIQ_LOOP_REJUDGE (a judge-only rerun on this folder)
    (DIR / "closed.json").write_text(json.dumps({"files": [str(path) for path in files], "live": list(live),
                                                 "tib_exact": tib_exact, "tib_step_hz": tib_step_hz, "trim_w": trim_w}))
    text = ngspice.run("\n".join(deck) + "\n", DIR, "closed")
    speed("closed", text)
    wave = ngspice.read_raw(DIR / "closed.raw")
    judge(wave, thin, hbts, live, tib_exact, tib_step_hz, trim_w, settling)


def rejudge():
    """BONIQ_LOOP_REJUDGE=1: the judge alone on this run folder's closed.raw and closed.json (a
    development rerun after a change of the judge or the model's step; no simulation of the loop)."""
    saved = json.loads((DIR / "closed.json").read_text())
    thin, hbts = stress_nodes(saved["files"])
    judge(ngspice.read_raw(DIR / "closed.raw"), thin, hbts, tuple(saved["live"]), saved["tib_exact"],
          saved["tib_step_hz"], saved["trim_w"])


def check_window(wave, live):
    """Fails unless the tib code stayed inside its live window and each bit outside it equalled its
    group's bit (the one its units hang on) to 1 uV at every point of the run: only then do the grouped
    units stand for their bits. The bridges start every bit at 0 and the logic's reset raises bits
    0..preset-1 together within the first 25 ps (measured at tt), so the bits below the window are
    held at 1 from the point at which t0 first rises; they equal t0 before it too. A bit that was not
    saved fails the check, and so does a t0 that never rises."""
    lo, hi = live
    t = wave["time"]
    missing = [k for k in range(64) if f"v(t{k})" not in wave]
    if missing:
        raise RuntimeError(f"the tib window check cannot run: t{missing[0]} and {len(missing) - 1} more were not saved")
    start = 0
    if lo:
        up = np.nonzero(wave["v(t0)"] > VDD / 2)[0]
        if not len(up):
            raise RuntimeError("the tib window check cannot run: t0 never rose, the logic did not load its preset")
        start = up[0]
    left = []
    for k in [*range(lo), *range(hi, 64)]:
        v, first = wave[f"v(t{k})"], wave[f"v(t{0 if k < lo else hi})"]
        moved = (v <= VDD / 2) if k < lo else (v >= VDD / 2)
        moved[:start] = False
        moved |= abs(v - first) > 1e-6
        if np.any(moved):
            left.append((k, float(t[np.argmax(moved)])))
    if left:
        k, when = min(left, key=lambda item: item[1])
        raise RuntimeError(f"the tib code left its live window {lo}..{hi} (units {lo}..{hi - 1} live): bit t{k} "
                           f"moved at {when * 1e9:.3f} ns, {len(left)} bits in all; the grouped tib units no longer "
                           "stand for their bits, so this run gives no figure")
    print(f"note: tib stayed inside its live window {lo}..{hi} from {t[start] * 1e12:.0f} ps to the end of the run")


def release_landing(fb, ref):
    """fb's first rising edge after T_REL + T_REF / 2 less the one ref edge at the pin between then and
    a period later (s; negative: fb early), from the edge times of each: where the released fb landed
    before the aligned edges (aligned_reference). No fb edge, or not exactly one ref edge, raises."""
    fb = np.asarray(fb)[np.asarray(fb) > T_REL + T_REF / 2]
    ref = np.asarray(ref)
    pre = ref[(ref > T_REL + T_REF / 2) & (ref < T_REL + 3 * T_REF / 2)]
    if not len(fb) or len(pre) != 1:
        raise RuntimeError("the closed loop's reference edge after the release, or fb's first edge after it, is missing")
    return float(fb[0] - pre[0])


def meas_value(log, name):
    """The value of a control block's `meas` named name in an ngspice log ("name = value ..."): a meas
    that failed, printed no line, or printed twice or garbled raises (ngspice.log_number)."""
    return ngspice.log_number(log, rf"^{re.escape(name)}\s*=\s*(\S+)", f"the closed loop's meas {name}")


ALIGN_TOL = 0.1e-12     # the control block's meas and the saved waves interpolate the same timepoints


def check_alignment(t, ref_src, ref, fb, log):
    """The closed loop's reference set onto fb (aligned_reference) as its control block meant: its meas
    fb_first and ref_delay read from the log must equal fb's first rise after T_REL + T_REF / 2 and the
    reference driver's delay on the releasing edge (the source's and the pin's rise number of the edge
    at T_REL) in the saved waves, and the source's first aligned rise must cross vdd/2 at fb_first -
    ref_delay + T_REF (the ramp started at t1ns, a period after it). Returns (fb_first, ref_delay,
    the first aligned source rise less its aim), in s; a difference over ALIGN_TOL raises."""
    half = VDD / 2
    fb_first, ref_delay = meas_value(log, "fb_first"), meas_value(log, "ref_delay")
    release_rise = int(round((T_REL - 2e-9) / T_REF)) + 1
    fb_rises = ngspice.crossings(t, fb, half)
    fb_rises = fb_rises[fb_rises > T_REL + T_REF / 2]
    src_rises, pin_rises = ngspice.crossings(t, ref_src, half), ngspice.crossings(t, ref, half)
    if not len(fb_rises) or len(src_rises) < release_rise or len(pin_rises) < release_rise:
        raise RuntimeError("the alignment check: fb's first edge or the releasing reference edge is not in the waves")
    for what, logged, seen in (("fb_first", fb_first, fb_rises[0]),
                               ("ref_delay", ref_delay, pin_rises[release_rise - 1] - src_rises[release_rise - 1])):
        if not abs(logged - seen) <= ALIGN_TOL:
            raise RuntimeError(f"the closed loop's meas {what} = {logged * 1e12:.3f} ps, the waves give "
                               f"{seen * 1e12:.3f} ps: the reference was not aligned as meant")
    aim = fb_first - ref_delay + T_REF
    aligned = src_rises[src_rises > fb_first + T_REF / 2]
    if not len(aligned) or not abs(aligned[0] - aim) <= ALIGN_TOL:
        got = f"{(aligned[0] - aim) * 1e12:+.3f} ps from" if len(aligned) else "no edge near"
        raise RuntimeError(f"the reference's first aligned edge at its source lies {got} fb_first - ref_delay + "
                           "T_REF: the control block did not set it")
    return fb_first, ref_delay, float(aligned[0] - aim)


def power_window(edges, recovered_cycle):
    """(start, stop) of the power's window: the ref edges from the one where the error came back
    (BEFORE + recovered_cycle; the first after the step when it never did) to the last of the CYCLES."""
    first = BEFORE + max(recovered_cycle, 0)
    last = min(len(edges), CYCLES) - 1
    if not first < last:
        raise RuntimeError(f"the power window: edge {first} to edge {last} of {len(edges)}")
    return edges[first], edges[last]


def stress_figures(wave, thin, hbts, trace):
    """The closed loop's device figures over its run: (thin-oxide stress's largest, on which device),
    (largest forward Vbc, on which HBT), least Vce where trace is true, largest Vce, in V. No device,
    or a NaN on any terminal, raises: a NaN is never taken as no stress."""
    if not thin or not hbts:
        raise RuntimeError(f"{len(thin)} thin-oxide devices and {len(hbts)} HBTs: the stress figures cannot be formed")
    vmax, where = -math.inf, ""
    for path, terminals in thin:
        stress = ngspice.terminal_stress(wave, terminals)[0]     # a NaN terminal raises ValueError there
        peak = float(stress.max())
        if peak > vmax:
            vmax, where = peak, path
    t = wave["time"]
    vbc, vce_min, vce_max, at = -math.inf, math.inf, -math.inf, ""
    for path, (c, b, e) in hbts:
        vc, vb, ve = (wave[f"v({node})"] if node not in ("0", "gnd") else np.zeros_like(t) for node in (c, b, e))
        if not (np.all(np.isfinite(vc)) and np.all(np.isfinite(vb)) and np.all(np.isfinite(ve))):
            raise RuntimeError(f"{path}: its terminal voltages hold a NaN")
        if float(np.max(vb - vc)) > vbc:
            vbc, at = float(np.max(vb - vc)), path
        vce_min = min(vce_min, float(np.min((vc - ve)[trace])))
        vce_max = max(vce_max, float(np.max(vc - ve)))
    return (vmax, where), (vbc, at), vce_min, vce_max


def tib_code(wave, half):
    """tib's code at each timepoint: how many of its 64 bits t0..t63 stand above half. A bit not saved
    (KeyError) or a NaN on one raises (a NaN bit would count as low)."""
    bits = [wave[f"v(t{k})"] for k in range(64)]
    if not all(np.all(np.isfinite(bit)) for bit in bits):
        raise RuntimeError("a tib bit holds a NaN")
    return sum((bit > half).astype(int) for bit in bits)


def tib_at(t, codes, when):
    """tib once a clk_log: the code 1 ns after every other decision time of when (bb1's and bb0's
    decisions come two a clk_log edge; the bits have settled 1 ns after it), rounded."""
    return np.interp(np.asarray(when)[::2] + 1e-9, t, codes).round().astype(int)


def judge(wave, thin, hbts, live, tib_exact, tib_step_hz, trim_w, settling=None):
    t = wave["time"]
    check_window(wave, live)
    # where the released fb landed against the reference edge at the pin after div8's release, before
    # the aligned edges (aligned_reference): the lock run's figures start there
    half = VDD / 2
    fb = ngspice.crossings(t, wave["v(xtop.fb)"], half)
    ref = ngspice.crossings(t, wave["v(ref)"], half)
    landing = release_landing(fb, ref)
    fb = fb[fb > T_REL + T_REF / 2]
    print(f"landing_ps = {landing * 1e12:.2f}")
    print(f"note: fb landed {landing * 1e12:+.2f} ps from the reference edge after div8's release; "
          "the reference's later edges were set to it", flush=True)
    fb_first, ref_delay, aligned = check_alignment(t, wave["v(ref_src)"], wave["v(ref)"], wave["v(xtop.fb)"],
                                                   (DIR / "closed.log").read_text(errors="replace"))
    print(f"note: the control block's meas gave fb_first {fb_first * 1e9:.6f} ns and the reference driver's delay "
          f"{ref_delay * 1e12:.2f} ps, as the waves give them; the source's first aligned edge lies "
          f"{aligned * 1e15:+.1f} fs from their aim", flush=True)
    unsaved = [path for path, terminals in thin + hbts
               if any(f"v({node})" not in wave for node in terminals if node not in ("0", "gnd"))]
    if unsaved:
        raise RuntimeError(f"{unsaved[0]} and {len(unsaved) - 1} more devices: a terminal was not saved")
    print(f"note: every terminal of the {len(thin)} thin-oxide devices and {len(hbts)} HBTs as simulated was saved")

    # every ref edge at the pin from the first aligned one to the end, with fb beside it or NaN
    start = fb[0] + T_REF / 2
    edges = ref[ref > start]
    err_ps = loopjudge.pair_errors(edges, fb, T_REF) * 1e12
    if len(edges) <= BEFORE:
        raise RuntimeError(f"only {len(edges)} ref edges after the landing: the step was never reached")
    stepped = edges[BEFORE]                      # the first ref edge after the +10 ps step
    when, values = loopjudge.decisions(t, wave["v(clk_log)"], wave["v(bb1)"], wave["v(bb0)"], half)
    after = when > stepped
    codes = tib_code(wave, half)
    # tib once a clk_log, 1 ns after its edge (the bits have settled); its moves after the step
    tib_after = tib_at(t, codes, when[after])
    rises, falls = loopjudge.code_moves(tib_after)
    dco = ngspice.crossings(t, wave["v(xtop.tp)"] - wave["v(xtop.tn)"], 0.0)
    count_errs = loopjudge.count_errors(dco, fb, N_DIV)
    locked, reasons, figures = loopjudge.verdict(err_ps, values[after], rises, falls, count_errs, step_ps=STEP_PS)
    for name in ("lock_point_ps", "start_err_max_ps", "step_seen_ps", "recovered_cycle", "held_cycles",
                 "held_dev_max_ps", "held_err_max_ps", "held_drift_ps"):
        if name in figures:
            print(f"{name} = {figures[name]:.2f}" if isinstance(figures[name], float) else f"{name} = {figures[name]}")
    print(f"ref_edges = {len(edges)}")
    print(f"fb_missing = {int(np.sum(~np.isfinite(err_ps)))}")
    print(f"decisions_early = {int(np.sum(values[after] == 1))}")
    print(f"decisions_late = {int(np.sum(values[after] == -1))}")
    print(f"tib_rises = {rises}")
    print(f"tib_falls = {falls}")
    print(f"count_errors = {count_errs}")
    for reason in reasons:
        print(f"note: not locked: {reason}")
    print(f"step_locked = {locked}")
    # the settling runs (beside this one): locked only when both settled as well
    if settling is None:        # BONIQ_LOOP_REJUDGE only: main() always starts them
        print("note: a judge-only rerun has no settling runs: locked is the step run's verdict alone")
        print(f"locked = {locked}")
    else:
        (lo, hi), runs = settling.result()
        print(f"release_lo_ps = {lo:.1f}")
        print(f"release_hi_ps = {hi:.1f}")
        for tag, got in zip(("lo", "hi"), runs):
            for key in ("settled", "settle_cycles", "lock_point_ps", "landing_ps", "cycles"):
                print(f"settle_{tag}_{key} = {got[key]:.4g}")
            if not got["settled"]:
                print(f"note: not locked: the settling run from {got['landing_ps']:+.1f} ps did not settle: {got['why']}")
            locked = int(locked and got["settled"])
        print(f"note: the settling runs' lock points {runs[0]['lock_point_ps']:+.2f} and {runs[1]['lock_point_ps']:+.2f} ps "
              f"(behavioural fb of the tib runs' edge) against {figures.get('lock_point_ps', float('nan')):+.2f} ps on "
              "the whole transistor deck")
        print(f"locked = {locked}")
    print(f"tib_min = {int(codes[t > start].min())}")
    print(f"tib_max = {int(codes[t > start].max())}")
    np.savetxt(DIR / "phase_error.csv", np.column_stack([edges * 1e9, err_ps]),
               delimiter=",", header="ref_edge_ns,fb_minus_ref_ps", comments="")
    trace = t > start - T_REF / 2
    np.savetxt(DIR / "tib_code.csv", np.column_stack([t[trace][::200] * 1e9, codes[trace][::200]]),
               delimiter=",", header="time_ns,tib", comments="")

    # power: the locked closed loop over the cycles it held (or, unlocked, every cycle after the step),
    # both supplies, amp at the logic's code, plus the trim loop from the tib runs; the logic runs in
    # d_cosim and is not counted (pending: its share comes from the flow)
    window = power_window(edges, figures.get("recovered_cycle", 0))
    loop_w = supply_power(wave, *window)
    print(f"closed_loop_mw = {loop_w * 1e3:.3f}")
    print(f"power_mw = {(loop_w + trim_w) * 1e3:.3f}")
    print(f"note: power_mw is the closed loop over {window[0] * 1e9:.1f}-{window[1] * 1e9:.1f} ns ({loop_w * 1e3:.3f} mW, "
          f"both supplies, the reference driver on its own supply) plus the trim loop ({trim_w * 1e3:.3f} mW, tib runs); "
          "the logic (d_cosim) is not in it")

    # the recovery slope on transistors and in the model, the same step at this corner's figures
    slope_t, fitted_t = loopjudge.recovery_slope(err_ps[:CYCLES], BEFORE)
    import model_step  # noqa: E402  (the model's step, fitted to this run's tib step and preset)
    model_ps = model_step.step_response(DIR, f_ref=F_REF, tib_step_hz=tib_step_hz, tib_preset=tib_exact,
                                        offset_ps=figures.get("lock_point_ps", 0.0), hyst_ps=0.0,
                                        before=BEFORE, after=AFTER, step_ps=STEP * 1e12)
    slope_m, fitted_m = loopjudge.recovery_slope(model_ps, BEFORE)
    np.savetxt(DIR / "model_step.csv", np.column_stack([np.arange(len(model_ps)), model_ps]),
               delimiter=",", header="ref_edge,fb_minus_ref_ps", comments="")
    print(f"slope_ps_per_cycle = {slope_t:.4f}")
    print(f"model_slope_ps_per_cycle = {slope_m:.4f}")
    print(f"slope_err_pct = {loopjudge.slope_error_pct(slope_m, slope_t):.2f}")
    print(f"note: recovery slopes fitted over {fitted_t} edges after the step on transistors and {fitted_m} in the "
          "model (loopjudge.recovery_slope: from the step back to the lock point)")

    (vmax, where), (vbc, at), vce_min, vce_max = stress_figures(wave, thin, hbts, trace)
    print(f"thin_ox_vmax_v = {vmax:.4f}")
    print(f"note: the largest thin-oxide stress is on {where}")
    print(f"hbt_vbc_max_v = {vbc:.4f}")
    print(f"note: the largest forward Vbc is on {at}")
    print(f"hbt_vce_min_v = {vce_min:.4f}")
    print(f"hbt_vce_max_v = {vce_max:.4f}")


if __name__ == "__main__":
    ngspice.bench_main("loop", main)
