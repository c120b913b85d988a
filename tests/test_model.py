"""Known-answer tests of the phase-domain model (model/): params, plant, logic, loop, linear."""
import copy
import json
import math
from pathlib import Path

import numpy as np
import pytest

from model import figures, linear, logic as L, loop, params, plant

CASES = Path(__file__).parent / "cases"


def tt_dict():
    return json.loads((CASES / "model_params_tt.json").read_text())


def flat_table(f_of_band, span_hz=57e6, p_unit=30e3):
    """A typed table whose band b runs at f_of_band(b) at icode 2048 (1/f^2 linear in icode)."""
    d = tt_dict()
    for row in d["bands"]:
        f = f_of_band(row["band"])
        u = 1 / f ** 2
        du = 2 * span_hz / f ** 3
        row["f_imin_hz"] = 1 / math.sqrt(u - du * 2048 / 4095)
        row["f_imax_hz"] = 1 / math.sqrt(u + du * 2047 / 4095)
        row["p_unit_hz"] = p_unit
    return d


# ------------------------------------------------------------------------------ params
@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_typed_params_load(corner):
    p = params.load(CASES / f"model_params_{corner}.json")
    assert p.corner == corner and "typed in" in p.source
    assert len(p.f_imin_hz) == 64


def garble(fn):
    d = tt_dict()
    fn(d)
    return d


@pytest.mark.parametrize("bad", [
    lambda d: d.pop("det_offset_s"),
    lambda d: d.update(tref_s=float("nan")),
    lambda d: d.update(pbank_lag_s="0.49e-9"),
    lambda d: d["bands"].pop(),
    lambda d: d["bands"][5].update(f_imax_hz=d["bands"][5]["f_imin_hz"] * 1.01),
    lambda d: d["bands"][7].update(p_unit_hz=-30e3),
    lambda d: d["bands"][9].update(kind="guess"),
    lambda d: d["bands"][3].update(band=4),
    lambda d: d.update(n_div=32.5),
    lambda d: d.pop("source"),
])
def test_garbled_params_fail(bad):
    with pytest.raises(ValueError):
        params.load(garble(bad))


def test_unreadable_file_fails(tmp_path):
    f = tmp_path / "p.json"
    f.write_text("{not json")
    with pytest.raises(ValueError):
        params.load(f)
    with pytest.raises(ValueError):
        params.load(tmp_path / "missing.json")


# ------------------------------------------------------------------------------ plant
def test_dco_formula_known_points():
    p = params.load(CASES / "model_params_tt.json")
    d = plant.DCO(p)
    for b in (0, 27, 63):
        assert d.f(b, 0, 68) == pytest.approx(p.f_imin_hz[b], rel=1e-12)
        assert d.f(b, 4095, 68) == pytest.approx(p.f_imax_hz[b], rel=1e-12)
        # one P unit at the band's centre lowers f by p_unit_hz (a higher code is slower)
        drop = d.f(b, 2047.5, 68) - d.f(b, 2047.5, 69)
        assert drop == pytest.approx(p.p_unit_hz[b], rel=1e-6)
    ic = d.icode_for(27, 3.2e9)
    assert d.f(27, ic, 68) == pytest.approx(3.2e9, rel=1e-12)


class FixedLogic:
    """A stand-in logic with fixed codes: phi = B + 10, plo = B."""

    def __init__(self, band, icode):
        self.band, self.icode, self.phi, self.plo, self.state, self.lock = band, icode, 78, 68, 0, 0

    def clock(self, early, count):
        pass


def test_phase_integration_and_p_lag():
    """The P bank moves lag + div_delay after the sample: cycle 0 splits, cycle 1 doesn't."""
    p = params.load(CASES / "model_params_tt.json").replace(det_offset_s=2e-9)   # always early
    d = plant.DCO(p)
    band, ic = 27, 1900
    r = loop.simulate(p, FixedLogic(band, ic), 4, phase0_s=0.0, sigma_s=0.0)
    assert np.all(r.d == 1) and np.all(r.pcode == 78)
    fB, fphi = d.f(band, ic, 68), d.f(band, ic, 78)
    T, a = p.tref_s, p.pbank_lag_s + p.div_delay_s
    dpsi0 = (fB * a + fphi * (T - a)) / 32
    # lateness after cycle 0: minus the phase gained beyond one divided cycle, at f_phi
    assert r.e[1] == pytest.approx(-(dpsi0 - 1) * 32 / fphi, rel=1e-9)
    assert r.e[2] - r.e[1] == pytest.approx(-(fphi * T / 32 - 1) * 32 / fphi, rel=1e-6)
    # the DCO is fast here (f > 3.2 GHz at icode 1900): the divided edge comes earlier
    assert fphi > 3.2e9 and r.e[2] < r.e[1] < 0


