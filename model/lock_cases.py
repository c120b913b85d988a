"""The lock flag against the output's frequency: steps after lock and periodic reference jitter.

`python3 -m model.lock_cases PARAMS.json` prints `name = value` lines.  Every run is a cold
start (model.loop.simulate with the product's Logic) with the stated reference noise
(linear.REF_RMS_S, white, seeded as loop.cold_start seeds it).

Step cases (docs/logic.md, "Latency and what the cases ask").  A first run finds the cycle at
which the lock flag first rises; a second run with the same seed steps the DCO (f_offset_hz)
or the reference (its edges after the step come at the new period) AFTER_LOCK cycles later.
The output's mean frequency over a span of SPAN cycles is n_div x (psi_end - psi_start) / dt
from the model's phase at the reference edges, judged against n_div x the reference after
the step.  A case passes when
  (1) the flag is 0 at every edge from D after the step until the final held rise (the
      start of the flag's last run of 1s, which lasts to the record's end; the record's end
      when the flag ends down), unless no span starting at or after the step is more than
      TOL_PPM off: a rise between D and the final rise is a miss, however short;
  (2) every span starting D or more after the step that is more than TOL_PPM off has the
      flag 0 at all its edges;
  (3) the run ends with the flag up and its last span within TOL_PPM, or in FAIL;
  (4) it gets there within STEP_BUDGET cycles after the step.
A run ends at FAIL, when the flag has been up for RELOCK_HOLD cycles after the step (a flag
that never fell, or one that rose again), or at the budget; never before D + SPAN cycles
after the step.

Periodic cases (design review R21): cold starts with the white reference noise plus a
sinusoid of PJ_AMPS_PP_S peak to peak at PJ_FREQS_HZ (phase 0), to the flag's first rise
(or figures.LOCK_N_MAX cycles), then PJ_AFTER cycles more: the lock time, whether it is
within PJ_LIMIT_US, the longest run of equal decisions and the flag's falls after the rise.
A case that misses (no lock within the limit, or a fall) stays in and is listed.
"""
from __future__ import annotations

import sys

import numpy as np

from . import linear
from . import logic as L
from . import loop
from .params import CornerParams, load

D_CYCLES = 2 * L.WIN_L + 4          # a loss by count: the next whole window, plus the synchroniser
SPAN = 1000                         # cycles of a span's mean frequency
TOL_PPM = 100.0
AFTER_LOCK = 2000                   # cycles from the flag's first rise to the step
STEP_BUDGET = 40000                 # cycles after the step: time-out, search and trim fit twice
RELOCK_HOLD = 3000                  # cycles with the flag up that end a case
LOCK_N_MAX = 40000                  # figures.LOCK_N_MAX (a test holds them equal): 400 us
SEED = 1
DCO_STEPS_HZ = (1e6, -1e6, 10e6, -10e6, 60e6, -60e6, 300e6, -300e6)
REF_STEPS = (0.015, -0.015, 0.02, -0.02, 0.10, -0.10)
PJ_AMPS_PP_S = (2e-12, 5e-12)
PJ_FREQS_HZ = (1e6, 2e6, 3e6, 5e6, 8e6, 10e6)
PJ_AFTER = 4096                     # cycles judged after the flag's first rise (16 windows)
PJ_LIMIT_US = 150.0


def _tag(v: float) -> str:
    """10e6 -> 'p10', -0.015 * 100 -> 'm1p5' (no sign or dot in a figure's name)."""
    s = f"{abs(v):g}".replace(".", "p")
    return ("p" if v >= 0 else "m") + s


def step_name(kind: str, value: float) -> str:
    if kind == "dco":
        return f"dco_{_tag(value / 1e6)}mhz"
    if kind == "ref":
        return f"ref_{_tag(value * 100)}pct"
    raise ValueError(f"step kind {kind!r} is not 'dco' or 'ref'")


def _rec(name, x, n, dtype=float):
    if dtype is not float:
        # the integer cast truncates: a flag of 0.5 would read as 0 and a garbled record pass
        f = np.asarray(x, dtype=float)
        if not np.all(np.isfinite(f)) or np.any(f != np.round(f)):
            raise ValueError(f"{name}: not whole numbers")
    a = np.asarray(x, dtype=dtype)
    if a.ndim != 1 or len(a) != n:
        raise ValueError(f"{name}: {a.shape} is not ({n},)")
    if dtype is float and not np.all(np.isfinite(a)):
        raise ValueError(f"{name}: not finite")
    return a


