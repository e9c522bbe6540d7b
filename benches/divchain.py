#!/usr/bin/env python3
"""Bench `divchain`: the divider chain div2 -> cml2cmos -> div8 over the whole DCO range (a signoff
command bench, design review R8 and R14). One run of it is one corner and one mismatch sample.

One transient: bias, div2, cml2cmos and div8 as in spice/boniq.sp (div2 clocked from I with Q as
its dummy load, 2 fF on d2p and d2n, 10 fF on ck2g, fb and fbb), from qdiv's four phases as qdiv
drives them (design review R25): on each, qdiv's own load, the kit's rppd of its size (270 ohm at tt,
following the corner's res), is the source impedance, and its share of qdiv's 1.1 mA tail current,
steered by the input's phase with the edges of about the speed bench's 20 ps, pulls it down; Q a
quarter period after I. Each phase is loaded as in the IP: the port's 30 fF of serializer input and
wire, div2, the duty detectors on I and on Q and the I-Q detector (their choppers' switches into
their limiters and XORs; LOADS). Only qdiv's own collectors and skew-trim loads are not on the phases
(qdiv is not in the bench: its tail current is the source). The phases are a chirp: DCO/2 held at
F_LO (DCO 6.8 GHz) until div8 has been released and fb has moved once (7 ns), then swept linearly to
F_HI (9.8 GHz) in 14 ns, then held for 1 ns (22 ns in all), so that every edge of fb and every step of
div8's state is checked against the input over the whole range in one run. div8 is released as in
the loop, ref reaching its pin through the reference driver (design review R20): a ref pulse with en
low clears the release flops and div8 fills to 1111, en rises, and the
next ref rising edge (ref then runs at 250 MHz) releases the count.
Checks, from the count's start (div8's first step after the release). An event on a wrong edge is
attributed to the DCO frequency two ck2g periods before that edge (the ck2g edge that clocked it
lies within about one period, the chain's latency, before it); a clk_log window's event to the
window's end (its count depends on every frequency in it):
  fb      every fb period, rising edge to rising edge and falling edge to falling edge (50 % of
          vdd), spans 16 cycles of the input phases, 32 DCO cycles, within +-0.5 cycle; and after
          the last edge of each kind no more than 16.5 cycles pass without one;
  count   div8's state s3..s0, read at vdd/2 at every timepoint as the logic's flops read it, is a
          Johnson code at every instant and moves one step forward at a time; each step is one
          DCO/4 cycle (the input phase at a step, in DCO/4 cycles, less the step's number, moves
          slowly with the chain's latency: a dropped or added edge moves it by a whole cycle, a
          flop that resolves late near its limit by part of one; a move of more than half a cycle
          is an event), and none is missing at the end; and the count as the logic forms it
          (pi_filter's decode of two samples one clk_log apart, the step mod 8 read in band_search's
          window of 13..20 edges) is the number of steps between them, for clk_log at 121.875 and
          128.125 MHz and sample instants every 20 ps;
  fbb     each edge of fbb lies within half a ck2g period of fb's opposite edge (design review R13:
          fb and its complement from twin flops; a late fbb edge belongs to another ck edge).
Prints, as "name = number":
  fb_errors, count_errors, fbb_errors   events attributed to at most F_RANGE (9.4 GHz); those above
                                        it are printed as notes and count in no figure
  errors                                fb_errors + count_errors: the divide-by-32 and the count
  band_errors, band_fbb_errors          the same (fb and count; fbb) attributed to at most F_BAND (8.2
                                        GHz, the DCO at the top reference, 256.25 MHz): the lock range,
                                        from the release on, so a count that never starts counts here
  fmax_ghz                              the highest DCO frequency up to which the divide-by-32 and
                                        the count are exact: the first event's frequency, or, with
                                        none, the frequency two ck2g periods before the last fb edge
  fmin_ghz                              the DCO frequency at fb's first counting edge
  fb_periods, count_windows             how many were checked
  thin_ox_vmax_v                        every terminal pair of every thin-oxide device of div2,
                                        cml2cmos and div8 over the whole run
  ck2g_duty_min_pct, ck2g_duty_max_pct  ck2g's least and largest duty (high time over the period,
                                        at vdd/2) over its periods from the release to the end of
                                        the run; a ck2g that stops counts its stopped stretch as a
                                        period of 0 or 100 % (design review R28)
The chirp rises 0.21 GHz a ns, 0.1 GHz a ck2g period: where a flop starts to resolve late, the
first event's frequency moves by a few tenths of a GHz with the run's timing (8.65, 8.78 and 9.10
GHz at ss_hot in three runs of this bench while it was written, with the release at other times
against the sweep), so fmax_ghz is that onset, not a sharp limit.
A chain that fails is a figure, not a failed bench: div8 not full (1111) at the release, a count
that never starts, or fb that stops are events at the frequency where they happen (F_LO at the
release), and fmax_ghz is then that frequency.
The deck is run and its thin-oxide stress walked by the sampler bench's own functions
(benches/sampler.py: simulate, thin_nodes) over div2, cml2cmos and div8; its operating point is tried
as STARTS says. The walk's step is the pinned 2.5 ps; BONIQ_DIVCHAIN_STEP_PS=1.25 runs the same deck at
half of it, the walk's convergence check (not in CI).
The measurements (check_source, pin_delay, states, clocked, count_checks, fb_checks, fbb_checks,
fmax_hz, judge, which forms every figure but the thin-oxide one and the duty, and ck2g_duty) are tested in tests/test_divchain.py.
CPU: designed to the CPU table's budget line (CI time split, "CPU table": 12 CPU-minutes in all CI,
then 11 runs: three corners and 8 samples at ss_hot, about 1.1 CPU-minutes a run; the crossing rows add 28
runs of about 40 CPU-seconds): 22.0 ns at the
pinned 2.5 ps step, about 8900 timepoints, 47-60 s at the 150-190 timepoints a second this form
runs at. Measured: signoff sim at each corner (docs/ci-time.md, "Benches written after
the table"); with the detectors on the phases, 29.6-35.7 s of ngspice a run at the three corners
(signoff sim at 63dc92c, no mismatch).
Exits non-zero when a cell is missing from $SIGNOFF_NETLIST, a simulation fails, the run is garbled or
truncated, the input is not the phase the bench computes, I at the pins does not follow it, or a chain
without any event does not cover 6.9-9.4 GHz with its checked fb periods (the bench's own timing).
"""

