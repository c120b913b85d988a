"""The crossings of the corners: `python3 -m dunestrobe.crossings` (`make crossings`).

Design review R27 and R34: the locked corners hold slow devices hot at low supply (ss) and
fast devices cold at high supply (ff), each with its passives moved the same way.  The
crossings are the combinations those corners don't hold; a fourth corner in CI would break
its CPU budget, so they run here, outside CI, each block's shortest bench once:

- ss_cold: ss devices, res and cap high, 1.71 V, -40 C.  The ss corner at ff's temperature:
  cold raises the slow devices' threshold, and 1.71 V (ss's own supply, the low end) leaves the
  least headroom for the DCO's start-up, the bias's start-up leg, the buffer and TSPC.
- ff_hot_low: ff devices, res and cap low, 1.71 V, 125 C.  The ff corner at ss's supply and
  temperature: fast devices with the least drive that hot and low give them, the most leakage.
- ff_rc_high: ff devices, res and cap high, 1.89 V, -40 C.  The ff corner with its passives
  swapped: fast devices against high resistance and capacitance (the bias's resistor, the
  res_high_po loads and feeds, the MIM bank).
- ss_rc_low: ss devices, res and cap low, 1.71 V, 125 C.  The ss corner with its passives
  swapped: slow devices against low resistance and capacitance.

Each crossing keeps a locked corner but for one part of it (its temperature, its supply and
temperature, or its passives), so a miss points at its cause.  The kit
moves res and cap together (its rescap files), as signoff's corners do.

The benches, one ngspice thread a run, each in build/crossings/<crossing>/<run>, at most
DUNESTROBE_WORKERS processes at once, through a header from spice.crossing_header_text and the
leaf netlist that CI simulates (the drawn coarse bank's extraction, build/pex/coarse_bank.spice
from `make layout`, in place of its schematic):
- bias: benches/bias.sp (currents on both supply ramps, start-up);
- DCO: benches/dco_bands_ac.sp (the small-signal band table of all 64 bands, scaled by the
  large/small-signal ratio of the process, dco.ratio_prior, an estimate: the blocks bench
  corrects it by transients at three bands, which this target leaves out for their cost) for
  the range, the overlap and the narrow step at the trim's code in the band that holds 3.2
  GHz; and
  benches/dco_startup.sp at band 63 (all on, the lowest Q) and band 0 for the start-up loop
  gain (the tail's 3 ms power-up transient and its RC control at band 63 only: powerup = 0
  at band 0); benches/dco_amp.sp at band 63 with I at max, the settled amplitude of the
  weakest case (the drawn bank with its tank metal);
- fine units: benches/fine_unit_cv.sp (the P unit and the I LSB at the tank's swing);
- divider: benches/divider.sp at 2.6 and 3.8 GHz (the ends of the DCO's span, R12), its tail
  current from this crossing's bias run (ib_div) in place of the bench's 50 uA;
- detector: benches/bbpd.sp (delays, threshold, the sign sweep to +-0.01 ps);
- P bank: benches/pbank_delay.sp (its delay after the sampling edge, R1);
- output buffer: benches/buffer.sp with BUFFER_SAMPLES fixed-seed mismatch samples (seeds
  1..30, as many as CI's duty row takes at the locked corners; --samples sets fewer);
- TSPC: benches/div_tspc.sp at 2.2 GHz (the first stage's target with 35% margin).
It prints one table: block, figure, the value at each crossing, and the row or design target
that the figure serves; then each run's CPU (its cpu.txt) by crossing, and the misses.  A run
that fails is printed as FAILED with its reason, never skipped; the command exits non-zero only
when a bench can't run (or gives no figure), and prints misses plainly with exit 0.
The table and every run's figures are also written to build/crossings/crossings.txt and
crossings.json.
"""
from __future__ import annotations

import argparse
import dataclasses
import json
import math
import os
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import dco, measure, spice

