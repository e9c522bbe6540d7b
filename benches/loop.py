#!/usr/bin/env python3
"""Bench `loop`: the whole transistor loop of BONIQ at one corner (a signoff command bench).

In one run at the corner that $SIGNOFF_HEADER gives, on the cells of $SIGNOFF_NETLIST:
 1. measures the oscillator open loop, inside the whole top (spice/boniq.sp) with its codes held,
    at a few pvt, acq and tib codes; every run at the one pinned maximum time step (design review R6);
 2. picks the pvt and acq codes and the tib preset (integer and fraction) that put the DCO at
    32 x 250 MHz, and, from the same runs, where fb lands against ref when div8 is released;
 3. runs the whole transistor loop, with pi_filter and mash111 (the real RTL) through d_cosim:
    div8 released on a ref edge (R4), then bang-bang tracking, for at most 150 reference cycles;
 4. prints, from the waveforms, as "name = value" lines that signoff reads as the figures loop.NAME:
    loop.locked (1 only when the fb edges hold within +-10 ps of the
    ref edges over the last 40 reference cycles with no drift), loop.power_mw, loop.thin_ox_vmax_v
    (every terminal pair of every thin-oxide device over the whole closed-loop run), and the
    largest forward Vbc and the least and largest Vce of any HBT (R7).
It exits non-zero when any simulation fails or a figure cannot be formed.
"""

import concurrent.futures
import itertools
import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).parent))
import ngspice  # noqa: E402

ROOT = pathlib.Path.cwd()
TMAX = 2.5e-12          # the pinned maximum step of every bench that carries the tank (R6): 50 a cycle at 8 GHz
F_REF = 250e6           # the reference of this bench
N_DIV = 32              # DCO / fb
T_REF = 1 / F_REF
T_EN = 36e-9            # div8's en rises here, mid-way between ref rising edges (at 2 + 4k ns) ...
T_REL = 38e-9           # ... so that the ref edge at 38 ns releases div8, once the oscillator's
                        # tail bias has settled under oscillation (about 25 ns; Design failures, the whole transistor loop)
T_RST = T_REL + T_REF   # the logic leaves reset one reference period after the release
CYCLES = int(os.environ.get("BONIQ_LOOP_CYCLES", "50"))   # closed-loop reference cycles after release
JUDGED = 40             # lock is judged over the last 40 of them
LOCK_PS = 10.0          # +-10 ps
DRIFT_PS = 5.0          # fitted drift over the judged cycles
LEAF_SPICE = ["coil_pi", "pvt_bank", "acq_bank", "tib_bank", "tfb_bank", "bank_drv", "dco", "boniq"]
FIXED_TFB = 3           # mash111's zero output is tfb code 3
PARALLEL = 2            # open-loop runs at once (each single-threaded)


def env(name):
    value = os.environ.get(name)
    if not value:
        sys.exit(f"loop: ${name} is not set; run this through signoff (make loop)")
    return value


HEADER, NETLIST, DIR = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST"), pathlib.Path(env("SIGNOFF_DIR"))
VDD = float(env("SIGNOFF_VDD"))
VCC = float(env("SIGNOFF_VCC"))


def top_line():
    a = " ".join(f"a{k}" for k in range(64))
    t = " ".join(f"t{k}" for k in range(64))
    f = " ".join(f"f{k}" for k in range(8))
    return (f"Xtop vcc vdd 0 ref en iref ip in qp qn clk_log bb1 bb0 refok s3 s2 s1 s0 amp3 amp2 amp1 amp0 "
            f"p5 p4 p3 p2 p1 p0 {a} {t} {f} chop_d chop_q ck_cmp cmp_di cmp_dq cmp_iq rst_n boniq")