import os
import pathlib
import resource
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).parent))
import ngspice  # noqa: E402
import detector  # noqa: E402  (STEER: qdiv's edge, one figure for both benches' phases)

# signoff's environment is read by main() (setup), so that the measurement functions below can be
# imported and tested without a run; main() imports loop (dc_seed: the DC sweep of vdd that seeds an
# operating point) and sampler (simulate, thin_nodes, ref_lines: the deck at the pinned step, the
# thin-oxide walk, ref through the reference driver), whose own imports read that environment.
HEADER = NETLIST = DIR = VDD = VCC = None

F_LO = 6.8e9 / 2        # DCO/2 at the start: below the range's 6.9 GHz
F_HI = 9.8e9 / 2        # DCO/2 at the end: above the range's 9.4 GHz, so that 9.4 lies in a checked fb period
F_RANGE_LO = 6.9e9      # the DCO range of the frequency plan (pvt span 6.9-9.4 GHz)
F_RANGE = 9.4e9
F_BAND = 8.2e9          # the lock range's top, 32 x 256.25 MHz: the band figures count every event from the
                        # release (at F_LO's 6.8 GHz) up to it, so a count that never starts is one
T_HOLD = 7.0e-9         # F_LO held until here: div8 filled, released, and fb's first counting edge (its
                        # first fall, at the count's second step) past: 5.8 ns at ss_hot, and a ck2g
                        # period more if the release latency moves by one (sampler bench, div8_release)
T_SWEEP = 14e-9         # the linear sweep: 0.21 GHz a ns, 0.1 GHz a ck2g period
T_TOP = 1.0e-9          # F_HI held after the sweep: fb edges come every 1.7 ns at 9.4 GHz, so one falls
                        # between 9.4 GHz (19.0 ns) plus two ck2g periods and the end (22.0 ns)
RUN_NS = (T_HOLD + T_SWEEP + T_TOP) * 1e9
# qdiv's outputs as qdiv makes them (xschem/qdiv.sch): each phase is pulled up to vcc by qdiv's own
# load, an rppd of w 2 um and l 1.8 um (270 ohm at tt), and down by its share of qdiv's tail current,
# 22 x the bias block's 50 uA = 1.1 mA, which the latch's pair steers between the two sides. The bench
# keeps that load, as the kit's rppd of the same size (so it follows the corner's res as qdiv's does),
# and replaces only the steering pair by a current steered by the chirp's phase.
QDIV_LOAD = "rppd w=2e-6 l=1.8e-6 m=1 b=0"
I_TAIL = 1.1e-3
STEER = detector.STEER  # the steered current goes as tanh(STEER sin) / tanh(STEER), as the detector
                        # bench's phases: qdiv's own edge at the loaded node (67-68 ps 10-90 % differential,
                        # against qdiv's 69-70 ps on the tank: tools/qdiv_edge.py); a sharper steering
                        # (tanh(5.5 sin), 16 ps) gave about 51 ps at the pins, faster than qdiv's
RAMP = 0.2e-9           # the steering's amplitude ramps up from 0 in this: the operating point is found with
                        # every phase at its mid level, as the detector bench's (with the detectors' HBTs on
                        # the phases, 4 of 8 ss_hot samples found none from a steered start, 63dc92c)
PORT_LOAD = 30e-15      # each phase into 30 fF of serializer input and wire (architecture, macro ports)
STEP_ENV = "BONIQ_DIVCHAIN_STEP_PS"   # a maximum step other than the pinned one (the thin-oxide walk's
                                      # convergence: the same run at half the step); signoff runs the pinned one
