* run_error: a MOSFET with a model that doesn't exist; ngspice must fail (test of the runner)
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
vdd vdd 0 {vdd}
M1 vdd vdd 0 0 no_such_model w=1u l=1u
.tran 10p 1n
.end
