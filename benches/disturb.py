"""The tank's reference-rate disturbance from two transistor runs, and its form in the model (design
review R22).

Two runs of the same deck differ only in what is switched after a common start: run A has a tfb
bit toggling and then the reference clocking bbpd and retime, run B has neither. Each tank crossing
of A against the same crossing of B gives how far A's tank lags B's (tank_lag: s, + = A late; the
DCO's time, the model's adv, + = ahead, moves by minus the lag).

- The bit: event_steps fits a line to the lag on each side of the bit's rise and fall, away from
  them by a guard, and takes the jump between the lines at the event. The slope between them is the
  bit's intended step (a frequency); the jump is what the tank moved beyond it.
- The reference: over one clk_log period (two reference periods) of reference activity, the lag's
  drift across the period and its Fourier components at clk_log's rate and its harmonics
  (periodic_part): in the model the DCO's time carries that periodic waveform (fourier_offset).

Units: s unless a name says ps.
"""

import numpy as np


def _finite(name, *arrays):
    for a in arrays:
        a = np.asarray(a, dtype=float)
        if a.size == 0:
            raise ValueError(f"{name}: an input is empty")
        if not np.all(np.isfinite(a)):
            raise ValueError(f"{name}: an input holds NaN or inf")


def tank_lag(crossings_a, crossings_b, start):
    """(times, lag) at each tank crossing after start: crossing k of run A less crossing k of run B
    (+ = A late). Both runs share their start, so their crossings pair by index; the runs must give
    the same number of crossings within one, each pair within a quarter period."""
    a, b = np.asarray(crossings_a, dtype=float), np.asarray(crossings_b, dtype=float)
    _finite("tank_lag", a, b)
    if len(a) < 4 or len(b) < 4:
        raise ValueError(f"tank_lag: {len(a)} and {len(b)} crossings")
    if abs(len(a) - len(b)) > 1:
        raise ValueError(f"tank_lag: {len(a)} and {len(b)} crossings: the runs did not run alike")
    n = min(len(a), len(b))
    a, b = a[:n], b[:n]
    if np.any(np.abs(a - b) > 0.25 * np.median(np.diff(b))):
        raise ValueError("tank_lag: the runs' crossings are more than a quarter period apart: not one cycle each")
    keep = b > start
    if keep.sum() < 4:
        raise ValueError(f"tank_lag: {keep.sum()} crossings after {start:.4g} s")
    return b[keep], a[keep] - b[keep]


def _line(t, y, lo, hi, min_points):
    keep = (t >= lo) & (t <= hi)
    if keep.sum() < min_points:
        raise ValueError(f"event_steps: {keep.sum()} samples in {lo:.6g}-{hi:.6g} s, fewer than {min_points}")
    span = float(np.ptp(t[keep])) or 1.0             # fitted in units of the segment and of y's size
    scale = float(np.max(abs(y[keep]))) or 1.0
    slope, offset = np.polyfit((t[keep] - lo) / span, y[keep] / scale, 1)
    slope, offset = slope * scale / span, offset * scale
    residual = float(np.sqrt(np.mean((y[keep] - offset - slope * (t[keep] - lo)) ** 2)))
    return (lambda x: offset + slope * (x - lo)), slope, residual


def event_steps(t, lag, events, before, after, min_points=4, end=None):
    """(steps, slopes, residuals) at each event time (sorted): the jump of lag (the line fitted after
    the event less the line fitted before, both taken at the event), and the slope and the rms
    residual of the line on each of the len(events) + 1 segments. A segment runs from the last event
    + after to the next event - before (the first from t[0], the last to end or t[-1]); each needs
    min_points samples."""
    t, lag, events = (np.asarray(x, dtype=float) for x in (t, lag, events))
    _finite("event_steps", t, lag, events)
    if len(t) != len(lag):
        raise ValueError(f"event_steps: {len(t)} times and {len(lag)} lags")
    if np.any(np.diff(events) <= 0):
        raise ValueError("event_steps: the events are not in order")
    if events[0] <= t[0] or events[-1] >= t[-1]:
        raise ValueError("event_steps: an event lies outside the samples")
    edges = [t[0]] + list(events) + [min(end, t[-1]) if end is not None else t[-1]]
    lines = []
    for k in range(len(edges) - 1):
        lo = edges[k] + (after if k > 0 else 0.0)
        hi = edges[k + 1] - (before if k < len(edges) - 2 else 0.0)
        lines.append(_line(t, lag, lo, hi, min_points))
    steps = np.array([lines[k + 1][0](e) - lines[k][0](e) for k, e in enumerate(events)])
    return steps, np.array([line[1] for line in lines]), np.array([line[2] for line in lines])


