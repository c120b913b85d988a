"""The figures of one signoff run, read back from its folder for the docs' generated tables.

A signoff run (`signoff run` or `signoff sim`) leaves build/signoff/NAME/: report.json (the
verdict and each row's figure) and, for each command bench, spec/BENCH/CORNER/command.log with
every `name = number` line the bench printed.  load_run(folder) returns

    {"verdict": "OPEN", "benches": {"blocks": {"tt": {"dj_pp_ps": 0.47, ...}, ...}, ...}}

A line that names a figure but whose value is not a number is garbled and raises ValueError;
other lines (comments, text) are skipped.  A folder without report.json is read for its benches
alone (a `signoff sim` folder) and its verdict is None.
"""
from __future__ import annotations

import json
import math
import re
import sys
from pathlib import Path

LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def parse_log(text: str, where: str = "log") -> dict:
    """The `name = number` lines of a bench's output; a non-numeric value raises."""
    out = {}
    for n, line in enumerate(text.splitlines(), 1):
        m = LINE.match(line.strip())
        if not m:
            continue
        try:
            v = float(m.group(2))
        except ValueError:
            raise ValueError(f"{where}:{n}: figure {m.group(1)} has no number: {m.group(2)!r}") from None
        out[m.group(1)] = v
    return out


def load_run(folder) -> dict:
    """Every command bench's figures in a signoff run folder, by bench and corner."""
    folder = Path(folder)
    spec = folder / "spec"
    if not spec.is_dir():
        raise FileNotFoundError(f"{folder}: no spec/ folder (not a signoff run)")
    benches: dict = {}
    for log in sorted(spec.glob("*/*/command.log")):
        bench, corner = log.parent.parent.name, log.parent.name
        benches.setdefault(bench, {})[corner] = parse_log(log.read_text(), str(log))
    if not benches:
        raise FileNotFoundError(f"{spec}: no bench's command.log")
    rep = folder / "report.json"
    verdict = json.loads(rep.read_text()).get("verdict") if rep.is_file() else None
    return {"verdict": verdict, "benches": benches}


def figure(run: dict, bench: str, corner: str, name: str) -> float:
    """One figure; a missing or non-finite one raises KeyError."""
    v = run["benches"].get(bench, {}).get(corner, {}).get(name)
    if v is None or not math.isfinite(v):
        raise KeyError(f"{bench}/{corner}: no figure {name}")
    return v


if __name__ == "__main__":
    r = load_run(sys.argv[1])
    for b, corners in r["benches"].items():
        for c, figs in corners.items():
            print(f"{b} {c}: {len(figs)} figures")
    print(f"verdict: {r['verdict']}")
