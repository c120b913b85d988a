* bias: start-up and currents of the beta-multiplier bias on a fast and a slow supply ramp.
* Two copies of spice/bias.sp, each on its own supply: a fast ramp (0 to vdd in 10 ns) and a
* slow ramp (0 to vdd in 200 us), each source through 1 ohm and a 100 pF decoupling capacitor
* (real supply impedance).  Each output is loaded like the real load: ib_dco by the W 10 / L 1
* NMOS diode of dco_core's tail mirror (xmdio), ib_div by the W 4 / L 0.3 NMOS diode of
* div2_cml's tails (XMBD), through a 0 V meter.  Run at tt, ss, ff by the
* runner (the corner sets the temperature: tt 25 C, ss 125 C, ff -40 C).
* Prints ib_dco_ua, ib_div_ua, bias_power_mw (slow-ramp copy, at the end), the same for the
* fast-ramp copy, and started = 1 when all four outputs of both copies carry more than half
* of the 50 uA nominal after their ramps, else 0; vdd_start_v is the supply at which the
* slow-ramp copy's ib_div first passes 25 uA.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/bias.sp

.param tfast=10n
.param tslow=200u

* ---- fast ramp ----
vdf sf 0 pwl(0 0 1u 0 {1u+tfast} {vdd})
rdf sf vf 1
cdf vf 0 100p
vpf vf vbf 0
xbf vbf 0 ibd_f ibv_f bias
vmdf ibd_f ldf 0
vmvf ibv_f lvf 0
xldf ldf ldf 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad={0.29*10} as={0.29*10} pd={2*(10+0.29)} ps={2*(10+0.29)}
xlvf lvf lvf 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad={0.29*4} as={0.29*4} pd={2*(4+0.29)} ps={2*(4+0.29)}
Cw_ldf ldf 0 20f
Cw_lvf lvf 0 20f
* ---- slow ramp ----
vds ss 0 pwl(0 0 1u 0 {1u+tslow} {vdd})
rds ss vs 1
cds vs 0 100p
vps vs vbs 0
xbs vbs 0 ibd_s ibv_s bias
vmds ibd_s lds 0
vmvs ibv_s lvs 0
xlds lds lds 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad={0.29*10} as={0.29*10} pd={2*(10+0.29)} ps={2*(10+0.29)}
xlvs lvs lvs 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad={0.29*4} as={0.29*4} pd={2*(4+0.29)} ps={2*(4+0.29)}
Cw_lds lds 0 20f
Cw_lvs lvs 0 20f

.tran 10n 231u 0 50n
.control
run
* fast-ramp copy: settled values ~20 us after its ramp (mean over 20 to 22 us); the block's
* power from its own supply pin (meters vpf, vps sit after the decoupling)
meas tran idf_f avg i(vmdf) from=20u to=22u
meas tran ivf_f avg i(vmvf) from=20u to=22u
meas tran isup_f avg i(vpf) from=20u to=22u
meas tran vsup_f avg v(vbf) from=20u to=22u
* slow-ramp copy: at the end, ~28 us after its ramp
meas tran idf_s avg i(vmds) from=228u to=230u
meas tran ivf_s avg i(vmvs) from=228u to=230u
meas tran isup_s avg i(vps) from=228u to=230u
meas tran vsup_s avg v(vbs) from=228u to=230u
* the supply at which the slow-ramp copy's ib_div first passes 25 uA (half its nominal)
let t_on = -1
meas tran t_on when i(vmvs)=25u rise=1
if t_on < 0
  echo "Error: the slow-ramp copy never reached 25 uA"
end
meas tran vdd_on find v(vs) at=$&t_on
let ib_dco_ua = idf_s*1e6
let ib_div_ua = ivf_s*1e6
let bias_power_mw = isup_s*vsup_s*1e3
let ib_dco_fast_ua = idf_f*1e6
let ib_div_fast_ua = ivf_f*1e6
let bias_power_fast_mw = isup_f*vsup_f*1e3
let vdd_start_v = vdd_on
let started = 0
if (ib_dco_ua > 25) and (ib_div_ua > 25) and (ib_dco_fast_ua > 25) and (ib_div_fast_ua > 25)
  let started = 1
end
print ib_dco_ua ib_div_ua bias_power_mw ib_dco_fast_ua ib_div_fast_ua bias_power_fast_mw vdd_start_v started
.endc
.end
