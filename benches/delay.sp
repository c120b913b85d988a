* delay: fan-out-of-4 inverter delay table against supply and corner.
* Two chains, each of five stages where every stage drives four copies of itself (one in the
* chain, three dummies): the kit's sky130_fd_sc_hd__inv_1 and an own inverter of nfet_01v8
* W 0.84 um / pfet_01v8 W 1.68 um at L 0.15 um.  A pulse source with 40 ps edges feeds each chain
* through a 1 kohm source resistance and two shaping stages; the delay is taken at stage 3 (its
* input edge made by a FO4 stage, its load four real gates), the mean of the rising and falling
* output edges, 50% to 50%.  tools/gmid_tables.py runs it at tt, ss, ff and vdd -5%, 0, +5%.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.subckt owninv a y vdd vss
* own inverter: Wp/Wn = 2 for a near-even rise and fall (gm/ID table: pfet ID/W about half
* the nfet's at the same |VGS|)
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad={0.29*0.84} as={0.29*0.84} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)}
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad={0.29*1.68} as={0.29*1.68} pd={2*(1.68+0.29)} ps={2*(1.68+0.29)}
.ends owninv

.subckt kfo4 a y vdd vss
* one kit inv_1 stage loaded by three dummy inv_1 (the fourth load is the next chain stage)
x0 a vss vss vdd vdd y sky130_fd_sc_hd__inv_1
x1 y vss vss vdd vdd d1 sky130_fd_sc_hd__inv_1
x2 y vss vss vdd vdd d2 sky130_fd_sc_hd__inv_1
x3 y vss vss vdd vdd d3 sky130_fd_sc_hd__inv_1
.ends kfo4

.subckt ofo4 a y vdd vss
x0 a y vdd vss owninv
x1 y d1 vdd vss owninv
x2 y d2 vdd vss owninv
x3 y d3 vdd vss owninv
.ends ofo4

vdd vdd 0 {vdd}
vin src 0 pulse(0 {vdd} 0.2n 40p 40p 1.46n 3n)
rsrc src in 1k
* kit chain
xk1 in k1 vdd 0 kfo4
xk2 k1 k2 vdd 0 kfo4
xk3 k2 k3 vdd 0 kfo4
xk4 k3 k4 vdd 0 kfo4
xk5 k4 k5 vdd 0 kfo4
* own chain
xo1 in o1 vdd 0 ofo4
xo2 o1 o2 vdd 0 ofo4
xo3 o2 o3 vdd 0 ofo4
xo4 o3 o4 vdd 0 ofo4
xo5 o4 o5 vdd 0 ofo4
* wire estimates between stages (short local routing, ~0.2 fF/um over ~5 um)
Cw_k3 k3 0 1f
Cw_o3 o3 0 1f

.tran 1p 3.2n
.control
run
let vh = 0.5*v(vdd)[0]
let v2 = 0.2*v(vdd)[0]
let v8 = 0.8*v(vdd)[0]
* sentinels: a failed measure must not leave a number behind
let tk_hl = -1
let tk_lh = -1
let to_hl = -1
let to_lh = -1
let tk_tr = -1
let to_tr = -1
meas tran tk_hl trig v(k2) val=$&vh rise=1 targ v(k3) val=$&vh fall=1
meas tran tk_lh trig v(k2) val=$&vh fall=1 targ v(k3) val=$&vh rise=1
meas tran to_hl trig v(o2) val=$&vh rise=1 targ v(o3) val=$&vh fall=1
meas tran to_lh trig v(o2) val=$&vh fall=1 targ v(o3) val=$&vh rise=1
meas tran tk_tr trig v(k3) val=$&v2 rise=1 targ v(k3) val=$&v8 rise=1
meas tran to_tr trig v(o3) val=$&v2 rise=1 targ v(o3) val=$&v8 rise=1
if (tk_hl < 0) or (tk_lh < 0) or (to_hl < 0) or (to_lh < 0) or (tk_tr < 0) or (to_tr < 0)
  echo "Error: a delay measure failed"
  quit 1
end
let fo4_kit_ps = (tk_hl + tk_lh)/2*1e12
let fo4_own_ps = (to_hl + to_lh)/2*1e12
let fo4_kit_hl_ps = tk_hl*1e12
let fo4_kit_lh_ps = tk_lh*1e12
let fo4_own_hl_ps = to_hl*1e12
let fo4_own_lh_ps = to_lh*1e12
let rise_kit_ps = tk_tr*1e12
let rise_own_ps = to_tr*1e12
print fo4_kit_ps fo4_own_ps fo4_kit_hl_ps fo4_kit_lh_ps fo4_own_hl_ps fo4_own_lh_ps rise_kit_ps rise_own_ps
.endc
.end
