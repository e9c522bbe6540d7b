"""The settling run (the specification's verification, design review R19): the closed loop from a
phase error of each sign to lock, with a behavioural oscillator and dividers fitted at the corner,
bbpd and retime on transistors and the loop's RTL through d_cosim. The loop bench calls
settling_run() with its own figures at the corner; this module imports nothing of the loop bench.

One run a landing, each one ngspice transient that stops once settled (early_stop), or at the cap
of `cycles` reference cycles:
  DCO       model/dco.va (openvaf), no carrier: adv = 1e12 * integral (f - fnom)/fnom dt (ps), with
            fnom = 32 f_ref and f = 1/sqrt(lc0 + lc_tib tib + lc_tfb tfb) fitted so that
            f(tib_preset + 3) = 32 f_ref (the preset's fraction dithers tfb about its code 3) and
            df/dtib = tib_step_hz there (signed; every bank bit at 1 lowers the frequency, so < 0);
            df/dtfb = tfb_step_hz if the caller passes a measured one, else tib's (the tfb pair is the
            tib pair's cell and coupling). lc_tfb is always set: dco.va's default 0 would leave the
            dither without gain.
  dividers  fb from the DCO's time: its rising edges where time + adv = t_first + k / f_ref, high for
            half a reference period, a tanh edge (smooth, so that the step control sees it) whose
            20-80 % time is fb_edge_s (div8's real fb, from the loop bench's tib runs), through
            FB_SOURCE_OHM into the pin (the run prints the pin's own 20-80 %); fbb its complement
            on the same edges (div8's twin flops on one ck edge). The dividers' latency is a fixed
            delay only: t_first, the release, puts fb's first edge landing_ps from the ref edge
            after the first (ref at bbpd's pin, 50 %), measured inside the run.
  sampler   bbpd and retime as transistors ($SIGNOFF_NETLIST), with the top's wire loads (the Cw_*
            lines of spice/boniq.sp on the nets here) and ref from the chip's reference driver
            (ngspice.reference_driver at ngspice.REF_SLOW).
  logic     rtl/pi_filter.sv, mash111.sv and boniq_cosim.sv through d_cosim (Icarus) as the loop
            bench's closed loop runs them (wide gear, count path idle), the bank bits back to the
            DCO's tib and tfb codes as model/loop.sp's therm8 does.
rst_n rises half a reference period after fb's first edge, so the logic starts from its preset
with fb landing_ps from ref. The run is judged by settle_figures(): settled within +-WINDOW_PS of
its lock point over the last JUDGED cycles, with decisions of both signs.
"""

import math
import os
import pathlib
import re
import resource
import subprocess
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import ngspice  # noqa: E402
import model_step  # noqa: E402  (fit: the DCO's fit, shared with the model's step)

ROOT = pathlib.Path(__file__).resolve().parent.parent
N_DIV = 32                # DCO / fb
FIXED_TFB = 3             # mash111's zero output is tfb code 3
JUDGED = 40               # settled: the last 40 reference cycles ...
WINDOW_PS = 10.0          # ... within +-10 ps of their lock point (loop_lock's window) ...
DRIFT_PS = 5.0            # ... with a fitted drift over them of at most 5 ps ...
MIN_CHANGES = 4           # ... and decisions of both signs, changing sign at least 4 times (a
                          # free-running fb that drifts across the decision point changes once)
# fb's source impedance into its pin: the edge is formed before it, so this only has to be small
# against the edge (an RC's 20-80 % time is 1.39 RC: 100 ohm into the pin's 25-30 fF of wire and
# gates is about 4 ps against fb's 40) while the sampler's kickback still moves the pin.
FB_SOURCE_OHM = 100.0
# The run's largest step. 50 cycles at tt from each landing at 20 and at 100 ps (signoff sim of the
# settle bench as first committed, 371247f, with a 50-cycle cap; runs not kept) gave traces within
# 1.4 ps of each other (0.04 and 0.74 ps apart on average, most of it in where fb's first edge was
# placed) for 28-29 against 21-24 CPU-s; 50 ps lies between.
TMAX = 50e-12
LOADED_NETS = ("ref", "fb", "fbb", "bb")   # the nets of the top that this deck holds
# The run stops early (early_stop) once, over the last 80 cycles, fb's phase spans at most the
# window and tib at least 7 codes (the wide gear's proportional step is 4 codes each way): checked
# every 20 cycles, so a settled run goes on for 80 to 100 cycles past its settling.
CHUNK = 20
EARLY_CYCLES = 2 * JUDGED
EARLY_SPAN_PS = WINDOW_PS
EARLY_TIB_SPAN = 7
# ... and the mean phase of the last half of those cycles within EARLY_DRIFT_PS of the first half's: a
# pull-in still creeping at 0.16 ps a cycle inside a 10 ps span, its decisions nearly all one way, had
# met the two tests above and stopped at cycle 601, unsettled (loop bench at tt, the run from +271 ps)
EARLY_DRIFT_PS = 1.0


