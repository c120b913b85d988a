"""The logic bench's loop, without the simulator: the model's plant stepped one reference cycle
at a time, the div32 edges it makes, and the model's logic mirror to compare with the RTL.

Used by tests/cocotb/logic_cases.py (the cocotb cases) and tests/cocotb/test_closed_loop.py
(pytest).  Nothing here imports cocotb.

Plant (model/plant.py; the same cycle as model/loop.py's `simulate`):  at reference edge n
(time t_n) the codes the logic registered at that edge (band, icode from the bank lines, phi,
plo) are given; the detector decides d_n from the divided edge's lateness
e_n = plant.lateness(psi_n, f, n_div) with its threshold det_offset_s and seeded noise; the P
bank takes d_n ? phi : plo pbank_lag_s after the edge, the band and I lines act from the edge,
both seen at the divided clock div_delay_s later; the divided phase psi (in divided cycles)
advances exactly through the cycle's three frequency segments (plant.advance).  div32 is high
while frac(psi) < 1/2: its rising edges are the times psi crosses a whole number, its falling
edges the half numbers, each solved exactly inside its segment and rounded to the 1 fs grid of
the simulation.  An edge that rounds onto a reference edge (rising or falling) is moved 1 fs
later, so the order of the two is never left to the simulator.  `early` = d_n is driven from the falling
reference edge of cycle n (the retiming), so the logic samples d_n at edge n + 1.

div32 count seen by the logic at edge n: the RTL's band search counts div32's rising edges in
a free-running counter, passes its Gray code through two reference flops, so at edge n it
acts on the count of rising edges before t_{n-2}.  The bench counts the edges it drives and
gives the mirror that count (mod 2^13, the counter's width in model/logic.py); only the
difference over a window matters, so the offset from the counter's reset does not.

Reference steps and gaps (Plant.ref_step, step(..., gap_fs=...)): a step changes the period
from a given edge on; a gap moves every later edge by gap_fs, so one cycle lasts a period plus
the gap and the DCO runs through it on the codes of its last edge (the P bank on the last
decision's code); the divided phase advances exactly over it like any cycle, and its div32
edges are solved as any.  A gap's div32 edges are many (100 000 rising edges a millisecond):
split_for_clock cuts the long, evenly spaced middle of such a run out for a simulator clock,
whose integer period keeps every edge within CLOCK_TOL_FS of the plant's (checked), so the
driven edge count equals the plant's; the plant's phase is never taken from the driven edges.

Temperature drift (load_temp_drift, the temp_ramp cases): the DCO's frequency change at fixed
codes at -40, 25 and 125 C relative to the corner's own temperature (tests/cases/temp_drift.json,
the only place these figures live), interpolated quadratically through the three points, and
a ramp of the temperature along the file's path at its rate.  The case gives the plant
f_offset(n) = df(T(n)): the whole DCO moves, every band by the calibrated band's figure.
"""
from __future__ import annotations

import heapq
import json
import math
from pathlib import Path

import sys

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model import logic as L  # noqa: E402
from model import plant as P  # noqa: E402
from model.loop import reach_hz  # noqa: E402
from model.params import load as load_params  # noqa: E402

FS = 1e-15

# The corner parameters of the cases: tests/cases/model_params_<corner>.json (their "source"
# says which run made them; for now typed in, model/typed.py).
def case_params(corner: str):
    path = ROOT / "tests" / "cases" / f"model_params_{corner}.json"
    return load_params(path)


def case_source(corner: str) -> str:
    path = ROOT / "tests" / "cases" / f"model_params_{corner}.json"
    return json.loads(path.read_text())["source"]


def reach_offset(p, side: str, rel: float) -> float:
    """ref_offset that puts 32 f_ref rel beyond the DCO's reach on one side (rel < 0: inside).

    The reach from the band table: band 0 at icode 0 (f_imin) on the high side, band 63 at
    icode 4095 (f_imax) on the low side, P at B."""
    return _beyond(p, float(p.f_imax_hz[63]), float(p.f_imin_hz[0]), side, rel)


