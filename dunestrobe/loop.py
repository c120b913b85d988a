"""Measurements of the loop runs (settling run and transistor run), from their wrdata files.

Each function takes arrays and returns plain figures; a run that can't be measured raises
ValueError (never a partial or stale figure).  The definitions follow the row lock_typical of
the specification's limits: the settling run holds lock within +-4 ps over its last 200
reference cycles with the lock flag up; the transistor run, started in lock, counts 32 DCO
cycles in every one of its first ten reference cycles and corrects a reference step in the
right direction: step_judge reads the correction against the run's own course without the
step (its pre-step line, or a course given), so a run that slews without correcting fails
(design review R14).  model_match (R35): the run's decisions replayed through the model's plant,
the model's parameters as the replay shows them (replay_fit) and its detector's decisions
against the run's (decisions_apart_pct), the largest in replay_error_pct; the rate of return
(recovery_error_pct, the row's figure before R35) and the measure before it (model_error_pct,
from the pre-step lines) printed beside it.
"""
from __future__ import annotations

import numpy as np

from . import measure

TREF = 10e-9          # reference period
HOLD_CYCLES = 200     # the settling run's last cycles, judged for lock
HOLD_PS = 4.0         # +-4 ps about the settled phase
DECISION_AFTER = 1e-9  # the detector's latch output is read this long after a reference edge


def edge_errors(t, ref, div, vdd, t_from=0.0):
    """Reference rising edges after t_from, and the phase error at each (div minus ref, s).

    Each reference edge is paired one to one with the nearest divided-clock rising edge
    (measure.phase_error); a reference edge with no divided edge within half a period, or a
    spare divided edge, raises (the divider stopped, slipped or runs at the wrong ratio).  Only
    a reference edge within half a period of the record's ends whose divided edge is not in
    the record is left out.
    """
    t = np.asarray(t, float)
    tr = measure.crossings(t, ref, vdd / 2, "rise")
    td = measure.crossings(t, div, vdd / 2, "rise")
    tr = tr[tr > t_from]
    if len(td):
        # an edge near either end of the record whose divided edge may lie outside it
        near_end = (tr < t[0] + TREF / 2) | (tr > t[-1] - TREF / 2)
        paired = np.array([np.any(np.abs(td - x) < TREF / 2) for x in tr], bool)
        tr = tr[~near_end | paired]
    if len(tr) < 2 or len(td) < 2:
        raise ValueError("fewer than two reference or divided edges")
    return tr, measure.phase_error(tr, td, period=TREF)


def level_at(t, v, times):
    """The value of v at each of the given times (linear interpolation)."""
    return np.interp(times, t, v)


REF_SPREAD_MAX = 10e-12   # a recorded reference crossing this far from its source edge plus the
                          # run's buffer delay is no interpolation's error (those reach ~2 ps, R28)
                          # but a garbled, missing or spare edge


def exact_ref_edges(t, ref, vdd, src_first, period=TREF, t_from=0.0):
    """The reference's rising edges at the detector and the logic, from the source's definition.

    The settling run's reference is an ideal pulse source through 50 ohm and a kit clock buffer:
    its edges at the buffer's output are the source's 50% points src_first + n period, n = 0,
    1, .., plus the buffer's delay.  The delay is one figure for the run: the median over the
    run's edges after t_from of each recorded crossing of vdd/2 (interpolated between the
    record's points) less its source edge.  Those crossings carry the time step's error, up to
    ~2 ps (design review R28); the edges returned carry none.
    Returns (edges, crossings, delay_s), edge for edge.  Raises ValueError on fewer than two
    edges, a crossing more than REF_SPREAD_MAX from its source edge plus the delay, a source
    edge inside the record with no crossing (missing), two crossings on one source edge
    (spare), a crossing before the source's first edge, or a delay outside 0 .. period/4 (a
    garbled source time)."""
    if not (np.isfinite(src_first) and np.isfinite(period) and period > 0):
        raise ValueError(f"a garbled reference source: first edge {src_first}, period {period}")
    t = np.asarray(t, float)
    tr = measure.crossings(t, ref, vdd / 2, "rise")
    tr = tr[tr > t_from]
    if len(tr) < 2:
        raise ValueError("fewer than two reference edges")
    n = np.round((tr - src_first) / period)
    if n[0] < 0:
        raise ValueError(f"a reference crossing at {tr[0]:.6e} s before the source's first edge")
    if np.any(np.diff(n) != 1):
        i = int(np.argmax(np.diff(n) != 1))
        raise ValueError(f"reference edges missing or spare after {tr[i]:.6e} s")
    dev = tr - (src_first + n * period)
    delay = float(np.median(dev))
    if not 0 < delay < period / 4:
        raise ValueError(f"the reference buffer's delay reads {delay * 1e12:.2f} ps: a garbled "
                         "source time or record")
    off = np.abs(dev - delay)
    if np.any(off > REF_SPREAD_MAX):
        i = int(np.argmax(off))
        raise ValueError(f"the reference crossing at {tr[i]:.6e} s lies {off[i] * 1e12:.2f} ps "
                         "from its source edge plus the run's delay")
    # every source edge whose buffered edge lies wholly inside the record is in it
    first = max(0, int(np.floor((max(t_from, t[0]) - src_first - delay) / period)) + 1)
    last = int(np.floor((t[-1] - REF_SPREAD_MAX - src_first - delay) / period))
    if n[0] > first or n[-1] < last:
        raise ValueError(f"reference edges {first}..{last} lie in the record, crossings "
                         f"{int(n[0])}..{int(n[-1])} were found")
    return src_first + n * period + delay, tr, delay


