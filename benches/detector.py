#!/usr/bin/env python3
"""Bench `detector`: where the I-Q detector and the duty detectors, with their comparators, trip on ideal
4 GHz CML phases (a signoff command bench; design review R1, R11, R16). One run of it is one corner and
one mismatch sample (signoff draws the sample through $SIGNOFF_HEADER's mismatch models and seed).

What is simulated: two ngspice runs on the cells of $SIGNOFF_NETLIST, at the pinned 2.5 ps maximum step.
 1. `det`: bias, duty_det on I (xddi), duty_det on Q (xddq) and iq_det (xiq) as in spice/boniq.sp, from
    ideal CML phases of qdiv's shape (vcc to vcc - 0.3 V, 16 ps edges, 30 fF each). The phases are
    behavioural sources: I is vcc - 0.15 V + 0.15 V tanh(SHARP (sin(wt) + k)), Q the same a quarter
    period plus `skew` later, so that Q's rising differential crossing lies 90 degrees plus skew after
    I's and both phases' duty is 50 % + duty, k = sin(pi duty / 100) (the bench checks the simulated
    crossings against that). The run starts from the operating point with every phase at its mid level
    (the amplitude ramps up in 0.2 ns), so each detector starts near its settled output, and then
    steps through 10 states of 2.5 ns (the first 1.5 ns longer): in chop 0 the skews -1, 0, +1 degree
    at 50 % duty and the duties 49 and 51 % at no skew, then the same in chop 1 in the reverse order
    (chop_d and chop_q from one source). The chop moves once, from 0 to 1: the other way the chop level
    shifters take about 12 ns (the weak pull-up MLS2). The I-Q detector's states hold the duty at 50 %:
    its output moves with the duty of I and Q even where both are equal (about -0.49 mV, 0.21 degree,
    at 49 and at 51 % at tt), which an ideal XOR would not. The duty detectors do not see a skew (I's
    does not see Q; Q's sees both its edges move together). The comparators are not in this run:
    clocked low they only load op and on with their gates, which moves no settled output.
 2. `cmp`: the three comparators alone, each input pair from ideal DC sources at the common mode of its
    detector's outputs in run 1; each finds its flip point by bisection, one short transient a step
    (the clock rises at 0.2 ns from the reset state and stays high, a and b read at 2.2 ns, the
    decision the way the latch regenerates), CMP_STEPS steps over +-CMP_SPAN: the input differential
    inp - inn at which out turns to 1, the comparator's own input-referred offset.

What is computed. Each detector's RC is linear and passive: its first pole is the load node of the
XOR or limiter stage (6 kohm with its cap_cmim), driven by collector currents, so over whole 4 GHz
periods its mean settles as one exponential towards (the load) x (the mean of what drives it); the
second pole is the emitter follower and diode into a cap_cmim, which at DC shifts that node down by
two Vbe. The bench reads each load node and each output in windows of two whole periods and forms
the settled output of every state from the last 2 ns of it:
  load node   the window means of each state fitted as U + A exp(-t/tau), one tau for the node over
              all states (its rms residual is printed: below 0.2 uV at tt, the check of its form);
  output      op (and on) against its load node over every window: mean(op) = g mean(node) + c -
              tau2 (op's change over the window) / window (one linear fit a side), so that the settled
              op is g U + c (g is printed: the follower at DC, 0.99 to 1).
Checked against states held 20 ns (BONIQ_DETECTOR_HOLD_NS=20, 200 ns of the detectors): at tt
without mismatch each state's settled output within 0.006 mV, the I-Q detector's chopped trip point
(itself alone) within 0.0006 degree and the duty detectors' within 0.0001 %; at tt in mismatch sample
3, iq_trip_err_deg within 0.004 degree, each chop state's trip within 0.006 degree, duty within 0.001 %.
The settled differential output y = op - on is linear in skew and in duty within each chop state;
each chop state's trip point is where the straight line through its states meets the comparator's
flip point (run 2). The chopped trip point is the mean of the two chop states' trip points, as
trim_seq takes the mean of its two flip codes (rtl/trim_seq.sv). The line's largest residual over
the gain is printed (iq_lin_resid_deg, ..._lin_resid_pct): BONIQ_DETECTOR_SWEEP=1 runs the skews and
the duties -1 to +1 in 0.1 steps (design review R1's sweep) for that check on a nominal run (tt without
mismatch at 31d8aad: 0.0016 degree and 0.0006 %, 82 states, 340 CPU-seconds).
What it does not do: a chop state's trip point that lies outside the states (a comparator offset of
8 mV rms is 3.4 degrees at tt) comes from the straight line through them. The duty detectors held
their lines to +-4 % (tt, sample 8: 0.0035 %). The I-Q detector bends: at tt (sample 8) states over
+-12 degrees put its chop trip points 0.21 and 0.05 degree from the line's and the chopped point
0.08 degree; at ss_hot, where its gain is lowest near quadrature (sample 7: 0.21 mV a degree, about
0.6 mV a degree at +-40 degrees), states over +-40 degrees put the chop trip points near +22.6 and
-21.1 degrees against the line's +28.7 and -33.1, the chopped point near +0.8 against -2.17 degrees.
A second run with states round each chop state's trip point would remove that error (not built).
Prints, as "name = number" (degrees of the 4 GHz period; skew: Q's rising crossing after I's less
90 degrees; duty: of the differential crossings, less 50 %):
  iq_trip_chop0_deg, iq_trip_chop1_deg   each chop state's trip skew, detector and comparator
  iq_trip_err_deg                        their mean less the true skew at which quadrature is exact (0)
  iq_trip_worst_chop_deg                 the larger magnitude of the two (design review R16's offset)
  iq_gain_mv_per_deg                     the I-Q detector's gain at the comparator's input (chop 0)
  duty_i_..., duty_q_...                 the same for the duty detectors on I and on Q, in % of duty
                                         (_trip_chop0_pct, _trip_chop1_pct, _trip_err_pct,
                                         _trip_worst_chop_pct, _gain_mv_per_pct, _lin_resid_pct)
  duty_trip_err_pct                      the larger magnitude of duty_i_trip_err_pct and duty_q_trip_err_pct
  cmp_iq_offset_mv, cmp_di_offset_mv, cmp_dq_offset_mv   each comparator's flip point (run 2)
  cmp_offset_mv                          the largest magnitude of the three, signed
  cmp_iq_offset_deg, cmp_di_offset_pct, cmp_dq_offset_pct   each through its detector's gain
CPU: the CPU table's line is 1 CPU-minute a run, 24 in CI (3 corners x 8 samples); 26.5 ns of the
detectors (about 10700 timepoints) and 13 comparator decisions of 2.2 ns.
Exits non-zero when a simulation fails, a chop level shifter or a phase is not where the bench puts
it, a fit leaves more than its limit, or a flip point lies at the end of the bisection's span.
"""

