#!/usr/bin/env python3
"""Bench `model`: the phase-domain model of BONIQ's loop, fitted at one corner (a signoff command bench).

At the corner that $SIGNOFF_HEADER gives, on the cells of $SIGNOFF_NETLIST, in one run:
 1. measures what the model needs, in this order (each a short transistor run at the pinned step):
    - each bank's gain and the tib step on the search top (the loop bench's open-loop runs, every
      bank grouped): pvt 24 and 40, then acq 16 and 48, tib 8, and tfb TFB_HI on its own bank
      (spice/tfb_bank.sp, against tfb 3 in the tib 32 run) at the pvt found; 1/f^2 is linear in each
      code (a unit adds its capacitance), so four slopes and a constant fit the DCO;
    - the sampler (div8, bbpd, retime on an ideal 2 GHz clock, the sampler bench's deck): fb swept
      through ref in 2.5 ps steps a reference cycle, up and down side by side: offset and the
      hysteresis that the model's kick term carries; beside it, div8's release window (the sampler
      bench's land and release runs, imported: release_window), where the lock runs land fb;
    - the dividers (div2, cml2cmos, div8 from ideal 4 GHz phases): the delay from a rising
      crossing of the I phase to fb's rising edge;
    - the transistor loop's speed: 1 ns of the whole top at mid codes;
    - the DCO's phase noise, always (the bench fails where it is not measured): its impulse
      sensitivity from 24 differential charge kicks in one transient of the search top (against
      the same run without kicks), and the differential noise current into the tank held at 8
      bias points of the cycle (.noise at 8 GHz, quasi-static); L(df) = <h^2 S_i> / (2 (2 pi df)^2);
    - the tank's reference-rate disturbance (design review R22, tank_disturbance): two runs of the
      closed loop's top at the 250 MHz codes, one with a tfb bit toggled and then the reference
      clocking bbpd and retime (its edges set onto fb), one with neither; the tank's lag between
      them gives the bit's steps beyond its intended step and the reference's waveform over a
      clk_log period (benches/disturb.py), which the model's DCO then carries (model/loop.sp, advd);
    - the sampler's, the dividers' and qdiv's jitter (section 1c): one transient of dco_buf, qdiv,
      the detectors, div2, cml2cmos, div8, bbpd and retime on the tank's own voltages from the ISF
      reference run, ref through the chip's reference driver; at each crossing of an edge's path,
      .noise at that instant's bias point gives the node's own noise over its own bandwidth, and
      sigma_t = v_n / slew (benches/edge_noise.py), the nodes in power;
    and prints as a note what it does not measure yet (the StrongARM's input-referred noise during
    its regeneration, the DCO's flicker upconversion);
 2. fits model/dco.va's LC product to the banks, and sizes each noise source (below);
 3. runs the phase-domain loop (model/loop.sp: model/dco.va compiled by openvaf, model/sampler.sp,
    model/dividers.sp, and the logic through d_cosim) at 243.75, 250 and 256.25 MHz, each reference
    from the codes the fit gives for 32 times it, from the integral preset in bang-bang:
    a run with no noise source (bang-bang quantization and the tfb dither: the loop's own), and at
    250 MHz one run with each noise source alone; one run with every source at each reference;
    the quiet run and each source's run again at 250 MHz without the sampler's hysteresis; a
    reference stop and return at 250 MHz; and the lock runs (below);
 4. prints, as "name = value" lines that signoff reads as model.NAME:
    jitter_ps (10 kHz-100 MHz at the 4 GHz phases, every source, the worst reference, from the
    runs with every source: one Hann-windowed record of T_RECORD_ALL = 100 us, whose first bin is
    10 kHz; printed only when the record reaches down to 10 kHz, otherwise as jitter_from_record_ps
    over what it covers), the lowest frequency integrated (jitter_f_lo_khz) and the band's 10-100 kHz
    part on its own (jitter_low_part_ps), each source's share (jitter_SOURCE_ps: the run with that
    source alone, 10 us from 100 kHz, less the quiet run in power; their 10-100 kHz part is bounded
    by jitter_low_part_ps, printed beside them; the tfb dither from the dither equation on the
    measured step, model/dither_budget.py, 10 kHz-100 MHz; qdiv over the 100 us record),
    the -150 dBc/Hz reference floor's jitter beside it (ref_floor_ps; the row's reference is ideal),
    spur_dbc (the largest tone at the 4 GHz phases over the three references, from the quiet runs
    with the tank's disturbance, with the reference, the 125 MHz bank-switching and dither tones,
    the largest other and the disturbance's own largest tone printed on their own; the disturbance's
    parts as kick_*, drv_* and dist_floor_fs, its runs' CPU as dist_cpu_min),
    the reference stop and return, lock_us (and each reference's worst, lock_us_REF), the model's
    simulated microseconds per CPU second and the transistor loop's, and the bench's CPU minutes
    (lock_cpu_min for the lock runs, model_cpu_min for all).
lock_us comes from the lock runs (model/lock.sp): the product logic, rtl/boniq_ctrl.sv unchanged,
through the wrapper model/ctrl_cosim.sv (LOCK_LOGIC below), with div8's hold and release
(model/div8.sp: each release lands fb in the measured window, release_lo_ps..release_hi_ps, where
the DCO/4 phase puts it), from enable with every code at its reset value: at LOCK_REFS, 49
references 0.26 MHz apart from 243.75 to 256.25 MHz (8.3 MHz of DCO, a quarter of a pvt step or
less, so that the DCO's offset from target after the pvt search takes every part of a pvt step),
LOCK_PHASES seeded start phases each (the reference's phase and the DCO's), each run stopped when
lock rises or at LOCK_STOP; lock_us is the worst of them, from en to lock. The jitter, spur and
reference-stop runs still start from the fitted integral preset in bang-bang through
rtl/boniq_cosim.sv (LOGIC: pi_filter and mash111 with a gear counter, the same filter and gains).
Noise sources (fixed seeds), each sized from this run's device noise at the corner: DCO (white
frequency noise sized from the measured L(1 MHz)), sampler (sampler_jitter_ps, one value a
decision), dividers (dividers_jitter_ps, one value an fb edge), each a trrandom in the deck; qdiv
(qdiv_jitter_ps in band, on the 4 GHz phases, outside the loop: a numpy Gaussian each 1 ns, added by
the bench to the DCO's time on the record). The DCO's source is 1/f^2 in phase down to the record's
first bin; its flicker upconversion (1/f^3) is not in the model.
It exits non-zero when a simulation fails or a printed figure cannot be formed.
"""

import concurrent.futures
import functools
import math
import os
import pathlib
import re
import resource
import shutil
import subprocess
import sys
import time

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).parent))
import ngspice  # noqa: E402
import loop     # noqa: E402  (the open-loop runs, the search top, the DC seed; reads the same $SIGNOFF_*)
import sampler  # noqa: E402  (the sampler bench's deck and decision reading)
import disturb  # noqa: E402  (the tank's reference-rate disturbance from two runs, design review R22)
import edge_noise  # noqa: E402  (an edge's jitter from its node's noise and slew)

sys.path.insert(0, str(loop.ROOT / "model"))
import dither_budget  # noqa: E402

ROOT = loop.ROOT
DIR = loop.DIR
MODEL = ROOT / "model"
PARALLEL = 2                 # ngspice runs at once, each single-threaded

# The logic of the jitter, spur and reference-stop runs (model/loop.sp), from the fitted preset:
# its module, files, parameters and instance ports.
LOGIC = {
    "module": "boniq_cosim",
    "rtl": ["pi_filter.sv", "mash111.sv", "boniq_cosim.sv"],
    "params": lambda preset, frac: {"TIB_PRESET": preset, "FRAC_PRESET": frac, "GEAR_CYCLES": 64},
    # in_i = {clk_log rst_n bb1 bb0 cnt_mode s3 s2 s1 s0}: bang-bang only, div8's count path idle
    "inputs": "clk_log rst_n bb1 bb0 lowc lowc lowc lowc lowc",
    "outputs": " ".join([f"t{k}" for k in reversed(range(64))] + [f"f{k}" for k in reversed(range(8))]),
    "missing": "seq and lock_det (rtl/boniq_ctrl.sv) are not in the RTL these runs use (the lock runs have them)",
}

# The logic of the lock runs (model/lock.sp): boniq_ctrl and its parts, unchanged, in the wrapper.
LOCK_LOGIC = {
    "module": "ctrl_cosim",
    "rtl": ["seq.sv", "band_search.sv", "pi_filter.sv", "mash111.sv", "lock_det.sv", "recentre.sv",
            "trim_seq.sv", "regs.sv", "boniq_ctrl.sv"],
}
# The lock runs' references: 49 from 243.75 to 256.25 MHz, 0.26 MHz apart. The pvt search leaves the
# DCO at acq 32 anywhere within a pvt step (34-47 MHz near 8 GHz) of target, by the reference; a step
# of 8.3 MHz of DCO puts at least four references into every pvt step, so every part of it is run.
LOCK_REFS = tuple(243.75e6 + k * 12.5e6 / 48 for k in range(49))
LOCK_PHASES = 4              # seeded start phases a reference
LOCK_SEED = 100              # the start phases of run k at reference r: numpy's default_rng(LOCK_SEED + 4 r + k)
LOCK_STOP = 40e-6            # a lock run stops here if lock has not risen: a miss, its figure this time
LOCK_LIMIT_US = 20.0         # the row's limit, for the notes only (signoff judges the row)
T_EN = 30e-9                 # en rises this long after rst_n

F_REFS = (243.75e6, 250e6, 256.25e6)
N_DIV = 32
T_SETTLE = 2e-6              # from the preset: wide gear 64 clk_log (0.51 us), then narrow
T_RECORD = 10e-6             # the quiet, share and spur record after T_SETTLE (bins of 100 kHz)
T_RECORD_ALL = 100e-6        # the row's runs (every source): one record whose first bin is F_LO
F_LOW_PART = 100e3           # the band's low part, 10-100 kHz, printed on its own from the row's runs
T_STEP = 1e-9                # the model's maximum step: no carrier; the DCO integrates a constant
                             # frequency between code changes, and every event is a breakpoint
F_LO, F_HI = 10e3, 100e6     # the jitter band
F_PHASE = 4e9                # the 4 GHz phases
REF_FLOOR_DBC = -150.0       # the reference floor printed beside the row (dBc/Hz at 250 MHz)
SEEDS = {"quiet": 11, "dco": 12, "sampler": 13, "dividers": 14, "all": 15, "refstop": 16,
         "qdiv": 17}            # qdiv: numpy's default_rng(17 + the reference's index in F_REFS)
T_GAP = 0.5e-6               # the reference stop
T_AFTER = 3e-6               # run after the reference returns

SHARE_SCALE = 4              # a source's own run is at this many times its size, so its share stands
                             # above the run-to-run spread of the quiet loop; its share is scaled back


def cpu_seconds():
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def pool_map(function, jobs):
    with concurrent.futures.ThreadPoolExecutor(PARALLEL) as pool:
        return list(pool.map(lambda job: function(*job), jobs))


def tran_seconds(text, name):
    """The transient analysis time (s) that ngspice's log gives (rusage trantime); none, or a value
    that is not a number, raises."""
    return ngspice.log_number(text, r"transient analysis time\s*=\s*(\S+)",
                              f"{name}: ngspice's transient analysis time", least=0, first=True)


# ---------------------------------------------------------------------------------------------
# 1. Measurements on the transistors

def bank_run(pvt, acq, tib):
    name = f"open_p{pvt}_a{acq}_t{tib}"
    wave = loop.open_loop(name, pvt, acq, tib, 9e-9, search=True)
    f, amplitude = loop.frequency(wave, 4e-9, 9e-9)
    print(f"note open loop on the search top, pvt {pvt} acq {acq} tib {tib} tfb {loop.FIXED_TFB}: "
          f"{f / 1e9:.5f} GHz, {amplitude * 1e3:.0f} mV a side", flush=True)
    return f


TFB_HI = 8                  # the tfb run: every tfb unit on, against FIXED_TFB in the tib 32 run


def tfb_run(pvt, acq, tib, tfb):
    """The DCO's frequency with tfb at code tfb (its own bank, spice/tfb_bank.sp; every other code
    held as bank_run holds them): the open-loop run of loop.open_loop on the search top, with tfb set."""
    name = f"open_p{pvt}_a{acq}_t{tib}_f{tfb}"
    fixed = loop.grouped_banks(name, (acq, acq), (tib, tib), (tfb, tfb))
    body = [*loop.common(loop.spice_files(fixed, loop.search_top(name))), *loop.code_sources(pvt, acq, tib, tfb)]
    deck = [f"* BONIQ model bench, open loop on the search top: pvt {pvt} acq {acq} tib {tib} tfb {tfb}",
            *body, *loop.dc_seed(name, body), *loop.tran(name, 9e-9, ["xtop.tp", "xtop.tn"])]
    text = ngspice.run("\n".join(deck) + "\n", DIR, name)
    loop.speed(name, text)
    f, amplitude = loop.frequency(ngspice.read_raw(DIR / f"{name}.raw"), 4e-9, 9e-9)
    print(f"note open loop on the search top, pvt {pvt} acq {acq} tib {tib} tfb {tfb}: "
          f"{f / 1e9:.5f} GHz, {amplitude * 1e3:.0f} mV a side", flush=True)
    return f


def sampler_runs():
    """(offset_ps, hysteresis_ps, resolution_ps) from the sampler bench's own bisection of bbpd's
    decision point (benches/sampler.py, decision_points): the point after a 1 (the loop's last
    decision fb early) and after a 0. Hysteresis is the after-1 point minus the after-0 point, the
    sign the sampler model reads (kick), and the resolution is the bisection's last bracket."""
    points, _ = sampler.decision_points()
    after1, after0 = points
    return (*sampler_figures(after1, after0), 2 * sampler.BRACKET_PS / 2 ** sampler.RUNS)


def sampler_figures(after1, after0):
    """(offset, hysteresis) from bbpd's decision points after a 1 and after a 0 (ps, fb minus ref): their
    mean, and after-1 less after-0. A point that is missing or not a number raises."""
    if after1 is None or after0 is None or not (math.isfinite(after1) and math.isfinite(after0)):
        raise RuntimeError(f"the sampler's decision points after a 1 and a 0: {after1}, {after0}")
    return (after1 + after0) / 2, after1 - after0


def release_window():
    """(lo_ps, hi_ps): div8's release window at the bench's corner, from the sampler bench's own runs
    of it (benches/sampler.py: land, transistor div8, bbpd and retime with their loads, and
    release_boundary, div8 alone over the phase of its 2 GHz clock; ngspice.release_window forms the
    window from them, as the sampler bench does): fb's first rising edge after the release lands
    between lo and hi of ref (fb minus ref; negative: fb early), hi = lo + one ck period."""
    lo, hi = sampler.window(ngspice.REF_SLOW)
    print(f"note: div8's release window at this corner (the sampler bench's land and release runs, ref through "
          f"the reference driver at its slower end): {lo * 1e12:+.1f} to {hi * 1e12:+.1f} ps", flush=True)
    return lo * 1e12, hi * 1e12


def divider_run():
    """The delay (ps) from a rising crossing of ip - in to fb's rising edge: div2, cml2cmos, div8, from
    qdiv's phases at a fixed 8 GHz of DCO as qdiv drives them (the divider-chain bench's sources: qdiv's
    load as their source impedance, loaded by the port, div2 and the detectors as in the IP; ref through
    the reference driver)."""
    import divchain  # noqa: E402  (its sources and loads of the divider chain)
    name = "dividers"
    kit = ngspice.kit_cells(DIR, [ngspice.REF_BUFFER])
    body = [f"* BONIQ model bench: the divider chain's delay at a DCO of {2 * F_DIV_HALF / 1e9:.1f} GHz",
            f".include \"{loop.HEADER}\"", f".include \"{loop.NETLIST}\"", f".include \"{kit}\"",
            *divchain.deck_body(DIV_STOP, F_DIV_HALF, F_DIV_HALF)]
    seed = loop.dc_seed(name, body)
    deck = [*body, *seed, ".options method=trap", ".save v(ip) v(in) v(fb)",
            f".tran {loop.TMAX:.3e} {DIV_STOP:.3e} 0 {loop.TMAX:.3e}",
            ".control", "set num_threads=1", "run", f"write {name}.raw", ".endc", ".end"]
    ngspice.run("\n".join(deck) + "\n", DIR, name)
    return divider_delay(ngspice.read_raw(DIR / f"{name}.raw"))


