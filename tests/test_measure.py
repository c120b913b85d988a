"""Known-answer tests of dunestrobe.measure: each is tight enough to catch a factor of 2, a
swapped edge or a sign, picks a worst from unequal values in both orders, and feeds missing or
garbled input that must fail."""
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from dunestrobe import measure as m

CASES = Path(__file__).resolve().parent / "cases"
F0 = 3.2e9
T0 = 1 / F0


def square(duty_pct, period, n_cycles, t_edge, dt, t0=0.0):
    """A 0..1 square wave with linear ramps of t_edge (0 to 100%), 50%
    points at k*period + t0 (rise) and k*period + t0 + duty*period (fall); sampled every dt
    on a grid that doesn't line up with the edges."""
    pts_t, pts_v = [t0 - period], [0.0]
    for k in range(n_cycles + 1):
        r = t0 + k * period
        f = r + duty_pct / 100 * period
        pts_t += [r - t_edge / 2, r + t_edge / 2, f - t_edge / 2, f + t_edge / 2]
        pts_v += [0.0, 1.0, 1.0, 0.0]
    t = np.arange(t0 - 0.9 * period, t0 + n_cycles * period + 0.4 * period, dt) + dt / 3.7
    return t, np.interp(t, pts_t, pts_v)


# --------------------------------------------------------------------------- read_wrdata

def write(path, text):
    path.write_text(text)
    return path


def test_read_wrdata_pairs_singlescale_and_names(tmp_path):
    p = write(tmp_path / "a.txt", " 0.0 1.0 0.0 5.0\n 1e-12 2.0 1e-12 6.0\n 2e-12 3.0 2e-12 7.0\n")
    t, (a, b) = m.read_wrdata(p, 2)
    assert t.tolist() == [0.0, 1e-12, 2e-12]
    assert a.tolist() == [1.0, 2.0, 3.0] and b.tolist() == [5.0, 6.0, 7.0]
    p = write(tmp_path / "b.txt", "time v(a) v(b)\n0 1 5\n1e-12 2 6\n")
    t, (a, b) = m.read_wrdata(p, 2)
    assert a.tolist() == [1.0, 2.0] and b.tolist() == [5.0, 6.0]


@pytest.mark.parametrize("text", [
    "",                                        # empty
    "\n\n",                                    # blank
    "0 1\n1e-12 2\n2e-12 x3\n",                # garbled value
    "0 1\n1e-12 2\n2e-12\n",                   # truncated last line (garbled column)
    "0 1\n1e-12 nan\n2e-12 3\n",               # NaN
    "0 1\n1e-12 inf\n2e-12 3\n",               # inf
    "0 1\n2e-12 2\n1e-12 3\n",                 # time going back
    "0 1\n1e-12 2\n1e-12 3\n",                 # time standing still
    "0 1 2\n1e-12 2 3\n",                      # 3 columns for 1 vector
    "0 1\n",                                   # one row
])
def test_read_wrdata_rejects(tmp_path, text):
    p = write(tmp_path / "w.txt", text)
    with pytest.raises(ValueError):
        m.read_wrdata(p, 1)


def test_read_wrdata_rejects_disagreeing_time_and_missing_file(tmp_path):
    p = write(tmp_path / "w.txt", "0 1 0 5\n1e-12 2 1.1e-12 6\n")
    with pytest.raises(ValueError, match="time column"):
        m.read_wrdata(p, 2)
    with pytest.raises(FileNotFoundError):
        m.read_wrdata(tmp_path / "missing.txt", 1)


# --------------------------------------------------------------------------- crossings

def test_crossings_rise_and_fall_are_not_swapped():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    assert m.crossings(t, v, 0.25, "rise").tolist() == [0.25]
    assert m.crossings(t, v, 0.25, "fall").tolist() == [2.75]


@pytest.mark.parametrize("t, v, edge", [
    ([0.0], [1.0], "rise"),                         # one sample
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], "rise"),     # time not monotonic
    ([0.0, 1.0, 1.0], [0.0, 1.0, 0.0], "rise"),     # time standing still
    ([0.0, 1.0, 2.0], [0.0, np.nan, 0.0], "rise"),  # NaN
    ([0.0, 1.0, 2.0], [0.0, 1.0, 0.0], "up"),       # wrong edge name
    ([0.0, 1.0], [0.0, 1.0, 2.0], "rise"),          # lengths differ
])
def test_crossings_rejects(t, v, edge):
    with pytest.raises(ValueError):
        m.crossings(t, v, 0.5, edge)


