"""Phase noise at the output by source, with the closed-loop total -> docs/img/phase_noise.png.

    python3 tools/plot_noise.py SOURCES.json PARAMS.json [OUT.png [LABEL]]

LABEL: the runs that made SOURCES.json (decks, corner, date, schematic or extracted), in the
title.

SOURCES.json: the sources dict of model.noise.rj_estimate (written by
`python3 -m dunestrobe.noise`, noise_sources.json); PARAMS.json: the model's corner parameters
(the blocks bench's model_params.json).  Everything drawn is an ESTIMATE (ISF and .noise at
bias points of the cycle; ngspice has no periodic noise analysis); the title names the runs.
The reference's floor is an assumption (model.reference), not a measurement; its legend says so.
"""
from __future__ import annotations

import json
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import noise as mn      # noqa: E402
from model import params as mp     # noqa: E402


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 2:
        print(__doc__)
        return 2
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    src = json.loads(Path(argv[0]).read_text())
    p = mp.load(argv[1])
    out = Path(argv[2]) if len(argv) > 2 else ROOT / "docs/img/phase_noise.png"
    label = argv[3] if len(argv) > 3 else p.source[:70]
    f = np.geomspace(1e4, 5e7, 400)
    sp = mn.spectra(p, src, f)
    rj = mn.rj_estimate(p, src)
    w0 = 2 * math.pi * src["f0_hz"]
    to_l = lambda s: 10 * np.log10(np.maximum(s, 1e-300) * w0 ** 2 / 2)   # noqa: E731
    fig, ax = plt.subplots(figsize=(6.4, 4.2), dpi=90)
    ax.semilogx(f, sp["l_free_dbc"], "k:", lw=1, label="DCO free-running (all groups)")
    groups = sorted(src["dco"], key=lambda g: -rj.get(f"rj_dco_{g}_ps", 0))
    for g in groups[:4]:
        ax.semilogx(f, to_l(sp[f"dco_{g}"]), lw=1,
                    label=f"DCO {g}, in loop ({rj[f'rj_dco_{g}_ps']:.3f} ps)")
    ref_name = f"reference, assumed {src['ref']['l_dbc_hz']:g} dBc/Hz white"
    for k, name in (("ref", ref_name), ("det", "detector"), ("div", "divider")):
        ax.semilogx(f, to_l(sp[k]), lw=1, ls="--", label=f"{name} ({rj[f'rj_{k}_ps']:.3f} ps)")
    ax.semilogx(f, to_l(sp["total"]), "k", lw=2,
                label=f"closed-loop total ({rj['rj_rms_ps']:.3f} ps rms)")
    ax.set_xlabel("offset from 3.2 GHz (Hz)")
    ax.set_ylabel("L(f) at the output (dBc/Hz)")
    ax.set_ylim(-170, -60)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=6.5, loc="lower left")
    ax.set_title(f"Phase noise by source, {p.corner} (estimate: ISF + .noise; model loop)\n"
                 f"{label}", fontsize=7)
    fig.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out)
    print(f"wrote {out}")
    for k, v in rj.items():
        print(f"{k} = {v:.4g}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
