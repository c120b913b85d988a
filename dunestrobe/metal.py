"""The drawn coarse bank's tank metal: the series resistance of its rails and spines, an estimate.

The extraction of the drawn bank (build/pex/coarse_bank.spice) holds capacitance only, but the
bank's met4 rails and met4 + met5 spines carry the tank's current.  Each side of the bank is a
comb: a spine, fed by the tank at the port, with rails off it, each rail tapped by its units'
met4 straps.  A segment near the feed carries every unit beyond it, a segment near a rail's end
one unit's current, so the comb's series resistance is the dissipation-weighted sum

    R_side = sum over segments k of (I_k / I)^2 R_k,    I the side's whole current,

not the squares summed end to end (design review R33: that overstates it ~3.7 times).  The
differential figure is R_outn + R_outp (the current goes in at one port and out at the other);
the DCO takes half of it on each side.

Geometry: the GDS that layout/coarse_bank.py draws, flattened (its own drawing functions, no
number typed here): the rails and spines are its met4/met5 rectangles, the taps its units' 1 um
met4 straps (each strap's free length, rail edge to MIM plate, counts as that unit's own
segment), the feed point of each side the port label on its spine (outn and outp at mid-spine:
the tank's route, and the coil with it, meets each spine there; `port_y` moves it).  A rail is
fed at the spine's inner edge; the rail inside the spine and the spine's width at a join count
as no resistance, and each unit draws the same current unless weights are given (all on or all
off; `band_resistance` weights the units of a band's on bits by the bank's on/off ratio).

Sheet resistance: the kit's Magic technology file ($PDK_ROOT/sky130A/libs.tech/magic/
sky130A.tech, section extract, `resist (allm4)/metal4` and `(allm5)/metal5` in milliohm a
square, typical and the res corners' variants); a spine is met4 and met5 in parallel (via4
cuts every 1.6 um join them).  Skin effect: at 3.2 GHz the skin depth of these metals (~1.7
um, from the sheet resistance and the tech file's thickness) exceeds their thickness (0.845
and 1.26 um): a foil's own factor is 1.000 to 1.002 (`skin_factor`); crowding to the edges of
a 2 um rail and the return path's proximity can raise it to at most ~1.2 (R33).  The estimate
leaves both out.

Usage: python3 -m dunestrobe.metal   (prints the figures and the DCO's resistor, one a side)
"""
from __future__ import annotations

import argparse
import importlib.util
import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TECH = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.tech"
MU0 = 4e-7 * math.pi
F0 = 3.2e9
EPS = 1e-6              # um: geometric tolerance (the layout's grid is 0.005)


# ---- the kit's Magic technology file -----------------------------------------------------------
def tech_metal(text: str) -> dict:
    """Sheet resistance (ohm a square) of met4 and met5 for each extract variant group, and the
    layers' thickness (um), from a Magic tech file's text:
    {"typ": {"m4": r, "m5": r}, "high": {...}, "low": {...}, "t_um": {"m4": t, "m5": t}}.
    Raises ValueError if the extract section or a value is missing or not positive."""
    m = re.search(r"^extract\b(.*?)^end\b", text, re.M | re.S)
    if not m:
        raise ValueError("tech file: no extract section")
    ext = m.group(1)
    blocks = re.findall(r"^\s*variants\s+([^\n]*)\n(.*?)(?=^\s*variants\b|\Z)", ext, re.M | re.S)
    groups = {"typ": "()", "high": "(hrhc)", "low": "(lrhc)"}
    out = {}
    for name, head in groups.items():
        found = [body for heads, body in blocks if head in heads.replace(" ", "").split(",")
                 and re.search(r"^\s*resist\s+\(allm4\)", body, re.M)]
        if not found:
            raise ValueError(f"tech file: no extract variants {head} with metal resistances")
        out[name] = {}
        for key in ("m4", "m5"):
            r = re.search(rf"^\s*resist\s+\(all{key}\)/metal{key[1]}\s+([0-9.]+)\s*$", found[0], re.M)
            if not r:
                raise ValueError(f"tech file: no resist (all{key})/metal{key[1]} in {name}")
            out[name][key] = float(r.group(1)) / 1000.0
    out["t_um"] = {}
    for key in ("m4", "m5"):
        h = re.search(rf"^\s*height\s+all{key}\s+[-0-9.]+\s+([0-9.]+)\s*$", ext, re.M)
        if not h:
            raise ValueError(f"tech file: no height all{key}")
        out["t_um"][key] = float(h.group(1))
    for name in ("typ", "high", "low", "t_um"):
        for key, v in out[name].items():
            if not (math.isfinite(v) and v > 0):
                raise ValueError(f"tech file: {name} {key} = {v}")
    return out


