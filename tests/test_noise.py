"""Known-answer tests of model.noise (random jitter by source) and dunestrobe.noise (ISF from
kicks, .noise parsing, Hajimiri's formula).  Each is tight enough to catch a factor of 2 or a
swapped sign, and missing or garbled input must fail."""
import math
from types import SimpleNamespace

import numpy as np
import pytest

from dunestrobe import noise as dn
from model import noise as mn

P = SimpleNamespace(tref_s=10e-9)
W0 = 2 * math.pi * 3.2e9


def sources(**kw):
    s = {"f0_hz": 3.2e9, "dco": {"core": {"a2": 0.0, "a3": 0.0}},
         "det_sigma_s": 0.0, "div_sigma_s": 0.0,
         "ref": {"l_dbc_hz": -400.0, "f_hz": 100e6}}
    s.update(kw)
    return s


def allpass(p, f):
    one = np.ones_like(np.asarray(f, float), dtype=complex)
    return one, one


def highpass(fc):
    def tr(p, f):
        f = np.asarray(f, float)
        h = 1j * f / (1j * f + fc)
        return 1 - h, h
    return tr


# ------------------------------------------------------------------ model.noise.rj_estimate

def test_white_reference_floor_integrates_to_half_a_ps():
    # -150 dBc/Hz at 100 MHz, white, 10 kHz..50 MHz, unfiltered: sqrt(2 L B)/(2 pi f_ref)
    s = sources(ref={"l_dbc_hz": -150.0, "f_hz": 100e6})
    r = mn.rj_estimate(P, s, transfer=allpass)
    want = math.sqrt(2 * 1e-15 * (5e7 - 1e4)) / (2 * math.pi * 1e8) * 1e12
    assert r["rj_ref_ps"] == pytest.approx(want, rel=1e-3)
    assert r["rj_ref_ps"] == pytest.approx(0.503, abs=0.002)
    assert r["rj_rms_ps"] == pytest.approx(r["rj_ref_ps"], rel=1e-6)
    assert r["rj_dco_ps"] == pytest.approx(0.0, abs=1e-9)


def test_detector_sigma_per_cycle_comes_back_unfiltered():
    # white sigma a cycle, all-pass, integrated over 0..fs/2 gives sigma (here 10k..50M: ~1e-4 less)
    s = sources(det_sigma_s=0.3e-12, div_sigma_s=0.4e-12)
    r = mn.rj_estimate(P, s, transfer=allpass)
    assert r["rj_det_ps"] == pytest.approx(0.3, rel=1e-3)
    assert r["rj_div_ps"] == pytest.approx(0.4, rel=1e-3)
    assert r["rj_rms_ps"] == pytest.approx(0.5, rel=1e-3)


def test_dco_1_over_f2_through_a_known_highpass():
    a2 = 1e-10 * 1e12            # L = -100 dBc/Hz at 1 MHz
    fc = 5e6
    s = sources(dco={"core": {"a2": a2, "a3": 0.0}})
    r = mn.rj_estimate(P, s, transfer=highpass(fc))
    # |h|^2 * 2 a2 /(w0^2 f^2) = 2 a2/w0^2 /(f^2 + fc^2)
    var = 2 * a2 / W0 ** 2 / fc * (math.atan(5e7 / fc) - math.atan(1e4 / fc))
    assert r["rj_dco_ps"] == pytest.approx(math.sqrt(var) * 1e12, rel=1e-3)
    assert r["rj_dco_core_ps"] == pytest.approx(r["rj_dco_ps"], rel=1e-9)
    # the same DCO unfiltered is far larger (the high-pass matters)
    r0 = mn.rj_estimate(P, s, transfer=allpass)
    assert r0["rj_dco_ps"] > 10 * r["rj_dco_ps"]


def test_power_laws_integrate_exactly():
    """1/f^2 and 1/f^3 through an all-pass: 2 a2 (1/f_lo - 1/f_hi) / w0^2 and
    a3 (1/f_lo^2 - 1/f_hi^2) / w0^2; the integral over ln f (Simpson) to 1e-9."""
    for a2, a3 in ((1e2, 0.0), (0.0, 1e8)):
        r = mn.rj_estimate(P, sources(dco={"core": {"a2": a2, "a3": a3}}), transfer=allpass)
        var = (2 * a2 * (1 / 1e4 - 1 / 5e7) + a3 * (1 / 1e4 ** 2 - 1 / 5e7 ** 2)) / W0 ** 2
        assert r["rj_dco_ps"] == pytest.approx(math.sqrt(var) * 1e12, rel=1e-9)


def test_stated_reference_floor_is_an_assumption_of_half_a_ps():
    """model.reference's floor, as the blocks bench passes it: 0.503 ps rms unfiltered."""
    from model import reference
    r = mn.rj_estimate(P, sources(ref=reference.floor()), transfer=allpass)
    assert r["rj_ref_ps"] == pytest.approx(0.503, abs=0.002)
    assert dn.REF_FLOOR == reference.floor()


def test_groups_add_in_power():
    s = sources(dco={"a": {"a2": 1e2, "a3": 0.0}, "b": {"a2": 3e2, "a3": 0.0}})
    r = mn.rj_estimate(P, s, transfer=highpass(3e6))
    assert r["rj_dco_b_ps"] == pytest.approx(math.sqrt(3) * r["rj_dco_a_ps"], rel=1e-6)
    assert r["rj_dco_ps"] == pytest.approx(2 * r["rj_dco_a_ps"], rel=1e-6)


@pytest.mark.parametrize("bad", [
    {"dco": {}}, {"dco": {"x": {"a2": 1.0}}}, {"det_sigma_s": -1e-12},
    {"div_sigma_s": float("nan")}, {"f0_hz": 0.0}, {"ref": {"f_hz": 1e8}},
    {"dco": {"x": {"a2": "1", "a3": 0.0}}}])
