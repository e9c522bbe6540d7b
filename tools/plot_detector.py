#!/usr/bin/env python3
"""Draw the detector bench's settled outputs from one run folder: the I-Q detector's op - on against the
simulated skew (filled: states with both phases at 50 % simulated duty, which its trip points come from;
open: the first run's states, whose phases carry the source's own duty offset) and the duty detectors'
against their phase's simulated duty (the states at no skew), each chop state's trip point (x) on the line between the two
states that bracket it, and each comparator's flip point. Reads the command.log that signoff leaves in
a detector run's folder (the bench's "note det...: state" lines, its trip notes and its figures) and
writes docs/detector_brackets_tt.png or the given file. A log without state lines or trip points stops.

    python3 tools/plot_detector.py build/signoff/boniq.sim.detector/spec/detector/tt_sample_3 \
        [docs/detector_brackets_tt.png] [run name]
"""

import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

STATE = re.compile(r"^note (det\w*): state \d+: chop (\d), skew ([-+\d.]+) degree, duty I ([\d.]+) %, Q ([\d.]+) %: "
                   r"y iq ([-+\d.]+) mV, di ([-+\d.]+) mV, dq ([-+\d.]+) mV")
TRIP = re.compile(r"^note: (iq|di|dq) chop (\d): trips at ([-+\d.]+) \S+, between states at ([-+\d.]+) and ([-+\d.]+)")
DUTY_50 = 0.01   # the bench's: the I-Q detector's states have both phases within this of 50 % duty


def main():
    folder = pathlib.Path(sys.argv[1])
    out = pathlib.Path(sys.argv[2] if len(sys.argv) > 2 else "docs/detector_brackets_tt.png")
    run = sys.argv[3] if len(sys.argv) > 3 else str(folder)
    text = (folder / "command.log").read_text()
    rows = [m.groups() for m in map(STATE.match, text.splitlines()) if m]
    trips = {(m[1], int(m[2])): (float(m[3]), float(m[4]), float(m[5])) for m in map(TRIP.match, text.splitlines()) if m}
    if not rows or len(trips) != 6:
        sys.exit(f"{folder}: {len(rows)} state lines and {len(trips)} of 6 trip points in command.log")
    first = np.array([r[0] == "det" for r in rows])
    data = np.array([[float(x) for x in r[1:]] for r in rows])   # chop, skew, duty I, duty Q, iq, di, dq
    figures = dict(re.findall(r"^(\w+) = (\S+)$", text, re.M))
    fig, (left, right) = plt.subplots(1, 2, figsize=(7.6, 3.4), dpi=100)
    for chop, mark in ((0, "o"), (1, "s")):
        mine = data[:, 0] == chop
        at50 = mine & (abs(data[:, 2] - 50) <= DUTY_50) & (abs(data[:, 3] - 50) <= DUTY_50)
        left.plot(data[at50, 1], data[at50, 4], mark, ms=3, color=f"C{chop}", label=f"chop {chop}, 50 % duty")
        off = mine & first & ~at50 & (abs(data[:, 2] - data[:, 3]) < 0.5)
        left.plot(data[off, 1], data[off, 4], mark, ms=3, mfc="none", color=f"C{chop}", label=f"chop {chop}, first run")
        trip, lo, hi = trips["iq", chop]
        pair = at50 & ((abs(data[:, 1] - lo) < 5e-4) | (abs(data[:, 1] - hi) < 5e-4))
        if pair.sum() >= 2:
            xs, ys = data[pair, 1], data[pair, 4]
            left.plot(xs, ys, lw=0.6, color="0.4")
            left.plot([trip], [np.interp(trip, np.sort(xs), ys[np.argsort(xs)])], "x", color="k", ms=6)
        # the duty detectors' states: no skew beyond what the two phases' duties give (1.8 degree a %)
        still = mine & (abs(data[:, 1] - 1.8 * (data[:, 2] - data[:, 3])) < 2.0)
        for col, duty, name in ((5, 2, "I"), (6, 3, "Q")):
            right.plot(data[still, duty] - 50, data[still, col], mark, ms=3, color=f"C{2 * (name == 'Q') + chop}",
                       label=f"duty_det {name}, chop {chop}")
    left.axhline(float(figures.get("cmp_iq_offset_mv", "nan")), color="C3", lw=0.8, ls="--", label="cmp flip point")
    right.axhline(float(figures.get("cmp_di_offset_mv", "nan")), color="C3", lw=0.8, ls="--", label="cmp flip, I")
    right.axhline(float(figures.get("cmp_dq_offset_mv", "nan")), color="C4", lw=0.8, ls=":", label="cmp flip, Q")
    left.set_xlabel("simulated skew, Q's rising crossing after I's less 90 (degree)")
    left.set_ylabel("settled op - on (mV)")
    left.set_title(f"iq_det; chopped trip {figures.get('iq_trip_err_deg', '?')} degree", fontsize=8)
    right.set_xlabel("simulated duty less 50 (%)")
    right.set_title(f"duty_det; chopped trip {figures.get('duty_trip_err_pct', '?')} %", fontsize=8)
    for axis in (left, right):
        axis.grid(True, lw=0.3)
        axis.legend(fontsize=5)
    fig.suptitle(f"BONIQ detector bench at {folder.name} ({run})", fontsize=8)
    fig.tight_layout()
    fig.savefig(out)
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
