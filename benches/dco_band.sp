* dco_band: the two ends of one coarse band of the LC DCO (spice/dco.sp) by transient: the
* check bands that correct the small-signal band table (benches/dco_bands_ac.sp) for the
* large-signal shift in the blocks bench (design review R17).  band is a .param (-p band=N).
* ONE transient at a fixed maximum step tmax (the bench passes T/100 of the band's expected
* f(I min) less 1%, and takes trap's slowing, pi^2/(3 N^2) at N steps a cycle, ~310 ppm here,
* out of both ends: design review R7; default 1.38 ps = T/200 at 3.62 GHz) with two states of
* the integral bank, P at plo (68, early = 0):
*   S1 I min (all 69 I lines at 0) from the start;
*   S2 I max (all I lines at 1) from tsw,
* each read as three consecutive windows of ncy cycles of v(outp)-v(outn) (rising zero
* crossings, interpolated), S1 from tstart, S2 from tsw + tset.  The amplitude, and with it
* f, still settles then (tau ~4.5 ns at tt: the kick's amplitude overshoot decays through the
* tail mirror's gate node), so each state's f is Aitken's extrapolation of its three windows,
* f3 - (f3 - f2)^2 / ((f3 - f2) - (f2 - f1)), done by the bench (dunestrobe.dco.band_ends)
* from the waveform the deck writes (dco_band_wave.txt: vd, vc), which rejects a window ratio
* (f3 - f2)/(f2 - f1) outside 0 .. 0.85 (no clean exponential).
* Checked on a 40 ns run at tt band 27, I min held (by hand, 2026-12-22): 6-cycle windows from
* 8 ns extrapolate to +19 ppm of the level at 36 ns, where the last window alone reads -345 ppm;
* and I max here agrees within 1 ppm with the earlier 39 ns form of this deck (I max held 15 ns).
* The blocks bench at tt (bands 17, 26, 36): window ratios 0.62 to 0.69 (I min), 0.38 to 0.52
* (I max); control tone 3.2 GHz within 0.3 ppm.
* Control with a known answer: a bench sine (behavioural, not connected to the DCO) whose
* frequency settles as 3.2 GHz - 5 MHz exp(-t/4.5 ns), read and extrapolated by the same
* windows from tstart: must give 3.2 GHz (its last window alone reads ~265 ppm low).
* Prints t_start_ns, t_sw_ns, t_set_ns, ncy, tmax_ps (for the bench) and, for a reader, each state's
* mean f over its windows by meas (deck_f_imin_ghz, deck_f_imax_ghz; not extrapolated).
* Drives: the tail from spice/bias.sp; the band and P lines (static) from kit tie cells
* (sky130_fd_sc_hd__conb_1, one a line); the I lines from one kit buf_16 fed by a source with
* 50 ps edges through 100 ohm (they switch together here), early from a tie cell (0).
* Loads: as benches/dco_tune.sp: div2_cml (outputs on 15 fF a side, cml2cmos #div's input,
* estimate) and cml2cmos #out (20 fF, the TX clock input, estimate).
* Start: a 0.5 mA, 200 ps current kick into outp.
* CPU (user+sys, schematic, 2026-12-22, one thread; ~21 to 23 ns simulated): at T/200, 52 to 68 s
* a band (blocks bench, tt and ss); at T/100, 26 to 30 s (ss bands 7, 14, 23, by hand).  The
* same ss bands at T/100 and at T/200, each with trap's term taken out, agree within 92 ppm
* (I min, 0.3 MHz) and 71 ppm (I max); at T/200 the term is 76 to 79 ppm.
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

.param band=27 plo=68
.param tstart=8n tset=1.5n tr=50p tmax=1.38p ncy=6 fest=3.2
* S2 starts when S1's three windows are surely done (f at least 0.95 fest; at tt band 3 f(I min)
* read 0.993 fest), and the run ends
* when S2's are (f(I max) at least 0.92 fest)
.param tsw={tstart + (3*ncy + 1)/(0.95*fest*1e9) + 0.1n}
.param tend={tsw + tset + (3*ncy + 1)/(0.92*fest*1e9) + 0.1n}

vddo vddo 0 {vdd}
vdd vdd 0 {vdd}
xbias vdd 0 ibdco ibdiv bias

* timing for the control section (read only)
vtstart vtstart 0 {tstart*1e9}
rtstart vtstart 0 1g
vtsw vtsw 0 {tsw*1e9}
rtsw vtsw 0 1g
vncy vncy 0 {ncy}
rncy vncy 0 1g
vtmax vtmax 0 {tmax*1e12}
rtmax vtmax 0 1g
* control: a bench sine (behavioural, not part of the DCO) whose frequency settles as
* 3.2 GHz - 5 MHz exp(-t/4.5 ns), like the tank's, read and extrapolated by the same windows
bctl vctl 0 v=0.5*sin(2*pi*(3.2e9*time - 5e6*4.5e-9*(1 - exp(-time/4.5e-9))))
rctl vctl 0 1g
vtset vtset 0 {tset*1e9}
rtset vtset 0 1g

* I lines: 0 (I min) until tsw, then 1 (I max), one kit buf_16 for all 69
vimax simax 0 pwl(0 0 {tsw} 0 {tsw+tr} {vdd})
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
.save v(outp) v(outn) v(vtstart) v(vtsw) v(vtset) v(vncy) v(vctl) v(vtmax)

.control
run
let t_start_ns = v(vtstart)[0]
let t_sw_ns = v(vtsw)[0]
let t_set_ns = v(vtset)[0]
let ncy = v(vncy)[0]
let tmax_ps = v(vtmax)[0]
let vd = v(outp) - v(outn)
let vc = v(vctl)
* the waveform for the bench's windows and extrapolation (dunestrobe.dco.band_ends)
set wr_singlescale
set wr_vecnames
wrdata dco_band_wave.txt vd vc
print t_start_ns t_sw_ns t_set_ns ncy tmax_ps
* a reader's rough figures (meas keeps 7 digits): each state's mean f over its 3*ncy cycles,
* not extrapolated
let nb = 1 + 3*ncy
let ts0 = t_start_ns*1e-9
let ts1 = (t_sw_ns + t_set_ns)*1e-9
meas tran ta0 when vd=0 rise=1 td=$&ts0
meas tran tb0 when vd=0 rise=$&nb td=$&ts0
meas tran ta1 when vd=0 rise=1 td=$&ts1
meas tran tb1 when vd=0 rise=$&nb td=$&ts1
let deck_f_imin_ghz = 3*ncy/(tb0 - ta0)/1e9
let deck_f_imax_ghz = 3*ncy/(tb1 - ta1)/1e9
print deck_f_imin_ghz deck_f_imax_ghz
.endc
.end
