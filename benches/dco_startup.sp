* dco_startup: small-signal start-up loop gain of the LC DCO (spice/dco.sp) in one band.
* Copy A: the whole DCO (coil, core, coarse, I and P banks) with its loads (div2_cml and
* cml2cmos #out, as in benches/dco_tune.sp), bank lines static (band = .param band, I code
* 0 or 4095 by .param imax, P lines at plo = 66 with early = 0), lines from DC sources
* through 100 ohm.  Copy C: dco_core alone, its outp/outn held by AC sources at the DC
* common mode of copy A (set from copy A's .op).  One AC sweep 2.3 to 4.1 GHz:
*   Ytot  = differential admittance of copy A (1 A AC differential current injected),
*   Ycore = differential admittance of the core (copy C), Ytank = Ytot - Ycore,
*   loop gain = -Re(Ycore)/Re(Ytank) = gm_neg * Rp, at f0 where Im(Ytot) = 0.
* Prints f0_ghz, rp_ohm (1/Re(Ytank)), gm_neg_ms (-Re(Ycore)), loop_gain, vcm_v, and from
* copy A's .op: tail_ma (the tail mirror's current), vtail_v (its drain), vtg_v (its gate).
* Copy S (power-up settling of the tail's gate filter, spice/dco_core.sp): a third bias block
* and a dco_core on their own supply vdds, which ramps 0 to vdd in 10 ns at t = 0; the core's
* outp and outn tied together (no oscillation: the core biases itself like a pair of diodes),
* the tail current read in the core's supply (vms).  A transient of 3 ms (copy A's supply
* altered to 0 V so it stays off) gives tail_50_us (the tail current reaches 50% of its
* value at 3 ms) and tail_settle_us (its last time outside +-1% of that value), and
* vtc_settle_us: the temperature compensation's well bias (spice/dco_core.sp, vtc) last outside
* +-2 mV of its value at 3 ms (~0.7 MHz of the DCO, a tenth of a band-search count at M = 512),
* and vtc_off_settle_mv: its distance from that value at 15 us, when the sequencer's SETTLE
* ends and the band search starts.
* Copy S runs only with powerup = 1 (the default); the blocks bench reads the loop gain at
* three bands a corner with powerup = 0 (no transient).
* Control with a known answer: a bench RC (1 Mohm, 100 pF) on the same ramp, read the same
* way: ctrl_settle_us = tau ln(100) = 460.5 us (+ the 10 ns ramp).
* Runs (schematic, 2026-12-22, by hand, after the tail gate filter of spice/dco_core.sp):
*   tt band 27: loop gain 2.81, tail 4.36 mA, 50% 294 us, 1% 835 us; ss band 13: 2.38 / band
*   63: 1.62, tail 4.52 mA, 337 / 1011 us; ff band 43: 3.37, 4.36 mA, 250 / 690 us; control
*   459.4 / 458.8 / 460.0 us (want 460.5, the 2 us step).  CPU (user+sys, one thread) 36 s
*   at tt, 33 s at ss, 31 s at ff.
* Doesn't run: large signal (benches/dco_tune.sp), mismatch, noise.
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