import os
import pathlib
import re
import resource
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).parent))
import ngspice  # noqa: E402

# signoff's corner and run folder, read by bench_env() when the bench runs (the measurement functions
# below need none of them, so tests/test_detector.py imports this module without signoff)
HEADER = NETLIST = DIR = None
VDD = VCC = None


def bench_env():
    """Read signoff's $SIGNOFF_* variables into the module; a run outside signoff stops here."""
    global HEADER, NETLIST, DIR, VDD, VCC
    HEADER, NETLIST, DIR, VDD, VCC = ngspice.signoff_env("detector", "SIGNOFF_HEADER", "SIGNOFF_NETLIST",
                                                         "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_VCC")
    DIR, VDD, VCC = pathlib.Path(DIR), float(VDD), float(VCC)

F = 4e9                 # the phases: DCO/2
PERIOD = 1 / F
SWING = 0.3             # qdiv's outputs: vcc to vcc - 0.3 V
SHARP = 5.5             # tanh(SHARP sin): 10-90 % in 16 ps at 4 GHz (the divchain bench's edges)
RAMP = 0.2e-9           # the phases' amplitude ramps up from the balanced operating point
TMAX = 2.5e-12          # the pinned step of the tank benches (R6); at 5 ps the simulated crossings of the
                        # phases lay 0.19 degree off their states (tt), so the step stays
SWEEP = os.environ.get("BONIQ_DETECTOR_SWEEP") == "1"
HOLD = float(os.environ.get("BONIQ_DETECTOR_HOLD_NS", "0")) * 1e-9
SKEWS = np.round(np.arange(-1.0, 1.0001, 0.1), 1) if SWEEP else np.array([-1.0, 0.0, 1.0])   # degree
DUTIES = SKEWS.copy()   # % of duty
T_STATE = HOLD or 2.5e-9   # each state (2.5 ns and 20 ns gave the same trip points within 0.0006 degree)
T_FIRST = 1.5e-9        # the first state is longer by this: the start from the operating point
SKIP = 0.5e-9           # the start of a state left out of the fits: the skew or duty step through the
                        # level-shift followers and chop switches (a few tens of ps)
