"""Tests of the band table's code in dunestrobe.dco: the model's corner parameters from the
blocks bench's figures, the AC table's reading, the large/small-signal correction, and the
kit-m check (design review R17, R19)."""
import re
from pathlib import Path

import numpy as np
import pytest

from dunestrobe import dco

ROOT = Path(__file__).resolve().parent.parent


# ---- a synthetic tank: 1/f^2 linear in the codes ------------------------------------------
def tank_table(scale=1.0):
    """AC figures of a made-up DCO: band x at I min 3.5 GHz - 10 MHz*x (1/f^2 form), I span
    60 MHz, P unit from ud; returns (figures, ud per P unit in 1/Hz^2)."""
    fig, uds = {}, {}
    for x in range(64):
        fmin = (3.5e9 - 10e6 * x) * scale
        u0 = fmin ** -2
        ub = ((fmin - 60e6 * scale) ** -2 - u0) / 4095
        ud = 2 * ub            # a P unit = two I LSB here
        f76 = (u0 + 8 * ud) ** -0.5
        fmax = (u0 + 4095 * ub) ** -0.5
        fig[f"fss_b{x}_imin_ghz"] = fmin / 1e9
        fig[f"fss_b{x}_imax_ghz"] = fmax / 1e9
        fig[f"fss_b{x}_p8_khz"] = (fmin - f76) / 1e3
        uds[x] = ud
    return fig, uds


def test_ac_table_reads_every_band_and_rejects_a_missing_one():
    fig, _ = tank_table()
    t = dco.ac_table(fig)
    assert len(t) == 64 and t[0][0] == pytest.approx(3.5e9) and t[63][0] == pytest.approx(2.87e9)
    del fig["fss_b17_imax_ghz"]
    with pytest.raises(ValueError, match="band 17"):
        dco.ac_table(fig)


@pytest.mark.parametrize("key,val", [("fss_b3_imax_ghz", 3.6), ("fss_b3_p8_khz", -200.0),
                                     ("fss_b3_imin_ghz", float("nan"))])
def test_ac_table_rejects_swapped_negative_and_garbled(key, val):
    fig, _ = tank_table()
    fig[key] = val
    with pytest.raises(ValueError):
        dco.ac_table(fig)


def test_corrected_table_p_unit_is_the_drop_at_the_band_centre():
    fig, uds = tank_table()
    t = dco.ac_table(fig)
    rows = dco.corrected_table(t, dco.constant_fit(1.0))
    for x in (0, 30, 63):
        fmin, fmax = t[x][0], t[x][1]
        fc = (((1 / fmin) ** 2 + (1 / fmax) ** 2) / 2) ** -0.5
        assert rows[x]["p_unit_hz"] == pytest.approx(fc ** 3 / 2 * uds[x], rel=1e-6)
        assert rows[x]["kind"] == "ac-corrected"
    # P unit ~ 2 I LSB here: f span 60 MHz / 4095 * 2 ~ 29 kHz, not 58 or -29
    assert 20e3 < rows[30]["p_unit_hz"] < 40e3


def test_corrected_table_scales_f_and_p_unit_by_the_ratio():
    fig, _ = tank_table()
    t = dco.ac_table(fig)
    r0 = dco.corrected_table(t, dco.constant_fit(1.0))
    r1 = dco.corrected_table(t, dco.constant_fit(1.01))
    for a, b in zip(r0, r1):
        assert b["f_imin_hz"] == pytest.approx(1.01 * a["f_imin_hz"], rel=1e-12)
        assert b["f_imax_hz"] == pytest.approx(1.01 * a["f_imax_hz"], rel=1e-12)
        assert b["p_unit_hz"] == pytest.approx(1.01 * a["p_unit_hz"], rel=1e-9)


def lin(a, c, f_hz):
    return a + c * f_hz / 1e9


@pytest.mark.parametrize("a0,c0,a1,c1", [(1.0075, 0.0, 1.0075, 0.0),
                                         (1.09, -0.025, 1.08, -0.022),
                                         (0.99, 0.006, 1.03, -0.008)])
