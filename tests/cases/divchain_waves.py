"""Generator of the divchain tests' inputs (tests/test_divchain.py): the waves an exact divider chain
gives on the divchain bench's chirp, made in memory from the bench's own phase function, with a fault
planted where a case asks for one. Nothing here is simulated.

wave(**fault) returns (t, w): t every 2.5 ps over the bench's 22 ns, w the run's vectors as ngspice
names them: v(dri) (I's steering), v(ip), v(in) (I at the pins, PIN_DELAY after it), div8's state
v(s0)..v(s3), v(fb) and v(fbb). div8 holds 1111 from FILL_AT, and steps one Johnson position every
two input cycles (one ck2g cycle) from the phase FIRST_PHASE on; each edge is a linear ramp of
EDGE. fb follows s1 and fbb its complement, FB_DELAY later. Faults:
  skip=k          div8's step k never happens (the state waits a cycle: a dropped ck2g edge)
  late_fb=(k, d)  fb's k-th rising edge, and fbb's falling edge with it, d late (both twin flops late)
  late_fbb=(k, d) fbb's k-th falling edge d late, fb's edge on time
and first=phase starts the count at another phase than FIRST_PHASE.

ck2g(duty, stop_at, level) returns (t, w) with v(ck2g) alone: a clock of two input cycles a period,
rising at every even input phase and falling duty (a number, or a function of time) of a period later,
each edge a linear ramp of EDGE; from stop_at on it is held at level (0 or 1).
"""

import numpy as np

import divchain

VDD, VCC = 1.2, 2.5
DT = 2.5e-12
EDGE = 20e-12
FILL_AT = 1.0e-9
FIRST_PHASE = divchain.phase(divchain.REL_AT + 1.2e-9)   # the count starts 1.2 ns after the release
FB_DELAY = 30e-12
PIN_DELAY = 11e-12
SWING = 0.3
# Johnson position -> code s3..s0
CODE = {pos: code for code, pos in divchain.JOHNSON.items()}


def ramps(t, start_level, toggles, high):
    """A wave at start_level (0 or 1) that toggles at each time in toggles, each edge a linear ramp of
    EDGE centred on its time, between 0 and high."""
    v = np.full(len(t), float(start_level))
    level = start_level
    for when in sorted(toggles):
        step = 1.0 if level == 0 else -1.0
        v += step * np.clip((t - when) / EDGE + 0.5, 0.0, 1.0)
        level = 1 - level
    return v * high


def step_times(skip=None, first=None):
    """(times of div8's steps, Johnson position after each): from 1111 (position 4), one step every two
    input cycles from the phase first (FIRST_PHASE), up to the end of the run; step skip is left out."""
    stop = divchain.RUN_NS * 1e-9
    last = divchain.phase(stop)
    phases = np.arange(FIRST_PHASE if first is None else first, last, 2.0)
    times = list(divchain.time_at(phases))
    if skip is not None:
        del times[skip]
    positions = [(4 + n + 1) % 8 for n in range(len(times))]
    return np.array(times), positions


def wave(skip=None, late_fb=None, late_fbb=None, first=None):
    stop = divchain.RUN_NS * 1e-9
    t = np.arange(0.0, stop + DT / 2, DT)
    steps, positions = step_times(skip, first)
    w = {"time": t}
    dri = np.tanh(divchain.STEER * np.sin(2 * np.pi * divchain.phase(t))) / np.tanh(divchain.STEER)
    late = np.tanh(divchain.STEER * np.sin(2 * np.pi * divchain.phase(np.maximum(t - PIN_DELAY, 0.0)))) / np.tanh(divchain.STEER)
    w["v(dri)"] = dri
    w["v(ip)"] = VCC - SWING / 2 + SWING / 2 * late
    w["v(in)"] = VCC - SWING / 2 - SWING / 2 * late
    # div8's bits: 0 until FILL_AT, then 1111, then the Johnson steps
    for k in range(4):
        toggles, level = [FILL_AT], 1
        for when, pos in zip(steps, positions):
            bit = CODE[pos] >> k & 1
            if bit != level:
                toggles.append(when)
                level = bit
        w[f"v(s{k})"] = ramps(t, 0, toggles, VDD)
    # fb = s1 and fbb its complement, FB_DELAY later; s1 rises at FILL_AT, so fb's edges after it alternate
    # falling, rising, ...
    fb_toggles, level = [FILL_AT + FB_DELAY], 1
    for when, pos in zip(steps, positions):
        bit = CODE[pos] >> 1 & 1
        if bit != level:
            fb_toggles.append(when + FB_DELAY)
            level = bit
    fbb_toggles = list(fb_toggles)
    rises = fb_toggles[2::2]          # fb's rising edges after the fill (its first edge after FILL_AT falls)
    if late_fb is not None:
        k, d = late_fb
        at = fb_toggles.index(rises[k])
        fb_toggles[at] += d
        fbb_toggles[at] += d
    if late_fbb is not None:
        k, d = late_fbb
        at = fbb_toggles.index(rises[k])
        fbb_toggles[at] += d
    w["v(fb)"] = ramps(t, 0, fb_toggles, VDD)
    w["v(fbb)"] = VDD - ramps(t, 0, fbb_toggles, VDD)
    return t, w


def fb_rises(skip=None):
    """fb's rising edges after the fill, as wave() makes them without a late edge: fb starts high after
    the fill, so every second of its edges, from the second, rises."""
    return fb_edges(skip)[1::2]


def fb_edges(skip=None):
    """Every edge of fb after the fill (rising and falling), as wave() makes them."""
    steps, positions = step_times(skip)
    out, level = [], 1
    for when, pos in zip(steps, positions):
        bit = CODE[pos] >> 1 & 1
        if bit != level:
            out.append(when + FB_DELAY)
            level = bit
    return np.array(out)


def ck2g(duty=0.5, stop_at=None, level=0):
    stop = divchain.RUN_NS * 1e-9
    t = np.arange(0.0, stop + DT / 2, DT)
    rises = divchain.time_at(np.arange(2.0, divchain.phase(stop), 2.0))
    share = duty if callable(duty) else (lambda when: duty)
    toggles = []
    for a, b in zip(rises[:-1], rises[1:]):
        toggles += [a, a + share(a) * (b - a)]
    if stop_at is not None:
        toggles = [x for x in toggles if x < stop_at - EDGE]
        if (len(toggles) % 2 == 1) != bool(level):     # an odd count of toggles leaves it high
            toggles.append(stop_at)
    return t, {"time": t, "v(ck2g)": ramps(t, 0, toggles, VDD)}