def test_missing_or_garbled_sources_fail(bad):
    with pytest.raises(ValueError):
        mn.rj_estimate(P, sources(**bad), transfer=allpass)


def test_missing_key_fails():
    s = sources()
    del s["div_sigma_s"]
    with pytest.raises(ValueError):
        mn.rj_estimate(P, s, transfer=allpass)


# ------------------------------------------------------------------ dunestrobe.noise: ISF

def kicked_crossings(shifts, t_kicks, period=312.5e-12, n=400):
    """Rising crossings of an oscillation whose crossings after each kick are later by its
    shift (a step in time, as after a settled kick)."""
    tc = np.arange(n) * period + 1e-12
    for tk, d in zip(t_kicks, shifts):
        tc[tc > tk] += d
    return tc


def test_kick_shift_and_phase_known_answer():
    T = 312.5e-12
    tk = [20.3 * T, 60.75 * T, 100.1 * T]
    shifts = [0.40e-12, -0.25e-12, 0.0]
    tc = kicked_crossings(shifts, tk, T)
    ph, sh, per = dn.kick_shifts(tc, tk, twin=8 * T, tgap=5 * T)
    assert sh == pytest.approx(shifts, abs=1e-16)
    assert ph == pytest.approx([0.3, 0.75, 0.1], abs=0.02)
    assert per == pytest.approx([T] * 3, rel=1e-6)


def test_kick_shift_ignores_a_linear_drift_of_the_period():
    T = 312.5e-12
    tc = np.arange(300) * T
    tc = tc + 1e-4 * T * np.arange(300) ** 2 / 300       # slow frequency drift
    ph, sh, _ = dn.kick_shifts(tc, [150.5 * T], twin=6 * T, tgap=4 * T)
    assert abs(sh[0]) < 0.02e-12


def test_kick_shift_fails_without_crossings():
    T = 312.5e-12
    tc = np.arange(50) * T
    with pytest.raises(ValueError):
        dn.kick_shifts(tc, [48.5 * T], twin=6 * T, tgap=4 * T)
    with pytest.raises(ValueError):
        dn.kick_shifts(tc[:3], [1.5 * T], twin=6 * T, tgap=4 * T)


def test_isf_fourier_recovers_a_sine():
    ph = np.linspace(0, 1, 33)[:-1]
    h = 2.0 * np.sin(2 * np.pi * ph) - 0.5 + 0.3 * np.cos(4 * np.pi * ph)
    c = dn.isf_fourier(ph, h, 3)
    assert c[0] == pytest.approx(-0.5, abs=1e-9)
    assert c[2] == pytest.approx(2.0, abs=1e-9)
    assert c[3] == pytest.approx(0.3, abs=1e-9)
    assert dn.isf_eval(c, [0.25])[0] == pytest.approx(2.0 - 0.5 - 0.3, abs=1e-9)


# ------------------------------------------------------------------ Hajimiri's formula

def test_l_coefficients_known_answer():
    # h = H sin(2 pi phi), white S constant: <h^2 S> = H^2 S / 2 -> a2 = w0^2 H^2 S / (4 (2 pi)^2)
    H, S = 1e-2, 1e-22
    ph = np.arange(16) / 16
    r = dn.l_coefficients(lambda p: H * np.sin(2 * np.pi * p), ph, [S] * 16, [0.0] * 16, 3.2e9)
    assert r["a2"] == pytest.approx(W0 ** 2 * H ** 2 * S / (4 * (2 * math.pi) ** 2), rel=1e-9)
    assert r["a3"] == 0.0


def test_l_coefficients_flicker_uses_the_signed_mean():
    ph = np.arange(16) / 16
    h = lambda p: 1e-2 * np.sin(2 * np.pi * p) + 1e-3          # noqa: E731
    k = [1e-18] * 16
    r = dn.l_coefficients(h, ph, [0.0] * 16, k, 3.2e9)
    assert r["a3"] == pytest.approx(W0 ** 2 * (1e-3 * 1e-9) ** 2 / (2 * (2 * math.pi) ** 2),
                                    rel=1e-9)
    # a source whose transfer flips sign with the half-cycle picks the sine's mean instead
    s = np.sign(np.sin(2 * np.pi * ph) + 1e-9)
    r2 = dn.l_coefficients(h, ph, [0.0] * 16, k, 3.2e9, signs=s)
    assert r2["a3"] > 10 * r["a3"]


def test_l_coefficients_low_frequency_white_goes_through_the_signed_mean():
    ph = np.arange(16) / 16
    h = lambda p: 1e-2 * np.sin(2 * np.pi * p)                 # noqa: E731
    s = np.sign(np.sin(2 * np.pi * ph) + 1e-9)
    W = 1e-19
    r = dn.l_coefficients(h, ph, [0.0] * 16, [0.0] * 16, 3.2e9, signs=s, white_lf=[W] * 16)
    m = np.mean(1e-2 * np.abs(np.sin(2 * np.pi * ph)))
    assert r["a2"] == pytest.approx(W0 ** 2 * m ** 2 * W / (2 * (2 * math.pi) ** 2), rel=1e-9)
    assert r["a3"] == 0.0
    r0 = dn.l_coefficients(h, ph, [0.0] * 16, [0.0] * 16, 3.2e9, white_lf=[W] * 16)
    assert r0["a2"] < 1e-6 * r["a2"]                           # no sign: the sine averages out


def test_l_coefficients_reject_negative_density():
    ph = np.arange(8) / 8
    with pytest.raises(ValueError):
        dn.l_coefficients(lambda p: p, ph, [1e-22] * 7 + [-1e-23], [0.0] * 8, 3.2e9)


def test_read_ascii_raw_missing_and_garbled(tmp_path):
    with pytest.raises(FileNotFoundError):
        dn.read_ascii_raw(tmp_path / "none.txt")
    bad = tmp_path / "bad.txt"
    bad.write_text("Title: x\nNo. Variables: 2\nNo. Points: 2\nVariables:\n\t0\tfrequency\tf\n"
                   "\t1\tonoise_spectrum\tv\nValues:\n 0\t1e3\n\t1e-9\n 1\t1e4\n")
    with pytest.raises(ValueError):
        dn.read_ascii_raw(bad)


