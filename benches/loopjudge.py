"""The loop bench's measurements of the closed loop, on arrays alone (no simulator, no signoff
environment), so that tests/ can run each on a signal with a known answer (design review R19, R24).

The closed loop on transistors starts in lock (its reference set to where div8's released fb
lands), runs BEFORE reference cycles, takes a +STEP_PS reference phase step (ref later: fb minus ref
jumps by -STEP_PS), and runs AFTER cycles. From its waveforms the bench forms, with these functions:
  pair_errors     fb minus ref at every ref edge, NaN where no fb edge stands within half a period
  decisions       bbpd's retimed decisions (+1: fb early, bb = 1; -1: fb late) at each clk_log edge
  code_moves      how often the tib code rose and fell
  count_errors    fb periods that are not N_DIV DCO cycles
  recovery_slope  the phase error's slope from the step until it is back at its lock point
  verdict         locked (1 or 0) with the reasons it is 0
The model's same step (benches/model_step.py) is judged by recovery_slope too, so both slopes come
from one function.
"""

import numpy as np

LOCK_PS = 10.0      # the lock window: fb within +-10 ps of ref, and of the lock point, once recovered
DRIFT_PS = 5.0      # the fitted drift over the held cycles
HOLD_MIN = 15       # edges the error must hold after it has recovered (of the 40 after the step): two or
                    # more limit cycles of the wide gear's bang-bang (4 to 8 reference cycles each)
STEP_PS = 10.0      # the specification's reference phase step
BEFORE = 10         # reference cycles in lock before the step (the ten-cycle run on transistors)
AFTER = 40          # reference cycles after it (the specification's 40)


class Unjudgeable(ValueError):
    """An input the judge cannot read: missing, too short, NaN where a number is needed, or unordered."""


def _times(name, values):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1:
        raise Unjudgeable(f"{name}: a list of times is wanted, got shape {values.shape}")
    if np.any(~np.isfinite(values)):
        raise Unjudgeable(f"{name}: holds NaN or infinite times")
    if np.any(np.diff(values) <= 0):
        raise Unjudgeable(f"{name}: times are not increasing")
    return values


def pair_errors(ref, fb, period):
    """fb minus ref (s) at each ref edge: the nearest fb edge, NaN where none lies within period / 2.

    A ref edge that has no fb edge beside it is kept as NaN, never dropped, so that an fb that stops
    before the end of the run is seen by the verdict."""
    ref, fb = _times("ref edges", ref), _times("fb edges", fb)
    if not period > 0:
        raise Unjudgeable(f"the reference period {period} is not positive")
    errors = np.full(len(ref), np.nan)
    if len(fb):
        index = np.clip(np.searchsorted(fb, ref), 1, len(fb)) - 1
        for k, edge in enumerate(ref):
            near = min((fb[j] for j in (index[k], min(index[k] + 1, len(fb) - 1))), key=lambda x: abs(x - edge))
            if abs(near - edge) < period / 2:
                errors[k] = near - edge
    return errors


def decisions(t, clk, bb1, bb0, level, before=10e-12):
    """(times, values): the two decisions present at each rising clk_log edge, earlier (bb1) first,
    read `before` ahead of the edge (the logic takes the pair present at its clock edge); +1 for bb
    high (fb early), -1 for bb low. Inputs are the waveforms on the time grid t."""
    t = _times("time", t)
    waves = [np.asarray(w, dtype=float) for w in (clk, bb1, bb0)]
    if any(len(w) != len(t) for w in waves):
        raise Unjudgeable("clk_log, bb1 and bb0 must be on the time grid of t")
    if any(np.any(~np.isfinite(w)) for w in waves):
        raise Unjudgeable("clk_log, bb1 or bb0 holds NaN")
    clk, bb1, bb0 = waves
    above = clk > level
    index = np.nonzero(above[1:] & ~above[:-1])[0]
    edges = t[index] + (level - clk[index]) / (clk[index + 1] - clk[index]) * (t[index + 1] - t[index])
    edges = edges[edges - before > t[0]]
    times, values = [], []
    for edge in edges:
        for wave in (bb1, bb0):
            times.append(edge)
            values.append(1 if np.interp(edge - before, t, wave) > level else -1)
    return np.array(times), np.array(values, dtype=int)


def code_moves(codes):
    """(rises, falls): how many times the integer code sequence rose and fell."""
    codes = np.asarray(codes)
    if codes.ndim != 1 or len(codes) < 2:
        raise Unjudgeable("a code sequence of at least two values is wanted")
    if not np.all(np.isfinite(codes.astype(float))):
        raise Unjudgeable("the code sequence holds NaN")
    step = np.diff(codes.astype(float))
    return int(np.sum(step > 0)), int(np.sum(step < 0))


