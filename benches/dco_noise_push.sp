* dco_noise_push: frequency pushing of the LC DCO by its tail current, the cross-check of the
* ISF's weighting of low-frequency tail (and bias) noise (dunestrobe/noise.py: the 1/f^3 term
* of the tail and bias groups uses f0 * <h s>, h the ISF, s the tail current's signed transfer
* into the tank's differential current, from benches/dco_isf.sp and benches/dco_noise.sp).
* OUT OF CI since 2026-12-22: benches/dco_isf.sp now reads the push in its own run (shorter
* windows after the kicks); this deck stays as the long-window cross-check, by hand.
* The DCO as in benches/dco_isf.sp (band 27, I code 2048, P code 68, loads, bias block), trap,
* fixed maximum step T/200.  A bench current source pulls dip (90 uA, 2% of the tail) out of
* the tail node from 44 to 70 ns (1 ns edges), so the core carries ~2% more (a step into the
* tail mirror's diode would not do: the mirror's gate is behind an RC filter with its pole
* near 100 kHz, spice/dco_core.sp, so it would take some 10 us to arrive).  Frequencies over 60 cycles: fa before (from 24 ns), fb during (from 50 ns), fc after
* (from 76 ns); the step's effect (fb - (fa + fc)/2) cancels a linear drift.  The DCO supply
* current (= the tail's) is read in the same windows.
* Prints fa_ghz, fb_ghz, fc_ghz, di_tail_ua (tail current change), push_mhz_per_ma
* = (fb - (fa+fc)/2)/di_tail, and the control ctrl_drift_khz = fc - fa (the drift the
* difference cancels; small against the step's effect).
* CPU time (tt, one thread, loaded machine, before the RC filter): 610 s (user+sys).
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

.param band=27 pcode=68 dip=90u
.param tmax={1/(200*3.30e9)}
vddo vddo 0 {vdd}
vdd vdd 0 {vdd}
xbias vdd 0 ibdco ibdiv bias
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
* the tail step: dip out of the tail node (bench source)
ipush xdco.xcore.tail 0 pwl(0 0 44n 0 45n {dip} 70n {dip} 71n 0)
.options method=trap klu bypass=1
.tran {tmax} 96n 0 {tmax}
.save v(outp) v(outn) i(vddo)
.control
run
let vd = v(outp) - v(outn)
let fs = vector(3)
let is = vector(3)
let t0s = vector(3)
let t0s[0] = 24n
let t0s[1] = 50n
let t0s[2] = 76n
let k = 0
let nfail = 0
while k < 3
  let tdv = t0s[k]
  let ta = -1
  let tb = -1
  meas tran ta when vd=0 rise=1 td=$&tdv
  meas tran tb when vd=0 rise=61 td=$&tdv
  let ii = 1
  meas tran ii avg i(vddo) from=$&ta to=$&tb
  if (ta > 0) & (tb > ta) & (ii < 0)
    let fs[k] = 60/(tb - ta)
    let is[k] = -ii
  else
    echo "Error: dco_noise_push: window $&k failed"
    let nfail = nfail + 1
  end
  let k = k + 1
end
if nfail = 0
  let fa_ghz = fs[0]/1e9
  let fb_ghz = fs[1]/1e9
  let fc_ghz = fs[2]/1e9
  let di_tail_ua = (is[1] - (is[0] + is[2])/2)*1e6
  let push_mhz_per_ma = (fs[1] - (fs[0] + fs[2])/2)/1e6/(di_tail_ua*1e-3)
  let ctrl_drift_khz = (fs[2] - fs[0])/1e3
  echo "fa_ghz = $&fa_ghz"
  echo "fb_ghz = $&fb_ghz"
  echo "fc_ghz = $&fc_ghz"
  echo "di_tail_ua = $&di_tail_ua"
  echo "push_mhz_per_ma = $&push_mhz_per_ma"
  echo "ctrl_drift_khz = $&ctrl_drift_khz"
end
.endc
.end
