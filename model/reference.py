"""The reference clock the model assumes (an ASSUMPTION: the datasheet states it as the input
condition of every jitter figure; no bench measures a reference).

White phase noise L_ref = -150 dBc/Hz at f_ref = 100 MHz.  As time jitter of the reference's
edges it is white with a one-sided density 2 L_ref / (2 pi f_ref)^2 (s^2/Hz), and over
10 kHz to 50 MHz it integrates to sqrt(2 L_ref (50 MHz - 10 kHz)) / (2 pi f_ref) = 0.503 ps
rms.  The per-cycle model injects it as independent normal edge offsets of REF_RMS_S = 0.5 ps
rms (one a reference edge, a fixed seed), wherever a figure is taken in lock with noise;
the noise estimate (model.noise) takes L_ref itself.
"""
from __future__ import annotations

import numpy as np

REF_L_DBC_HZ = -150.0       # white phase noise of the reference (dBc/Hz)
REF_F_HZ = 100e6            # the reference's frequency
REF_RMS_S = 0.5e-12         # its edges' rms time jitter in the per-cycle model


def floor() -> dict:
    """The reference entry of model.noise's sources: {"l_dbc_hz", "f_hz"}."""
    return {"l_dbc_hz": REF_L_DBC_HZ, "f_hz": REF_F_HZ}


def white_edges(n: int, rms: float, seed: int) -> np.ndarray:
    """n + 2 edge offsets (s): white, normal, rms `rms`, from Generator(seed + 1000)."""
    return np.random.default_rng(seed + 1000).standard_normal(n + 2) * rms


def white_jitter(n: int, rms: float, seed: int):
    """jitter(i) -> s for loop.simulate: the edges of white_edges."""
    j = white_edges(n, rms, seed)
    return lambda i: float(j[i])