def span_errors_ppm(t, psi, f_ref_hz: float, span: int = SPAN) -> np.ndarray:
    """err[i] = the mean frequency over cycles i .. i + span - 1 against n_div f_ref, in ppm:
    1e6 ((psi[i + span] - psi[i]) / ((t[i + span] - t[i]) f_ref) - 1); len(t) - span values."""
    t = np.asarray(t, float)
    psi = np.asarray(psi, float)
    if not f_ref_hz > 0 or len(t) <= span:
        raise ValueError("span_errors_ppm: no span fits, or f_ref <= 0")
    dt = t[span:] - t[:-span]
    if not np.all(dt > 0):
        raise ValueError("span_errors_ppm: reference edges not in time order")
    return 1e6 * ((psi[span:] - psi[:-span]) / (dt * f_ref_hz) - 1.0)


def judge_step(t, psi, lock, state, n_step: int, f_ref_hz: float, d: int = D_CYCLES,
               span: int = SPAN, tol_ppm: float = TOL_PPM, budget: int = STEP_BUDGET) -> dict:
    """Criteria (1) to (4) on one record (per reference edge: time s, divided phase, flag, state).

    Returns latency_cyc (step to the flag's first 0; -1: it never fell), relock_us (step to
    the final held rise; -1: the flag ends down; 0: it never fell), worst_ppm (the worst span
    error, signed, over spans from D on with the flag up at any edge; 0 when there is none),
    left (some span from the step on is more than tol off), c1..c4 and ok (0/1).
    Raises ValueError on a garbled or short record, or a flag that was not up at the step.
    """
    n = len(np.asarray(t))
    t = _rec("t", t, n)
    psi = _rec("psi", psi, n)
    lock = _rec("lock", lock, n, np.int64)
    state = _rec("state", state, n, np.int64)
    if not np.all(np.isin(lock, (0, 1))):
        raise ValueError("lock: values other than 0 and 1")
    if not (0 <= n_step and n_step + d + span < n):
        raise ValueError(f"record of {n} cycles: no span starts {d} cycles after the step "
                         f"at {n_step}")
    if lock[n_step] != 1:
        raise ValueError(f"the flag is not up at the step (cycle {n_step})")
    err = span_errors_ppm(t, psi, f_ref_hz, span)          # err[i]: cycles i .. i + span - 1
    up = np.concatenate(([0], np.cumsum(lock)))
    up_in_span = (up[span:span + len(err)] - up[:len(err)]) > 0
    after = err[n_step:]
    left = bool(np.any(np.abs(after) > tol_ppm))
    down = np.flatnonzero(lock[n_step:] == 0)
    fall = n_step + int(down[0]) if len(down) else -1
    # the final held rise: the first edge of the flag's last run of 1s (the record ends with
    # it); with the flag down at the end there is none and (1) runs to the last edge
    relock = -1
    if fall >= 0 and lock[-1] == 1:
        relock = int(np.flatnonzero(lock[fall:] == 0)[-1]) + fall + 1
    stop = relock if relock >= 0 else n
    # read at every edge from D to the final rise, not at D alone: a flag up for one edge
    # after D and down again is a lock claimed before the loop had relocked
    c1 = (not left) or (lock[n_step + d] == 0 and not np.any(lock[n_step + d:stop] == 1))
    judged = np.arange(n_step + d, len(err))
    bad = np.abs(err[judged]) > tol_ppm
    c2 = not bool(np.any(bad & up_in_span[judged]))
    flagged = judged[up_in_span[judged]]
    worst = float(err[flagged][np.argmax(np.abs(err[flagged]))]) if len(flagged) else 0.0
    c3 = bool((lock[-1] == 1 and abs(err[-1]) <= tol_ppm) or state[-1] == L.FAIL)
    c4 = c3 and (n - 1 - n_step) <= budget
    relock_us = 0.0 if fall < 0 else (float(t[relock] - t[n_step]) * 1e6 if relock >= 0 else -1.0)
    return {
        "latency_cyc": fall - n_step if fall >= 0 else -1,
        "relock_us": relock_us,
        "worst_ppm": worst,
        "left": int(left),
        "c1": int(c1), "c2": int(c2), "c3": int(c3), "c4": int(c4),
        "ok": int(c1 and c2 and c3 and c4),
        "fail": int(state[-1] == L.FAIL),
    }


def _white(n: int, seed: int) -> np.ndarray:
    """The cold start's reference noise (loop.cold_start's generator: the same values)."""
    return np.random.default_rng(seed + 1000).standard_normal(n + 2) * linear.REF_RMS_S


