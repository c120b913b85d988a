* stub leaf netlist for the runner's tests
.subckt stub_res a b
R1 a b 1k
.ends
