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
The bench's timing (tfirst, tref, tlast, tback) is read from the deck's .param lines. Each figure
is formed by a function of its own (pin_stop, edge_10_90, pin_lag, watchdog, retiming, thin_oxide),
which tests/test_retime.py holds to known answers.
Exits non-zero when a file, node or edge it needs is missing, or a voltage is not finite.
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
    except ValueError as error:
        raise ValueError(f"ref at the pin: {error}") from None


def pin_lag(ref_rises, fb_rises):
    """The mean of how far each of ref's rising edges lags the nearest of fb's (s; negative: ref first).
    No edge of either raises ValueError."""
    ref_rises, fb_rises = np.asarray(ref_rises, dtype=float), np.asarray(fb_rises, dtype=float)
    if not len(ref_rises) or not len(fb_rises):
        raise ValueError(f"{len(ref_rises)} ref and {len(fb_rises)} fb rising edges at the pins")
    return float(np.mean([r - fb_rises[np.argmin(abs(fb_rises - r))] for r in ref_rises]))


def watchdog(t, refok, half, tlast, tback, tref):
    """The watchdog's figures from refok (at times t) around ref's stop (its last edge tlast and its first
    edge back tback, at the pin), as {name: value} with the notes to print beside them:
      fall_cycles   tref cycles from tlast to refok's first fall (through half) within the stop; when it
                    does not fall there, the stop's length (tback - tlast) / tref, a lower bound that
                    the row fails, with a note
      return_ns, return_cycles  from tback to refok's first rise after it; when it does not rise again
                    by the end, the time to the end, a lower bound, with a note
      drops         refok's falls between its first rise and tlast, and between its return and the end
    A refok that never rises raises ValueError."""
    rises = ngspice.crossings(t, refok, half, rising=True)
    falls = ngspice.crossings(t, refok, half, rising=False)
    if not len(rises):
        raise ValueError("refok never rises")
    notes = []
    stop_falls = falls[(falls > tlast) & (falls < tback)]
    if len(stop_falls):
        fall_cycles = (stop_falls[0] - tlast) / tref
    else:
        fall_cycles = (tback - tlast) / tref
        notes.append(f"note: refok did not fall within the {(tback - tlast) * 1e9:.0f} ns stop; "
                     f"refok_fall_fb_cycles is the stop's length, a lower bound")
    returns = rises[rises > tback]
    back = returns[0] if len(returns) else t[-1]
    if not len(returns):
        notes.append("note: refok did not rise again by the run's end; refok_return is the time to the end, a lower bound")
    quiet = [(rises[0], tlast), (back, t[-1])]
    drops = sum(int(np.sum((falls > a) & (falls < b))) for a, b in quiet)
    return {"fall_cycles": float(fall_cycles), "return_ns": float((back - tback) * 1e9),
            "return_cycles": float((back - tback) / tref), "drops": drops, "back": float(back), "notes": notes}


def watchdog_lines(dog):
    """The lines main() prints for watchdog()'s figures, each note beside its figure."""
    fall_notes = [n for n in dog["notes"] if "did not fall" in n]
    back_notes = [n for n in dog["notes"] if "did not rise" in n]
    return [*fall_notes, f"refok_fall_fb_cycles = {dog['fall_cycles']:.3f}", *back_notes,
            f"refok_return_ns = {dog['return_ns']:.3f}", f"refok_return_fb_cycles = {dog['return_cycles']:.3f}",
            f"refok_drops_in_lock = {dog['drops']}"]


def retiming(t, ref, clk_log, bb, bb1, bb0, half, windows, tref, least=40):
    """(errors, margin, checked) of the retimed pair in windows [(start, end)] while ref runs (every wave
    at times t; a level is high above half):
      errors   clk_log rising edges at which (bb1, bb0) is not (bb 1 ns after the ref rising edge two
               before, bb 1 ns after the one before), clk_log edges that rise more than once within half
               a tref of a ref rising edge, and each pair of ref cycles in which clk_log does not rise
               exactly once (clk_log = ref/2)
      margin   the least time (s) between a change of bb1 or bb0 and a clk_log rising edge checked
      checked  the clk_log edges whose pair was checked
    Fewer than least edges checked raises ValueError: a run that cannot show the retiming never passes."""
    ref_up = ngspice.crossings(t, ref, half, rising=True)
    clk_up = ngspice.crossings(t, clk_log, half, rising=True)
    changes = np.sort(np.concatenate([ngspice.crossings(t, v, half, rising=r) for v in (bb1, bb0) for r in (True, False)]))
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
            want = [np.interp(edges[j] + 1e-9, t, bb) > half for j in (k - 2, k - 1)]
            got = [np.interp(at, t, v) > half for v in (bb1, bb0)]
            errors += int(want != got)
            near = changes[(changes > start - tref) & (changes < end + tref)]
            if len(near):
                margin = min(margin, float(np.min(np.abs(near - at))))
        # clk_log = ref/2: in every pair of ref cycles of the window it rises exactly once
        inside = edges[edges >= start]
        for a, b in zip(inside[:-2:2], inside[2::2]):
            errors += int(np.sum((clk_up >= a - tref / 2) & (clk_up < b - tref / 2)) != 1)
    if checked < least:
        raise ValueError(f"only {checked} clk_log edges could be checked")
    return errors, margin, checked


def thin_oxide(wave, netlist_text):
    """(largest stress, where, devices): |v(a) - v(b)| over every terminal pair (d, g, s, b) of every
    thin-oxide device under xret (retime, instantiated on PORTS) over the whole run. No thin-oxide
    device, or a stress that cannot be formed (ngspice.terminal_stress), raises."""
    subckts = ngspice.subcircuits(netlist_text)
    found = list(ngspice.devices(subckts, "xret", PORTS[:-2] + ["vdd", "0"], "retime"))
    thin = [(path, nodes[:4]) for kind, path, nodes in found if kind in ngspice.THIN]
    if not thin:
        raise ValueError("no thin-oxide device found under xret")
    worst, where = -1.0, ""
    for path, nodes in thin:
        stress, (a, b) = ngspice.terminal_stress(wave, nodes)
        if stress.max() > worst:
            worst, where = float(stress.max()), f"{path} {a}-{b}"
    return worst, where, len(thin)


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
    lag = pin_lag(ngspice.crossings(t, v("ref"), half, rising=True), ngspice.crossings(t, v("fb"), half, rising=True))
    print(f"ref_pin_lag_ps = {lag * 1e12:.1f}")

    # The watchdog, and the windows in which ref runs and it must be quiet: from refok's first rise to
    # the stop, and from refok's return to the end.
    dog = watchdog(t, v("refok"), half, tlast, tback, tref)
    print("\n".join(watchdog_lines(dog)))

    # Retiming: the decision of each ref rising edge is bb 1 ns after it (bb changes about 250 ps after).
    windows = [(tfirst + 4 * tref, tlast), (tback + 4 * tref, t[-1] - tref)]
    errors, margin, _ = retiming(t, v("ref"), v("clk_log"), v("bb"), v("bb1"), v("bb0"), half, windows, tref)
    print(f"retime_errors = {errors}")
    print(f"retime_margin_ns = {margin * 1e9:.4f}")

    # Thin oxide: every terminal pair of every thin-oxide device of retime.
    worst, where, count = thin_oxide(wave, pathlib.Path(netlist).read_text())
    print(f"thin_ox_vmax_v = {worst:.4f}")
    print(f"note: {count} thin-oxide devices; the largest stress is on {where}")


if __name__ == "__main__":
    ngspice.bench_main("retime", main)
