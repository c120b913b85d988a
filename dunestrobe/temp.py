"""The DCO at fixed codes across the specification's temperatures.

The blocks bench runs the centre check band (benches/dco_band.sp: f at I min and I max, P at
its base) again at the other temperatures of -40, 25 and 125 C, with the corner's own model
header (process, supply, res and cap corner) and only its `.temp` line changed.  From the
band's ends at the three temperatures this module gives the code that holds 3.2 GHz at each,
the drift at fixed codes, and two margins against the integral path's reach:

- temp_reach_min_mhz: with the band that holds 3.2 GHz at the corner's own temperature, how
  far 3.2 GHz lies inside that band's integral reach (icode 0 .. 4095) at each other
  temperature, the least of them (negative: no integral code of the band holds 3.2 GHz there);
- temp_hold_margin_mhz: lock through any move between the sampled temperatures after a
  calibration at any of them that ends anywhere in RECENTRE's accepted window (hold_margin).

The tank's capacitance is linear in the integral code, so within a band u = 1/f^2 is linear
in it (dunestrobe.dco).  Pure functions; the bench (dunestrobe.bench_blocks) runs the decks.
"""
from __future__ import annotations

import os
import re
from pathlib import Path

import numpy as np

from . import spice
from .dco import F_TARGET, I_MAX_CODE

TEMPS_C = (-40.0, 25.0, 125.0)   # the specification's range (-40 to 125 C) and the typical
                                 # corner's 25 C: the three corners' own temperatures

_TEMP_LINE = re.compile(r"^[ \t]*\.temp\b.*$", re.I | re.M)
_OPTION_TEMP = re.compile(r"^[ \t]*\.options?\b.*\btemp\s*=", re.I | re.M)


def _temp_lines(text: str) -> list:
    if _OPTION_TEMP.search(text):
        raise ValueError("the model header sets a temperature in an .option line: "
                         "its `.temp` line alone can't be replaced")
    lines = _TEMP_LINE.findall(text)
    if len(lines) != 1:
        raise ValueError(f"the model header has {len(lines)} `.temp` lines, not one")
    return lines


def header_temp(text: str) -> float:
    """The temperature (C) of a model header's one `.temp` line; ValueError for none, two or
    more, an .option that sets a temperature, or a value that is not a finite number."""
    line = _temp_lines(text)[0]
    parts = line.split()
    try:
        t = float(parts[1]) if len(parts) == 2 else float("nan")
    except ValueError:
        t = float("nan")
    if not np.isfinite(t):
        raise ValueError(f"the model header's `{line.strip()}` is not one temperature")
    return t


def header_at(text: str, temp_c: float) -> str:
    """The model header with its one `.temp` line replaced by `.temp temp_c`; everything else
    (models, process, res and cap corner, seed, supply) as it was.  A header with no `.temp`
    line, or more than one, raises ValueError: it is never run at its own temperature
    instead."""
    header_temp(text)
    t = float(temp_c)
    if not (np.isfinite(t) and -60 <= t <= 200):
        raise ValueError(f"temperature {temp_c!r} C")
    return _TEMP_LINE.sub(f".temp {t:g}", text, count=1)


def base_header(corner: str) -> str:
    """The corner's model header as the bench's other decks get it: signoff's $SIGNOFF_HEADER
    when set, else the one that dunestrobe.spice writes for a by-hand run."""
    path = os.environ.get("SIGNOFF_HEADER")
    return Path(path).read_text() if path else spice.header_text(corner)


def sim_at(b, deck: str, name: str, params: dict, temp_c: float, base: str) -> tuple:
    """Run benches/DECK through the bench b (runner.Bench.sim) with the header base at temp_c
    (header_at, written into the run's folder as header.spice) and the bench's leaf netlist;
    return (figures, folder).  Raises ValueError for a header whose `.temp` can't be replaced
    (before anything runs), spice.SimError for a run that fails."""
    text = header_at(base, temp_c)
    folder = b.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(text)
    return b.sim(deck, name, header=header, **params)


def tag(temp_c: float) -> str:
    """A temperature as it stands in a figure's or folder's name: -40 -> m40, 125 -> 125."""
    t = float(temp_c)
    return f"m{-t:g}" if t < 0 else f"{t:g}"