def model_phase_errors(t, ph, ph0, edges):
    """The behavioural divider's phase error at each of the given reference edge times.

    ph is the behavioural DCO's divided phase in cycles (rising edges at whole cycles of
    ph + ph0), exact at the record's points (benches/behavioural/dco_div32.sp); between points
    it is read linearly.  The error is the time from the reference edge to the nearest whole
    cycle, positive when the divided clock is late.  Raises ValueError on a phase record that
    is non-finite, not as long as t, or runs backwards, and on an edge outside the record."""
    t, ph, edges = (np.asarray(x, float) for x in (t, ph, edges))
    if t.ndim != 1 or ph.shape != t.shape or len(t) < 2:
        raise ValueError("the model's phase needs one value at each of two or more times")
    if not (np.all(np.isfinite(ph)) and np.all(np.isfinite(t))):
        raise ValueError("the model's phase has a non-finite sample")
    if np.any(np.diff(t) <= 0) or np.any(np.diff(ph) < 0):
        raise ValueError("the model's phase record runs backwards (time or phase)")
    if edges.ndim != 1 or len(edges) < 2 or not np.all(np.isfinite(edges)):
        raise ValueError("fewer than two reference edges")
    if np.any(edges < t[0]) or np.any(edges > t[-1]):
        raise ValueError("a reference edge lies outside the phase record")
    phi = np.interp(edges, t, ph) + ph0
    return (np.round(phi) - phi) * TREF