def test_group_of_names():
    assert dn.group_of("m.xdco.xcore.xmn1.msky130_fd_pr__nfet_01v8_lvt") == "core_n"
    assert dn.group_of("m.xdco.xcore.xmtail.msky130_fd_pr__nfet_01v8") == "tail"
    assert dn.group_of("m.xdco.xcb.xu3.xsw.msky130_fd_pr__nfet_g5v0d10v5") == "coarse_sw"
    assert dn.group_of("r.xdco.xcoil.r_p") == "coil"
    assert dn.group_of("rhp") is None


def test_isf_checks_linearity_and_control():
    ph = np.arange(20) * 0.618 % 1
    h = 1e-2 * np.sin(2 * np.pi * ph) + 2e-3
    a = {"phase": ph, "h_s_per_c": h, "shift_s": h * 25e-15, "control_shift_s": np.array([1e-17])}
    b = {"phase": ph[:8], "h_s_per_c": 1.03 * h[:8], "shift_s": 1.03 * h[:8] * 50e-15,
         "control_shift_s": np.array([-3e-17])}
    c = dn.isf_checks(a, b)
    assert c["isf_lin_err_pct"] == pytest.approx(3.0, rel=1e-6)
    assert c["isf_kick_diff_pct"] == pytest.approx(3.0, rel=1e-6)
    c2 = dn.isf_checks(b | {"phase": ph, "h_s_per_c": 0.97 * h}, a)
    assert c2["isf_lin_err_pct"] == pytest.approx(100 * (1 / 0.97 - 1), rel=1e-6)
    assert c["isf_ctrl_fs"] == pytest.approx(0.03, rel=1e-6)
    assert c["isf_dc_s_per_c"] == pytest.approx(2e-3, rel=1e-6)
    b["phase"] = (ph[:8] + 0.1) % 1
    with pytest.raises(ValueError):
        dn.isf_checks(a, b)


def test_edge_sigma_known_answer():
    # a linear ramp 0 -> 1.8 V over 50 ps, crossing at 25 ps; t_e = 25 - 5 = 20 ps
    t = np.linspace(0, 100e-12, 1001)
    v = np.clip((t - 10e-12) / 50e-12, 0, 1) * 1.8
    i = np.full_like(t, 100e-6)
    gm = np.full_like(t, 1e-3)
    s, info = dn.edge_sigma(t, v, i, gm, 35e-12, 0.0, 1.8, True, 25.0)
    kt = dn.K_B * 298.15
    assert info["t_e_s"] == pytest.approx(20e-12, rel=1e-3)
    assert s == pytest.approx(math.sqrt(2 * kt * 1e-3 * 20e-12) / 100e-6, rel=1e-3)
    with pytest.raises(ValueError):       # a falling edge does not exist before 35 ps
        dn.edge_sigma(t, v, i, gm, 35e-12, 0.0, 1.8, False, 25.0)


def test_noise_point_groups_white_and_flicker():
    f = np.array([1e4, 3.2e9])
    vecs = {"frequency": f,
            "onoise.m.xdco.xcore.xmn1.msky130_fd_pr__nfet_01v8_lvt.id": np.sqrt([2e-22, 2e-22]),
            "onoise.m.xdco.xcore.xmn1.msky130_fd_pr__nfet_01v8_lvt.1overf": np.sqrt([1e-18, 1e-27]),
            "onoise.m.xdco.xcore.xmn2.msky130_fd_pr__nfet_01v8_lvt.id": np.sqrt([2e-22, 2e-22]),
            "onoise_r.xdco.xcoil.r_p_thermal": np.sqrt([1e-20, 4e-23]),
            "onoise_rhp_thermal": np.sqrt([1.0, 1.0])}
    r = dn.noise_point(vecs, 3.2e9, 1e4)
    assert r["white"]["core_n"] == pytest.approx(4e-22, rel=1e-9)
    assert r["white"]["coil"] == pytest.approx(4e-23, rel=1e-9)
    assert r["flicker"]["core_n"] == pytest.approx(1e-18 * 1e4, rel=1e-9)
    assert "rhp" not in str(r["white"])
    vecs["onoise.m.xdco.xcb.xu0.xsw.msky130_fd_pr__nfet_g5v0d10v5.id"] = np.array([np.nan, np.nan])
    r = dn.noise_point(vecs, 3.2e9, 1e4)
    assert r["negative"] == ["m.xdco.xcb.xu0.xsw.msky130_fd_pr__nfet_g5v0d10v5"]


def test_divider_jitter_missing_or_garbled_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        dn.divider_jitter(tmp_path / "none.txt", 1.8, 25.0)
    bad = tmp_path / "bad.txt"
    bad.write_text("1e-12 0.1 0.2\n2e-12 0.2 0.3\n")
    with pytest.raises(ValueError):
        dn.divider_jitter(bad, 1.8, 25.0)


def _raw(path, names, rows):
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{k}\t{n}\tx" for k, n in enumerate(names)]
    lines.append("Values:")
    for i, r in enumerate(rows):
        lines.append(f" {i}\t{r[0]:.15e}")
        lines += [f"\t{x:.15e}" for x in r[1:]]
    path.write_text("\n".join(lines) + "\n")


