* dco_tune: tuning of the LC DCO (spice/dco.sp) in one coarse band (.param band, 0..63;
* -p band=N): the P step, the I LSB, amplitude, current and R10's switch peaks from ONE
* settled transient, plus the small-signal P step (.ac) as a cross-check (design review R13).
*
* Transient (fixed maximum step tmax = T/100 at an upper estimate of the band's frequency;
* reltol 1e-4 and no bypass: at ngspice's default reltol 1e-3 with bypass the frequency of
* 2.5 ns blocks wandered +-15..30 kHz and sat 310 ppm below the tight-tolerance run of the same
* deck; at 1e-4 the blocks agree to ~1 kHz):
*   0 .. tstart (14 ns): start from a 200 ps kick, I min (I lines 0), P at plo (early = 0),
*     the tail gate held at its settled voltage until 12 ns (benches/dco_settled.inc);
*   twelve P windows of tpw (3.5 ns) from tstart, early = 0 (plo) in even and 1 (phi) in odd
*     windows, so the P state alternates every window with the I code held;
*     windows 0..5: the phi lines carry plo's code (phi = plo): the ZERO CONTROL;
*     windows 6..11: the phi lines carry phi = pb + ceil(pk/2) (plo = pb - floor(pk/2));
*     each window's frequency over an even number of whole cycles after tskip (0.5 ns), even
*     because div2_cml loads the tank on alternate cycles, timed as a TRIG/TARG difference: a
*     measure's result keeps 7 digits, so an absolute crossing time of ~50 ns is 10 fs coarse
*     (13 kHz on an 8-cycle window, what the first run of this deck showed), a 2.5 ns
*     difference 1 fs (1.3 kHz a window, ~0.4 kHz on the step after the weights);
*   then the I lines switch to 1 (I max), P at plo: f_imax over nci (16) cycles after tsi (4 ns).
* The P step is (f_plo - f_phi) = 2 sum_j (-1)^j C(5,j) f_j / 2^5 over six alternating
* windows: it cancels any drift of the frequency that is a polynomial of degree <= 4 across
* them (the old four-window form cancelled only a linear drift and read 46.9 kHz with pk = 0
* right after the I switch: design review R13).  p_step_zero_khz is the same sum over the
* six control windows (no step): it must read within a few kHz of zero (dunestrobe/tune.py
* checks +-5 kHz).
* Small-signal: .op and .ac (2.3 to 4.1 GHz, then +-4 MHz around the resonance, 0.1 MHz
* apart) with the P lines at DC at plo and again at phi (the plo lines altered to phi's
* code); f where Im(1/Zdiff) = 0, interpolated in the control block in double precision.
* Prints (name = number): p_units (pk), f_khz_w0 .. f_khz_w11 (each window less window 0),
* tank_cm_v (the tank's mean common mode over the measured windows), f_imin_ghz (mean
* of the measured plo windows), f_imax_ghz (both as trap read them), tmax_ps (the step),
* i_span_mhz, i_lsb_khz (span / 4095), p_step_khz,
* p_unit_khz (p_step / pk), p_step_zero_khz, fss_plo_ghz, fss_phi_ghz, p_step_ac_khz,
* p_unit_ac_khz, amp_imin_v (window 10) and amp_imax_v (differential peak), dco_i_ma (DCO
* supply = core tail, over the measured windows), tail_i_ma, dco_p_mw, and for R10 the peak
* |Vgs|, |Vgd|, |Vds| of the coarse switches in the ON and the OFF bits of this band from
* tstart beside the device's 5 V rating (sw_rating_v).  Every measure is checked; a failed
* one prints an Error line (the runner then fails) instead of a stale number.
* Drives: the tail from spice/bias.sp (ib_dco; ib_div feeds div2_cml); bank lines through kit
* sky130_fd_sc_hd__buf_2 from sources with 50 ps edges through 100 ohm; early through a buf_2.
* Loads: the tank drives div2_cml (its outputs loaded by 15 fF a side, an estimate of
* cml2cmos #div's input) and cml2cmos #out (output loaded by 20 fF, an estimate of the TX clock
* input).
* Doesn't run: mismatch, supply noise, device noise, the coarse lines switching (band is
* static), the logic.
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
.include dco_settled.inc

