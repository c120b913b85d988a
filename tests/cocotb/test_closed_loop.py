"""pytest checks of the logic bench's measuring code (tests/cocotb/closed_loop.py, run_bench.py),
without the simulator: known answers for the plant's div32 edges and count, the reference
phase step, the reach offsets, and inputs that must fail."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
import closed_loop as C  # noqa: E402
import run_bench as RB  # noqa: E402
from model import logic as L  # noqa: E402
from model import loop  # noqa: E402


@pytest.fixture(scope="module")
def ptt():
    return C.case_params("tt")


def test_mirror_loop_equals_model_loop(ptt):
    """The bench's stepping (plant + mirror + the count of the driven div32 edges) gives the
    model's own loop (model.loop.simulate) decision for decision through search, wide lock and
    the trim (11000 cycles; SETTLE is 1500 of them)."""
    r = loop.simulate(ptt, L.Logic(), 11000, seed=3, sigma_s=0.5e-12)
    rec = C.run_model_only(ptt, L.Logic(), 11000, seed=3, sigma_s=0.5e-12)
    assert np.array_equal(r.d, rec["d"])
    assert np.array_equal(r.state, rec["state"])
    assert L.TRIM_DN in rec["state"]


def _constant_run(p, band, icode, n):
    pl = C.Plant(p, sigma_s=0.0, band0=band, icode0=icode)
    tog = []
    for _ in range(n):
        _, t = pl.step(band, icode, p.p_base, p.p_base)
        tog += t
    return pl, tog


def test_div32_edges_known_frequency(ptt):
    """Constant codes: rising edges n_div / f apart (1 fs rounding), levels alternate, and the
    edges in 512 reference cycles count 32 * 512 * f / f_ref (not half or double)."""
    band, icode = 27, 1000
    pl, tog = _constant_run(ptt, band, icode, 512)
    f = float(pl.dco.f(band, icode, ptt.p_base))
    rise = np.array([t for t, lv in tog if lv == 1], dtype=float)
    assert np.all(np.abs(np.diff(rise) - ptt.n_div / f / C.FS) <= 2.0)
    lv = [lv for _, lv in tog]
    assert all(a != b for a, b in zip(lv, lv[1:]))
    want = 512 * ptt.tref_s * f / ptt.n_div
    assert abs(len(rise) - want) <= 1.0
    assert abs(f / 3.2e9 - 1) > 0.003        # the case is not trivially at the target


def test_div32_rising_at_whole_phase(ptt):
    """A rising edge is where the divided phase crosses a whole number: the first toggle from a
    phase just below a whole number is rising, just below a half number falling."""
    for psi0, first in ((-0.01, 1), (0.49, 0)):
        pl = C.Plant(ptt, sigma_s=0.0)
        pl.psi = psi0
        _, tog = pl.step(32, 2048, 68, 68)
        assert tog[0][1] == first


def test_reference_step_sets_lateness(ptt):
    """step(target_e=x) makes the next edge's lateness x (to 2 fs), either sign."""
    for tgt in (ptt.det_offset_s - 3e-12, ptt.det_offset_s + 3e-12, -360e-12):
        pl = C.Plant(ptt, sigma_s=0.0, band0=27, icode0=1983)
        for _ in range(5):
            pl.step(27, 1983, 88, 48)
        pl.step(27, 1983, 88, 48, target_e=tgt)
        pl.step(27, 1983, 88, 48)
        assert abs(pl.e - tgt) < 2e-15 * 2


def test_reach_offset_sides(ptt):
    hi = C.reach_offset(ptt, "high", 0.03)
    lo = C.reach_offset(ptt, "low", 0.03)
    assert math.isclose(ptt.f_target_hz * (1 + hi), 1.03 * ptt.f_imin_hz[0])
    assert math.isclose(ptt.f_target_hz * (1 + lo), 0.97 * ptt.f_imax_hz[63])
    assert C.reach_offset(ptt, "high", -0.01) < hi and C.reach_offset(ptt, "low", -0.01) > lo
    with pytest.raises(ValueError):
        C.reach_offset(ptt, "middle", 0.01)


def test_therm_count():
    assert C.therm_count(0) == 0
    assert C.therm_count((1 << 31) - 1) == 31
    assert C.therm_count((1 << 63) - 1) == 63
    assert C.therm_count(0b101) == -1


def test_differences_both_orders():
    a = {k: 0 for k in C.COMPARED}
    b = dict(a, band=5)
    assert C.differences(a, b) == [("band", 0, 5)]
    assert C.differences(b, a) == [("band", 5, 0)]
    assert C.differences(a, dict(a)) == []


def test_missing_rtl_source_fails(tmp_path, monkeypatch):
    (tmp_path / "Makefile").write_text("RTL_SRC  := rtl/a.sv \\\n            rtl/missing.sv\n")
    (tmp_path / "rtl").mkdir()
    (tmp_path / "rtl" / "a.sv").write_text("module a; endmodule\n")
    monkeypatch.setattr(RB, "ROOT", tmp_path)
    with pytest.raises(RB.BenchError):
        RB.rtl_sources()
    (tmp_path / "Makefile").write_text("OTHER := 1\n")
    with pytest.raises(RB.BenchError):
        RB.rtl_sources()


def test_reset_log_without_figure_fails(tmp_path, monkeypatch):
    """The reset test's log with DONE but no figure line, or no DONE, is a bench error."""
    class R:
        def __init__(self, out):
            self.stdout, self.stderr, self.returncode = out, "", 0

    outs = iter(["", "PASS reset_known (1 checks)\nDONE\n", "", "reset_unknown_outputs = 0\n"])
    monkeypatch.setattr(RB.subprocess, "run", lambda *a, **k: R(next(outs)))
    monkeypatch.setattr(RB, "BUILD", tmp_path)
    with pytest.raises(RB.BenchError):
        RB.reset_test([])
    with pytest.raises(RB.BenchError):
        RB.reset_test([])


