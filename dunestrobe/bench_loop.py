"""Bench `loop`: what the loop needs at the corner, the settling run and the transistor run.

1. Side by side: the small-signal band table (benches/dco_bands_ac.sp), then the DCO's tuning
   in the band that holds 3.2 GHz nearest mid-scale (benches/loop_fit.sp: one transient at the
   transistor run's own step, P states alternated with I held, then an I step; further bands
   only if 3.2 GHz is out of the I bank's comfortable reach); and the P bank's delay
   (benches/pbank_delay.sp), then the detector bench's threshold (benches/bbpd.sp, the search
   alone: sweep = 2), where the transistor run starts and printed beside its loop's threshold.
2. Side by side:
   - the transistor run (benches/loop_tran.sp): ONE run that reads the DCO's frequency at its
     own step, sets the integral code the transistor DCO needs and starts the reference at the
     detector bench's threshold (ngspice stop / alter / resume), holds wide gear, and steps
     the reference 20 ps late after NSTEP cycles; NCYC edges;
   - the settling run (benches/loop_settle.sp): the behavioural DCO and divider with the fit
     (trap's offset at the fit's step taken out), the transistor detector, the logic in
     d_cosim (div32 into its lock detector's count), from the band and an integral code 0.5 MHz
     off, with the divided clock 1.25 ns late, through wide gear and the gear shift to narrow
     gear; it stops itself 210 reference cycles after the lock flag rises.  Its phase error is
     the model's exact phase at the reference's exact edges (the source's edge times plus the
     buffer's delay, one median for the run: loop.exact_ref_edges); the reading at the
     recorded crossings is printed beside it (settle_hold_pp_interp_ps, one release);
   then the divider's delay (benches/divider.sp), for the model's parameters only.
3. Figures: loop_* (loop_bbpd_threshold_ps: the detector bench's), settle_* (with
   settle_hold_model_pp_ps, the model's noiseless hold of the settling run's own case,
   settle_model_params, and settle_hold_minus_model_ps: printed, gating nothing), tran_*
   (tran_threshold_ps: the start's, tran_inloop_threshold_ps: the run's loop's), analog_power_mw,
   locked (the row lock_typical's
   definition; the step's correction is judged against the run's own course without the
   step, dunestrobe.loop.step_judge), and model_error_pct (the model's course of the same case,
   model.loop.step_run, from parameters this bench measured, started as the run was: its first
   error, its DCO's offset from 3.2 GHz and creep over the cycles before the step, its limit
   cycle's phase at the step): the run's own decisions replayed through the model's plant,
   the model's P unit, P bank delay and I gain against what the run's course shows and its
   detector's decisions against the run's (model_replay, design review R35); the rate of
   return beside it as model_recovery_error_pct; not printed if the model can't run).
"""
from __future__ import annotations

import json
import os
import sys
import threading
import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import dco, loop, measure, spice
from .dco import F_TARGET, P_BASE, f_of, k_for, unit_steps, wide_codes
from .runner import BENCHES, Bench

# ---- the fit (benches/loop_fit.sp) -------------------------------------------------------
FIT_IA, FIT_DI = 2048, 512   # I codes of the fit: mid-scale, and 8 thermometer lines more
FIT_PH, FIT_PL = wide_codes(5)  # its P states: the wide gear's own codes at k = 5, B +- 40 (108 /
                             # 28, an 80-unit step, ~2.3 MHz), so the P unit the model and the
                             # transistor run's start take is the wide step itself / 80 (the
                             # window-to-window wander of ~0.1-0.2 MHz read 17% of a 20-unit step
                             # in the control, tt b26; B +- 20 was used before this issue)
P_ZERO_TOL = 0.1             # the fit's control (one P state read twice) within 10% of its step
I_REACH = (400, 3700)        # the integral codes a band must hold 3.2 GHz between

# ---- the transistor run (benches/loop_tran.sp) -------------------------------------------
TMAX = "6.25p"          # trap's fixed maximum step: T/50 at 3.2 GHz (docs/failures.md has its notes)
T_PRE = "18n"           # the first stop: the DCO's code is read over the 3 ns before it (its tail
                        # gate is held settled until 12 ns, benches/dco_settled.inc)
N_TH = 0                # no threshold search in the run: it starts at the detector bench's
NSTEP, NCYC = 11, 26    # 26 reference edges (25 cycles, R8), the 20 ps step after edge 11
TSTEP = 20e-12

# ---- the settling run (benches/loop_settle.sp) -------------------------------------------
SETTLE_I_OFFSET_HZ = -0.5e6
SETTLE_TSTOP = "60u"    # a cap: the run stops itself 210 cycles after the lock flag rises (with
                        # windows of 256 and NARROW's first 512 edges masked, the flag rises at
                        # ~21 us in the model at tt; twice the count windows' time in hand)
SETTLE_TMAX = "200p"    # the settling run's maximum step: its divided clock's edges are the
                        # square source's breakpoints, so the step needs only to keep the
                        # reference's recorded crossings within loop.REF_SPREAD_MAX (tt: 5.9 ps
                        # at 200p, 21 ps at 500p)
SETTLE_PHASE = -0.125   # the divided clock starts 0.125 of a cycle late (0.99 to 1.02 ns at the
                        # detector at -0.115 in the CI run: its offset and buffer delays eat ~0.1 ns)
SETTLE_T_FROM = 15e-9   # the settling run's phase is read from the first reference edge after the
                        # logic's reset (benches/loop_settle.sp: trst)
SETTLE_I_DELAY = 210e-12  # the settling run's I lines reach its DCO this long after a reference
                          # edge: d_cosim's delay (200 ps) and half the DAC bridge's 20 ps edge
                          # (benches/loop_settle.sp; tests/test_loop.py reads them there)
SETTLE_MODEL_NMAX = 12000  # the model's settling course: at most 120 us, twice the run's cap


