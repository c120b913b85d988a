"""The project's command bench: `python3 -m dunestrobe.bench blocks|loop [--corner C]`.

As signoff's bench `blocks` it measures every analog block at $SIGNOFF_CORNER through
$SIGNOFF_HEADER and $SIGNOFF_NETLIST (bias, the DCO's bands around 3.2 GHz, the fine units,
the divider over the DCO's span, the detector and the P bank's delay) and prints the figures
that the rows read.  As bench `loop` it re-measures what the loop needs at the corner (the
DCO in the chosen band, the P bank's delay), then runs the settling run (benches/loop_settle.sp)
and the transistor run (benches/loop_tran.sp) side by side and prints `locked` and the
sub-figures that make it, each named by its run (settle_*, tran_*), and analog_power_mw.

Each deck runs in its own folder under $SIGNOFF_DIR (by hand: build/bench/MODE_CORNER), one
ngspice process a worker, one thread each; the bench writes no cache and reads nothing that
another bench wrote.  Any failed simulation or measure makes it exit non-zero after printing
what it has, so a missing figure is never a pass.
"""
from __future__ import annotations

import argparse
import os
import sys
import traceback
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import loop, measure, spice

ROOT = spice.ROOT
BENCHES = ROOT / "benches"
F_TARGET = 3.2e9
P_BASE = 68            # the P path's base code B (loop_filter)
K_NARROW_KHZ = 140.0   # the trim's target narrow step (architecture: ptrim)