T_REF = 4e-9
CLEAR = (0.1e-9, 0.35e-9)   # a ref pulse with en low: the release flops take 0, and div8 fills with ones
# The operating point: ngspice's own first; where it fails (the HBTs' self-heating reads NaN in gmin
# stepping in some mismatch samples), again without the plain Newton start, then from the loop bench's
# DC sweep of vdd (loop.dc_seed). (1 Tohm from every node to ground, rshunt, rescued none of 24
# samples at ba0a685 and was dropped.)
STARTS = (("ngspice's own operating point", []), ("noopiter", [".options noopiter"]))
EN_AT = 2.9e-9          # after div2 has started (0.7 ns at ss_hot from the DC seed) and four ck edges
REL_AT = 3.2e-9         # the releasing ref rising edge (of ref's source); ref runs at 250 MHz from here
PHI0 = -0.3             # input phase at t = 0 (cycles), so that no edge sits at t = 0
# clk_log at the two ends of the reference range, 243.75 and 256.25 MHz (ref/2)
CLK_LOG = (2 / 243.75e6, 2 / 256.25e6)
STEP_LO = -3            # band_search's window: the step mod 8 read as -3..+4, 13..20 edges a clk_log
WINDOW_GRID = 20e-12
JOHNSON = {0b0000: 0, 0b0001: 1, 0b0011: 2, 0b0111: 3, 0b1111: 4, 0b1110: 5, 0b1100: 6, 0b1000: 7}
PORTS = {"xdiv2": ("ip in qp qn d2p d2n ib_div2 vcc 0", "div2"),
         "xc2c": ("d2p d2n ck2g ib_c2c vcc vdd 0", "cml2cmos"),
         "xdiv8": ("ck2g ref en fb s3 s2 s1 s0 vdd 0 fbb", "div8")}
# The other blocks on the four phases in the IP (spice/boniq.sp): the duty detectors on I and on Q and
# the I-Q detector, each taking the phases through its chopper's switches into its limiter or XOR, chop
# held low (a chop state lasts a comparison, far longer than this run), biased from the bias block;
# their outputs go to the comparators, which are left out (behind the detectors' RC, they do not load
# the phases). They load the phases only: the thin-oxide walk covers the chain (PORTS).
LOADS = {"xddi": ("ip in chop_d ddi_p ddi_n ib_ddi vcc vdd 0", "duty_det"),
         "xddq": ("qp qn chop_d ddq_p ddq_n ib_ddq vcc vdd 0", "duty_det"),
         "xiq": ("ip in qp qn chop_q iq_p iq_n ib_iq vcc 0", "iq_det")}
CHAIN = ("v(fb)", "v(fbb)", "v(s0)", "v(s1)", "v(s2)", "v(s3)")    # the chain's outputs that judge reads