.param band=32 pb=68 pk=5
.param tstart=14n tpw=3.5n tskip=0.5n tsi=4n nci=16 tr=50p
* maximum step: T/100 at an upper estimate of this band's frequency at any corner
* (3.80 GHz at band 0, 9.5 MHz less a band; ff band 0 measures below 3.8 GHz).  Trap reads f
* low by pi^2/(3 N^2) at N steps a cycle (design review R7; -250 ppm at N ~ 115 here): the
* deck prints the frequencies as read and its step (tmax_ps), and the bench takes the term out
* of both ends (dunestrobe.tune, with dunestrobe.measure.trap_corrected, as for the check
* bands); on the P step, a frequency difference, it is the same 250 ppm of its value.
.param tmax={1/(100*(3.80e9 - 9.5e6*band))}
.param phi={pb+ceil(pk/2)} plo={pb-floor(pk/2)}
* the measured P windows start after the control windows; I max after the measured windows
.param tmeas={tstart+6*tpw} timax={tstart+12*tpw}
* the I max window: nci cycles after tsi, at down to 2.56 GHz
.param tend={timax+tsi+(nci+3)/2.56e9}

* supplies: the DCO's own (its current is the core's), and one for bias, loads and drivers
vddo vddo 0 {vdd}
vdd vdd 0 {vdd}

* bias block: ib_dco into the DCO's tail diode, ib_div into div2_cml's
xbias vdd 0 ibdco ibdiv bias

* numbers the control block reads (1 Gohm loads)
vpar0 par0 0 {band}
rpar0 par0 0 1g
vpar1 par1 0 {pk}
rpar1 par1 0 1g
vpar2 par2 0 {tstart}
rpar2 par2 0 1g
vpar3 par3 0 {tpw}
rpar3 par3 0 1g
vpar4 par4 0 {tskip}
rpar4 par4 0 1g
vpar5 par5 0 {timax}
rpar5 par5 0 1g
vpar6 par6 0 {tsi}
rpar6 par6 0 1g
vpar7 par7 0 {nci}
rpar7 par7 0 1g
vpar8 par8 0 {phi}
rpar8 par8 0 1g
vpar9 par9 0 {plo}
rpar9 par9 0 1g
vpar10 par10 0 {tend}
rpar10 par10 0 1g
vpar11 par11 0 {tmax}
rpar11 par11 0 1g

* ---- control sources with real edges, through 100 ohm into kit buffers ----
* I lines: 0 (I min) through the P windows, 1 (I max) from timax
vimax simax 0 pwl(0 0 {timax} 0 {timax+tr} {vdd})
rimax simax imax_in 100
* early: 0 in even windows (plo), 1 in odd windows (phi), windows of tpw from tstart, 0 after

