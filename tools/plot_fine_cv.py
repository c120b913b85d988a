"""Figure of the fine units' C-V result: docs/img/fine_unit_cv.png.

Runs benches/fine_unit_cv.sp at tt, ss and ff and benches/fine_unit_mm.sp at tt (mismatch on,
seed 11) through the project's runner (at most 2 ngspice processes), and plots
(a) the P unit's and the I LSB's differential capacitance step against the tank's peak
differential swing, with the frequency step on a 2.47 pF tank at 3.2 GHz, and
(b) the 30 mismatch samples of each at tt.  Stops with an error when a run fails or a figure
is missing.

    python3 tools/plot_fine_cv.py
"""
from __future__ import annotations

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from dunestrobe import spice  # noqa: E402

SWINGS = [("a40", 0.8), ("a50", 1.0), ("a70", 1.4)]   # benches/fine_unit_cv.sp, V peak diff
CORNERS = ["tt", "ss", "ff"]
NS = 30                                               # benches/fine_unit_mm.sp samples
F0, CTANK = 3.2e9, 2.47e-12


def run(deck: str, corner: str) -> dict:
    out = ROOT / "build/runs" / f"{Path(deck).stem}_{corner}"
    figs = spice.figures(spice.run(ROOT / deck, out, corner))
    return figs


def need(figs: dict, name: str) -> float:
    if name not in figs:
        raise SystemExit(f"missing figure {name}")
    return figs[name]


def main() -> int:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    jobs = [("benches/fine_unit_cv.sp", c) for c in CORNERS] + [("benches/fine_unit_mm.sp", "tt")]
    with ThreadPoolExecutor(max_workers=2) as ex:
        res = list(ex.map(lambda j: run(*j), jobs))
    cv = dict(zip(CORNERS, res[:3]))
    mm = res[3]

    fig, (ax1, ax2) = plt.subplots(1, 2, figsize=(8.6, 3.4), dpi=100)
    khz = F0 / (2 * CTANK) * 1e-18 * 1e-3          # kHz per aF differential
    for c, mk in zip(CORNERS, ["o", "v", "^"]):
        for unit, col in (("punit", "C0"), ("iunit", "C3")):
            y = [need(cv[c], f"{unit}_{s}_step_diff") for s, _ in SWINGS]
            ax1.plot([v for _, v in SWINGS], y, marker=mk, color=col,
                     label=f"{'P unit' if unit == 'punit' else 'I LSB'} {c}")
    ax1.set_xlabel("tank swing, V peak differential (vcm 0.9 V)")
    ax1.set_ylabel("step, aF differential")
    ax1.set_title("benches/fine_unit_cv.sp, 3.2 GHz", fontsize=9)
    ax1.grid(alpha=0.3)
    ax1.legend(fontsize=7, ncol=2)
    sec = ax1.secondary_yaxis("right", functions=(lambda a: a * khz, lambda k: k / khz))
    sec.set_ylabel("kHz on 2.47 pF")

    p = [need(mm, f"punit_af_s{i}") for i in range(NS)]
    i_ = [need(mm, f"iunit_af_s{i}") for i in range(NS)]
    ax2.hist(p, bins=10, color="C0", alpha=0.7,
             label=f"P unit: mean {need(mm, 'punit_mm_mean_af'):.1f}, "
                   f"sigma {need(mm, 'punit_mm_sigma_af'):.1f} aF")
    ax2.hist(i_, bins=10, color="C3", alpha=0.7,
             label=f"I LSB: mean {need(mm, 'iunit_mm_mean_af'):.1f}, "
                   f"sigma {need(mm, 'iunit_mm_sigma_af'):.1f} aF")
    ax2.set_xlabel("step, aF differential (1 V peak diff)")
    ax2.set_ylabel("samples")
    ax2.set_title(f"benches/fine_unit_mm.sp, tt, mismatch (seed 11, {NS})", fontsize=9)
    ax2.legend(fontsize=7)
    ax2.grid(alpha=0.3)
    fig.tight_layout()
    out = ROOT / "docs/img/fine_unit_cv.png"
    fig.savefig(out)
    print(f"wrote {out} ({out.stat().st_size} bytes)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