# --------------------------------------------------------------------------- frequency, duty

def test_frequency_of_a_fine_sine_to_1ppm():
    t = np.arange(0, 40 * T0, T0 / 200)
    v = np.sin(2 * np.pi * F0 * t + 0.3)
    for edge in ("rise", "fall"):
        f = m.frequency(t, v, 0.0, edge)
        assert abs(f / F0 - 1) < 1e-6
    assert np.allclose(m.periods(t, v, 0.0), T0, rtol=1e-6)


def test_frequency_is_whole_cycles_not_mean_of_inverse_periods():
    # periods alternate 250 and 375 ps: whole cycles give 1/312.5 ps = 3.2 GHz,
    # the mean of 1/period would give 3.333 GHz
    edges = np.cumsum([0.0] + [250e-12, 375e-12] * 10) + 1e-9
    t = np.concatenate([[e - 1e-12, e + 1e-12, e + 100e-12, e + 102e-12] for e in edges])
    v = np.tile([0.0, 1.0, 1.0, 0.0], edges.size)
    assert np.allclose(m.crossings(t, v, 0.5), edges, rtol=0, atol=1e-18)
    f = m.frequency(t, v, 0.5, "rise")
    assert abs(f / F0 - 1) < 1e-9


def test_frequency_skip_drops_startup_and_needs_two_cycles():
    # three slow cycles at 1.6 GHz, then 3.2 GHz
    t = np.arange(0, 36 * T0, T0 / 100)
    v = np.where(t < 6 * T0, np.sin(np.pi * F0 * t + 0.1),
                 np.sin(2 * np.pi * F0 * (t - 6 * T0) + 0.1))
    assert m.frequency(t, v, 0.0, skip=3) == pytest.approx(F0, rel=1e-6)
    with pytest.raises(ValueError, match="irregular"):  # start-up left in: loud, not averaged
        m.frequency(t, v, 0.0)
    t2 = np.arange(0, 1.9 * T0, T0 / 100)           # under two cycles
    with pytest.raises(ValueError):
        m.frequency(t2, np.sin(2 * np.pi * F0 * t2 + 0.1), 0.0)


def test_duty_30_and_inverted_70():
    t, v = square(30.0, T0, 20, 20e-12, 0.5e-12)
    assert m.duty(t, v, 0.5) == pytest.approx(30.0, abs=0.05)
    assert m.duty(t, 1.0 - v, 0.5) == pytest.approx(70.0, abs=0.05)
    assert m.frequency(t, v, 0.5) == pytest.approx(F0, rel=1e-6)


def test_duty_rejects_a_glitch_and_no_whole_cycle():
    t, v = square(50.0, T0, 5, 20e-12, 0.5e-12)
    g = v.copy()
    k = np.argmin(np.abs(t - 2.25 * T0))            # a dip in the middle of a high phase
    g[k:k + 3] = 0.0
    with pytest.raises(ValueError):
        m.duty(t, g, 0.5)
    with pytest.raises(ValueError):
        m.duty(t[t < 0.8 * T0], v[t < 0.8 * T0], 0.5)


# --------------------------------------------------------------------------- phase, counts

def test_phase_error_sign_late_is_positive():
    ref = np.arange(10) * 10e-9 + 1e-9
    assert np.allclose(m.phase_error(ref, ref + 20e-12), 20e-12, rtol=0, atol=1e-16)
    assert np.allclose(m.phase_error(ref, ref - 15e-12), -15e-12, rtol=0, atol=1e-16)


def test_phase_error_from_waveforms():
    tr, vr = square(50.0, 10e-9, 6, 100e-12, 2e-12)
    td, vd = square(50.0, 10e-9, 6, 100e-12, 2e-12, t0=20e-12)
    vd = np.interp(tr, td, vd)                     # same time grid
    err = m.phase_error(m.crossings(tr, vr, 0.5), m.crossings(tr, vd, 0.5))
    assert np.allclose(err, 20e-12, atol=1e-15)


