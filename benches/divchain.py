#!/usr/bin/env python3
"""Bench `divchain`: the divider chain div2 -> cml2cmos -> div8 over the whole DCO range (a signoff
command bench, design review R8 and R14). One run of it is one corner and one mismatch sample.

One transient: bias, div2, cml2cmos and div8 as in spice/boniq.sp (div2 clocked from I with Q as
its dummy load, 2 fF on d2p and d2n, 10 fF on ck2g, fb and fbb), from ideal CML phases shaped like
qdiv's outputs (vcc to vcc - 0.3 V: qdiv's 270 ohm loads at 1.1 mA; edges of about the speed bench's
20 ps; Q a quarter period after I; 30 fF on each). The phases are a chirp: DCO/2 held at F_LO (DCO
6.8 GHz) until div8 has been released and fb has moved once (7 ns), then swept linearly to F_HI
(9.8 GHz) in 14 ns, then held for 1 ns (22 ns in all), so that every edge of fb and every step of
div8's state is checked against the input over the whole range in one run. div8 is released as in
the loop: a ref pulse with en low clears the release flops and div8 fills to 1111, en rises, and the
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
  fmax_ghz                              the highest DCO frequency up to which the divide-by-32 and
                                        the count are exact: the first event's frequency, or, with
                                        none, the frequency two ck2g periods before the last fb edge
  fmin_ghz                              the DCO frequency at fb's first counting edge
  fb_periods, count_windows             how many were checked
  thin_ox_vmax_v                        every terminal pair of every thin-oxide device of div2,
                                        cml2cmos and div8 over the whole run
The chirp rises 0.21 GHz a ns, 0.1 GHz a ck2g period: where a flop starts to resolve late, the
first event's frequency moves by a few tenths of a GHz with the run's timing (8.65, 8.78 and 9.10
GHz at ss_hot in three runs of this bench while it was written, with the release at other times
against the sweep), so fmax_ghz is that onset, not a sharp limit.
A chain that fails is a figure, not a failed bench: div8 not full (1111) at the release, a count
that never starts, or fb that stops are events at the frequency where they happen (F_LO at the
release), and fmax_ghz is then that frequency.
The deck is run and its thin-oxide stress walked by the sampler bench's own functions
(benches/sampler.py: simulate, thin_nodes); its operating point is tried as STARTS says.
CPU: designed to the CPU table's budget line (CI time split, "CPU table": 12 CPU-minutes in all CI,
here 11 runs: three corners and 8 samples at ss_hot, about 1.1 CPU-minutes a run): 22.0 ns at the
pinned 2.5 ps step, about 8900 timepoints, 47-60 s at the 150-190 timepoints a second this form
runs at. Measured: signoff sim at each corner (docs/ci-time.md, "Benches written after
the table").
Exits non-zero when a simulation fails, the input is not the phase the bench computes, or a chain
without any event does not cover 6.9-9.4 GHz with its checked fb periods (the bench's own timing).
"""

import os
import pathlib
import resource
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).parent))
import ngspice  # noqa: E402
import loop     # noqa: E402  (dc_seed: the DC sweep of vdd that seeds an operating point)
import sampler  # noqa: E402  (simulate, thin_nodes: the deck at the pinned step, the thin-oxide walk)

HEADER, NETLIST, DIR, VDD, VCC = ngspice.signoff_env("divchain", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR",
                                                     "SIGNOFF_VDD", "SIGNOFF_VCC")
DIR, VDD, VCC = pathlib.Path(DIR), float(VDD), float(VCC)

F_LO = 6.8e9 / 2        # DCO/2 at the start: below the range's 6.9 GHz
F_HI = 9.8e9 / 2        # DCO/2 at the end: above the range's 9.4 GHz, so that 9.4 lies in a checked fb period
F_RANGE_LO = 6.9e9      # the DCO range of the frequency plan (pvt span 6.9-9.4 GHz)
F_RANGE = 9.4e9
T_HOLD = 7.0e-9         # F_LO held until here: div8 filled, released, and fb's first counting edge (its
                        # first fall, at the count's second step) past: 5.8 ns at ss_hot, and a ck2g
                        # period more if the release latency moves by one (sampler bench, div8_release)