def settle_figures(t, ref, ph, ph0, lock, gear, vdd, src_first, t_from=0.0, early=None):
    """Figures of the settling run.  Returns (dict, edges, errors, errors_interp); raises
    ValueError.

    The phase error is the model's exact phase read at the reference's exact edges
    (exact_ref_edges: the source's edge times plus the buffer's delay measured in the run);
    settle_hold_pp_ps and the hold judgement use it.  errors_interp is the reading at the
    recorded (interpolated) crossings that the bench used before, printed beside it as
    settle_hold_pp_interp_ps for one release, with the crossings' distance from the exact
    edges (settle_ref_interp_off_*).  early: the detector's latch output (early_raw) at t, or
    None; with it, the decisions over the hold give the detector's threshold as the run's loop
    shows it and the decisions no single threshold explains (inloop_threshold)."""
    tr, tr_i, delay = exact_ref_edges(t, ref, vdd, src_first, TREF, t_from)
    # an edge in the record's last nanosecond is left out: its decision is not in the record
    keep = tr + DECISION_AFTER <= t[-1]
    tr, tr_i = tr[keep], tr_i[keep]
    err = model_phase_errors(t, ph, ph0, tr)
    err_i = model_phase_errors(t, ph, ph0, tr_i)
    recs = (("lock", lock), ("gear", gear)) + ((("early", early),) if early is not None else ())
    for name, v in recs:
        if len(v) != len(t) or not np.all(np.isfinite(v)):
            raise ValueError(f"the {name} record is garbled")
    if len(tr) < HOLD_CYCLES + 10:
        raise ValueError(f"only {len(tr)} reference cycles; the hold needs {HOLD_CYCLES}")
    lk = level_at(t, lock, tr) > vdd / 2
    wide = level_at(t, gear, tr) > vdd / 2
    last = slice(len(tr) - HOLD_CYCLES, len(tr))
    e_last = err[last]
    centre = float(np.median(e_last))
    dev = float(np.max(np.abs(e_last - centre)))
    narrow_idx = np.flatnonzero(~wide)
    lock_idx = np.flatnonzero(lk)
    # a return to wide gear after the first shift to narrow is a loss of lock
    relapses = 0
    if len(narrow_idx):
        w = wide[narrow_idx[0]:]
        relapses = int(np.sum(w[1:] & ~w[:-1]))
    fig = {
        "settle_cycles": len(tr),
        "settle_initial_error_ps": float(err[0]) * 1e12,
        "settle_narrow_us": float(tr[narrow_idx[0]]) * 1e6 if len(narrow_idx) else -1.0,
        "settle_lock_us": float(tr[lock_idx[0]]) * 1e6 if len(lock_idx) else -1.0,
        "settle_hold_dev_ps": dev * 1e12,
        "settle_hold_pp_ps": float(np.ptp(e_last)) * 1e12,
        "settle_offset_ps": centre * 1e12,
        "settle_hold_lock": int(np.all(lk[last])),
        "settle_hold_narrow": int(not np.any(wide[last])),
        "settle_relapses": relapses,
        # the reading of the earlier release, at the recorded crossings (one release only)
        "settle_hold_pp_interp_ps": float(np.ptp(err_i[last])) * 1e12,
        "settle_ref_delay_ps": delay * 1e12,
        "settle_ref_interp_off_max_ps": float(np.max(np.abs(tr_i - tr))) * 1e12,
        "settle_ref_interp_off_hold_pp_ps": float(np.ptp((tr_i - tr)[last])) * 1e12,
    }
    if len(lock_idx):
        # the hold's first cycle counted from the lock flag's first edge (the model's hold is
        # taken over the same cycles after its own flag)
        fig["settle_hold_from_lock"] = int(len(tr) - HOLD_CYCLES - lock_idx[0])
    # R16: the wide gear's overshoot, the largest swing past the settled phase on the side
    # opposite the start, as a share of the start's distance from it
    e = err - centre
    if abs(e[0]) > 0:
        cross = np.flatnonzero(np.sign(e) != np.sign(e[0]))
        over = float(np.max(-np.sign(e[0]) * e[cross[0]:])) if len(cross) else 0.0
        fig["settle_overshoot_pct"] = max(0.0, over) / abs(float(e[0])) * 100
    if len(narrow_idx):
        # R3: the gear shift, judged over the 128 cycles after it
        s0 = narrow_idx[0]
        fig["settle_shift_pp_ps"] = float(np.ptp(err[s0:s0 + 128])) * 1e12
    if early is not None:
        # the detector's decisions over the hold: one threshold explains them all in a clean
        # bang-bang; spread: the farthest edge from it whose decision disagrees (0 if none)
        d = decisions_at(t, early, tr[last], vdd, DECISION_AFTER)
        both = int(d.min() != d.max())
        fig["settle_hold_both_decisions"] = both       # 0: no limit cycle, no threshold
        if both:
            th, _ = inloop_threshold(e_last, d, 0, HOLD_CYCLES - 1)
            bad = (e_last < th).astype(int) != d
            fig["settle_inloop_threshold_ps"] = th * 1e12
            fig["settle_threshold_violations"] = int(np.sum(bad))
            fig["settle_decision_spread_ps"] = (float(np.max(np.abs(e_last[bad] - th))) * 1e12
                                                if np.any(bad) else 0.0)
            fig["settle_latch_delay_ps"] = latch_delay(t, early, tr[last], vdd) * 1e12
    fig["settle_held"] = int(fig["settle_hold_lock"] and fig["settle_hold_narrow"]
                             and dev * 1e12 <= HOLD_PS and relapses == 0)
    return fig, tr, err, err_i


# ---- the transistor run's step: judged against its own no-step course -------------------
PRE_FIT = 9            # pre-step edges whose straight line is the no-step course (odd: an
                       # alternating limit cycle then adds no slope)
PRE_SLOPE_MAX = 0.5e-12  # s a cycle: a pre-step course steeper than this is not in lock (R14's
                         # failing run slewed -1.1 ps a cycle)
