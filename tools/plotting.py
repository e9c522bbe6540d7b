"""What the plot scripts in tools/ share: matplotlib without a display, the command line
FOLDER [OUT.png] [run name], and the run folders' CSV tables (a header line, then numbers)."""

import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402,F401  (the scripts draw with it)
import numpy as np  # noqa: E402


def folder_args(default_out):
    """(run folder, output file, run name) from FOLDER [OUT.png] [run name]; the name defaults to the folder."""
    if len(sys.argv) < 2:
        sys.exit(f"usage: {pathlib.Path(sys.argv[0]).name} FOLDER [OUT.png] [run name]")
    folder = pathlib.Path(sys.argv[1])
    out = pathlib.Path(sys.argv[2] if len(sys.argv) > 2 else default_out)
    return folder, out, sys.argv[3] if len(sys.argv) > 3 else str(folder)


def table(folder, name):
    """A CSV table that a bench left in its run folder, as a 2-D array without its header."""
    return np.loadtxt(pathlib.Path(folder) / name, delimiter=",", skiprows=1, ndmin=2)


def phase_and_tib():
    """(fig, top, bottom): the lock and settling plots' two panels, fb minus ref above the tib code."""
    fig, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.2), dpi=100)
    top.set_ylabel("fb - ref (ps)")
    bottom.set_ylabel("tib code")
    return fig, top, bottom


def finish(fig, axes, out):
    """Grid on every panel, tight layout, written to out."""
    for axis in axes:
        axis.grid(True, lw=0.3)
    fig.tight_layout()
    fig.savefig(out)
    print(f"wrote {out}")
