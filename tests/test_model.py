"""Known-answer tests of the phase-domain model (model/): params, plant, logic, loop, linear,
jitter (the continuous phase, the limit cycle's closed form, the transfer against amplitude)."""
import copy
import json
import math
from pathlib import Path

import numpy as np
import pytest

from model import figures, jitter, linear, logic as L, loop, params, plant, reference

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
    # the loop's scalar form is the same equation, to the last bit
    for b, i, pc in ((0, 0, 0), (27, 1983, 71), (63, 4095, 127)):
        assert d.f1(b, i, pc) == float(d.f(b, i, pc))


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
    # the phase at the two breaks: D at the old frequency, then lag at f_mid (= fB: P is old)
    D, lag = p.div_delay_s, p.pbank_lag_s
    assert r.psi_d[0] - r.psi[0] == pytest.approx(fB * D / 32, rel=1e-9)
    assert r.psi_p[0] - r.psi_d[0] == pytest.approx(r.f_mid[0] * lag / 32, rel=1e-9)
    assert r.f_mid[0] == pytest.approx(fB, rel=1e-12) and r.f_mid[1] == pytest.approx(fphi, rel=1e-12)
    assert r.psi[1] - r.psi_p[0] == pytest.approx(fphi * (T - a) / 32, rel=1e-9)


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


def test_linear_loop_is_the_direct_formula():
    """scipy.signal's form (freqz of the z^-1 polynomials) against G(z) written out."""
    K, sp, si, a, c, T = linear.K_BB / 0.586e-12, 0.2336e-12, 5.6e-15, 0.111, 0.062, 10e-9
    f = np.logspace(4, np.log10(49.9e6), 300)
    hr, hd = linear.LinearLoop(K, sp, si, a, c, T).h(f)
    z = np.exp(2j * np.pi * f * T)
    kg = linear.loop_gain(z, K, sp, si, a, c)
    assert np.max(np.abs(hr - kg / (z - 1 + kg))) < 1e-12
    assert np.max(np.abs(hd - (z - 1) / (z - 1 + kg))) < 1e-12


def test_brentq_bandwidth_exact_and_against_the_grid():
    """First order: brentq hits the closed form; at tt the grid's interpolated figure agrees."""
    T, g = 10e-9, 0.25
    q = 1 - g
    exact = math.acos((1 + q * q - 2 * g * g) / (2 * q)) / (2 * math.pi * T)
    lin = linear.LinearLoop(1.0, g, 0.0, 0.0, 0.0, T)
    assert lin.bandwidth() == pytest.approx(exact, rel=1e-9)
    assert lin.peak_db() == 0.0
    p = params.load(CASES / "model_params_tt.json")
    lin = linear.linear_loop(p, "narrow", k=5, sigma_e_s=0.586e-12, band=27)
    f = np.logspace(4, np.log10(0.5 / p.tref_s * 0.999), 600)
    bw_grid, pk_grid = linear.bw_peak(f, lin.h(f)[0])
    assert lin.bandwidth() == pytest.approx(bw_grid, rel=1e-4)
    assert lin.peak_db() == pytest.approx(pk_grid, abs=1e-3) and lin.peak_db() >= pk_grid
    assert 5e6 < lin.bandwidth() < 8e6 and 0.3 < lin.peak_db() < 0.8


@pytest.mark.parametrize("bad", [
    dict(K=float("nan")), dict(K=-1.0), dict(a=1.0), dict(c=0.2, a=0.1), dict(T=0.0),
    dict(s_p=-1e-13)])
def test_linear_loop_garbled_fails(bad):
    kw = dict(K=1e12, s_p=0.23e-12, s_i=5e-15, a=0.11, c=0.06, T=10e-9)
    kw.update(bad)
    with pytest.raises(ValueError):
        linear.LinearLoop(**kw)


def test_unstable_loop_has_no_bandwidth():
    lin = linear.LinearLoop(1.0, 2.5, 0.0, 0.0, 0.0, 10e-9)       # g = 2.5: a pole at -1.5
    assert not lin.stable()
    with pytest.raises(ValueError):
        lin.bandwidth()