def _beyond(p, lo: float, hi: float, side: str, rel: float) -> float:
    """ref_offset that puts 32 f_ref rel beyond hi (side "high") or below lo (side "low")."""
    if side == "high":
        f = hi * (1 + rel)
    elif side == "low":
        f = lo * (1 - rel)
    else:
        raise ValueError(f"side {side!r}")
    return f / p.f_target_hz - 1.0


def logic_reach_offset(p, side: str, rel: float) -> float:
    """ref_offset that puts 32 f_ref rel beyond the logic's reach on one side (rel < 0: inside).

    The reach as the logic defines it (model.loop.reach_hz, docs/logic.md): the recount's
    tolerance and RECENTRE's limits at bands 0 and 63, inside the band table's range."""
    lo, hi = reach_hz(p)
    return _beyond(p, lo, hi, side, rel)


# The DCO's drift at fixed codes over temperature (the temp_ramp cases): tests/cases/temp_drift.json
TEMP_DRIFT = ROOT / "tests" / "cases" / "temp_drift.json"
DRIFT_TEMPS_C = (-40.0, 25.0, 125.0)      # the points of each corner's drift, the range's ends
                                          # and the typical temperature


def quad_through(xs, ys, x: float) -> float:
    """The quadratic through the three points (xs[i], ys[i]) at x (Lagrange's form)."""
    (x0, x1, x2), (y0, y1, y2) = xs, ys
    if len({x0, x1, x2}) != 3:
        raise ValueError(f"quad_through: the three abscissae {xs} are not distinct")
    return (y0 * (x - x1) * (x - x2) / ((x0 - x1) * (x0 - x2))
            + y1 * (x - x0) * (x - x2) / ((x1 - x0) * (x1 - x2))
            + y2 * (x - x0) * (x - x1) / ((x2 - x0) * (x2 - x1)))


def _finite(v, what: str) -> float:
    if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
        raise ValueError(f"temp drift: {what} = {v!r} is not a finite number")
    return float(v)


class TempDrift:
    """One corner's drift profile: the DCO's frequency change at fixed codes, relative to the
    corner's own temperature, through its three points quadratically, and the temperature
    ramp after calibration (piecewise linear along ramp_c at rate_c_per_ms)."""

    def __init__(self, corner, temp_c, band, df_mhz, ramp_c, rate_c_per_ms, source, estimated,
                 params_path=None):
        self.corner, self.temp_c, self.band = corner, temp_c, band
        self.params_path = params_path             # the corner's model parameters (a file)
        self.df_mhz = dict(df_mhz)                 # {temperature C: MHz}
        self.ramp_c, self.rate_c_per_ms = list(ramp_c), rate_c_per_ms
        self.source, self.estimated = source, dict(estimated)
        self._xs = DRIFT_TEMPS_C
        self._ys = tuple(self.df_mhz[t] * 1e6 for t in DRIFT_TEMPS_C)
        # each segment's start time (s) and temperature, then the end
        self._t = [0.0]
        for a, b in zip(self.ramp_c, self.ramp_c[1:]):
            self._t.append(self._t[-1] + abs(b - a) / (rate_c_per_ms * 1e3))

    @property
    def duration_s(self) -> float:
        return self._t[-1]

    def df_hz(self, temp_c: float) -> float:
        """The DCO's frequency change at fixed codes at temp_c (Hz), 0 at the corner's own."""
        return quad_through(self._xs, self._ys, temp_c)

    def temp_at(self, t_s: float) -> float:
        """The ramp's temperature t_s after its start (held at its ends outside it)."""
        if t_s <= 0.0:
            return self.ramp_c[0]
        for i in range(len(self.ramp_c) - 1):
            if t_s <= self._t[i + 1]:
                a, b = self.ramp_c[i], self.ramp_c[i + 1]
                return a + (b - a) * (t_s - self._t[i]) / (self._t[i + 1] - self._t[i])
        return self.ramp_c[-1]