def test_phase_error_fails_when_edges_cannot_pair():
    ref = np.arange(10) * 10e-9
    div = ref + 20e-12
    with pytest.raises(ValueError):                 # a divided edge missing
        m.phase_error(ref, np.delete(div, 4))
    with pytest.raises(ValueError):                 # a spare divided edge
        m.phase_error(ref, np.sort(np.append(div, 45e-9)))
    with pytest.raises(ValueError):                 # more than half a period away
        m.phase_error(ref, ref + 6e-9)
    with pytest.raises(ValueError):                 # divided clock stops early
        m.phase_error(ref, div[:7])
    with pytest.raises(ValueError):
        m.phase_error(ref, [])


def test_count_between_32_and_a_missing_edge():
    fast = np.arange(32 * 10 + 5) * T0 + 0.37 * T0
    slow = np.arange(11) * 32 * T0 + 0.1 * T0
    assert m.count_between(fast, slow).tolist() == [32] * 10
    assert m.count_between(np.delete(fast, 100), slow).tolist() == [32, 32, 32, 31] + [32] * 6
    # an edge on a slow edge belongs to the interval that starts there
    assert m.count_between([1.0, 2.0, 3.0], [1.0, 2.0, 3.0]).tolist() == [1, 1]
    with pytest.raises(ValueError):
        m.count_between(fast, slow[:1])
    with pytest.raises(ValueError):
        m.count_between(fast[::-1], slow)


# --------------------------------------------------------------------------- bands (R11)

G = 1e9


def test_overlap_r11_known_answer():
    # Design review R11: an I span of 1.2 coarse LSB reads 20% per LSB but is 16.7% of a band.
    # Typed-in table: coarse LSB 10 MHz, band span 12 MHz.
    bands = [(3.300 * G, 3.312 * G), (3.290 * G, 3.302 * G), (3.280 * G, 3.292 * G)]
    ov, worst = m.overlap_pct(bands)
    assert ov == pytest.approx([100 * 2 / 12, 100 * 2 / 12], abs=1e-6)
    assert worst == pytest.approx(16.667, abs=1e-3)


def test_overlap_is_share_of_band_b_not_b_plus_1():
    # band 0 spans 100 MHz, band 1 spans 80 MHz; overlap 20 MHz = 20% of band 0 (25% of band 1)
    ov, worst = m.overlap_pct([(3.30 * G, 3.40 * G), (3.24 * G, 3.32 * G)])
    assert ov == pytest.approx([20.0]) and worst == pytest.approx(20.0)


def test_overlap_min_in_both_orders_and_gap_negative():
    a = [(3.30 * G, 3.40 * G), (3.22 * G, 3.32 * G), (3.145 * G, 3.245 * G)]  # 20%, 25%
    b = [(3.30 * G, 3.40 * G), (3.225 * G, 3.325 * G), (3.145 * G, 3.245 * G)]  # 25%, 20%
    ova, wa = m.overlap_pct(a)
    ovb, wb = m.overlap_pct(b)
    assert ova == pytest.approx([20.0, 25.0]) and wa == pytest.approx(20.0)
    assert ovb == pytest.approx([25.0, 20.0]) and wb == pytest.approx(20.0)
    ov, w = m.overlap_pct([(3.30 * G, 3.40 * G), (3.19 * G, 3.29 * G)])
    assert w == pytest.approx(-10.0)


@pytest.mark.parametrize("bands", [
    [(3.3 * G, 3.4 * G), (3.3 * G, 3.3 * G)],            # f_hi == f_lo
    [(3.3 * G, 3.4 * G), (3.3 * G, 3.2 * G)],            # f_hi < f_lo
    [(3.2 * G, 3.3 * G), (3.25 * G, 3.35 * G)],          # higher code higher frequency
    [(3.3 * G, 3.4 * G)],                                # one band
    [(3.3 * G, 3.4 * G), (float("nan"), 3.35 * G)],      # NaN
])
def test_overlap_rejects(bands):
    with pytest.raises(ValueError):
        m.overlap_pct(bands)
    with pytest.raises(ValueError):
        m.cover(bands, 3.3 * G)


def test_cover_gap_above_and_below_target():
    # 6 bands of 100 MHz stepping down 80 MHz, with one gap; target 3.2 GHz sits in code 3
    def table(gap_after):
        out, hi = [], 3.50 * G
        for code in range(6):
            out.append((hi - 0.10 * G, hi))
            hi -= 0.13 * G if code == gap_after else 0.08 * G
        return out
    above = table(1)            # gap between codes 1 and 2, above 3.2 GHz
    assert above[3][0] <= 3.2 * G <= above[3][1]
    lo, hi = m.cover(above, 3.2 * G)
    assert (lo, hi) == (pytest.approx(above[5][0]), pytest.approx(above[2][1]))
    below = table(3)            # gap between codes 3 and 4, below 3.2 GHz
    lo, hi = m.cover(below, 3.2 * G)
    assert (lo, hi) == (pytest.approx(below[3][0]), pytest.approx(below[0][1]))
    with pytest.raises(ValueError):                  # target in the gap
        m.cover(above, (above[1][0] + above[2][1]) / 2)
    with pytest.raises(ValueError):                  # target above every band
        m.cover(above, 4 * G)