.param band=63 imax=0 plo=66 powerup=1
.csparam powerup={powerup}
vdd vdd 0 {vdd}
xbias vdd 0 ibdco ibdiv bias
xbias2 vdd 0 ibdco2 ibdiv2 bias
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
* copy A
xdco outp outn b0 b1 b2 b3 b4 b5 ilines ilines ilines ilines ilines ilines ilines ilines ilines
+ ilines ilines ilines ilines ilines ilines ilines ilines ilines ilines ilines ilines ilines
+ ilines ilines ilines ilines ilines ilines ilines ilines ilines ilines ilines ilines ilines
+ ilines ilines ilines ilines ilines ilines ilines ilines ilines ilines ilines ilines ilines
+ ilines ilines ilines ilines ilines ilines ilines ilines ilines ilines ilines ilines ilines
+ ilines ilines ilines ilines ilines ilines ilines ilines plo0 plo1 plo2 plo3 plo4 plo5 plo6
+ plo0 plo1 plo2 plo3 plo4 plo5 plo6 early vdd 0 ibdco dco
xdiv outp outn dvp dvn vdd 0 ibdiv div2_cml
Cw_dvp dvp 0 15f
Cw_dvn dvn 0 15f
xbuf outp outn clkout vdd 0 cml2cmos
Cw_clkout clkout 0 20f
* AC differential test current: 1 A into outp and 1 A out of outn (bench source, 1 Gohm)
iacp 0 outp dc 0 ac 1
iacn 0 outn dc 0 ac 1 180
racp outp 0 1g
racn outn 0 1g
* copy C: the core alone, outp/outn held at the DC common mode (set below) with 0.5 V AC a side
vcp cp 0 dc 0.9 ac 0.5
vcn cn 0 dc 0.9 ac 0.5 180
xcore cp cn vdd 0 ibdco2 dco_core
* copy S: power-up settling (own supply, ramp at t = 0)
vdds vdds 0 pwl(0 0 10n {vdd})
xbias3 vdds 0 ibdco3 ibdiv3 bias
vms vdds vdds_c 0
xcores cs cs vdds_c 0 ibdco3 dco_core
* the control RC (bench elements)
rctl vdds rcx 1meg
cctl rcx 0 100p
.control
op
let vcm_v = (v(outp) + v(outn))/2
let tail_ma = @m.xdco.xcore.xmtail.msky130_fd_pr__nfet_01v8[id]*1e3
let vtail_v = v(xdco.xcore.tail)
let vtg_v = v(xdco.xcore.tg)
echo "tail_ma = $&tail_ma"
echo "vtail_v = $&vtail_v"
echo "vtg_v = $&vtg_v"
alter vcp dc = vcm_v
alter vcn dc = vcm_v
ac lin 361 2.3e9 4.1e9
let ytot = 1/(v(outp) - v(outn))
let ycore = -i(vcp)/(v(cp) - v(cn))
let ytank = ytot - ycore
let yti = imag(ytot)
let lg = -real(ycore)/real(ytank)
let rpv = 1/real(ytank)
let gmv = -real(ycore)*1e3
let f0 = -1
meas ac f0 when yti=0
if f0 > 0
  meas ac loop_gain find lg at=$&f0
  meas ac rp_ohm find rpv at=$&f0
  meas ac gm_neg_ms find gmv at=$&f0
  let f0_ghz = f0/1e9
  echo "f0_ghz = $&f0_ghz"
  echo "rp_ohm = $&rp_ohm"
  echo "gm_neg_ms = $&gm_neg_ms"
  echo "loop_gain = $&loop_gain"
  let vcm_v = op1.vcm_v
  echo "vcm_v = $&vcm_v"
else
  echo "Error: dco_startup: no resonance (Im(Ytot) = 0) in 2.3 to 4.1 GHz"
end
* copy S: power-up settling, copy A off
if powerup > 0.5
alter vdd dc = 0
tran 2u 3m 0 2u
let it = i(vms)
let ifin = it[length(it)-1]
let ic = v(rcx)
let icf = ic[length(ic)-1]
let th = 0.5*ifin
let t50 = -1
meas tran t50 when it=$&th rise=1
* last time outside +-1% (elementwise: the time of every sample outside, its maximum)
let outs = abs(it - ifin) gt 0.01*ifin
let tset = vecmax(time*outs)
let outc = abs(ic - icf) gt 0.01*icf
let tc = vecmax(time*outc)
let vt = v(xcores.vtc)
let vtf = vt[length(vt)-1]
let outv = abs(vt - vtf) gt 2e-3
let tv = vecmax(time*outv)
meas tran vt15 find v(xcores.vtc) at=15u
if (ifin > 1e-3) & (t50 > 0) & (tc > 0)
  let tail_final_ma = ifin*1e3
  let tail_50_us = t50*1e6
  let tail_settle_us = tset*1e6
  let ctrl_settle_us = tc*1e6
  echo "tail_final_ma = $&tail_final_ma"
  echo "tail_50_us = $&tail_50_us"
  echo "tail_settle_us = $&tail_settle_us"
  echo "ctrl_settle_us = $&ctrl_settle_us"
  let vtc_final_v = vtf
  let vtc_settle_us = tv*1e6
  echo "vtc_final_v = $&vtc_final_v"
  echo "vtc_settle_us = $&vtc_settle_us"
  let vtc_off_settle_mv = (vt15 - vtf)*1e3
  echo "vtc_off_settle_mv = $&vtc_off_settle_mv"
else
  echo "Error: dco_startup: power-up settling not read"
end
end
.endc
.end
