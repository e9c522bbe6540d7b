"""Small helpers the command benches share: read signoff's environment, run ngspice, read its binary
raw file, walk a SPICE netlist down to the kit's devices (for the thin-oxide and HBT stress figures),
and end a bench with a non-zero exit when it fails.

Nothing here judges a figure; the benches do.
"""

import itertools
import os
import pathlib
import re
import subprocess
import sys
import threading

import numpy as np

# The kit's device subcircuits: the walk stops at these.
THIN = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_lv_rf_nmos", "sg13_lv_rf_pmos"}
THICK = {"sg13_hv_nmos", "sg13_hv_pmos"}
HBT = {"npn13g2", "npn13g2l", "npn13g2v"}
PASSIVE = {"cap_cmim", "rppd", "rsil", "rhigh", "cap_rfcmim"}


# The reference as the chip gives it to BONIQ's ref pin (design review R20; the datasheet's pins): a
# source whose 10-90 % transition is one end of REF_TRANSITIONS, through REF_SOURCE_OHM (the chip's
# clock net as a Thevenin source) into the kit's REF_BUFFER, the last clock buffer before the pin, on
# a supply of its own at vdd (so the IP's power leaves it out), and that buffer's wire to the pin: 100
# um of Metal2 at its 0.2 um minimum width, about 44 ohm and 20 fF, as a pi. No ideal edge reaches the
# IP: ref at the pin is the kit buffer's own edge into the wire and the IP's load. The loop and retime
# benches run at the slower end, the sampler bench at both.
REF_TRANSITIONS = (50e-12, 150e-12)
REF_SLOW = REF_TRANSITIONS[1]
REF_SOURCE_OHM = 500.0
REF_BUFFER = "sg13g2_buf_4"
REF_WIRE_OHM = 44.0
REF_WIRE_F = 20e-15
STDCELL_SPICE = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def ref_ramp(transition):
    """The 0-100 % ramp of a linear edge whose 10-90 % time is transition."""
    return transition / 0.8


def reference_driver(source, port, supply="vdd_refbuf"):
    """SPICE lines from the bench's edge at node source to the IP's ref pin (node port): REF_SOURCE_OHM,
    the kit's REF_BUFFER on its own supply source V<supply> at {vdd}, and the wire as a pi. The deck
    must include kit_cells(folder, [REF_BUFFER])."""
    return [f"* ref into the IP (design review R20): {REF_SOURCE_OHM:.0f} ohm source, the kit's {REF_BUFFER} "
            f"on its own supply, {REF_WIRE_OHM:.0f} ohm and {REF_WIRE_F * 1e15:.0f} fF of wire",
            f"Rrefsrc {source} refdrv_in {REF_SOURCE_OHM:g}",
            f"Xrefbuf refdrv_out refdrv_in {supply} 0 {REF_BUFFER}",
            f"V{supply} {supply} 0 {{vdd}}",
            f"Cwref1 refdrv_out 0 {REF_WIRE_F / 2:.4g}",
            f"Rwref refdrv_out {port} {REF_WIRE_OHM:g}",
            f"Cwref2 {port} 0 {REF_WIRE_F / 2:.4g}"]


def kit_cells(folder, cells):
    """Writes folder/kit_cells.sp: each of the kit's standard cells named in cells, as the kit's
    standard-cell netlist gives it (signoff puts a kit cell in $SIGNOFF_NETLIST only after a listed
    leaf that uses it). Returns its path; a cell the kit does not have raises RuntimeError."""
    kit = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / STDCELL_SPICE
    text = kit.read_text()
    out = []
    for cell in cells:
        found = re.search(rf"(?ims)^\.subckt\s+{cell}\s.*?^\.ends\b[^\n]*", text)
        if not found:
            raise RuntimeError(f"{kit} has no .subckt {cell}")
        out += [f"* the kit's {cell}, from {kit}", found[0]]
    # written whole under a name of this writer's own and then renamed: benches write it from more than
    # one thread (the loop bench's settling runs beside its closed loop), and an ngspice run that read
    # it half written found no sg13g2_buf_4 (the loop bench at tt, design failures)
    path = pathlib.Path(folder) / "kit_cells.sp"
    part = path.with_name(f".kit_cells.{os.getpid()}.{threading.get_ident()}.sp")
    part.write_text("\n".join(out) + "\n")
    os.replace(part, path)
    return path


