* divider: divide-by-32 chain (div2_cml, cml2cmos #div, four tspc_div2) from a DCO-like source.
*
* One run is one input frequency (.param fin) at one corner. The source is the tank seen from
* the divider: a differential sine of peak differential amplitude amp (the tank's 0.8 to 1.4
* V) around vcm (~vdd/2, a complementary core), through rs = 100 ohm a side (the tank's
* parallel resistance, Q 10 * w * 1 nH ~ 200 ohm differential). As in the IP, the source
* also drives cml2cmos #out, loaded by the TX clock input (a kit clkbuf_8 and ~20 fF of wire);
* div32 is loaded by the detector's StrongARM input (~5 fF estimate) and div32_lg by the 26
* CLK pins of the band search's counter (rtl/band_search.sv bin_q and gray_q; dfrtp_1, 1.788 fF
* each in the kit's Liberty sky130_fd_sc_hd__tt_025C_1v80.lib).
*
* Copy 1 is spice/divider.sp itself (the count, period and delay are taken from it, and its
* total supply current). Copy 2 is the same chain wired from the leaves, each on its own
* 0 V ammeter, on an identical source: it gives each block's current (bench only).
*
* Prints div_ok (1 when every one of ncount div32 periods after the settling time is 32 input
* periods within half an input period, in both copies, and div32_lg rose as often as div32),
* the mean div32 period, the stage delays and the total delay from the input's clocking zero
* crossing to div32's rise at the detector (delay_tspc4_ns to the last stage's q, delay_drv_ns
* from there through the detector's driver), div32_lg's rise after div32's, and current and
* power per block (the two drivers in i_drv_ma).
* Step: fixed maximum T/50 of the input (enough for counting edges; this deck measures no
* DCO frequency).
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/div2_cml.sp
.include ../spice/cml2cmos.sp
.include ../spice/tspc_div2.sp
.include ../spice/divider.sp

.param fin=3.2e9
.param amp=1.0
.param vcm={vdd/2}
.param rs=100
.param ib=50u
* Settling time and div32 periods counted: 20 ns and 4 (design review R17).  At tt 3.2 GHz
* (2026-12-22, schematic, by hand) 40 ns and 10 read delay 0.6248 ns, 3.17697 mW, div_ok 1 in
* 47.8 s of CPU; 20 ns and 4 read 0.62474 ns, 3.17718 mW, div_ok 1 in 23.8 s.
.param tsettle=20n
.param ncount=4
.param tstop={tsettle+(ncount+1.5)*32/fin}

vdd vdd 0 {vdd}

* ---- copy 1: the divider as in the IP ----
vsp sp 0 sin({vcm} {amp/2} {fin} 0 0 0)
vsn sn 0 sin({vcm} {-amp/2} {fin} 0 0 0)
rsp sp tp {rs}
rsn sn tn {rs}
vdd1 vdd vdd1 0
ib1 vdd ib1 {ib}
xdiv tp tn div32 div32_lg vdd1 0 ib1 divider
* the detector's input (StrongARM input pair gate, estimate)
cdet div32 0 5f
* the logic's 37 flops on div32: CLK pins (the band search's 26 counter flops and the
* watchdog's 11; dfrtp_1, 1.788 fF each in the kit's tt Liberty)
cpin div32_lg 0 66.2f
* cml2cmos #out on the same tank, loaded by the TX clock input
xout tp tn clk_out vdd 0 cml2cmos
xtx clk_out 0 0 vdd vdd txclk sky130_fd_sc_hd__clkbuf_8
cwtx clk_out 0 20f
ctxl txclk 0 50f

