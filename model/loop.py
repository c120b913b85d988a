"""The time-domain loop: one step per reference cycle, the phase integrated exactly inside it.

At reference edge n (time t_n = n Tr + j_n, Tr = tref / (1 + ref_offset), j_n the reference's
time jitter or step):
  1. the detector sees the divided edge's lateness e_n = (m - psi_n) n_div / f and decides d_n;
  2. the logic clocks with early = d_{n-1} and the div32 count (13 bits) of two edges before (its
     synchroniser) and registers the band, icode and P codes of cycle n;
  3. the P bank takes d_n ? phi : plo at t_n + pbank_lag; the divided phase advances
     psi_{n+1} = psi_n + [f_prev D + f_mid lag + f_new (T - D - lag)] / n_div  (plant.advance).
Returns per-cycle records (Run).
"""
from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np

from . import logic as L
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
    logic: object

    def first(self, mask) -> int:
        idx = np.flatnonzero(mask)
        return int(idx[0]) if len(idx) else -1


def simulate(p: CornerParams, lg, n_cycles: int, phase0_s=0.0, ref_offset=0.0, seed=1,
             jitter=None, sigma_s=None, stop=None, f_offset_hz=0.0) -> Run:
    """Run the loop from reset for up to n_cycles reference edges.

    lg: a logic.Logic (or any object with clock(early, count) and band/icode/phi/plo);
    phase0_s: the divided clock's lateness at the first edge; ref_offset: the reference's
    relative frequency offset; jitter(n) -> s: the reference edge's time offset;
    stop(lg, n) -> bool ends the run early (after the cycle's record); f_offset_hz moves the
    whole DCO (a frequency step: a callable f_offset_hz(n) or a number).
    """
    dco = DCO(p)
    det = Detector(p, np.random.default_rng(seed), sigma_s)
    u0, ui, up = dco.u0.tolist(), dco.ui.tolist(), dco.up.tolist()
    nd, Bc = p.n_div, p.p_base
    D, lag = p.div_delay_s, p.pbank_lag_s
    Tr = p.tref_s / (1.0 + ref_offset)
    fo = f_offset_hz if callable(f_offset_hz) else (lambda n, v=float(f_offset_hz): v)

    def fq(b, i, pc, n):
        return 1.0 / math.sqrt(u0[b] + ui[b] * i + up[b] * (pc - Bc)) + fo(n)

    rec = {k: np.zeros(n_cycles) for k in ("t", "e", "f")}
    reci = {k: np.zeros(n_cycles, dtype=np.int64) for k in ("d", "band", "icode", "pcode", "state", "lock")}
    band, icode, pc = lg.band, lg.icode, Bc
    f_cur = fq(band, icode, pc, 0)
    psi = -phase0_s * f_cur / nd
    psi_hist = [psi, psi]
    d_prev = 0
    tn = jitter(0) if jitter else 0.0
    last = n_cycles
    for n in range(n_cycles):
        e = (round(psi) - psi) * nd / f_cur
        d = det.decide(e)
        cnt = int(math.floor(psi_hist[-2])) % L.COUNT_MOD
        lg.clock(d_prev, cnt)
        band, icode = lg.band, lg.icode
        pn = lg.phi if d else lg.plo
        f_mid = fq(band, icode, pc, n)
        f_new = fq(band, icode, pn, n)
        t_next = (n + 1) * Tr + (jitter(n + 1) if jitter else 0.0)
        T = t_next - tn
        a = min(D, T)
        b = min(D + lag, T)
        psi_next = psi + (f_cur * a + f_mid * (b - a) + f_new * (T - b)) / nd
        rec["t"][n], rec["e"][n], rec["f"][n] = tn, e, f_new
        reci["d"][n], reci["band"][n], reci["icode"][n] = d, band, icode
        reci["pcode"][n], reci["state"][n] = pn, getattr(lg, "state", 0)
        reci["lock"][n] = getattr(lg, "lock", 0)
        psi_hist = [psi_hist[-1], psi]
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
    jit = None
    if ref_rms > 0:
        j = np.random.default_rng(seed + 1000).standard_normal(n_max + 2) * ref_rms
        jit = lambda i: float(j[i])

    def stop(lgc, n):
        if lgc.state == L.FAIL:
            return True
        if seen["n"] is None and lgc.lock:
            seen["n"] = n
        return seen["n"] is not None and n >= seen["n"] + extra

    return simulate(p, lg, n_max, phase0_s=phase0_s, ref_offset=ref_offset, seed=seed,
                    stop=stop, sigma_s=sigma_s, jitter=jit)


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
             f_offset_hz=0.0):
    """The transistor run's case: presets, d_cosim's SETTLE of 4, the reference stepped late.

    Reference edges 0..n_before are on time, later ones step_s late (the transistor run's
    step after its twelfth cycle).  f_offset_hz: the DCO moved as in simulate (a number, or a
    callable of the cycle: a DCO that creeps).  Returns (t_ref_edges, phase_error_s) over
    n_before + n_after edges, the error positive when the divided clock is late.
    """
    n = n_before + n_after
    lg = L.Logic(settle=L.SETTLE_COSIM, ovr_band=band, ovr_icode=int(icode), ovr_k=k,
                 hold_wide=(gear == "wide"), ki_wide=ki_wide, wide_mult=wide_mult)
    r = simulate(p, lg, n, phase0_s=phase0_s, seed=seed, f_offset_hz=f_offset_hz,
                 jitter=lambda i: step_s if i > n_before else 0.0)
    return r.t, r.e