def test_fit_correction_gives_back_known_ratios(a0, c0, a1, c1):
    fig, _ = tank_table()
    t = dco.ac_table(fig)
    checks = {x: (lin(a0, c0, t[x][0]) * t[x][0], lin(a1, c1, t[x][1]) * t[x][1])
              for x in (4, 27, 50)}
    fit = dco.fit_correction(t, checks)
    assert fit["imin"] == pytest.approx((a0, c0), abs=1e-10)
    assert fit["imax"] == pytest.approx((a1, c1), abs=1e-10)
    assert fit["resid_max_lsb"] < 1e-6
    rows = dco.corrected_table(t, fit, checks)
    assert rows[27]["kind"] == "transient" and rows[26]["kind"] == "ac-corrected"
    assert rows[40]["f_imin_hz"] == pytest.approx(lin(a0, c0, t[40][0]) * t[40][0], rel=1e-9)
    assert rows[40]["f_imax_hz"] == pytest.approx(lin(a1, c1, t[40][1]) * t[40][1], rel=1e-9)


def test_fit_correction_residual_in_coarse_lsb_with_its_sign():
    fig, _ = tank_table()
    t = dco.ac_table(fig)
    # constant ratio at two bands, the third's transient 5 MHz (half an LSB) higher at I min
    checks = {x: (1.008 * t[x][0], 1.008 * t[x][1]) for x in (4, 50)}
    checks[27] = (1.008 * t[27][0] + 5e6, 1.008 * t[27][1])
    fit = dco.fit_correction(t, checks)
    lsb = dco.coarse_lsb(t, 27, fit)
    assert 9e6 < lsb < 11e6
    # band 27's f is near the check bands' mean f, so the I-min line moves toward the odd
    # point by ~1/3 of it; the residual is the other ~2/3 of 0.5 LSB, negative (corrected below
    # the transient)
    assert -0.37 < fit["resid_lsb"][27] < -0.29
    assert fit["resid_max_lsb"] == pytest.approx(abs(fit["resid_lsb"][27]))


def test_fit_correction_one_band_is_a_constant_and_garbled_fails():
    fig, _ = tank_table()
    t = dco.ac_table(fig)
    fit = dco.fit_correction(t, {20: (1.01 * t[20][0], 1.01 * t[20][1])})
    assert fit["imin"] == pytest.approx((1.01, 0.0)) and fit["imax"] == pytest.approx((1.01, 0.0))
    with pytest.raises(ValueError):
        dco.fit_correction(t, {})
    with pytest.raises(ValueError):
        dco.fit_correction(t, {20: (t[20][1], t[20][0])})       # ends swapped
    with pytest.raises(ValueError):
        dco.fit_correction(t, {70: (3.2e9, 3.1e9)})              # no such band


def test_check_bands_span_the_rows_range():
    fig, _ = tank_table()
    t = dco.ac_table(fig)
    top, mid, bot = dco.check_bands(t, ratio=1.0)
    # f(I min) = 3.5 GHz - 10 MHz x >= 3.32 GHz: x <= 18; f(I max) = f(I min) - 60 MHz
    # <= 3.08: x >= 36;
    # mid-scale 3.2 GHz: 3.5 - 0.01x - ~0.03 = 3.2 -> x ~ 27
    assert (top, bot) == (18, 36) and 26 <= mid <= 28


# ---- model_params --------------------------------------------------------------------------
def typed_figures():
    f = {"bbpd_dt_os_pin_ps": 16.0, "pbank_delay_ns": 0.49, "divider_delay_ns": 0.62}
    for x in range(64):
        f[f"tab_b{x}_fimin_ghz"] = 3.5 - 0.01 * x
        f[f"tab_b{x}_fimax_ghz"] = 3.44 - 0.01 * x
        f[f"tab_b{x}_punit_khz"] = 30.0 + 0.1 * x
    f["tab_b27_tran"] = 1
    return f