def test_tail_current_noise_divides_by_the_transfer(tmp_path):
    # the bias group's differential current is tr^2 times its tail current noise
    names = ["frequency", "onoise.m.xbias.xmp5.msky130_fd_pr__pfet_01v8.1overf",
             "onoise.m.xbias.xmp5.msky130_fd_pr__pfet_01v8.id"]
    K, W = 2e-12, 1e-18
    trs = [0.0, 0.49, 0.0, -0.48]
    for j, tr in enumerate(trs):
        rows = [[f, math.sqrt(tr ** 2 * K / f), math.sqrt(tr ** 2 * W)]
                for f in (1e3, 1e4, 1e5, 1e6, 1e7, 1e8)]
        _raw(tmp_path / f"noise_lf_{j}.txt", names, rows)
    figs = {"nph": 4} | {f"tail_tr_{j}": tr for j, tr in enumerate(trs)}
    r = dn.tail_current_noise(tmp_path, figs, "bias")
    assert r["K"] == pytest.approx(K, rel=1e-6)
    assert r["W"] == pytest.approx(W, rel=1e-6)
    # the whole spectrum (1/f and white) at every point, over tr^2
    assert r["S"] == pytest.approx(K / r["f_hz"] + W, rel=1e-6)
    del figs["tail_tr_2"]
    with pytest.raises(ValueError):
        dn.tail_current_noise(tmp_path, figs, "bias")


def test_group_of_the_tail_filter():
    assert dn.group_of("r.xdco.xcore.xrf3.x0.rbody") == "tail_rc"
    assert dn.group_of("r.xdco.xcore.xrf19.x0.rhead") == "tail_rc"
    assert dn.group_of("m.xdco.xcore.xmdio.msky130_fd_pr__nfet_01v8") == "tail"
    assert "tail_rc" in dn.SIGNED


def test_l_tab_equals_the_same_a2_law():
    # a table of a2/f^2 (decade points) gives the same jitter as a2 itself, and adds to it
    a2 = 1e2
    ft = np.geomspace(1e3, 1e8, 11)
    tab = {"f_hz": list(ft), "l": list(a2 / ft ** 2)}
    r1 = mn.rj_estimate(P, sources(dco={"g": {"a2": a2, "a3": 0.0}}), transfer=highpass(3e6))
    r2 = mn.rj_estimate(P, sources(dco={"g": {"a2": 0.0, "a3": 0.0, "l_tab": tab}}),
                        transfer=highpass(3e6))
    r3 = mn.rj_estimate(P, sources(dco={"g": {"a2": a2, "a3": 0.0, "l_tab": tab}}),
                        transfer=highpass(3e6))
    assert r2["rj_dco_ps"] == pytest.approx(r1["rj_dco_ps"], rel=1e-6)
    assert r3["rj_dco_ps"] == pytest.approx(math.sqrt(2) * r1["rj_dco_ps"], rel=1e-6)
    # a filtered table: 40 dB a decade less above 1 kHz than the a2 law, extended beyond it
    tab_f = {"f_hz": list(ft), "l": list(a2 / ft ** 2 * (1e3 / ft) ** 2)}
    lf = mn.table_l({"f_hz": ft, "l": np.array(tab_f["l"])}, np.array([1e6, 1e9]))
    assert lf == pytest.approx(a2 / np.array([1e6, 1e9]) ** 4 * 1e6, rel=1e-6)


@pytest.mark.parametrize("tab", [{"f_hz": [1e4, 1e3], "l": [1.0, 2.0]},
                                 {"f_hz": [1e3, 1e4], "l": [1.0, -2.0]},
                                 {"f_hz": [1e3, 1e4], "l": [1.0]},
                                 {"f_hz": [1e3, 1e4]},
                                 {"f_hz": [1e3, 1e4], "l": [1.0, float("nan")]}])
def test_garbled_l_tab_fails(tab):
    with pytest.raises(ValueError):
        mn.rj_estimate(P, sources(dco={"g": {"a2": 1.0, "a3": 0.0, "l_tab": tab}}),
                       transfer=allpass)


def test_group_spectrum_sums_a_groups_parts():
    f = np.array([1e3, 1e4])
    vecs = {"frequency": f,
            "onoise.m.xdco.xcore.xmtail.msky130_fd_pr__nfet_01v8.1overf": np.sqrt([4e-20, 4e-21]),
            "onoise.m.xdco.xcore.xmtail.msky130_fd_pr__nfet_01v8.id": np.sqrt([1e-22, 1e-22]),
            "onoise_r.xdco.xcore.xrf0.x0.rbody_thermal": np.sqrt([9e-22, 1e-23])}
    ff, st = dn.group_spectrum(vecs, "tail")
    assert st == pytest.approx([4e-20 + 1e-22, 4e-21 + 1e-22], rel=1e-9)
    _, sr = dn.group_spectrum(vecs, "tail_rc")
    assert sr == pytest.approx([9e-22, 1e-23], rel=1e-9)


def test_push_checks_sign_drift_and_missing():
    good = {"push_mhz_per_ma": -30.0, "ctrl_drift_khz": 100.0, "push_step_khz": -5400.0,
            "di_tail_ua": 180.0}
    assert dn.push_checks(good) == pytest.approx(-30e9, rel=1e-12)
    with pytest.raises(ValueError):        # drift over a quarter of the step
        dn.push_checks(good | {"ctrl_drift_khz": -1400.0})
    with pytest.raises(ValueError):        # the step did not move the current
        dn.push_checks(good | {"di_tail_ua": -3.0})
    bad = dict(good)
    del bad["push_step_khz"]
    with pytest.raises(ValueError):
        dn.push_checks(bad)


def test_isf_checks_single_run():
    ph = np.arange(12) * 0.618 % 1
    h = 2e1 * np.sin(2 * np.pi * ph) + 0.5
    a = {"phase": ph, "h_s_per_c": h, "shift_s": h * 25e-15,
         "control_shift_s": np.array([2e-17, -1e-17])}
    c = dn.isf_checks(a, None)
    assert c["isf_fund_s_per_c"] == pytest.approx(20.0, rel=1e-9)
    assert c["isf_dc_s_per_c"] == pytest.approx(0.5, rel=1e-9)
    assert c["isf_ctrl_fs"] == pytest.approx(0.02, rel=1e-9)
    assert c["isf_rms_s_per_c"] == pytest.approx(math.sqrt(200 + 0.25), rel=1e-6)


# ------------------------------------------------------------------ the split at the bandwidth