ROOT = spice.ROOT
BENCHES = ROOT / "benches"
EXTRACTED = {"coarse_bank": ROOT / "build/pex/coarse_bank.spice"}
BUFFER_SAMPLES = 30      # the duty row's own count: fewer can leave out its worst sample
K_MAX = 31              # rtl/ptrim.sv: the trim's code k is 1 .. 31


@dataclasses.dataclass(frozen=True)
class Crossing:
    name: str
    process: str
    res: str
    cap: str
    temp: float
    vdd: float

    def header(self, mismatch: bool = False, seed: int = 1) -> str:
        return spice.crossing_header_text(self.process, self.res, self.cap, self.temp,
                                          self.vdd, label=f"crossing {self.name}",
                                          mismatch=mismatch, seed=seed)


CROSSINGS = {c.name: c for c in (
    Crossing("ss_cold", "ss", "high", "high", -40, 1.71),
    Crossing("ff_hot_low", "ff", "low", "low", 125, 1.71),
    Crossing("ff_rc_high", "ff", "high", "high", -40, 1.89),
    Crossing("ss_rc_low", "ss", "low", "low", 125, 1.71),
)}


@dataclasses.dataclass(frozen=True)
class Job:
    block: str
    deck: str
    name: str
    params: tuple = ()
    mismatch: bool = False
    seed: int = 1
    cost: float = 10.0      # rough CPU seconds, to start the long runs first
    needs: tuple = ()       # (run, figure, param, scale): a parameter from another run's figure


# The divider's tail current comes from the crossing's own bias (ib_div on the slow ramp),
# not the bench's 50 uA: the bias follows res and temperature, which the crossings move apart.
DIV_TAIL = ("bias", "ib_div_ua", "ib", 1e-6)


def jobs(samples: int = BUFFER_SAMPLES) -> list[Job]:
    out = [Job("bias", "bias.sp", "bias", cost=15),
           Job("DCO", "dco_bands_ac.sp", "dco_bands_ac", cost=50),
           Job("DCO", "dco_startup.sp", "dco_startup_b63", (("band", 63),), cost=35),
           Job("DCO", "dco_startup.sp", "dco_startup_b0", (("band", 0), ("powerup", 0)),
               cost=35),
           Job("DCO", "dco_amp.sp", "dco_amp_b63", (("band", 63), ("imax", 1), ("tend", "18n")),
               cost=45),
           Job("fine units", "fine_unit_cv.sp", "fine_unit_cv", cost=5),
           Job("divider", "divider.sp", "divider_2p6", (("fin", "2.6e9"),), cost=30,
               needs=DIV_TAIL),
           Job("divider", "divider.sp", "divider_3p8", (("fin", "3.8e9"),), cost=30,
               needs=DIV_TAIL),
           Job("detector", "bbpd.sp", "bbpd", cost=160),
           Job("P bank", "pbank_delay.sp", "pbank_delay", cost=20),
           Job("TSPC", "div_tspc.sp", "div_tspc_2p2", (("fclk", "2.2e9"),), cost=3)]
    out += [Job("buffer", "buffer.sp", f"buffer_s{k}", mismatch=True, seed=k, cost=4)
            for k in range(1, samples + 1)]
    return out


def select(blocks=None, samples: int = BUFFER_SAMPLES) -> list[Job]:
    """The jobs of the blocks asked for (all when None), with the runs they take a parameter
    from (the report then prints those blocks' figures only)."""
    every = jobs(samples)
    if not blocks:
        return every
    names = {j.name for j in every if j.block in blocks}
    names |= {j.needs[0] for j in every if j.name in names and j.needs}
    return [j for j in every if j.name in names]


def netlist_text(extracted: dict = EXTRACTED) -> str:
    """The leaf netlist that CI simulates: a drawn leaf's extraction first (ngspice keeps a
    subcircuit's first definition), then the schematics of the others.  A drawn leaf whose
    extraction is missing raises FileNotFoundError (`make layout` builds it)."""
    parts = ["* leaf blocks (crossings): drawn leaves extracted, the rest schematic"]
    for leaf, path in extracted.items():
        if not Path(path).is_file():
            raise FileNotFoundError(f"no extraction of the drawn {leaf}: {path} (make layout)")
        parts.append(Path(path).read_text())
    for leaf in spice.LEAVES:
        p = ROOT / "spice" / f"{leaf}.sp"
        if leaf not in extracted and p.exists():
            parts.append(p.read_text())
    return "\n".join(parts) + "\n"


