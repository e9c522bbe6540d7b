#!/usr/bin/env python3
"""Bench `detector`: where the I-Q detector and the duty detectors, with their comparators, trip on qdiv's
4 GHz phases as the IP drives and loads them (a signoff command bench; design review R1, R11, R16, R25).
One run of it is one corner and one mismatch sample (signoff draws the sample through $SIGNOFF_HEADER's
mismatch models and seed).

What is simulated: ngspice runs on the cells of $SIGNOFF_NETLIST (and div2, below), at the pinned 2.5 ps
maximum step.
 1. `det`: bias, duty_det on I (xddi), duty_det on Q (xddq), iq_det (xiq) and div2 as in spice/boniq.sp.
    The phases are qdiv's outputs as the IP has them: each its load resistor to vcc (the kit's rppd of
    qdiv's loads, the source impedance) fed by the tail current steered into it (phase_sources; the
    steering's edge and the reason beside STEER), loaded by div2, the three detectors and 30 fF of
    serializer input and wire. ip - in = R I_TAIL steer(sin(wt) + k) crosses 0 where sin = -k; Q the same
    a quarter period plus `skew` later, each pair with its own k. The nodes' RC passes k whole and the
    fundamental at about 0.86, so a duty comes out about 1.16 times the state's, and the source's own
    mismatch and the chop state's loading offset skew and duty: the bench measures every state's skew
    and duties on the simulated nodes (phase_states) and takes every trip point on those. The run starts
    from the operating point with every phase at its mid level (the amplitude ramps up in 0.2 ns), so
    each detector starts near its settled output, and then steps through 10 states of 2.5 ns (the first
    1.5 ns longer, the first after the chop's change 2 ns longer): in chop 0 the skews -1, 0, +1 degree
    at 50 % duty and the duties 49 and 51 % at no skew, then the same in chop 1 in the reverse order
    (chop_d and chop_q from one source). The chop moves once, from 0 to 1: the other way the chop level
    shifters take about 12 ns (the weak pull-up MLS2). While it moves, iq_det's switches join I to Q and
    the phases move by up to 1.2 degree and 0.5 %, steady again 1.7 ns (tt) to 2.8 ns (ss_hot) later, so
    that state's fit starts SKIP_CHOP after the change. The duty detectors do not see a skew. The
    comparators are not in this run: clocked low they only load op and on with their gates, which moves
    no settled output.
 2. `cmp`: the three comparators alone, each input pair from ideal DC sources at the common mode of its
    detector's outputs in run 1; each finds its flip point by bisection, one short transient a step
    (the clock rises at 0.2 ns from the reset state and stays high, a and b read at 2.2 ns, the
    decision the way the latch regenerates), CMP_STEPS steps over +-CMP_SPAN: the input differential
    inp - inn at which out turns to 1, the comparator's own input-referred offset.
 3. `det_b1`, `det_b2` (as needed, at most BRACKET_RUNS): the deck of run 1 with other states: for each
    detector and chop state whose trip point the states so far do not bracket within WIDTH, a pair at
    its estimate +- HALF_WIDTH (1 degree; 0.25 % of duty), placed through the first run's map from the
    states to the simulated phases (source_map, per chop state). The I-Q detector's pairs hold both
    phases at 50 % simulated duty (its output moves with their common duty, up to 2.6 degree a % at
    ss_hot), the duty detectors' pairs hold no skew. The same deck draws the same mismatch: each run's
    operating point at t = 0 must equal the first's (same_sample). A trip point still not bracketed
    after BRACKET_RUNS runs stops the bench: it is never extrapolated.

What is computed. Each detector's RC is linear and passive: its first pole is the load node of the
XOR or limiter stage (6 kohm with its cap_cmim), driven by collector currents, so over whole 4 GHz
periods its mean settles as one exponential towards (the load) x (the mean of what drives it); the
second pole is the emitter follower and diode into a cap_cmim, which at DC shifts that node down by
two Vbe. The bench reads each load node and each output in windows of two whole periods and forms
the settled output of every state from the last 2 ns of it:
  load node   the window means of each state fitted as U + A exp(-t/tau), one tau for the node over
              all states of a run (its rms residual is printed);
  output      op (and on) against its load node over every window: mean(op) = g mean(node) + c -
              tau2 (op's change over the window) / window (one linear fit a side), so that the settled
              op is g U + c (g is printed: the follower at DC, 0.99 to 1).
Each chop state's trip point is where the straight line between the two states adjacent to it on either
side (in the detector's simulated skew or duty) meets the comparator's flip point (run 2), the pair no
more than WIDTH apart (bracket_trip); the I-Q detector's from the states whose phases both lie within
DUTY_50 of 50 % duty, the duty detectors' from the states at no skew. The chopped trip point is the mean
of the two chop states' trip points, as trim_seq takes the mean of its two flip codes
(rtl/trim_seq.sv). BONIQ_DETECTOR_HALF=1 halves the pairs (the check that the line between a pair is
trusted: `signoff sim --corner ss_hot --samples 8` with it against without at 25e02fb moved the chopped
I-Q point by at most 0.027 degree, each chop state's by at most 0.061, the duty points by at most 0.001 %).
The first run's straight lines over +-1 degree and +-1 % give the gains and their residuals
(iq_lin_resid_deg, ..._lin_resid_pct), and each trip point's note gives where that line put it.
BONIQ_DETECTOR_SWEEP=1 runs the first run's skews and duties -1 to +1 in 0.1 steps (design review R1's
sweep; last run on the bench's ideal sources before its real drive, 31d8aad: 0.0016 degree and 0.0006 %
of residual, not run since); BONIQ_DETECTOR_HOLD_NS holds each state longer: states of 10 ns (tt,
samples 1-3, signoff sim at 81eb75c) gave every trip point within 0.0022 degree and 0.0004 % of the
2.5 ns states' (25e02fb), the chopped I-Q points within 0.0012 degree.
Prints, as "name = number" (degrees of the 4 GHz period; skew: Q's rising crossing after I's less
90 degrees; duty: of the differential crossings, less 50 %):
  iq_trip_chop0_deg, iq_trip_chop1_deg   each chop state's trip skew, detector and comparator
  iq_trip_err_deg                        their mean less the true skew at which quadrature is exact (0)
  iq_trip_worst_chop_deg                 the larger magnitude of the two (design review R16's offset)
  iq_gain_mv_per_deg                     the I-Q detector's gain at the comparator's input (chop 0, +-1 degree)
  iq_bracket_deg                         the wider of the two chop states' bracketing pairs
  duty_i_..., duty_q_...                 the same for the duty detectors on I and on Q, in % of duty
                                         (_trip_chop0_pct, _trip_chop1_pct, _trip_err_pct,
                                         _trip_worst_chop_pct, _gain_mv_per_pct, _lin_resid_pct, _bracket_pct)
  duty_trip_err_pct                      the larger magnitude of duty_i_trip_err_pct and duty_q_trip_err_pct
  cmp_iq_offset_mv, cmp_di_offset_mv, cmp_dq_offset_mv   each comparator's flip point (run 2)
  cmp_offset_mv                          the largest magnitude of the three, signed
  cmp_iq_offset_deg, cmp_di_offset_pct, cmp_dq_offset_pct   each through its detector's gain
  phase_edge_ps, phase_swing_v           ip - in's 10-90 % edge and ip's swing in run 1's first state
CPU: 40-60 CPU-seconds a run at 25e02fb (signoff sim, 8 samples a corner: two or three detector runs of
about 27, 22 and 12 ns, the comparators' 13 decisions), within the CPU table's line of 1 CPU-minute a run,
24 in CI (3 corners x 8 samples); a sample whose trip points need a second bracketing run is the dearest.
Exits non-zero when a simulation fails, a chop level shifter or a phase is not where the bench puts
it, the phases' edge lies outside EDGE_PS, a fit leaves more than its limit, a flip point lies at the
end of the bisection's span, a bracketing run's operating point is not the first's, or a trip point is
not bracketed.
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
# The phases' source: each of qdiv's four outputs as the IP has it, its load resistor to vcc (the kit's
# rppd of qdiv's XRa1, XRa2, XRb1, XRb2, so its value follows the corner and its mismatch) fed by the
# current that qdiv's tail steers into it. qdiv's tail is XMat (m=22) mirroring the 50 uA of ib_qdiv
# through XM0 (m=1): 1.1 mA, all of it in one load of a pair at a time (its sampling or its latching
# pair), so the node swings 1.1 mA times the load, about 0.3 V. The tail steers as
# tanh(STEER (sin + k)) / tanh(STEER): STEER = 1 makes the loaded node's differential 10-90 % edge about
# qdiv's own on the tank, which is nearly a sine at 4 GHz (a sine's 10-90 % is 74 ps): qdiv gives 69.87,
# 69.88 and 68.77 ps and a single-ended swing of 0.2941, 0.2908 and 0.2898 V at tt, ss_hot and ff_cold
# (qdiv with its loads on the tank's own voltages: the model bench's edge run, clean-clone CI run of
# 3fa3c58, its edges.raw at each corner through tools/qdiv_edge.py); this source gives 67.4, 66.7 and
# 67.8 ps with 0.247-0.252, 0.264-0.269 and 0.234-0.238 V (signoff sim, 8 samples a corner, 25e02fb).
# The swing is 7-19 % under qdiv's: through these loads a steering that gives qdiv's edge does not
# also give its flat top (qdiv's own node capacitance and its latch's regeneration are not here; a
# sharp steering, STEER = 8, gave 51 ps and 0.277 V at tt in a deck made from the bench's, not
# kept), so the detectors see a little less swing than in the IP. The bench measures its own nodes'
# edge and swing in every run (phase_edge_ps, phase_swing_v) and stops where it lies outside EDGE_PS.
LOAD_R = "rppd w=2e-6 l=1.8e-6 m=1 b=0"   # qdiv's load resistors (268 ohm at tt), the phases' source impedance
I_TAIL = 1.1e-3         # qdiv's tail current
STEER = 1.0             # the tail's steering: qdiv's edge at the loaded node (above)
EDGE_PS = (55.0, 85.0)  # the loaded nodes' differential 10-90 % edge the bench accepts: qdiv's 69-70 ps +-15
C_SERIALIZER = 30e-15   # each phase's load beyond the detectors and div2: the serializer's input and its wire,
                        # as the model bench's edge run loads qdiv
RAMP = 0.2e-9           # the phases' amplitude ramps up from the balanced operating point
TMAX = 2.5e-12          # the pinned step of the tank benches (R6); at 5 ps the simulated crossings of the
                        # phases lay 0.19 degree off their states (tt), so the step stays
SWEEP = os.environ.get("BONIQ_DETECTOR_SWEEP") == "1"
HOLD = float(os.environ.get("BONIQ_DETECTOR_HOLD_NS", "0")) * 1e-9
HALF = os.environ.get("BONIQ_DETECTOR_HALF") == "1"   # the bracketing pairs at half their width (the check
                        # that the line between a pair's states is trusted: the trip points do not move)
SKEWS = np.round(np.arange(-1.0, 1.0001, 0.1), 1) if SWEEP else np.array([-1.0, 0.0, 1.0])   # degree
DUTIES = SKEWS.copy()   # % of duty
# The bracketing runs: a pair of states at the trip point's estimate +- HALF_WIDTH of each detector and
# chop state that the states so far do not bracket within WIDTH; at most BRACKET_RUNS runs, and a trip
# point still not bracketed then stops the bench (it is never extrapolated).
HALF_WIDTH = {"iq": 0.5, "di": 0.25, "dq": 0.25}   # degree, %, %: where the I-Q detector bends (a trip 27.6
                        # degree out at ss_hot, sample 8) pairs +-1 degree wide left 0.083 degree against pairs
                        # +-0.5 (signoff sim at 1f3e009); +-0.25 moved the chopped points by at most 0.027 degree
                        # and 0.001 % against +-0.5 (ss_hot, 8 samples, at 25e02fb)
if HALF:
    HALF_WIDTH = {key: width / 2 for key, width in HALF_WIDTH.items()}
WIDTH = {key: 2.5 * width for key, width in HALF_WIDTH.items()}
BRACKET_RUNS = 2
DUTY_50 = 0.01          # % of duty: the I-Q detector's states have both phases this near 50 % (its output moves
                        # with the phases' common duty by up to 2.6 degree a % at ss_hot, so 0.026 degree)
SAME_SAMPLE_V = 20e-6   # every saved node at t = 0 (the balanced operating point) within this in every run of
                        # a sample: the same deck draws the same mismatch (a different draw moves mV)
T_STATE = HOLD or 2.5e-9   # each state (2.5 ns and 20 ns gave the same trip points within 0.0006 degree)
T_FIRST = 1.5e-9        # the first state is longer by this: the start from the operating point
SKIP = 0.5e-9           # the start of a state left out of the fits: the skew or duty step through the
                        # level-shift followers and chop switches (a few tens of ps)
SKIP_CHOP = 3.0e-9      # after the chop's change: its level shifter pulls chb_h down in about 1 ns (1.5 ns at
                        # ss_hot), and while it does iq_det's switches join I to Q: through qdiv's load
                        # resistors the phases move by up to 1.2 degree and 0.5 % of duty, steady again 1.7 ns
                        # after the change at tt without mismatch and 2.8 ns at ss_hot in sample 1
T_CHOP = 2.0e-9         # the state after the chop's change is longer by this, for its fit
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
UNITS = {"iq": "degree", "di": "%", "dq": "%"}


def timed(plan):
    """[(chop, skew, duty_i, duty_q)] in run order -> [(chop, skew, duty_i, duty_q, start, end)]: each
    state T_STATE long, the first T_FIRST longer, the first after the chop's change T_CHOP longer (a run
    starts from its operating point in chop 0, so a first state in chop 1 is both). The chop may change
    once, from 0 to 1 (the other way its level shifters take about 12 ns): a plan that returns to chop 0
    raises ValueError."""
    found, t = [], 0.0
    for k, (chop, skew, duty_i, duty_q) in enumerate(plan):
        if k and plan[k - 1][0] == 1 and chop == 0:
            raise ValueError("a plan's chop returns from 1 to 0")
        changed = plan[k - 1][0] != chop if k else chop == 1    # every run starts from its operating point in chop 0
        length = T_STATE + (T_FIRST if not found else 0.0) + (T_CHOP if changed else 0.0)
        found.append((int(chop), float(skew), float(duty_i), float(duty_q), t, t + length))
        t += length
    return found


def states():
    """The first run's states: in chop 0 the skews SKEWS at 50 % duty and the duties DUTIES (I and Q
    alike) at no skew, then the same in chop 1 in the reverse order. The I-Q detector's states hold the
    duty at 50 % and the duty detectors' hold the skew at 0: the I-Q detector's output moves with the
    duty of I and Q even where both are equal (about -0.45 mV at +-1 % at tt, 0.2 degree), and the duty
    detectors do not see a skew."""
    order = [(s, 0.0, 0.0) for s in SKEWS] + [(0.0, d, d) for d in DUTIES if d != 0]
    return timed([(chop, *state) for chop, seq in ((0, order), (1, order[::-1])) for state in seq])


def bracket_states(wanted, centres, mapping):
    """A bracketing run's states: for each chop state, a pair at the I-Q detector's trip estimate
    +- HALF_WIDTH["iq"] with both phases at 50 % simulated duty where ("iq", chop) is wanted, and a pair
    with I's duty at the duty detector on I's estimate and Q's at Q's (each +- its HALF_WIDTH) at no
    skew where ("di", chop) or ("dq", chop) is wanted; centres holds every (key, chop)'s present
    estimate, in simulated skew or duty. mapping {(key, chop): (a, b)} is source_map's: a state's skew
    or duty for a simulated x is (x - a) / b. Chop 0's pairs first."""
    def state(key, chop, x):
        a, b = mapping[key, chop]
        return (x - a) / b
    plan = []
    for chop in (0, 1):
        pairs = []
        if ("iq", chop) in wanted:
            pairs += [(chop, state("iq", chop, centres["iq", chop] + side * HALF_WIDTH["iq"]),
                       state("di", chop, 0.0), state("dq", chop, 0.0)) for side in (-1, 1)]
        if ("di", chop) in wanted or ("dq", chop) in wanted:
            pairs += [(chop, 0.0, state("di", chop, centres["di", chop] + side * HALF_WIDTH["di"]),
                       state("dq", chop, centres["dq", chop] + side * HALF_WIDTH["dq"])) for side in (-1, 1)]
        plan += pairs if chop == 0 else pairs[::-1]
    return timed(plan)


