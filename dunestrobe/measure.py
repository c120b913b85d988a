"""Measurements on simulated waveforms: crossings, frequency, duty, phase, band overlap.

Waveforms come from ngspice's `wrdata` (text columns) or as plain NumPy arrays.  Every function
checks its input and raises ValueError (FileNotFoundError for a missing file) rather than
return a number from a waveform it can't trust.

Conventions:
- Time in seconds, frequency in hertz.
- A threshold crossing is linearly interpolated between the two samples that straddle it.
  A rising crossing is v[i] < level <= v[i+1], a falling one v[i] > level >= v[i+1].
- Bands are listed in code order, and a HIGHER code is a LOWER frequency (a bank line at 1
  adds capacitance).  Overlap of adjacent bands is taken per band, as the design review's
  finding R11 defines it: (f_hi(b+1) - f_lo(b)) / (f_hi(b) - f_lo(b)).
- Trap integration runs an ideal LC tank slow by pi^2/(3 N^2) at N steps a cycle (design
  review, finding R7); trap_error_ppm gives that figure for comparison with a measurement.
"""
from __future__ import annotations

import math
from pathlib import Path

import numpy as np

EDGES = ("rise", "fall")


# --------------------------------------------------------------------------- input checks

def _wave(t, v) -> tuple[np.ndarray, np.ndarray]:
    """t, v as float arrays, checked: same length, >= 2 samples, finite, time increasing."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1:
        raise ValueError("t and v must be one-dimensional")
    if t.size != v.size:
        raise ValueError(f"t has {t.size} samples, v has {v.size}")
    if t.size < 2:
        raise ValueError(f"need at least two samples, got {t.size}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("t or v holds NaN or inf")
    if np.any(np.diff(t) <= 0):
        i = int(np.argmax(np.diff(t) <= 0))
        raise ValueError(f"time does not increase at sample {i + 1} ({t[i]!r} -> {t[i + 1]!r})")
    return t, v


def _edges(e, name: str, least: int = 1) -> np.ndarray:
    """A list of edge times, checked: finite, strictly increasing, at least `least` of them."""
    e = np.asarray(e, dtype=float)
    if e.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional")
    if e.size < least:
        raise ValueError(f"{name}: need at least {least} edges, got {e.size}")
    if not np.all(np.isfinite(e)):
        raise ValueError(f"{name} holds NaN or inf")
    if np.any(np.diff(e) <= 0):
        raise ValueError(f"{name} is not strictly increasing")
    return e


# --------------------------------------------------------------------------- wrdata reader

def read_wrdata(path, n: int) -> tuple[np.ndarray, list[np.ndarray]]:
    """Read an ngspice `wrdata` file of n vectors; return (t, [v1, .., vn]).

    wrdata writes a time column before each vector (2n columns), or one time column
    (n + 1 columns) under `set wr_singlescale`; a first line of names (`set wr_vecnames`) is
    skipped.  Fails on a missing file, an empty file, a line that isn't all numbers or has the
    wrong column count, NaN or inf, time columns that disagree, or time that doesn't increase.
    """
    path = Path(path)
    if n < 1:
        raise ValueError(f"n must be >= 1, got {n}")
    if not path.is_file():
        raise FileNotFoundError(f"no wrdata file {path}")
    lines = path.read_text().splitlines()
    # a name header: every token of the first line fails to parse as a number
    skip = 0
    if lines:
        toks = lines[0].split()
        if toks and not any(_is_number(x) for x in toks):
            skip = 1
    body = [ln for ln in lines[skip:] if ln.strip()]
    if not body:
        raise ValueError(f"{path}: no data rows")
    try:
        d = np.loadtxt(body, dtype=float, comments=None, ndmin=2)
    except ValueError as e:
        raise ValueError(f"{path}: garbled wrdata: {e}") from None
    cols = d.shape[1]
    if cols == 2 * n:
        t = d[:, 0]
        for k in range(1, n):
            if not np.array_equal(d[:, 2 * k], t):
                raise ValueError(f"{path}: time column {2 * k + 1} differs from column 1")
        vals = [d[:, 2 * k + 1] for k in range(n)]
    elif cols == n + 1:
        t = d[:, 0]
        vals = [d[:, k + 1] for k in range(n)]
    else:
        raise ValueError(f"{path}: {cols} columns for {n} vectors (want {2 * n} or {n + 1})")
    if not np.all(np.isfinite(d)):
        r = int(np.argmax(~np.all(np.isfinite(d), axis=1)))
        raise ValueError(f"{path}: NaN or inf in data row {r + 1}")
    if d.shape[0] < 2:
        raise ValueError(f"{path}: only {d.shape[0]} data row")
    dt = np.diff(t)
    if np.any(dt <= 0):
        r = int(np.argmax(dt <= 0))
        raise ValueError(f"{path}: time does not increase at data row {r + 2}")
    return t, vals


def _is_number(s: str) -> bool:
    try:
        float(s)
    except ValueError:
        return False
    return True


# --------------------------------------------------------------------------- time domain

def crossings(t, v, level: float, edge: str = "rise") -> np.ndarray:
    """Times at which v crosses level on the given edge ('rise' or 'fall'), interpolated."""
    if edge not in EDGES:
        raise ValueError(f"edge must be 'rise' or 'fall', got {edge!r}")
    t, v = _wave(t, v)
    if not math.isfinite(level):
        raise ValueError("level must be finite")
    a, b = v[:-1], v[1:]
    if edge == "rise":
        i = np.nonzero((a < level) & (b >= level))[0]
    else:
        i = np.nonzero((a > level) & (b <= level))[0]
    return t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def _regular(c: np.ndarray) -> None:
    """Raise if a cycle between crossings c is under half or over 1.5 times the median
    (a glitch, a missed edge, or a start-up left in the window)."""
    p = np.diff(c)
    med = float(np.median(p))
    bad = np.nonzero((p < 0.5 * med) | (p > 1.5 * med))[0]
    if bad.size:
        i = int(bad[0])
        raise ValueError(f"irregular cycle {i} from {c[i]:.6e} s: {p[i]:.4e} s against a "
                         f"median of {med:.4e} s (glitch, missed edge or start-up: use skip)")


def periods(t, v, level: float, edge: str = "rise") -> np.ndarray:
    """Successive periods between crossings of one edge."""
    return np.diff(crossings(t, v, level, edge))


def frequency(t, v, level: float, edge: str = "rise", skip: int = 0) -> float:
    """Mean frequency over whole cycles: (crossings - 1) / (last - first crossing).

    skip drops the first `skip` crossings (start-up).  Needs at least two whole cycles, and
    raises if a cycle is under half or over 1.5 times the median one.
    """
    if skip < 0:
        raise ValueError(f"skip must be >= 0, got {skip}")
    c = crossings(t, v, level, edge)[skip:]
    if c.size < 3:
        raise ValueError(f"need at least 2 whole cycles after skipping {skip}, "
                         f"found {max(c.size - 1, 0)}")
    _regular(c)
    return (c.size - 1) / (c[-1] - c[0])


def duty(t, v, level: float, skip: int = 0) -> float:
    """Share of time above level, in %, over whole cycles from the first to the last rise.

    Each cycle (rise to next rise) must hold exactly one fall and be 0.5 to 1.5 times the
    median cycle; a glitch raises.
    """
    if skip < 0:
        raise ValueError(f"skip must be >= 0, got {skip}")
    r = crossings(t, v, level, "rise")[skip:]
    f = crossings(t, v, level, "fall")
    if r.size < 2:
        raise ValueError(f"need at least one whole cycle, found {max(r.size - 1, 0)}")
    _regular(r)
    # first fall after each rise, for the whole cycles r[k] .. r[k+1]
    j = np.searchsorted(f, r[:-1], side="right")
    if np.any(j >= f.size) or np.any(f[np.minimum(j, f.size - 1)] >= r[1:]):
        raise ValueError("a cycle holds no fall")
    n_in = np.searchsorted(f, r[1:], side="left") - j
    if np.any(n_in != 1):
        raise ValueError("a cycle holds more than one fall (glitch)")
    high = np.sum(f[j] - r[:-1])
    return 100.0 * high / (r[-1] - r[0])


def phase_error(t_ref_edges, t_div_edges, period: float | None = None) -> np.ndarray:
    """For each reference edge, the nearest divided-clock edge minus it, in seconds.

    Positive = the divided clock is late.  period defaults to the median reference period.
    Fails unless the edges pair one to one: every reference edge has a divided edge within
    less than half a period, and no divided edge is spare or shared inside that span.
    """
    ref = _edges(t_ref_edges, "t_ref_edges", 1 if period else 2)
    div = _edges(t_div_edges, "t_div_edges", 1)
    p = float(period) if period else float(np.median(np.diff(ref)))
    if not (math.isfinite(p) and p > 0):
        raise ValueError(f"bad period {p!r}")
    k = np.searchsorted(div, ref)
    lo = np.clip(k - 1, 0, div.size - 1)
    hi = np.clip(k, 0, div.size - 1)
    near = np.where(np.abs(div[lo] - ref) <= np.abs(div[hi] - ref), lo, hi)
    err = div[near] - ref
    bad = np.abs(err) >= p / 2
    if np.any(bad):
        i = int(np.argmax(bad))
        raise ValueError(f"reference edge {i} at {ref[i]:.6e} s has no divided edge within "
                         f"half a period ({err[i]:.3e} s)")
    inside = np.count_nonzero((div > ref[0] - p / 2) & (div < ref[-1] + p / 2))
    if len(set(near.tolist())) != ref.size or inside != ref.size:
        raise ValueError(f"{inside} divided edges for {ref.size} reference edges: "
                         "edges missing or spare")
    return err


def count_between(edges_fast, edges_slow) -> np.ndarray:
    """Number of fast edges in each slow interval [s_k, s_k+1) (one per interval)."""
    fast = _edges(edges_fast, "edges_fast", 0)
    slow = _edges(edges_slow, "edges_slow", 2)
    idx = np.searchsorted(fast, slow, side="left")
    return np.diff(idx)


# --------------------------------------------------------------------------- bands

def _bands(bands) -> np.ndarray:
    b = np.asarray(bands, dtype=float)
    if b.ndim != 2 or b.shape[1] != 2:
        raise ValueError("bands must be a list of (f_lo, f_hi) pairs")
    if b.shape[0] < 2:
        raise ValueError(f"need at least two bands, got {b.shape[0]}")
    if not np.all(np.isfinite(b)):
        raise ValueError("a band holds NaN or inf")
    bad = np.nonzero(b[:, 1] <= b[:, 0])[0]
    if bad.size:
        raise ValueError(f"band code {bad[0]}: f_hi {b[bad[0], 1]!r} <= f_lo {b[bad[0], 0]!r}")
    up = np.nonzero((b[1:, 0] >= b[:-1, 0]) | (b[1:, 1] >= b[:-1, 1]))[0]
    if up.size:
        raise ValueError(f"band code {up[0] + 1} is not lower in frequency than code {up[0]} "
                         "(a higher code must be a lower frequency)")
    return b


def overlap_pct(bands) -> tuple[list[float], float]:
    """Overlap of each adjacent pair (b, b+1) as % of band b, and the smallest.

    overlap(b) = (f_hi(b+1) - f_lo(b)) / (f_hi(b) - f_lo(b)); negative is a gap.
    """
    b = _bands(bands)
    ov = 100.0 * (b[1:, 1] - b[:-1, 0]) / (b[:-1, 1] - b[:-1, 0])
    return ov.tolist(), float(ov.min())


def cover(bands, target: float) -> tuple[float, float]:
    """(cover_low, cover_high) of the gapless run of bands that holds target.

    Adjacent bands with negative overlap leave a gap, which ends the run.  Raises if no band
    holds target.
    """
    b = _bands(bands)
    held = np.nonzero((b[:, 0] <= target) & (target <= b[:, 1]))[0]
    if not held.size:
        raise ValueError(f"no band holds {target!r} Hz")
    joined = b[1:, 1] >= b[:-1, 0]          # pair (k, k+1) touches or overlaps
    first = last = int(held[0])
    while first > 0 and joined[first - 1]:
        first -= 1
    while last < b.shape[0] - 1 and joined[last]:
        last += 1
    return float(b[last, 0]), float(b[first, 1])


# --------------------------------------------------------------------------- trap error

def trap_error_ppm(n_steps_per_cycle: float) -> float:
    """Expected frequency error of an ideal LC tank under trap at N steps a cycle, in ppm:
    -pi^2 / (3 N^2) * 1e6 (leading term; N = 50 gives -1316 ppm)."""
    n = float(n_steps_per_cycle)
    if not n > 2:
        raise ValueError(f"need more than 2 steps a cycle, got {n}")
    return -math.pi ** 2 / (3 * n * n) * 1e6


def trap_corrected(f_hz: float, tmax_s: float) -> float:
    """A tank frequency read under trap at a fixed step tmax_s, with trap's slowing
    (trap_error_ppm at N = 1 / (f tmax) steps a cycle) taken out."""
    if not (f_hz > 0 and tmax_s > 0):
        raise ValueError(f"trap_corrected needs a positive frequency and step ({f_hz}, {tmax_s})")
    return f_hz / (1 + trap_error_ppm(1 / (f_hz * tmax_s)) * 1e-6)


def trap_compare(f_measured: float, f_exact: float, n_steps_per_cycle: float,
                 rel_tol: float = 0.1) -> dict:
    """Compare a measured frequency error with trap's expected one.

    Returns error_ppm, expected_ppm and ratio (measured / expected); raises ValueError if the
    ratio is off 1 by more than rel_tol.
    """
    if not (f_exact > 0 and math.isfinite(f_measured)):
        raise ValueError("bad frequencies")
    err = (f_measured / f_exact - 1) * 1e6
    exp = trap_error_ppm(n_steps_per_cycle)
    ratio = err / exp
    if abs(ratio - 1) > rel_tol:
        raise ValueError(f"trap error {err:.1f} ppm at N={n_steps_per_cycle} is not the "
                         f"expected {exp:.1f} ppm (ratio {ratio:.3f})")
    return {"error_ppm": err, "expected_ppm": exp, "ratio": ratio}


def step_error_ppm(f1: float, n1: float, f2: float, n2: float) -> tuple[float, float, float]:
    """From one tank frequency measured at two step counts a cycle (n1 < n2), extrapolate
    the step-free frequency assuming an error proportional to 1/N^2; return it and each run's
    error in ppm.  For a deck that shows its step error instead of running at T/200."""
    if not (0 < n1 < n2):
        raise ValueError("need 0 < n1 < n2")
    f0 = (f2 * n2 * n2 - f1 * n1 * n1) / (n2 * n2 - n1 * n1)
    return f0, (f1 / f0 - 1) * 1e6, (f2 / f0 - 1) * 1e6
