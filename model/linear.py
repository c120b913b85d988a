"""The linearised loop (architecture: Model; design review R1, R2).

Detector gain K = sqrt(2/pi) / sigma_e (decisions of +-1 per second of lateness), sigma_e
the rms error the decision sees in lock, sqrt(var(e) + det_sigma^2), e the lateness from the
time-domain run (limit cycle and noise, with the stated reference noise REF_RMS_S injected).  Per cycle the divided edge moves (x: its time, u = +-1
the decision, + = early, which slows the DCO):

    x_{n+1} - x_n = s_P [(1 - a) u_n + a u_{n-1}] + v_n,
    v_n = v_{n-1} + s_I [(1 - c) u_{n-1} + c u_{n-2}]     (I lines follow one cycle later)

with a = (pbank_lag + div_delay)/Tref (the P bank moves after the sample, the divided clock
sees it div_delay later), c = div_delay/Tref, s_P = h p_unit Tref/f (h = k/2 narrow, min(8k, 59) wide),
s_I = KI/32 * I_LSB * Tref/f.  So, with u = -K (x - r):

    G(z) = s_P [(1 - a) + a z^-1] + s_I z^-1 [(1 - c) + c z^-1] / (1 - z^-1)
    h_ref = K G / (z - 1 + K G),   h_dco = (z - 1) / (z - 1 + K G),   z = exp(j 2 pi f Tref).
"""
from __future__ import annotations

import math
import numpy as np

from . import logic as L
from . import loop
from .params import CornerParams
from .plant import DCO

REF_RMS_S = 0.5e-12     # the stated reference condition: white, -150 dBc/Hz at 100 MHz, 0.5 ps rms
K_BB = math.sqrt(2 / math.pi)


def centre_band(p: CornerParams) -> int:
    """The band that holds f_target nearest mid-scale integral."""
    dco = DCO(p)
    held = [b for b in range(64) if dco.holds(b, p.f_target_hz)]
    if not held:
        raise ValueError("no band holds the target frequency")
    return min(held, key=lambda b: abs(dco.icode_for(b, p.f_target_hz) - 2047.5))


def steps(p: CornerParams, band: int, k: int, gear="narrow", ki_narrow=L.KI_NARROW,
          ki_wide=L.KI_WIDE):
    """(s_P, s_I, a, c): the P and I corrections per decision (s of divided-edge time), delays."""
    dco = DCO(p)
    f = p.f_target_hz
    T = p.tref_s
    h = k / 2 if gear == "narrow" else L.wide_h(k)
    ki = ki_narrow if gear == "narrow" else ki_wide
    s_p = h * dco.p_unit_at(band, f) * T / f
    s_i = ki / 32 * dco.i_lsb_hz(band, f) * T / f
    return s_p, s_i, (p.pbank_lag_s + p.div_delay_s) / T, p.div_delay_s / T


def loop_gain(z, K, s_p, s_i, a, c):
    zi = 1 / z
    return K * (s_p * ((1 - a) + a * zi) + s_i * zi * ((1 - c) + c * zi) / (1 - zi))


def transfer_k(f_hz, K, s_p, s_i, a, c, T):
    z = np.exp(2j * np.pi * np.asarray(f_hz, float) * T)
    kg = loop_gain(z, K, s_p, s_i, a, c)
    den = z - 1 + kg
    return kg / den, (z - 1) / den


def white_ref_jitter(n: int, rms: float, seed: int):
    j = np.random.default_rng(seed + 1000).standard_normal(n + 2) * rms
    return lambda i: float(j[i])


_CACHE: dict = {}


def _cached(key, p, fn):
    """A per-CornerParams cache (the params object is kept so its id is not reused)."""
    full = (id(p),) + key
    if full not in _CACHE:
        _CACHE[full] = (p, fn())
    return _CACHE[full][1]


def _sigma_e(p, band, k, gear, seed, n, ref_rms, sigma_s=None):
    jit = white_ref_jitter(n, ref_rms, seed) if ref_rms > 0 else None
    r = loop.locked_run(p, band, k, n, gear=gear, seed=seed, jitter=jit, sigma_s=sigma_s)
    ok = r.state == (L.NARROW if gear == "narrow" else L.WIDE)
    idx = np.flatnonzero(ok)
    if len(idx) < n // 4:
        raise RuntimeError(f"the {gear} run did not reach its gear ({len(idx)} cycles)")
    e = r.e[idx[0] + 256:]                       # after the gear's first transient
    sd = p.det_sigma_s if sigma_s is None else sigma_s
    return float(np.sqrt(np.var(e) + sd ** 2))    # what the decision sees: lateness + its noise


def sigma_e(p: CornerParams, band=None, k=None, gear="narrow", seed=1, n=6000, ref_rms=REF_RMS_S):
    """rms error at the decision in lock from the time-domain run: sqrt(var(e) + det_sigma^2),
    e the lateness (limit cycle, reference noise and the loop's response to both)."""
    band = centre_band(p) if band is None else band
    k = default_k(p, band) if k is None else k
    return _cached(("sigma_e", band, k, gear, seed, n, ref_rms), p,
                   lambda: _sigma_e(p, band, k, gear, seed, n, ref_rms))


def default_k(p: CornerParams, band=None, seed=1) -> int:
    """The k the model's trim picks in the band (the centre band by default)."""
    band = centre_band(p) if band is None else band
    from .figures import trim_run
    return _cached(("k", band, seed), p, lambda: trim_run(p, band, seed=seed)[0])


def transfer(p: CornerParams, f_hz, gear="narrow", k=None, sigma_e_s=None, band=None):
    """(h_ref, h_dco) at f_hz: reference/detector/divider time jitter -> output, DCO -> output."""
    band = centre_band(p) if band is None else band
    k = default_k(p, band) if k is None else k
    se = sigma_e(p, band, k, gear) if sigma_e_s is None else sigma_e_s
    s_p, s_i, a, c = steps(p, band, k, gear)
    return transfer_k(f_hz, K_BB / se, s_p, s_i, a, c, p.tref_s)


def bw_peak(f_hz, h):
    """(-3 dB bandwidth in Hz, peaking in dB) of |h| over the grid f_hz (ascending)."""
    mag = 20 * np.log10(np.abs(h))
    peak = float(max(0.0, mag.max()))
    half = -10 * np.log10(2.0)                     # half power
    below = np.flatnonzero(mag < half)
    if not len(below):
        return float("nan"), peak
    i = below[0]
    if i == 0:
        return float(f_hz[0]), peak
    f0, f1, m0, m1 = f_hz[i - 1], f_hz[i], mag[i - 1], mag[i]
    return float(f0 + (f1 - f0) * (half - m0) / (m1 - m0)), peak
