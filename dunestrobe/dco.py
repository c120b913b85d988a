"""The DCO's tuning as the loop and the model use it: band rows, the 1/f^2 fit, codes.

The tank's capacitance is linear in the bank codes, so 1/f^2 is linear in the integral code
and the P code within a band.  Shared by bench_blocks, bench_loop and the tests; it runs
decks only through a runner.Bench that it is given.
"""
from __future__ import annotations

import numpy as np

F_TARGET = 3.2e9
P_BASE = 68            # the P path's base code B (rtl/loop_filter.sv)
K_NARROW_KHZ = 150.0   # the trim's target narrow step (docs/logic.md: the middle of the pstep row)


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


# The DCO's large-signal frequency (transient) lies ~5 bands above its small-signal resonance
# (benches/dco_bands_ac.sp) near 3.2 GHz at tt: the core's compensating capacitors
# (spice/dco_core.sp) hold more capacitance at the DC point than their mean over a swing.  The
# AC table's mid-scale holds 3.2 GHz at band ~21, the corrected table (check transients) at
# ~26.  The blocks bench takes its band from the corrected table's check bands; this offset is
# its fallback.
AC_TO_TRAN_BANDS = 5.0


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
    """phi and plo of the wide gear for code k (rtl/loop_filter.sv: B +- min(8k, 59))."""
    h = min(8 * k, 59)
    return min(127, P_BASE + h), max(0, P_BASE - h)


# ---- the band table: small-signal resonance of every band, corrected by transients -------
# (design review R17).  benches/dco_bands_ac.sp gives, for every band, f at I min and I max
# with P at the base code and the resonance shift of 8 P units (68 -> 76) at I min;
# benches/dco_band.sp gives the large-signal f at I min and I max in a few check bands.  The
# large-signal/small-signal ratio of each end (I min, I max) is fitted as r = a + c * f_ac
# (f_ac the end's small-signal f in GHz) over the check bands and applied to every row; each check band's residual after the correction is read
# in coarse LSB (the band-to-band step of the corrected table at that band).
N_BANDS = 64
I_MAX_CODE = 4095
P_AC_STEP = 8           # the AC deck's P step: 68 -> 76 (bit 3 of the P code)
CORR_TOL_LSB = 0.5      # a check band's residual after correction must stay within this
# the check bands' targets: the top and bottom of the span the range row needs (3.12 .. 3.28
# GHz) plus ~4 coarse LSB of margin, and the band that holds 3.2 GHz nearest mid-scale
CHECK_TOP_HZ, CHECK_BOTTOM_HZ = 3.32e9, 3.08e9
# The large/small-signal ratio expected before the transients, by process: it picks the check
# bands, the loop bench's first band (bench_loop.ac_centre) and the crossings' estimates.  It
# differs by process because the core's compensating capacitors sit at another point of their
# C-V at the DC point than over a swing (the blocks bench by hand on the core with them, I min
# near the centre band: tt 1.0171 at band 23, ss 1.0031 at band 26, ff 1.0286 at band 29).
RATIO_PRIOR = {"tt": 1.0175, "ss": 1.0025, "ff": 1.0285}


def ratio_prior(process: str) -> float:
    """RATIO_PRIOR of a process corner ("tt", "ss" or "ff"); another name raises ValueError."""
    if process not in RATIO_PRIOR:
        raise ValueError(f"no large/small-signal prior for process {process!r}")
    return RATIO_PRIOR[process]


def ac_table(fig: dict) -> dict:
    """{band: (f_imin_hz, f_imax_hz, p8_hz)} from benches/dco_bands_ac.sp's figures.

    Every band 0..63 must be there, finite, with f(I min) > f(I max) > 0 and a positive
    P shift; anything else raises ValueError (a band missing is never interpolated).
    """
    table = {}
    for x in range(N_BANDS):
        keys = (f"fss_b{x}_imin_ghz", f"fss_b{x}_imax_ghz", f"fss_b{x}_p8_khz")
        if any(k not in fig for k in keys):
            raise ValueError(f"the AC band table has no figures for band {x}")
        fmin, fmax, p8 = (float(fig[keys[0]]) * 1e9, float(fig[keys[1]]) * 1e9,
                          float(fig[keys[2]]) * 1e3)
        if not all(np.isfinite(v) for v in (fmin, fmax, p8)):
            raise ValueError(f"band {x}: a figure that is not finite")
        if not (fmin > fmax > 0):
            raise ValueError(f"band {x}: f(I min) {fmin} not above f(I max) {fmax} > 0")
        if not p8 > 0:
            raise ValueError(f"band {x}: the P shift {p8} Hz is not positive (a line at 1 "
                             "must lower f)")
        table[x] = (fmin, fmax, p8)
    return table


