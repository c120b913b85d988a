* coarse_unit: one improved differential switched-tuning unit of spice/coarse_bank.sp
* (coarse_bank_unit) at 3.2 GHz: differential on-state and off-state capacitance and Q.
* Runs: one AC point at 3.2 GHz on two copies of the unit, one ON (g = VDD, d/s = 0 through the
* bank's own inverter) and one OFF (g = 0, d/s = VDD), each driven differentially by an AC
* source of 0.5 V a side through a real 50 ohm source resistance at each port; Y = I/V at the
* unit's ports, C = Im(Y)/w, Q = Im(Y)/Re(Y).  The control lines are DC through 1 kohm.
* Doesn't run: large-signal effects (the DCO bench, benches/dco_tune.sp, sees those), mismatch.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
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
xon onp onn bon dson 0 coarse_bank_unit
* OFF unit
voffp soffp 0 dc 0.9 ac 0.5
voffn soffn 0 dc 0.9 ac 0.5 180
roffp soffp offp 50
roffn soffn offn 50
xoff offp offn boff dsoff 0 coarse_bank_unit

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
.endc
.end
