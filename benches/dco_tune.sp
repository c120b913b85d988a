* dco_tune: tuning of the LC DCO (spice/dco.sp) in one coarse band, set by .param band
* (0..63; -p band=N).  ONE transient at a fixed maximum step tmax (T/200 at an upper estimate
* of the band's frequency; trap runs the tank slow by pi^2/(3*200^2) = 82 ppm at most) that
* steps through the states of the fine banks by toggling their lines inside the run:
*   S1 I max (t*, ib* = 1), P = plo (early = 0): window tw, 100 cycles measured
*   S2 I min (t*, ib* = 0), P = plo; S3 P = phi (early = 1); S4 plo; S5 phi: windows tp,
*      50 cycles each measured
* (I max first: its window also lets the bank's bias nodes, tau ~6 ns through the 95 kohm
* feeds, settle after the start.)  f_imin is the mean of S2 and S4 (100 cycles in all); the
* P step is (f2 - 3 f3 + 3 f4 - f5)/4, which cancels a constant and a linear drift of the
* frequency (a plain S2 - S3 difference read 33 to 265 kHz for a ~160 kHz step).
* with phi = pb + ceil(pk/2) and plo = pb - floor(pk/2) (params pb = 68, the base that
* spice/pbank.sp recommends, and pk = 5: a 5-unit P step, ~150 kHz, the narrow gear's size).  Each state
* lasts tw; its frequency is measured over 100 cycles of v(outp)-v(outn) starting tset after
* the state begins.  f at I max and I min are both at P = plo.
* Prints (name = number): f_s1_ghz .. f_s5_ghz, f_imin_ghz, f_imax_ghz, i_span_mhz,
* i_lsb_khz (I span / 4095), p_step_khz (the pk-unit step at I min), p_unit_khz,
* amp_imin_v and amp_imax_v (differential peak), dco_i_ma (DCO supply =
* core tail; bias and drivers are on other supplies), tail_i_ma, dco_p_mw, and for R10 the
* peak |Vgs|, |Vgd|, |Vds| of the coarse switches in the ON and the OFF bits of this band beside
* the device's 5 V rating (sw_rating_v).  Every measure is checked; a failed one prints an
* Error line (the runner then fails) instead of a stale number.
* Drives: the tail from spice/bias.sp (ib_dco; ib_div feeds div2_cml); bank lines through kit
* sky130_fd_sc_hd__buf_2 from sources with 50 ps edges through 100 ohm; early through a buf_2.
* Loads: the tank drives div2_cml (its outputs loaded by 15 fF a side, an estimate of
* cml2cmos #div's input) and cml2cmos #out (output loaded by 20 fF, an estimate of the TX clock
* input).  Start: a 200 ps current kick on the tank, then tstart = 20 ns to settle.
* Doesn't run: mismatch, supply noise, device noise, the coarse lines switching (band is
* static), the logic.
* Run time: 6 to 7 min of CPU a band (tt, ss, ff; one thread), over the ~3 min aimed at: the
* fine banks are ~80% of the device-load time (a 9 ns cut of this deck: 15.1 s of load with
* spice/ibank.sp and spice/pbank.sp, 2.7 s with fixed capacitors in their place).
* Measured (this bench): tt band 24: f 3.1976..3.2581 GHz, P step 185 kHz (pk = 5), I LSB
* 14.8 kHz, 1.05 V; tt band 25: 3.1883..3.2481, 177 kHz; ss band 14: 3.1632..3.2200, 173 kHz,
* 1.01 V; ff band 41: 3.1926..3.2541, 212 kHz, 1.07 V; ff band 42: 3.1851..3.2461, 174 kHz.
* (Those runs had tw = 40 ns, tp = 21 ns; ss band 63 (2.71 GHz) overran the 100-cycle window
* and failed its check, so tw = 42 ns and tp = 22 ns now: windows hold down to ~2.56 GHz.)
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

.param band=32 pb=68 pk=5
.param tstart=20n tw=42n tset=3n tp=22n tsetp=1.5n tr=50p
* maximum step: T/200 at an upper estimate of this band's frequency at any corner
* (3.80 GHz at band 0, 9.5 MHz less a band; ff band 0 measures below 3.8 GHz)
.param tmax={1/(200*(3.80e9 - 9.5e6*band))}
.param phi={pb+ceil(pk/2)} plo={pb-floor(pk/2)}
.param tend={tstart+tw+4*tp}

* supplies: the DCO's own (its current is the core's), and one for bias, loads and drivers
vddo vddo 0 {vdd}
vdd vdd 0 {vdd}

