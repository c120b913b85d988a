"""The bench runner: one corner, decks side by side, figures printed as `name = value`.

`Bench` runs plain ngspice decks from benches/ through dunestrobe.spice, each in its own
folder under $SIGNOFF_DIR (by hand: build/bench/MODE_CORNER), one ngspice process a worker and
one thread each; it collects failures so that the command exits non-zero after printing what
it has.  Used by the bench scripts bench_blocks and bench_loop; it imports neither.
"""
from __future__ import annotations

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import spice

ROOT = spice.ROOT
BENCHES = ROOT / "benches"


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
    def sim(self, deck: str, name: str, header: Path | None = None, **params) -> tuple[dict, Path]:
        """Run benches/DECK in its own folder; return (figures, folder).  header: a model header
        in place of the corner's (dunestrobe.temp's runs at another temperature)."""
        folder = self.folder / name
        text = spice.run(BENCHES / deck, folder, self.corner, params, header=header)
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
