"""Known-answer tests of the loop measurements: dunestrobe.loop (edge_errors, model_phase_errors,
settle_figures, tran_figures, level_at) and the pure functions of the loop bench
(bench.band_row, bench.fit_band, bench.f_of, bench_loop.tran_lines).

Each signal is built with NumPy so the answer is known; each check is tight enough to catch a
factor of 2, a swapped edge or a sign; a worst is picked from unequal values in both orders;
missing or garbled input must fail."""
import re

import numpy as np
import pytest

from dunestrobe import loop
from dunestrobe.dco import F_TARGET, P_BASE, band_row, f_of, fit_band
from dunestrobe.bench_loop import tran_lines

T = loop.TREF            # 10 ns
VDD = 1.8
PS = 1e-12


def pulses(rises, width, t_edge=40e-12, vdd=VDD):
    """Vertices of a 0..vdd pulse train: 50 % rising points at `rises`, high for `width`
    (50 % to 50 %), linear edges of t_edge."""
    vt, vv = [], []
    for r in rises:
        vt += [r - t_edge / 2, r + t_edge / 2, r + width - t_edge / 2, r + width + t_edge / 2]
        vv += [0.0, vdd, vdd, 0.0]
    return np.array(vt), np.array(vv)


def sampled(t, rises, width, t_edge=40e-12):
    vt, vv = pulses(rises, width, t_edge)
    return np.interp(t, vt, vv)


def grid(t_end, dt):
    """A regular time grid that doesn't line up with the edges."""
    return np.arange(0.0, t_end, dt) + dt / 3.7


# --------------------------------------------------------------------------- level_at

def test_level_at_interpolates_and_is_not_shifted():
    t = np.array([0.0, 1e-9, 2e-9, 3e-9])
    v = np.array([0.0, 1.8, 1.8, 0.0])
    assert loop.level_at(t, v, [0.5e-9, 1.5e-9, 2.75e-9]).tolist() == pytest.approx([0.9, 1.8, 0.45])


# --------------------------------------------------------------------------- edge_errors

REF0 = 5e-9
NREF = 20


def edge_case(delay=20e-12, drop=(), div_stop=None, div_period=T):
    """A 100 MHz reference (40 ps edges) from 5 ns and a divided clock delayed by `delay`,
    on a 5 ps grid (both samples around each 50 % point lie on the edge's ramp)."""
    t = grid(REF0 + NREF * T + T / 2, 5e-12)
    rr = REF0 + np.arange(NREF) * T
    rd = REF0 + delay + np.arange(int(NREF * T / div_period)) * div_period
    keep = [i for i in range(rd.size) if i not in drop and (div_stop is None or rd[i] < div_stop)]
    ref = sampled(t, rr, T / 2)
    div = sampled(t, rd[keep], div_period / 2)
    return t, ref, div, rr


@pytest.mark.parametrize("delay", [20e-12, -20e-12, 1.1e-9])
def test_edge_errors_late_divided_clock_is_positive(delay):
    t, ref, div, rr = edge_case(delay)
    tr, err = loop.edge_errors(t, ref, div, VDD)
    assert tr.size == NREF
    assert np.allclose(tr, rr, rtol=0, atol=1e-16)
    assert np.allclose(err, delay, rtol=0, atol=1e-16)     # +20 ps, never -20 ps


def test_edge_errors_t_from_drops_earlier_reference_edges():
    t, ref, div, rr = edge_case(20e-12)
    tr, err = loop.edge_errors(t, ref, div, VDD, t_from=REF0 + 4.5 * T)
    assert np.allclose(tr, rr[5:], rtol=0, atol=1e-16)
    assert np.allclose(err, 20e-12, rtol=0, atol=1e-16)


def test_edge_errors_keeps_a_last_reference_edge_whose_divided_edge_is_in_the_record():
    # the last reference edge's divided edge lies after the end of the record: that edge is
    # dropped (the record ended), all the others are kept
    t, ref, div, rr = edge_case(20e-12)
    cut = t < rr[-1] + 10e-12
    tr, err = loop.edge_errors(t[cut], ref[cut], div[cut], VDD)
    assert np.allclose(tr, rr[:-1], rtol=0, atol=1e-16)


@pytest.mark.parametrize("drop", [3, 7, NREF - 2])
def test_edge_errors_rejects_a_missing_divided_edge(drop):
    t, ref, div, rr = edge_case(20e-12, drop=(drop,))
    with pytest.raises(ValueError):
        loop.edge_errors(t, ref, div, VDD)


def test_edge_errors_rejects_too_few_edges():
    t, ref, div, rr = edge_case(20e-12)
    with pytest.raises(ValueError):
        loop.edge_errors(t, ref, np.zeros_like(div), VDD)        # the divider never ran
    with pytest.raises(ValueError):
        loop.edge_errors(t, np.zeros_like(ref), div, VDD)        # no reference
    with pytest.raises(ValueError):
        loop.edge_errors(t, ref, div, VDD, t_from=REF0 + (NREF - 1.5) * T)  # one edge left
    bad = div.copy()
    bad[100] = np.nan
    with pytest.raises(ValueError):
        loop.edge_errors(t, ref, bad, VDD)                       # garbled samples


def test_edge_errors_rejects_a_divided_clock_that_stops():
    t, ref, div, rr = edge_case(20e-12, div_stop=REF0 + 9.5 * T)
    with pytest.raises(ValueError):
        loop.edge_errors(t, ref, div, VDD)


def test_edge_errors_rejects_a_divided_clock_at_twice_the_rate():
    t, ref, div, rr = edge_case(20e-12, div_period=T / 2)
    with pytest.raises(ValueError):
        loop.edge_errors(t, ref, div, VDD)


# --------------------------------------------------------------------------- model_phase_errors

def model_case(delay, n=20):
    """Reference edges at 5 ns + k T; the model's divided phase ph(t) = (t - 5 ns - delay) / T,
    whose whole cycles (divided rising edges) come `delay` after each reference edge."""
    t = grid(REF0 + n * T + T / 2, 5e-12)
    rr = REF0 + np.arange(n) * T
    ref = sampled(t, rr, T / 2)
    ph = (t - REF0 - delay) / T
    return t, ref, ph, rr


@pytest.mark.parametrize("delay", [20e-12, -20e-12, 3.3e-9, -4.9e-9])
def test_model_phase_errors_late_is_positive(delay):
    t, ref, ph, rr = model_case(delay)
    err = loop.model_phase_errors(t, ph, 0.0, rr)
    assert np.allclose(err, delay, rtol=0, atol=1e-17)


def test_model_phase_errors_ph0_minus_011_is_11ns_late_and_wraps_to_nearest_cycle():
    t, ref, ph, rr = model_case(0.0)
    err = loop.model_phase_errors(t, ph, -0.11, rr)
    assert np.allclose(err, 1.1e-9, rtol=0, atol=1e-16)          # the settling run's start
    err = loop.model_phase_errors(t, ph, +0.11, rr)
    assert np.allclose(err, -1.1e-9, rtol=0, atol=1e-16)
    err = loop.model_phase_errors(t, ph, -0.7, rr)     # 7 ns late = 3 ns early
    assert np.allclose(err, -3e-9, rtol=0, atol=1e-16)


@pytest.mark.parametrize("shift", [1.5e-12, -1.5e-12])
def test_model_phase_errors_an_edge_read_late_reads_the_divided_clock_earlier(shift):
    # the phase runs on: read `shift` after the true edge, the divided clock looks `shift` less
    # late (the interpolated crossings' error, design review R28), in both directions
    t, ref, ph, rr = model_case(20e-12)
    err = loop.model_phase_errors(t, ph, 0.0, rr + shift)
    assert np.allclose(err, 20e-12 - shift, rtol=0, atol=1e-17)


def test_model_phase_errors_rejects_garbled_phase_and_edges():
    t, ref, ph, rr = model_case(20e-12)
    bad = ph.copy()
    bad[np.argmin(np.abs(t - rr[5]))] = np.nan
    with pytest.raises(ValueError):
        loop.model_phase_errors(t, bad, 0.0, rr)
    bad = ph.copy()
    bad[np.argmin(np.abs(t - rr[5]))] -= 1e-3              # the phase runs backwards
    with pytest.raises(ValueError):
        loop.model_phase_errors(t, bad, 0.0, rr)
    with pytest.raises(ValueError):                         # a record of another length
        loop.model_phase_errors(t, ph[:-3], 0.0, rr)
    with pytest.raises(ValueError):                         # an edge past the record
        loop.model_phase_errors(t, ph, 0.0, np.append(rr, t[-1] + T))
    with pytest.raises(ValueError):                         # one edge only
        loop.model_phase_errors(t, ph, 0.0, rr[:1])


# --------------------------------------------------------------------------- exact_ref_edges

BUF = 100e-12                    # the reference buffer's delay in the known-answer records
SRC0 = REF0 - BUF                # the source's first 50% point: buffered edges at REF0 + k T
JIT = np.array([0.0, 1.5e-12, -1.5e-12])   # the recorded crossings' error, cycled (median 0)


def ref_record(n=30, jitter=None, drop=(), extra=()):
    """A buffered reference: rising 50% points at REF0 + k T + jitter[k] (k not in drop) and
    at the times in extra, high for T/4, on an axis holding every vertex."""
    rr = REF0 + np.arange(n) * T
    j = np.zeros(n) if jitter is None else np.resize(jitter, n)
    rises = np.sort(np.concatenate([np.delete(rr + j, list(drop)), np.asarray(extra, float)]))
    vt, vv = pulses(rises, T / 4)
    t = np.unique(np.concatenate([[0.0], vt, [rr[-1] + 0.75 * T]]))
    return t, np.interp(t, vt, vv), rr, rises