F_DIV_HALF = 4e9            # the divider run's phases: DCO/2 at the 8 GHz centre
DIV_STOP = 14e-9            # div8 released at 3.2 ns (divchain's REL_AT); fb edges after 6 ns are read


def divider_delay(wave, name="dividers"):
    """(mean, spread) in ps of the delay from a rising crossing of ip - in to each fb rising edge after
    6 ns: each fb edge less the last rising clock crossing before it. Fewer than 2 fb or 10 clock edges,
    or a NaN, raises."""
    t = wave["time"]
    for key in ("v(ip)", "v(in)", "v(fb)"):
        if not np.all(np.isfinite(wave[key])):
            raise RuntimeError(f"{name}: {key} holds a NaN")
    ck = ngspice.crossings(t, wave["v(ip)"] - wave["v(in)"], 0.0)
    fb = ngspice.crossings(t, wave["v(fb)"], loop.VDD / 2)
    fb = fb[fb > 6e-9]
    if len(fb) < 2 or len(ck) < 10 or not ck[0] < fb[0]:
        raise RuntimeError(f"{name}: {len(fb)} fb and {len(ck)} clock edges: the divider chain did not run")
    delays = [edge - ck[ck < edge][-1] for edge in fb]
    return float(np.mean(delays)) * 1e12, float(np.ptp(delays)) * 1e12


def whole_top_speed():
    """(simulated us per CPU second, timepoints a second) of the whole transistor top: 1 ns at mid codes."""
    name = "whole_1ns"
    body = [*loop.common(loop.spice_files()), *loop.code_sources(32, 32, 32)]
    deck = [f"* BONIQ model bench: 1 ns of the whole transistor top at mid codes, for its speed",
            *body, *loop.dc_seed(name, body), *loop.tran(name, 1e-9, ["xtop.tp", "xtop.tn"])]
    text = ngspice.run("\n".join(deck) + "\n", DIR, name)
    seconds = tran_seconds(text, name)
    return 1e-3 / seconds, tran_points(text, name) / seconds


def tran_points(text, name):
    """The transient timepoints that ngspice's log gives (rusage tranpoints); none raises."""
    found = re.search(r"(?i)transient timepoints\s*=\s*(\d+)\s*$", text, flags=re.M)
    if not found:
        raise RuntimeError(f"{name}: ngspice's log gives no transient timepoints")
    return int(found[1])


ISF_KICKS = 24              # charge kicks in one transient (the ISF at 24 phases of the cycle)
ISF_SPACING = 6             # DCO cycles between kicks: the amplitude settles (tank Q about 8: 2.5 cycles)
ISF_START = 12e-9           # the first kick, once the oscillation has grown
ISF_Q = 5e-15               # charge a kick, differential (into tp, out of tn): about 1 % of the tank's
ISF_WIDTH = 2e-12           # triangle of this base
BIAS_POINTS = 8             # .noise at this many points of the cycle
F_NOISE = 8e9               # the noise density is read at the carrier (white, upconverted to the offset)


@functools.cache
def core_bases():
    """The core's bases (AC-coupled to the tank) as ngspice names them in the top: the base nodes of
    dco_core's XQ1 and XQ2, read from its netlist (the schematic names them by wire, not by label),
    once, when a run first needs them."""
    ports, body = ngspice.subcircuits(pathlib.Path(loop.NETLIST).read_text())["dco_core"]
    bases = {name: nodes[1] for name, nodes, _ in body if name in ("xq1", "xq2")}
    if len(bases) != 2:
        raise RuntimeError("dco_core has no XQ1 and XQ2: the core's bases cannot be found")
    return tuple(f"xtop.xdco.xcore.{bases[name]}" for name in ("xq1", "xq2"))


def dco_decks(name, pvt, acq, tib):
    """(body, seed) of the search top with every bank held and grouped at the codes."""
    fixed = loop.grouped_banks(name, (acq, acq), (tib, tib), (loop.FIXED_TFB, loop.FIXED_TFB))
    body = [*loop.common(loop.spice_files(fixed, loop.search_top(name))), *loop.code_sources(pvt, acq, tib)]
    return body, loop.dc_seed(name, body)


def isf_run(pvt, acq, tib):
    """The DCO's impulse sensitivity h(x) = dphi / dq (rad/C) at ISF_KICKS phases x of the cycle
    (0 = the rising zero crossing of tp - tn), from one transient with the kicks against one
    without; and the tank voltages at BIAS_POINTS phases of the cycle before the first kick.
    Returns (x, h, f0, [(x_b, v_tp, v_tn, v_base1, v_base2)]) (isf_from_runs)."""
    kicks, stop = isf_kicks()
    body, seed = dco_decks("isf", pvt, acq, tib)
    pwl = ["0 0"] + [f"{t - ISF_WIDTH / 2:.6e} 0 {t:.6e} {ISF_Q / (ISF_WIDTH / 2):.6e} {t + ISF_WIDTH / 2:.6e} 0"
                     for t in kicks]
    kick_lines = [f"Iisfp 0 xtop.tp pwl({' '.join(pwl)})", f"Iisfn xtop.tn 0 pwl({' '.join(pwl)})"]

    def run(name, extra):
        deck = [f"* BONIQ model bench: DCO ISF, {name}: pvt {pvt} acq {acq} tib {tib}", *body, *extra, *seed,
                *loop.tran(name, stop, ["xtop.tp", "xtop.tn", *core_bases()])]
        ngspice.run("\n".join(deck) + "\n", DIR, name)
        return ngspice.read_raw(DIR / f"{name}.raw")

    ref, kicked = pool_map(run, [("isf_ref", []), ("isf_kick", kick_lines)])
    return isf_from_runs(ref, kicked, kicks, stop)


def isf_kicks():
    """(the kicks' times, the ISF run's stop): ISF_KICKS kicks from ISF_START, each ISF_SPACING DCO
    periods and 1 / ISF_KICKS of a period after the last, so that they walk once round the cycle."""
    period = 1 / (N_DIV * 250e6)
    kicks = [ISF_START + k * (ISF_SPACING * period + period / ISF_KICKS) for k in range(ISF_KICKS)]
    return kicks, kicks[-1] + ISF_SPACING * period


def isf_from_runs(ref, kicked, kicks, stop):
    """The ISF from the run without kicks (ref) and the run with them (kicked): at each kick, its phase
    x in the cycle (0 at ref's rising zero crossing of tp - tn before it) and h = -2 pi f0 step / ISF_Q,
    step the kicked run's crossings' move against ref's over the three cycles before the next kick
    less over the three before this one (+ = later: a kick that advances the crossings adds phase);
    f0 from 18 of ref's cycles before ISF_START; and the tank's and the core's bases' voltages at
    BIAS_POINTS phases of ref's last whole cycle before ISF_START. Runs that do not give the same
    cycles within one, a NaN, or too few cycles round a kick raise."""
    nodes = ("xtop.tp", "xtop.tn", *core_bases())
    for run, wave in (("isf_ref", ref), ("isf_kick", kicked)):
        for node in nodes[:2] if wave is kicked else nodes:
            if not np.all(np.isfinite(wave[f"v({node})"])):
                raise RuntimeError(f"isf: {run}'s v({node}) holds a NaN")
    t_r, v_r = ref["time"], ref["v(xtop.tp)"] - ref["v(xtop.tn)"]
    c_r = ngspice.crossings(t_r, v_r, 0.0)
    c_k = ngspice.crossings(kicked["time"], kicked["v(xtop.tp)"] - kicked["v(xtop.tn)"], 0.0)
    n = min(len(c_r), len(c_k))
    if n < 100 or abs(len(c_r) - len(c_k)) > 1:
        raise RuntimeError(f"isf: {len(c_r)} and {len(c_k)} cycles in the two runs: the DCO did not run alike")
    c_r, c_k = c_r[:n], c_k[:n]
    shift = c_k - c_r                                     # + = the kicked run late
    if np.sum(c_r < ISF_START) < ISF_SPACING * 3 + 1:
        raise RuntimeError(f"isf: {np.sum(c_r < ISF_START)} cycles before the first kick")
    f0 = (ISF_SPACING * 3) / (c_r[c_r < ISF_START][-1] - c_r[c_r < ISF_START][-1 - ISF_SPACING * 3])
    x, h = [], []
    for k, t in enumerate(kicks):
        before = c_r[c_r < t]
        x.append(((t - before[-1]) * f0) % 1.0)
        end = kicks[k + 1] if k + 1 < len(kicks) else stop
        settled = (c_r > end - 3.5 / f0) & (c_r < end - 0.5 / f0)
        prior = (c_r > t - 3.5 / f0) & (c_r < t - 0.5 / f0)
        if settled.sum() < 2 or prior.sum() < 2:
            raise RuntimeError(f"isf: kick {k} has too few cycles round it")
        step = np.mean(shift[settled]) - np.mean(shift[prior])
        h.append(-2 * np.pi * f0 * step / ISF_Q)         # a kick that advances the crossings adds phase
    # the tank's voltages at BIAS_POINTS phases of the last whole cycle before the first kick
    last = c_r[c_r < ISF_START - 1e-12][-2:]
    points = []
    for b in range(BIAS_POINTS):
        tb = last[0] + b / BIAS_POINTS * (last[1] - last[0])
        points.append((b / BIAS_POINTS, *(float(np.interp(tb, t_r, ref[f"v({node})"])) for node in nodes)))
    return np.array(x), np.array(h), f0, points


def noise_point(k, pvt, acq, tib, vtp, vtn, vbp, vbn):
    """The differential short-circuit noise current density (A^2/Hz, single-sided) into the tank
    held at (vtp, vtn): the cycle's bias point k, quasi-static; .noise at F_NOISE. The core's bases
    are AC-coupled to the tank, so they are held at the cycle's (vbp, vbn) too, through 1 H (open at
    8 GHz: their noise still reaches the tank through the coupling capacitors)."""
    name = f"noise_{k}"
    fixed = loop.grouped_banks(name, (acq, acq), (tib, tib), (loop.FIXED_TFB, loop.FIXED_TFB))
    body = [*loop.common(loop.spice_files(fixed, loop.search_top(name))), *loop.code_sources(pvt, acq, tib),
            f"Vhp xtop.tp 0 {vtp:.6f} ac 1", f"Vhn xtop.tn 0 {vtn:.6f}",
            f"Vhbp hbp 0 {vbp:.6f}", f"Lhbp hbp {core_bases()[0]} 1", f"Vhbn hbn 0 {vbn:.6f}", f"Lhbn hbn {core_bases()[1]} 1",
            "* the differential current into the held tank, (i(vhp) - i(vhn)) / 2, as a voltage",
            "Hd nd 0 poly(2) vhp vhn 0 0.5 -0.5"]
    deck = [f"* BONIQ model bench: DCO noise at the cycle's bias point {k}", *body, *loop.dc_seed(name, body),
            "* KLU breaks .noise (kit notes)", ".options sparse",
            ".control", "set num_threads=1", "op", f"noise v(nd) vhp lin 1 {F_NOISE:.4e} {F_NOISE:.4e}",
            "setplot noise1", "print onoise_spectrum", f"write {name}.raw onoise_spectrum", ".endc", ".end"]
    return noise_density(ngspice.run("\n".join(deck) + "\n", DIR, name), name)


def noise_density(text, name):
    """The density (A^2/Hz) from a noise run's log: the square of its one printed onoise_spectrum (the
    held tank's current as a voltage, 1 V a A). None, two, or a value that is not a non-negative number
    raises."""
    return ngspice.log_number(text, r"^\s*onoise_spectrum\s*=\s*(\S+)\s*$", f"{name}: the noise density",
                              least=0) ** 2


def dco_phase_noise(pvt, acq, tib):
    """L(1 MHz) in dBc/Hz at the DCO from the ISF and the cycle's noise: L = <h^2 S_i> / (2 (2 pi df)^2)."""
    x, h, f0, points = isf_run(pvt, acq, tib)
    densities = pool_map(noise_point, [(k, pvt, acq, tib, *volts) for k, (_, *volts) in enumerate(points)])
    l_1mhz = phase_noise_dbc(x, h, np.array([p[0] for p in points]), densities)
    return l_1mhz, f0, x, h, np.array(densities)


def phase_noise_dbc(x, h, xb, densities, df=1e6):
    """L(df) in dBc/Hz = 10 log10(<h^2 S_i> / (2 (2 pi df)^2)): h (rad/C) at the kicks' phases x, the
    density S_i (A^2/Hz, single-sided) at the bias points' phases xb, each taken round the cycle
    (period 1) to the kicks' phases, and h^2 S_i averaged over the cycle on 1000 points. A NaN, a
    negative density, or a mean that is not positive raises."""
    x, h, xb, densities = (np.asarray(v, dtype=float) for v in (x, h, xb, densities))
    if not all(np.all(np.isfinite(v)) for v in (x, h, xb, densities)) or np.any(densities < 0):
        raise RuntimeError("the phase noise: a NaN in the ISF or the densities, or a negative density")
    if len(x) != len(h) or len(xb) != len(densities) or len(x) < 2 or len(xb) < 1:
        raise RuntimeError(f"the phase noise from {len(h)} ISF points at {len(x)} phases and {len(densities)} densities at {len(xb)}")
    s_at = np.interp(x, xb, densities, period=1.0)        # the cycle's density at each kick's phase
    grid = np.arange(1000) / 1000
    mean = float(np.mean(np.interp(grid, x, h ** 2 * s_at, period=1.0)))
    if not mean > 0:
        raise RuntimeError(f"the phase noise: <h^2 S_i> = {mean}")
    return 10 * math.log10(mean / (2 * (2 * np.pi * df) ** 2))


# ---------------------------------------------------------------------------------------------
# 1b. The tank's reference-rate disturbance (design review R22), measured by benches/disturb.py

DIST_EN = 4e-9          # div8's en rises here, and the ref edge at DIST_REL releases it: the tank has grown
DIST_REL = 6e-9         # by then (the bank runs read its frequency from 4 ns); the two runs share this start
DIST_PERIODS = 2        # reference periods with their edges set onto fb's (as in lock): fb's first rise comes
                        # one period after the releasing edge, and the aligned edges start a period after it
DIST_TOGGLE = 1e-9      # the tfb bit rises this long after fb's first rise and falls 2 ns later: both before
                        # the first aligned ref edge, so that the kicks fall on a settled lag
DIST_BIT = loop.FIXED_TFB   # the tfb unit that toggles: mash111's zero is code 3, so units 0-2 are high
DIST_BEFORE = 0.1e-9    # the line fits leave out the crossings this long before an event ...
DIST_AFTER = 0.3e-9     # ... and this long after it (bbpd's regeneration and the chain's delay back)
DIST_BIT_EDGE = 50e-12  # the bit's source edge (10-90 %) into its buffer (below)
DIST_LEAD = 0.3e-9      # the reference's clk_log period is taken from this long before its first aligned rise