def lock_cycle(p: CornerParams, seed: int = SEED, n_max: int = LOCK_N_MAX) -> int:
    """The cycle at which a cold start's flag first rises (white reference noise)."""
    w = _white(n_max, seed)
    r = loop.simulate(p, L.Logic(), n_max, seed=seed, jitter=lambda i: float(w[i]),
                      stop=lambda g, i: bool(g.lock) or g.state == L.FAIL)
    i = r.first(r.lock == 1)
    if i < 0:
        raise RuntimeError(f"{p.corner}: the cold start did not lock within {n_max} cycles "
                           f"(state {L.STATE_NAMES[r.logic.state]}): no step case can run")
    return i


def step_run(p: CornerParams, kind: str, value: float, n_lock: int, seed: int = SEED,
             budget: int = STEP_BUDGET, hold: int = RELOCK_HOLD):
    """The second run: the step AFTER_LOCK cycles after n_lock.  Returns (Run, n_step, f_ref)."""
    n_s = n_lock + AFTER_LOCK
    n_tot = n_s + budget + 1
    w = _white(n_tot, seed)
    tr = p.tref_s
    if kind == "dco":
        fo = lambda i: value if i >= n_s else 0.0          # noqa: E731
        jit = lambda i: float(w[i])                          # noqa: E731
        f_ref = 1.0 / tr
    elif kind == "ref":
        if not value > -1:
            raise ValueError(f"reference step {value}")
        dtr = tr / (1.0 + value) - tr
        fo = 0.0
        jit = lambda i: float(w[i]) + (dtr * (i - n_s) if i > n_s else 0.0)   # noqa: E731
        f_ref = (1.0 + value) / tr
    else:
        raise ValueError(f"step kind {kind!r} is not 'dco' or 'ref'")
    seen = {"since": None}

    def stop(g, i):
        if i < n_s:
            return False
        if g.lock:
            if seen["since"] is None:
                seen["since"] = i
        else:
            seen["since"] = None
        if i < n_s + D_CYCLES + SPAN:
            return False
        return g.state == L.FAIL or (seen["since"] is not None and i - seen["since"] >= hold)

    r = loop.simulate(p, L.Logic(), n_tot, seed=seed, jitter=jit, f_offset_hz=fo, stop=stop)
    if r.first(r.lock == 1) != n_lock:
        raise RuntimeError(f"{p.corner}: the second run's flag rose at {r.first(r.lock == 1)}, "
                           f"the first run's at {n_lock}: the runs differ before the step")
    return r, n_s, f_ref


def step_case(p: CornerParams, kind: str, value: float, n_lock: int, seed: int = SEED) -> dict:
    r, n_s, f_ref = step_run(p, kind, value, n_lock, seed)
    return judge_step(r.t, r.psi, r.lock, r.state, n_s, f_ref)


def step_figures(p, seed: int = SEED) -> dict:
    """lkstep_<case>_{latency_cyc, relock_us, worst_ppm, ok} for every step, and the misses.

    Control (known answer): a step of 0 Hz keeps the flag up (latency -1, relock 0) with
    every span within 1 ppm (lkstep_control_ok = 1).
    """
    p = load(p)
    n_lock = lock_cycle(p, seed)
    out = {"lkstep_lock_us": float(n_lock * p.tref_s * 1e6), "lkstep_d_cyc": D_CYCLES,
           "lkstep_budget_cyc": STEP_BUDGET}
    c = step_case(p, "dco", 0.0, n_lock, seed)
    out["lkstep_control_latency_cyc"] = c["latency_cyc"]
    out["lkstep_control_worst_ppm"] = c["worst_ppm"]
    out["lkstep_control_ok"] = int(c["ok"] and c["latency_cyc"] == -1 and abs(c["worst_ppm"]) < 1.0
                                   and c["worst_ppm"] != 0.0)
    missed = []
    cases = [("dco", v) for v in DCO_STEPS_HZ] + [("ref", v) for v in REF_STEPS]
    for kind, v in cases:
        name = step_name(kind, v)
        j = step_case(p, kind, v, n_lock, seed)
        for key in ("latency_cyc", "relock_us", "worst_ppm", "ok"):
            out[f"lkstep_{name}_{key}"] = j[key]
        out[f"lkstep_{name}_fail"] = j["fail"]
        if not j["ok"]:
            missed.append(name)
    out["lkstep_cases"] = len(cases)
    out["lkstep_misses"] = len(missed)
    out["lkstep_missed"] = " ".join(missed) if missed else "none"
    return out


def pj_name(amp_pp_s: float, f_hz: float) -> str:
    return f"pj_{_tag(amp_pp_s * 1e12)[1:]}ps_{_tag(f_hz / 1e6)[1:]}mhz"


