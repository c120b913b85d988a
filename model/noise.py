"""Random jitter at the output, 10 kHz to 50 MHz, by source (an ESTIMATE: ngspice has no
periodic noise analysis; the DCO's phase noise comes from the ISF and .noise at bias points of
its cycle, dunestrobe/noise.py).

rj_estimate(p, sources) integrates the output's time-jitter spectrum

    S_out(f) = |h_dco(f)|^2 S_dco(f) + |h_ref(f)|^2 (S_ref + S_det + S_div)

with (h_ref, h_dco) from model.linear.transfer (narrow gear, the trim's k, the model's sigma_e)
and these one-sided time-jitter spectra (s^2/Hz):
- S_dco = 2 L(f) / (2 pi f0)^2, L(f) = sum over the DCO's device groups of a2/f^2 + a3/f^3
  (free-running DCO, single-sideband phase noise in 1/Hz);
- S_ref = 2 L_ref / (2 pi f_ref)^2: the reference's white floor, an ASSUMPTION (no bench
  measures a reference; the datasheet states it as the input condition): the blocks bench
  passes model.reference's -150 dBc/Hz at 100 MHz, 0.503 ps rms over 10 kHz to 50 MHz;
- S_det = 2 sigma_det^2 Tref and S_div = 2 sigma_div^2 Tref: white time noise, one sample a
  reference cycle (the detector's input-referred sigma, the divider's per-edge jitter), spread
  over 0 .. 1/(2 Tref) = 50 MHz.

`sources` (all keys required; a missing, non-finite or negative figure, or a DCO group named
below_bw or above_bw, raises ValueError):
    {"f0_hz": 3.2e9,
     "dco": {"core_n": {"a2": .., "a3": ..}, "tail": {...}, ...},   # >= 1 group
     (a group may add "l_tab": {"f_hz": [...], "l": [...]}: a tabulated L(f) in 1/Hz, added
      to a2/f^2 + a3/f^3, interpolated log-log and extended by its end segments' slopes; the
      tail mirror's groups use it, since its gate filter shapes their noise)
     "det_sigma_s": 3e-14, "div_sigma_s": 5e-14,
     "ref": {"l_dbc_hz": -150.0, "f_hz": 100e6}}

Each spectrum is integrated over ln f (scipy.integrate.simpson on a log grid of n points:
the integral of S(f) f d(ln f)).

The DCO's part split at the loop's bandwidth (rj_estimate's bw_hz, the linearised loop's
-3 dB jitter-transfer frequency): rj_dco_below_bw_ps integrates S_dco's closed-loop spectrum
from f_lo to bw_hz, rj_dco_above_bw_ps from bw_hz to f_hi, each on its own log grid of n
points; the two add in quadrature to rj_dco_ps.

The banks' quantisation (rj_estimate's i_lsb_hz, the DCO's frequency per integral LSB).  The
loop filter's integral path carries five fractional bits; the I bank takes the integer code,
so the bank's frequency is off the path's by a truncation error uniform over one LSB (its mean
is a constant offset the loop takes out).  Taken as white, one value a reference cycle:

    S_f = 2 Tref LSB^2 / 12  (Hz^2/Hz over 0 .. 1/(2 Tref)),   S_phi = S_f / f^2,
    S_quant = |h_dco|^2 S_f / (f^2 (2 pi f0)^2)        (s^2/Hz, entering where S_dco does),

so through a flat transfer rj_quant^2 = Tref LSB^2 (1/f_lo - 1/f_hi) / (6 (2 pi f0)^2).  It is
small: at the typed-in tt corner's LSB (14.4 kHz) 0.29 ps through a flat transfer and 0.018 ps
through the loop, whose h_dco falls as f^2 below the bandwidth.  The white model is the usual
one; the truncation error of a slowly moving code is correlated from cycle to cycle, and the
per-cycle model, which holds the integer code, puts that part in the deterministic jitter
(model.jitter).  rj_rms_ps keeps its meaning (the specification's rj row:
the estimate from the ISF and .noise, the DCO, reference, detector and divider), and
rj_with_quant_ps adds the quantisation to it in quadrature.
"""
from __future__ import annotations

import math

import numpy as np
from scipy import integrate

from . import linear

F_LO, F_HI = 1e4, 5e7
RESERVED_GROUPS = ("below_bw", "above_bw")


def _arg(v, name):
    """A finite real number (not a bool), else ValueError."""
    if isinstance(v, bool) or not isinstance(v, (int, float, np.integer, np.floating)) or \
            not math.isfinite(v):
        raise ValueError(f"{name} = {v!r} is not a finite number")
    return float(v)


