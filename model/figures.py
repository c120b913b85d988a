"""The model's corner figures (interfaces: model.figures.corner_figures).

`python3 -m model.figures PARAMS.json` prints `name = value` lines.  Every run has a fixed
seed; the stated reference noise (model.reference: white, 0.5 ps rms, an assumption printed
as ref_assumed_*) is injected wherever a figure is taken in lock with noise, never in the
noiseless deterministic-jitter run.

dj_pp_ps is the noiseless narrow-gear limit cycle's peak to peak from the continuous phase
(model.jitter: the output's phase between the reference edges), dj_edges_pp_ps the same at
the reference edges, dj_closed_*_ps their closed form (the P path's limit cycle alone, 2 s_P
continuous, the I path taken as settled).  The I path's part: dj_i_dither_ps = dj_pp_ps -
dj_closed_pp_ps (the simulated limit cycle with the I path's dither less the closed form
without it; its sign is kept), and dj_i_lsb_step_ps = I_LSB Tref / f_target, the move of the
divided edge in one reference cycle at one integral LSB (model.jitter's convention, as s_P =
(k/2) p_unit Tref / f).

jtf_bw_mhz / jtf_peak_db are the linearised loop's (model.linear, at the input condition
sigma_e_ps); jtf_sine_<A>pspp_* the per-cycle model's with a sinusoid of A ps pp on the
reference (model.jitter.sine_sweep).

With noise sources (the blocks bench's noise decks, tt only) the random-jitter estimate
(model.noise.rj_estimate) on the same linearised loop: rj_rms_ps and its parts, the DCO's part
split at jtf_bw_mhz (rj_dco_below_bw_ps, rj_dco_above_bw_ps), the I bank's quantisation at the
centre band's integral LSB (rj_quant_ps) and rj_with_quant_ps (rj_rms_ps and rj_quant_ps in
quadrature; rj_rms_ps stays the row's figure).
"""
from __future__ import annotations

import json
import sys
from pathlib import Path

import numpy as np

from . import jitter, linear, noise, reference
from . import logic as L
from . import lock_cases, loop
from .loop import trim_run
from .params import CornerParams, load
from .plant import DCO

PSTEP_TARGET_HZ = 150e3
LOCK_PHASES = (0.0, 0.5)                          # divided clock's lateness at reset, in Tref
LOCK_OFFSETS = tuple(np.round(np.arange(-4e-3, 4.01e-3, 5e-4), 6))
                                                  # reference offsets: the target moves over
                                                  # ~2.5 coarse bands, so the search's residual
                                                  # takes its whole range
LOCK_N_MAX = 40000                                # 400 us: a case not locked by then counts as 400
JTF_CHECK_MHZ = (0.5, 1.0, 2.0, 4.0, 8.0, 16.0)
JTF_CHECK_N = 16384
JTF_CHECK_AMP_S = 0.3e-12
WIDE_SETTLE_PHASE = 0.125                         # the settling run's case: 1.25 ns late,
WIDE_SETTLE_DF_HZ = -0.5e6                        # the integral code 0.5 MHz slow
WIDE_FSTEP_HZ = 1.0e6


def worst_of(values, target):
    """The value farthest from target (ties: the first)."""
    values = list(values)
    if not values:
        raise ValueError("worst_of: no values")
    return max(values, key=lambda v: abs(v - target))


def narrow_step_hz(p: CornerParams, band: int, k: int, icode: float) -> float:
    """f(plo) - f(phi) with the narrow codes of k at the integral code."""
    dco = DCO(p)
    return float(dco.f(band, icode, L.code_lo(k, False)) - dco.f(band, icode, L.code_hi(k, False)))


def pstep_figures(p: CornerParams, seed=1):
    """Narrow step at the trim's k in every band that holds f_target; the worst vs 150 kHz."""
    dco = DCO(p)
    out, errs = {}, []
    for b in range(64):
        if not dco.holds(b, p.f_target_hz):
            continue
        k, n1, n2, mean, u = trim_run(p, b, seed)
        out[b] = (k, narrow_step_hz(p, b, k, mean))
        true_u = (dco.f(b, mean, p.p_base - L.G) - dco.f(b, mean, p.p_base + L.G)) / (2 * L.G)
        errs.append(100 * (u / true_u - 1))
    if not out:
        raise ValueError("no band holds the target frequency")
    worst = worst_of([v[1] for v in out.values()], PSTEP_TARGET_HZ)
    return worst, out, worst_of(errs, 0.0)


