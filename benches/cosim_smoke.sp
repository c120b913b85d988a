* cosim_smoke: the logic (rtl/, Verilator library build/rtl/cosim_top.so made by `make rtl`)
* inside ngspice through d_cosim, with adc_bridge inputs and dac_bridge outputs into kit buffers.
* Runs the logic alone (no analog block): ref_clk 100 MHz and rst_n from sources with 50 ps
* edges through 100 ohm and 5 fF; early is a fixed pattern with the same edges, changing on the
* falling ref edge as the retimed detector output does: 1 until 197 ns, then 0.  Presets (DC
* lines into adc_bridge): k = kp (4), band = bandp (37), icode = icp (2048), hold_wide = 1,
* div32 = 0.  Outputs phi, plo, icode, band, gear, lock go through dac_bridge (20 ps edges)
* into sky130_fd_sc_hd__buf_2 cells loaded by 10 fF each; the checks read the buffer outputs.
* Timing: ref rises at 2 ns + n*10 ns; rst_n rises at 24 ns, so the first I decision is the
* 7th rising edge after it (92 ns; rtl/cosim_ports.md): 11 decisions of early = 1 (92..192 ns)
* then 10 of early = 0 (202..292 ns).
* Checks (each printed as name = number; a wrong value prints an Error line, and the runner
* fails): at 15 ns (in reset) the presets: icode = 2048, band = 37, phi = 68+4k = 84,
* plo = 68-4k = 52, gear = 1; at 91 ns icode = 2048 still; at 196 ns icode = 2048 + 8*11 =
* 2136 (wide KI: 8 LSB per decision) and phi - plo = 8k = 32; at 296 ns icode = 2136 - 80 =
* 2056; lock = 0 throughout the samples (no lock can be reached in 30 cycles).
* Doesn't run: the analog blocks, the narrow gear, lock detection (tests/rtl covers those).
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param kp=4 bandp=37 icp=2048
vdd vdd 0 {vdd}

* ---- sources with real edges (50 ps) through 100 ohm, 5 fF at the bridge input
vref ref_s 0 pulse(0 {vdd} 2n 50p 50p 4.95n 10n)
rref ref_s ref_clk_a 100
cref ref_clk_a 0 5f
vrst rst_s 0 pwl(0 0 24n 0 24.05n {vdd})
rrst rst_s rst_n_a 100
crst rst_n_a 0 5f
vearly early_s 0 pwl(0 {vdd} 197n {vdd} 197.05n 0)
rearly early_s early_a 100
cearly early_a 0 5f
* ---- constant lines (no edges): div32 = 0, hold_wide = 1, the presets
vdiv div32_a 0 0
vhold hold_wide_a 0 {vdd}
vk0 k0_a 0 {vdd*(floor(kp/1)-2*floor(kp/2))}
vk1 k1_a 0 {vdd*(floor(kp/2)-2*floor(kp/4))}
vk2 k2_a 0 {vdd*(floor(kp/4)-2*floor(kp/8))}
vk3 k3_a 0 {vdd*(floor(kp/8)-2*floor(kp/16))}
vk4 k4_a 0 {vdd*(floor(kp/16)-2*floor(kp/32))}
vbp0 bp0_a 0 {vdd*(floor(bandp/1)-2*floor(bandp/2))}
vbp1 bp1_a 0 {vdd*(floor(bandp/2)-2*floor(bandp/4))}
vbp2 bp2_a 0 {vdd*(floor(bandp/4)-2*floor(bandp/8))}
vbp3 bp3_a 0 {vdd*(floor(bandp/8)-2*floor(bandp/16))}
vbp4 bp4_a 0 {vdd*(floor(bandp/16)-2*floor(bandp/32))}
vbp5 bp5_a 0 {vdd*(floor(bandp/32)-2*floor(bandp/64))}
vip0 ip0_a 0 {vdd*(floor(icp/1)-2*floor(icp/2))}
vip1 ip1_a 0 {vdd*(floor(icp/2)-2*floor(icp/4))}
vip2 ip2_a 0 {vdd*(floor(icp/4)-2*floor(icp/8))}
vip3 ip3_a 0 {vdd*(floor(icp/8)-2*floor(icp/16))}
vip4 ip4_a 0 {vdd*(floor(icp/16)-2*floor(icp/32))}
vip5 ip5_a 0 {vdd*(floor(icp/32)-2*floor(icp/64))}
vip6 ip6_a 0 {vdd*(floor(icp/64)-2*floor(icp/128))}
vip7 ip7_a 0 {vdd*(floor(icp/128)-2*floor(icp/256))}
vip8 ip8_a 0 {vdd*(floor(icp/256)-2*floor(icp/512))}
vip9 ip9_a 0 {vdd*(floor(icp/512)-2*floor(icp/1024))}
vip10 ip10_a 0 {vdd*(floor(icp/1024)-2*floor(icp/2048))}
vip11 ip11_a 0 {vdd*(floor(icp/2048)-2*floor(icp/4096))}