def test_model_params_known_answer():
    p = dco.model_params(typed_figures(), "tt")
    assert p["corner"] == "tt" and p["source"] == "blocks bench, tt"
    assert (p["tref_s"], p["n_div"], p["f_target_hz"], p["p_base"]) == (10e-9, 32, 3.2e9, 68)
    assert len(p["bands"]) == 64
    b = p["bands"][27]
    assert b == {"band": 27, "f_imin_hz": pytest.approx(3.23e9), "f_imax_hz": pytest.approx(3.17e9),
                 "p_unit_hz": pytest.approx(32.7e3), "kind": "transient"}
    assert p["bands"][26]["kind"] == "ac-corrected"
    assert p["det_offset_s"] == pytest.approx(16e-12)
    assert p["pbank_lag_s"] == pytest.approx(0.49e-9)
    assert p["div_delay_s"] == pytest.approx(0.62e-9)
    assert p["det_sigma_s"] == 0.0


def test_model_params_loads_in_the_model_if_present():
    params = pytest.importorskip("model.params")
    cp = params.load(dco.model_params(typed_figures(), "tt"))
    assert cp.f_imin_hz[27] == pytest.approx(3.23e9)


@pytest.mark.parametrize("drop", ["tab_b63_fimin_ghz", "tab_b0_punit_khz", "tab_b31_fimax_ghz",
                                  "bbpd_dt_os_pin_ps", "pbank_delay_ns", "divider_delay_ns"])
def test_model_params_missing_figure_fails(drop):
    f = typed_figures()
    del f[drop]
    with pytest.raises(ValueError):
        dco.model_params(f, "tt")


def test_model_params_rejects_swapped_ends_and_a_negative_unit():
    f = typed_figures()
    f["tab_b5_fimin_ghz"], f["tab_b5_fimax_ghz"] = f["tab_b5_fimax_ghz"], f["tab_b5_fimin_ghz"]
    with pytest.raises(ValueError, match="band 5"):
        dco.model_params(f, "tt")
    f = typed_figures()
    f["tab_b9_punit_khz"] = -30.0
    with pytest.raises(ValueError, match="band 9"):
        dco.model_params(f, "tt")


def test_table_figures_round_trip():
    fig, _ = tank_table()
    rows = dco.corrected_table(dco.ac_table(fig), dco.constant_fit(1.0))
    f = dco.table_figures(rows)
    f.update({"bbpd_dt_os_pin_ps": 1.0, "pbank_delay_ns": 0.5, "divider_delay_ns": 0.6})
    p = dco.model_params(f, "ss")
    assert [b["f_imin_hz"] for b in p["bands"]] == pytest.approx([r["f_imin_hz"] for r in rows])


# ---- the kit's m (R19) ---------------------------------------------------------------------
def m_figs(**over):
    f = {f"{p}_m_ratio": 4.0 for p in dco.M_USED}
    f["res_high_po_0p35_m_ratio"] = 1.0
    f["res_high_po_0p35_x4_ratio"] = 4.0
    f.update(over)
    return f


def test_m_check_passes_when_used_primitives_honour_m():
    assert dco.m_check(m_figs())["nfet_01v8"] == 4.0


@pytest.mark.parametrize("over", [{"cap_mim_m3_1_m_ratio": 1.0}, {"nfet_01v8_m_ratio": 2.0},
                                  {"res_high_po_0p35_x4_ratio": 1.0},
                                  {"pfet_01v8_m_ratio": float("nan")}])
def test_m_check_fails_when_one_stops_honouring_m(over):
    with pytest.raises(ValueError):
        dco.m_check(m_figs(**over))


def test_m_check_fails_on_a_missing_figure():
    f = m_figs()
    del f["nfet_g5v0d10v5_m_ratio"]
    with pytest.raises(ValueError):
        dco.m_check(f)


