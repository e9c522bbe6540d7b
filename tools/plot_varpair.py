#!/usr/bin/env python3
"""Draw the integer tracking steps of the varpair bench: each of the 64 steps (kHz) against the code
it leaves, one line a run folder (a folder not named *sample* is a run without mismatch, drawn black), with the tib_step limit (400 kHz) and 0 (tib_monotonic). Reads the
steps.csv that benches/varpair.py leaves in each run folder, and writes docs/varpair_steps_tt.png or the
given file (the committed plot is made by this script).

    python3 tools/plot_varpair.py OUT.png "run name" FOLDER [FOLDER ...]
    e.g. python3 tools/plot_varpair.py docs/varpair_steps_tt.png "signoff sim, commit abc1234" \
             build/signoff/boniq.sim.varpair/spec/varpair/tt_sample_*
"""

import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def main():
    if len(sys.argv) < 4:
        sys.exit(__doc__)
    out, run = pathlib.Path(sys.argv[1]), sys.argv[2]
    folders = [pathlib.Path(name) for name in sys.argv[3:]]
    fig, axis = plt.subplots(figsize=(6.4, 3.4), dpi=100)
    lowest, highest = np.inf, -np.inf
    for folder in folders:
        steps = np.loadtxt(folder / "steps.csv", delimiter=",", skiprows=1, ndmin=2)
        nominal = "sample" not in folder.name      # a run without mismatch: drawn black, on top
        axis.plot(steps[:, 0], steps[:, 3], lw=1.6 if nominal else 0.7, color="k" if nominal else None,
                  zorder=3 if nominal else 2, label=folder.name + (" (no mismatch)" if nominal else ""))
        lowest, highest = min(lowest, steps[:, 3].min()), max(highest, steps[:, 3].max())
    axis.axhline(400, color="r", lw=0.8, ls="--")
    axis.text(1, 390, "tib_step limit 400 kHz", color="r", fontsize=7, va="top")
    axis.set_ylim(0, 420)
    axis.set_xlim(0, 63)
    axis.set_xlabel("tib code (the step leaves it for code + 1)")
    axis.set_ylabel("step (kHz)")
    axis.set_title(f"BONIQ tib steps, {len(folders)} run(s): {lowest:.1f} to {highest:.1f} kHz\n{run}", fontsize=8)
    axis.grid(True, lw=0.3)
    if len(folders) <= 9:
        axis.legend(fontsize=6, ncol=3, loc="lower right")
    fig.tight_layout()
    fig.savefig(out)
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
