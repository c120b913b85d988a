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