def test_every_kit_primitive_grouped_with_m_in_spice_is_checked():
    """A kit primitive with m= on its line in spice/ must be one that benches/kit_m_check.sp
    shows honouring m (never res_high_po, which ignores it)."""
    used = set()
    for p in (ROOT / "spice").glob("*.sp"):
        text = re.sub(r"\n\+", " ", p.read_text())
        for line in text.splitlines():
            if line.lstrip().startswith("*"):
                continue
            m = re.search(r"sky130_fd_pr__(\w+)", line)
            if m and re.search(r"\bm\s*=", line):
                used.add(m.group(1))
    assert used, "no grouped primitive found: the scan is broken"
    assert not used & set(dco.M_IGNORED), f"m on a primitive that ignores it: {used}"
    unchecked = used - set(dco.M_USED)
    deck = (ROOT / "benches/kit_m_check.sp").read_text()
    assert all(f"sky130_fd_pr__{p}" in deck for p in dco.M_USED)
    assert not unchecked, f"grouped with m but not checked in kit_m_check.sp: {unchecked}"


# ---- the check transient's waveform: windows and extrapolation ----------------------------
def chirp(t, f_inf, df, tau, t_from=0.0, phase0=0.0):
    """Phase (cycles) of a tone settling as f_inf - df*exp(-(t - t_from)/tau) from t_from."""
    s = t - t_from
    return phase0 + f_inf * s - df * tau * (1 - np.exp(-s / tau))


def check_wave(f1=3.2234e9, f2=3.1645e9, df1=5e6, df2=-2e6, tau=4.5e-9, tsw=14e-9,
               tend=21.5e-9, h=1.5e-12, drift=0.0):
    t = np.arange(0, tend, h)
    ph = chirp(t, f1, df1, tau) + drift * t * t / 2
    p_sw = chirp(tsw, f1, df1, tau) + drift * tsw * tsw / 2
    late = t >= tsw
    ph[late] = chirp(t[late], f2, df2, tau, tsw, p_sw)
    vd = np.sin(2 * np.pi * ph)
    vc = np.sin(2 * np.pi * chirp(t, 3.2e9, 5e6, tau))
    return t, vd, vc


def test_band_ends_extrapolates_a_settling_tone_to_its_final_f():
    t, vd, vc = check_wave()
    e = dco.band_ends(t, vd, vc, 8e-9, 14e-9, 1.5e-9, 6)
    assert e["f_imin_hz"] == pytest.approx(3.2234e9, rel=2e-6)
    assert e["f_imax_hz"] == pytest.approx(3.1645e9, rel=2e-6)
    assert e["f_ctl_hz"] == pytest.approx(3.2e9, rel=2e-6)
    # the last window alone is still off by ~5 MHz*exp(-12.5/4.5) ~ 300 kHz (~100 ppm)
    assert e["f_imin_last_hz"] < 3.2234e9 * (1 - 50e-6)
    assert 0.5 < e["r_imin"] < 0.8


def test_band_ends_a_settled_state_stands_as_read():
    t, vd, vc = check_wave(df1=0.0, df2=0.0)
    e = dco.band_ends(t, vd, vc, 8e-9, 14e-9, 1.5e-9, 6)
    assert e["r_imin"] == 0.0 and e["f_imin_hz"] == pytest.approx(3.2234e9, rel=1e-6)


def test_band_ends_rejects_a_drift_that_does_not_settle():
    # f rising linearly by 1 GHz/us (3 windows of ~1.9 ns differ alike: ratio ~1)
    t, vd, vc = check_wave(df1=0.0, drift=1e9 / 1e-6 * 1.0)
    with pytest.raises(ValueError, match="ratio"):
        dco.band_ends(t, vd, vc, 8e-9, 14e-9, 1.5e-9, 6)


def test_band_ends_rejects_swapped_ends_and_a_short_run():
    t, vd, vc = check_wave(f1=3.1645e9, f2=3.2234e9)
    with pytest.raises(ValueError, match="order"):
        dco.band_ends(t, vd, vc, 8e-9, 14e-9, 1.5e-9, 6)
    t, vd, vc = check_wave(tend=17e-9)
    with pytest.raises(ValueError, match="crossings"):
        dco.band_ends(t, vd, vc, 8e-9, 14e-9, 1.5e-9, 6)