def check_bw(bw_hz, f_lo=F_LO, f_hi=F_HI) -> float:
    """The split's bandwidth as a float: finite and strictly inside (f_lo, f_hi)."""
    bw = _arg(bw_hz, "bw_hz")
    if not f_lo < bw < f_hi:
        raise ValueError(f"bw_hz = {bw:g} Hz is not inside the integration band "
                         f"{f_lo:g} .. {f_hi:g} Hz")
    return bw


def check_lsb(i_lsb_hz) -> float:
    """The integral LSB as a float: finite and > 0."""
    lsb = _arg(i_lsb_hz, "i_lsb_hz")
    if not lsb > 0:
        raise ValueError(f"i_lsb_hz = {lsb:g} must be > 0")
    return lsb


def _num(d, key, where, allow_zero=True):
    if not isinstance(d, dict) or key not in d:
        raise ValueError(f"noise sources: '{where}{key}' is missing")
    v = d[key]
    if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
        raise ValueError(f"noise sources: '{where}{key}' = {v!r} is not a finite number")
    if v < 0 or (v == 0 and not allow_zero):
        raise ValueError(f"noise sources: '{where}{key}' = {v!r} must be "
                         f"{'>= 0' if allow_zero else '> 0'}")
    return float(v)


def check_sources(sources) -> dict:
    """A checked copy of sources (floats); ValueError on anything missing or garbled."""
    if not isinstance(sources, dict):
        raise ValueError("noise sources must be a dict")
    out = {"f0_hz": _num(sources, "f0_hz", "", allow_zero=False),
           "det_sigma_s": _num(sources, "det_sigma_s", ""),
           "div_sigma_s": _num(sources, "div_sigma_s", "")}
    ref = sources.get("ref")
    if not isinstance(ref, dict):
        raise ValueError("noise sources: 'ref' is missing")
    lv = ref.get("l_dbc_hz")
    if isinstance(lv, bool) or not isinstance(lv, (int, float)) or not math.isfinite(lv):
        raise ValueError(f"noise sources: 'ref.l_dbc_hz' = {lv!r} is not a finite number")
    out["ref"] = {"l_dbc_hz": float(lv), "f_hz": _num(ref, "f_hz", "ref.", allow_zero=False)}
    dco = sources.get("dco")
    if not isinstance(dco, dict) or not dco:
        raise ValueError("noise sources: 'dco' (device groups with a2, a3) is missing or empty")
    out["dco"] = {}
    for g, c in dco.items():
        if g in RESERVED_GROUPS:
            raise ValueError(f"noise sources: a DCO group may not be named {g!r} (its figure "
                             f"rj_dco_{g}_ps is the split at the bandwidth)")
        d = {"a2": _num(c, "a2", f"dco.{g}."), "a3": _num(c, "a3", f"dco.{g}.")}
        if isinstance(c, dict) and "l_tab" in c:
            d["l_tab"] = _table(c["l_tab"], f"dco.{g}.l_tab")
        out["dco"][g] = d
    return out


def _table(t, where):
    if not isinstance(t, dict) or "f_hz" not in t or "l" not in t:
        raise ValueError(f"noise sources: '{where}' needs f_hz and l")
    try:
        f = np.asarray(t["f_hz"], float)
        v = np.asarray(t["l"], float)
    except (TypeError, ValueError):
        raise ValueError(f"noise sources: '{where}' is not numeric") from None
    if f.ndim != 1 or f.size < 2 or f.shape != v.shape:
        raise ValueError(f"noise sources: '{where}': f_hz and l must be 1-D, same length, >= 2")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(v))) or np.any(f <= 0) or np.any(
            v <= 0) or np.any(np.diff(f) <= 0):
        raise ValueError(f"noise sources: '{where}': f_hz must rise, f and l be finite and > 0")
    return {"f_hz": f, "l": v}


def table_l(tab, f):
    """A tabulated L(f), interpolated in log-log, extended by the end segments' slopes."""
    lf, ll = np.log(tab["f_hz"]), np.log(tab["l"])
    f = np.asarray(f, float)
    x = np.log(np.atleast_1d(f))
    y = np.interp(x, lf, ll)
    lo, hi = x < lf[0], x > lf[-1]
    y[lo] = ll[0] + (x[lo] - lf[0]) * (ll[1] - ll[0]) / (lf[1] - lf[0])
    y[hi] = ll[-1] + (x[hi] - lf[-1]) * (ll[-1] - ll[-2]) / (lf[-1] - lf[-2])
    return np.exp(y).reshape(f.shape)