def _finite(name, values):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or not len(array):
        raise ValueError(f"settle: {name} is empty or not a list of numbers")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"settle: {name} holds a NaN or an infinite value")
    return array


def phase_trace(ref_s, fb_s, period_s):
    """fb minus ref (s) at each ref rising edge: the fb edge nearest to it, NaN where none lies within
    half a period (fb missing there)."""
    ref, fb = _finite("ref edges", ref_s), _finite("fb edges", fb_s)
    if np.any(np.diff(ref) <= 0) or np.any(np.diff(fb) <= 0):
        raise ValueError("settle: edge times are not in ascending order")
    near = np.array([fb[np.argmin(abs(fb - edge))] for edge in ref])
    error = near - ref
    error[abs(error) >= period_s / 2] = np.nan
    return error


def settle_figures(ref_s, fb_s, decisions, period_s, judged=JUDGED, window_ps=WINDOW_PS, drift_ps=DRIFT_PS,
                   min_changes=MIN_CHANGES):
    """The settling criterion over a run's trace.

    ref_s, fb_s: rising-edge times (s) of ref and fb at bbpd's pins, from the first ref edge after the
    release to the end of the run; decisions: the loop's decisions (1: fb early, 0: late), in order,
    those taken during the last `judged` reference cycles. settled = 1 only when every one of the last
    `judged` ref edges has an fb edge within half a period, each error lies within +-window_ps of
    their mean (the lock point), their fitted drift is at most drift_ps and the decisions take both
    signs, changing sign at least min_changes times. settle_cycles: the ref edge (from 0) from which
    every error stays within the window to the end; lock_point_ps: the mean of the judged errors.
    A NaN, an empty or a garbled input, or fewer ref edges than `judged`, raises ValueError.
    """
    error = phase_trace(ref_s, fb_s, period_s) * 1e12
    bits = _finite("decisions", decisions)
    if not np.all((bits == 0) | (bits == 1)):
        raise ValueError("settle: a decision is neither 0 nor 1")
    if len(error) < judged:
        raise ValueError(f"settle: {len(error)} ref edges, fewer than the {judged} judged")
    last = error[-judged:]
    out = {"errors_ps": error, "cycles": len(error), "missing_fb": int(np.sum(np.isnan(error))),
           "changes": int(np.sum(bits[1:] != bits[:-1])), "ups": int(np.sum(bits == 1)), "downs": int(np.sum(bits == 0))}
    if np.any(np.isnan(last)):
        out.update(settled=0, settle_cycles=-1, lock_point_ps=math.nan, drift_ps=math.nan, spread_ps=math.nan,
                   why="fb has no edge beside a judged ref edge")
        return out
    lock = float(np.mean(last))
    drift = abs(float(np.polyfit(np.arange(judged), last, 1)[0])) * (judged - 1)
    spread = float(np.max(abs(last - lock)))
    outside = np.nonzero(~(abs(error - lock) <= window_ps))[0]
    first_in = int(outside[-1]) + 1 if len(outside) else 0
    why = []
    if spread > window_ps:
        why.append(f"an error {spread:.2f} ps from the lock point")
    if drift > drift_ps:
        why.append(f"a drift of {drift:.2f} ps")
    if not (out["ups"] and out["downs"]) or out["changes"] < min_changes:
        why.append(f"decisions {out['ups']} up, {out['downs']} down, {out['changes']} changes of sign")
    out.update(settled=int(not why), settle_cycles=first_in if not why else -1, lock_point_ps=lock,
               drift_ps=drift, spread_ps=spread, why="; ".join(why) or "settled")
    return out


