* dco_band: the two ends of one coarse band of the LC DCO (spice/dco.sp), for the band scan of
* the blocks bench (range and overlap rows).  band is a .param (-p band=N).
* ONE transient at a fixed maximum step tmax = 1.38 ps (T/200 at 3.62 GHz; trap runs the tank
* slow by at most 82 ppm at T/200, design review R7) with two states of the integral bank:
*   S1 I max (all 69 I lines at 1), P at plo (66, early = 0), from the start;
*   S2 I min (all I lines at 0) from tstart + tw,
* each measured over ncy = 30 cycles of v(outp)-v(outn) from tset after the state begins.
* Prints f_imax_ghz and f_imin_ghz (S1, S2); the band's P and I steps, amplitude and the
* switch peaks (R10) come from benches/dco_tune.sp, run in the band nearest 3.2 GHz.
* Drives: the tail from spice/bias.sp; the band and P lines (static) from kit tie cells
* (sky130_fd_sc_hd__conb_1, one a line); the I lines from one kit buf_16 fed by a source with
* 50 ps edges through 100 ohm (they switch together here), early from a tie cell (0).
* Loads: as benches/dco_tune.sp: div2_cml (outputs on 15 fF a side, cml2cmos #div's input,
* estimate) and cml2cmos #out (20 fF, the TX clock input, estimate).
* Start: a 0.5 mA, 200 ps current kick into outp, then tstart = 15 ns to settle (at 8 ns, f(I max)
* read 1.3 MHz low at tt: the bias and the amplitude had not settled; at 15 ns it is within
* 0.24 MHz of benches/dco_tune.sp, and a run at T/400 reads 53 to 70 ppm higher, tt).
* Doesn't run: the P states, mismatch, noise, the coarse lines switching.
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

.param band=27 plo=66
.param tstart=15n tw=12n tset=2n tr=50p tmax=1.38p
.param tend={tstart+2*tw}

vddo vddo 0 {vdd}
vdd vdd 0 {vdd}
xbias vdd 0 ibdco ibdiv bias

* timing for the control section (read only)
vtstart vtstart 0 {tstart*1e9}
rtstart vtstart 0 1g
vtw vtw 0 {tw*1e9}
rtw vtw 0 1g
vtset vtset 0 {tset*1e9}
rtset vtset 0 1g

