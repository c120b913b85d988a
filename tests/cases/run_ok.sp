* run_ok: a divider that runs cleanly and prints its figures (test of the runner)
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../spice/bias.sp
.param rtop=1k
vdd vdd 0 {vdd}
X1 vdd mid stub_res
R2 mid 0 {rtop}
.op
.control
run
let vmid = v(mid)
echo "vmid = $&vmid"
.endc
.end