# ---- running the loop's decks ------------------------------------------------------------
def run_deck(deck: Path, folder: Path, corner: str, params: dict, timeout: int = 7200,
             logic: Path | None = None) -> str:
    """Run one loop deck in its own folder, as dunestrobe.spice.run does (signoff's header and
    netlist, or a by-hand pair for the corner), with two differences: the logic's d_cosim
    library is copied into the folder first (a rebuild of build/rtl during a run can't pull
    it from under ngspice), and the pause lines of a deck that stops itself are allowed.
    logic: another build of the library (a by-hand comparison); build/rtl's by default.
    Returns ngspice's standard output; raises spice.SimError."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = Path(os.environ["SIGNOFF_HEADER"]) if os.environ.get("SIGNOFF_HEADER") else None
    netlist = Path(os.environ["SIGNOFF_NETLIST"]) if os.environ.get("SIGNOFF_NETLIST") else None
    if header is None:
        header = folder / "header.spice"
        header.write_text(spice.header_text(corner))
    if netlist is None:
        netlist = folder / "cells.spice"
        netlist.write_text(spice.netlist_text())
    sp = spice.prepare(Path(deck), folder, header, netlist, params)
    lib = spice.ROOT / "build/rtl/cosim_top.so"
    text = sp.read_text()
    if str(lib) in text:
        if not lib.is_file():
            raise spice.SimError(f"no logic library {lib}: run `make rtl`")
        shutil.copyfile(logic or lib, folder / "cosim_top.so")
        sp.write_text(text.replace(str(lib), str(folder / "cosim_top.so")))
    out, log = spice.ngspice(sp, timeout, Path(deck).name)
    bad = spice._ERR.search(spice.PAUSE_LINES.sub("", log))
    if bad:
        raise spice.SimError(f"{deck}: '{bad.group(0).strip()}'; see {folder / 'run.log'}")
    return out


def sim(b: Bench, deck: str, name: str, **params) -> tuple[dict, Path]:
    """Bench.sim through run_deck: (figures, folder)."""
    folder = b.folder / name
    text = run_deck(BENCHES / deck, folder, b.corner, params)
    return spice.figures(text), folder


def tran_lines(band: int, ipre: int, k: int) -> tuple[str, list[int]]:
    """Kit buffers for the lines that may move in the transistor run, tie cells for the rest.

    The run sets its own integral code at its stop (the code its DCO needs, within three
    thermometer units, 192 LSB, of the preset from the fit at the same step; the deck fails
    past that), and the wide gear then moves it by 2 LSB a decision (KI_WIDE, R16) over the
    run's 25 cycles; so the six binary lines and the thermometer lines c-3 .. c+3 are
    buffered; band, phi and plo (wide gear, fixed k) and the other thermometer lines are tied.
    Returns the include text and the buffered thermometer lines.
    """
    if not 0 <= ipre <= 4095:
        raise ValueError(f"integral preset {ipre} outside 0..4095")
    c = ipre >> 6
    moving = [j for j in range(c - 3, c + 4) if 0 <= j < 63]
    phi, plo = wide_codes(k)
    out = ["* tran_lines.inc: bank line drivers for one transistor run (written by the loop bench)",
           f"* preset band {band}, icode {ipre}, k {k}: buffered t{moving[0]}..t{moving[-1]}, ib0..ib5"]

    def buf(src, dst):
        out.append(f"xd_{dst} {src} 0 0 vdd vdd {dst} sky130_fd_sc_hd__buf_2")

    def tie(dst, value):
        out.append(f"xt_{dst} 0 0 vdd vdd {dst}_hi {dst}_lo sky130_fd_sc_hd__conb_1")
        out.append(f"r_{dst} {dst}_{'hi' if value else 'lo'} {dst} 1")
    for j in range(63):
        if j in moving:
            buf(f"t{j}", f"t{j}_l")
        else:
            tie(f"t{j}_l", int(c > j))
    for i in range(6):
        buf(f"ib{i}", f"ib{i}_l")
        tie(f"b{i}_l", (band >> i) & 1)
    for i in range(7):
        tie(f"phi{i}_l", (phi >> i) & 1)
        tie(f"plo{i}_l", (plo >> i) & 1)
    return "\n".join(out) + "\n", moving


def read_slow(folder, vdd) -> tuple[np.ndarray, dict]:
    """The logic's outputs in the transistor run (tran_slow.txt: gear, ic0..11, band0..5,
    phi0..6, plo0..6 on a 0.5 ns grid) as numbers: (t, {gear, icode, band, phi, plo})."""
    t, cols = measure.read_wrdata(folder / "tran_slow.txt", 1 + 12 + 6 + 14)
    hi = lambda v: (v > vdd / 2).astype(int)
    word = lambda first, n: sum(hi(cols[first + i]) << i for i in range(n))
    return t, {"gear": hi(cols[0]), "icode": word(1, 12), "band": word(13, 6),
               "phi": word(19, 7), "plo": word(26, 7)}


def check_ties(b: Bench, t, lines: dict, band, ipre, k, moving, t_end) -> int:
    """1 when the logic's outputs (read_slow) never differed from the tied lines over the run
    (to t_end: the run stops itself before its .tran's end, and `linearize` fills the rest with
    zeros)."""
    # from 1 ns on: before its first event (d_cosim's 200 ps) the logic's bridges read undefined
    keep = (t >= 1e-9) & (t <= t_end)
    gear, icode, bandv, phiv, plov = (lines[x][keep] for x in ("gear", "icode", "band", "phi", "plo"))
    c = icode >> 6
    ok = True
    for j in range(63):
        if j not in moving and np.any((c > j).astype(int) != int((ipre >> 6) > j)):
            b.fail(f"transistor run: thermometer line t{j} moved while tied")
            ok = False
    phi, plo = wide_codes(k)
    want = {"band": (bandv, band), "phi": (phiv, phi), "plo": (plov, plo)}
    for name, (v, w) in want.items():
        if np.any(v != w):
            b.fail(f"transistor run: the logic's {name} differed from its tie value {w}")
            ok = False
    if np.any(gear != 1):
        b.fail("transistor run: the logic left wide gear")
        ok = False
    return int(ok)


def fit_states(fig: dict, ia: int, ib: int, ph: int, pl: int, tmax_s: float | None = None) -> dict:
    """The band's tuning from benches/loop_fit.sp's windows: 1/f^2 (1/GHz^2) linear in the I
    and P codes, fitted to f at (ia, plo), (ia, phi) and (ib, plo).

    f at plo = (f0 + 2 f2 + f4)/4 and at phi = (f1 + f3)/2 (a linear drift cancels); the I
    step from f4 (ia) to f5 (ib).  With tmax_s, each frequency is first corrected by trap's
    offset at its own steps a cycle (measure.trap_error_ppm: -pi^2/(3 N^2)), so the fit is the
    DCO's, not the step's.  Returns ua, ub, ud, i_target (P at B, 3.2 GHz), p_unit_hz,
    i_lsb_hz, p_zero_hz (the control: the plo state read twice, less nothing) and p_step_hz;
    raises ValueError on a missing, garbled or wrong-signed figure or a control off zero.
    """
    f = []
    for w in range(6):
        key = f"f_w{w}_ghz"
        if key not in fig:
            raise ValueError(f"loop_fit: no figure {key}")
        v = float(fig[key]) * 1e9
        if not (np.isfinite(v) and v > 0):
            raise ValueError(f"loop_fit: {key} = {v}")
        if tmax_s is not None:
            v = v / (1 + measure.trap_error_ppm(1 / (v * tmax_s)) * 1e-6)
        f.append(v)
    if not (ib != ia and ph > pl):
        raise ValueError("loop_fit: need two I codes and phi above plo")
    f_lo = (f[0] + 2 * f[2] + f[4]) / 4
    f_hi = (f[1] + f[3]) / 2
    zero = (f[0] + f[4]) / 2 - f[2]
    u = lambda x: (1e9 / x) ** 2
    ud = (u(f_hi) - u(f_lo)) / (ph - pl)
    ub = (u(f[5]) - u(f[4])) / (ib - ia)
    if not (ud > 0 and ub > 0):
        raise ValueError("loop_fit: the P or I step has the wrong sign or none (a line at 1 "
                         "must lower f)")
    if abs(zero) > P_ZERO_TOL * (f_lo - f_hi):
        raise ValueError(f"loop_fit: the control (plo read twice) differs by {zero / 1e3:.1f} kHz, "
                         f"over {P_ZERO_TOL:.0%} of the P step {(f_lo - f_hi) / 1e3:.1f} kHz")
    ua = u(f_lo) - ub * ia - ud * pl
    fit = {"ua": ua, "ub": ub, "ud": ud}
    fit["i_target"] = (u(F_TARGET) - ua - ud * P_BASE) / ub
    fit["p_unit_hz"], fit["i_lsb_hz"] = unit_steps(fit)
    fit["p_zero_hz"], fit["p_step_hz"] = zero, f_lo - f_hi
    return fit


def ac_centre(b: Bench) -> int:
    """The band expected to hold 3.2 GHz nearest mid-scale, from the small-signal table
    (dco.ac_table) scaled by the large/small-signal ratio expected at the corner's process
    (dco.ratio_prior)."""
    fig, _ = b.sim("dco_bands_ac.sp", "dco_bands_ac")
    b.ac_fig = fig
    table = {x: (v[0], v[1]) for x, v in dco.ac_table(fig).items()}
    r = dco.ratio_prior(b.corner)
    u = (1e9 / F_TARGET) ** 2
    mid = {x: ((1e9 / (fmin * r)) ** 2 + (1e9 / (fmax * r)) ** 2) / 2 for x, (fmin, fmax) in table.items()}
    return int(min(mid, key=lambda x: abs(mid[x] - u)))


def choose_band(b: Bench, tmax_s: float) -> tuple[int, dict, dict]:
    """The fit in the expected band, and in its neighbours if 3.2 GHz lies outside I_REACH:
    return (band, the fit at the step, the fit with trap's offset taken out)."""
    g = ac_centre(b)
    b.put("loop_ac_band", g)
    tried = set()
    x = g
    for _ in range(4):
        tried.add(x)
        fig, _ = sim(b, "loop_fit.sp", f"loop_fit_b{x}", band=x, ia=FIT_IA, ib=FIT_IA + FIT_DI,
                     ph=FIT_PH, pl=FIT_PL, tmax=TMAX)
        raw = fit_states(fig, FIT_IA, FIT_IA + FIT_DI, FIT_PH, FIT_PL)
        true = fit_states(fig, FIT_IA, FIT_IA + FIT_DI, FIT_PH, FIT_PL, tmax_s)
        b.put(f"loop_fit_b{x}_i_target", raw["i_target"])
        b.put(f"loop_fit_b{x}_p_zero_khz", raw["p_zero_hz"] / 1e3)
        if I_REACH[0] < raw["i_target"] < I_REACH[1]:
            return x, raw, true
        # a small I code: 3.2 GHz is at the band's top, the next band up in f has one code less
        x = x - 1 if raw["i_target"] < I_REACH[0] else x + 1
        if not 0 <= x <= 63 or x in tried:
            break
    raise RuntimeError(f"no band of {sorted(tried)} puts 3.2 GHz inside the integral bank's reach")


def deck_figures(b: Bench, deck: str, name: str, keys, **params) -> dict:
    """Run one of the blocks' decks (dunestrobe.spice, as the blocks bench does) and return the
    named figures; a missing or non-finite one raises."""
    fig, _ = b.sim(deck, name, **params)
    out = {}
    for k in keys:
        if k not in fig or not np.isfinite(fig[k]):
            raise RuntimeError(f"{name}: no figure {k}")
        out[k] = float(fig[k])
    return out


def pbank_delay(b: Bench) -> dict:
    """The P bank's delay after the sampling edge (benches/pbank_delay.sp): the settling run's
    lag and the model's pbank_lag."""
    return deck_figures(b, "pbank_delay.sp", "pbank_delay",
                        ("pbank_line_delay_ns", "pbank_delay_ns", "clk_to_early_raw_ns"))


BBPD_NHALF = 11   # the detector bench's threshold-only search: 400 ps / 2^11, a 0.2 ps bracket;
                  # at the transistor run's step TMAX (tt: 24.82 ps at 6.25 ps, 24.81 at the
                  # bench's own 2 ps, in 20 s of CPU, not 49)


def bbpd_threshold(b: Bench) -> dict:
    """The detector bench's threshold at the pins (benches/bbpd.sp with sweep = 2: the search
    alone, BBPD_NHALF halvings, no sweep, at the transistor run's step), its div driven by the
    divider's own drivers and loads (spice/divider.sp, div32_drivers); printed beside the
    transistor run's two thresholds, all three read as div minus ref at VDD/2 at the detector's
    pins (loop.edge_errors on the run's v(div32), v(x1.ref))."""
    return deck_figures(b, "bbpd.sp", "bbpd_threshold",
                        ("dt_os_pin_ps", "dt_os_step_ps", "div_slope_mv_per_ps"),
                        sweep=2, nhalf=BBPD_NHALF, tmaxb=TMAX)


def thresholds_side_by_side(bench_ps: float | None, inloop_ps: float | None) -> str:
    """One line with the detector's two thresholds at its pins (ps): the detector bench's
    (where the transistor run starts) and the run's own loop's (pre-step limit cycle); a
    missing one reads 'none'."""
    f = lambda x: "none" if x is None or not np.isfinite(x) else f"{x:+.2f}"
    d = lambda x, y: ("none" if None in (x, y) or not (np.isfinite(x) and np.isfinite(y))
                      else f"{x - y:+.2f}")
    return (f"# thresholds at the detector's pins (div - ref at VDD/2, ps): bench {f(bench_ps)}, "
            f"run's loop {f(inloop_ps)}; bench - loop {d(bench_ps, inloop_ps)}")


def divider_delay(b: Bench) -> dict:
    """The divider's delay at 3.2 GHz (benches/divider.sp): the model's div_delay only."""
    out = deck_figures(b, "divider.sp", "divider", ("delay_ns", "div_ok"))
    if out["div_ok"] != 1:
        raise RuntimeError("divider: the chain did not divide by 32 at 3.2 GHz")
    return out


def model_params(b: Bench, band: int, fit: dict, det: dict) -> dict:
    """The model's corner parameters (interfaces, section 1) from this bench's own runs: the
    small-signal table of every band corrected by the fit's band (dco.fit_correction with one
    check band: a constant ratio), the fit's band from the fit itself (its ends at P = B, its
    P unit from the wide codes' own step), the detector's threshold as the transistor run's
    loop shows it (det["threshold_ps"]: the pre-step limit cycle's, loop.inloop_threshold; tt,
    the 2026-12-22 run: 12.15 ps, where the run's probes read 17.46 and the bbpd bench 16.25),
    the P bank's delay and the divider's delay."""
    table = dco.ac_table(b.ac_fig)
    ends = (f_of(fit, 0, P_BASE), f_of(fit, 4095, P_BASE))
    corr = dco.fit_correction(table, {band: ends})
    rows = dco.corrected_table(table, corr, {band: ends})
    rows[band]["p_unit_hz"] = float(fit["p_unit_hz"])
    return {"corner": b.corner,
            "source": f"loop bench, {b.corner}: AC band table corrected by loop_fit in band {band}",
            "tref_s": loop.TREF, "n_div": 32, "f_target_hz": F_TARGET, "p_base": P_BASE,
            "bands": rows, "det_offset_s": det["threshold_ps"] * 1e-12, "det_sigma_s": 0.0,
            "pbank_lag_s": det["pbank_delay_ns"] * 1e-9, "div_delay_s": det["delay_ns"] * 1e-9}


PARITY_SEARCH_PS = 2.0   # the model's start may move this far from the run's first error to take
PARITY_STEP_PS = 0.05    # the run's P state in the step's cycle (model_step)


def model_step(params: dict, band: int, k: int, phase0_s: float | None = None,
               d_step: int | None = None, wide_mult: int | None = None,
               f_offset_hz: float = 0.0, drift_hz: float = 0.0, decisions=None):
    """The model's course of the transistor run's case (model.loop.step_run): wide gear, the
    model's own integral code for 3.2 GHz at P = B, the reference stepped late by TSTEP after
    edge NSTEP; NCYC edges.

    f_offset_hz, drift_hz: the run's DCO at B at its first cycle, less 3.2 GHz, and its creep a
    cycle (loop.centre_offset): the model's DCO at its integral code for 3.2 GHz is moved to
    f_offset_hz + drift_hz n at cycle n (model.loop.simulate's f_offset_hz; 0, 0: at 3.2 GHz).
    phase0_s: the start (the run's first error; None: the model's threshold).  d_step: the
    run's decision at edge NSTEP (the P state of the cycle the step falls in).  The wide gear's
    limit cycle alternates the P state every cycle or two, so a course that differs from the
    run's only in the limit cycle's parity at the step sits +-pp/2 off the run's edge by edge
    through the recovery.  With d_step the start is moved in PARITY_STEP_PS steps, nearest
    first, up to PARITY_SEARCH_PS, until the model decides as the run did at edge NSTEP; none
    found: the start as given.  The row's figure (loop.recovery_error_pct) reads the slew from
    the second stepped edge on and does not need the parity (the model's own courses of one
    case from other starts read under 5% matched or not); the match keeps the model's course
    the run's case edge by edge, for the measure printed beside it and for model_step.txt.
    decisions: the run's decision at every edge, replayed through the model's plant and logic
    in place of its detector (the replay of loop.replay_error_pct; d_step is then not used).
    Returns (errors in s, the start's shift in s, 1 if the parity matched else 0)."""
    from model import loop as mloop
    from model import params as mparams
    p = mparams.load(params)
    u0, u1 = (1 / p.f_imin_hz[band]) ** 2, (1 / p.f_imax_hz[band]) ** 2
    icode = int(round(((1 / F_TARGET) ** 2 - u0) / (u1 - u0) * 4095))
    if not 0 <= icode <= 4095:
        raise ValueError(f"the model's band {band} does not hold 3.2 GHz (icode {icode})")
    f0 = F_TARGET - 1 / np.sqrt(u0 + (u1 - u0) * icode / 4095) + f_offset_hz
    fo = lambda n: f0 + drift_hz * n
    ph0 = p.det_offset_s if phase0_s is None else float(phase0_s)
    kw = {} if wide_mult is None else {"wide_mult": wide_mult}

    def course(x):
        _, e = mloop.step_run(p, band, icode, k, step_s=TSTEP, n_before=NSTEP,
                              n_after=NCYC - NSTEP, gear="wide", phase0_s=x, f_offset_hz=fo,
                              decisions=decisions, **kw)
        return np.asarray(e, float)[:NCYC]
    e0 = course(ph0)
    if d_step is None or decisions is not None:
        return e0, 0.0, 0
    n = int(round(PARITY_SEARCH_PS / PARITY_STEP_PS))
    for j in range(n + 1):
        for sh in ((0.0,) if j == 0 else (j, -j)):
            x = sh * PARITY_STEP_PS * 1e-12
            e = course(ph0 + x) if j else e0
            if int(e[NSTEP] < p.det_offset_s) == int(d_step):   # the model's detector, sigma 0
                return e, x, 1
    return e0, 0.0, 0


REPLAY_H = 0.05   # the relative change of a parameter for the replay's sensitivities


def params_moved(params: dict, name: str, fac: float) -> dict:
    """A copy of the model's parameters with one of the plant's loop parameters times fac:
    "p_unit" (every band's P unit), "p_delay" (the P bank's change at the divided clock,
    div_delay_s + pbank_lag_s: the lag moved by the sum's share), "pbank_lag_s",
    "div_delay_s", "i_gain" (every band's I LSB, about the band's 3.2 GHz code where it holds
    3.2 GHz, else about mid-scale: f there unchanged), or "det_offset_s" (the detector's
    threshold moved BY fac, s)."""
    q = json.loads(json.dumps(params))
    rows = q["bands"]
    rows = list(rows.values()) if isinstance(rows, dict) else rows
    if name == "p_unit":
        for r in rows:
            r["p_unit_hz"] *= fac
    elif name == "p_delay":
        q["pbank_lag_s"] += (fac - 1) * (q["pbank_lag_s"] + q["div_delay_s"])
    elif name in ("pbank_lag_s", "div_delay_s"):
        q[name] *= fac
    elif name == "det_offset_s":
        q[name] += fac
    elif name == "i_gain":
        for r in rows:
            u0, u1 = 1 / r["f_imin_hz"] ** 2, 1 / r["f_imax_hz"] ** 2
            ui = (u1 - u0) / 4095
            ic = (1 / F_TARGET ** 2 - u0) / ui
            ic = ic if 0 <= ic <= 4095 else 4095 / 2
            u0n = u0 + ui * ic - fac * ui * ic
            r["f_imin_hz"] = float(1 / np.sqrt(u0n))
            r["f_imax_hz"] = float(1 / np.sqrt(u0n + 4095 * fac * ui))
    else:
        raise ValueError(f"params_moved: no parameter {name}")
    return q


def model_replay(params: dict, band: int, k: int, err, d, f_offset_hz: float = 0.0,
                 drift_hz: float = 0.0) -> tuple[dict, np.ndarray]:
    """model_match (design review R35): the run's decisions d at every edge replayed through
    the model's plant and logic (model_step with decisions), from the run's first error, the
    run's DCO offset and creep; the replay against the run's course err (loop.replay_fit) with
    the sensitivities to the P unit, the P bank's delay at the divided clock and the I gain
    (each moved by REPLAY_H), and the model's detector against the run's decisions
    (loop.decisions_apart_pct).  Returns (figures, the replay's course); raises ValueError on a
    garbled record."""
    err = np.asarray(err, float)
    d = np.asarray(d)
    if err.shape != (NCYC,) or d.shape != (NCYC,):
        raise ValueError(f"the replay needs the run's error and decision at {NCYC} edges")
    kw = dict(phase0_s=float(err[0]), decisions=d, f_offset_hz=f_offset_hz, drift_hz=drift_hz)
    rep = model_step(params, band, k, **kw)[0]
    sens = {n: (model_step(params_moved(params, n, 1 + REPLAY_H), band, k, **kw)[0] - rep)
            / REPLAY_H for n in ("p_unit", "p_delay", "i_gain")}
    fit = loop.replay_fit(err, rep, sens)
    apart = loop.decisions_apart_pct(err, d, params["det_offset_s"])
    fig = {"model_replay_rms_ps": fit["_rms_s"] * 1e12,
           "model_replay_fit_rms_ps": fit["_fit_rms_s"] * 1e12,
           "model_decisions_apart_pct": apart}
    for n in sens:
        fig[f"model_{n}_err_pct"], fig[f"model_{n}_sd_pct"] = fit[n]
    fig["model_error_pct"] = loop.replay_error_pct(fit, apart)
    return fig, rep


def settle_run(b: Bench, band, fit, k, tp):
    ipre = int(round(fit["i_target"] + SETTLE_I_OFFSET_HZ / -fit["i_lsb_hz"]))
    params = {"ua": f"{fit['ua']:.12g}", "ub": f"{fit['ub']:.12g}", "ud": f"{fit['ud']:.12g}",
              "bandpre": band, "ipre": ipre, "kpre": k, "ph0": SETTLE_PHASE,
              "tp": f"{tp:.4g}", "tstop": SETTLE_TSTOP, "nhold": loop.HOLD_CYCLES + 10,
              "tmaxs": SETTLE_TMAX}
    figs, folder = sim(b, "loop_settle.sp", "settle", **params)
    if figs.get("settle_done") != 1:
        raise RuntimeError("the settling run did not finish")
    src, per = settle_source(figs)
    t, (early, ref, div, lock, gear, fdco, ph) = measure.read_wrdata(folder / "settle.txt", 7)
    res, tr, err, err_i = loop.settle_figures(t, ref, ph, SETTLE_PHASE, lock, gear, b.vdd, src,
                                              t_from=SETTLE_T_FROM, early=early)
    np.savetxt(folder / "settle_phase.txt", np.column_stack([tr, err, err_i]),
               header="t_ref_s error_s error_interp_s (exact reference edges; the recorded "
                      "crossings)")
    b.settle_err = err
    res["settle_ipre"] = ipre
    res["settle_f0_mhz_off"] = (f_of(fit, ipre, P_BASE) - F_TARGET) / 1e6
    res["settle_tend_us"] = float(t[-1]) * 1e6
    res["settle_first_edge_us"] = float(tr[0]) * 1e6
    return res


def settle_source(figs: dict) -> tuple[float, float]:
    """The settling run's reference source as its deck printed it: (first edge's 50% point,
    period), s.  Raises RuntimeError when either is missing or the period is not loop.TREF."""
    for key in ("settle_ref_source_ns", "settle_ref_period_ns"):
        if key not in figs or not np.isfinite(figs[key]):
            raise RuntimeError(f"the settling run printed no {key}")
    src, per = figs["settle_ref_source_ns"] * 1e-9, figs["settle_ref_period_ns"] * 1e-9
    if abs(per - loop.TREF) > 1e-6 * loop.TREF:
        raise RuntimeError(f"the settling run's reference period {per} s is not {loop.TREF} s")
    return src, per


def settle_model_params(params: dict, band: int, fit: dict, threshold_s: float,
                        p_delay_s: float) -> dict:
    """The model's parameters for the settling run's own plant: the corner's (model_params)
    with the run's band taken from the fit the run's behavioural DCO uses (1/f^2 linear in
    the codes, the P unit set so that the model's per-unit step in 1/f^2 is the fit's ud, so
    the model's DCO is the deck's exactly), the detector at the run's own threshold with no
    noise, the I lines at SETTLE_I_DELAY and the P bank at p_delay_s after each reference edge
    (the run's phase is read at the edges themselves: no divider delay)."""
    q = json.loads(json.dumps(params))
    rows = q["bands"]
    row = rows[band] if isinstance(rows, dict) else next(r for r in rows if r["band"] == band)
    f0, f1 = f_of(fit, 0, P_BASE), f_of(fit, 4095, P_BASE)
    uc = (1 / f0 ** 2 + 1 / f1 ** 2) / 2
    row["f_imin_hz"], row["f_imax_hz"] = float(f0), float(f1)
    row["p_unit_hz"] = float(1 / np.sqrt(uc) - 1 / np.sqrt(uc + fit["ud"] * 1e-18))
    if not (np.isfinite(threshold_s) and np.isfinite(p_delay_s) and p_delay_s > SETTLE_I_DELAY):
        raise ValueError(f"settle model: threshold {threshold_s}, P delay {p_delay_s}")
    q.update(det_offset_s=float(threshold_s), det_sigma_s=0.0, div_delay_s=SETTLE_I_DELAY,
             pbank_lag_s=float(p_delay_s - SETTLE_I_DELAY))
    q["source"] = q.get("source", "") + "; the settling run's plant (settle_model_params)"
    return q


def settle_model(params: dict, band: int, k: int, ipre: int, phase0_s: float,
                 hold_from_lock: int, t0: float) -> tuple[dict, np.ndarray, np.ndarray]:
    """The model's noiseless course of the settling run's case (model.loop.locked_run): the
    run's band, integral preset and k, its first error as the start, wide gear to the first
    lock, narrow gear to the lock flag, as the logic in d_cosim runs it.  Its hold is the
    HOLD_CYCLES cycles from hold_from_lock cycles after its own lock flag first rises (the
    run's window, counted the same way).  t0: the run's first reference edge (its edge 0).
    Returns (figures, the model's error at each edge, its lock flag at each edge); raises
    ValueError when the model does not raise its flag or its course is too short."""
    from model import logic as mlogic
    from model import loop as mloop
    from model import params as mparams
    p = mparams.load(params)
    r = mloop.locked_run(p, band, k, SETTLE_MODEL_NMAX, gear="narrow", icode=int(ipre),
                         phase0_s=float(phase0_s), sigma_s=0.0)
    n_lock = r.first(np.asarray(r.lock) > 0)
    if n_lock < 0:
        raise ValueError(f"the model's lock flag did not rise in {SETTLE_MODEL_NMAX} cycles")
    a = n_lock + int(hold_from_lock)
    if a < 0 or a + loop.HOLD_CYCLES > len(r.e):
        raise ValueError("the model's course does not hold the run's window")
    e = np.asarray(r.e, float)
    wide = np.asarray(r.state) != mlogic.NARROW
    fig = {"settle_model_narrow_us": (t0 + r.first(~wide) * loop.TREF) * 1e6,
           "settle_model_lock_us": (t0 + n_lock * loop.TREF) * 1e6,
           "settle_hold_model_pp_ps": float(np.ptp(e[a:a + loop.HOLD_CYCLES])) * 1e12}
    return fig, e, (np.asarray(r.lock) > 0).astype(int)


def tran_run(b: Bench, band, fit, k, xth_ps: float):
    """The transistor run, started at xth_ps (div - ref at the detector's pins, ps: the
    detector bench's threshold, bbpd_threshold)."""
    if not np.isfinite(xth_ps) or abs(xth_ps) > 64:
        raise ValueError(f"the start's threshold {xth_ps} ps lies outside +-64 ps")
    ipre = int(round(fit["i_target"]))
    inc, moving = tran_lines(band, ipre, k)
    f = b.folder / "tran"
    f.mkdir(parents=True, exist_ok=True)
    (f / "tran_lines.inc").write_text(inc)
    hw = wide_codes(k)[0] - P_BASE    # the tied wide codes are B + hw and B - hw
    if wide_codes(k)[1] != P_BASE - hw:
        raise ValueError(f"the wide codes of k = {k} are not symmetric about B")
    figs, folder = sim(b, "loop_tran.sp", "tran", bandpre=band, ipre=ipre, kpre=k, tmax=TMAX,
                       tpre=T_PRE, nth=N_TH, xth0=f"{xth_ps * 1e-12:.6g}", hw=hw,
                       ilsb=f"{fit['i_lsb_hz']:.6g}",
                       punit=f"{fit['p_unit_hz']:.6g}", nstep=NSTEP, ncyc=NCYC,
                       tstep=f"{TSTEP:.3e}")
    if figs.get("tran_done") != 1:
        raise RuntimeError("the transistor run did not finish")
    for key in ("tran_start_tref0_ns", "tran_start_icode", "tran_start_f_ghz",
                "tran_start_threshold_ps"):
        if key not in figs:
            raise RuntimeError(f"the transistor run printed no {key}")
    tref0 = figs["tran_start_tref0_ns"] * 1e-9
    t, (ref, div, vdco, iip, early_raw) = measure.read_wrdata(folder / "tran_fast.txt", 5)
    res, tr, err = loop.tran_figures(t, ref, div, vdco, b.vdd, tref0, NSTEP, TSTEP,
                                     NCYC - NSTEP - 1)
    # the detector's decisions in the loop: its threshold as the pre-step limit cycle shows it
    # (the probes' threshold, read with the logic in reset, sat 5.3 ps above it at tt), and
    # whether one threshold explains every decision of the run (a clean bang-bang)
    d = loop.decisions_at(t, early_raw, tr, b.vdd)
    th, clean = loop.inloop_threshold(err, d, NSTEP + 1 - loop.PRE_FIT, NSTEP)
    res["tran_inloop_threshold_ps"] = th * 1e12
    res["tran_inloop_clean"] = clean
    # the same over every edge of the run (design review R42: at ff the pre-step window's figure
    # sat above the bracket of all 26 edges), printed beside it; the model keeps the pre-step one
    th_all, clean_all = loop.inloop_threshold(err, d, 0, len(err) - 1)
    res["tran_inloop_threshold_all_ps"] = th_all * 1e12
    res["tran_inloop_clean_all"] = clean_all
    res["tran_threshold_violations"] = loop.threshold_violations(err, d, th)
    res["tran_decision_at_step"] = int(d[NSTEP])
    b.tran_d = d
    # the P bank's step as the loop ran it (every cycle, by the P state the latch picked and the
    # logic's I code), against the fit's: the wide step the model takes is 2 hw fit units
    ts, lines = read_slow(folder, b.vdd)
    ic = lines["icode"][np.minimum(np.searchsorted(ts, tr[:-1] + 1e-9), len(ts) - 1)]
    fc = loop.cycle_frequencies(t, vdco, tr)
    step, _, rms = loop.wide_step(fc, d[:-1], ic)
    res["tran_wide_step_khz"] = step / 1e3
    res["tran_wide_step_fit_khz"] = 2 * hw * fit["p_unit_hz"] / 1e3
    res["tran_cycle_f_rms_khz"] = rms / 1e3
    # the DCO's frequency at the base code B at the first cycle, against 3.2 GHz, and its creep,
    # from the cycles before the step: the start's own reading (one 3 ns window, which wanders
    # +-0.2 MHz) leaves it off, and what creep is left once the tail gate starts settled
    # (benches/dco_settled.inc; +38 kHz a cycle at ff without it); the model runs the same DCO
    # (model_step)
    off, _, drift = loop.centre_offset(fc[:NSTEP], d[:NSTEP], ic[:NSTEP], fit["i_lsb_hz"],
                                       F_TARGET)
    res["tran_centre_offset_khz"] = off / 1e3
    res["tran_drift_khz_per_cycle"] = drift / 1e3
    np.savetxt(folder / "tran_phase.txt", np.column_stack([tr, err]), header="t_ref_s error_s")
    res["tran_ties_ok"] = check_ties(b, ts, lines, band, ipre, k, moving, float(t[-1]))
    res["tran_ipre_fit"] = ipre
    res["tran_icode"] = figs["tran_start_icode"]
    res["tran_start_f_ghz"] = figs["tran_start_f_ghz"]
    res["tran_first_error_ps"] = float(err[0]) * 1e12
    res["tran_threshold_ps"] = figs["tran_start_threshold_ps"]
    # the settled tail gate's control, printed, not gated: the gate less the diode at the start
    # and at the end (3.2 to 3.4 mV after start-up without benches/dco_settled.inc, tt and ff)
    for key in ("tran_start_tg_off_mv", "tran_end_tg_off_mv"):
        if key not in figs:
            raise RuntimeError(f"the transistor run printed no {key}")
        res[key] = figs[key]
    # analog power in lock: the IP's supply over the last 20 reference cycles
    win = (t > tr[-21]) & (t <= tr[-1])
    p = np.trapezoid(iip[win], t[win]) / (t[win][-1] - t[win][0]) * b.vdd
    res["analog_power_mw"] = p * 1e3
    b.tran_err = err
    return res



def account(corner: str, fig: dict) -> str:
    """A plain account of what the loop bench ran at the corner and its key figures, as '# '
    lines for a reader of `make loop` (design review R41); a figure the run did not give
    reads 'not measured'."""
    def g(key, fmt="{:.2f}"):
        v = fig.get(key)
        return "not measured" if v is None or not np.isfinite(v) else fmt.format(v)
    lines = [
        f"what the loop bench ran at {corner}:",
        f"- the DCO's tuning in band {g('loop_band', '{:.0f}')} (transistors, benches/loop_fit.sp),"
        f" fitted for the settling run: P unit {g('loop_p_unit_khz')} kHz, I LSB"
        f" {g('loop_i_lsb_khz')} kHz, narrow k {g('loop_k', '{:.0f}')}",
        "- the settling run: that fitted behavioural DCO and divider, the transistor detector,"
        " the logic in d_cosim, from 0.5 MHz and 1.25 ns off: wide gear left at"
        f" {g('settle_narrow_us')} us, the lock flag at {g('settle_lock_us')} us, the last 200"
        f" cycles within {g('settle_hold_pp_ps', '{:.3f}')} ps pp (row: +-4 ps)",
        f"- the transistor run: every analog block at transistor level (the coarse bank from its"
        f" extraction, the others schematic), the logic in d_cosim, {g('tran_cycles', '{:.0f}')}"
        f" reference edges from lock: {g('tran_count_min', '{:.0f}')} to"
        f" {g('tran_count_max', '{:.0f}')} DCO cycles a reference cycle; the 20 ps step after"
        f" edge {NSTEP} read {g('tran_step_seen_ps')} ps, moved back {g('tran_moved_ps')} ps"
        f" and was back in {g('tran_recover_cycles', '{:.0f}')} cycles",
        f"- model_match {g('model_error_pct')}% (row: <= 20), analog power"
        f" {g('analog_power_mw')} mW, locked {g('locked', '{:.0f}')} (rows lock, lock_typical)",
    ]
    return "\n".join("# " + x for x in lines)

def run(b: Bench):
    """At most two ngspice processes: the AC table and the fit beside the P bank's delay; then
    the transistor run beside the settling run, then the divider's delay (the model's only)."""
    tmax_s = float(TMAX.rstrip("p")) * 1e-12
    det: dict = {}
    pb_ready = threading.Event()

    def chain_det():
        det.update(pbank_delay(b))
        pb_ready.set()
        return det

    results = {}
    with ThreadPoolExecutor(2) as pool:
        f_det = pool.submit(chain_det)
        f_band = pool.submit(choose_band, b, tmax_s)
        # the detector bench's threshold, after the P bank's delay, beside the fit
        f_bbpd = pool.submit(bbpd_threshold, b)
        band, raw, fit = f_band.result()
        while not pb_ready.wait(2.0):
            if f_det.done():
                f_det.result()          # raises the chain's failure
        k = k_for(fit["p_unit_hz"])
        tp = (det["pbank_line_delay_ns"] - det["clk_to_early_raw_ns"]) * 1e-9
        b.put("loop_band", band)
        b.put("loop_i_target", raw["i_target"])
        b.put("loop_i_target_trap_free", fit["i_target"])
        b.put("loop_p_unit_khz", fit["p_unit_hz"] / 1e3)
        b.put("loop_i_lsb_khz", fit["i_lsb_hz"] / 1e3)
        b.put("loop_p_zero_khz", fit["p_zero_hz"] / 1e3)
        b.put("loop_k", k)
        b.put("loop_pbank_lag_ns", tp * 1e9)
        # the transistor run starts at the detector bench's threshold
        bb = None
        try:
            bb = f_bbpd.result()
            ft = pool.submit(tran_run, b, band, raw, k, bb["dt_os_pin_ps"])
        except Exception as e:
            ft = None
            b.fail(f"the detector bench's threshold (benches/bbpd.sp, sweep = 2): {e}")
        fs = pool.submit(settle_run, b, band, fit, k, tp)
        fdiv = pool.submit(divider_delay, b)
        for name, fut in (("settle", fs), ("tran", ft)):
            if fut is None:
                continue
            try:
                results[name] = fut.result()
            except Exception as e:
                b.fail(f"{name} run: {e}")
        try:
            det.update(fdiv.result())
        except Exception as e:
            print(f"# divider (the model's div_delay): {e}", file=sys.stderr, flush=True)
    for r in results.values():
        for key, v in r.items():
            b.put(key, v)
    # the detector's threshold in its bench beside the one the transistor run's loop holds
    if bb:
        b.put("loop_bbpd_threshold_ps", bb["dt_os_pin_ps"])
        b.put("loop_bbpd_threshold_step_ps", bb["dt_os_step_ps"])
        b.put("loop_bbpd_div_slope_mv_per_ps", bb["div_slope_mv_per_ps"])
    tr_ = results.get("tran", {})
    print(thresholds_side_by_side(bb["dt_os_pin_ps"] if bb else None,
                                  tr_.get("tran_inloop_threshold_ps")), flush=True)
    s, t = results.get("settle", {}), results.get("tran", {})
    locked = int(bool(s.get("settle_held")) and t.get("tran_count_min") == 32
                 and t.get("tran_count_max") == 32 and bool(t.get("tran_sign_ok"))
                 and bool(t.get("tran_ties_ok")))
    if "settle" in results and "tran" in results:
        b.put("locked", locked)
    # model_match (design review R35): the run's own decisions at every edge replayed through
    # the model's plant and logic from this bench's parameters (model_replay): model_error_pct,
    # the row's figure, is the largest of the model's errors the replay shows (the P unit, the P
    # bank's delay at the divided clock, the I gain, each against the value the run's course
    # shows, loop.replay_fit) and the share of edges its detector decides otherwise than the
    # run's (loop.decisions_apart_pct).  Beside it: the model's closed course of the same case
    # (model.loop.step_run with its own detector, model_step.txt) against the run's
    # (model_closed_rms_ps), its rate of return (model_recovery_error_pct: loop.
    # recovery_error_pct, the row's figure before R35, which read 0.05 .. 1.5% with the lag or
    # the divider's delay x3) and model_error_line_pct (R29's).  If the model can't run,
    # model_error_pct is not printed (the row model_match then fails as missing) and the lock
    # rows stand on the transistor run's own course.
    if "tran" in results:
        try:
            # the model's detector at the threshold the run's loop showed, started at the run's
            # first error, with its DCO at B as far from 3.2 GHz as the run's and creeping as
            # the run's did before the step, in the run's limit-cycle phase at the step
            det["threshold_ps"] = results["tran"]["tran_inloop_threshold_ps"]
            params = model_params(b, band, fit, det)
            f_off = results["tran"]["tran_centre_offset_khz"] * 1e3
            drift = results["tran"]["tran_drift_khz_per_cycle"] * 1e3
            (b.folder / "model_params.json").write_text(json.dumps(params, indent=1))
            fr, e_rep = model_replay(params, band, k, b.tran_err, b.tran_d, f_off, drift)
            np.savetxt(b.folder / "model_replay.txt", np.column_stack([e_rep, b.tran_d]),
                       header="the model's error at each edge with the run's decisions (s), "
                              "the run's decision")
            for key, v in fr.items():
                if key != "model_error_pct":
                    b.put(key, v)
            e_m, shift, matched = model_step(
                params, band, k, phase0_s=float(b.tran_err[0]), d_step=int(b.tran_d[NSTEP]),
                f_offset_hz=f_off, drift_hz=drift)
            b.put("model_start_shift_ps", shift * 1e12)
            b.put("model_parity_matched", matched)
            np.savetxt(b.folder / "model_step.txt", e_m, header="model error at each edge (s)")
            b.put("model_closed_rms_ps", float(np.sqrt(np.mean((e_m - b.tran_err) ** 2))) * 1e12)
            fm, dev_m = loop.step_judge(e_m, NSTEP, TSTEP)
            _, dev_t = loop.step_judge(b.tran_err, NSTEP, TSTEP)
            b.put("model_moved_ps", fm["tran_moved_ps"])
            b.put("model_recover_cycles", fm["tran_recover_cycles"])
            b.put("model_error_line_pct", loop.model_error_pct(dev_t, dev_m, TSTEP))
            r_t, r_m = (loop.recovery_rate(x, NSTEP, TSTEP)[0] for x in (b.tran_err, e_m))
            b.put("tran_recovery_ps_per_cycle", r_t * 1e12)
            b.put("model_recovery_ps_per_cycle", r_m * 1e12)
            b.put("model_recovery_error_pct",
                  loop.recovery_error_pct(b.tran_err, e_m, NSTEP, TSTEP))
            b.put("model_error_pct", fr["model_error_pct"])
        except Exception as e:  # the model is another part's: its absence fails model_match only
            print(f"# model_match not computed: {type(e).__name__}: {e}", file=sys.stderr, flush=True)
    # the settling run's hold beside the model's noiseless limit cycle of the same case (design
    # review R28): the run's band, preset, k and first error, its plant (settle_model_params:
    # the fit its behavioural DCO uses, its detector's threshold and latch delay as its hold
    # shows them, its P lag and I-line delay), the hold over the same cycles after the flag
    s = results.get("settle", {})
    if s:
        try:
            for key in ("settle_inloop_threshold_ps", "settle_latch_delay_ps",
                        "settle_hold_from_lock"):
                if key not in s:
                    raise ValueError(f"the settling run gave no {key} (no limit cycle in its hold)")
            d2 = dict(det)
            d2.setdefault("threshold_ps", s["settle_inloop_threshold_ps"])
            d2.setdefault("delay_ns", SETTLE_I_DELAY * 1e9)
            params = settle_model_params(model_params(b, band, fit, d2), band, fit,
                                         s["settle_inloop_threshold_ps"] * 1e-12,
                                         s["settle_latch_delay_ps"] * 1e-12 + tp)
            fm, e_m, lock_m = settle_model(params, band, k, s["settle_ipre"],
                                           float(b.settle_err[0]), s["settle_hold_from_lock"],
                                           s["settle_first_edge_us"] * 1e-6)
            (b.folder / "settle_model_params.json").write_text(json.dumps(params, indent=1))
            np.savetxt(b.folder / "settle_model.txt", np.column_stack([e_m, lock_m]),
                       header="the model's error at each edge (s), its lock flag")
            for key, v in fm.items():
                b.put(key, v)
            b.put("settle_hold_minus_model_ps",
                  s["settle_hold_pp_ps"] - fm["settle_hold_model_pp_ps"])
        except Exception as e:  # the model is another part's; printed, gating nothing
            print(f"# settle model not computed: {type(e).__name__}: {e}", file=sys.stderr,
                  flush=True)
    print(account(b.corner, b.figures), flush=True)
