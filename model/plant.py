"""The analog side of the loop in the phase domain: DCO, divider, detector, bank timing.

DCO (interfaces: the tank's capacitance is linear in the codes):

    1/f^2 = 1/f_imin^2 + (1/f_imax^2 - 1/f_imin^2) * icode/4095 + up * (pcode - B)

with up = 1/(f_c - p_unit)^2 - 1/f_c^2 at the band's centre f_c (icode 2047.5, P = B), so one
P unit lowers f by p_unit_hz there.

Divided clock: its phase psi (in divided cycles) runs at f/n_div and carries the DCO's
frequency div_delay_s late: a code change at time t reaches the divided edges at t + div_delay.
The detector at a reference edge t_r sees the divided edge's lateness
e = (m - psi(t_r)) / (f/n_div), m the nearest whole cycle (exact while the frequency is
constant from the edge to t_r: |e| < Tref - lag - div_delay), and decides

    early = 1  if  e + det_sigma * xi < det_offset        (xi ~ N(0, 1), a seeded Generator)

(early = 1: the divided clock is early, the DCO fast.)

Bank timing within reference cycle n (edge t_n, logic codes registered at t_n, decision d_n):
the band and I lines take the codes of edge n at t_n; the P bank takes d_n ? phi : plo at
t_n + pbank_lag.  Seen at the divided clock, cycle n runs
    [t_n, t_n + D)            at f(I_{n-1}, P_{n-1})
    [t_n + D, t_n + D + lag)  at f(I_n,     P_{n-1})
    [t_n + D + lag, t_{n+1})  at f(I_n,     P_n)
with D = div_delay_s (each break clipped to the cycle: a = min(D, T), b = min(D + lag, T)).
The I lines follow a decision one cycle later (the logic registers the retimed `early` at the
next edge, docs/logic.md), the P bank within the cycle.

These are the loop's only copy of the plant's equations: model/loop.py steps them once per
reference cycle (DCO.f1, lateness, cycle), so each is written for Python floats
(math, not NumPy) where the loop calls it; DCO.f is the same equation on arrays.
"""
from __future__ import annotations

import math

import numpy as np

from .params import CornerParams

I_FULL = 4095


def _f(u0, ui, up, icode, dp, sqrt):
    """The DCO's equation: 1/sqrt(u0 + ui icode + up (pcode - B)), for floats or arrays."""
    return 1.0 / sqrt(u0 + ui * icode + up * dp)


class DCO:
    """f(band, icode, pcode) of one corner's table."""

    def __init__(self, p: CornerParams):
        self.p = p
        self.u0 = 1.0 / p.f_imin_hz ** 2
        self.ui = (1.0 / p.f_imax_hz ** 2 - self.u0) / I_FULL       # per I LSB
        uc = self.u0 + self.ui * (I_FULL / 2)
        fc = 1.0 / np.sqrt(uc)
        self.up = 1.0 / (fc - p.p_unit_hz) ** 2 - uc               # per P unit
        self.B = p.p_base
        self._rows = list(zip(self.u0.tolist(), self.ui.tolist(), self.up.tolist()))

    def f(self, band, icode, pcode):
        """DCO frequency (Hz): 1/f^2 linear in icode and pcode (arrays or numbers)."""
        b = np.asarray(band)
        return _f(self.u0[b], self.ui[b], self.up[b], icode, np.asarray(pcode) - self.B, np.sqrt)

    def f1(self, band: int, icode: int, pcode: int) -> float:
        """DCO.f for one integer band and codes, as a Python float (the per-cycle loop's)."""
        u0, ui, up = self._rows[band]
        return _f(u0, ui, up, icode, pcode - self.B, math.sqrt)

    def icode_for(self, band, f_hz, pcode=None):
        """The (fractional) integral code that puts the band at f_hz with P at pcode (B)."""
        pc = self.B if pcode is None else pcode
        return (1.0 / f_hz ** 2 - self.u0[band] - self.up[band] * (pc - self.B)) / self.ui[band]

    def holds(self, band, f_hz):
        """True when f_hz lies inside the band's integral reach (P at B)."""
        return bool(self.p.f_imax_hz[band] <= f_hz <= self.p.f_imin_hz[band])

    def i_lsb_hz(self, band, f_hz=None):
        """I LSB in Hz at f (df = f^3/2 * du)."""
        f = self.p.f_target_hz if f_hz is None else f_hz
        return 0.5 * f ** 3 * self.ui[band]

    def p_unit_at(self, band, f_hz=None):
        f = self.p.f_target_hz if f_hz is None else f_hz
        return 0.5 * f ** 3 * self.up[band]


class Detector:
    """Bang-bang detector: early = 1 when the divided edge's lateness is below the threshold."""

    def __init__(self, p: CornerParams, rng: np.random.Generator, sigma_s=None):
        self.offset = p.det_offset_s
        self.sigma = p.det_sigma_s if sigma_s is None else sigma_s
        self.rng = rng

    def decide(self, e_s: float) -> int:
        n = self.sigma * self.rng.standard_normal() if self.sigma > 0 else 0.0
        return 1 if e_s + n < self.offset else 0


def lateness(psi: float, f_hz: float, n_div: int) -> float:
    """The nearest divided edge's lateness (s) after a reference edge where the phase is psi."""
    return (round(psi) - psi) * n_div / f_hz


def cycle(psi: float, T: float, D: float, lag: float, f_prev: float, f_mid: float,
          f_new: float, n_div: int):
    """One cycle's three frequency segments from psi at its edge (exact): the phase at the
    two breaks t_n + a, t_n + b and at the next edge t_n + T, as (psi_a, psi_b, psi_next)."""
    a = D if D < T else T
    b = D + lag if D + lag < T else T
    return (psi + f_prev * a / n_div, psi + (f_prev * a + f_mid * (b - a)) / n_div,
            psi + (f_prev * a + f_mid * (b - a) + f_new * (T - b)) / n_div)


def advance(psi: float, t0: float, t1: float, D: float, lag: float, f_prev: float,
            f_mid: float, f_new: float, n_div: int) -> float:
    """psi at t1 from psi at the edge t0 with the cycle's three frequency segments (exact)."""
    return cycle(psi, t1 - t0, D, lag, f_prev, f_mid, f_new, n_div)[2]