vearly searly 0 pwl(0 0 {tstart+1*tpw} 0 {tstart+1*tpw+tr} {vdd} {tstart+2*tpw} {vdd} {tstart+2*tpw+tr} 0 {tstart+3*tpw} 0 {tstart+3*tpw+tr} {vdd}
+ {tstart+4*tpw} {vdd} {tstart+4*tpw+tr} 0 {tstart+5*tpw} 0 {tstart+5*tpw+tr} {vdd} {tstart+6*tpw} {vdd} {tstart+6*tpw+tr} 0
+ {tstart+7*tpw} 0 {tstart+7*tpw+tr} {vdd} {tstart+8*tpw} {vdd} {tstart+8*tpw+tr} 0 {tstart+9*tpw} 0 {tstart+9*tpw+tr} {vdd}
+ {tstart+10*tpw} {vdd} {tstart+10*tpw+tr} 0 {tstart+11*tpw} 0 {tstart+11*tpw+tr} {vdd} {tstart+12*tpw} {vdd} {tstart+12*tpw+tr} 0
+ )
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
* phi lines carry plo's code through the control windows (phi = plo: the zero control), phi's
* from tmeas (early = 0 there, so the bank does not move when they switch)
vsphi0 sphi0 0 pwl(0 {vdd*(floor((plo)/1)-2*floor((plo)/2))} {tmeas} {vdd*(floor((plo)/1)-2*floor((plo)/2))} {tmeas+tr} {vdd*(floor((phi)/1)-2*floor((phi)/2))})
rsphi0 sphi0 phi0_in 100
xbphi0 phi0_in 0 0 vdd vdd phi0 sky130_fd_sc_hd__buf_2
vsplo0 splo0 0 {vdd*(floor((plo)/1)-2*floor((plo)/2))}
rsplo0 splo0 plo0_in 100
xbplo0 plo0_in 0 0 vdd vdd plo0 sky130_fd_sc_hd__buf_2
vsphi1 sphi1 0 pwl(0 {vdd*(floor((plo)/2)-2*floor((plo)/4))} {tmeas} {vdd*(floor((plo)/2)-2*floor((plo)/4))} {tmeas+tr} {vdd*(floor((phi)/2)-2*floor((phi)/4))})
rsphi1 sphi1 phi1_in 100
xbphi1 phi1_in 0 0 vdd vdd phi1 sky130_fd_sc_hd__buf_2
vsplo1 splo1 0 {vdd*(floor((plo)/2)-2*floor((plo)/4))}
rsplo1 splo1 plo1_in 100
xbplo1 plo1_in 0 0 vdd vdd plo1 sky130_fd_sc_hd__buf_2
vsphi2 sphi2 0 pwl(0 {vdd*(floor((plo)/4)-2*floor((plo)/8))} {tmeas} {vdd*(floor((plo)/4)-2*floor((plo)/8))} {tmeas+tr} {vdd*(floor((phi)/4)-2*floor((phi)/8))})
rsphi2 sphi2 phi2_in 100
xbphi2 phi2_in 0 0 vdd vdd phi2 sky130_fd_sc_hd__buf_2
vsplo2 splo2 0 {vdd*(floor((plo)/4)-2*floor((plo)/8))}
rsplo2 splo2 plo2_in 100
xbplo2 plo2_in 0 0 vdd vdd plo2 sky130_fd_sc_hd__buf_2
vsphi3 sphi3 0 pwl(0 {vdd*(floor((plo)/8)-2*floor((plo)/16))} {tmeas} {vdd*(floor((plo)/8)-2*floor((plo)/16))} {tmeas+tr} {vdd*(floor((phi)/8)-2*floor((phi)/16))})
rsphi3 sphi3 phi3_in 100
xbphi3 phi3_in 0 0 vdd vdd phi3 sky130_fd_sc_hd__buf_2
vsplo3 splo3 0 {vdd*(floor((plo)/8)-2*floor((plo)/16))}
rsplo3 splo3 plo3_in 100
xbplo3 plo3_in 0 0 vdd vdd plo3 sky130_fd_sc_hd__buf_2
vsphi4 sphi4 0 pwl(0 {vdd*(floor((plo)/16)-2*floor((plo)/32))} {tmeas} {vdd*(floor((plo)/16)-2*floor((plo)/32))} {tmeas+tr} {vdd*(floor((phi)/16)-2*floor((phi)/32))})
rsphi4 sphi4 phi4_in 100
xbphi4 phi4_in 0 0 vdd vdd phi4 sky130_fd_sc_hd__buf_2
vsplo4 splo4 0 {vdd*(floor((plo)/16)-2*floor((plo)/32))}
rsplo4 splo4 plo4_in 100
xbplo4 plo4_in 0 0 vdd vdd plo4 sky130_fd_sc_hd__buf_2
vsphi5 sphi5 0 pwl(0 {vdd*(floor((plo)/32)-2*floor((plo)/64))} {tmeas} {vdd*(floor((plo)/32)-2*floor((plo)/64))} {tmeas+tr} {vdd*(floor((phi)/32)-2*floor((phi)/64))})
rsphi5 sphi5 phi5_in 100
xbphi5 phi5_in 0 0 vdd vdd phi5 sky130_fd_sc_hd__buf_2
vsplo5 splo5 0 {vdd*(floor((plo)/32)-2*floor((plo)/64))}
rsplo5 splo5 plo5_in 100
xbplo5 plo5_in 0 0 vdd vdd plo5 sky130_fd_sc_hd__buf_2
vsphi6 sphi6 0 pwl(0 {vdd*(floor((plo)/64)-2*floor((plo)/128))} {tmeas} {vdd*(floor((plo)/64)-2*floor((plo)/128))} {tmeas+tr} {vdd*(floor((phi)/64)-2*floor((phi)/128))})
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
* the tail gate at its settled voltage until 12 ns (bench element, benches/dco_settled.inc)
xset xdco.xcore.tg ibdco dco_settled tclamp=12n
rkick outp 0 1meg

