* dco_isf: impulse sensitivity function (ISF) of the LC DCO (spice/dco.sp) by small charge
* kicks, the DCO's frequency pushing by its tail current, and its frequency sensitivity to the
* compensation capacitors' well bias vtc, in ONE transient (design review R7: trap, fixed
* maximum step T/200).
* The DCO at the band that holds 3.2 GHz at tt (.param band, default 26; -p band=N), I code
* 2048 (t0..t31 on, the rest off), P code 68 (phi = plo = 68, early = 0); lines static from DC
* sources through 100 ohm.  Loads as in benches/dco_tune.sp: div2_cml (15 fF a side on its
* outputs) and cml2cmos #out (20 fF).  Start: a 0.5 mA, 200 ps kick, then tstart to settle.
* 1. Push: window A of ncyp (8) cycles of v(outp)-v(outn) from tstart (8 ns: the amplitude
*    is within 0.1% of its final value by then at tt); then a bench current source pulls dip
*    (default 180 uA, ~4% of the tail) out of the tail node (0.5 ns edges), the node where
*    benches/dco_noise.sp's iact injects (the tail mirror's gate is behind its RC filter, so a
*    step into the diode would take ~1 ms to arrive); windows B (dip on) and C (off again) of
*    ncyp cycles each, 2.5 ns after each edge (the period settles with tau ~1 ns after an
*    edge; with 1.2 ns the first control kick read -100 fs).  push_mhz_per_ma =
*    (fb - fref)/(ib - iref), with fref, iref the line through windows A and C at window B's
*    mid-time (cancels a linear drift), i the DCO supply current (= the core's); control
*    ctrl_drift_khz = fc - fa (small against the step's effect push_step_khz, checked by
*    dunestrobe/noise.py).  f_ghz, amp_v (differential peak) and idco_ma are window A's.
*    dvtc_push_mv: the tail step's own move of vtc's mean (window B against the line A-C).
* 2. vtc: after window C, a bench current source pushes dvi (default 40 uA, ~5% of the well
*    bias diode's 750 uA) into vtc (0.5 ns edges); windows D (dvi on) and E (off again) of
*    ncyp cycles, 2.5 ns after each edge (vtc settles with tau ~1 ns: the diode's 1/gm on
*    ~4.6 pF).  kv_mhz_per_v = (fd - fref)/(vd - vref), v the mean of v(vtc) over the same
*    cycles, fref and vref on the line through windows C and E at window D's mid-time (as
*    the push is read).  Controls: vtc_ctrl_drift_khz = fe - fc (small against the step's
*    effect vtc_step_khz), and vtc_r_step_ohm = (vd - vref)/dvi against vtc_r_ac_ohm, the
*    node's resistance from an .ac at 1 kHz after the run (the same source, ac 1 A), which the
*    step must read within 25% (dunestrobe/noise.py checks both).
* 3. Kicks: a DIFFERENTIAL charge qk (.param qk, default 25 fC; -p qk=...) into outp and out
*    of outn, a 2 ps / 4 ps / 2 ps trapezoid (6 ps equivalent width, ~T/50), one every tsp =
*    (10 + 0.618) nominal periods (3.32 ns), so each kick lands ~0.62 cycle later in the
*    oscillation's phase than the one before (golden-ratio spacing covers the cycle); nk
*    kicks (default 8; a pulse train of nk pulses; dunestrobe/noise.py fits 2 harmonics).
*    Before the first kick, ncontrol (1) zero-charge "kick" (a 0 A pulse source with the same
*    edges, so the time steps around it are the same) at the same spacing, the first 8.3 ns
*    after window E starts: the control, which must read ~0 (under 8% of the largest shift:
*    dunestrobe/noise.py, CTRL_FRAC).  At 1.3 ns the control read -63 fs against a limit of
*    45 fs at tt band 25 on the drawn coarse bank (CI-10 of 2026-12-22); three controls read
*    -63 / -36 / -5 fs, a transient after the push step's end that decays over ~6 ns (bands
*    24, 26 and 27 read 12, 9 and 14 fs).  At 8.3 ns: -26 fs at band 25 (limit 42 fs), -7 fs at
*    band 27 (by hand, extracted bank, 145 s of CPU each).  dunestrobe/noise.py (isf_from_wave) reads the rising
*    zero crossings of v(outp)-v(outn) and fits, around each kick, one period and one step in
*    the crossing times (windows of 1.3 ns before and after, the first 2.0 ns after the kick
*    skipped while the amplitude settles): the step is the kick's time shift, its phase the
*    kick's centre after the last rising crossing, over the period.  The linearity run (qk 50
*    fC against 25 fC) is out of CI: `make isf-linearity`.
*    Reading the 12-kick run of 2026-12-22 (by hand, tt) with other windows: the ISF's
*    fundamental is 20.41 / 20.72 / 20.97 / 21.30 s/C for a skip of 1.0 / 1.3 / 1.6 / 2.0 ns
*    (the amplitude's AM-PM still settles: 2.0 ns reads ~1-3% low, ~0.1-0.2 dB in L), and its
*    first 10 kicks give 21.27 against 21.30 s/C for all 12 (3 harmonics fitted).  The first 8
*    kicks with 2 harmonics against 10 kicks with 3: 21.565 / 21.574 and 21.756 / 21.570 s/C in
*    two 10-kick runs, 20.78 / 21.27 in the 12-kick run (up to 2.3%, ~0.2 dB in L).
* Prints: f_ghz, amp_v, idco_ma, tsp_ns, t_first_ns (first real kick's start), t_ctrl_ns
* (first control), nk, ncontrol, qk_fc, tmax_ps, band; fa_ghz, fb_ghz, fc_ghz, di_tail_ua,
* push_step_khz, push_mhz_per_ma, ctrl_drift_khz, dvtc_push_mv; vtc_v (window C's mean),
* fd_ghz, fe_ghz, dvi_ua, dvtc_mv, vtc_step_khz, kv_mhz_per_v, vtc_ctrl_drift_khz,
* vtc_r_step_ohm, vtc_r_ac_ohm.
* Doesn't run: device noise (ngspice's devices are silent in transient: see benches/dco_noise.sp
* for the noise sources), mismatch, supply noise.
* Runs (tt, schematic, 2026-12-22, band 27; CPU user+sys, one thread, on a loaded 8-core
* machine; the tail gate RC of spice/dco_core.sp in place):
*   ncontrol 2, ncyp 10 (62 ns): ~430 s inside the noise measure (its total less the other
*   decks), 510 s alone with 9 ngspice runs on 8 cores; ISF fundamental 21.57 s/C, dc 0.47,
*   controls -19 / +30 fs against 558 fs; push -29.4 MHz/mA (step -4.75 MHz for +162 uA,
*   drift control -0.17 MHz); window A 1.067 V peak, 4.59 mA, 3.1879 GHz.
*   `make isf-linearity` (the 10-kick form, 25 and 50 fC; not rerun on the defaults):
*   fundamentals 1.03% apart, kicks 2.7% rms apart, controls <= 30 fs; 1026 s for the two,
*   9.5 min wall.
*   defaults (nk 8, ncontrol 1, ncyp 8; 51 ns), inside `python3 -m dunestrobe.noise`: ~425 s
*   (that run's 559 s less the other decks' own runs, load average ~5); fundamental 21.57
*   s/C, dc 0.38, control 23 fs against 544 fs; push -29.3 MHz/mA (-4.75 MHz for +162 uA,
*   drift control -0.19 MHz); window A 1.067 V, 4.59 mA, 3.1879 GHz.
* Before the RC (32 kicks at 6.13 ns spacing, 245 ns): 1353 s (25 fC) and 1384 s (50 fC);
* fundamental 22.27 / 22.21 s/C; controls <= 18 fs against 599 fs.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/bias.sp
.include ../spice/dco_core.sp
.include ../spice/coarse_bank.sp
.include ../spice/ibank.sp
.include ../spice/pbank.sp
.include ../spice/div2_cml.sp
.include ../spice/cml2cmos.sp
.include ../spice/coil.sp
.include ../spice/dco.sp

.param band=26 pcode=68 qk=25f nk=8 ncontrol=1 ncyp=8 dip=180u dvi=40u
.param fnom=3.2e9 tstart=8n
.param tmax={1/(200*3.30e9)}
.param tsp={(10+0.618)/fnom}
.param tkw=6p
.param ik={qk/tkw}
.param tpe=0.5n tps=2.5n
.param tpon={tstart+(ncyp+1)/fnom+0.1n}
.param tb0={tpon+tpe+tps}
.param tpoff={tb0+(ncyp+1)/fnom}
.param tc0={tpoff+tpe+tps}
.param tvon={tc0+(ncyp+1)/fnom+0.1n}
.param td0={tvon+tpe+tps}
.param tvoff={td0+(ncyp+1)/fnom}
.param te0={tvoff+tpe+tps}
.param tctrl={te0+8.3n}
.param tfirst={tctrl+ncontrol*tsp}
.param tend={tfirst+nk*tsp+0.1n}

vddo vddo 0 {vdd}
vdd vdd 0 {vdd}
xbias vdd 0 ibdco ibdiv bias
* params as node voltages for the control block (read only; 1 Gohm loads)
vp_tsp ptsp 0 {tsp*1e9}
rp_tsp ptsp 0 1g
vp_tfirst ptfirst 0 {tfirst*1e9}
rp_tfirst ptfirst 0 1g
vp_tctrl ptctrl 0 {tctrl*1e9}
rp_tctrl ptctrl 0 1g
vp_nk pnk 0 {nk}
rp_nk pnk 0 1g
vp_nc pnc 0 {ncontrol}
rp_nc pnc 0 1g
vp_qk pqk 0 {qk*1e15}
rp_qk pqk 0 1g
vp_tmax ptmax 0 {tmax*1e12}
rp_tmax ptmax 0 1g
vp_band pband 0 {band}
rp_band pband 0 1g
vp_ts pts 0 {tstart*1e9}
rp_ts pts 0 1g
vp_tb pptb 0 {tb0*1e9}
rp_tb pptb 0 1g
vp_tc pptc 0 {tc0*1e9}
rp_tc pptc 0 1g
vp_ncy pncy 0 {ncyp}
rp_ncy pncy 0 1g
vp_td pptd 0 {td0*1e9}
rp_td pptd 0 1g
vp_te ppte 0 {te0*1e9}
rp_te ppte 0 1g
vp_dvi pdvi 0 {dvi*1e6}
rp_dvi pdvi 0 1g
* static lines: band, P code (phi = plo), I code 2048, early 0
vsb0 sb0 0 {vdd*(floor((band)/1)-2*floor((band)/2))}
rsb0 sb0 b0 100
vsb1 sb1 0 {vdd*(floor((band)/2)-2*floor((band)/4))}
rsb1 sb1 b1 100
vsb2 sb2 0 {vdd*(floor((band)/4)-2*floor((band)/8))}
rsb2 sb2 b2 100
vsb3 sb3 0 {vdd*(floor((band)/8)-2*floor((band)/16))}
rsb3 sb3 b3 100
vsb4 sb4 0 {vdd*(floor((band)/16)-2*floor((band)/32))}
rsb4 sb4 b4 100
vsb5 sb5 0 {vdd*(floor((band)/32)-2*floor((band)/64))}
rsb5 sb5 b5 100
vsp0 sp0 0 {vdd*(floor((pcode)/1)-2*floor((pcode)/2))}
rsp0 sp0 p0 100
vsp1 sp1 0 {vdd*(floor((pcode)/2)-2*floor((pcode)/4))}
rsp1 sp1 p1 100
vsp2 sp2 0 {vdd*(floor((pcode)/4)-2*floor((pcode)/8))}
rsp2 sp2 p2 100
vsp3 sp3 0 {vdd*(floor((pcode)/8)-2*floor((pcode)/16))}
rsp3 sp3 p3 100
vsp4 sp4 0 {vdd*(floor((pcode)/16)-2*floor((pcode)/32))}
rsp4 sp4 p4 100
vsp5 sp5 0 {vdd*(floor((pcode)/32)-2*floor((pcode)/64))}
rsp5 sp5 p5 100
vsp6 sp6 0 {vdd*(floor((pcode)/64)-2*floor((pcode)/128))}
rsp6 sp6 p6 100
vion sion 0 {vdd}
rion sion ion 100
vioff sioff 0 0
rioff sioff ioff 100
vse se 0 0
rse se early 100
* ---- the DCO ----
xdco outp outn b0 b1 b2 b3 b4 b5 ion ion ion ion ion ion ion ion ion ion ion ion ion ion ion
+ ion ion ion ion ion ion ion ion ion ion ion ion ion ion ion ion ion ioff ioff ioff ioff ioff
+ ioff ioff ioff ioff ioff ioff ioff ioff ioff ioff ioff ioff ioff ioff ioff ioff ioff ioff
+ ioff ioff ioff ioff ioff ioff ioff ioff ioff ioff ioff ioff ioff ioff p0 p1 p2 p3 p4 p5 p6 p0
+ p1 p2 p3 p4 p5 p6 early vddo 0 ibdco dco
* ---- its loads: div2_cml (divider's first stage) and cml2cmos #out, as in dco_tune ----
xdiv outp outn dvp dvn vdd 0 ibdiv div2_cml
Cw_dvp dvp 0 15f
Cw_dvn dvn 0 15f
xbuf outp outn clkout vdd 0 cml2cmos
Cw_clkout clkout 0 20f
* start: a 0.5 mA, 200 ps current kick into outp (bench source, 1 Mohm source resistance)
ikick outp 0 pwl(0 0 20p 0.5m 220p 0.5m 240p 0)
rkick outp 0 1meg
* ---- the charge kicks (bench sources): +qk into outp, -qk out of outn, every tsp ----
ikp 0 outp pulse(0 {ik} {tfirst} 2p 2p 4p {tsp} {nk})
ikn outn 0 pulse(0 {ik} {tfirst} 2p 2p 4p {tsp} {nk})
* the zero-charge control kicks: same edges, 0 A, from tctrl on (their breakpoints continue
* under the real kicks, where they coincide with them)
ikc 0 outp pulse(0 0 {tctrl} 2p 2p 4p {tsp} {ncontrol+nk})
* the push step (bench source): dip out of the tail node before the kicks
ipush xdco.xcore.tail 0 pwl(0 0 {tpon} 0 {tpon+tpe} {dip} {tpoff} {dip} {tpoff+tpe} 0)
* the vtc step (bench source): dvi into vtc after the push; ac 1 for the node's resistance
ivtc 0 xdco.xcore.vtc dc 0 ac 1 pwl(0 0 {tvon} 0 {tvon+tpe} {dvi} {tvoff} {dvi} {tvoff+tpe} 0)
.options method=trap klu bypass=1
.tran {tmax} {tend} 0 {tmax}
.save v(outp) v(outn) i(vddo) v(ptsp) v(ptfirst) v(ptctrl) v(pnk) v(pnc) v(pqk) v(ptmax)
+ v(pband) v(pts) v(pptb) v(pptc) v(pncy) v(pptd) v(ppte) v(pdvi) v(xdco.xcore.vtc)
.control
run
let vd = v(outp) - v(outn)
let nfail = 0
let ncy = v(pncy)[0]
let nc1 = ncy + 1
* windows A (from tstart), B, C, D, E: ncy cycles each, frequency, mean supply current, mean
* vtc, mid-time
let t0s = vector(5)
let t0s[0] = v(pts)[0]*1e-9
let t0s[1] = v(pptb)[0]*1e-9
let t0s[2] = v(pptc)[0]*1e-9
let t0s[3] = v(pptd)[0]*1e-9
let t0s[4] = v(ppte)[0]*1e-9
let fs = vector(5)
let is = vector(5)
let vs = vector(5)
let tm = vector(5)
let k = 0
while k < 5
  let tdv = t0s[k]
  let ta = -1
  let tb = -1
  meas tran ta when vd=0 rise=1 td=$&tdv
  meas tran tb when vd=0 rise=$&nc1 td=$&tdv
  let ii = 1
  let vw = -1
  meas tran ii avg i(vddo) from=$&ta to=$&tb
  meas tran vw avg v(xdco.xcore.vtc) from=$&ta to=$&tb
  if (ta > tdv) & (tb > ta) & (ii < 0) & (vw > 0)
    let fs[k] = ncy/(tb - ta)
    let is[k] = -ii
    let vs[k] = vw
    let tm[k] = (ta + tb)/2
  else
    echo "Error: dco_isf: window $&k failed"
    let nfail = nfail + 1
  end
  let k = k + 1
end
if nfail = 0
  let a1 = -9
  let a2 = 9
  let tdv = t0s[0]
  let tde = tdv + ncy/fs[0]
  meas tran a1 max vd from=$&tdv to=$&tde
  meas tran a2 min vd from=$&tdv to=$&tde
  let wb = (tm[1] - tm[0])/(tm[2] - tm[0])
  let fref = fs[0] + wb*(fs[2] - fs[0])
  let iref = is[0] + wb*(is[2] - is[0])
  let f_ghz = fs[0]/1e9
  let amp_v = (a1 - a2)/2
  let idco_ma = is[0]*1e3
  let fa_ghz = fs[0]/1e9
  let fb_ghz = fs[1]/1e9
  let fc_ghz = fs[2]/1e9
  let di_tail_ua = (is[1] - iref)*1e6
  let push_mhz_per_ma = (fs[1] - fref)/1e6/(di_tail_ua*1e-3)
  let ctrl_drift_khz = (fs[2] - fs[0])/1e3
  let step_khz = (fs[1] - fref)/1e3
  let dvtc_push_mv = (vs[1] - vs[0] - wb*(vs[2] - vs[0]))*1e3
  let wd = (tm[3] - tm[2])/(tm[4] - tm[2])
  let fvref = fs[2] + wd*(fs[4] - fs[2])
  let vvref = vs[2] + wd*(vs[4] - vs[2])
  let dvi_ua = v(pdvi)[0]
  let vtc_v = vs[2]
  let fd_ghz = fs[3]/1e9
  let fe_ghz = fs[4]/1e9
  let dvtc_mv = (vs[3] - vvref)*1e3
  let vtc_step_khz = (fs[3] - fvref)/1e3
  let kv_mhz_per_v = (fs[3] - fvref)/1e6/(dvtc_mv*1e-3)
  let vtc_ctrl_drift_khz = (fs[4] - fs[2])/1e3
  let vtc_r_step_ohm = dvtc_mv*1e-3/(dvi_ua*1e-6)
  echo "f_ghz = $&f_ghz"
  echo "amp_v = $&amp_v"
  echo "idco_ma = $&idco_ma"
  echo "fa_ghz = $&fa_ghz"
  echo "fb_ghz = $&fb_ghz"
  echo "fc_ghz = $&fc_ghz"
  echo "di_tail_ua = $&di_tail_ua"
  echo "push_step_khz = $&step_khz"
  echo "push_mhz_per_ma = $&push_mhz_per_ma"
  echo "ctrl_drift_khz = $&ctrl_drift_khz"
  echo "dvtc_push_mv = $&dvtc_push_mv"
  echo "vtc_v = $&vtc_v"
  echo "fd_ghz = $&fd_ghz"
  echo "fe_ghz = $&fe_ghz"
  echo "dvi_ua = $&dvi_ua"
  echo "dvtc_mv = $&dvtc_mv"
  echo "vtc_step_khz = $&vtc_step_khz"
  echo "kv_mhz_per_v = $&kv_mhz_per_v"
  echo "vtc_ctrl_drift_khz = $&vtc_ctrl_drift_khz"
  echo "vtc_r_step_ohm = $&vtc_r_step_ohm"
end
let tsp_ns = v(ptsp)[0]
let t_first_ns = v(ptfirst)[0]
let t_ctrl_ns = v(ptctrl)[0]
let nk = v(pnk)[0]
let ncontrol = v(pnc)[0]
let qk_fc = v(pqk)[0]
let tmax_ps = v(ptmax)[0]
let band = v(pband)[0]
echo "tsp_ns = $&tsp_ns"
echo "t_first_ns = $&t_first_ns"
echo "t_ctrl_ns = $&t_ctrl_ns"
echo "nk = $&nk"
echo "ncontrol = $&ncontrol"
echo "qk_fc = $&qk_fc"
echo "tmax_ps = $&tmax_ps"
echo "band = $&band"
set wr_singlescale
set wr_vecnames
wrdata isf_wave.txt v(outp) v(outn)
echo "isf_wave_written = 1"
* vtc's resistance at the DC point: ivtc's ac 1 A at 1 kHz (control of the step's read)
ac lin 1 1e3 1e3
let vtc_r_ac_ohm = real(v(xdco.xcore.vtc))
echo "vtc_r_ac_ohm = $&vtc_r_ac_ohm"
.endc
.end
