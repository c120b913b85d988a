"""Bench `blocks`: every analog block at the corner, and the DCO's band table.

Runs side by side, each deck in its own folder:
- bias (benches/bias.sp): both supply ramps, currents, power, start-up;
- the kit's m (benches/kit_m_check.sp, design review R19): the bench fails if a kit primitive
  that spice/ groups with m stops honouring it;
- the fine units (benches/fine_unit_cv.sp, design review R4): aF and kHz of one P unit and one
  I LSB at the tank's swing;
- the band table (design review R17): the small-signal resonance of every band at I min and
  I max with P at the base code, and the P unit from the resonance shift of 8 P units
  (benches/dco_bands_ac.sp, one control loop); corrected for the large-signal shift by
  transients at three check bands (benches/dco_band.sp at T/100, trap's term taken out: the
  top and bottom of the span the range row needs, and the band that holds 3.2 GHz) with a
  ratio linear in the end's small-signal f for each end (I min, I max); each check band's
  residual after correction is printed and must be within CORR_TOL_LSB coarse LSB.  Bands
  outside the check bands' span are extrapolated, and their error grows with the distance
  from the span (a fraction of a coarse LSB at the end bands, by hand).
  From the corrected table of all 64 bands: the covered span and the least overlap of adjacent
  bands (R11's definition); the table as figures tab_b<N>_* and model_params.json (the
  model's corner parameters) in the run folder;
- the centre check band at the specification's other temperatures (tt at -40 and
  125 C, ss at -40 and 25 C, ff at 25 and 125 C; benches/dco_band.sp through the corner's
  header with only its `.temp` line changed, read as every check band): the code that holds
  3.2 GHz at each temperature, the drift at fixed codes, and the margins temp_reach_min_mhz
  and temp_hold_margin_mhz against the integral path's reach (dunestrobe.temp);
- the DCO bench (benches/dco_tune.sp) in the centre check band: the P and I steps,
  amplitude, current, and the coarse switches' peak voltages against their rating (R10);
- the divider (benches/divider.sp) at 2.6, 3.2 and 3.8 GHz (R12: the DCO's span), at 2.6 GHz
  driven at band 63's own amplitude (I max, read in the first wave; R23);
- the drawn bank's tank metal (R23): the RC ladder of its combs against the DCO's lumped
  resistor (benches/bank_rails_ac.sp); the DCO's start-up loop gain (benches/dco_startup.sp
  without its power-up transient) and settled amplitude (benches/dco_amp.sp) at band 0 (I min:
  the span's top, the largest swing), band 63 (I max: the weakest case) and the centre check
  band (I max), the end bands in the first wave, the centre band in the second;
- the detector (benches/bbpd.sp: delays, threshold, the sign at +-20 .. +-0.01 ps) and the
  P bank's delay after the sampling edge (benches/pbank_delay.sp, R1).
- at tt only, the noise decks (dunestrobe.noise.measure: the DCO's impulse sensitivity and
  pushing, .noise at bias points of its cycle, detector and divider jitter) beside the second
  wave, for the random-jitter estimate (the row rj is at tt only);
- last, the phase-domain model on this run's model_params.json (model.figures.corner_figures):
  dj from the continuous phase (dj_pp_ps; at the reference edges dj_edges_pp_ps; the closed
  form beside them; the I path's part dj_i_dither_ps, dj_i_lsb_step_ps), the linearised
  jitter transfer (jtf_bw_mhz, jtf_peak_db) with its input condition (sigma_e_ps and its
  parts), the per-cycle model's transfer with a sinusoid of 1, 5 and 20 ps pp (jtf_sine_*),
  lock time, the narrow step at the trim's k in every band that can hold 3.2 GHz, the assumed
  reference (ref_assumed_*), and at tt rj by source (the DCO's part split at jtf_bw_mhz, the
  integral bank's quantisation beside the row: rj_quant_ps, rj_with_quant_ps).
What it doesn't run: mismatch (the buffer bench has it; the narrow step's mismatch samples
are `make pstep-mm`), noise at ss and ff.  Each deck's CPU time is in its folder (cpu.txt).
"""
from __future__ import annotations

