* div_noise: edge rates and driver currents along the divider chain, for the estimate of its
* random jitter (dunestrobe/noise.py, divider_jitter): ngspice's devices are silent in
* transient, so the jitter is ESTIMATED edge by edge from what this run gives: the node's
* slope at its VDD/2 crossing, the driving device's drain current I and transconductance gm
* there, and the time t_e the edge took from 10% of its swing to the crossing; the driver's
* white drain noise 4 k T gamma gm integrated on the node over t_e, over its charging
* current: sigma_t^2 = 2 k T gamma gm t_e / I^2 (gamma = 1), summed over the edges that make
* one rising div32 edge: the CML stage's differential output (the slave's track device that
* pulls the falling side, MD3 or MD4), cml2cmos #div's three
* inverters, and each TSPC's internal x (falling, MN8) and output q (rising, MPQ); the wave's
* v(div32) is the last TSPC's q (xdiv.q32, through a 0 V probe source), the stage xt4_q of
* dunestrobe/noise.py.  The detector's kit driver after it (clkbuf_8, spice/divider.sp) is in
* the run but not in that estimate.
* Source and loads as in benches/divider.sp (differential sine, amp 1.0 V peak, 100 ohm a side,
* vcm vdd/2, 50 uA bias from a bench source, the detector's branch loaded by the detector's
* input estimate, the logic's by its 26 counter flops' CLK pins).
* Writes div_noise_wave.txt (wrdata: time, nodes, device id and gm); prints fin_ghz, tsettle_ns.
* Step: fixed maximum 1 ps (T/300 of 3.2 GHz) for the slopes.
* CPU time (user+sys, one thread, tt, schematic, 2026-12-22, on a loaded 8-core
* machine): 46.8 s.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/div2_cml.sp
.include ../spice/cml2cmos.sp
.include ../spice/tspc_div2.sp
.include ../spice/divider.sp

