* dco_isf: impulse sensitivity function (ISF) of the LC DCO (spice/dco.sp) by small charge
* kicks in ONE transient (design review R7: trap, fixed maximum step T/200).
* The DCO at the band that holds 3.2 GHz at tt (.param band, default 27; -p band=N), I code
* 2048 (t0..t31 on, the rest off), P code 68 (phi = plo = 68, early = 0); lines static from DC
* sources through 100 ohm.  Loads as in benches/dco_tune.sp: div2_cml (15 fF a side on its
* outputs) and cml2cmos #out (20 fF).  Start: a 0.5 mA, 200 ps kick, then tstart to settle.
* Kicks: a DIFFERENTIAL charge qk (.param qk, default 25 fC; -p qk=...) into outp and out of
* outn, a 2 ps / 4 ps / 2 ps trapezoid (6 ps equivalent width, ~T/50), one every tsp =
* (16 + 0.618) nominal periods (5.19 ns), so each kick lands ~0.62 cycle later in the
* oscillation's phase than the one before (golden-ratio spacing covers the cycle); nk kicks
* (default 20; the linearity run at 50 fC needs only its first 10, -p nk=10).  Before
* the first kick, ncontrol (3) zero-charge "kicks" (a 0 A pulse source with the same edges,
* so the time steps around it are the same) at the same spacing: the control, which must read
* ~0.  The deck writes v(outp), v(outn) from tw0 on to isf_wave.txt; dunestrobe/noise.py
* (isf_from_wave) reads the rising zero crossings of v(outp)-v(outn) and fits, around each kick,
* one period and one step in the crossing times (windows of 2 ns before and after, the first
* 3 ns after the kick skipped while the amplitude settles: the ISF's rms moved 0.3% between
* 3.0 and 4.1 ns in the run below): the step is the kick's time shift, its phase the kick's
* centre after the last rising crossing, over the period.  Two runs at qk 25 and 50 fC check
* linearity (the ISF's fundamental per charge must agree within a few %).
* Run (tt, schematic, 2026-12-22, 32 kicks at the earlier spacing of 19.618 periods, both
* sizes): f 3.193 GHz, 1.017 V peak before the kicks; largest shift 599 fs at 25 fC and
* 1175 fs at 50 fC; ISF fundamental 22.27 / 22.21 s/C (0.3% apart), dc 0.46 / 0.21 s/C, the
* rest of the fit (harmonics 2..4) under 1.2 s/C, point scatter ~1 s/C; controls <= 18 fs.
* Prints: f_ghz (over the unkicked stretch before the first control), amp_v (differential
* peak there), tsp_ns, t_first_ns (first real kick's start), t_ctrl_ns (first control), nk,
* ncontrol, qk_fc, tmax_ps.
* Doesn't run: device noise (ngspice's devices are silent in transient: see benches/dco_noise.sp
* for the noise sources), mismatch, supply noise.
* CPU time (tt, one thread, on a loaded 8-core machine): 32 kicks at 6.13 ns spacing (245 ns):
* 1353 s (q 25 fC) and 1384 s (50 fC).  The defaults (20 kicks at 5.19 ns, 150 ns; and 10
* kicks for the 50 fC run, 98 ns) scale to ~830 s and ~540 s.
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

.param band=27 pcode=68 qk=25f nk=20 ncontrol=3
.param fnom=3.2e9 tstart=24n
.param tmax={1/(200*3.30e9)}
.param tsp={(16+0.618)/fnom}
.param tkw=6p
.param ik={qk/tkw}
.param tctrl={tstart+1n}
.param tfirst={tctrl+ncontrol*tsp}
.param tend={tfirst+(nk+1)*tsp}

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
ikp 0 outp pulse(0 {ik} {tfirst} 2p 2p 4p {tsp})
ikn outn 0 pulse(0 {ik} {tfirst} 2p 2p 4p {tsp})
* the zero-charge control kicks: same edges, 0 A, from tctrl on (their breakpoints continue
* under the real kicks, where they coincide with them)
ikc 0 outp pulse(0 0 {tctrl} 2p 2p 4p {tsp})
.options method=trap klu bypass=1
.tran {tmax} {tend} 0 {tmax}
.save v(outp) v(outn) v(ptsp) v(ptfirst) v(ptctrl) v(pnk) v(pnc) v(pqk) v(ptmax) v(pband)
.control
run
let tctrl0 = v(ptctrl)[0]*1e-9
let vd = v(outp) - v(outn)
let nfail = 0
* frequency and amplitude over the 8 ns before the first control kick
let ta = -1
let tb = -1
let tdv = tctrl0 - 8.5e-9
meas tran ta when vd=0 rise=1 td=$&tdv
meas tran tb when vd=0 rise=21 td=$&tdv
let a1 = -9
let a2 = 9
meas tran a1 max vd from=$&tdv to=$&tctrl0
meas tran a2 min vd from=$&tdv to=$&tctrl0
if (ta > 0) & (tb > ta) & (tb < tctrl0) & (a1 > 0) & (a2 < 0)
  let f_ghz = 20/(tb - ta)/1e9
  let amp_v = (a1 - a2)/2
  echo "f_ghz = $&f_ghz"
  echo "amp_v = $&amp_v"
else
  echo "Error: dco_isf: frequency or amplitude measure before the kicks failed"
  let nfail = nfail + 1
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
.endc
.end