def _mid_u(fmin: float, fmax: float) -> float:
    return ((1 / fmin) ** 2 + (1 / fmax) ** 2) / 2


def check_bands(table: dict, ratio: float) -> list[int]:
    """Three check bands spread over the span the rows need (top, centre, bottom).

    top: the highest-code band whose f(I min)*ratio still reaches CHECK_TOP_HZ; centre: the
    band whose mid-scale f*ratio is nearest 3.2 GHz; bottom: the lowest-code band whose
    f(I max)*ratio reaches down to CHECK_BOTTOM_HZ.  Distinct and in code order.
    """
    bands = sorted(table)
    top = max([x for x in bands if table[x][0] * ratio >= CHECK_TOP_HZ], default=bands[0])
    bot = min([x for x in bands if table[x][1] * ratio <= CHECK_BOTTOM_HZ], default=bands[-1])
    u = (1 / F_TARGET) ** 2
    mid = min(bands, key=lambda x: abs(_mid_u(table[x][0] * ratio, table[x][1] * ratio) - u))
    out = sorted({top, mid, bot})
    if len(out) < 3:
        raise ValueError(f"check bands {out} not distinct: the AC table is too coarse or short")
    return out


def fit_correction(table: dict, checks: dict) -> dict:
    """Fit the large/small-signal ratio of each end, r_end = a + c * f_ac (f_ac the end's
    small-signal f in GHz), to the check bands (the ends differ: the integral bank's MOS
    capacitance at I max sees the swing).  Linear in f rather than in the band code: at tt,
    fitted on bands 17, 26 and 36, it misses transients at bands 3 and 58 by 0.29 and 0.62
    coarse LSB where a line in the code misses by 0.47 and 0.97 (by hand, 2026-12-22).

    checks: {band: (f_imin_tran_hz, f_imax_tran_hz)}.  One band gives constant ratios; two or
    more a least-squares line for each end.  Returns {"imin": (a, c), "imax": (a, c)}, each
    check band's residual after correction in coarse LSB (resid_lsb: the larger of its two
    ends, signed: corrected less transient) and resid_max_lsb.
    """
    if not checks:
        raise ValueError("no check band for the correction")
    xs, r0, r1 = [], [], []
    for x, (tmin, tmax) in sorted(checks.items()):
        if x not in table:
            raise ValueError(f"check band {x} is not in the AC table")
        if not (np.isfinite(tmin) and np.isfinite(tmax) and tmin > tmax > 0):
            raise ValueError(f"check band {x}: transient f {tmin}, {tmax} garbled")
        xs.append(x)
        r0.append(tmin / table[x][0])
        r1.append(tmax / table[x][1])
    fit = {}
    for k, (end, rs) in enumerate((("imin", r0), ("imax", r1))):
        fx = np.array([table[x][k] / 1e9 for x in xs])
        if len(xs) >= 2:
            c, a = np.polyfit(fx, np.array(rs, float), 1)
        else:
            a, c = float(rs[0]), 0.0
        fit[end] = (float(a), float(c))
    resid = {}
    for x, (tmin, tmax) in sorted(checks.items()):
        lsb = coarse_lsb(table, x, fit)
        e = [(ratio(fit, table[x][0], "imin") * table[x][0] - tmin) / lsb,
             (ratio(fit, table[x][1], "imax") * table[x][1] - tmax) / lsb]
        resid[x] = max(e, key=abs)
    fit["resid_lsb"] = resid
    fit["resid_max_lsb"] = float(max(abs(v) for v in resid.values()))
    return fit


def ratio(fit: dict, f_ac_hz: float, end: str = "imin") -> float:
    """The large/small-signal ratio of an end whose small-signal f is f_ac_hz."""
    a, c = fit[end]
    return a + c * f_ac_hz / 1e9


def constant_fit(r: float) -> dict:
    """A correction of one ratio for both ends (tests, and a table left uncorrected: r = 1)."""
    return {"imin": (r, 0.0), "imax": (r, 0.0)}


def coarse_lsb(table: dict, band: int, fit: dict | None = None) -> float:
    """The coarse step at a band: mid-scale f of band b less that of band b+1 (b-1 at 63)."""
    def fmid(x):
        f0, f1 = table[x][0], table[x][1]
        if fit:
            f0, f1 = f0 * ratio(fit, f0, "imin"), f1 * ratio(fit, f1, "imax")
        return 1 / np.sqrt(_mid_u(f0, f1))
    nb = band + 1 if band + 1 in table else band - 1
    step = abs(fmid(band) - fmid(nb))
    if not step > 0:
        raise ValueError(f"no coarse step at band {band}")
    return step


