"""dunestrobe's phase-domain model (NumPy, SciPy).

One step per reference cycle with the phase integrated exactly inside the cycle (loop.py), the
DCO, divider and detector from one corner's bench table (params.py; their equations in
plant.py, the loop's only copy), the logic mirrored from the logic's contract, docs/logic.md
(logic.py), the assumed reference clock (reference.py), the linearised loop as scipy.signal
systems (linear.py), deterministic jitter from the continuous phase and the jitter transfer
against amplitude (jitter.py), random jitter by source (noise.py) and the corner figures
(figures.py; `python3 -m model.figures PARAMS.json`).  Imports run one way: params, plant,
logic, reference -> loop -> linear, jitter -> noise (linear) -> figures.
"""