* ---- copy 2: the same chain from the leaves, one ammeter a block ----
vsp2 sp2 0 sin({vcm} {amp/2} {fin} 0 0 0)
vsn2 sn2 0 sin({vcm} {-amp/2} {fin} 0 0 0)
rsp2 sp2 tp2 {rs}
rsn2 sn2 tn2 {rs}
vicml vdd vcml 0
vibuf vdd vbuf 0
vitspc vdd vtspc 0
viout vdd vout 0
vidrv vdd vdrv 0
ib2 vdd ib2 {ib}
x2cml tp2 tn2 d2p d2n vcml 0 ib2 div2_cml
x2div d2p d2n c2 vbuf 0 cml2cmos
x2t1 c2 c4 c4b vtspc 0 tspc_div2
x2t2 c4 c8 c8b vtspc 0 tspc_div2
x2t3 c8 c16 c16b vtspc 0 tspc_div2
x2t4 c16 q32 q32b vtspc 0 tspc_div2
cw2d2p d2p 0 5f
cw2d2n d2n 0 5f
cw2c2 c2 0 4f
cw2c4 c4 0 3f
cw2c8 c8 0 3f
cw2c16 c16 0 3f
cw2q32 q32 0 2.5f
x2dpd q32 0 0 vdrv vdrv d32 sky130_fd_sc_hd__clkbuf_8
x2dlg q32 0 0 vdrv vdrv d32lg sky130_fd_sc_hd__clkbuf_4
cw2d32 d32 0 10f
cdet2 d32 0 5f
cw2d32lg d32lg 0 50f
cpin2 d32lg 0 66.2f
x2out tp2 tn2 clk2 vout 0 cml2cmos
x2tx clk2 0 0 vdd vdd txclk2 sky130_fd_sc_hd__clkbuf_8
cw2tx clk2 0 20f
ctxl2 txclk2 0 50f

* start-up: a perfectly symmetric netlist can sit for ever at the balanced point of the
* CML latches (noise or mismatch breaks it in silicon); unbalance the start a little
.ic v(xdiv.d2p)=1.7 v(xdiv.d2n)=1.4 v(d2p)=1.7 v(d2n)=1.4

* parameter carriers for the control section
vpf pf 0 {fin}
vph ph 0 {vdd/2}
vpt pt 0 {tsettle}
vpn pn 0 {ncount}
vpi pi 0 {ib}

.option method=trap klu
.tran 1p {tstop} 0 {1/(50*fin)}
.control
run
let f = v(pf)[0]
let t = 1/f
let half = v(ph)[0]
let vd = v(vdd)[0]
let ts = v(pt)[0]
let nc = v(pn)[0]
let ibv = v(pi)[0]
let vin = v(tp)-v(tn)
let vd2 = v(xdiv.d2p)-v(xdiv.d2n)
* count div32 rises after the settling time first (both copies): a chain that stops or
* glitches gives div_ok = 0 here instead of a failed measure; each count is a mean times a
* length, rounded to the whole number it is (unrounded it read a hair above 6 at ff)
let n = length(time)
let nm1 = n - 1
let nm2 = n - 2
let win = time gt ts
let hi = v(div32) gt half
let e = (hi[1,$&nm1] - hi[0,$&nm2]) gt 0.5
let ew = e * win[1,$&nm1]
let cnt = floor(mean(ew)*length(ew) + 0.5)
let hi = v(div32_lg) gt half
let e = (hi[1,$&nm1] - hi[0,$&nm2]) gt 0.5
let ew = e * win[1,$&nm1]
let cntl = floor(mean(ew)*length(ew) + 0.5)
let hi = v(q32) gt half
let e = (hi[1,$&nm1] - hi[0,$&nm2]) gt 0.5
let ew = e * win[1,$&nm1]
let cnt2 = floor(mean(ew)*length(ew) + 0.5)
let ok = 1
if cnt < nc + 1
  let ok = 0
end
if cnt > nc + 2
  let ok = 0
end
if cnt2 < nc + 1
  let ok = 0
end
if cnt2 > nc + 2
  let ok = 0
end
if cntl ne cnt
  let ok = 0
end
if ok = 0
  echo "div_ok = 0"
  echo "div32_edges = $&cnt"
  echo "div32_edges_copy2 = $&cnt2"
  echo "div32_lg_edges = $&cntl"
