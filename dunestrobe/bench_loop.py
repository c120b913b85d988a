"""Bench `loop`: what the loop needs at the corner, the settling run and the transistor run.

1. The small-signal band table (benches/dco_bands_ac.sp) for the corner's expected band; the
   DCO bench (benches/dco_tune.sp) in it and the next band side by side (further bands only if
   3.2 GHz is out of reach in both), and the P bank's delay (benches/pbank_delay.sp).  The
   band whose 3.2 GHz integral code lies nearest mid-scale is the preset; its tuning is fitted
   as 1/f^2 linear in the I and P codes.
2. Side by side:
   - the settling run (benches/loop_settle.sp): the behavioural DCO and divider with that fit,
     the transistor detector, the logic in d_cosim, from the preset band and an integral code
     0.5 MHz off, with the divided clock 1.25 ns late at the model (1.09 to 1.15 ns at the
     detector in CI), through wide gear and the gear shift to narrow gear;
   - the transistor run (benches/loop_tran.sp): pass 1 finds the divided clock's edges with
     the reference held low, pass 2 starts the reference on one of them, holds wide gear,
     and steps the reference 20 ps late after nstep cycles.
3. Figures: settle_*, tran_*, analog_power_mw, and locked (the row lock_typical's definition).
"""
from __future__ import annotations

from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import loop, measure
from .dco import (F_TARGET, P_BASE, ac_bands, centre_band, f_of, fit_band, k_for, unit_steps,
                  wide_codes)
from .runner import Bench

PK_FIT = 5              # the DCO bench's P step: phi, plo = 68 + 3, 68 - 2
SETTLE_I_OFFSET_HZ = -0.5e6
SETTLE_TSTOP = "26u"    # wide lock (11.6 to 14.2 us at tt), the shift, narrow lock 3.84 us
                        # later and 200 held cycles, with margin (CI run of this issue)
SETTLE_PHASE = -0.125   # the divided clock starts 0.125 of a cycle late (0.99 to 1.02 ns at the
                        # detector at -0.115 in the CI run: its offset and buffer delays eat ~0.1 ns)
NSTEP, NAFTER = 12, 14  # transistor run: 26 reference cycles, the step after the twelfth
TSTEP = 20e-12
T_ALIGN_MIN = 18e-9     # the DCO and the divider have settled by then (pass 1); the window
                        # to the probe is over a reference period long, so it holds an edge
T_PROBE = 32e-9         # pass 1's one reference edge, after the edges pass 2 aligns to
TMAX_DCO = "1.38p"      # the DCO bench's step: the loop run uses the same, so trap's offset cancels


def choose_band(b: Bench) -> tuple[int, dict, dict]:
    """Run the DCO bench in the expected band and the next one side by side (and further
    neighbours if 3.2 GHz is out of the I bank's comfortable reach in both); return (band,
    its figures, its fit)."""
    g = centre_band(ac_bands(b))
    tried = {}

    def tune(bands):
        jobs = [("dco_tune.sp", f"dco_band{x}", {"band": x, "pb": P_BASE, "pk": PK_FIT, "tmax": TMAX_DCO})
                for x in bands]
        if not hasattr(b, "pdelay"):
            jobs.append(("pbank_delay.sp", "pbank_delay", {}))
        res = b.many(jobs)
        if not hasattr(b, "pdelay"):
            if res[-1] is None:
                raise RuntimeError("the P bank delay bench failed")
            b.pdelay = res[-1][0]
        for x, r in zip(bands, res):
            if r is not None:
                tried[x] = (r[0], fit_band(r[0], P_BASE, PK_FIT))
                b.put(f"loop_band{x}_i_target", tried[x][1]["i_target"])

    tune([g, g + 1] if g < 63 else [g])
    for _ in range(3):
        inside = {x: v for x, v in tried.items() if 400 < v[1]["i_target"] < 3700}
        if inside:
            x = min(inside, key=lambda x: abs(inside[x][1]["i_target"] - 2048))
            return x, inside[x][0], inside[x][1]
        # 3.2 GHz lies near or past an end of every band tried.  A small I code means 3.2 GHz
        # is at the band's top (I min): the next band up in frequency has one code less (less C).
        if all(v[1]["i_target"] < 400 for v in tried.values()):
            nxt = min(tried) - 1
        else:
            nxt = max(tried) + 1
        if not 0 <= nxt <= 63 or nxt in tried:
            break
        tune([nxt])
    raise RuntimeError(f"no band of {sorted(tried)} puts 3.2 GHz inside the integral bank's reach")


def tran_lines(band: int, ipre: int, k: int) -> tuple[str, list[int]]:
    """Kit buffers for the lines that may move in the transistor run, tie cells for the rest.

    The integral code stays within three thermometer units (192 LSB) of the preset in the
    26-cycle wide-gear run (8 LSB a decision; the step's correction moved it 152 LSB at tt in
    this issue's CI run), so the six binary lines and the thermometer lines c-3 .. c+3 are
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


def check_ties(b: Bench, folder, band, ipre, k, moving) -> int:
    """1 when the logic's outputs never differed from the tied lines over the run."""
    t, cols = measure.read_wrdata(folder / "tran_slow.txt", 1 + 12 + 6 + 14)
    # from 1 ns on: before its first event (d_cosim's 200 ps) the logic's bridges read undefined
    keep = t >= 1e-9
    t, cols = t[keep], [c[keep] for c in cols]
    hi = lambda v: (v > b.vdd / 2).astype(int)
    gear = hi(cols[0])
    icode = sum(hi(cols[1 + i]) << i for i in range(12))
    bandv = sum(hi(cols[13 + i]) << i for i in range(6))
    phiv = sum(hi(cols[19 + i]) << i for i in range(7))
    plov = sum(hi(cols[26 + i]) << i for i in range(7))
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


