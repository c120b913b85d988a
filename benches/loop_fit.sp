* loop_fit: the DCO's tuning in the loop's band, as the loop bench needs it (settling run's
* behavioural DCO; the transistor run's band, k and first integral code).  The whole DCO
* (spice/dco.sp with bias, coarse bank, I and P banks) with its loads, in ONE transient at the
* transistor run's own fixed step tmax (the loop bench passes it; trap's offset at that step is
* corrected in the bench, design review R7), in a band set by .param band:
*   start: a 0.5 mA, 200 ps kick, then I = ia, P = plo (early = 0) to tp0 = 16 ns, the tail
*     gate held at its settled voltage until 12 ns (benches/dco_settled.inc).  (Before that
*     element: with tp0 = 12 ns the plo windows W0, W2, W4 read +0.67 then +0.13 MHz apart, tt
*     band 27, the bias and amplitude still creeping; at 20 ns W0 still read 0.29 MHz under W2
*     and W4; tp0 was 24 ns.)
*   five P windows of tpw each with I held (R13: the P step read with the DCO settled and the
*     P states alternated): W0 plo, W1 phi, W2 plo, W3 phi, W4 plo;
*   W5: I = ib (the lines that differ switch together through one kit buffer), P = plo.
* Each window's frequency: ncy cycles of v(outp)-v(outn) from tset after the window starts.
* Prints f_w0_ghz .. f_w5_ghz, and p_step_khz = (f0 + 2 f2 + f4)/4 - (f1 + f3)/2 (the ph - pl
* unit step at I = ia; a linear drift cancels), p_zero_khz = (f0 + f4)/2 - f2 (the same state
* read twice: the control, must read near 0), i_step_khz = f4 - f5 (ib - ia LSB at plo).
* Drives: static lines (band, phi, plo, and I lines equal in both states) from kit tie cells
* (sky130_fd_sc_hd__conb_1: one for the I lines, one for the others) through 1 ohm, the other
* way through 1 Gohm (a line is tied by the value of its resistors, set from the codes); the
* I lines that change from one kit buf_2 each direction (i_up: 0 -> 1, i_dn: 1 -> 0) fed by
* sources with 50 ps edges through 100 ohm; early from a kit buf_2 fed the same way.
* Loads: as benches/dco_band.sp: div2_cml (outputs on 15 fF a side, cml2cmos #div's input,
* estimate) and cml2cmos #out (20 fF, the TX clock input, estimate).
* Doesn't run: the divider past div2_cml, the detector, the logic, mismatch, noise.
* Run time: 134 s of CPU at tmax = 6.25 ps, tt band 26 (6927 steps to 42 ns; a shared machine);
* ~40 s wall with 5 ns windows (to 55 ns), ff band 43, an idle machine; 37 s of CPU from
* tp0 = 16 ns (to 47 ns), tt band 26, loop bench of 2026-12-22 (its control +32.7 kHz, 1.4%
* of the step; ff band 42: -23.5 kHz).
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