def common(delay=0.0):
    """The part of every deck that is the same: models, cells, supplies, reference, loads."""
    lines = [f".include \"{HEADER}\"", f".include \"{NETLIST}\""]
    lines += [f".include \"{ROOT}/spice/{name}.sp\"" for name in LEAF_SPICE]
    lines += [
        "Vvcc vcc 0 {vcc}", "Vvdd vdd 0 {vdd}",
        "* the chip's bias sinks 50 uA out of iref",
        "Iiref iref 0 50u",
        f"Vref ref 0 pulse(0 {{vdd}} {2e-9 + delay:.6e} 20p 20p {T_REF / 2 - 20e-12:.6e} {T_REF:.6e})",
        f"Ven en 0 pwl(0 0 {T_EN:.6e} 0 {T_EN + 20e-12:.6e} {{vdd}})",
        f"Vrst rst_n 0 pwl(0 0 {T_RST + delay:.6e} 0 {T_RST + delay + 20e-12:.6e} {{vdd}})",
        "* amplitude trim at mid code (8 of 16)",
        "Vamp3 amp3 0 {vdd}", "Vamp2 amp2 0 0", "Vamp1 amp1 0 0", "Vamp0 amp0 0 0",
        "* detectors idle: chop and comparator clock held low (trim_seq is not built yet)",
        "Vchd chop_d 0 0", "Vchq chop_q 0 0", "Vckc ck_cmp 0 0",
        "* each 4 GHz phase drives 30 fF of serializer input and wire",
        "Cli ip 0 30f", "Clin in 0 30f", "Clq qp 0 30f", "Clqn qn 0 30f",
        top_line(),
        "* start-up: the simulated tank is symmetric and has no noise, so a 40 ps, 2 mA kick into tp starts it",
        "Ikick 0 xtop.tp pulse(0 2m 50p 10p 10p 40p 1)",
    ]
    return lines


def code_sources(pvt, acq, tib=None, tfb=FIXED_TFB):
    lines = [f"Vp{k} p{k} 0 {{{'vdd' if pvt >> k & 1 else 0}}}" for k in range(6)]
    lines += [f"Va{k} a{k} 0 {'{vdd}' if k < acq else 0}" for k in range(64)]
    if tib is not None:
        lines += [f"Vt{k} t{k} 0 {'{vdd}' if k < tib else 0}" for k in range(64)]
        lines += [f"Vf{k} f{k} 0 {'{vdd}' if k < tfb else 0}" for k in range(8)]
    return lines


def tran(name, stop, saves):
    return [".options method=trap",
            ".save " + " ".join(f"v({node})" for node in saves) + " i(vvcc) i(vvdd)",
            f".tran {TMAX:.3e} {stop:.6e} 0 {TMAX:.3e}",
            ".control", "set num_threads=1", "run", f"write {name}.raw", "rusage totiter traniter tranpoints trantime",
            ".endc", ".end"]


def dc_seed(name, body):
    """.nodeset lines for every node of the deck body, from a DC sweep of vdd from 0 to the corner's vdd.

    The whole top's operating point does not converge from ngspice's own start (gmin and source
    stepping fail on the HBT self-heating once the CMOS latches are in; Design failures, tools and flow); the
    sweep walks the CMOS supply up from off, each point starting from the last, and its last point
    seeds the run that follows.
    """
    deck = [f"* BONIQ loop bench, DC seed for {name}", *body, f".dc Vvdd 0 {VDD:.4f} {VDD / 24:.5f}",
            ".control", "set num_threads=1", "run", f"write {name}_dc.raw", ".endc", ".end"]
    ngspice.run("\n".join(deck) + "\n", DIR, f"{name}_dc")
    sweep = ngspice.read_raw(DIR / f"{name}_dc.raw")
    last = {key[2:-1]: float(value[-1]) for key, value in sweep.items()
            if key.startswith("v(") and "#" not in key and key != "v(v-sweep)"}
    if abs(last.get("vdd", 0.0) - VDD) > 1e-6:
        raise RuntimeError(f"{name}: the DC sweep did not reach vdd = {VDD} V")
    items = [f"v({node})={volts:.6g}" for node, volts in sorted(last.items())]
    return [".nodeset " + " ".join(items[k:k + 8]) for k in range(0, len(items), 8)]


