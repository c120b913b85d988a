"""Bench `blocks`: every analog block at the corner, and the DCO's bands around 3.2 GHz.

Runs side by side, each deck in its own folder:
- bias (benches/bias.sp): both supply ramps, currents, power, start-up;
- the fine units (benches/fine_unit_cv.sp, design review R4): aF and kHz of one P unit and one
  I LSB at the tank's swing;
- the small-signal band table (benches/dco_bands_ac.sp), which sets the bands to run: the
  band expected to hold 3.2 GHz at mid-scale, SPAN_BELOW bands below it and SPAN_ABOVE above
  (3.12 to 3.28 GHz is about 13 bands at tt);
- the band scan (benches/dco_band.sp, both ends of each of those bands): the covered span and
  the least overlap of adjacent bands (R11's definition);
- the DCO bench (benches/dco_tune.sp) in the band nearest 3.2 GHz: the P and I steps,
  amplitude, current, and the coarse switches' peak voltages against their rating (R10);
- the divider (benches/divider.sp) at 2.6, 3.2 and 3.8 GHz (R12: the DCO's span);
- the detector (benches/bbpd.sp: delays, threshold, the sign at +-20 .. +-0.01 ps) and the
  P bank's delay after the sampling edge (benches/pbank_delay.sp, R1).
What it doesn't run: the bands outside the scan (the figures cover_low and cover_high are of
the bands run, so they can only understate the span), mismatch (the buffer
bench has it), noise, and the model's figures (dj, jtf, rj, lock time: the model is not built).
"""
from __future__ import annotations

import numpy as np

from . import measure
from .dco import F_TARGET, P_BASE, ac_bands, band_row, centre_band, fit_band, k_for, unit_steps
from .runner import Bench

PK_FIT = 5              # the DCO bench's P step: phi, plo = 68 + 3, 68 - 2
# Bands run below and above the centre band: a higher code is a lower frequency, and 3.12 GHz
# lies further from the centre than 3.28 GHz in bands (the coarse step shrinks with the MIM
# corner): ff needed centre + 9 (CI run of this issue, where centre +- 8 read cover_low
# 3.126 GHz, an understatement of the scan, not of the bands).
SPAN_BELOW, SPAN_ABOVE = 8, 11
DIV_FREQS = (2.6e9, 3.2e9, 3.8e9)


def run(b: Bench):
    centre = centre_band(ac_bands(b))
    bands = list(range(max(0, centre - SPAN_BELOW), min(63, centre + SPAN_ABOVE) + 1))
    jobs = [("bias.sp", "bias", {}),
            ("bbpd.sp", "bbpd", {}),
            ("pbank_delay.sp", "pbank_delay", {}),
            ("fine_unit_cv.sp", "fine_unit_cv", {})]
    jobs += [("divider.sp", f"divider_{f / 1e9:.1f}", {"fin": f"{f:.4g}"}) for f in DIV_FREQS]
    jobs += [("dco_tune.sp", "dco_tune", {"band": centre, "pb": P_BASE, "pk": PK_FIT})]
    jobs += [("dco_band.sp", f"dco_band{x}", {"band": x}) for x in bands]
    res = b.many(jobs)
    names = [j[1] for j in jobs]
    got = dict(zip(names, res))

    def figs(name):
        r = got.get(name)
        return r[0] if r else None

    # bias
    f = figs("bias")
    if f:
        for key in ("ib_dco_ua", "ib_div_ua", "bias_power_mw", "started"):
            b.put(f"bias_{key}" if not key.startswith("bias") else key, f[key])
    # detector and P bank delay
    f = figs("bbpd")
    if f:
        for key in ("clk_to_early_raw_ns", "clk_to_early_ns", "early_margin_ns", "dt_os_pin_ps",
                    "sweep_errors"):
            if key not in f:
                b.fail(f"bbpd: no figure {key}")
                continue
            b.put(f"bbpd_{key}", f[key])
    f = figs("pbank_delay")
    if f:
        b.put("pbank_delay_ns", f["pbank_delay_ns"])
        b.put("pbank_delay_cycles", f["pbank_delay_cycles"])
        b.put("pbank_line_delay_ns", f["pbank_line_delay_ns"])
    f = figs("fine_unit_cv")
    if f:
        for key, v in f.items():
            if key.endswith(("_af", "_khz")):
                b.put(f"unit_{key}", v)
    # divider over the DCO's span
    ok = []
    for fr in DIV_FREQS:
        f = figs(f"divider_{fr / 1e9:.1f}")
        if f:
            b.put(f"div_ok_{fr / 1e9:.1f}ghz".replace(".", "p"), f["div_ok"])
            ok.append(f["div_ok"])
            if fr == 3.2e9:
                b.put("divider_delay_ns", f["delay_ns"])
                b.put("divider_power_mw", f["p_divider_mw"])
    if len(ok) == len(DIV_FREQS):
        b.put("div_ok_span", int(all(v == 1 for v in ok)))
    # the DCO's bands (scan)
    rows, done = [], []
    for x in bands:
        f = figs(f"dco_band{x}")
        if f is None:
            continue
        try:
            rows.append(band_row(f))
            done.append(x)
        except ValueError as e:
            b.fail(f"band {x}: {e}")
    if done != bands:
        b.fail(f"bands {sorted(set(bands) - set(done))} gave no figures")
        return
    for x, (lo_, hi_) in zip(bands, rows):
        b.put(f"band{x}_f_lo_ghz", lo_ / 1e9)
        b.put(f"band{x}_f_hi_ghz", hi_ / 1e9)
    over, omin = measure.overlap_pct(rows)
    cl, ch = measure.cover(rows, F_TARGET)
    b.put("cover_low_ghz", cl / 1e9)
    b.put("cover_high_ghz", ch / 1e9)
    b.put("overlap_min_pct", omin)
    b.put("bands_run", len(bands))
    b.put("band_first", bands[0])
    b.put("band_last", bands[-1])
    # the DCO bench in the centre band: steps, amplitude, power, R10
    f = figs("dco_tune")
    if f is None:
        return
    fit = fit_band(f, P_BASE, PK_FIT)
    p_unit, i_lsb = unit_steps(fit)
    k = k_for(p_unit)
    b.put("dco_centre_band", centre)
    b.put("dco_i_target", fit["i_target"])
    b.put("p_unit_khz", p_unit / 1e3)
    b.put("i_lsb_khz", i_lsb / 1e3)
    b.put("i_span_mhz", f["i_span_mhz"])
    b.put("i_to_p", i_lsb / p_unit)
    b.put("pstep_k_preset", k)
    b.put("pstep_preset_khz", k * p_unit / 1e3)
    for key in ("amp_imin_v", "amp_imax_v", "dco_i_ma", "dco_p_mw"):
        if key in f:
            b.put(key if key.startswith("dco") else f"dco_{key}", f[key])
    for key, v in f.items():
        if key.startswith("sw_"):
            b.put(key, v)