def worse_end(values, rule):
    """(end, figure): the worse of one figure over the ends of a sweep (the sampler bench's two ends of
    REF_TRANSITIONS), values being {end: figure}. rule "max": the largest; "min": the smallest;
    "magnitude": the largest in magnitude, with its sign (a two-sided row). No ends, a missing or
    non-finite figure, or another rule raises ValueError."""
    key = {"max": lambda v: v, "min": lambda v: -v, "magnitude": abs}.get(rule)
    if key is None:
        raise ValueError(f"worse_end: no rule {rule!r} (max, min, magnitude)")
    if not values:
        raise ValueError("worse_end: no ends given")
    try:
        got = {end: float(value) for end, value in values.items()}
    except (TypeError, ValueError):
        raise ValueError(f"worse_end: a figure that is not a number: {values}") from None
    if not all(np.isfinite(list(got.values()))):
        raise ValueError(f"worse_end: a figure that is not finite: {values}")
    end = max(got, key=lambda name: key(got[name]))
    return end, got[end]


class SimulationFailed(RuntimeError):
    """ngspice did not finish, or printed an error."""


def signoff_env(bench, *names):
    """The values of signoff's $SIGNOFF_* variables; a bench run outside signoff stops here."""
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        sys.exit(f"{bench}: ${missing[0]} is not set; run this through signoff (signoff sim signoff/boniq.toml {bench})")
    return [os.environ[name] for name in names]


# The loop bench is CI's longest path (its closed loop alone runs most of CI's time; design review
# R15), and signoff starts up to eight benches at once, each with up to two ngspice runs. A bench off
# that path lowers its own priority, and its ngspice runs inherit it, so that on a full machine the
# loop's runs are served first and the others take what is left (CI time, "Scheduling").
BACKGROUND_NICE = 10


def run_in_background():
    """Lower this bench's priority (and its children's) by BACKGROUND_NICE: for benches off the loop's path."""
    os.nice(BACKGROUND_NICE)


def bench_main(bench, main):
    """Run a bench's main(); a failed simulation or a figure that cannot be formed exits with 1."""
    try:
        main()
    except (RuntimeError, SimulationFailed, KeyError, ValueError) as error:
        print(f"{bench}: {error}", file=sys.stderr)
        sys.exit(1)


def run(deck, folder, name, timeout_s=None):
    """Write deck to folder/name.sp, run ngspice in batch mode there, and return the log text.

    The deck's control block writes folder/name.raw itself (`write`): ngspice's own -r flag slows
    a run of this size by about 40 ms a timepoint. A non-zero exit, a time-out, a missing raw file
    or an error line in the log raises SimulationFailed: a run that did not finish is never read.
    """
    folder = pathlib.Path(folder)
    (folder / f"{name}.sp").write_text(deck)
    log = folder / f"{name}.log"
    try:
        (folder / f"{name}.raw").unlink(missing_ok=True)
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                              stdout=open(log, "w"), stderr=subprocess.STDOUT, timeout=timeout_s)
    except subprocess.TimeoutExpired:
        raise SimulationFailed(f"{name}: ngspice timed out after {timeout_s} s") from None
    text = log.read_text(errors="replace")
    bad = [line for line in text.splitlines()
           if re.search(r"^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted|"
                        r"no such vector|Unable to open|mismatched|Icarus shim failed", line)]
    if done.returncode != 0 or bad or not (folder / f"{name}.raw").is_file():
        raise SimulationFailed(f"{name}: ngspice exit {done.returncode}: {' | '.join(bad[:3]) or 'no raw file'} (see {log})")
    return text


def raw_header(data, path, kind):
    """(offset of the values, vector names, points) of an ngspice binary raw file's bytes data, holding
    one analysis of kind "real" or "complex" (8 or 16 bytes a value). A file that is not such a raw
    file (no header, no Binary: line, counts missing or not positive, fewer names than its count,
    another kind) or whose values are not exactly points x variables long (truncated, or a second
    analysis after the first) raises ValueError."""
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise ValueError(f"{path}: not an ngspice binary raw file (no 'Binary:' line)")
    head_end = marker + len(b"Binary:\n")
    head = data[:head_end].decode(errors="replace")
    flags = re.search(r"(?m)^Flags:\s*(\S+)", head)
    count = re.search(r"(?m)^No\. Variables:\s*(\d+)\s*$", head)
    points = re.search(r"(?m)^No\. Points:\s*(\d+)\s*$", head)
    if not flags or not count or not points or "Variables:\n" not in head:
        raise ValueError(f"{path}: a garbled raw header (Flags, No. Variables, No. Points or Variables: missing)")
    if flags[1].lower() != kind:
        raise ValueError(f"{path}: a {flags[1]} analysis, not {kind}")
    count, points = int(count[1]), int(points[1])
    if count < 1 or points < 1:
        raise ValueError(f"{path}: {count} variables and {points} points")
    block = head.split("Variables:\n", 1)[1].split("Binary:", 1)[0]
    rows = [line.split() for line in block.strip().splitlines()]
    if len(rows) < count or any(len(row) < 2 or row[0] != str(k) for k, row in enumerate(rows[:count])):
        raise ValueError(f"{path}: the header lists {len(rows)} variables, not the {count} it counts")
    names = [row[1].lower() for row in rows[:count]]
    width = {"real": 8, "complex": 16}[kind]
    if len(data) - head_end != points * count * width:
        raise ValueError(f"{path}: {len(data) - head_end} bytes of values, not {points} points x {count} "
                         f"variables x {width} (truncated or garbled)")
    return head_end, names, points