def source_map(table, measured):
    """{(key, chop): (a, b)}: in each chop state, the simulated skew less 1.8 degree a % of the two
    phases' simulated duty difference (a phase's duty moves its rising crossing back by half its change)
    against the states' skew over the run's states at nominal 50 % duty, and each phase's simulated duty
    against its state's over the states at no skew, as straight lines x = a + b state. The phases' loads
    pass a duty's offset whole and attenuate the fundamental, so b exceeds 1 for duty; the source's own
    mismatch (qdiv's load resistors) and the chop state's loading give a. A b outside 0.5-2 raises
    RuntimeError."""
    found = {}
    for key, column in (("iq", 0), ("di", 1), ("dq", 2)):
        for chop in (0, 1):
            keep = [k for k, s in enumerate(table) if s[0] == chop and ((s[2] == 0 and s[3] == 0) if key == "iq" else s[1] == 0)]
            if key == "iq":
                x = [measured[k][0] - 1.8 * (measured[k][1] - measured[k][2]) for k in keep]
            else:
                x = [measured[k][column] for k in keep]
            a, b, _ = line([table[k][1 + column] for k in keep], x)
            if not 0.5 < b < 2:
                raise RuntimeError(f"the phases' {key} follows the states with a gain of {b:.4f} in chop {chop}")
            found[key, chop] = (a, b)
    return found


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in points) + ")"