SKIP_CHOP = 1.5e-9      # after the chop's change: its level shifter pulls chb_h down in about 0.4 ns
WINDOW = 2 * PERIOD     # window of the means: two whole periods
CHOP_EDGE = 20e-12
CMP_SPAN = 0.06         # the comparators' bisection: flip points within +-60 mV (7.8 mV rms before)
CMP_STEPS = 13          # 120 mV / 2^13 = 15 uV
CMP_EDGE = 0.2e-9       # each decision: the clock rises here from the operating point (clock low, reset) ...
CMP_READ = 2.2e-9       # ... and a and b are read here, the clock still high. The latch regenerates slowly
                        # (about 1.7 ns for 2 uV at tt): read 0.5 ns after the edge, a and b were not
                        # resolved and the SR latch took its decision in a race during the reset (19 mV
                        # of false offset at tt); at ss_hot (sample 1) a read at 2.2 and at 3.2 ns found
                        # the same flip points, at 1.4 ns up to 44 uV away
CMP_TMAX = TMAX         # the comparator at 10 ps moved a flip point by 0.11 mV, at 5 ps by 0.035 mV, at
                        # 1.25 ps by 5 uV against 2.5 ps (tt, sample 1)
NODE_LIMIT_UV = 5.0     # largest rms residual of a load node's exponential fit (uV): about 1 uV seen
FOLLOWER_LIMIT_UV = 200.0  # and of a follower's fit: up to 34 uV seen under mismatch at tt, as much in states
                        # held 20 ns as in 2.5 ns ones (its Vbe is not linear in its current; sample 3 gave
                        # the same trip points both ways within 0.005 degree and 0.001 %)
FOLLOWER_G = (0.9, 1.1)     # the follower's gain at DC: 0.97-1.02 seen (1 within its sink's conductance)
# The detectors: instance, its output pair, and the load nodes that its followers buffer to op and on
DETECTORS = {"iq": ("xiq", "iq_p", "iq_n", "xiq.net1", "xiq.net2"),
             "di": ("xddi", "ddi_p", "ddi_n", "xddi.net4", "xddi.net3"),
             "dq": ("xddq", "ddq_p", "ddq_n", "xddq.net4", "xddq.net3")}
COMPARATORS = {"iq": "xciq", "di": "xcdi", "dq": "xcdq"}


def states():
    """(chop, skew, duty, start, end) of every state. The I-Q detector's states hold the duty at 50 % and
    the duty detectors' hold the skew at 0: the I-Q detector's output moves with the duty of I and Q
    even where both are equal (about -0.45 mV at +-1 % at tt, 0.2 degree), and the duty detectors do not
    see a skew. Chop 0, then chop 1 in the reverse order."""
    order = [(s, 0.0) for s in SKEWS] + [(0.0, d) for d in DUTIES if d != 0]
    found, t = [], 0.0
    for chop, seq in ((0, order), (1, order[::-1])):
        for skew, duty in seq:
            length = T_STATE + (T_FIRST if not found else 0.0)
            found.append((chop, float(skew), float(duty), t, t + length))
            t += length
    return found


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in points) + ")"


def control_sources(table):
    """The skew (degrees), the duty's threshold k = sin(pi duty / 100) and the chop, as PWL sources
    stepping at each state's start (10 ps steps; the chop's edge CHOP_EDGE)."""
    def k(duty):
        return np.sin(np.pi * duty / 100)
    skew, duty, chop = [(0.0, table[0][1])], [(0.0, k(table[0][2]))], [(0.0, 0.0)]
    for (c0, s0, d0, _, _), (c1, s1, d1, start, _) in zip(table, table[1:]):
        skew += [(start, s0), (start + 10e-12, s1)]
        duty += [(start, k(d0)), (start + 10e-12, k(d1))]
        if c1 != c0:
            chop += [(start, 0.0), (start + CHOP_EDGE, VDD)]
    return [f"Vsk sk 0 {pwl(skew)}", f"Vkd kd 0 {pwl(duty)}", f"Vchop chop 0 {pwl(chop)}"]


def phase_sources():
    """qdiv's four phases: vcc - 0.15 V plus 0.15 V tanh(SHARP (sin + k)), the amplitude ramped from 0."""
    lines = [f".func amp(t) {{min(t/{RAMP:.4e}, 1)}}"]
    for name, sign, q in (("ip", 1, False), ("in", -1, False), ("qp", 1, True), ("qn", -1, True)):
        arg = f"2*pi*({F:.6e}*time - 0.25 - v(sk)/360)" if q else f"2*pi*{F:.6e}*time"
        lines.append(f"B{name} {name} 0 v = {{vcc}} - {SWING / 2} + {sign * SWING / 2}*amp(time)"
                     f"*tanh({SHARP}*(sin({arg}) + v(kd)))")
    return lines