def test_dco_split_at_the_bandwidth_flat_known_answer():
    """1/f^2 through an all-pass, split at 1 MHz: 2 a2 (1/f_lo - 1/bw) / w0^2 below and
    2 a2 (1/bw - 1/f_hi) / w0^2 above (unequal: a swapped edge or a factor 2 shows)."""
    a2 = 1e2
    r = mn.rj_estimate(P, sources(dco={"core": {"a2": a2, "a3": 0.0}}), transfer=allpass,
                       bw_hz=1e6)
    below = math.sqrt(2 * a2 * (1 / 1e4 - 1 / 1e6)) / W0 * 1e12
    above = math.sqrt(2 * a2 * (1 / 1e6 - 1 / 5e7)) / W0 * 1e12
    assert r["rj_dco_below_bw_ps"] == pytest.approx(below, rel=1e-9)
    assert r["rj_dco_above_bw_ps"] == pytest.approx(above, rel=1e-9)
    assert r["rj_dco_below_bw_ps"] > 5 * r["rj_dco_above_bw_ps"]


def test_dco_split_through_a_single_pole_known_answer():
    """|h|^2 2 a2 / (w0^2 f^2) = 2 a2 / (w0^2 (f^2 + fc^2)): atan's at the split."""
    a2, fc, bw = 1e2, 5e6, 2e6
    r = mn.rj_estimate(P, sources(dco={"core": {"a2": a2, "a3": 0.0}}), transfer=highpass(fc),
                       bw_hz=bw)
    k = 2 * a2 / W0 ** 2 / fc
    below = math.sqrt(k * (math.atan(bw / fc) - math.atan(1e4 / fc))) * 1e12
    above = math.sqrt(k * (math.atan(5e7 / fc) - math.atan(bw / fc))) * 1e12
    assert r["rj_dco_below_bw_ps"] == pytest.approx(below, rel=1e-6)
    assert r["rj_dco_above_bw_ps"] == pytest.approx(above, rel=1e-6)


def test_dco_split_adds_in_quadrature_to_the_dco():
    tab = {"f_hz": [1e3, 1e5, 1e8], "l": [1e-6, 1e-11, 1e-17]}
    s = sources(dco={"a": {"a2": 1e2, "a3": 1e7}, "b": {"a2": 3e1, "a3": 0.0, "l_tab": tab}},
                det_sigma_s=1e-13, div_sigma_s=1e-13)
    for bw in (2e4, 3e6, 4.9e7):
        r = mn.rj_estimate(P, s, transfer=highpass(3e6), bw_hz=bw)
        assert r["rj_dco_below_bw_ps"] ** 2 + r["rj_dco_above_bw_ps"] ** 2 == pytest.approx(
            r["rj_dco_ps"] ** 2, rel=1e-6)
    # without the bandwidth the figures are the old ones, and no split is printed
    r0 = mn.rj_estimate(P, s, transfer=highpass(3e6))
    assert "rj_dco_below_bw_ps" not in r0 and "rj_quant_ps" not in r0
    assert r0["rj_rms_ps"] == r["rj_rms_ps"]


@pytest.mark.parametrize("bw", [0.0, -5e6, 5e3, 1e4, 5e7, 6e7, float("nan"), float("inf"),
                                "5e6", True, None])
def test_garbled_bandwidth_fails(bw):
    s = sources(dco={"core": {"a2": 1e2, "a3": 0.0}})
    if bw is None:                                    # no bandwidth: no split, no failure
        assert "rj_dco_above_bw_ps" not in mn.rj_estimate(P, s, transfer=allpass, bw_hz=bw)
        return
    with pytest.raises(ValueError):
        mn.rj_estimate(P, s, transfer=allpass, bw_hz=bw)


def test_group_named_like_the_split_fails():
    for g in ("below_bw", "above_bw"):
        with pytest.raises(ValueError):
            mn.rj_estimate(P, sources(dco={g: {"a2": 1.0, "a3": 0.0}}), transfer=allpass)


# ------------------------------------------------------------------ the I bank's quantisation

def test_quantisation_flat_known_answer():
    """White frequency error LSB^2/12 a cycle through h_dco = 1:
    rj^2 = Tref LSB^2 (1/f_lo - 1/f_hi) / (6 w0^2); it takes h_dco, not h_ref."""
    lsb = 20e3
    want = math.sqrt(10e-9 * lsb ** 2 * (1 / 1e4 - 1 / 5e7) / 6) / W0 * 1e12
    assert want == pytest.approx(0.406, abs=0.001)
    s = sources(ref={"l_dbc_hz": -150.0, "f_hz": 100e6})
    r = mn.rj_estimate(P, s, transfer=allpass, i_lsb_hz=lsb)
    assert r["rj_quant_ps"] == pytest.approx(want, rel=1e-6)
    # rj_rms_ps stays the row's sources; rj_with_quant_ps adds the quantisation in power
    assert r["rj_rms_ps"] == pytest.approx(r["rj_ref_ps"], rel=1e-9)
    assert r["rj_with_quant_ps"] == pytest.approx(math.hypot(r["rj_rms_ps"], want), rel=1e-6)

    def ref_only(p, f):
        one = np.ones_like(np.asarray(f, float), dtype=complex)
        return one, 0 * one
    assert mn.rj_estimate(P, s, transfer=ref_only, i_lsb_hz=lsb)["rj_quant_ps"] == 0.0


@pytest.mark.parametrize("lsb", [0.0, -1e4, float("nan"), float("inf"), "14e3", False])
def test_garbled_lsb_fails(lsb):
    with pytest.raises(ValueError):
        mn.rj_estimate(P, sources(), transfer=allpass, i_lsb_hz=lsb)


# ------------------------------------------------------------------ the compensation's vtc path

