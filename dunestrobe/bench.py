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

from . import bench_blocks, bench_loop
from .runner import Bench


# ---- bench modes ------------------------------------------------------------------------
def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("mode", choices=["blocks", "loop"])
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    a = ap.parse_args(argv)
    b = Bench(a.mode, a.corner)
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
