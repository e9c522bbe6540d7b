#!/usr/bin/env python3
"""Bench `sampler`: where bbpd decides on the fb and fbb edges that div8 gives (a signoff command bench,
design review R13, R14 and R20). One run of it is one corner and one mismatch sample (signoff seeds it).

ref enters every deck as the chip gives it (design review R20; benches/ngspice.py, reference_driver):
a source whose 10-90 % edges take one end of REF_TRANSITIONS (50 or 150 ps), through 500 ohm into
the kit's sg13g2_buf_4 on its own supply, then 44 ohm and 20 fF of wire to the IP's ref pin (node
ref). Every edge and error below is measured at that pin, never at the source. The bench runs at
both ends of the transition and prints each figure at each end (NAME_t50, NAME_t150); the
unsuffixed figure, which the rows read, is the worse of the two ends (the larger; the larger in
magnitude, sign kept, for offset_ps, fbb_skew_ps and the branch points; the lower and the higher
end of the two release windows).

The 2 GHz clock reaches div8's ck pin as the IP gives it (design review R25): cml2cmos's own output
stage, its last two inverters copied device for device from cml2cmos's netlist (ck_driver: from
$SIGNOFF_NETLIST when the bench's cells hold cml2cmos, else from the schematic netlist that
signoff/boniq.toml names for it), on vdd and
loaded as in spice/boniq.sp (div8's ck and 10 fF of wire). Their input is a source of 25 ps linear edges
(0-100 %), standing for the ip half's third inverter, which in the IP drives that stage's gates and
the cross pair's (CK_EDGE); what
div8 sees is the output stage's own edge and impedance, whose 10-90 % times at the pin are printed
(ck_pin_rise_ps, ck_pin_fall_ps). The source's edges are placed earlier by the driver's delay, measured
in the land run, so that the ck phases set are those at the pin; the release runs read each phase at the
pin. The copy's devices are not walked for thin oxide (their input is the bench's source, not the IP's;
the divider chain bench walks cml2cmos in the chain).
 1. `land_tNN`: div8, bbpd and retime as in spice/boniq.sp (10 fF on ref, fb and fbb, 2 fF on bb),
    with div8 released on the ref edge at 4.2 ns (a ref pulse with en low at 0.3 ns clears the
    release flops first). It gives where fb's first rising edge lands against ref, fb's and fbb's
    10-90 % edges, fbb's falling 50 % point against fb's rising one (fbb_edge_ps: about a ck period when
    flop B takes the next ck edge), their crossing against fb's 50 % point (fbb_skew_ps; not measured,
    with a note, where fbb_edge_ps exceeds half a ck period), ref's own 10-90 % edges at
    the pin (ref_pin_rise_ps, ref_pin_fall_ps), and the kickback: the largest move of fb and of fbb
    within 300 ps of ref's rising edge near 2.8 ns and its falling edge near 3.3 ns (at the pin),
    while div8 holds and fb and fbb stand still.
 2. `rel_tNN_k`: div8 alone, runs of about 4.5 ns that bisect the ck phase (of the rising edge after
    the releasing ref edge at the pin) at which the count's start (s0's first fall) jumps by one ck
    period: six runs at the slower end (the two ends of a ck period, then four halvings, 31 ps);
    at the faster end two runs, at that end's last bracket, show whether the jump lies in the same
    bracket (then the release window is the same to the bisection's step, and is printed so), and
    the full bisection runs only where it does not. With `land`, that gives the release window:
    over all phases of a 2 GHz ck, fb's first rising edge lands between release_lo_ps and
    release_hi_ps of ref (a window one ck period wide); release_ps is the larger of their
    magnitudes (the architecture asks for +-250 ps).
 3. `dec_tNN_k`: the decision point, bisected in six runs after a probe run. To keep within the budget these runs hold
    div8's last stage only: its flops A and B, its clock buffers, the inverter into B and the fb and
    fbb drivers, with s0 given as in the IP by a copy of flop 0 and loaded by a copy of flop 1 (every
    device as in div8's netlist; design review R25), clocked through the same copy of cml2cmos's output
    stage, into bbpd (no retime; its gate load on bb is a further 2 fF). Flop 0's D is a source whose
    40 ps edges come while its master is shut (ck high), so s0's edges are flop 0's own, one ck edge
    later, 4 ck periods high and 4 low as the ring gives them. Each run has four reference cycles:
    fb 60 ps early (bb = 1), a test error for the branch after a 1, fb 60 ps late (bb = 0), a test
    error for the branch after a 0. Errors e = fb minus ref at their 50 % points at the pins, read
    from the waveforms; the source's edges are placed earlier by the driver's delay, measured in the
    probe run (dec_tNN_probe); each branch's bracket starts at +-40 ps and halves every run (1.25 ps
    after six).
Prints, as "name = value", at each end and as the worse of the two: offset_ps (the mean of the two
branches' decision points: the fb-ref error at which bb turns over), hysteresis_ps (after-0 point
minus after-1 point, in magnitude), aperture_ps, kickback_mv, fb_rise_ps, fb_fall_ps, fbb_skew_ps,
release_lo_ps, release_hi_ps, release_ps, thin_ox_vmax_v (every terminal pair of every thin-oxide
device of div8, bbpd and retime in every run of that end; the kit's buffer is the chip's, not the
IP's, and is not walked), ref_pin_rise_ps, ref_pin_fall_ps, ck_pin_rise_ps, ck_pin_fall_ps and
fbb_edge_ps.
aperture_ps: the width of the fb-ref window in which bb's decision is not yet certain, taken as the
window in which ref-to-bb exceeds its value at the 60 ps preconditioning errors by more than 100 ps;
from the test cycles, each branch fitted as t = a - tau * ln|e - e_branch|, the window is
2 |e - e_branch| where that fit reaches the 60 ps delay plus 100 ps (the mean of the two branches).
A fit that does not rest on its test points (a slope that does not grow towards the point, or a
window beyond the farthest test error or under a tenth of the nearest: design review R24, 9.2e7 ps
once printed at ss_hot) gives no figure: aperture_ps is then printed as not measured, in a note.
BONIQ_SAMPLER_HALFSTEP=1 runs every deck at half the pinned step (the thin-oxide walk's convergence,
design review R25; not in CI).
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

TMAX = 2.5e-12          # the pinned maximum step that every bench shares (design review R6)
HALFSTEP = os.environ.get("BONIQ_SAMPLER_HALFSTEP") == "1"
if HALFSTEP:            # the walk's step shown converged by halving it (design review R25; once at tt)
    TMAX /= 2
T_REF = 4e-9            # 250 MHz reference
T_CK = 0.5e-9           # 2 GHz: DCO/4 at 8 GHz
PRE_PS = 60.0           # the preconditioning error of each branch
BRACKET_PS = 40.0       # each branch's first bracket: -40 to +40 ps (the driver's edge moved the point to
                        # +17.5 ps at tt without mismatch, and mismatch moves it by about +-10 ps)
RUNS = 6                # bisection runs: 1.25 ps brackets
REL_STEPS = 6           # release runs: the two ends of a ck period, then four halvings (31 ps)
APERTURE_EXTRA = 100e-12
APERTURE_NEAR = 10.0    # a fitted half-window under a tenth of the nearest test error is an extrapolation
CK_EDGE = 25e-12        # the clock source's 0-100 % edge into cml2cmos's output stage (cml2cmos's third
                        # inverter of the ip half, 4u/2u, into that stage's gates and the cross pair's: an
                        # edge of that order)
CK_WIRE = "10f"         # ck2g's wire (spice/boniq.sp: a long net)
D0_EDGE = 40e-12        # flop 0's D source: 0-100 % edges, 0.4 ck period after the source's ck rise
D0_AT = 0.4 * T_CK      # (the pin's ck rises tens of ps later; the master is shut from then to ck's fall)
# div8's last stage, by device name in its netlist: flops A and B, the inverter into B, the clock
# buffers and the fb and fbb drivers (see xschem/div8.sch)
LAST_STAGE = re.compile(r"^xm(a|b)[a-z]{2}$|^xms0b[pn]$|^xmck[np][pn]$|^xmf[pd][pn]$|^xmb[pd][pn]$")
# flop 0, which gives s0, and flop 1, which loads it (its input gate and keeper), as in the IP
S0_FLOPS = re.compile(r"^xm[01][tiksqh][np]$")

HEADER, NETLIST, DIR, VDD = ngspice.signoff_env("sampler", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
DIR, VDD = pathlib.Path(DIR), float(VDD)
SUBCKTS = ngspice.subcircuits(pathlib.Path(NETLIST).read_text())
STRESS = []             # (run, vmax, device) of every run
BLOCK_STRESS = {}       # top instance: (vmax, device) over every run
CPU = {}                # run: ngspice CPU seconds
# How the row figure is formed from the two ends' figures (ngspice.worse_end)
WORSE = {"fb_rise_ps": "max", "fb_fall_ps": "max", "fbb_skew_ps": "magnitude", "kickback_mv": "max",
         "fbb_edge_ps": "magnitude",
         "ref_pin_rise_ps": "max", "ref_pin_fall_ps": "max", "ck_pin_rise_ps": "max", "ck_pin_fall_ps": "max",
         "release_lo_ps": "min", "release_hi_ps": "max", "release_ps": "max",
         "decide_after1_ps": "magnitude", "decide_after0_ps": "magnitude", "offset_ps": "magnitude",
         "hysteresis_ps": "max", "decide_worst_ps": "max", "aperture_ps": "max", "thin_ox_vmax_v": "max"}
# Figures that an end may give as not measured, with a note (no row reads them)
NOT_MEASURED_OK = {"aperture_ps", "fbb_skew_ps"}


class Unreliable(ValueError):
    """A fit that does not rest on its points: its figure is not measured (said in a note), never printed."""


def finite(name, *values):
    """Raise RuntimeError unless every value (numbers or arrays) is there and finite."""
    for value in values:
        a = np.asarray(value, dtype=float) if value is not None else None
        if a is None or a.size == 0 or not np.all(np.isfinite(a)):
            raise RuntimeError(f"{name}: a missing, empty or non-finite input ({value!r})")


def pwl(points):
    """An ngspice pwl(...) of (time, value) pairs; times must rise and every number be finite."""
    pts = list(points)
    finite("pwl", *[p for point in pts for p in point])
    if len(pts) < 2 or any(b[0] <= a[0] for a, b in zip(pts, pts[1:])):
        raise RuntimeError(f"pwl: {len(pts)} points, or times that do not rise")
    return "pwl(" + " ".join(f"{t:.6e} {v:.4g}" for t, v in pts) + ")"


def tag(transition):
    """The name of an end of the reference's transition in figures and runs: t50, t150."""
    return f"t{round(transition * 1e12)}"


