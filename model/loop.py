"""The time-domain loop: one step per reference cycle, the phase integrated exactly inside it.

At reference edge n (time t_n = n Tr + j_n, Tr = tref / (1 + ref_offset), j_n the reference's
time jitter or step):
  1. the detector sees the divided edge's lateness e_n = (m - psi_n) n_div / f and decides d_n
     (plant.lateness, plant.Detector);
  2. the logic clocks with early = d_{n-1} and the div32 count (13 bits) of two edges before (its
     synchroniser) and registers the band, icode and P codes of cycle n;
  3. the P bank takes d_n ? phi : plo at t_n + pbank_lag; the divided phase advances
     psi_{n+1} = psi_n + [f_prev a + f_mid (b - a) + f_new (T - b)] / n_div  (plant.cycle,
     a = D, b = D + lag clipped to the cycle) with every f from plant.DCO.f1.
Returns per-cycle records (Run), with the phase at the cycle's two breaks (plant.cycle) for
the output's phase between the edges (model/jitter.py).
"""
from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np

from . import logic as L
from . import plant, reference
from .params import CornerParams
from .plant import DCO, Detector


@dataclass
class Run:
    t: np.ndarray          # reference edge times (s)
    e: np.ndarray          # divided edge's lateness at each reference edge (s), + = late
    d: np.ndarray          # decisions (1 = early)
    band: np.ndarray
    icode: np.ndarray
    pcode: np.ndarray      # P code after the lag in each cycle
    state: np.ndarray
    lock: np.ndarray
    f: np.ndarray          # DCO frequency after the lag in each cycle (Hz)
    psi: np.ndarray        # divided clock's phase at each reference edge (divided cycles)
    f_mid: np.ndarray      # frequency between the breaks: the new I code, the old P code (Hz)
    psi_d: np.ndarray      # divided phase at t_n + div_delay (the I lines reach the divided clock)
    psi_p: np.ndarray      # divided phase at t_n + div_delay + pbank_lag (the P bank reaches it)
    logic: object

    def first(self, mask) -> int:
        idx = np.flatnonzero(mask)
        return int(idx[0]) if len(idx) else -1