def det_body(table):
    return ["Vvcc vcc 0 {vcc}", "Vvdd vdd 0 {vdd}",
            "* the chip's bias sinks 50 uA out of iref, as in spice/boniq.sp",
            "Iiref iref 0 50u",
            "Xbias iref ib_core ib_buf ib_qdiv ib_div2 ib_c2c ib_iq ib_ddi ib_ddq vg vcc vdd 0 bias",
            *control_sources(table), *phase_sources(),
            "Cli ip 0 30f", "Clin in 0 30f", "Clq qp 0 30f", "Clqn qn 0 30f",
            "* the detectors as in spice/boniq.sp; chop_d and chop_q are one source here; the comparators are",
            "* in the cmp run (clocked low they are a capacitive load on op and on, which moves no settled output)",
            "Xddi ip in chop ddi_p ddi_n ib_ddi vcc vdd 0 duty_det",
            "Xddq qp qn chop ddq_p ddq_n ib_ddq vcc vdd 0 duty_det",
            "Xiq ip in qp qn chop iq_p iq_n ib_iq vcc 0 iq_det"]


def simulate(name, body, stop, saves):
    deck = [f"* BONIQ detector bench: {name}", f".include \"{HEADER}\"", f".include \"{NETLIST}\"", *body,
            ".options method=trap", ".save " + " ".join(f"v({n})" for n in saves),
            f".tran {TMAX:.3e} {stop:.6e} 0 {TMAX:.3e}",
            ".control", "set num_threads=1", "run", f"write {name}.raw", "rusage tranpoints trantime", ".endc", ".end", ""]
    text = ngspice.run("\n".join(deck), DIR, name)
    points = re.search(r"(?i)transient timepoints\s*=\s*(\d+)", text)
    seconds = re.search(r"(?i)transient analysis time\s*=\s*([\d.]+)", text)
    if points and seconds:
        print(f"note {name}: {points[1]} timepoints in {float(seconds[1]):.1f} s, "
              f"{int(points[1]) / max(float(seconds[1]), 1e-9):.0f} a second", flush=True)
    return ngspice.read_raw(DIR / f"{name}.raw")


def run_det(table):
    stop = table[-1][4]
    saves = ["ip", "in", "qp", "qn", "chop"]
    for inst, p, n, lp, ln in DETECTORS.values():
        saves += [p, n, lp, ln, f"{inst}.chb_h"]
    body = det_body(table)
    try:
        return simulate("det", body, stop, saves)
    except ngspice.SimulationFailed as failed:
        print(f"note: from ngspice's own operating point the run failed ({str(failed)[:120]}); again from "
              "the DC sweep of vdd", flush=True)
    import loop   # dc_seed: the DC sweep of vdd that seeds an operating point (reads $SIGNOFF_* itself)
    seed = loop.dc_seed("det", [f".include \"{HEADER}\"", f".include \"{NETLIST}\"", *body])
    return simulate("det", body + seed, stop, saves)


class Waves:
    """Window means over whole periods of the saved nodes, on a fine grid of each window. The wave is
    checked when it is read: a time axis that does not rise, a value that is not finite, or a window
    outside the simulated time raises ValueError; a node that was not saved raises KeyError."""

    def __init__(self, wave):
        if "time" not in wave:
            raise KeyError("the wave has no time axis")
        self.t, self.w = np.asarray(wave["time"], dtype=float), wave
        if len(self.t) < 2 or not np.all(np.isfinite(self.t)) or np.any(np.diff(self.t) <= 0):
            raise ValueError("the wave's time axis is not finite and strictly rising")
        for key, values in wave.items():
            if len(values) != len(self.t):
                raise ValueError(f"{key}: {len(values)} points against {len(self.t)} times (a truncated wave)")
            if not np.all(np.isfinite(values)):
                raise ValueError(f"{key}: a value that is not finite")

    def node(self, node):
        key = f"v({node})"
        if key not in self.w:
            raise KeyError(f"{key} is not in the wave")
        return self.w[key]

    def inside(self, a, b):
        if a < self.t[0] - 1e-18 or b > self.t[-1] + 1e-18:
            raise ValueError(f"{a * 1e9:.4f}-{b * 1e9:.4f} ns lies outside the wave's "
                             f"{self.t[0] * 1e9:.4f}-{self.t[-1] * 1e9:.4f} ns")

    def windows(self, start, end):
        """Window starts in [start, end): whole windows only."""
        count = int(np.floor((end - start) / WINDOW + 1e-9))
        return start + WINDOW * np.arange(count)

    def mean(self, node, a):
        self.inside(a, a + WINDOW)
        grid = np.linspace(a, a + WINDOW, 161)
        return float(np.trapezoid(np.interp(grid, self.t, self.node(node)), grid) / WINDOW)

    def at(self, node, when):
        self.inside(when, when)
        return float(np.interp(when, self.t, self.node(node)))


MIN_WINDOWS = 2     # a span with fewer whole windows than this cannot be fitted (U and A need two)