def load_temp_drift(corner: str, path=TEMP_DRIFT) -> TempDrift:
    """The corner's drift profile from the typed-in file; ValueError on a missing corner or
    anything garbled (never a default standing in for a figure)."""
    try:
        d = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as e:
        raise ValueError(f"temp drift: cannot read {path}: {e}") from e
    if not isinstance(d, dict) or not isinstance(d.get("corners"), dict):
        raise ValueError(f"temp drift: {path} has no 'corners'")
    rate = _finite(d.get("rate_c_per_ms"), "rate_c_per_ms")
    if not rate > 0:
        raise ValueError(f"temp drift: rate_c_per_ms = {rate} is not positive")
    c = d["corners"].get(corner)
    if not isinstance(c, dict):
        raise ValueError(f"temp drift: no corner {corner!r} in {path}")
    src = c.get("source")
    if not isinstance(src, str) or not src.strip():
        raise ValueError(f"temp drift: {corner}: 'source' is missing or empty")
    temp = _finite(c.get("temp_c"), f"{corner} temp_c")
    if temp not in DRIFT_TEMPS_C:
        raise ValueError(f"temp drift: {corner}: temp_c {temp} is not one of {DRIFT_TEMPS_C}")
    band = c.get("band")
    if isinstance(band, bool) or not isinstance(band, int) or not 0 <= band <= 63:
        raise ValueError(f"temp drift: {corner}: band {band!r} is not 0..63")
    pts = c.get("df_mhz")
    if not isinstance(pts, dict):
        raise ValueError(f"temp drift: {corner}: 'df_mhz' is missing")
    df = {}
    for key, v in pts.items():
        try:
            t = float(key)
        except ValueError:
            raise ValueError(f"temp drift: {corner}: df_mhz key {key!r} is not a temperature")
        df[t] = _finite(v, f"{corner} df_mhz[{key}]")
    if sorted(df) != sorted(DRIFT_TEMPS_C):
        raise ValueError(f"temp drift: {corner}: df_mhz at {sorted(df)}, not at {DRIFT_TEMPS_C}")
    if df[temp] != 0.0:
        raise ValueError(f"temp drift: {corner}: df_mhz at its own temperature {temp} is "
                         f"{df[temp]}, not 0 (the figures are relative to it)")
    est = c.get("estimated", {})
    if not isinstance(est, dict) or any(float(k) not in DRIFT_TEMPS_C or float(k) == temp
                                        or not isinstance(v, str) or not v
                                        for k, v in est.items()):
        raise ValueError(f"temp drift: {corner}: 'estimated' must name measured-elsewhere "
                         f"points other than the corner's own, each with how it was made")
    ramp = c.get("ramp_c")
    if not isinstance(ramp, list) or len(ramp) < 2:
        raise ValueError(f"temp drift: {corner}: ramp_c must list at least two temperatures")
    ramp = [_finite(v, f"{corner} ramp_c") for v in ramp]
    lo, hi = min(DRIFT_TEMPS_C), max(DRIFT_TEMPS_C)
    if ramp[0] != temp or min(ramp) != lo or max(ramp) != hi:
        raise ValueError(f"temp drift: {corner}: ramp_c {ramp} must start at {temp} and reach "
                         f"both {lo} and {hi}, and go no further")
    if any(a == b for a, b in zip(ramp, ramp[1:])):
        raise ValueError(f"temp drift: {corner}: ramp_c {ramp} repeats a temperature")
    pp = c.get("params")
    if not isinstance(pp, str) or not pp.strip():
        raise ValueError(f"temp drift: {corner}: 'params' (the model parameters' file) is missing")
    params_path = (ROOT / pp).resolve()
    if not params_path.is_file():
        raise ValueError(f"temp drift: {corner}: no parameters file {pp}")
    return TempDrift(corner, temp, band, df, ramp, rate, src.strip(),
                     {float(k): v for k, v in est.items()}, params_path)


