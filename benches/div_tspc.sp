* div_tspc: highest toggle rate of tspc_div2 (bench for the ">= 2.2 GHz at ss" target).
* One run is one clock frequency (.param fclk). The clock is a trapezoid with 25 ps edges
* through 100 ohm (a real source with real edges, about the strength of cml2cmos #div's
* output); the stage under test is loaded by a second tspc_div2, as in the chain.
* Prints tspc_ok (1 when q rises once every two clock cycles after the first 12 clock
* cycles, and its mean period over 16 output cycles is 2/fclk within 1%; 0 when q stops
* or glitches), the period, and the stage's supply current.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/tspc_div2.sp
.param fclk=2.2e9
.param tclk={1/fclk}
.param ncyc=60
vdd vdd 0 {vdd}
vddu vdd vddu 0
vclk clks 0 pulse(0 {vdd} 0 25p 25p {tclk/2-25p} {tclk})
rclk clks clk 100
xdut clk q qb vddu 0 tspc_div2
xnext q q2 q2b vdd 0 tspc_div2
.option method=trap
.tran 1p {ncyc*tclk} 0 {tclk/50}
* parameter carriers for the control section
vpf pf 0 {fclk}
vph ph 0 {vdd/2}
.control
run
let f = v(pf)[0]
let tclk = 1/f
let ts = 12*tclk
let half = v(ph)[0]
let n = length(time)
let nm1 = n - 1
let nm2 = n - 2
let win = time gt ts
let hi = v(q) gt half
let e = (hi[1,$&nm1] - hi[0,$&nm2]) gt 0.5
let ew = e * win[1,$&nm1]
let cnt = mean(ew)*length(ew)
if abs(cnt - 24) > 1
  echo "tspc_ok = 0"
  echo "tspc_q_edges = $&cnt"
else
  meas tran t1 when v(q)=v(ph) rise=1 td=$&ts
  meas tran t2 when v(q)=v(ph) rise=17 td=$&ts
  meas tran iavg avg i(vddu) from=t1 to=t2
  let per = (t2-t1)/16
  let ok = abs(per*f/2-1) lt 0.01
  echo "tspc_ok = $&ok"
  let pps = per*1e12
  echo "tspc_period_ps = $&pps"
  let ima = iavg*1e3
  echo "tspc_i_ma = $&ima"
end
.endc
.end
