"""Deterministic jitter from the continuous phase, and the jitter transfer against amplitude.

The output's phase between the reference edges (design review R25).  Within reference
cycle n the divided phase psi runs through three straight segments (model/plant.py: the
breaks at t_n + a and t_n + b, a = D, b = D + lag); the ideal divided phase runs straight from
m_n = round(psi_n) at t_n to m_n + 1 at t_{n+1}.  The lateness at time t in segment j,

    x(t) = (m_n + (t - t_n) / T_n - psi(t)) * n_div / f_j       (T_n = t_{n+1} - t_n),

is the divided edge's time error as the detector would read it at t (x(t_n) = e_n); it is
linear inside each segment, so its extremes lie at the segment ends: six values a cycle,
continuous_lateness.  The output's own phase error is the same curve div_delay earlier (the
divider is a fixed delay), so its peak to peak is the same.

The noiseless narrow-gear limit cycle in closed form (limit_cycle).  Take the I path as
settled (its code dithers by one LSB) and the two P codes as +-s_P around the balance, s_P =
(k/2) p_unit Tref / f the half-step in divided-edge time per cycle (linear.steps), and
a = (div_delay + pbank_lag) / Tref the fraction of the cycle before the P bank reaches the
divided clock.  With sigma = +1 for an early decision (the slow code), the lateness moves per
cycle by

    e_{n+1} - e_n = s_P [(1 - a) sigma_n + a sigma_{n-1}],

rising during the cycle at slope s_P sigma_{n-1} / Tref until t_n + a Tref, then at
s_P sigma_n / Tref.  The decisions come in runs of one or two (the simulated corners): runs
of one (+ -, period 2) and runs of two (+ + - -, period 4), interleaved as the I code's
dither sets the balance.  In a run of two, with e_0 the first early decision after a late one
and x = e_1 - theta (theta = det_offset_s), the segment is consistent for -2 a s_P <= x < 0:

    e_0 = theta + x - s_P (1 - 2a),   e_1 = theta + x,   e_2 = theta + x + s_P,
    e_3 = theta + x + 2 a s_P;

    peak to peak at the edges      e_2 - e_0 = 2 s_P (1 - a),
    peak to peak, continuous       (e_2 + a s_P) - (e_0 - a s_P) = 2 s_P,

the continuous extremes at the P bank's switching in the cycles after e_2 and e_0 (the curve
turns there).  A run of one spans less: s_P (1 - 2a) at the edges, s_P continuous.  So the
limit cycle's peak to peak is that of the runs of two, whatever their share.  The integral
path's dither (one LSB, I_LSB Tref / f a cycle, on some cycles) and the P codes' asymmetry
around the balance move the simulated figures by about 1% (a test holds the closed form
against the simulation at the typed-in corners).

Jitter transfer against amplitude (design review R26).  The linearised loop (model.linear)
holds one detector gain, sqrt(2/pi)/sigma_e; a bang-bang loop's gain falls as its input
grows, and once the input's slope passes the P step a cycle (2 pi f A Tref > s_P) the loop
slews.  sine_sweep measures it in the per-cycle model: narrow gear held (NarrowHold: the
loop filter of docs/logic.md in NARROW with the band and k fixed, the lock detector out of
the loop), the stated reference noise (model.reference) plus a sinusoid of A = pp/2 on the
reference edges; after `warm` cycles, over n cycles (a whole number of the sinusoid's
periods), H = sum(y_n exp(-j w n)) / sum(r_n exp(-j w n)) with y the divided edge's time
(reference edge + lateness) and r the sinusoid; the frequency rises in steps of sqrt(2) until
|H| has fallen 3 dB, and the crossing is interpolated linearly in (log f, dB) between the two
points around it (crossing).
"""
from __future__ import annotations

import math

import numpy as np

from . import logic as L
from . import loop
from .params import CornerParams
from .plant import DCO
from .reference import REF_RMS_S

HALF_POWER_DB = -10 * math.log10(2.0)
DJ_WINDOW = 1024                                  # the last cycles of the noiseless run
SINE_AMPS_PP_S = (1e-12, 5e-12, 20e-12)
SINE_F0_HZ = 0.125e6                              # the sweep's first frequency
SINE_STEP = math.sqrt(2.0)                        # its ratio
SINE_F_MAX_HZ = 24e6
SINE_N = 8192
SINE_WARM = 1500


# ------------------------------------------------------------------ the continuous lateness

