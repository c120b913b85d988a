"""The DCO's phase noise by source, and the sources dict for model.noise.rj_estimate.

ngspice has no periodic noise analysis and its devices are silent in transient, so the phase
noise here is an ESTIMATE from simulated sensitivities and device noise (architecture: Model):

1. benches/dco_isf.sp: small differential charge kicks (+q into outp, -q out of outn) at many
   phases of the cycle in one transient; `isf_from_wave` reads each kick's time shift from the
   rising zero crossings of v(outp)-v(outn) against the unkicked oscillation (one period and
   one step fitted to the crossings before and after the kick).  h(phi) = shift / q in s/C
   (positive = the crossings come later), phi in cycles after the rising zero crossing.
2. benches/dco_noise.sp: .noise (no KLU) at nph frozen bias points of the cycle, the tank held:
   every device's differential short-circuit noise current at the tank, S(phi) in A^2/Hz,
   near f0 (white) and near DC (1/f and white), and the tail current's signed transfer.
3. Hajimiri's formula with the noise modulating function folded into the ISF:
       1/f^2:  L(f) = w0^2 [<h^2 S_white> + <h s sqrt(W_lf)>^2] / (2 (2 pi f)^2)
       1/f^3:  L(f) = w0^2 <h s sqrt(K_fl)>^2 / (2 (2 pi f)^2 f)      (S_flicker = K_fl / f)
   per device group (<.> = mean over the cycle, S one-sided, s the sign of the group's
   low-frequency transfer).  With h = Gamma/(q_max w0) this is L = Gamma_rms^2 S /(2 q_max^2
   dw^2) of the 1998 paper.
4. The DCO's frequency pushing by its tail current, read directly in benches/dco_isf.sp's run
   (windows before the kicks, a step of the tail current between them).  The tail mirror's
   groups (tail, tail_rc = its gate filter, bias: their noise reaches the tank as tail
   current) take their low-frequency part from it as a TABLE over the .noise points (two a
   decade, 1 kHz to 100 MHz): L(f) = push^2 S_I(f) / (2 f^2), S_I their tail current noise
   (tail_current_noise), so the gate filter's roll-off is kept (a K/f + W law read at 10 kHz
   would carry the filtered noise flat to 50 MHz).  The ISF's signed mean is not used for
   them: it sees only the differential path, and common-mode and bias shifts move the tank's
   capacitance too, so it reads the pushing several times low (noise_isf_push_mhz_per_ma is
   printed beside noise_push_mhz_per_ma).
5. The compensation capacitors' well bias vtc (spice/dco_core.sp, TEMPERATURE COMPENSATION):
   their capacitance on the tank moves with vtc, a path that neither the ISF's signed mean
   (vtc's low-frequency noise puts no differential current on the tank) nor the tail current
   sees.  benches/dco_isf.sp reads the DCO's frequency sensitivity to vtc, kv (Hz/V), in its
   run (a bench current step into vtc in windows of its own, read as the tail step is; its
   controls: the drift between the windows before and after, and the step's voltage against
   the node's resistance from an .ac), and benches/dco_noise.sp gives, at its phase-0 held
   point (vtc meets the tank only at the capacitors' gates, which carry no DC current, so its
   bias and low-frequency impedance are the same at every phase; the held point, not the DC
   point, keeps the tail and the bias block at the oscillation's currents), .noise of v(vtc),
   of the tail current into the held tank (the common-mode sense v(scm), a pull out of the
   tail node reading ~+1) and of their sum v(vtc) + alpha v(scm).  Per group (vtc_noise) that
   gives the vtc noise S_v, the tail current noise S_i and the real part of their
   cross-spectrum X = (S_sum - S_v - alpha^2 S_i) / (2 alpha), whose correlation
   rho = X / sqrt(S_v S_i) says how the group's two paths combine.  The groups that reach
   vtc (VTC: tcomp, the compensation's own devices; bias, through the sink's gate from ibias;
   tail, whose diode xmdio sets ibias; tail_rc) take as their low-frequency part a TABLE over
   the same points (vtc_l), so the sink's RC roll-off is kept:
       tcomp:           L(f) = kv^2 S_v(f) / (2 f^2)
       bias, tail, tail_rc (the tail path of 4 as well):
                        L(f) = [push^2 S_I + kv^2 S_v + 2 push kv rho sqrt(S_I S_v)] / (2 f^2)
   with S_I the tail path's tail current noise of 4.  The two paths of one group come from the
   same devices, so they add as amplitudes with their measured correlation, not in power: the
   bias block reaches both through the one node ibias (more ibias: more tail current and a
   lower vtc), so its rho is close to -1 and, with push < 0 and kv > 0, the two paths add
   almost coherently; the tail group's rho is smaller in magnitude (xmtail reaches the tail
   only).  tcomp keeps the ISF's white part near f0 and drops its ISF low-frequency part, as
   the tail groups do.  The other groups must put under VTC_STRAY of vtc's noise on it
   (checked: the held tank keeps their noise off vtc), and every device under xdco must
   match a group (group_of fails otherwise; bench parts outside xdco may match none).
6. benches/bbpd_noise.sp (detector: input-referred noise at the integration bias over the
   integration window, over div's slope) and benches/div_noise.sp with `divider_jitter` (each
   edge of one div32 rise: the driver's white noise integrated on the node over its charging
   current).

The reference's phase noise is not measured: REF_FLOOR (model.reference: white, -150 dBc/Hz
at 100 MHz, 0.503 ps rms over 10 kHz to 50 MHz) is the stated assumption the sources carry.

`measure(bench)` runs the decks through a dunestrobe.runner.Bench (the blocks bench calls it
at tt only) and returns the sources dict.
"""
from __future__ import annotations

import json
import math
import re
from pathlib import Path

import numpy as np

from model import reference as model_reference

from . import measure as ms

K_B = 1.380649e-23
T_NOM_K = 300.15            # 27 C; the corner's temperature is passed where it matters


# --------------------------------------------------------------------------- ISF from kicks

def kick_shifts(tc, t_kicks, twin: float, tgap: float, min_cross: int = 4):
    """Time shift and phase of each kick from the rising crossings tc.

    For a kick at time tk (its charge's centre), the crossings in [tk - twin, tk) and in
    [tk + tgap, tk + tgap + twin] are fitted by t_n = a + T n + d [n after the kick] (least
    squares, n the crossing's index): d is the kick's time shift (s), the phase is
    (tk - last crossing before tk) / T in [0, 1).  Returns (phase, shift, period) arrays.
    Raises ValueError when a window holds fewer than min_cross crossings or the crossings'
    indices skip (a missing cycle).
    """
    tc = ms._edges(tc, "crossings", least=2 * min_cross)
    tk = np.asarray(t_kicks, float)
    if tk.ndim != 1 or tk.size == 0 or not np.all(np.isfinite(tk)):
        raise ValueError("t_kicks must be a non-empty list of finite times")
    if not (twin > 0 and tgap >= 0):
        raise ValueError("twin must be > 0 and tgap >= 0")
    med = float(np.median(np.diff(tc)))
    ph, sh, per = [], [], []
    for t in tk:
        ib = np.flatnonzero((tc >= t - twin) & (tc < t))
        ia = np.flatnonzero((tc >= t + tgap) & (tc <= t + tgap + twin))
        if ib.size < min_cross or ia.size < min_cross:
            raise ValueError(f"kick at {t:.4e} s: {ib.size} crossings before, {ia.size} after "
                             f"(need {min_cross})")
        idx = np.concatenate([ib, ia])
        if np.any(np.diff(tc[ib[0]:ia[-1] + 1]) > 1.5 * med):
            raise ValueError(f"kick at {t:.4e} s: a cycle is missing around it")
        n = idx.astype(float)
        step = np.concatenate([np.zeros(ib.size), np.ones(ia.size)])
        a = np.column_stack([np.ones_like(n), n, step])
        coef, *_ = np.linalg.lstsq(a, tc[idx], rcond=None)
        T = coef[1]
        ph.append(((t - tc[ib[-1]]) / T) % 1.0)
        sh.append(coef[2])
        per.append(T)
    return np.array(ph), np.array(sh), np.array(per)