def count_errors(dco_edges, fb_edges, n_div):
    """fb periods (between consecutive fb rising edges) that hold other than n_div DCO rising edges.
    Fewer than two fb edges cannot be counted and raise."""
    dco, fb = _times("DCO edges", dco_edges), _times("fb edges", fb_edges)
    if len(fb) < 2:
        raise Unjudgeable("fewer than two fb edges: no fb period to count")
    if len(dco) < n_div or dco[0] > fb[0] or dco[-1] < fb[-1]:
        raise Unjudgeable("the DCO edges do not span the fb edges")
    counts = np.diff(np.searchsorted(dco, fb))
    return int(np.sum(counts != n_div))


def lock_point(errors_ps):
    """The level the loop holds at the end of the run: the mean of its last HOLD_MIN errors. (The
    run starts with fb on ref, and the error walks to the sampler's decision point in the cycles
    before the step, so the mean before the step is not where the loop locks.)"""
    errors = np.asarray(errors_ps, dtype=float)
    if errors.ndim != 1 or len(errors) < HOLD_MIN or np.any(~np.isfinite(errors[-HOLD_MIN:])):
        raise Unjudgeable(f"no lock point: {HOLD_MIN} finite errors at the end are wanted")
    return float(np.mean(errors[-HOLD_MIN:]))


def recovered_at(after, point, step_ps):
    """The first edge after the step (0 = the first) at which the error is back at the lock point,
    on the far side of it from where the step put it; None when it never comes back."""
    sign = 1.0 if step_ps > 0 else -1.0           # a later reference (+) puts fb early: the error falls, then rises
    back = np.nonzero(sign * (np.asarray(after, dtype=float) - point) >= 0)[0]
    return int(back[0]) if len(back) else None


def recovery_slope(errors_ps, before, step_ps=STEP_PS):
    """(slope in ps a reference cycle, edges fitted): the least-squares line through fb minus ref
    from the first edge after the step to the first edge at which the error is back at the lock
    point (lock_point: the level it holds at the end of the run), both included. A step the error
    never recovers from is fitted over every edge after it. Fewer than two edges to fit raise."""
    errors = np.asarray(errors_ps, dtype=float)
    if errors.ndim != 1 or before < 1 or len(errors) < before + 2:
        raise Unjudgeable(f"{len(errors)} errors cannot give a slope after {before} before the step")
    if np.any(~np.isfinite(errors)):
        raise Unjudgeable("the phase errors hold NaN: an fb edge is missing")
    after = errors[before:]
    end = recovered_at(after, lock_point(errors), step_ps)
    end = len(after) - 1 if end is None else max(end, 1)
    return float(np.polyfit(np.arange(end + 1), after[:end + 1], 1)[0]), end + 1


def slope_error_pct(model, transistors):
    """|model - transistors| / |transistors| in %: the agreement row's figure. Slopes of opposite
    sign or a zero transistor slope cannot agree and give infinity."""
    if not (np.isfinite(model) and np.isfinite(transistors)):
        raise Unjudgeable("a slope is NaN")
    if transistors == 0 or np.sign(model) != np.sign(transistors):
        return float("inf")
    return float(abs(model - transistors) / abs(transistors) * 100)