def test_exact_ref_edges_known_delay_and_the_crossings_error():
    t, ref, rr, rises = ref_record(jitter=JIT)
    edges, cross, delay = loop.exact_ref_edges(t, ref, VDD, SRC0)
    assert delay == pytest.approx(BUF, abs=1e-16)
    assert np.allclose(edges, rr, rtol=0, atol=1e-16)      # the jitter is gone
    assert np.allclose(cross, rises, rtol=0, atol=1e-16)   # the recorded crossings, as read
    assert np.ptp(cross - edges) == pytest.approx(3e-12, abs=1e-16)


@pytest.mark.parametrize("off", [7e-12, -7e-12])
def test_exact_ref_edges_a_source_time_offset_moves_the_delay_not_the_edges(off):
    t, ref, rr, rises = ref_record()
    edges, cross, delay = loop.exact_ref_edges(t, ref, VDD, SRC0 + off)
    assert delay == pytest.approx(BUF - off, abs=1e-16)
    assert np.allclose(edges, rr, rtol=0, atol=1e-16)


def test_exact_ref_edges_t_from_starts_at_the_next_edge():
    t, ref, rr, rises = ref_record()
    edges, cross, delay = loop.exact_ref_edges(t, ref, VDD, SRC0, t_from=REF0 + 4.5 * T)
    assert np.allclose(edges, rr[5:], rtol=0, atol=1e-16)


@pytest.mark.parametrize("case", ["missing", "spare", "first missing", "off", "half period",
                                  "before the source", "nan source", "flat"])
def test_exact_ref_edges_rejects_a_garbled_record(case):
    src = SRC0
    if case == "missing":
        t, ref, rr, _ = ref_record(drop=[12])
    elif case == "spare":
        t, ref, rr, _ = ref_record(extra=[REF0 + 12.4 * T])   # a second edge on source edge 12
    elif case == "first missing":
        t, ref, rr, _ = ref_record(drop=[0])
    elif case == "off":                                      # one crossing 20 ps off
        j = np.zeros(30)
        j[17] = 20e-12
        t, ref, rr, _ = ref_record(jitter=j)
    else:
        t, ref, rr, _ = ref_record()
        if case == "half period":
            src = SRC0 + T / 2
        elif case == "before the source":
            src = SRC0 + 3 * T
        elif case == "nan source":
            src = float("nan")
        else:
            ref = np.zeros_like(ref)
    with pytest.raises(ValueError):
        loop.exact_ref_edges(t, ref, VDD, src)


# --------------------------------------------------------------------------- settle_figures

NSET = 1500
LC = 0.3e-12                     # the limit cycle: +-0.3 ps
LATCH = 0.3e-9                   # the detector's latch output follows an edge this late


def settle_errors(n=NSET):
    k = np.arange(n)
    return 1e-9 * np.exp(-k / 80.0) + LC * (-1.0) ** k


def settle_case(err, lock, wide, jitter=None, d=None):
    """A settling run whose model phase gives `err` (s) at reference edge k, with the lock flag
    and the wide-gear line at `lock`, `wide` (0/1) at each edge.  Reference edges at
    5 ns + k T (the source's 50% points SRC0 + k T through a buffer of BUF), recorded `jitter`
    off (None: exactly); the latch output holds decision d[k] from LATCH after edge k (None:
    early when err < 0).  The time axis holds every vertex and the reference edges."""
    n = len(err)
    rr = REF0 + np.arange(n) * T
    j = np.zeros(n) if jitter is None else np.resize(jitter, n)
    vt, vv = pulses(rr + j, T / 2)
    d = (np.asarray(err) < 0).astype(int) if d is None else np.asarray(d, int)
    et = np.concatenate([rr + LATCH - 0.5e-12, rr + LATCH + 0.5e-12])
    ev = np.concatenate([np.r_[0, d[:-1]], d]) * VDD
    o = np.argsort(et)
    t = np.concatenate([[0.0], vt, rr, rr + T / 4, et, [rr[-1] + T * 0.75]])
    t = np.unique(t)
    ref = np.interp(t, vt, vv)
    ph = np.interp(t, rr, np.arange(n) - np.asarray(err) / T)
    lk = np.interp(t, rr, np.asarray(lock, float) * VDD)
    gr = np.interp(t, rr, np.asarray(wide, float) * VDD)
    early = np.interp(t, et[o], ev[o])
    return t, ref, ph, lk, gr, rr, early


def settle_default():
    err = settle_errors()
    k = np.arange(NSET)
    lock = (k >= 900).astype(int)
    wide = (k < 600).astype(int)
    return err, lock, wide


def settle(err, lock, wide, **kw):
    t, ref, ph, lk, gr, rr, early = settle_case(err, lock, wide, **kw)
    fig, tr, e, ei = loop.settle_figures(t, ref, ph, 0.0, lk, gr, VDD, SRC0, early=early)
    assert np.allclose(tr, rr, rtol=0, atol=1e-15)
    assert np.allclose(e, err, rtol=0, atol=1e-18)
    return fig


def test_settle_held_with_a_03ps_limit_cycle():
    err, lock, wide = settle_default()
    fig = settle(err, lock, wide)
    assert fig["settle_cycles"] == NSET
    assert fig["settle_initial_error_ps"] == pytest.approx(1000.3, abs=1e-6)
    assert fig["settle_narrow_us"] == pytest.approx((REF0 + 600 * T) * 1e6, abs=1e-9)
    assert fig["settle_lock_us"] == pytest.approx((REF0 + 900 * T) * 1e6, abs=1e-9)
    assert fig["settle_hold_dev_ps"] == pytest.approx(0.3, abs=1e-3)
    assert fig["settle_hold_pp_ps"] == pytest.approx(0.6, abs=1e-3)
    assert fig["settle_offset_ps"] == pytest.approx(0.0, abs=1e-3)
    assert fig["settle_shift_pp_ps"] == pytest.approx(np.ptp(err[600:728]) * 1e12, abs=1e-6)
    assert (fig["settle_hold_lock"], fig["settle_hold_narrow"], fig["settle_relapses"],
            fig["settle_held"]) == (1, 1, 0, 1)


@pytest.mark.parametrize("exc_ps, held", [(5.0, 0), (-5.0, 0), (3.5, 1), (-3.5, 1), (4.5, 0), (-4.5, 0)])
def test_settle_excursion_in_last_200_cycles_both_signs(exc_ps, held):
    err, lock, wide = settle_default()
    err = err.copy()
    # one cycle off in the judged window, in place of a limit-cycle value of its own sign
    # (so the median stays 0)
    err[1400 if exc_ps > 0 else 1401] = exc_ps * PS
    fig = settle(err, lock, wide)
    assert fig["settle_hold_dev_ps"] == pytest.approx(abs(exc_ps), abs=1e-3)   # about the median
    assert fig["settle_held"] == held


def test_settle_excursion_before_the_last_200_cycles_is_not_judged():
    err, lock, wide = settle_default()
    err = err.copy()
    err[NSET - 201] = 5 * PS
    fig = settle(err, lock, wide)
    assert fig["settle_hold_dev_ps"] == pytest.approx(0.3, abs=1e-3)
    assert fig["settle_held"] == 1


@pytest.mark.parametrize("offset_ps", [10.0, -10.0])
def test_settle_dev_is_taken_about_the_median_not_zero(offset_ps):
    err, lock, wide = settle_default()
    err = err + offset_ps * PS                    # a static offset holds lock
    fig = settle(err, lock, wide)
    assert fig["settle_offset_ps"] == pytest.approx(offset_ps, abs=1e-3)
    assert fig["settle_hold_dev_ps"] == pytest.approx(0.3, abs=1e-3)
    assert fig["settle_held"] == 1


def test_settle_lock_flag_dropping_in_the_last_200_is_not_held():
    err, lock, wide = settle_default()
    lock = lock.copy()
    lock[1450:1453] = 0
    fig = settle(err, lock, wide)
    assert (fig["settle_hold_lock"], fig["settle_held"]) == (0, 0)
    assert fig["settle_lock_us"] == pytest.approx((REF0 + 900 * T) * 1e6, abs=1e-9)


def test_settle_wide_gear_in_the_last_200_is_not_held():
    err, lock, wide = settle_default()
    wide = wide.copy()
    wide[1450:] = 1
    fig = settle(err, lock, wide)
    assert (fig["settle_hold_narrow"], fig["settle_relapses"], fig["settle_held"]) == (0, 1, 0)


@pytest.mark.parametrize("spans, relapses", [([(1000, 1010)], 1), ([(700, 705), (1000, 1010)], 2)])
def test_settle_return_to_wide_gear_is_a_relapse(spans, relapses):
    err, lock, wide = settle_default()
    wide = wide.copy()
    for a, b in spans:
        wide[a:b] = 1
    fig = settle(err, lock, wide)
    assert fig["settle_relapses"] == relapses
    assert fig["settle_narrow_us"] == pytest.approx((REF0 + 600 * T) * 1e6, abs=1e-9)
    assert (fig["settle_hold_narrow"], fig["settle_held"]) == (1, 0)


def test_settle_never_narrow_and_never_locked():
    err, lock, wide = settle_default()
    fig = settle(err, np.zeros(NSET, int), np.ones(NSET, int))
    assert fig["settle_narrow_us"] == -1.0 and fig["settle_lock_us"] == -1.0
    assert "settle_shift_pp_ps" not in fig
    assert (fig["settle_relapses"], fig["settle_held"]) == (0, 0)


