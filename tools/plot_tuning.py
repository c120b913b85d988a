"""Plot the DCO's band table into docs/img/tuning.png.

Reads blocks-bench run folders (one a corner: `signoff sim signoff/dunestrobe.toml blocks
--corner C` leaves build/signoff/dunestrobe.sim.blocks/spec/blocks/C/, a by-hand
`python3 -m dunestrobe.bench blocks` build/bench/blocks_C/):
  model_params.json      the corrected band table of every band (lines: I min solid, I max
                         dashed), written by the bench;
  dco_bands_ac/run.log   benches/dco_bands_ac.sp: small-signal resonance (thin dotted);
  (the check bands' transients, benches/dco_band.sp, are the rows of kind "transient":
  markers).
Prints, per corner, the span, the least overlap of adjacent bands ((f_hi(b+1) - f_lo(b)) /
span(b), corrected table) and the band whose mid-scale is nearest 3.2 GHz.
Usage: python3 tools/plot_tuning.py DIR [DIR ...] [--out PATH]
"""
from __future__ import annotations

import argparse
import json
import re
import sys
from pathlib import Path

FIG = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$", re.M)
COLORS = {"tt": "tab:green", "ss": "tab:blue", "ff": "tab:red"}


def figures(path: Path) -> dict:
    return {m.group(1): float(m.group(2)) for m in FIG.finditer(path.read_text())}


def overlap(hi: list, lo: list) -> list:
    """Overlap of band b with band b+1 (the next, lower band) as a share of band b's span."""
    return [(hi[b + 1] - lo[b]) / (hi[b] - lo[b]) for b in range(len(hi) - 1)]


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("dirs", nargs="+")
    ap.add_argument("--out", default="docs/img/tuning.png")
    a = ap.parse_args(argv)
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(7.0, 4.2), dpi=100)
    ax.axhspan(3.12, 3.28, color="0.85", label="3.12-3.28 GHz (range row)")
    found = False
    for d in map(Path, a.dirs):
        pj = d / "model_params.json"
        if not pj.exists():
            print(f"no model_params.json in {d}", file=sys.stderr)
            continue
        p = json.loads(pj.read_text())
        corner, col = p["corner"], COLORS.get(p["corner"], "k")
        hi = [b["f_imin_hz"] / 1e9 for b in p["bands"]]
        lo = [b["f_imax_hz"] / 1e9 for b in p["bands"]]
        found = True
        ov = overlap(hi, lo)
        mid = [abs((h + l) / 2 - 3.2) for h, l in zip(hi, lo)]
        bm = mid.index(min(mid))
        print(f"{corner}: span {min(lo):.4f}..{max(hi):.4f} GHz, least overlap "
              f"{100 * min(ov):.1f}% (bands {ov.index(min(ov))}/{ov.index(min(ov)) + 1}), "
              f"3.2 GHz mid-scale in band {bm} ({lo[bm]:.4f}..{hi[bm]:.4f}), P unit there "
              f"{p['bands'][bm]['p_unit_hz'] / 1e3:.1f} kHz")
        ax.plot(range(64), hi, "-", color=col, lw=1, label=f"{corner} I min (corrected)")
        ax.plot(range(64), lo, "--", color=col, lw=1, label=f"{corner} I max (corrected)")
        log = d / "dco_bands_ac" / "run.log"
        if log.exists():
            f = figures(log)
            if all(f"fss_b{x}_imin_ghz" in f for x in range(64)):
                ax.plot(range(64), [f[f"fss_b{x}_imin_ghz"] for x in range(64)], ":",
                        color=col, lw=0.7)
                ax.plot(range(64), [f[f"fss_b{x}_imax_ghz"] for x in range(64)], ":",
                        color=col, lw=0.7)
        for r in p["bands"]:
            if r["kind"] != "transient":
                continue
            b = r["band"]
            ax.plot([b, b], [r["f_imax_hz"] / 1e9, r["f_imin_hz"] / 1e9], "o", color=col, ms=4)
            print(f"{corner} check band {b} transient: f_imin {r['f_imin_hz'] / 1e9:.4f} GHz, "
                  f"f_imax {r['f_imax_hz'] / 1e9:.4f} GHz")
    if not found:
        print("no band table found", file=sys.stderr)
        return 1
    ax.plot([], [], ":", color="k", lw=0.7, label="small-signal (dco_bands_ac)")
    ax.plot([], [], "o", color="k", ms=4, label="check bands, transient (dco_band)")
    ax.set_xlabel("coarse band code (1 = capacitance on)")
    ax.set_ylabel("frequency (GHz)")
    ax.set_title("DCO band table: small-signal, corrected by transients at three bands "
                 "(blocks bench)", fontsize=9)
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=6, ncol=2, loc="upper right")
    fig.tight_layout()
    Path(a.out).parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(a.out)
    print("wrote", a.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