def dco_fit(f_ref, tib_step_hz, tib_preset, tfb_step_hz=None):
    """dco.va's lc0, lc_tib and lc_tfb (s^2): f = 1/sqrt(lc0 + lc_tib tib + lc_tfb tfb) meets 32 f_ref
    at tib = floor(tib_preset), tfb = 3 + its fraction, with df/dtib = tib_step_hz and df/dtfb =
    tfb_step_hz (tib_step_hz if None) there: the model step's own fit (model_step.fit), so that the
    settling run and the model's step fit the DCO alike. Returns (fnom, lc0, lc_tib, lc_tfb); a
    positive step or a preset outside 0..64 raises ValueError."""
    return model_step.fit(f_ref, tib_step_hz, tib_preset, tfb_step_hz)


def wire_loads(names=LOADED_NETS):
    """The Cw_* lines of spice/boniq.sp on the given nets, vss as node 0."""
    lines = []
    for line in (ROOT / "spice" / "boniq.sp").read_text().splitlines():
        words = line.split()
        if words and words[0].lower().startswith("cw_") and words[1].lower() in names:
            lines.append(f"{words[0]} {words[1]} 0 {words[3]}")
    if {line.split()[1].lower() for line in lines} != set(names):
        raise RuntimeError(f"spice/boniq.sp has no wire load on one of {', '.join(names)}")
    return lines


def therm8():
    """model/loop.sp's therm8 and its instances: the logic's bank bits back to tib and tfb codes."""
    text = (ROOT / "model" / "loop.sp").read_text()
    found = re.search(r"(?ms)^\.subckt therm8 .*?^Btib [^\n]*", text)
    if not found:
        raise RuntimeError("model/loop.sp has no therm8 and Btib lines")
    return found[0].splitlines()


def compile_blocks(folder, tib_preset):
    """dco.va by openvaf and the loop's RTL by iverilog into folder (as the loop bench compiles it)."""
    done = subprocess.run(["openvaf", str(ROOT / "model" / "dco.va"), "-o", str(folder / "dco.osdi")],
                          capture_output=True, text=True)
    if done.returncode or not (folder / "dco.osdi").is_file():
        raise RuntimeError(f"openvaf failed: {(done.stderr or done.stdout).strip()[:400]}")
    preset = int(math.floor(tib_preset))
    frac = int(round((tib_preset - preset) * 65536)) % 65536
    rtl = [ROOT / "rtl" / name for name in ("pi_filter.sv", "mash111.sv", "boniq_cosim.sv")]
    vvp = folder / "settle_cosim.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), f"-Pboniq_cosim.TIB_PRESET={preset}",
                           f"-Pboniq_cosim.FRAC_PRESET={frac}", "-s", "boniq_cosim", *map(str, rtl)],
                          capture_output=True, text=True)
    if done.returncode:
        raise RuntimeError(f"iverilog failed: {done.stderr.strip()[:400]}")
    return vvp.name


