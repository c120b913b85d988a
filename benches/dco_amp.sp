* dco_amp: settled differential amplitude of the LC DCO (spice/dco.sp) in one band, at I min or
* I max (.param band, imax), from a short transient.
* The whole DCO with its loads (div2_cml and cml2cmos #out, as in benches/dco_tune.sp), bank
* lines static from DC sources through 100 ohm (band, I code 0 or 4095 by imax, P at plo = 66
* with early = 0), tail from spice/bias.sp; started by a kick of 2 mA for 200 ps into outp (~60
* mV across the tank), the tail gate held at its settled voltage (benches/dco_settled.inc)
* through the run.  amp_v is half the peak-to-peak of v(outp) - v(outn) over the last twin
* before tend, amp_early_v the same over the window before it (the bench checks that they
* agree: a weak band, loop gain ~1.2, needs tend ~18 ns, a strong one ~10 ns).
* Step: fixed maximum T/50 at an upper estimate of the band's frequency (a peak read between
* steps is at most 1 - cos(pi/50) = 0.2% low); no frequency is read.
* Control with a known answer: a bench sine of 1.000 V peak at 3.2 GHz read the same way at the
* same step: ctl_amp_v = 1.000 (within 0.2%).
* Prints amp_v, amp_early_v, ctl_amp_v, dco_i_ma (the DCO's supply current over the last window).
* Doesn't run: frequency, noise, mismatch, the bank lines switching.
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

.param band=63 imax=1 plo=66 kick=2m
.param tend=12n twin=2n
.param tmax={1/(50*(3.80e9 - 9.5e6*band))}
.csparam tend={tend}
.csparam twin={twin}
vddo vddo 0 {vdd}
vdd vdd 0 {vdd}
xbias vdd 0 ibdco ibdiv bias
* static lines from DC sources through 100 ohm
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
vsplo0 splo0 0 {vdd*(floor((plo)/1)-2*floor((plo)/2))}
rsplo0 splo0 plo0 100
vsplo1 splo1 0 {vdd*(floor((plo)/2)-2*floor((plo)/4))}
rsplo1 splo1 plo1 100
vsplo2 splo2 0 {vdd*(floor((plo)/4)-2*floor((plo)/8))}
rsplo2 splo2 plo2 100
vsplo3 splo3 0 {vdd*(floor((plo)/8)-2*floor((plo)/16))}
rsplo3 splo3 plo3 100
vsplo4 splo4 0 {vdd*(floor((plo)/16)-2*floor((plo)/32))}
rsplo4 splo4 plo4 100
vsplo5 splo5 0 {vdd*(floor((plo)/32)-2*floor((plo)/64))}
rsplo5 splo5 plo5 100
vsplo6 splo6 0 {vdd*(floor((plo)/64)-2*floor((plo)/128))}
rsplo6 splo6 plo6 100
vsi si 0 {vdd*imax}
rsi si ilines 100
vse se 0 0
rse se early 100
xdco outp outn b0 b1 b2 b3 b4 b5 ilines ilines ilines ilines ilines ilines ilines ilines ilines
+ ilines ilines ilines ilines ilines ilines ilines ilines ilines ilines ilines ilines ilines
+ ilines ilines ilines ilines ilines ilines ilines ilines ilines ilines ilines ilines ilines
+ ilines ilines ilines ilines ilines ilines ilines ilines ilines ilines ilines ilines ilines
+ ilines ilines ilines ilines ilines ilines ilines ilines ilines ilines ilines ilines ilines
+ ilines ilines ilines ilines ilines ilines ilines ilines plo0 plo1 plo2 plo3 plo4 plo5 plo6
+ plo0 plo1 plo2 plo3 plo4 plo5 plo6 early vddo 0 ibdco dco
xdiv outp outn dvp dvn vdd 0 ibdiv div2_cml
Cw_dvp dvp 0 15f
Cw_dvn dvn 0 15f
xbuf outp outn clkout vdd 0 cml2cmos
Cw_clkout clkout 0 20f
* start: a current kick into outp (bench source, 1 Mohm)
ikick outp 0 pwl(0 0 20p {kick} 220p {kick} 240p 0)
rkick outp 0 1meg
* the tail gate at its settled voltage through the run (bench element)
xset xdco.xcore.tg ibdco dco_settled tclamp={2*tend}
* control: a bench sine of 1 V peak at 3.2 GHz (1 Mohm load)
vctl ctl 0 sin(0 1 3.2e9 0 0 0)
rctl ctl 0 1meg
.options method=trap klu
.tran {tmax} {tend} 0 {tmax}
.save v(outp) v(outn) v(ctl) i(vddo)

.control
run
let vd = v(outp) - v(outn)
let t1 = tend - twin
let t0 = tend - 2*twin
let hi = 0
let lo = 0
let hie = 0
let loe = 0
let chi = 0
let clo = 0
let ido = 0
meas tran hi max vd from=$&t1 to=$&tend
meas tran lo min vd from=$&t1 to=$&tend
meas tran hie max vd from=$&t0 to=$&t1
meas tran loe min vd from=$&t0 to=$&t1
meas tran chi max v(ctl) from=$&t1 to=$&tend
meas tran clo min v(ctl) from=$&t1 to=$&tend
meas tran ido avg i(vddo) from=$&t1 to=$&tend
if (hi > 0) & (lo < 0) & (hie > 0) & (loe < 0) & (chi > 0) & (clo < 0)
  let amp_v = (hi - lo)/2
  let amp_early_v = (hie - loe)/2
  let ctl_amp_v = (chi - clo)/2
  let dco_i_ma = -ido*1e3
  echo "amp_v = $&amp_v"
  echo "amp_early_v = $&amp_early_v"
  echo "ctl_amp_v = $&ctl_amp_v"
  echo "dco_i_ma = $&dco_i_ma"
else
  echo "Error: dco_amp: no oscillation read (or the control failed)"
end
.endc
.end