def fit_node(waves, node, spans):
    """Settled window mean of a load node in each state: U_k + A_k exp(-t/tau), one tau over all states.
    spans: [(fit start, state end)]; returns (U list, tau, rms residual). A span with fewer than
    MIN_WINDOWS whole windows raises ValueError."""
    data = []
    for start, end in spans:
        starts = waves.windows(start, end)
        if len(starts) < MIN_WINDOWS:
            raise ValueError(f"{node}: {len(starts)} whole windows in {start * 1e9:.3f}-{end * 1e9:.3f} ns")
        data.append((starts + WINDOW / 2 - start, np.array([waves.mean(node, a) for a in starts])))

    def solve(tau):
        values, squares, count = [], 0.0, 0
        for t, m in data:
            basis = np.column_stack([np.ones_like(t), np.exp(-t / tau)])
            coef, *_ = np.linalg.lstsq(basis, m, rcond=None)
            values.append(float(coef[0]))
            squares += float(np.sum((basis @ coef - m) ** 2))
            count += len(m)
        return values, np.sqrt(squares / count)

    # tau by a golden-section search over 0.5-20 ns, after a coarse scan
    grid = np.geomspace(0.5e-9, 20e-9, 40)
    best = min(range(len(grid)), key=lambda k: solve(grid[k])[1])
    lo, hi = grid[max(best - 1, 0)], grid[min(best + 1, len(grid) - 1)]
    golden = (np.sqrt(5) - 1) / 2
    for _ in range(40):
        a, b = hi - golden * (hi - lo), lo + golden * (hi - lo)
        if solve(a)[1] < solve(b)[1]:
            hi = b
        else:
            lo = a
    tau = (lo + hi) / 2
    values, rms = solve(tau)
    return values, tau, rms


def fit_follower(waves, out, node, spans):
    """op against its load node over every window: mean(op) = g mean(node) + c - tau2 d(op)/window.
    Returns (g, c, tau2, rms residual). Fewer than MIN_WINDOWS windows in all raises ValueError."""
    rows, rhs = [], []
    for start, end in spans:
        for a in waves.windows(start, end):
            change = waves.at(out, a + WINDOW) - waves.at(out, a)
            rows.append([waves.mean(node, a), 1.0, -change / WINDOW])
            rhs.append(waves.mean(out, a))
    if len(rows) < MIN_WINDOWS:
        raise ValueError(f"{out}: {len(rows)} windows, too few for the follower's fit")
    rows, rhs = np.array(rows), np.array(rhs)
    coef, *_ = np.linalg.lstsq(rows, rhs, rcond=None)
    rms = float(np.sqrt(np.mean((rows @ coef - rhs) ** 2)))
    return float(coef[0]), float(coef[1]), float(coef[2]), rms


def phase_errors(waves, table):
    """The simulated crossings against the states: the largest distance (degree, %) of Q's rising
    differential crossing from 90 degrees plus skew after I's, and of I's duty from 50 % plus duty,
    over every I rising crossing in each state after its SKIP (linear interpolation between timepoints).
    A state with no whole I period, or none with a Q crossing and an I falling crossing, raises ValueError."""
    t = waves.t
    di, dq = waves.node("ip") - waves.node("in"), waves.node("qp") - waves.node("qn")
    ir, iff = ngspice.crossings(t, di, 0.0), ngspice.crossings(t, di, 0.0, rising=False)
    qr = ngspice.crossings(t, dq, 0.0)
    worst_skew = worst_duty = 0.0
    for chop, skew, duty, start, end in table:
        rises = ir[(ir > start + SKIP) & (ir < end - PERIOD)]
        seen_q = seen_f = 0
        for edge in rises:
            q = qr[(qr > edge) & (qr < edge + PERIOD)]
            f = iff[(iff > edge) & (iff < edge + PERIOD)]
            if len(q):
                seen_q += 1
                worst_skew = max(worst_skew, abs((q[0] - edge) / PERIOD * 360 - 90 - skew))
            if len(f):
                seen_f += 1
                worst_duty = max(worst_duty, abs((f[0] - edge) / PERIOD * 100 - 50 - duty))
        if not seen_q or not seen_f:
            raise ValueError(f"the state at {start * 1e9:.2f}-{end * 1e9:.2f} ns has no whole period of I with "
                             f"Q's rising and I's falling crossing in it")
    return worst_skew, worst_duty


