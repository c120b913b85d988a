"""Lock transient of the phase-domain model (model/, not a simulation of transistors).

python3 tools/plot_model.py [PARAMS.json] [OUT.png] [LABEL]: one cold start from reset (seed 1,
the divided clock half a cycle late, no reference offset), the DCO's frequency error and the
divided clock's lateness per reference cycle, the sequencer's states marked; LABEL names where
the parameters come from in the title.
"""
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, ".")
from model import logic as L, loop, params  # noqa: E402

src = sys.argv[1] if len(sys.argv) > 1 else "tests/cases/model_params_tt.json"
out = sys.argv[2] if len(sys.argv) > 2 else "docs/img/model_lock.png"
# where the parameters come from, in the title (a bench run's model_params.json names its run)
label = sys.argv[3] if len(sys.argv) > 3 else "typed-in parameters"
p = params.load(src)
r = loop.cold_start(p, phase0_s=0.5 * p.tref_s, extra=600)
t = r.t * 1e6
fig, ax = plt.subplots(2, 1, figsize=(8, 5), sharex=True)
ax[0].plot(t, (r.f - p.f_target_hz) / 1e6, lw=0.5)
ax[0].set_ylabel("DCO f - 3.2 GHz (MHz)")
ax[0].set_ylim(-15, 15)
ax[1].plot(t, r.e * 1e12, lw=0.5)
ax[1].set_ylabel("divided edge late (ps)")
ax[1].set_ylim(-60, 60)
ax[1].set_xlabel("time from reset (us)")
for a in ax:
    ch = np.flatnonzero(np.diff(r.state)) + 1
    for i in ch:
        a.axvline(t[i], color="0.7", lw=0.5)
for i in np.r_[0, np.flatnonzero(np.diff(r.state)) + 1]:
    ax[0].text(t[i], 13, L.STATE_NAMES[r.state[i]], fontsize=6, rotation=90, va="top")
il = r.first(r.lock == 1)
ax[1].axvline(t[il], color="r", lw=0.8)
fig.suptitle(f"model (model/loop.py), {p.corner}, {label}: cold start, lock flag at "
             f"{t[il]:.1f} us", fontsize=9)
fig.tight_layout()
fig.savefig(out, dpi=110)
print(out)