def therm_count(it: int) -> int:
    """Ones of a thermometer code it[62:0] (it[j] = 1 for j < n); -1 when not a thermometer."""
    n = it.bit_length()
    return n if it == (1 << n) - 1 else -1


class Plant:
    """The DCO, divider and detector of one corner, stepped at each reference edge.

    ref_offset: the reference's relative frequency offset (Tr = tref / (1 + ref_offset));
    f_offset(n) -> Hz moves the whole DCO in cycle n (a drift or a step); phase0_s: the
    divided clock's lateness at the first edge.  Edge n is at t0_fs + round(n Tr) + shift (fs)
    and, after ref_step(n_s, rel), at t0_fs + round(n_s Tr + (n - n_s) Tr2) + shift for n > n_s
    (Tr2 = Tr / (1 + rel)); `shift` changes only through step(..., target_e=...) (a reference
    phase step) and step(..., gap_fs=...) (a gap).  Cycle n's falling reference edge is half
    its period after its rising edge (fall_fs), a gap's included: the reference stops low.
    """

    def __init__(self, p, *, seed=1, sigma_s=None, ref_offset=0.0, f_offset=None,
                 phase0_s=0.0, t0_fs=0, band0=32, icode0=L.I_MID):
        self.p = p
        self.dco = P.DCO(p)
        self.det = P.Detector(p, np.random.default_rng(seed), sigma_s)
        self.nd, self.B = p.n_div, p.p_base
        self.D, self.lag = p.div_delay_s, p.pbank_lag_s
        self.tr_fs = p.tref_s / (1.0 + ref_offset) / FS
        self.t0, self.shift = int(t0_fs), 0
        self.n_s, self.tr2_fs = None, None          # a reference step (ref_step)
        self.f_offset = f_offset
        self.n = 0
        self.pc = self.B
        self.f_cur = self.freq(band0, icode0, self.B, 0)
        self.psi = -phase0_s * self.f_cur / self.nd
        self.d = 0
        self.e = 0.0

    def freq(self, band, icode, pcode, n):
        f = float(self.dco.f(band, icode, pcode))
        return f + (self.f_offset(n) if self.f_offset else 0.0)

    def ref_step(self, n_s: int, rel: float):
        """From edge n_s on the period is Tr / (1 + rel): edge n_s + 1 comes Tr2 after edge
        n_s (as model/lock_cases.py steps the reference).  Only edges not yet reached move."""
        if not rel > -1.0 or not math.isfinite(rel):
            raise ValueError(f"reference step {rel}")
        if self.n_s is not None or n_s < self.n:
            raise ValueError(f"reference step at edge {n_s}: one step, at or after edge {self.n}")
        self.n_s, self.tr2_fs = int(n_s), self.tr_fs / (1.0 + rel)

    def period_fs(self, n: int) -> float:
        """The reference period of cycle n (edge n to n + 1) without a gap, fs."""
        return self.tr_fs if self.n_s is None or n < self.n_s else self.tr2_fs

    def edge_fs(self, n: int) -> int:
        if self.n_s is None or n <= self.n_s:
            return self.t0 + int(round(n * self.tr_fs)) + self.shift
        t = self.n_s * self.tr_fs + (n - self.n_s) * self.tr2_fs
        return self.t0 + int(round(t)) + self.shift

    def fall_fs(self, n: int) -> int:
        """Cycle n's falling reference edge (before any later shift of the edges)."""
        return self.edge_fs(n) + int(round(self.period_fs(n) / 2))

    def level(self) -> int:
        """div32 now (at the present edge): 1 while frac(psi) < 1/2."""
        return 1 if math.floor(2.0 * self.psi) % 2 == 0 else 0

    def step(self, band, icode, phi, plo, target_e=None, gap_fs=0):
        """Cycle n from its edge: returns (d_n, [(t_fs, level), ...] div32 toggles in the cycle).

        target_e: move this and all later reference edges from edge n + 1 on so that the
        divided edge's lateness at edge n + 1 is target_e (s): a reference phase step.
        gap_fs: no reference edge for gap_fs after this cycle's period (edge n + 1 and all
        later ones move by gap_fs): the cycle runs on its codes through the gap.
        The cycle's falling reference edge is left in self.t_fall.
        """
        n = self.n
        tn = self.edge_fs(n)
        t_fall = self.fall_fs(n)
        if gap_fs:
            if gap_fs < 0 or gap_fs != int(gap_fs):
                raise ValueError(f"gap of {gap_fs} fs")
            self.shift += int(gap_fs)
        self.e = P.lateness(self.psi, self.f_cur, self.nd)
        d = self.det.decide(self.e)
        pn = phi if d else plo
        f_mid = self.freq(band, icode, self.pc, n)
        f_new = self.freq(band, icode, pn, n)
        t_next = self.edge_fs(n + 1)
        if target_e is not None:
            T = (t_next - tn) * FS
            psi_nom = P.advance(self.psi, 0.0, T, self.D, self.lag, self.f_cur, f_mid, f_new, self.nd)
            e_nom = P.lateness(psi_nom, f_new, self.nd)
            self.shift += int(round((e_nom - target_e) / FS))
            t_next = self.edge_fs(n + 1)
        T = (t_next - tn) * FS
        self.t_fall = t_fall
        a, b = min(self.D, T), min(self.D + self.lag, T)
        toggles = []
        psi0, t_seg = self.psi, 0.0
        for f, t_end in ((self.f_cur, a), (f_mid, b), (f_new, T)):
            if t_end <= t_seg:
                continue
            psi1 = psi0 + f * (t_end - t_seg) / self.nd
            j = math.floor(2.0 * psi0) + 1          # first half-number above psi0
            while j <= 2.0 * psi1:
                t = t_seg + (j / 2.0 - psi0) * self.nd / f
                tf = tn + int(round(t / FS))
                if tf in (tn, t_next, t_fall):
                    tf += 1
                toggles.append((tf, 1 if j % 2 == 0 else 0))
                j += 1
            psi0, t_seg = psi1, t_end
        self.psi = P.advance(self.psi, 0.0, T, self.D, self.lag, self.f_cur, f_mid, f_new, self.nd)
        self.f_cur, self.pc, self.d = f_new, pn, d
        self.n = n + 1
        return d, toggles


