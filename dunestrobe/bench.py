"""The project's command bench: `python3 -m dunestrobe.bench blocks|loop|pbank|detector [--corner C]`.

As signoff's bench `blocks` it measures every analog block at $SIGNOFF_CORNER through
$SIGNOFF_HEADER and $SIGNOFF_NETLIST (bias, the DCO's bands around 3.2 GHz, the fine units,
the divider over the DCO's span, the detector and the P bank's delay) and prints the figures
that the rows read.  As bench `loop` it re-measures what the loop needs at the corner (the
DCO in the chosen band, the P bank's delay), then runs the settling run (benches/loop_settle.sp)
and the transistor run (benches/loop_tran.sp) side by side and prints `locked` and the
sub-figures that make it, each named by its run (settle_*, tran_*), and analog_power_mw.

Mode `detector` is an own check of design review R22 (not a signoff bench): div's edge at the
detector's pin, driven by the divider's own detector driver (benches/bbpd.sp, threshold only),
must be at least DIV_SLOPE_MIN mV/ps; the circuit fault div32_one_driver is caught by it.

Mode `pbank` is an own check of design review R1 (not a signoff bench): the P bank's delay
after the sampling edge (benches/pbank_delay.sp) must stay within R1_MAX_CYCLES of a reference
cycle, and the model's jitter transfer at the corner's typed-in parameters
(tests/cases/model_params_CORNER.json) with that delay is printed beside it, the row that such
a delay moves.  The circuit fault bbpd_outputs_swapped is caught by it.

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

from . import bench_blocks, bench_loop, spice
from .runner import Bench


R1_MAX_CYCLES = 0.15   # design review R1: the P bank moves ~0.15 cycle after the sample at most
DIV_SLOPE_MIN = 20.0   # design review R22: div's edge at the detector's pin (mV/ps) at least this,
                       # where the latch's ~0.2 mV memory of its last decision is 0.01 ps, the
                       # finest offset the detector sweep must decide right


def pbank_check(b: Bench) -> None:
    """Design review R1's own check: the P bank's delay after the sampling edge, and the
    model's jitter transfer with it (typed-in corner parameters, tests/cases/)."""
    import json

    from model import figures as model_figures
    from model import params as model_params
    r = b.many([("pbank_delay.sp", "pbank_delay", {})])[0]
    if r is None:
        b.fail("P bank lag: the P bank did not move within the reference cycle "
               "(benches/pbank_delay.sp gave no figure)")
        return
    f = r[0]
    for key in ("pbank_delay_ns", "pbank_delay_cycles", "pbank_line_delay_ns"):
        b.put(key, f[key])
    case = spice.ROOT / "tests/cases" / f"model_params_{b.corner}.json"
    d = json.loads(case.read_text())
    d["pbank_lag_s"] = f["pbank_delay_ns"] * 1e-9
    d["source"] = f"{d.get('source', '')}; P bank lag from this run"
    try:
        m = model_figures.corner_figures(model_params.load(d), seed=1)
        b.put("model_jtf_bw_mhz", m["jtf_bw_mhz"])
        b.put("model_jtf_peak_db", m["jtf_peak_db"])
    except ValueError as e:
        print(f"# the model can't take this lag: {e}", flush=True)
    if not f["pbank_delay_cycles"] <= R1_MAX_CYCLES:
        b.fail(f"P bank lag {f['pbank_delay_cycles']:.3f} cycle, over R1's {R1_MAX_CYCLES}")


def detector_check(b: Bench) -> None:
    """Design review R22's own check: the detector's div input driven by the divider's own
    detector driver and loads (benches/bbpd.sp, threshold only, at the transistor run's step):
    div's slope at the detector's pin must be at least DIV_SLOPE_MIN, and the threshold at the
    pins is printed beside it."""
    try:
        f = bench_loop.bbpd_threshold(b)    # the loop bench's own threshold-only run
    except (spice.SimError, RuntimeError) as e:
        b.fail(f"div slope: the detector bench gave no figure ({e})")
        return
    for key in ("div_slope_mv_per_ps", "dt_os_pin_ps"):
        b.put(f"bbpd_{key}", f[key])
    if not f["div_slope_mv_per_ps"] >= DIV_SLOPE_MIN:
        b.fail(f"div slope {f['div_slope_mv_per_ps']:.1f} mV/ps at the detector's pin, under "
               f"R22's {DIV_SLOPE_MIN}")


# ---- bench modes ------------------------------------------------------------------------
def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("mode", choices=["blocks", "loop", "pbank", "detector"])
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    a = ap.parse_args(argv)
    b = Bench(a.mode, a.corner)
    try:
        {"blocks": bench_blocks.run, "loop": bench_loop.run, "pbank": pbank_check,
         "detector": detector_check}[a.mode](b)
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