def model_imports():
    """{module: the model modules it imports (module level and inside functions)}."""
    import ast
    root = Path(__file__).parent.parent / "model"
    graph = {}
    for f in root.glob("*.py"):
        deps = set()
        for node in ast.walk(ast.parse(f.read_text())):
            if isinstance(node, ast.ImportFrom) and node.level == 1:
                deps |= {node.module.split(".")[0]} if node.module else {a.name for a in node.names}
            elif isinstance(node, ast.ImportFrom) and (node.module or "").startswith("model."):
                deps.add(node.module.split(".")[1])
        graph[f.stem] = deps - {f.stem}
    return graph


def import_circle(graph):
    """The first import circle of a {module: deps} graph as a list of names, or None."""
    state = {}

    def visit(m, path):
        if state.get(m) == 1:
            return path[path.index(m):] + [m]
        if state.get(m) == 2:
            return None
        state[m] = 1
        for d in sorted(graph.get(m, ())):
            c = visit(d, path + [m])
            if c:
                return c
        state[m] = 2
        return None
    for m in sorted(graph):
        c = visit(m, [])
        if c:
            return c
    return None


def test_no_import_circle():
    """No circle among model/'s modules (function-level imports included)."""
    graph = model_imports()
    assert "figures" in graph["r16"] and "loop" in graph["linear"]     # the reader works
    assert import_circle(graph) is None, import_circle(graph)
    # the checker sees the old one: linear.default_k importing figures.trim_run
    old = {k: set(v) for k, v in graph.items()}
    old["linear"].add("figures")
    assert import_circle(old) == ["figures", "linear", "figures"]


# ------------------------------------------------------------------------------ jitter
def hand_pattern(s=0.25e-12, a=0.1, theta=0.0, x=-0.02e-12, periods=6, T=10e-9, nd=32):
    """The closed form's period-4 pattern written out by hand as a Run's records: the DCO at
    nd/T throughout (so lateness = (m - psi) T), the slope of the lateness s sigma_{n-1}/T up to
    the break at a T (the I break at 0.4 a T changes nothing), then s sigma_n / T."""
    e4 = [theta + x - s * (1 - 2 * a), theta + x, theta + x + s, theta + x + 2 * a * s]
    sig = [1, 1, -1, -1]
    n = 4 * periods
    e = np.array([e4[i % 4] for i in range(n)])
    prev = np.array([sig[(i - 1) % 4] for i in range(n)])
    t = T * np.arange(n)
    D, lag = 0.4 * a * T, 0.6 * a * T
    psi = np.arange(n) - e / T
    psi_d = np.arange(n) + D / T - (e + prev * s * D / T) / T
    psi_p = np.arange(n) + a - (e + prev * s * a) / T
    f = np.full(n, nd / T)
    return dict(t=t, psi=psi, psi_d=psi_d, psi_p=psi_p, f=f, f_mid=f.copy(), D=D, lag=lag,
                n_div=nd), e


def test_continuous_lateness_on_a_hand_pattern():
    """s = 0.25 ps, a = 0.1: 0.500 ps pp continuous (2 s), 0.450 at the edges (2 s (1 - a))."""
    rec, e = hand_pattern()
    tt, x = jitter.continuous_lateness(**rec)
    assert np.ptp(x) == pytest.approx(0.500e-12, rel=1e-9)
    assert np.ptp(e) == pytest.approx(0.450e-12, rel=1e-9)
    assert np.all(np.diff(tt) >= 0)
    # the extremes are at the P bank's break, after e_2 (max) and after e_0 (min)
    assert x.max() == pytest.approx(0.25e-12 - 0.02e-12 + 0.1 * 0.25e-12, rel=1e-9)
    assert x.min() == pytest.approx(-0.02e-12 - 0.25e-12 * 0.8 - 0.1 * 0.25e-12, rel=1e-9)
    lc = jitter.limit_cycle(0.25e-12, 0.1)
    assert lc["x_lo_s"] == pytest.approx(-0.05e-12, rel=1e-12)
    assert np.allclose(lc["e_lo_s"], np.array([-0.25, -0.05, 0.2, 0.0]) * 1e-12, rtol=0, atol=1e-27)
    assert lc["cont_pp_s"] == pytest.approx(np.ptp(x), rel=1e-9)
    assert lc["edges_pp_s"] == pytest.approx(np.ptp(e), rel=1e-9)
    # the same pattern with the sign of the lateness flipped: same pp, extremes swapped
    rec2, _ = hand_pattern(s=0.25e-12, x=-0.02e-12)
    rec2["psi"], rec2["psi_d"], rec2["psi_p"] = (2 * np.round(rec2["psi"]) - rec2["psi"],
                                                 2 * (np.arange(24) + rec2["D"] / 10e-9) - rec2["psi_d"],
                                                 2 * (np.arange(24) + 0.1) - rec2["psi_p"])
    _, x2 = jitter.continuous_lateness(**rec2)
    assert x2.max() == pytest.approx(-x.min(), rel=1e-9) and x2.min() == pytest.approx(-x.max(), rel=1e-9)


