"""The DCO's tuning as the loop and the model use it: band rows, the 1/f^2 fit, codes.

The tank's capacitance is linear in the bank codes, so 1/f^2 is linear in the integral code
and the P code within a band.  Shared by bench_blocks, bench_loop and the tests; it runs
decks only through a runner.Bench that it is given.
"""
from __future__ import annotations

import numpy as np

F_TARGET = 3.2e9
P_BASE = 68            # the P path's base code B (rtl/loop_filter.sv)
K_NARROW_KHZ = 140.0   # the trim's target narrow step (architecture: ptrim)


# ---- the DCO: bands, fit ----------------------------------------------------------------
def band_row(fig: dict) -> tuple[float, float]:
    """(f_lo, f_hi) of one band in Hz: I max is the band's low end (a line at 1 adds C)."""
    lo, hi = fig["f_imax_ghz"] * 1e9, fig["f_imin_ghz"] * 1e9
    if not (np.isfinite(lo) and np.isfinite(hi)) or hi <= lo:
        raise ValueError(f"band with f(I max) {lo} not below f(I min) {hi}")
    return lo, hi


def p_codes(pb: int, pk: int) -> tuple[int, int]:
    """phi and plo of the loop filter's P path for a step of pk units around base pb."""
    return pb + (pk + 1) // 2, pb - pk // 2


def fit_band(fig: dict, pb: int = P_BASE, pk: int = 5) -> dict:
    """The band's tuning as 1/f^2 (in 1/GHz^2) linear in the I and P codes (tank C linear).

    From the DCO bench's figures: f_imin_ghz and f_imax_ghz (I code 0 and 4095, P at plo) and
    p_step_khz (f at I min, P at plo, less f at P at phi), phi, plo = p_codes(pb, pk).
    Returns ua, ub (per I LSB), ud (per P unit) and the I code that puts the DCO at 3.2 GHz
    with P at the base code B.
    """
    vals = {}
    for key in ("f_imin_ghz", "f_imax_ghz", "p_step_khz"):
        v = float(fig[key])
        if not np.isfinite(v):
            raise ValueError(f"bad figure {key} = {v}")
        vals[key] = v
    f_min, f_max = vals["f_imin_ghz"], vals["f_imax_ghz"]
    f_phi = f_min - vals["p_step_khz"] * 1e-6
    if not (f_min > 0 and f_max > 0 and f_phi > 0):
        raise ValueError("a non-positive frequency")
    phi, plo = p_codes(pb, pk)
    u_min, u_max, u_phi = (1 / f_min) ** 2, (1 / f_max) ** 2, (1 / f_phi) ** 2
    ud = (u_phi - u_min) / (phi - plo)
    ub = (u_max - u_min) / 4095
    ua = u_min - ud * plo
    if not (ud > 0 and ub > 0):
        raise ValueError("the DCO bench's steps have the wrong sign or none "
                         "(a line at 1 must lower f)")
    i_target = ((1e9 / F_TARGET) ** 2 - ua - ud * P_BASE) / ub
    return {"ua": ua, "ub": ub, "ud": ud, "i_target": i_target}


# The DCO's large-signal frequency (transient) lies 2 to 3 bands above its small-signal
# resonance (benches/dco_bands_ac.sp): at tt band 27 holds 3.2 GHz at I ~1970 in
# benches/dco_tune.sp where the AC table centres 3.2 GHz at band ~24.5; at ss the AC centre
# is ~13 and band 15 holds 3.2 GHz in reach (the loop bench, CI run of this issue).
AC_TO_TRAN_BANDS = 2.0


def ac_bands(b) -> dict:
    """The small-signal band table at the corner: {band: (f at I max, f at I min)} in Hz."""
    fig, _ = b.sim("dco_bands_ac.sp", "dco_bands_ac")
    table = {}
    for x in range(64):
        lo, hi = fig.get(f"fss_b{x}_imax_ghz"), fig.get(f"fss_b{x}_imin_ghz")
        if lo is None or hi is None:
            raise RuntimeError(f"the AC band table has no figure for band {x}")
        table[x] = (lo * 1e9, hi * 1e9)
    return table


def centre_band(table: dict) -> int:
    """The band expected to hold 3.2 GHz nearest integral mid-scale in the transient."""
    u = (1e9 / F_TARGET) ** 2
    mid = {x: ((1e9 / lo) ** 2 + (1e9 / hi) ** 2) / 2 for x, (lo, hi) in table.items()}
    best = min(mid, key=lambda x: abs(mid[x] - u))
    return int(min(63, max(0, round(best + AC_TO_TRAN_BANDS))))


def f_of(fit: dict, icode: float, pcode: float) -> float:
    return 1e9 / np.sqrt(fit["ua"] + fit["ub"] * icode + fit["ud"] * pcode)


def unit_steps(fit: dict) -> tuple[float, float]:
    """(P unit, I LSB) in Hz at 3.2 GHz from a band fit: df = f/2 * du / u."""
    u = (1e9 / F_TARGET) ** 2
    return F_TARGET / 2 * fit["ud"] / u, F_TARGET / 2 * fit["ub"] / u


def k_for(p_unit_hz: float) -> int:
    """The narrow code k nearest the trim's target step for a P unit (at least 1)."""
    return max(1, int(round(K_NARROW_KHZ * 1e3 / p_unit_hz)))


def wide_codes(k: int) -> tuple[int, int]:
    """phi and plo of the wide gear for code k (rtl/loop_filter.sv: B +- 4k, clamped)."""
    h = 4 * k
    return min(127, P_BASE + h), max(0, P_BASE - h)
