"""Plot the lock transient of a loop bench run into docs/img/lock_settle.png.

Reads the settling run's phase errors (settle_phase.txt, written by the loop bench: the
behavioural DCO's exact phase at the reference's exact edge times, and at the recorded
crossings beside it), its lock and gear flags (settle.txt), the model's course of the same case
(settle_model.txt, if the bench wrote one) and the transistor run's phase errors
(tran_phase.txt), from one loop bench folder, e.g. build/bench/loop_tt or signoff's
build/signoff/.../spec/loop/tt.

    python3 tools/plot_lock.py build/bench/loop_tt [docs/img/lock_settle.png] ["runs, corner, date"]

The PNG is a generated file: this script is its generator.
"""
from __future__ import annotations

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from dunestrobe import bench_loop, measure  # noqa: E402


def main(folder: str, out: str = "docs/img/lock_settle.png", label: str = "") -> int:
    d = Path(folder)
    tr, err, err_i = np.loadtxt(d / "settle/settle_phase.txt", unpack=True)
    t, (early, ref, div, lock, gear, fdco, ph) = measure.read_wrdata(d / "settle/settle.txt", 7)
    fig, ax = plt.subplots(3, 1, figsize=(7.0, 6.4), dpi=90)
    ax[0].plot(tr * 1e6, err * 1e12, lw=0.6)
    ax[0].set_ylabel("phase error (ps)")
    ax[0].set_xlabel("time (us)")
    ax[0].set_title("settling run: behavioural DCO and divider, transistor detector, logic in d_cosim",
                    fontsize=8)
    ax0b = ax[0].twinx()
    step = max(1, len(t) // 4000)
    ax0b.plot(t[::step] * 1e6, lock[::step] / lock.max(), "g", lw=0.8, label="lock")
    ax0b.plot(t[::step] * 1e6, gear[::step] / max(gear.max(), 1e-9) * 0.9, "r", lw=0.8,
              label="wide gear")
    ax0b.set_yticks([])
    ax0b.legend(loc="upper right", fontsize=7)
    last = slice(len(err) - 200, len(err))
    ax[1].plot(np.arange(len(err))[last], (err[last] - np.median(err[last])) * 1e12, ".-", lw=0.5,
               ms=2, label="at the exact reference edges")
    ax[1].plot(np.arange(len(err))[last], (err_i[last] - np.median(err[last])) * 1e12, ".", ms=1.5,
               color="0.6", label="at the recorded crossings (earlier reading)")
    pm = d / "settle_model.txt"
    if pm.exists():
        em, ml = np.loadtxt(pm, unpack=True)
        lk = np.flatnonzero(np.interp(tr, t, lock) > lock.max() / 2)
        mlk = np.flatnonzero(ml > 0)
        if len(lk) and len(mlk):
            # the model's hold over the same cycles after its own flag
            a = mlk[0] + (len(err) - 200 - lk[0])
            w = em[a:a + 200]
            ax[1].plot(np.arange(len(err))[last], (w - np.median(w)) * 1e12, "r-", lw=0.5,
                       label="model, same case, noiseless")
    ax[1].legend(loc="upper right", fontsize=6)
    ax[1].axhline(4, color="k", lw=0.5, ls="--")
    ax[1].axhline(-4, color="k", lw=0.5, ls="--")
    ax[1].set_ylabel("about median (ps)")
    ax[1].set_xlabel("reference cycle (last 200 of the settling run; +-4 ps dashed)")
    p = d / "tran/tran_phase.txt"
    if p.exists():
        tt, et = np.loadtxt(p, unpack=True)
        ax[2].plot(np.arange(len(et)), et * 1e12, ".-", ms=3)
        ax[2].axvline(bench_loop.NSTEP + 0.5, color="k", lw=0.5, ls="--")
        ax[2].set_xlabel(f"reference edge (transistor run: every analog block, started in lock; "
                         f"20 ps step after edge {bench_loop.NSTEP})", fontsize=8)
        ax[2].set_ylabel("phase error (ps)")
    if label:
        fig.suptitle(label, fontsize=8)
    fig.tight_layout()
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out)
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
