"""Sizing tables from ngspice sweeps: gm/ID of the kit's core devices and FO4 delay.

Runs benches/gmid.sp (tt) and benches/delay.sp (tt, ss, ff at vdd -5%, nominal, +5%) through
the project's runner, then writes docs/gmid_tables.md (tables the designers cite) and
docs/img/gmid.png (one small figure).  Every number in the outputs comes from those runs; the
tool stops with an error when a run fails or its data are missing or garbled.

    python3 tools/gmid_tables.py [--jobs 2]
"""
from __future__ import annotations

import argparse
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from dunestrobe import spice  # noqa: E402

DEVICES = [  # (label, subckt instance prefix in benches/gmid.sp, model name)
    ("nfet_01v8", "xn", "nfet_01v8"),
    ("pfet_01v8", "xp", "pfet_01v8"),
    ("nfet_01v8_lvt", "xl", "nfet_01v8_lvt"),
]
LENGTHS = [("15", 0.15), ("30", 0.30), ("50", 0.50)]
W_UM = 2.0                      # benches/gmid.sp .param wdev
GMID_ROWS = [5, 8, 10, 12, 15, 18, 20]
SUPPLY = {"tt": 1.80, "ss": 1.71, "ff": 1.89}


class TableError(RuntimeError):
    pass


def read_gmid(path: Path) -> dict:
    """Columns of gmid.dat: {(device, L): {'vgs','gm','gds','id','cgg'}} as lists."""
    if not path.exists():
        raise TableError(f"no sweep data at {path}")
    lines = path.read_text().split("\n")
    head = lines[0].split()
    rows = [[float(x) for x in ln.split()] for ln in lines[1:] if ln.strip()]
    if len(rows) < 50 or any(len(r) != len(head) for r in rows):
        raise TableError(f"{path}: garbled sweep data ({len(rows)} rows)")
    col = {name: [r[i] for r in rows] for i, name in enumerate(head)}
    out = {}
    for label, pre, model in DEVICES:
        for ltag, lum in LENGTHS:
            inst = f"@m.{pre}{ltag}.msky130_fd_pr__{model}"
            d = {"vgs": col["v(gn)"]}
            for q in ("gm", "gds", "id", "cgg"):
                key = f"{inst}[{q}]"
                if key not in col:
                    raise TableError(f"{path}: no column {key}")
                d[q] = [abs(v) for v in col[key]]
            out[(label, lum)] = d
    return out


def derived(d: dict) -> list[dict]:
    """Per sweep point with ID > 1 nA/um: vgs, gm/ID (1/V), ID/W (uA/um), fT (GHz), gm/gds."""
    pts = []
    for vgs, gm, gds, i, cgg in zip(d["vgs"], d["gm"], d["gds"], d["id"], d["cgg"]):
        if i / W_UM < 1e-9 or cgg <= 0 or gds <= 0:
            continue
        pts.append({"vgs": vgs, "gmid": gm / i, "idw": i / W_UM * 1e6,
                    "ft": gm / (2 * math.pi * cgg) / 1e9, "av": gm / gds})
    if len(pts) < 20:
        raise TableError("too few conducting points in a sweep")
    return pts


def at_gmid(pts: list[dict], target: float) -> dict | None:
    """Interpolate every quantity at gm/ID = target, scanning down from the highest VGS.

    gm/ID rises as VGS falls from strong inversion; the first crossing met from the top is
    the operating point.  Points under 0.05 uA/um are left out: there junction leakage and
    GIDL, not the channel, set the PMOS drain current and its gm/ID is meaningless.
    """
    side = [p for p in pts if p["idw"] >= 0.05][::-1]
    for a, b in zip(side, side[1:]):
        if (a["gmid"] - target) * (b["gmid"] - target) <= 0 and a["gmid"] != b["gmid"]:
            f = (target - a["gmid"]) / (b["gmid"] - a["gmid"])
            return {k: a[k] + f * (b[k] - a[k]) for k in a}
    return None


def run_gmid(out: Path) -> dict:
    folder = out / "gmid_tt"
    spice.run(ROOT / "benches/gmid.sp", folder, "tt")
    return read_gmid(folder / "gmid.dat")


def run_delay(out: Path, corner: str, vdd: float) -> dict:
    folder = out / f"delay_{corner}_{vdd:.2f}"
    text = spice.run(ROOT / "benches/delay.sp", folder, corner, params={"vdd": vdd})
    f = spice.figures(text)
    need = ("fo4_kit_ps", "fo4_own_ps", "fo4_kit_hl_ps", "fo4_kit_lh_ps", "rise_kit_ps")
    for k in need:
        if k not in f or not (1 < f[k] < 2000):
            raise TableError(f"delay {corner} {vdd}: bad or missing {k}")
    return f