def open_loop(name, pvt, acq, tib, stop):
    body = [*common(), *code_sources(pvt, acq, tib)]
    deck = [f"* BONIQ loop bench, open loop: pvt {pvt} acq {acq} tib {tib}", *body, *dc_seed(name, body)]
    deck += tran(name, stop, ["xtop.tp", "xtop.tn", "ref", "xtop.fb", "xtop.ck2g"])
    text = ngspice.run("\n".join(deck) + "\n", DIR, name)
    speed(name, text)
    return ngspice.read_raw(DIR / f"{name}.raw")


def speed(name, text):
    points = re.search(r"(?i)transient timepoints\s*=\s*(\d+)", text)
    seconds = re.search(r"(?i)transient analysis time\s*=\s*([\d.]+)", text)
    if points and seconds:
        print(f"note {name}: {points[1]} timepoints in {float(seconds[1]):.0f} s, "
              f"{int(points[1]) / max(float(seconds[1]), 1e-9):.0f} a second", flush=True)


def frequency(wave, start, stop):
    """DCO frequency from the interpolated rising zero crossings of tp - tn in [start, stop]."""
    t, v = wave["time"], wave["v(xtop.tp)"] - wave["v(xtop.tn)"]
    edges = ngspice.crossings(t, v, 0.0)
    edges = edges[(edges > start) & (edges < stop)]
    if len(edges) < 20:
        raise RuntimeError(f"the DCO gave only {len(edges)} cycles in {start * 1e9:.0f}-{stop * 1e9:.0f} ns: it did not start")
    return (len(edges) - 1) / (edges[-1] - edges[0]), float(np.ptp(v[(t > start) & (t < stop)]) / 4)


def phase_errors(wave, start=0.0):
    """(ref edge times, fb minus ref in s) for each ref rising edge after start that has an fb edge within half a period."""
    half = VDD / 2
    ref = ngspice.crossings(wave["time"], wave["v(ref)"], half)
    fb = ngspice.crossings(wave["time"], wave["v(xtop.fb)"], half)
    ref = ref[ref > start]
    pairs = []
    for edge in ref:
        if len(fb) == 0:
            break
        near = fb[np.argmin(abs(fb - edge))]
        if abs(near - edge) < T_REF / 2:
            pairs.append((edge, near - edge))
    return np.array(pairs).reshape(-1, 2)


def fit_code(points, target):
    """The code at which 1/f^2 (linear in the tank's capacitance, so in a unit bank's code) reaches 1/target^2."""
    (c0, f0), (c1, f1) = points
    slope = (f1 ** -2 - f0 ** -2) / (c1 - c0)
    return c0 + (target ** -2 - f0 ** -2) / slope, slope


def pool_map(function, jobs):
    with concurrent.futures.ThreadPoolExecutor(PARALLEL) as pool:
        return list(pool.map(lambda job: function(*job), jobs))


def measure_speed():
    """R6: timepoints a second of the whole top on a 5 ns run at mid codes (BONIQ_LOOP_SPEED=1)."""
    name = "speed_5ns"
    body = [*common(), *code_sources(32, 32, 32)]
    deck = ["* BONIQ loop bench, 5 ns speed run at mid codes", *body, *dc_seed(name, body)]
    deck += tran(name, 5e-9, ["xtop.tp", "xtop.tn"])
    text = ngspice.run("\n".join(deck) + "\n", DIR, name)
    points = int(re.search(r"(?i)transient timepoints\s*=\s*(\d+)", text)[1])
    seconds = float(re.search(r"(?i)transient analysis time\s*=\s*([\d.]+)", text)[1])
    print(f"speed_timepoints = {points}")
    print(f"speed_seconds = {seconds:.1f}")
    print(f"speed_tp_per_s = {points / seconds:.1f}")