def periodic_part(t, x, t0, period, harmonics, min_points=8):
    """(drift, coefficients) of the samples x(t) over one period from t0: drift = x(t0 + period) -
    x(t0), each taken from a line fitted to the samples within period/50 of it, and for k = 1..harmonics
    (a_k, b_k) with x - x(t0) - drift (t - t0)/period = sum a_k cos(2 pi k (t - t0)/period) +
    b_k sin(...), by least squares over the samples in the period (they need not be uniform)."""
    t, x = np.asarray(t, dtype=float), np.asarray(x, dtype=float)
    _finite("periodic_part", t, x, [t0, period])
    if len(t) != len(x) or period <= 0 or harmonics < 1:
        raise ValueError("periodic_part: bad input")
    near = period / 50
    ends = []
    for at in (t0, t0 + period):
        close = abs(t - at) <= near
        if close.sum() < 3:
            raise ValueError(f"periodic_part: {close.sum()} samples within {near:.3g} s of {at:.6g} s, fewer than 3")
        scale = float(np.max(abs(x[close]))) or 1.0
        slope, offset = np.polyfit((t[close] - at) / near, x[close] / scale, 1)
        ends.append(float(offset * scale))
    drift = ends[1] - ends[0]
    keep = (t >= t0) & (t <= t0 + period)
    if keep.sum() < max(min_points, 2 * harmonics + 2):
        raise ValueError(f"periodic_part: {keep.sum()} samples in the period")
    u = (t[keep] - t0) / period
    y = x[keep] - ends[0] - drift * u
    columns = [np.ones_like(u)]
    for k in range(1, harmonics + 1):
        columns += [np.cos(2 * np.pi * k * u), np.sin(2 * np.pi * k * u)]
    solution, *_ = np.linalg.lstsq(np.array(columns).T, y, rcond=None)
    return drift, [(float(solution[2 * k - 1]), float(solution[2 * k])) for k in range(1, harmonics + 1)]


def fourier_offset(time, t0, period, drift, coefficients):
    """The model DCO's periodic time offset at each time: drift (t - t0)/period + sum of
    a_k cos(2 pi k (t - t0)/period) + b_k sin(...). The same expression stands in model/loop.sp
    (Bdis), written there by the bench (spice_fourier)."""
    time = np.asarray(time, dtype=float)
    _finite("fourier_offset", time, [t0, period, drift], np.ravel(coefficients) if len(coefficients) else [0.0])
    u = (time - t0) / period
    out = drift * u
    for k, (a, b) in enumerate(coefficients, start=1):
        out = out + a * np.cos(2 * np.pi * k * u) + b * np.sin(2 * np.pi * k * u)
    return out


def spice_fourier(t0, period, drift, coefficients):
    """fourier_offset as an ngspice B-source expression of time (the same terms, full precision)."""
    u = f"((time - {t0:.17g}) / {period:.17g})"
    terms = [f"{drift:.17g} * {u}"]
    for k, (a, b) in enumerate(coefficients, start=1):
        terms.append(f"{a:.17g} * cos({2 * np.pi * k:.17g} * {u}) + {b:.17g} * sin({2 * np.pi * k:.17g} * {u})")
    return " + ".join(terms)


def toggles(*codes):
    """The cumulative count of bit toggles of thermometer codes sampled often enough that each
    changes at most once between samples: the sum over the codes of |code[i] - code[i-1]|, 0 at
    the first sample."""
    if not codes:
        raise ValueError("toggles: no code")
    total = None
    for code in codes:
        code = np.asarray(code, dtype=float)
        _finite("toggles", code)
        moved = np.concatenate([[0.0], np.cumsum(np.abs(np.diff(code)))])
        if total is not None and len(moved) != len(total):
            raise ValueError("toggles: codes of different lengths")
        total = moved if total is None else total + moved
    return total


def detrend(t, x, start):
    """x less its least-squares line in t over the samples from start on (the line taken out of every
    sample)."""
    t, x = np.asarray(t, dtype=float), np.asarray(x, dtype=float)
    _finite("detrend", t, x)
    keep = t >= start
    if len(t) != len(x) or keep.sum() < 2:
        raise ValueError("detrend: fewer than 2 samples from start, or t and x differ in length")
    slope, offset = np.polyfit(t[keep] - start, x[keep], 1)
    return x - offset - slope * (t - start)