def simulate(p: CornerParams, lg, n_cycles: int, phase0_s=0.0, ref_offset=0.0, seed=1,
             jitter=None, sigma_s=None, stop=None, f_offset_hz=0.0, decisions=None) -> Run:
    """Run the loop from reset for up to n_cycles reference edges.

    lg: a logic.Logic (or any object with clock(early, count) and band/icode/phi/plo);
    phase0_s: the divided clock's lateness at the first edge; ref_offset: the reference's
    relative frequency offset; jitter(n) -> s: the reference edge's time offset;
    stop(lg, n) -> bool ends the run early (after the cycle's record); f_offset_hz moves the
    whole DCO (a frequency step: a callable f_offset_hz(n) or a number).  decisions: the
    detector's decision at every edge given (a replay: another run's decisions, 1 = early,
    through this plant and logic; the detector is then not consulted), at least n_cycles.
    """
    dco = DCO(p)
    det = Detector(p, np.random.default_rng(seed), sigma_s)
    f1, decide = dco.f1, det.decide
    lateness, cycle = plant.lateness, plant.cycle
    nd = p.n_div
    D, lag = p.div_delay_s, p.pbank_lag_s
    Tr = p.tref_s / (1.0 + ref_offset)
    if decisions is not None:
        decisions = [int(x) for x in decisions]
        if len(decisions) < n_cycles or any(x not in (0, 1) for x in decisions):
            raise ValueError("a replay needs a decision of 0 or 1 at every edge")
    fo = f_offset_hz if callable(f_offset_hz) else (lambda n, v=float(f_offset_hz): v)
    cmod = L.COUNT_MOD

    keys_f = ("t", "e", "f", "psi", "f_mid", "psi_d", "psi_p")
    keys_i = ("d", "band", "icode", "pcode", "state", "lock")
    rec = {k: np.zeros(n_cycles) for k in keys_f}
    reci = {k: np.zeros(n_cycles, dtype=np.int64) for k in keys_i}
    r_t, r_e, r_f, r_psi, r_fm, r_pd, r_pp = (rec[k] for k in keys_f)
    r_d, r_band, r_ic, r_pc, r_st, r_lk = (reci[k] for k in keys_i)
    band, icode, pc = lg.band, lg.icode, p.p_base
    f_cur = f1(band, icode, pc) + fo(0)
    psi = -phase0_s * f_cur / nd
    psi_2, psi_1 = psi, psi           # the phase two edges and one edge before (the count's)
    d_prev = 0
    tn = jitter(0) if jitter else 0.0
    last = n_cycles
    for n in range(n_cycles):
        e = lateness(psi, f_cur, nd)
        d = decide(e) if decisions is None else decisions[n]
        lg.clock(d_prev, int(math.floor(psi_2)) % cmod)
        band, icode = lg.band, lg.icode
        pn = lg.phi if d else lg.plo
        off = fo(n)
        f_mid = f1(band, icode, pc) + off
        f_new = f1(band, icode, pn) + off
        t_next = (n + 1) * Tr + (jitter(n + 1) if jitter else 0.0)
        r_pd[n], r_pp[n], psi_next = cycle(psi, t_next - tn, D, lag, f_cur, f_mid, f_new, nd)
        r_t[n], r_e[n], r_f[n], r_psi[n], r_fm[n] = tn, e, f_new, psi, f_mid
        r_d[n], r_band[n], r_ic[n], r_pc[n] = d, band, icode, pn
        r_st[n], r_lk[n] = getattr(lg, "state", 0), getattr(lg, "lock", 0)
        psi_2, psi_1 = psi_1, psi
        psi, f_cur, pc, d_prev, tn = psi_next, f_new, pn, d, t_next
        if stop is not None and stop(lg, n):
            last = n + 1
            break
    return Run(logic=lg, **{k: v[:last] for k, v in rec.items()}, **{k: v[:last] for k, v in reci.items()})


def cold_start(p: CornerParams, phase0_s=0.0, ref_offset=0.0, seed=1, n_max=30000,
               extra=0, ki_wide=L.KI_WIDE, sigma_s=None, m=L.M_DEFAULT, wide_mult=L.WIDE_MULT,
               ref_rms=0.0) -> Run:
    """Reset to lock: SETTLE, band search, recount, wide lock, RECENTRE, trim, narrow lock.

    Stops `extra` cycles after the lock flag first rises (or at n_max, or in FAIL).
    """
    lg = L.Logic(ki_wide=ki_wide, m=m, wide_mult=wide_mult)
    seen = {"n": None}
    jit = reference.white_jitter(n_max, ref_rms, seed) if ref_rms > 0 else None

    def stop(lgc, n):
        if lgc.state == L.FAIL:
            return True
        if seen["n"] is None and lgc.lock:
            seen["n"] = n
        return seen["n"] is not None and n >= seen["n"] + extra

    return simulate(p, lg, n_max, phase0_s=phase0_s, ref_offset=ref_offset, seed=seed,
                    stop=stop, sigma_s=sigma_s, jitter=jit)


def reach_hz(p: CornerParams, m: int = L.M_DEFAULT) -> tuple:
    """The lowest and highest 32 f_ref (Hz) that the logic calibrates to, P at B (docs/logic.md,
    "The reach").

    High end: the lower of band 0's frequency at I_LOW (a wide lock below I_LOW in band 0 asks
    RECENTRE for a step past band 0: FAIL) and the recount's limit, N = M - TOL_RC with band 0
    at the start icode (N = M f / (32 f_ref)).  Low end: the higher of band 63's frequency at
    I_HIGH and N = M + TOL_RC in band 63.  The count's own resolution (N reads one either
    side) blurs the recount's limit by a count, 1/M of the frequency.
    """
    d = DCO(p)
    b = p.p_base
    hi = min(d.f1(0, L.I_LOW, b), d.f1(0, L.I_MID, b) * m / (m - L.TOL_RC))
    lo = max(d.f1(63, L.I_HIGH, b), d.f1(63, L.I_MID, b) * m / (m + L.TOL_RC))
    return lo, hi