def test_group_of_the_compensation_and_the_bank_metal():
    for dev in ("m.xdco.xcore.xcvp.msky130_fd_pr__pfet_01v8",
                "m.xdco.xcore.xcvn.msky130_fd_pr__pfet_01v8",
                "m.xdco.xcore.xtd.msky130_fd_pr__pfet_01v8_lvt",
                "m.xdco.xcore.xts.msky130_fd_pr__nfet_01v8",
                "r.xdco.xcore.xtrs.x0.rbody"):
        assert dn.group_of(dev) == "tcomp", dev
    assert dn.group_of("r.xdco.xmetp.rmet") == "bank_metal"
    assert dn.group_of("r.xdco.xmetn.rmet") == "bank_metal"
    assert dn.group_of("m.xdco.xcore.xmdio.msky130_fd_pr__nfet_01v8") == "tail"
    assert "tcomp" in dn.VTC and "tcomp" not in dn.SIGNED
    assert set(dn.SIGNED) <= set(dn.VTC)


@pytest.mark.parametrize("dev", ["m.xdco.xcore.xnew.msky130_fd_pr__nfet_01v8",
                                 "r.xdco.xfoo.r1", "m.xdco.xmux.msky130_fd_pr__pfet_01v8"])
def test_unmatched_dco_device_fails(dev):
    with pytest.raises(ValueError):
        dn.group_of(dev)


def test_bench_parts_outside_the_dco_may_stay_unmatched():
    assert dn.group_of("rhp") is None
    assert dn.group_of("m.xswu.msky130_fd_pr__nfet_g5v0d10v5") is None
    assert dn.group_of("r.xdcox.r1") is None


def test_noise_point_fails_on_an_unmatched_dco_device():
    f = np.array([1e4, 3.2e9])
    vecs = {"frequency": f,
            "onoise.m.xdco.xcore.xmn1.msky130_fd_pr__nfet_01v8_lvt.id": np.sqrt([2e-22, 2e-22]),
            "onoise_rhp_thermal": np.sqrt([1.0, 1.0])}
    assert dn.noise_point(vecs, 3.2e9, 1e4)["white"]["core_n"] == pytest.approx(2e-22)
    vecs["onoise.m.xdco.xcore.xnew.msky130_fd_pr__nfet_01v8.id"] = np.sqrt([1e-22, 1e-22])
    with pytest.raises(ValueError):
        dn.noise_point(vecs, 3.2e9, 1e4)


def test_unexplained_vector_inside_the_dco_fails():
    f = np.array([1e4, 3.2e9])
    ok = {"frequency": f,
          "onoise.m.xdco.xcore.xtd.msky130_fd_pr__pfet_01v8_lvt": np.sqrt([3e-22, 3e-22]),
          "onoise.m.xdco.xcore.xtd.msky130_fd_pr__pfet_01v8_lvt.id": np.sqrt([3e-22, 3e-22]),
          "onoise_r.xdco.xcore.xtrs.x0.rbody": np.sqrt([1e-22, 1e-22]),
          "onoise_r.xdco.xcore.xtrs.x0.rbody_thermal": np.sqrt([1e-22, 1e-22]),
          "onoise.d.xfoo.d1": np.sqrt([1.0, 1.0])}          # outside the DCO: left alone
    parts = dn._device_parts(ok)
    assert set(parts) == {"m.xdco.xcore.xtd.msky130_fd_pr__pfet_01v8_lvt",
                          "r.xdco.xcore.xtrs.x0.rbody"}
    for name in ("onoise.d.xdco.xcore.d1",                   # a device kind it can't read
                 "onoise.m.xdco.xcore.xts.msky130_fd_pr__nfet_01v8"):  # a total with no parts
        with pytest.raises(ValueError):
            dn._device_parts(ok | {name: np.sqrt([1e-22, 1e-22])})


FV = np.array([1e3 * 10 ** (k / 2) for k in range(11)])       # 1 kHz .. 100 MHz, 2 a decade
ALPHA = 20.0
# devices: their noise density S_n(f), transfer to the tail current a (A/A) and to vtc b (V/A);
# the bias block reaches both through ibias (opposite signs: more ibias, lower vtc), the tail's
# diode both, the tail mirror the tail only, the sink vtc only, a core device neither (stray)
DEV_BIAS = "onoise.m.xbias.xmp5.msky130_fd_pr__pfet_01v8.id"
DEV_DIO = "onoise.m.xdco.xcore.xmdio.msky130_fd_pr__nfet_01v8.1overf"
DEV_TAIL = "onoise.m.xdco.xcore.xmtail.msky130_fd_pr__nfet_01v8.1overf"
DEV_SINK = "onoise.m.xdco.xcore.xts.msky130_fd_pr__nfet_01v8.id"
DEV_CORE = "onoise.m.xdco.xcore.xmn1.msky130_fd_pr__nfet_01v8_lvt.id"
SN = {DEV_BIAS: 1e-20 * (1 + 1e5 / FV), DEV_DIO: 4e-21 * 1e4 / FV, DEV_TAIL: 2e-19 * 1e4 / FV,
      DEV_SINK: 3e-23 * (1 + 1e4 / FV), DEV_CORE: 1e-22 + 0 * FV}
TR = {DEV_BIAS: (90.0, -3000.0), DEV_DIO: (90.0, -3000.0), DEV_TAIL: (1.0, 0.0),
      DEV_SINK: (0.0, 230.0), DEV_CORE: (0.5, 1e-3)}


def write_vtc_files(folder, tr=TR, sum_scale=1.0, alpha=ALPHA, f_sum=FV):
    names = ["frequency"] + list(tr)
    for fname, fn, ff in (("noise_vtc.txt", lambda a, b: b, FV),
                          ("noise_cm.txt", lambda a, b: a, FV),
                          ("noise_vsum.txt", lambda a, b: sum_scale * (b + alpha * a), f_sum)):
        rows = [[f] + [abs(fn(*tr[d])) * math.sqrt(SN[d][k]) for d in tr]
                for k, f in enumerate(ff)]
        _raw(folder / fname, names, rows)