PRE_PP_MAX = 12e-12    # s: the pre-step limit cycle about its line (wide gear ~+-2 ps a cycle)
MOVED_MIN = 0.25       # the correction over after-edges 5..10, as a share of the step


def step_judge(err, nstep, tstep, expected=None):
    """Judge a reference step's correction against the run's course without the step.

    err: the phase error at each reference edge (div minus ref, s); the reference steps late
    by tstep after edge nstep (edges nstep + 1 .. carry the step).  expected: the course the
    same run takes without the step at every edge (the same run without the step, or the
    model's), or None: then the straight line through the last PRE_FIT pre-step errors,
    extrapolated (the hook for model.loop.step_run).  dev = err - course after the step: a
    late reference step shows as dev[0] ~ -tstep (a swapped sign fails), and a loop that
    corrects brings dev back toward 0, by at least MOVED_MIN of the step on average over
    after-edges 5..10.  A loop that does not correct keeps dev ~ -tstep even while its phase
    slews (R14: the old judge passed that).  Before the step the loop must show a limit cycle:
    a course no steeper than PRE_SLOPE_MAX and errors within PRE_PP_MAX about it.
    Returns a dict of figures (s scaled to ps) and dev; raises ValueError when too short.
    """
    err = np.asarray(err, float)
    if not np.all(np.isfinite(err)):
        raise ValueError("a non-finite phase error")
    if nstep + 1 < PRE_FIT or len(err) < nstep + 12:
        raise ValueError(f"the step run needs {PRE_FIT} edges before the step and 11 after it")
    if tstep == 0:
        raise ValueError("a zero step can't be judged")
    k = np.arange(len(err), dtype=float)
    pre = slice(nstep + 1 - PRE_FIT, nstep + 1)
    slope, icpt = np.polyfit(k[pre], err[pre], 1)
    line = icpt + slope * k
    resid = err[pre] - line[pre]
    if expected is None:
        course, basis = line, "trend"
    else:
        course = np.asarray(expected, float)
        if course.shape != err.shape or not np.all(np.isfinite(course)):
            raise ValueError("the expected course must give a finite error at every edge")
        basis = "expected"
    dev = err[nstep + 1:] - course[nstep + 1:]
    jump = float(dev[0])
    moved = float(np.mean(dev[5:11]) - dev[0])
    seen = bool(np.sign(jump) == -np.sign(tstep) and abs(jump) > abs(tstep) / 2)
    corrected = bool(np.sign(moved) == np.sign(tstep) and abs(moved) >= MOVED_MIN * abs(tstep))
    pre_pp = float(np.ptp(resid))
    pre_ok = bool(abs(slope) <= PRE_SLOPE_MAX and pre_pp <= PRE_PP_MAX)
    half = max(pre_pp / 2, 1e-12)
    back = np.flatnonzero(np.abs(dev) <= half + 1e-13)
    fig = {
        "tran_pre_slope_ps": float(slope) * 1e12,     # ps a cycle
        "tran_pre_pp_ps": pre_pp * 1e12,
        "tran_pre_locked": int(pre_ok),
        "tran_step_seen_ps": jump * 1e12,
        "tran_moved_ps": moved * 1e12,
        "tran_sign_ok": int(seen and corrected and pre_ok),
        "tran_recover_cycles": int(back[0]) if len(back) else -1,
        "tran_judged_vs_expected": int(basis == "expected"),
    }
    return fig, dev


def model_error_pct(dev_run, dev_model, tstep):
    """The present measure of the model's error on the step, printed beside model_match's as
    model_error_line_pct: the rms difference of the two courses' deviations after the step, as a
    percentage of the step.  Both arrays start at the first stepped edge; the shorter length is
    compared (at least eleven edges).  Taken from step_judge's pre-step lines, it moves with the
    limit cycle's phase (design review R29): recovery_error_pct is the row's figure."""
    a, b = np.asarray(dev_run, float), np.asarray(dev_model, float)
    n = min(len(a), len(b))
    if n < 11 or not (np.all(np.isfinite(a[:n])) and np.all(np.isfinite(b[:n]))):
        raise ValueError("the model comparison needs eleven finite edges after the step")
    return float(np.sqrt(np.mean((a[:n] - b[:n]) ** 2)) / abs(tstep) * 100)


