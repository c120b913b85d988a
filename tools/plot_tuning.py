"""Plot the DCO's measured tuning curves into docs/img/tuning.png.

Reads the run folders that the runner leaves under build/runs/ (run.log of each):
  bands_<corner>/      benches/dco_bands_ac.sp: small-signal resonance of every band at I min
                       and I max (lines);
  tune_<corner>_b<N>/  benches/dco_tune.sp: transient frequency at I min and I max (markers).
Prints, per corner, the covered span, the least overlap of adjacent bands
((f_hi(b+1) - f_lo(b)) / span(b), small-signal table) and the band whose mid-scale is
nearest 3.2 GHz.  Usage: python3 tools/plot_tuning.py [--runs build/runs] [--out PATH]
"""
from __future__ import annotations

import argparse
import re
import sys
from pathlib import Path

FIG = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$", re.M)
COLORS = {"tt": "tab:green", "ss": "tab:blue", "ff": "tab:red"}


def figures(path: Path) -> dict:
    return {m.group(1): float(m.group(2)) for m in FIG.finditer(path.read_text())}


def band_table(fig: dict) -> tuple[list, list]:
    hi = [fig[f"fss_b{b}_imin_ghz"] for b in range(64)]
    lo = [fig[f"fss_b{b}_imax_ghz"] for b in range(64)]
    return hi, lo


def overlap(hi: list, lo: list) -> list:
    """Overlap of band b with band b+1 (the next, lower band) as a share of band b's span."""
    return [(hi[b + 1] - lo[b]) / (hi[b] - lo[b]) for b in range(len(hi) - 1)]


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--runs", default="build/runs")
    ap.add_argument("--out", default="docs/img/tuning.png")
    a = ap.parse_args(argv)
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    runs = Path(a.runs)
    fig, ax = plt.subplots(figsize=(7.0, 4.2), dpi=100)
    ax.axhspan(3.12, 3.28, color="0.85", label="3.12-3.28 GHz (spec)")
    found = False
    for corner in ("tt", "ss", "ff"):
        log = runs / f"bands_{corner}" / "run.log"
        if log.exists():
            hi, lo = band_table(figures(log))
            found = True
            ov = overlap(hi, lo)
            mid = [abs((h + l) / 2 - 3.2) for h, l in zip(hi, lo)]
            bm = mid.index(min(mid))
            print(f"{corner}: span {min(lo):.4f}..{max(hi):.4f} GHz, least overlap "
                  f"{100 * min(ov):.1f}% (bands {ov.index(min(ov))}/{ov.index(min(ov)) + 1}), "
                  f"3.2 GHz mid-scale in band {bm} ({lo[bm]:.4f}..{hi[bm]:.4f})")
            ax.plot(range(64), hi, "-", color=COLORS[corner], lw=1,
                    label=f"{corner} I min (small-signal)")
            ax.plot(range(64), lo, "--", color=COLORS[corner], lw=1,
                    label=f"{corner} I max (small-signal)")
        for d in sorted(runs.glob(f"tune_{corner}_b*")):
            log = d / "run.log"
            if not log.exists():
                continue
            f = figures(log)
            if "f_imin_ghz" not in f or "f_imax_ghz" not in f:
                continue
            b = int(d.name.split("_b")[-1])
            found = True
            ax.plot([b, b], [f["f_imax_ghz"], f["f_imin_ghz"]], "o-", color=COLORS[corner],
                    ms=4, lw=2)
            print(f"{corner} band {b} transient: f_imin {f['f_imin_ghz']:.4f} GHz, "
                  f"f_imax {f['f_imax_ghz']:.4f} GHz")
    if not found:
        print("no runs found under", runs, file=sys.stderr)
        return 1
    ax.plot([], [], "o-", color="k", ms=4, lw=2, label="transient I max..I min (dco_tune)")
    ax.set_xlabel("coarse band code (1 = capacitance on)")
    ax.set_ylabel("frequency (GHz)")
    ax.set_title("DCO tuning: benches/dco_bands_ac.sp (lines), benches/dco_tune.sp (markers)",
                 fontsize=9)
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=6, ncol=2, loc="upper right")
    fig.tight_layout()
    Path(a.out).parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(a.out)
    print("wrote", a.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