VFIGS = {"vsum_alpha": ALPHA, "cm_tr_0": 0.988}


def test_vtc_noise_cross_spectrum_known_answer(tmp_path):
    write_vtc_files(tmp_path)
    r = dn.vtc_noise(tmp_path, VFIGS)
    assert r["f_hz"] == pytest.approx(FV, rel=1e-12)
    sb, sd, st = SN[DEV_BIAS], SN[DEV_DIO], SN[DEV_TAIL]
    assert r["S_v"]["bias"] == pytest.approx(3000.0 ** 2 * sb, rel=1e-9)
    assert r["S_i"]["bias"] == pytest.approx(90.0 ** 2 * sb, rel=1e-9)
    assert r["X"]["bias"] == pytest.approx(-90.0 * 3000.0 * sb, rel=1e-7)
    assert r["rho"]["bias"] == pytest.approx(-np.ones_like(FV), abs=1e-7)
    # the tail group: its diode reaches both, the mirror the tail only (partly correlated)
    want = -90.0 * 3000.0 * sd / np.sqrt((90.0 ** 2 * sd + st) * 3000.0 ** 2 * sd)
    assert r["rho"]["tail"] == pytest.approx(want, rel=1e-6)
    assert np.all(r["rho"]["tail"] > -0.999) and np.all(r["rho"]["tail"] < -0.01)
    assert r["S_v"]["tcomp"] == pytest.approx(230.0 ** 2 * SN[DEV_SINK], rel=1e-9)
    assert r["rho"]["tcomp"] == pytest.approx(np.zeros_like(FV), abs=1e-9)
    assert r["stray"] == pytest.approx(np.max(1e-6 * 1e-22 / sum(
        (b ** 2) * SN[d] for d, (_, b) in TR.items())), rel=1e-6)
    assert "core_n" not in r["rho"]


def test_vtc_noise_missing_or_garbled_fails(tmp_path):
    write_vtc_files(tmp_path)
    for bad in ({"cm_tr_0": 0.988}, VFIGS | {"vsum_alpha": 0.0}, VFIGS | {"vsum_alpha": -20.0},
                VFIGS | {"vsum_alpha": float("nan")}, {"vsum_alpha": ALPHA},
                VFIGS | {"cm_tr_0": 0.5}, VFIGS | {"cm_tr_0": -0.988}):
        with pytest.raises(ValueError):
            dn.vtc_noise(tmp_path, bad)
    # the sum read at another alpha than the deck's: |rho| > 1
    with pytest.raises(ValueError):
        dn.vtc_noise(tmp_path, VFIGS | {"vsum_alpha": 10.0})
    # a sum file of other frequencies, a garbled sum, a missing file
    write_vtc_files(tmp_path, f_sum=FV * 1.01)
    with pytest.raises(ValueError):
        dn.vtc_noise(tmp_path, VFIGS)
    write_vtc_files(tmp_path, sum_scale=1.5)
    with pytest.raises(ValueError):
        dn.vtc_noise(tmp_path, VFIGS)
    (tmp_path / "noise_vsum.txt").unlink()
    with pytest.raises(FileNotFoundError):
        dn.vtc_noise(tmp_path, VFIGS)


def test_vtc_noise_fails_when_another_group_reaches_vtc(tmp_path):
    # a core device with 5% of vtc's noise: the held tank should keep it off; the check fails
    tr = dict(TR)
    sv = sum(b ** 2 * SN[d] for d, (_, b) in TR.items() if d != DEV_CORE)
    tr[DEV_CORE] = (0.5, float(np.sqrt(np.max(0.05 * sv / SN[DEV_CORE]))))
    write_vtc_files(tmp_path, tr=tr)
    with pytest.raises(ValueError):
        dn.vtc_noise(tmp_path, VFIGS)


def test_vtc_l_known_answers():
    f = np.array([1e4, 1e6])
    s_n = np.array([1e-18, 1e-20])
    kv, push = 3.3e8, -8.0e9
    a, b = 3.3e8 / 8.0e9 * 3000.0, -3000.0          # |push a| = |kv b|: equal paths
    # vtc alone: kv^2 S_v / (2 f^2)
    assert dn.vtc_l(f, b ** 2 * s_n, kv) == pytest.approx(kv ** 2 * b ** 2 * s_n / (2 * f ** 2))
    # one noise through both paths (rho = -1): (push a + kv b)^2 S_n / (2 f^2), the amplitudes
    # added: 4x one path, 2x the power sum (and a flipped sign would cancel them)
    both = dn.vtc_l(f, b ** 2 * s_n, kv, a ** 2 * s_n, -np.ones(2), push)
    one = kv ** 2 * b ** 2 * s_n / (2 * f ** 2)
    assert both == pytest.approx((push * a + kv * b) ** 2 * s_n / (2 * f ** 2), rel=1e-12)
    assert both == pytest.approx(4 * one, rel=1e-12)
    # uncorrelated paths add in power; rho = +1 here cancels them down to the floor
    assert dn.vtc_l(f, b ** 2 * s_n, kv, a ** 2 * s_n, np.zeros(2), push) == pytest.approx(
        2 * one, rel=1e-12)
    assert dn.vtc_l(f, b ** 2 * s_n, kv, a ** 2 * s_n, np.ones(2), push) == pytest.approx(
        2e-12 * one, rel=1e-6)


@pytest.mark.parametrize("kw", [dict(rho=np.array([-1.2, 0.0])), dict(push=None),
                                dict(push=float("nan")), dict(s_i=np.array([-1.0, 1.0])),
                                dict(rho=np.array([0.0]))])
def test_vtc_l_garbled_fails(kw):
    args = dict(s_i=np.array([1e-18, 1e-20]), rho=np.zeros(2), push=-8e9) | kw
    with pytest.raises(ValueError):
        dn.vtc_l(np.array([1e4, 1e6]), np.array([1e-12, 1e-14]), 3.3e8, **args)
    with pytest.raises(ValueError):
        dn.vtc_l(np.array([1e4, 1e6]), np.array([0.0, 0.0]), 3.3e8)      # no noise at all
    with pytest.raises(ValueError):
        dn.vtc_l(np.array([1e4, 1e6]), np.array([1e-12, 1e-14]), float("inf"))