def ref_lines(pulses, rises, transition):
    """ref from the bench's source to the IP's pin (node ref): a PWL at node ref_src whose linear edges
    take transition from 10 to 90 %, centred at the times given (pulses: (rise, fall) pairs; rises: a
    rising edge at each, falling T_REF / 2 later), then the project's reference driver
    (ngspice.reference_driver: 500 ohm, the kit's buffer on its own supply, the wire)."""
    finite("ref's source", transition, *[x for p in pulses for x in p], *rises)
    ramp = ngspice.ref_ramp(transition)
    pts = [(0.0, 0.0)]
    for a, b in sorted([*pulses, *((c, c + T_REF / 2) for c in rises)]):
        if a - ramp / 2 <= pts[-1][0] or b - a <= ramp:
            raise RuntimeError(f"ref's source: the edges at {a * 1e9:.3f} and {b * 1e9:.3f} ns do not fit "
                               f"{ramp * 1e12:.1f} ps ramps")
        pts += [(a - ramp / 2, 0.0), (a + ramp / 2, VDD), (b - ramp / 2, VDD), (b + ramp / 2, 0.0)]
    return ["Vref ref_src 0 " + pwl(pts), *ngspice.reference_driver("ref_src", "ref")]


def ref_source(rises, transition):
    """ref at the pin with a rising edge of the source centred at each time in rises, falling 2 ns later."""
    return ref_lines((), rises, transition)


def pin_edge(edges, at, run):
    """The edge of ref at the pin (edges: its crossings of vdd/2) that the source's edge at at gives: the
    first within 0.5 ns after it."""
    finite(f"{run}: ref's edges at the pin", at)
    edges = np.asarray(edges, dtype=float)
    if not np.all(np.isfinite(edges)):
        raise RuntimeError(f"{run}: a non-finite edge of ref at the pin")
    later = edges[(edges > at) & (edges < at + 0.5e-9)]
    if not len(later):
        raise RuntimeError(f"{run}: no edge of ref at the pin within 0.5 ns of its source's edge at {at * 1e9:.3f} ns")
    return float(later.min())