def finite(x, what):
    """x as a float array; a missing or non-finite value raises ValueError (an empty array is no edge,
    not an error: fb that never moves is a figure)."""
    try:
        a = np.asarray(x, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{what}: not a number ({x!r})") from None
    if not np.all(np.isfinite(a)):
        raise ValueError(f"{what}: not finite")
    return a


def checked(t, w, names, stop=None):
    """t and the waves names of w (a run's vectors), each checked: every name there, every wave as long
    as t and finite, t rising from 0 and, where stop is given, reaching it (a truncated run raises).
    Raises ValueError."""
    t = finite(t, "time")
    if t.ndim != 1 or len(t) < 3 or np.any(np.diff(t) <= 0) or t[0] != 0:
        raise ValueError("time: not a rising record from 0")
    if stop is not None and t[-1] < stop - 1e-12:
        raise ValueError(f"the run ends at {t[-1] * 1e9:.3f} ns, not {stop * 1e9:.3f} ns")
    for name in names:
        if name not in w:
            raise ValueError(f"the run has no {name}")
        v = finite(w[name], name)
        if v.shape != t.shape:
            raise ValueError(f"{name} has {v.size} points, time {t.size}")
    return t


def f_in(t):
    """DCO/2 at time t (Hz)."""
    t = finite(t, "f_in's time")
    ramp = np.clip((t - T_HOLD) / T_SWEEP, 0.0, 1.0)
    return F_LO + (F_HI - F_LO) * ramp


def phase(t):
    """Input phase (cycles of DCO/2) at time t: PHI0 plus the integral of f_in."""
    t = finite(t, "phase's time")
    a = np.minimum(t, T_HOLD)
    s = np.clip(t - T_HOLD, 0.0, T_SWEEP)
    top = np.maximum(t - T_HOLD - T_SWEEP, 0.0)
    return PHI0 + F_LO * a + F_LO * s + 0.5 * (F_HI - F_LO) / T_SWEEP * s ** 2 + F_HI * top


def time_at(x):
    """The time at which the input phase reaches x (cycles)."""
    x = finite(x, "time_at's phase")
    p_hold, p_sweep = phase(T_HOLD), phase(T_HOLD + T_SWEEP)
    k = (F_HI - F_LO) / T_SWEEP
    dx = np.clip(x - p_hold, 0.0, None)
    s = (-F_LO + np.sqrt(F_LO ** 2 + 2 * k * dx)) / k
    return np.where(x <= p_hold, (x - PHI0) / F_LO,
                    np.where(x <= p_sweep, T_HOLD + s, T_HOLD + T_SWEEP + (x - p_sweep) / F_HI))


def cml_sources(f_lo=F_LO, f_hi=F_HI):
    """qdiv's four phases, as qdiv drives them: on each, qdiv's load (the kit's rppd, QDIV_LOAD) from
    vcc and its share of the tail current I_TAIL, steered by the chirp's phase: I_TAIL (1 - d) / 2 out
    of ip and I_TAIL (1 + d) / 2 out of in, d = ramp(t) tanh(STEER sin(2 pi (phase - offset))) / tanh(STEER) the
    steering (node dri for I, drq for Q a quarter cycle later), ramp rising from 0 to 1 in RAMP. ip - in then crosses 0 where the phase does,
    delayed by the load's RC alike on every edge; the swing is I_TAIL times the corner's rppd (0.3 V
    at tt). A source without breakpoints keeps the run at the pinned step's 405 timepoints a ns. f_lo and
    f_hi (DCO/2, Hz) are the bench's sweep unless given (equal: a fixed frequency, the model bench's
    divider run)."""
    k = (f_hi - f_lo) / T_SWEEP
    lines = [f".param th={T_HOLD:.6e} ts={T_SWEEP:.6e} flo={f_lo:.6e} fhi={f_hi:.6e} kch={k:.6e} phi0={PHI0}",
             "* the input phase in cycles: held at flo, swept linearly, held at fhi",
             ".func chirp(t) {phi0 + flo*min(t,th) + flo*min(max(t-th,0),ts) + 0.5*kch*min(max(t-th,0),ts)**2"
             " + fhi*max(t-th-ts,0)}",
             "* the steering of qdiv's latch pairs (dimensionless, -1 to 1): I, and Q a quarter cycle later, its",
             "* amplitude ramped up from the balanced operating point",
             f".func ramp(t) {{min(t/{RAMP:.4e}, 1)}}",
             f"Bdri dri 0 v = ramp(time)*tanh({STEER}*sin(2*pi*chirp(time)))/tanh({STEER})",
             f"Bdrq drq 0 v = ramp(time)*tanh({STEER}*sin(2*pi*(chirp(time) - 0.25)))/tanh({STEER})",
             f"* each phase: qdiv's load from vcc, the source impedance the phases have in the IP (270 ohm at tt),",
             f"* and the pair's collector current of {I_TAIL * 1e3:.1f} mA steered by the phase, into the node"]
    for name, drive, sign in (("ip", "dri", -1), ("in", "dri", 1), ("qp", "drq", -1), ("qn", "drq", 1)):
        lines += [f"XRl{name} vcc {name} 0 {QDIV_LOAD}",
                  f"Bi{name} {name} 0 i = {I_TAIL / 2:.6g}*(1 {'+' if sign > 0 else '-'} v({drive}))"]
    return lines


def ref_source(stop):
    """ref at the pin through the reference driver (design review R20; sampler.ref_lines: ref's source at
    the slower end of its stated transition, 500 ohm, the kit's buffer, the wire): a pulse with en low
    (CLEAR), then 250 MHz from REL_AT."""
    import sampler
    rises = list(np.arange(REL_AT, stop - T_REF / 2, T_REF))
    return sampler.ref_lines((CLEAR,), rises, ngspice.REF_SLOW)


def deck_body(stop, f_lo=F_LO, f_hi=F_HI):
    """The bench's circuit for a run of stop seconds, the phases swept from f_lo to f_hi (DCO/2, Hz)."""
    return ["Vvcc vcc 0 {vcc}", "Vvdd vdd 0 {vdd}",
            "* the chip's bias sinks 50 uA out of iref, as in spice/boniq.sp",
            "Iiref iref 0 50u",
            "Xbias iref ib_core ib_buf ib_qdiv ib_div2 ib_c2c ib_iq ib_ddi ib_ddq vg vcc vdd 0 bias",
            "* qdiv's outputs: I (ip, in) and Q (qp, qn) a quarter period later, as qdiv drives them",
            *cml_sources(f_lo, f_hi),
            "* what loads the phases in the IP: the port's 30 fF of serializer input and wire on each, div2 (below)",
            "* and the duty and I-Q detectors, chop held low",
            *[f"Cl{name} {name} 0 {PORT_LOAD:g}" for name in ("ip", "in", "qp", "qn")],
            *[f"X{name[1:]} {ports} {cell}" for name, (ports, cell) in LOADS.items()],
            "Vchop_d chop_d 0 0", "Vchop_q chop_q 0 0",
            *ref_source(stop),
            f"Ven en 0 pwl(0 0 {EN_AT:.4e} 0 {EN_AT + 20e-12:.4e} {{vdd}})",
            "* the chain as in spice/boniq.sp, with its wire loads",
            *[f"X{name[1:]} {ports} {cell}" for name, (ports, cell) in PORTS.items()],
            "Cw_d2p d2p 0 2f", "Cw_d2n d2n 0 2f", "Cw_ck2g ck2g 0 10f", "Cw_fb fb 0 10f", "Cw_fbb fbb 0 10f"]


def check_source(t, w):
    """The I steering's rising crossings against the phase function (the bench's own bookkeeping): each
    within 2 ps of an integer phase, one in every input cycle of the run. Raises RuntimeError when they
    are not, ValueError on a garbled run."""
    t = checked(t, w, ("v(dri)",))
    up = ngspice.crossings(t, w["v(dri)"], 0.0)
    cycles = int(np.floor(phase(t[-1]))) - int(np.ceil(phase(t[0]))) + 1
    if len(up) != cycles:
        raise RuntimeError(f"the input's steering crosses 0 rising {len(up)} times, the phase function {cycles}")
    want = time_at(np.round(phase(up)))
    worst = float(np.max(abs(up - want)))
    if worst > 2e-12:
        raise RuntimeError(f"the input's rising crossings lie up to {worst * 1e12:.1f} ps off the phase function")


def pin_delay(t, w):
    """(least, largest) delay (s) of I's rising crossings at the pins (ip - in) after its steering's
    (dri): the load's RC into the pins. A crossing missing at the pins, or one more than a quarter
    input cycle late or early, raises RuntimeError; a garbled run ValueError."""
    t = checked(t, w, ("v(dri)", "v(ip)", "v(in)"))
    drive = ngspice.crossings(t, w["v(dri)"], 0.0)
    pins = ngspice.crossings(t, w["v(ip)"] - w["v(in)"], 0.0)
    if not len(drive) or len(pins) != len(drive):
        raise RuntimeError(f"I crosses rising {len(pins)} times at the pins, {len(drive)} at its steering")
    delay = pins - drive
    if np.any(abs(delay) > 0.25 / f_in(drive)):
        raise RuntimeError(f"I at the pins lies {delay.min() * 1e12:.1f} to {delay.max() * 1e12:.1f} ps from its "
                           "steering, beyond a quarter cycle")
    return float(delay.min()), float(delay.max())


def states(t, w, vdd):
    """div8's state at every timepoint: (code, position or -1 when it is not a Johnson code), each bit
    read at vdd/2."""
    t = checked(t, w, [f"v(s{k})" for k in range(4)])
    code = np.zeros(len(t), dtype=int)
    for k in range(4):
        code |= (w[f"v(s{k})"] > vdd / 2).astype(int) << k
    pos = np.array([JOHNSON.get(int(c), -1) for c in code])
    return code, pos


def clocked(edge):
    """The time an event on a wrong edge is attributed to: two ck2g periods before that edge, since the
    ck2g edge that clocked it lies within about one period (the chain's latency) before it."""
    edge = finite(edge, "clocked's edge")
    return edge - 4 / f_in(edge)


def count_checks(t, w, start, stop, vdd):
    """div8's state against the input from the count's start (start: its first step); returns
    (events [(time, what)], step times, clk_log windows read)."""
    code, pos = states(t, w, vdd)
    t = np.asarray(t, dtype=float)
    start, stop = float(finite(start, "the count's start")), float(finite(stop, "the run's end"))
    idx = np.nonzero((t >= start - 10e-12) & (t <= stop))[0]
    events, steps = [], []
    bad = False
    for i in idx[1:]:
        if pos[i] < 0:
            if not bad:
                events.append((clocked(t[i]), "not a Johnson code"))
            bad = True
            continue
        bad = False
        if code[i] == code[i - 1]:
            continue
        j = i - 1
        while j > idx[0] and pos[j] < 0:
            j -= 1
        if pos[j] < 0 or (pos[i] - pos[j]) % 8 != 1:
            events.append((clocked(t[i]), f"state step {pos[j]} -> {pos[i]}"))
        # the step's time: the changing bit's crossing of vdd/2 between the two timepoints
        changed = [k for k in range(4) if (code[i] ^ code[i - 1]) >> k & 1]
        v = w[f"v(s{changed[0]})"]
        lo, hi = v[i - 1] - vdd / 2, v[i] - vdd / 2
        steps.append(t[i - 1] + lo / (lo - hi) * (t[i] - t[i - 1]) if lo != hi else t[i])
    steps = np.array(steps)
    if len(steps) < 2:
        gap = (phase(stop) - phase(start)) / 2
        events.append((start, f"div8's state moved {len(steps)} times in {gap:.1f} DCO/4 cycles"))
        return events, steps, 0
    # each step one DCO/4 cycle: the input phase in DCO/4 cycles at a step less the step's number
    # moves slowly with the chain's latency; a dropped or added edge moves it by a whole cycle, a
    # flop that resolves late near its limit by part of one
    r = phase(steps) / 2 - np.arange(len(steps))
    for k in np.nonzero(abs(np.diff(r)) > 0.5)[0]:
        events.append((clocked(steps[k + 1]), f"step {k + 1}: {np.diff(r)[k]:+.2f} DCO/4 cycles"))
    missing = phase(stop) / 2 - r[-1] - (len(steps) - 1)
    if missing >= 1.5:
        events.append((steps[-1], f"{int(missing - 0.5)} DCO/4 cycles without a step at the end"))

    # the count as the logic reads it: two samples one clk_log apart, each bit read at vdd/2 on the
    # waveform interpolated as the step times are
    def read(when):
        c = sum(int(np.interp(when, t, w[f"v(s{k})"]) > vdd / 2) << k for k in range(4))
        return JOHNSON.get(c, -1)

    # the sample instants from half a grid step after the first step: an instant on a step's crossing
    # reads the bit at vdd/2 to within rounding, either side, and a window from it read one edge more
    # than it counts in about one run of seven (design failures, divider chain: ss_hot at 88d610e)
    windows = 0
    for period in CLK_LOG:
        for ta in np.arange(steps[0] + WINDOW_GRID / 2, stop - period, WINDOW_GRID):
            tb = ta + period
            pa, pb = read(ta), read(tb)
            windows += 1
            true = int(np.sum((steps > ta) & (steps <= tb)))
            # a window's event is attributed to its end, its highest frequency
            if pa < 0 or pb < 0:
                events.append((tb, "a sample reads no Johnson code"))
                continue
            step = (pb - pa) % 8
            if step > STEP_LO + 7:
                step -= 8
            if 16 + step != true:
                events.append((tb, f"read {16 + step} edges in a clk_log, {true} steps"))
    return events, steps, windows


def fb_checks(t, w, start, stop, vdd):
    """fb's periods, rising edge to rising edge and falling edge to falling edge, from its first edges
    after start (the count's start: from div8's held 1111, fb = s1 first falls at the second step);
    returns (events, [rising edges, falling edges])."""
    t = checked(t, w, ("v(fb)",))
    start, stop = float(finite(start, "the count's start")), float(finite(stop, "the run's end"))
    events, edges = [], []
    for rising in (True, False):
        kind = "rising" if rising else "falling"
        got = ngspice.crossings(t, w["v(fb)"], vdd / 2, rising)
        got = got[(got > start) & (got < stop)]
        span = np.diff(phase(got))
        for k in np.nonzero(abs(span - 16) > 0.5)[0]:
            events.append((clocked(got[k + 1]), f"fb period ({kind} edges) of {span[k]:.2f} input cycles, "
                                               f"ending at {got[k + 1] * 1e9:.3f} ns"))
        last = got[-1] if len(got) else start
        left = phase(stop) - phase(last)
        if left > 16.5:
            events.append((last, f"{left:.1f} input cycles after the last {kind} fb edge (from {last * 1e9:.3f} ns)"))
        edges.append(got)
    return events, edges


def fbb_checks(t, w, start, stop, vdd):
    """fbb's edges against fb's opposite edges from start (fb's first counting edge): an fbb edge more
    than half a ck2g period from the fb edge is an event; returns the events."""
    t = checked(t, w, ("v(fb)", "v(fbb)"))
    start, stop = float(finite(start, "fb's first edge")), float(finite(stop, "the run's end"))
    events = []
    for fb_rising in (True, False):
        fb = ngspice.crossings(t, w["v(fb)"], vdd / 2, rising=fb_rising)
        fbb = ngspice.crossings(t, w["v(fbb)"], vdd / 2, rising=not fb_rising)
        fb = fb[(fb >= start) & (fb < stop - 0.5e-9)]
        for edge in fb:
            half_ck = 1 / f_in(edge)      # half a ck2g period = one DCO/2 cycle
            near = fbb[np.argmin(abs(fbb - edge))] if len(fbb) else np.inf
            if abs(near - edge) >= half_ck:
                events.append((clocked(edge), f"fbb {'falls' if fb_rising else 'rises'} {(near - edge) * 1e12:+.0f} ps "
                                              f"from fb's edge at {edge * 1e9:.3f} ns"))
    return events


def in_range(events, top=F_RANGE):
    """The events attributed to at most top (F_RANGE unless given)."""
    return [e for e in events if 2 * f_in(e[0]) <= top]


def fmax_hz(failing, last_fb):
    """fmax: the DCO frequency at the first (earliest) of the failing events' times, in whatever order
    they come, or, with none, two ck2g periods before the last fb edge."""
    if len(failing):
        return float(2 * f_in(min(float(finite(x, "an event's time")) for x in failing)))
    if last_fb is None:
        raise ValueError("fmax: no event and no fb edge")
    return float(2 * f_in(clocked(last_fb)))


def judge(t, w, vdd, stop):
    """Every check of the chain on a run (t, w: its vectors; vdd; stop: the run's end), from div8's
    release on the ref edge at REL_AT: returns (lines, figures), lines being what the bench prints
    (notes and "name = number" lines) and figures {name: value} of the "name = number" lines. A garbled
    or truncated run raises ValueError; a chain that never counts is a figure, not a failure."""
    t = checked(t, w, CHAIN, stop)
    lines = []
    # the start: div8 held at 1111 when ref releases it, then its first step; a chain that fails here
    # fails at F_LO, and its checks run from the release
    start_events = []
    held = [float(np.interp(REL_AT, t, w[f"v(s{k})"])) for k in range(4)]
    if min(held) < vdd / 2:
        start_events.append((REL_AT, f"div8 not held at 1111 at the release (s0..s3 {', '.join(f'{v:.2f}' for v in held)} V)"))
    code, _ = states(t, w, vdd)
    moved = np.nonzero((t[1:] > REL_AT) & (code[1:] != code[:-1]))[0]
    start = t[moved[0] + 1] if len(moved) else REL_AT
    if not len(moved):
        start_events.append((REL_AT, "div8's state never moved after the release"))
    fb_events, fb_edges = fb_checks(t, w, start, stop, vdd)
    counting = [e[0] for e in fb_edges if len(e)]
    first_fb = min(counting) if counting else None
    last_fb = max(e[-1] for e in fb_edges if len(e)) if counting else None
    count_events, steps, windows = count_checks(t, w, start, stop, vdd)
    count_events = start_events + count_events
    fbb_events = fbb_checks(t, w, first_fb, stop, vdd) if counting else []
    lines.append(f"note: {len(t)} timepoints; " + (f"the count starts {(start - REL_AT) * 1e12:.0f} ps after the releasing "
                 "ref edge's source" if len(moved) else "the count never starts") +
                 (f", fb's first counting edge {(first_fb - REL_AT) * 1e9:.3f} ns after it" if counting else ", fb never moves") +
                 f"; {len(steps)} steps checked")
    for label, events in (("fb", fb_events), ("count", count_events), ("fbb", fbb_events)):
        for when, what in events[:6]:
            where = "in the range" if 2 * f_in(when) <= F_RANGE else "above the range"
            lines.append(f"note: {label} error at {when * 1e9:.3f} ns, DCO {2 * f_in(when) / 1e9:.3f} GHz ({where}): {what}")
        if len(events) > 6:
            lines.append(f"note: {label}: {len(events) - 6} more events")
    figures = {"fb_periods": sum(max(len(e) - 1, 0) for e in fb_edges), "count_windows": windows,
               "fb_errors": len(in_range(fb_events)), "count_errors": len(in_range(count_events)),
               "fbb_errors": len(in_range(fbb_events))}
    figures["errors"] = figures["fb_errors"] + figures["count_errors"]
    figures["band_errors"] = len(in_range(fb_events, F_BAND)) + len(in_range(count_events, F_BAND))
    figures["band_fbb_errors"] = len(in_range(fbb_events, F_BAND))
    above = len(fb_events) + len(count_events) - figures["errors"]
    failing = [when for when, _ in fb_events + count_events]
    if not failing and (2 * f_in(first_fb) > F_RANGE_LO or 2 * f_in(clocked(last_fb)) < F_RANGE):
        raise RuntimeError("the checked fb periods do not cover the range 6.9-9.4 GHz")
    if counting:
        figures["fmin_ghz"] = round(float(2 * f_in(first_fb)) / 1e9, 4)
    figures["fmax_ghz"] = round(fmax_hz(failing, last_fb) / 1e9, 4)
    lines += [f"{name} = {figures[name]}" for name in ("fb_periods", "count_windows", "fb_errors", "count_errors",
                                                     "fbb_errors", "errors", "band_errors", "band_fbb_errors")]
    lines.append(f"note: above {F_RANGE / 1e9:.1f} GHz: {above} divide and count events, "
                 f"{len(fbb_events) - figures['fbb_errors']} fbb events")
    lines.append(f"fmin_ghz = {figures['fmin_ghz']:.4f}" if counting else "note: fb never moved after the release: no fmin_ghz")
    lines.append(f"fmax_ghz = {figures['fmax_ghz']:.4f}")
    return lines, figures


def ck2g_duty(t, w, vdd, start, stop):
    """ck2g's duty over [start, stop]: (least %, largest %, periods). Each period runs from a rising
    crossing of vdd/2 to the next; its duty is the time to the falling crossing between them over the
    period. Where ck2g stops (no edge for more than two ck2g periods, 4 / f_in, at the end of the
    window: the stretch from its last edge; or fewer than two rising edges in it: the whole window),
    the stopped stretch counts as one more period of the share of its timepoints above vdd/2 (0 %
    stopped low, 100 % high). A garbled run raises
    ValueError."""
    t = checked(t, w, ("v(ck2g)",))
    start, stop = float(finite(start, "the duty's start")), float(finite(stop, "the duty's end"))
    if not t[0] <= start < stop <= t[-1] + 1e-12:
        raise ValueError(f"the duty's window {start * 1e9:.3f}-{stop * 1e9:.3f} ns lies outside the run")
    v = w["v(ck2g)"]
    rises = ngspice.crossings(t, v, vdd / 2, True)
    falls = ngspice.crossings(t, v, vdd / 2, False)
    rises = rises[(rises >= start) & (rises <= stop)]
    duties = []
    for a, b in zip(rises[:-1], rises[1:]):
        fall = falls[(falls > a) & (falls < b)]
        duties.append(100.0 * (fall[0] - a) / (b - a) if len(fall) else 100.0)
    edges = np.concatenate([rises, falls[(falls >= start) & (falls <= stop)]])
    tail = float(edges.max()) if len(rises) > 1 else start
    if len(rises) < 2 or stop - tail > 4 / float(f_in(tail)):
        inside = (t >= tail) & (t <= stop)
        duties.append(100.0 * float(np.mean(v[inside] > vdd / 2)))
    return float(min(duties)), float(max(duties)), max(len(rises) - 1, 0)


def duty_lines(t, w, vdd, stop):
    """The lines the bench prints on ck2g's duty, from the release (REL_AT) to the end of the run."""
    lo, hi, periods = ck2g_duty(t, w, vdd, REL_AT, stop)
    return [f"note: ck2g's duty over {periods} periods from the release to the end of the run",
            f"ck2g_duty_min_pct = {lo:.2f}", f"ck2g_duty_max_pct = {hi:.2f}"]


def setup():
    """signoff's environment into the module's globals; outside signoff the bench stops here."""
    global HEADER, NETLIST, DIR, VDD, VCC
    HEADER, NETLIST, DIR, VDD, VCC = ngspice.signoff_env("divchain", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR",
                                                         "SIGNOFF_VDD", "SIGNOFF_VCC")
    DIR, VDD, VCC = pathlib.Path(DIR), float(VDD), float(VCC)


def main():
    setup()
    import loop      # noqa: E402  (dc_seed)
    import sampler   # noqa: E402  (simulate, thin_nodes, TMAX, STRESS, BLOCK_STRESS)
    corner, seed = os.environ.get("SIGNOFF_CORNER"), os.environ.get("SIGNOFF_SEED")
    if os.environ.get(STEP_ENV):
        sampler.TMAX = float(finite(float(os.environ[STEP_ENV]), STEP_ENV)) * 1e-12
        print(f"note: {STEP_ENV}: the maximum step is {sampler.TMAX * 1e12:.3f} ps, not the pinned 2.5 ps")
    stop = RUN_NS * 1e-9
    print(f"note: corner {corner}, seed {seed}, max step {sampler.TMAX * 1e12:.2f} ps; DCO {2 * F_LO / 1e9:.2f} GHz "
          f"to {T_HOLD * 1e9:.1f} ns, swept to {2 * F_HI / 1e9:.2f} GHz by {(T_HOLD + T_SWEEP) * 1e9:.1f} ns, "
          f"held to {RUN_NS:.1f} ns", flush=True)
    have = ngspice.subcircuits(pathlib.Path(NETLIST).read_text())
    missing = sorted({cell for _, cell in [*PORTS.values(), *LOADS.values()]} - set(have))
    if missing:
        raise RuntimeError(f"$SIGNOFF_NETLIST has no {', '.join(missing)}: the bench's cells in signoff/boniq.toml "
                           "must list the chain and the phases' loads")
    body = deck_body(stop)
    instances = [(name, ports.split(), cell) for name, (ports, cell) in PORTS.items()]
    saves = ["dri", "ip", "in", "qp", "qn", "ck2g", "fb", "fbb", "s3", "s2", "s1", "s0", "ref", "en"]
    w = None
    for label, extra in STARTS:
        try:
            w = sampler.simulate("divchain", body + extra, instances, stop, saves)
            break
        except ngspice.SimulationFailed as failed:
            print(f"note: from {label} the run failed ({str(failed)[:120]})", flush=True)
    if w is None:
        # the DC seed's deck includes the models and cells itself; sampler.simulate adds them to the run's
        kit = [f".include \"{ngspice.kit_cells(DIR, [ngspice.REF_BUFFER])}\""]
        seed = loop.dc_seed("divchain", [f".include \"{HEADER}\"", f".include \"{NETLIST}\"", *kit, *body])
        w = sampler.simulate("divchain", body + seed, instances, stop, saves)
    t = w["time"]
    check_source(t, w)
    lo, hi = pin_delay(t, w)
    swing = [float(np.max(w[f"v({n})"][t > 1e-9]) - np.min(w[f"v({n})"][t > 1e-9])) for n in ("ip", "in", "qp", "qn")]
    print(f"note: I at the pins crosses {lo * 1e12:.1f} to {hi * 1e12:.1f} ps after its steering (qdiv's load into the "
          f"pins); the phases swing {min(swing):.3f} to {max(swing):.3f} V")
    lines, _ = judge(t, w, VDD, stop)
    print("\n".join(lines + duty_lines(t, w, VDD, stop)), flush=True)
    worst = max(sampler.STRESS, key=lambda s: s[1])
    print(f"thin_ox_vmax_v = {worst[1]:.4f}")
    for block, (peak, path) in sorted(sampler.BLOCK_STRESS.items()):
        print(f"note: thin-oxide stress in {block}: {peak:.4f} V on {path}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"note: ngspice CPU {used.ru_utime + used.ru_stime:.1f} s in all, for {RUN_NS:.1f} ns ({len(t)} timepoints)")


if __name__ == "__main__":
    ngspice.run_in_background()   # off the loop bench's path in CI (benches/ngspice.py)
    ngspice.bench_main("divchain", main)
