#!/usr/bin/env python3
"""The post script of bench `retime` (benches/retime.sp): figures that need the whole waveforms.

Reads $SIGNOFF_DIR/retime.raw (every node of the run) and $SIGNOFF_NETLIST (retime and the kit
cells under it, as simulated) and prints, as "name = number":
  refok_fall_fb_cycles  fb cycles from ref's last edge to refok's first fall (50 % of vdd) after it;
                        a watchdog that does not fire within the stop prints the stop's length,
                        (tback - tlast) / tref, with a note: a bound, never a pass
  refok_return_ns       from ref's first edge after the stop to refok's first rise after it; if
  refok_return_fb_cycles  refok does not rise by the run's end, the time to the end (70 fb cycles,
                        more than the row's 64), with a note
  refok_drops_in_lock   refok's falls (50 % of vdd) between its first rise and ref's stop, and
                        between its return and the end of the run: 0 when the watchdog is quiet
                        while ref runs
  retime_errors         clk_log rising edges, while ref runs (after its first 4 cycles, and from
                        the 4th cycle after the restart), at which (bb1, bb0) is not (decision of
                        the ref rising edge two before, decision of the one before), plus every
                        ref cycle in those windows in which clk_log did not rise exactly once a
                        second cycle (clk_log = ref/2)
  retime_margin_ns      the least time between a change of bb1 or bb0 and a clk_log rising edge
                        in those windows (the window within which the logic's flops must sample)
  thin_ox_vmax_v        the largest |v(a) - v(b)| over every terminal pair (d, g, s, b) of every
                        thin-oxide device in retime, over the whole run
  ref_pin_rise_ps       ref's 10-90 % rising and falling edges at the pin (node ref, after the
  ref_pin_fall_ps       reference driver), the mean over the run
  ref_pin_lag_ps        how far ref's rising edges at the pin lag fb's (50 % points), the mean
Every ref edge is taken at the IP's pin (node ref), never at the source: ref's last edge before
the stop and its first after it are found there, near the deck's tlast and tback.
The bench's timing (tfirst, tref, tlast, tback) is read from the deck's .param lines.
Exits non-zero when a file, node or edge it needs is missing.
"""

import os
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).parent))
import ngspice  # noqa: E402

DECK = pathlib.Path(__file__).with_name("retime.sp")
PORTS = "ref fb bb rst_n bb1 bb0 clk_log refok vdd 0".split()


def deck_param(name):
    match = re.search(rf"(?m)^\.param\s+{name}\s*=\s*([\d.]+)([np]?)", DECK.read_text())
    if not match:
        raise KeyError(f"{DECK.name} has no .param {name}")
    return float(match[1]) * {"n": 1e-9, "p": 1e-12, "": 1.0}[match[2]]


def pin_stop(t, ref, half, tlast, tback, tref):
    """(last edge, first edge back): ref's last crossing of half (either way) before the middle of the
    stop, and its first rising crossing after it, each within a quarter of tref of the deck's tlast and
    tback, else ValueError."""
    middle = (tlast + tback) / 2
    both = np.sort(np.concatenate([ngspice.crossings(t, ref, half, rising=r) for r in (True, False)]))
    before, after = both[both < middle], ngspice.crossings(t, ref, half, rising=True)
    after = after[after > middle]
    if not len(before) or not len(after):
        raise ValueError("ref at the pin has no edge before or after the stop")
    last, back = float(before[-1]), float(after[0])
    if abs(last - tlast) > tref / 4 or abs(back - tback) > tref / 4:
        raise ValueError(f"ref at the pin stops at {last * 1e9:.3f} ns and returns at {back * 1e9:.3f} ns, "
                         f"not near the deck's {tlast * 1e9:.3f} and {tback * 1e9:.3f} ns")
    return last, back


def edge_10_90(t, v, vdd, rising):
    """The mean 10-90 % time of v's full-swing edges (rising or falling), each within a nanosecond."""
    try:
        return ngspice.transition_time(t, v, vdd, rising, within=1e-9)
    except ValueError:
        raise ValueError("no full-swing edge of ref at the pin") from None