# ---- model_match: the rate of return from the step (design review R29) ------------------
SLEW_END = 0.25   # the slew ends at the first edge back within this share of the step of the
                  # level (5 ps of 20: wide gear's limit cycle, a few ps pp, lies inside it)


def recovery_rate(err, nstep, tstep):
    """The rate at which a course returns from a reference step (s a reference cycle, > 0 when
    it returns), and the slew's first and last edges (j = 0 at the first stepped edge).

    A bang-bang loop's recovery: the step puts the divided edge |tstep| off the phase the loop
    holds, far outside its limit cycle; every decision then goes one way, and the phase slews
    back at a rate set by the wide P step, the integral's ramp and the DCO's gain until it is
    back in the limit cycle, whose phase from then on is the limit cycle's, not the step's.
    err: the phase error at each reference edge (s); the reference steps by tstep after edge
    nstep (edges nstep + 1 .. carry it).
    - level: the mean of the last PRE_FIT pre-step errors, flat: a loop in lock holds its
      threshold with no trend (a line through a few periods of a 2-to-4-cycle limit cycle takes
      the pattern's phase for a slope, R29).  The level only places the slew's end, and the
      pattern's phase moves it by a small share of the limit cycle's pp (a median would sit on
      one side of a two-cycle pattern);
    - dev_j = -sign(tstep) (err - level) at stepped edge j: more than half the step at j = 0
      (the step seen, in its direction), and back within SLEW_END of the step at some edge J
      of the record (the first such edge);
    - rate: the least-squares slope of -dev over j = 1 .. J (over j = 0, 1 when J = 1).  Edge 0
      carries the limit cycle's state at the step (the P state of the cycle before it), so the
      slew from edge 1 on is the same whatever the pattern's phase.
    Raises ValueError on a non-finite error, fewer than PRE_FIT edges before the step, a zero
    step, a step not seen, or a course not back within the record."""
    err = np.asarray(err, float)
    if err.ndim != 1 or not np.all(np.isfinite(err)):
        raise ValueError("recovery_rate needs a finite phase error at every edge")
    if tstep == 0 or not np.isfinite(tstep):
        raise ValueError("a zero step has no recovery")
    if nstep + 1 < PRE_FIT or len(err) < nstep + 3:
        raise ValueError(f"recovery_rate needs {PRE_FIT} edges before the step and two after it")
    level = float(np.mean(err[nstep + 1 - PRE_FIT:nstep + 1]))
    dev = -np.sign(tstep) * (err[nstep + 1:] - level)
    if not dev[0] > abs(tstep) / 2:
        raise ValueError(f"the step is not seen: {dev[0] * 1e12:+.2f} ps off the level at the "
                         f"first stepped edge, {abs(tstep) * 1e12:.2f} ps expected")
    back = np.flatnonzero(dev <= SLEW_END * abs(tstep))
    if not len(back):
        raise ValueError("the course is not back within the record")
    last = int(back[0])
    first = 1 if last >= 2 else 0
    j = np.arange(first, last + 1, dtype=float)
    return float(-np.polyfit(j, dev[first:last + 1], 1)[0]), first, last


def recovery_error_pct(err_run, err_model, nstep, tstep):
    """model_match's figure: the model's rate of return from the step against the run's,
    |rate_model - rate_run| / rate_run in percent (recovery_rate of each course, each against
    its own pre-step level).  An offset and the limit cycle's phase at the step or after it
    leave it unchanged (the model's own courses of one case from other starts, the P state at
    the step matched or not, read under 5%); a linear creep of the phase adds its slope to a
    rate.  Raises ValueError where recovery_rate does, or when the run's rate is not
    positive."""
    r_run = recovery_rate(err_run, nstep, tstep)[0]
    r_model = recovery_rate(err_model, nstep, tstep)[0]
    if not r_run > 0:
        raise ValueError(f"the run does not return from the step ({r_run * 1e12:+.3f} ps a cycle)")
    return float(abs(r_model - r_run) / r_run * 100)


def decisions_at(t, early_raw, edges, vdd, after=1e-9):
    """The detector's decision at each reference edge: its latch output early_raw read `after`
    the edge (1 = the divided clock was early).  Raises ValueError if an edge lies outside t."""
    t = np.asarray(t, float)
    edges = np.asarray(edges, float)
    if len(t) < 2 or np.any(edges + after > t[-1]) or np.any(edges < t[0]):
        raise ValueError("a reference edge lies outside the early_raw record")
    return (np.interp(edges + after, t, np.asarray(early_raw, float)) > vdd / 2).astype(int)


