* prep: a deck for prepare()'s test, never simulated
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../spice/dco_core.sp
.include ../../spice/bias.sp
.include stub_cells.spice
.param x=1
R1 a 0 {x}
.end
