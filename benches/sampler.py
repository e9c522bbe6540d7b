#!/usr/bin/env python3
"""Bench `sampler`: where bbpd decides on the fb and fbb edges that div8 gives (a signoff command bench,
design review R13, R14 and R20). One run of it is one corner and one mismatch sample (signoff seeds it).

ref enters every deck as the chip gives it (design review R20; benches/ngspice.py, reference_driver):
a source whose 10-90 % edges take one end of REF_TRANSITIONS (50 or 150 ps), through 500 ohm into
the kit's sg13g2_buf_4 on its own supply, then 44 ohm and 20 fF of wire to the IP's ref pin (node
ref). Every edge and error below is measured at that pin, never at the source. The bench runs at
both ends of the transition and prints each figure at each end (NAME_t50, NAME_t150); the
unsuffixed figure, which the rows read, is the worse of the two ends (the larger; the larger in
magnitude, sign kept, for offset_ps, fbb_skew_ps and the branch points; the lower and the higher
end of the two release windows).

The 2 GHz clock is an ideal 25 ps-edge source (cml2cmos gives a rail-to-rail edge of that order).
 1. `land_tNN`: div8, bbpd and retime as in spice/boniq.sp (10 fF on ref, fb and fbb, 2 fF on bb),
    with div8 released on the ref edge at 4.2 ns (a ref pulse with en low at 0.3 ns clears the
    release flops first). It gives where fb's first rising edge lands against ref, fb's and fbb's
    10-90 % edges, their crossing against fb's 50 % point (fbb_skew_ps), ref's own 10-90 % edges at
    the pin (ref_pin_rise_ps, ref_pin_fall_ps), and the kickback: the largest move of fb and of fbb
    within 300 ps of ref's rising edge near 2.8 ns and its falling edge near 3.3 ns (at the pin),
    while div8 holds and fb and fbb stand still.
 2. `rel_tNN_k`: div8 alone, runs of about 4.5 ns that bisect the ck phase (of the rising edge after
    the releasing ref edge at the pin) at which the count's start (s0's first fall) jumps by one ck
    period: six runs at the slower end (the two ends of a ck period, then four halvings, 31 ps);
    at the faster end two runs, at that end's last bracket, show whether the jump lies in the same
    bracket (then the release window is the same to the bisection's step, and is printed so), and
    the full bisection runs only where it does not. With `land`, that gives the release window:
    over all phases of a 2 GHz ck, fb's first rising edge lands between release_lo_ps and
    release_hi_ps of ref (a window one ck period wide); release_ps is the larger of their
    magnitudes (the architecture asks for +-250 ps).
 3. `dec_tNN_k`: the decision point, bisected in six runs after a probe run. To keep within the budget these runs hold
    div8's last stage only: its flops A and B, its clock buffers, the inverter into B and the fb and
    fbb drivers (every device as in div8's netlist), fed with an ideal s0 and the ideal clock, into
    bbpd (no retime; its gate load on bb is a further 2 fF). Each run has four reference cycles:
    fb 60 ps early (bb = 1), a test error for the branch after a 1, fb 60 ps late (bb = 0), a test
    error for the branch after a 0. Errors e = fb minus ref at their 50 % points at the pins, read
    from the waveforms; the source's edges are placed earlier by the driver's delay, measured in the
    probe run (dec_tNN_probe); each branch's bracket starts at +-40 ps and halves every run (1.25 ps
    after six).
Prints, as "name = value", at each end and as the worse of the two: offset_ps (the mean of the two
branches' decision points: the fb-ref error at which bb turns over), hysteresis_ps (after-0 point
minus after-1 point, in magnitude), aperture_ps, kickback_mv, fb_rise_ps, fb_fall_ps, fbb_skew_ps,
release_lo_ps, release_hi_ps, release_ps, thin_ox_vmax_v (every terminal pair of every thin-oxide
device of div8, bbpd and retime in every run of that end; the kit's buffer is the chip's, not the
IP's, and is not walked), ref_pin_rise_ps and ref_pin_fall_ps.
aperture_ps: the width of the fb-ref window in which bb's decision is not yet certain, taken as the
window in which ref-to-bb exceeds its value at the 60 ps preconditioning errors by more than 100 ps;
from the test cycles, each branch fitted as t = a - tau * ln|e - e_branch|, the window is
2 |e - e_branch| where that fit reaches the 60 ps delay plus 100 ps (the mean of the two branches).
Exits non-zero when a simulation fails or a figure cannot be formed.
"""