def continuous_lateness(t, psi, psi_d, psi_p, f, f_mid, D, lag, n_div):
    """The lateness x(t) at every segment end of cycles 1 .. N-2 of a run (module docstring).

    t, psi, psi_d, psi_p, f, f_mid: a Run's records (N >= 3 cycles); cycle n's first segment
    runs at f[n-1], its second at f_mid[n], its third at f[n].  Returns (times, x), six
    points a cycle in time order (each break twice: the segment ending there, then the one
    starting there).  Raises ValueError on records of unequal length, non-finite values,
    times that do not rise, or a cycle slip (round(psi) not rising by one a cycle).
    """
    arrs = [np.asarray(v, float) for v in (t, psi, psi_d, psi_p, f, f_mid)]
    n = len(arrs[0])
    if any(a.ndim != 1 or len(a) != n for a in arrs):
        raise ValueError("continuous_lateness: records must be 1-D and of one length")
    if n < 3:
        raise ValueError("continuous_lateness: fewer than 3 cycles")
    if not all(np.all(np.isfinite(a)) for a in arrs) or not np.all(arrs[4] > 0) or not np.all(
            arrs[5] > 0):
        raise ValueError("continuous_lateness: non-finite record or frequency <= 0")
    if not (D >= 0 and lag >= 0 and n_div > 0):
        raise ValueError("continuous_lateness: need D, lag >= 0 and n_div > 0")
    t, psi, psi_d, psi_p, f, f_mid = arrs
    Tn = np.diff(t)
    if not np.all(Tn > 0):
        raise ValueError("continuous_lateness: reference edge times do not rise")
    m = np.round(psi)
    if not np.all(np.diff(m) == 1):
        raise ValueError("continuous_lateness: the divided clock slipped a cycle in the record")
    i = np.arange(1, n - 1)                       # cycles with a known first-segment frequency
    T = Tn[i]
    a = np.minimum(D, T)
    b = np.minimum(D + lag, T)
    ua = m[i] + a / T - psi_d[i]                  # ideal minus actual phase at the breaks
    ub = m[i] + b / T - psi_p[i]
    x = np.column_stack([
        (m[i] - psi[i]) * n_div / f[i - 1],        # t_n (= the recorded e_n)
        ua * n_div / f[i - 1], ua * n_div / f_mid[i],
        ub * n_div / f_mid[i], ub * n_div / f[i],
        (m[i] + 1 - psi[i + 1]) * n_div / f[i]])   # t_{n+1}, from the left
    tt = np.column_stack([t[i], t[i] + a, t[i] + a, t[i] + b, t[i] + b, t[i + 1]])
    return tt.ravel(), x.ravel()


def run_lateness(r, p: CornerParams, first: int = 0):
    """continuous_lateness of a loop.Run from cycle `first` on (p: its corner parameters)."""
    s = slice(first, None)
    return continuous_lateness(r.t[s], r.psi[s], r.psi_d[s], r.psi_p[s], r.f[s], r.f_mid[s],
                               p.div_delay_s, p.pbank_lag_s, p.n_div)


def limit_cycle(s_p: float, a: float, theta: float = 0.0) -> dict:
    """The noiseless narrow-gear limit cycle in closed form (module docstring).

    Returns pattern (the widest segment's early decisions from e_0), period (its reference
    cycles), edges_pp_s, cont_pp_s, x_lo_s / x_hi_s (the range of e_1 - theta) and the edge
    values e_0 .. e_3 at x = x_lo_s (e_lo_s).
    """
    if not (math.isfinite(s_p) and s_p > 0 and math.isfinite(a) and 0 <= a < 0.5
            and math.isfinite(theta)):
        raise ValueError(f"limit_cycle: need s_p > 0, 0 <= a < 1/2, finite theta ({s_p}, {a})")
    return {"pattern": (1, 1, 0, 0), "period": 4,
            "edges_pp_s": 2 * s_p * (1 - a), "cont_pp_s": 2 * s_p,
            "x_lo_s": -2 * a * s_p, "x_hi_s": 0.0,
            "e_lo_s": tuple(theta - 2 * a * s_p + v for v in
                            (-s_p * (1 - 2 * a), 0.0, s_p, 2 * a * s_p))}


def dj_figures(p: CornerParams, band: int, k: int, n: int = 4000, window: int = DJ_WINDOW):
    """The noiseless narrow-gear limit cycle over the last `window` cycles of a locked run:
    (continuous peak to peak, peak to peak at the reference edges, the run)."""
    r = loop.locked_run(p, band, k, n, gear="narrow", sigma_s=0.0)
    idx = np.flatnonzero(r.state == L.NARROW)
    if len(idx) < window + 512 or idx[-1] != len(r.t) - 1 or not np.all(
            r.state[-window:] == L.NARROW):
        raise RuntimeError("the noiseless run did not hold narrow gear long enough")
    _, x = run_lateness(r, p, first=len(r.t) - window - 1)
    return float(np.ptp(x)), float(np.ptp(r.e[-window:])), r


# ------------------------------------------------------------------ jitter transfer vs amplitude

class NarrowHold:
    """A logic held in NARROW: the loop filter (logic.LoopFilter) with band and k fixed, the I
    path integrating, no sequencer and no lock detector (for measuring the narrow gear)."""

    def __init__(self, band: int, icode: int, k: int):
        self.band, self.k = int(band), int(k)
        self.filt = L.LoopFilter(icode0=int(icode), k0=self.k)
        self.filt.phi, self.filt.plo = L.code_hi(self.k, False), L.code_lo(self.k, False)
        self.state, self.lock = L.NARROW, 0

    @property
    def icode(self) -> int:
        return self.filt.icode

    @property
    def phi(self) -> int:
        return self.filt.phi

    @property
    def plo(self) -> int:
        return self.filt.plo

    def clock(self, early: int, count: int = 0, ref_gap: bool = False):
        self.filt.clock(early, False, self.k, False, True, 0)