def deck(name, *, header, netlist, kit, vdd, f_ref, fit, fb_edge_s, landing_s, cycles, vvp, tmax):
    t_ref = 1 / f_ref
    fnom, lc0, lc_tib, lc_tfb = fit
    ramp = ngspice.ref_ramp(ngspice.REF_SLOW)
    tau = fb_edge_s / (2 * math.atanh(0.6))   # a tanh edge's 20-80 % time is 2 atanh(0.6) tau
    t0 = 2e-9                                  # the reference source's first edge
    stop = t0 + (cycles + 2.5) * t_ref
    # fb's time: 0 at its first rising 50 % point (fbph, in ns as a volt), advanced by the DCO's adv (ps)
    p = "(time + 1e-12*v(adv) - 1e-9*v(fbph))"
    q = f"({p} + {t_ref / 4:.6e} - {t_ref:.6e}*floor(({p} + {t_ref / 4:.6e})/{t_ref:.6e}))"
    shape = (f"({p} > {-t_ref / 4:.6e} ? 0.5*(tanh(({q} - {t_ref / 4:.6e})/{tau:.6e}) - "
             f"tanh(({q} - {3 * t_ref / 4:.6e})/{tau:.6e})) : 0)")
    t_bits = " ".join(f"t{k}" for k in reversed(range(64)))
    f_bits = " ".join(f"f{k}" for k in reversed(range(8)))
    lines = [
        f"* BONIQ settling run {name}: fb lands {landing_s * 1e12:+.1f} ps from ref, at most {cycles} reference cycles",
        f".include \"{header}\"", f".include \"{netlist}\"", f".include \"{kit}\"",
        "Vvdd vdd 0 {vdd}",
        f"* the reference: a source of {ngspice.REF_SLOW * 1e12:.0f} ps 10-90 % transition, 250 MHz",
        f"Vrefsrc refsrc 0 pulse(0 {{vdd}} {t0:.6e} {ramp:.6e} {ramp:.6e} {t_ref / 2 - ramp:.6e} {t_ref:.6e})",
        *ngspice.reference_driver("refsrc", "ref"),
        "* bbpd and retime on transistors, as in spice/boniq.sp, with the top's wire loads",
        "Xbbpd ref fb bb vdd 0 fbb bbpd",
        "Xret ref fb bb rst_n bb1 bb0 clk_log refok vdd 0 retime",
        *wire_loads(),
        "* the DCO (dco.va), fitted at the corner; pvt, acq and its noise at 0",
        f".model dcom boniq_dco fnom={fnom:.9e} lc0={lc0:.9e} lc_pvt=0 lc_acq=0 lc_tib={lc_tib:.9e} "
        f"lc_tfb={lc_tfb:.9e}",
        "Vzero zero 0 0",
        "Ndco zero zero ntib ntfb zero adv dcom",
        *therm8(),
        "* the dividers: fb and fbb from the DCO's time, released at fbph (set in the run), a fixed delay",
        "Vfbph fbph 0 1e6",
        f"Bfbs fbs 0 v = {{vdd}} * {shape}",
        f"Bfbbs fbbs 0 v = {{vdd}} * (1 - {shape})",
        f"Rfb fbs fb {FB_SOURCE_OHM:g}",
        f"Rfbb fbbs fbb {FB_SOURCE_OHM:g}",
        "* reset: rst_n rises half a reference period after fb's first edge",
        "Valign align 0 0",
        f"Brst rst_n 0 v = v(align) * {{vdd}} * max(0, min(1, (time - 1e-9*v(fbph) - {t_ref / 2:.6e})/20p))",
        "* the logic: pi_filter and mash111 through d_cosim, in_i = {clk_log rst_n bb1 bb0 cnt_mode s3 s2 s1 s0}",
        "Vlow lowc 0 0",
        ".model toD adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)",
        "Ain [clk_log rst_n bb1 bb0 lowc] [clk_log_d rst_n_d bb1_d bb0_d low_d] toD",
        f".model logic d_cosim simulation=\"ivlng\" sim_args=[\"./{vvp}\"] delay=10p",
        f"Alogic [clk_log_d rst_n_d bb1_d bb0_d low_d low_d low_d low_d low_d] [{t_bits} {f_bits}] logic",
        ".ic v(adv)=0",
        ".options method=trap",
        ".save v(ref) v(fb) v(fbb) v(bb) v(bb1) v(bb0) v(clk_log) v(rst_n) v(adv) v(ntib) v(ntfb)",
        ".control",
        "pre_osdi dco.osdi",
        "set num_threads=1",
        f"stop when time > {t0 + 0.4 * t_ref:.6e}",
        f"tran {tmax / 4:.3e} {stop:.6e} 0 {tmax:.3e}", "delete all",
        f"meas tran tref1 when v(ref)={vdd / 2:.6g} rise=1",
        f"let tfirst = (tref1 + {t_ref + landing_s:.6e}) * 1e9",
        "alter vfbph dc = $&tfirst",
        "alter valign dc = 1",
        *early_stop(t0 + 2.5 * t_ref, stop, t_ref),
        f"write {name}.raw",
        "rusage totiter traniter tranpoints trantime",
        ".endc", ".end", ""]
    return "\n".join(lines)