def test_continuous_lateness_agrees_with_the_run_at_the_edges():
    """On a simulated run the curve passes through every recorded e_n (the f[n-1] segment)."""
    p = params.load(CASES / "model_params_tt.json")
    r = loop.locked_run(p, 27, 5, 1200, gear="narrow", sigma_s=0.0)
    tt, x = jitter.run_lateness(r, p, first=800)
    x = x.reshape(-1, 6)
    assert np.max(np.abs(x[:, 0] - r.e[801:-1])) < 1e-20
    assert np.max(np.abs(x[:, 5] - r.e[802:])) < 1e-18
    assert np.ptp(x) >= np.ptp(r.e[801:])


@pytest.mark.parametrize("bad", ["length", "nan", "time", "slip", "freq", "short"])
def test_continuous_lateness_garbled_fails(bad):
    rec, _ = hand_pattern()
    if bad == "length":
        rec["psi_d"] = rec["psi_d"][:-1]
    elif bad == "nan":
        rec["psi_p"][5] = float("nan")
    elif bad == "time":
        rec["t"][7] = rec["t"][6]
    elif bad == "slip":
        rec["psi"][9:] += 1.0
    elif bad == "freq":
        rec["f_mid"][3] = 0.0
    else:
        rec = {k: (v[:2] if isinstance(v, np.ndarray) else v) for k, v in rec.items()}
    with pytest.raises(ValueError):
        jitter.continuous_lateness(**rec)


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_limit_cycle_closed_form_against_the_simulation(corner):
    """The noiseless narrow-gear run's decisions come in runs of one and two, and its peaks to
    peak match 2 s_P (1 - a) at the edges and 2 s_P continuous within 1.5% (the I path)."""
    p = params.load(CASES / f"model_params_{corner}.json")
    band = linear.centre_band(p)
    cont, edges, r = jitter.dj_figures(p, band, 5)
    s_p, _, a, _ = linear.steps(p, band, 5)
    lc = jitter.limit_cycle(s_p, a, p.det_offset_s)
    assert edges == pytest.approx(lc["edges_pp_s"], rel=0.015)
    assert cont == pytest.approx(lc["cont_pp_s"], rel=0.015)
    d = r.d[-1024:]
    runs = np.diff(np.r_[0, np.flatnonzero(np.diff(d)) + 1, len(d)])[1:-1]
    assert set(runs) == {1, 2} and np.sum(runs == 2) >= 50
    assert np.min(r.e[-1024:]) < p.det_offset_s <= np.max(r.e[-1024:])


@pytest.mark.parametrize("bad", [(0.0, 0.1), (-1e-13, 0.1), (0.2e-12, 0.5), (0.2e-12, -0.1),
                                 (float("nan"), 0.1)])
def test_limit_cycle_garbled_fails(bad):
    with pytest.raises(ValueError):
        jitter.limit_cycle(*bad)


def first_order(g, T=10e-9, warm=200, n=4096):
    """A linear first-order loop y_{n+1} = y_n + g (r_n - y_n) as sine_sweep's point(f)."""
    def point(f_hz):
        m = max(1, int(round(f_hz * n * T)))
        f = m / (n * T)
        r = 1e-12 * np.sin(2 * np.pi * f * T * np.arange(warm + n))
        y = np.zeros(warm + n)
        for i in range(warm + n - 1):
            y[i + 1] = y[i] + g * (r[i] - y[i])
        return f, jitter.sine_response(y[warm:], r[warm:], f, T, warm)
    return point