def read_tech(path: Path = TECH) -> dict:
    return tech_metal(Path(path).read_text())


def parallel(*r: float) -> float:
    return 1.0 / sum(1.0 / x for x in r)


def skin_factor(t_um: float, rsh: float, f: float = F0) -> tuple[float, float]:
    """(skin depth in um, R_ac/R_dc of a foil of thickness t carrying current on both faces)
    for a layer of sheet resistance rsh (resistivity rsh*t)."""
    if not (t_um > 0 and rsh > 0 and f > 0):
        raise ValueError(f"skin_factor: t {t_um} um, rsh {rsh}, f {f}")
    rho = rsh * t_um * 1e-6
    delta = math.sqrt(rho / (math.pi * f * MU0))
    x = t_um * 1e-6 / delta
    k = x / 2 * (math.sinh(x) + math.sin(x)) / (math.cosh(x) - math.cos(x))
    return delta * 1e6, k


# ---- the weighted sum ---------------------------------------------------------------------------
def weighted(segments) -> float:
    """sum (I_k/I)^2 R_k over (R_k, share_k) pairs, share_k = I_k/I of the side's current."""
    total = 0.0
    for r, share in segments:
        if not (math.isfinite(r) and r >= 0 and math.isfinite(share) and 0 <= share <= 1 + 1e-9):
            raise ValueError(f"segment R {r}, share {share}")
        total += share * share * r
    return total


def rail_segments(x_feed: float, taps, width: float, rsh: float):
    """A rail fed at x_feed, tapped at [(x, current)]: [(R, current)] of its pieces from the
    feed outward, each carrying the current of every tap beyond it.  The taps lie on one side
    of the feed."""
    if not (width > 0 and rsh > 0) or not taps:
        raise ValueError(f"rail: width {width}, rsh {rsh}, {len(taps) if taps else 0} taps")
    d = [(abs(x - x_feed), i) for x, i in taps]
    side = {math.copysign(1, x - x_feed) for x, _ in taps if abs(x - x_feed) > EPS}
    if len(side) > 1 or any(not (i >= 0 and math.isfinite(i)) for _, i in d):
        raise ValueError("rail: taps on both sides of the feed or a bad tap current")
    d.sort()
    beyond = sum(i for _, i in d)
    out, at = [], 0.0
    for dist, i in d:
        if dist - at > EPS:
            out.append((rsh * (dist - at) / width, beyond))
        beyond -= i
        at = dist
    return out


def spine_segments(y_port: float, joins, width: float, rsh: float):
    """A spine fed at y_port with rails joining at [(y, current)]: [(R, current)] of its pieces
    from the port up and down, each carrying the rails beyond it."""
    if not (width > 0 and rsh > 0) or not joins:
        raise ValueError(f"spine: width {width}, rsh {rsh}, {len(joins) if joins else 0} joins")
    out = []
    for sign in (1, -1):
        part = [(y, i) for y, i in joins if (y - y_port) * sign > EPS]
        if part:
            out += rail_segments(y_port, part, width, rsh)
    return out