def main():
    if os.environ.get("BONIQ_LOOP_SPEED"):
        return measure_speed()
    target = N_DIV * F_REF
    stop_open = 9e-9
    window = (4e-9, stop_open)
    print(f"note: corner {os.environ.get('SIGNOFF_CORNER')}, target {target / 1e9:.4f} GHz, max step {TMAX * 1e12:.2f} ps", flush=True)

    def search(trial, bank, top):
        """Two open-loop runs that differ in one bank's code: (the code at the target, 1/f^2 a code)."""
        waves = pool_map(lambda p, a, t: open_loop(f"open_p{p}_a{a}_t{t}", p, a, t, stop_open), trial)
        found = [(code[bank], frequency(w, *window)[0]) for code, w in zip(trial, waves)]
        for code, (_, f) in zip(trial, found):
            print(f"note open loop pvt {code[0]} acq {code[1]} tib {code[2]}: {f / 1e9:.5f} GHz", flush=True)
        exact, slope = fit_code(found, target)
        return int(min(top, max(0, round(exact)))), slope

    # 1. pvt: two codes, with acq and tib at mid code; 2. acq: two codes at that pvt
    pvt, _ = search([(24, 32, 32), (40, 32, 32)], 0, 63)
    acq, acq_slope = search([(pvt, 16, 32), (pvt, 48, 32)], 1, 64)

    # 3. tib: two codes at those pvt and acq, run past div8's release to see where fb lands
    stop_rel = T_REL + 2.5 * T_REF
    # tib around the middle less the settling drift (about -3 MHz, 13 codes, after the early windows)
    trial = [(pvt, acq, 10), (pvt, acq, 34)]
    waves = pool_map(lambda p, a, t: open_loop(f"open_p{p}_a{a}_t{t}", p, a, t, stop_rel), trial)
    found, landing = [], []
    for code, wave in zip(trial, waves):
        f, amplitude = frequency(wave, T_REL - 12e-9, T_REL + 2 * T_REF)
        found.append((code[2], f))
        errors = phase_errors(wave, T_REL + T_REF / 2)
        if len(errors) < 2:
            raise RuntimeError(f"open loop tib {code[2]}: fb did not follow div8's release ({len(errors)} edges)")
        landing.append(errors[0, 1])
        print(f"note open loop pvt {pvt} acq {acq} tib {code[2]}: {f / 1e9:.5f} GHz, {amplitude * 1e3:.0f} mV a side, "
              f"first fb edge {errors[0, 1] * 1e12:+.1f} ps from ref", flush=True)
    tib_exact, tib_slope = fit_code(found, target)
    (t0, fa), (t1, fb_) = found
    step_khz = (fb_ - fa) / (t1 - t0) / 1e3
    print(f"open_tib_step_khz = {abs(step_khz):.2f}")
    print(f"open_acq_step_mhz = {abs(acq_slope / (-2 * target ** -3)) / 1e6:.3f}")
    print(f"pvt_code = {pvt}")
    print(f"acq_code = {acq}")
    print(f"tib_preset = {tib_exact:.3f}")
    if not 4 <= tib_exact <= 60:
        raise RuntimeError(f"the tib preset {tib_exact:.2f} lies outside 4..60: the acq step or the fit is wrong")
    # Where fb lands at the preset: linear in tib between the two runs (the codes differ before release
    # by a few MHz at most, so the DCO/4 grid moves by about a picosecond).
    e0 = landing[0] + (landing[1] - landing[0]) * (tib_exact - t0) / (t1 - t0)
    # The reference is the bench's: its start phase is free. Delay it by e0 so that the released fb
    # meets it (div8 holds its wait for the next DCO/4 edge mid-range, so the same edge is used).
    delay = e0
    print(f"note: ref delayed by {delay * 1e12:.1f} ps to meet the released fb", flush=True)

    # 4. closed loop
    closed(pvt, acq, tib_exact, delay)