def lock_times(p: CornerParams, seed=1, phases=LOCK_PHASES, offsets=LOCK_OFFSETS, n_max=LOCK_N_MAX):
    """Reset to lock flag (s) for each start case; -1 where it fails or times out."""
    res = {}
    for ph in phases:
        for off in offsets:
            r = loop.cold_start(p, phase0_s=ph * p.tref_s, ref_offset=off, seed=seed, n_max=n_max,
                                ref_rms=reference.REF_RMS_S)
            i = r.first(r.lock == 1)
            res[(ph, off)] = (float(r.t[i]) if i >= 0 else -1.0, r.logic)
    return res


def dj_pp(p: CornerParams, band, k, n=4000):
    """Peak-to-peak of the noiseless locked lateness in narrow gear (last 1024 cycles), from
    the continuous phase (model.jitter.dj_figures; its edges' figure is dj_edges_pp)."""
    cont, _, r = jitter.dj_figures(p, band, k, n)
    return cont, r


def jtf_check(p: CornerParams, band, k, sigma_e_s, seed=1, freqs_mhz=JTF_CHECK_MHZ,
              n=JTF_CHECK_N, amp=JTF_CHECK_AMP_S, ref_rms=reference.REF_RMS_S):
    """Sinusoidal reference jitter in the time-domain model against the linear h_ref.

    Returns rows (f_hz, |H| time domain dB, |h_ref| linear dB).
    """
    T = p.tref_s
    warm = 2500
    rows = []
    s_p, s_i, a, c = linear.steps(p, band, k, "narrow")
    for fm in freqs_mhz:
        m = max(1, int(round(fm * 1e6 * n * T)))
        f = m / (n * T)
        w = np.random.default_rng(seed + 77).standard_normal(warm + n + 2) * ref_rms
        sin = amp * np.sin(2 * np.pi * f * T * np.arange(warm + n + 2))
        jit = w + sin
        r = loop.locked_run(p, band, k, warm + n, gear="narrow", seed=seed, jitter=lambda i: float(jit[i]))
        if np.count_nonzero(r.state[warm:] == L.NARROW) != n:
            raise RuntimeError("the injection run left narrow gear")
        x = r.e[warm:] + jit[warm:warm + n]            # the divided edge's time
        ph = np.exp(-2j * np.pi * f * T * np.arange(warm, warm + n))
        h_td = np.sum(x * ph) / np.sum(sin[warm:warm + n] * ph)
        h_lin = linear.transfer_k(f, linear.K_BB / sigma_e_s, s_p, s_i, a, c, T)[0]
        rows.append((f, 20 * np.log10(abs(h_td)), 20 * np.log10(abs(h_lin))))
    return rows