def test_sine_response_known_linear_loop():
    """H = g z^-1 / (1 - (1 - g) z^-1), phase and all."""
    T, g = 10e-9, 0.25
    for f_hz in (0.5e6, 4e6, 15e6):
        f, h = first_order(g)(f_hz)
        zi = np.exp(-2j * np.pi * f * T)
        assert abs(h - g * zi / (1 - (1 - g) * zi)) < 1e-9


def test_sine_sweep_bandwidth_on_a_linear_case():
    """The sweep and its interpolated crossing on the first-order loop: the closed form's
    -3 dB frequency (8.0 MHz at g = 0.4, 4.7 at 0.25) within 3%."""
    T = 10e-9
    for g in (0.25, 0.4):
        q = 1 - g
        exact = math.acos((1 + q * q - 2 * g * g) / (2 * q)) / (2 * math.pi * T)
        sw = jitter.sine_sweep(None, None, None, 1e-12, point=first_order(g))
        assert sw["bw_hz"] == pytest.approx(exact, rel=0.03)
        assert sw["peak_db"] == pytest.approx(0.0, abs=0.01)
        assert sw["db"][-1] < jitter.HALF_POWER_DB < sw["db"][-2]


@pytest.mark.parametrize("f,db", [
    ([1, 2, 4], [0.0, -1.0, -2.0]),            # never 3 dB down
    ([1, 2, 4], [-4.0, -5.0, -6.0]),           # already down at the first point
    ([1, 4, 2], [0.0, -1.0, -6.0]),            # f not rising
    ([1, 2, 4], [0.0, float("nan"), -6.0]),
    ([1, 2], [0.0]),
])
def test_crossing_garbled_fails(f, db):
    with pytest.raises(ValueError):
        jitter.crossing(f, db)


def test_crossing_interpolates_in_log_f():
    """-3.0103 dB halfway (in dB) between 1 MHz (-2) and 4 MHz (-4.0206): at 2 MHz."""
    mid = jitter.HALF_POWER_DB
    assert jitter.crossing([0.5e6, 1e6, 4e6], [0.2, -2.0, 2 * mid + 2.0]) == pytest.approx(2e6, rel=1e-9)


def test_sine_sweep_amplitude_lowers_the_bandwidth():
    """tt: 1 ps pp above 5 ps pp above 20 ps pp (design review R26: 6.3, 2.6 MHz; 20 ps
    slews, ~0.75 MHz held in narrow gear)."""
    p = params.load(CASES / "model_params_tt.json")
    bw = [jitter.sine_sweep(p, 27, 5, a)["bw_hz"] for a in (1e-12, 5e-12, 20e-12)]
    assert 5.5e6 < bw[0] < 7.5e6 and 2.2e6 < bw[1] < 3.0e6 and 0.6e6 < bw[2] < 0.9e6


def test_sine_response_garbled_fails():
    y = np.zeros(64)
    r = np.sin(np.arange(64))
    for args in ((y[:-1], r, 1e6, 1e-8), (y, np.zeros(64), 1e6, 1e-8),
                 (np.r_[y[:-1], np.nan], r, 1e6, 1e-8), (y, r, 0.0, 1e-8)):
        with pytest.raises(ValueError):
            jitter.sine_response(*args)


def test_reference_condition_is_one_condition():
    """-150 dBc/Hz at 100 MHz over 10 kHz .. 50 MHz is 0.503 ps rms: the per-cycle model's
    0.5 ps within 1%; the blocks bench's sources take model.reference's floor."""
    from dunestrobe import noise as dn
    rms = math.sqrt(2 * 10 ** (reference.REF_L_DBC_HZ / 10) * (5e7 - 1e4)) / (2 * math.pi * reference.REF_F_HZ)
    assert rms == pytest.approx(reference.REF_RMS_S, rel=0.01)
    assert dn.REF_FLOOR == reference.floor()
    j = reference.white_edges(20000, 0.5e-12, 3)
    assert np.std(j) == pytest.approx(0.5e-12, rel=0.02)
    assert np.array_equal(j, reference.white_edges(20000, 0.5e-12, 3))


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


