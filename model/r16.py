"""Design review R16 in the model: the wide gear's damping and pull-in against KI_WIDE.

python3 -m model.r16 PARAMS.json [KI:WIDE_MULT ...]  (default 32:4 64:4 128:4 256:4 64:8)
prints per case: the settling-run case's overshoot, rings, settle and wide-lock times
(figures.wide_figures, noiseless, k = 5), the wide-gear pull-in cycles from an integral code
5..14 MHz off (band overridden, hold_wide: WIDE_TO does not act, so a value above 4096 is
a time-out in a calibration), and the cold start over 33 reference offsets (-0.4 .. +0.4%)
x 2 start phases (noiseless, fixed seed): FAILs, time-outs, worst and median lock time.
WIDE_MULT is the wide P half-step in units of k (the RTL: 4, step 8k).
"""
from __future__ import annotations

import sys
import time

import numpy as np

from . import figures as F
from . import linear
from . import logic as L
from . import loop
from .params import load
from .plant import DCO


def pull_in_cycles(p, band, ki, wm, df_hz, n_max=20000):
    dco = DCO(p)
    it, lsb = dco.icode_for(band, p.f_target_hz), dco.i_lsb_hz(band)
    worst = 0
    for sgn in (1, -1):
        lg = L.Logic(settle=L.SETTLE_COSIM, ovr_band=band, ovr_icode=int(round(it - sgn * df_hz / lsb)),
                     ovr_k=L.K_RESET, hold_wide=True, ki_wide=ki, wide_mult=wm)
        r = loop.simulate(p, lg, n_max, sigma_s=0.0, stop=lambda g, i: bool(g.ld.locked))
        if not lg.ld.locked:
            return -1
        worst = max(worst, len(r.t))
    return worst


def cold_sweep(p, ki, wm, seed=1):
    times, fails, tos = [], 0, 0
    for ph in (0.0, 0.5):
        for off in np.arange(-4e-3, 4.01e-3, 2.5e-4):
            r = loop.cold_start(p, phase0_s=ph * p.tref_s, ref_offset=off, seed=seed, n_max=60000,
                                ki_wide=ki, wide_mult=wm)
            i = r.first(r.lock == 1)
            fails += i < 0
            tos += r.logic.timeouts > 0
            if i >= 0:
                times.append(r.t[i] * 1e6)
    return dict(cases=66, fails=fails, timeouts=tos, worst_us=max(times), median_us=float(np.median(times)))


def main(argv):
    p = load(argv[0])
    cases = [tuple(int(x) for x in a.split(":")) for a in argv[1:]] or [(32, 4), (64, 4), (128, 4), (256, 4), (64, 8)]
    band = linear.centre_band(p)
    for ki, wm in cases:
        t0 = time.process_time()
        wf, _ = F.wide_figures(p, band, ki_wide=ki, wide_mult=wm)
        pull = {f"{d:g}MHz": pull_in_cycles(p, band, ki, wm, d * 1e6) for d in (5, 8, 11, 14)}
        cs = cold_sweep(p, ki, wm)
        print(f"{p.corner} KI_WIDE={ki} wide_step={2 * wm * L.K_RESET}u: "
              + " ".join(f"{k}={v:.3g}" for k, v in wf.items())
              + " pull_cycles=" + ",".join(f"{k}:{v}" for k, v in pull.items())
              + " cold=" + ",".join(f"{k}:{v:.4g}" for k, v in cs.items())
              + f" cpu_s={time.process_time() - t0:.1f}")


if __name__ == "__main__":
    main(sys.argv[1:])
