#!/usr/bin/env python3
"""Bench `sampler`: where bbpd decides on the fb and fbb edges that div8 gives (a signoff command bench,
design review R13 and R14). One run of it is one corner and one mismatch sample (signoff seeds it).

The 2 GHz clock is an ideal 25 ps-edge source (cml2cmos gives a rail-to-rail edge of that order).
 1. `land`: div8, bbpd and retime as in spice/boniq.sp (10 fF on ref, fb and fbb, 2 fF on bb), with
    div8 released on the ref edge at 4.2 ns (a ref pulse with en low at 0.3 ns
    clears the release flops first). It gives where fb's first rising edge lands against ref,
    fb's and fbb's 10-90 % edges, their crossing against fb's 50 % point (fbb_skew_ps), and the
    kickback: the largest move of fb and of fbb within 300 ps of ref's rising edge at 2.8 ns and its
    falling edge at 3.3 ns, while div8 holds and fb and fbb stand still.
 2. `rel_k`: div8 alone, six runs of about 4.5 ns, bisect the ck phase (of the rising edge after the
    releasing ref edge) at which the count's start (s0's first fall) jumps by one ck period. With
    `land`, that gives the release window: over all phases of a 2 GHz ck, fb's first rising edge lands between
    release_lo_ps and release_hi_ps of ref (a window one ck period wide); release_ps is the larger of
    their magnitudes (the architecture asks for +-250 ps).
 3. `dec_k`: the decision point, bisected in six runs. To keep within the budget these runs hold
    div8's last stage only: its flops A and B, its clock buffers, the inverter into B and the fb and
    fbb drivers (every device as in div8's netlist), fed with an ideal s0 and the ideal clock, into
    bbpd (no retime; its gate load on bb is a further 2 fF). Each run has four reference cycles:
    fb 40 ps early (bb = 1), a test error for the branch after a 1, fb 40 ps late (bb = 0), a test
    error for the branch after a 0. Errors e = fb minus ref at their 50 % points, read from the
    waveforms; each branch's bracket starts at +-20 ps and halves every run (1.25 ps after five).
Prints, as "name = value": offset_ps (the mean of the two branches' decision points: the fb-ref error
at which bb turns over), hysteresis_ps (after-0 point minus after-1 point, in magnitude),
aperture_ps, kickback_mv, fb_rise_ps, fb_fall_ps, fbb_skew_ps, release_lo_ps, release_hi_ps,
release_ps and thin_ox_vmax_v (every terminal pair of every thin-oxide device in every run).
aperture_ps: the width of the fb-ref window in which bb's decision is not yet certain, taken as the
window in which ref-to-bb exceeds its value at a 40 ps error by more than 100 ps; from the test
cycles, each branch fitted as t = a - tau * ln|e - e_branch|, the window is 2 |e - e_branch| where
that fit reaches the 40 ps delay plus 100 ps (the mean of the two branches).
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
EDGE = 20e-12           # ref's 0-100 % edge
PRE_PS = 40.0           # the preconditioning error of each branch
BRACKET_PS = 20.0       # each branch's first bracket: -20 to +20 ps
RUNS = 5                # bisection runs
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


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v:.4g}" for t, v in points) + ")"


def ref_source(rises):
    """ref as a PWL: a rising edge centred at each time in rises, falling 2 ns later."""
    pts = [(0.0, 0.0)]
    for c in rises:
        pts += [(c - EDGE / 2, 0.0), (c + EDGE / 2, VDD), (c + T_REF / 2 - EDGE / 2, VDD), (c + T_REF / 2 + EDGE / 2, 0.0)]
    return "Vref ref 0 " + pwl(pts)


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
    thin = thin_nodes(instances)
    nodes = sorted({n for _, terms in thin for n in terms if n not in ("0", "gnd")} | set(saves))
    deck = [f"* BONIQ sampler bench: {name}", f".include \"{HEADER}\"", f".include \"{NETLIST}\"", *body,
            ".options method=trap", ".save " + " ".join(f"v({n})" for n in nodes),
            f".tran {TMAX:.3e} {stop:.6e} 0 {TMAX:.3e}",
            ".control", "set num_threads=1", "run", f"write {name}.raw", ".endc", ".end", ""]
    ngspice.run("\n".join(deck), DIR, name)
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


def chain_body(ck_delay, ref_line, en_at):
    return ["Vvdd vdd 0 {vdd}", ref_line,
            f"Vck ck 0 pulse(0 {{vdd}} {ck_delay:.6e} 25p 25p {T_CK / 2 - 25e-12:.6e} {T_CK:.6e})",
            f"Ven en 0 pwl(0 0 {en_at:.6e} 0 {en_at + 20e-12:.6e} {{vdd}})",
            "Cw_ref ref 0 10f", "Cw_fb fb 0 10f", "Cw_fbb fbb 0 10f"]


# ref: a pulse at 0.3 ns with en low, one at 2.8-3.3 ns while div8 holds (kickback), then the releasing edge at 4.2 ns
CLEAR_AT = 0.3e-9        # a first ref pulse with en low: flop R takes 0, so run = 0 whatever the flops' start
KICK_AT = 2.8e-9         # ref's pulse while div8 holds (fb and fbb still)
REL_EDGE = 4.2e-9
EN_AT = 3.6e-9


def land_ref(rises, pulses=((CLEAR_AT, CLEAR_AT + 0.5e-9), (KICK_AT, KICK_AT + 0.5e-9))):
    """ref as a PWL: 0.5 ns pulses at CLEAR_AT and KICK_AT, then a rising edge at each time in rises."""
    pts = [(0.0, 0.0)]
    for a, b in pulses:
        pts += [(a - EDGE / 2, 0.0), (a + EDGE / 2, VDD), (b - EDGE / 2, VDD), (b + EDGE / 2, 0.0)]
    for c in rises:
        pts += [(c - EDGE / 2, 0.0), (c + EDGE / 2, VDD), (c + T_REF / 2 - EDGE / 2, VDD), (c + T_REF / 2 + EDGE / 2, 0.0)]
    return "Vref ref 0 " + pwl(pts)


def edge_times(t, v, rising):
    lo, hi = ngspice.crossings(t, v, 0.1 * VDD, rising), ngspice.crossings(t, v, 0.9 * VDD, rising)
    out = []
    for a in (lo if rising else hi):
        later = (hi if rising else lo)
        later = later[later > a]
        if len(later) and later[0] - a < 0.5e-9:
            out.append(later[0] - a)
    if not out:
        raise RuntimeError("no full-swing edge")
    return float(np.mean(out))


def land():
    rises = [REL_EDGE, REL_EDGE + T_REF]
    body = chain_body(0.0, land_ref(rises), EN_AT) + [
        "Vrst rst_n 0 pwl(0 0 0.2n 0 0.22n {vdd})", "Cw_bb bb 0 2f",
        "Xdiv8 ck ref en fb s3 s2 s1 s0 vdd 0 fbb div8",
        "Xbbpd ref fb bb vdd 0 fbb bbpd",
        "Xret ref fb bb rst_n bb1 bb0 clk_log refok vdd 0 retime"]
    instances = [("xdiv8", "ck ref en fb s3 s2 s1 s0 vdd 0 fbb".split(), "div8"),
                 ("xbbpd", "ref fb bb vdd 0 fbb".split(), "bbpd"),
                 ("xret", "ref fb bb rst_n bb1 bb0 clk_log refok vdd 0".split(), "retime")]
    stop = REL_EDGE + T_REF + 0.6e-9
    w = simulate("land", body, instances, stop, ["ref", "ck", "fb", "fbb", "bb", "s0", "xdiv8.run"])
    t = w["time"]
    fb_up = ngspice.crossings(t, w["v(fb)"], VDD / 2)
    fb_up = fb_up[fb_up > REL_EDGE + T_REF / 2]
    if not len(fb_up):
        raise RuntimeError("land: fb did not rise after div8's release")
    landing = fb_up[0] - (REL_EDGE + T_REF)
    if abs(landing) > T_REF / 2:
        raise RuntimeError(f"land: fb's first rising edge is {landing * 1e12:+.1f} ps from the next ref edge")
    run_up = ngspice.crossings(t, w["v(xdiv8.run)"], VDD / 2)
    run_up = run_up[run_up > REL_EDGE]
    if not len(run_up):
        raise RuntimeError("land: run did not rise after the releasing ref edge")
    s0_down = ngspice.crossings(t, w["v(s0)"], VDD / 2, rising=False)
    s0_down = s0_down[s0_down > REL_EDGE]
    if not len(s0_down):
        raise RuntimeError("land: the count did not start after the release")
    # the crossing of fb and fbb against fb's own 50 % point, on the landing edge
    m = (t > fb_up[0] - T_CK) & (t < min(fb_up[0] + T_CK, t[-1]))
    cross = ngspice.crossings(t[m], w["v(fb)"][m] - w["v(fbb)"][m], 0.0)
    if not len(cross):
        raise RuntimeError("land: fb and fbb did not cross")
    kick = 0.0
    for edge in (KICK_AT, KICK_AT + 0.5e-9):
        m = (t > edge - 0.05e-9) & (t < edge + 0.3e-9)
        kick = max(kick, float(np.max(abs(w["v(fb)"][m] - VDD))), float(np.max(abs(w["v(fbb)"][m]))))
    hold = (t > KICK_AT - 0.2e-9) & (t < REL_EDGE - 0.4e-9)
    if np.any(w["v(fb)"][hold] < VDD / 2) or np.any(w["v(fbb)"][hold] > VDD / 2):
        raise RuntimeError("land: fb and fbb did not hold (fb high, fbb low) before the release")
    return {"landing": landing, "start": s0_down[0] - REL_EDGE, "skew": cross[0] - fb_up[0],
            "fb_rise": edge_times(t, w["v(fb)"], True), "fb_fall": edge_times(t, w["v(fb)"], False),
            "fbb_rise": edge_times(t, w["v(fbb)"], True), "fbb_fall": edge_times(t, w["v(fbb)"], False),
            "kick": kick}


REL_R = 2.8e-9          # the release runs: en low through a ref pulse at 0.1 ns (the count is held, 1111, four ck
                        # edges later), en up at 2.4 ns, released at 2.8 ns


def count_start(phi, k):
    """s0's first fall after the release (the count's first step) minus the ck rising edge at phase phi
    after the releasing ref edge: a whole number of ck periods plus flop 0's clk-to-q."""
    name = f"rel_{k}"
    rise_delay = (REL_R + phi - 12.5e-12) % T_CK      # ck's rising edge crosses vdd/2 at REL_R + phi
    body = chain_body(rise_delay, land_ref([REL_R], pulses=((0.1e-9, 0.35e-9),)), REL_R - 0.4e-9) + [
        "Xdiv8 ck ref en fb s3 s2 s1 s0 vdd 0 fbb div8"]
    w = simulate(name, body, [("xdiv8", "ck ref en fb s3 s2 s1 s0 vdd 0 fbb".split(), "div8")],
                 REL_R + phi + 3 * T_CK + 0.45e-9, ["ck", "s0"])
    down = ngspice.crossings(w["time"], w["v(s0)"], VDD / 2, rising=False)
    down = down[down > REL_R]
    if not len(down):
        raise RuntimeError(f"{name}: the count did not start within three ck periods of the release")
    return down[0] - (REL_R + phi)