def dist_deck(name, pvt, acq, tib, switched):
    """The deck of one disturbance run: the closed loop's top (loop.closed_top: every block of the
    phase-locked loop as transistors, the trim loop's detectors left out) with every bank held and
    grouped but tfb unit DIST_BIT live, its bit driven like a logic output (a source edge through
    500 ohm into the kit's sg13g2_buf_4 on its own supply, 10 fF of wire); the reference as the chip
    gives it (ngspice.reference_driver, the slower edge). div8 is released by the ref edge at
    DIST_REL; the run then stops at fb's first rise and sets the reference's later edges onto it.
    switched: the bit rises DIST_TOGGLE after fb's first rise and falls half a period later, then the
    reference runs on for DIST_PERIODS periods, its edges set onto fb's; otherwise ref stays low
    after the releasing edge and the bit stays low. Both decks are the same up to the bit's rise. Returns the deck's text and its stop time."""
    T = loop.T_REF
    ramp = ngspice.ref_ramp(ngspice.REF_SLOW)
    bit_ramp = ngspice.ref_ramp(DIST_BIT_EDGE)
    fixed = loop.grouped_banks(name, (acq, acq), (tib, tib), (DIST_BIT, DIST_BIT + 1))
    cells = ngspice.kit_cells(DIR, [ngspice.REF_BUFFER])
    pre = ["0 0"]
    for rise in (DIST_REL - T, DIST_REL):
        pre += [f"{rise:.6e} 0", f"{rise + ramp:.6e} {{vdd}}", f"{rise + T / 2:.6e} {{vdd}}", f"{rise + T / 2 + ramp:.6e} 0"]
    # fbph (ns, as a volt): the start of the aligned edges' source ramp, set by the control block
    phase = f"((time - v(fbph)*1e-9) - {T:.6e}*floor((time - v(fbph)*1e-9)/{T:.6e}))"
    t_up = f"(v(fbph)*1e-9 + {DIST_TOGGLE:.6e})"
    t_dn = f"(v(fbph)*1e-9 + {DIST_TOGGLE + T / 2:.6e})"
    reference = [
        "* the reference: the releasing edges, then edges set onto fb's first rise (ref at the pin with fb)",
        f"Vrefpre refpre 0 pwl({' '.join(pre)})", "Vfbph fbph 0 0", "Valign align 0 0",
        f"Brefpost refpost 0 v = v(align) * (time > v(fbph)*1e-9 + {T * 7 / 8:.6e} ? 1 : 0) * {{vdd}} * "
        f"max(0, min(1, min({phase}/{ramp:.4e}, ({T / 2 + ramp:.6e} - {phase})/{ramp:.4e})))",
        "Brefsrc refsrc 0 v = v(refpre) + v(refpost)",
        *ngspice.reference_driver("refsrc", "ref"),
        f"Vrst rst_n 0 pwl(0 0 {DIST_REL + T / 2:.6e} 0 {DIST_REL + T / 2 + 20e-12:.6e} {{vdd}})",
    ]
    body = [line for line in loop.common(loop.spice_files(fixed, loop.closed_top(name)) + [cells], reference)
            if not line.startswith("Ven ")]
    body += [f"Ven en 0 pwl(0 0 {DIST_EN:.6e} 0 {DIST_EN + 20e-12:.6e} {{vdd}})"]
    body += [line for line in loop.code_sources(pvt, acq, tib) if not line.startswith(f"Vf{DIST_BIT} ")]
    body += [f"* tfb bit {DIST_BIT} as a logic output: a {DIST_BIT_EDGE * 1e12:.0f} ps source edge, 500 ohm, the kit's "
             f"{ngspice.REF_BUFFER} on its own supply, 10 fF of wire",
             f"Bbitsrc bitsrc 0 v = v(align) * {{vdd}} * max(0, min(1, min((time - {t_up})/{bit_ramp:.4e}, "
             f"({t_dn} + {bit_ramp:.4e} - time)/{bit_ramp:.4e})))",
             "Rbitsrc bitsrc bit_in 500", f"Xbitbuf f{DIST_BIT} bit_in vdd_bitbuf 0 {ngspice.REF_BUFFER}",
             "Vvdd_bitbuf vdd_bitbuf 0 {vdd}", f"Cw_bit f{DIST_BIT} 0 10f"]
    half = float(loop.VDD) / 2
    stop = DIST_REL + (DIST_PERIODS + 2) * T + 0.5e-9     # a clk_log period from the first aligned rise, and fb's latency
    control = [
        f"stop when time > {DIST_REL + 20e-12:.6e}", "run", "delete all",
        f"stop when v(xtop.fb) < {half:.6g}", "resume", "delete all",
        f"stop when v(xtop.fb) > {half:.6g}", "resume", "delete all",
        f"meas tran fb_first when v(xtop.fb)={half:.6g} rise=1 from={DIST_REL:.6e}",
        f"meas tran ref_pin when v(ref)={half:.6g} rise=1 from={DIST_REL - 0.2e-9:.6e}",
        f"meas tran ref_src when v(refsrc)={half:.6g} rise=1 from={DIST_REL - 0.2e-9:.6e}",
        f"let t1ns = (fb_first - (ref_pin - ref_src)) * 1e9 - {ramp / 2 * 1e9:.6f}",
        "alter vfbph dc = $&t1ns",
        f"alter valign dc = {1 if switched else 0}",
        "resume",
    ]
    seed = loop.dc_seed(name, body)
    deck = [f"* BONIQ model bench: the tank's disturbance, {'switched' if switched else 'quiet'} run "
            f"(pvt {pvt} acq {acq} tib {tib})", *body, *seed,
            *loop.tran(name, stop, ["xtop.tp", "xtop.tn", "ref", "refsrc", "xtop.fb", "xtop.fbb", "clk_log", f"f{DIST_BIT}"], run=control)]
    return "\n".join(deck) + "\n", stop


def dist_run(name, pvt, acq, tib, switched):
    text, stop = dist_deck(name, pvt, acq, tib, switched)
    log = ngspice.run(text, DIR, name)
    loop.speed(name, log)
    return ngspice.read_raw(DIR / f"{name}.raw"), tran_seconds(log, name)


def tank_disturbance(pvt, acq, tib):
    """The tank's disturbance, the switched run against the quiet one (benches/disturb.py). Returns a
    dict (times in s, the DCO's time + = ahead): the bit's steps at its rise and fall beyond its
    intended step, that step as a frequency (Hz), the largest rms residual of the bit's line fits (the
    method's floor); over the clk_log period of reference activity from DIST_LEAD before the first
    aligned ref rise, the drift and the Fourier coefficients at 125, 250 and 375 MHz (clk_log's rate
    and its harmonics), the peak-to-peak of the waveform less its drift, and whether clk_log rose in
    the first of the two reference periods; fb's and fbb's move by the kick, fb's error at the
    aligned edges, the DCO's frequency and the two runs' transient seconds."""
    (a, sec_a), (b, sec_b) = pool_map(dist_run, [("dist_switched", pvt, acq, tib, True),
                                                 ("dist_quiet", pvt, acq, tib, False)])
    return {**disturbance_figures(a, b), "seconds": sec_a + sec_b}


def disturbance_figures(a, b):
    """tank_disturbance's figures from its switched run a and quiet run b (waves with time, v(xtop.tp),
    v(xtop.tn), v(ref), v(xtop.fb), v(xtop.fbb), v(clk_log) and the bit's v(f<DIST_BIT>)): the same
    dict but the transient seconds. Fewer than DIST_PERIODS aligned ref rises, other than one rise and
    one fall of the bit, or a bit that falls after the first aligned ref rise, raises; so do runs whose
    tanks did not run alike (disturb.tank_lag) and too few samples for a line (disturb.event_steps), a
    vector not saved (KeyError) and a NaN in any (a NaN kick would read as none: max(0, NaN) is 0)."""
    T = loop.T_REF
    half = float(loop.VDD) / 2
    for run, wave in (("switched", a), ("quiet", b)):
        for key in ("time", "v(xtop.tp)", "v(xtop.tn)", "v(xtop.fb)", "v(xtop.fbb)",
                    *(("v(ref)", "v(clk_log)", f"v(f{DIST_BIT})") if wave is a else ())):
            if not np.all(np.isfinite(wave[key])):
                raise RuntimeError(f"dist: the {run} run's {key} holds a NaN")
    cross = lambda w: np.sort(np.concatenate([ngspice.crossings(w["time"], w["v(xtop.tp)"] - w["v(xtop.tn)"], 0.0, rising=r)
                                              for r in (True, False)]))
    rises = ngspice.crossings(a["time"], a["v(ref)"], half)
    rises = rises[rises > DIST_REL + 0.75 * T]
    bit_up = ngspice.crossings(a["time"], a[f"v(f{DIST_BIT})"], half)
    bit_dn = ngspice.crossings(a["time"], a[f"v(f{DIST_BIT})"], half, rising=False)
    if len(rises) < DIST_PERIODS or len(bit_up) != 1 or len(bit_dn) != 1 or not bit_dn[0] < rises[0]:
        raise RuntimeError(f"dist: {len(rises)} aligned ref rises, {len(bit_up)} bit rises and {len(bit_dn)} falls "
                           f"in the switched run (want {DIST_PERIODS}, 1 and 1, the bit before the reference)")
    cb = cross(b)
    t, lag = disturb.tank_lag(cross(a), cb, DIST_REL + 0.5e-9)
    f0 = (len(cb) - 1) / 2 / (cb[-1] - cb[0])
    # the bit: its rise and fall, the lines up to DIST_BEFORE before the first aligned ref rise
    quiet_part = t < rises[0] - DIST_BEFORE
    steps, slopes, residuals = disturb.event_steps(t[quiet_part], lag[quiet_part], [bit_up[0], bit_dn[0]],
                                                   DIST_BEFORE, DIST_AFTER)
    out = {"bit_up": -steps[0], "bit_down": -steps[1], "bit_df_hz": -(slopes[1] - (slopes[0] + slopes[2]) / 2) * f0,
           "floor_s": float(np.max(residuals))}
    # the reference: one clk_log period (two reference periods) from DIST_LEAD before the first aligned rise
    t0 = rises[0] - DIST_LEAD
    drift, coefficients = disturb.periodic_part(t, -lag, t0, DIST_PERIODS * T, 3)
    window = (t >= t0) & (t <= t0 + DIST_PERIODS * T)
    shape = -lag[window] - drift * (t[window] - t0) / (DIST_PERIODS * T)
    clk = ngspice.crossings(a["time"], a["v(clk_log)"], half)
    out.update({"drift": drift, "coefficients": coefficients, "pp": float(np.ptp(shape)),
                "clk_first": bool(np.any((clk > rises[0]) & (clk < rises[0] + T)))})
    # fb's and fbb's move by the kick: the switched run against the quiet one moved by the tank's lag
    fb_edges = ngspice.crossings(a["time"], a["v(xtop.fb)"], half)
    if not len(fb_edges):
        raise RuntimeError("dist: fb has no rising edge in the switched run")
    fb_err = [float(fb_edges[np.argmin(abs(fb_edges - edge))] - edge) for edge in rises]
    kick = {}
    lag_at = lambda x: np.interp(x, t, lag)
    for node in ("v(xtop.fb)", "v(xtop.fbb)"):
        kick[node] = 0.0
        for edge in rises:
            near = (a["time"] > edge) & (a["time"] < edge + 0.3e-9)
            ta = a["time"][near]
            moved = abs(a[node][near] - np.interp(ta - lag_at(ta), b["time"], b[node]))
            kick[node] = max(kick[node], float(np.max(moved)))
    out.update({"kick_fb_v": kick["v(xtop.fb)"], "kick_fbb_v": kick["v(xtop.fbb)"], "fb_err_s": fb_err, "f0": f0,
                "stop_s": float(a["time"][-1])})
    return out


def print_disturbance(dist, tib_step_hz, isf_rms=None):
    """The disturbance's figures (model.NAME) and notes; returns its form in the model (dist_model).
    With the ISF's rms (rad/C) each step is also given as the differential charge that moves the
    tank's phase as much at the ISF's rms, 2 pi f0 step / h_rms (an equivalent, not a measured charge)."""
    fs = 1e15
    if isf_rms:
        for name, step in (("kick_charge_fc", dist["pp"]), ("drv_rise_charge_fc", dist["bit_up"]),
                           ("drv_fall_charge_fc", dist["bit_down"])):
            print(f"{name} = {2 * math.pi * dist['f0'] * step / isf_rms * 1e15:.6f}")
        print(f"note: kick_charge_fc (from kick_pp_fs) and drv_*_charge_fc are the differential charges that move the "
              f"tank's phase as much as the measured steps at the ISF's rms ({isf_rms:.3e} rad/C): equivalents")
    else:
        print("note: no charge equivalents: the ISF was not measured in this run")
    amps = [math.hypot(a, b) for a, b in dist["coefficients"]]
    print(f"kick_phase_fs = {amps[1] * fs:.4f}")
    print(f"kick_clk_log_fs = {amps[0] * fs:.4f}")
    print(f"kick_375_fs = {amps[2] * fs:.4f}")
    print(f"kick_pp_fs = {dist['pp'] * fs:.4f}")
    print(f"kick_drift_fs = {dist['drift'] * fs:.4f}")
    print(f"kick_fb_uv = {dist['kick_fb_v'] * 1e6:.2f}")
    print(f"kick_fbb_uv = {dist['kick_fbb_v'] * 1e6:.2f}")
    print(f"note: the reference's disturbance of the tank (bbpd and retime clocked, ref's own coupling), over one "
          f"clk_log period from {DIST_LEAD * 1e9:.1f} ns before the first aligned ref rise: the DCO's time moves "
          f"{dist['pp'] * fs:.4f} fs peak to peak less its drift of {dist['drift'] * fs:.4f} fs a period; its "
          f"components at 250, 125 and 375 MHz are {amps[1] * fs:.4f}, {amps[0] * fs:.4f} and {amps[2] * fs:.4f} fs; "
          f"fb and fbb moved {dist['kick_fb_v'] * 1e6:.1f} and {dist['kick_fbb_v'] * 1e6:.1f} uV within 300 ps of a "
          f"ref rise (the run against the quiet one, less the tank's lag); fb was "
          f"{', '.join(f'{e * 1e12:+.2f}' for e in dist['fb_err_s'])} ps from ref at the aligned rises")
    rise, fall = dist["bit_up"], dist["bit_down"]
    print(f"drv_rise_fs = {rise * fs:.4f}")
    print(f"drv_fall_fs = {fall * fs:.4f}")
    print(f"drv_step_khz = {dist['bit_df_hz'] / 1e3:.2f}")
    print(f"dist_floor_fs = {dist['floor_s'] * fs:.4f}")
    print(f"note: tfb bit {DIST_BIT}'s driver: the tank's time moved {rise * fs:+.4f} fs at the bit's rise and "
          f"{fall * fs:+.4f} fs at its fall beyond its intended step, which the same run gives as "
          f"{dist['bit_df_hz'] / 1e3:+.2f} kHz (the fit's tib step {-tib_step_hz / 1e3:+.2f} kHz); the switching "
          f"charge and the varactors' switching delay both stand in these steps (the tank's phase does not tell "
          f"them apart); the line fits' largest rms residual is {dist['floor_s'] * fs:.4f} fs")
    print(f"note: the disturbance runs (2 x {dist['stop_s'] * 1e9:.1f} ns at the pinned step, the closed loop's "
          f"top at the 250 MHz run's pvt and acq, tib 32) took {dist['seconds']:.0f} s of transient analysis")
    return {"coefficients": [(a * 1e12, b * 1e12) for a, b in dist["coefficients"]], "drift": dist["drift"] * 1e12,
            "clk_first": dist["clk_first"], "bit_step": (rise - fall) / 2 * 1e12, "toggle_step": (rise + fall) / 2 * 1e12}