def sine_response(y, r, f_hz: float, T: float, n0: int = 0) -> complex:
    """H = sum(y_n e^{-j 2 pi f T n}) / sum(r_n e^{-j 2 pi f T n}), n = n0 .. n0 + len - 1.

    y: the output's time (s), r: the sinusoid put in (s), both over the same cycles; exact for
    a linear system when the window holds a whole number of periods.  Raises ValueError on
    unequal or short records, non-finite values, or a sinusoid with no component at f.
    """
    y, r = np.asarray(y, float), np.asarray(r, float)
    if y.ndim != 1 or y.shape != r.shape or len(y) < 4:
        raise ValueError("sine_response: y and r must be 1-D, of one length >= 4")
    if not (np.all(np.isfinite(y)) and np.all(np.isfinite(r))) or not (f_hz > 0 and T > 0):
        raise ValueError("sine_response: non-finite record, or f or T not > 0")
    ph = np.exp(-2j * np.pi * f_hz * T * np.arange(n0, n0 + len(y)))
    den = np.sum(r * ph)
    if not abs(den) > 1e-3 * np.sqrt(np.sum(r * r) * len(r)):
        raise ValueError("sine_response: the input has no component at f")
    return complex(np.sum(y * ph) / den)


def crossing(f_hz, db) -> float:
    """The first -3 dB crossing of a measured response, interpolated linearly in (log f, dB)
    between the last point above and the first below.  Raises ValueError when the points do
    not rise in f, are not finite, start below -3 dB or never fall below it."""
    f, m = np.asarray(f_hz, float), np.asarray(db, float)
    if f.ndim != 1 or f.shape != m.shape or len(f) < 2:
        raise ValueError("crossing: f and dB must be 1-D, of one length >= 2")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(m))) or np.any(f <= 0) or np.any(
            np.diff(f) <= 0):
        raise ValueError("crossing: f must be finite, positive and rising; dB finite")
    below = np.flatnonzero(m < HALF_POWER_DB)
    if not len(below):
        raise ValueError("crossing: the response never falls 3 dB")
    i = int(below[0])
    if i == 0:
        raise ValueError("crossing: the first point is already 3 dB down")
    u = (HALF_POWER_DB - m[i - 1]) / (m[i] - m[i - 1])
    return float(math.exp(math.log(f[i - 1]) + u * math.log(f[i] / f[i - 1])))


def sine_point(p: CornerParams, band: int, k: int, icode: int, amp_pp_s: float, f_hz: float,
               n: int = SINE_N, warm: int = SINE_WARM, seed: int = 1, ref_rms: float = REF_RMS_S):
    """(f on the window's grid, H) of the narrow gear for one sinusoid (module docstring)."""
    T = p.tref_s
    m = max(1, int(round(f_hz * n * T)))
    f = m / (n * T)
    w = np.random.default_rng(seed + 77).standard_normal(warm + n + 2) * ref_rms
    sin = amp_pp_s / 2 * np.sin(2 * np.pi * f * T * np.arange(warm + n + 2))
    jit = w + sin
    r = loop.simulate(p, NarrowHold(band, icode, k), warm + n, phase0_s=p.det_offset_s,
                      seed=seed, jitter=lambda i: float(jit[i]))
    y = r.e[warm:] + jit[warm:warm + n]              # the divided edge's time
    return f, sine_response(y, sin[warm:warm + n], f, T, warm)


def sine_sweep(p: CornerParams, band: int, k: int, amp_pp_s: float, seed: int = 1,
               ref_rms: float = REF_RMS_S, n: int = SINE_N, warm: int = SINE_WARM,
               f0: float = SINE_F0_HZ, f_max: float = SINE_F_MAX_HZ, point=None) -> dict:
    """The narrow gear's jitter transfer for one amplitude: points from f0 up by sqrt(2) until
    one lies 3 dB down (or f_max), the -3 dB crossing and the peaking (the largest |H| over
    the points, dB, 0 if none exceeds 1).  point(f) -> (f, H) replaces the per-cycle model
    (tests).  Raises ValueError when there is no crossing by f_max."""
    if point is None:
        ic = max(0, min(4095, int(round(DCO(p).icode_for(band, p.f_target_hz)))))
        point = lambda fr: sine_point(p, band, k, ic, amp_pp_s, fr, n, warm, seed, ref_rms)  # noqa: E731
    fs, dbs = [], []
    fr = f0
    while fr <= f_max:
        fm, h = point(fr)
        fs.append(fm)
        dbs.append(20 * math.log10(abs(h)))
        if dbs[-1] < HALF_POWER_DB and len(dbs) > 1:
            break
        fr *= SINE_STEP
    bw = crossing(fs, dbs)
    return {"bw_hz": bw, "peak_db": max(0.0, max(dbs)), "f_hz": fs, "db": dbs}
