"""An edge's jitter from device noise: the arithmetic that the model bench's noise runs use.

ngspice's devices are silent in transient and it has no periodic noise analysis, so an edge's
random jitter is estimated quasi-statically: at the instant a node crosses its switching level,
the noise voltage on it (from `.noise` at that instant's bias point) moves the crossing by

    sigma_t = v_n,rms / |dV/dt|

where v_n,rms is the node's noise density integrated over the bandwidth that the node's own noise
has (its own conductance and capacitance roll it off: up to BANDWIDTH_MULTIPLE times the -3 dB point
of the node's impedance, which the same .noise run gives when its input is a current into the node),
and dV/dt the node's slew at the crossing.
An edge that passes through several nodes in turn collects each one's sigma in power; a node that
moves a differential decision by part of its own shift (one half of a comparator's input pair)
enters with that part as its weight. Jitter that is white from edge to edge, sampled at an edge
rate f_e, spreads its power evenly over 0..f_e/2, so a band f_lo..f_hi holds the part
2 (f_hi - f_lo) / f_e of it.

Every function raises on an input it cannot use (missing, NaN, empty, unsorted, or a node whose
impedance does not roll off inside the sweep): a figure it cannot form is never returned as zero.
"""

import math

import numpy as np

BANDWIDTH_MULTIPLE = 10   # a node's noise is integrated up to this many times its own -3 dB bandwidth


def _finite(name, value):
    if value is None:
        raise ValueError(f"{name} is missing")
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{name} is not a number ({value})")
    return value


def _sweep(f, *vectors):
    f = np.asarray(f, dtype=float)
    vectors = [np.asarray(v, dtype=float) for v in vectors]
    if f.ndim != 1 or len(f) < 3 or any(v.shape != f.shape for v in vectors):
        raise ValueError(f"a noise sweep needs matching frequency and density vectors of 3 points or more "
                         f"(got {f.shape} and {[v.shape for v in vectors]})")
    if not (np.all(np.isfinite(f)) and all(np.all(np.isfinite(v)) for v in vectors)):
        raise ValueError("the noise sweep holds a NaN or an infinity")
    if f[0] <= 0 or np.any(np.diff(f) <= 0):
        raise ValueError("the noise sweep's frequencies are not positive and increasing")
    if any(np.any(v < 0) for v in vectors):
        raise ValueError("a noise density is negative")
    return f, vectors


def node_bandwidth(f, z):
    """The node's own bandwidth (Hz): where its impedance magnitude z (ohm, over the sweep f) first falls
    to 1/sqrt(2) of its value at the sweep's start, interpolated in log f and log z."""
    f, (z,) = _sweep(f, z)
    if z[0] <= 0:
        raise ValueError("the node's impedance at the sweep's start is not positive")
    below = np.nonzero(z < z[0] / math.sqrt(2))[0]
    if not len(below):
        raise ValueError(f"the node's impedance does not fall by 3 dB inside the sweep (to {f[-1]:.3g} Hz)")
    k = int(below[0])
    lz = np.log([z[k - 1], z[k]])
    x = (math.log(z[0] / math.sqrt(2)) - lz[0]) / (lz[1] - lz[0])
    return float(math.exp(math.log(f[k - 1]) + x * (math.log(f[k]) - math.log(f[k - 1]))))


def noise_rms(f, density, f_top):
    """The rms noise (V) of a single-sided noise density (V/rtHz, as ngspice's onoise_spectrum) from the
    sweep's start to f_top: the integral of density^2 df, by the trapezoid rule in ln f (exact for a
    power law between points), the last interval cut at f_top (log-log interpolation)."""
    f, (density,) = _sweep(f, density)
    f_top = float(f_top)
    if not (math.isfinite(f_top) and f[0] < f_top <= f[-1]):
        raise ValueError(f"the band's top {f_top:.4g} Hz lies outside the sweep {f[0]:.4g}-{f[-1]:.4g} Hz")
    keep = f < f_top
    fk, dk = f[keep], density[keep]
    k = int(np.count_nonzero(keep))
    if f[k - 1] < f_top:
        if density[k - 1] > 0 and density[k] > 0:
            x = (math.log(f_top) - math.log(f[k - 1])) / (math.log(f[k]) - math.log(f[k - 1]))
            d_top = math.exp(math.log(density[k - 1]) + x * (math.log(density[k]) - math.log(density[k - 1])))
        else:
            d_top = float(np.interp(f_top, f, density))
        fk, dk = np.append(fk, f_top), np.append(dk, d_top)
    power = dk ** 2 * fk                            # d(power) / d(ln f)
    total = float(np.sum(np.diff(np.log(fk)) * (power[1:] + power[:-1]) / 2))
    if not total > 0:
        raise ValueError("the noise sweep holds no power below the band's top")
    return math.sqrt(total)