KV_GOOD = {"kv_mhz_per_v": 346.606, "vtc_ctrl_drift_khz": 64.03, "vtc_step_khz": 4172.95,
           "dvtc_mv": 12.0395, "dvi_ua": 40.0, "vtc_r_step_ohm": 300.99, "vtc_r_ac_ohm": 328.3}


def test_kv_checks_known_answer_and_controls():
    assert dn.kv_checks(KV_GOOD) == pytest.approx(346.606e6, rel=1e-12)
    for bad in ({"vtc_ctrl_drift_khz": -1100.0},          # drift over a quarter of the step
                {"dvtc_mv": -12.0395, "vtc_step_khz": -4172.95},   # the step lowered vtc
                {"dvi_ua": 0.0},
                {"vtc_r_step_ohm": 150.0},                 # the step's read is half the .ac's
                {"vtc_r_ac_ohm": -328.3},
                {"kv_mhz_per_v": 2 * 346.606},             # kv is not its step over its volts
                {"kv_mhz_per_v": -346.606},
                {"vtc_step_khz": float("nan")}):
        with pytest.raises(ValueError):
            dn.kv_checks(KV_GOOD | bad)
    for k in KV_GOOD:
        bad = dict(KV_GOOD)
        del bad[k]
        with pytest.raises(ValueError):
            dn.kv_checks(bad)


def _dco_case(tmp_path, with_vtc=True):
    """A four-phase dco_noise folder: the bias device's tail current noise at the tank through
    the tail's transfer tr, the sink at vtc only, a core device white at f0; the vtc files."""
    trs = [0.0, 0.5, 0.0, -0.5]
    f0 = 3.2e9
    lf_names = ["frequency", DEV_BIAS, DEV_SINK, DEV_CORE]
    for j, tr in enumerate(trs):
        rows = [[f, abs(tr) * 90.0 * math.sqrt(SN[DEV_BIAS][k]), 1e-16, math.sqrt(1e-22)]
                for k, f in enumerate(FV)]
        _raw(tmp_path / f"noise_lf_{j}.txt", lf_names, rows)
        _raw(tmp_path / f"noise_hf_{j}.txt", lf_names,
             [[f, 1e-12, math.sqrt(4e-24), math.sqrt(1e-22)] for f in (f0, f0 * 1.001)])
    if with_vtc:
        write_vtc_files(tmp_path, tr={d: TR[d] for d in (DEV_BIAS, DEV_SINK, DEV_CORE)})
    ph = np.arange(10) * 0.618 % 1
    isf = {"phase": ph, "h_s_per_c": 20.0 * np.sin(2 * np.pi * ph)}
    figs = {"nph": 4, "f_ghz": 3.2, "sw_unit_gds": 1e-2} | VFIGS | {
        f"tail_tr_{j}": tr for j, tr in enumerate(trs)}
    return isf, figs


def test_dco_sources_adds_the_vtc_path(tmp_path):
    isf, figs = _dco_case(tmp_path)
    push, kv = -8.0e9, 3.3e8
    d = dn.dco_sources(isf, tmp_path, figs, 25.0, 26, push_hz_per_a=push, kv_hz_per_v=kv)
    f = np.array(d["groups"]["bias"]["l_tab"]["f_hz"])
    assert f == pytest.approx(FV, rel=1e-12)
    # bias: one noise through the tail (90 A/A) and vtc (-3000 V/A), amplitudes added
    sb = SN[DEV_BIAS]
    want = (push * 90.0 + kv * -3000.0) ** 2 * sb / (2 * FV ** 2)
    assert d["groups"]["bias"]["l_tab"]["l"] == pytest.approx(want, rel=1e-6)
    assert d["groups"]["bias"]["a3"] == 0.0
    assert d["vtc_only_l"]["bias"] == pytest.approx(kv ** 2 * 3000.0 ** 2 * sb / (2 * FV ** 2),
                                                    rel=1e-9)
    # tcomp: vtc alone in its table, the ISF's white part near f0 in a2, no ISF flicker
    lt = kv ** 2 * 230.0 ** 2 * SN[DEV_SINK] / (2 * FV ** 2)
    assert d["groups"]["tcomp"]["l_tab"]["l"] == pytest.approx(lt, rel=1e-9)
    assert d["groups"]["tcomp"]["a3"] == 0.0
    assert d["groups"]["tcomp"]["a2"] == pytest.approx(
        d["groups"]["core_n"]["a2"] * 4e-24 / 1e-22, rel=1e-9)
    # the core keeps its ISF figures, no table
    assert "l_tab" not in d["groups"]["core_n"]
    # the sources feed rj_estimate
    r = mn.rj_estimate(P, sources(dco=d["groups"]), transfer=highpass(3e6))
    assert r["rj_dco_tcomp_ps"] > 0 and r["rj_dco_bias_ps"] > r["rj_dco_tcomp_ps"]


def test_dco_sources_without_kv_fails_when_tcomp_is_there(tmp_path):
    isf, figs = _dco_case(tmp_path)
    with pytest.raises(ValueError):
        dn.dco_sources(isf, tmp_path, figs, 25.0, 26, push_hz_per_a=-8e9)
    with pytest.raises(ValueError):                       # kv without the push
        dn.dco_sources(isf, tmp_path, figs, 25.0, 26, kv_hz_per_v=3.3e8)
    bare = tmp_path / "bare"
    bare.mkdir()
    isf, figs = _dco_case(bare, with_vtc=False)           # the vtc files missing
    with pytest.raises(FileNotFoundError):
        dn.dco_sources(isf, bare, figs, 25.0, 26, push_hz_per_a=-8e9, kv_hz_per_v=3.3e8)
