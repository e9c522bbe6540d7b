#!/usr/bin/env python3
"""Draw the detector bench's settled outputs: the I-Q detector's op - on against skew (states at 50 %
duty) and the duty detectors' against duty (states at no skew), each chop state with its straight line,
and each comparator's flip point. Reads the command.log that signoff leaves in a detector run's folder
(the bench's "note: state" lines and its figures), and writes docs/detector_tt.png or the given file.

    python3 tools/plot_detector.py build/signoff/boniq.sim.detector/spec/detector/tt [docs/detector_tt.png] [run name]
"""

import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

STATE = re.compile(r"^note: state \d+: chop (\d), skew ([-+\d.]+) degree, duty ([\d.]+) %: y iq ([-+\d.]+) mV, "
                   r"di ([-+\d.]+) mV, dq ([-+\d.]+) mV")


def main():
    folder = pathlib.Path(sys.argv[1])
    out = pathlib.Path(sys.argv[2] if len(sys.argv) > 2 else "docs/detector_tt.png")
    run = sys.argv[3] if len(sys.argv) > 3 else str(folder)
    text = (folder / "command.log").read_text()
    rows = np.array([[float(x) for x in m.groups()] for m in map(STATE.match, text.splitlines()) if m])
    if not len(rows):
        sys.exit(f"{folder}: no state lines in command.log")
    figures = dict(re.findall(r"^(\w+) = (\S+)$", text, re.M))
    fig, (left, right) = plt.subplots(1, 2, figsize=(7.6, 3.4), dpi=100)
    for chop, mark in ((0, "o"), (1, "s")):
        pick = (rows[:, 0] == chop) & (rows[:, 2] == 50.0)
        x, y = rows[pick, 1], rows[pick, 3]
        left.plot(x, y, mark, ms=3, label=f"chop {chop}")
        # the chop state's line out to its trip point (the bench's figure), marked x
        trip = float(figures.get(f"iq_trip_chop{chop}_deg", "nan"))
        span = np.linspace(min(x.min(), trip), max(x.max(), trip), 2)
        line = np.polyfit(x, y, 1)
        left.plot(span, np.polyval(line, span), lw=0.6, color="0.4")
        left.plot([trip], [np.polyval(line, trip)], "x", color="k", ms=6)
        for col, name in ((4, "I"), (5, "Q")):
            pick = rows[:, 0] == chop
            d = rows[pick, 2] - 50
            right.plot(d, rows[pick, col], mark, ms=3, label=f"duty_det {name}, chop {chop}")
    left.axhline(float(figures.get("cmp_iq_offset_mv", "nan")), color="C3", lw=0.8, ls="--", label="cmp flip point")
    right.axhline(float(figures.get("cmp_di_offset_mv", "nan")), color="C3", lw=0.8, ls="--", label="cmp flip, I")
    right.axhline(float(figures.get("cmp_dq_offset_mv", "nan")), color="C4", lw=0.8, ls=":", label="cmp flip, Q")
    left.set_xlabel("skew, Q's rising crossing after I's less 90 (degree)")
    left.set_ylabel("settled op - on (mV)")
    left.set_title(f"iq_det at 50 % duty; chopped trip {figures.get('iq_trip_err_deg', '?')} degree", fontsize=8)
    right.set_xlabel("duty less 50 (%)")
    right.set_title(f"duty_det at no skew; chopped trip {figures.get('duty_trip_err_pct', '?')} %", fontsize=8)
    for axis in (left, right):
        axis.grid(True, lw=0.3)
        axis.legend(fontsize=6)
    fig.suptitle(f"BONIQ detector bench at {folder.name} ({run})", fontsize=8)
    fig.tight_layout()
    fig.savefig(out)
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