* ---- bridges and the logic.  Bridge delays and edges set explicitly (the default is 1 ns).
.model adc_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model dac_logic dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise=20p t_fall=20p)
* delay: the logic's clock-to-output, 200 ps (an estimate for kit flip-flops, not from the flow)
.model logic d_cosim simulation="$ROOT/build/rtl/cosim_top.so" delay=200p
aadc [
+ ref_clk_a rst_n_a early_a div32_a hold_wide_a k0_a k1_a k2_a k3_a k4_a
+ bp0_a bp1_a bp2_a bp3_a bp4_a bp5_a ip0_a ip1_a ip2_a ip3_a
+ ip4_a ip5_a ip6_a ip7_a ip8_a ip9_a ip10_a ip11_a ]
+ [
+ ref_clk_d rst_n_d early_d div32_d hold_wide_d k0_d k1_d k2_d k3_d k4_d
+ bp0_d bp1_d bp2_d bp3_d bp4_d bp5_d ip0_d ip1_d ip2_d ip3_d
+ ip4_d ip5_d ip6_d ip7_d ip8_d ip9_d ip10_d ip11_d ] adc_logic
acosim [
+ ref_clk_d rst_n_d early_d div32_d hold_wide_d k0_d k1_d k2_d k3_d k4_d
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
+ phi0_d phi1_d phi2_d phi3_d phi4_d phi5_d phi6_d plo0_d plo1_d plo2_d
+ plo3_d plo4_d plo5_d plo6_d ic0_d ic1_d ic2_d ic3_d ic4_d ic5_d
+ ic6_d ic7_d ic8_d ic9_d ic10_d ic11_d band0_d band1_d band2_d band3_d
+ band4_d band5_d gear_d lock_d ]
+ [
+ phi0_x phi1_x phi2_x phi3_x phi4_x phi5_x phi6_x plo0_x plo1_x plo2_x
+ plo3_x plo4_x plo5_x plo6_x ic0_x ic1_x ic2_x ic3_x ic4_x ic5_x
+ ic6_x ic7_x ic8_x ic9_x ic10_x ic11_x band0_x band1_x band2_x band3_x
+ band4_x band5_x gear_x lock_x ] dac_logic