import json
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import measure, noise, spice
from . import temp as dtemp
from .dco import (CORR_TOL_LSB, F_TARGET, I_MAX_CODE, P_BASE, ac_table, band_ends,
                  centre_band, check_bands, corrected_table, fit_band, fit_correction, k_for,
                  m_check, model_params, ratio_prior, table_figures)
from .runner import Bench
from .tune import tune_figures

PK_FIT = 5              # the DCO bench's P step: phi, plo = 68 + 3, 68 - 2
END_BANDS = ((0, 0), (63, 1))   # (band, imax) of the start-up figures' end bands
AMP_TEND = {63: "18n"}  # a weak band (loop gain ~1.2, ss band 63) settles later than ~10 ns
AMP_SETTLE_PCT = 1.0    # the last two 2 ns windows' amplitudes must agree within this
AMP_CTL_TOL = 0.005     # the amplitude deck's 1 V control sine must read within this (V)
RAILS_TOL = 0.03        # the ladder's series R against the lumped resistor's (relative)
DIV_FREQS = (2.6e9, 3.2e9, 3.8e9)
DIV_LOW = 2.6e9         # the divider at the span's bottom runs at band 63's own amplitude (R23):
                        # with I at max there the DCO swings least (0.39 V at ss with the metal)


def run(b: Bench):
    # first wave: the AC band table (the longest) beside the short decks
    jobs = [("dco_bands_ac.sp", "dco_bands_ac", {}),
            ("bias.sp", "bias", {}),
            ("bbpd.sp", "bbpd", {}),
            ("pbank_delay.sp", "pbank_delay", {}),
            ("fine_unit_cv.sp", "fine_unit_cv", {}),
            ("kit_m_check.sp", "kit_m_check", {})]
    jobs += [("divider.sp", f"divider_{f / 1e9:.1f}", {"fin": f"{f:.4g}"}) for f in DIV_FREQS
             if f != DIV_LOW]
    jobs += [("bank_rails_ac.sp", "bank_rails_ac", {})]
    for band, imax in END_BANDS:
        jobs += start_jobs(band, imax)
    res = b.many(jobs)
    got = dict(zip([j[1] for j in jobs], res))
    table = None
    f = got.get("dco_bands_ac")
    if f:
        try:
            table = ac_table(f[0])
            b.put("ac_p_zero_khz", f[0]["ac_p_zero_khz"])
        except (ValueError, KeyError) as e:
            b.fail(f"dco_bands_ac: {e}")
    # second wave: the DCO bench and the check bands' transients
    jobs2, checks_run = [], []
    centre = None
    if table:
        try:
            checks_run = check_bands(table, ratio_prior(b.corner))
        except ValueError as e:
            b.fail(f"check bands: {e}")
        # the DCO bench runs in the centre check band: the band whose mid-scale holds 3.2 GHz
        # with the prior large/small-signal ratio
        centre = checks_run[1] if len(checks_run) == 3 else \
            centre_band({x: (t[1], t[0]) for x, t in table.items()})
        jobs2.append(("dco_tune.sp", "dco_tune", {"band": centre, "pb": P_BASE, "pk": PK_FIT}))
        if centre not in [x for x, _ in END_BANDS]:
            jobs2 += start_jobs(centre, 1)
        jobs2 += [("dco_band.sp", f"dco_band{x}", check_params(table, x, b.corner))
                  for x in checks_run]
    # the centre check band again at the specification's other temperatures, its
    # corner's header with only the `.temp` line changed, beside the second wave
    temp_jobs, temp_own, temp_base = [], None, None
    if centre is not None and centre in checks_run:
        try:
            temp_base = dtemp.base_header(b.corner)
            temp_own = dtemp.header_temp(temp_base)
            if temp_own not in dtemp.TEMPS_C:
                raise ValueError(f"the corner's own {temp_own:g} C is not one of "
                                 f"{dtemp.TEMPS_C}")
            temp_jobs = [(t, f"dco_band{centre}_{dtemp.tag(t)}c",
                          check_params(table, centre, b.corner))
                         for t in dtemp.TEMPS_C if t != temp_own]
        except (ValueError, OSError) as e:
            b.fail(f"temperature runs: {e}")
    elif table:
        b.fail("temperature runs: no centre check band")
    # the divider at the span's bottom, driven at the amplitude that band 63 (I max) settled to
    a63 = (got.get("dco_amp_b63") or [{}])[0].get("amp_v")
    if a63 is not None and a63 > 0:
        b.put("div_amp_low_v", a63)
        jobs2.append(("divider.sp", f"divider_{DIV_LOW / 1e9:.1f}",
                      {"fin": f"{DIV_LOW:.4g}", "amp": f"{a63:.4g}"}))
    else:
        b.fail("divider at the span's bottom: band 63's amplitude was not read")
    # the noise decks (random-jitter estimate, tt only: the row rj is at tt) beside the second
    # wave; they put det_sigma_ps, which the model's parameters read
    noise_src, noise_fut = None, None
    temp_got = {}
    with ThreadPoolExecutor(1) as pool, ThreadPoolExecutor(max(1, len(temp_jobs))) as tpool:
        if b.corner == "tt" and centre is not None:
            noise_fut = pool.submit(noise.measure, b, centre)
        temp_futs = [(t, tpool.submit(dtemp.sim_at, b, "dco_band.sp", name, p, t, temp_base))
                     for t, name, p in temp_jobs]
        res2 = b.many(jobs2)
        for t, fut in temp_futs:
            try:
                temp_got[t] = fut.result()
            except (spice.SimError, ValueError, OSError) as e:
                b.fail(f"dco_band{centre} at {t:g} C: {e}")
        if noise_fut is not None:
            try:
                noise_src = noise_fut.result()
            except (ValueError, OSError, RuntimeError) as e:
                b.fail(f"noise: {e}")
            if noise_src is not None:
                # the sources beside the run's figures, for tools/plot_noise.py (gates nothing)
                try:
                    noise.write_sources(b.folder, noise_src)
                except (TypeError, ValueError, OSError) as e:
                    print(f"# noise_sources.json not written: {e}", flush=True)
    got.update(zip([j[1] for j in jobs2], res2))

    def figs(name):
        r = got.get(name)
        return r[0] if r else None

    f = figs("kit_m_check")
    if f:
        try:
            for prim, v in m_check(f).items():
                b.put(f"kit_m_ratio_{prim}", v)
            b.put("kit_m_ratio_res_high_po_0p35", f["res_high_po_0p35_m_ratio"])
        except (ValueError, KeyError) as e:
            b.fail(str(e))
    # bias
    f = figs("bias")
    if f:
        for key in ("ib_dco_ua", "ib_div_ua", "bias_power_mw", "started"):
            b.put(f"bias_{key}" if not key.startswith("bias") else key, f[key])
    # detector and P bank delay
    f = figs("bbpd")
    if f:
        for key in ("clk_to_early_raw_ns", "clk_to_early_ns", "early_margin_ns", "dt_os_pin_ps",
                    "sweep_errors", "div_slope_mv_per_ps"):
            if key not in f:
                b.fail(f"bbpd: no figure {key}")
                continue
            b.put(f"bbpd_{key}", f[key])
    f = figs("pbank_delay")
    if f:
        b.put("pbank_delay_ns", f["pbank_delay_ns"])
        b.put("pbank_delay_cycles", f["pbank_delay_cycles"])
        b.put("pbank_line_delay_ns", f["pbank_line_delay_ns"])
    f = figs("fine_unit_cv")
    if f:
        for key, v in f.items():
            if key.endswith(("_af", "_khz")):
                b.put(f"unit_{key}", v)
    # divider over the DCO's span
    ok = []
    for fr in DIV_FREQS:
        f = figs(f"divider_{fr / 1e9:.1f}")
        if f:
            b.put(f"div_ok_{fr / 1e9:.1f}ghz".replace(".", "p"), f["div_ok"])
            ok.append(f["div_ok"])
            if fr == 3.2e9:
                b.put("divider_delay_ns", f["delay_ns"])
                b.put("divider_power_mw", f["p_divider_mw"])
    if len(ok) == len(DIV_FREQS):
        b.put("div_ok_span", int(all(v == 1 for v in ok)))
    # the band table: AC corrected by the check bands' transients
    if table and checks_run:
        band_table(b, table, checks_run, got)
    # the centre band's drift with temperature at fixed codes against the integral reach
    if temp_jobs:
        temp_stage(b, centre, temp_own, got.get(f"dco_band{centre}"), temp_got)
    # the DCO bench in the centre band: steps, amplitude, power, R10
    f = figs("dco_tune")
    if f is not None:
        dco_bench(b, f, centre)
    # the drawn bank's metal: the ladder check, start-up gain and amplitude (R23)
    rails_figures(b, figs("bank_rails_ac"))
    for band, _ in list(END_BANDS) + ([(centre, 1)] if centre is not None else []):
        start_figures(b, band, figs(f"dco_startup_b{band}"), figs(f"dco_amp_b{band}"))
    model_stage(b, noise_sources=noise_src)


