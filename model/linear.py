"""The linearised loop (architecture: Model; design review R1, R2).

Detector gain K = sqrt(2/pi) / sigma_e (decisions of +-1 per second of lateness): the mean
slope of sign(e + noise) for a normal error of rms sigma_e.  sigma_e is the linearisation's
input condition: the rms error the decision sees in narrow-gear lock,
sqrt(var(e) + det_sigma^2), e the lateness of a per-cycle run with the stated reference noise
(model.reference: 0.5 ps rms white) injected, so it holds the limit cycle, the reference noise
and the loop's response to both (sigma_e).  A larger input (a sinusoid of several ps) makes
the error larger, K smaller and the bandwidth lower: model.jitter measures that.

Per cycle the divided edge moves (x: its time, u = +-1 the decision, + = early, which slows
the DCO):

    x_{n+1} - x_n = s_P [(1 - a) u_n + a u_{n-1}] + v_n,
    v_n = v_{n-1} + s_I [(1 - c) u_{n-1} + c u_{n-2}]     (I lines follow one cycle later)

with a = (pbank_lag + div_delay)/Tref (the P bank moves after the sample, the divided clock
sees it div_delay later), c = div_delay/Tref, s_P = h p_unit Tref/f (h = k/2 narrow,
min(8k, 59) wide), s_I = KI/32 * I_LSB * Tref/f.  So, with u = -K (x - r):

    G(z) = s_P [(1 - a) + a z^-1] + s_I z^-1 [(1 - c) + c z^-1] / (1 - z^-1)
    h_ref = K G / (z - 1 + K G),   h_dco = (z - 1) / (z - 1 + K G),   z = exp(j 2 pi f Tref).

As rational functions of z^-1 (LinearLoop; scipy.signal's dlti and freqz), with
P(z^-1) = K {s_P [(1 - a) + a z^-1] (1 - z^-1) + s_I z^-1 [(1 - c) + c z^-1]}:

    h_ref = z^-1 P / D,   h_dco = (1 - z^-1)^2 / D,   D = (1 - z^-1)^2 + z^-1 P
(with s_I = 0 the common factor 1 - z^-1 is taken out, so the poles are the loop's).

Bandwidth: the first frequency where |h_ref|^2 = 1/2, bracketed on a log grid and found by
scipy.optimize.brentq; peaking: the largest |h_ref| (dB, 0 if it never exceeds 1), the grid's
largest point refined by scipy.optimize.minimize_scalar between its neighbours.
"""
from __future__ import annotations

import math

import numpy as np
from scipy import optimize, signal

from . import logic as L
from . import loop
from .params import CornerParams
from .plant import DCO
from .reference import REF_RMS_S, white_jitter as white_ref_jitter  # noqa: F401 (names kept)

K_BB = math.sqrt(2 / math.pi)
HALF_POWER_DB = -10 * math.log10(2.0)
GRID_N = 600                    # log grid of the bracket: 10 kHz to Nyquist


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


