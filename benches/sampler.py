#!/usr/bin/env python3
"""Bench `sampler`: where bbpd decides, on the fb edge that div8 really gives (a signoff command bench).

The chain is the loop's own from the 2 GHz clock on: div8 (released on a ref edge), its fb output
with the top's 10 fF wire, bbpd and retime on fb and ref, as in spice/boniq.sp. The 2 GHz clock is
an ideal 25 ps-edge source (cml2cmos gives a rail-to-rail edge of that order). In one run:
 1. a short run finds where fb's first edge lands against ref after the release;
 2. two sweep runs, side by side, shift the clock so that fb starts 20 ps before ref (after) and
    slides by +1 ps (-1 ps) a reference cycle, through the decision point and out the other side;
 3. at each ref edge the fb-minus-ref error is read from the waveforms (50 % crossings) and bb
    a half period later; the decision point of a sweep lies midway between the last error with
    one decision and the first with the other.
Prints, as "name = value": fb_rise_ps and fb_fall_ps (10-90 %), decide_up_ps and decide_down_ps
(the decision points of the rising and falling sweeps), offset_ps (their mean: the error at
which the loop settles) and hysteresis_ps (their difference). It exits non-zero when a
simulation fails, a sweep does not cross the decision point, or a sweep flips more than once.
Not measured here (design review R13, pending): aperture, kickback into fb, mismatch samples.
"""

import concurrent.futures
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).parent))
import ngspice  # noqa: E402

TMAX = 2.5e-12          # the pinned maximum step that every bench shares (design review R6)
T_REF = 4e-9            # 250 MHz reference
T_EN = 5e-9             # div8's en rises between ref edges; the ref edge at 6 ns releases it
START_PS = 20.0         # each sweep starts this far to one side of ref ...
SLIDE_PS = 1.0          # ... and fb moves by this much a reference cycle
CYCLES = 42             # reference cycles of a sweep after the release: 42 ps of travel