T_SWEEP = 14e-9         # the linear sweep: 0.21 GHz a ns, 0.1 GHz a ck2g period
T_TOP = 1.0e-9          # F_HI held after the sweep: fb edges come every 1.7 ns at 9.4 GHz, so one falls
                        # between 9.4 GHz (19.0 ns) plus two ck2g periods and the end (22.0 ns)
RUN_NS = (T_HOLD + T_SWEEP + T_TOP) * 1e9
SWING = 0.3             # qdiv's outputs: vcc to vcc - 0.3 V
SHARP = 5.5             # tanh(SHARP sin): 10-90 % in 2.2 / (2 pi 4 GHz SHARP) = 16 ps at 4 GHz
T_REF = 4e-9
CLEAR = (0.1e-9, 0.35e-9)   # a ref pulse with en low: the release flops take 0, and div8 fills with ones
# The operating point: ngspice's own first; where it fails (the HBTs' self-heating reads NaN in gmin
# stepping in some mismatch samples), again without the plain Newton start, then from the loop bench's
# DC sweep of vdd (loop.dc_seed). (1 Tohm from every node to ground, rshunt, rescued none of 24
# samples at ba0a685 and was dropped.)
STARTS = (("ngspice's own operating point", []), ("noopiter", [".options noopiter"]))
EN_AT = 2.9e-9          # after div2 has started (0.7 ns at ss_hot from the DC seed) and four ck edges
REL_AT = 3.2e-9         # the releasing ref rising edge; ref runs at 250 MHz from here
PHI0 = -0.3             # input phase at t = 0 (cycles), so that no edge sits at t = 0
# clk_log at the two ends of the reference range, 243.75 and 256.25 MHz (ref/2)
CLK_LOG = (2 / 243.75e6, 2 / 256.25e6)
STEP_LO = -3            # band_search's window: the step mod 8 read as -3..+4, 13..20 edges a clk_log
WINDOW_GRID = 20e-12
JOHNSON = {0b0000: 0, 0b0001: 1, 0b0011: 2, 0b0111: 3, 0b1111: 4, 0b1110: 5, 0b1100: 6, 0b1000: 7}
PORTS = {"xdiv2": ("ip in qp qn d2p d2n ib_div2 vcc 0", "div2"),
         "xc2c": ("d2p d2n ck2g ib_c2c vcc vdd 0", "cml2cmos"),
         "xdiv8": ("ck2g ref en fb s3 s2 s1 s0 vdd 0 fbb", "div8")}


def f_in(t):
    """DCO/2 at time t (Hz)."""
    t = np.asarray(t, dtype=float)
    ramp = np.clip((t - T_HOLD) / T_SWEEP, 0.0, 1.0)
    return F_LO + (F_HI - F_LO) * ramp


def phase(t):
    """Input phase (cycles of DCO/2) at time t: PHI0 plus the integral of f_in."""
    t = np.asarray(t, dtype=float)
    a = np.minimum(t, T_HOLD)
    s = np.clip(t - T_HOLD, 0.0, T_SWEEP)
    top = np.maximum(t - T_HOLD - T_SWEEP, 0.0)
    return PHI0 + F_LO * a + F_LO * s + 0.5 * (F_HI - F_LO) / T_SWEEP * s ** 2 + F_HI * top


def time_at(x):
    """The time at which the input phase reaches x (cycles)."""
    x = np.asarray(x, dtype=float)
    p_hold, p_sweep = phase(T_HOLD), phase(T_HOLD + T_SWEEP)
    k = (F_HI - F_LO) / T_SWEEP
    dx = np.clip(x - p_hold, 0.0, None)
    s = (-F_LO + np.sqrt(F_LO ** 2 + 2 * k * dx)) / k
    return np.where(x <= p_hold, (x - PHI0) / F_LO,
                    np.where(x <= p_sweep, T_HOLD + s, T_HOLD + T_SWEEP + (x - p_sweep) / F_HI))