* small-signal test current for the .ac of the P step (zero in the transient)
iacp 0 outp dc 0 ac 1
iacn 0 outn dc 0 ac 1 180
.options method=trap klu bypass=0 reltol=1e-4
.tran {tmax} {tend} 0 {tmax}

.save v(par0) v(par1) v(par2) v(par3) v(par4) v(par5) v(par6) v(par7) v(par8) v(par9) v(par10)
+ v(par11)
+ v(outp) v(outn) v(vdd) v(vddo) i(vddo) v(early) v(ilines)
+ v(xdco.xcb.na0_0) v(xdco.xcb.nb0_0) v(xdco.xcb.gi0_0) v(xdco.xcb.na1_0) v(xdco.xcb.nb1_0)
+ v(xdco.xcb.gi1_0) v(xdco.xcb.na2_0) v(xdco.xcb.nb2_0) v(xdco.xcb.gi2_0)
+ v(xdco.xcb.na3_0) v(xdco.xcb.nb3_0) v(xdco.xcb.gi3_0) v(xdco.xcb.na4_0)
+ v(xdco.xcb.nb4_0) v(xdco.xcb.gi4_0) v(xdco.xcb.na5_0) v(xdco.xcb.nb5_0)
+ v(xdco.xcb.gi5_0) @m.xdco.xcore.xmtail.msky130_fd_pr__nfet_01v8[id]

.control
* ==== small-signal P step: .op and .ac of the DCO at plo and at phi (P lines at DC) ====
* (vectors live in the plot that made them, so numbers cross analyses as strings)
let nfail = 0
op
let vddv = v(vdd)
let phiv = v(par8)
let plov = v(par9)
foreach g 0 1 2 3 4 5 6
  let w = 2^$g
  let bphi = vddv*(floor(phiv/w) - 2*floor(phiv/(2*w)))
  let bplo = vddv*(floor(plov/w) - 2*floor(plov/(2*w)))
  set lph$g = "$&bphi"
  set llo$g = "$&bplo"
end
set fss_plo = -1e9
set fss_phi = -1e9
set fss_base = 0
* at plo (early = 0 selects the plo lines at DC)
ac lin 181 2.3e9 4.1e9
let yti = imag(1/(v(outp) - v(outn)))
let f0 = -1
meas ac f0 when yti=0
let fa = f0 - 4e6
let fb = f0 + 4e6
if f0 > 0
  ac lin 81 $&fa $&fb
  let yti = imag(1/(v(outp) - v(outn)))
  let fq = real(frequency)
  let f1 = -1
  let j = 0
  while j < 80
    if yti[j]*yti[j+1] < 0
      let f1 = fq[j] + (fq[j+1] - fq[j])*yti[j]/(yti[j] - yti[j+1])
    end
    let j = j + 1
  end
  let fbase = floor(f1/1e6)*1e6
  let foff = f1 - fbase
  set fss_base = "$&fbase"
  set fss_plo = "$&foff"
end
* at phi: the plo lines carry phi's code
alter vsplo0 dc = $lph0
alter vsplo1 dc = $lph1
alter vsplo2 dc = $lph2
alter vsplo3 dc = $lph3
alter vsplo4 dc = $lph4
alter vsplo5 dc = $lph5
alter vsplo6 dc = $lph6
op
ac lin 181 2.3e9 4.1e9
let yti = imag(1/(v(outp) - v(outn)))
let f0 = -1
meas ac f0 when yti=0
let fa = f0 - 4e6
let fb = f0 + 4e6
if f0 > 0
  ac lin 81 $&fa $&fb
  let yti = imag(1/(v(outp) - v(outn)))
  let fq = real(frequency)
  let f1 = -1
  let j = 0
  while j < 80
    if yti[j]*yti[j+1] < 0
      let f1 = fq[j] + (fq[j+1] - fq[j])*yti[j]/(yti[j] - yti[j+1])
    end
    let j = j + 1
  end
  let foff = f1 - $fss_base
  set fss_phi = "$&foff"
end
if ($fss_plo > -1e8) & ($fss_phi > -1e8) & ($fss_base > 1e9)
  let acstep = ($fss_plo - $fss_phi)/1e3
  echo "p_step_ac_khz = $&acstep"