def locked_run(p: CornerParams, band: int, k: int, n: int, gear="narrow", seed=1, icode=None,
               phase0_s=None, jitter=None, sigma_s=None, ki_wide=L.KI_WIDE,
               f_offset_hz=0.0, ref_offset=0.0, wide_mult=L.WIDE_MULT) -> Run:
    """A run from the band's 3.2 GHz integral code in one gear (band, icode, k overridden).

    gear "narrow": SETTLE_COSIM edges, WIDE until the lock detector locks, then NARROW;
    "wide": hold_wide.  The divided clock starts at the detector's threshold unless phase0_s.
    """
    dco = DCO(p)
    ic = int(round(dco.icode_for(band, p.f_target_hz * (1 + ref_offset)))) if icode is None else icode
    ic = max(0, min(4095, ic))
    lg = L.Logic(settle=L.SETTLE_COSIM, ovr_band=band, ovr_icode=ic, ovr_k=k,
                 hold_wide=(gear == "wide"), ki_wide=ki_wide, wide_mult=wide_mult)
    ph = p.det_offset_s if phase0_s is None else phase0_s
    return simulate(p, lg, n, phase0_s=ph, seed=seed, jitter=jitter, sigma_s=sigma_s,
                    f_offset_hz=f_offset_hz, ref_offset=ref_offset)


def step_run(p: CornerParams, band, icode, k, step_s=20e-12, n_before=12, n_after=14,
             gear="wide", phase0_s=0.0, seed=1, ki_wide=L.KI_WIDE, wide_mult=L.WIDE_MULT,
             f_offset_hz=0.0, decisions=None):
    """The transistor run's case: presets, d_cosim's SETTLE of 4, the reference stepped late.

    Reference edges 0..n_before are on time, later ones step_s late (the transistor run's
    step after its twelfth cycle).  f_offset_hz: the DCO moved as in simulate (a number, or a
    callable of the cycle: a DCO that creeps).  decisions: the run's decisions at every edge,
    replayed through the model's plant and logic (simulate).  Returns (t_ref_edges, phase_error_s) over
    n_before + n_after edges, the error positive when the divided clock is late.
    """
    n = n_before + n_after
    lg = L.Logic(settle=L.SETTLE_COSIM, ovr_band=band, ovr_icode=int(icode), ovr_k=k,
                 hold_wide=(gear == "wide"), ki_wide=ki_wide, wide_mult=wide_mult)
    r = simulate(p, lg, n, phase0_s=phase0_s, seed=seed, f_offset_hz=f_offset_hz,
                 jitter=lambda i: step_s if i > n_before else 0.0, decisions=decisions)
    return r.t, r.e


def trim_run(p: CornerParams, band: int, seed=1, ref_rms=reference.REF_RMS_S, ki_wide=L.KI_WIDE):
    """The model's trim in one band from its 3.2 GHz integral code (band overridden), with the
    stated reference noise.

    Returns (k, N1, N2, mean icode, unit estimate 16/(Tref G) (1/N1 + 1/N2)/2 in Hz).
    """
    dco = DCO(p)
    ic = int(round(dco.icode_for(band, p.f_target_hz)))
    lg = L.Logic(settle=L.SETTLE_COSIM, ovr_band=band, ovr_icode=max(0, min(4095, ic)),
                 ki_wide=ki_wide)
    jit = reference.white_jitter(12000, ref_rms, seed) if ref_rms > 0 else None
    simulate(p, lg, 12000, phase0_s=p.det_offset_s, seed=seed, jitter=jit,
             stop=lambda g, n: g.state in (L.NARROW, L.FAIL))
    if lg.state != L.NARROW:
        raise RuntimeError(f"band {band}: the trim did not end in NARROW "
                           f"(state {L.STATE_NAMES[lg.state]})")
    u = 16 / (p.tref_s * L.G) * (1 / lg.n1 + 1 / lg.n2) / 2
    return lg.k, lg.n1, lg.n2, lg.mean, u