def cml_sources():
    """qdiv's four phases as behavioural sources of the chirp's phase: each vcc - 0.15 V plus 0.15 V times
    tanh(SHARP sin(2 pi (phase - offset))), which crosses its mid level exactly where the phase does
    and swings vcc to vcc - 0.3 V; SHARP gives a 10-90 % edge of 16 ps at 4 GHz (the speed bench's 20 ps
    ramps). A source without breakpoints keeps the run at the pinned step's 405 timepoints a ns."""
    k = (F_HI - F_LO) / T_SWEEP
    lines = [f".param th={T_HOLD:.6e} ts={T_SWEEP:.6e} flo={F_LO:.6e} fhi={F_HI:.6e} kch={k:.6e} phi0={PHI0}",
             "* the input phase in cycles: held at flo, swept linearly, held at fhi",
             ".func chirp(t) {phi0 + flo*min(t,th) + flo*min(max(t-th,0),ts) + 0.5*kch*min(max(t-th,0),ts)**2"
             " + fhi*max(t-th-ts,0)}"]
    for name, offset, sign in (("ip", 0.0, 1), ("in", 0.0, -1), ("qp", 0.25, 1), ("qn", 0.25, -1)):
        lines.append(f"B{name} {name} 0 v = {{vcc}} - {SWING / 2} + {sign * SWING / 2}"
                     f"*tanh({SHARP}*sin(2*pi*(chirp(time) - {offset})))")
    return lines


def ref_source(stop):
    pts = [(0.0, 0.0), (CLEAR[0] - 10e-12, 0.0), (CLEAR[0] + 10e-12, VDD), (CLEAR[1] - 10e-12, VDD), (CLEAR[1] + 10e-12, 0.0)]
    c = REL_AT
    while c < stop:
        pts += [(c - 10e-12, 0.0), (c + 10e-12, VDD), (c + T_REF / 2 - 10e-12, VDD), (c + T_REF / 2 + 10e-12, 0.0)]
        c += T_REF
    return "Vref ref 0 " + sampler.pwl(pts)


def deck_body(stop):
    return ["Vvcc vcc 0 {vcc}", "Vvdd vdd 0 {vdd}",
            "* the chip's bias sinks 50 uA out of iref, as in spice/boniq.sp",
            "Iiref iref 0 50u",
            "Xbias iref ib_core ib_buf ib_qdiv ib_div2 ib_c2c ib_iq ib_ddi ib_ddq vg vcc vdd 0 bias",
            "* qdiv's outputs: I (ip, in) and Q (qp, qn) a quarter period later, each with 30 fF outside",
            *cml_sources(),
            "Cli ip 0 30f", "Clin in 0 30f", "Clq qp 0 30f", "Clqn qn 0 30f",
            ref_source(stop),
            f"Ven en 0 pwl(0 0 {EN_AT:.4e} 0 {EN_AT + 20e-12:.4e} {{vdd}})",
            "* the chain as in spice/boniq.sp, with its wire loads",
            *[f"X{name[1:]} {ports} {cell}" for name, (ports, cell) in PORTS.items()],
            "Cw_d2p d2p 0 2f", "Cw_d2n d2n 0 2f", "Cw_ck2g ck2g 0 10f", "Cw_fb fb 0 10f", "Cw_fbb fbb 0 10f",
            "Cw_ref ref 0 10f"]


def check_source(t, w):
    """The simulated I crossings against the phase function (the bench's own bookkeeping)."""
    up = ngspice.crossings(t, w["v(ip)"] - w["v(in)"], 0.0)
    want = time_at(np.round(phase(up)))
    worst = float(np.max(abs(up - want))) if len(up) else np.inf
    if worst > 2e-12:
        raise RuntimeError(f"the input's rising crossings lie up to {worst * 1e12:.1f} ps off the phase function")


