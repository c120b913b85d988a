* bbpd_noise: input-referred noise of the detector's StrongARM at its integration bias, as a
* time jitter on div's edge (an ESTIMATE: ngspice has no periodic noise analysis).
* 1. Transient (trap, 0.5 ps max step): copy xdut, clocked by ref (pulse source, 40 ps edge,
*    100 ohm, kit buf_2, ref's route on it: Cw_ref), its div input held at its own reference
*    level vref (read from the .op), i.e. the balanced decision.  Read: t_clk (ref pin at
*    VDD/2), t_int = the integration time, from t_clk until the latch outputs' common mode
*    (on + op)/2 has fallen by 0.5 V (the PMOS pair turns on: regeneration), and the bias at the
*    middle of it, t_clk + t_int/2: ref, tail, x1, x2, on, op.  Copy xslope, div driven by a
*    real edge (pulse source, 40 ps, 100 ohm, the divider's own two drivers and routes as in
*    benches/bbpd.sp), gives div's slope at the pin where it crosses vref: slope_mv_per_ps.
* 2. Copy xdc frozen at that bias: ref and div held (div's source carries ac 1: the .noise
*    input), x1 and x2 (and on, op) held by bench sources at the sampled voltages; .noise of
*    v(sn) = (I(vhx1) - I(vhx2))/2, the differential current the pair integrates, at 1 GHz
*    (thermal: every device's white noise at this bias); inoise_spectrum = that over the
*    transconductance from div, in V/rtHz: the input-referred density sv_nv_rthz.
* 3. The integration over t_int is a boxcar in time: noise bandwidth 1/(2 t_int), so
*    sigma_v = sv * sqrt(1/(2 t_int)) and the detector's time sigma = sigma_v / slope:
*    det_sigma_fs.  The latch's own noise after t_int, divided by the integration gain, and
*    1/f noise (a slow offset the loop absorbs) are left out.
* Control: a 10 kohm resistor between two held nodes read by the same sense: ctrl_r10k_pa_rthz
*    (4kT/R: 1.283 pA/rtHz at 25 C).
* Prints: vref_v, t_int_ps, ph_<node>_v, slope_mv_per_ps, sv_nv_rthz, sigma_v_uv, det_sigma_fs,
*    ctrl_r10k_pa_rthz.
* Wire loads: Cw_ref (25 fF) as in benches/bbpd.sp, div32's routes in spice/divider.sp
* (docs/wire_loads.md).
* CPU time (user+sys, one thread, tt, schematic, 2026-12-22, on a loaded 8-core
* machine): 11.8 s.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/bbpd.sp
.include ../spice/divider.sp

.param tedge=40p
vdd vdd 0 {vdd}
* ---- ref for xdut and xslope: rises at 1 ns ----
vrs rs 0 pwl(0 0 1n 0 {1n+tedge} {vdd})
rrs rs rsi 100
xbr rsi 0 0 vdd vdd ref sky130_fd_sc_hd__buf_2
* Cw_ref: ref's route as in benches/bbpd.sp (25 fF on this buf_2: the top's 50 fF on its
* clkbuf_4 at about twice the drive; docs/wire_loads.md)
Cw_ref ref 0 25f
xdut ref divq eraw1 e1 vdd 0 bbpd
* div held at the detector's reference level (set from the .op below)
vdivq divq 0 dc 1.17
* ---- the slope copy: its own ref (same drive) and a real div edge at 1 ns ----
xbr2 rsi 0 0 vdd vdd ref2 sky130_fd_sc_hd__buf_2
* Cw_ref2: as Cw_ref
Cw_ref2 ref2 0 25f
vds ds 0 pwl(0 0 1n 0 {1n+tedge} {vdd})
rds ds dsi 100
* the divider's own two drivers and routes (spice/divider.sp, div32_drivers), the logic's
* branch on 37 dfrtp_1 CLK pins (1.788 fF each, tt Liberty), as in benches/bbpd.sp
xdrv dsi div2 div2_lg vdd 0 div32_drivers
Cpin_div_lg div2_lg 0 66.2f
xslope ref2 div2 eraw2 e2 vdd 0 bbpd
* ---- the frozen copy ----
vrefh refh 0 dc 1.8
vdivh divh 0 dc 1.17 ac 1
xdc refh divh eraw3 e3 vdd 0 bbpd
vhx1 xdc.x1 0 dc 1.0
vhx2 xdc.x2 0 dc 1.0
vhon xdc.on 0 dc 1.8
vhop xdc.op 0 dc 1.8
hsp sp 0 vhx1 0.5
hsn sn sp vhx2 -0.5
* ---- control: 10 kohm between two held nodes, same sense ----
vc1 ctla 0 dc 0 ac 1
rctl ctla ctlb 10k
vc2 ctlb 0 dc 0
hctl sctl 0 vc2 1
.options method=trap reltol=1e-5
.control
set filetype=ascii
op
let vr = v(xdut.vref)
echo "vref_v = $&vr"
set vrefval = "$&vr"
alter vdivq dc = $&vr
tran 0.5p 2.5n 0 0.5p
let vh = v(vdd)[0]/2
let tclk = -1
meas tran tclk when v(ref)=$&vh rise=1
let vcm = (v(xdut.on) + v(xdut.op))/2
let vthr = v(vdd)[0] - 0.5
let tend = -1
meas tran tend when vcm=$&vthr fall=1 td=$&tclk
if (tclk < 0) | (tend < tclk)
  echo "Error: bbpd_noise: clock or integration end not found"
  quit 1
end
let t_int_ps = (tend - tclk)*1e12
echo "t_int_ps = $&t_int_ps"
let tm = (tclk + tend)/2
let a = -9
meas tran a find v(ref) at=$&tm
alter vrefh dc = $&a
echo "ph_ref_v = $&a"
meas tran a find v(xdut.x1) at=$&tm
alter vhx1 dc = $&a
echo "ph_x1_v = $&a"
meas tran a find v(xdut.x2) at=$&tm
alter vhx2 dc = $&a
echo "ph_x2_v = $&a"
meas tran a find v(xdut.on) at=$&tm
alter vhon dc = $&a
echo "ph_on_v = $&a"
meas tran a find v(xdut.op) at=$&tm
alter vhop dc = $&a
echo "ph_op_v = $&a"
meas tran a find v(xdut.tail) at=$&tm
echo "ph_tail_v = $&a"
* div's slope at the pin where it crosses vref (copy xslope): +-50 mV around vref
let v1 = $vrefval - 0.05
let v2 = $vrefval + 0.05
let s1 = -1
let s2 = -1
meas tran s1 when v(div2)=$&v1 rise=1
meas tran s2 when v(div2)=$&v2 rise=1
if (s1 < 0) | (s2 <= s1)
  echo "Error: bbpd_noise: div slope not found"
  quit 1
end
let slope_mv_per_ps = 0.1/(s2 - s1)*1e-9
echo "slope_mv_per_ps = $&slope_mv_per_ps"
alter vdivh dc = $vrefval
let tint = t_int_ps*1e-12
set tints = "$&tint"
set slopes = "$&slope_mv_per_ps"
noise v(sn) vdivh lin 2 1e9 1.001e9 1
setplot previous
write bbpd_noise.txt all
let sv = inoise_spectrum[0]
let sv_nv_rthz = sv*1e9
echo "sv_nv_rthz = $&sv_nv_rthz"
let sigma_v = sv*sqrt(1/(2*$tints))
let sigma_v_uv = sigma_v*1e6
echo "sigma_v_uv = $&sigma_v_uv"
let det_sigma_fs = sigma_v/($slopes*1e9)*1e15
echo "det_sigma_fs = $&det_sigma_fs"
noise v(sctl) vc1 lin 2 1e9 1.001e9 1
setplot previous
let cn = onoise_spectrum[0]*1e12
echo "ctrl_r10k_pa_rthz = $&cn"
.endc
.end