class LinearLoop:
    """h_ref and h_dco of the linearised loop as scipy.signal systems (module docstring)."""

    def __init__(self, K, s_p, s_i, a, c, T):
        vals = (K, s_p, s_i, a, c, T)
        if not all(isinstance(v, (int, float, np.floating)) and math.isfinite(v) for v in vals):
            raise ValueError(f"linear loop: non-finite or non-numeric input {vals}")
        if not (K > 0 and s_p >= 0 and s_i >= 0 and T > 0 and 0 <= a < 1 and 0 <= c <= a):
            raise ValueError(f"linear loop: need K > 0, s_p, s_i >= 0, 0 <= c <= a < 1, T > 0 "
                             f"(got {vals})")
        self.T = float(T)
        if s_i > 0:
            pz = K * (s_p * np.polymul([1 - a, a], [1, -1]) + s_i * np.array([0.0, 1 - c, c]))
            one = np.array([1.0, -2.0, 1.0])                    # (1 - z^-1)^2
        else:                                                   # no I path: (1 - z^-1) cancels
            pz = K * s_p * np.array([1 - a, a])
            one = np.array([1.0, -1.0])
        self.den = np.r_[one, 0.0] + np.r_[0.0, pz]             # (1 - z^-1)^2 + z^-1 P
        self.num_ref = np.r_[0.0, pz]
        self.num_dco = np.r_[one, 0.0]
        self.ref = signal.dlti(pz, self.den, dt=self.T)         # z^-1 P / D in powers of z
        self.dco = signal.dlti(self.num_dco, self.den, dt=self.T)

    def h(self, f_hz):
        """(h_ref, h_dco) at f_hz (scipy.signal.freqz on the z^-1 polynomials)."""
        f = np.atleast_1d(np.asarray(f_hz, float))
        _, hr = signal.freqz(self.num_ref, self.den, worN=f, fs=1 / self.T)
        _, hd = signal.freqz(self.num_dco, self.den, worN=f, fs=1 / self.T)
        if np.ndim(f_hz) == 0:
            return complex(hr[0]), complex(hd[0])
        return hr, hd

    def stable(self) -> bool:
        """All poles inside the unit circle."""
        return bool(np.all(np.abs(self.ref.poles) < 1))

    def bandwidth(self, f_lo=1e4, n=GRID_N) -> float:
        """The first f where |h_ref|^2 = 1/2 (Hz): the log grid brackets it, brentq finds it."""
        if not self.stable():
            raise ValueError("linear loop: unstable (a pole on or outside the unit circle)")
        f = np.logspace(math.log10(f_lo), math.log10(0.5 / self.T * 0.999), n)
        g = np.abs(self.h(f)[0]) ** 2 - 0.5
        below = np.flatnonzero(g < 0)
        if not len(below):
            raise ValueError("linear loop: |h_ref| never falls 3 dB below Nyquist")
        i = below[0]
        if i == 0:
            raise ValueError(f"linear loop: |h_ref| is already 3 dB down at {f_lo:g} Hz")
        fun = lambda x: abs(self.h(x)[0]) ** 2 - 0.5   # noqa: E731
        return float(optimize.brentq(fun, f[i - 1], f[i], xtol=1e-9 * f[i], rtol=1e-12))

    def peak_db(self, f_lo=1e4, n=GRID_N) -> float:
        """The largest |h_ref| in dB (0 when it never exceeds 1)."""
        f = np.logspace(math.log10(f_lo), math.log10(0.5 / self.T * 0.999), n)
        mag = np.abs(self.h(f)[0])
        i = int(np.argmax(mag))
        best = float(mag[i])
        if 0 < i < n - 1:
            r = optimize.minimize_scalar(lambda x: -abs(self.h(math.exp(x))[0]),
                                         bounds=(math.log(f[i - 1]), math.log(f[i + 1])),
                                         method="bounded", options={"xatol": 1e-9})
            best = max(best, -float(r.fun))
        return max(0.0, 20 * math.log10(best))


def loop_gain(z, K, s_p, s_i, a, c):
    zi = 1 / z
    return K * (s_p * ((1 - a) + a * zi) + s_i * zi * ((1 - c) + c * zi) / (1 - zi))


def transfer_k(f_hz, K, s_p, s_i, a, c, T):
    """(h_ref, h_dco) at f_hz of the loop with these gains (LinearLoop)."""
    return LinearLoop(K, s_p, s_i, a, c, T).h(f_hz)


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
    return _cached(("k", band, seed), p, lambda: loop.trim_run(p, band, seed=seed)[0])


def linear_loop(p: CornerParams, gear="narrow", k=None, sigma_e_s=None, band=None) -> LinearLoop:
    """The corner's LinearLoop (centre band, the trim's k and the model's sigma_e by default)."""
    band = centre_band(p) if band is None else band
    k = default_k(p, band) if k is None else k
    se = sigma_e(p, band, k, gear) if sigma_e_s is None else sigma_e_s
    s_p, s_i, a, c = steps(p, band, k, gear)
    return LinearLoop(K_BB / se, s_p, s_i, a, c, p.tref_s)


def transfer(p: CornerParams, f_hz, gear="narrow", k=None, sigma_e_s=None, band=None):
    """(h_ref, h_dco) at f_hz: reference/detector/divider time jitter -> output, DCO -> output."""
    return linear_loop(p, gear, k, sigma_e_s, band).h(f_hz)


def bw_peak(f_hz, h):
    """(-3 dB bandwidth in Hz, peaking in dB) of |h| sampled on the grid f_hz (ascending): the
    first crossing interpolated linearly in dB between grid points (LinearLoop finds it by
    brentq; this serves sampled responses and the test that compares the two)."""
    mag = 20 * np.log10(np.abs(h))
    peak = float(max(0.0, mag.max()))
    below = np.flatnonzero(mag < HALF_POWER_DB)
    if not len(below):
        return float("nan"), peak
    i = below[0]
    if i == 0:
        return float(f_hz[0]), peak
    f0, f1, m0, m1 = f_hz[i - 1], f_hz[i], mag[i - 1], mag[i]
    return float(f0 + (f1 - f0) * (HALF_POWER_DB - m0) / (m1 - m0)), peak