def release_boundary():
    """The ck phase phi* (rising edge after the releasing ref edge) at which the count's start jumps by
    one ck period, and the count start just above it."""
    lo, hi = 1e-12, T_CK - 1e-12
    u_lo, u_hi = count_start(lo, 0), count_start(hi, 1)
    if abs(u_lo - u_hi - T_CK) > 0.2 * T_CK:
        raise RuntimeError(f"release: the count starts {u_lo * 1e12:.1f} and {u_hi * 1e12:.1f} ps after the "
                           "ck edge at the two ends of a ck period, not one period apart")
    for k in range(REL_STEPS - 2):
        mid = (lo + hi) / 2
        u = count_start(mid, k + 2)
        if abs(u - u_lo) < abs(u - u_hi):
            lo = mid
        else:
            hi, u_hi = mid, u
    return (lo + hi) / 2, u_hi


S0_DELAY = 0.1e-9       # the ideal s0 moves 100 ps after a ck rising edge, as the ring's s0 does


def decision_body(ref_line):
    return ["Vvdd vdd 0 {vdd}", ref_line,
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


def fb_rises_probe():
    """fb's rising edges with the ideal s0 (the decision runs' fb, before any test)."""
    w = simulate("dec_probe", decision_body(ref_source([2.9e-9])), decision_instances(), 3.4e-9, ["ref", "fb", "fbb", "bb"])
    up = ngspice.crossings(w["time"], w["v(fb)"], VDD / 2)
    up = up[up > 1e-9]
    if len(up) != 1:
        raise RuntimeError(f"dec_probe: fb rose {len(up)} times after 1 ns")
    return up[0]      # the decision runs check every later edge against first + k * 4 ns


def decide(k, first, errors):
    """One decision run: ref's rising edges at fb's minus the errors; returns [(measured e, bb, delay)]."""
    rises = [first + j * T_REF - e * 1e-12 for j, e in enumerate(errors)]
    stop = rises[-1] + 1.6e-9
    w = simulate(f"dec_{k}", decision_body(ref_source(rises)), decision_instances(), stop,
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
        raise RuntimeError(f"dec_{k}: {len(rows)} ref edges found, {len(errors)} placed")
    for (e_meas, bb, _), e_set in zip(rows, errors):
        if abs(e_meas - e_set) > 1.0:
            raise RuntimeError(f"dec_{k}: error placed {e_set:+.2f} ps, measured {e_meas:+.2f} ps")
    if not rows[0][1] or rows[2][1]:
        raise RuntimeError(f"dec_{k}: the preconditioning cycles did not give 1 and 0 ({rows})")
    return rows


def aperture(tests, points):
    """Window of e round each branch's decision point in which the regeneration time (ref's 50 % point
    to on and op apart by vdd/2) exceeds its value at the 40 ps preconditioning errors by 100 ps."""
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


def main():
    corner = os.environ.get("SIGNOFF_CORNER")
    print(f"note: corner {corner}, seed {os.environ.get('SIGNOFF_SEED')}, max step {TMAX * 1e12:.2f} ps", flush=True)
    got = land()
    print(f"fb_rise_ps = {got['fb_rise'] * 1e12:.1f}")
    print(f"fb_fall_ps = {got['fb_fall'] * 1e12:.1f}")
    print(f"note: fbb rises in {got['fbb_rise'] * 1e12:.1f} ps and falls in {got['fbb_fall'] * 1e12:.1f} ps")
    print(f"fbb_skew_ps = {got['skew'] * 1e12:.2f}")
    print(f"kickback_mv = {got['kick'] * 1e3:.2f}")
    phi, u_after = release_boundary()
    lo, hi = ngspice.release_window(got["landing"], got["start"], phi, u_after, T_CK)
    print(f"note: at ck phase 0 fb lands {got['landing'] * 1e12:+.1f} ps from ref, its count starting "
          f"{got['start'] * 1e12:.1f} ps after the releasing ref edge; the count's start jumps by one ck period "
          f"at a ck phase of {phi * 1e12:.1f} ps after it", flush=True)
    print(f"release_lo_ps = {lo * 1e12:.1f}")
    print(f"release_hi_ps = {hi * 1e12:.1f}")
    print(f"release_ps = {max(abs(lo), abs(hi)) * 1e12:.1f}")

    points, tests = decision_points()
    print(f"decide_after1_ps = {points[0]:.2f}")
    print(f"decide_after0_ps = {points[1]:.2f}")
    print(f"offset_ps = {(points[0] + points[1]) / 2:.2f}")
    print(f"hysteresis_ps = {abs(points[1] - points[0]):.2f}")
    print(f"decide_worst_ps = {max(abs(points[0]), abs(points[1])):.2f}")
    print(f"aperture_ps = {aperture(tests, points):.3f}")
    worst = max(STRESS, key=lambda s: s[1])
    print(f"thin_ox_vmax_v = {worst[1]:.4f}")
    print(f"note: the largest thin-oxide stress is on {worst[2]} in run {worst[0]}")
    for block, (peak, path) in sorted(BLOCK_STRESS.items()):
        print(f"note: thin-oxide stress in {block}: {peak:.4f} V on {path}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"note: ngspice CPU {used.ru_utime + used.ru_stime:.1f} s over {len(STRESS)} runs")


def decision_points():
    """The decision point after a 1 and after a 0 (ps, fb minus ref), bisected in RUNS decision runs,
    and the test rows (branch, e, regeneration delay) for the aperture. The model bench uses it too."""
    first = fb_rises_probe()
    brackets = [[-BRACKET_PS, BRACKET_PS], [-BRACKET_PS, BRACKET_PS]]   # after a 1, after a 0: bb = 1 at lo, 0 at hi
    tests = []
    for k in range(RUNS):
        mids = [(b[0] + b[1]) / 2 for b in brackets]
        rows = decide(k, first, [-PRE_PS, mids[0], PRE_PS, mids[1]])
        for branch, row in ((0, rows[1]), (1, rows[3])):
            e, bb, delay = row
            tests.append((branch, e, delay))
            if bb:
                brackets[branch][0] = e
            else:
                brackets[branch][1] = e
        tests.append((2, rows[0][0], rows[0][2]))
        tests.append((3, rows[2][0], rows[2][2]))
        print(f"note dec_{k}: after a 1, e {rows[1][0]:+.2f} ps gives {int(rows[1][1])}; "
              f"after a 0, e {rows[3][0]:+.2f} ps gives {int(rows[3][1])}", flush=True)
    points = [(b[0] + b[1]) / 2 for b in brackets]
    if any(abs(p) > BRACKET_PS - 1 for p in points):
        raise RuntimeError(f"a decision point lies at the edge of the +-{BRACKET_PS} ps bracket: {points}")
    return points, tests


if __name__ == "__main__":
    ngspice.run_in_background()   # off the loop bench's path in CI (benches/ngspice.py)
    ngspice.bench_main("sampler", main)