def test_settle_rejects_a_short_run():
    err, lock, wide = settle_default()
    n = loop.HOLD_CYCLES + 5
    t, ref, ph, lk, gr, rr, early = settle_case(err[:n], lock[:n], wide[:n])
    with pytest.raises(ValueError):
        loop.settle_figures(t, ref, ph, 0.0, lk, gr, VDD, SRC0)
    t, ref, ph, lk, gr, rr, early = settle_case(err, lock, wide)
    with pytest.raises(ValueError):                 # lock column of the wrong length
        loop.settle_figures(t, ref, ph, 0.0, lk[:-5], gr, VDD, SRC0)
    with pytest.raises(ValueError):                 # a garbled latch record
        loop.settle_figures(t, ref, ph, 0.0, lk, gr, VDD, SRC0, early=early[:-5])
    with pytest.raises(ValueError):                 # no source time: never a silent default
        loop.settle_figures(t, ref, ph, 0.0, lk, gr, VDD, float("nan"))


def test_settle_hold_read_at_exact_edges_and_the_old_reading_beside_it():
    # the recorded crossings 0 / +1.5 / -1.5 ps off the exact edges (cycled against the +-0.3 ps
    # limit cycle): the exact reading keeps 0.6 ps pp; the old one, read at the crossings,
    # reads the phase up to 1.5 ps late or early: 0.6 + 2 x 1.5 = 3.6 ps pp
    err, lock, wide = settle_default()
    fig = settle(err, lock, wide, jitter=JIT)
    assert fig["settle_hold_pp_ps"] == pytest.approx(0.6, abs=1e-3)
    assert fig["settle_hold_pp_interp_ps"] == pytest.approx(3.6, abs=1e-3)
    assert fig["settle_ref_delay_ps"] == pytest.approx(BUF * 1e12, abs=1e-6)
    assert fig["settle_ref_interp_off_max_ps"] == pytest.approx(1.5, abs=1e-6)
    assert fig["settle_ref_interp_off_hold_pp_ps"] == pytest.approx(3.0, abs=1e-6)
    assert fig["settle_held"] == 1
    clean = settle(err, lock, wide)                 # no crossings' error: both readings agree
    assert clean["settle_hold_pp_interp_ps"] == pytest.approx(0.6, abs=1e-3)


def test_settle_clean_decisions_threshold_latch_delay_and_window():
    err, lock, wide = settle_default()
    fig = settle(err, lock, wide)
    assert fig["settle_hold_both_decisions"] == 1
    assert fig["settle_inloop_threshold_ps"] == pytest.approx(0.0, abs=1e-3)
    assert (fig["settle_threshold_violations"], fig["settle_decision_spread_ps"]) == (0, 0.0)
    assert fig["settle_latch_delay_ps"] == pytest.approx(LATCH * 1e12, abs=1e-6)
    # the hold's first cycle after the flag's first edge (900): 1300 - 900
    assert fig["settle_hold_from_lock"] == NSET - loop.HOLD_CYCLES - 900


@pytest.mark.parametrize("flip_to", [1, 0])
def test_settle_a_decision_against_the_threshold_both_ways(flip_to):
    # one edge of the hold decided the other way, 0.3 ps from the threshold: one violation, and
    # the spread is its distance from the class means' midpoint, (0.3 - 0.3 / 101) ps
    err, lock, wide = settle_default()
    d = (err < 0).astype(int)
    k = np.flatnonzero(d[NSET - 100:] != flip_to)[0] + NSET - 100
    d[k] = flip_to
    fig = settle(err, lock, wide, d=d)
    assert fig["settle_threshold_violations"] == 1
    assert fig["settle_decision_spread_ps"] == pytest.approx(0.3 - 0.3 / 101, abs=1e-4)
    sign = -1 if flip_to == 0 else 1
    assert fig["settle_inloop_threshold_ps"] == pytest.approx(sign * 0.3 / 101, abs=1e-4)


def test_settle_one_kind_of_decision_gives_no_threshold():
    err, lock, wide = settle_default()
    fig = settle(err, lock, wide, d=np.ones(NSET, int))
    assert fig["settle_hold_both_decisions"] == 0
    assert "settle_inloop_threshold_ps" not in fig and "settle_latch_delay_ps" not in fig


# --------------------------------------------------------------------------- tran_figures

TREF0 = 50e-9
NSTEP, NCYC = 16, 44
TSTEP = 20e-12


def tran_case(step=TSTEP, slope=2e-12, counts=None, ncyc=NCYC, course=None):
    """The transistor run: reference edges at tref0 + k T, late by `step` after edge nstep;
    the divided clock follows `course(k)` (its error without the step; 0 if None) and, after
    the step, an added error (-step at the first stepped edge) that moves by `slope` a cycle
    and stops at 0 (slope toward 0 = a right correction); a DCO differential sine whose count
    in reference cycle k is counts.get(k, 32)."""
    counts = counts or {}
    t = grid(TREF0 + ncyc * T, 2.5e-12)
    k = np.arange(ncyc)
    rr = TREF0 + k * T + np.where(k > NSTEP, step, 0.0)
    j = np.arange(-3, ncyc + 1)
    e = np.zeros(j.size) if course is None else np.array([course(x) for x in j], float)
    after = j > NSTEP
    ja = j[after] - NSTEP - 1
    if step * slope > 0:                           # toward the reference, stopping at 0
        e[after] += -np.sign(step) * np.maximum(abs(step) - abs(slope) * ja, 0.0)
    else:
        e[after] += -step + slope * ja
    rd = TREF0 + j * T + np.where(j > NSTEP, step, 0.0) + e
    rd = rd[(rd > 0) & (rd < t[-1] - 100e-12)]
    ref = sampled(t, rr, T / 2)                    # low before tref0
    div = sampled(t, rd, T / 2)
    kk = np.arange(-6, ncyc + 2)
    cyc = np.array([counts.get(int(x), 32) for x in kk[:-1]])
    phk = np.concatenate([[0.0], np.cumsum(cyc)]) + 0.25   # DCO cycles at each reference edge
    ph = np.interp(t, TREF0 + kk * T, phk)
    vdco = 0.3 * np.sin(2 * np.pi * ph)
    return t, ref, div, vdco, rr


def tran(tstep=None, expected=None, **kw):
    t, ref, div, vdco, rr = tran_case(**kw)
    step = kw.get("step", TSTEP) if tstep is None else tstep
    return loop.tran_figures(t, ref, div, vdco, VDD, TREF0, NSTEP, step, expected=expected)


def test_tran_right_correction_of_a_late_reference_step():
    fig, tr, err = tran()
    assert fig["tran_cycles"] == NCYC
    assert (fig["tran_count_min"], fig["tran_count_max"]) == (32, 32)
    assert np.allclose(err[:NSTEP + 1], 0.0, rtol=0, atol=1e-16)
    assert np.allclose(err[NSTEP + 1:NSTEP + 4], [-20e-12, -18e-12, -16e-12], rtol=0, atol=1e-16)
    assert fig["tran_step_seen_ps"] == pytest.approx(-20.0, abs=1e-4)
    assert fig["tran_moved_ps"] == pytest.approx(15.0, abs=1e-4)     # mean(-10..0) - (-20)
    assert fig["tran_pre_pp_ps"] == pytest.approx(0.0, abs=1e-4)
    assert fig["tran_pre_slope_ps"] == pytest.approx(0.0, abs=1e-4)
    assert fig["tran_recover_cycles"] == 10                          # within the 1 ps floor
    assert (fig["tran_pre_locked"], fig["tran_sign_ok"], fig["tran_judged_vs_expected"]) == (1, 1, 0)


def test_tran_right_correction_of_an_early_reference_step():
    fig, tr, err = tran(step=-TSTEP, slope=-2e-12)
    assert fig["tran_step_seen_ps"] == pytest.approx(20.0, abs=1e-4)
    assert fig["tran_moved_ps"] == pytest.approx(-15.0, abs=1e-4)
    assert (fig["tran_sign_ok"], fig["tran_recover_cycles"]) == (1, 10)


@pytest.mark.parametrize("step, slope", [(TSTEP, -2e-12), (-TSTEP, 2e-12), (TSTEP, 0.0)])
def test_tran_wrong_or_no_correction_is_not_sign_ok(step, slope):
    fig, tr, err = tran(step=step, slope=slope)
    assert fig["tran_step_seen_ps"] == pytest.approx(-step / PS, abs=1e-4)
    assert fig["tran_sign_ok"] == 0
    assert fig["tran_recover_cycles"] == -1


def test_tran_swapped_step_sign_fails():
    # the reference really stepped late, but the judge is told early (or the edges are swapped)
    fig, tr, err = tran(tstep=-TSTEP)
    assert fig["tran_step_seen_ps"] == pytest.approx(-20.0, abs=1e-4)
    assert fig["tran_sign_ok"] == 0


def test_tran_a_step_not_seen_is_not_sign_ok():
    fig, tr, err = tran(step=0.0, slope=0.0, tstep=TSTEP)
    assert fig["tran_step_seen_ps"] == pytest.approx(0.0, abs=1e-4)
    assert fig["tran_sign_ok"] == 0


def test_tran_slewing_start_with_no_correction_fails_r14():
    # R14's failing run: the phase slews 0.5 -> -9.4 ps over nine cycles (-1.1 ps a cycle) and
    # goes on slewing after the step with no correction.  "Mean after the step above the value
    # at the step" held; the judge must not pass it.
    ramp = lambda k: 0.5e-12 - 1.1e-12 * k
    fig, tr, err = tran(slope=0.0, course=ramp)
    assert fig["tran_pre_slope_ps"] == pytest.approx(-1.1, abs=1e-3)
    assert fig["tran_pre_locked"] == 0
    assert fig["tran_moved_ps"] == pytest.approx(0.0, abs=1e-3)   # against the course, not the level
    assert fig["tran_sign_ok"] == 0