* I lines: 1 (I max) until tstart + tw, then 0 (I min), one kit buf_16 for all 69
vimax simax 0 pwl(0 {vdd} {tstart+tw} {vdd} {tstart+tw+tr} 0)
rimax simax imax_in 100
xbi imax_in 0 0 vdd vdd ilines sky130_fd_sc_hd__buf_16
* static lines: one kit tie cell a line, the line on its HI or LO output
xt_b0 0 0 vdd vdd b0_hi b0_lo sky130_fd_sc_hd__conb_1
rh_b0 b0_hi b0 {1/(1e-9 + (floor(band/1)-2*floor(band/2)))}
rl_b0 b0_lo b0 {1/(1e-9 + 1 - (floor(band/1)-2*floor(band/2)))}
xt_b1 0 0 vdd vdd b1_hi b1_lo sky130_fd_sc_hd__conb_1
rh_b1 b1_hi b1 {1/(1e-9 + (floor(band/2)-2*floor(band/4)))}
rl_b1 b1_lo b1 {1/(1e-9 + 1 - (floor(band/2)-2*floor(band/4)))}
xt_b2 0 0 vdd vdd b2_hi b2_lo sky130_fd_sc_hd__conb_1
rh_b2 b2_hi b2 {1/(1e-9 + (floor(band/4)-2*floor(band/8)))}
rl_b2 b2_lo b2 {1/(1e-9 + 1 - (floor(band/4)-2*floor(band/8)))}
xt_b3 0 0 vdd vdd b3_hi b3_lo sky130_fd_sc_hd__conb_1
rh_b3 b3_hi b3 {1/(1e-9 + (floor(band/8)-2*floor(band/16)))}
rl_b3 b3_lo b3 {1/(1e-9 + 1 - (floor(band/8)-2*floor(band/16)))}
xt_b4 0 0 vdd vdd b4_hi b4_lo sky130_fd_sc_hd__conb_1
rh_b4 b4_hi b4 {1/(1e-9 + (floor(band/16)-2*floor(band/32)))}
rl_b4 b4_lo b4 {1/(1e-9 + 1 - (floor(band/16)-2*floor(band/32)))}
xt_b5 0 0 vdd vdd b5_hi b5_lo sky130_fd_sc_hd__conb_1
rh_b5 b5_hi b5 {1/(1e-9 + (floor(band/32)-2*floor(band/64)))}
rl_b5 b5_lo b5 {1/(1e-9 + 1 - (floor(band/32)-2*floor(band/64)))}
xt_phi0 0 0 vdd vdd phi0_hi phi0_lo sky130_fd_sc_hd__conb_1
rh_phi0 phi0_hi phi0 {1/(1e-9 + (floor(plo/1)-2*floor(plo/2)))}
rl_phi0 phi0_lo phi0 {1/(1e-9 + 1 - (floor(plo/1)-2*floor(plo/2)))}
xt_plo0 0 0 vdd vdd plo0_hi plo0_lo sky130_fd_sc_hd__conb_1
rh_plo0 plo0_hi plo0 {1/(1e-9 + (floor(plo/1)-2*floor(plo/2)))}
rl_plo0 plo0_lo plo0 {1/(1e-9 + 1 - (floor(plo/1)-2*floor(plo/2)))}
xt_phi1 0 0 vdd vdd phi1_hi phi1_lo sky130_fd_sc_hd__conb_1
rh_phi1 phi1_hi phi1 {1/(1e-9 + (floor(plo/2)-2*floor(plo/4)))}
rl_phi1 phi1_lo phi1 {1/(1e-9 + 1 - (floor(plo/2)-2*floor(plo/4)))}
xt_plo1 0 0 vdd vdd plo1_hi plo1_lo sky130_fd_sc_hd__conb_1
rh_plo1 plo1_hi plo1 {1/(1e-9 + (floor(plo/2)-2*floor(plo/4)))}
rl_plo1 plo1_lo plo1 {1/(1e-9 + 1 - (floor(plo/2)-2*floor(plo/4)))}
xt_phi2 0 0 vdd vdd phi2_hi phi2_lo sky130_fd_sc_hd__conb_1
rh_phi2 phi2_hi phi2 {1/(1e-9 + (floor(plo/4)-2*floor(plo/8)))}
rl_phi2 phi2_lo phi2 {1/(1e-9 + 1 - (floor(plo/4)-2*floor(plo/8)))}
xt_plo2 0 0 vdd vdd plo2_hi plo2_lo sky130_fd_sc_hd__conb_1
rh_plo2 plo2_hi plo2 {1/(1e-9 + (floor(plo/4)-2*floor(plo/8)))}
rl_plo2 plo2_lo plo2 {1/(1e-9 + 1 - (floor(plo/4)-2*floor(plo/8)))}
xt_phi3 0 0 vdd vdd phi3_hi phi3_lo sky130_fd_sc_hd__conb_1
rh_phi3 phi3_hi phi3 {1/(1e-9 + (floor(plo/8)-2*floor(plo/16)))}
rl_phi3 phi3_lo phi3 {1/(1e-9 + 1 - (floor(plo/8)-2*floor(plo/16)))}
xt_plo3 0 0 vdd vdd plo3_hi plo3_lo sky130_fd_sc_hd__conb_1
rh_plo3 plo3_hi plo3 {1/(1e-9 + (floor(plo/8)-2*floor(plo/16)))}
rl_plo3 plo3_lo plo3 {1/(1e-9 + 1 - (floor(plo/8)-2*floor(plo/16)))}
xt_phi4 0 0 vdd vdd phi4_hi phi4_lo sky130_fd_sc_hd__conb_1
rh_phi4 phi4_hi phi4 {1/(1e-9 + (floor(plo/16)-2*floor(plo/32)))}
rl_phi4 phi4_lo phi4 {1/(1e-9 + 1 - (floor(plo/16)-2*floor(plo/32)))}
xt_plo4 0 0 vdd vdd plo4_hi plo4_lo sky130_fd_sc_hd__conb_1
rh_plo4 plo4_hi plo4 {1/(1e-9 + (floor(plo/16)-2*floor(plo/32)))}
rl_plo4 plo4_lo plo4 {1/(1e-9 + 1 - (floor(plo/16)-2*floor(plo/32)))}
xt_phi5 0 0 vdd vdd phi5_hi phi5_lo sky130_fd_sc_hd__conb_1
rh_phi5 phi5_hi phi5 {1/(1e-9 + (floor(plo/32)-2*floor(plo/64)))}
rl_phi5 phi5_lo phi5 {1/(1e-9 + 1 - (floor(plo/32)-2*floor(plo/64)))}
xt_plo5 0 0 vdd vdd plo5_hi plo5_lo sky130_fd_sc_hd__conb_1
rh_plo5 plo5_hi plo5 {1/(1e-9 + (floor(plo/32)-2*floor(plo/64)))}
rl_plo5 plo5_lo plo5 {1/(1e-9 + 1 - (floor(plo/32)-2*floor(plo/64)))}
xt_phi6 0 0 vdd vdd phi6_hi phi6_lo sky130_fd_sc_hd__conb_1
rh_phi6 phi6_hi phi6 {1/(1e-9 + (floor(plo/64)-2*floor(plo/128)))}
rl_phi6 phi6_lo phi6 {1/(1e-9 + 1 - (floor(plo/64)-2*floor(plo/128)))}
xt_plo6 0 0 vdd vdd plo6_hi plo6_lo sky130_fd_sc_hd__conb_1
rh_plo6 plo6_hi plo6 {1/(1e-9 + (floor(plo/64)-2*floor(plo/128)))}
rl_plo6 plo6_lo plo6 {1/(1e-9 + 1 - (floor(plo/64)-2*floor(plo/128)))}
xt_early 0 0 vdd vdd early_hi early sky130_fd_sc_hd__conb_1
* the DCO
xdco outp outn b0 b1 b2 b3 b4 b5 ilines ilines ilines ilines ilines ilines ilines ilines ilines
+ ilines ilines ilines ilines ilines ilines ilines ilines ilines ilines ilines ilines ilines
+ ilines ilines ilines ilines ilines ilines ilines ilines ilines ilines ilines ilines ilines
+ ilines ilines ilines ilines ilines ilines ilines ilines ilines ilines ilines ilines ilines
+ ilines ilines ilines ilines ilines ilines ilines ilines ilines ilines ilines ilines ilines
+ ilines ilines ilines ilines ilines ilines ilines ilines phi0 phi1 phi2 phi3 phi4 phi5 phi6
+ plo0 plo1 plo2 plo3 plo4 plo5 plo6 early vddo 0 ibdco dco