CLOCK_KEEP = 64            # toggles driven one by one at each end of a run split for a clock
CLOCK_MIN = 256            # toggles a run needs beyond the two ends to be worth a clock
CLOCK_TOL_FS = 100_000     # a clock edge may lie at most 100 ps from the plant's edge


def split_for_clock(toggles, keep=CLOCK_KEEP, min_run=CLOCK_MIN, tol_fs=CLOCK_TOL_FS):
    """Cut a long run of evenly spaced div32 toggles into (head, clock, tail).

    toggles: [(t_fs, level), ...] in time order.  head and tail (at least `keep` toggles each)
    are driven one by one; clock is None (drive everything one by one) or a dict: a clock
    started high at t_start with period_fs and high_fs, stopped at t_stop, gives n_rise
    rising and n_rise falling edges, each within tol_fs of the toggle it replaces (checked
    here), in place of the toggles between head and tail.  The tail starts with a rising
    toggle after t_stop.  Raises ValueError on toggles out of time order or not alternating.
    """
    n = len(toggles)
    if n == 0:
        return [], None, []
    t = np.fromiter((x[0] for x in toggles), dtype=np.int64, count=n)
    lv = np.fromiter((x[1] for x in toggles), dtype=np.int64, count=n)
    if np.any(np.diff(t) <= 0) or np.any(lv[1:] == lv[:-1]) or not np.all((lv == 0) | (lv == 1)):
        raise ValueError("div32 toggles out of time order, or not alternating")
    if n < 2 * keep + min_run + 2:
        return list(toggles), None, []
    i0 = keep + (0 if lv[keep] == 1 else 1)             # the clock starts on a rising toggle
    i1 = n - keep - (0 if lv[n - keep] == 1 else 1)     # the tail starts on a rising toggle
    m = (i1 - i0) // 2                                  # rising / falling pairs
    i1 = i0 + 2 * m
    rise, fall = t[i0:i1:2], t[i0 + 1:i1:2]
    if m < 2:
        return list(toggles), None, []
    period = int(round((rise[-1] - rise[0]) / (m - 1)))
    high = int(round(float(np.mean(fall - rise))))
    k = np.arange(m, dtype=np.int64)
    err = max(int(np.max(np.abs(rise - (rise[0] + k * period)))),
              int(np.max(np.abs(fall - (rise[0] + k * period + high)))))
    if not (0 < high < period) or err > tol_fs or err > period // 8:
        return list(toggles), None, []
    t_last = int(rise[0] + (m - 1) * period + high)
    t_stop = t_last + (period - high) // 2
    if not (t_stop < t[i1] and t_stop < rise[0] + m * period):
        return list(toggles), None, []
    clock = {"t_start": int(rise[0]), "period_fs": period, "high_fs": high, "n_rise": int(m),
             "t_stop": int(t_stop), "max_err_fs": err}
    return list(toggles[:i0]), clock, list(toggles[i1:])