def needed_params(job: Job, got: dict | None) -> dict:
    """The parameter that a job takes from another run's figure (job.needs); raises Missing
    when that run failed or lacks the figure (the job then fails, never runs on a default)."""
    if not job.needs:
        return {}
    run, key, param, scale = job.needs
    v = fig({run: got} if got is not None else {}, run, key) * scale
    if not v > 0:
        raise Missing(f"{run}: {key} = {v / scale} is no current to run on")
    return {param: f"{v:.6g}"}


def run_one(c: Crossing, job: Job, out: Path, netlist: Path, needed=None) -> dict:
    """One bench at one crossing in its own folder: {"figures", "cpu", "error", "folder",
    "params"}.  needed: a future of the run that job.needs names (waited for here)."""
    folder = Path(out).resolve() / c.name / job.name
    netlist = Path(netlist).resolve()
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    res = {"figures": {}, "cpu": None, "error": None, "folder": str(folder), "params": {},
           "process": c.process}
    try:
        params = dict(job.params)
        params.update(needed_params(job, needed.result() if needed else None))
        res["params"] = params
        header = folder / "header.spice"
        header.write_text(c.header(job.mismatch, job.seed))
        text = spice.run(BENCHES / job.deck, folder, params=params or None,
                         header=header, netlist=netlist)
        res["figures"] = spice.figures(text)
    except (spice.SimError, ValueError, OSError, Missing) as e:
        res["error"] = str(e)
    cpu = folder / "cpu.txt"
    if cpu.exists():
        res["cpu"] = float(cpu.read_text())
    return res


# ---- the figures each block serves ----------------------------------------------------------
class Missing(Exception):
    """A figure that a run should have printed and didn't (the run failed or is garbled)."""


class Absent(Missing):
    """A run that ran cleanly without printing a figure: a failure for a figure with a target,
    "-" for an info figure (a deck prints less when its block stops, e.g. a divider that
    doesn't divide prints no power)."""


def fig(runs: dict, name: str, key: str) -> float:
    r = runs.get(name)
    if r is None or r["error"]:
        raise Missing(f"{name}: run failed" if r else f"{name}: not run")
    if key not in r["figures"]:
        raise Absent(f"{name}: no figure {key}")
    v = float(r["figures"][key])
    if not math.isfinite(v):
        raise Missing(f"{name}: {key} = {v}")
    return v


def dco_table(runs: dict) -> dict:
    """Range, overlap and the narrow step from the AC band table scaled by the large/small-signal
    prior of the crossing's process (dco.ratio_prior)."""
    r = runs.get("dco_bands_ac")
    if r is None or r["error"]:
        raise Missing("dco_bands_ac: run failed")
    try:
        table = dco.ac_table(r["figures"])
        rows = dco.corrected_table(table, dco.constant_fit(dco.ratio_prior(r.get("process"))))
        pairs = [(x["f_imax_hz"], x["f_imin_hz"]) for x in rows]
        _, omin = measure.overlap_pct(pairs)
        lo, hi = measure.cover(pairs, dco.F_TARGET)
    except ValueError as e:
        raise Missing(f"dco_bands_ac: {e}")
    u = (1 / dco.F_TARGET) ** 2
    centre = min(rows, key=lambda x: abs(((1 / x["f_imin_hz"]) ** 2
                                          + (1 / x["f_imax_hz"]) ** 2) / 2 - u))
    k = min(K_MAX, dco.k_for(centre["p_unit_hz"]))
    return {"cover_low_ghz": lo / 1e9, "cover_high_ghz": hi / 1e9, "overlap_min_pct": omin,
            "centre_band": centre["band"], "p_unit_khz": centre["p_unit_hz"] / 1e3,
            "pstep_khz": k * centre["p_unit_hz"] / 1e3, "k": k}