def check_sources(waves, table):
    """The phases where the states put them: within 0.05 degree and 0.01 % (phase_errors); raises
    RuntimeError with both figures where not (the bench's own bookkeeping)."""
    worst_skew, worst_duty = phase_errors(waves, table)
    if worst_skew > 0.05 or worst_duty > 0.01:
        raise RuntimeError(f"the phases' crossings lie up to {worst_skew:.3f} degree and {worst_duty:.4f} % off the states")
    print(f"note: the phases' crossings lie within {worst_skew:.4f} degree and {worst_duty:.5f} % of the states", flush=True)


def check_chop(waves, table, vcc):
    """Every detector's chop level shifter where the state puts it at each state's fit start: chb_h
    below 0.1 vcc in chop 1, above 0.9 vcc in chop 0; raises RuntimeError where not."""
    for inst, *_ in DETECTORS.values():
        for k, (chop, _, _, start, end) in enumerate(table):
            fit_start = start + skip(table, k)
            level = waves.at(f"{inst}.chb_h", fit_start)
            if (chop and level > 0.1 * vcc) or (not chop and level < 0.9 * vcc):
                raise RuntimeError(f"{inst}: chb_h is {level:.3f} V at {fit_start * 1e9:.2f} ns with chop {chop}")


def skip(table, k):
    """How long after state k's start its fit starts: T_FIRST + SKIP for the first state, SKIP_CHOP after
    a change of chop, SKIP otherwise."""
    if k == 0:
        return T_FIRST + SKIP
    return SKIP_CHOP if table[k][0] != table[k - 1][0] else SKIP


def settled(waves, table):
    """{detector: settled y = op - on of each state (V)}, with each fit's figures for the notes. A fit
    beyond its limit (NODE_LIMIT_UV, FOLLOWER_LIMIT_UV, FOLLOWER_G) raises RuntimeError."""
    spans = [(start + skip(table, k), end) for k, (_, _, _, start, end) in enumerate(table)]
    found, notes = {}, []
    for key, (inst, p, n, lp, ln) in DETECTORS.items():
        sides = []
        for out, node in ((p, lp), (n, ln)):
            values, tau, rms = fit_node(waves, node, spans)
            g, c, tau2, rms2 = fit_follower(waves, out, node, spans)
            if not (rms * 1e6 <= NODE_LIMIT_UV and rms2 * 1e6 <= FOLLOWER_LIMIT_UV and FOLLOWER_G[0] < g < FOLLOWER_G[1]):
                raise RuntimeError(f"{key} {out}: the load node's fit leaves {rms * 1e6:.2f} uV rms, the follower's "
                                   f"{rms2 * 1e6:.2f} uV with g {g:.4f}: the settled output cannot be formed")
            sides.append(np.array([g * u + c for u in values]))
            notes.append(f"{key} {out}: load node tau {tau * 1e9:.3f} ns (rms {rms * 1e6:.2f} uV); follower g {g:.5f}, "
                         f"tau2 {tau2 * 1e9:.3f} ns (rms {rms2 * 1e6:.2f} uV)")
        y = sides[0] - sides[1]
        last = np.array([waves.mean(p, end - WINDOW) - waves.mean(n, end - WINDOW) for *_, end in table])
        notes.append(f"{key}: settled output less the mean of each state's last window: up to "
                     f"{1e3 * np.max(abs(y - last)):.4f} mV")
        found[key] = y
    return found, notes


def lines(table, y, column, pick):
    """Per chop state: (a, G, largest residual in V) of y = a + G x over the states that pick keeps, x the
    table's column (1 skew, 2 duty). Fewer than two distinct x in a chop state, or a y that is not
    finite, raises ValueError."""
    y = np.asarray(y, dtype=float)
    if len(y) != len(table) or not np.all(np.isfinite(y)):
        raise ValueError(f"{len(y)} settled outputs for {len(table)} states, or one not finite")
    fitted = {}
    for chop in (0, 1):
        keep = [k for k, state in enumerate(table) if state[0] == chop and pick(state)]
        x = np.array([table[k][column] for k in keep])
        if len(set(x.tolist())) < 2:
            raise ValueError(f"chop {chop}: {len(set(x.tolist()))} distinct states, a line needs two")
        gain, offset = np.polyfit(x, y[keep], 1)
        fitted[chop] = (offset, gain, float(np.max(abs(offset + gain * x - y[keep]))))
    return fitted


def trips(fitted, flip):
    """{chop: x where the chop state's line y = a + G x meets the comparator's flip point} (x in the
    line's unit). A gain of 0 or not finite raises ValueError."""
    found = {}
    for chop, (a, gain, _) in fitted.items():
        if not np.isfinite(gain) or gain == 0 or not np.isfinite(flip):
            raise ValueError(f"chop {chop}: gain {gain}, flip {flip}: no trip point")
        found[chop] = (flip - a) / gain
    return found