def compile_logic(tib_exact):
    preset = int(math.floor(tib_exact))
    frac = int(round((tib_exact - preset) * 65536)) % 65536
    vvp = DIR / "boniq_cosim.vvp"
    rtl = [ROOT / "rtl" / name for name in ("pi_filter.sv", "mash111.sv", "boniq_cosim.sv")]
    command = ["iverilog", "-g2012", "-o", str(vvp), f"-Pboniq_cosim.TIB_PRESET={preset}",
               f"-Pboniq_cosim.FRAC_PRESET={frac}", "-s", "boniq_cosim", *map(str, rtl)]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode:
        raise RuntimeError(f"iverilog failed: {done.stderr.strip()[:400]}")
    return vvp.name, preset, frac


def stress_nodes():
    """The thin-oxide devices and HBTs of the top, with their terminal nodes (ngspice names)."""
    texts = [pathlib.Path(NETLIST).read_text()] + [(ROOT / "spice" / f"{name}.sp").read_text() for name in LEAF_SPICE]
    subckts = ngspice.subcircuits("\n".join(texts))
    ports = top_line().lower().split()[1:-1]
    found = list(ngspice.devices(subckts, "xtop", ports, "boniq"))
    thin = [(path, nodes[:4]) for kind, path, nodes in found if kind in ngspice.THIN]
    hbts = [(path, nodes[:3]) for kind, path, nodes in found if kind in ngspice.HBT]
    return thin, hbts


def closed(pvt, acq, tib_exact, delay):
    vvp, preset, frac = compile_logic(tib_exact)
    stop = T_REL + delay + CYCLES * T_REF + T_REF / 4
    thin, hbts = stress_nodes()
    nodes = {node for _, terminals in thin + hbts for node in terminals if node not in ("0", "gnd")}
    saves = sorted(nodes | {"ref", "xtop.fb", "xtop.tp", "xtop.tn", "clk_log", "bb1", "bb0"}
                   | {f"t{k}" for k in range(64)} | {f"f{k}" for k in range(8)})
    seed = dc_seed("closed", [*common(delay), *code_sources(pvt, acq, preset, FIXED_TFB)])
    deck = [f"* BONIQ loop bench, closed loop: pvt {pvt} acq {acq} tib preset {preset} + {frac}/65536",
            *common(delay), *code_sources(pvt, acq), *seed]
    t_bits = " ".join(f"t{k}_d" for k in reversed(range(64)))
    f_bits = " ".join(f"f{k}_d" for k in reversed(range(8)))
    deck += [
        "* the logic: pi_filter and mash111 (the RTL) through d_cosim, in_i = {clk_log rst_n bb1 bb0 cnt_mode s3 s2 s1 s0}",
        "Vcnt cnt_mode 0 0",
        ".model toD adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)",
        ".model toA dac_bridge(out_low=0 out_high={vdd} out_undef=0 t_rise=20p t_fall=20p)",
        "Ain [clk_log rst_n bb1 bb0 cnt_mode s3 s2 s1 s0] [clk_log_d rst_n_d bb1_d bb0_d cnt_mode_d s3_d s2_d s1_d s0_d] toD",
        f".model logic d_cosim simulation=\"ivlng\" sim_args=[\"./{vvp}\"] delay=10p",
        f"Alogic [clk_log_d rst_n_d bb1_d bb0_d cnt_mode_d s3_d s2_d s1_d s0_d] [{t_bits} {f_bits}] logic",
        f"Aout [{' '.join(f't{k}_d' for k in range(64))} {' '.join(f'f{k}_d' for k in range(8))}] "
        f"[{' '.join(f't{k}' for k in range(64))} {' '.join(f'f{k}' for k in range(8))}] toA",
    ]
    deck += tran("closed", stop, saves)
    text = ngspice.run("\n".join(deck) + "\n", DIR, "closed")
    speed("closed", text)
    wave = ngspice.read_raw(DIR / "closed.raw")
    judge(wave, thin, hbts, delay)