# --------------------------------------------------------------------------- trap (R7)

def test_trap_error_formula_and_compare():
    assert m.trap_error_ppm(50) == pytest.approx(-1315.95, abs=0.01)
    assert m.trap_error_ppm(100) == pytest.approx(-328.99, abs=0.01)
    r = m.trap_compare(F0 * (1 - 1316e-6), F0, 50)
    assert r["ratio"] == pytest.approx(1.0, abs=1e-3)
    with pytest.raises(ValueError):                  # error of the wrong sign
        m.trap_compare(F0 * (1 + 1316e-6), F0, 50)
    with pytest.raises(ValueError):                  # half the expected error
        m.trap_compare(F0 * (1 - 658e-6), F0, 50)
    f0, e1, e2 = m.step_error_ppm(F0 * (1 - 1316e-6), 50, F0 * (1 - 329e-6), 100)
    assert f0 == pytest.approx(F0, rel=1e-9)
    assert (e1, e2) == (pytest.approx(-1316, abs=0.1), pytest.approx(-329, abs=0.1))


def run_tank(folder: Path, nstep: int) -> float:
    """Simulate tests/cases/lc_tank_trap.sp at nstep steps a cycle; return its frequency."""
    deck = (CASES / "lc_tank_trap.sp").read_text()
    deck, k = re.subn(r"(?m)^\.param nstep=\d+$", f".param nstep={nstep}", deck)
    assert k == 1, "the deck's nstep line is missing"
    folder.mkdir()
    (folder / "tank.sp").write_text(deck)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    p = subprocess.run(["ngspice", "-b", "tank.sp"], cwd=folder, capture_output=True,
                       text=True, timeout=120)
    log = p.stdout + p.stderr
    assert p.returncode == 0 and not re.search(r"(?im)^\s*error", log), log
    t, (v,) = m.read_wrdata(folder / "tank.txt", 1)
    dt = np.diff(t)
    tper = 2 * math.pi * math.sqrt(1e-9 * 2.47e-12)
    assert np.median(dt) == pytest.approx(tper / nstep, rel=1e-4)   # the step is fixed
    return m.frequency(t, v, 0.0, "rise", skip=1)


def test_trap_lc_tank_two_steps(tmp_path):
    """R7: ngspice's trap runs an ideal tank slow by pi^2/(3 N^2): -1316 ppm at T/50,
    -329 ppm at T/100, ratio 4."""
    f_exact = 1 / (2 * math.pi * math.sqrt(1e-9 * 2.47e-12))
    f50 = run_tank(tmp_path / "n50", 50)
    f100 = run_tank(tmp_path / "n100", 100)
    r50 = m.trap_compare(f50, f_exact, 50, rel_tol=0.02)
    r100 = m.trap_compare(f100, f_exact, 100, rel_tol=0.02)
    print(f"trap error: N=50 {r50['error_ppm']:.1f} ppm, N=100 {r100['error_ppm']:.1f} ppm")
    assert r50["error_ppm"] / r100["error_ppm"] == pytest.approx(4.0, rel=0.1)
    f0, e50, e100 = m.step_error_ppm(f50, 50, f100, 100)
    assert f0 == pytest.approx(f_exact, rel=20e-6)


def test_trap_corrected_raises_a_slowed_frequency_and_refuses_nonsense():
    # 3.2 GHz at 3.125 ps: N = 100, trap reads 329 ppm low; corrected back within 1 ppm (N taken from the read f)
    f_read = 3.2e9 * (1 - math.pi ** 2 / (3 * 100 ** 2))
    assert m.trap_corrected(f_read, 3.125e-12) == pytest.approx(3.2e9, rel=1e-6)
    with pytest.raises(ValueError):
        m.trap_corrected(3.2e9, 0.0)
    with pytest.raises(ValueError):
        m.trap_corrected(-1.0, 3.125e-12)