def buffer_duty(runs: dict, pick) -> float:
    names = sorted(n for n in runs if n.startswith("buffer_s"))
    if not names:
        raise Missing("buffer: no sample run")
    return pick(fig(runs, n, "duty_pct") for n in names)


def buffer_failed(runs: dict) -> float:
    """How many of the buffer's samples failed (a run that errs, e.g. a clock that never
    crosses 20% and 80% of the rail, has no duty to read)."""
    names = [n for n in runs if n.startswith("buffer_s")]
    if not names:
        raise Missing("buffer: no sample run")
    return float(sum(1 for n in names if runs[n]["error"]))


def buffer_read(runs: dict, pick) -> float:
    """The worst duty among the samples that ran (info beside the row's every-sample figure)."""
    vals = [float(runs[n]["figures"]["duty_pct"]) for n in runs if n.startswith("buffer_s")
            and not runs[n]["error"] and "duty_pct" in runs[n]["figures"]]
    if not vals:
        raise Missing("buffer: no sample read")
    return pick(vals)


def between(lo=None, hi=None):
    return lambda v: (lo is None or v >= lo) and (hi is None or v <= hi)


# (block, figure, value from a crossing's runs, target text, holds(value), kind, serves)
# kind: "row" (a binding row of the specification), "spec" (the specification's text, no row),
# "design" (architecture.md's or a review's target), "works" (the block does its job at all:
# a miss here means the block stops working), "control" (a known answer), "info".
FIGURES = [
    ("bias", "ib_dco, slow ramp (uA)", lambda r: fig(r, "bias", "ib_dco_ua"), "40 .. 60",
     between(40, 60), "design", "bias +-20% over corners (architecture)"),
    ("bias", "ib_div, slow ramp (uA)", lambda r: fig(r, "bias", "ib_div_ua"), "40 .. 60",
     between(40, 60), "design", "bias +-20% over corners (architecture)"),
    ("bias", "ib_dco, fast ramp (uA)", lambda r: fig(r, "bias", "ib_dco_fast_ua"), "40 .. 60",
     between(40, 60), "design", "bias +-20% over corners (architecture)"),
    ("bias", "started, both ramps", lambda r: fig(r, "bias", "started"), "1",
     between(1, 1), "works", "starts on every supply ramp and corner"),
    ("bias", "supply at start-up (V)", lambda r: fig(r, "bias", "vdd_start_v"), "",
     None, "info", ""),
    ("bias", "power (mW)", lambda r: fig(r, "bias", "bias_power_mw"), "<= 0.4",
     between(None, 0.4), "design", "bias <= 0.4 mW (architecture)"),
    ("DCO", "covered low (GHz), AC x prior", lambda r: dco_table(r)["cover_low_ghz"],
     "<= 3.12", between(None, 3.12), "row", "range_low (estimate: AC table)"),
    ("DCO", "covered high (GHz), AC x prior", lambda r: dco_table(r)["cover_high_ghz"],
     ">= 3.28", between(3.28, None), "row", "range_high (estimate: AC table)"),
    ("DCO", "least band overlap (%)", lambda r: dco_table(r)["overlap_min_pct"], ">= 20",
     between(20, None), "row", "band_overlap (estimate: AC table)"),
    ("DCO", "band holding 3.2 GHz", lambda r: dco_table(r)["centre_band"], "", None, "info",
     ""),
    ("DCO", "P unit there (kHz), AC", lambda r: dco_table(r)["p_unit_khz"], "26 .. 32",
     between(26, 32), "design", "P unit (architecture)"),
    ("DCO", "narrow step k x unit (kHz)", lambda r: dco_table(r)["pstep_khz"], "120 .. 180",
     between(120, 180), "row", "pstep (estimate: AC unit, k = round(150/unit), <= 31)"),
    ("DCO", "control: P 68 read again (kHz)", lambda r: fig(r, "dco_bands_ac", "ac_p_zero_khz"),
     "0 +- 1", between(-1, 1), "control", "dco_bands_ac's known answer"),
    ("DCO", "start-up loop gain, band 63", lambda r: fig(r, "dco_startup_b63", "loop_gain"),
     ">= 2 (1: stops)", between(2, None), "design", "start-up gm*Rp >= 2 (architecture)"),
    ("DCO", "start-up loop gain, band 0", lambda r: fig(r, "dco_startup_b0", "loop_gain"),
     ">= 2 (1: stops)", between(2, None), "design", "start-up gm*Rp >= 2 (architecture)"),
    ("DCO", "oscillates at band 63 (gain > 1)",
     lambda r: float(fig(r, "dco_startup_b63", "loop_gain") > 1), "1", between(1, 1), "works",
     "the DCO starts"),
    ("DCO", "oscillates at band 0 (gain > 1)",
     lambda r: float(fig(r, "dco_startup_b0", "loop_gain") > 1), "1", between(1, 1), "works",
     "the DCO starts"),
    ("DCO", "small-signal f0, band 63 (GHz)", lambda r: fig(r, "dco_startup_b63", "f0_ghz"),
     "", None, "info", ""),
    ("DCO", "small-signal f0, band 0 (GHz)", lambda r: fig(r, "dco_startup_b0", "f0_ghz"),
     "", None, "info", ""),
    ("DCO", "amplitude, band 63 at I max (V peak diff.)",
     lambda r: fig(r, "dco_amp_b63", "amp_v"), "", None, "info", ""),
    ("DCO", "amplitude settled, band 63 (last two windows, %)",
     lambda r: abs(fig(r, "dco_amp_b63", "amp_v") / fig(r, "dco_amp_b63", "amp_early_v") - 1)
     * 100, "<= 1", between(None, 1), "works", "the amplitude read is the settled one"),
    ("DCO", "control: 1 V sine (V)", lambda r: fig(r, "dco_amp_b63", "ctl_amp_v"),
     "1 +- 0.005", between(0.995, 1.005), "control", "dco_amp's known answer"),
    ("DCO", "tail current, band 63 (mA)", lambda r: fig(r, "dco_startup_b63", "tail_ma"),
     "<= 5", between(None, 5), "design", "tail <= 5 mA (architecture)"),
    ("DCO", "tail settles, power-up (us)", lambda r: fig(r, "dco_startup_b63", "tail_settle_us"),
     "", None, "info", ""),
    ("DCO", "control: RC settles (us)", lambda r: fig(r, "dco_startup_b63", "ctrl_settle_us"),
     "460.5 +- 1%", between(455.9, 465.1), "control", "dco_startup's known answer"),
    ("fine units", "P unit at 1.0 V diff. (kHz)", lambda r: fig(r, "fine_unit_cv", "punit_a50_khz"),
     "26 .. 32", between(26, 32), "design", "P unit (architecture)"),
    ("fine units", "I LSB at 1.0 V diff. (kHz)", lambda r: fig(r, "fine_unit_cv", "iunit_a50_khz"),
     "", None, "info", ""),
    ("fine units", "I LSB over P unit",
     lambda r: fig(r, "fine_unit_cv", "iunit_a50_khz") / fig(r, "fine_unit_cv", "punit_a50_khz"),
     "<= 0.5", between(0, 0.5), "spec", "the integral unit at most half the P unit"),
    ("fine units", "I LSB over P unit, worst point",
     lambda r: max(fig(r, "fine_unit_cv", f"i_to_p_{p}") for p in FINE_POINTS),
     "<= 0.45", between(0, 0.45), "design",
     "the integral unit at most half the P unit, with margin (R38), at the tank's swing and "
     "common mode"),
    ("fine units", "control: 1 fF a side (fF)",
     lambda r: fig(r, "fine_unit_cv", "cref_diff") * 1e15,
     "0.5 +- 1%", between(0.495, 0.505), "control", "fine_unit_cv's known answer"),
    ("divider", "divides 2.6 GHz", lambda r: fig(r, "divider_2p6", "div_ok"), "1",
     between(1, 1), "works", "divides the DCO's span (R12)"),
    ("divider", "divides 3.8 GHz", lambda r: fig(r, "divider_3p8", "div_ok"), "1",
     between(1, 1), "works", "divides the DCO's span (R12)"),
    ("divider", "tail current, from the bias (uA)",
     lambda r: float(r["divider_3p8"]["params"]["ib"]) * 1e6 if "ib" in
     r.get("divider_3p8", {}).get("params", {}) else fig(r, "divider_3p8", "ib_missing"),
     "", None, "info", ""),
    ("divider", "delay at 2.6 GHz (ns)", lambda r: fig(r, "divider_2p6", "delay_ns"), "",
     None, "info", ""),
    ("divider", "power at 3.8 GHz (mW)", lambda r: fig(r, "divider_3p8", "p_divider_mw"), "",
     None, "info", ""),
    ("detector", "wrong signs at +-20 .. +-0.01 ps", lambda r: fig(r, "bbpd", "sweep_errors"),
     "0", between(0, 0), "design", "no wrong sign to 0.01 ps (R22; pending crossing_bbpd_ss_cold)"),
    ("detector", "wrong signs at +-0.001 ps", lambda r: fig(r, "bbpd", "fine_misses"), "",
     None, "info", ""),
    ("detector", "ref to early_raw (ns)", lambda r: fig(r, "bbpd", "clk_to_early_raw_ns"),
     "<= 0.3", between(None, 0.3), "design", "P bank's selects within ~0.3 ns (architecture)"),
    ("detector", "early settled before logic edge (ns)",
     lambda r: fig(r, "bbpd", "early_margin_ns"), "> 0", between(0, None), "works",
     "the logic samples a settled decision"),
    ("detector", "threshold at the pins (ps)", lambda r: fig(r, "bbpd", "dt_os_pin_ps"), "",
     None, "info", ""),
    ("detector", "given dt's errors", lambda r: fig(r, "bbpd", "given_dt_errors"), "0",
     between(0, 0), "works", "decisions agree, early_raw switches"),
    ("P bank", "delay after the sampling edge (cycle)",
     lambda r: fig(r, "pbank_delay", "pbank_delay_cycles"), "<= 0.15", between(None, 0.15),
     "design", "R1 (the model's jitter transfer)"),
    ("P bank", "delay (ns)", lambda r: fig(r, "pbank_delay", "pbank_delay_ns"), "", None,
     "info", ""),
    ("buffer", "duty, lowest sample (%)", lambda r: buffer_duty(r, min), "47 .. 53",
     between(47, 53), "row", "duty (every sample)"),
    ("buffer", "duty, highest sample (%)", lambda r: buffer_duty(r, max), "47 .. 53",
     between(47, 53), "row", "duty (every sample)"),
    ("buffer", "samples whose run failed", buffer_failed, "0", between(0, 0), "works",
     "a rail-to-rail clock in every sample"),
    ("buffer", "duty, lowest of those read (%)", lambda r: buffer_read(r, min), "", None, "info",
     ""),
    ("buffer", "duty, highest of those read (%)", lambda r: buffer_read(r, max), "", None,
     "info", ""),
    ("TSPC", "toggles at 2.2 GHz", lambda r: fig(r, "div_tspc_2p2", "tspc_ok"), "1",
     between(1, 1), "works", "first stage at 1.6 GHz + 35% (architecture)"),
]


