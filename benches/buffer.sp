* buffer: duty cycle of cml2cmos #out at 3.2 GHz (the "duty" row: buffer.duty_pct, 47 to 53%).
*
* Source: the DCO tank as the buffer sees it, a differential sine at fin (3.2 GHz) of peak
* differential amplitude amp around vcm (~vdd/2, a complementary core), through rs = 100 ohm a
* side (the tank's parallel resistance: Q 10 * w * 1 nH ~ 200 ohm differential).  amp is
* 0.85 V, under the least that the DCO gives in the band that holds 3.2 GHz at the locked
* corners (the blocks bench's amp_b<centre>_v: the drawn bank with its tank metal, I at max,
* ss), so the slowest input edge that the product sees there is the one judged; the row
* duty_ss_cold runs this deck at the ss corner at -40 C with the DCO's amplitude there.
* Load: the TX clock input, estimated as one kit sky130_fd_sc_hd__clkbuf_8 (the first cell of
* the DQ/DQS clock tree, ~5 fF of input gates) plus ~20 fF of wire to it; the clkbuf_8 drives
* ~50 fF of its own (estimate of the tree behind it).
* Signoff runs this deck with 30 mismatch samples a corner through its own header (which sets
* MC_MM_SWITCH and the seed); this deck sets neither.
*
* Prints duty_pct: the high time of clk_out at vdd/2 over ncyc whole cycles after tsettle,
* as a share of those cycles' time; also the 20-80% rise and fall times, the period (as a
* check of the measurement) and the buffer's supply current.
* Step: fixed maximum T/100 of the 3.2 GHz clock (3.1 ps), so each interpolated crossing is
* far finer than the 9.4 ps that 3% of duty is (T/200 reads the same duty within 0.02% at tt,
* ss and ff: the README's CPU table).
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/cml2cmos.sp

.param fin=3.2e9
.param amp=0.85
.param vcm={vdd/2}
.param rs=100
.param tsettle=15n
.param ncyc=48
.param tstop={tsettle+(ncyc+2)/fin}

vdd vdd 0 {vdd}
vib vdd vbuf 0
vsp sp 0 sin({vcm} {amp/2} {fin} 0 0 0)
vsn sn 0 sin({vcm} {-amp/2} {fin} 0 0 0)
rsp sp tp {rs}
rsn sn tn {rs}
* cml2cmos #out
xout tp tn clk_out vbuf 0 cml2cmos
* TX clock input: kit clkbuf_8, ~20 fF of wire, ~50 fF behind it
xtx clk_out 0 0 vdd vdd txclk sky130_fd_sc_hd__clkbuf_8
cw_clk_out clk_out 0 20f
ctx_load txclk 0 50f

* parameter carriers for the control section
vpf pf 0 {fin}
vph ph 0 {vdd/2}
vpt pt 0 {tsettle}
vpn pn 0 {ncyc}

.option method=trap
.tran 1p {tstop} 0 {1/(100*fin)}
.control
run
let f = v(pf)[0]
let vd = v(vdd)[0]
let ts = v(pt)[0]
let nc = v(pn)[0]
let v20 = 0.2*vd
let v80 = 0.8*vd
meas tran tr0 when v(clk_out)=v(ph) rise=1 td=$&ts
let trsum = tr0
let tfsum = 0
let k = 1
while k <= nc
  meas tran tf when v(clk_out)=v(ph) fall=$&k td=$&tr0
  let tfsum = tfsum + tf
  let kk = k + 1
  meas tran tr when v(clk_out)=v(ph) rise=$&kk td=$&ts
  if k < nc
    let trsum = trsum + tr
  end
  let k = k + 1
end
* tr is now the (nc+1)-th rise: nc whole cycles from tr0
let per = (tr - tr0)/nc
let duty = 100*(tfsum - trsum)/(tr - tr0)
let pok = abs(per*f - 1) lt 1e-3
if pok = 0
  echo "ERROR: clk_out period is not 1/fin: the buffer does not follow its input"
end
meas tran t20r when v(clk_out)=$&v20 rise=1 td=$&tr0
meas tran t80r when v(clk_out)=$&v80 rise=1 td=$&t20r
meas tran t80f when v(clk_out)=$&v80 fall=1 td=$&tr0
meas tran t20f when v(clk_out)=$&v20 fall=1 td=$&t80f
let trise = t80r - t20r
let tfall = t20f - t80f
meas tran ibuf avg i(vib) from=$&tr0 to=$&tr
let rps = trise*1e12
let fps = tfall*1e12
let pps = per*1e12
let ima = ibuf*1e3
let pmw = ibuf*vd*1e3
echo "duty_pct = $&duty"
echo "rise_ps = $&rps"
echo "fall_ps = $&fps"
echo "period_ps = $&pps"
echo "i_cml2cmos_out_ma = $&ima"
echo "p_cml2cmos_out_mw = $&pmw"
.endc
.end