def states(t, w):
    """div8's state at every timepoint: (code, position or -1 when it is not a Johnson code)."""
    code = np.zeros(len(t), dtype=int)
    for k in range(4):
        code |= (w[f"v(s{k})"] > VDD / 2).astype(int) << k
    pos = np.array([JOHNSON.get(int(c), -1) for c in code])
    return code, pos


def clocked(edge):
    """The time an event on a wrong edge is attributed to: two ck2g periods before that edge, since the
    ck2g edge that clocked it lies within about one period (the chain's latency) before it."""
    return edge - 4 / f_in(edge)


def count_checks(t, w, start, stop):
    """div8's state against the input from the count's start (start: its first step); returns
    (events [(time, what)], step times, clk_log windows read)."""
    code, pos = states(t, w)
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
        lo, hi = v[i - 1] - VDD / 2, v[i] - VDD / 2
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
        c = sum(int(np.interp(when, t, w[f"v(s{k})"]) > VDD / 2) << k for k in range(4))
        return JOHNSON.get(c, -1)

    windows = 0
    for period in CLK_LOG:
        for ta in np.arange(steps[0], stop - period, WINDOW_GRID):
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


def fb_checks(t, w, start, stop):
    """fb's periods, rising edge to rising edge and falling edge to falling edge, from its first edges
    after start (the count's start: from div8's held 1111, fb = s1 first falls at the second step)."""
    events, edges = [], []
    for rising in (True, False):
        kind = "rising" if rising else "falling"
        got = ngspice.crossings(t, w["v(fb)"], VDD / 2, rising)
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


def fbb_checks(t, w, start, stop):
    """fbb's edges against fb's opposite edges from start (fb's first counting edge)."""
    events = []
    for fb_rising in (True, False):
        fb = ngspice.crossings(t, w["v(fb)"], VDD / 2, rising=fb_rising)
        fbb = ngspice.crossings(t, w["v(fbb)"], VDD / 2, rising=not fb_rising)
        fb = fb[(fb >= start) & (fb < stop - 0.5e-9)]
        for edge in fb:
            half_ck = 1 / f_in(edge)      # half a ck2g period = one DCO/2 cycle
            near = fbb[np.argmin(abs(fbb - edge))] if len(fbb) else np.inf
            if abs(near - edge) >= half_ck:
                events.append((clocked(edge), f"fbb {'falls' if fb_rising else 'rises'} {(near - edge) * 1e12:+.0f} ps "
                                              f"from fb's edge at {edge * 1e9:.3f} ns"))
    return events