def wide_figures(p: CornerParams, band=None, k=L.K_RESET, ki_wide=L.KI_WIDE, n=3000,
                 wide_mult=L.WIDE_MULT):
    """The wide gear's damping (design review R16), noiseless, hold_wide, k = 5.

    Settling case (the settling run's): divided clock 1.25 ns late, integral code 0.5 MHz slow.
    overshoot % = largest excursion past the threshold on the far side / the initial error;
    rings = excursions of alternating sign beyond 10% of the initial error; settle = last
    cycle outside +-10 ps of the threshold; lock = the lock detector's first lock.
    Frequency case: locked, the DCO steps +1 MHz; overshoot of the integral path's frequency
    past its final value, % of the step.
    """
    band = linear.centre_band(p) if band is None else band
    dco = DCO(p)
    lsb = dco.i_lsb_hz(band)
    ic = dco.icode_for(band, p.f_target_hz) - WIDE_SETTLE_DF_HZ / lsb
    r = loop.locked_run(p, band, k, n, gear="wide", icode=int(round(ic)), sigma_s=0.0,
                        phase0_s=WIDE_SETTLE_PHASE * p.tref_s, ki_wide=ki_wide, wide_mult=wide_mult)
    x = r.e - p.det_offset_s
    x0 = x[0]
    cross = np.flatnonzero(np.sign(x[1:]) != np.sign(x[:-1]))
    over = float(np.max(-np.sign(x0) * x[cross[0]:])) if len(cross) else 0.0
    big = np.abs(x) > 0.1 * abs(x0)
    sg = np.sign(x[big])
    rings = int(np.count_nonzero(sg[1:] != sg[:-1]))
    out = np.flatnonzero(np.abs(x) > 10e-12)
    settle = float(r.t[out[-1] + 1]) if len(out) and out[-1] + 1 < len(r.t) else float("nan")
    lg_lock = _first_wide_lock(p, band, k, int(round(ic)), ki_wide, n, wide_mult)
    # frequency step
    n0 = 1000
    ic0 = int(round(dco.icode_for(band, p.f_target_hz)))
    r2 = loop.locked_run(p, band, k, n0 + 2000, gear="wide", icode=ic0, sigma_s=0.0, ki_wide=ki_wide,
                         wide_mult=wide_mult,
                         f_offset_hz=lambda i: WIDE_FSTEP_HZ if i >= n0 else 0.0)
    fi = -(r2.icode - np.mean(r2.icode[n0 - 200:n0])) * lsb        # the I path's correction (Hz)
    final = np.mean(fi[-500:])
    fover = max(0.0, float(np.max((fi[n0:] - final) * np.sign(final)))) / abs(WIDE_FSTEP_HZ) * 100
    xe = r2.e[n0:] - p.det_offset_s
    return {
        "wide_overshoot_pct": 100 * over / abs(x0),
        "wide_rings": rings,
        "wide_settle_us": settle * 1e6,
        "wide_lock_us": lg_lock,
        "wide_fstep_overshoot_pct": fover,
        "wide_fstep_peak_ps": float(np.max(np.abs(xe))) * 1e12,
        "wide_limit_pp_ps": float(np.ptp(r2.e[n0 - 512:n0])) * 1e12,
    }, r


def _first_wide_lock(p, band, k, ic, ki_wide, n, wide_mult=L.WIDE_MULT):
    lg = L.Logic(settle=L.SETTLE_COSIM, ovr_band=band, ovr_icode=ic, ovr_k=k, hold_wide=True,
                 ki_wide=ki_wide, wide_mult=wide_mult)
    r = loop.simulate(p, lg, n, phase0_s=WIDE_SETTLE_PHASE * p.tref_s, sigma_s=0.0,
                      stop=lambda g, i: bool(g.ld.locked))
    return float(r.t[-1]) * 1e6 if lg.ld.locked else -1.0