* ---- kit buffers, each loaded by 10 fF (a bank line's input estimate)
xb_phi0 phi0_x 0 0 vdd vdd phi0 sky130_fd_sc_hd__buf_2
cl_phi0 phi0 0 10f
xb_phi1 phi1_x 0 0 vdd vdd phi1 sky130_fd_sc_hd__buf_2
cl_phi1 phi1 0 10f
xb_phi2 phi2_x 0 0 vdd vdd phi2 sky130_fd_sc_hd__buf_2
cl_phi2 phi2 0 10f
xb_phi3 phi3_x 0 0 vdd vdd phi3 sky130_fd_sc_hd__buf_2
cl_phi3 phi3 0 10f
xb_phi4 phi4_x 0 0 vdd vdd phi4 sky130_fd_sc_hd__buf_2
cl_phi4 phi4 0 10f
xb_phi5 phi5_x 0 0 vdd vdd phi5 sky130_fd_sc_hd__buf_2
cl_phi5 phi5 0 10f
xb_phi6 phi6_x 0 0 vdd vdd phi6 sky130_fd_sc_hd__buf_2
cl_phi6 phi6 0 10f
xb_plo0 plo0_x 0 0 vdd vdd plo0 sky130_fd_sc_hd__buf_2
cl_plo0 plo0 0 10f
xb_plo1 plo1_x 0 0 vdd vdd plo1 sky130_fd_sc_hd__buf_2
cl_plo1 plo1 0 10f
xb_plo2 plo2_x 0 0 vdd vdd plo2 sky130_fd_sc_hd__buf_2
cl_plo2 plo2 0 10f
xb_plo3 plo3_x 0 0 vdd vdd plo3 sky130_fd_sc_hd__buf_2
cl_plo3 plo3 0 10f
xb_plo4 plo4_x 0 0 vdd vdd plo4 sky130_fd_sc_hd__buf_2
cl_plo4 plo4 0 10f
xb_plo5 plo5_x 0 0 vdd vdd plo5 sky130_fd_sc_hd__buf_2
cl_plo5 plo5 0 10f
xb_plo6 plo6_x 0 0 vdd vdd plo6 sky130_fd_sc_hd__buf_2
cl_plo6 plo6 0 10f
xb_ic0 ic0_x 0 0 vdd vdd ic0 sky130_fd_sc_hd__buf_2
cl_ic0 ic0 0 10f
xb_ic1 ic1_x 0 0 vdd vdd ic1 sky130_fd_sc_hd__buf_2
cl_ic1 ic1 0 10f
xb_ic2 ic2_x 0 0 vdd vdd ic2 sky130_fd_sc_hd__buf_2
cl_ic2 ic2 0 10f
xb_ic3 ic3_x 0 0 vdd vdd ic3 sky130_fd_sc_hd__buf_2
cl_ic3 ic3 0 10f
xb_ic4 ic4_x 0 0 vdd vdd ic4 sky130_fd_sc_hd__buf_2
cl_ic4 ic4 0 10f
xb_ic5 ic5_x 0 0 vdd vdd ic5 sky130_fd_sc_hd__buf_2
cl_ic5 ic5 0 10f
xb_ic6 ic6_x 0 0 vdd vdd ic6 sky130_fd_sc_hd__buf_2
cl_ic6 ic6 0 10f
xb_ic7 ic7_x 0 0 vdd vdd ic7 sky130_fd_sc_hd__buf_2
cl_ic7 ic7 0 10f
xb_ic8 ic8_x 0 0 vdd vdd ic8 sky130_fd_sc_hd__buf_2
cl_ic8 ic8 0 10f
xb_ic9 ic9_x 0 0 vdd vdd ic9 sky130_fd_sc_hd__buf_2
cl_ic9 ic9 0 10f
xb_ic10 ic10_x 0 0 vdd vdd ic10 sky130_fd_sc_hd__buf_2
cl_ic10 ic10 0 10f
xb_ic11 ic11_x 0 0 vdd vdd ic11 sky130_fd_sc_hd__buf_2
cl_ic11 ic11 0 10f
xb_band0 band0_x 0 0 vdd vdd band0 sky130_fd_sc_hd__buf_2
cl_band0 band0 0 10f
xb_band1 band1_x 0 0 vdd vdd band1 sky130_fd_sc_hd__buf_2
cl_band1 band1 0 10f
xb_band2 band2_x 0 0 vdd vdd band2 sky130_fd_sc_hd__buf_2
cl_band2 band2 0 10f
xb_band3 band3_x 0 0 vdd vdd band3 sky130_fd_sc_hd__buf_2
cl_band3 band3 0 10f
xb_band4 band4_x 0 0 vdd vdd band4 sky130_fd_sc_hd__buf_2
cl_band4 band4 0 10f
xb_band5 band5_x 0 0 vdd vdd band5 sky130_fd_sc_hd__buf_2
cl_band5 band5 0 10f
xb_gear gear_x 0 0 vdd vdd gear sky130_fd_sc_hd__buf_2
cl_gear gear 0 10f
xb_lock lock_x 0 0 vdd vdd lock sky130_fd_sc_hd__buf_2
cl_lock lock 0 10f

.control
tran 10p 300n 0 20p
meas tran vdd_v find v(vdd) at=1n
let vth = vdd_v / 2
let nerr = 0
* sample times and expected codes (-1: not checked)
compose ts     values 15e-9 91e-9 196e-9 296e-9
compose x_ic   values 2048 2048 2136 2056
compose x_band values 37 37 37 37
compose x_phi  values 84 84 84 84
compose x_plo  values 52 52 52 52
compose x_gear values 1 1 1 1
compose x_lock values 0 0 0 0
let j = 0
while j lt 4
  let tj = ts[j]
  let s_ic = 0
  let i = 0
  while i lt 12
    let b = -1
    meas tran b find v(ic$&i) at=$&tj
    if b lt 0
      echo Error: cosim_smoke: measure of ic$&i failed
      let nerr = nerr + 1
    end
    let s_ic = s_ic + (b gt vth) * 2^i
    let i = i + 1
  end
  let s_phi = 0
  let s_plo = 0
  let i = 0
  while i lt 7
    let b = -1
    let c = -1
    meas tran b find v(phi$&i) at=$&tj
    meas tran c find v(plo$&i) at=$&tj
    if (b lt 0) or (c lt 0)
      echo Error: cosim_smoke: measure of phi$&i / plo$&i failed
      let nerr = nerr + 1
    end
    let s_phi = s_phi + (b gt vth) * 2^i
    let s_plo = s_plo + (c gt vth) * 2^i
    let i = i + 1
  end
  let s_band = 0
  let i = 0
  while i lt 6
    let b = -1
    meas tran b find v(band$&i) at=$&tj
    if b lt 0
      echo Error: cosim_smoke: measure of band$&i failed
      let nerr = nerr + 1
    end
    let s_band = s_band + (b gt vth) * 2^i
    let i = i + 1
  end
  let b = -1
  let c = -1
  meas tran b find v(gear) at=$&tj
  meas tran c find v(lock) at=$&tj
  if (b lt 0) or (c lt 0)
    echo Error: cosim_smoke: measure of gear / lock failed
    let nerr = nerr + 1
  end
  let s_gear = b gt vth
  let s_lock = c gt vth
  let tns = tj * 1e9
  let step = s_phi - s_plo
  echo "t_ns_$&j = $&tns"
  echo "icode_$&j = $&s_ic"
  echo "phi_$&j = $&s_phi"
  echo "plo_$&j = $&s_plo"
  echo "p_step_$&j = $&step"
  echo "band_$&j = $&s_band"
  echo "gear_$&j = $&s_gear"
  echo "lock_$&j = $&s_lock"
  let e = x_ic[j]
  if s_ic ne e
    echo Error: cosim_smoke: icode $&s_ic at $&tns ns, want $&e
    let nerr = nerr + 1
  end
  let e = x_band[j]
  if s_band ne e
    echo Error: cosim_smoke: band $&s_band at $&tns ns, want $&e
    let nerr = nerr + 1
  end
  let e = x_phi[j]
  if s_phi ne e
    echo Error: cosim_smoke: phi $&s_phi at $&tns ns, want $&e
    let nerr = nerr + 1
  end
  let e = x_plo[j]
  if s_plo ne e
    echo Error: cosim_smoke: plo $&s_plo at $&tns ns, want $&e
    let nerr = nerr + 1
  end
  let e = x_gear[j]
  if s_gear ne e
    echo Error: cosim_smoke: gear $&s_gear at $&tns ns, want $&e
    let nerr = nerr + 1
  end
  let e = x_lock[j]
  if s_lock ne e
    echo Error: cosim_smoke: lock $&s_lock at $&tns ns, want $&e
    let nerr = nerr + 1
  end
  let j = j + 1
end
echo "cosim_errors = $&nerr"
.endc
.end