def log_number(text, pattern, what, least=-np.inf, first=False):
    """The number that pattern's first group picks out of an ngspice log (multi-line, any case): a meas,
    print or rusage line. It must match once (first: the first of several is taken); no match, more
    than one, a value that is not a number, not finite, or under least raises RuntimeError naming what
    (a failed meas leaves no line, or an old one: kit notes)."""
    found = re.findall(pattern, text, flags=re.M | re.I)
    if not found or (len(found) > 1 and not first):
        raise RuntimeError(f"{what}: the log gives {len(found)} values, not one")
    try:
        value = float(found[0])
    except ValueError:
        raise RuntimeError(f"{what} reads {found[0]!r}") from None
    if not np.isfinite(value) or value < least:
        raise RuntimeError(f"{what} reads {found[0]!r}")
    return value

def read_raw(path):
    """{vector name: numpy array} from an ngspice binary raw file of one real analysis. A truncated or
    garbled file raises ValueError (raw_header)."""
    data = pathlib.Path(path).read_bytes()
    head_end, names, points = raw_header(data, path, "real")
    values = np.frombuffer(data, dtype=np.float64, count=points * len(names), offset=head_end)
    values = values.reshape(points, len(names))
    return {name: values[:, k] for k, name in enumerate(names)}


def subcircuits(text):
    """{name: (ports, [instance lines])} of every .subckt in a netlist text (lower case)."""
    found, current = {}, None
    lines = re.sub(r"\n\+", " ", text.lower()).splitlines()
    for line in lines:
        line = line.split(";")[0].strip()
        if not line or line[0] == "*":
            continue
        words = line.split()
        if words[0] == ".subckt":
            # ngspice keeps a subcircuit's first definition and ignores the later ones ("redefinition
            # of .subckt ..., ignored"), as $SIGNOFF_NETLIST repeats a kit cell after each leaf that uses it
            ports = [word for word in words[2:] if "=" not in word]
            current = (ports, []) if words[1] in found else found.setdefault(words[1], (ports, []))
        elif words[0] == ".ends":
            current = None
        elif current is not None and words[0][0] == "x":
            plain = [word for word in words if "=" not in word]
            current[1].append((plain[0], plain[1:-1], plain[-1]))
    return found


def devices(subckts, name, nodes, cell, prefix=""):
    """Yield (kind, path, nodes) for each kit device under the instance name (nodes) of cell.

    Node names follow ngspice: a subcircuit's inner node n of instance path p is p.n.
    """
    path = prefix + name
    if cell in THIN | THICK | HBT | PASSIVE:
        yield cell, path, nodes
        return
    if cell not in subckts:
        raise KeyError(f"{path}: subcircuit {cell} is not defined")
    ports, body = subckts[cell]
    if len(ports) != len(nodes):
        raise ValueError(f"{path}: {cell} has {len(ports)} ports, the instance gives {len(nodes)}")
    mapping = dict(zip(ports, nodes))
    for inner_name, inner_nodes, inner_cell in body:
        inner = [mapping.get(node, node if node in ("0", "gnd") else f"{path}.{node}") for node in inner_nodes]
        yield from devices(subckts, inner_name, inner, inner_cell, path + ".")