@pytest.mark.parametrize("slope, ok", [(2e-12, 1), (0.0, 0), (-2e-12, 0)])
def test_tran_slow_drift_is_removed_by_the_pre_step_course(slope, ok):
    # a drift of -0.4 ps a cycle (inside the limit) and a limit cycle of +-1 ps: the
    # correction is judged against the drift's extrapolation
    course = lambda k: -0.4e-12 * k + 1e-12 * (-1.0) ** k
    fig, tr, err = tran(slope=slope, course=course)
    assert fig["tran_pre_locked"] == 1
    assert fig["tran_pre_slope_ps"] == pytest.approx(-0.4, abs=0.06)
    assert 1.9 < fig["tran_pre_pp_ps"] < 2.1
    assert fig["tran_step_seen_ps"] == pytest.approx(-20.0, abs=1.2)
    assert fig["tran_moved_ps"] == pytest.approx({1: 15.0, 0: 0.0, -1: -15.0}[int(np.sign(slope))],
                                                 abs=1.2)
    assert fig["tran_sign_ok"] == ok


def test_tran_judged_against_the_same_run_without_the_step():
    # a course that bends after the step (no straight line foresees it): given the course,
    # the judge reads the correction exactly
    course = lambda k: 0.0 if k <= NSTEP else -0.8e-12 * (k - NSTEP)
    t, ref, div, vdco, rr = tran_case(course=course)
    expected = np.array([course(k) for k in range(NCYC)])
    fig, tr, err = loop.tran_figures(t, ref, div, vdco, VDD, TREF0, NSTEP, TSTEP, expected=expected)
    assert fig["tran_judged_vs_expected"] == 1
    assert fig["tran_step_seen_ps"] == pytest.approx(-20.0, abs=1e-4)
    assert fig["tran_moved_ps"] == pytest.approx(15.0, abs=1e-4)
    assert fig["tran_sign_ok"] == 1
    fig2, _, _ = tran(course=course)              # by the straight line: the bend reads as less
    assert fig2["tran_moved_ps"] < 12.0


def test_tran_wide_limit_cycle_is_not_lock():
    fig, tr, err = tran(course=lambda k: 8e-12 * (-1.0) ** k)
    assert fig["tran_pre_pp_ps"] == pytest.approx(16.0, abs=0.3)
    assert (fig["tran_pre_locked"], fig["tran_sign_ok"]) == (0, 0)


@pytest.mark.parametrize("counts, lo, hi", [({3: 31}, 31, 32), ({3: 33}, 32, 33),
                                            ({2: 31, 6: 33}, 31, 33), ({2: 33, 6: 31}, 31, 33),
                                            ({9: 31}, 31, 32), ({10: 31}, 32, 32)])
def test_tran_counts_min_max_in_the_first_ten_cycles(counts, lo, hi):
    fig, tr, err = tran(counts=counts)
    assert (fig["tran_count_min"], fig["tran_count_max"]) == (lo, hi)


def test_tran_rejects_a_short_run_and_a_stopped_divider():
    with pytest.raises(ValueError):
        tran(ncyc=NSTEP + 12)                      # eleven edges after the step, not thirteen
    t, ref, div, vdco, rr = tran_case()
    with pytest.raises(ValueError):
        loop.tran_figures(t, ref, np.zeros_like(div), vdco, VDD, TREF0, NSTEP, TSTEP)
    stop = t > TREF0 + 10.5 * T                    # the divider stops after 11 cycles
    d = np.where(stop, 0.0, div)
    with pytest.raises(ValueError):
        loop.tran_figures(t, ref, d, vdco, VDD, TREF0, NSTEP, TSTEP)


# --------------------------------------------------------------------------- step_judge

def test_step_judge_rejects_garbled_short_and_zero_step():
    err = np.zeros(30)
    with pytest.raises(ValueError):
        loop.step_judge(np.r_[err[:-1], np.nan], 12, TSTEP)
    with pytest.raises(ValueError):
        loop.step_judge(err[:22], 12, TSTEP)        # ten edges after the step
    with pytest.raises(ValueError):
        loop.step_judge(err, 5, TSTEP)               # six edges before it
    with pytest.raises(ValueError):
        loop.step_judge(err, 12, 0.0)
    with pytest.raises(ValueError):
        loop.step_judge(err, 12, TSTEP, expected=np.zeros(29))


def test_step_judge_small_correction_is_not_enough():
    # moved 3 ps (under a quarter of the step) is not a correction; 6 ps is
    for per_cycle, ok in ((0.4e-12, 0), (0.8e-12, 1)):
        err = np.zeros(30)
        k = np.arange(30 - 13)
        err[13:] = -TSTEP + per_cycle * k
        fig, dev = loop.step_judge(err, 12, TSTEP)
        assert fig["tran_moved_ps"] == pytest.approx(per_cycle * 7.5 / PS, abs=1e-6)
        assert fig["tran_sign_ok"] == ok


# --------------------------------------------------------------------------- model_error_pct

def test_model_error_pct_known_answers():
    dev = -20e-12 + 2e-12 * np.arange(14)
    assert loop.model_error_pct(dev, dev, TSTEP) == pytest.approx(0.0, abs=1e-12)
    assert loop.model_error_pct(dev, dev + 2e-12, TSTEP) == pytest.approx(10.0, rel=1e-9)
    assert loop.model_error_pct(dev + 2e-12, dev, TSTEP) == pytest.approx(10.0, rel=1e-9)
    # a model twice as fast: 20 ps at the step, then half the deviation (0 after ten cycles)
    fast = -20e-12 + 4e-12 * np.arange(14)
    fast = np.minimum(fast, 0.0)
    slow = np.minimum(dev, 0.0)
    pct = loop.model_error_pct(slow, fast, TSTEP)
    want = np.sqrt(np.mean((slow - fast) ** 2)) / 20e-12 * 100
    assert pct == pytest.approx(want, rel=1e-12) and 20 < pct < 40
    with pytest.raises(ValueError):
        loop.model_error_pct(dev[:10], dev[:10], TSTEP)
    with pytest.raises(ValueError):
        loop.model_error_pct(np.r_[dev[:-1], np.nan], dev, TSTEP)


# --------------------------------------------------------------------------- recovery_rate

RN, RC = 11, 26          # the loop bench's case: the step after edge 11, 26 edges
CYCLE4 = (0.0, -3.3e-12, -0.4e-12, 3.3e-12)     # wide gear's limit cycles: a 4-cycle triangle
CYCLE3 = (1.5e-12, -2.5e-12, 1.0e-12)           # and a 3-cycle one (s about the level)


def step_course(rate=4e-12, step=TSTEP, level=16e-12, cycle=CYCLE4, shift=0, offset=0.0,
                creep=0.0, cross=0.0, n=RC, nstep=RN):
    """A bang-bang course with a known rate of return: the limit cycle `cycle` about `level`
    (shifted by `shift` cycles) up to edge nstep; from the first stepped edge, the limit cycle's
    value there less the step, then a slew of `rate` a cycle back through the first edge past
    the detector's threshold at level + cross, then the limit cycle again; plus `offset` and a
    phase creep of `creep` a cycle at every edge."""
    k = np.arange(n)
    p = np.array([cycle[(int(x) + shift) % len(cycle)] for x in k])
    e = level + p
    s = np.sign(step)                       # a late step: the error falls by it, then rises
    slew = level + p[nstep + 1] - step + s * rate * np.arange(n - nstep - 1)
    for j, x in enumerate(slew):
        e[nstep + 1 + j] = x
        if s * (x - level - cross) >= 0:    # past the threshold: the limit cycle again
            break
    return e + offset + creep * k


@pytest.mark.parametrize("step", [TSTEP, -TSTEP])
@pytest.mark.parametrize("cycle", [CYCLE4, CYCLE3])
def test_recovery_rate_known_answer_both_step_signs(step, cycle):
    e = step_course(step=step, cycle=cycle)
    r, first, last = loop.recovery_rate(e, RN, step)
    assert r == pytest.approx(4e-12, rel=1e-9)
    assert first == 1 and 4 <= last <= 5         # back within 5 ps after 4 or 5 cycles
    r2, _, _ = loop.recovery_rate(step_course(rate=2e-12, step=step, cycle=cycle), RN, step)
    assert r2 == pytest.approx(2e-12, rel=1e-9)


def test_recovery_error_identical_courses_read_zero():
    e = step_course()
    assert loop.recovery_error_pct(e, e.copy(), RN, TSTEP) == 0.0


@pytest.mark.parametrize("offset", [5e-12, -7e-12])
def test_recovery_error_an_offset_reads_zero_both_orders(offset):
    a, b = step_course(), step_course(offset=offset)
    assert loop.recovery_error_pct(a, b, RN, TSTEP) == pytest.approx(0.0, abs=1e-6)
    assert loop.recovery_error_pct(b, a, RN, TSTEP) == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("cycle", [CYCLE4, CYCLE3])
@pytest.mark.parametrize("shift", [1, 2])
def test_recovery_error_the_limit_cycles_phase_reads_zero_both_orders(cycle, shift):
    # the same recovery with the pattern one or two cycles on: it starts from another value
    # of the limit cycle at the step and rejoins it at another phase
    a, b = step_course(cycle=cycle), step_course(cycle=cycle, shift=shift)
    assert not np.allclose(a[RN + 1:], b[RN + 1:], rtol=0, atol=0.1e-12)
    assert loop.recovery_error_pct(a, b, RN, TSTEP) == pytest.approx(0.0, abs=1e-6)
    assert loop.recovery_error_pct(b, a, RN, TSTEP) == pytest.approx(0.0, abs=1e-6)
    # the present measure, against each course's pre-step line, does not read zero (R29)
    _, da = loop.step_judge(a, RN, TSTEP)
    _, db = loop.step_judge(b, RN, TSTEP)
    assert loop.model_error_pct(da, db, TSTEP) > 5.0