def control_sources(table, vdd):
    """The skew (degrees), each phase pair's duty threshold k = sin(pi duty / 100) and the chop, as PWL
    sources stepping at each state's start (10 ps steps; the chop's edge CHOP_EDGE)."""
    def k(duty):
        return np.sin(np.pi * duty / 100)
    first = table[0]
    skew, kdi, kdq = [(0.0, first[1])], [(0.0, k(first[2]))], [(0.0, k(first[3]))]
    chop = [(0.0, 0.0)]
    if first[0]:     # a bracketing run with no chop 0 pair: from the operating point in chop 0, as every run
        chop += [(RAMP, 0.0), (RAMP + CHOP_EDGE, vdd)]   # starts (same_sample), then chop 1
    for old, new in zip(table, table[1:]):
        start = new[4]
        skew += [(start, old[1]), (start + 10e-12, new[1])]
        kdi += [(start, k(old[2])), (start + 10e-12, k(new[2]))]
        kdq += [(start, k(old[3])), (start + 10e-12, k(new[3]))]
        if new[0] != old[0]:
            chop += [(start, 0.0), (start + CHOP_EDGE, vdd)]
    return [f"Vsk sk 0 {pwl(skew)}", f"Vkdi kdi 0 {pwl(kdi)}", f"Vkdq kdq 0 {pwl(kdq)}", f"Vchop chop 0 {pwl(chop)}"]