# ---- the bench's reading of a check deck (bench_blocks.check_ends) ------------------------
TIMING = {"t_start_ns": 8.0, "t_sw_ns": 14.0, "t_set_ns": 1.5, "ncy": 6.0, "tmax_ps": 3.1}


def write_wave(path, t, vd, vc):
    rows = ["time vd vc"] + [f"{a:.15e} {b:.9e} {c:.9e}" for a, b, c in zip(t, vd, vc)]
    path.write_text("\n".join(rows) + "\n")


def test_check_ends_reads_the_deck_wave(tmp_path):
    from dunestrobe.bench_blocks import check_ends
    w = tmp_path / "dco_band_wave.txt"
    write_wave(w, *check_wave())
    e = check_ends(TIMING, w)
    # trap's term taken out: N = 1 / (f * 3.1 ps) steps a cycle, +pi^2/(3 N^2) = 327 / 316 ppm
    for f0, key in ((3.2234e9, "f_imin_hz"), (3.1645e9, "f_imax_hz")):
        n = 1 / (f0 * 3.1e-12)
        assert e[key] == pytest.approx(f0 * (1 + np.pi ** 2 / (3 * n * n)), rel=2e-6)
        assert e[key] > f0 * (1 + 300e-6)          # raised, not lowered (the sign of trap's error)
    # a finer step takes out a smaller term: 1 ps is ~10 times less
    e1 = check_ends({**TIMING, "tmax_ps": 1.0}, w)
    assert e1["f_imin_hz"] == pytest.approx(3.2234e9 * (1 + 34.1e-6), rel=2e-6)


def test_check_ends_fails_on_a_bad_control_a_missing_wave_or_figure(tmp_path):
    from dunestrobe.bench_blocks import check_ends
    t, vd, vc = check_wave()
    w = tmp_path / "dco_band_wave.txt"
    write_wave(w, t, vd, np.sin(2 * np.pi * 3.21e9 * t))    # control tone 3.21 GHz
    with pytest.raises(ValueError, match="control"):
        check_ends(TIMING, w)
    with pytest.raises(FileNotFoundError):
        check_ends(TIMING, tmp_path / "none.txt")
    write_wave(w, t, vd, vc)
    with pytest.raises(KeyError):
        check_ends({k: v for k, v in TIMING.items() if k != "t_sw_ns"}, w)
    with pytest.raises(KeyError):                         # the deck's step is needed
        check_ends({k: v for k, v in TIMING.items() if k != "tmax_ps"}, w)
    with pytest.raises(ValueError, match="tmax_ps"):
        check_ends({**TIMING, "tmax_ps": 0.0}, w)


def test_settled_f_takes_the_last_window_when_settled_and_extrapolates_otherwise():
    from dunestrobe.dco import settled_f
    f = 3.2e9
    # the blocks bench's tt band 26 windows (2026-12-22): within 150 ppm, the last stands
    assert settled_f([3.22672385e9, 3.22671052e9, 3.22669314e9]) == (3.22669314e9, 0.0)
    # band 26 again in CI's run: a 51 ppm wander, no clean ratio, settled all the same
    assert settled_f([3.16802756e9, 3.1681883e9, 3.16813957e9]) == (3.16813957e9, 0.0)
    # a geometric settling 1000, 500, 250 ppm off: Aitken gives the limit
    got, r = settled_f([f * (1 - 1e-3), f * (1 - 5e-4), f * (1 - 2.5e-4)])
    assert r == pytest.approx(0.5)
    assert got == pytest.approx(f, rel=1e-9)
    # wandering beyond 150 ppm (300 ppm here) with no clean ratio fails, in either order
    with pytest.raises(ValueError):
        settled_f([f, f * (1 + 2e-4), f * (1 - 1e-4)])
    with pytest.raises(ValueError):
        settled_f([f * (1 - 1e-4), f * (1 + 2e-4), f])
    with pytest.raises(ValueError):
        settled_f([f, float("nan"), f])