def start_jobs(band: int, imax: int) -> list:
    """The start-up loop gain (no power-up transient) and the settled amplitude of one band."""
    return [("dco_startup.sp", f"dco_startup_b{band}", {"band": band, "imax": imax, "powerup": 0}),
            ("dco_amp.sp", f"dco_amp_b{band}",
             {"band": band, "imax": imax, "tend": AMP_TEND.get(band, "12n")})]


def start_figures(b: Bench, band: int, su: dict | None, amp: dict | None) -> None:
    """startup_gain_b<N> (with its f0 and Rp) and amp_b<N>_v of one band, after the amplitude
    deck's control (a 1 V sine) and its settling (the last two windows agree)."""
    if su is None or amp is None:
        b.fail(f"start-up figures of band {band}: a deck gave no figures")
        return
    keys = ("loop_gain", "f0_ghz", "rp_ohm", "gm_neg_ms")
    if any(k not in su for k in keys):
        b.fail(f"dco_startup band {band}: figures missing ({sorted(su)})")
    else:
        b.put(f"startup_gain_b{band}", su["loop_gain"])
        b.put(f"startup_f0_b{band}_ghz", su["f0_ghz"])
        b.put(f"startup_rp_b{band}_ohm", su["rp_ohm"])
    if any(k not in amp for k in ("amp_v", "amp_early_v", "ctl_amp_v")):
        b.fail(f"dco_amp band {band}: figures missing ({sorted(amp)})")
        return
    b.put(f"amp_ctl_b{band}_v", amp["ctl_amp_v"])
    if not abs(amp["ctl_amp_v"] - 1.0) <= AMP_CTL_TOL:
        b.fail(f"dco_amp band {band}: the 1 V control reads {amp['ctl_amp_v']}")
        return
    if not abs(amp["amp_v"] - amp["amp_early_v"]) <= AMP_SETTLE_PCT / 100 * amp["amp_v"]:
        b.fail(f"dco_amp band {band}: not settled ({amp['amp_early_v']} then {amp['amp_v']} V)")
        return
    b.put(f"amp_b{band}_v", amp["amp_v"])