def write_md(tables: dict, delays: dict, seconds: float, path: Path) -> None:
    L = ["# Sizing tables: gm/ID and FO4 delay", "",
         "Made by `tools/gmid_tables.py` from `benches/gmid.sp` (tt, 25 C, 1.8 V; DC sweep of |VGS| "
         "at |VDS| = vdd/2 = 0.9 V, W = 2 um, one finger, source at the bulk) and `benches/delay.sp` "
         "(tt/ss/ff, each corner's temperature: tt 25 C, ss 125 C, ff -40 C). Schematic figures, no "
         "wiring but the benches' stated wire estimates. fT = gm/(2 pi Cgg). "
         f"Whole run {seconds:.0f} s.", "",
         "## gm/ID (tt)", "",
         "device, L_um, gm/ID_1/V, VGS_V, ID/W_uA/um, fT_GHz, gm/gds"]
    for (label, lum), pts in tables.items():
        peak = max(p["gmid"] for p in pts if p["idw"] >= 0.05)
        for g in GMID_ROWS:
            r = at_gmid(pts, g)
            if r is None:
                continue
            L.append(f"{label}, {lum:.2f}, {g}, {r['vgs']:.3f}, {r['idw']:.3g}, "
                     f"{r['ft']:.3g}, {r['av']:.3g}")
        L.append(f"{label}, {lum:.2f}, peak {peak:.1f}, , , , ")
    L += ["", "Read a row as: for a wanted gm/ID, the bias VGS, the current per um of width "
          "(so W = ID / (ID/W)), the transit frequency and the intrinsic gain. A VGS row is the "
          "gate overdrive from the bulk-tied source; a stacked device with body effect needs more.",
          "", "## FO4 inverter delay", "",
          "kit = sky130_fd_sc_hd__inv_1 (nfet 0.65 / pfet_hvt 1.0 um); own = nfet_01v8 0.84 / "
          "pfet_01v8 1.68 um, L 0.15. Delay = mean of the falling and rising output edges, "
          "50%-50%, stage 3 of a FO4 chain; rise = 20-80% of the kit stage's output.", "",
          "corner, vdd_V, temp_C, fo4_kit_ps, kit_hl_ps, kit_lh_ps, fo4_own_ps, rise_kit_ps"]
    temps = {c: spice.corners()[c]["temp"] for c in SUPPLY}
    for (c, v), f in delays.items():
        L.append(f"{c}, {v:.2f}, {temps[c]}, {f['fo4_kit_ps']:.1f}, {f['fo4_kit_hl_ps']:.1f}, "
                 f"{f['fo4_kit_lh_ps']:.1f}, {f['fo4_own_ps']:.1f}, {f['rise_kit_ps']:.1f}")
    path.write_text("\n".join(L) + "\n")


def plot(tables: dict, path: Path) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(2, 2, figsize=(8, 6))
    colours = {"nfet_01v8": "tab:blue", "pfet_01v8": "tab:red", "nfet_01v8_lvt": "tab:green"}
    styles = {0.15: "-", 0.30: "--", 0.50: ":"}
    for (label, lum), pts in tables.items():
        kw = dict(color=colours[label], ls=styles[lum], lw=1.2, label=f"{label} L={lum}")
        s = [p for p in pts if p["idw"] >= 0.05]
        ax[0, 0].plot([p["vgs"] for p in s], [p["gmid"] for p in s], **kw)
        ax[0, 1].semilogy([p["gmid"] for p in s], [p["idw"] for p in s], **kw)
        ax[1, 0].plot([p["gmid"] for p in s], [p["ft"] for p in s], **kw)
        ax[1, 1].plot([p["gmid"] for p in s], [p["av"] for p in s], **kw)
    ax[0, 0].set(xlabel="|VGS| (V)", ylabel="gm/ID (1/V), ID/W >= 0.05 uA/um", ylim=(0, 30))
    ax[0, 1].set(xlabel="gm/ID (1/V)", ylabel="ID/W (uA/um)", xlim=(3, 25))
    ax[1, 0].set(xlabel="gm/ID (1/V)", ylabel="fT (GHz)", xlim=(3, 25))
    ax[1, 1].set(xlabel="gm/ID (1/V)", ylabel="gm/gds", xlim=(3, 25))
    for a in ax.flat:
        a.grid(alpha=0.3)
    ax[0, 0].legend(fontsize=6, ncol=1)
    fig.suptitle("sky130 tt 25 C, |VDS| = 0.9 V (benches/gmid.sp)", fontsize=9)
    fig.tight_layout()
    fig.savefig(path, dpi=70)
    plt.close(fig)
    if path.stat().st_size > 150_000:
        raise TableError(f"{path} is over 150 kB")


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--jobs", type=int, default=2, help="ngspice processes at a time (<= 2)")
    ap.add_argument("--out", default=str(ROOT / "build/runs/gmid_tables"))
    a = ap.parse_args(argv)
    out = Path(a.out)
    t0 = time.time()
    try:
        tables = {k: derived(d) for k, d in run_gmid(out).items()}
        jobs = [(c, v) for c in SUPPLY for v in (1.71, 1.80, 1.89)]
        with ThreadPoolExecutor(max_workers=max(1, min(a.jobs, 2))) as ex:
            res = list(ex.map(lambda cv: run_delay(out, *cv), jobs))
        delays = dict(zip(jobs, res))
        (ROOT / "docs/img").mkdir(parents=True, exist_ok=True)
        write_md(tables, delays, time.time() - t0, ROOT / "docs/gmid_tables.md")
        plot(tables, ROOT / "docs/img/gmid.png")
    except (spice.SimError, TableError) as e:
        print(f"FAILED: {e}", file=sys.stderr)
        return 1
    print(f"wrote docs/gmid_tables.md and docs/img/gmid.png in {time.time() - t0:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