def phase_sources():
    """qdiv's four outputs: each its load resistor (LOAD_R) from vcc, fed by the tail current steered
    into it, I_TAIL / 2 (1 -+ amp steer(sin + k)); ip - in = R I_TAIL steer(sin + k) crosses 0 where
    sin = -k, Q a quarter period plus the skew after I. The amplitude ramps from 0 (both loads at
    I_TAIL / 2: the balanced operating point)."""
    lines = [f".func amp(t) {{min(t/{RAMP:.4e}, 1)}}", f".func steer(x) {{tanh({STEER}*x)/tanh({STEER})}}"]
    for name, sign, q in (("ip", 1, False), ("in", -1, False), ("qp", 1, True), ("qn", -1, True)):
        arg = f"2*pi*({F:.6e}*time - 0.25 - v(sk)/360)" if q else f"2*pi*{F:.6e}*time"
        k = "v(kdq)" if q else "v(kdi)"
        lines += [f"XR{name} vcc {name} 0 {LOAD_R}",
                  f"B{name} {name} 0 i = {I_TAIL / 2:.6e}*(1 - {sign}*amp(time)*steer(sin({arg}) + {k}))"]
    return lines


def div2_include(netlist):
    """div2 loads the phases in the IP (its clock followers on I, the dummy ones on Q), from the bench's
    cells in $SIGNOFF_NETLIST (signoff/boniq.toml lists it): ([], a note); a netlist without div2 raises
    RuntimeError."""
    if re.search(r"(?im)^\.subckt\s+div2\s", pathlib.Path(netlist).read_text()):
        return [], "div2 from the bench's cells"
    raise RuntimeError("$SIGNOFF_NETLIST has no div2: the detector bench's cells in signoff/boniq.toml must list it")