# ---- a band's ends ------------------------------------------------------------------------
def _ends(ends) -> tuple[float, float]:
    """(f at I min, f at I max) in Hz, checked: finite, positive, f(I max) below f(I min)."""
    try:
        f0, f1 = (float(v) for v in ends)
    except (TypeError, ValueError):
        raise ValueError(f"band ends {ends!r} are not two numbers")
    if not (np.isfinite(f0) and np.isfinite(f1) and f0 > 0 and f1 > 0):
        raise ValueError(f"band ends {f0}, {f1} Hz: not finite and positive")
    if not f1 < f0:
        raise ValueError(f"band ends: f(I max) {f1} Hz not below f(I min) {f0} Hz")
    return f0, f1


def code_for(ends, f_hz: float = F_TARGET) -> float:
    """The integral code that puts the band at f_hz: 4095 (u(f) - u_min)/(u_max - u_min) with
    u = 1/f^2, not clipped (below 0 or above 4095: no integral code of the band holds f)."""
    f0, f1 = _ends(ends)
    u0, u1, u = f0 ** -2, f1 ** -2, float(f_hz) ** -2
    return I_MAX_CODE * (u - u0) / (u1 - u0)


def f_at(ends, icode: float) -> float:
    """The band's f (Hz) at an integral code, the line in u extended beyond 0 .. 4095."""
    f0, f1 = _ends(ends)
    u0, u1 = f0 ** -2, f1 ** -2
    u = u0 + (u1 - u0) * float(icode) / I_MAX_CODE
    if not u > 0:
        raise ValueError(f"code {icode} lies beyond the band's line")
    return u ** -0.5


def lsb_hz(ends, f_hz: float = F_TARGET) -> float:
    """The band's integral LSB (Hz) at f_hz: df = f/2 du/u with du = (u_max - u_min)/4095."""
    f0, f1 = _ends(ends)
    du = (f1 ** -2 - f0 ** -2) / I_MAX_CODE
    return float(f_hz) / 2 * du * float(f_hz) ** 2


# ---- the margins --------------------------------------------------------------------------
def hold_margin(codes: dict, lsbs: dict, i_low: int, i_high: int) -> dict:
    """Lock through any move between the sampled temperatures after a calibration at any of
    them.

    codes: {T: i_T}, the integral code that holds 3.2 GHz at T; lsbs: {T: I LSB in Hz at 3.2
    GHz at T}.  A calibration at Ta ends with its icode anywhere in RECENTRE's accepted window
    [i_low, i_high); a move to Tb needs the code to change by d_ab = i_Tb - i_Ta, so the codes
    to spare are min(4095 - (i_high - 1) - d_ab, i_low + d_ab) (the calibration at the window's
    top moving up, at its bottom moving down).  margin_codes is their least over ordered pairs
    (a, b), a != b; the worst pair is the first in order of (Ta, Tb) that gives it.  In MHz it
    is turned with the I LSB at the worse temperature of that pair (either pair that gives the
    least codes, (a, b) or (b, a)): the one of its two temperatures that gives the lower figure
    (the larger LSB when no code is to spare, the smaller when some are).

    It takes the drift in the calibrated band as the drift in the band a calibration at Ta
    would choose (the bench runs one band, the one that holds 3.2 GHz at the corner's own
    temperature), and samples three temperatures only (a move between two of them; the drift
    between samples is taken as no larger).
    """
    if not (isinstance(i_low, (int, np.integer)) and isinstance(i_high, (int, np.integer))
            and 0 <= i_low < i_high <= I_MAX_CODE + 1):
        raise ValueError(f"RECENTRE's window [{i_low}, {i_high}) is not one inside 0 .. 4095")
    if set(codes) != set(lsbs) or len(codes) < 2:
        raise ValueError(f"codes at {sorted(codes)} and LSBs at {sorted(lsbs)}: need the same "
                         "two or more temperatures")
    for t in codes:
        if not (np.isfinite(codes[t]) and np.isfinite(lsbs[t]) and lsbs[t] > 0):
            raise ValueError(f"at {t} C: code {codes[t]}, LSB {lsbs[t]} Hz")
    pairs = {}
    for a in sorted(codes):
        for b in sorted(codes):
            if a != b:
                d = codes[b] - codes[a]
                pairs[(a, b)] = min(I_MAX_CODE - (i_high - 1) - d, i_low + d)
    m = min(pairs.values())
    worst = [p for p, v in pairs.items() if v == m]
    temps = sorted({t for p in worst for t in p})
    mhz = {t: m * lsbs[t] / 1e6 for t in temps}
    at = min(temps, key=lambda t: mhz[t])
    return {"margin_codes": float(m), "margin_mhz": float(mhz[at]), "from_c": worst[0][0],
            "to_c": worst[0][1], "lsb_at_c": at, "lsb_khz": lsbs[at] / 1e3,
            "d_codes": float(codes[worst[0][1]] - codes[worst[0][0]])}