import os
import pathlib
import re
import resource
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).parent))
import ngspice  # noqa: E402

TMAX = 2.5e-12          # the pinned maximum step that every bench shares (design review R6)
T_REF = 4e-9            # 250 MHz reference
T_CK = 0.5e-9           # 2 GHz: DCO/4 at 8 GHz
PRE_PS = 60.0           # the preconditioning error of each branch
BRACKET_PS = 40.0       # each branch's first bracket: -40 to +40 ps (the driver's edge moved the point to
                        # +17.5 ps at tt without mismatch, and mismatch moves it by about +-10 ps)
RUNS = 6                # bisection runs: 1.25 ps brackets
REL_STEPS = 6           # release runs: the two ends of a ck period, then four halvings (31 ps)
APERTURE_EXTRA = 100e-12
# div8's last stage, by device name in its netlist: flops A and B, the inverter into B, the clock
# buffers and the fb and fbb drivers (see xschem/div8.sch)
LAST_STAGE = re.compile(r"^xm(a|b)[a-z]{2}$|^xms0b[pn]$|^xmck[npt][pn]$|^xmf[pd][pn]$|^xmb[pd][pn]$")

HEADER, NETLIST, DIR, VDD = ngspice.signoff_env("sampler", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
DIR, VDD = pathlib.Path(DIR), float(VDD)
SUBCKTS = ngspice.subcircuits(pathlib.Path(NETLIST).read_text())
STRESS = []             # (run, vmax, device) of every run
BLOCK_STRESS = {}       # top instance: (vmax, device) over every run
CPU = {}                # run: ngspice CPU seconds
# How the row figure is formed from the two ends' figures (ngspice.worse_end)
WORSE = {"fb_rise_ps": "max", "fb_fall_ps": "max", "fbb_skew_ps": "magnitude", "kickback_mv": "max",
         "ref_pin_rise_ps": "max", "ref_pin_fall_ps": "max",
         "release_lo_ps": "min", "release_hi_ps": "max", "release_ps": "max",
         "decide_after1_ps": "magnitude", "decide_after0_ps": "magnitude", "offset_ps": "magnitude",
         "hysteresis_ps": "max", "decide_worst_ps": "max", "aperture_ps": "max", "thin_ox_vmax_v": "max"}


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v:.4g}" for t, v in points) + ")"


def tag(transition):
    """The name of an end of the reference's transition in figures and runs: t50, t150."""
    return f"t{round(transition * 1e12)}"


def ref_lines(pulses, rises, transition):
    """ref from the bench's source to the IP's pin (node ref): a PWL at node ref_src whose linear edges
    take transition from 10 to 90 %, centred at the times given (pulses: (rise, fall) pairs; rises: a
    rising edge at each, falling T_REF / 2 later), then the project's reference driver
    (ngspice.reference_driver: 500 ohm, the kit's buffer on its own supply, the wire)."""
    ramp = ngspice.ref_ramp(transition)
    pts = [(0.0, 0.0)]
    for a, b in sorted([*pulses, *((c, c + T_REF / 2) for c in rises)]):
        if a - ramp / 2 <= pts[-1][0] or b - a <= ramp:
            raise RuntimeError(f"ref's source: the edges at {a * 1e9:.3f} and {b * 1e9:.3f} ns do not fit "
                               f"{ramp * 1e12:.1f} ps ramps")
        pts += [(a - ramp / 2, 0.0), (a + ramp / 2, VDD), (b - ramp / 2, VDD), (b + ramp / 2, 0.0)]
    return ["Vref ref_src 0 " + pwl(pts), *ngspice.reference_driver("ref_src", "ref")]


def ref_source(rises, transition):
    """ref at the pin with a rising edge of the source centred at each time in rises, falling 2 ns later."""
    return ref_lines((), rises, transition)


def pin_edge(edges, at, run):
    """The edge of ref at the pin (edges: its crossings of vdd/2) that the source's edge at at gives: the
    first within 0.5 ns after it."""
    later = edges[(edges > at) & (edges < at + 0.5e-9)]
    if not len(later):
        raise RuntimeError(f"{run}: no edge of ref at the pin within 0.5 ns of its source's edge at {at * 1e9:.3f} ns")
    return float(later[0])