def settle_run(b: Bench, band, fig, fit, k, tp):
    ipre = int(round(fit["i_target"] + SETTLE_I_OFFSET_HZ / -(F_TARGET / 2 * fit["ub"] / (1e9 / F_TARGET) ** 2)))
    params = {"ua": f"{fit['ua']:.12g}", "ub": f"{fit['ub']:.12g}", "ud": f"{fit['ud']:.12g}",
              "bandpre": band, "ipre": ipre, "kpre": k, "ph0": SETTLE_PHASE,
              "tp": f"{tp:.4g}", "tstop": SETTLE_TSTOP}
    figs, folder = b.sim("loop_settle.sp", "settle", **params)
    if figs.get("settle_done") != 1:
        raise RuntimeError("the settling run did not finish")
    t, (ref, div, lock, gear, fdco, ph) = measure.read_wrdata(folder / "settle.txt", 6)
    res, tr, err = loop.settle_figures(t, ref, ph, SETTLE_PHASE, lock, gear, b.vdd, t_from=15e-9)
    np.savetxt(folder / "settle_phase.txt", np.column_stack([tr, err]), header="t_ref_s error_s")
    res["settle_ipre"] = ipre
    res["settle_f0_mhz_off"] = (f_of(fit, ipre, P_BASE) - F_TARGET) / 1e6
    return res


def tran_run(b: Bench, band, fit, k):
    ipre = int(round(fit["i_target"]))
    inc, moving = tran_lines(band, ipre, k)
    base = {"bandpre": band, "ipre": ipre, "kpre": k, "tmax": TMAX_DCO}
    # pass 1: the reference held low until one probe edge at 55 ns
    f1 = b.folder / "tran_pass1"
    f1.mkdir(parents=True, exist_ok=True)
    (f1 / "tran_lines.inc").write_text(inc)
    figs, folder = b.sim("loop_tran.sp", "tran_pass1", nref=0, tref0=f"{T_PROBE:.4e}", ncyc=0.4, **base)
    t, (ref, div, vdco, iip) = measure.read_wrdata(folder / "tran_fast.txt", 4)
    td = measure.crossings(t, div, b.vdd / 2, "rise")
    td = td[(td > T_ALIGN_MIN) & (td < T_PROBE - 0.5e-9)]
    if len(td) == 0:
        raise RuntimeError("pass 1: no divided-clock edge between T_ALIGN_MIN and the probe "
                           "(the DCO or the divider did not start)")
    tref_pin = measure.crossings(t, ref, b.vdd / 2, "rise")
    tref_pin = tref_pin[tref_pin > T_PROBE]
    if len(tref_pin) == 0:
        raise RuntimeError("pass 1: the probe reference edge did not reach the detector")
    d_in = tref_pin[0] - T_PROBE          # source start to the detector's ref pin
    t_align = td[-1]                    # the latest, most settled edge before the probe
    tref0 = t_align - d_in
    # pass 2
    f2 = b.folder / "tran"
    f2.mkdir(parents=True, exist_ok=True)
    (f2 / "tran_lines.inc").write_text(inc)
    figs, folder = b.sim("loop_tran.sp", "tran", nref=1, tref0=f"{tref0:.6e}", nstep=NSTEP,
                         ncyc=NSTEP + NAFTER, tstep=f"{TSTEP:.3e}", **base)
    t, (ref, div, vdco, iip) = measure.read_wrdata(folder / "tran_fast.txt", 4)
    res, tr, err = loop.tran_figures(t, ref, div, vdco, b.vdd, tref0, NSTEP, TSTEP, NAFTER - 1)
    np.savetxt(folder / "tran_phase.txt", np.column_stack([tr, err]), header="t_ref_s error_s")
    res["tran_ties_ok"] = check_ties(b, folder, band, ipre, k, moving)
    res["tran_ipre"] = ipre
    res["tran_align_ns"] = t_align * 1e9
    # analog power in lock: the IP's supply over the last 20 reference cycles
    win = (t > tr[-21]) & (t <= tr[-1])
    p = np.trapezoid(iip[win], t[win]) / (t[win][-1] - t[win][0]) * b.vdd
    res["analog_power_mw"] = p * 1e3
    return res


def run(b: Bench):
    band, fig, fit = choose_band(b)
    p_unit, i_lsb = unit_steps(fit)
    k = k_for(p_unit)
    tp = (b.pdelay["pbank_line_delay_ns"] - b.pdelay["clk_to_early_raw_ns"]) * 1e-9
    b.put("loop_band", band)
    b.put("loop_i_target", fit["i_target"])
    b.put("loop_p_unit_khz", p_unit / 1e3)
    b.put("loop_i_lsb_khz", i_lsb / 1e3)
    b.put("loop_k", k)
    b.put("loop_pbank_lag_ns", tp * 1e9)
    results = {}
    with ThreadPoolExecutor(2) as pool:
        fs = pool.submit(settle_run, b, band, fig, fit, k, tp)
        ft = pool.submit(tran_run, b, band, fit, k)
        for name, fut in (("settle", fs), ("tran", ft)):
            try:
                results[name] = fut.result()
            except Exception as e:
                b.fail(f"{name} run: {e}")
    for r in results.values():
        for key, v in r.items():
            b.put(key, v)
    s, t = results.get("settle", {}), results.get("tran", {})
    locked = int(bool(s.get("settle_held")) and t.get("tran_count_min") == 32
                 and t.get("tran_count_max") == 32 and bool(t.get("tran_sign_ok"))
                 and bool(t.get("tran_ties_ok")))
    if "settle" in results and "tran" in results:
        b.put("locked", locked)