@pytest.mark.parametrize("rate", [3e-12, 3.5e-12, 4.5e-12])
def test_recovery_rate_a_wide_two_cycle_limit_cycle_off_its_threshold(rate):
    # 8 ps pp (the run's pre-step pp read 7.7 ps at tt), the detector's threshold 3.5 ps below
    # the cycle's centre, where the slew ends: the level, the mean of nine edges, lies within
    # 0.5 ps of the centre whatever the phase; a median would sit on one side (4 ps off) and
    # take limit-cycle edges into the slew (3.625 for 4.5 ps a cycle)
    a = step_course(rate=rate, cycle=(4e-12, -4e-12), cross=-3.5e-12)
    b = step_course(rate=rate, cycle=(4e-12, -4e-12), cross=-3.5e-12, shift=1)
    for e in (a, b):
        assert loop.recovery_rate(e, RN, TSTEP)[0] == pytest.approx(rate, rel=1e-9)
    assert loop.recovery_error_pct(a, b, RN, TSTEP) == pytest.approx(0.0, abs=1e-6)


def test_recovery_error_a_creep_adds_its_slope_both_orders():
    # a phase creep of +0.25 ps a cycle in one course: it returns at 4.25 ps a cycle, not 4
    a, b = step_course(), step_course(creep=0.25e-12)
    assert loop.recovery_rate(b, RN, TSTEP)[0] == pytest.approx(4.25e-12, rel=1e-9)
    assert loop.recovery_error_pct(a, b, RN, TSTEP) == pytest.approx(0.25 / 4 * 100, rel=1e-6)
    assert loop.recovery_error_pct(b, a, RN, TSTEP) == pytest.approx(0.25 / 4.25 * 100, rel=1e-6)
    # the same creep in both (the model carries the run's): nothing
    assert loop.recovery_error_pct(b, step_course(creep=0.25e-12, shift=1), RN,
                                   TSTEP) == pytest.approx(0.0, abs=1e-6)


def test_recovery_error_a_factor_two_in_rate_reads_large_both_orders():
    run, slow, fast = step_course(), step_course(rate=2e-12), step_course(rate=8e-12)
    assert loop.recovery_error_pct(run, slow, RN, TSTEP) == pytest.approx(50.0, rel=1e-6)
    assert loop.recovery_error_pct(slow, run, RN, TSTEP) == pytest.approx(100.0, rel=1e-6)
    assert loop.recovery_error_pct(run, fast, RN, TSTEP) == pytest.approx(100.0, rel=1e-6)
    assert loop.recovery_error_pct(fast, run, RN, TSTEP) == pytest.approx(50.0, rel=1e-6)
    # a 20% slower model, with the limit cycle at another phase and an offset: 20%
    m = step_course(rate=3.2e-12, shift=2, offset=3e-12)
    assert loop.recovery_error_pct(run, m, RN, TSTEP) == pytest.approx(20.0, rel=1e-6)


def test_recovery_rate_rejects_missing_garbled_and_short_input():
    e = step_course()
    with pytest.raises(ValueError):
        loop.recovery_rate(np.r_[e[:-1], np.nan], RN, TSTEP)          # a garbled edge
    with pytest.raises(ValueError):
        loop.recovery_rate(e, RN, 0.0)                                # no step
    with pytest.raises(ValueError):
        loop.recovery_rate(e, RN, -TSTEP)                             # the step's sign swapped
    with pytest.raises(ValueError):
        loop.recovery_rate(e, 7, TSTEP)                               # eight edges before it
    with pytest.raises(ValueError):
        loop.recovery_rate(e[:RN + 2], RN, TSTEP)                     # one edge after it
    with pytest.raises(ValueError):
        loop.recovery_rate(np.array([]), RN, TSTEP)                   # missing
    with pytest.raises(ValueError):
        loop.recovery_rate(step_course(rate=0.5e-12), RN, TSTEP)      # not back in the record
    with pytest.raises(ValueError):
        loop.recovery_rate(np.full(RC, 16e-12), RN, TSTEP)            # the step not seen
    with pytest.raises(ValueError):
        loop.recovery_rate(np.vstack([e, e]), RN, TSTEP)              # not one course
    with pytest.raises(ValueError):                                   # the run goes further off
        g = e.copy()
        g[RN + 1:RN + 7] = 16e-12 - np.array([20, 6, 6, 30, 30, 4]) * 1e-12
        loop.recovery_error_pct(g, e, RN, TSTEP)
    with pytest.raises(ValueError):                                   # either course bad
        loop.recovery_error_pct(e, np.r_[e[:-1], np.nan], RN, TSTEP)


def test_recovery_error_on_the_models_own_courses():
    # the model's courses of one case from other starts (another limit-cycle phase at the step,
    # the P state there matched or not) read under 5%; the P unit x0.5 or x2 reads over 40%,
    # where the present measure reads up to 39% between the same loop's courses
    import copy

    from model.typed import typed_params
    p = typed_params("tt")
    th = p["det_offset_s"]
    run = bl.model_step(p, 27, 5, phase0_s=th + 2e-12)[0]
    for x in (-4e-12, -2e-12, 1e-12, 3e-12):
        for d_step in (None, int(run[bl.NSTEP] < th)):
            m = bl.model_step(p, 27, 5, phase0_s=th + x, d_step=d_step)[0]
            assert loop.recovery_error_pct(run, m, bl.NSTEP, bl.TSTEP) < 5.0
    for scale in (0.5, 2.0):
        q = copy.deepcopy(p)
        q["bands"][27]["p_unit_hz"] *= scale
        m = bl.model_step(q, 27, 5, phase0_s=th + 2e-12)[0]
        assert loop.recovery_error_pct(run, m, bl.NSTEP, bl.TSTEP) > 40.0


# --------------------------------------------------------------------------- band_row

def test_band_row_i_max_is_the_low_end():
    assert band_row({"f_imax_ghz": 3.1, "f_imin_ghz": 3.35}) == pytest.approx((3.1e9, 3.35e9))


@pytest.mark.parametrize("fig", [{"f_imax_ghz": 3.35, "f_imin_ghz": 3.1},
                                 {"f_imax_ghz": 3.2, "f_imin_ghz": 3.2},
                                 {"f_imax_ghz": float("nan"), "f_imin_ghz": 3.3},
                                 {"f_imax_ghz": 3.1, "f_imin_ghz": float("inf")}])
def test_band_row_rejects_swapped_and_garbled(fig):
    with pytest.raises(ValueError):
        band_row(fig)


def test_band_row_rejects_a_missing_figure():
    with pytest.raises((KeyError, ValueError)):
        band_row({"f_imax_ghz": 3.1})


# --------------------------------------------------------------------------- fit_band, f_of

UA, UB, UD = 0.0950, 1.5e-6, 2.0e-6          # 1/f^2 in 1/GHz^2 = UA + UB I + UD P
PH = 5                                        # the DCO bench's P step (units)


def tank(ua=UA, ub=UB, ud=UD, ph=PH):
    f = lambda i, p: float(1.0 / np.sqrt(ua + ub * i + ud * p))
    phi, plo = 68 + (ph + 1) // 2, 68 - ph // 2
    return {"f_imin_ghz": f(0, plo), "f_imax_ghz": f(4095, plo),
            "p_step_khz": (f(0, plo) - f(0, phi)) * 1e6}


@pytest.mark.parametrize("ph", [5, 9])
def test_fit_band_gives_back_the_tank(ph):
    fit = fit_band(tank(ph=ph), 68, ph)
    i_want = ((1 / 3.2) ** 2 - UA - UD * P_BASE) / UB        # 1680.17 LSB
    assert fit["ua"] == pytest.approx(UA, rel=1e-6)
    assert fit["ub"] == pytest.approx(UB, rel=1e-6)
    assert fit["ud"] == pytest.approx(UD, rel=1e-6)
    assert fit["i_target"] == pytest.approx(i_want, rel=1e-6)
    assert 1680 < fit["i_target"] < 1681
    assert f_of(fit, fit["i_target"], P_BASE) == pytest.approx(F_TARGET, rel=1e-9)
    # a line at 1 adds C: more I or P code is a lower frequency
    assert f_of(fit, 4095, P_BASE) < f_of(fit, 0, P_BASE)
    assert f_of(fit, 1000, 127) < f_of(fit, 1000, 0)
    assert f_of(fit, 0, 60) == pytest.approx(1e9 / np.sqrt(UA + UD * 60), rel=1e-9)


@pytest.mark.parametrize("kw", [{"ub": -UB}, {"ud": -UD}, {"ub": -UB, "ud": -UD}])
def test_fit_band_rejects_a_bench_of_the_wrong_sign(kw):
    with pytest.raises(ValueError):
        fit_band(tank(**kw), 68, PH)


def test_fit_band_rejects_garbled_and_missing():
    fig = tank()
    fig["f_imax_ghz"] = float("nan")
    with pytest.raises(ValueError):
        fit_band(fig, 68, PH)
    fig = tank()
    del fig["p_step_khz"]
    with pytest.raises((KeyError, ValueError)):
        fit_band(fig, 68, PH)


def test_fit_band_rejects_a_dead_integral_bank():
    fig = tank(ub=0.0)
    with pytest.raises(ValueError):
        fit_band(fig, 68, PH)


