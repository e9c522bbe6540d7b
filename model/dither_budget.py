#!/usr/bin/env python3
"""BONIQ tfb dither budget: the sigma-delta dither equation on the measured fine step.

A fractional bank of step df_res, driven by an n-th order MASH at f_dth, leaves on the DCO the
single-sided phase noise (the dither equation of the oscillator paper, Section IV.A)

    L(f) = (1/12) (df_res / f)^2 (1 / f_dth) (2 sin(pi f / f_dth))^(2 n)

and, integrated from f_lo to f_hi, the rms time jitter

    sigma_t = sqrt(2 * integral L(f) df) / (2 pi f_dco).

The time jitter of the 8 GHz carrier is the time jitter of the 4 GHz phases (qdiv divides phase,
not time). BONIQ: MASH 1-1-1 (n = 3) at clk_log = 125 MHz on the tfb bank, whose step is the
fine step that the model bench measures at its corner on the tfb bank itself (design review R23).

Usage: model/dither_budget.py [STEP_KHZ ...]   (default: the architecture's 250 kHz)
As a module: jitter_ps(step_hz) and phase_noise(f, step_hz).
"""

import sys

import numpy as np

F_DCO = 8e9          # carrier (Hz)
F_DTH = 125e6        # MASH update rate: clk_log = ref / 2
ORDER = 3            # MASH 1-1-1
F_LO, F_HI = 10e3, 100e6   # the specification's jitter band
POINTS = 20001       # log-spaced integration points over the band


def phase_noise(f, step_hz, f_dth=F_DTH, order=ORDER):
    """L(f) in 1/Hz (single-sided) of the dither of a step_hz fine bank at f_dth, order n."""
    f = np.asarray(f, dtype=float)
    return (step_hz / f) ** 2 / 12 / f_dth * (2 * np.sin(np.pi * f / f_dth)) ** (2 * order)


def jitter_ps(step_hz, f_lo=F_LO, f_hi=F_HI, f_dth=F_DTH, order=ORDER, f_dco=F_DCO):
    """rms time jitter (ps) of the dither over f_lo..f_hi."""
    f = np.geomspace(f_lo, f_hi, POINTS)
    power = 2 * np.trapezoid(phase_noise(f, step_hz, f_dth, order), f)   # rad^2
    return float(np.sqrt(power) / (2 * np.pi * f_dco) * 1e12)


def main(argv):
    steps = [float(word) * 1e3 for word in argv] or [250e3]
    for step in steps:
        print(f"tfb step {step / 1e3:.2f} kHz, MASH 1-1-1 at {F_DTH / 1e6:.0f} MHz, "
              f"{F_LO / 1e3:.0f} kHz-{F_HI / 1e6:.0f} MHz: {jitter_ps(step):.4f} ps rms")
        print(f"dither_jitter_ps = {jitter_ps(step):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