* bias block: ib_dco into the DCO's tail diode, ib_div into div2_cml's
xbias vdd 0 ibdco ibdiv bias

* the band, ph and timing params as node voltages for the control block (read only; 1 Gohm loads)
vband vband 0 {band}
rband vband 0 1g
vph vph 0 {pk}
rph vph 0 1g
* timing params in ns, read the same way
vtstart vtstart 0 {tstart*1e9}
rtstart vtstart 0 1g
vtw vtw 0 {tw*1e9}
rtw vtw 0 1g
vtset vtset 0 {tset*1e9}
rtset vtset 0 1g
vtp vtp 0 {tp*1e9}
rtp vtp 0 1g
vtsetp vtsetp 0 {tsetp*1e9}
rtsetp vtsetp 0 1g

* ---- control sources with real edges, through 100 ohm into kit buffers ----
* I lines: 1 until the end of S1, then 0 (from a real edge)
vimax simax 0 pwl(0 {vdd} {tstart+tw} {vdd} {tstart+tw+tr} 0)
rimax simax imax_in 100
* early: 0 in S1 and S2, 1 in S3, 0 in S4, 1 in S5
vearly searly 0 pwl(0 0 {tstart+tw+tp} 0 {tstart+tw+tp+tr} {vdd} {tstart+tw+2*tp} {vdd}
+ {tstart+tw+2*tp+tr} 0 {tstart+tw+3*tp} 0 {tstart+tw+3*tp+tr} {vdd})
rearly searly early_in 100
xbe early_in 0 0 vdd vdd early sky130_fd_sc_hd__buf_2