# Compared every cycle: (name, how the mirror gives it)
COMPARED = ("state", "band", "icode", "phi", "plo", "k", "lock", "cal_done", "cal_fail")


def mirror_outputs(lg: L.Logic) -> dict:
    return {"state": lg.state, "band": lg.band, "icode": lg.icode, "phi": lg.phi, "plo": lg.plo,
            "k": lg.k, "lock": lg.lock, "cal_done": lg.cal_done, "cal_fail": lg.cal_fail}


def differences(rtl: dict, model: dict) -> list:
    return [(k, rtl[k], model[k]) for k in COMPARED if rtl[k] != model[k]]


class EdgeQueue:
    """div32 toggles waiting to be driven, in time order."""

    def __init__(self):
        self.h = []

    def push(self, toggles):
        for t in toggles:
            heapq.heappush(self.h, t)

    def pop_before(self, t_fs):
        out = []
        while self.h and self.h[0][0] < t_fs:
            out.append(heapq.heappop(self.h))
        return out


def run_model_only(p, lg, n_cycles, seed=1, sigma_s=None, ref_offset=0.0, f_offset=None,
                   phase0_s=0.0, stop=None):
    """The same loop with the mirror standing in for the RTL (no simulator): for the pytest
    checks and for sizing the cases.  Returns the per-cycle records as lists."""
    pl = Plant(p, seed=seed, sigma_s=sigma_s, ref_offset=ref_offset, f_offset=f_offset,
               phase0_s=phase0_s, band0=lg.band, icode0=lg.icode)
    q = EdgeQueue()
    rising = 0
    cnt_hist = []
    d_prev = 0
    rec = {k: [] for k in ("d", "e", "band", "icode", "state", "lock", "k")}
    for n in range(n_cycles):
        tn = pl.edge_fs(n)
        rising += sum(1 for _, lv in q.pop_before(tn) if lv == 1)
        cnt_hist.append(rising)
        cnt = cnt_hist[n - 2] if n >= 2 else cnt_hist[0]
        lg.clock(d_prev, cnt % L.COUNT_MOD)
        d, tog = pl.step(lg.band, lg.icode, lg.phi, lg.plo)
        q.push(tog)
        for k, v in (("d", d), ("e", pl.e), ("band", lg.band), ("icode", lg.icode),
                     ("state", lg.state), ("lock", lg.lock), ("k", lg.k)):
            rec[k].append(v)
        d_prev = d
        if stop is not None and stop(lg, n):
            break
    return rec