* band, the two integral codes, the P codes (phi picked at early = 1, plo at early = 0): the
* loop bench gives the wide gear's own codes (108 / 28 at k = 5), so the P unit it takes is the
* wide step / 80 (a 40-unit step of B +- 20 stood in for it before; the transistor run of
* 2026-12-22 06:06 UTC, tt, held those codes on its bank while the logic and model ran B +- 40)
.param band=27 ia=2048 ib=2560 ph=108 pl=28
* timing: settle, P window, delay into each window, cycles measured; tmax: the loop's step
* Windows of 5 ns, 11 cycles read from 0.8 ns after each change: with 3 ns windows of 6 cycles
* from 0.5 ns the control (plo read twice) read +60 / -127 / -367 kHz at tt b26 / ss b12 / ff
* b43 (ff: 16% of the 2.33 MHz step, the bench's 10% failed it; the windows wander +-0.2 MHz),
* and with these -32 / -5 / -75 kHz (2026-12-22, one run each).
.param tp0=16n tpw=5n tset=0.8n ncy=11 tmax=6.25p
.param tsw={tp0 + 5*tpw}
.param tend={tsw + tpw + 1n}
.csparam tp0c={tp0} tpwc={tpw} tsetc={tset} ncyc={ncy} tendc={tend}

vddo vddo 0 {vdd}
vdd vdd 0 {vdd}
xbias vdd 0 ibdco ibdiv bias

* ---- static lines: kit tie cells ----
xt_i 0 0 vdd vdd i_hi i_lo sky130_fd_sc_hd__conb_1
xt_p 0 0 vdd vdd p_hi p_lo sky130_fd_sc_hd__conb_1
* ---- the I lines that change at tsw: one kit buf_2 a direction ----
vup sup 0 pwl(0 0 {tsw} 0 {tsw+50p} {vdd})
rup sup up_in 100
xbup up_in 0 0 vdd vdd i_up sky130_fd_sc_hd__buf_2
vdn sdn 0 pwl(0 {vdd} {tsw} {vdd} {tsw+50p} 0)
rdn sdn dn_in 100
xbdn dn_in 0 0 vdd vdd i_dn sky130_fd_sc_hd__buf_2
* ---- early: plo, phi, plo, phi, plo, then plo ----
ve se 0 pwl(0 0 {tp0+tpw} 0 {tp0+tpw+50p} {vdd} {tp0+2*tpw} {vdd} {tp0+2*tpw+50p} 0
+ {tp0+3*tpw} 0 {tp0+3*tpw+50p} {vdd} {tp0+4*tpw} {vdd} {tp0+4*tpw+50p} 0)
re se e_in 100
xbe e_in 0 0 vdd vdd early sky130_fd_sc_hd__buf_2
* ---- line selection (1 ohm picks the source, 1 Gohm the others) ----
rh_b0 p_hi b0 {1/(1e-9 + (floor(band/1)-2*floor(band/2)))}
rl_b0 p_lo b0 {1/(1e-9 + 1 - (floor(band/1)-2*floor(band/2)))}
rh_b1 p_hi b1 {1/(1e-9 + (floor(band/2)-2*floor(band/4)))}
rl_b1 p_lo b1 {1/(1e-9 + 1 - (floor(band/2)-2*floor(band/4)))}
rh_b2 p_hi b2 {1/(1e-9 + (floor(band/4)-2*floor(band/8)))}
rl_b2 p_lo b2 {1/(1e-9 + 1 - (floor(band/4)-2*floor(band/8)))}
rh_b3 p_hi b3 {1/(1e-9 + (floor(band/8)-2*floor(band/16)))}
rl_b3 p_lo b3 {1/(1e-9 + 1 - (floor(band/8)-2*floor(band/16)))}
rh_b4 p_hi b4 {1/(1e-9 + (floor(band/16)-2*floor(band/32)))}
rl_b4 p_lo b4 {1/(1e-9 + 1 - (floor(band/16)-2*floor(band/32)))}
rh_b5 p_hi b5 {1/(1e-9 + (floor(band/32)-2*floor(band/64)))}
rl_b5 p_lo b5 {1/(1e-9 + 1 - (floor(band/32)-2*floor(band/64)))}
rh_phi0 p_hi phi0 {1/(1e-9 + (floor(ph/1)-2*floor(ph/2)))}
rl_phi0 p_lo phi0 {1/(1e-9 + 1 - (floor(ph/1)-2*floor(ph/2)))}
rh_plo0 p_hi plo0 {1/(1e-9 + (floor(pl/1)-2*floor(pl/2)))}
rl_plo0 p_lo plo0 {1/(1e-9 + 1 - (floor(pl/1)-2*floor(pl/2)))}
rh_phi1 p_hi phi1 {1/(1e-9 + (floor(ph/2)-2*floor(ph/4)))}
rl_phi1 p_lo phi1 {1/(1e-9 + 1 - (floor(ph/2)-2*floor(ph/4)))}
rh_plo1 p_hi plo1 {1/(1e-9 + (floor(pl/2)-2*floor(pl/4)))}
rl_plo1 p_lo plo1 {1/(1e-9 + 1 - (floor(pl/2)-2*floor(pl/4)))}
rh_phi2 p_hi phi2 {1/(1e-9 + (floor(ph/4)-2*floor(ph/8)))}
rl_phi2 p_lo phi2 {1/(1e-9 + 1 - (floor(ph/4)-2*floor(ph/8)))}
rh_plo2 p_hi plo2 {1/(1e-9 + (floor(pl/4)-2*floor(pl/8)))}
rl_plo2 p_lo plo2 {1/(1e-9 + 1 - (floor(pl/4)-2*floor(pl/8)))}
rh_phi3 p_hi phi3 {1/(1e-9 + (floor(ph/8)-2*floor(ph/16)))}
rl_phi3 p_lo phi3 {1/(1e-9 + 1 - (floor(ph/8)-2*floor(ph/16)))}
rh_plo3 p_hi plo3 {1/(1e-9 + (floor(pl/8)-2*floor(pl/16)))}
rl_plo3 p_lo plo3 {1/(1e-9 + 1 - (floor(pl/8)-2*floor(pl/16)))}
rh_phi4 p_hi phi4 {1/(1e-9 + (floor(ph/16)-2*floor(ph/32)))}
rl_phi4 p_lo phi4 {1/(1e-9 + 1 - (floor(ph/16)-2*floor(ph/32)))}
rh_plo4 p_hi plo4 {1/(1e-9 + (floor(pl/16)-2*floor(pl/32)))}
rl_plo4 p_lo plo4 {1/(1e-9 + 1 - (floor(pl/16)-2*floor(pl/32)))}
rh_phi5 p_hi phi5 {1/(1e-9 + (floor(ph/32)-2*floor(ph/64)))}
rl_phi5 p_lo phi5 {1/(1e-9 + 1 - (floor(ph/32)-2*floor(ph/64)))}
rh_plo5 p_hi plo5 {1/(1e-9 + (floor(pl/32)-2*floor(pl/64)))}
rl_plo5 p_lo plo5 {1/(1e-9 + 1 - (floor(pl/32)-2*floor(pl/64)))}
rh_phi6 p_hi phi6 {1/(1e-9 + (floor(ph/64)-2*floor(ph/128)))}
rl_phi6 p_lo phi6 {1/(1e-9 + 1 - (floor(ph/64)-2*floor(ph/128)))}
rh_plo6 p_hi plo6 {1/(1e-9 + (floor(pl/64)-2*floor(pl/128)))}
rl_plo6 p_lo plo6 {1/(1e-9 + 1 - (floor(pl/64)-2*floor(pl/128)))}
rh_t0 i_hi t0 {1/(1e-9 + min(1,max(0,floor(ia/64)-0))*min(1,max(0,floor(ib/64)-0)))}
rl_t0 i_lo t0 {1/(1e-9 + (1-min(1,max(0,floor(ia/64)-0)))*(1-min(1,max(0,floor(ib/64)-0))))}
ru_t0 i_up t0 {1/(1e-9 + (1-min(1,max(0,floor(ia/64)-0)))*min(1,max(0,floor(ib/64)-0)))}
rd_t0 i_dn t0 {1/(1e-9 + min(1,max(0,floor(ia/64)-0))*(1-min(1,max(0,floor(ib/64)-0))))}
rh_t1 i_hi t1 {1/(1e-9 + min(1,max(0,floor(ia/64)-1))*min(1,max(0,floor(ib/64)-1)))}
rl_t1 i_lo t1 {1/(1e-9 + (1-min(1,max(0,floor(ia/64)-1)))*(1-min(1,max(0,floor(ib/64)-1))))}
ru_t1 i_up t1 {1/(1e-9 + (1-min(1,max(0,floor(ia/64)-1)))*min(1,max(0,floor(ib/64)-1)))}
rd_t1 i_dn t1 {1/(1e-9 + min(1,max(0,floor(ia/64)-1))*(1-min(1,max(0,floor(ib/64)-1))))}
rh_t2 i_hi t2 {1/(1e-9 + min(1,max(0,floor(ia/64)-2))*min(1,max(0,floor(ib/64)-2)))}
rl_t2 i_lo t2 {1/(1e-9 + (1-min(1,max(0,floor(ia/64)-2)))*(1-min(1,max(0,floor(ib/64)-2))))}
ru_t2 i_up t2 {1/(1e-9 + (1-min(1,max(0,floor(ia/64)-2)))*min(1,max(0,floor(ib/64)-2)))}
rd_t2 i_dn t2 {1/(1e-9 + min(1,max(0,floor(ia/64)-2))*(1-min(1,max(0,floor(ib/64)-2))))}
rh_t3 i_hi t3 {1/(1e-9 + min(1,max(0,floor(ia/64)-3))*min(1,max(0,floor(ib/64)-3)))}
rl_t3 i_lo t3 {1/(1e-9 + (1-min(1,max(0,floor(ia/64)-3)))*(1-min(1,max(0,floor(ib/64)-3))))}
ru_t3 i_up t3 {1/(1e-9 + (1-min(1,max(0,floor(ia/64)-3)))*min(1,max(0,floor(ib/64)-3)))}
rd_t3 i_dn t3 {1/(1e-9 + min(1,max(0,floor(ia/64)-3))*(1-min(1,max(0,floor(ib/64)-3))))}
rh_t4 i_hi t4 {1/(1e-9 + min(1,max(0,floor(ia/64)-4))*min(1,max(0,floor(ib/64)-4)))}
rl_t4 i_lo t4 {1/(1e-9 + (1-min(1,max(0,floor(ia/64)-4)))*(1-min(1,max(0,floor(ib/64)-4))))}
ru_t4 i_up t4 {1/(1e-9 + (1-min(1,max(0,floor(ia/64)-4)))*min(1,max(0,floor(ib/64)-4)))}
rd_t4 i_dn t4 {1/(1e-9 + min(1,max(0,floor(ia/64)-4))*(1-min(1,max(0,floor(ib/64)-4))))}
rh_t5 i_hi t5 {1/(1e-9 + min(1,max(0,floor(ia/64)-5))*min(1,max(0,floor(ib/64)-5)))}
rl_t5 i_lo t5 {1/(1e-9 + (1-min(1,max(0,floor(ia/64)-5)))*(1-min(1,max(0,floor(ib/64)-5))))}
ru_t5 i_up t5 {1/(1e-9 + (1-min(1,max(0,floor(ia/64)-5)))*min(1,max(0,floor(ib/64)-5)))}
rd_t5 i_dn t5 {1/(1e-9 + min(1,max(0,floor(ia/64)-5))*(1-min(1,max(0,floor(ib/64)-5))))}
rh_t6 i_hi t6 {1/(1e-9 + min(1,max(0,floor(ia/64)-6))*min(1,max(0,floor(ib/64)-6)))}
rl_t6 i_lo t6 {1/(1e-9 + (1-min(1,max(0,floor(ia/64)-6)))*(1-min(1,max(0,floor(ib/64)-6))))}
ru_t6 i_up t6 {1/(1e-9 + (1-min(1,max(0,floor(ia/64)-6)))*min(1,max(0,floor(ib/64)-6)))}
rd_t6 i_dn t6 {1/(1e-9 + min(1,max(0,floor(ia/64)-6))*(1-min(1,max(0,floor(ib/64)-6))))}
rh_t7 i_hi t7 {1/(1e-9 + min(1,max(0,floor(ia/64)-7))*min(1,max(0,floor(ib/64)-7)))}
rl_t7 i_lo t7 {1/(1e-9 + (1-min(1,max(0,floor(ia/64)-7)))*(1-min(1,max(0,floor(ib/64)-7))))}
ru_t7 i_up t7 {1/(1e-9 + (1-min(1,max(0,floor(ia/64)-7)))*min(1,max(0,floor(ib/64)-7)))}
rd_t7 i_dn t7 {1/(1e-9 + min(1,max(0,floor(ia/64)-7))*(1-min(1,max(0,floor(ib/64)-7))))}
rh_t8 i_hi t8 {1/(1e-9 + min(1,max(0,floor(ia/64)-8))*min(1,max(0,floor(ib/64)-8)))}
rl_t8 i_lo t8 {1/(1e-9 + (1-min(1,max(0,floor(ia/64)-8)))*(1-min(1,max(0,floor(ib/64)-8))))}
ru_t8 i_up t8 {1/(1e-9 + (1-min(1,max(0,floor(ia/64)-8)))*min(1,max(0,floor(ib/64)-8)))}
rd_t8 i_dn t8 {1/(1e-9 + min(1,max(0,floor(ia/64)-8))*(1-min(1,max(0,floor(ib/64)-8))))}
rh_t9 i_hi t9 {1/(1e-9 + min(1,max(0,floor(ia/64)-9))*min(1,max(0,floor(ib/64)-9)))}
rl_t9 i_lo t9 {1/(1e-9 + (1-min(1,max(0,floor(ia/64)-9)))*(1-min(1,max(0,floor(ib/64)-9))))}
ru_t9 i_up t9 {1/(1e-9 + (1-min(1,max(0,floor(ia/64)-9)))*min(1,max(0,floor(ib/64)-9)))}
rd_t9 i_dn t9 {1/(1e-9 + min(1,max(0,floor(ia/64)-9))*(1-min(1,max(0,floor(ib/64)-9))))}
rh_t10 i_hi t10 {1/(1e-9 + min(1,max(0,floor(ia/64)-10))*min(1,max(0,floor(ib/64)-10)))}
rl_t10 i_lo t10 {1/(1e-9 + (1-min(1,max(0,floor(ia/64)-10)))*(1-min(1,max(0,floor(ib/64)-10))))}
ru_t10 i_up t10 {1/(1e-9 + (1-min(1,max(0,floor(ia/64)-10)))*min(1,max(0,floor(ib/64)-10)))}
rd_t10 i_dn t10 {1/(1e-9 + min(1,max(0,floor(ia/64)-10))*(1-min(1,max(0,floor(ib/64)-10))))}
rh_t11 i_hi t11 {1/(1e-9 + min(1,max(0,floor(ia/64)-11))*min(1,max(0,floor(ib/64)-11)))}
rl_t11 i_lo t11 {1/(1e-9 + (1-min(1,max(0,floor(ia/64)-11)))*(1-min(1,max(0,floor(ib/64)-11))))}
ru_t11 i_up t11 {1/(1e-9 + (1-min(1,max(0,floor(ia/64)-11)))*min(1,max(0,floor(ib/64)-11)))}
rd_t11 i_dn t11 {1/(1e-9 + min(1,max(0,floor(ia/64)-11))*(1-min(1,max(0,floor(ib/64)-11))))}
rh_t12 i_hi t12 {1/(1e-9 + min(1,max(0,floor(ia/64)-12))*min(1,max(0,floor(ib/64)-12)))}
rl_t12 i_lo t12 {1/(1e-9 + (1-min(1,max(0,floor(ia/64)-12)))*(1-min(1,max(0,floor(ib/64)-12))))}
ru_t12 i_up t12 {1/(1e-9 + (1-min(1,max(0,floor(ia/64)-12)))*min(1,max(0,floor(ib/64)-12)))}
rd_t12 i_dn t12 {1/(1e-9 + min(1,max(0,floor(ia/64)-12))*(1-min(1,max(0,floor(ib/64)-12))))}
rh_t13 i_hi t13 {1/(1e-9 + min(1,max(0,floor(ia/64)-13))*min(1,max(0,floor(ib/64)-13)))}
rl_t13 i_lo t13 {1/(1e-9 + (1-min(1,max(0,floor(ia/64)-13)))*(1-min(1,max(0,floor(ib/64)-13))))}
ru_t13 i_up t13 {1/(1e-9 + (1-min(1,max(0,floor(ia/64)-13)))*min(1,max(0,floor(ib/64)-13)))}
rd_t13 i_dn t13 {1/(1e-9 + min(1,max(0,floor(ia/64)-13))*(1-min(1,max(0,floor(ib/64)-13))))}
rh_t14 i_hi t14 {1/(1e-9 + min(1,max(0,floor(ia/64)-14))*min(1,max(0,floor(ib/64)-14)))}
rl_t14 i_lo t14 {1/(1e-9 + (1-min(1,max(0,floor(ia/64)-14)))*(1-min(1,max(0,floor(ib/64)-14))))}
ru_t14 i_up t14 {1/(1e-9 + (1-min(1,max(0,floor(ia/64)-14)))*min(1,max(0,floor(ib/64)-14)))}
rd_t14 i_dn t14 {1/(1e-9 + min(1,max(0,floor(ia/64)-14))*(1-min(1,max(0,floor(ib/64)-14))))}
rh_t15 i_hi t15 {1/(1e-9 + min(1,max(0,floor(ia/64)-15))*min(1,max(0,floor(ib/64)-15)))}
rl_t15 i_lo t15 {1/(1e-9 + (1-min(1,max(0,floor(ia/64)-15)))*(1-min(1,max(0,floor(ib/64)-15))))}
ru_t15 i_up t15 {1/(1e-9 + (1-min(1,max(0,floor(ia/64)-15)))*min(1,max(0,floor(ib/64)-15)))}
rd_t15 i_dn t15 {1/(1e-9 + min(1,max(0,floor(ia/64)-15))*(1-min(1,max(0,floor(ib/64)-15))))}
rh_t16 i_hi t16 {1/(1e-9 + min(1,max(0,floor(ia/64)-16))*min(1,max(0,floor(ib/64)-16)))}
rl_t16 i_lo t16 {1/(1e-9 + (1-min(1,max(0,floor(ia/64)-16)))*(1-min(1,max(0,floor(ib/64)-16))))}
ru_t16 i_up t16 {1/(1e-9 + (1-min(1,max(0,floor(ia/64)-16)))*min(1,max(0,floor(ib/64)-16)))}
rd_t16 i_dn t16 {1/(1e-9 + min(1,max(0,floor(ia/64)-16))*(1-min(1,max(0,floor(ib/64)-16))))}
rh_t17 i_hi t17 {1/(1e-9 + min(1,max(0,floor(ia/64)-17))*min(1,max(0,floor(ib/64)-17)))}
rl_t17 i_lo t17 {1/(1e-9 + (1-min(1,max(0,floor(ia/64)-17)))*(1-min(1,max(0,floor(ib/64)-17))))}
ru_t17 i_up t17 {1/(1e-9 + (1-min(1,max(0,floor(ia/64)-17)))*min(1,max(0,floor(ib/64)-17)))}
rd_t17 i_dn t17 {1/(1e-9 + min(1,max(0,floor(ia/64)-17))*(1-min(1,max(0,floor(ib/64)-17))))}
rh_t18 i_hi t18 {1/(1e-9 + min(1,max(0,floor(ia/64)-18))*min(1,max(0,floor(ib/64)-18)))}
rl_t18 i_lo t18 {1/(1e-9 + (1-min(1,max(0,floor(ia/64)-18)))*(1-min(1,max(0,floor(ib/64)-18))))}
ru_t18 i_up t18 {1/(1e-9 + (1-min(1,max(0,floor(ia/64)-18)))*min(1,max(0,floor(ib/64)-18)))}
rd_t18 i_dn t18 {1/(1e-9 + min(1,max(0,floor(ia/64)-18))*(1-min(1,max(0,floor(ib/64)-18))))}
rh_t19 i_hi t19 {1/(1e-9 + min(1,max(0,floor(ia/64)-19))*min(1,max(0,floor(ib/64)-19)))}
rl_t19 i_lo t19 {1/(1e-9 + (1-min(1,max(0,floor(ia/64)-19)))*(1-min(1,max(0,floor(ib/64)-19))))}
ru_t19 i_up t19 {1/(1e-9 + (1-min(1,max(0,floor(ia/64)-19)))*min(1,max(0,floor(ib/64)-19)))}
rd_t19 i_dn t19 {1/(1e-9 + min(1,max(0,floor(ia/64)-19))*(1-min(1,max(0,floor(ib/64)-19))))}
rh_t20 i_hi t20 {1/(1e-9 + min(1,max(0,floor(ia/64)-20))*min(1,max(0,floor(ib/64)-20)))}
rl_t20 i_lo t20 {1/(1e-9 + (1-min(1,max(0,floor(ia/64)-20)))*(1-min(1,max(0,floor(ib/64)-20))))}
ru_t20 i_up t20 {1/(1e-9 + (1-min(1,max(0,floor(ia/64)-20)))*min(1,max(0,floor(ib/64)-20)))}
rd_t20 i_dn t20 {1/(1e-9 + min(1,max(0,floor(ia/64)-20))*(1-min(1,max(0,floor(ib/64)-20))))}
rh_t21 i_hi t21 {1/(1e-9 + min(1,max(0,floor(ia/64)-21))*min(1,max(0,floor(ib/64)-21)))}
rl_t21 i_lo t21 {1/(1e-9 + (1-min(1,max(0,floor(ia/64)-21)))*(1-min(1,max(0,floor(ib/64)-21))))}
ru_t21 i_up t21 {1/(1e-9 + (1-min(1,max(0,floor(ia/64)-21)))*min(1,max(0,floor(ib/64)-21)))}
rd_t21 i_dn t21 {1/(1e-9 + min(1,max(0,floor(ia/64)-21))*(1-min(1,max(0,floor(ib/64)-21))))}
rh_t22 i_hi t22 {1/(1e-9 + min(1,max(0,floor(ia/64)-22))*min(1,max(0,floor(ib/64)-22)))}
rl_t22 i_lo t22 {1/(1e-9 + (1-min(1,max(0,floor(ia/64)-22)))*(1-min(1,max(0,floor(ib/64)-22))))}
ru_t22 i_up t22 {1/(1e-9 + (1-min(1,max(0,floor(ia/64)-22)))*min(1,max(0,floor(ib/64)-22)))}
rd_t22 i_dn t22 {1/(1e-9 + min(1,max(0,floor(ia/64)-22))*(1-min(1,max(0,floor(ib/64)-22))))}
rh_t23 i_hi t23 {1/(1e-9 + min(1,max(0,floor(ia/64)-23))*min(1,max(0,floor(ib/64)-23)))}
rl_t23 i_lo t23 {1/(1e-9 + (1-min(1,max(0,floor(ia/64)-23)))*(1-min(1,max(0,floor(ib/64)-23))))}
ru_t23 i_up t23 {1/(1e-9 + (1-min(1,max(0,floor(ia/64)-23)))*min(1,max(0,floor(ib/64)-23)))}
rd_t23 i_dn t23 {1/(1e-9 + min(1,max(0,floor(ia/64)-23))*(1-min(1,max(0,floor(ib/64)-23))))}
rh_t24 i_hi t24 {1/(1e-9 + min(1,max(0,floor(ia/64)-24))*min(1,max(0,floor(ib/64)-24)))}
rl_t24 i_lo t24 {1/(1e-9 + (1-min(1,max(0,floor(ia/64)-24)))*(1-min(1,max(0,floor(ib/64)-24))))}
ru_t24 i_up t24 {1/(1e-9 + (1-min(1,max(0,floor(ia/64)-24)))*min(1,max(0,floor(ib/64)-24)))}
rd_t24 i_dn t24 {1/(1e-9 + min(1,max(0,floor(ia/64)-24))*(1-min(1,max(0,floor(ib/64)-24))))}
rh_t25 i_hi t25 {1/(1e-9 + min(1,max(0,floor(ia/64)-25))*min(1,max(0,floor(ib/64)-25)))}
rl_t25 i_lo t25 {1/(1e-9 + (1-min(1,max(0,floor(ia/64)-25)))*(1-min(1,max(0,floor(ib/64)-25))))}
ru_t25 i_up t25 {1/(1e-9 + (1-min(1,max(0,floor(ia/64)-25)))*min(1,max(0,floor(ib/64)-25)))}
rd_t25 i_dn t25 {1/(1e-9 + min(1,max(0,floor(ia/64)-25))*(1-min(1,max(0,floor(ib/64)-25))))}
rh_t26 i_hi t26 {1/(1e-9 + min(1,max(0,floor(ia/64)-26))*min(1,max(0,floor(ib/64)-26)))}
rl_t26 i_lo t26 {1/(1e-9 + (1-min(1,max(0,floor(ia/64)-26)))*(1-min(1,max(0,floor(ib/64)-26))))}
ru_t26 i_up t26 {1/(1e-9 + (1-min(1,max(0,floor(ia/64)-26)))*min(1,max(0,floor(ib/64)-26)))}
rd_t26 i_dn t26 {1/(1e-9 + min(1,max(0,floor(ia/64)-26))*(1-min(1,max(0,floor(ib/64)-26))))}
rh_t27 i_hi t27 {1/(1e-9 + min(1,max(0,floor(ia/64)-27))*min(1,max(0,floor(ib/64)-27)))}
rl_t27 i_lo t27 {1/(1e-9 + (1-min(1,max(0,floor(ia/64)-27)))*(1-min(1,max(0,floor(ib/64)-27))))}
ru_t27 i_up t27 {1/(1e-9 + (1-min(1,max(0,floor(ia/64)-27)))*min(1,max(0,floor(ib/64)-27)))}
rd_t27 i_dn t27 {1/(1e-9 + min(1,max(0,floor(ia/64)-27))*(1-min(1,max(0,floor(ib/64)-27))))}
rh_t28 i_hi t28 {1/(1e-9 + min(1,max(0,floor(ia/64)-28))*min(1,max(0,floor(ib/64)-28)))}
rl_t28 i_lo t28 {1/(1e-9 + (1-min(1,max(0,floor(ia/64)-28)))*(1-min(1,max(0,floor(ib/64)-28))))}
ru_t28 i_up t28 {1/(1e-9 + (1-min(1,max(0,floor(ia/64)-28)))*min(1,max(0,floor(ib/64)-28)))}
rd_t28 i_dn t28 {1/(1e-9 + min(1,max(0,floor(ia/64)-28))*(1-min(1,max(0,floor(ib/64)-28))))}
rh_t29 i_hi t29 {1/(1e-9 + min(1,max(0,floor(ia/64)-29))*min(1,max(0,floor(ib/64)-29)))}
rl_t29 i_lo t29 {1/(1e-9 + (1-min(1,max(0,floor(ia/64)-29)))*(1-min(1,max(0,floor(ib/64)-29))))}
ru_t29 i_up t29 {1/(1e-9 + (1-min(1,max(0,floor(ia/64)-29)))*min(1,max(0,floor(ib/64)-29)))}
rd_t29 i_dn t29 {1/(1e-9 + min(1,max(0,floor(ia/64)-29))*(1-min(1,max(0,floor(ib/64)-29))))}
rh_t30 i_hi t30 {1/(1e-9 + min(1,max(0,floor(ia/64)-30))*min(1,max(0,floor(ib/64)-30)))}
rl_t30 i_lo t30 {1/(1e-9 + (1-min(1,max(0,floor(ia/64)-30)))*(1-min(1,max(0,floor(ib/64)-30))))}
ru_t30 i_up t30 {1/(1e-9 + (1-min(1,max(0,floor(ia/64)-30)))*min(1,max(0,floor(ib/64)-30)))}
rd_t30 i_dn t30 {1/(1e-9 + min(1,max(0,floor(ia/64)-30))*(1-min(1,max(0,floor(ib/64)-30))))}
rh_t31 i_hi t31 {1/(1e-9 + min(1,max(0,floor(ia/64)-31))*min(1,max(0,floor(ib/64)-31)))}
rl_t31 i_lo t31 {1/(1e-9 + (1-min(1,max(0,floor(ia/64)-31)))*(1-min(1,max(0,floor(ib/64)-31))))}
ru_t31 i_up t31 {1/(1e-9 + (1-min(1,max(0,floor(ia/64)-31)))*min(1,max(0,floor(ib/64)-31)))}
rd_t31 i_dn t31 {1/(1e-9 + min(1,max(0,floor(ia/64)-31))*(1-min(1,max(0,floor(ib/64)-31))))}
rh_t32 i_hi t32 {1/(1e-9 + min(1,max(0,floor(ia/64)-32))*min(1,max(0,floor(ib/64)-32)))}
rl_t32 i_lo t32 {1/(1e-9 + (1-min(1,max(0,floor(ia/64)-32)))*(1-min(1,max(0,floor(ib/64)-32))))}
ru_t32 i_up t32 {1/(1e-9 + (1-min(1,max(0,floor(ia/64)-32)))*min(1,max(0,floor(ib/64)-32)))}
rd_t32 i_dn t32 {1/(1e-9 + min(1,max(0,floor(ia/64)-32))*(1-min(1,max(0,floor(ib/64)-32))))}
rh_t33 i_hi t33 {1/(1e-9 + min(1,max(0,floor(ia/64)-33))*min(1,max(0,floor(ib/64)-33)))}
rl_t33 i_lo t33 {1/(1e-9 + (1-min(1,max(0,floor(ia/64)-33)))*(1-min(1,max(0,floor(ib/64)-33))))}
ru_t33 i_up t33 {1/(1e-9 + (1-min(1,max(0,floor(ia/64)-33)))*min(1,max(0,floor(ib/64)-33)))}
rd_t33 i_dn t33 {1/(1e-9 + min(1,max(0,floor(ia/64)-33))*(1-min(1,max(0,floor(ib/64)-33))))}
rh_t34 i_hi t34 {1/(1e-9 + min(1,max(0,floor(ia/64)-34))*min(1,max(0,floor(ib/64)-34)))}
rl_t34 i_lo t34 {1/(1e-9 + (1-min(1,max(0,floor(ia/64)-34)))*(1-min(1,max(0,floor(ib/64)-34))))}
ru_t34 i_up t34 {1/(1e-9 + (1-min(1,max(0,floor(ia/64)-34)))*min(1,max(0,floor(ib/64)-34)))}
rd_t34 i_dn t34 {1/(1e-9 + min(1,max(0,floor(ia/64)-34))*(1-min(1,max(0,floor(ib/64)-34))))}
rh_t35 i_hi t35 {1/(1e-9 + min(1,max(0,floor(ia/64)-35))*min(1,max(0,floor(ib/64)-35)))}
rl_t35 i_lo t35 {1/(1e-9 + (1-min(1,max(0,floor(ia/64)-35)))*(1-min(1,max(0,floor(ib/64)-35))))}
ru_t35 i_up t35 {1/(1e-9 + (1-min(1,max(0,floor(ia/64)-35)))*min(1,max(0,floor(ib/64)-35)))}
rd_t35 i_dn t35 {1/(1e-9 + min(1,max(0,floor(ia/64)-35))*(1-min(1,max(0,floor(ib/64)-35))))}
rh_t36 i_hi t36 {1/(1e-9 + min(1,max(0,floor(ia/64)-36))*min(1,max(0,floor(ib/64)-36)))}
rl_t36 i_lo t36 {1/(1e-9 + (1-min(1,max(0,floor(ia/64)-36)))*(1-min(1,max(0,floor(ib/64)-36))))}
ru_t36 i_up t36 {1/(1e-9 + (1-min(1,max(0,floor(ia/64)-36)))*min(1,max(0,floor(ib/64)-36)))}
rd_t36 i_dn t36 {1/(1e-9 + min(1,max(0,floor(ia/64)-36))*(1-min(1,max(0,floor(ib/64)-36))))}
rh_t37 i_hi t37 {1/(1e-9 + min(1,max(0,floor(ia/64)-37))*min(1,max(0,floor(ib/64)-37)))}
rl_t37 i_lo t37 {1/(1e-9 + (1-min(1,max(0,floor(ia/64)-37)))*(1-min(1,max(0,floor(ib/64)-37))))}
ru_t37 i_up t37 {1/(1e-9 + (1-min(1,max(0,floor(ia/64)-37)))*min(1,max(0,floor(ib/64)-37)))}
rd_t37 i_dn t37 {1/(1e-9 + min(1,max(0,floor(ia/64)-37))*(1-min(1,max(0,floor(ib/64)-37))))}
rh_t38 i_hi t38 {1/(1e-9 + min(1,max(0,floor(ia/64)-38))*min(1,max(0,floor(ib/64)-38)))}
rl_t38 i_lo t38 {1/(1e-9 + (1-min(1,max(0,floor(ia/64)-38)))*(1-min(1,max(0,floor(ib/64)-38))))}
ru_t38 i_up t38 {1/(1e-9 + (1-min(1,max(0,floor(ia/64)-38)))*min(1,max(0,floor(ib/64)-38)))}
rd_t38 i_dn t38 {1/(1e-9 + min(1,max(0,floor(ia/64)-38))*(1-min(1,max(0,floor(ib/64)-38))))}
rh_t39 i_hi t39 {1/(1e-9 + min(1,max(0,floor(ia/64)-39))*min(1,max(0,floor(ib/64)-39)))}
rl_t39 i_lo t39 {1/(1e-9 + (1-min(1,max(0,floor(ia/64)-39)))*(1-min(1,max(0,floor(ib/64)-39))))}
ru_t39 i_up t39 {1/(1e-9 + (1-min(1,max(0,floor(ia/64)-39)))*min(1,max(0,floor(ib/64)-39)))}
rd_t39 i_dn t39 {1/(1e-9 + min(1,max(0,floor(ia/64)-39))*(1-min(1,max(0,floor(ib/64)-39))))}
rh_t40 i_hi t40 {1/(1e-9 + min(1,max(0,floor(ia/64)-40))*min(1,max(0,floor(ib/64)-40)))}
rl_t40 i_lo t40 {1/(1e-9 + (1-min(1,max(0,floor(ia/64)-40)))*(1-min(1,max(0,floor(ib/64)-40))))}
ru_t40 i_up t40 {1/(1e-9 + (1-min(1,max(0,floor(ia/64)-40)))*min(1,max(0,floor(ib/64)-40)))}
rd_t40 i_dn t40 {1/(1e-9 + min(1,max(0,floor(ia/64)-40))*(1-min(1,max(0,floor(ib/64)-40))))}
rh_t41 i_hi t41 {1/(1e-9 + min(1,max(0,floor(ia/64)-41))*min(1,max(0,floor(ib/64)-41)))}
rl_t41 i_lo t41 {1/(1e-9 + (1-min(1,max(0,floor(ia/64)-41)))*(1-min(1,max(0,floor(ib/64)-41))))}
ru_t41 i_up t41 {1/(1e-9 + (1-min(1,max(0,floor(ia/64)-41)))*min(1,max(0,floor(ib/64)-41)))}
rd_t41 i_dn t41 {1/(1e-9 + min(1,max(0,floor(ia/64)-41))*(1-min(1,max(0,floor(ib/64)-41))))}
rh_t42 i_hi t42 {1/(1e-9 + min(1,max(0,floor(ia/64)-42))*min(1,max(0,floor(ib/64)-42)))}
rl_t42 i_lo t42 {1/(1e-9 + (1-min(1,max(0,floor(ia/64)-42)))*(1-min(1,max(0,floor(ib/64)-42))))}
ru_t42 i_up t42 {1/(1e-9 + (1-min(1,max(0,floor(ia/64)-42)))*min(1,max(0,floor(ib/64)-42)))}
rd_t42 i_dn t42 {1/(1e-9 + min(1,max(0,floor(ia/64)-42))*(1-min(1,max(0,floor(ib/64)-42))))}
rh_t43 i_hi t43 {1/(1e-9 + min(1,max(0,floor(ia/64)-43))*min(1,max(0,floor(ib/64)-43)))}
rl_t43 i_lo t43 {1/(1e-9 + (1-min(1,max(0,floor(ia/64)-43)))*(1-min(1,max(0,floor(ib/64)-43))))}
ru_t43 i_up t43 {1/(1e-9 + (1-min(1,max(0,floor(ia/64)-43)))*min(1,max(0,floor(ib/64)-43)))}
rd_t43 i_dn t43 {1/(1e-9 + min(1,max(0,floor(ia/64)-43))*(1-min(1,max(0,floor(ib/64)-43))))}
rh_t44 i_hi t44 {1/(1e-9 + min(1,max(0,floor(ia/64)-44))*min(1,max(0,floor(ib/64)-44)))}
rl_t44 i_lo t44 {1/(1e-9 + (1-min(1,max(0,floor(ia/64)-44)))*(1-min(1,max(0,floor(ib/64)-44))))}
ru_t44 i_up t44 {1/(1e-9 + (1-min(1,max(0,floor(ia/64)-44)))*min(1,max(0,floor(ib/64)-44)))}
rd_t44 i_dn t44 {1/(1e-9 + min(1,max(0,floor(ia/64)-44))*(1-min(1,max(0,floor(ib/64)-44))))}
rh_t45 i_hi t45 {1/(1e-9 + min(1,max(0,floor(ia/64)-45))*min(1,max(0,floor(ib/64)-45)))}
rl_t45 i_lo t45 {1/(1e-9 + (1-min(1,max(0,floor(ia/64)-45)))*(1-min(1,max(0,floor(ib/64)-45))))}
ru_t45 i_up t45 {1/(1e-9 + (1-min(1,max(0,floor(ia/64)-45)))*min(1,max(0,floor(ib/64)-45)))}
rd_t45 i_dn t45 {1/(1e-9 + min(1,max(0,floor(ia/64)-45))*(1-min(1,max(0,floor(ib/64)-45))))}
rh_t46 i_hi t46 {1/(1e-9 + min(1,max(0,floor(ia/64)-46))*min(1,max(0,floor(ib/64)-46)))}
rl_t46 i_lo t46 {1/(1e-9 + (1-min(1,max(0,floor(ia/64)-46)))*(1-min(1,max(0,floor(ib/64)-46))))}
ru_t46 i_up t46 {1/(1e-9 + (1-min(1,max(0,floor(ia/64)-46)))*min(1,max(0,floor(ib/64)-46)))}
rd_t46 i_dn t46 {1/(1e-9 + min(1,max(0,floor(ia/64)-46))*(1-min(1,max(0,floor(ib/64)-46))))}
rh_t47 i_hi t47 {1/(1e-9 + min(1,max(0,floor(ia/64)-47))*min(1,max(0,floor(ib/64)-47)))}
rl_t47 i_lo t47 {1/(1e-9 + (1-min(1,max(0,floor(ia/64)-47)))*(1-min(1,max(0,floor(ib/64)-47))))}
ru_t47 i_up t47 {1/(1e-9 + (1-min(1,max(0,floor(ia/64)-47)))*min(1,max(0,floor(ib/64)-47)))}
rd_t47 i_dn t47 {1/(1e-9 + min(1,max(0,floor(ia/64)-47))*(1-min(1,max(0,floor(ib/64)-47))))}
rh_t48 i_hi t48 {1/(1e-9 + min(1,max(0,floor(ia/64)-48))*min(1,max(0,floor(ib/64)-48)))}
rl_t48 i_lo t48 {1/(1e-9 + (1-min(1,max(0,floor(ia/64)-48)))*(1-min(1,max(0,floor(ib/64)-48))))}
ru_t48 i_up t48 {1/(1e-9 + (1-min(1,max(0,floor(ia/64)-48)))*min(1,max(0,floor(ib/64)-48)))}
rd_t48 i_dn t48 {1/(1e-9 + min(1,max(0,floor(ia/64)-48))*(1-min(1,max(0,floor(ib/64)-48))))}
rh_t49 i_hi t49 {1/(1e-9 + min(1,max(0,floor(ia/64)-49))*min(1,max(0,floor(ib/64)-49)))}
rl_t49 i_lo t49 {1/(1e-9 + (1-min(1,max(0,floor(ia/64)-49)))*(1-min(1,max(0,floor(ib/64)-49))))}
ru_t49 i_up t49 {1/(1e-9 + (1-min(1,max(0,floor(ia/64)-49)))*min(1,max(0,floor(ib/64)-49)))}
rd_t49 i_dn t49 {1/(1e-9 + min(1,max(0,floor(ia/64)-49))*(1-min(1,max(0,floor(ib/64)-49))))}
rh_t50 i_hi t50 {1/(1e-9 + min(1,max(0,floor(ia/64)-50))*min(1,max(0,floor(ib/64)-50)))}
rl_t50 i_lo t50 {1/(1e-9 + (1-min(1,max(0,floor(ia/64)-50)))*(1-min(1,max(0,floor(ib/64)-50))))}
ru_t50 i_up t50 {1/(1e-9 + (1-min(1,max(0,floor(ia/64)-50)))*min(1,max(0,floor(ib/64)-50)))}
rd_t50 i_dn t50 {1/(1e-9 + min(1,max(0,floor(ia/64)-50))*(1-min(1,max(0,floor(ib/64)-50))))}
rh_t51 i_hi t51 {1/(1e-9 + min(1,max(0,floor(ia/64)-51))*min(1,max(0,floor(ib/64)-51)))}
rl_t51 i_lo t51 {1/(1e-9 + (1-min(1,max(0,floor(ia/64)-51)))*(1-min(1,max(0,floor(ib/64)-51))))}
ru_t51 i_up t51 {1/(1e-9 + (1-min(1,max(0,floor(ia/64)-51)))*min(1,max(0,floor(ib/64)-51)))}
rd_t51 i_dn t51 {1/(1e-9 + min(1,max(0,floor(ia/64)-51))*(1-min(1,max(0,floor(ib/64)-51))))}
rh_t52 i_hi t52 {1/(1e-9 + min(1,max(0,floor(ia/64)-52))*min(1,max(0,floor(ib/64)-52)))}
rl_t52 i_lo t52 {1/(1e-9 + (1-min(1,max(0,floor(ia/64)-52)))*(1-min(1,max(0,floor(ib/64)-52))))}
ru_t52 i_up t52 {1/(1e-9 + (1-min(1,max(0,floor(ia/64)-52)))*min(1,max(0,floor(ib/64)-52)))}
rd_t52 i_dn t52 {1/(1e-9 + min(1,max(0,floor(ia/64)-52))*(1-min(1,max(0,floor(ib/64)-52))))}
rh_t53 i_hi t53 {1/(1e-9 + min(1,max(0,floor(ia/64)-53))*min(1,max(0,floor(ib/64)-53)))}
rl_t53 i_lo t53 {1/(1e-9 + (1-min(1,max(0,floor(ia/64)-53)))*(1-min(1,max(0,floor(ib/64)-53))))}
ru_t53 i_up t53 {1/(1e-9 + (1-min(1,max(0,floor(ia/64)-53)))*min(1,max(0,floor(ib/64)-53)))}
rd_t53 i_dn t53 {1/(1e-9 + min(1,max(0,floor(ia/64)-53))*(1-min(1,max(0,floor(ib/64)-53))))}
rh_t54 i_hi t54 {1/(1e-9 + min(1,max(0,floor(ia/64)-54))*min(1,max(0,floor(ib/64)-54)))}
rl_t54 i_lo t54 {1/(1e-9 + (1-min(1,max(0,floor(ia/64)-54)))*(1-min(1,max(0,floor(ib/64)-54))))}
ru_t54 i_up t54 {1/(1e-9 + (1-min(1,max(0,floor(ia/64)-54)))*min(1,max(0,floor(ib/64)-54)))}
rd_t54 i_dn t54 {1/(1e-9 + min(1,max(0,floor(ia/64)-54))*(1-min(1,max(0,floor(ib/64)-54))))}
rh_t55 i_hi t55 {1/(1e-9 + min(1,max(0,floor(ia/64)-55))*min(1,max(0,floor(ib/64)-55)))}
rl_t55 i_lo t55 {1/(1e-9 + (1-min(1,max(0,floor(ia/64)-55)))*(1-min(1,max(0,floor(ib/64)-55))))}
ru_t55 i_up t55 {1/(1e-9 + (1-min(1,max(0,floor(ia/64)-55)))*min(1,max(0,floor(ib/64)-55)))}
rd_t55 i_dn t55 {1/(1e-9 + min(1,max(0,floor(ia/64)-55))*(1-min(1,max(0,floor(ib/64)-55))))}
rh_t56 i_hi t56 {1/(1e-9 + min(1,max(0,floor(ia/64)-56))*min(1,max(0,floor(ib/64)-56)))}
rl_t56 i_lo t56 {1/(1e-9 + (1-min(1,max(0,floor(ia/64)-56)))*(1-min(1,max(0,floor(ib/64)-56))))}
ru_t56 i_up t56 {1/(1e-9 + (1-min(1,max(0,floor(ia/64)-56)))*min(1,max(0,floor(ib/64)-56)))}
rd_t56 i_dn t56 {1/(1e-9 + min(1,max(0,floor(ia/64)-56))*(1-min(1,max(0,floor(ib/64)-56))))}
rh_t57 i_hi t57 {1/(1e-9 + min(1,max(0,floor(ia/64)-57))*min(1,max(0,floor(ib/64)-57)))}
rl_t57 i_lo t57 {1/(1e-9 + (1-min(1,max(0,floor(ia/64)-57)))*(1-min(1,max(0,floor(ib/64)-57))))}
ru_t57 i_up t57 {1/(1e-9 + (1-min(1,max(0,floor(ia/64)-57)))*min(1,max(0,floor(ib/64)-57)))}
rd_t57 i_dn t57 {1/(1e-9 + min(1,max(0,floor(ia/64)-57))*(1-min(1,max(0,floor(ib/64)-57))))}
rh_t58 i_hi t58 {1/(1e-9 + min(1,max(0,floor(ia/64)-58))*min(1,max(0,floor(ib/64)-58)))}
rl_t58 i_lo t58 {1/(1e-9 + (1-min(1,max(0,floor(ia/64)-58)))*(1-min(1,max(0,floor(ib/64)-58))))}
ru_t58 i_up t58 {1/(1e-9 + (1-min(1,max(0,floor(ia/64)-58)))*min(1,max(0,floor(ib/64)-58)))}
rd_t58 i_dn t58 {1/(1e-9 + min(1,max(0,floor(ia/64)-58))*(1-min(1,max(0,floor(ib/64)-58))))}
rh_t59 i_hi t59 {1/(1e-9 + min(1,max(0,floor(ia/64)-59))*min(1,max(0,floor(ib/64)-59)))}
rl_t59 i_lo t59 {1/(1e-9 + (1-min(1,max(0,floor(ia/64)-59)))*(1-min(1,max(0,floor(ib/64)-59))))}
ru_t59 i_up t59 {1/(1e-9 + (1-min(1,max(0,floor(ia/64)-59)))*min(1,max(0,floor(ib/64)-59)))}
rd_t59 i_dn t59 {1/(1e-9 + min(1,max(0,floor(ia/64)-59))*(1-min(1,max(0,floor(ib/64)-59))))}
rh_t60 i_hi t60 {1/(1e-9 + min(1,max(0,floor(ia/64)-60))*min(1,max(0,floor(ib/64)-60)))}
rl_t60 i_lo t60 {1/(1e-9 + (1-min(1,max(0,floor(ia/64)-60)))*(1-min(1,max(0,floor(ib/64)-60))))}
ru_t60 i_up t60 {1/(1e-9 + (1-min(1,max(0,floor(ia/64)-60)))*min(1,max(0,floor(ib/64)-60)))}
rd_t60 i_dn t60 {1/(1e-9 + min(1,max(0,floor(ia/64)-60))*(1-min(1,max(0,floor(ib/64)-60))))}
rh_t61 i_hi t61 {1/(1e-9 + min(1,max(0,floor(ia/64)-61))*min(1,max(0,floor(ib/64)-61)))}
rl_t61 i_lo t61 {1/(1e-9 + (1-min(1,max(0,floor(ia/64)-61)))*(1-min(1,max(0,floor(ib/64)-61))))}
ru_t61 i_up t61 {1/(1e-9 + (1-min(1,max(0,floor(ia/64)-61)))*min(1,max(0,floor(ib/64)-61)))}
rd_t61 i_dn t61 {1/(1e-9 + min(1,max(0,floor(ia/64)-61))*(1-min(1,max(0,floor(ib/64)-61))))}
rh_t62 i_hi t62 {1/(1e-9 + min(1,max(0,floor(ia/64)-62))*min(1,max(0,floor(ib/64)-62)))}
rl_t62 i_lo t62 {1/(1e-9 + (1-min(1,max(0,floor(ia/64)-62)))*(1-min(1,max(0,floor(ib/64)-62))))}
ru_t62 i_up t62 {1/(1e-9 + (1-min(1,max(0,floor(ia/64)-62)))*min(1,max(0,floor(ib/64)-62)))}
rd_t62 i_dn t62 {1/(1e-9 + min(1,max(0,floor(ia/64)-62))*(1-min(1,max(0,floor(ib/64)-62))))}
rh_ib0 i_hi ib0 {1/(1e-9 + (floor(ia/1)-2*floor(ia/2))*(floor(ib/1)-2*floor(ib/2)))}
rl_ib0 i_lo ib0 {1/(1e-9 + (1-(floor(ia/1)-2*floor(ia/2)))*(1-(floor(ib/1)-2*floor(ib/2))))}
ru_ib0 i_up ib0 {1/(1e-9 + (1-(floor(ia/1)-2*floor(ia/2)))*(floor(ib/1)-2*floor(ib/2)))}
rd_ib0 i_dn ib0 {1/(1e-9 + (floor(ia/1)-2*floor(ia/2))*(1-(floor(ib/1)-2*floor(ib/2))))}
rh_ib1 i_hi ib1 {1/(1e-9 + (floor(ia/2)-2*floor(ia/4))*(floor(ib/2)-2*floor(ib/4)))}
rl_ib1 i_lo ib1 {1/(1e-9 + (1-(floor(ia/2)-2*floor(ia/4)))*(1-(floor(ib/2)-2*floor(ib/4))))}
ru_ib1 i_up ib1 {1/(1e-9 + (1-(floor(ia/2)-2*floor(ia/4)))*(floor(ib/2)-2*floor(ib/4)))}
rd_ib1 i_dn ib1 {1/(1e-9 + (floor(ia/2)-2*floor(ia/4))*(1-(floor(ib/2)-2*floor(ib/4))))}
rh_ib2 i_hi ib2 {1/(1e-9 + (floor(ia/4)-2*floor(ia/8))*(floor(ib/4)-2*floor(ib/8)))}
rl_ib2 i_lo ib2 {1/(1e-9 + (1-(floor(ia/4)-2*floor(ia/8)))*(1-(floor(ib/4)-2*floor(ib/8))))}
ru_ib2 i_up ib2 {1/(1e-9 + (1-(floor(ia/4)-2*floor(ia/8)))*(floor(ib/4)-2*floor(ib/8)))}
rd_ib2 i_dn ib2 {1/(1e-9 + (floor(ia/4)-2*floor(ia/8))*(1-(floor(ib/4)-2*floor(ib/8))))}
rh_ib3 i_hi ib3 {1/(1e-9 + (floor(ia/8)-2*floor(ia/16))*(floor(ib/8)-2*floor(ib/16)))}
rl_ib3 i_lo ib3 {1/(1e-9 + (1-(floor(ia/8)-2*floor(ia/16)))*(1-(floor(ib/8)-2*floor(ib/16))))}
ru_ib3 i_up ib3 {1/(1e-9 + (1-(floor(ia/8)-2*floor(ia/16)))*(floor(ib/8)-2*floor(ib/16)))}
rd_ib3 i_dn ib3 {1/(1e-9 + (floor(ia/8)-2*floor(ia/16))*(1-(floor(ib/8)-2*floor(ib/16))))}
rh_ib4 i_hi ib4 {1/(1e-9 + (floor(ia/16)-2*floor(ia/32))*(floor(ib/16)-2*floor(ib/32)))}
rl_ib4 i_lo ib4 {1/(1e-9 + (1-(floor(ia/16)-2*floor(ia/32)))*(1-(floor(ib/16)-2*floor(ib/32))))}
ru_ib4 i_up ib4 {1/(1e-9 + (1-(floor(ia/16)-2*floor(ia/32)))*(floor(ib/16)-2*floor(ib/32)))}
rd_ib4 i_dn ib4 {1/(1e-9 + (floor(ia/16)-2*floor(ia/32))*(1-(floor(ib/16)-2*floor(ib/32))))}
rh_ib5 i_hi ib5 {1/(1e-9 + (floor(ia/32)-2*floor(ia/64))*(floor(ib/32)-2*floor(ib/64)))}
rl_ib5 i_lo ib5 {1/(1e-9 + (1-(floor(ia/32)-2*floor(ia/64)))*(1-(floor(ib/32)-2*floor(ib/64))))}
ru_ib5 i_up ib5 {1/(1e-9 + (1-(floor(ia/32)-2*floor(ia/64)))*(floor(ib/32)-2*floor(ib/64)))}
rd_ib5 i_dn ib5 {1/(1e-9 + (floor(ia/32)-2*floor(ia/64))*(1-(floor(ib/32)-2*floor(ib/64))))}

* the DCO
xdco outp outn b0 b1 b2 b3 b4 b5 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14
+ t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36
+ t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58
+ t59 t60 t61 t62 ib0 ib1 ib2 ib3 ib4 ib5 phi0 phi1 phi2 phi3 phi4 phi5 phi6 plo0 plo1
+ plo2 plo3 plo4 plo5 plo6 early vddo 0 ibdco dco

* its loads: div2_cml (the divider's first stage) and cml2cmos #out
xdiv outp outn dvp dvn vdd 0 ibdiv div2_cml
Cw_dvp dvp 0 15f
Cw_dvn dvn 0 15f
xbuf outp outn clkout vdd 0 cml2cmos
Cw_clkout clkout 0 20f

* start: a 0.5 mA, 200 ps current kick into outp (bench source, 1 Mohm)
ikick outp 0 pwl(0 0 20p 0.5m 220p 0.5m 240p 0)
rkick outp 0 1meg
* the tail gate at its settled voltage until 12 ns (bench element, benches/dco_settled.inc)
xset xdco.xcore.tg ibdco dco_settled tclamp=12n
.options method=trap bypass=1
.tran {tmax} {tend} 0 {tmax}
.save v(outp) v(outn) v(early) v(t0) v(ib0)

.control
run
let vd = v(outp) - v(outn)
let fs = vector(6)
let k = 0
while k lt 6
  let t0 = tp0c + k*tpwc + tsetc
  let t1 = tp0c + (k+1)*tpwc
  if k eq 5
    let t1 = tendc
  end
  let nb = ncyc + 1
  let ta = -1
  let tb = -1
  meas tran ta when vd=0 rise=1 td=$&t0
  meas tran tb when vd=0 rise=$&nb td=$&t0
  if (ta gt 0) and (tb gt ta) and (tb lt t1)
    let fs[k] = ncyc/(tb - ta)
  else
    echo "Error: loop_fit: frequency measure of window $&k failed"
  end
  let k = k + 1
end
let f_w0_ghz = fs[0]/1e9
let f_w1_ghz = fs[1]/1e9
let f_w2_ghz = fs[2]/1e9
let f_w3_ghz = fs[3]/1e9
let f_w4_ghz = fs[4]/1e9
let f_w5_ghz = fs[5]/1e9
let p_step_khz = ((fs[0] + 2*fs[2] + fs[4])/4 - (fs[1] + fs[3])/2)/1e3
let p_zero_khz = ((fs[0] + fs[4])/2 - fs[2])/1e3
let i_step_khz = (fs[4] - fs[5])/1e3
print f_w0_ghz f_w1_ghz f_w2_ghz f_w3_ghz f_w4_ghz f_w5_ghz p_step_khz p_zero_khz i_step_khz
rusage all
.endc
.end