def temp_figures(ends_by_temp: dict, own_c: float, i_low: int, i_high: int,
                 temps=TEMPS_C) -> dict:
    """The figures of one band at the sampled temperatures.

    ends_by_temp: {T: (f at I min, f at I max) in Hz} at every temperature of temps (the
    corner's own own_c among them).  Returns, by name (figures as the bench prints them):
    temp_<T>c_f_imin_ghz, _f_imax_ghz, _i_span_mhz and _icode (i_T, the code that holds 3.2
    GHz, not clipped) at every T; at each other T, _f_own_code_ghz (f at the own temperature's
    3.2 GHz code i_own), _drift_mhz (its move from 3.2 GHz) and _reach_mhz (min(f_T(0) - 3.2
    GHz, 3.2 GHz - f_T(4095))); temp_reach_min_mhz and temp_reach_min_at_c (the least reach
    and where); temp_hold_* from hold_margin with the window [i_low, i_high).  A temperature
    missing, one more, or an end garbled raises ValueError.
    """
    want = {float(t) for t in temps}
    got = {float(t) for t in ends_by_temp}
    if got != want:
        raise ValueError(f"band ends at {sorted(got)} C, not at {sorted(want)} C")
    own = float(own_c)
    if own not in want:
        raise ValueError(f"the corner's own {own_c} C is not one of {sorted(want)} C")
    ends = {float(t): _ends(e) for t, e in ends_by_temp.items()}
    out = {}
    codes, lsbs = {}, {}
    for t in sorted(ends):
        f0, f1 = ends[t]
        n = f"temp_{tag(t)}c"
        out[f"{n}_f_imin_ghz"] = f0 / 1e9
        out[f"{n}_f_imax_ghz"] = f1 / 1e9
        out[f"{n}_i_span_mhz"] = (f0 - f1) / 1e6
        codes[t] = code_for(ends[t])
        lsbs[t] = lsb_hz(ends[t])
        out[f"{n}_icode"] = codes[t]
    i_own = codes[own]
    reach = {}
    for t in sorted(ends):
        if t == own:
            continue
        n = f"temp_{tag(t)}c"
        f = f_at(ends[t], i_own)
        out[f"{n}_f_own_code_ghz"] = f / 1e9
        out[f"{n}_drift_mhz"] = (f - F_TARGET) / 1e6
        f0, f1 = ends[t]
        reach[t] = min(f0 - F_TARGET, F_TARGET - f1) / 1e6
        out[f"{n}_reach_mhz"] = reach[t]
    at = min(reach, key=lambda t: (reach[t], t))
    out["temp_reach_min_mhz"] = reach[at]
    out["temp_reach_min_at_c"] = at
    h = hold_margin(codes, lsbs, i_low, i_high)
    out["temp_hold_margin_codes"] = h["margin_codes"]
    out["temp_hold_margin_mhz"] = h["margin_mhz"]
    out["temp_hold_from_c"] = h["from_c"]
    out["temp_hold_to_c"] = h["to_c"]
    out["temp_hold_d_codes"] = h["d_codes"]
    out["temp_hold_lsb_at_c"] = h["lsb_at_c"]
    out["temp_hold_lsb_khz"] = h["lsb_khz"]
    out["temp_hold_i_low"] = float(i_low)
    out["temp_hold_i_high"] = float(i_high)
    return out