def parse_flips(text):
    """{comparator: flip point (V)} from the cmp run's log lines 'flip_KEY = value'. A missing or
    unreadable line, or a flip point at the end of the bisection's span, raises RuntimeError."""
    flips = {}
    for key in COMPARATORS:
        got = re.search(rf"^flip_{key} = (\S+)\s*$", text, re.M)
        if not got:
            raise RuntimeError(f"cmp: no flip point for {key} in the log")
        try:
            flips[key] = float(got[1])
        except ValueError:
            raise RuntimeError(f"cmp: the flip point for {key} reads {got[1]!r}") from None
        if not np.isfinite(flips[key]):
            raise RuntimeError(f"cmp: the flip point for {key} is {flips[key]}")
        if abs(flips[key]) > CMP_SPAN * (1 - 2.0 ** (1 - CMP_STEPS)):
            raise RuntimeError(f"cmp {key}: the flip point lies at the end of the +-{CMP_SPAN * 1e3:.0f} mV span")
    return flips


def cmp_offsets(cms):
    """Each comparator's flip point (V of inp - inn) by bisection at its detector's common mode."""
    body = ["Vvdd vdd 0 {vdd}", f"Vck ck 0 pulse(0 {{vdd}} {CMP_EDGE:.3e} 20p 20p 10n 20n)"]
    ctl = []
    for key, inst in COMPARATORS.items():
        body += [f"Vp_{key} p_{key} 0 {cms[key]:.6f}", f"Vn_{key} n_{key} 0 {cms[key]:.6f}",
                 f"{inst.upper()} p_{key} n_{key} ck o_{key} vdd 0 cmp"]
        # ngspice variables (set) hold the bracket: a vector (let) stays in the plot it was made in
        ctl += [f"set lo_{key} = {-CMP_SPAN}", f"set hi_{key} = {CMP_SPAN}"]
    ctl += [f"repeat {CMP_STEPS}", "  destroy all"]
    for key in COMPARATORS:
        ctl += [f"  let m_{key} = ($lo_{key} + $hi_{key}) / 2", f"  set mid_{key} = $&m_{key}",
                f"  let vp_{key} = {cms[key]:.6f} + m_{key} / 2", f"  let vn_{key} = {cms[key]:.6f} - m_{key} / 2",
                f"  alter vp_{key} dc = $&vp_{key}", f"  alter vn_{key} dc = $&vn_{key}"]
    ctl += [f"  tran {CMP_TMAX:.3e} {CMP_READ:.3e} 0 {CMP_TMAX:.3e}"]
    for key, inst in COMPARATORS.items():
        last = f"length(v(o_{key})) - 1"
        # the decision is the way the latch regenerates: a below b (a fell: inp > inn) sets out = 1;
        # read from a and b, a decision within a few uV of the flip point counts even where the latch
        # has not yet resolved (it takes about 1.7 ns for 2 uV at tt)
        ctl += [f"  let d_{key} = v({inst}.b)[{last}] - v({inst}.a)[{last}]",
                f"  if d_{key} > 0", f"    set hi_{key} = $mid_{key}", "  else", f"    set lo_{key} = $mid_{key}", "  end"]
    ctl += ["end", "write cmp.raw"]
    for key in COMPARATORS:
        ctl += [f"let flip_{key} = ($lo_{key} + $hi_{key}) / 2", f"echo flip_{key} = $&flip_{key}"]
    deck = ["* BONIQ detector bench: cmp", f".include \"{HEADER}\"", f".include \"{NETLIST}\"", *body,
            ".options method=trap", ".control", "set num_threads=1", *ctl, ".endc", ".end", ""]
    return parse_flips(ngspice.run("\n".join(deck), DIR, "cmp"))


