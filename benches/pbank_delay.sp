* pbank_delay: delay from the ref sampling edge to the P bank's control lines (design review
* R1): the bbpd's early_raw drives the real spice/pbank.sp, whose tank pins sit on a tank-like
* load (spice/coil.sp across outp/outn, a ~1 pF MIM from each side to vss, the common mode
* held at vdd/2 by a res_high_po divider through 20 kohm).  phi<g> = 1 and plo<g> = 0 for all
* seven groups, held by kit tie cells (conb_1, one a group), so every mux output switches:
* the worst case of the seven groups.  ref and div come from pulse sources through 100 ohm
* (40 ps source edges) into a kit buf_2 (ref) and the divider's own two drivers (div), as in
* benches/bbpd.sp.  Two transients: div early by 500 ps (early_raw rises, the muxes pick phi:
* lines go to 1) and div late by 500 ps (lines go to 0), source edges (far from the detector's
* threshold, ~125 to ~180 ps after the ref source edge over the corners, benches/bbpd.sp, so
* +-500 ps gives clear decisions); each is preceded by a ref edge with the other decision.
* Prints pbank_delay_ns: the slowest of the seven mux outputs (x0..x6) crossing VDD/2 after
* the ref pin's rising VDD/2 crossing, worst of both directions; pbank_delay_cycles = that
* over the 10 ns reference period; pbank_line_delay_ns: the same to the slowest group line
* after the mux (c<g> or cb<g>, what the units see); and the early_raw delay of the same runs.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/pbank.sp
.include ../spice/bbpd.sp
.include ../spice/coil.sp
.include ../spice/divider.sp

.param dt=-500
.param tedge=40p
.param hA={vdd*(dt>0)}
.param dts={dt*1e-12}

vdd vdd 0 {vdd}
* ---- ref and div (as in benches/bbpd.sp) ----
vrs rs 0 pwl(0 0 1n 0 {1n+tedge} {vdd} 6n {vdd} {6n+tedge} 0 11n 0 {11n+tedge} {vdd} 16n {vdd} {16n+tedge} 0)
rrs rs rsi 100
xbr rsi 0 0 vdd vdd ref sky130_fd_sc_hd__buf_2
vds ds 0 pwl(0 {hA} 6n {hA} {6n+tedge} 0 {11n+dts} 0 {11n+dts+tedge} {vdd} {16n+dts} {vdd} {16n+dts+tedge} 0)
rds ds dsi 100
* the divider's own two drivers and routes (spice/divider.sp, div32_drivers), the logic's
* branch on 37 dfrtp_1 CLK pins (1.788 fF each, tt Liberty), as in benches/bbpd.sp
xdrv dsi div div_lg vdd 0 div32_drivers
Cpin_div_lg div_lg 0 66.2f
* the top level's ref route at the detector's pin, length x the rule of docs/wire_loads.md:
* spice/dunestrobe.sp's 50 fF (~200 um x 0.25 fF/um) on the top's clkbuf_4, here on a buf_2 of
* about half its drive, so half of it (25 fF) gives the top's edge rate (50 fF on the buf_2
* moved the detector's threshold past this bench's +-200 ps search)
Cw_ref ref 0 25f
xdut ref div early_raw early vdd 0 bbpd
xlog ref early 0 0 vdd vdd qlog sky130_fd_sc_hd__dfxtp_1
* ---- the P bank on its tank-like load ----
xpb outp outn h0 h1 h2 h3 h4 h5 h6 l0 l1 l2 l3 l4 l5 l6 early_raw vdd 0 pbank
xcoil outp outn 0 coil
xcp outp 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcn outn 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xrbt vdd cm 0 sky130_fd_pr__res_high_po_0p35 l=20
xrbb cm 0 0 sky130_fd_pr__res_high_po_0p35 l=20
xrbf cm outp 0 sky130_fd_pr__res_high_po_0p35 l=20
* ---- tie cells for the phi/plo lines (one conb_1 a group: HI to phi, LO to plo) ----
xt0 0 0 vdd vdd h0 l0 sky130_fd_sc_hd__conb_1
xt1 0 0 vdd vdd h1 l1 sky130_fd_sc_hd__conb_1
xt2 0 0 vdd vdd h2 l2 sky130_fd_sc_hd__conb_1
xt3 0 0 vdd vdd h3 l3 sky130_fd_sc_hd__conb_1
xt4 0 0 vdd vdd h4 l4 sky130_fd_sc_hd__conb_1
xt5 0 0 vdd vdd h5 l5 sky130_fd_sc_hd__conb_1
xt6 0 0 vdd vdd h6 l6 sky130_fd_sc_hd__conb_1

.options reltol=1e-4 method=trap
.tran 1p 12.5n 0 5p

.control
let worst_mux = 0
let worst_line = 0
let worst_er = 0
let nrun = 0
compose dts values -500 500
let j = 0
repeat 2
  let dtx = dts[j]
  alterparam dt = $&dtx
  reset
  run
  let vh = 0.5*v(vdd)[0]
  let trp = -1
  meas tran trp when v(ref)=$&vh rise=2
  let ter = -1
  meas tran ter when v(early_raw)=$&vh cross=1 td=10.5n
  if (trp lt 0) or (ter lt 0)
    echo "Error: no ref or early_raw crossing"
  end
  let er = (ter - trp)*1e9
  if er gt worst_er
    let worst_er = er
  end
  * the seven mux outputs
  let k = 0
  repeat 7
    let tx = -1
    meas tran tx when v(xpb.x$&k)=$&vh cross=1 td=10.5n
    if tx lt 0
      echo "Error: mux output x$&k did not switch"
    end
    let d = (tx - trp)*1e9
    if d gt worst_mux
      let worst_mux = d
    end
    let tc = -1
    let tcb = -1
    meas tran tc when v(xpb.c$&k)=$&vh cross=1 td=10.5n
    meas tran tcb when v(xpb.cb$&k)=$&vh cross=1 td=10.5n
    if (tc lt 0) or (tcb lt 0)
      echo "Error: group line $&k did not switch"
    end
    let d = (tc - trp)*1e9
    if d gt worst_line
      let worst_line = d
    end
    let d = (tcb - trp)*1e9
    if d gt worst_line
      let worst_line = d
    end
    let k = k + 1
  end
  echo "run dt = $&dtx ps: early_raw $&er ns, worst mux so far $&worst_mux ns, worst line so far $&worst_line ns"
  let j = j + 1
end
let pbank_delay_ns = worst_mux
let pbank_delay_cycles = worst_mux/10
let pbank_line_delay_ns = worst_line
let clk_to_early_raw_ns = worst_er
print pbank_delay_ns pbank_delay_cycles pbank_line_delay_ns clk_to_early_raw_ns
.endc
.end