# --------------------------------------------------------------------------- tran_lines

def parse_lines(text):
    """{line: ('buf', src) or ('tie', 0/1)} from tran_lines' include text; checks pin orders:
    buf_2 is A VGND VNB VPB VPWR X, conb_1 is VGND VNB VPB VPWR HI LO."""
    out, ties = {}, {}
    for ln in text.splitlines():
        if ln.startswith("*") or not ln.strip():
            continue
        w = ln.split()
        if w[-1] == "sky130_fd_sc_hd__buf_2":
            assert w[0] == f"xd_{w[6]}" and w[2:6] == ["0", "0", "vdd", "vdd"]
            assert w[6] not in out
            out[w[6]] = ("buf", w[1])
        elif w[-1] == "sky130_fd_sc_hd__conb_1":
            assert w[1:5] == ["0", "0", "vdd", "vdd"]
            name = w[0][3:]
            assert w[5] == f"{name}_hi" and w[6] == f"{name}_lo"
            ties[name] = w
        elif w[0].startswith("r_"):
            name = w[0][2:]
            assert w[2] == name and w[1] in (f"{name}_hi", f"{name}_lo") and name in ties
            assert name not in out
            out[name] = ("tie", int(w[1].endswith("_hi")))
        else:
            raise AssertionError(f"unexpected line {ln!r}")
    assert set(ties) == {k for k, v in out.items() if v[0] == "tie"}
    return out


def bits(v, n):
    return [(v >> i) & 1 for i in range(n)]


@pytest.mark.parametrize("band, ipre, k", [(32, 2100, 3), (31, 2100, 1), (33, 1663, 5)])
def test_tran_lines_buffers_near_the_preset_and_ties_the_rest(band, ipre, k):
    text, moving = tran_lines(band, ipre, k)
    lines = parse_lines(text)
    c = ipre >> 6
    assert moving == [c - 3, c - 2, c - 1, c, c + 1, c + 2, c + 3]
    want = {}
    for j in range(63):
        want[f"t{j}_l"] = ("buf", f"t{j}") if j in moving else ("tie", int(j < c))
    for i in range(6):
        want[f"ib{i}_l"] = ("buf", f"ib{i}")
        want[f"b{i}_l"] = ("tie", bits(band, 6)[i])
    for i in range(7):
        want[f"phi{i}_l"] = ("tie", bits(P_BASE + min(8 * k, 59), 7)[i])
        want[f"plo{i}_l"] = ("tie", bits(P_BASE - min(8 * k, 59), 7)[i])
    assert lines == want


def test_tran_lines_2100_spelled_out():
    # icode 2100 = 32 * 64 + 52: thermometer count 32 (t0..t31 at 1); k = 3: phi 92, plo 44
    text, moving = tran_lines(32, 2100, 3)
    lines = parse_lines(text)
    assert moving == [29, 30, 31, 32, 33, 34, 35]
    assert all(lines[f"t{j}_l"] == ("tie", 1) for j in range(29))
    assert all(lines[f"t{j}_l"] == ("buf", f"t{j}") for j in range(29, 36))
    assert all(lines[f"t{j}_l"] == ("tie", 0) for j in range(36, 63))
    assert all(lines[f"ib{i}_l"] == ("buf", f"ib{i}") for i in range(6))
    assert [lines[f"b{i}_l"][1] for i in range(6)] == [0, 0, 0, 0, 0, 1]          # 32
    assert [lines[f"phi{i}_l"][1] for i in range(7)] == [0, 0, 1, 1, 1, 0, 1]     # 92
    assert [lines[f"plo{i}_l"][1] for i in range(7)] == [0, 0, 1, 1, 0, 1, 0]     # 44
    assert re.search(r"buffered t29\.\.t35", text)


@pytest.mark.parametrize("ipre, moving", [(10, [0, 1, 2, 3]), (4095, [60, 61, 62])])
def test_tran_lines_at_the_ends_of_the_integral_range(ipre, moving):
    text, mv = tran_lines(32, ipre, 1)
    assert mv == moving
    lines = parse_lines(text)
    c = ipre >> 6
    assert all(lines[f"t{j}_l"] == ("tie", int(j < c)) for j in range(63) if j not in moving)


def test_tran_lines_caps_the_wide_half_step():
    lines = parse_lines(tran_lines(32, 2100, 20)[0])            # 68 +- min(160, 59)
    assert [lines[f"phi{i}_l"][1] for i in range(7)] == [1] * 7                    # 127
    assert [lines[f"plo{i}_l"][1] for i in range(7)] == [1, 0, 0, 1, 0, 0, 0]     # 9


@pytest.mark.parametrize("ipre", [4096, -1])
def test_tran_lines_rejects_an_integral_code_out_of_range(ipre):
    with pytest.raises(ValueError):
        tran_lines(32, ipre, 1)


# --------------------------------------------------------------------------- settle overshoot

@pytest.mark.parametrize("start, over", [(1e-9, 0.3e-9), (-1e-9, 0.3e-9), (1e-9, 0.9e-9)])
def test_settle_overshoot_both_signs(start, over):
    # the phase starts `start` from the settled value, swings `over` past it on the other side,
    # then settles into the +-0.3 ps limit cycle
    k = np.arange(NSET)
    err = np.where(k < 100, start * (1 - k / 80.0), 0.0)
    err = np.where((k >= 100) & (k < 300), -np.sign(start) * over * np.sin(np.pi * (k - 80) / 220.0) ** 2, err)
    err = err + LC * (-1.0) ** k
    lock = (k >= 900).astype(int)
    wide = (k < 600).astype(int)
    t, ref, ph, lk, gr, rr, early = settle_case(err, lock, wide)
    fig, tr, e, ei = loop.settle_figures(t, ref, ph, 0.0, lk, gr, VDD, SRC0, early=early)
    want = (np.max(-np.sign(start) * err[80:]) - 0.0) / abs(err[0]) * 100
    assert fig["settle_overshoot_pct"] == pytest.approx(want, rel=1e-6)
    assert fig["settle_overshoot_pct"] == pytest.approx(over / abs(start) * 100, abs=0.2)


def test_settle_no_overshoot_reads_the_limit_cycle_only():
    err, lock, wide = settle_default()
    fig = settle(err, lock, wide)
    assert fig["settle_overshoot_pct"] == pytest.approx(0.3e-12 / 1000.3e-12 * 100, rel=1e-3)


# --------------------------------------------------------------------------- fit_states (loop_fit)

from dunestrobe import bench_loop as bl  # noqa: E402
from dunestrobe import measure  # noqa: E402


def fit_windows(ua=UA, ub=UB, ud=UD, ia=2048, ib=2560, ph=88, pl=48, drift_hz=0.0, tmax=None):
    """loop_fit's six windows for a tank with 1/f^2 = ua + ub I + ud P (GHz), each window's f
    shifted by drift_hz * window index (a linear drift), and read at trap's offset at tmax."""
    f = lambda i, p: 1e9 / np.sqrt(ua + ub * i + ud * p)
    st = [(ia, pl), (ia, ph), (ia, pl), (ia, ph), (ia, pl), (ib, pl)]
    out = {}
    for w, (i, p) in enumerate(st):
        v = f(i, p) + drift_hz * w
        if tmax is not None:
            v = v * (1 + measure.trap_error_ppm(1 / (v * tmax)) * 1e-6)
        out[f"f_w{w}_ghz"] = v / 1e9
    return out


@pytest.mark.parametrize("drift", [0.0, 50e3, -80e3])
def test_fit_states_gives_back_the_tank_and_cancels_a_linear_drift(drift):
    fit = bl.fit_states(fit_windows(drift_hz=drift if drift == 0 else 0.0), 2048, 2560, 88, 48)
    assert fit["ud"] == pytest.approx(UD, rel=1e-6)
    assert fit["ub"] == pytest.approx(UB, rel=1e-6)
    assert fit["ua"] == pytest.approx(UA, rel=1e-6)
    assert fit["i_target"] == pytest.approx(((1 / 3.2) ** 2 - UA - UD * P_BASE) / UB, rel=1e-6)
    assert fit["p_zero_hz"] == pytest.approx(0.0, abs=1e-3)
    # a linear drift: the P step (and so ud) is unchanged, the control still reads 0
    fd = bl.fit_states(fit_windows(drift_hz=drift), 2048, 2560, 88, 48)
    assert fd["p_step_hz"] == pytest.approx(fit["p_step_hz"], rel=1e-9, abs=1e-3)
    assert fd["p_zero_hz"] == pytest.approx(0.0, abs=1e-3)
    # P unit at 3.2 GHz: f/2 * ud/u, ~2x the I LSB ratio of UD/UB
    assert fit["p_unit_hz"] / fit["i_lsb_hz"] == pytest.approx(UD / UB, rel=1e-9)


def test_fit_states_takes_out_trap_offset():
    raw = bl.fit_states(fit_windows(tmax=6.25e-12), 2048, 2560, 88, 48)
    true = bl.fit_states(fit_windows(tmax=6.25e-12), 2048, 2560, 88, 48, 6.25e-12)
    want = bl.fit_states(fit_windows(), 2048, 2560, 88, 48)
    # at T/50 trap reads ~1300 ppm slow: ~4 MHz, some 190 LSB of I code at UB
    assert want["i_target"] - raw["i_target"] > 150
    assert true["i_target"] == pytest.approx(want["i_target"], abs=0.5)