def test_band_search_known_count():
    """Every band 5% fast: each window counts 512 * 1.05 = 537.6 div32 edges."""
    p = params.load(flat_table(lambda b: 3.2e9 * 1.05))
    lg = L.Logic(settle=4)
    loop.simulate(p, lg, 4 + 6 * (L.T_BS + 512) + 10, sigma_s=0.0)
    ns = [n for _, n in lg.counts]
    assert len(ns) == 6 and all(n in (537, 538) for n in ns)
    assert [b for b, _ in lg.counts] == [32, 48, 56, 60, 62, 63]   # always >= M: keep each bit


def test_band_search_picks_highest_band_at_or_above():
    """Bands 0..40 are 2% fast, 41..63 2% slow: the search ends at 40 and recounts it."""
    p = params.load(flat_table(lambda b: 3.2e9 * (1.02 if b <= 40 else 0.98)))
    lg = L.Logic(settle=4)
    loop.simulate(p, lg, 4 + 7 * (L.T_BS + 512) + 10, sigma_s=0.0)
    assert [b for b, _ in lg.counts] == [32, 48, 40, 44, 42, 41, 40]
    assert lg.state == L.FAIL      # 2% off is outside the recount's tolerance of 4 counts


# ------------------------------------------------------------------------------ logic
def test_trim_formula_offset_cancels():
    """N1 = 16/((G u + d) T), N2 = 16/((G u - d) T): k = round(150 kHz / u) whatever d."""
    T, G = 10e-9, L.G
    for u in (22e3, 30e3, 41e3):
        for dd in (-300e3, 0.0, 250e3):
            n1 = round(16 / ((G * u + dd) * T))
            n2 = round(16 / ((G * u - dd) * T))
            assert L.trim_k(n1, n2) == round(150e3 / u)
    assert L.trim_k(1111, 1111) == 5 and L.trim_k(1, 1) == 1 and L.trim_k(8191, 8191) == 31


def test_filter_fraction_and_saturation():
    f = L.LoopFilter(icode0=100)
    for _ in range(8):                       # eight narrow decisions of one sign: one LSB
        f.clock(1, False, 5, False, True, 0)
    assert f.icode == 101
    f = L.LoopFilter(icode0=100)
    for _ in range(8):
        f.clock(0, False, 5, False, True, 0)
    assert f.icode == 99
    f = L.LoopFilter(icode0=4095)
    for _ in range(3):
        f.clock(1, True, 5, False, True, 0)
    assert f.acc == L.ACC_MAX
    f = L.LoopFilter(icode0=0)
    f.clock(0, True, 5, False, True, 0)
    assert f.acc == 0
    assert (L.code_hi(5, False), L.code_lo(5, False)) == (71, 66)
    assert (L.code_hi(5, True), L.code_lo(5, True)) == (108, 28)
    assert (L.code_hi(20, True), L.code_lo(20, True)) == (127, 9)        # half-step capped at 59
    assert (L.code_hi(31, True), L.code_lo(31, True)) == (127, 9)


def test_lock_detect_known_sequences():
    ld = L.LockDetect()
    ld.clock(0, False, True)                 # restart: the first window is masked
    n = 0
    while not ld.locked and n < 1000:
        ld.clock(n % 2, False, False)
        n += 1
    assert n == 3 * 128                      # masked window, then two good ones
    ld.clock(0, False, False)
    for _ in range(32):
        ld.clock(1, False, False)
    assert ld.loss == 0 and ld.locked
    ld.clock(1, False, False)                # the 33rd equal decision: loss
    assert ld.loss == 1 and ld.locked == 0
    # a run of 9 in every window never locks
    ld = L.LockDetect()
    seq = ([1] * 9 + [0] * 9) * 100
    for x in seq:
        ld.clock(x, False, False)
    assert not ld.locked