def node_noise(f, onoise, inoise, multiple=BANDWIDTH_MULTIPLE):
    """(v_n rms, the node's own bandwidth) from a .noise run whose input source is a current into the
    node: its impedance is onoise / inoise (V/rtHz over A/rtHz), its bandwidth the impedance's -3 dB
    point (node_bandwidth), and its noise the output density integrated up to multiple times that
    bandwidth (a single pole gives 2/pi atan(multiple) of its power there, 94 % at 10). Above it the
    kit's devices give a noise current that rises with frequency, outside the node's own response."""
    f, (onoise, inoise) = _sweep(f, onoise, inoise)
    if np.any(inoise <= 0):
        raise ValueError("an input-referred noise of zero: the node's impedance cannot be formed")
    f_node = node_bandwidth(f, onoise / inoise)
    return noise_rms(f, onoise, multiple * f_node), f_node


def edge_sigma(vn_rms, slew):
    """sigma_t (s) of a crossing: the noise voltage vn_rms (V) over the slew (V/s, either sign:
    a falling edge is as late for a positive noise as a rising one is early)."""
    vn_rms = _finite("the noise voltage", vn_rms)
    slew = _finite("the slew", slew)
    if vn_rms < 0:
        raise ValueError(f"a negative rms noise voltage ({vn_rms})")
    if slew == 0:
        raise ValueError("a slew of zero: the node does not cross")
    return vn_rms / abs(slew)


def path_sigma(items):
    """The rms timing error of an edge from its nodes' (sigma, weight) pairs: independent sources in
    power, each sigma scaled by its weight (the part of its shift that reaches the edge)."""
    items = list(items)
    if not items:
        raise ValueError("an edge with no node")
    total = 0.0
    for sigma, weight in items:
        sigma, weight = _finite("a node's sigma", sigma), _finite("a node's weight", weight)
        if sigma < 0 or weight < 0:
            raise ValueError(f"a negative sigma or weight ({sigma}, {weight})")
        total += (weight * sigma) ** 2
    return math.sqrt(total)


def in_band(sigma_edge, edge_rate, f_lo, f_hi):
    """The part of a white edge-to-edge jitter sigma_edge (rms, any unit) that falls in f_lo..f_hi,
    for edges at edge_rate (Hz): sigma_edge sqrt(2 (f_hi - f_lo) / edge_rate)."""
    sigma_edge = _finite("the edge's sigma", sigma_edge)
    edge_rate, f_lo, f_hi = (_finite(name, value) for name, value in
                             (("the edge rate", edge_rate), ("f_lo", f_lo), ("f_hi", f_hi)))
    if sigma_edge < 0:
        raise ValueError(f"a negative sigma ({sigma_edge})")
    if not 0 <= f_lo < f_hi <= edge_rate / 2:
        raise ValueError(f"the band {f_lo:.4g}-{f_hi:.4g} Hz does not lie inside 0..{edge_rate / 2:.4g} Hz")
    return sigma_edge * math.sqrt(2 * (f_hi - f_lo) / edge_rate)


def crossing(t, v, level, after, before=None, last=False):
    """(time, slew) of a crossing of v through level, either direction, in (after, before): the first
    one, or the last one if last. The time is interpolated between the two samples that bracket it and
    the slew (V/s, signed) is their difference quotient. No crossing there raises."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or len(t) < 2:
        raise ValueError("a crossing needs matching time and voltage vectors")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("the waveform holds a NaN")
    level = _finite("the level", level)
    above = v > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    times = t[index] + (level - v[index]) / (v[index + 1] - v[index]) * (t[index + 1] - t[index])
    keep = (times > after) & (times < (before if before is not None else np.inf))
    if not np.any(keep):
        raise ValueError(f"no crossing of {level:.4g} V between {after * 1e9:.4f} and "
                         f"{(before if before is not None else t[-1]) * 1e9:.4f} ns")
    k = np.nonzero(keep)[0][-1 if last else 0]
    i = index[k]
    return float(times[k]), float((v[i + 1] - v[i]) / (t[i + 1] - t[i]))