def test_fit_states_rejects_a_control_off_zero_wrong_signs_and_missing():
    fig = fit_windows()
    fig["f_w2_ghz"] += 0.2e-3          # plo read twice differs by 200 kHz (> 10% of the step)
    with pytest.raises(ValueError):
        bl.fit_states(fig, 2048, 2560, 88, 48)
    with pytest.raises(ValueError):    # the P states swapped: phi reads higher
        bl.fit_states(fit_windows(), 2048, 2560, 48, 88)
    with pytest.raises(ValueError):    # the I step of the wrong sign
        bl.fit_states(fit_windows(ub=-UB), 2048, 2560, 88, 48)
    fig = fit_windows()
    del fig["f_w5_ghz"]
    with pytest.raises(ValueError):
        bl.fit_states(fig, 2048, 2560, 88, 48)
    fig = fit_windows()
    fig["f_w3_ghz"] = float("nan")
    with pytest.raises(ValueError):
        bl.fit_states(fig, 2048, 2560, 88, 48)


# --------------------------------------------------------------------------- the pause lines

def test_pause_lines_are_taken_out_only_after_a_stop():
    from dunestrobe import spice
    paused = ("40: condition met: stop  when time > 2.8e-08\n"
              "doAnalyses: Too many iterations without convergence\n\nrun simulation interrupted\n"
              "1 : condition met: stop  when v(lock) > 0.9\ndoAnalyses: pause requested\n\n"
              "simulation interrupted\n"
              "3 : condition met: stop  when time > 4.00e-09 when v(xdut.on) < 0.18 when "
              "v(early_raw) > 1.62\ndoAnalyses: pause requested\n\ntran simulation interrupted\n")
    assert spice._ERR.search(spice.PAUSE_LINES.sub("", paused)) is None
    for bad in ("doAnalyses: Too many iterations without convergence\n",        # no stop before it
                paused + "Error: loop_tran: the DCO's frequency before the stop was not read\n",
                "timestep too small\ndoAnalyses: TRAN:  Timestep too small\n"):
        assert spice._ERR.search(spice.PAUSE_LINES.sub("", bad)) is not None


# ------------------------------------------------- the detector's decisions in the loop (R8)

def test_decisions_at_reads_the_latch_after_each_edge():
    t = np.linspace(0, 40e-9, 4001)
    er = np.where((t % 20e-9) < 10e-9, 0.0, 1.8)        # low in cycles 0, 2; high in 1, 3
    d = loop.decisions_at(t, er, np.array([0.0, 10e-9, 20e-9, 30e-9]), 1.8)
    assert d.tolist() == [0, 1, 0, 1]
    d = loop.decisions_at(t, 1.8 - er, np.array([0.0, 10e-9]), 1.8)     # inverted: swapped
    assert d.tolist() == [1, 0]
    with pytest.raises(ValueError):                     # an edge whose read lies past the record
        loop.decisions_at(t, er, np.array([39.5e-9]), 1.8)


def test_inloop_threshold_known_answer_and_not_clean():
    err = np.array([20, 11.0, 12.97, 11.49, 12.78, 11.52, 12.9]) * 1e-12
    d = np.array([0, 1, 0, 1, 0, 1, 0])
    th, clean = loop.inloop_threshold(err, d, 1, 6)
    assert th == pytest.approx((11.52 + 12.78) / 2 * 1e-12, abs=1e-16) and clean == 1
    assert loop.threshold_violations(err, d, th) == 0
    # decisions swapped (early at the late errors): no single threshold; class means' midpoint
    th2, clean2 = loop.inloop_threshold(err, 1 - d, 1, 6)
    assert clean2 == 0 and th2 == pytest.approx(np.mean(err[1:7]), rel=0.05)
    assert loop.threshold_violations(err[1:7], 1 - d[1:7], th) == 6
    with pytest.raises(ValueError):                     # one kind of decision only: no limit cycle
        loop.inloop_threshold(err, np.ones(7, int), 1, 6)


@pytest.mark.parametrize("d_step", [0, 1])
def test_model_step_takes_the_runs_limit_cycle_phase(d_step):
    from model.typed import typed_params
    p = typed_params("tt")
    e, shift, ok = bl.model_step(p, 27, 5, phase0_s=p["det_offset_s"], d_step=d_step)
    assert ok == 1 and abs(shift) <= bl.PARITY_SEARCH_PS * 1e-12
    assert int(e[bl.NSTEP] < p["det_offset_s"]) == d_step
    assert len(e) == bl.NCYC
    # the two phases differ at the step by about the limit cycle's swing, the same after it
    e0, _, _ = bl.model_step(p, 27, 5, phase0_s=p["det_offset_s"], d_step=1 - d_step)
    assert abs(e[bl.NSTEP] - e0[bl.NSTEP]) > 1e-12


def test_cycle_frequencies_and_wide_step_known_answer():
    # a DCO at 3.2 GHz + 0.6 MHz in plo cycles and - 0.6 MHz in phi cycles (a 1.2 MHz step), the
    # state changing 0.5 ns after each edge; the I code adds -14 kHz an LSB
    edges = np.arange(9) * 10e-9
    d = np.array([0, 1, 0, 1, 1, 1, 0, 1])
    ic = np.array([2050, 2052, 2050, 2052, 2054, 2056, 2058, 2056])
    fr = 3.2e9 + np.where(d == 1, -0.6e6, 0.6e6) - 14e3 * (ic - 2050)
    t = np.arange(0, 80.4e-9, 2e-12)
    k = np.clip(np.searchsorted(edges, t - 0.5e-9) - 1, 0, 7)
    ph = np.cumsum(fr[k]) * 2e-12
    v = np.sin(2 * np.pi * ph)
    f = loop.cycle_frequencies(t, v, edges)
    assert np.allclose(f, fr, rtol=0, atol=3e3)
    step, slope, rms = loop.wide_step(f, d, ic)
    assert step == pytest.approx(1.2e6, abs=5e3) and slope == pytest.approx(-14e3, abs=1e3)
    step2, _, _ = loop.wide_step(f, 1 - d, ic)          # the states swapped: the sign flips
    assert step2 == pytest.approx(-1.2e6, abs=5e3)
    with pytest.raises(ValueError):
        loop.wide_step(f, np.ones(8), ic)
    with pytest.raises(ValueError):                     # a cycle with too few DCO edges
        loop.cycle_frequencies(t, v, np.array([0.0, 2e-9]))


def test_centre_offset_known_answer_sign_and_bad_input():
    # a DCO whose base code B sits 150 kHz fast at the first cycle and creeps +20 kHz a cycle:
    # plo cycles 1.1 MHz above B, phi cycles 1.1 MHz below (a 2.2 MHz step); -14.7 kHz an I LSB
    d = np.array([1, 0, 0, 0, 1, 1, 0, 1, 0, 1, 0])
    ic = np.array([1658, 1658, 1660, 1658, 1658, 1660, 1658, 1660, 1658, 1660, 1658])
    n = np.arange(11)
    f = 3.2e9 + 0.15e6 + 20e3 * n + np.where(d == 1, -1.1e6, 1.1e6) - 14.7e3 * (ic - 1658)
    off, step, drift = loop.centre_offset(f, d, ic, 14.7e3, 3.2e9)
    assert off == pytest.approx(150e3, abs=1) and step == pytest.approx(2.2e6, abs=1)
    assert drift == pytest.approx(20e3, abs=1)
    # slow by the same, creeping the other way: the signs follow; the I LSB matters (x2 shows)
    f2 = f - 0.3e6 - 40e3 * n
    off2, _, drift2 = loop.centre_offset(f2, d, ic, 14.7e3, 3.2e9)
    assert off2 == pytest.approx(-150e3, abs=1) and drift2 == pytest.approx(-20e3, abs=1)
    assert abs(loop.centre_offset(f, d, ic, 29.4e3, 3.2e9)[0] - 150e3) > 5e3
    with pytest.raises(ValueError):
        loop.centre_offset(f, np.zeros(11), ic, 14.7e3, 3.2e9)       # one state only
    with pytest.raises(ValueError):
        loop.centre_offset(f[:5], d[:5], ic[:5], 14.7e3, 3.2e9)      # too few cycles
    with pytest.raises(ValueError):
        loop.centre_offset(f, d, ic, -14.7e3, 3.2e9)                 # a garbled LSB


