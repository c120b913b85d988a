* coarse_unit: one improved differential switched-tuning unit of spice/coarse_bank.sp
* (coarse_bank_unit) at 3.2 GHz: differential on-state and off-state capacitance and Q.
* Runs: one AC point at 3.2 GHz on two copies of the unit, one ON (g = VDD, d/s = 0 through the
* bank's own inverter) and one OFF (g = 0, d/s = VDD), each driven differentially by an AC
* source of 0.5 V a side through a real 50 ohm source resistance at each port; Y = I/V at the
* unit's ports, C = Im(Y)/w, Q = Im(Y)/Re(Y).  The control lines are DC through 1 kohm.
* Then the whole bank's bias-node settling (transient, below): bits 0 and 5 switched together
* from kit buf_2 cells; settle_*_ns = time from the bit line's 50% crossing until gi and na stay
* within 1% of vdd of their end values.  Control with a known answer: bit 5 (32 units, each with
* its own feeds) settles like bit 0 (settle_ratio_b5_b0 ~1; it read > 2.7 before R19's fix).
* Figures (schematic, by hand, 2026-12-22): tt, switch at
* W 90: unit on/off 26.50 / 11.07 fF, Q 52.2 / 117; settling bit 0 113 / 71 ns, bit 5 118 /
* 74 ns (on / off).  At W 50 (the drawn bank's width; the bank unit by unit): unit on/off
* 26.46 / 7.64 fF, Q 27.0 / 58.0; settling bit 0 68 / 47 ns, bit 5 71 / 50 ns.
* CPU: 2.1 s (user+sys) at tt, 3.2 s ss, 2.8 s ff with the bank of one device a bit; 8.5 s at
* tt with the bank unit by unit.
* Doesn't run: large-signal effects (the DCO bench, benches/dco_tune.sp, sees those), mismatch.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/coarse_bank.sp

vdd vdd 0 {vdd}
* control lines: on copy b = vdd, off copy b = 0, each through 1 kohm source resistance
rbon vdd bon 1k
vboff boff_s 0 0
rboff boff_s boff 1k
xion bon dson vdd 0 coarse_bank_inv
xioff boff dsoff vdd 0 coarse_bank_inv
* ON unit, driven differentially (0.5 V a side, 180 degrees apart) through 50 ohm each side,
* at a 0.9 V common mode (the DC level is blocked by the MIMs)
vonp sonp 0 dc 0.9 ac 0.5
vonn sonn 0 dc 0.9 ac 0.5 180
ronp sonp onp 50
ronn sonn onn 50
xon onp onn bon dson gion naon nbon 0 coarse_bank_unit
* OFF unit
voffp soffp 0 dc 0.9 ac 0.5
voffn soffn 0 dc 0.9 ac 0.5 180
roffp soffp offp 50
roffn soffn offn 50
xoff offp offn boff dsoff gioff naoff nboff 0 coarse_bank_unit


* ---- the whole bank's bias-node settling (transient) --------------------------------------
* The bank with its tank rails held at a 0.9 V common mode (bench sources: the coil holds the
* rails together at DC in the DCO), bits 0 and 5 switched 0 -> 1 at 2 ns and 1 -> 0 at tb1
* from kit buf_2 cells (as the logic's line drivers), the other bits at 0 through 100 ohm.
vbp bp 0 0.9
vbn bn 0 0.9
vsb sb 0 pwl(0 0 2n 0 2.05n {vdd} {tb1} {vdd} {tb1+50p} 0)
xdb0 sb 0 0 vdd vdd bb0 sky130_fd_sc_hd__buf_2
xdb5 sb 0 0 vdd vdd bb5 sky130_fd_sc_hd__buf_2
vz z 0 0
rz1 z bb1 100
rz2 z bb2 100
rz3 z bb3 100
rz4 z bb4 100
xcb bp bn bb0 bb1 bb2 bb3 bb4 bb5 vdd 0 coarse_bank
.param tb1=300n

.control
ac lin 1 3.2e9 3.2e9
let w0 = 2*pi*3.2e9
let yon = (v(sonp)-v(onp))/50/(v(onp)-v(onn))
let yoff = (v(soffp)-v(offp))/50/(v(offp)-v(offn))
let unit_con_ff = real(imag(yon)/w0*1e15)
let unit_coff_ff = real(imag(yoff)/w0*1e15)
let unit_dc_ff = unit_con_ff - unit_coff_ff
let unit_q_on = real(imag(yon)/real(yon))
let unit_q_off = real(imag(yoff)/real(yoff))
if (unit_con_ff > 0) & (unit_coff_ff > 0)
  echo "unit_con_ff = $&unit_con_ff"
  echo "unit_coff_ff = $&unit_coff_ff"
  echo "unit_dc_ff = $&unit_dc_ff"
  echo "unit_q_on = $&unit_q_on"
  echo "unit_q_off = $&unit_q_off"
else
  echo "Error: coarse_unit: no valid admittance"
end
* settling: the time from the bit line's 50% crossing until gi (to vdd or 0) and na (to 0 or
* vdd) stay within 1% of vdd of their end values; bit 0 (1 unit) and bit 5 (32 units) must
* settle alike if each unit has its own feeds (before R19's fix bit 5 read ~32 times slower)
tran 20p 600n 0 0.2n
let v1 = vdd*0.01
let v99 = vdd*0.99
let vh = vdd*0.5
meas tran tb_on when v(bb5)=vh rise=1
meas tran tb_off when v(bb5)=vh fall=1
meas tran t_gi0_on when v(xcb.gi0_0)=v99 cross=1
meas tran t_na0_on when v(xcb.na0_0)=v1 cross=1
meas tran t_gi5_on when v(xcb.gi5_0)=v99 cross=1
meas tran t_na5_on when v(xcb.na5_0)=v1 cross=1
meas tran t_gi0_off when v(xcb.gi0_0)=v1 cross=2
meas tran t_na0_off when v(xcb.na0_0)=v99 cross=2
meas tran t_gi5_off when v(xcb.gi5_0)=v1 cross=2
meas tran t_na5_off when v(xcb.na5_0)=v99 cross=2
meas tran gi5_before find v(xcb.gi5_0) at=1.9n
meas tran na5_before find v(xcb.na5_0) at=1.9n
let s_on_b0 = (max(t_gi0_on, t_na0_on) - tb_on)*1e9
let s_on_b5 = (max(t_gi5_on, t_na5_on) - tb_on)*1e9
let s_off_b0 = (max(t_gi0_off, t_na0_off) - tb_off)*1e9
let s_off_b5 = (max(t_gi5_off, t_na5_off) - tb_off)*1e9
let settle_ns = max(max(s_on_b0, s_on_b5), max(s_off_b0, s_off_b5))
let settle_ratio_b5_b0 = max(s_on_b5, s_off_b5)/max(s_on_b0, s_off_b0)
echo "settle_on_b0_ns = $&s_on_b0"
echo "settle_on_b5_ns = $&s_on_b5"
echo "settle_off_b0_ns = $&s_off_b0"
echo "settle_off_b5_ns = $&s_off_b5"
echo "bank_settle_ns = $&settle_ns"
echo "settle_ratio_b5_b0 = $&settle_ratio_b5_b0"
echo "gi5_before_v = $&gi5_before"
echo "na5_before_v = $&na5_before"
.endc
.end