vsb0 sb0 0 {vdd*(floor((band)/1)-2*floor((band)/2))}
rsb0 sb0 b0_in 100
xbb0 b0_in 0 0 vdd vdd b0 sky130_fd_sc_hd__buf_2
vsb1 sb1 0 {vdd*(floor((band)/2)-2*floor((band)/4))}
rsb1 sb1 b1_in 100
xbb1 b1_in 0 0 vdd vdd b1 sky130_fd_sc_hd__buf_2
vsb2 sb2 0 {vdd*(floor((band)/4)-2*floor((band)/8))}
rsb2 sb2 b2_in 100
xbb2 b2_in 0 0 vdd vdd b2 sky130_fd_sc_hd__buf_2
vsb3 sb3 0 {vdd*(floor((band)/8)-2*floor((band)/16))}
rsb3 sb3 b3_in 100
xbb3 b3_in 0 0 vdd vdd b3 sky130_fd_sc_hd__buf_2
vsb4 sb4 0 {vdd*(floor((band)/16)-2*floor((band)/32))}
rsb4 sb4 b4_in 100
xbb4 b4_in 0 0 vdd vdd b4 sky130_fd_sc_hd__buf_2
vsb5 sb5 0 {vdd*(floor((band)/32)-2*floor((band)/64))}
rsb5 sb5 b5_in 100
xbb5 b5_in 0 0 vdd vdd b5 sky130_fd_sc_hd__buf_2
vsphi0 sphi0 0 {vdd*(floor((phi)/1)-2*floor((phi)/2))}
rsphi0 sphi0 phi0_in 100
xbphi0 phi0_in 0 0 vdd vdd phi0 sky130_fd_sc_hd__buf_2
vsplo0 splo0 0 {vdd*(floor((plo)/1)-2*floor((plo)/2))}
rsplo0 splo0 plo0_in 100
xbplo0 plo0_in 0 0 vdd vdd plo0 sky130_fd_sc_hd__buf_2
vsphi1 sphi1 0 {vdd*(floor((phi)/2)-2*floor((phi)/4))}
rsphi1 sphi1 phi1_in 100
xbphi1 phi1_in 0 0 vdd vdd phi1 sky130_fd_sc_hd__buf_2
vsplo1 splo1 0 {vdd*(floor((plo)/2)-2*floor((plo)/4))}
rsplo1 splo1 plo1_in 100
xbplo1 plo1_in 0 0 vdd vdd plo1 sky130_fd_sc_hd__buf_2
vsphi2 sphi2 0 {vdd*(floor((phi)/4)-2*floor((phi)/8))}
rsphi2 sphi2 phi2_in 100
xbphi2 phi2_in 0 0 vdd vdd phi2 sky130_fd_sc_hd__buf_2
vsplo2 splo2 0 {vdd*(floor((plo)/4)-2*floor((plo)/8))}
rsplo2 splo2 plo2_in 100
xbplo2 plo2_in 0 0 vdd vdd plo2 sky130_fd_sc_hd__buf_2
vsphi3 sphi3 0 {vdd*(floor((phi)/8)-2*floor((phi)/16))}
rsphi3 sphi3 phi3_in 100
xbphi3 phi3_in 0 0 vdd vdd phi3 sky130_fd_sc_hd__buf_2
vsplo3 splo3 0 {vdd*(floor((plo)/8)-2*floor((plo)/16))}
rsplo3 splo3 plo3_in 100
xbplo3 plo3_in 0 0 vdd vdd plo3 sky130_fd_sc_hd__buf_2
vsphi4 sphi4 0 {vdd*(floor((phi)/16)-2*floor((phi)/32))}
rsphi4 sphi4 phi4_in 100
xbphi4 phi4_in 0 0 vdd vdd phi4 sky130_fd_sc_hd__buf_2
vsplo4 splo4 0 {vdd*(floor((plo)/16)-2*floor((plo)/32))}
rsplo4 splo4 plo4_in 100
xbplo4 plo4_in 0 0 vdd vdd plo4 sky130_fd_sc_hd__buf_2
vsphi5 sphi5 0 {vdd*(floor((phi)/32)-2*floor((phi)/64))}
rsphi5 sphi5 phi5_in 100
xbphi5 phi5_in 0 0 vdd vdd phi5 sky130_fd_sc_hd__buf_2
vsplo5 splo5 0 {vdd*(floor((plo)/32)-2*floor((plo)/64))}
rsplo5 splo5 plo5_in 100
xbplo5 plo5_in 0 0 vdd vdd plo5 sky130_fd_sc_hd__buf_2
vsphi6 sphi6 0 {vdd*(floor((phi)/64)-2*floor((phi)/128))}
rsphi6 sphi6 phi6_in 100
xbphi6 phi6_in 0 0 vdd vdd phi6 sky130_fd_sc_hd__buf_2
vsplo6 splo6 0 {vdd*(floor((plo)/64)-2*floor((plo)/128))}
rsplo6 splo6 plo6_in 100
xbplo6 plo6_in 0 0 vdd vdd plo6 sky130_fd_sc_hd__buf_2
* I bank lines: the 69 lines switch together in this bench, so one kit buffer (buf_16, ~40 fF
* of line load per line group) drives them all; one buf_2 a line would add 414 transistors and
* double the run time for the same static states
xbi imax_in 0 0 vdd vdd ilines sky130_fd_sc_hd__buf_16

* ---- the DCO ----
xdco outp outn b0 b1 b2 b3 b4 b5 ilines ilines ilines ilines ilines ilines ilines ilines ilines
+ ilines ilines ilines ilines ilines ilines ilines ilines ilines ilines ilines ilines ilines
+ ilines ilines ilines ilines ilines ilines ilines ilines ilines ilines ilines ilines ilines
+ ilines ilines ilines ilines ilines ilines ilines ilines ilines ilines ilines ilines ilines
+ ilines ilines ilines ilines ilines ilines ilines ilines ilines ilines ilines ilines ilines
+ ilines ilines ilines ilines ilines ilines ilines ilines phi0 phi1 phi2 phi3 phi4 phi5 phi6
+ plo0 plo1 plo2 plo3 plo4 plo5 plo6 early vddo 0 ibdco dco