def subckt_lines(text, cell):
    """(ports, device lines) of cell's .subckt in a netlist text (continuations joined, case kept)."""
    text = re.sub(r"\n\+", " ", text)
    body = re.search(rf"^\.subckt {cell} (.*?)$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not body:
        raise RuntimeError(f"{cell} is not in the netlist")
    ports = [w for w in body[1].split() if "=" not in w]
    return ports, [line for line in body[2].splitlines() if line.strip() and line.strip()[0] not in "*."]


def last_stage_subckt():
    """div8's last stage as its own subcircuit div8_last (ck D0 s0 fb fbb vdd vss): flops A and B, the
    inverter into B, the clock buffers and the fb and fbb drivers, with flop 0 (giving s0 from its D,
    port D0: the net that div8's nand drives) and flop 1 (s0's other load); the devices' lines as in the
    netlist, nets kept."""
    _, body = subckt_lines(pathlib.Path(NETLIST).read_text(), "div8")
    stage = [line for line in body if LAST_STAGE.match(line.split()[0].lower())]
    flops = [line for line in body if S0_FLOPS.match(line.split()[0].lower())]
    if len(stage) != 2 * 12 + 2 + 4 + 8 or len(flops) != 2 * 12:
        raise RuntimeError(f"div8's last stage: {len(stage)} devices found by name, 38 expected, and "
                           f"{len(flops)} of flops 0 and 1, 24 expected")
    d0 = [line.split()[1] for line in flops if line.split()[0].lower() == "xm0tn"]   # flop 0's input gate's drain
    if len(d0) != 1 or d0[0].lower() in ("s0", "ck", "fb", "fbb", "vdd", "vss"):
        raise RuntimeError(f"div8: flop 0's D net not found ({d0})")
    return [f".subckt div8_last ck {d0[0]} s0 fb fbb vdd vss", *stage, *flops, ".ends"]


def cell_text(cell):
    """The netlist text that holds cell: $SIGNOFF_NETLIST when signoff put it there, else the schematic
    netlist that signoff/boniq.toml's [[cell]] names for it (built by make netlists)."""
    text = pathlib.Path(NETLIST).read_text()
    if cell in SUBCKTS:
        return text
    import tomllib
    config = tomllib.loads(pathlib.Path("signoff/boniq.toml").read_text())
    paths = [c["schematic"] for c in config.get("cell", []) if c.get("name") == cell]
    if len(paths) != 1:
        raise RuntimeError(f"signoff/boniq.toml names {len(paths)} schematics for {cell}")
    return pathlib.Path(paths[0]).read_text()


def output_stage(text, cell="cml2cmos", port="o"):
    """cell's output stage as its own subcircuit ck_drv (IN o vdd vss): the pair driving port and the
    pair driving its gates, device lines as in the netlist. Anything else than two inverters raises."""
    ports, body = subckt_lines(text, cell)
    if port not in ports or "vdd" not in ports or "vss" not in ports:
        raise RuntimeError(f"{cell}: ports {ports} lack {port}, vdd or vss")

    def driving(node):
        found = [line for line in body if line.split()[1] == node]
        gates = {line.split()[2] for line in found}
        kinds = sorted(line.split()[5] for line in found)
        if kinds != ["sg13_lv_nmos", "sg13_lv_pmos"] or len(gates) != 1:
            raise RuntimeError(f"{cell}: {node} is not driven by one inverter ({found})")
        return found, gates.pop()

    last, mid = driving(port)
    first, inp = driving(mid)
    for line in first + last:
        if not set(line.split()[1:5]) <= {inp, mid, port, "vdd", "vss"}:
            raise RuntimeError(f"{cell}: the output stage's device {line.split()[0]} reaches another net")
    return [f".subckt ck_drv {inp} {port} vdd vss", *first, *last, ".ends"]


def ck_driver():
    """ck_drv's lines: cml2cmos's output stage (design review R25)."""
    return output_stage(cell_text("cml2cmos"))


def clock_lines(ck_delay):
    """The 2 GHz clock at div8's ck pin (node ck): a source of CK_EDGE edges at ck_src (its rising edge's
    50 % point at ck_delay + CK_EDGE / 2 in each period) into cml2cmos's output stage on vdd, and ck2g's
    wire. The pin's edge comes the stage's delay later (land: ck_lag)."""
    return [f"Vck ck_src 0 pulse(0 {{vdd}} {ck_delay:.6e} {CK_EDGE:.3e} {CK_EDGE:.3e} "
            f"{T_CK / 2 - CK_EDGE:.6e} {T_CK:.6e})",
            *ck_driver(), "Xckdrv ck_src ck vdd 0 ck_drv", f"Cw_ck ck 0 {CK_WIRE}"]


def thin_nodes(instances):
    """(path, terminal nodes) of every thin-oxide device under the deck's instances."""
    found = []
    for name, nodes, cell in instances:
        found += [(path, terms[:4]) for kind, path, terms in ngspice.devices(SUBCKTS, name, nodes, cell)
                  if kind in ngspice.THIN]
    return found


def simulate(name, body, instances, stop, saves=()):
    """Run one deck of the bench at the pinned step; the thin-oxide walk covers the instances given (the
    IP's blocks, not the reference driver's kit buffer nor the copy of cml2cmos's output stage). A deck
    with the reference driver includes the kit's buffer (ngspice.kit_cells)."""
    thin = thin_nodes(instances)
    nodes = sorted({n for _, terms in thin for n in terms if n not in ("0", "gnd")} | set(saves))
    kit = ([f".include \"{ngspice.kit_cells(DIR, [ngspice.REF_BUFFER])}\""]
           if any(ngspice.REF_BUFFER in line for line in body) else [])
    deck = [f"* BONIQ sampler bench: {name}", f".include \"{HEADER}\"", f".include \"{NETLIST}\"", *kit, *body,
            ".options method=trap", ".save " + " ".join(f"v({n})" for n in nodes),
            f".tran {TMAX:.3e} {stop:.6e} 0 {TMAX:.3e}",
            ".control", "set num_threads=1", "run", f"write {name}.raw", ".endc", ".end", ""]
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    ngspice.run("\n".join(deck), DIR, name)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    CPU[name] = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    wave = ngspice.read_raw(DIR / f"{name}.raw")
    vmax, where = 0.0, ""
    for path, terms in thin:
        peak = float(ngspice.terminal_stress(wave, terms)[0].max())
        if not np.isfinite(peak):
            raise RuntimeError(f"{name}: a non-finite terminal voltage on {path}")
        if peak > vmax:
            vmax, where = peak, path
        block = path.split(".")[0]
        if peak > BLOCK_STRESS.get(block, (0.0, ""))[0]:
            BLOCK_STRESS[block] = (peak, path)
    STRESS.append((name, vmax, where))
    return wave


def chain_body(ck_delay, ref, en_at):
    return ["Vvdd vdd 0 {vdd}", *ref, *clock_lines(ck_delay),
            f"Ven en 0 pwl(0 0 {en_at:.6e} 0 {en_at + 20e-12:.6e} {{vdd}})",
            "Cw_ref ref 0 10f", "Cw_fb fb 0 10f", "Cw_fbb fbb 0 10f"]


# ref: a pulse at 0.3 ns with en low, one at 2.8-3.3 ns while div8 holds (kickback), then the releasing edge at 4.2 ns
# (the source's edges; at the pin each comes the driver's delay later)
CLEAR_AT = 0.3e-9        # a first ref pulse with en low: flop R takes 0, so run = 0 whatever the flops' start
KICK_AT = 2.8e-9         # ref's pulse while div8 holds (fb and fbb still)
REL_EDGE = 4.2e-9
EN_AT = 3.6e-9
LAND_PULSES = ((CLEAR_AT, CLEAR_AT + 0.5e-9), (KICK_AT, KICK_AT + 0.5e-9))
LAND_TAIL = 1.6e-9       # the land run goes on past the ref edge that fb lands on: fb lands up to about 0.6 ns
                         # after it (ss_hot), and fbb falls a ck period after that when flop B misses its edge


def edge_times(t, v, rising):
    """The mean 10-90 % time of v's full-swing edges, each within 0.5 ns (ngspice.transition_time). A
    missing, truncated (unequal lengths), non-rising time or non-finite input raises."""
    finite("edge_times", t, v)
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if len(t) != len(v) or len(t) < 2 or np.any(np.diff(t) <= 0):
        raise RuntimeError(f"edge_times: {len(t)} times and {len(v)} values, or times that do not rise")
    try:
        return ngspice.transition_time(t, v, VDD, rising, within=0.5e-9)
    except ValueError:
        raise RuntimeError("no full-swing edge") from None


def driver_lag(pin_up, source_at, period, after):
    """The clock driver's delay: each rising edge of the pin (its vdd/2 crossings pin_up) after after,
    less the source's latest rising 50 % point before it (source_at + k * period). Every lag must agree
    within 2 ps and lie inside a period; returns their mean."""
    finite("the clock's edges at the pin", source_at, period, after)
    pin = np.asarray(pin_up, dtype=float)
    finite("the clock's edges at the pin", pin)
    pin = pin[pin > after]
    if len(pin) < 2:
        raise RuntimeError(f"the clock's pin rose {len(pin)} times after {after * 1e9:.3f} ns")
    lags = (pin - source_at) % period
    if np.ptp(lags) > 2e-12:
        raise RuntimeError(f"the clock driver's delay varies from {lags.min() * 1e12:.1f} to "
                           f"{lags.max() * 1e12:.1f} ps")
    return float(np.mean(lags))


def land_figures(w, run, released_at=REL_EDGE, kick_at=KICK_AT):
    """The land run's measurements from its waveforms w (time, v(ref), v(fb), v(fbb), v(s0), v(ck),
    v(xdiv8.run)): fb's landing against the ref edge a reference period after the releasing one (both at
    the pin), the count's start after the release, fbb's crossing of fb against fb's 50 % point, every
    10-90 % edge, the kickback into fb and fbb round ref's pulse at kick_at while div8 holds, ref's and
    the clock's delays from their sources to the pins."""
    names = ("time", "v(ref)", "v(fb)", "v(fbb)", "v(s0)", "v(ck)", "v(xdiv8.run)")
    finite(f"{run}: the land run's waves", *(w[n] for n in names))
    if len({len(w[n]) for n in names}) != 1:
        raise RuntimeError(f"{run}: waves of unequal length")
    t = w["time"]
    ref_up = ngspice.crossings(t, w["v(ref)"], VDD / 2)
    ref_down = ngspice.crossings(t, w["v(ref)"], VDD / 2, rising=False)
    released = pin_edge(ref_up, released_at, run)           # the releasing edge at the pin
    after = pin_edge(ref_up, released_at + T_REF, run)      # the edge fb lands against
    fb_up = ngspice.crossings(t, w["v(fb)"], VDD / 2)
    fb_up = fb_up[fb_up > released + T_REF / 2]
    if not len(fb_up):
        raise RuntimeError(f"{run}: fb did not rise after div8's release")
    landing = fb_up[0] - after
    if abs(landing) > T_REF / 2:
        raise RuntimeError(f"{run}: fb's first rising edge is {landing * 1e12:+.1f} ps from the next ref edge")
    run_up = ngspice.crossings(t, w["v(xdiv8.run)"], VDD / 2)
    run_up = run_up[run_up > released]
    if not len(run_up):
        raise RuntimeError(f"{run}: run did not rise after the releasing ref edge")
    s0_down = ngspice.crossings(t, w["v(s0)"], VDD / 2, rising=False)
    s0_down = s0_down[s0_down > released]
    if not len(s0_down):
        raise RuntimeError(f"{run}: the count did not start after the release")
    # fbb's falling 50 % point against fb's rising one, on the landing edge: the twins' own delay, about
    # a ck period when flop B takes the next ck edge (design failures, the sampler's sources)
    if fb_up[0] + 2 * T_CK > t[-1]:
        raise RuntimeError(f"{run}: the record ends {(t[-1] - fb_up[0]) * 1e12:.0f} ps after fb's landing edge, "
                           f"short of two ck periods")
    fbb_down = ngspice.crossings(t, w["v(fbb)"], VDD / 2, rising=False)
    fbb_down = fbb_down[fbb_down > fb_up[0] - T_CK]
    if not len(fbb_down):
        raise RuntimeError(f"{run}: fbb did not fall after fb's landing edge")
    fbb_edge = fbb_down[0] - fb_up[0]
    # the crossing of fb and fbb against fb's own 50 % point, where both twins took the same ck edge
    skew = None
    if abs(fbb_edge) < T_CK / 2:
        m = (t > fb_up[0] - T_CK) & (t < fb_up[0] + T_CK)
        cross = ngspice.crossings(t[m], w["v(fb)"][m] - w["v(fbb)"][m], 0.0)
        if not len(cross):
            raise RuntimeError(f"{run}: fb and fbb did not cross")
        skew = cross[0] - fb_up[0]
    kick = 0.0
    for edge in (pin_edge(ref_up, kick_at, run), pin_edge(ref_down, kick_at + 0.5e-9, run)):
        m = (t > edge - 0.05e-9) & (t < edge + 0.3e-9)
        kick = max(kick, float(np.max(abs(w["v(fb)"][m] - VDD))), float(np.max(abs(w["v(fbb)"][m]))))
    hold = (t > kick_at - 0.2e-9) & (t < released_at - 0.4e-9)
    if np.any(w["v(fb)"][hold] < VDD / 2) or np.any(w["v(fbb)"][hold] > VDD / 2):
        raise RuntimeError(f"{run}: fb and fbb did not hold (fb high, fbb low) before the release")
    return {"landing": landing, "start": s0_down[0] - released, "skew": skew, "fbb_edge": fbb_edge,
            "fb_rise": edge_times(t, w["v(fb)"], True), "fb_fall": edge_times(t, w["v(fb)"], False),
            "fbb_rise": edge_times(t, w["v(fbb)"], True), "fbb_fall": edge_times(t, w["v(fbb)"], False),
            "ref_rise": edge_times(t, w["v(ref)"], True), "ref_fall": edge_times(t, w["v(ref)"], False),
            "ck_rise": edge_times(t, w["v(ck)"], True), "ck_fall": edge_times(t, w["v(ck)"], False),
            "kick": kick, "delay": released - released_at,
            "ck_lag": driver_lag(ngspice.crossings(t, w["v(ck)"], VDD / 2), CK_EDGE / 2, T_CK, 1e-9)}


def land(transition=ngspice.REF_SLOW):
    """The chain with retime at one end of ref's transition: fb's landing after div8's release and the
    count's start (both against ref's edges at the pin), fb's, fbb's, ref's and ck's own edges at the
    pins, fbb's skew, the kickback, and the drivers' delays (ref's from the source's 50 % point to the
    pin's; ck's through cml2cmos's output stage)."""
    run = f"land_{tag(transition)}"
    body = chain_body(0.0, ref_lines(LAND_PULSES, [REL_EDGE, REL_EDGE + T_REF], transition), EN_AT) + [
        "Vrst rst_n 0 pwl(0 0 0.2n 0 0.22n {vdd})", "Cw_bb bb 0 2f",
        "Xdiv8 ck ref en fb s3 s2 s1 s0 vdd 0 fbb div8",
        "Xbbpd ref fb bb vdd 0 fbb bbpd",
        "Xret ref fb bb rst_n bb1 bb0 clk_log refok vdd 0 retime"]
    instances = [("xdiv8", "ck ref en fb s3 s2 s1 s0 vdd 0 fbb".split(), "div8"),
                 ("xbbpd", "ref fb bb vdd 0 fbb".split(), "bbpd"),
                 ("xret", "ref fb bb rst_n bb1 bb0 clk_log refok vdd 0".split(), "retime")]
    stop = REL_EDGE + T_REF + LAND_TAIL
    w = simulate(run, body, instances, stop, ["ref", "ck", "fb", "fbb", "bb", "s0", "xdiv8.run"])
    return land_figures(w, run)


REL_R = 2.8e-9          # the release runs: en low through a ref pulse at 0.1 ns (the count is held, 1111, four ck
                        # edges later), en up at 2.4 ns, released at 2.8 ns (at the pin)


def count_from_wave(t, v_ref, v_ck, v_s0, ref_at, ck_at, run):
    """A release run's measurement: the releasing ref edge at the pin (the first within 0.5 ns after its
    source's edge at ref_at), the clock's rising edge at the pin nearest ck_at (within a quarter
    period), and s0's first fall after the release. Returns (s0's fall minus that ck edge, the ck edge
    minus the releasing ref edge)."""
    finite(f"{run}: the release run's waves", t, v_ref, v_ck, v_s0)
    if not len(t) == len(v_ref) == len(v_ck) == len(v_s0):
        raise RuntimeError(f"{run}: waves of unequal length")
    edge = pin_edge(ngspice.crossings(t, v_ref, VDD / 2), ref_at, run)
    ck_up = ngspice.crossings(t, v_ck, VDD / 2)
    near = ck_up[abs(ck_up - ck_at) < T_CK / 4]
    if len(near) != 1:
        raise RuntimeError(f"{run}: {len(near)} rising edges of ck at the pin within {T_CK / 4 * 1e12:.0f} ps "
                           f"of {ck_at * 1e9:.4f} ns")
    down = ngspice.crossings(t, v_s0, VDD / 2, rising=False)
    down = down[down > edge]
    if not len(down):
        raise RuntimeError(f"{run}: the count did not start within three ck periods of the release")
    return float(down[0] - near[0]), float(near[0] - edge)


def count_start(phi, k, transition=ngspice.REF_SLOW, delay=0.0, ck_lag=0.0):
    """One release run: the ck rising edge at the pin set at REL_R + phi (the source's edge ck_lag
    earlier: the driver's, from the land run), the source's releasing edge delay before REL_R (delay:
    ref's driver's, from the land run), so that the pin's edge lies near REL_R. Returns s0's first fall
    after the release (the count's first step) minus that ck edge at the pin, a whole number of ck
    periods plus flop 0's clk-to-q, and the ck phase as run: that ck edge minus the pin's releasing edge."""
    run = f"rel_{tag(transition)}_{k}"
    rise_delay = (REL_R + phi - CK_EDGE / 2 - ck_lag) % T_CK    # ck's rising edge at the pin at REL_R + phi
    body = chain_body(rise_delay, ref_lines(((0.1e-9, 0.35e-9),), [REL_R - delay], transition), REL_R - 0.4e-9) + [
        "Xdiv8 ck ref en fb s3 s2 s1 s0 vdd 0 fbb div8"]
    w = simulate(run, body, [("xdiv8", "ck ref en fb s3 s2 s1 s0 vdd 0 fbb".split(), "div8")],
                 REL_R + phi + 3 * T_CK + 0.45e-9, ["ref", "ck", "s0"])
    return count_from_wave(w["time"], w["v(ref)"], w["v(ck)"], w["v(s0)"], REL_R - delay, REL_R + phi, run)


def bisect_release(counter, steps=REL_STEPS):
    """The ck phase phi* at which the count's start jumps by one ck period, bisected in steps calls of
    counter(phi, k) -> (count start after the ck edge, phase as run): the two ends of a ck period, then
    halvings. Returns (phi*, count start, bracket), phi* the mean of the last bracket's phases as run,
    the count start that just above the jump, and bracket what same_bracket needs: the phases set at
    the last bracket's ends and the count starts at the two ends of the ck period."""
    lo, hi = 1e-12, T_CK - 1e-12
    (u_lo, p_lo), (u_hi, p_hi) = counter(lo, 0), counter(hi, 1)
    finite("release", u_lo, p_lo, u_hi, p_hi)
    if abs(u_lo - u_hi - T_CK) > 0.2 * T_CK:
        raise RuntimeError(f"release: the count starts {u_lo * 1e12:.1f} and {u_hi * 1e12:.1f} ps after the "
                           "ck edge at the two ends of a ck period, not one period apart")
    ends = (u_lo, u_hi)
    for k in range(steps - 2):
        mid = (lo + hi) / 2
        u, p = counter(mid, k + 2)
        finite("release", u, p)
        if abs(u - ends[0]) < abs(u - ends[1]):
            lo, p_lo = mid, p
        else:
            hi, p_hi, u_hi = mid, p, u
    return (p_lo + p_hi) / 2, u_hi, {"lo": lo, "hi": hi, "ends": ends}


def same_bracket(counter, bracket):
    """Two calls of counter (as bisect_release's) at the ends of the bracket that a full bisection ended
    in: when the count starts before the jump at its lower end and after it at its upper end, the jump
    lies in the same bracket, and (phi*, count start) are returned from these two; otherwise None."""
    ends = bracket["ends"]
    (u_a, p_a), (u_b, p_b) = (counter(bracket[side], f"check{j}") for j, side in enumerate(("lo", "hi")))
    finite("release", u_a, p_a, u_b, p_b)
    near = [min(abs(u - ends[0]), abs(u - ends[1])) for u in (u_a, u_b)]
    if max(near) > 0.2 * T_CK:
        raise RuntimeError(f"release: the count starts {u_a * 1e12:.1f} and {u_b * 1e12:.1f} ps after the ck edge, "
                           "neither a whole ck period from the bisection's")
    if abs(u_a - ends[0]) < abs(u_a - ends[1]) and abs(u_b - ends[1]) < abs(u_b - ends[0]):
        return (p_a + p_b) / 2, u_b
    return None


def release_boundary(transition=ngspice.REF_SLOW, delay=0.0, ck_lag=0.0):
    """The release runs' bisection (bisect_release) at one end of ref's transition."""
    return bisect_release(lambda phi, k: count_start(phi, k, transition, delay, ck_lag))


def release_same(transition, delay, bracket, ck_lag=0.0):
    """At another end of ref's transition, the two release runs of same_bracket."""
    return same_bracket(lambda phi, k: count_start(phi, k, transition, delay, ck_lag), bracket)


def decision_body(ref):
    """The decision deck: ref at the pin, the clock through cml2cmos's output stage, flop 0's D (its 50 %
    points D0_AT after the source's ck edge, so that s0 moves on the next ck edge, T_REF / 2 high and low
    from 2 ns), div8's last stage with flops 0 and 1, and bbpd."""
    ramp = D0_EDGE
    at = T_REF / 2 - T_CK + D0_AT - ramp / 2
    return ["Vvdd vdd 0 {vdd}", *ref, *clock_lines(0.0),
            f"Vd0 d0 0 pulse(0 {{vdd}} {at:.6e} {ramp:.3e} {ramp:.3e} {T_REF / 2 - ramp:.6e} {T_REF:.6e})",
            "Cw_ref ref 0 10f", "Cw_fb fb 0 10f", "Cw_fbb fbb 0 10f", "Cw_bb bb 0 4f",
            *last_stage_subckt(),
            "Xlast ck d0 s0 fb fbb vdd 0 div8_last",
            "Xbbpd ref fb bb vdd 0 fbb bbpd"]


def decision_instances():
    lines = last_stage_subckt()
    ports = lines[0].lower().split()[2:]
    body = []
    for line in lines[1:-1]:
        words = [w for w in line.lower().split() if "=" not in w]
        body.append((words[0], words[1:-1], words[-1]))
    SUBCKTS["div8_last"] = (ports, body)
    return [("xlast", "ck d0 s0 fb fbb vdd 0".split(), "div8_last"), ("xbbpd", "ref fb bb vdd 0 fbb".split(), "bbpd")]


PROBE_AT = 2.9e-9


def fb_rises_probe(transition=ngspice.REF_SLOW):
    """fb's rising edge from flop 0's s0 (the decision runs' fb, before any test) and the driver's delay
    in the decision deck: from the source's 50 % point to the pin's, on a rising edge."""
    run = f"dec_{tag(transition)}_probe"
    w = simulate(run, decision_body(ref_source([PROBE_AT], transition)), decision_instances(), 3.6e-9,
                 ["ref", "fb", "fbb", "bb", "s0", "ck"])
    up = ngspice.crossings(w["time"], w["v(fb)"], VDD / 2)
    up = up[up > 1e-9]
    if len(up) != 1:
        raise RuntimeError(f"{run}: fb rose {len(up)} times after 1 ns")
    delay = pin_edge(ngspice.crossings(w["time"], w["v(ref)"], VDD / 2), PROBE_AT, run) - PROBE_AT
    return up[0], delay      # the decision runs check every later edge against first + k * 4 ns


def decision_rows(t, v_ref, v_fb, v_bb, v_on, v_op, errors, run):
    """A decision run's measurement: for each ref rising edge at the pin, (e, bb, regeneration): e = fb's
    nearest rising edge minus ref's (ps, at the pins), bb read 1.5 ns after ref, and the time from ref to
    bbpd's on and op lying vdd/2 apart (1.5 ns when still unresolved then). Every edge must lie within
    1 ps of the error placed, and the preconditioning cycles (the first and third) give 1 and 0."""
    finite(f"{run}: the decision run's waves", t, v_ref, v_fb, v_bb, v_on, v_op, errors)
    if not len(t) == len(v_ref) == len(v_fb) == len(v_bb) == len(v_on) == len(v_op):
        raise RuntimeError(f"{run}: waves of unequal length")
    ref_up = ngspice.crossings(t, v_ref, VDD / 2)
    fb_up = ngspice.crossings(t, v_fb, VDD / 2)
    if len(ref_up) != len(errors) or not len(fb_up):
        raise RuntimeError(f"{run}: {len(ref_up)} ref edges found, {len(errors)} placed; {len(fb_up)} of fb")
    rows = []
    for r in ref_up:
        if r + 1.5e-9 > t[-1]:
            raise RuntimeError(f"{run}: the run ends within 1.5 ns of ref's edge at {r * 1e9:.3f} ns")
        near = fb_up[np.argmin(abs(fb_up - r))]
        bb = float(np.interp(r + 1.5e-9, t, v_bb)) > VDD / 2
        m = (t > r) & (t < r + 1.5e-9)
        apart = ngspice.crossings(t[m], abs(v_on[m] - v_op[m]), VDD / 2)
        # a decision still unresolved 1.5 ns after ref counts as 1.5 ns (the aperture's fit sees it as slow)
        rows.append(((near - r) * 1e12, bb, apart[0] - r if len(apart) else 1.5e-9))
    for (e_meas, bb, _), e_set in zip(rows, errors):
        if abs(e_meas - e_set) > 1.0:
            raise RuntimeError(f"{run}: error placed {e_set:+.2f} ps, measured {e_meas:+.2f} ps at the pins")
    if len(rows) != 4 or not rows[0][1] or rows[2][1]:
        raise RuntimeError(f"{run}: the preconditioning cycles did not give 1 and 0 ({rows})")
    return rows


def decide(k, first, errors, transition=ngspice.REF_SLOW, delay=0.0):
    """One decision run: ref's rising edges at the pin at fb's minus the errors (the source's edges delay
    earlier); returns [(measured e, bb, regeneration)], e at the pins (decision_rows)."""
    run = f"dec_{tag(transition)}_{k}"
    rises = [first + j * T_REF - e * 1e-12 - delay for j, e in enumerate(errors)]
    stop = rises[-1] + delay + 1.6e-9
    w = simulate(run, decision_body(ref_source(rises, transition)), decision_instances(), stop,
                 ["ref", "fb", "fbb", "bb", "xbbpd.on", "xbbpd.op"])
    return decision_rows(w["time"], w["v(ref)"], w["v(fb)"], w["v(bb)"], w["v(xbbpd.on)"], w["v(xbbpd.op)"],
                         errors, run)


def aperture(tests, points):
    """Window of e round each branch's decision point in which the regeneration time (ref's 50 % point
    to on and op apart by vdd/2) exceeds its value at the PRE_PS preconditioning errors by 100 ps: each
    branch's test rows fitted as t = a - tau * ln|e - point|, the window twice |e - point| where the fit
    reaches the target; the mean of the branches (ps). tests: (branch, e, regeneration s), branches 0
    and 1 the tests after a 1 and after a 0, 2 and 3 the preconditioning cycles. A missing or
    non-finite input raises RuntimeError; a fit that does not rest on its points (fewer than 3 tests in
    a branch, a slope that does not grow towards the point, a half-window beyond the farthest test or
    under a tenth of the nearest) raises Unreliable."""
    finite("aperture", points, *[x for row in tests for x in row])
    if len(points) != 2:
        raise RuntimeError(f"aperture: {len(points)} decision points, 2 expected")
    far = [d for (br, e, d) in tests if br in (2, 3)]
    if not far:
        raise RuntimeError("aperture: no preconditioning cycle")
    target = float(np.median(far)) + APERTURE_EXTRA
    widths = []
    for branch in (0, 1):
        rows = [(e, d) for (br, e, d) in tests if br == branch]
        if len(rows) < 3:
            raise Unreliable(f"{len(rows)} test errors after a {1 - branch}, too few for the fit")
        dist = np.array([max(abs(e - points[branch]), 1e-3) for e, _ in rows])
        x = np.log(dist)
        y = np.array([d for _, d in rows])
        slope, icpt = np.polyfit(x, y, 1)
        if slope >= 0:
            raise Unreliable(f"after a {1 - branch} the regeneration time does not grow towards the decision point")
        half = float(np.exp((target - icpt) / slope))
        if not dist.min() / APERTURE_NEAR <= half <= dist.max():
            raise Unreliable(f"after a {1 - branch} the fit reaches the target {half:.3g} ps from the point, "
                             f"outside the tests' {dist.min():.3g}-{dist.max():.3g} ps")
        widths.append(2 * half)
    return float(np.mean(widths))


def window_from(got, found):
    """div8's release window (lo, hi) in s from the land run's figures got (landing, start) and the
    release bisection's (phi*, count start) found, as ngspice.release_window forms it."""
    phi, u_after = found[0], found[1]
    return ngspice.release_window(got["landing"], got["start"], phi, u_after, T_CK)


def window(transition=ngspice.REF_SLOW):
    """div8's release window (lo, hi) in s at this corner, ref at transition: the land run and the
    release bisection, formed as one_end forms it (window_from). For the benches that need the window
    of their own corner in their own run (the model's lock runs, the loop's settling runs)."""
    got = land(transition)
    return window_from(got, release_boundary(transition, got["delay"], got["ck_lag"]))


def decision_figures(points):
    """The sampler's figures from the two branches' decision points (ps; after a 1, after a 0): offset
    (their mean), hysteresis (after-0 minus after-1, in magnitude), the farther from zero (with the
    budget's sign dropped)."""
    finite("decision points", points)
    if len(points) != 2:
        raise RuntimeError(f"{len(points)} decision points, 2 expected")
    a1, a0 = float(points[0]), float(points[1])
    return {"decide_after1_ps": a1, "decide_after0_ps": a0, "offset_ps": (a1 + a0) / 2,
            "hysteresis_ps": abs(a0 - a1), "decide_worst_ps": max(abs(a1), abs(a0))}


def one_end(transition, bracket):
    """Every figure at one end of ref's transition, {name: value}, and the release bisection's bracket
    (from this end's own bisection when bracket is None or the jump is not in it)."""
    name = tag(transition)
    got = land(transition)
    f = {"ref_pin_rise_ps": got["ref_rise"] * 1e12, "ref_pin_fall_ps": got["ref_fall"] * 1e12,
         "ck_pin_rise_ps": got["ck_rise"] * 1e12, "ck_pin_fall_ps": got["ck_fall"] * 1e12,
         "fb_rise_ps": got["fb_rise"] * 1e12, "fb_fall_ps": got["fb_fall"] * 1e12,
         "fbb_edge_ps": got["fbb_edge"] * 1e12, "kickback_mv": got["kick"] * 1e3}
    if got["skew"] is None:
        print(f"note {name}: fbb_skew_ps not measured: fbb falls {got['fbb_edge'] * 1e12:+.1f} ps from fb's rise, "
              "so flop B took another ck edge than flop A (fbb_edge_ps)", flush=True)
    else:
        f["fbb_skew_ps"] = got["skew"] * 1e12
    print(f"note {name}: ref's source edges {transition * 1e12:.0f} ps (10-90 %); at the pin ref rises in "
          f"{f['ref_pin_rise_ps']:.1f} ps and falls in {f['ref_pin_fall_ps']:.1f} ps, "
          f"{got['delay'] * 1e12:.1f} ps after the source's 50 % point (land run); "
          f"fbb rises in {got['fbb_rise'] * 1e12:.1f} ps and falls in {got['fbb_fall'] * 1e12:.1f} ps; "
          f"ck at div8's pin rises in {f['ck_pin_rise_ps']:.1f} ps and falls in {f['ck_pin_fall_ps']:.1f} ps, "
          f"{got['ck_lag'] * 1e12:.1f} ps after its source's 50 % point (cml2cmos's output stage)", flush=True)
    found = release_same(transition, got["delay"], bracket, got["ck_lag"]) if bracket else None
    if found:
        print(f"note {name}: the count's start jumps in the same {(bracket['hi'] - bracket['lo']) * 1e12:.1f} ps "
              f"bracket of ck phase as at the {tag(ngspice.REF_SLOW)} end's bisection (two release runs); "
              "the release window is the same to the bisection's step", flush=True)
    else:
        if bracket:
            print(f"note {name}: the count's start does not jump in the {tag(ngspice.REF_SLOW)} end's bracket; "
                  "bisected at this end", flush=True)
        *found, bracket = release_boundary(transition, got["delay"], got["ck_lag"])
    # fb lands where the count starts, plus a fixed time: from the land run at its own phase
    lo, hi = window_from(got, found)
    print(f"note {name}: at the land run's ck phase fb lands {got['landing'] * 1e12:+.1f} ps from ref, its count "
          f"starting {got['start'] * 1e12:.1f} ps after the releasing ref edge; the count's start jumps by one "
          f"ck period at a ck phase of {found[0] * 1e12:.1f} ps after it", flush=True)
    f.update(release_lo_ps=lo * 1e12, release_hi_ps=hi * 1e12, release_ps=max(abs(lo), abs(hi)) * 1e12)
    points, tests = decision_points(transition)
    f.update(decision_figures(points))
    try:
        f["aperture_ps"] = aperture(tests, points)
    except Unreliable as why:
        print(f"note {name}: aperture_ps not measured: {why}", flush=True)
    runs = [s for s in STRESS if s[0].split("_")[1] == name]
    worst = max(runs, key=lambda s: s[1])
    f["thin_ox_vmax_v"] = worst[1]
    print(f"note {name}: the largest thin-oxide stress is on {worst[2]} in run {worst[0]}")
    return f, bracket


DECIMALS = {"fb_rise_ps": 1, "fb_fall_ps": 1, "fbb_skew_ps": 2, "fbb_edge_ps": 1, "kickback_mv": 2, "ref_pin_rise_ps": 1,
            "ref_pin_fall_ps": 1, "ck_pin_rise_ps": 1, "ck_pin_fall_ps": 1, "release_lo_ps": 1,
            "release_hi_ps": 1, "release_ps": 1, "aperture_ps": 3, "thin_ox_vmax_v": 4}


def figure_lines(figures):
    """The printed lines from each end's figures {end: {name: value}}: every figure at each end
    (NAME_END), then the worse of the ends (ngspice.worse_end by WORSE) with a note of its end. A
    figure in NOT_MEASURED_OK that an end lacks is printed as not measured in a note, and has no worse;
    any other missing figure raises KeyError."""
    names = list(figures)
    out = []
    for key in WORSE:
        for name in names:
            if key in figures[name]:
                out.append(f"{key}_{name} = {figures[name][key]:.{DECIMALS.get(key, 2)}f}")
            elif key in NOT_MEASURED_OK:
                out.append(f"note: {key}_{name} not measured")
            else:
                raise KeyError(f"{key} at the {name} end")
    for key, rule in WORSE.items():
        missing = [name for name in names if key not in figures[name]]
        if missing:
            out.append(f"note: {key} not measured (not measured at the {', '.join(missing)} end)")
            continue
        end, value = ngspice.worse_end({name: figures[name][key] for name in names}, rule)
        out += [f"{key} = {value:.{DECIMALS.get(key, 2)}f}", f"note: {key} from the {end} end ({rule})"]
    return out


def main():
    corner = os.environ.get("SIGNOFF_CORNER")
    print(f"note: corner {corner}, seed {os.environ.get('SIGNOFF_SEED')}, max step {TMAX * 1e12:.2f} ps"
          f"{' (half the pinned step: BONIQ_SAMPLER_HALFSTEP)' if HALFSTEP else ''}; ref through "
          f"{ngspice.REF_SOURCE_OHM:.0f} ohm into the kit's {ngspice.REF_BUFFER} and {ngspice.REF_WIRE_OHM:.0f} ohm / "
          f"{ngspice.REF_WIRE_F * 1e15:.0f} fF of wire, source edges of "
          + " and ".join(f"{t * 1e12:.0f}" for t in ngspice.REF_TRANSITIONS) + " ps (10-90 %); "
          f"ck through cml2cmos's output stage from a {CK_EDGE * 1e12:.0f} ps edge, {CK_WIRE} of wire", flush=True)
    # the slower end first: its release bisection gives the bracket that the other end's two runs check
    ends = sorted(ngspice.REF_TRANSITIONS, key=lambda t: t != ngspice.REF_SLOW)
    figures, bracket = {}, None
    for transition in ends:
        figures[tag(transition)], bracket = one_end(transition, bracket)
    names = [tag(t) for t in ngspice.REF_TRANSITIONS]
    for line in figure_lines({name: figures[name] for name in names}):
        print(line)
    for block, (peak, path) in sorted(BLOCK_STRESS.items()):
        print(f"note: thin-oxide stress in {block}: {peak:.4f} V on {path}")
    for name in names:
        group = {kind: sum(cpu for run, cpu in CPU.items() if run.split("_")[:2] == [kind, name])
                 for kind in ("land", "rel", "dec")}
        print(f"note: ngspice CPU at the {name} end {sum(group.values()):.1f} s (land {group['land']:.1f}, "
              f"release {group['rel']:.1f}, decision {group['dec']:.1f})")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"note: ngspice CPU {used.ru_utime + used.ru_stime:.1f} s over {len(STRESS)} runs")