def det_body(table, vdd, extra):
    return ["Vvcc vcc 0 {vcc}", "Vvdd vdd 0 {vdd}", *extra,
            "* the chip's bias sinks 50 uA out of iref, as in spice/boniq.sp",
            "Iiref iref 0 50u",
            "Xbias iref ib_core ib_buf ib_qdiv ib_div2 ib_c2c ib_iq ib_ddi ib_ddq vg vcc vdd 0 bias",
            *control_sources(table, vdd), *phase_sources(),
            f"Cli ip 0 {C_SERIALIZER:.3e}", f"Clin in 0 {C_SERIALIZER:.3e}",
            f"Clq qp 0 {C_SERIALIZER:.3e}", f"Clqn qn 0 {C_SERIALIZER:.3e}",
            "* the phases' loads as in spice/boniq.sp: div2 (its outputs with their 2 fF wire loads; cml2cmos,",
            "* which they drive in the IP, is not here), both duty detectors and the I-Q detector. chop_d and",
            "* chop_q are one source here; the comparators are in the cmp run (clocked low they are a capacitive",
            "* load on op and on, which moves no settled output)",
            "Xdiv2 ip in qp qn d2p d2n ib_div2 vcc 0 div2", "Cw_d2p d2p 0 2f", "Cw_d2n d2n 0 2f",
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


def run_det(table, name, extra):
    stop = table[-1][5]
    saves = ["ip", "in", "qp", "qn", "chop"]
    for inst, p, n, lp, ln in DETECTORS.values():
        saves += [p, n, lp, ln, f"{inst}.chb_h"]
    body = det_body(table, VDD, extra)
    try:
        return simulate(name, body, stop, saves)
    except ngspice.SimulationFailed as failed:
        print(f"note: from ngspice's own operating point the run failed ({str(failed)[:120]}); again from "
              "the DC sweep of vdd", flush=True)
    import loop   # dc_seed: the DC sweep of vdd that seeds an operating point (reads $SIGNOFF_* itself)
    seed = loop.dc_seed(name, [f".include \"{HEADER}\"", f".include \"{NETLIST}\"", *body])
    return simulate(name, body + seed, stop, saves)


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


def phase_states(waves, table):
    """The phases as simulated in each state, from the differential crossings of ip - in and qp - qn
    (linear interpolation between timepoints), over every whole period of I from the state's fit start
    (skip(): the chop's change kicks the phases through the detectors' switches for about 1 ns):
    [(skew, duty_i, duty_q)] a state, each the mean over the state's periods (skew: Q's rising crossing
    after I's less 90 degrees; duty: the phase's rising to falling crossing, less 50 %), and the largest
    spread of any of them within a state (the phases steady). A state without a whole period of I
    with both crossings of Q in it raises ValueError."""
    t = waves.t
    di, dq = waves.node("ip") - waves.node("in"), waves.node("qp") - waves.node("qn")
    ir, iff = ngspice.crossings(t, di, 0.0), ngspice.crossings(t, di, 0.0, rising=False)
    qr, qf = ngspice.crossings(t, dq, 0.0), ngspice.crossings(t, dq, 0.0, rising=False)
    found, spread = [], 0.0
    for k, state in enumerate(table):
        start, end = state[4], state[5]
        skews, duty_i, duty_q = [], [], []
        for edge in ir[(ir > start + skip(table, k)) & (ir < end - 2 * PERIOD)]:
            f = iff[(iff > edge) & (iff < edge + PERIOD)]
            q = qr[(qr > edge) & (qr < edge + PERIOD)]
            if not len(f) or not len(q):
                continue
            g = qf[(qf > q[0]) & (qf < q[0] + PERIOD)]
            if not len(g):
                continue
            skews.append((q[0] - edge) / PERIOD * 360 - 90)
            duty_i.append((f[0] - edge) / PERIOD * 100 - 50)
            duty_q.append((g[0] - q[0]) / PERIOD * 100 - 50)
        if not skews:
            raise ValueError(f"the state at {start * 1e9:.2f}-{end * 1e9:.2f} ns has no whole period of I with Q's "
                             "crossings in it")
        for values in (skews, duty_i, duty_q):
            spread = max(spread, float(np.ptp(values)))
        found.append((float(np.mean(skews)), float(np.mean(duty_i)), float(np.mean(duty_q))))
    return found, spread


def phase_edge(waves, start, end):
    """(the differential 10-90 % edge of ip - in, rising and falling alike averaged (s), the single-ended
    swing of ip (V)) over [start, end), between the extremes there. No whole edge raises ValueError."""
    keep = (waves.t >= start) & (waves.t < end)
    t, d, ip = waves.t[keep], (waves.node("ip") - waves.node("in"))[keep], waves.node("ip")[keep]
    if len(t) < 3:
        raise ValueError(f"no wave in {start * 1e9:.2f}-{end * 1e9:.2f} ns")
    lo, hi = float(np.min(d)), float(np.max(d))
    if not hi > lo:
        raise ValueError("ip - in does not move")
    unit = (d - lo) / (hi - lo)
    edge = 0.5 * (ngspice.transition_time(t, unit, 1.0, True) + ngspice.transition_time(t, unit, 1.0, False))
    return edge, float(np.max(ip) - np.min(ip))


def check_phases(measured, spread, table):
    """The phases where the states put them, to catch a source that is not what the bench says: each
    state's simulated skew within 1 degree plus 5 % of the state's skew plus 1.8 degree a % of the two
    phases' simulated duty difference (a phase's duty moves its rising crossing back by half its
    change: 1.8 degree a %), each duty within 0.1 % plus 50 % of the state's (the phases' loads pass a
    duty's offset whole and the fundamental at about 0.86 at tt, so a duty comes out about 1.16 times
    the state's; the trip points are taken on the simulated values), and every figure steady within a
    state to 0.05 (degree or %). Raises RuntimeError with the state where not; returns the largest
    distances (degree, %) from the states."""
    worst_skew = worst_duty = 0.0
    for (skew, duty_i, duty_q), state in zip(measured, table):
        expected = state[1] + 1.8 * (duty_i - duty_q)
        bad = abs(skew - expected) > 1.0 + 0.05 * abs(state[1])
        bad |= abs(duty_i - state[2]) > 1.0 + 0.5 * abs(state[2]) or abs(duty_q - state[3]) > 1.0 + 0.5 * abs(state[3])
        if bad:
            raise RuntimeError(f"the phases lie at skew {skew:+.3f} degree, duty {duty_i:+.3f} / {duty_q:+.3f} % in the "
                               f"state at skew {state[1]:+.3f}, duty {state[2]:+.3f} / {state[3]:+.3f}")
        worst_skew = max(worst_skew, abs(skew - expected))
        worst_duty = max(worst_duty, abs(duty_i - state[2]), abs(duty_q - state[3]))
    if spread > 0.05:
        raise RuntimeError(f"the phases move by {spread:.3f} (degree or %) within a state")
    return worst_skew, worst_duty


def check_chop(waves, table, vcc):
    """Every detector's chop level shifter where the state puts it at each state's fit start: chb_h
    below 0.1 vcc in chop 1, above 0.9 vcc in chop 0; raises RuntimeError where not."""
    for inst, *_ in DETECTORS.values():
        for k, state in enumerate(table):
            chop, fit_start = state[0], state[4] + skip(table, k)
            level = waves.at(f"{inst}.chb_h", fit_start)
            if (chop and level > 0.1 * vcc) or (not chop and level < 0.9 * vcc):
                raise RuntimeError(f"{inst}: chb_h is {level:.3f} V at {fit_start * 1e9:.2f} ns with chop {chop}")


def same_sample(first, other):
    """The largest difference (V) between two runs' saved nodes at t = 0, the balanced operating point
    (the phases at their mid level whatever the states): the same mismatch draw gives the same point.
    A run whose nodes differ beyond SAME_SAMPLE_V, or with a node the first lacks, raises RuntimeError."""
    worst = 0.0
    for key, values in other.w.items():
        if key == "time":
            continue
        if key not in first.w:
            raise RuntimeError(f"{key} is in one run of the sample and not in the other")
        worst = max(worst, abs(float(values[0]) - float(first.w[key][0])))
    if worst > SAME_SAMPLE_V:
        raise RuntimeError(f"two runs of one sample start {worst * 1e3:.4f} mV apart: not the same mismatch draw")
    return worst


def skip(table, k):
    """How long after state k's start its fit starts: T_FIRST + SKIP for the first state (T_FIRST +
    SKIP_CHOP where it is in chop 1: the run starts in chop 0), SKIP_CHOP after a change of chop, SKIP
    otherwise."""
    if k == 0:
        return T_FIRST + (SKIP_CHOP if table[0][0] else SKIP)
    return SKIP_CHOP if table[k][0] != table[k - 1][0] else SKIP


def settled(waves, table):
    """{detector: settled y = op - on of each state (V)}, with each fit's figures for the notes. A fit
    beyond its limit (NODE_LIMIT_UV, FOLLOWER_LIMIT_UV, FOLLOWER_G) raises RuntimeError."""
    spans = [(state[4] + skip(table, k), state[5]) for k, state in enumerate(table)]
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
        last = np.array([waves.mean(p, state[5] - WINDOW) - waves.mean(n, state[5] - WINDOW) for state in table])
        notes.append(f"{key}: settled output less the mean of each state's last window: up to "
                     f"{1e3 * np.max(abs(y - last)):.4f} mV")
        found[key] = y
    return found, notes


def line(x, y):
    """(a, G, largest residual) of the straight line y = a + G x through the points. Fewer than two
    distinct x, or an input that is not finite, raises ValueError."""
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    if len(x) != len(y) or not np.all(np.isfinite(x)) or not np.all(np.isfinite(y)):
        raise ValueError(f"{len(x)} x against {len(y)} y, or one not finite")
    if len(set(x.tolist())) < 2:
        raise ValueError(f"{len(set(x.tolist()))} distinct states, a line needs two")
    gain, offset = np.polyfit(x, y, 1)
    return float(offset), float(gain), float(np.max(abs(offset + gain * x - y)))


class Unbracketed(ValueError):
    """No pair of states brackets a trip point closely enough; estimate is where the nearest states'
    line meets the flip point (where the next pair goes)."""

    def __init__(self, message, estimate):
        super().__init__(message)
        self.estimate = estimate


def nearest_line(x, y, flip):
    """Where the line through the two states whose y lies nearest the flip point meets it (the next
    pair's place; never a figure). States that give no line raise ValueError."""
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    if len(x) < 2 or len(x) != len(y) or not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError(f"{len(x)} x against {len(y)} y (two at least), or one not finite")
    near = np.argsort(abs(y - flip))[:2]
    (x1, x2), (d1, d2) = x[near], y[near] - flip
    if x1 == x2 or d1 == d2:
        raise ValueError("the two states nearest the flip point do not give a line")
    return float(x1 - d1 * (x2 - x1) / (d2 - d1))


def bracket_trip(x, y, flip, width):
    """One chop state's trip point from its states (x simulated, y settled, any order): where the line
    between the two states adjacent in x on either side of the flip point meets it. Returns (trip, x_lo,
    x_hi). No state on one side, or the pair more than width apart, raises Unbracketed (with the
    estimate for the next pair: the line through the two states whose y lies nearest the flip point);
    y crossing the flip point more than once between neighbours, fewer than two states, or an input
    that is not finite raises ValueError."""
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    if len(x) != len(y) or len(x) < 2 or not (np.all(np.isfinite(x)) and np.all(np.isfinite(y)) and np.isfinite(flip)):
        raise ValueError(f"{len(x)} x against {len(y)} y (two at least), or one not finite")
    order = np.argsort(x)
    x, d = x[order], y[order] - flip
    sides = [k for k in range(len(x) - 1) if d[k] == 0 or d[k] * d[k + 1] < 0]
    if d[-1] == 0:
        sides.append(len(x) - 1)
    if len(sides) > 1:
        raise ValueError(f"the output crosses the flip point {len(sides)} times between states "
                         f"(at {', '.join(f'{x[k]:+.4f}' for k in sides)}): not monotonic")
    if sides:
        k = sides[0]
        if d[k] == 0:
            return float(x[k]), float(x[k]), float(x[k])
        trip = float(x[k] - d[k] * (x[k + 1] - x[k]) / (d[k + 1] - d[k]))
        if x[k + 1] - x[k] <= width:
            return trip, float(x[k]), float(x[k + 1])
        raise Unbracketed(f"bracketed at {x[k]:+.4f} and {x[k + 1]:+.4f}, wider than {width:g}", trip)
    estimate = nearest_line(x, d + flip, flip)
    raise Unbracketed(f"every state lies on one side (states {x[0]:+.4f} to {x[-1]:+.4f}; the nearest states' line "
                      f"meets it at {estimate:+.4f})", estimate)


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


def trip_points(states, y, measured, flips):
    """Each detector's trip point in each chop state from every state run so far: {(key, chop): (trip,
    x_lo, x_hi)} for those bracketed, {(key, chop): Unbracketed} for the rest. states, measured, and
    each y[key] run in step over all runs. The I-Q detector's states are those whose phases both lie
    within DUTY_50 of 50 % simulated duty (the row's ideal I and Q at 50 % duty), x their simulated
    skew; where fewer than two are, the next pair's estimate comes from the states at nominal 50 % duty.
    Each duty detector's states are those at no skew, x its phase's simulated duty."""
    found, missing = {}, {}
    for key, column in (("iq", 0), ("di", 1), ("dq", 2)):
        for chop in (0, 1):
            if key == "iq":
                keep = [k for k, s in enumerate(states) if s[0] == chop and
                        abs(measured[k][1]) <= DUTY_50 and abs(measured[k][2]) <= DUTY_50]
            else:
                keep = [k for k, s in enumerate(states) if s[0] == chop and s[1] == 0]
            try:
                if len(keep) < 2:
                    near = [k for k, s in enumerate(states) if s[0] == chop and s[2] == s[3] == 0]
                    raise Unbracketed(f"{len(keep)} state(s) with both phases within {DUTY_50:g} % of 50 % duty",
                                      nearest_line([measured[k][column] for k in near], [y[key][k] for k in near],
                                                   flips[key]))
                found[key, chop] = bracket_trip([measured[k][column] for k in keep], [y[key][k] for k in keep],
                                                flips[key], WIDTH[key])
            except Unbracketed as gap:
                missing[key, chop] = gap
    return found, missing


def first_lines(table, y, measured):
    """The first run's straight lines, {(key, chop): (a, G, largest residual)}, over its states at 50 %
    duty (I-Q detector, against the simulated skew) or at no skew (duty detectors, against their phase's
    simulated duty): the gains near quadrature and 50 % that the figures quote, and the line's own check."""
    fitted = {}
    for key, column in (("iq", 0), ("di", 1), ("dq", 2)):
        for chop in (0, 1):
            keep = [k for k, s in enumerate(table) if s[0] == chop and
                    ((s[2] == 0 and s[3] == 0) if key == "iq" else s[1] == 0)]
            fitted[key, chop] = line([measured[k][column] for k in keep], [y[key][k] for k in keep])
    return fitted


def figures(found, fitted, flips):
    """The bench's figures: [(name, value, format)] in the order printed. found: {(key, chop): (trip,
    x_lo, x_hi)} for every detector and chop state (a missing one raises KeyError); fitted: the first
    run's lines; flips: the comparators' flip points (V). The chopped trip point is the mean of the two
    chop states', as trim_seq takes the mean of its two flip codes; the worst chop state is the larger
    magnitude, duty_trip_err_pct the larger magnitude of I's and Q's."""
    out, errs = [], {}
    for key, name, unit, fmt in (("iq", "iq", "deg", ".4f"), ("di", "duty_i", "pct", ".5f"), ("dq", "duty_q", "pct", ".5f")):
        t0, t1 = found[key, 0][0], found[key, 1][0]
        errs[key] = (t0 + t1) / 2
        gain = fitted[key, 0][1]
        resid = max(fitted[key, 0][2], fitted[key, 1][2]) / abs(gain)
        width = max(found[key, c][2] - found[key, c][1] for c in (0, 1))
        out += [(f"{name}_trip_chop0_{unit}", t0, fmt), (f"{name}_trip_chop1_{unit}", t1, fmt),
                (f"{name}_trip_err_{unit}", errs[key], fmt),
                (f"{name}_trip_worst_chop_{unit}", max(abs(t0), abs(t1)), fmt),
                (f"{name}_gain_mv_per_{unit}", gain * 1e3, ".4f"),
                (f"{name}_lin_resid_{unit}", resid, ".5f" if key == "iq" else ".6f"),
                (f"{name}_bracket_{unit}", width, fmt)]
    out.append(("duty_trip_err_pct", max(errs["di"], errs["dq"], key=abs), ".5f"))
    for key in COMPARATORS:
        out.append((f"cmp_{key}_offset_mv", flips[key] * 1e3, ".4f"))
    out.append(("cmp_offset_mv", max(flips.values(), key=abs) * 1e3, ".4f"))
    out += [("cmp_iq_offset_deg", flips["iq"] / fitted["iq", 0][1], ".4f"),
            ("cmp_di_offset_pct", flips["di"] / fitted["di", 0][1], ".5f"),
            ("cmp_dq_offset_pct", flips["dq"] / fitted["dq", 0][1], ".5f")]
    return out


def common_modes(waves, table):
    """{detector: the mean of op and on over the last window of the run} (the comparators' common mode)."""
    end = table[-1][5]
    return {key: 0.5 * (waves.mean(p, end - WINDOW) + waves.mean(n, end - WINDOW))
            for key, (_, p, n, _, _) in DETECTORS.items()}


def one_run(table, name, extra, first=None):
    """One detector run and its measurement: (waves, settled y, simulated phases). Every check stops it."""
    waves = Waves(run_det(table, name, extra))
    measured, spread = phase_states(waves, table)
    skew_off, duty_off = check_phases(measured, spread, table)
    check_chop(waves, table, VCC)
    if first is not None:
        print(f"note {name}: its operating point lies within {same_sample(first, waves) * 1e6:.3f} uV of the first "
              "run's (the same mismatch draw)")
    edge, swing = phase_edge(waves, table[0][4] + T_FIRST + SKIP, table[0][5])
    print(f"note {name}: the phases within {skew_off:.4f} degree and {duty_off:.4f} % of the states, steady to "
          f"{spread:.4f}; ip - in's 10-90 % edge {edge * 1e12:.2f} ps, ip's swing {swing:.4f} V", flush=True)
    if not EDGE_PS[0] <= edge * 1e12 <= EDGE_PS[1]:
        raise RuntimeError(f"{name}: the phases' edge is {edge * 1e12:.2f} ps, outside {EDGE_PS[0]:g}-{EDGE_PS[1]:g} ps")
    y, notes = settled(waves, table)
    for note in notes:
        print(f"note {name}: {note}")
    for k, state in enumerate(table):
        print(f"note {name}: state {k}: chop {state[0]}, skew {measured[k][0]:+.4f} degree, duty I {50 + measured[k][1]:.4f} %, "
              f"Q {50 + measured[k][2]:.4f} %: y " + ", ".join(f"{key} {y[key][k] * 1e3:+.4f} mV" for key in DETECTORS))
    return waves, y, measured, edge, swing


def main():
    bench_env()
    corner, seed = os.environ.get("SIGNOFF_CORNER"), os.environ.get("SIGNOFF_SEED")
    extra, where = div2_include(NETLIST)
    table = states()
    print(f"note: corner {corner}, seed {seed}, max step {TMAX * 1e12:.2f} ps; {where}; first run: {len(table)} states "
          f"of {T_STATE * 1e9:.2f} ns: skews {', '.join(f'{p:g}' for p in SKEWS)} degree at 50 % duty, duties "
          f"{', '.join(f'{p:g}' for p in DUTIES)} % at no skew, in each chop state; bracketing pairs "
          + ", ".join(f"+-{HALF_WIDTH[k]:g} {UNITS[k]}" for k in DETECTORS), flush=True)
    first, y1, measured1, edge, swing = one_run(table, "det", extra)
    cms = common_modes(first, table)
    print("note: the detectors' output common mode " + ", ".join(f"{k} {v:.4f} V" for k, v in cms.items()), flush=True)
    flips = cmp_offsets(cms)
    fitted = first_lines(table, y1, measured1)
    mapping = source_map(table, measured1)
    print("note: the simulated phases against the states: " + ", ".join(
        f"{key} chop {chop} {a:+.4f} + {b:.4f} x" for (key, chop), (a, b) in mapping.items()), flush=True)
    for (key, chop), (a, g, r) in fitted.items():
        print(f"note: {key} chop {chop}, first run's line: y = {a * 1e3:+.4f} mV {g * 1e3:+.4f} mV a {UNITS[key]}; the "
              f"detector alone at {-a / g:+.4f} {UNITS[key]}, with its comparator at {(flips[key] - a) / g:+.4f}; "
              f"largest residual {r * 1e6:.2f} uV")
    # the I-Q detector against the common duty of I and Q (states at no skew, duty +-1 %, against 50 %)
    for chop in (0, 1):
        base = [y1["iq"][k] for k, s in enumerate(table) if s[0] == chop and s[1] == 0 and s[2] == 0]
        for duty in (DUTIES.min(), DUTIES.max()):
            moved = [y1["iq"][k] for k, s in enumerate(table) if s[0] == chop and s[1] == 0 and s[2] == duty]
            if base and moved:
                shift = moved[0] - base[0]
                print(f"note: iq chop {chop}: I and Q both at {50 + duty:.1f} % duty move its output by {shift * 1e3:+.4f} mV "
                      f"({shift / abs(fitted['iq', 0][1]):+.4f} degree)")
    runs, y, measured = list(table), {key: list(v) for key, v in y1.items()}, list(measured1)
    count = 1
    for attempt in range(BRACKET_RUNS + 1):
        found, missing = trip_points(runs, y, measured, flips)
        if not missing:
            break
        for (key, chop), gap in missing.items():
            print(f"note: {key} chop {chop}: not bracketed within {WIDTH[key]:g} {UNITS[key]} after {attempt + 1} "
                  f"run(s): {gap}")
        if attempt == BRACKET_RUNS:
            raise RuntimeError(f"{len(missing)} trip point(s) not bracketed after {BRACKET_RUNS} bracketing runs: "
                               + "; ".join(f"{key} chop {chop}: {gap}" for (key, chop), gap in missing.items()))
        centres = {kc: (found[kc][0] if kc in found else missing[kc].estimate) for kc in [*found, *missing]}
        extra_table = bracket_states(set(missing), centres, mapping)
        name = f"det_b{attempt + 1}"
        print(f"note {name}: {len(extra_table)} states: " + "; ".join(
            f"chop {s[0]} skew {s[1]:+.4f} degree, duty I {s[2]:+.4f} Q {s[3]:+.4f} %" for s in extra_table), flush=True)
        _, yb, mb, _, _ = one_run(extra_table, name, extra, first)
        runs += extra_table
        measured += mb
        count += 1
        for key in DETECTORS:
            y[key] += list(yb[key])
    for (key, chop), (trip, lo, hi) in sorted(found.items()):
        a, g, _ = fitted[key, chop]
        print(f"note: {key} chop {chop}: trips at {trip:+.4f} {UNITS[key]}, between states at {lo:+.4f} and {hi:+.4f} "
              f"(the first run's line put it at {(flips[key] - a) / g:+.4f})")
    for name, value, fmt in figures(found, fitted, flips):
        print(f"{name} = {value:{fmt}}")
    print(f"phase_edge_ps = {edge * 1e12:.2f}")
    print(f"phase_swing_v = {swing:.4f}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"note: ngspice CPU {used.ru_utime + used.ru_stime:.1f} s in all ({len(runs)} detector states in {count} "
          f"detector runs, {sum(s[5] - s[4] for s in runs) * 1e9:.1f} ns)")


if __name__ == "__main__":
    ngspice.run_in_background()   # off the loop bench's path in CI (benches/ngspice.py)
    ngspice.bench_main("detector", main)