def model_disturbance(dist_model, tref):
    """(deck parameters, the Fourier terms' t0 and period) of the disturbance at a model reference of
    period tref: the measured clk_log period scaled to 2 tref, its start DIST_LEAD (scaled) before the
    model's ref rise after which clk_log rises, as it did on the transistors (model/sampler.sp's
    clk_log rises after the 1st, 3rd, ... ref rise, the first at tref). The drift is left out: a mean
    frequency offset (kick_drift_fs a clk_log period), which the loop's integral takes up."""
    if not 0 < tref < math.inf:
        raise RuntimeError(f"the disturbance at a reference period of {tref} s")
    scale = tref / loop.T_REF
    t0 = (1 if dist_model["clk_first"] else 2) * tref - DIST_LEAD * scale
    period = DIST_PERIODS * tref
    text = disturb.spice_fourier(t0, period, 0.0, dist_model["coefficients"])
    return {"disturbance": text, "bit_step": dist_model["bit_step"]}, t0, period


def dco_time(wave, dist_model, tref, start, tstop=1.0, tgap=1.0):
    """wave with v(dco): the DCO's time at the tank (ps) on the run's own timepoints, v(adv) plus the
    disturbance computed here (disturb.fourier_offset while the reference runs, model/loop.sp's gate
    with its stop at tstop for tgap; bit_step a bit high; and toggle_step for each bit toggle less its
    line from start: the loop takes out a mean frequency). Checks v(advd), which the deck formed,
    against the first two terms on every timepoint."""
    _, t0, period = model_disturbance(dist_model, tref)
    t = wave["time"]
    bits = wave["v(ntib)"] + wave["v(ntfb)"]
    gate = np.interp(t, [0.0, tstop, tstop + 1e-12, tstop + tgap, tstop + tgap + 1e-12], [1.0, 1.0, 0.0, 0.0, 1.0])
    own = gate * disturb.fourier_offset(t, t0, period, 0.0, dist_model["coefficients"]) + dist_model["bit_step"] * bits
    error = float(np.max(abs(wave["v(advd)"] - wave["v(adv)"] - own)))
    if not error <= 1e-6 + 1e-9 * float(np.max(abs(own))):      # a NaN fails too
        raise RuntimeError(f"the deck's disturbance differs from the bench's by {error:.3g} ps")
    toggled = disturb.detrend(t, disturb.toggles(wave["v(ntib)"], wave["v(ntfb)"]), start)
    return {**wave, "v(dco)": wave["v(adv)"] + own + dist_model["toggle_step"] * toggled}


def disturbance_tone(wave, stop):
    """(f, dBc) of the largest tone from 10 kHz of the disturbance alone on a run's record: its v(dco)
    less its v(adv), from T_SETTLE to stop, less its line (the loop takes out a mean frequency), at the
    4 GHz phases (tones_dbc)."""
    t, dco = uniform(wave, "v(dco)", T_SETTLE, stop)
    _, adv = uniform(wave, "v(adv)", T_SETTLE, stop)
    fs, dbc = tones_dbc(disturb.detrend(t, dco - adv, T_SETTLE))
    top = int(np.argmax(np.where(fs >= F_LO, dbc, -999)))
    return float(fs[top]), float(dbc[top])


# 1c. The sampler's, the dividers' and qdiv's jitter from device noise (design review R23)
#
# One transient of the blocks after the tank on their real drive and load: the tank's own voltages
# from the ISF reference run (the search top at the model's codes, kick-free, after ISF_START)
# replayed on tp and tn into dco_buf, qdiv with its 30 fF loads and the duty and I-Q detectors on it,
# div2, cml2cmos and div8 (released on a ref edge), bbpd and retime on ref, fb and fbb, ref through
# the chip's reference driver (benches/ngspice.py), each net with its wire load as spice/boniq.sp
# gives it. At each crossing on an edge's path, every node of the blocks is held at its value at that
# instant (the bias point of the crossing, exactly the transient's; the sources at theirs): the
# crossing's node and its stage's inner nodes off any path through EDGE_PIN_H (a short at DC, open in
# .noise), every other node by a source (an AC ground), so that the node's noise is its own stage's
# and each stage is counted once, at its own crossing. .noise, its input a current into the node,
# gives the node's noise density (differential for CML) and its impedance; edge_noise integrates the
# noise over the node's own bandwidth and turns it and the slew there into the crossing's sigma
# (benches/edge_noise.py). The tank's replay is noiseless (the DCO's noise is its own source).

EDGE_STOP = 9e-9            # the edge run: div8 released on the ref edge at 2 ns, fb rising near 4-6 ns
EDGE_EN = 1e-9              # div8's en rises here
EDGE_FROM = 3.5e-9          # edges are taken after this (qdiv and div2 settled from their DC start)
EDGE_PIN_H = 1e4            # the inductor that holds a node at its bias point: 6.3e8 ohm at 10 kHz
EDGE_SWEEP = (1e4, 1e12, 10)   # .noise from, to, points a decade: past ten times every node's own bandwidth
STAGE_MAX = 300e-12         # a path's crossing lies within this of the next one's
STAGE_LEAD = 25e-12         # ... or up to this after it: an AC-coupled input crosses the middle of its swing
                            # a little before its driver's pair crosses 0 (cml2cmos's input at tt: 8 ps)
EDGE_SOURCES = ("tp", "tn", "refsrc", "en", "rst_n", "vcc", "vdd", "vdd_refbuf", "chop_d", "chop_q")
# The path of fb's rising edge through the dividers, in order: div2's clock followers (from ip, in),
# div2's output, cml2cmos's coupled input on the ip half and that half's five inverters (the last is
# ck2g), div8's ckn and ckp inverters, flop A's slave node and output and the two fb drivers. A pair is
# a differential node.
DIVIDER_PATH = [("xdiv2.ckp", "xdiv2.ckn"), ("d2p", "d2n"), "xc2c.net1", "xc2c.net2", "xc2c.net3", "xc2c.net4",
                "xc2c.net6", "ck2g", "xdiv8.ckn", "xdiv8.ckp", "xdiv8.net23", "xdiv8.net5", "xdiv8.net6", "fb"]
# bbpd's decision (xschem/bbpd.sch): fb and ref each pass four identical inverters, and the StrongARM's
# input pair races the chains' outputs, fbi (net4) on the left gate against refi on the right (and the
# tail): it decides where the two chains' outputs cross. Each chain's nodes are taken at their own
# crossings, the last at its own switching point into the pair, and the two chains added in power.
# fbb's chain is only a matched load on div8's twin driver: it decides nothing and is not on a path.
# The chains' nodes are read from the netlist by the stages' device names (each stage's nmos drain:
# XMF1N..XMF4N on fb, XMR1N..XMR4N on ref), not by xschem's net numbers, which moved when bbpd's pi
# and ni holds were drawn (the CI run at d7356d6 found no crossing on the old net11, now pi).


@functools.cache
def bbpd_chains():
    """(fb's chain, ref's chain): xbbpd's output node of each of the four stages, from the bbpd
    subcircuit in $SIGNOFF_NETLIST, read once, when a run first needs them. A stage that is not there
    raises. The pair's two gates are the chains' last nodes (the chains' outputs it compares)."""
    body = ngspice.subcircuits(pathlib.Path(loop.NETLIST).read_text()).get("bbpd")
    if body is None:
        raise RuntimeError("$SIGNOFF_NETLIST has no bbpd: the sampler's jitter cannot be formed")
    drains = {name: nodes[0] for name, nodes, _ in body[1]}
    chains = []
    for side in ("f", "r"):
        names = [f"xm{side}{k}n" for k in range(1, 5)]
        missing = [name for name in names if name not in drains]
        if missing:
            raise RuntimeError(f"bbpd has no {missing[0]}: its chains are not the four stages this bench reads")
        chains.append(tuple(f"xbbpd.{drains[name]}" for name in names))
    return tuple(chains)

QDIV_NODES = [("ckp", "ckn"), ("ip", "in"), ("qp", "qn")]   # dco_buf's output, then the 4 GHz phases


def edge_lines(tank):
    """The edge run's circuit (without analysis) and its sources: (lines, {source: (node, transient spec)}).
    tank = (t, v_tp, v_tn), replayed on tp and tn from t = 0."""
    t, vtp, vtn = tank
    def pwl(v):
        pairs = [f"{a:.6e} {b:.6f}" for a, b in zip(t, v)]
        return "pwl(" + "\n+ ".join(" ".join(pairs[k:k + 8]) for k in range(0, len(pairs), 8)) + ")"
    sources = {f"V{node}": (node, pwl(v)) for node, v in (("tp", vtp), ("tn", vtn))}
    sources["Vrefsrc"] = ("refsrc", f"pulse(0 {{vdd}} 2n {ngspice.ref_ramp(ngspice.REF_SLOW):.4e} "
                                    f"{ngspice.ref_ramp(ngspice.REF_SLOW):.4e} 1.8n 4n)")
    sources["Ven"] = ("en", f"pwl(0 0 {EDGE_EN:.4e} 0 {EDGE_EN + 20e-12:.4e} {{vdd}})")
    sources["Vrst"] = ("rst_n", f"pwl(0 0 {EDGE_EN:.4e} 0 {EDGE_EN + 20e-12:.4e} {{vdd}})")
    kit = ngspice.kit_cells(DIR, [ngspice.REF_BUFFER])
    lines = [f".include \"{loop.HEADER}\"", f".include \"{loop.NETLIST}\"", f".include \"{kit}\"",
             "Vvcc vcc 0 {vcc}", "Vvdd vdd 0 {vdd}", "Iiref iref 0 50u",
             "Xbias iref ib_core ib_buf ib_qdiv ib_div2 ib_c2c ib_iq ib_ddi ib_ddq vg vcc vdd 0 bias",
             "Xbuf tp tn ckp ckn ib_buf vcc 0 dco_buf", "Cw_ckp ckp 0 2f", "Cw_ckn ckn 0 2f",
             "* qdiv trim at mid code, as in spice/boniq.sp; 30 fF of serializer input and wire a phase",
             "Xqdiv ckp ckn ip in qp qn ib_qdiv vcc vdd 0 0 0 vdd 0 0 vdd 0 0 0 0 0 0 0 0 0 0 0 0 qdiv",
             "Cli ip 0 30f", "Clin in 0 30f", "Clq qp 0 30f", "Clqn qn 0 30f",
             "* the trim loop's detectors load the phases (idle: chop low); their comparators load only them",
             "Vchd chop_d 0 0", "Vchq chop_q 0 0",
             "Xddi ip in chop_d ddi_p ddi_n ib_ddi vcc vdd 0 duty_det",
             "Xddq qp qn chop_d ddq_p ddq_n ib_ddq vcc vdd 0 duty_det",
             "Xiq ip in qp qn chop_q iq_p iq_n ib_iq vcc 0 iq_det",
             "Xdiv2 ip in qp qn d2p d2n ib_div2 vcc 0 div2", "Cw_d2p d2p 0 2f", "Cw_d2n d2n 0 2f",
             "Xc2c d2p d2n ck2g ib_c2c vcc vdd 0 cml2cmos", "Cw_ck2g ck2g 0 10f",
             "Xdiv8 ck2g ref en fb s3 s2 s1 s0 vdd 0 fbb div8", "Cw_fb fb 0 10f", "Cw_fbb fbb 0 10f",
             "Xbbpd ref fb bb vdd 0 fbb bbpd", "Cw_bb bb 0 2f",
             "Xret ref fb bb rst_n bb1 bb0 clk_log refok vdd 0 retime",
             *ngspice.reference_driver("refsrc", "ref"), "Cw_ref ref 0 10f"]
    return lines, sources


def edge_run(tank):
    """The edge run's transient (every node saved): (wave, lines, sources)."""
    name = "edges"
    lines, sources = edge_lines(tank)
    body = [f"* BONIQ model bench: the blocks after the tank on the tank's own voltages, for their edges' noise",
            *lines, *[f"{src} {node} 0 {spec}" for src, (node, spec) in sources.items()]]
    seed = loop.dc_seed(name, body)
    deck = [*body, *seed, ".options method=trap", f".tran {loop.TMAX:.3e} {EDGE_STOP:.4e} 0 {loop.TMAX:.3e}",
            ".control", "set num_threads=1", "run", f"write {name}.raw", "rusage tranpoints trantime", ".endc", ".end"]
    text = ngspice.run("\n".join(deck) + "\n", DIR, name)
    loop.speed(name, text)
    return ngspice.read_raw(DIR / f"{name}.raw"), lines, sources


def node_wave(wave, node):
    """(v, level) of a node or a differential pair: a pair crosses 0, a node the middle of its swing
    after EDGE_FROM. A node that was not saved (KeyError), a NaN, or no sample after EDGE_FROM raises."""
    if isinstance(node, tuple):
        v = wave[f"v({node[0]})"] - wave[f"v({node[1]})"]
    else:
        v = wave[f"v({node})"]
    if not np.all(np.isfinite(v)):
        raise RuntimeError(f"edges: {node_label(node)} holds a NaN")
    if isinstance(node, tuple):
        return v, 0.0
    late = wave["time"] > EDGE_FROM
    if not np.any(late):
        raise RuntimeError(f"edges: {node} has no sample after {EDGE_FROM * 1e9:.2f} ns")
    return v, float((v[late].max() + v[late].min()) / 2)


def node_label(node):
    return f"{node[0]}-{node[1]}" if isinstance(node, tuple) else node


def edge_crossings(wave):
    """Each crossing whose noise the sources need: [(source, label, node, tc, slew, weight)]."""
    t = wave["time"]
    found = []

    def at(node, after, before=None, last=False):
        v, level = node_wave(wave, node)
        return edge_noise.crossing(t, v, level, after, before, last)

    # dividers: fb's first rising edge after EDGE_FROM, walked back to div2's clock
    fb_v, fb_level = node_wave(wave, "fb")
    tf = None
    for tc in ngspice.crossings(t, fb_v, fb_level, rising=True):
        if tc > EDGE_FROM + 1e-9:
            tf = tc
            break
    if tf is None:
        raise RuntimeError("edges: fb has no rising edge late enough in the run: div8 did not run")
    t_next = tf
    chain = []
    for node in reversed(DIVIDER_PATH):
        tc, slew = (tf, at("fb", tf - 1e-12, tf + 1e-12)[1]) if node == "fb" else \
            at(node, t_next - STAGE_MAX, t_next + STAGE_LEAD, last=True)
        chain.append(("dividers", node_label(node), node, tc, slew, 1.0))
        t_next = tc
    found += reversed(chain)
    # bbpd: the same fb edge through fb's chain to the pair's left gate, and ref's next rising edge
    # through ref's chain to its right gate; each node at its own crossing, every one with weight 1
    # (the pair's decision moves by each gate's own shift: the chains are added in power)
    ref_v, ref_level = node_wave(wave, "ref")
    t_ref = [tc for tc in ngspice.crossings(t, ref_v, ref_level, rising=True) if tc > EDGE_FROM][0]
    for start, nodes in zip((tf, t_ref), bbpd_chains()):
        t_prev = start
        for node in nodes:
            tc, slew = at(node, t_prev, t_prev + STAGE_MAX)
            found.append(("sampler", node, node, tc, slew, 1.0))
            t_prev = tc
    # qdiv: a rising and a falling crossing of dco_buf's output and of each 4 GHz phase pair
    for node in QDIV_NODES:
        first = at(node, EDGE_FROM)
        second = at(node, first[0] + 1e-12)
        found += [("qdiv", node_label(node), node, *first, 1.0), ("qdiv", node_label(node), node, *second, 1.0)]
    return found


# The block that drives each top-level net on a path
OWNER = {"d2p": "xdiv2", "d2n": "xdiv2", "ck2g": "xc2c", "fb": "xdiv8", "ckp": "xbuf", "ckn": "xbuf",
         "ip": "xqdiv", "in": "xqdiv", "qp": "xqdiv", "qn": "xqdiv"}


def path_nodes():
    """Every node on an edge's path."""
    found = set()
    fb_chain, ref_chain = bbpd_chains()
    for node in [*DIVIDER_PATH, *fb_chain, *ref_chain, *QDIV_NODES]:
        found.update(node if isinstance(node, tuple) else (node,))
    return found