def isf_from_wave(path, figs: dict, twin: float = 1.3e-9, tgap: float = 2.0e-9,
                  kick_centre: float = 4e-12) -> dict:
    """The ISF from benches/dco_isf.sp's isf_wave.txt and its printed figures.

    figs needs t_first_ns, t_ctrl_ns, tsp_ns, nk, ncontrol, qk_fc.  Returns phase (cycles),
    h_s_per_c (time shift per differential charge, s/C), shift_s, control_shift_s (the
    zero-charge kicks), period_s, q_c.
    """
    for k in ("t_first_ns", "t_ctrl_ns", "tsp_ns", "nk", "ncontrol", "qk_fc"):
        if k not in figs:
            raise ValueError(f"dco_isf: figure {k} is missing")
    t, (vp, vn) = ms.read_wrdata(path, 2)
    tc = ms.crossings(t, vp - vn, 0.0, "rise")
    tsp = figs["tsp_ns"] * 1e-9
    nk, nc = int(figs["nk"]), int(figs["ncontrol"])
    if tgap + twin > tsp + 1e-15:
        raise ValueError("tgap + twin exceed the kick spacing")
    q = figs["qk_fc"] * 1e-15
    if not q > 0:
        raise ValueError("qk_fc must be > 0")
    tk = figs["t_first_ns"] * 1e-9 + kick_centre + tsp * np.arange(nk)
    tcl = figs["t_ctrl_ns"] * 1e-9 + kick_centre + tsp * np.arange(nc)
    ph, sh, per = kick_shifts(tc, tk, twin, tgap)
    _, shc, _ = kick_shifts(tc, tcl, twin, tgap)
    return {"phase": ph, "shift_s": sh, "h_s_per_c": sh / q, "control_shift_s": shc,
            "period_s": float(np.median(per)), "q_c": q}


def isf_fourier(phase, h, nharm: int = 4):
    """Least-squares Fourier series of h(phase) (phase in cycles): coefficients
    [c0, a1, b1, .., a_n, b_n] of c0 + sum a_k cos(2 pi k phi) + b_k sin(2 pi k phi)."""
    phase = np.asarray(phase, float)
    h = np.asarray(h, float)
    if phase.size != h.size or phase.size < 2 * nharm + 2:
        raise ValueError(f"need at least {2 * nharm + 2} ISF samples, got {phase.size}")
    cols = [np.ones_like(phase)]
    for k in range(1, nharm + 1):
        cols += [np.cos(2 * np.pi * k * phase), np.sin(2 * np.pi * k * phase)]
    coef, *_ = np.linalg.lstsq(np.column_stack(cols), h, rcond=None)
    return coef