def early_stop(start, stop, t_ref):
    """Control lines that run the rest of the transient in chunks of CHUNK reference cycles and stop
    it once, over the last EARLY_CYCLES cycles, the DCO's time adv (fb's phase, less its pin's own
    delays) spans at most EARLY_SPAN_PS, its mean over their second half lies within EARLY_DRIFT_PS
    of its mean over their first, and the tib code spans at least EARLY_TIB_SPAN: the phase held
    and the proportional path moving both ways (decisions of both signs; at a turning point of the
    pull-in the decisions hold one sign and tib moves by the integral alone, 1/16 code a cycle).
    The run is then judged from its waveforms (settle_figures); a run that never stops goes on to
    the cap."""
    lines = ["let done = 0", "let k = 1"]
    count = int((stop - start) / (CHUNK * t_ref)) - 1
    lines += [f"while k <= {count} and done = 0",
              f"  let tk = {start:.6e} + k * {CHUNK * t_ref:.6e}",
              f"  let ta = tk - {EARLY_CYCLES * t_ref:.6e}",
              "  stop when time > $&tk", "  resume", "  delete all",
              f"  if k * {CHUNK} >= {EARLY_CYCLES}",
              "    meas tran amax max v(adv) from=$&ta to=$&tk",
              "    meas tran amin min v(adv) from=$&ta to=$&tk",
              "    meas tran tmax_ max v(ntib) from=$&ta to=$&tk",
              "    meas tran tmin_ min v(ntib) from=$&ta to=$&tk",
              f"    let tm = tk - {EARLY_CYCLES / 2 * t_ref:.6e}",
              "    meas tran aold avg v(adv) from=$&ta to=$&tm",
              "    meas tran anew avg v(adv) from=$&tm to=$&tk",
              f"    if amax - amin <= {EARLY_SPAN_PS:g} and tmax_ - tmin_ >= {EARLY_TIB_SPAN:g} "
              f"and abs(anew - aold) <= {EARLY_DRIFT_PS:g}",
              "      let done = 1",
              "      echo early stop: settled by adv and tib at $&tk",
              "    end",
              "  end",
              "  let k = k + 1",
              "end",
              "if done = 0", "  resume", "end"]
    return lines


def cpu_seconds():
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return children.ru_utime + children.ru_stime


def decisions_in(wave, start, vdd):
    """The decisions as the logic reads them: bb1 then bb0 at each clk_log rising edge after start."""
    t = wave["time"]
    edges = ngspice.crossings(t, wave["v(clk_log)"], vdd / 2)
    edges = edges[edges > start]
    bits = []
    for edge in edges:
        bits += [int(np.interp(edge, t, wave["v(bb1)"]) > vdd / 2), int(np.interp(edge, t, wave["v(bb0)"]) > vdd / 2)]
    return np.array(bits, dtype=float)


def edge_2080(t, v, vdd, after):
    """The mean 20-80 % rise time (s) of v's rising edges after `after` (fb's, as at bbpd's pin); each
    20 % crossing is paired with the next 80 % crossing (ngspice.transition_time). Raises when there
    is no whole edge."""
    t, v = _finite("time", t), _finite("wave", v)
    try:
        return ngspice.transition_time(t, v, vdd, True, low=0.2, high=0.8, after=after)
    except ValueError:
        raise RuntimeError("settle: no rising edge to measure") from None