HEADER, NETLIST, DIR, VDD = ngspice.signoff_env("sampler", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
DIR, VDD = pathlib.Path(DIR), float(VDD)


def deck(name, ck_delay, slide, stop):
    """The chain with a 2 GHz clock whose period makes fb slide by `slide` (s) a reference cycle."""
    t_ck = (T_REF + slide) / 8
    return "\n".join([
        f"* BONIQ sampler bench: {name}",
        f".include \"{HEADER}\"", f".include \"{NETLIST}\"",
        "Vvdd vdd 0 {vdd}",
        f"Vref ref 0 pulse(0 {{vdd}} 2n 20p 20p {T_REF / 2 - 20e-12:.6e} {T_REF:.6e})",
        f"Vck ck 0 pulse(0 {{vdd}} {ck_delay:.6e} 25p 25p {t_ck / 2 - 25e-12:.6e} {t_ck:.9e})",
        f"Ven en 0 pwl(0 0 {T_EN:.6e} 0 {T_EN + 20e-12:.6e} {{vdd}})",
        "Vrst rst_n 0 pwl(0 0 3n 0 3.02n {vdd})",
        "Xdiv8 ck ref en fb s3 s2 s1 s0 vdd 0 div8",
        "Xbbpd ref fb bb vdd 0 bbpd",
        "Xret ref fb bb rst_n bb1 bb0 clk_log refok vdd 0 retime",
        "* the top's wire loads on the long nets (spice/boniq.sp)",
        "Cw_ref ref 0 10f", "Cw_fb fb 0 10f", "Cw_bb bb 0 2f",
        ".options method=trap",
        ".save v(ref) v(fb) v(bb)",
        f".tran {TMAX:.3e} {stop:.6e} 0 {TMAX:.3e}",
        ".control", "set num_threads=1", "run", f"write {name}.raw", ".endc", ".end", ""])


def run(name, ck_delay, slide, stop):
    ngspice.run(deck(name, ck_delay, slide, stop), DIR, name)
    return ngspice.read_raw(DIR / f"{name}.raw")


def errors_and_decisions(wave, window=100e-12):
    """(fb minus ref in s, bb a half period after the ref edge) for each ref edge with an fb edge near it."""
    t = wave["time"]
    ref = ngspice.crossings(t, wave["v(ref)"], VDD / 2)
    ref = ref[ref > T_EN + T_REF]           # from the edge after the releasing one: fb's first edge is near it
    fb = ngspice.crossings(t, wave["v(fb)"], VDD / 2)
    rows = []
    for edge in ref:
        if len(fb) == 0 or edge + T_REF / 2 > t[-1]:
            continue
        near = fb[np.argmin(abs(fb - edge))]
        if abs(near - edge) < window:      # a sweep's rows lie within its range; the release edge may land anywhere
            rows.append((near - edge, float(np.interp(edge + T_REF / 2, t, wave["v(bb)"])) > VDD / 2))
    return rows


def edge_time(wave, rising):
    """10-90 % time of fb's edges after the release (the mean over every edge)."""
    t, v = wave["time"], wave["v(fb)"]
    lo, hi = ngspice.crossings(t, v, 0.1 * VDD, rising), ngspice.crossings(t, v, 0.9 * VDD, rising)
    times = []
    for a in (lo if rising else hi):
        later = (hi if rising else lo)
        later = later[later > a]
        if len(later) and later[0] - a < T_REF / 4:
            times.append(later[0] - a)
    if not times:
        raise RuntimeError("fb has no full-swing edge")
    return float(np.mean(times))


def decision_point(rows, name):
    flips = [k for k in range(1, len(rows)) if rows[k][1] != rows[k - 1][1]]
    if len(flips) != 1:
        errors = ", ".join(f"{e * 1e12:+.1f}:{int(d)}" for e, d in rows)
        raise RuntimeError(f"{name}: bb flipped {len(flips)} times over the sweep (error ps:bb = {errors})")
    k = flips[0]
    return (rows[k - 1][0] + rows[k][0]) / 2


def main():
    print(f"note: corner {os.environ.get('SIGNOFF_CORNER')}, max step {TMAX * 1e12:.2f} ps", flush=True)
    probe = run("sampler_land", 0.0, 0.0, 18e-9)
    rows = errors_and_decisions(probe, T_REF / 4)
    if not rows:
        raise RuntimeError("sampler_land: fb did not follow div8's release")
    landed = rows[0][0]
    print(f"note: with the clock at 0 ps, fb lands {landed * 1e12:+.1f} ps from ref", flush=True)
    print(f"fb_rise_ps = {edge_time(probe, True) * 1e12:.1f}")
    print(f"fb_fall_ps = {edge_time(probe, False) * 1e12:.1f}")

    # A shift of the clock moves every fb edge by as much (mod one clock period, 500 ps).
    stop = 2e-9 + (CYCLES + 3) * T_REF
    jobs = []
    for name, sign in (("sampler_up", +1), ("sampler_down", -1)):
        shift = (-sign * START_PS * 1e-12 - landed) % (T_REF / 8)
        jobs.append((name, shift, sign * SLIDE_PS * 1e-12, stop))
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        waves = list(pool.map(lambda job: run(*job), jobs))
    points = {}
    for (name, *_), wave in zip(jobs, waves):
        rows = errors_and_decisions(wave)
        points[name] = decision_point(rows, name)
        print(f"note {name}: error from {rows[0][0] * 1e12:+.1f} to {rows[-1][0] * 1e12:+.1f} ps, "
              f"bb from {int(rows[0][1])} to {int(rows[-1][1])}", flush=True)
    up, down = points["sampler_up"] * 1e12, points["sampler_down"] * 1e12
    print(f"decide_up_ps = {up:.2f}")
    print(f"decide_down_ps = {down:.2f}")
    print(f"offset_ps = {(up + down) / 2:.2f}")
    print(f"hysteresis_ps = {abs(up - down):.2f}")


if __name__ == "__main__":
    ngspice.bench_main("sampler", main)