def rails_figures(b: Bench, f: dict | None) -> None:
    """The ladder of the bank's combs against the DCO's lumped metal, and the controls."""
    keys = ("r_ladder_ohm", "r_lumped_ohm", "ctl_r_ac_ohm", "ctl_r_op_ohm", "r_metal_op_ohm")
    if f is None or any(k not in f for k in keys):
        b.fail("bank_rails_ac: no figures")
        return
    for k in keys:
        b.put(f"rails_{k}", f[k])
    if not abs(f["ctl_r_ac_ohm"] / f["ctl_r_op_ohm"] - 1) <= 1e-3:
        b.fail(f"bank_rails_ac: control reads {f['ctl_r_ac_ohm']} in .ac, {f['ctl_r_op_ohm']} in .op")
    if not abs(f["r_ladder_ohm"] / f["r_lumped_ohm"] - 1) <= RAILS_TOL:
        b.fail(f"bank_rails_ac: the ladder's {f['r_ladder_ohm']} ohm against the lumped "
               f"{f['r_lumped_ohm']} ohm")


def dco_bench(b: Bench, f: dict, centre: int) -> None:
    """The DCO bench's figures in the centre band: its P unit and I LSB after its checks
    (dunestrobe.tune: the pk = 0 control within 5 kHz, signs, whole unit count), printed with
    the zero control at every corner (design review R13)."""
    try:
        t = tune_figures(f)
    except ValueError as e:
        b.fail(str(e))
        return
    b.put("p_step_zero_khz", t["p_step_zero_khz"])
    b.put("p_step_khz", t["p_step_khz"])
    for key in ("p_unit_ac_khz", "p_step_ac_khz", "tank_cm_v"):
        if key in f:
            b.put(f"dco_{key}", f[key])
    fit = fit_band({**f, "f_imin_ghz": t["f_imin_ghz"], "f_imax_ghz": t["f_imax_ghz"]},
                   P_BASE, PK_FIT)
    p_unit, i_lsb = t["p_unit_khz"] * 1e3, t["i_lsb_khz"] * 1e3
    k = k_for(p_unit)
    b.put("dco_centre_band", centre)
    b.put("dco_i_target", fit["i_target"])
    if not 0 <= fit["i_target"] <= I_MAX_CODE:
        b.fail(f"the DCO bench's band {centre} holds no 3.2 GHz (its code {fit['i_target']:.0f} "
               f"lies outside 0 .. {I_MAX_CODE}): the centre check band is not the band that "
               f"holds 3.2 GHz (dco.RATIO_PRIOR for this process)")
    b.put("p_unit_khz", p_unit / 1e3)
    b.put("i_lsb_khz", i_lsb / 1e3)
    b.put("i_span_mhz", t["i_span_mhz"])
    b.put("dco_trap_ppm", t["trap_ppm"])
    b.put("i_to_p", i_lsb / p_unit)
    b.put("pstep_k_preset", k)
    b.put("pstep_preset_khz", k * p_unit / 1e3)
    for key in ("amp_imin_v", "amp_imax_v", "dco_i_ma", "dco_p_mw"):
        if key in f:
            b.put(key if key.startswith("dco") else f"dco_{key}", f[key])
    for key, v in f.items():
        if key.startswith("sw_"):
            b.put(key, v)
    # the P unit of the table (resonance shift) against the settled transient's, centre band
    tab = b.figures.get(f"tab_b{centre}_punit_khz")
    if tab:
        b.put("p_unit_tran_over_table_pct", (p_unit / 1e3 / tab - 1) * 100)