def bisect_decisions(decider, runs=RUNS, bracket=BRACKET_PS, name=""):
    """The decision point after a 1 and after a 0 (ps, fb minus ref), bisected in runs calls of
    decider(k, errors) -> rows (e, bb, regeneration) for the four errors [-PRE_PS, test after a 1,
    +PRE_PS, test after a 0]: bb = 1 (fb early) at a bracket's low end, 0 at its high end, each bracket
    from -bracket to +bracket moved to the measured e. Returns the points (the last brackets' middles)
    and the test rows (branch, e, regeneration) for the aperture; a point at the first bracket's edge
    (no decision found inside it) raises."""
    brackets = [[-bracket, bracket], [-bracket, bracket]]   # after a 1, after a 0: bb = 1 at lo, 0 at hi
    tests = []
    for k in range(runs):
        mids = [(b[0] + b[1]) / 2 for b in brackets]
        rows = decider(k, [-PRE_PS, mids[0], PRE_PS, mids[1]])
        if len(rows) != 4:
            raise RuntimeError(f"decision run {k}: {len(rows)} rows, 4 expected")
        finite(f"decision run {k}", [r[0] for r in rows], [r[2] for r in rows])
        for branch, row in ((0, rows[1]), (1, rows[3])):
            e, bb, regen = row
            tests.append((branch, e, regen))
            if bb:
                brackets[branch][0] = e
            else:
                brackets[branch][1] = e
        tests.append((2, rows[0][0], rows[0][2]))
        tests.append((3, rows[2][0], rows[2][2]))
        print(f"note dec{name}_{k}: after a 1, e {rows[1][0]:+.2f} ps gives {int(rows[1][1])}; "
              f"after a 0, e {rows[3][0]:+.2f} ps gives {int(rows[3][1])}", flush=True)
    points = [(b[0] + b[1]) / 2 for b in brackets]
    if any(abs(p) > bracket - 1 for p in points):
        raise RuntimeError(f"a decision point lies at the edge of the +-{bracket} ps bracket: {points}")
    return points, tests


def decision_points(transition=ngspice.REF_SLOW):
    """The decision point after a 1 and after a 0 (ps, fb minus ref at the pins), bisected in RUNS decision
    runs at one end of ref's transition (the slower by default; bisect_decisions), and the test rows
    (branch, e, regeneration delay) for the aperture. The model bench uses it too."""
    first, delay = fb_rises_probe(transition)
    return bisect_decisions(lambda k, errors: decide(k, first, errors, transition, delay),
                            name=f"_{tag(transition)}")


if __name__ == "__main__":
    ngspice.run_in_background()   # off the loop bench's path in CI (benches/ngspice.py)
    ngspice.bench_main("sampler", main)