# benches/fine_unit_cv.sp's points: three swings at the middle of the tank's common mode, and
# the 1.0 V swing at the ends of its range (1.05 and 1.35 V)
FINE_POINTS = ("a40", "a50", "a70", "c105", "c135")


def evaluate(runs: dict, figures=None) -> list[dict]:
    """Each figure of FIGURES (or of figures) at one crossing: value (None when its run
    failed), status ("ok", "miss", "stops", "failed", "info") and the reason of a failure."""
    out = []
    for block, label, get, target, holds, kind, serves in figures or FIGURES:
        try:
            v = float(get(runs))
        except Absent as e:
            out.append({"value": None, "status": "absent" if holds is None else "failed",
                        "why": str(e)})
            continue
        except Missing as e:
            out.append({"value": None, "status": "failed", "why": str(e)})
            continue
        if holds is None:
            status = "info"
        elif holds(v):
            status = "ok"
        else:
            status = "stops" if kind == "works" else "miss"
        out.append({"value": v, "status": status, "why": ""})
    return out


def cell(e: dict) -> str:
    if e["status"] == "failed":
        return "FAILED"
    if e["status"] == "absent":
        return "-"
    v = e["value"]
    s = f"{v:.4g}" if abs(v) < 1e5 else f"{v:.3e}"
    return s + {"miss": " MISS", "stops": " STOPS"}.get(e["status"], "")