end
* restore the plo lines for the transient
alter vsplo0 dc = $llo0
alter vsplo1 dc = $llo1
alter vsplo2 dc = $llo2
alter vsplo3 dc = $llo3
alter vsplo4 dc = $llo4
alter vsplo5 dc = $llo5
alter vsplo6 dc = $llo6

* ==== the transient ====
run
let band_v = v(par0)[0]
let pkv = v(par1)[0]
let ts0 = v(par2)[0]
let tpw = v(par3)[0]
let tskip = v(par4)[0]
let timax = v(par5)[0]
let tsi = v(par6)[0]
let nci = v(par7)[0]
let vd = v(outp) - v(outn)
* ---- a first estimate of f over 20 cycles before the P windows: the windows' cycle count ----
let ta = -1
let tb = -1
let tdv = ts0 - 8e-9
meas tran ta when vd=0 rise=1 td=$&tdv
meas tran tb when vd=0 rise=21 td=$&tdv
if (ta > 0) & (tb > ta) & (tb < ts0)
  let fest = 20/(tb - ta)
else
  echo "Error: dco_tune: the start-up frequency measure failed (no oscillation?)"
  let nfail = nfail + 1
  let fest = 2.56e9
end
* an even number of whole cycles that fit after tskip with one to spare (div2_cml loads the
* tank on alternate cycles, so the period alternates: even counts cancel it)
let ncw = 2*floor((floor((tpw - tskip)*fest) - 1)/2)
if ncw < 2
  echo "Error: dco_tune: P windows of $&tpw s hold no two whole cycles"
  let nfail = nfail + 1
  let ncw = 2
end
* ---- the twelve P windows: 0..5 control (phi = plo), 6..11 measured; even = plo, odd = phi ----
let fw = vector(12)
let w = 0
while w < 12
  let t0 = ts0 + w*tpw + tskip
  let t1 = ts0 + (w+1)*tpw
  let ta = -1
  let dtw = -1
  let nb1 = ncw + 1
  meas tran ta when vd=0 rise=1 td=$&t0
  meas tran dtw trig vd val=0 rise=1 td=$&t0 targ vd val=0 rise=$&nb1 td=$&t0
  if (ta > 0) & (dtw > 0) & (ta + dtw < t1)
    let fw[w] = ncw/dtw
  else
    echo "Error: dco_tune: frequency measure of P window $&w failed"
    let nfail = nfail + 1
  end
  let w = w + 1
end
* ---- the P step: (plo - phi), alternating windows weighted by binomial(5, j), which cancels
* any drift of f that is a polynomial of degree <= 4 over the six windows ----
let cb = vector(6)
let cb[0] = 1
let cb[1] = -5
let cb[2] = 10
let cb[3] = -10
let cb[4] = 5
let cb[5] = -1
let s0 = 0
let s1 = 0
let j = 0
while j < 6
  let s0 = s0 + cb[j]*fw[j]
  let s1 = s1 + cb[j]*fw[j+6]
  let j = j + 1
end
let p_step_zero_khz = 2*s0/32/1e3
let p_step_khz = 2*s1/32/1e3
let p_unit_khz = p_step_khz/pkv
let f_imin_ghz = (fw[6] + fw[8] + fw[10])/3e9
* ---- I max: nci cycles from tsi after the I lines switch (P at plo) ----
let ta = -1
let tb = -1
let dti = -1
let t0 = timax + tsi
let nb1 = nci + 1
meas tran ta when vd=0 rise=1 td=$&t0
meas tran tb when vd=0 rise=$&nb1 td=$&t0
meas tran dti trig vd val=0 rise=1 td=$&t0 targ vd val=0 rise=$&nb1 td=$&t0
if (ta > 0) & (tb > ta) & (dti > 0)
  let f_imax_ghz = nci/dti/1e9
else
  echo "Error: dco_tune: frequency measure at I max failed"
  let nfail = nfail + 1
  let f_imax_ghz = 0