def latch_delay(t, early_raw, edges, vdd):
    """The detector's clock-to-output delay as the run shows it: the median, over the edges
    whose decision differs from the previous one, of the time from the edge to early_raw's
    crossing of vdd/2 (within half a period; the latch holds its output between decisions).
    Raises ValueError when no edge changes the decision or a change has no crossing."""
    t = np.asarray(t, float)
    edges = np.asarray(edges, float)
    d = decisions_at(t, early_raw, edges, vdd)
    ch = np.flatnonzero(np.diff(d) != 0) + 1
    if not len(ch):
        raise ValueError("no decision changes: no latch delay")
    x = np.sort(np.concatenate([measure.crossings(t, early_raw, vdd / 2, e)
                                for e in ("rise", "fall")]))
    out = []
    for e in edges[ch]:
        w = x[(x > e) & (x < e + TREF / 2)]
        if not len(w):
            raise ValueError(f"the decision changed at {e:.6e} s with no crossing of early_raw")
        out.append(w[0] - e)
    return float(np.median(out))


def inloop_threshold(err, d, first, last):
    """The detector's threshold as the loop shows it over edges first..last (inclusive): the
    midpoint between the latest error decided early (d = 1) and the earliest decided late.

    Returns (threshold_s, clean): clean = 1 when every edge of the window is explained by one
    threshold (all early errors below all late ones); otherwise the midpoint of the two
    classes' means and clean = 0.  Raises ValueError when one class is missing."""
    e = np.asarray(err, float)[first:last + 1]
    dd = np.asarray(d, int)[first:last + 1]
    if len(e) != len(dd) or not np.all(np.isfinite(e)):
        raise ValueError("errors and decisions do not match")
    lo, hi = e[dd == 1], e[dd == 0]
    if len(lo) == 0 or len(hi) == 0:
        raise ValueError("the window holds only one kind of decision: no limit cycle")
    if lo.max() < hi.min():
        return float((lo.max() + hi.min()) / 2), 1
    return float((lo.mean() + hi.mean()) / 2), 0


def threshold_violations(err, d, threshold):
    """Edges whose decision disagrees with one threshold (early = 1 needs err < threshold)."""
    e = np.asarray(err, float)
    return int(np.sum((e < threshold).astype(int) != np.asarray(d, int)))


def cycle_frequencies(t, vdco, edges, skip=1.5e-9, extend=0.3e-9):
    """The DCO's mean frequency in each reference cycle after the P bank has moved: its rising
    zero crossings from edge n + skip to edge n+1 + extend (the divider's delay carries the
    cycle's frequency past the next edge).  Returns len(edges) - 1 values (Hz); raises
    ValueError when a window holds fewer than 10 DCO cycles."""
    z = measure.crossings(np.asarray(t, float), np.asarray(vdco, float), 0.0, "rise")
    out = []
    for a, b in zip(edges[:-1], edges[1:]):
        w = z[(z >= a + skip) & (z < b + extend)]
        if len(w) < 11:
            raise ValueError(f"only {len(w)} DCO edges in the cycle after {a:.4g} s")
        out.append((len(w) - 1) / (w[-1] - w[0]))
    return np.array(out)


def _cycles(f, d, icode, who):
    """The per-cycle records of a fit (frequency, decision 0/1, I code) as float arrays; raises
    ValueError unless there are six or more cycles, equally long, with both decisions."""
    f, d, ic = (np.asarray(x, float) for x in (f, d, icode))
    if not (len(f) == len(d) == len(ic)) or len(f) < 6:
        raise ValueError(f"{who} needs six cycles with a decision and an I code each")
    if d.min() == d.max() or not np.all(np.isin(d, (0, 1))):
        raise ValueError(f"{who} needs cycles in both P states (d of 0 and 1)")
    return f, d, ic