def settling_run(folder, *, header, netlist, vdd, f_ref, tib_step_hz, tib_preset, fb_edge_s, landings_ps, cycles,
                 tmax=TMAX, judged=JUDGED, tfb_step_hz=None):
    """One settling run a landing (fb's first edge landing_ps from ref). Returns {landing_ps: figures}:
    settled (0/1), settle_cycles, lock_point_ps, drift_ps, spread_ps, landing_ps (as measured), tib_min,
    tib_max, fb_2080_ps (as simulated at the pin), cpu_s, why, and the trace (ref_s, error_ps, tib)."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for label, value in (("vdd", vdd), ("f_ref", f_ref), ("tib_step_hz", tib_step_hz), ("tib_preset", tib_preset),
                         ("fb_edge_s", fb_edge_s)):
        if not (isinstance(value, (int, float)) and math.isfinite(value)):
            raise ValueError(f"settle: {label} = {value!r} is not a number")
    if not (0 < fb_edge_s < 0.1 / f_ref and 1 <= tib_preset <= 60 and cycles >= judged + 5):
        raise ValueError(f"settle: fb edge {fb_edge_s:g} s, tib preset {tib_preset:g} or {cycles} cycles out of range")
    if tfb_step_hz is not None and not (isinstance(tfb_step_hz, (int, float)) and math.isfinite(tfb_step_hz)):
        raise ValueError(f"settle: tfb_step_hz = {tfb_step_hz!r} is not a number")
    fit = dco_fit(f_ref, tib_step_hz, tib_preset, tfb_step_hz)
    vvp = compile_blocks(folder, tib_preset)
    # the kit cells in a folder of their own: the caller's own kit_cells.sp in folder stays as it is
    (folder / "settle_kit").mkdir(exist_ok=True)
    kit = ngspice.kit_cells(folder / "settle_kit", [ngspice.REF_BUFFER])
    t_ref = 1 / f_ref
    results = {}
    for landing_ps in landings_ps:
        name = f"settle_{'m' if landing_ps < 0 else 'p'}{abs(landing_ps):g}".replace(".", "p")
        cpu0 = cpu_seconds()
        text = deck(name, header=header, netlist=netlist, kit=kit, vdd=vdd, f_ref=f_ref, fit=fit, fb_edge_s=fb_edge_s,
                    landing_s=landing_ps * 1e-12, cycles=cycles, vvp=vvp, tmax=tmax)
        log = ngspice.run(text, folder, name)
        cpu = cpu_seconds() - cpu0
        wave = ngspice.read_raw(folder / f"{name}.raw")
        t = wave["time"]
        ref = ngspice.crossings(t, wave["v(ref)"], vdd / 2)
        fb = ngspice.crossings(t, wave["v(fb)"], vdd / 2)
        if not len(fb):
            raise RuntimeError(f"{name}: fb never rose: the release did not happen")
        # the trace starts at the ref edge nearest fb's first edge (the landing)
        # ... to the last that an fb edge could follow before the run's end
        ref = ref[(ref > fb[0] - t_ref / 2) & (ref < t[-1] - t_ref / 2)]
        if not len(ref):
            raise RuntimeError(f"{name}: no ref edge after fb's first edge")
        landing = float(fb[0] - ref[0]) * 1e12
        window_start = ref[-judged] - t_ref / 2 if len(ref) >= judged else ref[0]
        figures = settle_figures(ref, fb, decisions_in(wave, window_start, vdd), t_ref, judged=judged)
        tib = np.interp(ref, t, wave["v(ntib)"])
        steps = re.search(r"(?i)transient timepoints\s*=\s*(\d+)", log)
        figures.update(early_stop=int("early stop: settled" in log), landing_ps=landing, tib_min=float(tib.min()), tib_max=float(tib.max()), cpu_s=cpu,
                       fb_2080_ps=edge_2080(t, wave["v(fb)"], vdd, fb[0] + t_ref / 2) * 1e12,
                       timepoints=int(steps[1]) if steps else -1, ref_s=ref, tib=tib, name=name)
        np.savetxt(folder / f"{name}_trace.csv",
                   np.column_stack([ref * 1e9, figures["errors_ps"], tib]), delimiter=",",
                   header="ref_edge_ns,fb_minus_ref_ps,tib_code", comments="")
        results[landing_ps] = figures
        print(f"note {name}: fb landed {landing:+.2f} ps from ref (asked {landing_ps:+.1f}); {figures['cycles']} "
              f"reference cycles{' (stopped early)' if figures['early_stop'] else ''}; {figures['why']}; lock point {figures['lock_point_ps']:+.2f} ps, settled from "
              f"cycle {figures['settle_cycles']}; tib {figures['tib_min']:.2f} to {figures['tib_max']:.2f}; fb's 20-80 % "
              f"at its pin {figures['fb_2080_ps']:.1f} ps (asked {fb_edge_s * 1e12:.1f}); {figures['timepoints']} "
              f"timepoints, {cpu:.0f} CPU-s", flush=True)
    return results