def model_stage(b: Bench, noise_sources=None) -> None:
    """The phase-domain model on this corner's parameters (model_params.json of this run):
    model.figures.corner_figures (dj, jitter transfer, cold-start lock time, the narrow step at
    the trim's k in every band that can hold 3.2 GHz, and with noise sources the random-jitter
    estimate); its CPU time is printed as model_cpu_s."""
    from model import figures as model_figures
    from model import params as model_params_mod
    path = b.folder / "model_params.json"
    if not path.exists():
        b.fail("model: no corner parameters (the band table or a block figure is missing)")
        return
    t0 = time.process_time()
    try:
        p = model_params_mod.load(json.loads(path.read_text()))
        figs = model_figures.corner_figures(p, seed=1, noise_sources=noise_sources)
    except (ValueError, KeyError, RuntimeError) as e:
        b.fail(f"model: {e}")
        return
    b.put("model_cpu_s", time.process_time() - t0)
    for key, v in figs.items():
        if isinstance(v, (int, float, np.integer, np.floating)):
            b.put(key.replace(".", "p"), v)
        else:
            print(f"# {key}: {v}", flush=True)       # e.g. the lock cases' listed misses


CTL_TOL_PPM = 50.0      # the check deck's settling 3.2 GHz control tone must read within this


def check_params(table: dict, band: int, process: str) -> dict:
    """dco_band.sp's parameters for a check band: T/100 at the band's expected f(I min) (the
    process's large/small-signal prior) less 1% (R7, R17), and that f for the windows' timing."""
    fest = table[band][0] * ratio_prior(process)
    return {"band": band, "tmax": f"{1 / (100 * fest * 1.01):.4g}", "fest": f"{fest / 1e9:.4f}"}