def wide_step(f, d, icode):
    """The P bank's step as the loop ran it: f = a + b (icode - mean) - step * d over the cycles
    (d = 1: phi, more capacitance, lower f).  Returns (step_hz, i_slope_hz_per_lsb, rms_hz);
    raises ValueError when a state is missing or fewer than 6 cycles."""
    f, d, ic = _cycles(f, d, icode, "wide_step")
    cols = [np.ones(len(f)), d]
    if np.ptp(ic) > 0:
        cols.insert(1, ic - ic.mean())
    A = np.column_stack(cols)
    c, *_ = np.linalg.lstsq(A, f, rcond=None)
    return float(-c[-1]), float(c[1]) if len(cols) == 3 else 0.0, float(np.std(f - A @ c))


def centre_offset(f, d, icode, i_lsb_hz, f_target):
    """The DCO's frequency at the base P code B, less f_target, at the first cycle, and its
    creep: f + i_lsb (icode - icode[0]) = a + drift n - step d fitted over the cycles given
    (n = 0, 1, ..; d = 1: phi, the lower f; B is midway between the wide codes), offset =
    a - step / 2 - f_target.  The I LSB is the fit's, not from these few cycles.  Returns
    (offset_hz, step_hz, drift_hz_per_cycle); raises ValueError with fewer than 6 cycles, a
    state missing or a non-positive I LSB."""
    f, d, ic = _cycles(f, d, icode, "centre_offset")
    if not (np.isfinite(i_lsb_hz) and i_lsb_hz > 0):
        raise ValueError(f"centre_offset: I LSB {i_lsb_hz}")
    y = f + i_lsb_hz * (ic - ic[0])
    A = np.column_stack([np.ones(len(f)), np.arange(len(f), dtype=float), d])
    (a, r, m), *_ = np.linalg.lstsq(A, y, rcond=None)
    return float(a + m / 2 - f_target), float(-m), float(r)


def tran_figures(t, ref, div, vdco, vdd, tref0, nstep, tstep, nafter=13, expected=None):
    """Figures of the transistor run: counts in the first ten cycles, the step's correction.

    nstep: reference edges before the step (at least ten); nafter: edges after it that the
    run must hold (the correction is judged over the fifth to tenth of them, step_judge).
    expected: the no-step course at every edge (see step_judge), or None.
    """
    if nstep < 10 or nafter < 11:
        raise ValueError("the run needs ten cycles before the step and eleven after it")
    tr, err = edge_errors(t, ref, div, vdd, tref0 - TREF / 4)
    if len(tr) < nstep + 1 + nafter:
        raise ValueError(f"only {len(tr)} reference cycles; the step run needs {nstep + 1 + nafter}")
    dco_edges = measure.crossings(t, vdco, 0.0, "rise")
    counts = measure.count_between(dco_edges, tr[:11])
    if len(counts) != 10:
        raise ValueError("could not count the first ten reference cycles")
    fig, dev = step_judge(err, nstep, tstep, None if expected is None else expected[:len(err)])
    fig = {"tran_count_min": int(np.min(counts)), "tran_count_max": int(np.max(counts)),
           "tran_cycles": len(tr), **fig}
    return fig, tr, err


# ---- model_match: the run's decisions replayed through the model's plant (design review R35)
# The rate of return (recovery_error_pct) sees the wide step and the integral's ramp only: the
# P bank's lag x3 or x0 read 0.05 / 1.06 / 1.18% on CI-30's runs.  The replay takes the run's
# own decisions at every edge through the model's plant and logic (model.loop.simulate's
# decisions; bench_loop.model_replay) and compares the phase's step from edge to edge with the
# run's; the difference is resolved onto the plant's parameters that set the loop's course in a
# cycle (replay_fit), each read as the model's error against the value the run shows.
REPLAY_MIN_EDGES = 12
REPLAY_IN_FIGURE = ("p_unit", "p_delay", "i_gain")  # every one moves a row when wrong by 2:
                          # the I gain x2 fails lock at tt and ss, x0.5 takes ss's lock time to
                          # 177 us (model.figures on CI-30's parameters); the run's 25 cycles
                          # read it with a standard error of 14..29% (CI-30), the P unit 2%, the
                          # P bank's delay 6..15%