def verdict(errors_ps, decision_values, code_rises, code_falls, count_errs, before=BEFORE, after=AFTER,
            step_ps=STEP_PS):
    """(locked, reasons, figures) for the closed loop with its step.

    errors_ps: fb minus ref (ps) at every ref edge from the first in lock to the end of the run (NaN
    where fb had no edge: pair_errors); decision_values: the decisions (+1 fb early, -1 fb late)
    after the step; code_rises, code_falls: tib's moves after the step (code_moves); count_errs: fb
    periods that were not N_DIV DCO cycles (count_errors). locked is 1 only when
      - every ref edge to the end has an fb edge beside it, and there are before + after of them;
      - the `before` edges before the step lie within +-LOCK_PS of ref (the run starts in lock);
      - the lock point is the level the error holds at the end (lock_point);
      - the step is seen (the first error after it at least half the step beyond the lock point, on
        the side the step puts it: below it for a later reference) and corrected with the right
        sign: the decisions from the step to the recovery say 'fb early' more often than not after
        a later reference, 'fb late' after an earlier one;
      - the error comes back to the lock point and from there to the end holds within +-LOCK_PS of
        it and of ref, for at least HOLD_MIN edges, with a fitted drift of at most DRIFT_PS;
      - after the step, decisions of both signs appear and the tib code moves both ways;
      - every fb period is N_DIV DCO cycles.
    reasons lists each condition that failed (empty when locked is 1)."""
    errors = np.asarray(errors_ps, dtype=float)
    moves = np.asarray(decision_values)
    if errors.ndim != 1 or moves.ndim != 1:
        raise Unjudgeable("errors and decisions must be lists")
    if np.any(~np.isin(moves, (-1, 1))):
        raise Unjudgeable("a decision is neither +1 nor -1")
    reasons, figures = [], {}
    missing = np.nonzero(~np.isfinite(errors))[0]
    if len(missing):
        reasons.append(f"{len(missing)} ref edges have no fb edge beside them, the first at edge {missing[0] + 1} "
                       f"of {len(errors)}")
    if len(errors) < before + after:
        reasons.append(f"only {len(errors)} ref edges, {before + after} wanted")
    if reasons:
        return 0, reasons, figures
    errors = errors[:before + after]
    start, post = errors[:before], errors[before:]
    point = lock_point(errors)
    figures["lock_point_ps"] = point
    figures["start_err_max_ps"] = float(np.max(abs(start)))
    if figures["start_err_max_ps"] > LOCK_PS:
        reasons.append(f"the run does not start in lock: {figures['start_err_max_ps']:.2f} ps before the step")
    sign = 1.0 if step_ps > 0 else -1.0      # a later reference (+) puts fb early: the error falls, then rises back
    figures["step_seen_ps"] = float(post[0] - point)
    if -sign * (post[0] - point) < abs(step_ps) / 2:
        reasons.append(f"the step is not seen: the first error after it is {post[0] - point:+.2f} ps from the lock point")
    r = recovered_at(post, point, step_ps)
    figures["recovered_cycle"] = -1 if r is None else r
    if r is None:
        reasons.append("the error never comes back to the lock point after the step")
    else:
        early = moves[:max(r, 2)]                      # one decision a reference cycle
        if not len(early) or sign * np.sum(early) <= 0:
            reasons.append(f"the correction has the wrong sign: decisions {int(np.sum(early == 1))} 'fb early' "
                           f"against {int(np.sum(early == -1))} 'fb late' before the recovery, after a "
                           f"{step_ps:+g} ps step")
        held = post[r:]
        figures["held_cycles"] = len(held)
        figures["held_dev_max_ps"] = float(np.max(abs(held - point)))
        figures["held_err_max_ps"] = float(np.max(abs(held)))
        if len(held) < HOLD_MIN:
            reasons.append(f"the error holds for {len(held)} edges after recovering, {HOLD_MIN} wanted")
        if figures["held_dev_max_ps"] > LOCK_PS or figures["held_err_max_ps"] > LOCK_PS:
            reasons.append(f"after recovering the error leaves +-{LOCK_PS:g} ps: {figures['held_dev_max_ps']:.2f} ps "
                           f"from the lock point, {figures['held_err_max_ps']:.2f} ps from ref")
        drift = abs(np.polyfit(np.arange(len(held)), held, 1)[0]) * (len(held) - 1) if len(held) > 1 else 0.0
        figures["held_drift_ps"] = float(drift)
        if drift > DRIFT_PS:
            reasons.append(f"the held error drifts {drift:.2f} ps")
    if not (np.any(moves == 1) and np.any(moves == -1)):
        reasons.append("after the step the decisions are all of one sign")
    if not (code_rises and code_falls):
        reasons.append(f"after the step tib moved {code_rises} times up and {code_falls} times down: both are wanted")
    if count_errs:
        reasons.append(f"{count_errs} fb periods are not the divider's count")
    return int(not reasons), reasons, figures


N_DIV = 32          # DCO cycles an fb period (the divider's count)


def read_case(path):
    """(errors_ps, decisions after the step, tib rises, tib falls, count errors) from a case file of
    tests/cases (rows: edge, fb_minus_ref_ps (empty: no fb edge), decision, tib, dco_cycles). A
    missing, empty or garbled file raises Unjudgeable."""
    import csv
    import pathlib
    path = pathlib.Path(path)
    if not path.is_file():
        raise Unjudgeable(f"{path}: no such case file")
    rows = [row for row in csv.reader(line for line in path.read_text().splitlines() if not line.startswith("#"))]
    if not rows or rows[0] != ["edge", "fb_minus_ref_ps", "decision", "tib", "dco_cycles"]:
        raise Unjudgeable(f"{path}: the header edge,fb_minus_ref_ps,decision,tib,dco_cycles is missing")
    try:
        body = [(float(e) if e.strip() else np.nan, int(d), int(c), int(n)) for _, e, d, c, n in rows[1:]]
    except ValueError as error:
        raise Unjudgeable(f"{path}: a row cannot be read ({error})") from None
    if len(body) <= BEFORE:
        raise Unjudgeable(f"{path}: {len(body)} rows, the step is never reached")
    errors, moves, codes, cycles = (np.array(column) for column in zip(*body))
    rises, falls = code_moves(codes[BEFORE - 1:])
    return errors, moves[BEFORE:], rises, falls, int(np.sum(cycles != N_DIV))


def main(argv):
    """python3 benches/loopjudge.py CASE.csv ...: the verdict on each case, its reasons and its
    figures; exit 0 when every case could be judged (whatever its verdict), 2 when one could not."""
    status = 0
    for path in argv:
        try:
            errors, moves, rises, falls, count = read_case(path)
            locked, reasons, figures = verdict(errors, moves, rises, falls, count)
        except Unjudgeable as error:
            print(f"{path}: cannot be judged: {error}")
            status = 2
            continue
        print(f"{path}: locked = {locked}")
        for name, value in figures.items():
            print(f"  {name} = {value:.2f}" if isinstance(value, float) else f"  {name} = {value}")
        for reason in reasons:
            print(f"  not locked: {reason}")
    return status


if __name__ == "__main__":
    import sys
    sys.exit(main(sys.argv[1:]))