def pinned_nodes(wave, node):
    """(free, held): the nodes that a crossing's noise run holds at their bias point, free in .noise (the
    crossing's node and its block's inner nodes that are on no path: the node's own noise, with its
    stage's tail and emitter nodes) or as an AC ground (every other node of the blocks and the top, so
    that the noise of the stages before it, counted at their own crossings, is not counted again);
    nodes inside kit devices are left to the devices, and the nodes that sources drive to them."""
    own = set(node if isinstance(node, tuple) else (node,))
    owners = {n.split(".")[0] if "." in n else OWNER[n] for n in own}
    paths = path_nodes()
    free, held = [], []
    for key in wave:
        if key.startswith("v(") and "#" not in key:
            name = key[2:-1]
            if name.count(".") > 1 or name in EDGE_SOURCES:
                continue
            inner = "." in name and name.split(".")[0] in owners and name not in paths
            (free if name in own or inner else held).append(name)
    return sorted(free), sorted(held)


def edge_point(k, wave, lines, sources, item):
    """The crossing item's noise (V rms over the node's own bandwidth) from .noise at its bias point."""
    block, label, node, tc, slew, weight = item
    name = f"edge_{k:02d}"
    value = {key: float(np.interp(tc, wave["time"], vec)) for key, vec in wave.items() if key.startswith("v(")}
    held = [f"{src} {n} 0 dc {value[f'v({n})']:.6f}" for src, (n, _) in sources.items()]
    free, ground = pinned_nodes(wave, node)
    pins = ["* the crossing's node and its stage's inner nodes: held through a short at DC, free in .noise"]
    for j, pin in enumerate(free):
        pins += [f"Vfree{j} free{j} 0 dc {value[f'v({pin})']:.6f}", f"Lfree{j} free{j} {pin} {EDGE_PIN_H:g}"]
    pins += ["* every other node: held at its value, an AC ground"]
    pins += [f"Vheld{j} {pin} 0 dc {value[f'v({pin})']:.6f}" for j, pin in enumerate(ground)]
    # the kit devices' own nodes (the HBTs' thermal node, the resistors' and capacitors' inner nodes) are
    # left to the operating point, from their values in the edge run: at ss_hot the HBTs' self-heating
    # did not converge from ngspice's own start (design failures, the jitter sources)
    inner = [f"v({key[2:-1]})={value[key]:.6g}" for key in sorted(value)
             if key[2:-1].count(".") > 1 and "#" not in key]
    seed = [".nodeset " + " ".join(inner[j:j + 8]) for j in range(0, len(inner), 8)]
    out = f"v({node[0]},{node[1]})" if isinstance(node, tuple) else f"v({node})"
    into = f"{node[1]} {node[0]}" if isinstance(node, tuple) else f"0 {node}"
    f_lo, f_hi, per_decade = EDGE_SWEEP
    deck = [f"* BONIQ model bench: {block} noise at {label}'s crossing at {tc * 1e9:.4f} ns of the edge run",
            *lines, *held, *pins, *seed, "* .noise's input: a current into the node, so that onoise / inoise is the node's impedance",
            f"Inin {into} dc 0 ac 1",
            "* KLU breaks .noise (kit notes)", ".options sparse",
            ".control", "set num_threads=1", "op", f"noise {out} inin dec {per_decade} {f_lo:.3e} {f_hi:.3e}",
            "setplot noise1", f"write {name}.raw onoise_spectrum inoise_spectrum", ".endc", ".end"]
    ngspice.run("\n".join(deck) + "\n", DIR, name)
    noise = ngspice.read_raw(DIR / f"{name}.raw")
    if not {"frequency", "onoise_spectrum", "inoise_spectrum"} <= set(noise):
        raise RuntimeError(f"{name}: the noise run wrote no onoise_spectrum and inoise_spectrum")
    try:
        vn, f_node = edge_noise.node_noise(noise["frequency"], noise["onoise_spectrum"], noise["inoise_spectrum"])
        sigma = edge_noise.edge_sigma(vn, slew)
    except ValueError as error:
        raise RuntimeError(f"{name} ({block}, {label} at {tc * 1e9:.4f} ns): {error}") from None
    return vn, f_node, sigma


def jitter_sources(tank):
    """{"sampler_ps", "dividers_ps", "qdiv_edge_ps", "qdiv_ps"} from the edge run and a noise run at each
    of its crossings: sampler, rms a decision; dividers, rms an fb edge; qdiv, rms a 4 GHz edge (dco_buf
    and qdiv) and its 10 kHz-100 MHz part. Prints each crossing and each figure."""
    wave, lines, sources = edge_run(tank)
    items = edge_crossings(wave)
    results = pool_map(edge_point, [(k, wave, lines, sources, item) for k, item in enumerate(items)])
    by_block = {}
    for k, (item, (vn, f_node, sigma)) in enumerate(zip(items, results)):
        block, label, _, tc, slew, weight = item
        by_block.setdefault(block, []).append((label, sigma, weight))
        print(f"note edge_{k:02d}: {block}, {label} crossing at {tc * 1e9:.4f} ns: {vn * 1e3:.3f} mV rms up to "
              f"{edge_noise.BANDWIDTH_MULTIPLE} times its own bandwidth of {f_node / 1e9:.2f} GHz, slew "
              f"{slew / 1e9:+.2f} V/ns, sigma {sigma * 1e15:.1f} fs, weight {weight:.3f}")
    t_at = {item[1]: item[3] for item in items if item[0] == "sampler"}
    fb_chain, ref_chain = bbpd_chains()
    fb_delay = t_at[fb_chain[-1]] - t_at[fb_chain[0]]
    ref_delay = t_at[ref_chain[-1]] - t_at[ref_chain[0]]
    gates = {label: sigma for label, sigma, _ in by_block["sampler"] if label in (fb_chain[-1], ref_chain[-1])}
    print(f"note: bbpd's chains: {fb_chain[0]} to {fb_chain[-1]} {fb_delay * 1e12:.1f} ps on fb's edge, "
          f"{ref_chain[0]} to {ref_chain[-1]} {ref_delay * 1e12:.1f} ps on ref's; the pair's gates each at its own "
          f"crossing: " + ", ".join(f"{label} {sigma * 1e15:.1f} fs" for label, sigma in gates.items())
          + " (in the sampler's figure with the chains' other nodes, in power)")
    runs = {}
    for k, item in enumerate(items):
        runs.setdefault(item[0], []).append(f"edge_{k:02d}")
    print("note: the jitter sources' runs: the edge run edges, then "
          + "; ".join(f"{block} {' '.join(names)}" for block, names in runs.items()), flush=True)
    return jitter_figures(items, [sigma for _, _, sigma in results])


def jitter_figures(items, sigmas):
    """{"sampler_ps", "dividers_ps", "qdiv_edge_ps", "qdiv_ps"} from edge_crossings' items and each
    crossing's sigma (s): the sampler's and the dividers' each its nodes in power (edge_noise.path_sigma,
    with their weights); qdiv's edge one of dco_buf's crossings and one of the phases', each kind the
    mean power of its crossings, and its 10 kHz-100 MHz part at F_PHASE edges (edge_noise.in_band). A
    block or a kind with no crossing, or other than one sigma a crossing, raises."""
    if len(items) != len(sigmas):
        raise RuntimeError(f"{len(items)} crossings and {len(sigmas)} sigmas")
    by_block = {}
    for item, sigma in zip(items, sigmas):
        by_block.setdefault(item[0], []).append((item[1], sigma, item[5]))
    missing = [block for block in ("sampler", "dividers", "qdiv") if block not in by_block]
    if missing:
        raise RuntimeError(f"the jitter sources: no crossing of {missing[0]}")
    out = {"sampler_ps": edge_noise.path_sigma([(s, w) for _, s, w in by_block["sampler"]]) * 1e12,
           "dividers_ps": edge_noise.path_sigma([(s, w) for _, s, w in by_block["dividers"]]) * 1e12}
    # qdiv: an edge of a 4 GHz phase is one of dco_buf's crossings and one of qdiv's outputs': the mean
    # power of each kind
    ck = [s ** 2 for label, s, _ in by_block["qdiv"] if label == node_label(QDIV_NODES[0])]
    phases = [s ** 2 for label, s, _ in by_block["qdiv"] if label != node_label(QDIV_NODES[0])]
    if not ck or not phases:
        raise RuntimeError(f"the jitter sources: {len(ck)} crossings of dco_buf's output and {len(phases)} of the phases")
    out["qdiv_edge_ps"] = edge_noise.path_sigma([(math.sqrt(np.mean(ck)), 1.0), (math.sqrt(np.mean(phases)), 1.0)]) * 1e12
    out["qdiv_ps"] = edge_noise.in_band(out["qdiv_edge_ps"], F_PHASE, F_LO, F_HI)
    return out


# ---------------------------------------------------------------------------------------------
# 2. The fit

def fit_dco(f, pvt, acq_hi):
    """lc0 and the four slopes (s^2 a code) from the six open-loop frequencies (tfb at FIXED_TFB but in
    the run (pvt, acq_hi, 32, TFB_HI), keyed with its tfb code). A frequency that is missing (KeyError),
    not a positive number, or a bank whose two runs give the same frequency, raises."""
    bad = {key: value for key, value in f.items() if not 0 < value < math.inf}
    if bad:
        raise RuntimeError(f"the DCO fit: open-loop frequencies {bad}")
    u = {key: value ** -2 for key, value in f.items()}
    lc_pvt = (u[(40, 32, 32)] - u[(24, 32, 32)]) / 16
    lc_acq = (u[(pvt, 48, 32)] - u[(pvt, 16, 32)]) / 32
    lc_tib = (u[(pvt, acq_hi, 32)] - u[(pvt, acq_hi, 8)]) / 24
    lc_tfb = (u[(pvt, acq_hi, 32, TFB_HI)] - u[(pvt, acq_hi, 32)]) / (TFB_HI - loop.FIXED_TFB)
    lc0 = u[(pvt, acq_hi, 32)] - lc_pvt * pvt - lc_acq * acq_hi - lc_tib * 32 - lc_tfb * loop.FIXED_TFB
    flat = [name for name, value in (("pvt", lc_pvt), ("acq", lc_acq), ("tib", lc_tib), ("tfb", lc_tfb)) if value == 0]
    if flat:
        raise RuntimeError(f"the DCO fit: the {flat[0]} bank's two runs give the same frequency")
    return {"lc0": lc0, "lc_pvt": lc_pvt, "lc_acq": lc_acq, "lc_tib": lc_tib, "lc_tfb": lc_tfb}


def bank_steps(fit, target):
    """Each bank's step (Hz a code, a code lowering the frequency) at target from the fit's slopes:
    d(1/f^2) = -2 f^-3 df, so df = lc f^3 / 2."""
    return {name: fit[f"lc_{name}"] * target ** 3 / 2 for name in ("pvt", "acq", "tib", "tfb")}


def codes_for(fit, target):
    """pvt, acq (integers) and the tib integral word (tib + fraction, tfb at its mean 3 + fraction)
    that put the model DCO at target: pvt and acq leave tib nearest mid-range. The fraction is counted
    in tib steps (the preset only: the loop settles it on the tfb bank's own step)."""
    if not 0 < target < math.inf or not all(math.isfinite(fit[key]) for key in ("lc0", "lc_pvt", "lc_acq", "lc_tib", "lc_tfb")):
        raise RuntimeError(f"the codes for {target} Hz on the fit {fit}")
    if fit["lc_tib"] == 0:
        raise RuntimeError("the codes: the fit's tib slope is 0")
    u = target ** -2
    best = None
    for pvt in range(64):
        for acq in range(65):
            word = (u - fit["lc0"] - fit["lc_pvt"] * pvt - fit["lc_acq"] * acq - fit["lc_tfb"] * loop.FIXED_TFB) / fit["lc_tib"]
            if 4 <= word <= 60 and (best is None or abs(word - 32) < abs(best[2] - 32)):
                best = (pvt, acq, word)
    if best is None:
        raise RuntimeError(f"the fitted DCO reaches {target / 1e9:.4f} GHz at no pvt and acq code with tib inside 4..60")
    return best


# ---------------------------------------------------------------------------------------------
# 3. The model loop

def compile_dco(folder):
    """dco.va by openvaf into folder (made if missing), after checking the tools the model runs need."""
    for tool in ("openvaf", "iverilog", "ngspice"):
        if shutil.which(tool) is None:
            raise RuntimeError(f"{tool} is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    done = subprocess.run(["openvaf", str(MODEL / "dco.va"), "-o", str(folder / "dco.osdi")],
                          capture_output=True, text=True)
    if done.returncode or not (folder / "dco.osdi").is_file():
        raise RuntimeError(f"openvaf failed: {(done.stderr or done.stdout).strip()[:400]}")


def compile_model(folder, preset, frac):
    """dco.va by openvaf and the logic by iverilog into folder, with the model's block files."""
    compile_dco(folder)
    params = [f"-P{LOGIC['module']}.{key}={value}" for key, value in LOGIC["params"](preset, frac).items()]
    vvp = folder / f"{LOGIC['module']}.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), *params, "-s", LOGIC["module"],
                           *[str(ROOT / "rtl" / name) for name in LOGIC["rtl"]]], capture_output=True, text=True)
    if done.returncode:
        raise RuntimeError(f"iverilog failed: {done.stderr.strip()[:400]}")
    for name in ("sampler.sp", "dividers.sp"):
        shutil.copy(MODEL / name, folder / name)


def set_param(text, name, value):
    text, count = re.subn(rf"^\.param {name}\s*=\s*\S+", f".param {name} = {float(value):.12g}", text, flags=re.M)
    if count != 1:
        raise RuntimeError(f"model/loop.sp has no single .param {name}")
    return text


def model_run(name, params, seed, stop):
    """One run of model/loop.sp in its own folder: (wave, transient seconds)."""
    folder = DIR / f"model_{name}"
    preset = int(math.floor(params.pop("word")))
    frac = int(round((params.pop("word_frac")) * 65536)) % 65536
    disturbance = params.pop("disturbance")
    compile_model(folder, preset, frac)
    deck = (MODEL / "loop.sp").read_text()
    for key, value in params.items():
        deck = set_param(deck, key, value)
    instance = (f".model logic d_cosim simulation=\"ivlng\" sim_args=[\"./{LOGIC['module']}.vvp\"] delay=10p\n"
                f"Alogic [{LOGIC['inputs']}]\n+ [{LOGIC['outputs']}] logic")
    saves = "v(adv) v(advd) v(lead) v(ntib) v(ntfb)"
    tran = (f"set rndseed={seed}\ntran {T_STEP:.3e} {stop:.6e} 0 {T_STEP:.3e} uic\n"
            f"write {name}.raw {saves}\nrusage trantime tranpoints")
    deck = deck.replace("LOGIC_INSTANCE", instance).replace("TRAN_LINES", tran).replace("RUN_SEED", str(seed))
    deck = deck.replace("DISTURBANCE", disturbance)
    text = ngspice.run(deck, folder, name)
    return ngspice.read_raw(folder / f"{name}.raw"), tran_seconds(text, name)


def compile_lock(folder):
    """dco.va and the lock runs' logic (LOCK_LOGIC) compiled once into folder."""
    compile_dco(folder)
    vvp = folder / f"{LOCK_LOGIC['module']}.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), "-s", LOCK_LOGIC["module"],
                           str(MODEL / "ctrl_cosim.sv"), *[str(ROOT / "rtl" / name) for name in LOCK_LOGIC["rtl"]]],
                          capture_output=True, text=True)
    if done.returncode or not vvp.is_file():
        raise RuntimeError(f"iverilog failed on the lock runs' logic: {done.stderr.strip()[:400]}")
    return folder