class Bench:
    def __init__(self, mode: str, corner: str):
        self.mode, self.corner = mode, corner
        self.vdd = float(os.environ.get("SIGNOFF_VDD") or spice.corners()[corner]["vdd"])
        self.folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/bench" / f"{mode}_{corner}")
        self.folder.mkdir(parents=True, exist_ok=True)
        n = os.environ.get("DUNESTROBE_WORKERS")
        self.workers = int(n) if n else max(2, (os.cpu_count() or 2) * 3 // 8)
        self.failures: list[str] = []
        self.figures: dict[str, float] = {}

    # -- running decks ------------------------------------------------------------------
    def sim(self, deck: str, name: str, **params) -> tuple[dict, Path]:
        """Run benches/DECK in its own folder; return (figures, folder)."""
        folder = self.folder / name
        text = spice.run(BENCHES / deck, folder, self.corner, {k: v for k, v in params.items()})
        return spice.figures(text), folder

    def many(self, jobs):
        """Run (deck, name, params) jobs side by side; return results in order (None if failed)."""
        def one(job):
            deck, name, params = job
            try:
                return self.sim(deck, name, **params)
            except spice.SimError as e:
                self.failures.append(f"{name}: {e}")
                return None
        with ThreadPoolExecutor(self.workers) as pool:
            return list(pool.map(one, jobs))

    def put(self, name: str, value):
        self.figures[name] = float(value)
        print(f"{name} = {float(value):.6g}", flush=True)

    def fail(self, what: str):
        self.failures.append(what)
        print(f"# failed: {what}", file=sys.stderr, flush=True)


# ---- the DCO: bands, fit ----------------------------------------------------------------
def band_row(fig: dict) -> tuple[float, float]:
    """(f_lo, f_hi) of one band in Hz: I max is the band's low end (a line at 1 adds C)."""
    lo, hi = fig["f_imax_ghz"] * 1e9, fig["f_imin_ghz"] * 1e9
    if not (np.isfinite(lo) and np.isfinite(hi)) or hi <= lo:
        raise ValueError(f"band with f(I max) {lo} not below f(I min) {hi}")
    return lo, hi


def p_codes(pb: int, pk: int) -> tuple[int, int]:
    """phi and plo of the loop filter's P path for a step of pk units around base pb."""
    return pb + (pk + 1) // 2, pb - pk // 2


def fit_band(fig: dict, pb: int = P_BASE, pk: int = 5) -> dict:
    """The band's tuning as 1/f^2 (in 1/GHz^2) linear in the I and P codes (tank C linear).

    From the DCO bench's figures: f_imin_ghz and f_imax_ghz (I code 0 and 4095, P at plo) and
    p_step_khz (f at I min, P at plo, less f at P at phi), phi, plo = p_codes(pb, pk).
    Returns ua, ub (per I LSB), ud (per P unit) and the I code that puts the DCO at 3.2 GHz
    with P at the base code B.
    """
    vals = {}
    for key in ("f_imin_ghz", "f_imax_ghz", "p_step_khz"):
        v = float(fig[key])
        if not np.isfinite(v):
            raise ValueError(f"bad figure {key} = {v}")
        vals[key] = v
    f_min, f_max = vals["f_imin_ghz"], vals["f_imax_ghz"]
    f_phi = f_min - vals["p_step_khz"] * 1e-6
    if not (f_min > 0 and f_max > 0 and f_phi > 0):
        raise ValueError("a non-positive frequency")
    phi, plo = p_codes(pb, pk)
    u_min, u_max, u_phi = (1 / f_min) ** 2, (1 / f_max) ** 2, (1 / f_phi) ** 2
    ud = (u_phi - u_min) / (phi - plo)
    ub = (u_max - u_min) / 4095
    ua = u_min - ud * plo
    if not (ud > 0 and ub > 0):
        raise ValueError("the DCO bench's steps have the wrong sign or none "
                         "(a line at 1 must lower f)")
    i_target = ((1e9 / F_TARGET) ** 2 - ua - ud * P_BASE) / ub
    return {"ua": ua, "ub": ub, "ud": ud, "i_target": i_target}


# The DCO's large-signal frequency (transient) lies 2 to 3 bands above its small-signal
# resonance (benches/dco_bands_ac.sp): at tt band 27 holds 3.2 GHz at I ~1970 in
# benches/dco_tune.sp where the AC table centres 3.2 GHz at band ~24.5; at ss the AC centre
# is ~13 and band 15 holds 3.2 GHz in reach (the loop bench, CI run of this issue).
AC_TO_TRAN_BANDS = 2.0


def ac_bands(b: "Bench") -> dict:
    """The small-signal band table at the corner: {band: (f at I max, f at I min)} in Hz."""
    fig, _ = b.sim("dco_bands_ac.sp", "dco_bands_ac")
    table = {}
    for x in range(64):
        lo, hi = fig.get(f"fss_b{x}_imax_ghz"), fig.get(f"fss_b{x}_imin_ghz")
        if lo is None or hi is None:
            raise RuntimeError(f"the AC band table has no figure for band {x}")
        table[x] = (lo * 1e9, hi * 1e9)
    return table


def centre_band(table: dict) -> int:
    """The band expected to hold 3.2 GHz nearest integral mid-scale in the transient."""
    u = (1e9 / F_TARGET) ** 2
    mid = {x: ((1e9 / lo) ** 2 + (1e9 / hi) ** 2) / 2 for x, (lo, hi) in table.items()}
    best = min(mid, key=lambda x: abs(mid[x] - u))
    return int(min(63, max(0, round(best + AC_TO_TRAN_BANDS))))


def f_of(fit: dict, icode: float, pcode: float) -> float:
    return 1e9 / np.sqrt(fit["ua"] + fit["ub"] * icode + fit["ud"] * pcode)


# ---- bench modes ------------------------------------------------------------------------
def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("mode", choices=["blocks", "loop"])
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    a = ap.parse_args(argv)
    b = Bench(a.mode, a.corner)
    from . import bench_blocks, bench_loop
    try:
        (bench_blocks.run if a.mode == "blocks" else bench_loop.run)(b)
    except Exception as e:  # a crash is a failure, with its reason printed
        traceback.print_exc()
        b.fail(f"{a.mode}: {e}")
    if b.failures:
        for f in b.failures:
            print(f"# failed: {f}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
