#!/usr/bin/env python3
"""BONIQ model: the phase noise at the 4 GHz phases by source, from a run folder of the model bench.

Reads the model runs at 250 MHz (benches/model.py: the quiet run and every source together with the
sampler's hysteresis; the quiet run and each source alone without it) from RUN_FOLDER (build/signoff/
boniq.sim.model/spec/model/CORNER after `signoff sim signoff/boniq.toml model --corner CORNER`),
and plots L(f) at 4 GHz of each: a time deviation x(t) is a phase 2 pi 4 GHz x(t), and
L(f) = S_phi(f) / 2. The title names the run (corner and commit, as given on the command line).

Usage: model/plot_jitter.py RUN_FOLDER OUT.png "corner tt, commit a521211"
"""

import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import ngspice  # noqa: E402

T_SETTLE, T_STOP, STEP, F_PHASE = 2e-6, 12e-6, 1e-9, 4e9
RUNS = [("quiet_250p00", "no source: quantization and tfb dither, sampler hysteresis"),
        ("all_250p00", "every source, sampler hysteresis"),
        ("quiet_nohyst_250p00", "no source, hysteresis 0"),
        ("dco_nohyst_250p00", "DCO source alone at 4 times, hysteresis 0"),
        ("sampler_nohyst_250p00", "sampler source alone at 4 times, hysteresis 0"),
        ("dividers_nohyst_250p00", "dividers source alone at 4 times, hysteresis 0"),
        ("all_250p00:qdiv", "qdiv's source alone (outside the loop)")]


def spectrum(x_ps, segments=4):
    """Welch estimate (Hann, 50 % overlap) of L(f) in dBc/Hz at F_PHASE from x in ps."""
    x = np.asarray(x_ps) * 1e-12 * 2 * np.pi * F_PHASE
    n = len(x) // segments * 2
    window = np.hanning(n)
    acc, count = 0.0, 0
    for start in range(0, len(x) - n + 1, n // 2):
        piece = x[start:start + n] - np.mean(x[start:start + n])
        acc = acc + abs(np.fft.rfft(piece * window)) ** 2
        count += 1
    s_phi = 2 * acc / count * STEP / np.sum(window ** 2)
    f = np.fft.rfftfreq(n, STEP)
    return f[1:], 10 * np.log10(s_phi[1:] / 2)


def main(folder, out, label):
    folder = pathlib.Path(folder)
    t = np.arange(T_SETTLE, T_STOP, STEP)
    fig, ax = plt.subplots(figsize=(7, 4.2), dpi=80)
    for run, text in RUNS:
        name, _, part = run.partition(":")
        wave = ngspice.read_raw(folder / f"model_{name}" / f"{name}.raw")
        out_ps = np.interp(t, wave["time"], wave["v(out)"])
        x = out_ps - np.interp(t, wave["time"], wave["v(adv)"]) if part == "qdiv" else out_ps
        f, l_dbc = spectrum(x)
        ax.semilogx(f, l_dbc, lw=0.8, label=text)
    ax.set_xlim(1e5, 5e8)
    ax.set_ylim(-170, -60)
    ax.set_xlabel("offset from the 4 GHz carrier (Hz)")
    ax.set_ylabel("L(f) (dBc/Hz)")
    ax.set_title(f"BONIQ model at 250 MHz: phase noise by source ({label}, bench model)", fontsize=9)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=7, loc="upper right")
    fig.tight_layout()
    fig.savefig(out)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    main(*sys.argv[1:])