def terminal_stress(wave, terminals):
    """(stress, pair): |v(a) - v(b)| at each timepoint, the largest over every pair of a device's
    terminals (the thin-oxide figures' walk), and the pair (a, b) at its peak; node 0 or gnd is 0 V.
    A device whose terminals are all one node has no stress (zeros, and the pair (a, a)). A terminal
    that was not saved raises KeyError; no terminal, or a voltage that is not finite (NaN, inf) or not
    as long as time, raises ValueError: a stress that cannot be formed is never taken as none."""
    t = np.asarray(wave["time"])
    if not len(terminals):
        raise ValueError("terminal_stress: a device with no terminals")
    volts = {}
    for node in terminals:
        if node in ("0", "gnd"):
            volts[node] = np.zeros_like(t)
            continue
        v = np.asarray(wave[f"v({node})"])
        if len(v) != len(t) or not np.all(np.isfinite(v)):
            raise ValueError(f"terminal_stress: v({node}) is not finite at every one of the {len(t)} timepoints")
        volts[node] = v
    pairs = [(a, b) for a, b in itertools.combinations(terminals, 2) if a != b]
    if not pairs:
        return np.zeros_like(t), (terminals[0], terminals[0])
    diffs = np.array([abs(volts[a] - volts[b]) for a, b in pairs])
    return diffs.max(axis=0), pairs[int(np.unravel_index(np.argmax(diffs), diffs.shape)[0])]


def transition_time(t, v, vdd, rising=True, low=0.1, high=0.9, within=None, after=None):
    """The mean time (s) of v's whole edges from low to high of vdd (a rising edge) or from high to
    low (a falling one): each first crossing paired with the next crossing of the other level, within
    `within` seconds of it when given, and only edges that start after `after` when given (the
    sampler, retime and settling benches' edge figures). No whole edge raises ValueError."""
    start, end = (low, high) if rising else (high, low)
    starts, ends = crossings(t, v, start * vdd, rising), crossings(t, v, end * vdd, rising)
    if after is not None:
        starts = starts[starts > after]
    out = []
    for a in starts:
        later = ends[ends > a]
        if len(later) and (within is None or later[0] - a < within):
            out.append(later[0] - a)
    if not out:
        raise ValueError(f"no whole {'rising' if rising else 'falling'} edge from {start:g} to {end:g} of vdd")
    return float(np.mean(out))


def crossings(t, v, level, rising=True):
    """Times at which v crosses level (rising or falling), linearly interpolated; an empty array when it
    never does. Arrays of unequal length or of fewer than two points, a value or level that is not
    finite, or a time that runs backwards raise ValueError."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.ndim != 1 or v.shape != t.shape or len(t) < 2:
        raise ValueError(f"crossings: {t.shape} times against {v.shape} values")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v)) and np.isfinite(level)):
        raise ValueError("crossings: a time, value or level that is not finite")
    if np.any(np.diff(t) < 0):
        raise ValueError("crossings: time runs backwards")
    above = v > level
    index = np.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    v0, v1 = v[index], v[index + 1]
    return t[index] + (level - v0) / (v1 - v0) * (t[index + 1] - t[index])


def release_window(landing, start, boundary, start_after, period):
    """div8's release window (lo, hi) in seconds of fb's first rising edge minus ref's edge (negative:
    fb early), over every phase of its clock, from the sampler bench's runs: one landing run at a
    clock phase of its own (fb landing at landing, the count starting start after the releasing ref
    edge) and the bisection of the clock phase boundary at which the count's start jumps by one
    period (the count starting start_after after the clock edge just past it). fb lands a fixed time
    after the count starts, so the earliest landing, at the boundary, is landing - start + boundary
    + start_after, and the window is one clock period wide from there. A missing, non-finite or
    non-positive input raises ValueError."""
    values = {"landing": landing, "start": start, "boundary": boundary, "start_after": start_after,
              "period": period}
    for name, value in values.items():
        if value is None or not np.isfinite(value):
            raise ValueError(f"release window: {name} is {value}")
    if period <= 0 or not 0 <= boundary <= period or start <= 0 or start_after <= 0:
        raise ValueError(f"release window: inputs out of range ({values})")
    lo = landing - start + boundary + start_after
    return lo, lo + period


def after_rises(t, gate, level, value, delay, start=-np.inf):
    """value (at times t) delay after each rise of gate past level that comes after start: e.g. fb's
    lead a reference period after each release of div8. A rise with less than delay of the record
    after it is left out. Arrays of unequal length, or no time, raise ValueError."""
    t, gate, value = (np.asarray(x, dtype=float) for x in (t, gate, value))
    if len(t) < 2 or len(gate) != len(t) or len(value) != len(t):
        raise ValueError(f"after_rises: {len(t)} times, {len(gate)} gate and {len(value)} values")
    if not np.all(np.isfinite(value)):
        raise ValueError("after_rises: a value that is not finite")
    rises = crossings(t, gate, level)
    return [float(np.interp(r + delay, t, value)) for r in rises if r > start and r + delay <= t[-1]]