* ---- its loads: div2_cml (divider's first stage) and cml2cmos #out ----
xdiv outp outn dvp dvn vdd 0 ibdiv div2_cml
Cw_dvp dvp 0 15f
Cw_dvn dvn 0 15f
xbuf outp outn clkout vdd 0 cml2cmos
Cw_clkout clkout 0 20f

* start: a 0.5 mA, 200 ps current kick into outp (bench source, 1 Mohm source resistance);
* an .ic across the tank would start the coil at ~0.1 A (0.2 V on its 2 ohm)
ikick outp 0 pwl(0 0 20p 0.5m 220p 0.5m 240p 0)
rkick outp 0 1meg
.options method=trap klu bypass=1
.tran {tmax} {tend} 0 {tmax}

.save v(vband) v(vph) v(vtstart) v(vtw) v(vtset) v(vtp) v(vtsetp) v(outp) v(outn) v(vddo) v(b0)
+ v(b1) v(b2) v(b3) v(b4) v(b5) i(vddo) v(early) v(ilines) v(xdco.xcb.xu0.na)
+ v(xdco.xcb.xu0.nb) v(xdco.xcb.xu0.gi) v(xdco.xcb.xu1.na) v(xdco.xcb.xu1.nb)
+ v(xdco.xcb.xu1.gi) v(xdco.xcb.xu2.na) v(xdco.xcb.xu2.nb) v(xdco.xcb.xu2.gi)
+ v(xdco.xcb.xu3.na) v(xdco.xcb.xu3.nb) v(xdco.xcb.xu3.gi) v(xdco.xcb.xu4.na)
+ v(xdco.xcb.xu4.nb) v(xdco.xcb.xu4.gi) v(xdco.xcb.xu5.na) v(xdco.xcb.xu5.nb)
+ v(xdco.xcb.xu5.gi) @m.xdco.xcore.xmtail.msky130_fd_pr__nfet_01v8[id]

.control
run
let ts0 = v(vtstart)[0]*1e-9
let tw0 = v(vtw)[0]*1e-9
let tset0 = v(vtset)[0]*1e-9
let vd = v(outp) - v(outn)
let nfail = 0
* ---- frequency of each state: S1 over 100 cycles, S2..S5 over 50 ----
let tp0 = v(vtp)[0]*1e-9
let tsetp0 = v(vtsetp)[0]*1e-9
let fs = vector(5)
let k = 0
while k < 5
  if k = 0
    let t0 = ts0 + tset0
    let t1 = ts0 + tw0
    let ncy = 100
  else
    let t0 = ts0 + tw0 + (k-1)*tp0 + tsetp0
    let t1 = ts0 + tw0 + k*tp0
    let ncy = 50
  end
  let ta = -1
  let tb = -1
  let tdv = t0
  let nb1 = ncy + 1
  meas tran ta when vd=0 rise=1 td=$&tdv
  meas tran tb when vd=0 rise=$&nb1 td=$&tdv
  if (ta > 0) & (tb > ta) & (tb < t1)
    let fs[k] = ncy/(tb - ta)
  else
    echo "Error: dco_tune: frequency measure of state $&k failed"
    let nfail = nfail + 1
    let fs[k] = 0
  end
  let k = k + 1
end
let f_s1_ghz = fs[0]/1e9
let f_s2_ghz = fs[1]/1e9
let f_s3_ghz = fs[2]/1e9
let f_s4_ghz = fs[3]/1e9
let f_s5_ghz = fs[4]/1e9
let f_imin_ghz = (fs[1]+fs[3])/2e9
let f_imax_ghz = fs[0]/1e9
let i_span_mhz = (f_imin_ghz - f_imax_ghz)*1e3
let i_lsb_khz = i_span_mhz*1e3/4095
let p_step_khz = (fs[1] - 3*fs[2] + 3*fs[3] - fs[4])/4e3

* ---- amplitude (differential peak) in S2 (I min) and S1 (I max), currents in S2 ----
let a1 = -1
let a2 = -1
let a3 = -1
let a4 = -1
let i1 = -1
let i2 = -1
let fr1 = ts0 + tw0 + tsetp0
let to1 = ts0 + tw0 + tp0
let fr3 = ts0 + tset0
let to3 = ts0 + tw0
meas tran a1 max vd from=$&fr1 to=$&to1
meas tran a2 min vd from=$&fr1 to=$&to1
meas tran a3 max vd from=$&fr3 to=$&to3
meas tran a4 min vd from=$&fr3 to=$&to3
meas tran i1 avg i(vddo) from=$&fr1 to=$&to1
let itail = @m.xdco.xcore.xmtail.msky130_fd_pr__nfet_01v8[id]
meas tran i2 avg itail from=$&fr1 to=$&to1
if (a1 > 0) & (a2 < 0) & (a3 > 0) & (a4 < 0) & (i1 < 0) & (i2 > 0)
  let amp_imin_v = (a1 - a2)/2
  let amp_imax_v = (a3 - a4)/2
  let dco_i_ma = -i1*1e3
  let tail_i_ma = i2*1e3
  let dco_p_mw = -i1*v(vddo)[0]*1e3
else
  echo "Error: dco_tune: amplitude or current measure failed"
  let nfail = nfail + 1
end

* ---- R10: peak |Vgs|, |Vgd|, |Vds| of the coarse switches, ON bits and OFF bits ----
* (drain = na, source = nb; the device is symmetric, so gate-to-either-side covers both)
let fr = ts0
let nlast = length(time) - 1
let on_vgs = 0
let on_vgd = 0
let on_vds = 0
let off_vgs = 0
let off_vgd = 0
let off_vds = 0
let n_on = 0
let n_off = 0

let vgd = v(xdco.xcb.xu0.gi) - v(xdco.xcb.xu0.na)
let vgs = v(xdco.xcb.xu0.gi) - v(xdco.xcb.xu0.nb)
let vds = v(xdco.xcb.xu0.na) - v(xdco.xcb.xu0.nb)
let p1 = -99
let p2 = -99
let p3 = -99
let p4 = -99
let p5 = -99
let p6 = -99
meas tran p1 max vgs from=$&fr
meas tran p2 min vgs from=$&fr
meas tran p3 max vgd from=$&fr
meas tran p4 min vgd from=$&fr
meas tran p5 max vds from=$&fr
meas tran p6 min vds from=$&fr
if (p1 > -99) & (p2 > -99) & (p3 > -99) & (p4 > -99) & (p5 > -99) & (p6 > -99)
  let pgs = abs(p1)
  if abs(p2) > pgs
    let pgs = abs(p2)
  end
  let pgd = abs(p3)
  if abs(p4) > pgd
    let pgd = abs(p4)
  end
  let pds = abs(p5)
  if abs(p6) > pds
    let pds = abs(p6)
  end
  if v(b0)[nlast] > v(vddo)[0]/2
    let n_on = n_on + 1
    if pgs > on_vgs
      let on_vgs = pgs
    end
    if pgd > on_vgd
      let on_vgd = pgd
    end
    if pds > on_vds
      let on_vds = pds
    end
  else
    let n_off = n_off + 1
    if pgs > off_vgs
      let off_vgs = pgs
    end
    if pgd > off_vgd
      let off_vgd = pgd
    end
    if pds > off_vds
      let off_vds = pds
    end
  end
else
  echo "Error: dco_tune: switch peak measure of bit 0 failed"
  let nfail = nfail + 1
end

let vgd = v(xdco.xcb.xu1.gi) - v(xdco.xcb.xu1.na)
let vgs = v(xdco.xcb.xu1.gi) - v(xdco.xcb.xu1.nb)
let vds = v(xdco.xcb.xu1.na) - v(xdco.xcb.xu1.nb)
let p1 = -99
let p2 = -99
let p3 = -99
let p4 = -99
let p5 = -99
let p6 = -99
meas tran p1 max vgs from=$&fr
meas tran p2 min vgs from=$&fr
meas tran p3 max vgd from=$&fr
meas tran p4 min vgd from=$&fr
meas tran p5 max vds from=$&fr
meas tran p6 min vds from=$&fr
if (p1 > -99) & (p2 > -99) & (p3 > -99) & (p4 > -99) & (p5 > -99) & (p6 > -99)
  let pgs = abs(p1)
  if abs(p2) > pgs
    let pgs = abs(p2)
  end
  let pgd = abs(p3)
  if abs(p4) > pgd
    let pgd = abs(p4)
  end
  let pds = abs(p5)
  if abs(p6) > pds
    let pds = abs(p6)
  end
  if v(b1)[nlast] > v(vddo)[0]/2
    let n_on = n_on + 1
    if pgs > on_vgs
      let on_vgs = pgs
    end
    if pgd > on_vgd
      let on_vgd = pgd
    end
    if pds > on_vds
      let on_vds = pds
    end
  else
    let n_off = n_off + 1
    if pgs > off_vgs
      let off_vgs = pgs
    end
    if pgd > off_vgd
      let off_vgd = pgd
    end
    if pds > off_vds
      let off_vds = pds
    end
  end
else
  echo "Error: dco_tune: switch peak measure of bit 1 failed"
  let nfail = nfail + 1
end

let vgd = v(xdco.xcb.xu2.gi) - v(xdco.xcb.xu2.na)
let vgs = v(xdco.xcb.xu2.gi) - v(xdco.xcb.xu2.nb)
let vds = v(xdco.xcb.xu2.na) - v(xdco.xcb.xu2.nb)
let p1 = -99
let p2 = -99
let p3 = -99
let p4 = -99
let p5 = -99
let p6 = -99
meas tran p1 max vgs from=$&fr
meas tran p2 min vgs from=$&fr
meas tran p3 max vgd from=$&fr
meas tran p4 min vgd from=$&fr
meas tran p5 max vds from=$&fr
meas tran p6 min vds from=$&fr
if (p1 > -99) & (p2 > -99) & (p3 > -99) & (p4 > -99) & (p5 > -99) & (p6 > -99)
  let pgs = abs(p1)
  if abs(p2) > pgs
    let pgs = abs(p2)
  end
  let pgd = abs(p3)
  if abs(p4) > pgd
    let pgd = abs(p4)
  end
  let pds = abs(p5)
  if abs(p6) > pds
    let pds = abs(p6)
  end
  if v(b2)[nlast] > v(vddo)[0]/2
    let n_on = n_on + 1
    if pgs > on_vgs
      let on_vgs = pgs
    end
    if pgd > on_vgd
      let on_vgd = pgd
    end
    if pds > on_vds
      let on_vds = pds
    end
  else
    let n_off = n_off + 1
    if pgs > off_vgs
      let off_vgs = pgs
    end
    if pgd > off_vgd
      let off_vgd = pgd
    end
    if pds > off_vds
      let off_vds = pds
    end
  end
else
  echo "Error: dco_tune: switch peak measure of bit 2 failed"
  let nfail = nfail + 1
end

let vgd = v(xdco.xcb.xu3.gi) - v(xdco.xcb.xu3.na)
let vgs = v(xdco.xcb.xu3.gi) - v(xdco.xcb.xu3.nb)
let vds = v(xdco.xcb.xu3.na) - v(xdco.xcb.xu3.nb)
let p1 = -99
let p2 = -99
let p3 = -99
let p4 = -99
let p5 = -99
let p6 = -99
meas tran p1 max vgs from=$&fr
meas tran p2 min vgs from=$&fr
meas tran p3 max vgd from=$&fr
meas tran p4 min vgd from=$&fr
meas tran p5 max vds from=$&fr
meas tran p6 min vds from=$&fr
if (p1 > -99) & (p2 > -99) & (p3 > -99) & (p4 > -99) & (p5 > -99) & (p6 > -99)
  let pgs = abs(p1)
  if abs(p2) > pgs
    let pgs = abs(p2)
  end
  let pgd = abs(p3)
  if abs(p4) > pgd
    let pgd = abs(p4)
  end
  let pds = abs(p5)
  if abs(p6) > pds
    let pds = abs(p6)
  end
  if v(b3)[nlast] > v(vddo)[0]/2
    let n_on = n_on + 1
    if pgs > on_vgs
      let on_vgs = pgs
    end
    if pgd > on_vgd
      let on_vgd = pgd
    end
    if pds > on_vds
      let on_vds = pds
    end
  else
    let n_off = n_off + 1
    if pgs > off_vgs
      let off_vgs = pgs
    end
    if pgd > off_vgd
      let off_vgd = pgd
    end
    if pds > off_vds
      let off_vds = pds
    end
  end
else
  echo "Error: dco_tune: switch peak measure of bit 3 failed"
  let nfail = nfail + 1
end

let vgd = v(xdco.xcb.xu4.gi) - v(xdco.xcb.xu4.na)
let vgs = v(xdco.xcb.xu4.gi) - v(xdco.xcb.xu4.nb)
let vds = v(xdco.xcb.xu4.na) - v(xdco.xcb.xu4.nb)
let p1 = -99
let p2 = -99
let p3 = -99
let p4 = -99
let p5 = -99
let p6 = -99
meas tran p1 max vgs from=$&fr
meas tran p2 min vgs from=$&fr
meas tran p3 max vgd from=$&fr
meas tran p4 min vgd from=$&fr
meas tran p5 max vds from=$&fr
meas tran p6 min vds from=$&fr
if (p1 > -99) & (p2 > -99) & (p3 > -99) & (p4 > -99) & (p5 > -99) & (p6 > -99)
  let pgs = abs(p1)
  if abs(p2) > pgs
    let pgs = abs(p2)
  end
  let pgd = abs(p3)
  if abs(p4) > pgd
    let pgd = abs(p4)
  end
  let pds = abs(p5)
  if abs(p6) > pds
    let pds = abs(p6)
  end
  if v(b4)[nlast] > v(vddo)[0]/2
    let n_on = n_on + 1
    if pgs > on_vgs
      let on_vgs = pgs
    end
    if pgd > on_vgd
      let on_vgd = pgd
    end
    if pds > on_vds
      let on_vds = pds
    end
  else
    let n_off = n_off + 1
    if pgs > off_vgs
      let off_vgs = pgs
    end
    if pgd > off_vgd
      let off_vgd = pgd
    end
    if pds > off_vds
      let off_vds = pds
    end
  end
else
  echo "Error: dco_tune: switch peak measure of bit 4 failed"
  let nfail = nfail + 1
end

let vgd = v(xdco.xcb.xu5.gi) - v(xdco.xcb.xu5.na)
let vgs = v(xdco.xcb.xu5.gi) - v(xdco.xcb.xu5.nb)
let vds = v(xdco.xcb.xu5.na) - v(xdco.xcb.xu5.nb)
let p1 = -99
let p2 = -99
let p3 = -99
let p4 = -99
let p5 = -99
let p6 = -99
meas tran p1 max vgs from=$&fr
meas tran p2 min vgs from=$&fr
meas tran p3 max vgd from=$&fr
meas tran p4 min vgd from=$&fr
meas tran p5 max vds from=$&fr
meas tran p6 min vds from=$&fr
if (p1 > -99) & (p2 > -99) & (p3 > -99) & (p4 > -99) & (p5 > -99) & (p6 > -99)
  let pgs = abs(p1)
  if abs(p2) > pgs
    let pgs = abs(p2)
  end
  let pgd = abs(p3)
  if abs(p4) > pgd
    let pgd = abs(p4)
  end
  let pds = abs(p5)
  if abs(p6) > pds
    let pds = abs(p6)
  end
  if v(b5)[nlast] > v(vddo)[0]/2
    let n_on = n_on + 1
    if pgs > on_vgs
      let on_vgs = pgs
    end
    if pgd > on_vgd
      let on_vgd = pgd
    end
    if pds > on_vds
      let on_vds = pds
    end
  else
    let n_off = n_off + 1
    if pgs > off_vgs
      let off_vgs = pgs
    end
    if pgd > off_vgd
      let off_vgd = pgd
    end
    if pds > off_vds
      let off_vds = pds
    end
  end
else
  echo "Error: dco_tune: switch peak measure of bit 5 failed"
  let nfail = nfail + 1
end

* ---- report ----
if nfail = 0
  let band_v = v(vband)[0]
  echo "band = $&band_v"

  echo "f_s1_ghz = $&f_s1_ghz"
  echo "f_s2_ghz = $&f_s2_ghz"
  echo "f_s3_ghz = $&f_s3_ghz"
  echo "f_s4_ghz = $&f_s4_ghz"
  echo "f_s5_ghz = $&f_s5_ghz"
  echo "f_imin_ghz = $&f_imin_ghz"
  echo "f_imax_ghz = $&f_imax_ghz"
  echo "i_span_mhz = $&i_span_mhz"
  echo "i_lsb_khz = $&i_lsb_khz"
  echo "p_step_khz = $&p_step_khz"
  echo "amp_imin_v = $&amp_imin_v"
  echo "amp_imax_v = $&amp_imax_v"
  echo "dco_i_ma = $&dco_i_ma"
  echo "tail_i_ma = $&tail_i_ma"
  echo "dco_p_mw = $&dco_p_mw"
  let p_unit_khz = p_step_khz/v(vph)[0]
  echo "p_unit_khz = $&p_unit_khz"
  echo "sw_bits_on = $&n_on"
  echo "sw_bits_off = $&n_off"
  if n_on > 0
    echo "sw_on_vgs_pk_v = $&on_vgs"
    echo "sw_on_vgd_pk_v = $&on_vgd"
    echo "sw_on_vds_pk_v = $&on_vds"
  end
  if n_off > 0
    echo "sw_off_vgs_pk_v = $&off_vgs"
    echo "sw_off_vgd_pk_v = $&off_vgd"
    echo "sw_off_vds_pk_v = $&off_vds"
  end
  echo "sw_rating_v = 5.0"
else
  echo "Error: dco_tune: $&nfail measures failed"
end
.endc
.end