def pj_case(p: CornerParams, amp_pp_s: float, f_hz: float, seed: int = SEED, phase: float = 0.0,
            n_max: int = LOCK_N_MAX, after: int = PJ_AFTER) -> dict:
    """A cold start under white plus sinusoidal reference jitter (amp_pp_s peak to peak).

    Returns lock_us (-1: no lock within n_max cycles), met (lock within PJ_LIMIT_US and no
    fall after it), max_run and falls over the `after` cycles from the flag's first rise.
    """
    if not (amp_pp_s >= 0 and f_hz > 0):
        raise ValueError(f"periodic case {amp_pp_s} s pp at {f_hz} Hz")
    n_tot = n_max + after + 1
    w = _white(n_tot, seed)
    k = np.arange(n_tot + 2)
    jit = w + 0.5 * amp_pp_s * np.sin(2 * np.pi * f_hz * p.tref_s * k + phase)
    seen = {"n": None}

    def stop(g, i):
        if seen["n"] is None:
            if g.state == L.FAIL:
                return True
            if g.lock:
                seen["n"] = i
            return seen["n"] is None and i + 1 >= n_max
        return i >= seen["n"] + after

    r = loop.simulate(p, L.Logic(), n_tot, seed=seed, jitter=lambda i: float(jit[i]), stop=stop)
    return judge_pj(r.t, r.d, r.lock, after)


def judge_pj(t, d, lock, after: int = PJ_AFTER, limit_us: float = PJ_LIMIT_US) -> dict:
    """From a cold start's record: the flag's first rise, then the `after` cycles from it."""
    n = len(np.asarray(t))
    t = _rec("t", t, n)
    d = _rec("d", d, n, np.int64)
    lock = _rec("lock", lock, n, np.int64)
    if n == 0 or not np.all(np.isin(lock, (0, 1))) or not np.all(np.isin(d, (0, 1))):
        raise ValueError("judge_pj: an empty record, or values other than 0 and 1")
    up = np.flatnonzero(lock == 1)
    if not len(up):
        return {"lock_us": -1.0, "met": 0, "max_run": -1, "falls": -1}
    i0 = int(up[0])
    if n - i0 < after:
        raise ValueError(f"judge_pj: {n - i0} cycles after the flag rose, not {after}")
    seg_d, seg_l = d[i0:i0 + after], lock[i0:i0 + after]
    ch = np.flatnonzero(np.diff(seg_d) != 0)
    bounds = np.concatenate(([-1], ch, [len(seg_d) - 1]))
    max_run = int(np.max(np.diff(bounds)))
    falls = int(np.count_nonzero((seg_l[:-1] == 1) & (seg_l[1:] == 0)))
    lock_us = float(t[i0]) * 1e6
    return {"lock_us": lock_us, "met": int(lock_us <= limit_us and falls == 0),
            "max_run": max_run, "falls": falls}


def pj_figures(p, seed: int = SEED) -> dict:
    """pj_<amp>ps_<f>mhz_{lock_us, met, max_run, falls} for every case, and the misses.

    Control (known answer): with no sinusoid the case is the plain cold start, so its lock
    time is lock_cycle's to the cycle (pj_control_ok = 1).
    """
    p = load(p)
    out = {"pj_after_cyc": PJ_AFTER}
    c = pj_case(p, 0.0, 1e6, seed)
    out["pj_control_lock_us"] = c["lock_us"]
    out["pj_control_ok"] = int(c["lock_us"] >= 0 and
                               round(c["lock_us"] / (p.tref_s * 1e6)) == lock_cycle(p, seed))
    missed = []
    for a in PJ_AMPS_PP_S:
        for f in PJ_FREQS_HZ:
            name = pj_name(a, f)
            j = pj_case(p, a, f, seed)
            for key in ("lock_us", "met", "max_run", "falls"):
                out[f"{name}_{key}"] = j[key]
            if not j["met"]:
                missed.append(name)
    out["pj_cases"] = len(PJ_AMPS_PP_S) * len(PJ_FREQS_HZ)
    out["pj_misses"] = len(missed)
    out["pj_missed"] = " ".join(missed) if missed else "none"
    return out


def lock_case_figures(p, seed: int = SEED) -> dict:
    p = load(p)
    out = step_figures(p, seed)
    out.update(pj_figures(p, seed))
    return out


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m model.lock_cases PARAMS.json", file=sys.stderr)
        return 2
    p = load(argv[0])
    print(f"corner = {p.corner}")
    for k, v in lock_case_figures(p).items():
        print(f"{k} = {v:.6g}" if isinstance(v, float) else f"{k} = {v}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