else
let psum = 0
let pmax = 0
let pmin = 1
* every div32 period after the settling time, both copies
let k = 1
meas tran ta when v(div32)=v(ph) rise=1 td=$&ts
meas tran tb when v(q32)=v(ph) rise=1 td=$&ts
let tlast = ta
let tlastb = tb
while k <= nc
  let kk = k + 1
  meas tran ta when v(div32)=v(ph) rise=$&kk td=$&ts
  meas tran tb when v(q32)=v(ph) rise=$&kk td=$&ts
  let p = ta - tlast
  let pb = tb - tlastb
  if abs(p*f - 32) > 0.5
    let ok = 0
  end
  if abs(pb*f - 32) > 0.5
    let ok = 0
  end
  let psum = psum + p
  if p > pmax
    let pmax = p
  end
  if p < pmin
    let pmin = p
  end
  let tlast = ta
  let tlastb = tb
  let k = k + 1
end
let pmean = psum/nc
* stage delays, walking back from the last div32 rise; each search window is one period of
* that stage's clock, so each delay is the one from the edge that caused it
let w = tlast - 16*t
meas tran tq when v(xdiv.q32)=v(ph) rise=1 td=$&w
meas tran tlg when v(div32_lg)=v(ph) rise=1 td=$&w
let w = tq - 16*t
meas tran t16 when v(xdiv.c16)=v(ph) rise=1 td=$&w
let w = t16 - 8*t
meas tran t8 when v(xdiv.c8)=v(ph) rise=1 td=$&w
let w = t8 - 4*t
meas tran t4 when v(xdiv.c4)=v(ph) rise=1 td=$&w
let w = t4 - 2*t
meas tran t2 when v(xdiv.c2)=v(ph) rise=1 td=$&w
let w = t2 - 2*t
meas tran td2 when vd2=0 fall=1 td=$&w
* the slave of div2_cml changes after the input's falling differential crossing
let w = td2 - t
meas tran tin when vin=0 fall=1 td=$&w
let d_tspc = (tq - t2)*1e9
let d_drv = (tlast - tq)*1e9
let d_lg = (tlg - tlast)*1e9
let d_buf = (t2 - td2)*1e9
let d_cml = (td2 - tin)*1e9
let d_tot = (tlast - tin)*1e9
* currents over the counted window
let tw0 = ts
meas tran i_tot avg i(vdd1) from=$&tw0 to=$&tlast
meas tran i_cml avg i(vicml) from=$&tw0 to=$&tlast
meas tran i_buf avg i(vibuf) from=$&tw0 to=$&tlast
meas tran i_tspc avg i(vitspc) from=$&tw0 to=$&tlast
meas tran i_out avg i(viout) from=$&tw0 to=$&tlast
meas tran i_drv avg i(vidrv) from=$&tw0 to=$&tlast
let fg = f/1e9
let pns = pmean*1e9
let pdev = max(abs(pmax-32*t), abs(pmin-32*t))*1e12
let itot = (i_tot + ibv)*1e3
let icml = (i_cml + ibv)*1e3
let ibuf = i_buf*1e3
let itspc = i_tspc*1e3
let iout = i_out*1e3
let idrv = i_drv*1e3
let ptot = itot*vd
let pcml = icml*vd
let pbuf = ibuf*vd
let ptspc = itspc*vd
let pout = iout*vd
let pdrv = idrv*vd
echo "fin_ghz = $&fg"
echo "div_ok = $&ok"
echo "div32_period_ns = $&pns"
echo "div32_period_dev_ps = $&pdev"
echo "delay_div2cml_ns = $&d_cml"
echo "delay_cml2cmos_div_ns = $&d_buf"
echo "delay_tspc4_ns = $&d_tspc"
echo "delay_drv_ns = $&d_drv"
echo "div32_lg_after_div32_ns = $&d_lg"
echo "delay_ns = $&d_tot"
echo "i_divider_ma = $&itot"
echo "i_div2cml_ma = $&icml"
echo "i_cml2cmos_div_ma = $&ibuf"
echo "i_tspc4_ma = $&itspc"
echo "i_cml2cmos_out_ma = $&iout"
echo "i_drv_ma = $&idrv"
echo "p_divider_mw = $&ptot"
echo "p_div2cml_mw = $&pcml"
echo "p_cml2cmos_div_mw = $&pbuf"
echo "p_tspc4_mw = $&ptspc"
echo "p_cml2cmos_out_mw = $&pout"
echo "p_drv_mw = $&pdrv"
end
.endc
.end