end
let tmax_ps = v(par11)[0]*1e12
let i_span_mhz = (f_imin_ghz - f_imax_ghz)*1e3
let i_lsb_khz = i_span_mhz*1e3/4095
* ---- amplitude (differential peak) in window 10 (I min, plo) and at I max; currents over the
* measured windows ----
let a1 = -1
let a2 = -1
let a3 = -1
let a4 = -1
let i1 = -1
let i2 = -1
let fr1 = ts0 + 10*tpw + tskip
let to1 = ts0 + 11*tpw
let fr2 = timax + tsi
let to2 = tb
let fr3 = ts0 + 6*tpw
meas tran a1 max vd from=$&fr1 to=$&to1
meas tran a2 min vd from=$&fr1 to=$&to1
meas tran a3 max vd from=$&fr2 to=$&to2
meas tran a4 min vd from=$&fr2 to=$&to2
meas tran i1 avg i(vddo) from=$&fr3 to=$&timax
let vcm = (v(outp) + v(outn))/2
let cm1 = -1
meas tran cm1 avg vcm from=$&fr3 to=$&timax
let tank_cm_v = cm1
let itail = @m.xdco.xcore.xmtail.msky130_fd_pr__nfet_01v8[id]
meas tran i2 avg itail from=$&fr3 to=$&timax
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
* ---- R10: peak |Vgs|, |Vgd|, |Vds| of the coarse switches from tstart, ON bits and OFF bits ----
* (drain = na, source = nb; the device is symmetric, so gate-to-either-side covers both)
let nlast = length(time) - 1
let on_vgs = 0
let on_vgd = 0
let on_vds = 0
let off_vgs = 0
let off_vgd = 0
let off_vds = 0
let n_on = 0
let n_off = 0
set s0 = "_0"
foreach b 0 1 2 3 4 5
  let vgd = v(xdco.xcb.gi$b$s0) - v(xdco.xcb.na$b$s0)
  let vgs = v(xdco.xcb.gi$b$s0) - v(xdco.xcb.nb$b$s0)
  let vds = v(xdco.xcb.na$b$s0) - v(xdco.xcb.nb$b$s0)
  let p1 = -99
  let p2 = -99
  let p3 = -99
  let p4 = -99
  let p5 = -99
  let p6 = -99
  meas tran p1 max vgs from=$&ts0
  meas tran p2 min vgs from=$&ts0
  meas tran p3 max vgd from=$&ts0
  meas tran p4 min vgd from=$&ts0
  meas tran p5 max vds from=$&ts0
  meas tran p6 min vds from=$&ts0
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
    let w = 2^$b
    let bon = floor(band_v/w) - 2*floor(band_v/(2*w))
    if bon > 0.5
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
    echo "Error: dco_tune: switch peak measure of bit $b failed"
    let nfail = nfail + 1
  end
end

* ---- report ----
* the two resonances as offsets from the same whole-MHz base (a string keeps 6 digits)
let fss_lo = $fss_base + $fss_plo
let fss_hi = $fss_base + $fss_phi
if ($fss_plo < -1e8) | ($fss_phi < -1e8) | ($fss_base < 1e9)
  echo "Error: dco_tune: no small-signal resonance at plo or at phi"
  let nfail = nfail + 1
end
if nfail = 0
  let fss_plo_ghz = fss_lo/1e9
  let fss_phi_ghz = fss_hi/1e9
  let p_step_ac_khz = ($fss_plo - $fss_phi)/1e3
  let p_unit_ac_khz = p_step_ac_khz/pkv
  echo "band = $&band_v"
  echo "p_units = $&pkv"
  let k = 0
  while k < 12
    let fk = (fw[k] - fw[0])/1e3
    echo "f_khz_w$&k = $&fk"
    let k = k + 1
  end
  echo "tank_cm_v = $&tank_cm_v"
  echo "f_imin_ghz = $&f_imin_ghz"
  echo "f_imax_ghz = $&f_imax_ghz"
  echo "tmax_ps = $&tmax_ps"
  echo "i_span_mhz = $&i_span_mhz"
  echo "i_lsb_khz = $&i_lsb_khz"
  echo "p_step_khz = $&p_step_khz"
  echo "p_unit_khz = $&p_unit_khz"
  echo "p_step_zero_khz = $&p_step_zero_khz"
  echo "fss_plo_ghz = $&fss_plo_ghz"
  echo "fss_phi_ghz = $&fss_phi_ghz"
  echo "p_unit_ac_khz = $&p_unit_ac_khz"
  echo "amp_imin_v = $&amp_imin_v"
  echo "amp_imax_v = $&amp_imax_v"
  echo "dco_i_ma = $&dco_i_ma"
  echo "tail_i_ma = $&tail_i_ma"
  echo "dco_p_mw = $&dco_p_mw"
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