.param fin=3.2e9 amp=1.0 vcm={vdd/2} rs=100 ib=50u
.param tsettle=12n
.param tstop={tsettle+2.2*32/fin}
vdd vdd 0 {vdd}
vsp sp 0 sin({vcm} {amp/2} {fin} 0 0 0)
vsn sn 0 sin({vcm} {-amp/2} {fin} 0 0 0)
rsp sp tp {rs}
rsn sn tn {rs}
ib1 vdd ib1 {ib}
xdiv tp tn div32_pd div32_lg vdd 0 ib1 divider
* the detector's input (StrongARM input pair gate, estimate as in benches/divider.sp)
cdet div32_pd 0 5f
* the logic's 37 flops' CLK pins on div32 (26 counter, 11 watchdog; dfrtp_1, 1.788 fF each, tt
* Liberty)
cpin div32_lg 0 66.2f
* probe only: v(div32) is the last stage's q, where noise.py reads the chain's last TSPC edge
vpq div32 xdiv.q32 0
xout tp tn clk_out vdd 0 cml2cmos
xtx clk_out 0 0 vdd vdd txclk sky130_fd_sc_hd__clkbuf_8
cwtx clk_out 0 20f
ctxl txclk 0 50f
vp_fin pfin 0 {fin/1e9}
rp_fin pfin 0 1g
vp_ts pts 0 {tsettle*1e9}
rp_ts pts 0 1g
.options method=trap
.tran 1p {tstop} 0 1p
.save v(xdiv.d2p) v(xdiv.d2n) v(xdiv.xdiv.a1) v(xdiv.xdiv.a2) v(xdiv.c2) v(xdiv.xt1.x)
+ v(xdiv.c4) v(xdiv.xt2.x) v(xdiv.c8) v(xdiv.xt3.x) v(xdiv.c16) v(xdiv.xt4.x) v(div32)
+ v(pfin) v(pts)
+ @m.xdiv.xdiv2.xmd3.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdiv.xdiv2.xmd3.msky130_fd_pr__nfet_01v8_lvt[gm]
+ @m.xdiv.xdiv2.xmd4.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdiv.xdiv2.xmd4.msky130_fd_pr__nfet_01v8_lvt[gm]
+ @m.xdiv.xdiv.xp1a.msky130_fd_pr__pfet_01v8[id] @m.xdiv.xdiv.xp1a.msky130_fd_pr__pfet_01v8[gm]
+ @m.xdiv.xdiv.xn1a.msky130_fd_pr__nfet_01v8[id] @m.xdiv.xdiv.xn1a.msky130_fd_pr__nfet_01v8[gm]
+ @m.xdiv.xdiv.xp2a.msky130_fd_pr__pfet_01v8[id] @m.xdiv.xdiv.xp2a.msky130_fd_pr__pfet_01v8[gm]
+ @m.xdiv.xdiv.xn2a.msky130_fd_pr__nfet_01v8[id] @m.xdiv.xdiv.xn2a.msky130_fd_pr__nfet_01v8[gm]
+ @m.xdiv.xdiv.xp3a.msky130_fd_pr__pfet_01v8[id] @m.xdiv.xdiv.xp3a.msky130_fd_pr__pfet_01v8[gm]
+ @m.xdiv.xdiv.xn3a.msky130_fd_pr__nfet_01v8[id] @m.xdiv.xdiv.xn3a.msky130_fd_pr__nfet_01v8[gm]
+ @m.xdiv.xt1.xmn8.msky130_fd_pr__nfet_01v8[id] @m.xdiv.xt1.xmn8.msky130_fd_pr__nfet_01v8[gm]
+ @m.xdiv.xt1.xmpq.msky130_fd_pr__pfet_01v8[id] @m.xdiv.xt1.xmpq.msky130_fd_pr__pfet_01v8[gm]
+ @m.xdiv.xt2.xmn8.msky130_fd_pr__nfet_01v8[id] @m.xdiv.xt2.xmn8.msky130_fd_pr__nfet_01v8[gm]
+ @m.xdiv.xt2.xmpq.msky130_fd_pr__pfet_01v8[id] @m.xdiv.xt2.xmpq.msky130_fd_pr__pfet_01v8[gm]
+ @m.xdiv.xt3.xmn8.msky130_fd_pr__nfet_01v8[id] @m.xdiv.xt3.xmn8.msky130_fd_pr__nfet_01v8[gm]
+ @m.xdiv.xt3.xmpq.msky130_fd_pr__pfet_01v8[id] @m.xdiv.xt3.xmpq.msky130_fd_pr__pfet_01v8[gm]
+ @m.xdiv.xt4.xmn8.msky130_fd_pr__nfet_01v8[id] @m.xdiv.xt4.xmn8.msky130_fd_pr__nfet_01v8[gm]
+ @m.xdiv.xt4.xmpq.msky130_fd_pr__pfet_01v8[id] @m.xdiv.xt4.xmpq.msky130_fd_pr__pfet_01v8[gm]
.control
run
let fin_ghz = v(pfin)[0]
let tsettle_ns = v(pts)[0]
echo "fin_ghz = $&fin_ghz"
echo "tsettle_ns = $&tsettle_ns"
set wr_singlescale
set wr_vecnames
wrdata div_noise_wave.txt v(xdiv.d2p) v(xdiv.d2n) v(xdiv.xdiv.a1) v(xdiv.xdiv.a2) v(xdiv.c2) v(xdiv.xt1.x) v(xdiv.c4) v(xdiv.xt2.x) v(xdiv.c8) v(xdiv.xt3.x) v(xdiv.c16) v(xdiv.xt4.x) v(div32) @m.xdiv.xdiv2.xmd3.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdiv.xdiv2.xmd3.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xdiv.xdiv2.xmd4.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdiv.xdiv2.xmd4.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xdiv.xdiv.xp1a.msky130_fd_pr__pfet_01v8[id] @m.xdiv.xdiv.xp1a.msky130_fd_pr__pfet_01v8[gm] @m.xdiv.xdiv.xn1a.msky130_fd_pr__nfet_01v8[id] @m.xdiv.xdiv.xn1a.msky130_fd_pr__nfet_01v8[gm] @m.xdiv.xdiv.xp2a.msky130_fd_pr__pfet_01v8[id] @m.xdiv.xdiv.xp2a.msky130_fd_pr__pfet_01v8[gm] @m.xdiv.xdiv.xn2a.msky130_fd_pr__nfet_01v8[id] @m.xdiv.xdiv.xn2a.msky130_fd_pr__nfet_01v8[gm] @m.xdiv.xdiv.xp3a.msky130_fd_pr__pfet_01v8[id] @m.xdiv.xdiv.xp3a.msky130_fd_pr__pfet_01v8[gm] @m.xdiv.xdiv.xn3a.msky130_fd_pr__nfet_01v8[id] @m.xdiv.xdiv.xn3a.msky130_fd_pr__nfet_01v8[gm] @m.xdiv.xt1.xmn8.msky130_fd_pr__nfet_01v8[id] @m.xdiv.xt1.xmn8.msky130_fd_pr__nfet_01v8[gm] @m.xdiv.xt1.xmpq.msky130_fd_pr__pfet_01v8[id] @m.xdiv.xt1.xmpq.msky130_fd_pr__pfet_01v8[gm] @m.xdiv.xt2.xmn8.msky130_fd_pr__nfet_01v8[id] @m.xdiv.xt2.xmn8.msky130_fd_pr__nfet_01v8[gm] @m.xdiv.xt2.xmpq.msky130_fd_pr__pfet_01v8[id] @m.xdiv.xt2.xmpq.msky130_fd_pr__pfet_01v8[gm] @m.xdiv.xt3.xmn8.msky130_fd_pr__nfet_01v8[id] @m.xdiv.xt3.xmn8.msky130_fd_pr__nfet_01v8[gm] @m.xdiv.xt3.xmpq.msky130_fd_pr__pfet_01v8[id] @m.xdiv.xt3.xmpq.msky130_fd_pr__pfet_01v8[gm] @m.xdiv.xt4.xmn8.msky130_fd_pr__nfet_01v8[id] @m.xdiv.xt4.xmn8.msky130_fd_pr__nfet_01v8[gm] @m.xdiv.xt4.xmpq.msky130_fd_pr__pfet_01v8[id] @m.xdiv.xt4.xmpq.msky130_fd_pr__pfet_01v8[gm]
echo "div_wave_written = 1"
.endc
.end