def lock_phases(f_ref, index):
    """(phr, c0) of lock run index at f_ref: the reference's first edge phr into its period and the
    DCO's phase n0 (cycles at t = 0), drawn from a fixed seed; they enter the model as phr and
    c0 = frac((fnom t0 + n0) / 4), the DCO/4 phase on every ref edge (model/lock.sp)."""
    r = LOCK_REFS.index(f_ref)
    rng = np.random.default_rng(LOCK_SEED + LOCK_PHASES * r + index)
    tref = 1 / f_ref
    phr = float(rng.uniform(0.0, tref))
    n0 = float(rng.uniform(0.0, N_DIV))
    t0 = tref + phr
    c0 = (N_DIV * f_ref * t0 + n0) / 4
    return phr, n0, c0 - math.floor(c0)


def lock_run(name, f_ref, index, fit, offset_ps, hyst_ps, build, release_lo_ps):
    """One lock run of model/lock.sp: from enable until lock rises or LOCK_STOP, div8's releases
    landing in the window from release_lo_ps (fb minus ref, one DCO/4 period wide: model/div8.sp).
    Returns a dict: lock time from en (s, None for a miss), the codes at lock or at the stop,
    fb's error at lock, the band search's pvt and acq span, each release's landing (fb's lead, ps,
    + = early) and the transient seconds."""
    folder = DIR / f"model_{name}"
    folder.mkdir(parents=True, exist_ok=True)
    for item in ("dco.osdi", f"{LOCK_LOGIC['module']}.vvp"):
        shutil.copy(build / item, folder / item)
    for item in ("sampler.sp", "div8.sp"):
        shutil.copy(MODEL / item, folder / item)
    phr, n0, c0 = lock_phases(f_ref, index)
    tref = 1 / f_ref
    t0 = tref + phr
    t_en = t0 + 5e-9 + T_EN
    params = {"fnom": N_DIV * f_ref, "tref": tref, **fit, "offset": offset_ps, "kick": hyst_ps,
              "phr": phr, "c0": c0, "ten": t_en, "rello": release_lo_ps}
    deck = (MODEL / "lock.sp").read_text()
    for key, value in params.items():
        deck = set_param(deck, key, value)
    saves = "v(lock) v(lead) v(npvt) v(nacq) v(ntib) v(run) v(nst)"
    tran = (f"stop when v(lock) > 0.5\ntran {T_STEP:.3e} {LOCK_STOP:.6e} 0 {T_STEP:.3e} uic\n"
            f"write {name}.raw {saves}\nrusage trantime tranpoints")
    deck = deck.replace("TRAN_LINES", tran)
    text = ngspice.run(deck, folder, name)
    seconds = tran_seconds(text, name)
    wave = ngspice.read_raw(folder / f"{name}.raw")
    (folder / f"{name}.raw").unlink()                    # raw files are not kept
    return {**lock_figures(wave, t_en, tref, name), "name": name, "f_ref": f_ref, "index": index, "phr": phr, "n0": n0,
            "seconds": seconds, "points": tran_points(text, name)}


SEQ_SEARCH, SEQ_PULLIN = 1, 2     # the sequencer's states (rtl/seq.sv): band search, count pull-in


def lock_figures(wave, t_en, tref, name="lock"):
    """A lock run's figures from its wave (v(lock), v(run), v(lead), v(npvt), v(nacq), v(ntib), v(nst)):
    the lock time from en (s; None when lock never rose), the run's end from en, the codes and fb's
    lead (ps) at lock or at the end, the pvt codes of the band search (from div8's first release after
    en to its first hold after that), the acq and tib codes' span from en, each release's landing
    (ngspice.after_rises: fb's lead one reference period after each rise of run); from the sequencer's
    state (v(nst), rounded): the first band search's end from en (its first point in count pull-in;
    None if it never ended) with pvt, acq and tib there, the acq steps of count pull-in up and down
    (changes of the rounded acq code while in count pull-in) and the band searches begun after the
    first (a pvt restart). div8 never released after en, or a NaN, raises."""
    for key in ("time", "v(lock)", "v(run)", "v(lead)", "v(npvt)", "v(nacq)", "v(ntib)", "v(nst)"):
        if not np.all(np.isfinite(wave[key])):
            raise RuntimeError(f"{name}: {key} holds a NaN")
    t, lock = wave["time"], wave["v(lock)"]
    up = np.nonzero(lock > 0.5)[0]
    at = int(up[0]) if len(up) else len(t) - 1
    after = t > t_en
    # the band search: the codes from en until div8's first hold (the release after pull-in)
    running = wave["v(run)"] > 0.5
    started = np.nonzero(after & running)[0]
    if not len(started):
        raise RuntimeError(f"{name}: div8 was never released after en")
    held = np.nonzero((t > t[started[0]]) & ~running)[0]
    search = (t >= t[started[0]]) & (t < (t[held[0]] if len(held) else t[-1]))
    landings = ngspice.after_rises(t, wave["v(run)"], 0.5, wave["v(lead)"], tref, t_en)   # each release's landing
    # the sequencer: the first band search's end, count pull-in's acq steps, later band searches
    state = np.rint(wave["v(nst)"]).astype(int)
    acq_code = np.rint(wave["v(nacq)"]).astype(int)
    searching = after & (state == SEQ_SEARCH)
    begun = np.nonzero(searching[1:] & ~searching[:-1])[0] + 1
    ended = np.nonzero(after & (state == SEQ_PULLIN))[0]
    end = int(ended[0]) if len(ended) else None
    moved = np.diff(acq_code)
    pulling = (state[1:] == SEQ_PULLIN) & (state[:-1] == SEQ_PULLIN)
    return {"landings_ps": landings,
            "search_end_s": float(t[end] - t_en) if end is not None else None,
            "search_codes": ((float(wave["v(npvt)"][end]), float(wave["v(nacq)"][end]), float(wave["v(ntib)"][end]))
                             if end is not None else None),
            "pull_up": int(np.sum(pulling & (moved > 0))), "pull_dn": int(np.sum(pulling & (moved < 0))),
            "restarts": max(0, len(begun) - 1),
            "lock_s": float(t[at] - t_en) if len(up) else None, "end_s": float(t[-1] - t_en),
            "pvt": float(wave["v(npvt)"][at]), "acq": float(wave["v(nacq)"][at]), "tib": float(wave["v(ntib)"][at]),
            "lead_ps": float(wave["v(lead)"][at]),
            "pvt_span": (float(wave["v(npvt)"][search].min()), float(wave["v(npvt)"][search].max())),
            "acq_span": (float(wave["v(nacq)"][after].min()), float(wave["v(nacq)"][after].max())),
            "tib_span": (float(wave["v(ntib)"][after].min()), float(wave["v(ntib)"][after].max()))}


def lock_worst(locks):
    """(lock_us, {f_ref: each run's lock time in us, in the runs' order}) over the lock runs (lock_run's
    dicts): a run that never locked counts as LOCK_STOP; lock_us is the largest of all. No run, or a lock
    time that is not a number, raises."""
    if not locks:
        raise RuntimeError("no lock run")
    by_ref = {}
    for run in locks:
        lock_s = run["lock_s"]
        if lock_s is not None and not math.isfinite(lock_s):
            raise RuntimeError(f"{run.get('name', 'a lock run')}: lock time {lock_s}")
        by_ref.setdefault(run["f_ref"], []).append(lock_s * 1e6 if lock_s is not None else LOCK_STOP * 1e6)
    return max(max(times) for times in by_ref.values()), by_ref


def resample(wave, key, t):
    """wave's key at the times t (linear interpolation). Times outside the run (beyond a part in 1e9 of
    its length), a run whose time goes back, or a NaN in the key or the time raise: np.interp would
    hold the end value instead."""
    time, values = np.asarray(wave["time"], dtype=float), np.asarray(wave[key], dtype=float)
    if len(time) < 2 or time.shape != values.shape:
        raise RuntimeError(f"{key}: {len(values)} values on {len(time)} timepoints")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise RuntimeError(f"{key}: the run holds a NaN or an infinity")
    if np.any(np.diff(time) < 0):
        raise RuntimeError(f"{key}: the run's time goes back")
    slack = 1e-9 * (time[-1] - time[0])      # rounding: ngspice may end a run an ulp before its stop
    if not len(t) or t[0] < time[0] - slack or t[-1] > time[-1] + slack:
        span = f"{t[0] * 1e6:.3f}-{t[-1] * 1e6:.3f} us" if len(t) else "no time"
        raise RuntimeError(f"{key}: the record ({span}) is not inside the run ({time[0] * 1e6:.3f}-"
                           f"{time[-1] * 1e6:.3f} us)")
    return np.interp(t, time, values)


def uniform(wave, key, start, stop, step=1e-9):
    """(t, wave's key at t): t each step from start, below stop (np.arange)."""
    t = np.arange(start, stop, step)
    return t, resample(wave, key, t)


def record(wave, key, start, length, step=1e-9):
    """wave's key on exactly round(length / step) points each step from start: a record whose first
    bin is 1 / length (np.arange may add a point, and the first bin would then fall below it)."""
    t = start + step * np.arange(int(round(length / step)))
    if not len(t) or t[-1] > wave["time"][-1]:
        raise RuntimeError(f"the run ended at {wave['time'][-1] * 1e6:.3f} us, before its record")
    return resample(wave, key, t)


def finite_record(x_ps, step):
    """x as a float array of at least 8 points, every one finite, and step a positive time: else raises
    (a NaN would make every bin NaN, and a NaN figure reads as no figure)."""
    x = np.asarray(x_ps, dtype=float)
    if x.ndim != 1 or len(x) < 8:
        raise RuntimeError(f"a record of {x.size} points: too short for a spectrum")
    if not np.all(np.isfinite(x)):
        raise RuntimeError(f"the record holds {int(np.sum(~np.isfinite(x)))} NaN or infinite points")
    if not 0 < step < math.inf:
        raise RuntimeError(f"a record's step of {step} s")
    return x


def band_jitter_ps(x_ps, step=1e-9, f_lo=F_LO, f_hi=F_HI):
    """(rms of x (ps) over f_lo..f_hi, the lowest frequency integrated) from its periodogram (mean
    removed, Hann window); a bin within a part in 1e9 of f_lo counts as in the band."""
    x = finite_record(x_ps, step)
    if not 0 <= f_lo < f_hi:
        raise RuntimeError(f"a band of {f_lo:.4g}-{f_hi:.4g} Hz")
    x = x - np.mean(x)
    window = np.hanning(len(x))
    spectrum = np.fft.rfft(x * window)
    f = np.fft.rfftfreq(len(x), step)
    power = 2 * abs(spectrum) ** 2 / np.sum(window ** 2) / len(x)     # per bin, single-sided: sum = variance
    power[0] /= 2
    keep = (f >= f_lo * (1 - 1e-9)) & (f <= f_hi)
    if not np.any(keep):
        raise RuntimeError(f"a record of {len(x) * step * 1e6:.3f} us has no bin in {f_lo:.4g}-{f_hi:.4g} Hz")
    return float(np.sqrt(np.sum(power[keep]))), float(f[keep][0])


def tones_dbc(x_ps, step=1e-9):
    """(f, spur in dBc at the 4 GHz phases) of every bin of x (ps): a time tone of amplitude A
    is a phase tone of 2 pi F_PHASE A rad, whose sidebands are 20 log10(theta / 2) dBc."""
    x = finite_record(x_ps, step)
    x = x - np.mean(x)
    window = np.hanning(len(x))
    amplitude = 2 * abs(np.fft.rfft(x * window)) / np.sum(window) * 1e-12     # s, a tone's amplitude
    f = np.fft.rfftfreq(len(x), step)
    with np.errstate(divide="ignore"):
        dbc = 20 * np.log10(2 * np.pi * F_PHASE * amplitude / 2)
    return f, dbc


def quiet_tones(fs, dbc, f_ref, f_res):
    """(reference tone, bank-switching tone, (f, dBc) of the largest bin from F_LO) in a quiet run's
    tones (tones_dbc), in dBc: the reference's and the bank's (f_ref / 2) each the largest bin within
    2 f_res of its frequency. No bin there, or a NaN, raises."""
    fs, dbc = np.asarray(fs, dtype=float), np.asarray(dbc, dtype=float)
    if fs.shape != dbc.shape or np.any(np.isnan(dbc)) or np.any(np.isnan(fs)):
        raise RuntimeError("the quiet run's tones: a NaN, or frequencies and levels of different lengths")

    def at(freq):
        near = abs(fs - freq) <= 2 * f_res
        if not np.any(near):
            raise RuntimeError(f"the quiet run's tones have no bin near {freq / 1e6:.3f} MHz")
        return float(np.max(dbc[near]))
    keep = fs >= F_LO
    if not np.any(keep):
        raise RuntimeError(f"the quiet run's tones have no bin from {F_LO / 1e3:.0f} kHz")
    other = int(np.argmax(np.where(keep, dbc, -np.inf)))
    return at(f_ref), at(f_ref / 2), (float(fs[other]), float(dbc[other]))


def worst_tone(tones):
    """spur_dbc: the largest of every reference's (reference, bank, largest bin) tones (quiet_tones's
    levels). None, or a level that is not a number, raises."""
    levels = [float(level) for run in tones for level in run]
    if not levels or not all(math.isfinite(level) for level in levels):
        raise RuntimeError(f"the spur figure from tones {levels}")
    return max(levels)


def refstop_figures(wave, t_stop, t_gap, t_after, tref):
    """The reference stop and return (the refstop run): fb's lead on ref (v(lead), ps) at each ref edge
    k tref; its lock point, the mean over the 0.5 us before the stop at t_stop; after the return at
    t_stop + t_gap, the error from the lock point. Returns (the error at the first edge after the
    return, the edges after it until the error stays within 10 ps, whether it slipped a cycle (an
    error over 2000 ps), the edges after the return). A run shorter than its edges, a NaN, or no edge
    before the stop raises."""
    edges = np.arange(1, int((t_stop + t_gap + t_after) / tref)) * tref
    lead = resample(wave, "v(lead)", edges)
    before = lead[(edges > t_stop - 0.5e-6) & (edges < t_stop)]
    back = edges >= t_stop + t_gap
    if not len(before) or not np.any(back):
        raise RuntimeError("the reference stop run has no edge before its stop or after its return")
    err = lead[back] - float(np.mean(before))
    inside = np.nonzero(abs(err) > 10.0)[0]
    settled = int(inside[-1]) + 1 if len(inside) else 0
    return float(err[0]), settled, bool(np.any(abs(err) > 2000.0)), len(err)


def ref_floor_ps(f_ref):
    """The -150 dBc/Hz reference floor, multiplied to 4 GHz (20 log 16) and low-passed by nothing:
    its jitter over the band, beside the row (the row's reference is ideal)."""
    if not 0 < f_ref < math.inf:
        raise RuntimeError(f"the reference floor at a reference of {f_ref} Hz")
    l_out = 10 ** ((REF_FLOOR_DBC + 20 * math.log10(F_PHASE / f_ref)) / 10)
    return math.sqrt(2 * l_out * (F_HI - F_LO)) / (2 * math.pi * F_PHASE) * 1e12