# ---- the drawn geometry -------------------------------------------------------------------------
def load_layout():
    """layout/coarse_bank.py as a module (it is a script, not a package)."""
    spec = importlib.util.spec_from_file_location("coarse_bank_layout", ROOT / "layout/coarse_bank.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def _box(p):
    (x0, y0), (x1, y1) = p.bounding_box()
    if len(p.points) != 4:
        raise ValueError(f"not a rectangle: {p.points}")
    return (float(x0), float(y0), float(x1), float(y1))


def _overlap(a, b):
    return a[0] < b[2] - EPS and b[0] < a[2] - EPS and a[1] < b[3] - EPS and b[1] < a[3] - EPS


def drawn_geometry(cb=None) -> dict:
    """The tank metal of the drawn bank, from layout/coarse_bank.py's drawing (flattened):
    {side: {"spine": (x0, y0, x1, y1), "port": (x, y), "rails": [{"box", "taps": [(x, strap
    length, strap width, row, slot)]}]}}, in um."""
    import gdstk
    cb = cb or load_layout()
    lib = gdstk.Library("metal", unit=1e-6, precision=1e-9)
    top = cb.bank(lib)
    flat = top.c.copy("coarse_bank_flat").flatten()
    m4 = [_box(p) for p in flat.polygons if (p.layer, p.datatype) == cb.MET4]
    m5 = [_box(p) for p in flat.polygons if (p.layer, p.datatype) == cb.MET5]
    labels = {lb.text: lb.origin for lb in flat.labels if lb.text in ("outn", "outp")
              and (lb.layer, lb.texttype) == cb.LABEL[cb.MET5]}
    geo = {}
    for side, (lx, ly) in labels.items():
        spine = [b for b in m5 if b[0] <= lx <= b[2] and b[1] <= ly <= b[3]]
        if len(spine) != 1 or spine[0] not in m4:
            raise ValueError(f"{side}: no met4 + met5 spine under its label")
        geo[side] = {"spine": spine[0], "port": (float(lx), float(ly)), "rails": []}
    if set(geo) != {"outn", "outp"}:
        raise ValueError(f"port labels found: {sorted(labels)}")
    spines = [g["spine"] for g in geo.values()]
    rails = [b for b in m4 if b not in spines and (b[2] - b[0]) > 10 * (b[3] - b[1])]
    plates = [b for b in m4 if b not in spines and b not in rails]
    for r in rails:
        side = [s for s, g in geo.items() if _overlap(r, g["spine"])]
        if len(side) != 1:
            raise ValueError(f"rail {r} joins {len(side)} spines")
        geo[side[0]]["rails"].append({"box": r, "taps": []})
    # straps: narrow met4 that runs from a rail into a MIM's top plate
    straps = [b for b in plates if (b[2] - b[0]) < (b[3] - b[1]) / 4]
    plates = [b for b in plates if b not in straps]
    for s in straps:
        owner = [(side, rl) for side, g in geo.items() for rl in g["rails"] if _overlap(s, rl["box"])]
        if len(owner) != 1:
            raise ValueError(f"strap {s} touches {len(owner)} rails")
        side, rl = owner[0]
        rb = rl["box"]
        pl = [p for p in plates if _overlap(s, p)]
        if len(pl) != 1:
            raise ValueError(f"strap {s} meets {len(pl)} MIM plates")
        up = s[3] > rb[3]
        length = pl[0][1] - rb[3] if up else rb[1] - pl[0][3]
        if not length >= 0:
            raise ValueError(f"strap {s}: plate inside its rail")
        yc = (rb[1] + rb[3]) / 2
        row = int(round(yc / cb.H)) - (0 if up else 1)
        xc = (s[0] + s[2]) / 2
        rl["taps"].append((xc, length, s[2] - s[0], row, int(xc // cb.UNIT_W)))
    n = sum(len(rl["taps"]) for g in geo.values() for rl in g["rails"])
    return {"sides": geo, "units": n // 2}


def unit_bits(cb=None) -> dict:
    """{(row, slot): bit} as layout/coarse_bank.py places its units (ROWS)."""
    cb = cb or load_layout()
    out = {}
    for r, bits in enumerate(cb.ROWS):
        slot = 0
        for bit, n, _ in bits:
            for _ in range(n):
                out[(r, slot)] = bit
                slot += 1
    return out


def side_resistance(side: dict, rsh4: float, rsh5: float, weights=None, port_y=None) -> dict:
    """One side's weighted series resistance (ohm) and its parts, for sheet resistances rsh4,
    rsh5 (ohm a square); weights {(row, slot): relative unit current}, default all equal."""
    x0, y0, x1, y1 = side["spine"]
    py = side["port"][1] if port_y is None else port_y
    if not (y0 - EPS <= py <= y1 + EPS):
        raise ValueError(f"port at y {py} off the spine {y0} .. {y1}")
    taps_all = [(rl, t) for rl in side["rails"] for t in rl["taps"]]
    w = {(t[3], t[4]): 1.0 for _, t in taps_all} if weights is None else weights
    total = sum(w[(t[3], t[4])] for _, t in taps_all)
    if not total > 0:
        raise ValueError("no current in the bank")
    rail_segs, strap_segs, joins = [], [], []
    if not side["rails"]:
        raise ValueError("a side with no rails")
    # the spine's inner edge: the side the rails run to
    xs = (x0 + x1) / 2
    right = [(rl["box"][0] + rl["box"][2]) / 2 > xs for rl in side["rails"]]
    if len(set(right)) != 1:
        raise ValueError("rails on both sides of a spine")
    x_feed = x1 if right[0] else x0
    for rl in side["rails"]:
        taps = [(t[0], w[(t[3], t[4])] / total) for t in rl["taps"]]
        if not taps:
            continue
        width = rl["box"][3] - rl["box"][1]
        rail_segs += rail_segments(x_feed, taps, width, rsh4)
        joins.append(((rl["box"][1] + rl["box"][3]) / 2, sum(i for _, i in taps)))
        for t in rl["taps"]:
            strap_segs.append((rsh4 * t[1] / t[2], w[(t[3], t[4])] / total))
    spine_segs = spine_segments(py, joins, x1 - x0, parallel(rsh4, rsh5))
    parts = {"rails": weighted(rail_segs), "spine": weighted(spine_segs),
             "straps": weighted(strap_segs)}
    return {"r": sum(parts.values()), **parts}


def bank_metal(rsh4: float, rsh5: float, geo=None, weights=None, port_y=None) -> dict:
    """The bank's metal: each side's weighted resistance, the differential sum, half of it a
    side, and the met4 squares (2 um wide rail equivalent) that a side's half reads at rsh4."""
    geo = geo or drawn_geometry()
    sides = {s: side_resistance(g, rsh4, rsh5, weights, port_y) for s, g in geo["sides"].items()}
    r_diff = sides["outn"]["r"] + sides["outp"]["r"]
    return {"outn": sides["outn"], "outp": sides["outp"], "r_diff": r_diff,
            "r_side": r_diff / 2, "squares_side": r_diff / 2 / rsh4}


def band_weights(band: int, on_over_off: float, bits: dict) -> dict:
    """Relative unit currents in a band: a unit of an on bit carries on_over_off times an off
    unit's (its differential capacitance ratio; the bank's reactance dominates its ports)."""
    if not (0 <= band <= 63 and on_over_off > 0):
        raise ValueError(f"band {band}, on/off {on_over_off}")
    return {k: (on_over_off if (band >> b) & 1 else 1.0) for k, b in bits.items()}


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--tech", default=str(TECH))
    ap.add_argument("--on-off", type=float, default=2.22, help="the bank's on/off C ratio (tt)")
    a = ap.parse_args(argv)
    tech = read_tech(Path(a.tech))
    cb = load_layout()
    geo = drawn_geometry(cb)
    print(f"# tank metal of the drawn coarse bank ({geo['units']} units), sheet resistance from "
          f"{a.tech} (extract)")
    for corner in ("typ", "high", "low"):
        r4, r5 = tech[corner]["m4"], tech[corner]["m5"]
        m = bank_metal(r4, r5, geo)
        print(f"{corner}_rsh_m4 = {r4:.4g}\n{corner}_rsh_m5 = {r5:.4g}")
        for s in ("outn", "outp"):
            for k in ("r", "rails", "spine", "straps"):
                print(f"{corner}_{s}_{k}_ohm = {m[s][k]:.4g}")
        print(f"{corner}_r_diff_ohm = {m['r_diff']:.4g}\n{corner}_r_side_ohm = {m['r_side']:.4g}")
        if corner == "typ":
            sq = m["squares_side"]
            y0, y1 = geo["sides"]["outn"]["spine"][1], geo["sides"]["outn"]["spine"][3]
            ends = [bank_metal(r4, r5, geo, port_y=y)["r_diff"] for y in (y0, y1)]
            print(f"typ_r_diff_port_at_spine_end_ohm = {max(ends):.4g}")
            bits = unit_bits(cb)
            rb = [bank_metal(r4, r5, geo, band_weights(b, a.on_off, bits))["r_diff"] for b in range(64)]
            print(f"typ_r_diff_band_min_ohm = {min(rb):.4g}\ntyp_r_diff_band_max_ohm = {max(rb):.4g}")
            print(f"typ_r_diff_band_max_at = {rb.index(max(rb))}")
            print(f"typ_squares_side = {sq:.4g}")
            print(f"# the DCO's resistor a side: sky130_fd_pr__res_generic_m4 w=2 l={2 * sq:.4g}")
    for key in ("m4", "m5"):
        d, k = skin_factor(tech["t_um"][key], tech["typ"][key])
        print(f"skin_depth_{key}_um = {d:.3g}\nskin_factor_{key} = {k:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
