* loop_tran: the transistor run of the loop bench: every analog block on transistors (bias,
* DCO with the coarse bank of improved switched-tuning units, I and P banks, divider, output
* buffer, detector), the logic (rtl/, build/rtl/cosim_top.so) in d_cosim.
*
* What it runs: ONE transient that starts the loop in lock (design review R14, R17).  The loop
* is held in wide gear (hold_wide = 1) at the corner's band and P trim code k (the loop bench
* fits them, benches/loop_fit.sp, at this run's step).  The logic stays in reset (its outputs
* show the presets) while the run, stopping itself (ngspice stop / alter / resume):
*  - reads, from one probe reference edge at 3 ns, the delay d_in from the source to the
*    detector's ref pin;
*  - at tpre (the DCO's tail gate is held settled until 12 ns, benches/dco_settled.inc, so the
*    DCO runs at its steady frequency from ~15 ns) takes the start's threshold: xth0, the
*    detector bench's threshold at the pins (the loop bench passes it, nth = 0), or, with
*    nth > 0, a search in the IP by bisection on nth single probe edges, each put x before a
*    divided edge predicted from the last one and the DCO's frequency over the last tfw,
*    reading early_raw 5.5 ns later (range +-64 ps; 6 halvings leave a 2 ps bracket, the start
*    is its middle).  Each probe is high 5 ns, as the reference, so that it falls with the
*    divided clock and the next probe, one divided period on, finds the detector as the
*    running reference leaves it (the latch's threshold depends on what its inputs did while
*    the reference was low);
*  - reads the DCO's frequency over the last tfw and the P state the logic's reset (or the last
*    probe) left (B +- hw, the tied wide codes: the bench passes hw), and sets (alter) the
*    integral preset that the transistor DCO needs for 3.2 GHz at the base code (with the
*    fit's I LSB and P unit: ilsb, punit);
*  - starts the reference so that its first edge reaches the ref pin the threshold before a
*    divided edge, and releases reset 2 ns before it: the loop starts at its threshold.
* After nstep reference cycles the reference steps late by tstep (20 ps); the run stops itself
* after ncyc reference edges in all (R8: at least 25 cycles).
* Bank lines come from the logic through kit buffers where they may move in the run, and from
* kit tie cells where they may not (tran_lines.inc, written by the loop bench for the preset;
* the bench checks the logic's outputs against the ties).  The IP has its own supply (vdd_ip)
* for its power; the line drivers and the load on clk_out have theirs.
* What it doesn't run: narrow gear, noise, the band search and trim.
* Prints the threshold probes (nth > 0), tran_start_* (the start's readings and settings, and
* the tail gate's offset from the diode, the control of its settled start), tran_end_tg_off_mv
* and tran_done;
* writes tran_fast.txt
* (time, ref and div32 at the detector, the DCO's differential output, the IP's supply
* current) and tran_slow.txt (the logic's gear, icode, band, phi and plo bits, 0.5 ns grid).
* Run time: in the README's table of CPU a corner.
* Step: trap at a fixed maximum step tmax (see the loop bench's notes for the step and the
* run at half of it); the integral preset is read at the same step in the same run, so trap's
* frequency offset at that step is inside it.  Solver KLU, and trtol kept at ngspice's 7 (set
* xtrtol = 7: ngspice lowers it to 1 for a circuit with XSPICE devices; the detector bench,
* benches/bbpd.sp, which has none, runs at 7 too).
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/bias.sp
.include ../spice/dco_core.sp
.include ../spice/coarse_bank.sp
.include ../spice/ibank.sp
.include ../spice/pbank.sp
.include ../spice/div2_cml.sp
.include ../spice/cml2cmos.sp
.include ../spice/tspc_div2.sp
.include ../spice/bbpd.sp
.include ../spice/coil.sp
.include ../spice/dco.sp
.include ../spice/divider.sp
.include ../spice/dunestrobe.sp
.include dco_settled.inc
.include tran_lines.inc

* Presets (the loop bench sets them for the corner): band, first integral code, P trim code.
.param bandpre=32 ipre=2048 kpre=5
* The run: reference edges before the step, edges in all, the step, the fixed maximum step.
.param nstep=11 ncyc=26 tstep=20p tmax=3.1p
* The start: the first stop, the frequency window, the threshold search's halvings; the DCO's
* I LSB and P unit (Hz, from the loop bench's fit).
.param tpre=16n tfw=3n nth=6 ilsb=14.4k punit=30k
* the start's threshold (s, div - ref at the pins) when nth = 0
.param xth0=0
* the wide gear's half-step h (P units): the tied wide codes are 68 + h and 68 - h; the loop
* bench passes it from dunestrobe.dco.wide_codes, the one place the rule is written (40 is
* that rule's h at k = 5, for a run by hand)
.param hw=40
.param tlimit={tpre + (nth + 1.5)*10n + 5n + ncyc*10n}
.csparam c_tpre={tpre} c_tfw={tfw} c_nth={nth} c_ilsb={ilsb} c_punit={punit} c_hw={hw}
.csparam c_xth0={xth0}
.csparam c_ipre={ipre} c_kpre={kpre} c_nstep={nstep} c_ncyc={ncyc} c_tstep={tstep} c_vdd={vdd}

vdd_ip vdd_ip 0 {vdd}
vdd_drv vdd 0 {vdd}

* Reference: 100 MHz, 40 ps edges, 50 ohm into ref_clk.  ra (on time) and rb (tstep late) start
* when the stop sets their delay; the switch-over to rb at v(tsw) seconds, in a low half after
* cycle nstep (set at the stop); rp: the probe edge at 3 ns, during reset.
vra ra 0 pulse(0 {vdd} 1 40p 40p {5n-40p} 10n)
vrb rb 0 pulse(0 {vdd} 1 40p 40p {5n-40p} 10n)
vrp rp 0 pulse(0 {vdd} 3n 40p 40p 3n 1)
vtsw tsw 0 1
rtsw tsw 0 1g
bref refs 0 V = time < v(tsw) ? v(ra) + v(rp) : v(rb)
rref refs ref_clk 50

* the IP
x1 ref_clk clk_out div32 div32_lg early_raw early b0_l b1_l b2_l b3_l b4_l b5_l t0_l t1_l t2_l t3_l t4_l
+ t5_l t6_l t7_l t8_l t9_l t10_l t11_l t12_l t13_l t14_l t15_l t16_l t17_l t18_l t19_l t20_l
+ t21_l t22_l t23_l t24_l t25_l t26_l t27_l t28_l t29_l t30_l t31_l t32_l t33_l t34_l t35_l
+ t36_l t37_l t38_l t39_l t40_l t41_l t42_l t43_l t44_l t45_l t46_l t47_l t48_l t49_l t50_l
+ t51_l t52_l t53_l t54_l t55_l t56_l t57_l t58_l t59_l t60_l t61_l t62_l ib0_l ib1_l ib2_l
+ ib3_l ib4_l ib5_l phi0_l phi1_l phi2_l phi3_l phi4_l phi5_l phi6_l plo0_l plo1_l plo2_l
+ plo3_l plo4_l plo5_l plo6_l vdd_ip 0 dunestrobe
* clk_out drives the TX clock tree: one kit clkbuf_8 input and ~20 fF of wire (estimate)
xclkload clk_out 0 0 vdd vdd clk_tx sky130_fd_sc_hd__clkbuf_8
Cw_clk_out clk_out 0 20f

* Logic: reset released 2 ns before the first reference edge (set at the stop); hold_wide = 1.
vrst rst_a 0 pulse(0 {vdd} 1 100p 100p 1 2)
vhold hold_a 0 {vdd}
* the logic's div32: the divider's logic branch (div32_lg, its route in spice/divider.sp) into
* the band search's counter and the watchdog, whose 37 flops' CLK pins load it (rtl/band_search.sv
* bin_q and gray_q: 26; rtl/ref_watchdog.sv: 11; dfrtp_1, 1.788 fF each in the kit's Liberty
* sky130_fd_sc_hd__tt_025C_1v80.lib)
Cpin_div32_lg div32_lg 0 66.2f
vk0 k0_a 0 {vdd*(floor(kpre/1)-2*floor(kpre/2))}
vk1 k1_a 0 {vdd*(floor(kpre/2)-2*floor(kpre/4))}
vk2 k2_a 0 {vdd*(floor(kpre/4)-2*floor(kpre/8))}
vk3 k3_a 0 {vdd*(floor(kpre/8)-2*floor(kpre/16))}
vk4 k4_a 0 {vdd*(floor(kpre/16)-2*floor(kpre/32))}
vb0 bp0_a 0 {vdd*(floor(bandpre/1)-2*floor(bandpre/2))}
vb1 bp1_a 0 {vdd*(floor(bandpre/2)-2*floor(bandpre/4))}
vb2 bp2_a 0 {vdd*(floor(bandpre/4)-2*floor(bandpre/8))}
vb3 bp3_a 0 {vdd*(floor(bandpre/8)-2*floor(bandpre/16))}
vb4 bp4_a 0 {vdd*(floor(bandpre/16)-2*floor(bandpre/32))}
vb5 bp5_a 0 {vdd*(floor(bandpre/32)-2*floor(bandpre/64))}
vi0 ip0_a 0 {vdd*(floor(ipre/1)-2*floor(ipre/2))}
vi1 ip1_a 0 {vdd*(floor(ipre/2)-2*floor(ipre/4))}
vi2 ip2_a 0 {vdd*(floor(ipre/4)-2*floor(ipre/8))}
vi3 ip3_a 0 {vdd*(floor(ipre/8)-2*floor(ipre/16))}
vi4 ip4_a 0 {vdd*(floor(ipre/16)-2*floor(ipre/32))}
vi5 ip5_a 0 {vdd*(floor(ipre/32)-2*floor(ipre/64))}
vi6 ip6_a 0 {vdd*(floor(ipre/64)-2*floor(ipre/128))}
vi7 ip7_a 0 {vdd*(floor(ipre/128)-2*floor(ipre/256))}
vi8 ip8_a 0 {vdd*(floor(ipre/256)-2*floor(ipre/512))}
vi9 ip9_a 0 {vdd*(floor(ipre/512)-2*floor(ipre/1024))}
vi10 ip10_a 0 {vdd*(floor(ipre/1024)-2*floor(ipre/2048))}
vi11 ip11_a 0 {vdd*(floor(ipre/2048)-2*floor(ipre/4096))}
* the reference as the logic sees it: the IP's input buffer output
.model adc_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model dac_logic dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise=20p t_fall=20p)
.model logic d_cosim simulation="$ROOT/build/rtl/cosim_top.so" delay=200p

aadc [ x1.ref rst_a early div32_lg hold_a k0_a k1_a k2_a k3_a k4_a
+ bp0_a bp1_a bp2_a bp3_a bp4_a bp5_a ip0_a ip1_a ip2_a ip3_a
+ ip4_a ip5_a ip6_a ip7_a ip8_a ip9_a ip10_a ip11_a ]
+ [ 
+ ref_d rst_d early_d div_d hold_d k0_d k1_d k2_d k3_d k4_d
+ bp0_d bp1_d bp2_d bp3_d bp4_d bp5_d ip0_d ip1_d ip2_d ip3_d
+ ip4_d ip5_d ip6_d ip7_d ip8_d ip9_d ip10_d ip11_d ] adc_logic
acosim [ ref_d rst_d early_d div_d hold_d k0_d k1_d k2_d k3_d k4_d
+ bp0_d bp1_d bp2_d bp3_d bp4_d bp5_d ip0_d ip1_d ip2_d ip3_d
+ ip4_d ip5_d ip6_d ip7_d ip8_d ip9_d ip10_d ip11_d ]
+ [
+ band0_d band1_d band2_d band3_d band4_d band5_d t0_d t1_d t2_d t3_d
+ t4_d t5_d t6_d t7_d t8_d t9_d t10_d t11_d t12_d t13_d
+ t14_d t15_d t16_d t17_d t18_d t19_d t20_d t21_d t22_d t23_d
+ t24_d t25_d t26_d t27_d t28_d t29_d t30_d t31_d t32_d t33_d
+ t34_d t35_d t36_d t37_d t38_d t39_d t40_d t41_d t42_d t43_d
+ t44_d t45_d t46_d t47_d t48_d t49_d t50_d t51_d t52_d t53_d
+ t54_d t55_d t56_d t57_d t58_d t59_d t60_d t61_d t62_d ib0_d
+ ib1_d ib2_d ib3_d ib4_d ib5_d phi0_d phi1_d phi2_d phi3_d phi4_d
+ phi5_d phi6_d plo0_d plo1_d plo2_d plo3_d plo4_d plo5_d plo6_d lock_d
+ gear_d at_low_d at_high_d ld_locked_d ic0_d ic1_d ic2_d ic3_d ic4_d ic5_d
+ ic6_d ic7_d ic8_d ic9_d ic10_d ic11_d ] logic
adac [
+ band0_d band1_d band2_d band3_d band4_d band5_d t0_d t1_d t2_d t3_d
+ t4_d t5_d t6_d t7_d t8_d t9_d t10_d t11_d t12_d t13_d
+ t14_d t15_d t16_d t17_d t18_d t19_d t20_d t21_d t22_d t23_d
+ t24_d t25_d t26_d t27_d t28_d t29_d t30_d t31_d t32_d t33_d
+ t34_d t35_d t36_d t37_d t38_d t39_d t40_d t41_d t42_d t43_d
+ t44_d t45_d t46_d t47_d t48_d t49_d t50_d t51_d t52_d t53_d
+ t54_d t55_d t56_d t57_d t58_d t59_d t60_d t61_d t62_d ib0_d
+ ib1_d ib2_d ib3_d ib4_d ib5_d phi0_d phi1_d phi2_d phi3_d phi4_d
+ phi5_d phi6_d plo0_d plo1_d plo2_d plo3_d plo4_d plo5_d plo6_d lock_d
+ gear_d at_low_d at_high_d ld_locked_d ic0_d ic1_d ic2_d ic3_d ic4_d ic5_d
+ ic6_d ic7_d ic8_d ic9_d ic10_d ic11_d ]
+ [
+ band0 band1 band2 band3 band4 band5 t0 t1 t2 t3
+ t4 t5 t6 t7 t8 t9 t10 t11 t12 t13
+ t14 t15 t16 t17 t18 t19 t20 t21 t22 t23
+ t24 t25 t26 t27 t28 t29 t30 t31 t32 t33
+ t34 t35 t36 t37 t38 t39 t40 t41 t42 t43
+ t44 t45 t46 t47 t48 t49 t50 t51 t52 t53
+ t54 t55 t56 t57 t58 t59 t60 t61 t62 ib0
+ ib1 ib2 ib3 ib4 ib5 phi0 phi1 phi2 phi3 phi4
+ phi5 phi6 plo0 plo1 plo2 plo3 plo4 plo5 plo6 lock
+ gear at_low at_high ld_locked ic0 ic1 ic2 ic3 ic4 ic5
+ ic6 ic7 ic8 ic9 ic10 ic11 ] dac_logic

* DCO start-up: a 2 mA, 60 ps differential kick into the tank at 20 ps, a bench stimulus that
* stands in for the noise that starts it in silicon (a symmetric netlist never starts; an .ic
* of the tank's nodes collapsed the first time step)
ikick x1.outn x1.outp pulse(0 2m 20p 20p 20p 60p 1)
* The DCO's tail gate held at its settled voltage until 12 ns, before the first stop (bench
* element, benches/dco_settled.inc): without it the run's DCO crept +18 / -3 / +38 kHz a
* reference cycle at tt / ss / ff (CI-4), its tail gate relaxing from the step that the
* oscillation's start put on it, where the chip's DCO has run for the logic's SETTLE.
xset x1.xdco.xcore.tg x1.ib_dco dco_settled tclamp=12n

* No device bypass: with bypass=1 this top level ran its DCO's tail gate (the RC-filtered node
* tg of spice/dco_core.sp) at 0.887 V, not 0.779, so the tail drew ~4 mA more, the tank swung
* 1.56 V peak, not 1.07, and band 26 at code 1617 read 3.116 GHz, not 3.2045 (a 40 ns scratch
* run of the same top level with every line tied, tt, 2026-12-22); bypass saved only ~9% of CPU.
* The DCO-only decks keep it: in the blocks bench at tt band 26, dco_band (bypass) and dco_tune
* (none) put 3.2 GHz within ~1 MHz of the same code.
.options method=trap klu bypass=0
.tran 0.5n {tlimit} 0 {tmax}
.save v(x1.ref) v(div32) v(x1.outp) v(x1.outn) i(vdd_ip) v(early_raw) v(gear) v(ic0) v(ic1)
+ v(ic2) v(ic3) v(ic4) v(ic5) v(ic6) v(ic7) v(ic8) v(ic9) v(ic10) v(ic11) v(band0) v(band1)
+ v(band2) v(band3) v(band4) v(band5) v(phi0) v(phi1) v(phi2) v(phi3) v(phi4) v(phi5) v(phi6)
+ v(plo0) v(plo1) v(plo2) v(plo3) v(plo4) v(plo5) v(plo6) v(x1.xdco.xcore.tg) v(x1.ib_dco)
.control
set xtrtol=7
set wr_singlescale
set wr_vecnames
option numdgt=12
let tpre = c_tpre
stop when time > $&tpre
run
let vh = c_vdd/2
let vd = v(x1.outp) - v(x1.outn)
* ---- the probe's delay from the source (delay 3 ns) to the detector's ref pin ----
let tpr = -1
meas tran tpr when v(x1.ref)=$&vh rise=1
let din = tpr - 3n
if (tpr le 3n) or (din gt 1n)
  echo "Error: loop_tran: the probe edge did not reach the detector"
end
* ---- the detector's threshold in the IP, by bisection on probe edges (reset held) ----
* Each probe puts one reference edge x before a divided edge (x: the divided clock's lateness at
* the pins, as the run's phase error reads it), predicted from the last divided edge and the
* DCO's frequency over the last tfw; the probe is high 5 ns, as the reference (it falls with the
* divided clock); the run stops 5.5 ns after the divided edge, both low, and reads early_raw
* (held by the SR latch; 1: the divided clock was early, so the threshold lies above x).
* Range +-64 ps, nth halvings.
set lo = -64e-12
set hi = 64e-12
* nth = 0: no search; the start takes xth0, the threshold that the detector's own bench read
let xth0 = c_xth0
if c_nth eq 0
  set lo = "$&xth0"
  set hi = "$&xth0"
end
let nf = floor(c_tfw*2.9e9) - 1
let nf1 = nf + 1
let kth = 0
while kth lt c_nth
  let vd = v(x1.outp) - v(x1.outn)
  let ne = length(time) - 1
  let ts = time[ne]
  let ta = ts - c_tfw
  let tfa = -1
  let tfb = -1
  meas tran tfa when vd=0 rise=1 td=$&ta
  meas tran tfb when vd=0 rise=$&nf1 td=$&ta
  let tdl = -1
  meas tran tdl when v(div32)=$&vh rise=LAST
  if (tfa le 0) or (tfb le tfa) or (tfb gt ts) or (tdl le 0)
    echo "Error: loop_tran: the DCO or the divided clock was not read before a probe"
  end
  let tdv = 32*(tfb - tfa)/nf
  let tn = tdl + tdv*ceil((ts + 2.5n - tdl)/tdv)
  let x = ($lo + $hi)/2
  let tp = tn - x - din
  let pw = 5n - 40p
  alter @vrp[pulse] = [ 0 $&c_vdd $&tp 40p 40p $&pw 1 ]
  let tq = tn + 5.5n
  delete all
  stop when time > $&tq
  resume
  let ne = length(time) - 1
  let ex = v(early_raw)[ne] gt vh
  * the probe as it came: the divided and reference edges at the pins (the bisection uses it)
  let tda = -1
  let tra = -1
  meas tran tda when v(div32)=$&vh rise=LAST
  meas tran tra when v(x1.ref)=$&vh rise=LAST
  if (tda le tn - 2n) or (tra le tn - 2n)
    echo "Error: loop_tran: a probe's edges were not found"
  end
  let x = tda - tra
  let dpred = (tda - tn)*1e12
  set xv = "$&x"
  if ex gt 0.5
    set lo = "$xv"
  else
    set hi = "$xv"
  end
  let xps = x*1e12
  echo "threshold probe: x = $&xps ps, early_raw = $&ex, divided edge $&dpred ps from its prediction"
  let kth = kth + 1
end
let xth = ($lo + $hi)/2
* ---- the integral code for 3.2 GHz at P = B, from the last tfw ----
let vd = v(x1.outp) - v(x1.outn)
let ne = length(time) - 1
let ts = time[ne]
let ta = ts - c_tfw
let tfa = -1
let tfb = -1
meas tran tfa when vd=0 rise=1 td=$&ta
meas tran tfb when vd=0 rise=$&nf1 td=$&ta
if (tfa le 0) or (tfb le tfa) or (tfb gt ts)
  echo "Error: loop_tran: the DCO's frequency before the start was not read"
end
let fa = nf/(tfb - tfa)
* the P state the last probe left: phi (68 + h) when early_raw is high, else plo (68 - h)
let up = v(early_raw)[ne] gt vh
let dp = (2*up - 1)*c_hw
* f at the base code B = f at the held state + (its code - B) P units; the I code for 3.2 GHz
let fb = fa + dp*c_punit
let inew = floor(c_ipre + (fb - 3.2e9)/c_ilsb + 0.5)
let ilo = max(0, (floor(c_ipre/64) - 3)*64)
let ihi = min(4095, (floor(c_ipre/64) + 4)*64 - 1)
if (inew lt ilo) or (inew gt ihi)
  echo "Error: loop_tran: the I code the DCO needs lies outside the buffered lines"
  let inew = max(ilo, min(ihi, inew))
end
let v0 = c_vdd*(floor(inew/1) - 2*floor(inew/2))
let v1 = c_vdd*(floor(inew/2) - 2*floor(inew/4))
let v2 = c_vdd*(floor(inew/4) - 2*floor(inew/8))
let v3 = c_vdd*(floor(inew/8) - 2*floor(inew/16))
let v4 = c_vdd*(floor(inew/16) - 2*floor(inew/32))
let v5 = c_vdd*(floor(inew/32) - 2*floor(inew/64))
let v6 = c_vdd*(floor(inew/64) - 2*floor(inew/128))
let v7 = c_vdd*(floor(inew/128) - 2*floor(inew/256))
let v8 = c_vdd*(floor(inew/256) - 2*floor(inew/512))
let v9 = c_vdd*(floor(inew/512) - 2*floor(inew/1024))
let v10 = c_vdd*(floor(inew/1024) - 2*floor(inew/2048))
let v11 = c_vdd*(floor(inew/2048) - 2*floor(inew/4096))
alter vi0 dc = $&v0
alter vi1 dc = $&v1
alter vi2 dc = $&v2
alter vi3 dc = $&v3
alter vi4 dc = $&v4
alter vi5 dc = $&v5
alter vi6 dc = $&v6
alter vi7 dc = $&v7
alter vi8 dc = $&v8
alter vi9 dc = $&v9
alter vi10 dc = $&v10
alter vi11 dc = $&v11
* ---- the start: the first divided edge at least 2.5 ns on, the reference xth before it ----
let tdl = -1
meas tran tdl when v(div32)=$&vh rise=LAST
let told = 32/fa
let fnew = fa - (inew - c_ipre)*c_ilsb
let tnew = 32/fnew
let x = (ts - tdl)/told
if (tdl le 0) or (x ge 1.2)
  echo "Error: loop_tran: no divided edge in the last cycle before the start"
end
let tn1 = ts + (1 - x)*tnew
let m = max(0, ceil((ts + 2.5n + xth - tn1)/tnew))
let tpin = tn1 + m*tnew - xth
let tref0 = tpin - din
let wid = 5n - 40p
let tref1 = tref0 + c_tstep
alter @vra[pulse] = [ 0 $&c_vdd $&tref0 40p 40p $&wid 10n ]
alter @vrb[pulse] = [ 0 $&c_vdd $&tref1 40p 40p $&wid 10n ]
let tsw = tref0 + c_nstep*10n + 7n
alter vtsw dc = $&tsw
let trst = tref0 - 2n
alter @vrst[pulse] = [ 0 $&c_vdd $&trst 100p 100p 1 2 ]
let tend = tref0 + (c_ncyc - 1)*10n + 2n
let tran_start_f_ghz = fa/1e9
let tran_start_p_up = up
let tran_start_fb_ghz = fb/1e9
let tran_start_icode = inew
let tran_start_din_ps = din*1e12
let tran_start_threshold_ps = xth*1e12
let tran_start_tref0_ns = tref0*1e9
let tran_start_tend_ns = tend*1e9
* the control of the settled tail gate (benches/dco_settled.inc): the gate less the diode, mV,
* each averaged over the last 2 ns (the gate carries a ripple at 2 f0), here and again at the
* end (3.2 to 3.4 mV after start-up without the element)
let ne = length(time) - 1
let tge = time[ne]
let tgb = tge - 2n
let tgs = -1
let ibs = -1
meas tran tgs avg v(x1.xdco.xcore.tg) from=$&tgb to=$&tge
meas tran ibs avg v(x1.ib_dco) from=$&tgb to=$&tge
let tran_start_tg_off_mv = (tgs - ibs)*1e3
print tran_start_tg_off_mv
print tran_start_f_ghz tran_start_p_up tran_start_fb_ghz tran_start_icode tran_start_din_ps
print tran_start_threshold_ps tran_start_tref0_ns tran_start_tend_ns
delete all
stop when time > $&tend
resume
* ---- the records ----
let ne = length(time) - 1
let tge = time[ne]
let tgb = tge - 2n
meas tran tgs avg v(x1.xdco.xcore.tg) from=$&tgb to=$&tge
meas tran ibs avg v(x1.ib_dco) from=$&tgb to=$&tge
let tran_end_tg_off_mv = (tgs - ibs)*1e3
print tran_end_tg_off_mv
let iip = -i(vdd_ip)
wrdata tran_fast.txt v(x1.ref) v(div32) v(x1.outp,x1.outn) iip v(early_raw)
linearize v(gear) v(ic0) v(ic1) v(ic2) v(ic3) v(ic4) v(ic5) v(ic6) v(ic7) v(ic8) v(ic9) v(ic10) v(ic11) v(band0) v(band1) v(band2) v(band3) v(band4) v(band5) v(phi0) v(phi1) v(phi2) v(phi3) v(phi4) v(phi5) v(phi6) v(plo0) v(plo1) v(plo2) v(plo3) v(plo4) v(plo5) v(plo6)
wrdata tran_slow.txt v(gear) v(ic0) v(ic1) v(ic2) v(ic3) v(ic4) v(ic5) v(ic6) v(ic7) v(ic8) v(ic9) v(ic10) v(ic11) v(band0) v(band1) v(band2) v(band3) v(band4) v(band5) v(phi0) v(phi1) v(phi2) v(phi3) v(phi4) v(phi5) v(phi6) v(plo0) v(plo1) v(plo2) v(plo3) v(plo4) v(plo5) v(plo6)
rusage all
echo "tran_done = 1"
.endc
.end