def main():
    cpu0 = cpu_seconds()
    corner = os.environ.get("SIGNOFF_CORNER")
    print(f"note: corner {corner}, max step {loop.TMAX * 1e12:.2f} ps on the transistors", flush=True)
    target = N_DIV * 250e6

    # 1a. banks: pvt first (search top), then acq and tib at the pvt found; with them, side by side,
    # the dividers and the whole top's speed
    f = {}
    with concurrent.futures.ThreadPoolExecutor(PARALLEL) as pool:
        first = {key: pool.submit(bank_run, *key) for key in ((24, 32, 32), (40, 32, 32))}
        f.update({key: job.result() for key, job in first.items()})
        pvt, _ = loop.code_choice([(24, f[(24, 32, 32)]), (40, f[(40, 32, 32)])], target, 63)
        second = {key: pool.submit(bank_run, *key) for key in ((pvt, 16, 32), (pvt, 48, 32), (pvt, 48, 8))}
        second[(pvt, 48, 32, TFB_HI)] = pool.submit(tfb_run, pvt, 48, 32, TFB_HI)
        div_job = pool.submit(divider_run)
        whole_job = pool.submit(whole_top_speed)
        f.update({key: job.result() for key, job in second.items()})
        tdiv_ps, tdiv_spread_ps = div_job.result()
        transistor_us_per_s, whole_tp_s = whole_job.result()
    cpu_banks = cpu_seconds() - cpu0
    # the release window's runs beside the sampler's decision runs (each a chain of single runs)
    with concurrent.futures.ThreadPoolExecutor(1) as pool:
        window_job = pool.submit(release_window)
        offset_ps, hyst_ps, sweep_step_ps = sampler_runs()
        release = window_job.result()
    cpu_meas = cpu_seconds() - cpu0
    print(f"release_lo_ps = {release[0]:.1f}")
    print(f"release_hi_ps = {release[1]:.1f}")
    print(f"note: the lock runs land fb at each release inside this window, where the DCO/4 phase puts it "
          f"(model/div8.sp), its width one DCO/4 period of the run's reference; measured in "
          f"{(cpu_meas - cpu_banks) / 60:.2f} CPU-minutes with the sampler's decision runs")

    fit = fit_dco(f, pvt, 48)
    step = bank_steps(fit, target)
    print(f"pvt_step_mhz = {step['pvt'] / 1e6:.3f}")
    print(f"acq_step_mhz = {step['acq'] / 1e6:.4f}")
    print(f"tib_step_khz = {step['tib'] / 1e3:.2f}")
    print(f"tfb_step_khz = {step['tfb'] / 1e3:.2f}")
    print(f"note: the steps are at 8 GHz from the fit (1/f^2 linear in each code); the tfb step is its own bank's "
          f"(spice/tfb_bank.sp: tfb {loop.FIXED_TFB} against {TFB_HI} at pvt {pvt}, acq 48, tib 32), "
          f"{step['tfb'] / step['tib']:.3f} of the tib step (runs open_p{pvt}_a48_t32 and open_p{pvt}_a48_t32_f{TFB_HI}); "
          f"the model's DCO and the dither equation use it")
    print(f"tdiv_ps = {tdiv_ps:.1f}")
    print(f"note: the dividers' delay is from the last rising crossing of ip - in before each fb edge "
          f"(mod 250 ps), over {tdiv_spread_ps:.2f} ps between edges; in the model it sets the lock point only")
    print(f"sampler_offset_ps = {offset_ps:.2f}")
    print(f"sampler_hysteresis_ps = {hyst_ps:.2f}")
    print(f"note: the sampler bench's bisection ends in brackets {sweep_step_ps:.2f} ps wide, so offset and "
          f"hysteresis are known to about +-{sweep_step_ps / 2:.2f} ps")
    dither_ps = dither_budget.jitter_ps(abs(step["tfb"]))
    print(f"dither_budget_ps = {dither_ps:.4f}")
    # the DCO's noise, always (design review R23: no fallback; the bench fails where it is not measured)
    cpu_dco0 = cpu_seconds()
    pvt_m, acq_m, _ = codes_for(fit, target)
    dco_l, f_isf, x, h, densities = dco_phase_noise(pvt_m, acq_m, 32)
    print(f"dco_pn_1mhz_dbc = {dco_l:.2f}")
    print(f"note: dco_pn_1mhz_dbc from the runs isf_ref, isf_kick and noise_0-noise_{BIAS_POINTS - 1}")
    print(f"note: DCO at pvt {pvt_m} acq {acq_m} tib 32 ({f_isf / 1e9:.4f} GHz): ISF from {ISF_KICKS} kicks of "
          f"{ISF_Q * 1e15:.0f} fC in one transient, h rms {np.sqrt(np.mean(h ** 2)):.3e} rad/C "
          f"(min {h.min():.3e}, max {h.max():.3e}), phases {x.min():.3f}..{x.max():.3f} of the cycle")
    print(f"note: differential noise current into the held tank at {BIAS_POINTS} bias points of the cycle "
          f"(.noise at {F_NOISE / 1e9:.0f} GHz): {', '.join(f'{np.sqrt(d) * 1e12:.1f}' for d in densities)} pA/rtHz")
    print("note: the DCO's noise is its white part upconverted (flicker upconversion is not in it); the "
          "model's DCO source is white frequency noise sized from dco_pn_1mhz_dbc")
    isf_rms = float(np.sqrt(np.mean(h ** 2)))    # the ISF's rms (rad/C), for the disturbance's charge equivalents
    cpu_dco = cpu_seconds() - cpu_dco0
    # the sampler's, the dividers' and qdiv's jitter from device noise, on the ISF reference run's tank
    cpu_edges0 = cpu_seconds()
    isf_ref = ngspice.read_raw(DIR / "isf_ref.raw")
    t_tank = np.arange(0.0, EDGE_STOP + 2 * loop.TMAX, loop.TMAX)
    if ISF_START + t_tank[-1] > isf_ref["time"][-1]:
        raise RuntimeError("the ISF reference run is too short for the edge run's tank")
    tank = (t_tank, *(np.interp(ISF_START + t_tank, isf_ref["time"], isf_ref[f"v(xtop.{n})"]) for n in ("tp", "tn")))
    noise = jitter_sources(tank)
    cpu_edges = cpu_seconds() - cpu_edges0
    print(f"sampler_jitter_ps = {noise['sampler_ps']:.4f}")
    print(f"dividers_jitter_ps = {noise['dividers_ps']:.4f}")
    print(f"qdiv_edge_jitter_ps = {noise['qdiv_edge_ps']:.4f}")
    print(f"qdiv_jitter_ps = {noise['qdiv_ps']:.4f}")
    print(f"note: the sampler's, dividers' and qdiv's jitter: sigma = v_n / slew at each crossing of an edge's path, "
          f"the noise from .noise at the crossing's bias point (every node held at its value in the edge run; the "
          f"node and its stage's inner nodes free, every other node an AC ground: the node's own noise) up to "
          f"{edge_noise.BANDWIDTH_MULTIPLE} times the node's own bandwidth, the nodes in power: the sampler's a decision (fb's and ref's "
          f"identical four-inverter chains into bbpd's input pair, each node at its own crossing, the pair's gates fbi "
          f"and refi each at its own switching point, the two chains in power; not the StrongARM's own input-referred "
          f"noise during its regeneration, nor the reference driver's, which is outside the IP), the dividers' an fb "
          f"rising edge (div2's clock followers to div8's fb driver), qdiv's a 4 GHz edge (dco_buf's output and the "
          f"phase pair's crossing, each the mean power of its crossings), white from edge to edge: "
          f"qdiv_jitter_ps is its 10 kHz-100 MHz part at {F_PHASE / 1e9:.0f} GHz edges")
    print(f"note: the DCO's noise took {cpu_dco / 60:.2f} CPU-minutes, the edge run and its noise runs "
          f"{cpu_edges / 60:.2f}", flush=True)
    print(f"note: measured at {cpu_banks / 60:.2f} CPU-minutes for the banks, dividers and the whole top's "
          f"speed, {cpu_meas / 60:.2f} with the sampler", flush=True)

    # the tank's reference-rate disturbance (design review R22), at the codes of the 250 MHz runs
    cpu_dist0 = cpu_seconds()
    pvt_d, acq_d, _ = codes_for(fit, target)
    dist_model = print_disturbance(tank_disturbance(pvt_d, acq_d, 32), step["tib"], isf_rms)
    print(f"dist_cpu_min = {(cpu_seconds() - cpu_dist0) / 60:.2f}")
    print(f"note: measured in {(cpu_seconds() - cpu0) / 60:.2f} CPU-minutes in all", flush=True)
    run_model(fit, offset_ps, hyst_ps, tdiv_ps, dither_ps, transistor_us_per_s, whole_tp_s, cpu0, dco_l, noise,
              dist_model=dist_model, release_lo_ps=release[0])


def dco_sigma_hz(l_1mhz, f_ref):
    """The DCO source's size in the model: the rms (Hz) of a Gaussian frequency step held one reference
    period T = 1 / f_ref. L(df) = h / df^2 with h = 10^(L1/10) (1 MHz)^2; white FM of single-sided
    density S_f = 2 h (Hz^2/Hz); a Gaussian held for T of rms s has S_f = 2 s^2 T below 1/T (its sinc^2
    is 0.76 at 100 MHz for 4 ns): s = sqrt(2 h / (2 T)). L not a number, or f_ref not positive, raises."""
    if not (math.isfinite(l_1mhz) and 0 < f_ref < math.inf):
        raise RuntimeError(f"the DCO source from L(1 MHz) = {l_1mhz} dBc/Hz at {f_ref} Hz")
    h = 10 ** (l_1mhz / 10) * 1e12
    return math.sqrt(2 * h / (2 / f_ref))


def qdiv_sigma_ps(qdiv_ps):
    """qdiv's source in the model: the rms (ps) of a Gaussian each 1 ns, white in time over the 500 MHz
    Nyquist band of the record, whose 10 kHz-100 MHz part is qdiv_ps (qdiv's measured in-band jitter).
    It is outside the loop: the bench adds it to the DCO's time on the record. Not a non-negative number
    raises."""
    if not 0 <= qdiv_ps < math.inf:
        raise RuntimeError(f"qdiv's jitter of {qdiv_ps} ps")
    return qdiv_ps / math.sqrt((F_HI - F_LO) / 500e6)


def row_jitter(runs):
    """(figure, jitter, lowest frequency) of the jitter row from the runs with every source, {f_ref:
    (jitter over the band, the lowest frequency it integrated)}: the worst reference's jitter, named
    jitter_ps only when every run's record reaches down to F_LO (within a part in 1e6), and otherwise
    jitter_from_record_ps, so that the row reads as not measured rather than as met. No run, or a
    figure that is not a number, raises."""
    if not runs:
        raise RuntimeError("the jitter row: no run with every source")
    values = [value for pair in runs.values() for value in pair]
    if not all(math.isfinite(value) for value in values):
        raise RuntimeError(f"the jitter row from {runs}")
    f_row = max(lowest for _, lowest in runs.values())
    jitter = max(value for value, _ in runs.values())
    return ("jitter_from_record_ps" if f_row > F_LO * (1 + 1e-6) else "jitter_ps"), jitter, f_row