def report(results: dict, samples: int, blocks=None) -> tuple[str, bool]:
    """The table, the CPU and the misses as text; and whether every bench ran.  blocks: the
    blocks whose figures are printed (all when None)."""
    FIGS = [f for f in FIGURES if not blocks or f[0] in blocks]
    names = list(results)
    evals = {c: evaluate(results[c], FIGS) for c in names}
    w = max(14, *(len(n) + 1 for n in names))
    lines = ["Crossings of the corners (design review R27, R34): each block's shortest bench "
             "once; schematic but for the coarse bank (extracted)"]
    for c in names:
        x = CROSSINGS[c]
        lines.append(f"  {c}: {x.process} devices, res {x.res}, cap {x.cap}, {x.vdd:g} V, "
                     f"{x.temp:g} C")
    if samples:
        lines.append(f"  buffer: {samples} fixed-seed mismatch samples (seeds 1..{samples}) "
                     "a crossing")
    lines.append("")
    head = f"{'block':<11}{'figure':<40}" + "".join(f"{c:>{w}}" for c in names) + \
        f"  {'target':<16}{'kind':<8}serves"
    lines += [head, "-" * len(head)]
    for i, (block, label, _, target, _, kind, serves) in enumerate(FIGS):
        lines.append(f"{block:<11}{label:<40}" +
                     "".join(f"{cell(evals[c][i]):>{w}}" for c in names) +
                     f"  {target:<16}{kind:<8}{serves}")
    # CPU: each run's own (cpu.txt), the buffer's samples summed
    lines += ["", "CPU of each run (s, user + sys of its ngspice process, cpu.txt)"]
    runs = list(dict.fromkeys("buffer (all samples)" if n.startswith("buffer_s") else n
                              for c in names for n in results[c]))
    head = f"{'run':<24}" + "".join(f"{c:>{w}}" for c in names)
    lines += [head, "-" * len(head)]
    totals = {c: 0.0 for c in names}
    for n in runs:
        row = f"{n:<24}"
        for c in names:
            keys = [k for k in results[c] if (k.startswith("buffer_s") if n.startswith("buffer")
                                               else k == n)]
            cpus = [results[c][k]["cpu"] for k in keys]
            if not keys or any(v is None for v in cpus):
                row += f"{'-':>{w}}"
                continue
            totals[c] += sum(cpus)
            row += f"{sum(cpus):>{w}.1f}"
        lines.append(row)
    lines.append(f"{'total':<24}" + "".join(f"{totals[c]:>{w}.1f}" for c in names))
    lines.append(f"all crossings: {sum(totals.values()):.1f} s of CPU")
    # failures and misses, plainly
    failed = [(c, n, r["error"]) for c in names for n, r in results[c].items() if r["error"]]
    lines.append("")
    if failed:
        lines.append("RUNS THAT FAILED:")
        lines += [f"  {c} {n}: {err}" for c, n, err in failed]
    missing = [(c, FIGS[i][1], e["why"]) for c in names for i, e in enumerate(evals[c])
               if e["status"] == "failed"]
    if missing and not failed:
        lines.append("FIGURES NOT READ:")
        lines += [f"  {c} {lab}: {why}" for c, lab, why in missing]
    misses = [(c, FIGS[i], e) for c in names for i, e in enumerate(evals[c])
              if e["status"] in ("miss", "stops")]
    if misses:
        lines.append("MISSES:")
        for c, f, e in misses:
            what = "STOPS WORKING" if e["status"] == "stops" else f"misses its {f[5]} target"
            lines.append(f"  {c}: {f[0]} {f[1]} = {e['value']:.4g} ({f[3]}): {what}; {f[6]}")
    else:
        lines.append("no misses" + (" among the figures read" if missing else ""))
    return "\n".join(lines) + "\n", not (failed or missing)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--crossing", action="append", choices=sorted(CROSSINGS),
                    help="run only this crossing (repeatable; default all)")
    ap.add_argument("--block", action="append", choices=sorted({j.block for j in jobs()}),
                    help="run only this block's benches (repeatable; default all)")
    ap.add_argument("--samples", type=int, default=BUFFER_SAMPLES,
                    help="the buffer's mismatch samples a crossing")
    ap.add_argument("--out", default=str(ROOT / "build/crossings"))
    ap.add_argument("--report", action="store_true",
                    help="print the table again from OUT/crossings.json, running nothing")
    a = ap.parse_args(argv)
    if a.samples < 1:
        ap.error("--samples must be at least 1")
    names = a.crossing or list(CROSSINGS)
    out = Path(a.out).resolve()
    if a.report:
        d = json.loads((out / "crossings.json").read_text())
        results = {c: d["runs"][c] for c in d["crossings"]}
        samples = len([k for k in next(iter(results.values())) if k.startswith("buffer_s")])
        text, ok = report(results, samples, d.get("blocks"))
        sys.stdout.write(text)
        return 0 if ok else 1
    n = os.environ.get("DUNESTROBE_WORKERS")
    workers = int(n) if n else max(2, (os.cpu_count() or 2) * 3 // 8)
    try:
        for c in names:                  # every header can be written before anything runs
            CROSSINGS[c].header()
        text = netlist_text()
    except (ValueError, FileNotFoundError) as e:
        print(f"crossings: can't run: {e}", file=sys.stderr)
        return 1
    out.mkdir(parents=True, exist_ok=True)
    netlist = out / "cells.spice"
    netlist.write_text(text)
    todo = [(CROSSINGS[c], j) for c in names for j in select(a.block, a.samples)]
    # the runs that others take a parameter from go first (the pool takes jobs in order, so a
    # run that waits for one never waits for a job still queued behind it), then the longest
    needed = {j.needs[0] for _, j in todo if j.needs}
    todo.sort(key=lambda cj: (cj[1].name not in needed, -cj[1].cost))
    print(f"# crossings: {len(todo)} runs at {len(names)} crossings, {workers} at once, "
          f"in {out}", flush=True)
    futs = {}
    with ThreadPoolExecutor(workers) as pool:
        for c, j in todo:
            dep = futs.get((c.name, j.needs[0])) if j.needs else None
            futs[(c.name, j.name)] = pool.submit(run_one, c, j, out, netlist, dep)
    results = {c: {} for c in names}
    for (c, name), f in futs.items():
        results[c][name] = f.result()
    for c in names:                      # the runs of a crossing in the order jobs() lists
        order = [j.name for j in select(a.block, a.samples)]
        results[c] = {k: results[c][k] for k in order}
    text, ok = report(results, a.samples, a.block)
    sys.stdout.write(text)
    (out / "crossings.txt").write_text(text)
    (out / "crossings.json").write_text(json.dumps(
        {"crossings": {c: dataclasses.asdict(CROSSINGS[c]) for c in names},
         "blocks": a.block,
         "runs": results}, indent=1) + "\n")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