def check_ends(f: dict, wave) -> dict:
    """A check band's ends from its deck's figures (timing, its step tmax_ps) and waveform
    (dco.band_ends), after the control: the settling 3.2 GHz tone must read 3.2 GHz within
    CTL_TOL_PPM.  Trap's slowing of the tank at the deck's fixed step (pi^2/(3 N^2) at N steps
    a cycle, ~310 ppm at T/100) is taken out of both ends; the control tone is a bench source
    that trap does not slow."""
    t, (vd, vc) = measure.read_wrdata(wave, 2)
    e = band_ends(t, vd, vc, f["t_start_ns"] * 1e-9, f["t_sw_ns"] * 1e-9,
                  f["t_set_ns"] * 1e-9, int(round(f["ncy"])))
    if abs(e["f_ctl_hz"] / 3.2e9 - 1) * 1e6 > CTL_TOL_PPM:
        raise ValueError(f"control tone reads {e['f_ctl_hz']} Hz, not 3.2 GHz")
    tmax = f["tmax_ps"] * 1e-12
    if not tmax > 0:
        raise ValueError(f"check deck's step tmax_ps = {f['tmax_ps']}")
    for end in ("imin", "imax"):
        for key in (f"f_{end}_hz", f"f_{end}_last_hz"):
            e[key] = measure.trap_corrected(e[key], tmax)
    return e


def read_check(b: Bench, what: str, r) -> dict | None:
    """check_ends on one benches/dco_band.sp run (its figures and folder), or None after a
    failure put on the bench (no run, or its ends or control not read)."""
    if r is None:
        b.fail(f"{what} gave no figures")
        return None
    f, folder = r
    try:
        return check_ends(f, folder / "dco_band_wave.txt")
    except (KeyError, ValueError, OSError) as err:
        b.fail(f"{what}: {err}")
        return None


def temp_stage(b: Bench, band: int, own_c: float, own, others: dict) -> None:
    """The centre check band at the three temperatures (dunestrobe.temp): its ends read as
    every check band's (check_ends: control tone, trap's term, Aitken), the code that holds
    3.2 GHz at each temperature, the drift at the own temperature's code, temp_reach_min_mhz
    and temp_hold_margin_mhz against RECENTRE's window [I_LOW, I_HIGH) as model.logic has it
    now.  own: the check band's run at the corner's own temperature; others: {T: run}."""
    from model import logic
    ends = {}
    for t, r in [(own_c, own)] + sorted(others.items()):
        e = read_check(b, f"temperature runs: band {band} at {t:g} C", r)
        if e is None:
            return
        ends[t] = (e["f_imin_hz"], e["f_imax_hz"])
        if t != own_c:
            for key in ("r_imin", "r_imax", "r_ctl"):
                b.put(f"temp_{dtemp.tag(t)}c_{key}", e[key])
    try:
        figs = dtemp.temp_figures(ends, own_c, logic.I_LOW, logic.I_HIGH)
    except ValueError as e:
        b.fail(f"temperature runs: {e}")
        return
    b.put("temp_band", band)
    b.put("temp_own_c", own_c)
    for name, v in figs.items():
        b.put(name, v)
    own_code = figs[f"temp_{dtemp.tag(own_c)}c_icode"]
    if not 0 <= own_code <= I_MAX_CODE:
        b.fail(f"temperature runs: band {band} holds no 3.2 GHz at the corner's own {own_c:g} C "
               f"(its code {own_code:.0f}), so its margins say nothing of the calibrated band")