# ---- div32's two branches (design review R22): the netlists as the benches hold them ------
def _cards(path):
    """A SPICE file's element lines, continuation lines joined, comments dropped, lower case."""
    out = []
    for line in open(path).read().lower().splitlines():
        if line.startswith("+") and out:
            out[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            out.append(line)
    return out


def _subckt_ports(path, name):
    for c in _cards(path):
        tok = c.split()
        if tok[:2] == [".subckt", name]:
            return [t for t in tok[2:] if "=" not in t]
    raise AssertionError(f"no subckt {name} in {path}")


def _instances(path, name):
    """(instance, nodes) of every instance of subckt `name` in a deck."""
    out = []
    for c in _cards(path):
        tok = [t for t in c.split() if "=" not in t]
        if tok and tok[0].startswith("x") and tok[-1] == name:
            out.append((tok[0], tok[1:-1]))
    return out


def _caps_on(path, node):
    """The capacitances (F) of the deck's plain capacitors from `node` to ground."""
    units = {"f": 1e-15, "p": 1e-12}
    out = []
    for c in _cards(path):
        tok = c.split()
        if tok[0].startswith("c") and len(tok) >= 4 and tok[1] == node and tok[2] == "0":
            v = tok[3]
            out.append(float(v[:-1]) * units[v[-1]] if v[-1] in units else float(v))
    return out


def test_div32_branches_every_bench_carries_the_logic_load():
    from pathlib import Path
    root = Path(__file__).resolve().parent.parent
    div_ports = _subckt_ports(root / "spice/divider.sp", "divider")
    top_ports = _subckt_ports(root / "spice/dunestrobe.sp", "dunestrobe")
    assert div_ports[2:4] == ["div32", "div32_lg"] and top_ports[2:4] == ["div32", "div32_lg"]
    # inside the divider: one kit driver a branch from the last stage's q, each on its route
    assert any(t[0] == "xdrv" and t[1] == "q32" and t[-1] == "div32_drivers"
               for t in (c.split() for c in _cards(root / "spice/divider.sp")))
    drv_ports = _subckt_ports(root / "spice/divider.sp", "div32_drivers")
    cards = _cards(root / "spice/divider.sp")
    drv = {t[6]: t[7] for t in (c.split() for c in cards)
           if t[0].startswith("x") and t[-1].startswith("sky130_fd_sc_hd__")}
    assert drv.get("div32", "").endswith("clkbuf_8") and drv.get("div32_lg", "").endswith("clkbuf_4")
    assert any(c.split()[:4] == ["cw_div32_lg", "div32_lg", "vss", "50f"] for c in cards)
    assert any(c.split()[:4] == ["cw_div32", "div32", "vss", "10f"] for c in cards)
    # every bench that holds the divider, the top or the divider's drivers (the detector
    # benches' stand-in) loads the logic's branch with 37 dfrtp_1 CLK pins (rtl/band_search.sv:
    # bin_q, gray_q, CW = 13; rtl/ref_watchdog.sv's div32 domain: 11) at 1.788 fF each
    pins = pytest.approx(37 * 1.788e-15, rel=0.01)
    seen = set()
    for deck in sorted((root / "benches").glob("*.sp")):
        for name, ports in (("divider", div_ports), ("dunestrobe", top_ports),
                            ("div32_drivers", drv_ports)):
            for inst, nodes in _instances(deck, name):
                assert len(nodes) == len(ports), f"{deck.name}: {inst} has the old port list"
                lg = nodes[ports.index("div32_lg")]
                assert pins in _caps_on(deck, lg), f"{deck.name}: no clock-pin load on {lg}"
                seen.add(deck.name)
    assert {"divider.sp", "div_noise.sp", "loop_tran.sp", "bbpd.sp", "pbank_delay.sp",
            "bbpd_noise.sp"} <= seen
    # the detector benches drive div through the divider's drivers only, no kit cell of their own
    for name in ("bbpd.sp", "pbank_delay.sp", "bbpd_noise.sp"):
        for c in _cards(root / "benches" / name):
            t = c.split()
            assert not (t[0].startswith("x") and t[-1].startswith("sky130_fd_sc_hd__")
                        and t[6].startswith("div")), f"{name}: {t[0]} drives div itself"
    # the transistor run feeds the logic's div input from the logic's branch, not a tie
    tran = _cards(root / "benches/loop_tran.sp")
    assert not any(c.split()[0] == "vdiv" for c in tran)
    adc = next(c for c in tran if c.startswith("aadc"))
    assert adc.split()[1:5] == ["[", "x1.ref", "rst_a", "early"] and adc.split()[5] == "div32_lg"
    # its threshold probes are high as long as the reference (5 ns - 40 ps), so that they fall
    # with the divided clock, and are read after both fell
    text = open(root / "benches/loop_tran.sp").read()
    assert "let pw = 5n - 40p" in text and "$&tp 40p 40p $&pw 1 ]" in text
    assert "let tq = tn + 5.5n" in text


def test_thresholds_side_by_side_known_values_and_missing():
    from dunestrobe.bench_loop import thresholds_side_by_side as tsb

    def nums(line):
        return dict(re.findall(r"(bench - loop|bench|loop) ([+-][\d.]+|none)", line))
    a = nums(tsb(24.84, 12.15))
    assert a["bench"] == "+24.84" and a["loop"] == "+12.15" and a["bench - loop"] == "+12.69"
    b = nums(tsb(8.2, 12.15))                           # the bench under the loop: the sign
    assert b["bench - loop"] == "-3.95"
    c = tsb(None, float("nan"))                         # missing figures are never numbers
    assert "bench none" in c and "loop none" in c and "bench - loop none" in c


def test_tran_run_refuses_a_start_threshold_it_cannot_place():
    # the run starts the reference xth before a divided edge; a missing or wild threshold
    # must stop it before any ngspice run (b is never reached)
    import pytest
    from dunestrobe.bench_loop import tran_run
    for bad in (float("nan"), float("inf"), 64.5, -80.0):
        with pytest.raises(ValueError):
            tran_run(None, 25, {"i_target": 2956.0}, 5, bad)


# ---- the settling run's deck, its source and the model of the same case (design review R28) --
FIT25 = {"ua": 0.094587691876, "ub": 9.10191083998e-07, "ud": 1.7804110077e-06}   # tt, band 25


def test_settle_deck_feeds_div32_to_the_logic_and_the_bench_knows_its_delays():
    from pathlib import Path
    deck = Path(__file__).resolve().parent.parent / "benches/loop_settle.sp"
    cards = _cards(deck)
    assert not any(c.split()[0] == "vdiv" for c in cards)            # no tie on the div input
    adc = next(c for c in cards if c.startswith("aadc")).split()
    assert adc[1:6] == ["[", "ref", "rst_a", "early", "div32"]         # position 3: div32
    logic = next(c for c in cards if c.startswith(".model logic d_cosim"))
    dac = next(c for c in cards if c.startswith(".model dac_logic"))
    d_cosim = float(re.search(r"delay=(\d+)p", logic).group(1)) * 1e-12
    t_rise = float(re.search(r"t_rise=(\d+)p", dac).group(1)) * 1e-12
    assert bl.SETTLE_I_DELAY == pytest.approx(d_cosim + t_rise / 2, abs=1e-15)
    text = deck.read_text()
    assert "c_src0={tref0+tedge/2}" in text and "print settle_ref_source_ns" in text
    assert "pulse(0 {vdd} {tref0} {tedge} {tedge} {tper/2-tedge} {tper})" in text


def test_settle_source_known_answer_and_missing():
    src, per = bl.settle_source({"settle_ref_source_ns": 20.02, "settle_ref_period_ns": 10.0})
    assert src == pytest.approx(20.02e-9, abs=1e-18) and per == pytest.approx(10e-9, abs=1e-18)
    for figs in ({"settle_ref_period_ns": 10.0}, {"settle_ref_source_ns": 20.02},
                 {"settle_ref_source_ns": float("nan"), "settle_ref_period_ns": 10.0},
                 {"settle_ref_source_ns": 20.02, "settle_ref_period_ns": 20.0}):
        with pytest.raises(RuntimeError):
            bl.settle_source(figs)


def test_settle_model_params_is_the_decks_dco_and_timing():
    from model.plant import DCO
    from model.params import load
    from model.typed import typed_params
    q = bl.settle_model_params(typed_params("tt"), 25, FIT25, -53.4e-12, 0.657e-9)
    p = load(q)
    dco = DCO(p)
    for i in (0, 2048, 3272, 4095):
        for pc in (28, 66, 68, 71, 108):
            assert dco.f(25, i, pc) == pytest.approx(f_of(FIT25, i, pc), rel=1e-12)
    assert (p.det_offset_s, p.det_sigma_s) == (-53.4e-12, 0.0)
    assert p.div_delay_s == pytest.approx(bl.SETTLE_I_DELAY, abs=1e-18)
    assert p.div_delay_s + p.pbank_lag_s == pytest.approx(0.657e-9, abs=1e-18)
    with pytest.raises(ValueError):                 # a P delay before the I lines': garbled
        bl.settle_model_params(typed_params("tt"), 25, FIT25, -53.4e-12, 0.1e-9)
    with pytest.raises(ValueError):
        bl.settle_model_params(typed_params("tt"), 25, FIT25, float("nan"), 0.657e-9)


def test_settle_model_hold_is_the_narrow_limit_cycle_after_its_own_flag():
    from model import loop as mloop
    from model.params import load
    from model.typed import typed_params
    q = bl.settle_model_params(typed_params("tt"), 25, FIT25, -53.4e-12, 0.657e-9)
    ipre = 3272
    fig, e, lk = bl.settle_model(q, 25, 5, ipre, 1.1e-9, 9, 20e-9)
    r = mloop.locked_run(load(q), 25, 5, bl.SETTLE_MODEL_NMAX, gear="narrow", icode=ipre,
                         phase0_s=1.1e-9, sigma_s=0.0)
    n = r.first(r.lock > 0)
    assert n > 0 and np.allclose(e, r.e, rtol=0, atol=0) and lk.tolist() == (r.lock > 0).tolist()
    assert fig["settle_model_lock_us"] == pytest.approx((20e-9 + n * T) * 1e6, abs=1e-9)
    pp = fig["settle_hold_model_pp_ps"]
    assert pp == pytest.approx(np.ptp(r.e[n + 9:n + 209]) * 1e12, abs=1e-9)
    # a bang-bang limit cycle of the narrow P steps (phi = B + 3, plo = B - 2 at k = 5), each
    # over the cycle after the P bank's switch: at least the larger step, at most both
    f = 3.2e9
    up = f_of(FIT25, ipre, P_BASE) - f_of(FIT25, ipre, P_BASE + 3)
    dn = f_of(FIT25, ipre, P_BASE - 2) - f_of(FIT25, ipre, P_BASE)
    a, b = (x / f * (T - 0.657e-9) * 1e12 for x in (up, dn))
    assert max(a, b) - 1e-3 <= pp <= a + b + 0.02
    with pytest.raises(ValueError):                 # a window past the model's course
        bl.settle_model(q, 25, 5, ipre, 1.1e-9, 10 ** 6, 20e-9)