def main():
    folder, netlist, vdd = ngspice.signoff_env("retime", "SIGNOFF_DIR", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
    vdd = float(vdd)
    wave = ngspice.read_raw(pathlib.Path(folder) / "retime.raw")
    t = wave["time"]
    tref, tfirst, tlast, tback = (deck_param(name) for name in ("tref", "tfirst", "tlast", "tback"))
    half = vdd / 2

    def v(node):
        return np.zeros_like(t) if node in ("0", "gnd") else wave[f"v({node})"]

    # ref at the pin: its last edge before the stop and its first rising edge after it replace the
    # deck's nominal tlast and tback
    tlast, tback = pin_stop(t, v("ref"), half, tlast, tback, tref)
    print(f"note: at the pin ref's last edge before the stop is at {tlast * 1e9:.4f} ns and its first after it "
          f"at {tback * 1e9:.4f} ns")
    print(f"ref_pin_rise_ps = {edge_10_90(t, v('ref'), vdd, True) * 1e12:.1f}")
    print(f"ref_pin_fall_ps = {edge_10_90(t, v('ref'), vdd, False) * 1e12:.1f}")
    ref_rises = ngspice.crossings(t, v("ref"), half, rising=True)
    fb_rises = ngspice.crossings(t, v("fb"), half, rising=True)
    lags = [r - fb_rises[np.argmin(abs(fb_rises - r))] for r in ref_rises]
    print(f"ref_pin_lag_ps = {np.mean(lags) * 1e12:.1f}")

    # The windows in which ref runs and the watchdog must be quiet: from refok's first rise to the
    # stop, and from refok's return to the end.
    refok = v("refok")
    rises = ngspice.crossings(t, refok, half, rising=True)
    falls = ngspice.crossings(t, refok, half, rising=False)
    if not len(rises):
        raise ValueError("refok never rises")
    first_rise = rises[0]
    # The watchdog: refok's first fall after ref's last edge, within the stop. One that does not fall
    # there is printed as the stop's whole length (a lower bound, which the row's 64 cycles fail).
    stop_falls = falls[(falls > tlast) & (falls < tback)]
    if len(stop_falls):
        fall_cycles = (stop_falls[0] - tlast) / tref
    else:
        fall_cycles = (tback - tlast) / tref
        print(f"note: refok did not fall within the {(tback - tlast) * 1e9:.0f} ns stop; "
              f"refok_fall_fb_cycles is the stop's length, a lower bound")
    print(f"refok_fall_fb_cycles = {fall_cycles:.3f}")
    returns = rises[rises > tback]
    back = returns[0] if len(returns) else t[-1]
    if not len(returns):
        print("note: refok did not rise again by the run's end; refok_return is the time to the end, a lower bound")
    print(f"refok_return_ns = {(back - tback) * 1e9:.3f}")
    print(f"refok_return_fb_cycles = {(back - tback) / tref:.3f}")
    quiet = [(first_rise, tlast), (back, t[-1])]
    drops = sum(int(np.sum((falls > a) & (falls < b))) for a, b in quiet)
    print(f"refok_drops_in_lock = {drops}")

    # Retiming: the decision of each ref rising edge is bb 1 ns after it (bb changes 250 ps after).
    ref_up = ngspice.crossings(t, v("ref"), half, rising=True)
    clk_up = ngspice.crossings(t, v("clk_log"), half, rising=True)
    changes = np.sort(np.concatenate([ngspice.crossings(t, v(n), half, rising=r)
                                      for n in ("bb1", "bb0") for r in (True, False)]))
    windows = [(tfirst + 4 * tref, tlast), (tback + 4 * tref, t[-1] - tref)]
    errors, margin, checked = 0, np.inf, 0
    for start, end in windows:
        edges = ref_up[(ref_up > start - 3 * tref) & (ref_up < end)]
        for k in range(2, len(edges)):
            if edges[k] < start:
                continue
            ups = clk_up[(clk_up > edges[k] - tref / 2) & (clk_up < edges[k] + tref / 2)]
            if len(ups) > 1:
                errors += 1
                continue
            if not len(ups):
                continue
            checked += 1
            at = ups[0]
            want = [np.interp(edges[j] + 1e-9, t, v("bb")) > half for j in (k - 2, k - 1)]
            got = [np.interp(at, t, v(n)) > half for n in ("bb1", "bb0")]
            errors += int(want != got)
            near = changes[(changes > start - tref) & (changes < end + tref)]
            if len(near):
                margin = min(margin, float(np.min(np.abs(near - at))))
        # clk_log = ref/2: in every pair of ref cycles of the window it rises exactly once
        inside = edges[edges >= start]
        for a, b in zip(inside[:-2:2], inside[2::2]):
            errors += int(np.sum((clk_up >= a - tref / 2) & (clk_up < b - tref / 2)) != 1)
    if checked < 40:
        raise ValueError(f"only {checked} clk_log edges could be checked")
    print(f"retime_errors = {errors}")
    print(f"retime_margin_ns = {margin * 1e9:.4f}")

    # Thin oxide: every terminal pair of every thin-oxide device of retime.
    subckts = ngspice.subcircuits(pathlib.Path(netlist).read_text())
    found = list(ngspice.devices(subckts, "xret", PORTS[:-2] + ["vdd", "0"], "retime"))
    thin = [(path, nodes[:4]) for kind, path, nodes in found if kind in ngspice.THIN]
    if not thin:
        raise ValueError("no thin-oxide device found under xret")
    worst, where = 0.0, ""
    for path, nodes in thin:
        stress, (a, b) = ngspice.terminal_stress(wave, nodes)
        if stress.max() > worst:
            worst, where = float(stress.max()), f"{path} {a}-{b}"
    print(f"thin_ox_vmax_v = {worst:.4f}")
    print(f"note: {len(thin)} thin-oxide devices; the largest stress is on {where}")


if __name__ == "__main__":
    ngspice.bench_main("retime", main)
