"""Typed-in corner parameters until the blocks bench gives a full band table.

Built from the README's CI-2 figures (schematic) and the architecture's budgets, not from a
band table run: at tt band 27 holds 3.2 GHz at mid-scale integral, the coarse step is ~10 MHz
there, the tank runs from 3.52 GHz (band 0, I min) to ~2.85 GHz (band 63, I max); the tank's
capacitance is linear in the codes, so

    1/f^2 = [u00 + c0 b + c1 b (b - 1)/2] / s^2 + c_i * icode/4095     (1/GHz^2)

with u00 = 1/3.52^2, c0 = 5.195e-4, c1 = 3.368e-6 (band 27 mid-scale at 3.2 GHz, 10 MHz a
band there), s the corner's frequency scale (ss 0.965, ff 1.03: 3.2 GHz near band 15-16 at
ss and band ~36 at ff, as the loop bench's band choice found), c_i from the I LSB at 3.2 GHz
(README: 14.37 / 13.99 / 14.68 kHz), the P unit at 3.2 GHz from the C-V bench
(29.9 / 30.1 / 32.0 kHz, scaled as f^3 across bands), detector threshold 16 / 30 / 1 ps
(design review R14), P bank lag 0.49 / 0.68 / 0.35 ns and divider delay 0.62 / 0.80 / 0.49 ns
(README), detector noise 0 (until the noise bench gives it).
"""
from __future__ import annotations

import json
import sys
from pathlib import Path

import numpy as np

CORNERS = {
    #        s      I LSB Hz  P unit Hz  det_offset  pbank_lag  div_delay
    "tt": (1.000, 14.37e3, 29.9e3, 16e-12, 0.49e-9, 0.62e-9),
    "ss": (0.965, 13.99e3, 30.1e3, 30e-12, 0.68e-9, 0.80e-9),
    "ff": (1.030, 14.68e3, 32.0e3, 1e-12, 0.35e-9, 0.49e-9),
}
U00, C0, C1 = 1 / 3.52 ** 2, 5.195e-4, 3.368e-6
F0 = 3.2   # GHz


def typed_params(corner: str) -> dict:
    s, lsb, pu, off, lag, dd = CORNERS[corner]
    ci = 2 * lsb * 1e-9 * 4095 / F0 ** 3          # 1/GHz^2 over the I span
    bands = []
    for b in range(64):
        u = (U00 + C0 * b + C1 * b * (b - 1) / 2) / s ** 2
        fmin, fmax = 1 / np.sqrt(u), 1 / np.sqrt(u + ci)
        fc = 1 / np.sqrt(u + ci / 2)
        bands.append({"band": b, "f_imin_hz": float(fmin * 1e9), "f_imax_hz": float(fmax * 1e9),
                      "p_unit_hz": float(pu * (fc / F0) ** 3), "kind": "typed-in"})
    return {"corner": corner,
            "source": f"typed in (model/typed.py) from the README's CI-2 schematic figures and "
                      f"the architecture's budgets, {corner}; not a band table run",
            "tref_s": 10e-9, "n_div": 32, "f_target_hz": 3.2e9, "p_base": 68, "bands": bands,
            "det_offset_s": off, "det_sigma_s": 0.0, "pbank_lag_s": lag, "div_delay_s": dd}


if __name__ == "__main__":
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "tests/cases")
    for c in CORNERS:
        (out / f"model_params_{c}.json").write_text(json.dumps(typed_params(c), indent=1) + "\n")
        print(out / f"model_params_{c}.json")