def last_stage_subckt():
    """div8's last stage as its own subcircuit div8_last (ck s0 fb fbb vdd vss): the devices' lines as in
    the netlist, nets kept."""
    text = re.sub(r"\n\+", " ", pathlib.Path(NETLIST).read_text())
    body = re.search(r"^\.subckt div8 (.*?)$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not body:
        raise RuntimeError("div8 is not in the netlist")
    lines = [line for line in body[2].splitlines() if line.strip() and LAST_STAGE.match(line.split()[0].lower())]
    if len(lines) != 2 * 12 + 2 + 6 + 8:
        raise RuntimeError(f"div8's last stage: {len(lines)} devices found by name, 40 expected")
    return [".subckt div8_last ck s0 fb fbb vdd vss", *lines, ".ends"]


def thin_nodes(instances):
    """(path, terminal nodes) of every thin-oxide device under the deck's instances."""
    found = []
    for name, nodes, cell in instances:
        found += [(path, terms[:4]) for kind, path, terms in ngspice.devices(SUBCKTS, name, nodes, cell)
                  if kind in ngspice.THIN]
    return found


def simulate(name, body, instances, stop, saves=()):
    """Run one deck of the bench at the pinned step; the thin-oxide walk covers the instances given (the
    IP's blocks, not the reference driver's kit buffer). A deck with the reference driver includes the
    kit's buffer (ngspice.kit_cells)."""
    thin = thin_nodes(instances)
    nodes = sorted({n for _, terms in thin for n in terms if n not in ("0", "gnd")} | set(saves))
    kit = ([f".include \"{ngspice.kit_cells(DIR, [ngspice.REF_BUFFER])}\""]
           if any(ngspice.REF_BUFFER in line for line in body) else [])
    deck = [f"* BONIQ sampler bench: {name}", f".include \"{HEADER}\"", f".include \"{NETLIST}\"", *kit, *body,
            ".options method=trap", ".save " + " ".join(f"v({n})" for n in nodes),
            f".tran {TMAX:.3e} {stop:.6e} 0 {TMAX:.3e}",
            ".control", "set num_threads=1", "run", f"write {name}.raw", ".endc", ".end", ""]
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    ngspice.run("\n".join(deck), DIR, name)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    CPU[name] = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    wave = ngspice.read_raw(DIR / f"{name}.raw")
    vmax, where = 0.0, ""
    for path, terms in thin:
        peak = float(ngspice.terminal_stress(wave, terms)[0].max())
        if peak > vmax:
            vmax, where = peak, path
        block = path.split(".")[0]
        if peak > BLOCK_STRESS.get(block, (0.0, ""))[0]:
            BLOCK_STRESS[block] = (peak, path)
    STRESS.append((name, vmax, where))
    return wave


def chain_body(ck_delay, ref, en_at):
    return ["Vvdd vdd 0 {vdd}", *ref,
            f"Vck ck 0 pulse(0 {{vdd}} {ck_delay:.6e} 25p 25p {T_CK / 2 - 25e-12:.6e} {T_CK:.6e})",
            f"Ven en 0 pwl(0 0 {en_at:.6e} 0 {en_at + 20e-12:.6e} {{vdd}})",
            "Cw_ref ref 0 10f", "Cw_fb fb 0 10f", "Cw_fbb fbb 0 10f"]


# ref: a pulse at 0.3 ns with en low, one at 2.8-3.3 ns while div8 holds (kickback), then the releasing edge at 4.2 ns
# (the source's edges; at the pin each comes the driver's delay later)
CLEAR_AT = 0.3e-9        # a first ref pulse with en low: flop R takes 0, so run = 0 whatever the flops' start
KICK_AT = 2.8e-9         # ref's pulse while div8 holds (fb and fbb still)
REL_EDGE = 4.2e-9
EN_AT = 3.6e-9
LAND_PULSES = ((CLEAR_AT, CLEAR_AT + 0.5e-9), (KICK_AT, KICK_AT + 0.5e-9))


def edge_times(t, v, rising):
    """The mean 10-90 % time of v's full-swing edges, each within 0.5 ns (ngspice.transition_time)."""
    try:
        return ngspice.transition_time(t, v, VDD, rising, within=0.5e-9)
    except ValueError:
        raise RuntimeError("no full-swing edge") from None


def land(transition=ngspice.REF_SLOW):
    """The chain with retime at one end of ref's transition: fb's landing after div8's release and the
    count's start (both against ref's edges at the pin), fb's, fbb's and ref's own edges at the pins,
    fbb's skew, the kickback, and the driver's delay from the source's 50 % point to the pin's."""
    run = f"land_{tag(transition)}"
    body = chain_body(0.0, ref_lines(LAND_PULSES, [REL_EDGE, REL_EDGE + T_REF], transition), EN_AT) + [
        "Vrst rst_n 0 pwl(0 0 0.2n 0 0.22n {vdd})", "Cw_bb bb 0 2f",
        "Xdiv8 ck ref en fb s3 s2 s1 s0 vdd 0 fbb div8",
        "Xbbpd ref fb bb vdd 0 fbb bbpd",
        "Xret ref fb bb rst_n bb1 bb0 clk_log refok vdd 0 retime"]
    instances = [("xdiv8", "ck ref en fb s3 s2 s1 s0 vdd 0 fbb".split(), "div8"),
                 ("xbbpd", "ref fb bb vdd 0 fbb".split(), "bbpd"),
                 ("xret", "ref fb bb rst_n bb1 bb0 clk_log refok vdd 0".split(), "retime")]
    stop = REL_EDGE + T_REF + 0.6e-9
    w = simulate(run, body, instances, stop, ["ref", "ck", "fb", "fbb", "bb", "s0", "xdiv8.run"])
    t = w["time"]
    ref_up = ngspice.crossings(t, w["v(ref)"], VDD / 2)
    ref_down = ngspice.crossings(t, w["v(ref)"], VDD / 2, rising=False)
    released = pin_edge(ref_up, REL_EDGE, run)           # the releasing edge at the pin
    after = pin_edge(ref_up, REL_EDGE + T_REF, run)      # the edge fb lands against
    fb_up = ngspice.crossings(t, w["v(fb)"], VDD / 2)
    fb_up = fb_up[fb_up > released + T_REF / 2]
    if not len(fb_up):
        raise RuntimeError(f"{run}: fb did not rise after div8's release")
    landing = fb_up[0] - after
    if abs(landing) > T_REF / 2:
        raise RuntimeError(f"{run}: fb's first rising edge is {landing * 1e12:+.1f} ps from the next ref edge")
    run_up = ngspice.crossings(t, w["v(xdiv8.run)"], VDD / 2)
    run_up = run_up[run_up > released]
    if not len(run_up):
        raise RuntimeError(f"{run}: run did not rise after the releasing ref edge")
    s0_down = ngspice.crossings(t, w["v(s0)"], VDD / 2, rising=False)
    s0_down = s0_down[s0_down > released]
    if not len(s0_down):
        raise RuntimeError(f"{run}: the count did not start after the release")
    # the crossing of fb and fbb against fb's own 50 % point, on the landing edge
    m = (t > fb_up[0] - T_CK) & (t < min(fb_up[0] + T_CK, t[-1]))
    cross = ngspice.crossings(t[m], w["v(fb)"][m] - w["v(fbb)"][m], 0.0)
    if not len(cross):
        raise RuntimeError(f"{run}: fb and fbb did not cross")
    kick = 0.0
    for edge in (pin_edge(ref_up, KICK_AT, run), pin_edge(ref_down, KICK_AT + 0.5e-9, run)):
        m = (t > edge - 0.05e-9) & (t < edge + 0.3e-9)
        kick = max(kick, float(np.max(abs(w["v(fb)"][m] - VDD))), float(np.max(abs(w["v(fbb)"][m]))))
    hold = (t > KICK_AT - 0.2e-9) & (t < REL_EDGE - 0.4e-9)
    if np.any(w["v(fb)"][hold] < VDD / 2) or np.any(w["v(fbb)"][hold] > VDD / 2):
        raise RuntimeError(f"{run}: fb and fbb did not hold (fb high, fbb low) before the release")
    return {"landing": landing, "start": s0_down[0] - released, "skew": cross[0] - fb_up[0],
            "fb_rise": edge_times(t, w["v(fb)"], True), "fb_fall": edge_times(t, w["v(fb)"], False),
            "fbb_rise": edge_times(t, w["v(fbb)"], True), "fbb_fall": edge_times(t, w["v(fbb)"], False),
            "ref_rise": edge_times(t, w["v(ref)"], True), "ref_fall": edge_times(t, w["v(ref)"], False),
            "kick": kick, "delay": released - REL_EDGE}


REL_R = 2.8e-9          # the release runs: en low through a ref pulse at 0.1 ns (the count is held, 1111, four ck
                        # edges later), en up at 2.4 ns, released at 2.8 ns (at the pin)


def count_start(phi, k, transition=ngspice.REF_SLOW, delay=0.0):
    """One release run: the ck rising edge set at REL_R + phi, the source's releasing edge delay before
    REL_R (delay: the driver's, from the land run), so that the pin's edge lies near REL_R. Returns s0's
    first fall after the release (the count's first step) minus that ck edge, a whole number of ck
    periods plus flop 0's clk-to-q, and the ck phase as run: the ck edge minus the pin's releasing edge."""
    run = f"rel_{tag(transition)}_{k}"
    rise_delay = (REL_R + phi - 12.5e-12) % T_CK      # ck's rising edge crosses vdd/2 at REL_R + phi
    body = chain_body(rise_delay, ref_lines(((0.1e-9, 0.35e-9),), [REL_R - delay], transition), REL_R - 0.4e-9) + [
        "Xdiv8 ck ref en fb s3 s2 s1 s0 vdd 0 fbb div8"]
    w = simulate(run, body, [("xdiv8", "ck ref en fb s3 s2 s1 s0 vdd 0 fbb".split(), "div8")],
                 REL_R + phi + 3 * T_CK + 0.45e-9, ["ref", "ck", "s0"])
    edge = pin_edge(ngspice.crossings(w["time"], w["v(ref)"], VDD / 2), REL_R - delay, run)
    down = ngspice.crossings(w["time"], w["v(s0)"], VDD / 2, rising=False)
    down = down[down > edge]
    if not len(down):
        raise RuntimeError(f"{run}: the count did not start within three ck periods of the release")
    return down[0] - (REL_R + phi), REL_R + phi - edge


def release_boundary(transition=ngspice.REF_SLOW, delay=0.0):
    """The ck phase phi* (of the rising edge after the releasing ref edge at the pin) at which the count's
    start jumps by one ck period, bisected in REL_STEPS runs, and the count start just above it. Returns
    (phi*, count start, bracket), bracket being what release_same needs: (phase set, count start) at the
    last bracket's two ends, and the count starts at the two ends of the ck period."""
    lo, hi = 1e-12, T_CK - 1e-12
    (u_lo, p_lo), (u_hi, p_hi) = count_start(lo, 0, transition, delay), count_start(hi, 1, transition, delay)
    if abs(u_lo - u_hi - T_CK) > 0.2 * T_CK:
        raise RuntimeError(f"release: the count starts {u_lo * 1e12:.1f} and {u_hi * 1e12:.1f} ps after the "
                           "ck edge at the two ends of a ck period, not one period apart")
    ends = (u_lo, u_hi)
    for k in range(REL_STEPS - 2):
        mid = (lo + hi) / 2
        u, p = count_start(mid, k + 2, transition, delay)
        if abs(u - ends[0]) < abs(u - ends[1]):
            lo, p_lo = mid, p
        else:
            hi, p_hi, u_hi = mid, p, u
    return (p_lo + p_hi) / 2, u_hi, {"lo": lo, "hi": hi, "ends": ends}


def release_same(transition, delay, bracket):
    """At another end of ref's transition, two release runs at the ends of the bracket that the full
    bisection ended in: when the count starts before the jump at its lower end and after it at its upper
    end, as in the bisection, the jump lies in the same bracket, and (phi*, count start) at this end are
    returned from these two runs; otherwise None (the full bisection must run at this end)."""
    ends = bracket["ends"]
    (u_a, p_a), (u_b, p_b) = (count_start(bracket[side], f"check{j}", transition, delay)
                              for j, side in enumerate(("lo", "hi")))
    near = [min(abs(u - ends[0]), abs(u - ends[1])) for u in (u_a, u_b)]
    if max(near) > 0.2 * T_CK:
        raise RuntimeError(f"release: the count starts {u_a * 1e12:.1f} and {u_b * 1e12:.1f} ps after the ck edge, "
                           "neither a whole ck period from the bisection's")
    if abs(u_a - ends[0]) < abs(u_a - ends[1]) and abs(u_b - ends[1]) < abs(u_b - ends[0]):
        return (p_a + p_b) / 2, u_b
    return None


S0_DELAY = 0.1e-9       # the ideal s0 moves 100 ps after a ck rising edge, as the ring's s0 does


def decision_body(ref):
    return ["Vvdd vdd 0 {vdd}", *ref,
            f"Vck ck 0 pulse(0 {{vdd}} 0 25p 25p {T_CK / 2 - 25e-12:.6e} {T_CK:.6e})",
            f"Vs0 s0 0 pulse({{vdd}} 0 {S0_DELAY:.6e} 40p 40p {T_REF / 2 - 40e-12:.6e} {T_REF:.6e})",
            "Cw_ref ref 0 10f", "Cw_fb fb 0 10f", "Cw_fbb fbb 0 10f", "Cw_bb bb 0 4f",
            *last_stage_subckt(),
            "Xlast ck s0 fb fbb vdd 0 div8_last",
            "Xbbpd ref fb bb vdd 0 fbb bbpd"]


def decision_instances():
    ports = "ck s0 fb fbb vdd vss".split()
    lines = last_stage_subckt()[1:-1]
    body = []
    for line in lines:
        words = [w for w in line.lower().split() if "=" not in w]
        body.append((words[0], words[1:-1], words[-1]))
    SUBCKTS["div8_last"] = (ports, body)
    return [("xlast", "ck s0 fb fbb vdd 0".split(), "div8_last"), ("xbbpd", "ref fb bb vdd 0 fbb".split(), "bbpd")]


PROBE_AT = 2.9e-9


def fb_rises_probe(transition=ngspice.REF_SLOW):
    """fb's rising edge with the ideal s0 (the decision runs' fb, before any test) and the driver's delay
    in the decision deck: from the source's 50 % point to the pin's, on a rising edge."""
    run = f"dec_{tag(transition)}_probe"
    w = simulate(run, decision_body(ref_source([PROBE_AT], transition)), decision_instances(), 3.6e-9,
                 ["ref", "fb", "fbb", "bb"])
    up = ngspice.crossings(w["time"], w["v(fb)"], VDD / 2)
    up = up[up > 1e-9]
    if len(up) != 1:
        raise RuntimeError(f"{run}: fb rose {len(up)} times after 1 ns")
    delay = pin_edge(ngspice.crossings(w["time"], w["v(ref)"], VDD / 2), PROBE_AT, run) - PROBE_AT
    return up[0], delay      # the decision runs check every later edge against first + k * 4 ns


def decide(k, first, errors, transition=ngspice.REF_SLOW, delay=0.0):
    """One decision run: ref's rising edges at the pin at fb's minus the errors (the source's edges delay
    earlier); returns [(measured e, bb, delay)], e at the pins."""
    run = f"dec_{tag(transition)}_{k}"
    rises = [first + j * T_REF - e * 1e-12 - delay for j, e in enumerate(errors)]
    stop = rises[-1] + delay + 1.6e-9
    w = simulate(run, decision_body(ref_source(rises, transition)), decision_instances(), stop,
                 ["ref", "fb", "fbb", "bb", "xbbpd.on", "xbbpd.op"])
    t = w["time"]
    ref_up = ngspice.crossings(t, w["v(ref)"], VDD / 2)
    fb_up = ngspice.crossings(t, w["v(fb)"], VDD / 2)
    rows = []
    for r in ref_up:
        near = fb_up[np.argmin(abs(fb_up - r))]
        bb = float(np.interp(r + 1.5e-9, t, w["v(bb)"])) > VDD / 2
        m = (t > r) & (t < r + 1.5e-9)
        apart = ngspice.crossings(t[m], abs(w["v(xbbpd.on)"][m] - w["v(xbbpd.op)"][m]), VDD / 2)
        # a decision still unresolved 1.5 ns after ref counts as 1.5 ns (the aperture's fit sees it as slow)
        rows.append(((near - r) * 1e12, bb, apart[0] - r if len(apart) else 1.5e-9))
    if len(rows) != len(errors):
        raise RuntimeError(f"{run}: {len(rows)} ref edges found, {len(errors)} placed")
    for (e_meas, bb, _), e_set in zip(rows, errors):
        if abs(e_meas - e_set) > 1.0:
            raise RuntimeError(f"{run}: error placed {e_set:+.2f} ps, measured {e_meas:+.2f} ps at the pins")
    if not rows[0][1] or rows[2][1]:
        raise RuntimeError(f"{run}: the preconditioning cycles did not give 1 and 0 ({rows})")
    return rows


def aperture(tests, points):
    """Window of e round each branch's decision point in which the regeneration time (ref's 50 % point
    to on and op apart by vdd/2) exceeds its value at the PRE_PS preconditioning errors by 100 ps."""
    far = [d for (br, e, d) in tests if br in (2, 3)]
    target = float(np.median(far)) + APERTURE_EXTRA
    widths = []
    for branch in (0, 1):
        rows = [(e, d) for (br, e, d) in tests if br == branch]
        x = np.log(np.array([max(abs(e - points[branch]), 1e-3) for e, _ in rows]))
        y = np.array([d for _, d in rows])
        slope, icpt = np.polyfit(x, y, 1)
        if slope >= 0:
            raise RuntimeError("aperture: the regeneration time does not grow towards the decision point")
        widths.append(2 * float(np.exp((target - icpt) / slope)))
    return float(np.mean(widths))


def window(transition=ngspice.REF_SLOW):
    """div8's release window (lo, hi) in s at this corner, ref at transition: the land run and the
    release bisection, formed as one_end forms it (ngspice.release_window). For the benches that need
    the window of their own corner in their own run (the model's lock runs, the loop's settling runs)."""
    got = land(transition)
    phi, u_after, _ = release_boundary(transition, got["delay"])
    return ngspice.release_window(got["landing"], got["start"], phi, u_after, T_CK)


def one_end(transition, bracket):
    """Every figure at one end of ref's transition, {name: value}, and the release bisection's bracket
    (from this end's own bisection when bracket is None or the jump is not in it)."""
    name = tag(transition)
    got = land(transition)
    f = {"ref_pin_rise_ps": got["ref_rise"] * 1e12, "ref_pin_fall_ps": got["ref_fall"] * 1e12,
         "fb_rise_ps": got["fb_rise"] * 1e12, "fb_fall_ps": got["fb_fall"] * 1e12,
         "fbb_skew_ps": got["skew"] * 1e12, "kickback_mv": got["kick"] * 1e3}
    print(f"note {name}: ref's source edges {transition * 1e12:.0f} ps (10-90 %); at the pin ref rises in "
          f"{f['ref_pin_rise_ps']:.1f} ps and falls in {f['ref_pin_fall_ps']:.1f} ps, "
          f"{got['delay'] * 1e12:.1f} ps after the source's 50 % point (land run); "
          f"fbb rises in {got['fbb_rise'] * 1e12:.1f} ps and falls in {got['fbb_fall'] * 1e12:.1f} ps", flush=True)
    found = release_same(transition, got["delay"], bracket) if bracket else None
    if found:
        phi, u_after = found
        print(f"note {name}: the count's start jumps in the same {(bracket['hi'] - bracket['lo']) * 1e12:.1f} ps "
              f"bracket of ck phase as at the {tag(ngspice.REF_SLOW)} end's bisection (two release runs); "
              "the release window is the same to the bisection's step", flush=True)
    else:
        if bracket:
            print(f"note {name}: the count's start does not jump in the {tag(ngspice.REF_SLOW)} end's bracket; "
                  "bisected at this end", flush=True)
        phi, u_after, bracket = release_boundary(transition, got["delay"])
    # fb lands where the count starts, plus a fixed time: from the land run at its own phase
    lo, hi = ngspice.release_window(got["landing"], got["start"], phi, u_after, T_CK)
    print(f"note {name}: at ck phase 0 fb lands {got['landing'] * 1e12:+.1f} ps from ref, its count starting "
          f"{got['start'] * 1e12:.1f} ps after the releasing ref edge; the count's start jumps by one ck period "
          f"at a ck phase of {phi * 1e12:.1f} ps after it", flush=True)
    f.update(release_lo_ps=lo * 1e12, release_hi_ps=hi * 1e12, release_ps=max(abs(lo), abs(hi)) * 1e12)
    points, tests = decision_points(transition)
    f.update(decide_after1_ps=points[0], decide_after0_ps=points[1], offset_ps=(points[0] + points[1]) / 2,
             hysteresis_ps=abs(points[1] - points[0]), decide_worst_ps=max(abs(points[0]), abs(points[1])),
             aperture_ps=aperture(tests, points))
    runs = [s for s in STRESS if s[0].split("_")[1] == name]
    worst = max(runs, key=lambda s: s[1])
    f["thin_ox_vmax_v"] = worst[1]
    print(f"note {name}: the largest thin-oxide stress is on {worst[2]} in run {worst[0]}")
    return f, bracket


DECIMALS = {"fb_rise_ps": 1, "fb_fall_ps": 1, "fbb_skew_ps": 2, "kickback_mv": 2, "ref_pin_rise_ps": 1,
            "ref_pin_fall_ps": 1, "release_lo_ps": 1, "release_hi_ps": 1, "release_ps": 1, "aperture_ps": 3,
            "thin_ox_vmax_v": 4}


def main():
    corner = os.environ.get("SIGNOFF_CORNER")
    print(f"note: corner {corner}, seed {os.environ.get('SIGNOFF_SEED')}, max step {TMAX * 1e12:.2f} ps; ref through "
          f"{ngspice.REF_SOURCE_OHM:.0f} ohm into the kit's {ngspice.REF_BUFFER} and {ngspice.REF_WIRE_OHM:.0f} ohm / "
          f"{ngspice.REF_WIRE_F * 1e15:.0f} fF of wire, source edges of "
          + " and ".join(f"{t * 1e12:.0f}" for t in ngspice.REF_TRANSITIONS) + " ps (10-90 %)", flush=True)
    # the slower end first: its release bisection gives the bracket that the other end's two runs check
    ends = sorted(ngspice.REF_TRANSITIONS, key=lambda t: t != ngspice.REF_SLOW)
    figures, bracket = {}, None
    for transition in ends:
        figures[tag(transition)], bracket = one_end(transition, bracket)
    names = [tag(t) for t in ngspice.REF_TRANSITIONS]
    for key in WORSE:
        for name in names:
            print(f"{key}_{name} = {figures[name][key]:.{DECIMALS.get(key, 2)}f}")
    for key, rule in WORSE.items():
        end, value = ngspice.worse_end({name: figures[name][key] for name in names}, rule)
        print(f"{key} = {value:.{DECIMALS.get(key, 2)}f}")
        print(f"note: {key} from the {end} end ({rule})")
    for block, (peak, path) in sorted(BLOCK_STRESS.items()):
        print(f"note: thin-oxide stress in {block}: {peak:.4f} V on {path}")
    for name in names:
        group = {kind: sum(cpu for run, cpu in CPU.items() if run.split("_")[:2] == [kind, name])
                 for kind in ("land", "rel", "dec")}
        print(f"note: ngspice CPU at the {name} end {sum(group.values()):.1f} s (land {group['land']:.1f}, "
              f"release {group['rel']:.1f}, decision {group['dec']:.1f})")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"note: ngspice CPU {used.ru_utime + used.ru_stime:.1f} s over {len(STRESS)} runs")