# ------------------------------------------------------------------------------ linear
def test_first_order_loop_bandwidth_analytic():
    """No I, no delay: h = g/(z - 1 + g); -3 dB where cos(wT) = (1 + q^2 - 2 g^2)/(2 q), q = 1 - g."""
    T, g = 10e-9, 0.25
    f = np.linspace(1e4, 49.9e6, 20001)
    h, hd = linear.transfer_k(f, 1.0, g, 0.0, 0.0, 0.0, T)
    bw, pk = linear.bw_peak(f, h)
    q = 1 - g
    bw_exact = math.acos((1 + q * q - 2 * g * g) / (2 * q)) / (2 * math.pi * T)
    assert bw == pytest.approx(bw_exact, rel=2e-3)
    assert pk == pytest.approx(0.0, abs=1e-3)
    assert np.allclose(h + hd, 1.0)          # the two transfers add to one


def test_p_lag_raises_bandwidth_and_peaking():
    """More delay before the P bank moves: higher -3 dB frequency and more peaking (R1)."""
    p = params.load(CASES / "model_params_tt.json")
    f = np.logspace(4, np.log10(49.9e6), 800)
    out = []
    for lag in (0.1e-9, 0.49e-9, 3e-9):
        q = p.replace(pbank_lag_s=lag)
        h, _ = linear.transfer(q, f, "narrow", k=5, sigma_e_s=0.6e-12, band=27)
        out.append(linear.bw_peak(f, h))
    assert out[0][0] < out[1][0] < out[2][0]
    assert out[0][1] < out[1][1] < out[2][1]


# ------------------------------------------------------------------------------ figures
@pytest.mark.parametrize("vals,target,worst", [
    ([140e3, 165e3], 150e3, 165e3), ([165e3, 140e3], 150e3, 165e3),
    ([130e3, 160e3], 150e3, 130e3), ([160e3, 130e3], 150e3, 130e3),
    ([0.3, -0.7], 0.0, -0.7), ([-0.7, 0.3], 0.0, -0.7)])
def test_worst_of_both_orders(vals, target, worst):
    assert figures.worst_of(vals, target) == worst


def test_worst_of_empty_fails():
    with pytest.raises(ValueError):
        figures.worst_of([], 0.0)


def test_step_run_sign_and_length():
    p = params.load(CASES / "model_params_tt.json")
    d = plant.DCO(p)
    ic = int(round(d.icode_for(27, 3.2e9)))
    t, e = loop.step_run(p, 27, ic, 5, phase0_s=p.det_offset_s)
    assert len(t) == len(e) == 26
    jump = e[13] - np.mean(e[9:13])
    assert jump == pytest.approx(-20e-12, abs=4e-12)            # the reference steps late
    assert np.mean(e[18:24]) - e[13] > 5e-12                     # and the loop moves back
    t0, e0 = loop.step_run(p, 27, ic, 5, step_s=0.0, phase0_s=p.det_offset_s)
    assert np.ptp(e0) < 8e-12        # control: no step, the wide limit cycle (~6.8 ps pp, 16k step)


def test_trim_in_time_domain_within_one_percent():
    p = params.load(CASES / "model_params_tt.json")
    d = plant.DCO(p)
    k, n1, n2, mean, u = figures.trim_run(p, 27)
    true_u = (d.f(27, mean, 68 - L.G) - d.f(27, mean, 68 + L.G)) / (2 * L.G)
    assert abs(u / true_u - 1) < 0.01
    assert k == 5 and 1000 < n1 < 1250 and 1000 < n2 < 1250


def test_reference_out_of_reach_fails():
    """Design review case 2: a reference beyond every band ends in FAIL with no lock."""
    p = params.load(CASES / "model_params_tt.json")
    r = loop.cold_start(p, ref_offset=0.15, n_max=6000)
    assert r.logic.state == L.FAIL and r.logic.cal_fail == 1 and not np.any(r.lock)
    assert len(r.logic.counts) == 7            # six trials and the recount


def test_cli_prints_figures(monkeypatch, capsys):
    monkeypatch.setattr(figures, "LOCK_OFFSETS", (0.0,))
    monkeypatch.setattr(figures, "LOCK_PHASES", (0.0,))
    monkeypatch.setattr(figures, "JTF_CHECK_MHZ", (2.0,))
    assert figures.main([str(CASES / "model_params_tt.json")]) == 0
    out = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    for key in ("dj_pp_ps", "jtf_bw_mhz", "jtf_peak_db", "lock_time_us", "pstep_khz",
                "wide_overshoot_pct", "jtf_check_max_db_err"):
        assert math.isfinite(float(out[key])), key
    assert 100 < float(out["pstep_khz"]) < 200 and 0 < float(out["dj_pp_ps"]) < 4
