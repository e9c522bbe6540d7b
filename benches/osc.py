#!/usr/bin/env python3
"""Bench `osc`: the oscillator over its bank states (a signoff command bench; design review R6, R7,
R10, R17). One run of it is one corner and one mismatch sample (signoff seeds it).

The deck is the search top of the loop bench (loop.search_top: bias, dco, dco_buf and qdiv as
dco_buf's load, with their wire loads), every bank unit its own instance, so that each unit draws
its own mismatch. Each acq unit, each pvt bit and the core reach the tank through a 0 V source of
their own (sensed copies of acq_bank, pvt_bank and dco written to the run folder; nothing else in
them changes), for the small-signal analyses below.

One run of ngspice, one circuit, so one mismatch draw for all that follows:
 1. a transient at the pinned step (loop.TMAX) from the loop bench's DC seed (loop.dc_seed), whose
    code and amplitude sources step through STATES: the first for T_FIRST (start-up), each other
    for T_STATE, or T_AMP where the amp code changes; in each the frequency is a line fitted to the rising and falling zero crossings of
    tp - tn over the state's last T_MEASURE. The amplitude code of every state is the one
    the logic would use: rtl/band_search.sv's AMP_BY_PVT by pvt code (read from the RTL).
 2. three .ac analyses (codes all off, mid, all on, set by DC sources in series with the code
    sources), a 1 A differential current into the tank: from the sensed currents, each acq unit's
    and each pvt bit's differential capacitance, on and off, at the tank's bias; and the tank's
    admittance without the core (everything but the core's sensed current).
Figures (printed as "name = value"; signoff reads osc.NAME):
  measured in the transient:
    f_min_ghz, f_max_ghz     every bank on (pvt 63, acq 64, tib 64, tfb 8), every bank off
    f_all_off_ghz            the same all-off state (the frequency plan's >= 9.02 GHz, R10)
    thin_ox_vmax_v           every terminal pair of every thin-oxide device over the whole run
    hbt_vbc_max_v, hbt_vce_min_v, hbt_vce_max_v   every HBT over the whole run (R7)
    tib_span_mhz             f(tib 0) - f(tib 64) at pvt 32, acq 0, tfb 3
  modelled (the model's inputs measured in this run):
    acq_overlap_mhz          the least over pvt codes k = 0..62 of (top of pvt k+1's acq band) -
                             (bottom of pvt k's band), each band acq 0..64 at tib 32, tfb 3 and the
                             band's own amp code; positive is an overlap. The model: 1/f^2 (linear in
                             the tank's capacitance, f = 1/(2 pi sqrt(L C))) = X0 + s_p Cp(k) +
                             s_a Ca(n) + d(amp), Cp and Ca the .ac's differential capacitance steps
                             of the pvt bits on and of acq units 0..n-1 (each unit and bit its own,
                             so mismatch is in them), X0, s_p, s_a and the amp offsets d6, d7 fitted
                             to the measured band states (least squares) but CHECK, which is printed
                             against the model (model_check_mhz). The three band edges measured at
                             the amp code changes and the range's bottom (k = 15, 31, 62) are
                             printed beside; the figure is the least of the model's and those.
    tib_span_acq_steps       tib_span_mhz over the largest acq unit step at pvt 32, acq 0 (each unit's
                             .ac step, scaled by the fitted s_a)
  small-signal:
    tank_q                   the least over the three .ac states of the tank's Q without the core:
                             Q = w0 / (2 G) dB/dw at the resonance w0 of the whole tank (B = 0),
                             G the conductance of everything on tp, tn but the core (coil, banks,
                             dco_buf, wiring), B the susceptance with the core's (its capacitance
                             is part of the tank)
Writes osc_states.csv (every state's frequency, swing and stress) and osc_bands.csv (the model's
band edges for every pvt code) to the run folder, for tools/plot_osc.py.
Exits non-zero when a simulation fails or a figure cannot be formed.
"""

import os
import pathlib
import re
import resource
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).parent))
import ngspice  # noqa: E402
import loop     # noqa: E402  (search_top, spice_files, common, dc_seed, tran, stress_nodes; the same $SIGNOFF_* variables)