def decision_points(transition=ngspice.REF_SLOW):
    """The decision point after a 1 and after a 0 (ps, fb minus ref at the pins), bisected in RUNS decision
    runs at one end of ref's transition (the slower by default), and the test rows (branch, e,
    regeneration delay) for the aperture. The model bench uses it too."""
    first, delay = fb_rises_probe(transition)
    brackets = [[-BRACKET_PS, BRACKET_PS], [-BRACKET_PS, BRACKET_PS]]   # after a 1, after a 0: bb = 1 at lo, 0 at hi
    tests = []
    for k in range(RUNS):
        mids = [(b[0] + b[1]) / 2 for b in brackets]
        rows = decide(k, first, [-PRE_PS, mids[0], PRE_PS, mids[1]], transition, delay)
        for branch, row in ((0, rows[1]), (1, rows[3])):
            e, bb, regen = row
            tests.append((branch, e, regen))
            if bb:
                brackets[branch][0] = e
            else:
                brackets[branch][1] = e
        tests.append((2, rows[0][0], rows[0][2]))
        tests.append((3, rows[2][0], rows[2][2]))
        print(f"note dec_{tag(transition)}_{k}: after a 1, e {rows[1][0]:+.2f} ps gives {int(rows[1][1])}; "
              f"after a 0, e {rows[3][0]:+.2f} ps gives {int(rows[3][1])}", flush=True)
    points = [(b[0] + b[1]) / 2 for b in brackets]
    if any(abs(p) > BRACKET_PS - 1 for p in points):
        raise RuntimeError(f"a decision point lies at the edge of the +-{BRACKET_PS} ps bracket: {points}")
    return points, tests


if __name__ == "__main__":
    ngspice.run_in_background()   # off the loop bench's path in CI (benches/ngspice.py)
    ngspice.bench_main("sampler", main)