def figures(table, y, flips):
    """The bench's figures from the settled outputs y ({detector: y of each state}) and the comparators'
    flip points: ([(name, value, format)] in the order printed, [notes]). Each chop state's trip point
    is where its line meets the comparator's flip point; the chopped one is their mean."""
    notes, results = [], {}
    for key, unit, column, pick in (("iq", "degree", 1, lambda state: state[2] == 0),
                                    ("di", "%", 2, lambda state: True), ("dq", "%", 2, lambda state: True)):
        fitted = lines(table, y[key], column, pick)
        found = trips(fitted, flips[key])
        gain = fitted[0][1]
        resid = max(r for _, _, r in fitted.values()) / abs(gain)
        results[key] = (found, gain, resid)
        for chop, (a, g, r) in fitted.items():
            notes.append(f"{key} chop {chop}: y = {a * 1e3:+.4f} mV {g * 1e3:+.4f} mV a {unit}; the detector alone "
                         f"trips at {-a / g:+.4f} {unit}; largest residual {r * 1e6:.2f} uV")
    for k, state in enumerate(table):
        notes.append(f"state {k}: chop {state[0]}, skew {state[1]:+.1f} degree, duty {50 + state[2]:.1f} %: y "
                     + ", ".join(f"{key} {y[key][k] * 1e3:+.4f} mV" for key in DETECTORS))
    # the I-Q detector against the common duty of I and Q (states at no skew, duty +-1 %, against 50 %)
    duties = sorted({s[2] for s in table})
    for chop in (0, 1):
        base = [y["iq"][k] for k, s in enumerate(table) if s[0] == chop and s[1] == 0 and s[2] == 0]
        for duty in (duties[0], duties[-1]):
            moved = [y["iq"][k] for k, s in enumerate(table) if s[0] == chop and s[1] == 0 and s[2] == duty]
            if base and moved:
                shift = moved[0] - base[0]
                notes.append(f"iq chop {chop}: I and Q both at {50 + duty:.1f} % duty move its output by {shift * 1e3:+.4f} mV "
                             f"({shift / abs(results['iq'][1]):+.4f} degree)")
    out = []
    found, gain, resid = results["iq"]
    out += [("iq_trip_chop0_deg", found[0], ".4f"), ("iq_trip_chop1_deg", found[1], ".4f"),
            ("iq_trip_err_deg", (found[0] + found[1]) / 2, ".4f"),
            ("iq_trip_worst_chop_deg", max(abs(found[0]), abs(found[1])), ".4f"),
            ("iq_gain_mv_per_deg", gain * 1e3, ".4f"), ("iq_lin_resid_deg", resid, ".5f")]
    errs = {}
    for key, name in (("di", "duty_i"), ("dq", "duty_q")):
        found, gain, resid = results[key]
        errs[key] = (found[0] + found[1]) / 2
        out += [(f"{name}_trip_chop0_pct", found[0], ".5f"), (f"{name}_trip_chop1_pct", found[1], ".5f"),
                (f"{name}_trip_err_pct", errs[key], ".5f"),
                (f"{name}_trip_worst_chop_pct", max(abs(found[0]), abs(found[1])), ".5f"),
                (f"{name}_gain_mv_per_pct", gain * 1e3, ".4f"), (f"{name}_lin_resid_pct", resid, ".6f")]
    out.append(("duty_trip_err_pct", max(errs.values(), key=abs), ".5f"))
    for key in COMPARATORS:
        out.append((f"cmp_{key}_offset_mv", flips[key] * 1e3, ".4f"))
    out.append(("cmp_offset_mv", max(flips.values(), key=abs) * 1e3, ".4f"))
    out += [("cmp_iq_offset_deg", flips["iq"] / results["iq"][1], ".4f"),
            ("cmp_di_offset_pct", flips["di"] / results["di"][1], ".5f"),
            ("cmp_dq_offset_pct", flips["dq"] / results["dq"][1], ".5f")]
    return out, notes


def common_modes(waves, table):
    """{detector: the mean of op and on over the last window of the run} (the comparators' common mode)."""
    end = table[-1][4]
    return {key: 0.5 * (waves.mean(p, end - WINDOW) + waves.mean(n, end - WINDOW))
            for key, (_, p, n, _, _) in DETECTORS.items()}


def main():
    bench_env()
    corner, seed = os.environ.get("SIGNOFF_CORNER"), os.environ.get("SIGNOFF_SEED")
    table = states()
    print(f"note: corner {corner}, seed {seed}, max step {TMAX * 1e12:.2f} ps; {len(table)} states of "
          f"{T_STATE * 1e9:.2f} ns: skews {', '.join(f'{p:g}' for p in SKEWS)} degree at 50 % duty, duties "
          f"{', '.join(f'{p:g}' for p in DUTIES)} % at no skew, in each chop state", flush=True)
    waves = Waves(run_det(table))
    check_sources(waves, table)
    check_chop(waves, table, VCC)
    y, notes = settled(waves, table)
    for note in notes:
        print(f"note: {note}")
    cms = common_modes(waves, table)
    print("note: the detectors' output common mode " + ", ".join(f"{k} {v:.4f} V" for k, v in cms.items()), flush=True)
    flips = cmp_offsets(cms)
    found, notes = figures(table, y, flips)
    for note in notes:
        print(f"note: {note}")
    for name, value, fmt in found:
        print(f"{name} = {value:{fmt}}")
    end = table[-1][4]
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"note: ngspice CPU {used.ru_utime + used.ru_stime:.1f} s in all ({len(waves.t)} timepoints in the "
          f"detector run, {end * 1e9:.1f} ns)")


if __name__ == "__main__":
    ngspice.run_in_background()   # off the loop bench's path in CI (benches/ngspice.py)
    ngspice.bench_main("detector", main)
