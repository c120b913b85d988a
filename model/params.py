"""The model's corner parameters (interfaces: "The model's corner parameters").

`load(path_or_dict)` checks the dict and returns a CornerParams; anything missing, non-finite
or out of order raises ValueError (never a default standing in for a figure).
"""
from __future__ import annotations

import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

N_BANDS = 64
KINDS = ("ac-corrected", "transient", "typed-in")
_SCALARS = ("tref_s", "n_div", "f_target_hz", "p_base",
            "det_offset_s", "det_sigma_s", "pbank_lag_s", "div_delay_s")


@dataclass(frozen=True)
class CornerParams:
    corner: str
    source: str
    tref_s: float
    n_div: int
    f_target_hz: float
    p_base: int
    f_imin_hz: np.ndarray      # [64], DCO frequency at icode 0, P = p_base
    f_imax_hz: np.ndarray      # [64], at icode 4095
    p_unit_hz: np.ndarray      # [64], drop of f per P unit at the band's centre
    kinds: tuple
    det_offset_s: float
    det_sigma_s: float
    pbank_lag_s: float
    div_delay_s: float

    def replace(self, **kw) -> "CornerParams":
        d = dict(self.__dict__)
        d.update(kw)
        return CornerParams(**d)


def _num(d, key, kind=float):
    if key not in d:
        raise ValueError(f"params: '{key}' is missing")
    v = d[key]
    if isinstance(v, bool) or not isinstance(v, (int, float)):
        raise ValueError(f"params: '{key}' = {v!r} is not a number")
    if not math.isfinite(v):
        raise ValueError(f"params: '{key}' = {v!r} is not finite")
    if kind is int:
        if float(v) != int(v):
            raise ValueError(f"params: '{key}' = {v!r} is not an integer")
        return int(v)
    return float(v)


def load(src) -> CornerParams:
    """CornerParams from a dict or a JSON file's path; ValueError on anything garbled."""
    if isinstance(src, CornerParams):
        return src
    if isinstance(src, (str, Path)):
        try:
            src = json.loads(Path(src).read_text())
        except (OSError, json.JSONDecodeError) as e:
            raise ValueError(f"params: cannot read {src}: {e}") from e
    if not isinstance(src, dict):
        raise ValueError("params: not a dict")
    d = src
    for key in ("corner", "source"):
        if not isinstance(d.get(key), str) or not d[key]:
            raise ValueError(f"params: '{key}' is missing or not a string")
    v = {k: _num(d, k, int if k in ("n_div", "p_base") else float) for k in _SCALARS}
    if v["tref_s"] <= 0 or v["n_div"] <= 0 or v["f_target_hz"] <= 0:
        raise ValueError("params: tref_s, n_div and f_target_hz must be positive")
    if not 0 <= v["p_base"] <= 127:
        raise ValueError("params: p_base outside 0..127")
    if v["det_sigma_s"] < 0 or v["pbank_lag_s"] < 0 or v["div_delay_s"] < 0:
        raise ValueError("params: det_sigma_s, pbank_lag_s and div_delay_s must be >= 0")
    if v["pbank_lag_s"] + v["div_delay_s"] >= v["tref_s"]:
        raise ValueError("params: the P bank's lag plus the divider's delay is not inside one cycle")
    if abs(v["det_offset_s"]) >= v["tref_s"] / 4:
        raise ValueError("params: det_offset_s is beyond a quarter cycle")
    bands = d.get("bands")
    if not isinstance(bands, list) or len(bands) != N_BANDS:
        raise ValueError(f"params: 'bands' must be a list of {N_BANDS} rows")
    fmin, fmax, pu, kinds = (np.empty(N_BANDS), np.empty(N_BANDS), np.empty(N_BANDS), [])
    seen = set()
    for row in bands:
        if not isinstance(row, dict):
            raise ValueError("params: a band row is not a dict")
        b = _num(row, "band", int)
        if not 0 <= b < N_BANDS or b in seen:
            raise ValueError(f"params: band index {b} out of range or repeated")
        seen.add(b)
        a, c, u = (_num(row, "f_imin_hz"), _num(row, "f_imax_hz"), _num(row, "p_unit_hz"))
        if not (a > c > 0):
            raise ValueError(f"params: band {b}: need f_imin_hz > f_imax_hz > 0")
        if not u > 0:
            raise ValueError(f"params: band {b}: p_unit_hz must be > 0")
        if row.get("kind") not in KINDS:
            raise ValueError(f"params: band {b}: kind {row.get('kind')!r} not one of {KINDS}")
        fmin[b], fmax[b], pu[b] = a, c, u
        kinds.append((b, row["kind"]))
    kinds = tuple(k for _, k in sorted(kinds))
    return CornerParams(corner=d["corner"], source=d["source"], f_imin_hz=fmin, f_imax_hz=fmax,
                        p_unit_hz=pu, kinds=kinds, **v)


def to_dict(p: CornerParams) -> dict:
    """The interfaces' dict of a CornerParams (for writing JSON)."""
    d = {k: getattr(p, k) for k in ("corner", "source") + _SCALARS}
    d["bands"] = [{"band": b, "f_imin_hz": float(p.f_imin_hz[b]), "f_imax_hz": float(p.f_imax_hz[b]),
                   "p_unit_hz": float(p.p_unit_hz[b]), "kind": p.kinds[b]} for b in range(N_BANDS)]
    return d
