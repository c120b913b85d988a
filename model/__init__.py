"""dunestrobe's phase-domain model (NumPy, SciPy).

One step per reference cycle with the phase integrated exactly inside the cycle (loop.py), the
DCO and detector from one corner's bench table (params.py, plant.py), the logic mirrored from
the logic's contract, docs/logic.md (logic.py), the linearised loop (linear.py) and the corner
figures (figures.py; `python3 -m model.figures PARAMS.json`).
"""
