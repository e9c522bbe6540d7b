#!/usr/bin/env python3
"""BONIQ model: the phase noise at the 4 GHz phases by source, from a run folder of the model bench.

Reads the model runs at 250 MHz (benches/model.py: the quiet run and every source together with the
sampler's hysteresis; the quiet run and each source alone without it) from RUN_FOLDER (build/signoff/
boniq.sim.model/spec/model/CORNER after `signoff sim signoff/boniq.toml model --corner CORNER`),
and plots L(f) at 4 GHz of each: a time deviation x(t) is a phase 2 pi 4 GHz x(t), and
L(f) = S_phi(f) / 2. Each run's record is its DCO time v(adv) from T_SETTLE to its end (10 us, or
100 us for the run with every source, to which qdiv's jitter is added from the qdiv_ps.npy that the
bench leaves in that run's folder). Welch segments are half a record, overlapping by half, so the
100 us run is shown from 20 kHz and the 10 us runs from 200 kHz; each line is averaged in power over
bands of 1/20 decade. The title names the run (corner and commit, as given on the command line).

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

T_SETTLE, STEP, F_PHASE = 2e-6, 1e-9, 4e9
BANDS = 20          # the plot averages the estimate in bands of 1/20 decade
RUNS = [("quiet_250p00", "no source: quantization and tfb dither, sampler hysteresis"),
        ("all_250p00", "every source, sampler hysteresis (100 us)"),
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
    f = np.fft.rfftfreq(n, STEP)[1:]
    s_phi = s_phi[1:]
    # averaged in power over bands of 1/BANDS decade, so that the lines can be read one over another
    edges = 10 ** (np.arange(np.floor(np.log10(f[0]) * BANDS), np.ceil(np.log10(f[-1]) * BANDS) + 1) / BANDS)
    band = np.digitize(f, edges)
    used = np.unique(band)
    f_mid = np.array([np.exp(np.mean(np.log(f[band == k]))) for k in used])
    s_mid = np.array([np.mean(s_phi[band == k]) for k in used])
    return f_mid, 10 * np.log10(s_mid / 2)


def main(folder, out, label):
    folder = pathlib.Path(folder)
    fig, ax = plt.subplots(figsize=(7, 4.2), dpi=80)
    for run, text in RUNS:
        name, _, part = run.partition(":")
        wave = ngspice.read_raw(folder / f"model_{name}" / f"{name}.raw")
        qdiv = np.load(folder / f"model_{name}" / "qdiv_ps.npy") if name.startswith("all") else None
        points = len(qdiv) if qdiv is not None else int(round((wave["time"][-1] - T_SETTLE) / STEP))
        adv = np.interp(T_SETTLE + STEP * np.arange(points), wave["time"], wave["v(adv)"])
        x = qdiv if part == "qdiv" else adv if qdiv is None else adv + qdiv
        f, l_dbc = spectrum(x)
        ax.semilogx(f, l_dbc, lw=0.8, label=text)
    ax.set_xlim(1e4, 5e8)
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