def main():
    corner, seed = os.environ.get("SIGNOFF_CORNER"), os.environ.get("SIGNOFF_SEED")
    stop = RUN_NS * 1e-9
    print(f"note: corner {corner}, seed {seed}, max step {sampler.TMAX * 1e12:.2f} ps; DCO {2 * F_LO / 1e9:.2f} GHz "
          f"to {T_HOLD * 1e9:.1f} ns, swept to {2 * F_HI / 1e9:.2f} GHz by {(T_HOLD + T_SWEEP) * 1e9:.1f} ns, "
          f"held to {RUN_NS:.1f} ns", flush=True)
    body = deck_body(stop)
    instances = [(name, ports.split(), cell) for name, (ports, cell) in PORTS.items()]
    saves = ["ip", "in", "ck2g", "fb", "fbb", "s3", "s2", "s1", "s0", "ref", "en"]
    w = None
    for label, extra in STARTS:
        try:
            w = sampler.simulate("divchain", body + extra, instances, stop, saves)
            break
        except ngspice.SimulationFailed as failed:
            print(f"note: from {label} the run failed ({str(failed)[:120]})", flush=True)
    if w is None:
        # the DC seed's deck includes the models and cells itself; sampler.simulate adds them to the run's
        seed = loop.dc_seed("divchain", [f".include \"{HEADER}\"", f".include \"{NETLIST}\"", *body])
        w = sampler.simulate("divchain", body + seed, instances, stop, saves)
    t = w["time"]
    check_source(t, w)
    # the start: div8 held at 1111 when ref releases it, then its first step; a chain that fails here
    # fails at F_LO, and its checks run from the release
    start_events = []
    held = [float(np.interp(REL_AT, t, w[f"v(s{k})"])) for k in range(4)]
    if min(held) < VDD / 2:
        start_events.append((REL_AT, f"div8 not held at 1111 at the release (s0..s3 {', '.join(f'{v:.2f}' for v in held)} V)"))
    code, _ = states(t, w)
    moved = np.nonzero((t[1:] > REL_AT) & (code[1:] != code[:-1]))[0]
    start = t[moved[0] + 1] if len(moved) else REL_AT
    if not len(moved):
        start_events.append((REL_AT, "div8's state never moved after the release"))
    fb_events, fb_edges = fb_checks(t, w, start, stop)
    counting = [e[0] for e in fb_edges if len(e)]
    first_fb = min(counting) if counting else None
    last_fb = max(e[-1] for e in fb_edges if len(e)) if counting else None
    count_events, steps, windows = count_checks(t, w, start, stop)
    count_events = start_events + count_events
    fbb_events = fbb_checks(t, w, first_fb, stop) if counting else []
    print(f"note: {len(t)} timepoints; " + (f"the count starts {(start - REL_AT) * 1e12:.0f} ps after the releasing "
          "ref edge" if len(moved) else "the count never starts") + (f", fb's first counting edge {(first_fb - REL_AT) * 1e9:.3f}"
          " ns after it" if counting else ", fb never moves") + f"; {len(steps)} steps checked", flush=True)

    def in_range(events):
        return [e for e in events if 2 * f_in(e[0]) <= F_RANGE]
    for label, events in (("fb", fb_events), ("count", count_events), ("fbb", fbb_events)):
        for when, what in events[:6]:
            where = "in the range" if 2 * f_in(when) <= F_RANGE else "above the range"
            print(f"note: {label} error at {when * 1e9:.3f} ns, DCO {2 * f_in(when) / 1e9:.3f} GHz ({where}): {what}")
        if len(events) > 6:
            print(f"note: {label}: {len(events) - 6} more events")
    print(f"fb_periods = {sum(max(len(e) - 1, 0) for e in fb_edges)}")
    print(f"count_windows = {windows}")
    print(f"fb_errors = {len(in_range(fb_events))}")
    print(f"count_errors = {len(in_range(count_events))}")
    print(f"fbb_errors = {len(in_range(fbb_events))}")
    print(f"errors = {len(in_range(fb_events)) + len(in_range(count_events))}")
    print(f"note: above {F_RANGE / 1e9:.1f} GHz: {len(fb_events) + len(count_events) - len(in_range(fb_events + count_events))} "
          f"divide and count events, {len(fbb_events) - len(in_range(fbb_events))} fbb events")
    failing = [when for when, _ in fb_events + count_events]
    if not failing and (2 * f_in(first_fb) > F_RANGE_LO or 2 * f_in(clocked(last_fb)) < F_RANGE):
        raise RuntimeError("the checked fb periods do not cover the range 6.9-9.4 GHz")
    fmax = 2 * f_in(min(failing)) if failing else 2 * f_in(clocked(last_fb))
    if counting:
        print(f"fmin_ghz = {2 * f_in(first_fb) / 1e9:.4f}")
    else:
        print("note: fb never moved after the release: no fmin_ghz")
    print(f"fmax_ghz = {fmax / 1e9:.4f}")
    worst = max(sampler.STRESS, key=lambda s: s[1])
    print(f"thin_ox_vmax_v = {worst[1]:.4f}")
    for block, (peak, path) in sorted(sampler.BLOCK_STRESS.items()):
        print(f"note: thin-oxide stress in {block}: {peak:.4f} V on {path}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"note: ngspice CPU {used.ru_utime + used.ru_stime:.1f} s in all, for {RUN_NS:.1f} ns ({len(t)} timepoints)")


if __name__ == "__main__":
    ngspice.run_in_background()   # off the loop bench's path in CI (benches/ngspice.py)
    ngspice.bench_main("divchain", main)
