* kit_m_check: which kit primitives honour the instance multiplier m here (design review R19).
* Each primitive at m = 1 and m = 4 (and the resistor also as 4 explicit instances in
* parallel), read by one .op (resistor, MOS currents at |Vgs| = |Vds| = vdd) and one AC point
* at 1 GHz (MIM capacitance).  Prints <prim>_m1, <prim>_m4 (ohm, F or A) and
* <prim>_m_ratio = value(m=4)/value(m=1) as a conductance-like ratio (4 = m honoured, 1 =
* ignored); the resistor's explicit group res_x4_ratio is the control with a known answer (4).
* The bench blocks (dunestrobe.dco.m_check) fails if a primitive that spice/ groups with m
* reads a ratio outside 4 +- 2%.
* Run here (2026-12-22, tt, schematic, by hand): res_m_ratio 1.000 (m IGNORED, 100.4 kohm
* either way), res_x4_ratio 4.000, mim 4.000, nfet_g5v0d10v5 4.000, nfet_01v8 4.000,
* pfet_01v8 4.000.  CPU 0.5 s (user+sys) at tt.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

* resistor res_high_po_0p35, l = 100 (the coarse bank's feed): 1 V across, current read
vr1 r1 0 1
xr1 r1 0 0 sky130_fd_pr__res_high_po_0p35 l=100
vr4 r4 0 1
xr4 r4 0 0 sky130_fd_pr__res_high_po_0p35 l=100 m=4
vrx rx 0 1
xrxa rx 0 0 sky130_fd_pr__res_high_po_0p35 l=100
xrxb rx 0 0 sky130_fd_pr__res_high_po_0p35 l=100
xrxc rx 0 0 sky130_fd_pr__res_high_po_0p35 l=100
xrxd rx 0 0 sky130_fd_pr__res_high_po_0p35 l=100
* MIM cap_mim_m3_1 5 x 5 um (the coarse unit's): 1 V AC, current read at 1 GHz
vc1 c1 0 dc 0 ac 1
xc1 c1 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
vc4 c4 0 dc 0 ac 1
xc4 c4 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=4
* nfet_g5v0d10v5 W 9 / L 0.5 (one finger of the coarse switch), Vgs = Vds = vdd
vg1 g1 0 {vdd}
xg1 g1 g1 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=9 l=0.5
vg4 g4 0 {vdd}
xg4 g4 g4 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=9 l=0.5 m=4
* nfet_01v8 W 5 / L 0.5 (the DCO tail's unit), Vgs = Vds = vdd
vn1 n1 0 {vdd}
xn1 n1 n1 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5
vn4 n4 0 {vdd}
xn4 n4 n4 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=4
* pfet_01v8 W 0.84 / L 0.15 (the bank inverter's), Vgs = Vds = -vdd
vp1 p1 0 {vdd}
xp1 0 0 p1 p1 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
vp4 p4 0 {vdd}
xp4 0 0 p4 p4 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=4

.control
op
let res_m1 = 1/abs(i(vr1))
let res_m4 = 1/abs(i(vr4))
let res_x4 = 1/abs(i(vrx))
let res_m_ratio = res_m1/res_m4
let res_x4_ratio = res_m1/res_x4
let nfet_g5v0d10v5_m1 = abs(i(vg1))
let nfet_g5v0d10v5_m4 = abs(i(vg4))
let nfet_g5v0d10v5_m_ratio = nfet_g5v0d10v5_m4/nfet_g5v0d10v5_m1
let nfet_01v8_m1 = abs(i(vn1))
let nfet_01v8_m4 = abs(i(vn4))
let nfet_01v8_m_ratio = nfet_01v8_m4/nfet_01v8_m1
let pfet_01v8_m1 = abs(i(vp1))
let pfet_01v8_m4 = abs(i(vp4))
let pfet_01v8_m_ratio = pfet_01v8_m4/pfet_01v8_m1
echo "res_high_po_0p35_m1 = $&res_m1"
echo "res_high_po_0p35_m4 = $&res_m4"
echo "res_high_po_0p35_x4 = $&res_x4"
echo "res_high_po_0p35_m_ratio = $&res_m_ratio"
echo "res_high_po_0p35_x4_ratio = $&res_x4_ratio"
echo "nfet_g5v0d10v5_m1 = $&nfet_g5v0d10v5_m1"
echo "nfet_g5v0d10v5_m4 = $&nfet_g5v0d10v5_m4"
echo "nfet_g5v0d10v5_m_ratio = $&nfet_g5v0d10v5_m_ratio"
echo "nfet_01v8_m1 = $&nfet_01v8_m1"
echo "nfet_01v8_m4 = $&nfet_01v8_m4"
echo "nfet_01v8_m_ratio = $&nfet_01v8_m_ratio"
echo "pfet_01v8_m1 = $&pfet_01v8_m1"
echo "pfet_01v8_m4 = $&pfet_01v8_m4"
echo "pfet_01v8_m_ratio = $&pfet_01v8_m_ratio"
ac lin 1 1e9 1e9
let cap_mim_m3_1_m1 = real(abs(imag(i(vc1)))/(2*pi*1e9))
let cap_mim_m3_1_m4 = real(abs(imag(i(vc4)))/(2*pi*1e9))
let cap_mim_m3_1_m_ratio = cap_mim_m3_1_m4/cap_mim_m3_1_m1
echo "cap_mim_m3_1_m1 = $&cap_mim_m3_1_m1"
echo "cap_mim_m3_1_m4 = $&cap_mim_m3_1_m4"
echo "cap_mim_m3_1_m_ratio = $&cap_mim_m3_1_m_ratio"
.endc
.end