HEADER, NETLIST, DIR, VDD = ngspice.signoff_env("osc", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
DIR, VDD = pathlib.Path(DIR), float(VDD)
ROOT = pathlib.Path.cwd()

T_FIRST = 2.8e-9        # the first state holds the start-up (the kick at 50 ps)
T_STATE = 1.4e-9        # each later state: T_MEASURE after 0.5 ns for the tank (its time constant Q / (pi f)
T_AMP = 2.2e-9          # is about 0.3 ns); a state whose amp code differs from the one before waits 1.3 ns
T_MEASURE = 0.9e-9      # (the tail mirror's gate, 1 kohm and 2 pF, moves when the tail's fingers switch)
EDGE = 20e-12           # code edges
STEP_GUARD = 100e-12    # the thin-oxide stress is also printed without this much after each code step
BAND_TIB, BAND_TFB = 32, 3   # tib and tfb during the band search (the logic's mid code; mash111's zero is tfb 3)
# (pvt, acq, tib, tfb), grouped by amp code (8, 7, 6 from AMP_BY_PVT), so that the amp code changes
# twice, and the states right after a change are the long ones
STATES = [
    (63, 64, 64, 8),                  # every bank on: f_min_ghz (the start-up)
    (63, 0, BAND_TIB, BAND_TFB),      # band 63, top ...
    (62, 64, BAND_TIB, BAND_TFB),     # ... band 62, bottom: overlap k = 62 measured; CHECK, not fitted
    (32, 0, BAND_TIB, BAND_TFB),      # band 32, top (amp 8)
    (32, 0, 0, BAND_TFB),             # tib span at pvt 32, acq 0: tib 0 ...
    (32, 0, 64, BAND_TFB),            # ... and tib 64
    (31, 64, BAND_TIB, BAND_TFB),     # band 31, bottom (amp 7): overlap k = 31 measured (the MSB carry)
    (16, 0, BAND_TIB, BAND_TFB),      # band 16, top (amp 7)
    (0, 0, 0, 0),                     # every bank off (amp 6): f_max_ghz, f_all_off_ghz; the top of the range
    (0, 0, BAND_TIB, BAND_TFB),       # band 0, top
    (0, 64, BAND_TIB, BAND_TFB),      # band 0, bottom
    (15, 64, BAND_TIB, BAND_TFB),     # band 15, bottom (amp 6): overlap k = 15 measured
]
CHECK = 2               # the band state the model is checked on
ALL_ON, ALL_OFF, TIB_MID, TIB_LO, TIB_HI = 0, 8, 3, 4, 5
MEASURED_OVERLAPS = {15: (7, 11), 31: (3, 6), 62: (1, 2)}   # k: (top of band k+1, bottom of band k)
AC_STATES = {"off": (0, 0, 0, 0), "mid": (32, 32, BAND_TIB, BAND_TFB), "on": (63, 64, 64, 8)}
AC_SWEEP = (161, 5.0e9, 13.0e9)     # points, from, to: 50 MHz apart, every state's resonance inside
SENSED = {"acq_bank", "pvt_bank", "dco"}


def step_scale(text):
    """The maximum step's scale from $BONIQ_OSC_STEP_SCALE (text; None or empty: 1): the thin-oxide walk
    shown converged by halving the step (design review R25; 0.5 halves loop.TMAX). A scale that is not a
    number in (0, 1] raises ValueError: a garbled setting never runs the bench at another step."""
    if text is None or not text.strip():
        return 1.0
    try:
        scale = float(text)
    except ValueError:
        raise ValueError(f"BONIQ_OSC_STEP_SCALE = {text!r} is not a number") from None
    if not 0 < scale <= 1:
        raise ValueError(f"BONIQ_OSC_STEP_SCALE = {text!r}: the scale must lie in (0, 1]")
    return scale
B_RANGE, B_SCAN, B_REFINE = 2e19, 81, 12   # the model's b (Hz^2): scanned, then refined


AMP = loop.AMP          # rtl/band_search.sv's AMP_BY_PVT (loop.amp_by_pvt)


def bits(pvt, acq, tib, tfb):
    """{node: 0 or 1} of every code bit of a state (amp from the logic's table)."""
    out = {f"p{k}": pvt >> k & 1 for k in range(6)}
    out |= {f"a{k}": int(k < acq) for k in range(64)}
    out |= {f"t{k}": int(k < tib) for k in range(64)}
    out |= {f"f{k}": int(k < tfb) for k in range(8)}
    out |= {f"amp{k}": AMP[pvt] >> k & 1 for k in range(4)}
    return out


def state_times():
    """(start, end) of each state."""
    times, start = [], 0.0
    for k, state in enumerate(STATES):
        length = T_FIRST if k == 0 else T_AMP if AMP[state[0]] != AMP[STATES[k - 1][0]] else T_STATE
        times.append((start, start + length))
        start += length
    return times


def code_sources():
    """Every code and amp bit as a PWL source through the states, in series with a DC source (0 V in
    the transient) that the .ac analyses set (alter); the PWL starts at the first state's values."""
    levels = [bits(*state) for state in STATES]
    times = state_times()
    lines = []
    for node in levels[0]:
        points = [(0.0, levels[0][node])]
        for k in range(1, len(STATES)):
            if levels[k][node] != levels[k - 1][node]:
                start = times[k][0]
                points += [(start - EDGE / 2, levels[k - 1][node]), (start + EDGE / 2, levels[k][node])]
        pwl = " ".join(f"{t:.5e} {v * VDD:.4g}" for t, v in points)
        lines += [f"V{node} {node} {node}_w pwl({pwl})", f"V{node}_ac {node}_w 0 0"]
    return lines


def sensed_copies():
    """acq_bank, pvt_bank and dco with a 0 V source between the tank and each acq unit's side, each pvt
    bit's cmim and the core: written to the run folder, {stem: path}. Returns also the sense names."""
    senses = {"acq": [], "pvt": []}
    out = {}
    text = (ROOT / "spice" / "acq_bank.sp").read_text().splitlines()
    lines = []
    for line in text:
        m = re.match(r"(?i)^x(\d+)\s+tp\s+tn\s+(.*swcap)\s*$", line)
        if m:
            k = int(m[1])
            lines += [f"Vsp{k} tp sp{k} 0", f"Vsn{k} tn sn{k} 0", f"X{k} sp{k} sn{k} {m[2]}"]
            senses["acq"].append(k)
        else:
            lines.append(line)
    if sorted(senses["acq"]) != list(range(64)):
        raise RuntimeError(f"spice/acq_bank.sp: found {len(senses['acq'])} units 'Xk tp tn ... swcap', not 64")
    out["acq_bank"] = lines
    lines = []
    for line in (ROOT / "spice" / "pvt_bank.sp").read_text().splitlines():
        m = re.match(r"(?i)^(xc(\d)([pn]))\s+(tp|tn)\s+(.*)$", line)
        if m:
            b, side = int(m[2]), m[3].lower()
            lines += [f"Vs{b}{side} {m[4]} s{b}{side} 0", f"{m[1]} s{b}{side} {m[5]}"]
            senses["pvt"].append((b, side))
        else:
            lines.append(line)
    if len(senses["pvt"]) != 12:
        raise RuntimeError(f"spice/pvt_bank.sp: found {len(senses['pvt'])} bit cmims on tp/tn, not 12")
    out["pvt_bank"] = lines
    lines, core = [], 0
    for line in (ROOT / "spice" / "dco.sp").read_text().splitlines():
        m = re.match(r"(?i)^xcore\s+tp\s+tn\s+(.*)$", line)
        if m:
            lines += ["Vscp tp cp 0", "Vscn tn cn 0", f"Xcore cp cn {m[1]}"]
            core += 1
        else:
            lines.append(line)
    if core != 1:
        raise RuntimeError("spice/dco.sp: no 'Xcore tp tn ...' line")
    out["dco"] = lines
    paths = {}
    for stem, body in out.items():
        path = DIR / f"osc_{stem}.sp"
        path.write_text(f"* {stem} for the osc bench: spice/{stem}.sp with 0 V sense sources (benches/osc.py)\n"
                        + "\n".join(body) + "\n")
        paths[stem] = path
    return paths


def sense_vectors():
    acq = [f"i(v.xtop.xdco.xacq.vs{side}{k})" for k in range(64) for side in "pn"]
    pvt = [f"i(v.xtop.xdco.xpvt.vs{b}{side})" for b in range(6) for side in "pn"]
    core = ["i(v.xtop.xdco.vscp)", "i(v.xtop.xdco.vscn)"]
    return acq + pvt + core


def read_complex_raw(path):
    """{vector name: complex numpy array} from an ngspice binary raw file of one complex (ac) analysis.
    A real analysis, or a truncated or garbled file, raises ValueError (ngspice.raw_header)."""
    data = pathlib.Path(path).read_bytes()
    head_end, names, points = ngspice.raw_header(data, path, "complex")
    values = np.frombuffer(data, dtype=np.float64, count=points * len(names) * 2, offset=head_end)
    values = values.reshape(points, len(names), 2)
    return {name: values[:, k, 0] + 1j * values[:, k, 1] for k, name in enumerate(names)}


def ac_commands():
    """Control lines: after the transient (written to osc_tran.raw), an .ac at each AC_STATES code."""
    lines = ["write osc_tran.raw"]
    off = bits(*STATES[0])
    for label, state in AC_STATES.items():
        want = bits(*state)
        for node, level in want.items():
            if node.startswith("amp"):
                continue                  # the .ac keeps the first state's amp code: the core is taken out of G
            lines.append(f"alter v{node}_ac dc = {(level - off[node]) * VDD:.4g}")
        lines += [f"ac lin {AC_SWEEP[0]} {AC_SWEEP[1]:.4e} {AC_SWEEP[2]:.4e}", f"write osc_ac_{label}.raw"]
    return lines


def state_frequency(t, v, start, stop, least=10):
    """(frequency, swing a side): a line fitted to the times of the rising and falling zero crossings of
    v in [start, stop] (half-cycle numbers against time). Both edges and a fit, so that a window of
    about ten cycles gives the frequency (loop.frequency counts twenty rising edges)."""
    edges = np.sort(np.concatenate([ngspice.crossings(t, v, 0.0, True), ngspice.crossings(t, v, 0.0, False)]))
    edges = edges[(edges > start) & (edges < stop)]
    if len(edges) < least:
        raise RuntimeError(f"the DCO gave only {len(edges)} zero crossings in {start * 1e9:.2f}-{stop * 1e9:.2f} ns: "
                           "it did not start or it stopped")
    slope = np.polyfit(np.arange(len(edges)), edges, 1)[0]
    inside = (t > start) & (t < stop)
    return 1 / (2 * slope), float(np.ptp(v[inside]) / 4)


def stress(wave, thin, hbts, windows):
    """Thin-oxide and HBT figures over the whole run, and each state's own (for the amp table): thin
    [(path, terminals)], hbts [(path, (c, b, e))], windows [(start, end)] of the states. Returns
    ((largest thin-oxide stress, where), (largest forward Vbc, least Vce, largest Vce, {figure: path}),
    per-state table). No device of a kind, or a voltage that is not finite, raises ValueError."""
    t = wave["time"]
    if not thin or not hbts:
        raise ValueError(f"stress: {len(thin)} thin-oxide devices and {len(hbts)} HBTs to walk")
    zero = np.zeros_like(t)

    def volts(node):
        if node in ("0", "gnd"):
            return zero
        v = wave[f"v({node})"]
        if len(v) != len(t) or not np.all(np.isfinite(v)):
            raise ValueError(f"stress: v({node}) is not finite at every timepoint")
        return v
    masks = [(t >= s) & (t < e) for s, e in windows]
    # the code steps' own moments: each step's edge and STEP_GUARD after it (the kit inverters that drive
    # db overshoot vdd when their input steps in 20 ps)
    steady = np.ones_like(t, dtype=bool)
    for start, _ in windows[1:]:
        steady &= ~((t > start - EDGE) & (t < start + STEP_GUARD))
    thin_peaks, steady_peaks = [], []
    per_state = np.zeros((len(windows), 4))       # thin, vbc max, vce min, vce max
    per_state[:, 2] = 9.0
    for path, terminals in thin:
        peak = ngspice.terminal_stress(wave, terminals)[0]
        thin_peaks.append((float(peak.max()), f"{path} ({peak.max():.4f} V at {t[np.argmax(peak)] * 1e9:.3f} ns)"))
        quiet = np.where(steady, peak, 0.0)
        steady_peaks.append((float(quiet.max()), f"{path} ({quiet.max():.4f} V at {t[np.argmax(quiet)] * 1e9:.3f} ns)"))
        for k, m in enumerate(masks):
            per_state[k, 0] = max(per_state[k, 0], float(peak[m].max()))
    vbc_max, vce_min, vce_max, at = -9.0, 9.0, 0.0, {}
    for path, (c, b, e) in hbts:
        vc, vb, ve = volts(c), volts(b), volts(e)
        vbc, vce = vb - vc, vc - ve
        if vbc.max() > vbc_max:
            vbc_max, at["vbc"] = float(vbc.max()), path
        if vce.min() < vce_min:
            vce_min, at["vce_min"] = float(vce.min()), path
        if vce.max() > vce_max:
            vce_max, at["vce_max"] = float(vce.max()), path
        for k, m in enumerate(masks):
            per_state[k, 1] = max(per_state[k, 1], float(vbc[m].max()))
            per_state[k, 2] = min(per_state[k, 2], float(vce[m].min()))
            per_state[k, 3] = max(per_state[k, 3], float(vce[m].max()))
    thin_peaks.sort(reverse=True)
    steady_peaks.sort(reverse=True)
    print(f"note: away from the code steps ({STEP_GUARD * 1e12:.0f} ps after each) the largest thin-oxide stresses are "
          + "; ".join(where for _, where in steady_peaks[:3]))
    return (thin_peaks[0][0], "; ".join(where for _, where in thin_peaks[:4])), (vbc_max, vce_min, vce_max, at), per_state


def unit_capacitances(ac):
    """From each .ac: the differential capacitance of each acq unit (64) and pvt bit (6) at the sweep
    point nearest 8 GHz, in F: Im of the unit's differential-mode current over v(tp) - v(tn), over w."""
    f = ac["frequency"].real
    if not len(f) or not f.min() <= 8e9 <= f.max():
        raise ValueError(f".ac sweep {f.min() / 1e9 if len(f) else 0:.2f}-{f.max() / 1e9 if len(f) else 0:.2f} GHz "
                         "does not hold 8 GHz")
    j = int(np.argmin(abs(f - 8e9)))
    w = 2 * np.pi * f[j]
    vd = ac["v(xtop.tp)"][j] - ac["v(xtop.tn)"][j]
    acq = np.array([((ac[f"i(v.xtop.xdco.xacq.vsp{k})"][j] - ac[f"i(v.xtop.xdco.xacq.vsn{k})"][j]) / 2 / vd).imag / w
                    for k in range(64)])
    pvt = np.array([((ac[f"i(v.xtop.xdco.xpvt.vs{b}p)"][j] - ac[f"i(v.xtop.xdco.xpvt.vs{b}n)"][j]) / 2 / vd).imag / w
                    for b in range(6)])
    if not (np.all(np.isfinite(acq)) and np.all(np.isfinite(pvt))):
        raise ValueError(".ac: a unit capacitance that is not finite (a sense current or v(tp) - v(tn) is NaN or 0)")
    return acq, pvt


def tank_q(ac, label):
    """(Q, resonance in Hz) of the tank without the core's conductance (see the docstring)."""
    f = ac["frequency"].real
    vd = ac["v(xtop.tp)"] - ac["v(xtop.tn)"]
    core = (ac["i(v.xtop.xdco.vscp)"] - ac["i(v.xtop.xdco.vscn)"]) / 2
    y_all = 1 / vd                        # 1 A from tn into tp
    y_rest = (1 - core) / vd
    b = y_all.imag
    cross = np.nonzero((b[:-1] < 0) & (b[1:] >= 0))[0]
    if len(cross) != 1:
        raise RuntimeError(f".ac {label}: the tank's susceptance crosses zero {len(cross)} times in "
                           f"{f[0] / 1e9:.1f}-{f[-1] / 1e9:.1f} GHz, not once")
    i = cross[0]
    x = -b[i] / (b[i + 1] - b[i])
    f0 = f[i] + x * (f[i + 1] - f[i])
    g = y_rest.real[i] + x * (y_rest.real[i + 1] - y_rest.real[i])
    db_dw = (b[i + 1] - b[i]) / (2 * np.pi * (f[i + 1] - f[i]))
    if not g > 0 or not db_dw > 0:
        raise RuntimeError(f".ac {label}: the tank without the core has a conductance of {g:.3e} S and dB/dw "
                           f"{db_dw:.3e} at {f0 / 1e9:.3f} GHz")
    return 2 * np.pi * f0 / (2 * g) * db_dw, f0


def main():
    corner, seed = os.environ.get("SIGNOFF_CORNER"), os.environ.get("SIGNOFF_SEED")
    windows = state_times()
    stop = windows[-1][1]
    step = loop.TMAX * step_scale(os.environ.get("BONIQ_OSC_STEP_SCALE"))
    print(f"note: corner {corner}, seed {seed}, sample {os.environ.get('SIGNOFF_SAMPLE', '-')}, max step "
          f"{step * 1e12:.3f} ps; {len(STATES)} states, {stop * 1e9:.1f} ns; amp codes by pvt from "
          f"rtl/band_search.sv: {' '.join(str(AMP[8 * k]) for k in range(8))} (pvt 0-7, 8-15, ... 56-63)", flush=True)
    sensed = sensed_copies()
    files = [sensed.get(path.stem, path) for path in loop.spice_files(top=loop.search_top("osc"))]
    common = loop.common(files)
    amp_lines = [line for line in common if re.match(r"(?i)^vamp\d ", line)]
    if len(amp_lines) != 4:
        raise RuntimeError(f"loop.common gave {len(amp_lines)} amp sources, not 4: the bench cannot set the amp code")
    body = [line for line in common if line not in amp_lines]
    body += ["* 1 A differential into the tank for the .ac analyses (0 in the transient)",
             "Iac xtop.tn xtop.tp dc 0 ac 1", *code_sources()]
    thin, hbts = loop.stress_nodes(files)
    nodes = {node for _, terminals in thin + hbts for node in terminals if node not in ("0", "gnd")}
    saves = sorted(nodes | {"xtop.tp", "xtop.tn"})
    seed_lines = loop.dc_seed("osc", body)
    deck = [f"* BONIQ osc bench: {len(STATES)} bank states on the search top, every unit its own instance",
            *body, *seed_lines, ".save " + " ".join(sense_vectors())]
    deck += loop.tran("osc", stop, saves, ["run", *ac_commands()], step=step)
    text = ngspice.run("\n".join(deck) + "\n", DIR, "osc")
    loop.speed("osc", text)
    analyse(thin, hbts, windows, stop)


def analyse(thin, hbts, windows, stop):
    """The figures, from the run's osc_tran.raw and osc_ac_*.raw."""
    wave = ngspice.read_raw(DIR / "osc_tran.raw")
    t, v = wave["time"], wave["v(xtop.tp)"] - wave["v(xtop.tn)"]
    unsaved = [path for path, terms in thin + hbts if any(f"v({n})" not in wave for n in terms if n not in ("0", "gnd"))]
    if unsaved:
        raise RuntimeError(f"{unsaved[0]} and {len(unsaved) - 1} more devices: a terminal was not saved")

    # 1. each state's frequency, and its drift: the two halves of its window
    freq, swing, drift = [], [], []
    for (start, end) in windows:
        a = end - T_MEASURE
        f, s = state_frequency(t, v, a, end)
        f1, _ = state_frequency(t, v, a, (a + end) / 2, least=5)
        f2, _ = state_frequency(t, v, (a + end) / 2, end, least=5)
        freq.append(f), swing.append(s), drift.append(f2 - f1)
    freq, swing = np.array(freq), np.array(swing)
    (thin_max, thin_at), (vbc_max, vce_min, vce_max, at), per_state = stress(wave, thin, hbts, windows)
    rows = []
    for k, (state, (start, end)) in enumerate(zip(STATES, windows)):
        p, a, tb, tf = state
        print(f"note state {k} pvt {p} acq {a} tib {tb} tfb {tf} amp {AMP[p]}, {start * 1e9:.1f}-{end * 1e9:.1f} ns: "
              f"{freq[k] / 1e9:.5f} GHz (halves {drift[k] / 1e6:+.2f} MHz apart), {swing[k] * 1e3:.0f} mV a side; "
              f"thin {per_state[k, 0]:.4f} V, Vbc {per_state[k, 1]:.4f} V, Vce {per_state[k, 2]:.3f}-{per_state[k, 3]:.3f} V")
        rows.append([k, p, a, tb, tf, AMP[p], freq[k] / 1e9, drift[k] / 1e6, swing[k], *per_state[k]])
    np.savetxt(DIR / "osc_states.csv", np.array(rows), delimiter=",", fmt="%.6g",
               header="state,pvt,acq,tib,tfb,amp,f_ghz,halves_mhz,swing_v,thin_v,vbc_v,vce_min_v,vce_max_v", comments="")
    print(f"note: the largest drift between the halves of a state's window: {max(abs(d) for d in drift) / 1e6:.2f} MHz")

    # 2. the .ac analyses: unit capacitances and the tank's Q
    acs = {label: read_complex_raw(DIR / f"osc_ac_{label}.raw") for label in AC_STATES}
    acq_on, pvt_on = unit_capacitances(acs["on"])
    acq_off, pvt_off = unit_capacitances(acs["off"])
    acq_step, pvt_step = acq_on - acq_off, pvt_on - pvt_off
    if np.any(acq_step <= 0) or np.any(pvt_step <= 0):
        raise RuntimeError("an acq unit or a pvt bit adds no capacitance when on (.ac): the sense or the bank is wrong")
    print(f"note .ac: acq unit step {acq_step.mean() * 1e18:.1f} aF differential (mean; {acq_step.min() * 1e18:.1f}-"
          f"{acq_step.max() * 1e18:.1f}), pvt bits {' '.join(f'{c * 1e15:.2f}' for c in pvt_step)} fF "
          f"(ratios to bit 0: {' '.join(f'{c / pvt_step[0]:.3f}' for c in pvt_step)})")
    qs = {}
    for label, ac in acs.items():
        qs[label] = tank_q(ac, label)
        print(f"note .ac {label} (pvt, acq, tib, tfb = {AC_STATES[label]}): tank Q without the core {qs[label][0]:.2f} "
              f"at its resonance {qs[label][1] / 1e9:.3f} GHz")

    # 3. the band model: 1/(f^2 + b) = X0 + s_p Cp + s_a Ca + d(amp)
    def regressors(state):
        p, a, _, _ = state
        cp = sum(pvt_step[b] for b in range(6) if p >> b & 1)
        ca = acq_step[:a].sum()
        return [1.0, cp * 1e12, ca * 1e12, float(AMP[p] == 6), float(AMP[p] == 7)]
    band = [k for k, s in enumerate(STATES) if s[2:] == (BAND_TIB, BAND_TFB)]
    fit = [k for k in band if k != CHECK]
    if sorted({AMP[STATES[k][0]] for k in fit}) != [6, 7, 8]:
        raise RuntimeError("the band states do not hold amp codes 6, 7 and 8: the model's amp offsets cannot be fitted")
    matrix = np.array([regressors(STATES[k]) for k in fit])

    def fitted(b):
        """The linear part for a given b: (coefficients, rms residual in Hz)."""
        c, *_ = np.linalg.lstsq(matrix, 1 / (freq[fit] ** 2 + b), rcond=None)
        f_model = (1 / (matrix @ c) - b) ** 0.5
        return c, float(np.sqrt(np.mean((f_model - freq[fit]) ** 2)))
    # b: the tank's series loss (the coil's R: w^2 = 1/(L C) - (R/L)^2) as a constant in f^2, taken where
    # the residual is least: a scan of B_SCAN points over +-B_RANGE, then B_REFINE halvings round the best
    grid = np.linspace(-B_RANGE, B_RANGE, B_SCAN)
    b = float(grid[np.argmin([fitted(x)[1] for x in grid])])
    width = grid[1] - grid[0]
    for _ in range(B_REFINE):
        width /= 2
        b = min((b - width, b, b + width), key=lambda x: fitted(x)[1])
    coef, rms = fitted(b)
    model = lambda state: (1 / float(np.dot(regressors(state), coef)) - b) ** 0.5
    resid = [model(STATES[k]) - freq[k] for k in fit]
    check = model(STATES[CHECK]) - freq[CHECK]
    print(f"note model: 1/(f^2 + b), b = {b:.4e} Hz^2 ((R/L)^2 / 4 pi^2 of the coil alone: {(3.02 / 0.6e-9) ** 2 / (4 * np.pi ** 2):.2e}), "
          f"X0 {coef[0]:.5e} s^2, s_p {coef[1]:.5e}, s_a {coef[2]:.5e} s^2/pF "
          f"(L = s / 4 pi^2: {coef[1] / (4 * np.pi ** 2) * 1e21:.3f} and {coef[2] / (4 * np.pi ** 2) * 1e21:.3f} nH), "
          f"amp 6 and 7 against 8: {coef[3] / coef[0] * -0.5e2:+.3f} and {coef[4] / coef[0] * -0.5e2:+.3f} % of f; "
          f"residuals on the {len(fit)} fitted states {' '.join(f'{r / 1e6:+.2f}' for r in resid)} MHz")
    print(f"model_check_mhz = {check / 1e6:.3f}")
    print(f"note: the model against the measured state {CHECK} (pvt {STATES[CHECK][0]}, acq {STATES[CHECK][1]}), "
          f"which it was not fitted on: {check / 1e6:+.3f} MHz")
    top = [model((k, 0, BAND_TIB, BAND_TFB)) for k in range(64)]
    bottom = [model((k, 64, BAND_TIB, BAND_TFB)) for k in range(64)]
    overlaps = np.array([top[k + 1] - bottom[k] for k in range(63)])
    worst = int(np.argmin(overlaps))
    np.savetxt(DIR / "osc_bands.csv", np.column_stack([np.arange(64), AMP, np.array(top) / 1e9, np.array(bottom) / 1e9]),
               delimiter=",", fmt="%.6g", header="pvt,amp,top_ghz,bottom_ghz", comments="")
    measured = {}
    for k, (hi, lo) in MEASURED_OVERLAPS.items():
        measured[k] = freq[hi] - freq[lo]
        print(f"note: overlap at k = {k} measured {measured[k] / 1e6:.2f} MHz, modelled {overlaps[k] / 1e6:.2f} MHz")
    least = min([(overlaps[worst], worst, "modelled")] + [(m, k, "measured") for k, m in measured.items()])
    print(f"note: the least modelled overlap is {overlaps[worst] / 1e6:.2f} MHz at k = {worst}; the figure is the least "
          f"of it and the measured ones: {least[0] / 1e6:.2f} MHz at k = {least[1]} ({least[2]})")
    print(f"acq_overlap_k = {least[1]}")
    print(f"acq_overlap_mhz = {least[0] / 1e6:.3f}")
    print(f"band_top_ghz = {max(top) / 1e9:.4f}")
    print(f"band_bottom_ghz = {min(bottom) / 1e9:.4f}")

    # 4. tib span over the largest acq unit step, at pvt 32, acq 0
    span = freq[TIB_LO] - freq[TIB_HI]
    x_mid = 1 / (freq[TIB_MID] ** 2 + b)
    steps = freq[TIB_MID] - (1 / (x_mid + coef[2] * acq_step * 1e12) - b) ** 0.5
    print(f"tib_span_mhz = {span / 1e6:.3f}")
    print(f"acq_step_max_mhz = {steps.max() / 1e6:.4f}")
    print(f"note: acq unit steps at pvt 32, acq 0 (modelled): mean {steps.mean() / 1e6:.4f} MHz, largest "
          f"{steps.max() / 1e6:.4f} MHz (unit {int(np.argmax(steps))}); tib steps there {span / 64 / 1e3:.1f} kHz on average; "
          f"acq at pvt 0 measured {(freq[9] - freq[10]) / 64 / 1e6:.4f} MHz a unit on average")
    print(f"tib_span_acq_steps = {span / steps.max():.3f}")

    # 5. measured figures
    print(f"f_min_ghz = {freq[ALL_ON] / 1e9:.4f}")
    print(f"f_max_ghz = {freq[ALL_OFF] / 1e9:.4f}")
    print(f"f_all_off_ghz = {freq[ALL_OFF] / 1e9:.4f}")
    print(f"tank_q = {min(q for q, _ in qs.values()):.3f}")
    print(f"thin_ox_vmax_v = {thin_max:.4f}")
    print(f"note: the largest thin-oxide stresses: {thin_at}; {len(thin)} thin-oxide devices and {len(hbts)} HBTs walked")
    print(f"hbt_vbc_max_v = {vbc_max:.4f}")
    print(f"hbt_vce_min_v = {vce_min:.4f}")
    print(f"hbt_vce_max_v = {vce_max:.4f}")
    print(f"note: largest forward Vbc on {at['vbc']}, least Vce on {at['vce_min']}, largest Vce on {at['vce_max']}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {used.ru_utime + used.ru_stime:.1f}")
    print(f"note: ngspice CPU {used.ru_utime + used.ru_stime:.1f} s in all (DC seed, {stop * 1e9:.1f} ns transient, "
          f"{len(t)} timepoints, three .ac)")


if __name__ == "__main__":
    ngspice.run_in_background()   # off the loop bench's path in CI (benches/ngspice.py)
    ngspice.bench_main("osc", main)
