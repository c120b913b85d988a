"""Measurements of the loop runs (settling run and transistor run), from their wrdata files.

Each function takes arrays and returns plain figures; a run that can't be measured raises
ValueError (never a partial or stale figure).  The definitions follow the row lock_typical of
the specification's limits: the settling run holds lock within +-4 ps over its last 200
reference cycles with the lock flag up; the transistor run, started in lock, counts 32 DCO
cycles in every one of its first ten reference cycles and corrects a reference step in the
right direction.
"""
from __future__ import annotations

import numpy as np

from . import measure

TREF = 10e-9          # reference period
HOLD_CYCLES = 200     # the settling run's last cycles, judged for lock
HOLD_PS = 4.0         # +-4 ps about the settled phase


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


def model_phase_errors(t, ref, ph, ph0, vdd, t_from=0.0):
    """Reference rising edges after t_from, and the behavioural divider's phase error at each.

    ph is the behavioural DCO's divided phase in cycles (rising edges at whole cycles of
    ph + ph0).  The error is the time from the reference edge to the nearest whole cycle,
    positive when the divided clock is late; it is exact in the model, where an error read
    from interpolated edges would carry the time step's error.
    """
    if not np.all(np.isfinite(ph)):
        raise ValueError("the model's phase has a non-finite sample")
    tr = measure.crossings(t, ref, vdd / 2, "rise")
    tr = tr[tr > t_from]
    if len(tr) < 2:
        raise ValueError("fewer than two reference edges")
    phi = np.interp(tr, t, ph) + ph0
    return tr, (np.round(phi) - phi) * TREF


def settle_figures(t, ref, ph, ph0, lock, gear, vdd, t_from=0.0):
    """Figures of the settling run.  Returns (dict, edges, errors); raises ValueError."""
    tr, err = model_phase_errors(t, ref, ph, ph0, vdd, t_from)
    for name, v in (("lock", lock), ("gear", gear)):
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
    }
    if len(narrow_idx):
        # R3: the gear shift, judged over the 128 cycles after it
        s0 = narrow_idx[0]
        fig["settle_shift_pp_ps"] = float(np.ptp(err[s0:s0 + 128])) * 1e12
    fig["settle_held"] = int(fig["settle_hold_lock"] and fig["settle_hold_narrow"]
                             and dev * 1e12 <= HOLD_PS and relapses == 0)
    return fig, tr, err


def tran_figures(t, ref, div, vdco, vdd, tref0, nstep, tstep, nafter=13):
    """Figures of the transistor run: counts in the first ten cycles, the step's correction.

    nstep: reference edges before the step (at least ten); nafter: edges after it that the
    run must hold (the sign is judged over the fifth to tenth of them).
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
    before = err[max(0, nstep - 4):nstep + 1]          # the edges before the step
    e0 = float(np.mean(before))
    band = max(float(np.ptp(err[:nstep + 1])), 1e-12)   # the pre-step limit-cycle band
    after = err[nstep + 1:]
    jump = float(after[0] - e0)                          # about -tstep
    # correction: the phase error moves back toward e0 over the next ten cycles
    moved = float(np.mean(after[5:11]) - after[0])
    sign_ok = int(np.sign(moved) == -np.sign(jump) and abs(jump) > tstep / 2)
    back = np.flatnonzero(np.abs(after - e0) <= band / 2 + 1e-13)
    fig = {
        "tran_count_min": int(np.min(counts)),
        "tran_count_max": int(np.max(counts)),
        "tran_cycles": len(tr),
        "tran_pre_band_ps": band * 1e12,
        "tran_step_seen_ps": jump * 1e12,
        "tran_moved_ps": moved * 1e12,
        "tran_sign_ok": sign_ok,
        "tran_recover_cycles": int(back[0]) if len(back) else -1,
    }
    return fig, tr, err