def replay_fit(err_run, err_replay, sens: dict) -> dict:
    """The model's parameters as the run's own record shows them, from the replay.

    err_run: the run's phase error at each reference edge (s); err_replay: the model's course
    with the run's decisions at every edge, from the run's first error (the same edges); sens:
    {name: the replay's change per relative change of one of the model's parameters (d course /
    (d parameter / parameter), s)}.  The phase's step from each edge to the next, run less replay, is
    fitted by least squares to the sensitivities' steps (no other term: the DCO's offset and
    creep are the run's own, in the replay): run = model x (1 + x).  Returns {name: (error_pct,
    sd_pct)}, error_pct = (model - run) / run in percent (x2 reads +100, x0.5 -50), sd_pct the
    fit's standard error of it, and "_rms_s" / "_fit_rms_s": the steps' difference before and
    after the fit.  Raises ValueError on a garbled record (non-finite, unequal lengths, fewer
    than REPLAY_MIN_EDGES edges), a parameter the record does not see (a zero or dependent
    sensitivity) or a fitted run value of zero or of the other sign."""
    a, b = np.asarray(err_run, float), np.asarray(err_replay, float)
    if a.ndim != 1 or a.shape != b.shape or len(a) < REPLAY_MIN_EDGES:
        raise ValueError(f"the replay needs the run's and the model's error at the same "
                         f"{REPLAY_MIN_EDGES} or more edges")
    if not (np.all(np.isfinite(a)) and np.all(np.isfinite(b))):
        raise ValueError("a non-finite error in the run or the replay")
    if not sens:
        raise ValueError("the replay fit needs at least one parameter")
    names = list(sens)
    cols = []
    for name in names:
        s = np.asarray(sens[name], float)
        if s.shape != a.shape or not np.all(np.isfinite(s)):
            raise ValueError(f"the sensitivity to {name} is garbled")
        cols.append(np.diff(s))
    A = np.column_stack(cols)
    y = np.diff(a) - np.diff(b)
    n, m = A.shape
    if n < m + 3:
        raise ValueError("too few edges for the parameters fitted")
    scale = np.sqrt(np.sum(A ** 2, axis=0))
    if np.any(scale == 0) or np.linalg.matrix_rank(A / scale) < m:
        raise ValueError("the record does not see every parameter (a zero or dependent "
                         "sensitivity)")
    x, *_ = np.linalg.lstsq(A, y, rcond=None)
    res = y - A @ x
    s2 = float(np.sum(res ** 2)) / (n - m)
    cov = s2 * np.linalg.inv(A.T @ A)
    out = {}
    for i, name in enumerate(names):
        if not 1 + x[i] > 0:
            raise ValueError(f"the run shows {name} at {1 + x[i]:+.3f} of the model's")
        # (model - run) / run = 1 / (1 + x) - 1; its standard error by the derivative
        out[name] = (float(1 / (1 + x[i]) - 1) * 100,
                     float(np.sqrt(cov[i, i]) / (1 + x[i]) ** 2) * 100)
    out["_rms_s"] = float(np.sqrt(np.mean(y ** 2)))
    out["_fit_rms_s"] = float(np.sqrt(np.mean(res ** 2)))
    return out


def decisions_apart_pct(err_run, d_run, threshold_s) -> float:
    """The share of the run's edges (percent) at which the model's detector (threshold_s, no
    noise: early = 1 when err < threshold) decides otherwise than the run's did.  Raises
    ValueError on unequal lengths, a non-finite error or threshold, or a decision not 0 or 1."""
    e, d = np.asarray(err_run, float), np.asarray(d_run)
    if e.ndim != 1 or e.shape != d.shape or len(e) < 2:
        raise ValueError("the decisions need one error and one decision at every edge")
    if not (np.all(np.isfinite(e)) and np.isfinite(threshold_s)):
        raise ValueError("a non-finite error or threshold")
    if not np.all(np.isin(d, (0, 1))):
        raise ValueError("a decision that is not 0 or 1")
    return float(np.mean((e < threshold_s).astype(int) != d.astype(int)) * 100)


def replay_error_pct(fit: dict, apart_pct: float, keys=REPLAY_IN_FIGURE) -> float:
    """model_match's figure: the largest of the model's errors the run identifies (replay_fit's
    |error_pct| of each of keys) and the share of edges its detector decides apart
    (decisions_apart_pct).  Raises ValueError when a key is missing or a value non-finite."""
    missing = [k for k in keys if k not in fit]
    if missing:
        raise ValueError(f"the replay fit gave no {', '.join(missing)}")
    vals = [abs(fit[k][0]) for k in keys] + [apart_pct]
    if not all(np.isfinite(v) for v in vals):
        raise ValueError("a non-finite part of the model's error")
    return float(max(vals))