def corrected_table(table: dict, fit: dict, checks: dict | None = None) -> list[dict]:
    """The model's band rows (interfaces, section 1) from the AC table and the correction.

    f_imin, f_imax = r_end(f_ac) * AC; p_unit: the AC deck's 1/f^2 shift per P unit (at I
    min) divided by r_imin^2 (the same tank at a scaled frequency), as the drop of f per unit
    at the band's centre (1/fc^2 the mean of the ends').  Check bands take their transient
    ends (kind "transient"), the rest kind "ac-corrected".
    """
    checks = checks or {}
    rows = []
    for x in range(N_BANDS):
        if x not in table:
            raise ValueError(f"band {x} missing from the AC table")
        fmin, fmax, p8 = table[x]
        r0, r1 = ratio(fit, fmin, "imin"), ratio(fit, fmax, "imax")
        du = ((1 / (fmin - p8)) ** 2 - (1 / fmin) ** 2) / P_AC_STEP / r0 ** 2
        if x in checks:
            f0, f1, kind = checks[x][0], checks[x][1], "transient"
        else:
            f0, f1, kind = r0 * fmin, r1 * fmax, "ac-corrected"
        if not f0 > f1 > 0:
            raise ValueError(f"band {x}: corrected ends {f0}, {f1} out of order")
        uc = _mid_u(f0, f1)
        p_unit = du / 2 * uc ** -1.5
        rows.append({"band": x, "f_imin_hz": float(f0), "f_imax_hz": float(f1),
                     "p_unit_hz": float(p_unit), "kind": kind})
    return rows


def table_figures(rows: list[dict]) -> dict:
    """The blocks bench's band-table figures (interfaces, section 1)."""
    out = {}
    for r in rows:
        x = r["band"]
        out[f"tab_b{x}_fimin_ghz"] = r["f_imin_hz"] / 1e9
        out[f"tab_b{x}_fimax_ghz"] = r["f_imax_hz"] / 1e9
        out[f"tab_b{x}_punit_khz"] = r["p_unit_hz"] / 1e3
    return out


TREF_S, N_DIV = 10e-9, 32


def model_params(figures: dict, corner: str, source: str | None = None) -> dict:
    """The model's corner parameters (interfaces, section 1) from the blocks bench's figures.

    Reads tab_b<N>_fimin_ghz, tab_b<N>_fimax_ghz, tab_b<N>_punit_khz (N = 0..63),
    optionally tab_b<N>_tran (1 = the row is a transient's), bbpd_dt_os_pin_ps,
    pbank_delay_ns, divider_delay_ns, and det_sigma_ps if given (else 0.0).  Any missing,
    non-finite or out-of-order figure raises ValueError.
    """
    def num(key):
        if key not in figures:
            raise ValueError(f"model_params: no figure {key}")
        v = float(figures[key])
        if not np.isfinite(v):
            raise ValueError(f"model_params: {key} = {v} is not finite")
        return v

    bands = []
    for x in range(N_BANDS):
        fmin = num(f"tab_b{x}_fimin_ghz") * 1e9
        fmax = num(f"tab_b{x}_fimax_ghz") * 1e9
        pu = num(f"tab_b{x}_punit_khz") * 1e3
        if not (fmin > fmax > 0 and pu > 0):
            raise ValueError(f"model_params: band {x} out of order "
                             f"(f_imin {fmin}, f_imax {fmax}, p_unit {pu})")
        kind = "transient" if float(figures.get(f"tab_b{x}_tran", 0)) == 1 else "ac-corrected"
        bands.append({"band": x, "f_imin_hz": fmin, "f_imax_hz": fmax, "p_unit_hz": pu,
                      "kind": kind})
    sigma = float(figures.get("det_sigma_ps", 0.0)) * 1e-12
    return {
        "corner": corner,
        "source": source or f"blocks bench, {corner}",
        "tref_s": TREF_S, "n_div": N_DIV, "f_target_hz": F_TARGET, "p_base": P_BASE,
        "bands": bands,
        "det_offset_s": num("bbpd_dt_os_pin_ps") * 1e-12,
        "det_sigma_s": sigma,
        "pbank_lag_s": num("pbank_delay_ns") * 1e-9,
        "div_delay_s": num("divider_delay_ns") * 1e-9,
    }


# ---- kit primitives and m (design review R19) --------------------------------------------
# benches/kit_m_check.sp prints <prim>_m_ratio (value at m = 4 over m = 1, conductance-like).
M_USED = ("cap_mim_m3_1", "nfet_g5v0d10v5", "nfet_01v8", "pfet_01v8")  # grouped with m in spice/
M_IGNORED = ("res_high_po_0p35",)  # never grouped with m: explicit instances (coarse_bank.sp)


