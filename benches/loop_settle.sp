* loop_settle: the loop bench's settling run: lock from a preset band and integral code, with
* the behavioural DCO and divider, the transistor detector and the logic in d_cosim.
*
* The logic (rtl/, built by `make rtl` into build/rtl/cosim_top.so; band, integral code and k
* overridden from its pins, so it skips the band search and the trim) starts in wide gear with
* the divided clock ph0 cycles off, shifts to narrow gear at its first lock and raises the lock
* flag at its second; its lock detector counts the divided clock, so div32 reaches the logic's
* div input through the same kind of bridge as the detector's decisions.  The run stops itself
* nhold reference cycles after the flag first rises (ngspice stop / resume); tstop only caps a
* run that never locks.  The DCO and divider are benches/behavioural/dco_div32.sp, its
* constants fitted by the loop bench at the run's corner and step; its P bank follows the
* detector's latch output after the P bank's delay (tp).  Not run here: the transistor DCO,
* divider and banks (benches/loop_tran.sp), noise.
* Written: settle.txt (time, early_raw, ref, div32, lock, gear, the DCO's frequency, the
* model's divided phase); printed: the reference source's first edge (its 50% point) and
* period, from which the bench takes the exact reference edge times.
* Step: at most tmaxs (the loop bench sets it; the divided clock's edges are the square
* source's breakpoints, so the step sets only how finely the record shows the other edges, and
* the reference's recorded crossings must stay within the bench's 10 ps of their exact times).
* trtol is kept at ngspice's 7 (set xtrtol = 7: ngspice lowers it to 1 for a circuit with XSPICE
* devices), as in the detector's own bench.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/bbpd.sp
.include behavioural/dco_div32.sp

* Fitted at the corner by the loop bench (defaults: a typical first cut).
.param ua=0.09583 ub=8.3e-7 ud=1.83e-6
* Presets: band, integral code, P trim code k; initial phase (cycles of div32); length.
.param bandpre=32 ipre=2048 kpre=5 ph0=0.15 tstop=60u tp=500p tmaxs=50p
* the run stops itself nhold reference cycles after the lock flag first rises (tstop: a cap)
.param nhold=210
* the reference source: first edge starts at tref0, period tper, edges of tedge
.param tref0=20n trst=15n tper=10n tedge=40p
.csparam c_nhold={nhold} c_vdd={vdd} c_tstop={tstop} c_src0={tref0+tedge/2} c_tper={tper}

vdd vdd 0 {vdd}

* Reference: 100 MHz with 40 ps edges through 50 ohm into a kit clock buffer (the IP's input).
vref refs 0 pulse(0 {vdd} {tref0} {tedge} {tedge} {tper/2-tedge} {tper})
rref refs refr 50
xrefbuf refr 0 0 vdd vdd ref sky130_fd_sc_hd__clkbuf_4
* Reset, released before the first reference edge.
vrst rst_a 0 pwl(0 0 {trst} 0 {trst+100p} {vdd})
* Logic inputs that stay put in this run: hold_wide = 0, k, the band and integral presets.
vhold hold_a 0 0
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

* Detector: SAFF sampling div32 at the reference's rising edge; early_raw drives the P lines'
* mux2 selects, early (retimed on the falling edge) goes to the logic.
xpd ref div32 early_raw early vdd 0 bbpd

* The logic, through d_cosim: ref, rst_n, early, div32, hold_wide, k, band, icode presets in;
* band, it, ib, phi, plo, lock, gear, flags, icode out (bit map in rtl/cosim_ports.md).
* div32 is the detector's branch read by an ideal bridge: in the IP the logic's branch has its
* own driver from the divider's last stage (spice/divider.sp), so its load is not on this net.
.model adc_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model dac_logic dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise=20p t_fall=20p)
.model logic d_cosim simulation="$ROOT/build/rtl/cosim_top.so" delay=200p
aadc [ ref rst_a early div32 hold_a k0_a k1_a k2_a k3_a k4_a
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

* early_raw drives the P bank's seven kit mux2 select pins in the IP; here their load
* (estimate: 7 x 2.4 fF of select input and 5 fF of wire) on the detector's latch output, and
* the behavioural DCO's P bank follows early_raw after the P bank's measured delay (tp).
Cw_early_raw early_raw 0 22f

* Behavioural DCO and divide-by-32, read from the integral lines and the P group lines.
xdco div32 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62
+ ib0 ib1 ib2 ib3 ib4 ib5 phi0 phi1 phi2 phi3 phi4 phi5 phi6 plo0 plo1 plo2 plo3 plo4 plo5 plo6
+ early_raw vdd 0 dco_div32
+ ua={ua} ub={ub} ud={ud} ph0={ph0} tp={tp}

.options method=trap
.tran 10p {tstop} 0 {tmaxs}
.save v(early_raw) v(ref) v(div32) v(lock) v(gear) v(xdco.fdco) v(xdco.ph)
.control
set xtrtol=7
set wr_singlescale
set wr_vecnames
* 16 digits: the square source's breakpoints leave time points ~1e-19 s apart, which the
* record must keep apart (at 13 digits two printed times came out equal)
option numdgt=15
let vh = c_vdd/2
stop when v(lock) > $&vh
run
let ne = length(time) - 1
if time[ne] lt c_tstop*0.999999
  let settle_flag_stop_us = time[ne]*1e6
  print settle_flag_stop_us
  let tend = time[ne] + c_nhold*c_tper
  delete all
  stop when time > $&tend
  resume
end
wrdata settle.txt v(early_raw) v(ref) v(div32) v(lock) v(gear) v(xdco.fdco) v(xdco.ph)
let settle_ref_source_ns = c_src0*1e9
let settle_ref_period_ns = c_tper*1e9
print settle_ref_source_ns
print settle_ref_period_ns
rusage all
echo "settle_done = 1"
.endc
.end