def corner_figures(p, seed=1, noise_sources=None) -> dict:
    """dj_pp_ps and its parts, jtf_bw_mhz, jtf_peak_db, lock_time_us, pstep_khz, wide_*, and
    checks (module docstring); with noise_sources (model.noise) rj_rms_ps and its parts, the
    DCO's split at the bandwidth and the quantisation."""
    p = load(p)
    fig = {}
    band = linear.centre_band(p)
    k = linear.default_k(p, band, seed)
    fig["model_band"] = band
    fig["model_k"] = k
    # narrow step at the trim's k, every band that holds the target
    worst, per_band, trim_err = pstep_figures(p, seed)
    fig["pstep_khz"] = worst / 1e3
    for b, (kb, st) in per_band.items():
        fig[f"pstep_b{b}_khz"] = st / 1e3
        fig[f"pstep_b{b}_k"] = kb
    fig["trim_unit_err_pct"] = trim_err
    # deterministic jitter (noiseless): the continuous phase, the edges, the closed form
    cont, edges, r_dj = jitter.dj_figures(p, band, k)
    fig["dj_pp_ps"] = cont * 1e12
    fig["dj_edges_pp_ps"] = edges * 1e12
    s_p, _, a_lag, _ = linear.steps(p, band, k, "narrow")
    lc = jitter.limit_cycle(s_p, a_lag, p.det_offset_s)
    fig["dj_closed_pp_ps"] = lc["cont_pp_s"] * 1e12
    fig["dj_closed_edges_pp_ps"] = lc["edges_pp_s"] * 1e12
    fig["dj_i_dither_ps"] = fig["dj_pp_ps"] - fig["dj_closed_pp_ps"]
    i_lsb = float(DCO(p).i_lsb_hz(band, p.f_target_hz))
    fig["dj_i_lsb_step_ps"] = i_lsb * p.tref_s / p.f_target_hz * 1e12
    # linear loop and its input condition: sigma_e from a run with the reference noise; its
    # parts: the noiseless limit cycle's rms, the reference's rms, the detector's sigma
    se = linear.sigma_e(p, band, k, "narrow", seed)
    fig["sigma_e_ps"] = se * 1e12
    fig["sigma_e_lc_ps"] = float(np.std(r_dj.e[-jitter.DJ_WINDOW:])) * 1e12
    fig["sigma_e_ref_rms_ps"] = reference.REF_RMS_S * 1e12
    fig["sigma_e_det_ps"] = p.det_sigma_s * 1e12
    lin = linear.linear_loop(p, "narrow", k, se, band)
    bw = lin.bandwidth()
    fig["jtf_bw_mhz"] = bw / 1e6
    fig["jtf_peak_db"] = lin.peak_db()
    rows = jtf_check(p, band, k, se, seed)
    errs = []
    for fr, td, lin_db in rows:
        fig[f"jtf_check_{fr / 1e6:.3g}mhz_td_db"] = td
        fig[f"jtf_check_{fr / 1e6:.3g}mhz_lin_db"] = lin_db
        errs.append(td - lin_db)
    fig["jtf_check_max_db_err"] = float(worst_of(errs, 0.0))
    # the per-cycle model's jitter transfer against the sinusoid's amplitude (narrow gear held)
    for amp in jitter.SINE_AMPS_PP_S:
        sw = jitter.sine_sweep(p, band, k, amp, seed)
        fig[f"jtf_sine_{amp * 1e12:g}pspp_bw_mhz"] = sw["bw_hz"] / 1e6
        fig[f"jtf_sine_{amp * 1e12:g}pspp_peak_db"] = sw["peak_db"]
    # cold start
    lt = lock_times(p, seed)
    times = [v[0] for v in lt.values()]
    fig["lock_cases"] = len(times)
    fig["lock_fails"] = int(sum(t < 0 for t in times))
    cap = LOCK_N_MAX * p.tref_s
    times = [t if t >= 0 else cap for t in times]       # no lock (FAIL or time-out): the cap
    fig["lock_time_us"] = max(times) * 1e6
    fig["lock_time_best_us"] = min(times) * 1e6
    fig["lock_timeouts"] = int(sum(v[1].timeouts > 0 for v in lt.values()))
    # wide gear damping (R16)
    wf, _ = wide_figures(p, band)
    fig.update(wf)
    # the lock flag's truth: frequency and reference steps after lock, periodic reference
    # jitter at cold start (design review R20, R21, R30 to R32; docs/logic.md)
    fig.update(lock_cases.lock_case_figures(p, seed))
    # the reference the figures with noise assume (model.reference), and the random jitter
    fig["ref_assumed_l_dbc_hz"] = reference.REF_L_DBC_HZ
    fig["ref_assumed_rms_ps"] = reference.REF_RMS_S * 1e12
    if noise_sources is not None:
        nz = noise.rj_estimate(p, noise_sources, transfer=lambda pp, ff: lin.h(ff),
                               bw_hz=bw, i_lsb_hz=i_lsb)
        fig.update({kk: v for kk, v in nz.items() if isinstance(v, (int, float))})
    return fig


def main(argv=None):
    """python3 -m model.figures PARAMS.json [NOISE_SOURCES.json]: the second, a sources dict of
    model.noise (the blocks bench's noise decks, noise_sources.json), adds the rj figures."""
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (1, 2):
        print("usage: python3 -m model.figures PARAMS.json [NOISE_SOURCES.json]",
              file=sys.stderr)
        return 2
    p = load(argv[0])
    src = None
    if len(argv) == 2:
        try:
            src = json.loads(Path(argv[1]).read_text())
        except (OSError, json.JSONDecodeError) as e:
            raise ValueError(f"noise sources: cannot read {argv[1]}: {e}") from e
    print(f"corner = {p.corner}")
    for k, v in corner_figures(p, noise_sources=src).items():
        print(f"{k} = {v:.6g}" if isinstance(v, float) else f"{k} = {v}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