def run_model(fit, offset_ps, hyst_ps, tdiv_ps, dither_ps, transistor_us_per_s, whole_tp_s, cpu0, dco_l, noise,
              dist_model=None, release_lo_ps=None):
    """Steps 2 to 4: noise sizes, the model's runs and every figure. dco_l: the DCO's measured L(1 MHz);
    noise: the sampler's, dividers' and qdiv's measured jitter (jitter_sources)."""
    # 2. noise sizes (dco_sigma_hz, qdiv_sigma_ps)
    sig_f = {f_ref: dco_sigma_hz(dco_l, f_ref) for f_ref in F_REFS}
    sig_q = qdiv_sigma_ps(noise["qdiv_ps"])

    def qdiv_ps(f_ref, n):
        """qdiv's jitter on the 4 GHz phases: one Gaussian of rms sig_q each 1 ns of the record (ps)."""
        return np.random.default_rng(SEEDS["qdiv"] + F_REFS.index(f_ref)).normal(0.0, sig_q, n)

    # 3. the model loop
    def params(f_ref, sources):
        fnom = N_DIV * f_ref
        pvt_m, acq_m, word = codes_for(fit, fnom)
        return {"fnom": fnom, "tref": 1 / f_ref, **fit, "pvt": pvt_m, "acq": acq_m, "tdiv": tdiv_ps,
                "offset": offset_ps, "kick": hyst_ps,
                "sig_f": sig_f[f_ref] if "dco" in sources else 0.0,
                "sig_ap": noise["sampler_ps"] if "sampler" in sources else 0.0,
                "sig_div": noise["dividers_ps"] if "dividers" in sources else 0.0,
                "word": word, "word_frac": word - math.floor(word),
                **model_disturbance(dist_model, 1 / f_ref)[0]}

    for f_ref in F_REFS:
        pvt_m, acq_m, word = codes_for(fit, N_DIV * f_ref)
        print(f"note: {f_ref / 1e6:.2f} MHz: pvt {pvt_m}, acq {acq_m}, tib integral preset {word:.3f} (fit)")
    stop = T_SETTLE + T_RECORD
    stop_all = T_SETTLE + T_RECORD_ALL
    # the row's runs first: they are the longest, so the pool's two lanes end together
    jobs = [(f"all_{f_ref / 1e6:.2f}".replace(".", "p"), params(f_ref, ("dco", "sampler", "dividers")),
             SEEDS["all"], stop_all) for f_ref in F_REFS]
    for f_ref in F_REFS:
        tag = f"{f_ref / 1e6:.2f}".replace(".", "p")
        jobs.append((f"quiet_{tag}", params(f_ref, ()), SEEDS["quiet"], stop))
    # at 250 MHz without the sampler's hysteresis, whose limit cycle the sources would only dither:
    # the quiet run and each source alone
    for source in ("quiet", "dco", "sampler", "dividers"):
        scaled = params(250e6, (source,))
        for key in ("sig_f", "sig_ap", "sig_div"):
            scaled[key] *= SHARE_SCALE
        jobs.append((f"{source}_nohyst_250p00", {**scaled, "kick": 0.0}, SEEDS[source], stop))
    t_stop = T_SETTLE + 1e-6
    stop_params = {**params(250e6, ()), "tstop": t_stop, "tgap": T_GAP}
    jobs.append(("refstop_250p00", stop_params, SEEDS["refstop"], t_stop + T_GAP + T_AFTER))
    cpu_model0 = cpu_seconds()
    jobs_by_name = {job[0]: job for job in jobs}
    results = dict(zip([job[0] for job in jobs], pool_map(model_run, jobs)))
    results = {name: (dco_time(wave, dist_model, jobs_by_name[name][1]["tref"], T_SETTLE,
                               jobs_by_name[name][1].get("tstop", 1.0), jobs_by_name[name][1].get("tgap", 1.0)), seconds)
               for name, (wave, seconds) in results.items()}    # the tank's time, with its disturbance
    cpu_model = cpu_seconds() - cpu_model0

    # 4. figures. The row's runs: adv on a 1 ns grid from T_SETTLE, T_RECORD_ALL long, plus qdiv's
    # jitter; the others: the 10 us record (no qdiv: it is the row's runs' alone).
    jit, low, lowest, spurs, qdiv = {}, {}, {}, {}, {}
    for name, (wave, _) in results.items():
        if name.startswith("refstop"):
            continue
        if name.startswith("all"):
            f_ref = next(f for f in F_REFS if name.endswith(f"{f / 1e6:.2f}".replace(".", "p")))
            adv = record(wave, "v(dco)", T_SETTLE, T_RECORD_ALL)
            qdiv[name] = qdiv_ps(f_ref, len(adv))
            x = adv + qdiv[name]
            low[name], _ = band_jitter_ps(x, f_hi=F_LOW_PART * (1 - 1e-9))
            if name == "all_250p00":      # the jitter plot's (model/plot_jitter.py)
                np.save(DIR / f"model_{name}" / "qdiv_ps.npy", qdiv[name])
        else:
            _, x = uniform(wave, "v(dco)", T_SETTLE, stop)
        jit[name], lowest[name] = band_jitter_ps(x)
        if name.startswith("quiet") and "nohyst" not in name:
            spurs[name] = tones_dbc(x)
    f_res = 1 / T_RECORD
    f_row = max(lowest[f"all_{f_ref / 1e6:.2f}".replace(".", "p")] for f_ref in F_REFS)
    print(f"note: the row's runs (every source, at each reference) record {T_RECORD_ALL * 1e6:.0f} us after "
          f"{T_SETTLE * 1e6:.0f} us of settling, sampled each 1 ns: one Hann-windowed periodogram, bins of "
          f"{1 / T_RECORD_ALL / 1e3:.0f} kHz, integrated from the bin at {f_row / 1e3:.3f} kHz to {F_HI / 1e6:.0f} MHz "
          f"(the window's main lobe reaches two bins each side, so the lowest bin also takes in part of what lies "
          f"below it: the band's low edge is soft, and errs high)")
    print(f"jitter_f_lo_khz = {f_row / 1e3:.3f}")
    print(f"note: the quiet, share and spur runs record {T_RECORD * 1e6:.0f} us: bins of {f_res / 1e3:.0f} kHz, "
          f"integrated from {max(F_LO, f_res) / 1e3:.0f} kHz")
    quiet = jit["quiet_250p00"]
    print(f"jitter_quantization_ps = {math.sqrt(max(quiet ** 2 - dither_ps ** 2, 0.0)):.4f}")
    print(f"jitter_quiet_ps = {quiet:.4f}")
    print(f"note: the quiet run (no noise source: bang-bang quantization with the tfb dither) gives "
          f"{quiet:.4f} ps; quantization alone is it less the dither equation's {dither_ps:.4f} ps in power")
    print(f"jitter_dither_ps = {dither_ps:.4f}")
    print(f"note: the dither equation (model/dither_budget.py) on the measured step integrates "
          f"{dither_budget.F_LO / 1e3:.0f} kHz-{dither_budget.F_HI / 1e6:.0f} MHz")
    quiet0 = jit["quiet_nohyst_250p00"]
    print(f"jitter_quantization_nohyst_ps = {math.sqrt(max(quiet0 ** 2 - dither_ps ** 2, 0.0)):.4f}")
    print(f"note: without the sampler's hysteresis the quiet run gives {quiet0:.4f} ps: the hysteresis's limit cycle "
          f"is the rest of the {quiet:.4f} ps")
    shares = {}
    for source in ("dco", "sampler", "dividers"):
        alone = jit[f"{source}_nohyst_250p00"]
        shares[source] = math.sqrt(max(alone ** 2 - quiet0 ** 2, 0.0)) / SHARE_SCALE
        print(f"jitter_{source}_ps = {shares[source]:.4f}")
        print(f"note: the {source} source's share is the run with it alone at {SHARE_SCALE} times its size, without "
              f"the sampler's hysteresis ({alone:.4f} ps), less that quiet run in power, over {SHARE_SCALE} "
              "(linear in the source)")
    fs, dbc = tones_dbc(uniform(results["quiet_nohyst_250p00"][0], "v(dco)", T_SETTLE, stop)[1])
    top = np.argmax(np.where(fs >= F_LO, dbc, -999))
    print(f"note: without the hysteresis the largest tone is {dbc[top]:.1f} dBc at {fs[top] / 1e6:.3f} MHz (250 MHz, no noise)")
    shares["qdiv"], _ = band_jitter_ps(qdiv["all_250p00"])
    print(f"jitter_qdiv_ps = {shares['qdiv']:.4f}")
    print(f"note: qdiv's share is its own jitter over the row's {T_RECORD_ALL * 1e6:.0f} us record (outside the loop)")
    worst_ref = max(F_REFS, key=lambda f_ref: jit[f"all_{f_ref / 1e6:.2f}".replace(".", "p")])
    for f_ref in F_REFS:
        tag = f"{f_ref / 1e6:.2f}".replace(".", "p")
        print(f"note: {f_ref / 1e6:.2f} MHz: every source {jit['all_' + tag]:.4f} ps over {lowest['all_' + tag] / 1e3:.3f} kHz-"
              f"{F_HI / 1e6:.0f} MHz, of it {low['all_' + tag]:.4f} ps below {F_LOW_PART / 1e3:.0f} kHz; "
              f"quiet {jit['quiet_' + tag]:.4f} ps from {lowest['quiet_' + tag] / 1e3:.0f} kHz")
    low_worst = max(low.values())
    print(f"jitter_low_part_ps = {low_worst:.4f}")
    # Each share but the dither equation's and qdiv's comes from a 10 us record, which starts at
    # 100 kHz; the row's runs hold every source and the loop's own quantization at once, and
    # independent sources add in power, so each one's 10-100 kHz part is at most the row's runs'.
    from_record = {"quantization": math.sqrt(max(quiet ** 2 - dither_ps ** 2, 0.0)), **shares}
    del from_record["qdiv"]
    smallest = min(from_record, key=from_record.get)
    if low_worst < from_record[smallest]:
        print(f"note: the shares from 10 us runs (quantization, DCO, sampler, dividers) start at {f_res / 1e3:.0f} kHz; "
              f"their {F_LO / 1e3:.0f}-{F_LOW_PART / 1e3:.0f} kHz part is at most the row's runs' ({low_worst:.4f} ps, every "
              f"source together, the worst reference), which is below the smallest of them ({smallest}, "
              f"{from_record[smallest]:.4f} ps)")
    else:
        print(f"note: the shares from 10 us runs (quantization, DCO, sampler, dividers) start at {f_res / 1e3:.0f} kHz and "
              f"may leave out up to {low_worst:.4f} ps each (the row's runs' {F_LO / 1e3:.0f}-{F_LOW_PART / 1e3:.0f} kHz "
              f"part), not below the smallest of them ({smallest}, {from_record[smallest]:.4f} ps)")
    print(f"ref_floor_ps = {ref_floor_ps(worst_ref):.4f}")
    print(f"note: the reference floor ({REF_FLOOR_DBC:.0f} dBc/Hz, flat, times 32 to 8 GHz) over the band, unfiltered: "
          "beside the row, not in it (the row's reference is ideal)")
    print("note: the DCO source is white frequency noise (1/f^2 in phase) down to the record's lowest bin; the DCO's "
          "flicker upconversion (1/f^3) is not in the model (not measured)")
    figure, jitter, f_row = row_jitter({f_ref: (jit[f"all_{f_ref / 1e6:.2f}".replace(".", "p")],
                                                lowest[f"all_{f_ref / 1e6:.2f}".replace(".", "p")]) for f_ref in F_REFS})
    if figure != "jitter_ps":
        print(f"{figure} = {jitter:.4f}")
        print(f"note: jitter_ps is not printed: the record integrates {f_row / 1e3:.3f} kHz to {F_HI / 1e6:.0f} MHz, "
              f"and {F_LO / 1e3:.0f} kHz would need a record {1 / F_LO * 1e6:.0f} us long")
    else:
        print(f"jitter_ps = {jitter:.4f}")

    tones = []
    for f_ref in F_REFS:
        tag = f"{f_ref / 1e6:.2f}".replace(".", "p")
        ref_spur, bank_spur, (f_other, other) = quiet_tones(*spurs[f"quiet_{tag}"], f_ref, f_res)
        print(f"note: {f_ref / 1e6:.2f} MHz: reference tone {ref_spur:.1f} dBc, 125 MHz bank-switching tone "
              f"{bank_spur:.1f} dBc, largest bin {other:.1f} dBc at {f_other / 1e6:.3f} MHz (no noise source)")
        tones.append((ref_spur, bank_spur, other))
        alone_f, alone_dbc = disturbance_tone(results[f"quiet_{tag}"][0], stop)
        print(f"note: {f_ref / 1e6:.2f} MHz: the tank's disturbance alone (its time less the model DCO's, outside "
              f"the loop) has its largest tone at {alone_f / 1e6:.3f} MHz, {alone_dbc:.1f} dBc")
    print(f"spur_dbc = {worst_tone(tones):.2f}")
    print(f"note: the spur runs (quiet, at each reference) carry the tank's reference-rate disturbance and the bank "
          f"drivers' switching, measured on the transistors at this corner (kick_*, drv_*); kickback also enters "
          f"the model as the sampler's hysteresis ({hyst_ps:.2f} ps), whose tone is in the limit cycle's")

    # reference stop and return
    err0, settled, slipped, cycles = refstop_figures(results["refstop_250p00"][0], t_stop, T_GAP, T_AFTER, 1 / 250e6)
    if slipped:
        print("note: the reference stop slipped a cycle")
    print(f"refstop_error_ps = {err0:.2f}")
    print(f"refstop_recover_cycles = {settled}")
    if settled >= cycles - 40:
        print(f"note: after the reference returned, fb did not hold within 10 ps of its lock point for 40 cycles in "
              f"{T_AFTER * 1e6:.0f} us")
    print(f"note: the reference stopped for {T_GAP * 1e6:.1f} us: the logic's clock stops with it and holds tib and "
          f"tfb, so the DCO runs at its last code; fb returned {err0:+.1f} ps from its lock point and came "
          f"within 10 ps after {settled} reference cycles; {LOGIC['missing']}, so no watchdog or restart acts")

    # lock time: the lock runs, from en with every code at reset, band search included
    build = compile_lock(DIR / "model_lock_build")
    if release_lo_ps is None:
        raise RuntimeError("the lock runs need div8's release window measured at the corner")
    lock_jobs = [(f"lock_{f_ref / 1e6:.2f}".replace(".", "p") + f"_{k:02d}", f_ref, k, fit, offset_ps, hyst_ps, build,
                  release_lo_ps) for f_ref in LOCK_REFS for k in range(LOCK_PHASES)]
    cpu_lock0 = cpu_seconds()
    locks = pool_map(lock_run, lock_jobs)
    cpu_lock = cpu_seconds() - cpu_lock0
    worst, by_ref = lock_worst(locks)
    misses = [run for run in locks if run["lock_s"] is None]
    def f_at(pvt, acq, tib):
        return 1 / math.sqrt(fit["lc0"] + fit["lc_pvt"] * pvt + fit["lc_acq"] * acq + fit["lc_tib"] * tib
                             + fit["lc_tfb"] * loop.FIXED_TFB)
    for f_ref in LOCK_REFS:
        runs = [run for run in locks if run["f_ref"] == f_ref]
        times = by_ref[f_ref]
        tag = f"{f_ref / 1e6:.2f}".replace(".", "p")
        print(f"lock_us_{tag} = {max(times):.3f}")
        print(f"note: {f_ref / 1e6:.3f} MHz: lock from en in {min(times):.3f}-{max(times):.3f} us over {len(runs)} start "
              f"phases (worst start phase {times.index(max(times))}), "
              f"{sum(run['lock_s'] is None for run in runs)} missed by {LOCK_STOP * 1e6:.0f} us")
    for run in locks:
        state = (f"lock at {run['lock_s'] * 1e6:.3f} us" if run["lock_s"] is not None
                 else f"MISS: no lock by {run['end_s'] * 1e6:.3f} us from en")
        if run["search_codes"] is not None:
            pvt_s, acq_s, tib_s = run["search_codes"]
            search = (f"band search ended at {run['search_end_s'] * 1e6:.3f} us on pvt {pvt_s:.0f} acq {acq_s:.0f}, "
                      f"the DCO at that pvt and acq 32 {(f_at(pvt_s, 32, tib_s) - N_DIV * run['f_ref']) / 1e6:+.1f} MHz "
                      f"from target, at that acq {(f_at(pvt_s, acq_s, tib_s) - N_DIV * run['f_ref']) / 1e6:+.1f} MHz")
        else:
            search = "the band search never ended"
        print(f"note: {run['name']}: ref phase {run['phr'] * 1e12:.0f} ps, DCO phase {run['n0']:.3f} cycles: {state}; "
              f"{search}; count pull-in stepped acq {run['pull_up']} up and {run['pull_dn']} down; "
              f"{run['restarts']} band searches after the first; at the end pvt {run['pvt']:.0f} acq {run['acq']:.0f} "
              f"tib {run['tib']:.0f}, fb {run['lead_ps']:+.2f} ps from ref; from en acq {run['acq_span'][0]:.0f}-"
              f"{run['acq_span'][1]:.0f} and tib {run['tib_span'][0]:.0f}-{run['tib_span'][1]:.0f}; "
              f"{len(run['landings_ps'])} releases, fb landing {', '.join(f'{v:+.0f}' for v in run['landings_ps'])} ps early")
    lands = [v for run in locks for v in run["landings_ps"]]
    print(f"note: div8 was released {len(lands)} times over the {len(locks)} lock runs (the first release of each "
          f"run starts the band search's count, each later one follows a pull-in), fb landing {min(lands):+.0f} to "
          f"{max(lands):+.0f} ps early (the window: {-release_lo_ps - 4e12 / (N_DIV * max(LOCK_REFS)):+.0f} to "
          f"{-release_lo_ps:+.0f} ps early at the highest reference); {sum(len(run['landings_ps']) > 2 for run in locks)} "
          f"runs released div8 more than twice (a loss of lock or a pull-in restart)")
    print(f"lock_us = {worst:.3f}")
    if misses:
        print(f"note: {len(misses)} of {len(locks)} lock runs missed ({', '.join(run['name'] for run in misses)}): "
              f"lock_us is then the stop time, {LOCK_STOP * 1e6:.0f} us")
    print(f"note: lock_us is the worst of {len(locks)} runs, from en to lock rising (boniq_ctrl's lock: a 1 us narrow-gear "
          f"window settled, trim and the acq measurement done), band search from the reset codes included; "
          f"the row's limit is {LOCK_LIMIT_US:.0f} us")
    leads = [abs(run["lead_ps"]) for run in locks if run["lock_s"] is not None]
    if leads:
        print(f"note: fb's error at lock is within {max(leads):.2f} ps of ref in every run that locked")
    pvts = [v for run in locks for v in run["pvt_span"]]
    acqs = [v for run in locks for v in run["acq_span"]]
    tibs = [v for run in locks for v in run["tib_span"]]
    print(f"note: the band search and pull-in visited pvt {min(pvts):.0f}-{max(pvts):.0f}, acq {min(acqs):.0f}-{max(acqs):.0f}, "
          f"tib {min(tibs):.0f}-{max(tibs):.0f}; the fit's points are pvt 24 and 40, acq 16 and 48, tib 8 and 32 "
          f"(near 8 GHz): elsewhere the fit extends each code's linear 1/f^2, which the transistors are not shown to follow "
          f"(the oscillator bench is not built); the fitted DCO spans {f_at(63, 64, 0) / 1e9:.3f}-{f_at(0, 0, 0) / 1e9:.3f} GHz "
          f"over every code, {f_at(max(pvts), 32, 32) / 1e9:.3f}-{f_at(min(pvts), 32, 32) / 1e9:.3f} GHz over the pvt "
          "codes visited (acq and tib at mid)")
    lock_sim_us = sum(run["end_s"] for run in locks) * 1e6
    lock_tran_s = sum(run["seconds"] for run in locks)
    print(f"lock_cpu_min = {cpu_lock / 60:.2f}")
    print(f"note: the lock runs simulated about {lock_sim_us:.0f} us from en in {lock_tran_s:.0f} s of transient analysis "
          f"({lock_sim_us / lock_tran_s:.3f} us a second, {sum(run['points'] for run in locks) / lock_tran_s:.0f} timepoints "
          f"a second), {cpu_lock / 60:.2f} CPU-minutes with the logic's compile")
    print("note: not modelled yet: the drift ramp through re-centres (recentre is not written)")

    sim_us = sum(job[3] for job in jobs) * 1e6
    tran_s = sum(seconds for _, seconds in results.values())
    print(f"model_us_per_cpu_s = {sim_us / tran_s:.3f}")
    print(f"transistor_us_per_cpu_s = {transistor_us_per_s:.3e}")
    print(f"note: the model simulated {sim_us:.0f} us in {tran_s:.0f} s of ngspice transient analysis "
          f"({len(results)} runs, {cpu_model / 60:.2f} CPU-minutes with compiles); the whole transistor top ran 1 ns "
          f"at {whole_tp_s:.1f} timepoints a second (transient analysis time, its DC seed excluded)")
    print(f"model_cpu_min = {(cpu_seconds() - cpu0) / 60:.2f}")


if __name__ == "__main__":
    ngspice.run_in_background()   # off the loop bench's path in CI (benches/ngspice.py)
    ngspice.bench_main("model", main)