def m_check(fig: dict, used=M_USED, tol: float = 0.02) -> dict:
    """{prim: ratio}; raises ValueError if a primitive used with m does not read 4 +- tol,
    if the explicit-resistor control does not read 4, or if a figure is missing."""
    out = {}
    for prim in tuple(used) + ("res_high_po_0p35_x4",):
        key = f"{prim}_ratio" if prim.endswith("_x4") else f"{prim}_m_ratio"
        if key not in fig:
            raise ValueError(f"kit_m_check: no figure {key}")
        v = float(fig[key])
        if not (np.isfinite(v) and abs(v / 4 - 1) <= tol):
            raise ValueError(f"kit_m_check: {key} = {v}, not 4: "
                             f"{prim} does not honour m here")
        out[prim] = v
    return out


# ---- the check bands' transients (benches/dco_band.sp) ------------------------------------
# The tank's amplitude, and with it f, still settles when a state's windows begin (tau ~4.5
# ns at tt), so each state's f is Aitken's extrapolation of three consecutive windows of ncy
# cycles.  Crossings come from the waveform the deck writes (meas keeps 7 digits: 10 fs at
# 10 ns, ~5 ppm a window, ten times that after the extrapolation).
SETTLED_PPM = 150.0     # the three windows within this of each other: the state has settled and
                        # f3 stands (150 ppm is 0.05 coarse LSB at 3.2 GHz, against the table's
                        # 0.5-LSB tolerance).  With the tail-gate filter (spice/dco_core.sp) the
                        # amplitude settles in ~8 ns and the windows wander +-5 to 50 ppm, which an
                        # extrapolation of their differences read as ratios of 1.3 and -0.77
                        # (blocks bench, tt, 2026-12-22); 5 ppm here had failed both check bands,
                        # and 50 ppm failed band 26 at 51 ppm (blocks bench, CI run of 2026-12-22).
R_AITKEN_MAX = 0.85     # a window ratio above this (or <= 0): no clean settling to extrapolate


def window_freqs(tc: np.ndarray, t0: float, t1: float, ncy: int) -> list[float]:
    """Mean f of three consecutive windows of ncy cycles from the first crossing after t0;
    every crossing used must lie before t1."""
    tc = np.asarray(tc, float)
    k = int(np.searchsorted(tc, t0))
    if k + 3 * ncy >= tc.size or tc[k + 3 * ncy] >= t1:
        raise ValueError(f"fewer than {3 * ncy + 1} crossings between {t0:.4g} and {t1:.4g} s")
    c = tc[k:k + 3 * ncy + 1:ncy]
    return [ncy / (c[j + 1] - c[j]) for j in range(3)]


def settled_f(fw) -> tuple[float, float]:
    """(f, r) from three windows: Aitken's f3 - d2^2/(d2 - d1) where the differences shrink
    geometrically (r = d2/d1 in (0, R_AITKEN_MAX)); else f3 with r = 0 if all three lie within
    SETTLED_PPM of each other (a wander, not a settling); else no figure."""
    f1, f2, f3 = (float(x) for x in fw)
    if not all(np.isfinite(x) and x > 0 for x in (f1, f2, f3)):
        raise ValueError(f"garbled windows {fw}")
    d1, d2 = f2 - f1, f3 - f2
    r = d2 / d1 if d1 != 0 else float("inf")
    if 0 < r < R_AITKEN_MAX:
        return f3 + d2 * r / (1 - r), r
    if max(f1, f2, f3) - min(f1, f2, f3) <= SETTLED_PPM * 1e-6 * f3:
        return f3, 0.0
    raise ValueError(f"windows {f1:.9g}, {f2:.9g}, {f3:.9g} Hz: ratio {r:.3g}, no clean "
                     "settling to extrapolate")


def band_ends(t, vd, vc, tstart: float, tsw: float, tset: float, ncy: int) -> dict:
    """The check deck's figures from its waveform: f_imin_hz (state 1, from tstart to tsw),
    f_imax_hz (state 2, from tsw + tset), each with its last window and ratio, and the control
    sine's extrapolated f (ctl_hz: a known 3.2 GHz)."""
    from . import measure
    out = {}
    tcd = measure.crossings(t, vd, 0.0, "rise")
    tcc = measure.crossings(t, vc, 0.0, "rise")
    t_end = float(t[-1])
    for name, tc, t0, t1 in (("imin", tcd, tstart, tsw), ("imax", tcd, tsw + tset, t_end),
                             ("ctl", tcc, tstart, tsw)):
        fw = window_freqs(tc, t0, t1, ncy)
        f, r = settled_f(fw)
        out[f"f_{name}_hz"], out[f"r_{name}"], out[f"f_{name}_last_hz"] = f, r, fw[2]
    if not out["f_imin_hz"] > out["f_imax_hz"] > 0:
        raise ValueError(f"ends {out['f_imin_hz']}, {out['f_imax_hz']} Hz out of order")
    return out