def isf_eval(coef, phase):
    phase = np.asarray(phase, float)
    out = np.full_like(phase, coef[0])
    for k in range(1, (len(coef) - 1) // 2 + 1):
        out += coef[2 * k - 1] * np.cos(2 * np.pi * k * phase) + coef[2 * k] * np.sin(
            2 * np.pi * k * phase)
    return out


# --------------------------------------------------------------------------- .noise output

def read_ascii_raw(path) -> dict:
    """Vectors of an ngspice ascii raw file (`set filetype=ascii; write FILE all`).

    Returns {name: real array}.  Fails on a missing file, a header without Variables/Values,
    or a row count that disagrees with 'No. Points'.
    """
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no raw file {path}")
    lines = path.read_text().splitlines()
    try:
        nv = int(next(l for l in lines if l.startswith("No. Variables:")).split(":")[1])
        npt = int(next(l for l in lines if l.startswith("No. Points:")).split(":")[1])
        iv = lines.index("Variables:")
        ival = lines.index("Values:")
    except (StopIteration, ValueError):
        raise ValueError(f"{path}: not an ascii raw file") from None
    names = [lines[iv + 1 + k].split()[1] for k in range(nv)]
    nums = []
    for l in lines[ival + 1:]:
        toks = l.split()
        if not toks:
            continue
        # a point's first line carries its index, then one value a line
        tok = toks[-1]
        if "," in tok:                      # complex: re,im
            tok = tok.split(",")[0]
        nums.append(float(tok))
    if len(nums) != nv * npt:
        raise ValueError(f"{path}: {len(nums)} values for {nv} vectors x {npt} points")
    arr = np.array(nums).reshape(npt, nv)
    return {n: arr[:, k] for k, n in enumerate(names)}


# device groups of the DCO deck (benches/dco_noise.sp), by instance path; every device under
# xdco must match one (group_of)
GROUPS = [("core_n", r"xdco\.xcore\.xmn[12]\."), ("core_p", r"xdco\.xcore\.xmp[12]\."),
          ("tail", r"xdco\.xcore\.xm(tail|dio)\."), ("tail_rc", r"xdco\.xcore\.x(rf|cf)\d+\."),
          ("tcomp", r"xdco\.xcore\.x(cv[pn]|td|ts|trs|tcs|tcv)\."),
          ("bias", r"(^|[._])xbias\."),
          ("coil", r"xdco\.xcoil\."), ("bank_metal", r"xdco\.xmet[pn]\."),
          ("coarse_sw", r"xdco\.xcb\..*xsw\."),
          ("coarse_other", r"xdco\.xcb\."), ("ibank", r"xdco\.xib\."),
          ("pbank", r"xdco\.xpb\."), ("loads", r"(^|[._])x(div|buf)\.")]
SIGNED = ("tail", "tail_rc", "bias")       # low-frequency transfer changes sign over the cycle
VTC = ("tail", "tail_rc", "bias", "tcomp")  # their noise reaches vtc through its DC path
VTC_STRAY = 0.01      # the other groups' share of vtc's noise, at most (vtc_noise)
RHO_TOL = 0.01        # |rho| beyond 1 + this: a garbled cross-spectrum
CM_TOL = 0.05         # the common-mode sense's transfer cm_tr_0 within this of 1
IN_DCO = re.compile(r"(^|\.)xdco\.")


def group_of(name: str) -> str | None:
    """Device group of a noise vector's name (None: bench parts outside the DCO, such as hold
    resistors); a device under xdco that matches no group raises ValueError."""
    for g, pat in GROUPS:
        if re.search(pat, name):
            return g
    if IN_DCO.search(name):
        raise ValueError(f"noise: device {name} inside the DCO matches no group (GROUPS)")
    return None


def _device_parts(vecs: dict):
    """{device: {part: density^2 array}} from a noise1 plot's per-device vectors.

    MOS devices come as onoise.m.<path>.<part> (part = id, 1overf, rd, rs, rb.., ig..);
    resistors as onoise_r.<path>[_thermal|_1overf] or onoise_<name>.  A vector under xdco that
    is neither a part nor the total of a device with parts raises ValueError (no DCO device
    is dropped unread)."""
    out: dict = {}
    totals = []
    for name, v in vecs.items():
        if not name.startswith("onoise") or name in ("onoise_spectrum",) or name.startswith(
                "onoise_total"):
            continue
        body = name[len("onoise"):].lstrip("._")
        m = re.match(r"(m\..*\.msky130_fd_pr__\w+?)\.(\w+)$", body)
        if m:
            dev, part = m.group(1), m.group(2)
        elif re.match(r"m\..*\.msky130_fd_pr__\w+$", body):
            totals.append(body)            # the device's total (sum of its parts)
            continue
        else:
            m = re.match(r"(.*?)_(thermal|1overf)$", body)
            if not m:
                totals.append(body)        # a resistor's total
                continue
            dev, part = m.group(1), m.group(2)
        out.setdefault(dev, {})[part] = np.asarray(v, float) ** 2 * np.sign(v)
    stray = [t for t in totals if t not in out and IN_DCO.search(t)]
    if stray:
        raise ValueError(f"noise: vectors inside the DCO that no device's parts explain: "
                         f"{stray[:3]}")
    return out


def noise_point(vecs: dict, f_white: float, f_flicker: float = 1e4) -> dict:
    """Per group at one bias point: white density at f_white (A^2/Hz, every part but 1/f), the
    flicker coefficient K (A^2, S = K/f) from the 1overf parts at f_flicker, and the white
    parts at f_flicker (white_lf: the low-frequency white noise, which AM-PM turns into 1/f^2
    noise like the flicker into 1/f^3).
    Also lists the devices whose white figure is negative (the 5 V switch trap)."""
    f = np.asarray(vecs.get("frequency"), float)
    if f.ndim != 1 or f.size < 2:
        raise ValueError("noise plot has no frequency vector")
    iw = int(np.argmin(abs(np.log(f / f_white))))
    ifl = int(np.argmin(abs(np.log(f / f_flicker))))
    if abs(math.log(f[iw] / f_white)) > 0.05 or abs(math.log(f[ifl] / f_flicker)) > 0.05:
        raise ValueError(f"noise plot lacks the frequencies {f_white:g} / {f_flicker:g} Hz")
    white: dict = {}
    flick: dict = {}
    wlf: dict = {}
    negative = []
    for dev, parts in _device_parts(vecs).items():
        g = group_of(dev)
        if g is None:
            continue
        wlf[g] = wlf.get(g, 0.0) + sum(v[ifl] for p, v in parts.items() if p != "1overf")
        w = sum(v[iw] for p, v in parts.items() if p not in ("1overf",))
        if not w >= 0 or any(not v[iw] >= 0 for p, v in parts.items()):
            negative.append(dev)
        white[g] = white.get(g, 0.0) + w
        if "1overf" in parts:
            flick[g] = flick.get(g, 0.0) + parts["1overf"][ifl] * f[ifl]
    return {"white": white, "flicker": flick, "white_lf": wlf, "negative": negative}


# --------------------------------------------------------------------------- Hajimiri

def l_coefficients(h_of_phase, phases, white, flicker, f0: float, signs=None,
                   white_lf=None) -> dict:
    """L(f) = a2/f^2 + a3/f^3 for one source from its per-phase densities.

    h_of_phase: callable, ISF in s/C at phase (cycles); phases: the bias points; white[j]:
    one-sided A^2/Hz near f0 and its harmonics (weighted by <h^2 S>); flicker[j]: K of K/f
    (A^2) and white_lf[j]: white A^2/Hz, both near DC (weighted by the signed mean
    <h s sqrt(S)>^2: low-frequency noise moves the frequency through the ISF's mean, AM-PM
    included); signs[j]: the sign of the source's low-frequency transfer at phase j (None:
    +1).  Returns {"a2", "a3"} (L in 1/Hz at 1 Hz; a3 in Hz^0 units of 1/Hz * Hz).
    """
    ph = np.asarray(phases, float)
    w = np.asarray(white, float)
    k = np.asarray(flicker, float)
    wl = np.zeros_like(w) if white_lf is None else np.asarray(white_lf, float)
    if not (ph.size == w.size == k.size == wl.size) or ph.size < 4:
        raise ValueError("phases, white, flicker, white_lf must have the same length (>= 4)")
    for a in (w, k, wl):
        if not np.all(a >= 0):
            raise ValueError("negative or NaN noise density (see the nfet_g5v0d10v5 trap)")
    s = np.ones_like(ph) if signs is None else np.sign(np.asarray(signs, float))
    h = h_of_phase(ph)
    c = (2 * math.pi * f0) ** 2 / (2 * (2 * math.pi) ** 2)
    a2 = c * (np.mean(h ** 2 * w) + np.mean(h * s * np.sqrt(wl)) ** 2)
    a3 = c * np.mean(h * s * np.sqrt(k)) ** 2
    return {"a2": float(a2), "a3": float(a3)}


def l_dbc(a2: float, a3: float, f):
    f = np.asarray(f, float)
    return 10 * np.log10(a2 / f ** 2 + a3 / f ** 3)


# --------------------------------------------------------------------------- detector, divider

def _cross_before(t, v, level, edge, before):
    c = ms.crossings(t, v, level, edge)
    c = c[c < before]
    if not c.size:
        raise ValueError(f"no {edge} crossing of {level:g} before {before:.4e} s")
    return float(c[-1])


def _at(t, y, t0):
    return float(np.interp(t0, t, y))


def edge_sigma(t, v, drv_id, drv_gm, t_cross, v_lo, v_hi, rising, temp_c):
    """One edge's jitter (s): the driver's white drain noise 4kT gm integrated on the node over
    t_e (10% of the swing to the crossing), over the charging current I: sqrt(2kT gm t_e)/I."""
    v10 = v_lo + 0.1 * (v_hi - v_lo) if rising else v_hi - 0.1 * (v_hi - v_lo)
    t10 = _cross_before(t, v, v10, "rise" if rising else "fall", t_cross)
    te = t_cross - t10
    if te > 0.5e-9:
        raise ValueError(f"edge at {t_cross:.4e} s: 10% point {te * 1e12:.0f} ps before the "
                         "crossing (not one edge)")
    i = abs(_at(t, drv_id, t_cross))
    gm = abs(_at(t, drv_gm, t_cross))
    if not (te > 0 and i > 0 and gm > 0):
        raise ValueError("edge: t_e, I or gm not positive")
    kt = K_B * (temp_c + 273.15)
    return math.sqrt(2 * kt * gm * te) / i, {"t_e_s": te, "i_a": i, "gm_s": gm}


DIV_STAGES = [  # (name, node vector, driver id, driver gm, rising?)
    ("xt4_q", "v(div32)", "xt4.xmpq", True), ("xt4_x", "v(xdiv.xt4.x)", "xt4.xmn8", False),
    ("xt3_q", "v(xdiv.c16)", "xt3.xmpq", True), ("xt3_x", "v(xdiv.xt3.x)", "xt3.xmn8", False),
    ("xt2_q", "v(xdiv.c8)", "xt2.xmpq", True), ("xt2_x", "v(xdiv.xt2.x)", "xt2.xmn8", False),
    ("xt1_q", "v(xdiv.c4)", "xt1.xmpq", True), ("xt1_x", "v(xdiv.xt1.x)", "xt1.xmn8", False),
    ("c2c_out", "v(xdiv.c2)", "xdiv.xp3a", True), ("c2c_a2", "v(xdiv.xdiv.a2)", "xdiv.xn2a", False),
    ("c2c_a1", "v(xdiv.xdiv.a1)", "xdiv.xp1a", True)]


def divider_jitter(path, vdd: float, temp_c: float) -> dict:
    """Jitter of one rising div32 edge from benches/div_noise.sp's div_noise_wave.txt: the
    edges that make it (each TSPC's x fall and q rise, cml2cmos #div's three inverters, the
    CML stage's differential crossing), each by edge_sigma; returns div_sigma_s and by stage."""
    names = open(path).readline().split()
    if not names or names[0] != "time":
        raise ValueError(f"{path}: no vector names line")
    t, vals = ms.read_wrdata(path, len(names) - 1)
    vec = dict(zip(names[1:], vals))

    def dev(stage, what):
        keys = [k for k in vec if f"xdiv.{stage}." in k and k.endswith(f"[{what}]")]
        if len(keys) != 1:
            raise ValueError(f"{path}: device vector {stage}[{what}] not found once")
        return vec[keys[0]]
    out = {}
    half = vdd / 2
    t_next = float(ms.crossings(t, vec["v(div32)"], half, "rise")[-1]) + 1e-15
    chain = []
    for name, node, drv, rising in DIV_STAGES:
        tc = _cross_before(t, vec[node], half, "rise" if rising else "fall", t_next)
        s, info = edge_sigma(t, vec[node], dev(drv, "id"), dev(drv, "gm"), tc, 0.0, vdd,
                             rising, temp_c)
        out[name] = s
        chain.append((name, tc, info))
        t_next = tc
    # CML stage: differential output's zero crossing before cml2cmos #div's first edge
    vd = vec["v(xdiv.d2p)"] - vec["v(xdiv.d2n)"]
    win = (t > t_next - 2e-9) & (t <= t_next)          # the settled swing, last 2 ns
    if not np.any(win):
        raise ValueError(f"{path}: no samples before the CML crossing")
    amp = 0.5 * (vd[win].max() - vd[win].min())
    last = None
    for edge in ("rise", "fall"):
        c = ms.crossings(t, vd, 0.0, edge)
        c = c[c < t_next]
        if c.size and (last is None or c[-1] > last[0]):
            last = (float(c[-1]), edge == "rise")
    if last is None:
        raise ValueError(f"{path}: no CML output crossing")
    # rising d2p - d2n: outn falls, pulled by MD3 (drain outn); falling: outp, by MD4
    drv = "xdiv2.xmd3" if last[1] else "xdiv2.xmd4"
    s, info = edge_sigma(t, vd, dev(drv, "id"), dev(drv, "gm"), last[0], -amp, amp, last[1],
                         temp_c)
    # the pair's two devices both carry noise at the crossing
    out["cml"] = s * math.sqrt(2)
    total = math.sqrt(sum(v ** 2 for v in out.values()))
    return {"div_sigma_s": total, "stages_s": out}


# --------------------------------------------------------------------------- DCO sources

C_MIM_UNIT = 53e-15   # one coarse unit's MIM a side (5 x 5 um, spice/coarse_bank.sp)


def group_spectrum(vecs: dict, group: str):
    """(f, S): a group's whole output density (A^2/Hz, all parts, 1/f included) at every
    frequency of a noise1 plot."""
    f = np.asarray(vecs.get("frequency"), float)
    tot = np.zeros_like(f)
    for dev, parts in _device_parts(vecs).items():
        if group_of(dev) == group:
            for v in parts.values():
                tot = tot + v
    return f, tot


def group_spectra(vecs: dict) -> tuple:
    """(f, {group: S}): every group's whole output density (all parts) in one pass."""
    f = np.asarray(vecs.get("frequency"), float)
    if f.ndim != 1 or f.size < 2:
        raise ValueError("noise plot has no frequency vector")
    out: dict = {}
    for dev, parts in _device_parts(vecs).items():
        g = group_of(dev)
        if g is not None:
            out[g] = out.get(g, np.zeros_like(f)) + sum(parts.values())
    return f, out


def vtc_noise(noise_dir, figs: dict) -> dict:
    """The vtc path's densities per group from benches/dco_noise.sp's noise_vtc.txt (output
    v(vtc)), noise_cm.txt (v(scm), the tail current into the held tank) and noise_vsum.txt
    (v(vtc) + alpha v(scm), alpha = figure vsum_alpha):

        S_v (V^2/Hz), S_i (A^2/Hz), X = (S_sum - S_v - alpha^2 S_i) / (2 alpha)  (V A/Hz,
        the real part of the cross-spectrum of vtc and the tail current)

    and for the groups in VTC rho = X / sqrt(S_v S_i) (0 where either is 0).  Fails on a missing
    file or figure, sweeps that differ, a common-mode sense whose transfer cm_tr_0 is not
    within CM_TOL of 1, |X| > (1 + RHO_TOL) sqrt(S_v S_i) in a VTC group, or groups outside
    VTC that carry more than VTC_STRAY of vtc's noise at any point.  Returns f_hz, S_v, S_i,
    X, rho (dicts of arrays), stray (the largest share of those other groups)."""
    alpha = figs.get("vsum_alpha")
    if isinstance(alpha, bool) or not isinstance(alpha, (int, float)) or not (
            math.isfinite(alpha) and alpha > 0):
        raise ValueError(f"dco_noise: vsum_alpha = {alpha!r} (need a finite number > 0)")
    cm = figs.get("cm_tr_0")
    if not isinstance(cm, (int, float)) or isinstance(cm, bool) or not abs(cm - 1) <= CM_TOL:
        raise ValueError(f"dco_noise: the common-mode sense read cm_tr_0 = {cm} A/A, want 1 "
                         f"within {CM_TOL}")
    spec = {}
    f = None
    for key, fname in (("v", "noise_vtc.txt"), ("i", "noise_cm.txt"),
                       ("sum", "noise_vsum.txt")):
        fk, sk = group_spectra(read_ascii_raw(Path(noise_dir) / fname))
        if f is None:
            f = fk
        elif fk.shape != f.shape or not np.allclose(fk, f, rtol=1e-9, atol=0):
            raise ValueError(f"dco_noise: {fname}'s frequencies differ from noise_vtc.txt's")
        spec[key] = sk
    if not (np.all(f > 0) and np.all(np.diff(f) > 0)):
        raise ValueError("dco_noise: the vtc sweep's frequencies must be > 0 and rise")
    zero = np.zeros_like(f)
    names = {*spec["v"], *spec["i"], *spec["sum"]}
    sv = {g: spec["v"].get(g, zero) for g in names}
    si = {g: spec["i"].get(g, zero) for g in names}
    x = {g: (spec["sum"].get(g, zero) - sv[g] - alpha ** 2 * si[g]) / (2 * alpha)
         for g in names}
    for g in names:
        if g in VTC and not (np.all(sv[g] >= 0) and np.all(si[g] >= 0)):
            raise ValueError(f"dco_noise: negative or NaN vtc or tail noise in group {g}")
    # the other groups by magnitude (a fully-on 5 V switch may read slightly negative: notes)
    other = sum((abs(sv[g]) for g in names if g not in VTC), zero)
    total = sum((sv[g] for g in names if g in VTC), zero) + other
    if not np.all(total > 0):
        raise ValueError("dco_noise: no noise at vtc")
    stray = float(np.max(other / total))
    if not stray <= VTC_STRAY:
        raise ValueError(f"dco_noise: groups outside {VTC} carry {stray:.3g} of vtc's noise")
    rho = {}
    for g in VTC:
        if g not in names:
            continue
        den = np.sqrt(sv[g] * si[g])
        # |X| <= sqrt(S_v S_i) (Cauchy-Schwarz), to RHO_TOL and the three files' rounding
        bound = (1 + RHO_TOL) * den + 1e-9 * (sv[g] + alpha ** 2 * si[g]) / (2 * alpha)
        if not np.all(np.isfinite(x[g])) or np.any(abs(x[g]) > bound):
            raise ValueError(f"dco_noise: group {g}'s vtc-tail cross-spectrum exceeds "
                             f"sqrt(S_v S_i): a garbled noise_vsum.txt or vsum_alpha")
        r = np.divide(x[g], den, out=np.zeros_like(f), where=den > 0)
        rho[g] = np.clip(r, -1.0, 1.0)
    return {"f_hz": f, "S_v": sv, "S_i": si, "X": x, "rho": rho, "stray": stray}


def vtc_l(f, s_v, kv: float, s_i=None, rho=None, push: float | None = None):
    """L(f) (1/Hz) of one group's low-frequency noise through vtc, and with s_i, rho, push
    through the tail current too, the two paths' amplitudes added with their correlation:

        S_f = push^2 S_i + kv^2 S_v + 2 push kv rho sqrt(S_i S_v)    (Hz^2/Hz)
        L   = S_f / (2 f^2)

    kv in Hz/V, push in Hz/A, S_v in V^2/Hz, S_i in A^2/Hz.  S_f is floored at 1e-12 of the two
    paths' power sum (a table in log-log needs L > 0 where the paths would cancel exactly)."""
    f = np.asarray(f, float)
    s_v = np.asarray(s_v, float)
    if not (isinstance(kv, (int, float)) and math.isfinite(kv)):
        raise ValueError(f"vtc_l: kv = {kv!r} is not a finite number")
    if s_v.shape != f.shape or not np.all(f > 0) or not np.all(s_v >= 0):
        raise ValueError("vtc_l: f and S_v must be the same shape, f > 0, S_v >= 0")
    sf = kv ** 2 * s_v
    if s_i is not None:
        s_i = np.asarray(s_i, float)
        r = np.asarray(rho, float)
        if push is None or not math.isfinite(push) or s_i.shape != f.shape or \
                r.shape != f.shape or not np.all(s_i >= 0) or np.any(abs(r) > 1):
            raise ValueError("vtc_l: the tail path needs push, S_i >= 0 and |rho| <= 1 on f")
        both = push ** 2 * s_i + sf
        sf = np.maximum(both + 2 * push * kv * r * np.sqrt(s_i * s_v), 1e-12 * both)
    if not np.all(sf > 0):
        raise ValueError("vtc_l: no noise on some point of the table")
    return sf / (2 * f ** 2)


def tail_current_noise(noise_dir, figs: dict, group: str, min_tr: float = 0.4) -> dict:
    """A group's low-frequency noise as TAIL CURRENT noise: its differential tank current over
    the tail's signed transfer squared, at the phases where |transfer| >= min_tr (the tail's
    whole current on one side); returns K (A^2, S = K/f), W (white, A^2/Hz) and the spread of K
    over those phases (relative)."""
    nph = int(figs.get("nph", 0))
    ks, ws, ss = [], [], []
    fr = None
    for j in range(nph):
        tr = figs.get(f"tail_tr_{j}")
        if tr is None:
            raise ValueError(f"dco_noise: figure tail_tr_{j} missing")
        if abs(tr) < min_tr:
            continue
        vecs = read_ascii_raw(Path(noise_dir) / f"noise_lf_{j}.txt")
        lf = noise_point(vecs, 1e8, 1e4)
        ks.append(lf["flicker"].get(group, 0.0) / tr ** 2)
        ws.append(lf["white_lf"].get(group, 0.0) / tr ** 2)
        fr, sp = group_spectrum(vecs, group)
        ss.append(sp / tr ** 2)
    if len(ks) < 2:
        raise ValueError(f"tail_current_noise: fewer than 2 phases with |transfer| >= {min_tr}")
    k = float(np.median(ks))
    return {"K": k, "W": float(np.median(ws)),
            "spread": float(np.std(ks) / k) if k > 0 else 0.0,
            "f_hz": fr, "S": np.median(np.array(ss), axis=0)}


def dco_sources(isf: dict, noise_dir, figs: dict, temp_c: float, band: int,
                nharm: int = 2, push_hz_per_a: float | None = None,
                kv_hz_per_v: float | None = None) -> dict:
    """Per device group L(f) = a2/f^2 + a3/f^3 from the ISF (isf_from_wave) and the .noise
    files of benches/dco_noise.sp (noise_lf_<j>.txt, noise_hf_<j>.txt, its figures).

    The coarse switches (nfet_g5v0d10v5): if ngspice gives a negative (or NaN) white figure
    for any of them (the kit's fully-on 5 V device: notes), their group is replaced by the
    channel's thermal noise 4kT*gds (gds from the deck's .op) through the unit's MIM pair,
    4kT gds^-1 (w C/2)^2 per ON bit, the same at every phase; 'coarse_sw_replaced' says so.
    push_hz_per_a (benches/dco_noise_push.sp: the DCO's frequency change per ampere of tail
    current): the tail and bias groups, whose noise reaches the tank as tail current, then take
    their low-frequency part from it, L = push^2 S_I(f) / (2 f^2) with S_I = K/f + W their tail
    current noise (tail_current_noise), instead of from the ISF's signed mean (which sees only
    the differential path, while common-mode and bias shifts move the tank's capacitance too).  'groups_isf' keeps the ISF-only figures.
    kv_hz_per_v (benches/dco_isf.sp: the DCO's frequency per volt of vtc; needs push_hz_per_a):
    the groups in VTC add the vtc path (vtc_noise, vtc_l; the module's docstring, 5): tcomp
    takes L = kv^2 S_v / (2 f^2) as its low-frequency part, the tail groups the two paths with
    their correlation.  Without it a group tcomp at the tank fails (its vtc path would vanish).
    Returns {"f0_hz", "groups": {g: {"a2", "a3"}}, "groups_isf", "white": {g: [..]},
    "flicker", "white_lf", "phases", "coarse_sw_replaced", "negative_devices", "vtc", ...}.
    """
    nph = int(figs.get("nph", 0))
    if nph < 4:
        raise ValueError("dco_noise: nph missing or < 4")
    f0 = figs["f_ghz"] * 1e9
    coef = isf_fourier(isf["phase"], isf["h_s_per_c"], nharm)
    h = lambda p: isf_eval(coef, p)                   # noqa: E731
    phases = np.arange(nph) / nph
    white: dict = {}
    flick: dict = {}
    wlf: dict = {}
    negative = set()
    signs = []
    for j in range(nph):
        hf = noise_point(read_ascii_raw(Path(noise_dir) / f"noise_hf_{j}.txt"), f0, f0)
        lf = noise_point(read_ascii_raw(Path(noise_dir) / f"noise_lf_{j}.txt"), 1e8, 1e4)
        negative.update(hf["negative"])
        for g in {*hf["white"], *lf["flicker"], *lf["white_lf"]}:
            white.setdefault(g, [0.0] * nph)[j] = hf["white"].get(g, 0.0)
            flick.setdefault(g, [0.0] * nph)[j] = lf["flicker"].get(g, 0.0)
            wlf.setdefault(g, [0.0] * nph)[j] = lf["white_lf"].get(g, 0.0)
        key = f"tail_tr_{j}"
        if key not in figs:
            raise ValueError(f"dco_noise: figure {key} missing")
        signs.append(figs[key])
    # the coarse switches' thermal noise from their channel conductance: one unit fully on
    # (sw_unit_gds), 4kT/gds in series with the unit's MIM pair, 2^k units a bit
    gu = figs.get("sw_unit_gds")
    if not gu or gu <= 0:
        raise ValueError("dco_noise: sw_unit_gds missing")
    kt4 = 4 * K_B * (temp_c + 273.15)
    w = 2 * math.pi * f0
    n_on = sum(2 ** k for k in range(6) if (band >> k) & 1)
    sw_4kt = n_on * kt4 / gu * (w * C_MIM_UNIT / 2) ** 2
    replaced = any("g5v0d10v5" in d for d in negative)
    if replaced:
        white["coarse_sw"] = [sw_4kt] * nph
        flick["coarse_sw"] = [0.0] * nph      # no DC current in an ON switch: no 1/f noise
        wlf["coarse_sw"] = [0.0] * nph        # behind the MIMs: no path near DC
    bad = [d for d in negative if "g5v0d10v5" not in d]
    if bad:
        raise ValueError(f"dco_noise: negative or NaN noise from {bad[:3]}")
    vtc = None
    if kv_hz_per_v is not None:
        if push_hz_per_a is None:
            raise ValueError("dco_sources: the vtc path (kv_hz_per_v) needs push_hz_per_a too")
        vtc = vtc_noise(noise_dir, figs)
        for g in VTC:                     # a group at vtc with no noise at the tank
            if g in vtc["S_v"] and g not in white:
                white[g], flick[g], wlf[g] = [0.0] * nph, [0.0] * nph, [0.0] * nph
    elif any(g in white for g in VTC if g not in SIGNED):
        raise ValueError("dco_sources: group tcomp reaches the tank through vtc: "
                         "kv_hz_per_v is missing")
    groups = {}
    groups_isf = {}
    tailnoise = {}
    vtc_only = {}
    for g in white:
        sg = signs if g in SIGNED else None
        groups_isf[g] = l_coefficients(h, phases, white[g], flick[g], f0, sg, wlf[g])
        groups[g] = dict(groups_isf[g])
        rf = None
        if push_hz_per_a is not None and g in SIGNED:
            tn = tail_current_noise(noise_dir, figs, g)
            tailnoise[g] = tn
            rf = l_coefficients(h, phases, white[g], [0.0] * nph, f0, None, None)["a2"]
            if not np.all(tn["S"] > 0):
                raise ValueError(f"dco_noise: group {g}'s tail current noise not > 0")
            fr = tn["f_hz"]
            lt = push_hz_per_a ** 2 * tn["S"] / (2 * fr ** 2)
            if vtc is not None and g in vtc["S_v"]:
                if fr.shape != vtc["f_hz"].shape or not np.allclose(fr, vtc["f_hz"], rtol=1e-9):
                    raise ValueError("dco_noise: the vtc sweep differs from noise_lf's")
                lt = vtc_l(fr, vtc["S_v"][g], kv_hz_per_v, tn["S"], vtc["rho"][g],
                           push_hz_per_a)
                vtc_only[g] = kv_hz_per_v ** 2 * vtc["S_v"][g] / (2 * fr ** 2)
        elif vtc is not None and g in VTC:
            rf = l_coefficients(h, phases, white[g], [0.0] * nph, f0, None, None)["a2"]
            fr = vtc["f_hz"]
            lt = vtc_l(fr, vtc["S_v"].get(g, np.zeros_like(fr)), kv_hz_per_v)
            vtc_only[g] = lt
        if rf is not None:
            groups[g] = {"a2": rf, "a3": 0.0,
                         "l_tab": {"f_hz": [float(x) for x in fr], "l": [float(x) for x in lt]}}
    return {"f0_hz": f0, "groups": groups, "groups_isf": groups_isf, "tail_noise": tailnoise,
            "vtc": vtc, "vtc_only_l": vtc_only, "kv_hz_per_v": kv_hz_per_v,
            "push_hz_per_a": push_hz_per_a, "isf_push_hz_per_a": float(
                -f0 * np.mean(h(phases) * np.asarray(signs))),
            "white": white, "flicker": flick, "white_lf": wlf,
            "phases": phases, "isf_coef": coef, "coarse_sw_replaced": replaced,
            "negative_devices": sorted(negative), "tail_tr": signs,
            "coarse_sw_4kt_gds": sw_4kt}


# --------------------------------------------------------------------------- the bench's call

REF_FLOOR = model_reference.floor()     # the stated reference condition (an assumption)
# The zero-charge control kicks must read under this fraction of the largest kick's shift: their
# floor is the crossing fit's at T/200 (a few per cent of a 25 fC kick's shift), and a per-kick
# error sigma moves the fitted fundamental by only ~sigma*sqrt(2/N).
CTRL_FRAC = 0.08


def group_l(c: dict, f):
    """A group's L(f) (1/Hz): a2/f^2 + a3/f^3 plus its table, if any (model.noise)."""
    from model.noise import table_l
    f = np.asarray(f, float)
    out = c["a2"] / f ** 2 + c["a3"] / f ** 3
    if "l_tab" in c:
        out = out + table_l({"f_hz": np.asarray(c["l_tab"]["f_hz"], float),
                             "l": np.asarray(c["l_tab"]["l"], float)}, f)
    return out


def push_checks(fp: dict) -> float:
    """The push (Hz/A) from benches/dco_isf.sp's figures, after its control: the drift between
    windows A and C must stay under a quarter of the step's effect."""
    for k in ("push_mhz_per_ma", "ctrl_drift_khz", "push_step_khz", "di_tail_ua"):
        if k not in fp:
            raise ValueError(f"noise: dco_isf printed no {k}")
    if not abs(fp["ctrl_drift_khz"]) <= 0.25 * abs(fp["push_step_khz"]):
        raise ValueError(f"noise: push drift {fp['ctrl_drift_khz']} kHz against a step of "
                         f"{fp['push_step_khz']} kHz")
    if not fp["di_tail_ua"] > 0:
        raise ValueError(f"noise: push step moved the supply current by {fp['di_tail_ua']} uA")
    return fp["push_mhz_per_ma"] * 1e9          # MHz/mA -> Hz/A


def kv_checks(fp: dict) -> float:
    """The DCO's frequency per volt of vtc (Hz/V) from benches/dco_isf.sp's figures, after its
    controls: the drift between windows C and E under a quarter of the step's effect, the step
    raising vtc (current pushed in), its resistance (dvtc / dvi) within 25% of the node's .ac
    figure, and kv equal to its parts (step / dvtc)."""
    keys = ("kv_mhz_per_v", "vtc_ctrl_drift_khz", "vtc_step_khz", "dvtc_mv", "dvi_ua",
            "vtc_r_step_ohm", "vtc_r_ac_ohm")
    for k in keys:
        v = fp.get(k)
        if v is None or isinstance(v, bool) or not isinstance(v, (int, float)) or \
                not math.isfinite(v):
            raise ValueError(f"noise: dco_isf printed no finite {k}")
    if not (fp["dvi_ua"] > 0 and fp["dvtc_mv"] > 0):
        raise ValueError(f"noise: the vtc step of {fp['dvi_ua']} uA moved vtc by "
                         f"{fp['dvtc_mv']} mV (current pushed in must raise it)")
    if not abs(fp["vtc_ctrl_drift_khz"]) <= 0.25 * abs(fp["vtc_step_khz"]):
        raise ValueError(f"noise: vtc drift {fp['vtc_ctrl_drift_khz']} kHz against a step of "
                         f"{fp['vtc_step_khz']} kHz")
    r_ac = fp["vtc_r_ac_ohm"]
    if not (r_ac > 0 and abs(fp["vtc_r_step_ohm"] / r_ac - 1) <= 0.25):
        raise ValueError(f"noise: the vtc step read {fp['vtc_r_step_ohm']} ohm, the .ac "
                         f"{r_ac} ohm")
    parts = fp["vtc_step_khz"] / fp["dvtc_mv"]               # kHz/mV = MHz/V
    if not abs(fp["kv_mhz_per_v"] - parts) <= 1e-3 * abs(parts):
        raise ValueError(f"noise: kv {fp['kv_mhz_per_v']} MHz/V is not its step over its "
                         f"voltage ({parts:.6g})")
    return fp["kv_mhz_per_v"] * 1e6             # MHz/V -> Hz/V


def measure(b, band: int | None = None, temp_c: float | None = None) -> dict:
    """Run the noise decks through a dunestrobe.runner.Bench `b` (at tt in CI) and return the
    sources dict of model.noise.rj_estimate, with the figures put on the bench.

    Decks (b.many, as many at once as the bench's workers): benches/dco_isf.sp (ISF at 25 fC,
    the push and kv), dco_noise.sp, bbpd_noise.sp, div_noise.sp.  The ISF's linearity (50 fC
    against 25 fC) is out of CI: `make isf-linearity` (isf_linearity below).  band: the band
    holding 3.2 GHz at mid-scale (default 26, tt).
    Fails (ValueError / b.fail) when a deck or a check fails: no partial sources.
    """
    from . import spice
    band = 26 if band is None else band
    if temp_c is None:
        temp_c = float(spice.corners()[b.corner]["temp"])
    jobs = [("dco_isf.sp", "noise_isf", {"band": band}),
            ("dco_noise.sp", "noise_dco", {"band": band}),
            ("bbpd_noise.sp", "noise_bbpd", {}),
            ("div_noise.sp", "noise_div", {})]
    res = b.many(jobs)
    if any(r is None for r in res):
        raise ValueError("noise: a deck failed: " + "; ".join(b.failures[-3:]))
    (fi, di), (fn, dn), (fb, _), (fd, dd) = res
    isf = isf_from_wave(di / "isf_wave.txt", fi)
    chk = isf_checks(isf, None)
    for k, v in chk.items():
        b.put(f"noise_{k}", v)
    if chk["isf_ctrl_fs"] > CTRL_FRAC * chk["isf_max_shift_fs"]:
        raise ValueError(f"noise: ISF control failed: {chk}")
    ctl = fn.get("ctrl_r10k_pa_rthz")
    want = math.sqrt(4 * K_B * (temp_c + 273.15) / 1e4) * 1e12
    if ctl is None or abs(ctl / want - 1) > 0.02:
        raise ValueError(f"noise: dco_noise control read {ctl} pA/rtHz, want {want:.4g}")
    push = push_checks(fi)
    b.put("noise_push_mhz_per_ma", fi["push_mhz_per_ma"])
    b.put("noise_push_ctrl_drift_khz", fi["ctrl_drift_khz"])
    b.put("noise_push_step_khz", fi["push_step_khz"])
    b.put("noise_dco_amp_v", fi.get("amp_v", float("nan")))
    b.put("noise_dco_idco_ma", fi.get("idco_ma", float("nan")))
    kv = kv_checks(fi)
    b.put("noise_kv_mhz_per_v", fi["kv_mhz_per_v"])
    b.put("noise_kv_ctrl_drift_khz", fi["vtc_ctrl_drift_khz"])
    b.put("noise_kv_step_khz", fi["vtc_step_khz"])
    b.put("noise_kv_dvtc_mv", fi["dvtc_mv"])
    b.put("noise_kv_r_step_ohm", fi["vtc_r_step_ohm"])
    b.put("noise_kv_r_ac_ohm", fi["vtc_r_ac_ohm"])
    b.put("noise_vtc_v", fi.get("vtc_v", float("nan")))
    b.put("noise_push_dvtc_mv", fi.get("dvtc_push_mv", float("nan")))
    d = dco_sources(isf, dn, fn, temp_c, band, push_hz_per_a=push, kv_hz_per_v=kv)
    b.put("noise_isf_push_mhz_per_ma", d["isf_push_hz_per_a"] / 1e9)
    b.put("noise_cm_tr", fn["cm_tr_0"])
    vt = d["vtc"]
    lf = np.log(vt["f_hz"])
    at_1m = lambda y: float(np.exp(np.interp(math.log(1e6), lf, np.log(y))))  # noqa: E731
    b.put("noise_vtc_1m_nv_rthz", math.sqrt(at_1m(sum(vt["S_v"].values()))) * 1e9)
    b.put("noise_vtc_stray", vt["stray"])
    for g, l_v in d["vtc_only_l"].items():
        b.put(f"noise_l1m_vtc_{g}_dbc", float(10 * np.log10(at_1m(np.maximum(l_v, 1e-300)))))
        if g in SIGNED:                  # the correlation its two paths add with
            b.put(f"noise_vtc_rho_{g}", float(np.interp(math.log(1e6), lf, vt["rho"][g])))
    for g, c in d["groups"].items():
        b.put(f"noise_l1m_{g}_dbc", float(10 * np.log10(group_l(c, 1e6))))
    tot = sum(group_l(c, 1e6) for c in d["groups"].values())
    b.put("noise_dco_l1m_dbc", float(10 * np.log10(tot)))
    b.put("noise_coarse_sw_replaced", int(d["coarse_sw_replaced"]))
    if "det_sigma_fs" not in fb:
        raise ValueError("noise: bbpd_noise printed no det_sigma_fs")
    det = fb["det_sigma_fs"] * 1e-15
    b.put("noise_det_sigma_fs", fb["det_sigma_fs"])
    b.put("det_sigma_ps", fb["det_sigma_fs"] / 1e3)      # the figure dco.model_params reads
    div = divider_jitter(dd / "div_noise_wave.txt", b.vdd, temp_c)
    b.put("noise_div_sigma_fs", div["div_sigma_s"] * 1e15)
    return {"f0_hz": d["f0_hz"],
            "dco": {g: dict(c) for g, c in d["groups"].items()},
            "det_sigma_s": det, "div_sigma_s": div["div_sigma_s"], "ref": dict(REF_FLOOR)}


def isf_linearity(corner: str = "tt", band: int = 27, folder=None) -> dict:
    """Out of CI (`make isf-linearity`): benches/dco_isf.sp at qk 25 and 50 fC, two processes;
    the ISF's fundamental per charge must agree within 3% and the controls read under 5% of
    the largest shift.  Returns isf_checks' figures; raises ValueError on a failed check."""
    from concurrent.futures import ThreadPoolExecutor
    from . import spice
    root = Path(folder) if folder else spice.ROOT / "build/isf_linearity"
    deck = spice.ROOT / "benches/dco_isf.sp"

    def one(q):
        out = spice.run(deck, root / f"q{q}", corner, {"band": band, "qk": f"{q}f"})
        return spice.figures(out), root / f"q{q}"
    with ThreadPoolExecutor(2) as ex:
        (f25, d25), (f50, d50) = ex.map(one, (25, 50))
    a = isf_from_wave(d25 / "isf_wave.txt", f25)
    c = isf_from_wave(d50 / "isf_wave.txt", f50)
    chk = isf_checks(a, c)
    if chk["isf_lin_err_pct"] > 3 or chk["isf_ctrl_fs"] > CTRL_FRAC * chk["isf_max_shift_fs"]:
        raise ValueError(f"isf linearity failed: {chk}")
    return chk


def isf_checks(a: dict, b: dict | None, nharm: int = 2) -> dict:
    """Linearity and control of two ISF runs with the same kick times (b may have fewer kicks).

    isf_lin_err_pct: the ISF's fundamental (a one-harmonic fit of each run, per charge) of b
    against a's, |A_b/A_a - 1| in % (the ISF per charge must not depend on the charge; a
    point-by-point difference carries each kick's ~1 s/C scatter, isf_kick_diff_pct);
    isf_ctrl_fs: the largest |shift| of the zero-charge kicks of both runs; isf_max_shift_fs,
    isf_rms_s_per_c and isf_dc_s_per_c of run a's nharm fit."""
    if b is None:                          # one run: its own figures, no linearity
        ca = isf_fourier(a["phase"], a["h_s_per_c"], nharm)
        pp = np.linspace(0, 1, 200, endpoint=False)
        return {"isf_ctrl_fs": float(np.max(abs(a["control_shift_s"]))) * 1e15,
                "isf_max_shift_fs": float(np.max(abs(a["shift_s"]))) * 1e15,
                "isf_rms_s_per_c": float(np.sqrt(np.mean(isf_eval(ca, pp) ** 2))),
                "isf_fund_s_per_c": float(math.hypot(ca[1], ca[2])),
                "isf_dc_s_per_c": float(ca[0]), "isf_kicks": len(a["h_s_per_c"])}
    n = min(len(a["h_s_per_c"]), len(b["h_s_per_c"]))
    if n < 4:
        raise ValueError("isf_checks: fewer than 4 common kicks")
    if np.max(abs(a["phase"][:n] - b["phase"][:n])) > 0.02:
        raise ValueError("isf_checks: the two runs' kicks are not at the same phases")
    ha, hb = a["h_s_per_c"][:n], b["h_s_per_c"][:n]
    kick = float(np.sqrt(np.mean((hb - ha) ** 2)) / np.sqrt(np.mean(ha ** 2)) * 100)
    fa = isf_fourier(a["phase"], a["h_s_per_c"], 1)
    fb = isf_fourier(b["phase"], b["h_s_per_c"], 1)
    lin = float(abs(math.hypot(fb[1], fb[2]) / math.hypot(fa[1], fa[2]) - 1) * 100)
    ca = isf_fourier(a["phase"], a["h_s_per_c"], nharm)
    pp = np.linspace(0, 1, 200, endpoint=False)
    ctrl = float(max(np.max(abs(a["control_shift_s"])), np.max(abs(b["control_shift_s"]))))
    return {"isf_lin_err_pct": lin, "isf_kick_diff_pct": kick, "isf_ctrl_fs": ctrl * 1e15,
            "isf_max_shift_fs": float(np.max(abs(a["shift_s"]))) * 1e15,
            "isf_rms_s_per_c": float(np.sqrt(np.mean(isf_eval(ca, pp) ** 2))),
            "isf_dc_s_per_c": float(ca[0]), "isf_kicks": len(a["h_s_per_c"]),
            "isf_kicks_lin": n}


def write_sources(folder, sources: dict):
    """measure()'s sources as noise_sources.json in folder (read by tools/plot_noise.py);
    returns the file's path."""
    path = Path(folder) / "noise_sources.json"
    path.write_text(json.dumps(sources, indent=1))
    return path


def main(argv=None) -> int:
    """By hand: python3 -m dunestrobe.noise [--corner tt] -> runs the decks, prints figures and
    writes noise_sources.json in the bench's folder (build/bench/noise_<corner>)."""
    import argparse
    import sys
    from .runner import Bench
    ap = argparse.ArgumentParser(description=main.__doc__.splitlines()[0])
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--band", type=int, default=27)
    ap.add_argument("--isf-linearity", action="store_true",
                    help="only the ISF's linearity run (25 and 50 fC), out of CI")
    a = ap.parse_args(argv)
    if a.isf_linearity:
        try:
            chk = isf_linearity(a.corner, a.band)
        except (ValueError, RuntimeError) as e:
            print(f"FAILED: {e}", file=sys.stderr)
            return 1
        for k, v in chk.items():
            print(f"{k} = {v:.6g}")
        return 0
    b = Bench("noise", a.corner)
    try:
        s = measure(b, a.band)
    except ValueError as e:
        print(f"FAILED: {e}", file=sys.stderr)
        return 1
    print(f"# sources written to {write_sources(b.folder, s)}")
    return 1 if b.failures else 0


if __name__ == "__main__":
    raise SystemExit(main())
