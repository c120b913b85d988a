"""The DCO tuning bench's figures (benches/dco_tune.sp) as the loop and the model use them.

`tune_figures(fig)` takes the deck's printed figures (spice.figures of its output) and returns
the P unit, the I LSB and the P bench's zero control, after checking them: every figure
present and finite, a line at 1 lowering the frequency (I max below I min, the P step
positive), the step's unit count a whole positive number, and the zero control (the same
drift-cancelling formula on windows where phi = plo) within ZERO_TOL_KHZ of zero; the ends
with trap's slowing at the deck's step taken out.  Anything else raises ValueError: a bench
whose control fails gives no unit.
"""
from __future__ import annotations

import math

from .measure import trap_corrected

I_CODES = 4095          # the integral bank's span in LSB (12 bits)
ZERO_TOL_KHZ = 5.0      # the zero control (pk units toggled with phi = plo) must read inside
                        # +-5 kHz: a sixth of the ~30 kHz P unit, 3% of the ~150 kHz step
REQUIRED = ("f_imin_ghz", "f_imax_ghz", "p_step_khz", "p_step_zero_khz", "p_units", "tmax_ps")


def _num(fig: dict, key: str) -> float:
    if key not in fig:
        raise ValueError(f"dco_tune: no figure {key}")
    try:
        v = float(fig[key])
    except (TypeError, ValueError) as e:
        raise ValueError(f"dco_tune: figure {key} = {fig[key]!r} is not a number") from e
    if not math.isfinite(v):
        raise ValueError(f"dco_tune: figure {key} = {v}")
    return v


def tune_figures(fig: dict, zero_tol_khz: float = ZERO_TOL_KHZ) -> dict:
    """Checked tuning figures of one DCO bench run.

    fig: the deck's figures, at least f_imin_ghz and f_imax_ghz (I code 0 and 4095, P at
    plo, as trap read them), tmax_ps (the deck's fixed step), p_step_khz (f at plo less f at
    phi: pk units, drift cancelled), p_step_zero_khz (the same formula with phi = plo) and
    p_units (pk); i_lsb_khz, if given, must agree with the ends as read.
    Returns f_imin_ghz and f_imax_ghz with trap's slowing at tmax_ps taken out
    (measure.trap_corrected) and trap_ppm (its size at I max), p_unit_khz (p_step_khz / pk),
    i_lsb_khz ((f_imin - f_imax) / 4095, corrected ends), i_span_mhz, p_step_khz,
    p_step_zero_khz, i_to_p (I LSB over P unit) and p_units.
    Raises ValueError on a missing, non-numeric or non-finite figure, a step of the wrong sign
    (a line at 1 must add capacitance and lower f), a P unit count that is not a whole
    positive number, or a zero control outside +-zero_tol_khz.
    """
    v = {k: _num(fig, k) for k in REQUIRED}
    f_min, f_max = v["f_imin_ghz"], v["f_imax_ghz"]
    if not (f_min > 0 and f_max > 0):
        raise ValueError(f"dco_tune: a non-positive frequency ({f_min}, {f_max} GHz)")
    if not f_max < f_min:
        raise ValueError(f"dco_tune: f at I max ({f_max} GHz) is not below f at I min "
                         f"({f_min} GHz): the integral bank's sign is wrong or it is dead")
    pk = v["p_units"]
    if pk < 1 or pk != round(pk):
        raise ValueError(f"dco_tune: p_units = {pk} is not a whole positive number")
    step, zero = v["p_step_khz"], v["p_step_zero_khz"]
    if abs(zero) > zero_tol_khz:
        raise ValueError(f"dco_tune: the zero control reads {zero:.2f} kHz "
                         f"(limit +-{zero_tol_khz} kHz): the P windows are not settled")
    if not step > zero_tol_khz:
        raise ValueError(f"dco_tune: the P step reads {step:.2f} kHz: the P bank's sign is "
                         "wrong or it does not switch (phi must lower f)")
    if "i_lsb_khz" in fig:                   # the deck's own, from the ends as it read them
        got, read = _num(fig, "i_lsb_khz"), (f_min - f_max) * 1e6 / I_CODES
        if abs(got - read) > 1e-3 * abs(read) + 1e-6:
            raise ValueError(f"dco_tune: i_lsb_khz = {got} disagrees with its frequencies "
                             f"({read:.4f} kHz)")
    tmax = v["tmax_ps"] * 1e-12
    if not tmax > 0:
        raise ValueError(f"dco_tune: tmax_ps = {v['tmax_ps']}")
    f_min, f_max = (trap_corrected(x * 1e9, tmax) / 1e9 for x in (f_min, f_max))
    span_mhz = (f_min - f_max) * 1e3
    i_lsb = span_mhz * 1e3 / I_CODES
    p_unit = step / pk
    return {"p_unit_khz": p_unit, "i_lsb_khz": i_lsb, "i_span_mhz": span_mhz,
            "p_step_khz": step, "p_step_zero_khz": zero, "i_to_p": i_lsb / p_unit,
            "p_units": int(round(pk)), "f_imin_ghz": f_min, "f_imax_ghz": f_max,
            "trap_ppm": (v["f_imax_ghz"] / f_max - 1) * 1e6}