def judge(wave, thin, hbts, delay):
    t = wave["time"]
    errors = phase_errors(wave, T_REL + delay + T_REF / 2)
    if len(errors) < JUDGED + 5:
        raise RuntimeError(f"only {len(errors)} ref edges had an fb edge near them after release")
    last = errors[-JUDGED:]
    err_ps = last[:, 1] * 1e12
    slope = np.polyfit(np.arange(JUDGED), err_ps, 1)[0]
    drift = abs(slope) * (JUDGED - 1)
    worst = float(np.max(abs(err_ps)))
    locked = int(worst <= LOCK_PS and drift <= DRIFT_PS)
    inside = np.nonzero(abs(errors[:, 1] * 1e12) > LOCK_PS)[0]
    print(f"phase_err_max_ps = {worst:.2f}")
    print(f"phase_err_mean_ps = {float(np.mean(err_ps)):.2f}")
    print(f"phase_drift_ps = {drift:.2f}")
    print(f"first_err_ps = {errors[0, 1] * 1e12:.2f}")
    print(f"last_outside_cycle = {int(inside[-1]) + 1 if len(inside) else 0}")
    codes = sum((wave[f"v(t{k})"] > VDD / 2).astype(int) for k in range(64))
    after = t > T_REL + delay
    print(f"tib_min = {int(codes[after].min())}")
    print(f"tib_max = {int(codes[after].max())}")
    np.savetxt(DIR / "phase_error.csv", np.column_stack([errors[:, 0] * 1e9, errors[:, 1] * 1e12]),
               delimiter=",", header="ref_edge_ns,fb_minus_ref_ps", comments="")
    tib_trace = np.column_stack([t[after][::200] * 1e9, codes[after][::200]])
    np.savetxt(DIR / "tib_code.csv", tib_trace, delimiter=",", header="time_ns,tib", comments="")

    # power over the judged cycles, from both supplies (the logic runs in d_cosim and is not in it)
    window = (t >= last[0, 0]) & (t <= last[-1, 0])
    power = 0.0
    for source, volts in (("i(vvcc)", VCC), ("i(vvdd)", VDD)):
        if source not in wave:
            raise RuntimeError(f"{source} was not saved")
        current = wave[source]
        power += -np.trapezoid(current[window], t[window]) / (t[window][-1] - t[window][0]) * volts
    print(f"power_mw = {power * 1e3:.3f}")

    vmax, where = 0.0, ""
    for path, terminals in thin:
        volts = [wave.get(f"v({node})") if node not in ("0", "gnd") else np.zeros_like(t) for node in terminals]
        if any(v is None for v in volts):
            raise RuntimeError(f"{path}: a terminal was not saved")
        for a, b in itertools.combinations(volts, 2):
            peak = float(np.max(abs(a - b)))
            if peak > vmax:
                vmax, where = peak, path
    print(f"thin_ox_vmax_v = {vmax:.4f}")
    print(f"note: the largest thin-oxide stress is on {where}")
    vbc, vce_min, vce_max, at = -9.0, 9.0, 0.0, ""
    for path, (c, b, e) in hbts:
        vc, vb, ve = (wave[f"v({node})"] if node not in ("0", "gnd") else np.zeros_like(t) for node in (c, b, e))
        if float(np.max(vb - vc)) > vbc:
            vbc, at = float(np.max(vb - vc)), path
        vce_min = min(vce_min, float(np.min((vc - ve)[after])))
        vce_max = max(vce_max, float(np.max(vc - ve)))
    print(f"hbt_vbc_max_v = {vbc:.4f}")
    print(f"note: the largest forward Vbc is on {at}")
    print(f"hbt_vce_min_v = {vce_min:.4f}")
    print(f"hbt_vce_max_v = {vce_max:.4f}")
    print(f"locked = {locked}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ngspice.SimulationFailed, KeyError, ValueError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