def test_reference_step_period(ptt):
    """ref_step(n_s, rel): edges up to n_s at Tr, from n_s on Tr / (1 + rel) apart (1 fs
    rounding), the falling edge mid-period; +10% and -10% both ways (not the inverse, not
    the old period); with no step the edges are the old n Tr."""
    for rel in (0.10, -0.10):
        pl = C.Plant(ptt, sigma_s=0.0, band0=27, icode0=1983)
        pl.ref_step(20, rel)
        tr, tr2 = ptt.tref_s / C.FS, ptt.tref_s / (1 + rel) / C.FS
        e = np.array([pl.edge_fs(n) for n in range(41)], dtype=float)
        assert np.all(np.abs(np.diff(e[:21]) - tr) <= 1.0)
        assert np.all(np.abs(np.diff(e[20:]) - tr2) <= 1.0)
        assert abs(e[40] - (20 * tr + 20 * tr2)) <= 1.0
        assert abs(pl.fall_fs(30) - pl.edge_fs(30) - tr2 / 2) <= 1.0
        assert abs(pl.fall_fs(10) - pl.edge_fs(10) - tr / 2) <= 1.0
    pl = C.Plant(ptt, sigma_s=0.0)
    want = [int(round(n * ptt.tref_s / C.FS)) for n in (0, 1, 7)]
    assert [pl.edge_fs(n) for n in (0, 1, 7)] == want


def test_reference_step_refused(ptt):
    pl = C.Plant(ptt, sigma_s=0.0)
    for _ in range(5):
        pl.step(32, 2048, 68, 68)
    for n_s, rel in ((10, -1.0), (10, float("nan")), (3, 0.02)):
        with pytest.raises(ValueError):
            pl.ref_step(n_s, rel)
    pl.ref_step(10, 0.02)
    with pytest.raises(ValueError):
        pl.ref_step(12, 0.02)             # one step only


def test_gap_cycle(ptt):
    """step(gap_fs=g): the next edge comes Tr + g later, the falling edge stays Tr / 2 after the
    edge, the cycle's rising div32 edges are (Tr + g) f / n_div (+-1) and the phase after it is
    that of a gap-free run of the same length at the same codes (exact to 1e-9 cycle)."""
    band, icode, pc = 27, 1983, 68
    g = 10_000_000_000                         # 10 us
    pl = C.Plant(ptt, sigma_s=0.0, band0=band, icode0=icode)
    for _ in range(3):
        pl.step(band, icode, pc, pc)
    t3, psi3 = pl.edge_fs(3), pl.psi
    _, tog = pl.step(band, icode, pc, pc, gap_fs=g)
    tr = ptt.tref_s / C.FS
    assert abs(pl.edge_fs(4) - t3 - (tr + g)) <= 1.0
    assert abs(pl.t_fall - t3 - tr / 2) <= 1.0
    f = float(pl.dco.f(band, icode, pc))
    n_rise = sum(1 for _, lv in tog if lv == 1)
    assert abs(n_rise - (tr + g) * C.FS * f / ptt.n_div) <= 1.0
    assert abs(pl.psi - psi3 - (tr + g) * C.FS * f / ptt.n_div) < 1e-9 * n_rise
    with pytest.raises(ValueError):
        pl.step(band, icode, pc, pc, gap_fs=-5)


def _even_toggles(t0, period, n, jitter=0):
    out = []
    for i in range(n):
        out.append((t0 + int(round(i * period)) + (jitter if i % 7 == 3 else 0), 1))
        out.append((t0 + int(round(i * period + period / 2)), 0))
    return out


def test_split_for_clock_known():
    """An even run of 1000 periods of 10 000 000.3 fs: head and tail kept, the middle a clock
    whose edges lie within 0.5 fs x its length of the toggles, rising counts conserved."""
    tog = _even_toggles(1_000_000, 10_000_000.3, 1000)
    head, clk, tail = C.split_for_clock(tog)
    assert clk is not None
    assert len(head) >= C.CLOCK_KEEP and len(tail) >= C.CLOCK_KEEP
    assert head[-1][1] == 0 and tail[0][1] == 1
    rises = sum(lv for _, lv in head) + clk["n_rise"] + sum(lv for _, lv in tail)
    assert rises == 1000
    assert len(head) + 2 * clk["n_rise"] + len(tail) == len(tog)
    assert clk["period_fs"] == 10_000_000 and clk["high_fs"] in (5_000_000, 5_000_001)
    assert clk["max_err_fs"] <= 0.5 * clk["n_rise"] + 2
    assert head[-1][0] < clk["t_start"] and clk["t_stop"] < tail[0][0]
    assert clk["t_start"] + (clk["n_rise"] - 1) * clk["period_fs"] + clk["high_fs"] < clk["t_stop"]


def test_split_for_clock_refuses():
    """Short runs, uneven runs (one edge 1 ns off) are driven one by one; toggles out of order
    or not alternating raise."""
    short = _even_toggles(0, 10_000_000, 100)
    assert C.split_for_clock(short)[1] is None
    uneven = _even_toggles(0, 10_000_000, 1000, jitter=1_000_000)
    h, clk, t = C.split_for_clock(uneven)
    assert clk is None and h == uneven and t == []
    tog = _even_toggles(0, 10_000_000, 1000)
    with pytest.raises(ValueError):
        C.split_for_clock(tog[:10] + [tog[11], tog[10]] + tog[12:])
    with pytest.raises(ValueError):
        C.split_for_clock(tog[:10] + tog[11:])
    assert C.split_for_clock([]) == ([], None, [])
