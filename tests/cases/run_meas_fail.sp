* run_meas_fail: a .meas whose level the signal never reaches (test of the runner)
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
vdd vdd 0 {vdd}
V1 a 0 pulse(0 {vdd} 100p 50p 50p 400p 1n)
R1 a 0 1k
.tran 5p 3n
.meas tran t_ok when v(a)={vdd/2} rise=1
.meas tran t_never when v(a)={2*vdd} rise=1
.end