def spectra(p, sources, f_hz, transfer=None, i_lsb_hz=None) -> dict:
    """One-sided output time-jitter spectra (s^2/Hz) at f_hz, by source, and the total.

    Keys: 'dco_<group>' for each DCO group, 'dco', 'ref', 'det', 'div', 'total'; also
    'free_dco' (the free-running DCO, before the loop) and 'l_free_dbc' (its L(f) in dBc/Hz);
    with i_lsb_hz (Hz per integral LSB) 'quant' and 'total_with_quant' (module docstring).
    transfer: callable (p, f_hz) -> (h_ref, h_dco); default model.linear.transfer, narrow gear.
    """
    s = check_sources(sources)
    lsb = None if i_lsb_hz is None else check_lsb(i_lsb_hz)
    f = np.asarray(f_hz, float)
    if f.ndim != 1 or f.size < 2 or np.any(f <= 0) or not np.all(np.isfinite(f)):
        raise ValueError("f_hz must be positive, finite, at least two points")
    if transfer is None:
        transfer = lambda pp, ff: linear.transfer(pp, ff, gear="narrow")  # noqa: E731
    h_ref, h_dco = transfer(p, f)
    h_ref, h_dco = np.asarray(h_ref), np.asarray(h_dco)
    if h_ref.shape != f.shape or h_dco.shape != f.shape:
        raise ValueError("transfer returned arrays of the wrong shape")
    if not (np.all(np.isfinite(h_ref)) and np.all(np.isfinite(h_dco))):
        raise ValueError("transfer returned NaN or inf")
    tref = float(getattr(p, "tref_s"))
    w0 = 2 * math.pi * s["f0_hz"]
    out = {}
    l_total = np.zeros_like(f)
    for g, c in s["dco"].items():
        l_g = c["a2"] / f ** 2 + c["a3"] / f ** 3
        if "l_tab" in c:
            l_g = l_g + table_l(c["l_tab"], f)
        l_total += l_g
        out[f"dco_{g}"] = abs(h_dco) ** 2 * 2 * l_g / w0 ** 2
    out["free_dco"] = 2 * l_total / w0 ** 2
    with np.errstate(divide="ignore"):
        out["l_free_dbc"] = 10 * np.log10(l_total)
    out["dco"] = abs(h_dco) ** 2 * out["free_dco"]
    lref = 10 ** (s["ref"]["l_dbc_hz"] / 10)
    out["ref"] = abs(h_ref) ** 2 * 2 * lref / (2 * math.pi * s["ref"]["f_hz"]) ** 2
    out["det"] = abs(h_ref) ** 2 * 2 * s["det_sigma_s"] ** 2 * tref
    out["div"] = abs(h_ref) ** 2 * 2 * s["div_sigma_s"] ** 2 * tref
    out["total"] = out["dco"] + out["ref"] + out["det"] + out["div"]
    if lsb is not None:
        s_f = 2 * tref * lsb ** 2 / 12                  # white frequency error, Hz^2/Hz
        out["quant"] = abs(h_dco) ** 2 * s_f / (f ** 2 * w0 ** 2)
        out["total_with_quant"] = out["total"] + out["quant"]
    return out


def _rms_ps(v, f):
    """sqrt of the integral of a spectrum v (s^2/Hz) over the log grid f, in ps."""
    return math.sqrt(float(integrate.simpson(v * f, x=np.log(f)))) * 1e12


def rj_estimate(p, sources, transfer=None, f_lo=F_LO, f_hi=F_HI, n=4001, bw_hz=None,
                i_lsb_hz=None) -> dict:
    """Integrated random jitter (ps rms) at the output from f_lo to f_hi, by source.

    Returns rj_rms_ps (all sources), rj_dco_ps, rj_ref_ps, rj_det_ps, rj_div_ps and
    rj_dco_<group>_ps; with bw_hz (the loop's bandwidth, inside f_lo .. f_hi)
    rj_dco_below_bw_ps and rj_dco_above_bw_ps; with i_lsb_hz (Hz per integral LSB)
    rj_quant_ps and rj_with_quant_ps.  An estimate: see the module's docstring.
    """
    if not (0 < f_lo < f_hi):
        raise ValueError("need 0 < f_lo < f_hi")
    bw = None if bw_hz is None else check_bw(bw_hz, f_lo, f_hi)
    f = np.geomspace(f_lo, f_hi, n)
    sp = spectra(p, sources, f, transfer, i_lsb_hz)
    out = {}
    for k, v in sp.items():
        if k in ("l_free_dbc", "free_dco"):
            continue
        name = {"total": "rj_rms_ps", "total_with_quant": "rj_with_quant_ps"}.get(k, f"rj_{k}_ps")
        out[name] = _rms_ps(v, f)
    if bw is not None:
        for name, lo, hi in (("rj_dco_below_bw_ps", f_lo, bw), ("rj_dco_above_bw_ps", bw, f_hi)):
            fs = np.geomspace(lo, hi, n)
            out[name] = _rms_ps(spectra(p, sources, fs, transfer)["dco"], fs)
    return out