# a typed-in sources dict of model.noise (not a bench's: the figures below test the wiring)
TYPED_SOURCES = {"f0_hz": 3.2e9, "dco": {"core_n": {"a2": 60.0, "a3": 0.0},
                                         "tail": {"a2": 20.0, "a3": 1e7}},
                 "det_sigma_s": 1e-14, "div_sigma_s": 6e-14,
                 "ref": {"l_dbc_hz": -150.0, "f_hz": 100e6}}


def test_cli_prints_figures(monkeypatch, capsys, tmp_path):
    monkeypatch.setattr(figures, "LOCK_OFFSETS", (0.0,))
    monkeypatch.setattr(figures, "LOCK_PHASES", (0.0,))
    monkeypatch.setattr(figures, "JTF_CHECK_MHZ", (2.0,))
    monkeypatch.setattr(jitter, "SINE_AMPS_PP_S", (5e-12,))
    src = tmp_path / "noise_sources.json"
    src.write_text(json.dumps(TYPED_SOURCES))
    assert figures.main([str(CASES / "model_params_tt.json"), str(src)]) == 0
    out = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    num = {k: float(v) for k, v in out.items() if k.startswith(("dj_", "rj_", "jtf_bw", "model_"))}
    # the deterministic jitter's parts: the I path's dither keeps its sign; one integral LSB
    # (14.37 kHz at the typed-in tt centre band) moves the divided edge 14.37e3 * 10 ns /
    # 3.2 GHz = 0.0449 ps a cycle, 32 / KI_NARROW times the linear loop's s_I
    assert num["dj_i_dither_ps"] == pytest.approx(num["dj_pp_ps"] - num["dj_closed_pp_ps"],
                                                  abs=2e-5)
    assert num["dj_i_lsb_step_ps"] == pytest.approx(0.04491, rel=1e-3)
    p = params.load(CASES / "model_params_tt.json")
    s_i = linear.steps(p, int(num["model_band"]), int(num["model_k"]))[1]
    assert num["dj_i_lsb_step_ps"] == pytest.approx(s_i * 32 / L.KI_NARROW * 1e12, rel=1e-5)
    # the random jitter: the DCO split at the printed bandwidth, the quantisation beside the row
    from model import noise
    ref = noise.rj_estimate(p, TYPED_SOURCES, bw_hz=num["jtf_bw_mhz"] * 1e6)
    for key in ("rj_rms_ps", "rj_dco_ps", "rj_dco_below_bw_ps", "rj_dco_above_bw_ps"):
        assert num[key] == pytest.approx(ref[key], rel=1e-5), key
    assert num["rj_dco_below_bw_ps"] ** 2 + num["rj_dco_above_bw_ps"] ** 2 == pytest.approx(
        num["rj_dco_ps"] ** 2, rel=1e-5)
    assert 0 < num["rj_quant_ps"] < 0.05
    assert num["rj_with_quant_ps"] == pytest.approx(math.hypot(num["rj_rms_ps"],
                                                               num["rj_quant_ps"]), rel=1e-5)
    for key in ("dj_pp_ps", "dj_edges_pp_ps", "jtf_bw_mhz", "jtf_peak_db", "lock_time_us",
                "pstep_khz", "wide_overshoot_pct", "jtf_check_max_db_err", "sigma_e_ps",
                "jtf_sine_5pspp_bw_mhz", "jtf_sine_5pspp_peak_db", "ref_assumed_l_dbc_hz"):
        assert math.isfinite(float(out[key])), key
    assert 100 < float(out["pstep_khz"]) < 200 and 0 < float(out["dj_pp_ps"]) < 4
    assert float(out["dj_pp_ps"]) > float(out["dj_edges_pp_ps"])     # the continuous phase
    assert float(out["ref_assumed_l_dbc_hz"]) == -150.0


def test_cli_missing_sources_file_fails(tmp_path):
    with pytest.raises(ValueError):
        figures.main([str(CASES / "model_params_tt.json"), str(tmp_path / "none.json")])