def band_table(b: Bench, table: dict, checks_run: list, got: dict) -> None:
    """Correct the AC table by the check bands, print the table figures, range and overlap,
    and write model_params.json (if the other figures it needs are there)."""
    checks = {}
    for x in checks_run:
        e = read_check(b, f"check band {x}", got.get(f"dco_band{x}"))
        if e is None:
            continue
        checks[x] = (e["f_imin_hz"], e["f_imax_hz"])
        for key in ("f_imin_last_hz", "f_imax_last_hz", "f_ctl_hz"):
            b.put(f"check_b{x}_{key[:-3]}_ghz", e[key] / 1e9)
        for key in ("r_imin", "r_imax", "r_ctl"):
            b.put(f"check_b{x}_{key}", e[key])
    if set(checks) != set(checks_run):
        return
    try:
        fit = fit_correction(table, checks)
    except ValueError as e:
        b.fail(f"correction: {e}")
        return
    for end in ("imin", "imax"):
        b.put(f"corr_{end}_a", fit[end][0])
        b.put(f"corr_{end}_c_per_ghz", fit[end][1])
    for i, x in enumerate(sorted(checks)):
        b.put(f"corr_check{i}_band", x)
        b.put(f"corr_check{i}_tran_fimin_ghz", checks[x][0] / 1e9)
        b.put(f"corr_check{i}_tran_fimax_ghz", checks[x][1] / 1e9)
        b.put(f"corr_check{i}_ratio_imin", checks[x][0] / table[x][0])
        b.put(f"corr_check{i}_ratio_imax", checks[x][1] / table[x][1])
        b.put(f"corr_check{i}_resid_lsb", fit["resid_lsb"][x])
    b.put("corr_resid_max_lsb", fit["resid_max_lsb"])
    b.put("corr_tol_lsb", CORR_TOL_LSB)
    if not fit["resid_max_lsb"] <= CORR_TOL_LSB:
        b.fail(f"the correction misses a check band by {fit['resid_max_lsb']:.3f} coarse LSB "
               f"(tolerance {CORR_TOL_LSB})")
    rows = corrected_table(table, fit, checks)
    for name, v in table_figures(rows).items():
        b.put(name, v)
    for x in checks:
        b.put(f"tab_b{x}_tran", 1)
    pairs = [(r["f_imax_hz"], r["f_imin_hz"]) for r in rows]
    over, omin = measure.overlap_pct(pairs)
    try:
        cl, ch = measure.cover(pairs, F_TARGET)
    except ValueError as e:
        b.fail(f"range: {e}")
        return
    b.put("cover_low_ghz", cl / 1e9)
    b.put("cover_high_ghz", ch / 1e9)
    b.put("overlap_min_pct", omin)
    b.put("overlap_min_band", int(np.argmin(over)))
    b.put("span_low_ghz", rows[-1]["f_imax_hz"] / 1e9)
    b.put("span_high_ghz", rows[0]["f_imin_hz"] / 1e9)
    try:
        params = model_params(b.figures, b.corner)
    except ValueError as e:
        b.fail(f"model_params: {e}")
        return
    (b.folder / "model_params.json").write_text(json.dumps(params, indent=1) + "\n")
    print(f"# model parameters written to {b.folder / 'model_params.json'}", flush=True)