* its loads: div2_cml (the divider's first stage) and cml2cmos #out
xdiv outp outn dvp dvn vdd 0 ibdiv div2_cml
Cw_dvp dvp 0 15f
Cw_dvn dvn 0 15f
xbuf outp outn clkout vdd 0 cml2cmos
Cw_clkout clkout 0 20f

* start: a 0.5 mA, 200 ps current kick into outp (bench source, 1 Mohm)
ikick outp 0 pwl(0 0 20p 0.5m 220p 0.5m 240p 0)
rkick outp 0 1meg
.options method=trap klu bypass=1
.tran {tmax} {tend} 0 {tmax}
.save v(outp) v(outn) v(vtstart) v(vtw) v(vtset)

.control
run
let ts0 = v(vtstart)[0]*1e-9
let tw0 = v(vtw)[0]*1e-9
let tset0 = v(vtset)[0]*1e-9
let vd = v(outp) - v(outn)
let ncy = 30
let nb1 = ncy + 1
let fs = vector(2)
let k = 0
while k lt 2
  let t0 = k*tw0 + tset0
  if k gt 0
    let t0 = ts0 + tw0 + tset0
  else
    let t0 = ts0
  end
  let t1 = t0 + tw0 - tset0
  if k eq 0
    let t1 = ts0 + tw0
  end
  let ta = -1
  let tb = -1
  meas tran ta when vd=0 rise=1 td=$&t0
  meas tran tb when vd=0 rise=$&nb1 td=$&t0
  if (ta gt 0) and (tb gt ta) and (tb lt t1)
    let fs[k] = ncy/(tb - ta)
  else
    echo "Error: dco_band: frequency measure of state $&k failed"
  end
  let k = k + 1
end
let f_imax_ghz = fs[0]/1e9
let f_imin_ghz = fs[1]/1e9
print f_imax_ghz f_imin_ghz
.endc
.end
