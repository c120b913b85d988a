* gmid: gm/ID sizing tables of the kit's core devices (nfet_01v8, pfet_01v8, nfet_01v8_lvt)
* at L = 0.15, 0.3 and 0.5 um.  DC sweep of |VGS| from 0 to vdd at |VDS| = vdd/2, W = 2 um,
* one finger, source and bulk tied (NMOS bulk at vss, PMOS bulk at vdd).  For every device the
* sweep saves gm, gds, ID and Cgg; tools/gmid_tables.py turns them into gm/ID, ID/W,
* fT = gm/(2 pi Cgg) and gm/gds against VGS (docs/gmid_tables.md, docs/img/gmid.png).
* Figures are schematic (no wiring), at the corner the runner's header sets.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

.param wdev=2

vdd vdd 0 {vdd}
* the sweep runs a unit source from 0 to 1; the NMOS gate is vdd times it, so the deck
* follows the corner's supply with no hard-coded value
vsw sw 0 0
egn gn 0 vol='vdd*v(sw)'
* PMOS gate follows vdd - VGS so that one sweep covers all nine devices
egp gp 0 vol='vdd - v(gn)'
vdn dn 0 {vdd/2}
vdp dp 0 {vdd/2}

* nfet_01v8
xn15 dn gn 0 0 sky130_fd_pr__nfet_01v8 w={wdev} l=0.15 ad={0.29*wdev} as={0.29*wdev} pd={2*(wdev+0.29)} ps={2*(wdev+0.29)}
xn30 dn gn 0 0 sky130_fd_pr__nfet_01v8 w={wdev} l=0.30 ad={0.29*wdev} as={0.29*wdev} pd={2*(wdev+0.29)} ps={2*(wdev+0.29)}
xn50 dn gn 0 0 sky130_fd_pr__nfet_01v8 w={wdev} l=0.50 ad={0.29*wdev} as={0.29*wdev} pd={2*(wdev+0.29)} ps={2*(wdev+0.29)}
* pfet_01v8 (drain at vdd/2, i.e. |VDS| = vdd/2)
xp15 dp gp vdd vdd sky130_fd_pr__pfet_01v8 w={wdev} l=0.15 ad={0.29*wdev} as={0.29*wdev} pd={2*(wdev+0.29)} ps={2*(wdev+0.29)}
xp30 dp gp vdd vdd sky130_fd_pr__pfet_01v8 w={wdev} l=0.30 ad={0.29*wdev} as={0.29*wdev} pd={2*(wdev+0.29)} ps={2*(wdev+0.29)}
xp50 dp gp vdd vdd sky130_fd_pr__pfet_01v8 w={wdev} l=0.50 ad={0.29*wdev} as={0.29*wdev} pd={2*(wdev+0.29)} ps={2*(wdev+0.29)}
* nfet_01v8_lvt (kit minimum L 0.15 um)
xl15 dn gn 0 0 sky130_fd_pr__nfet_01v8_lvt w={wdev} l=0.15 ad={0.29*wdev} as={0.29*wdev} pd={2*(wdev+0.29)} ps={2*(wdev+0.29)}
xl30 dn gn 0 0 sky130_fd_pr__nfet_01v8_lvt w={wdev} l=0.30 ad={0.29*wdev} as={0.29*wdev} pd={2*(wdev+0.29)} ps={2*(wdev+0.29)}
xl50 dn gn 0 0 sky130_fd_pr__nfet_01v8_lvt w={wdev} l=0.50 ad={0.29*wdev} as={0.29*wdev} pd={2*(wdev+0.29)} ps={2*(wdev+0.29)}

.control
save v(gn)
+ @m.xn15.msky130_fd_pr__nfet_01v8[gm] @m.xn15.msky130_fd_pr__nfet_01v8[gds] @m.xn15.msky130_fd_pr__nfet_01v8[id] @m.xn15.msky130_fd_pr__nfet_01v8[cgg]
+ @m.xn30.msky130_fd_pr__nfet_01v8[gm] @m.xn30.msky130_fd_pr__nfet_01v8[gds] @m.xn30.msky130_fd_pr__nfet_01v8[id] @m.xn30.msky130_fd_pr__nfet_01v8[cgg]
+ @m.xn50.msky130_fd_pr__nfet_01v8[gm] @m.xn50.msky130_fd_pr__nfet_01v8[gds] @m.xn50.msky130_fd_pr__nfet_01v8[id] @m.xn50.msky130_fd_pr__nfet_01v8[cgg]
+ @m.xp15.msky130_fd_pr__pfet_01v8[gm] @m.xp15.msky130_fd_pr__pfet_01v8[gds] @m.xp15.msky130_fd_pr__pfet_01v8[id] @m.xp15.msky130_fd_pr__pfet_01v8[cgg]
+ @m.xp30.msky130_fd_pr__pfet_01v8[gm] @m.xp30.msky130_fd_pr__pfet_01v8[gds] @m.xp30.msky130_fd_pr__pfet_01v8[id] @m.xp30.msky130_fd_pr__pfet_01v8[cgg]
+ @m.xp50.msky130_fd_pr__pfet_01v8[gm] @m.xp50.msky130_fd_pr__pfet_01v8[gds] @m.xp50.msky130_fd_pr__pfet_01v8[id] @m.xp50.msky130_fd_pr__pfet_01v8[cgg]
+ @m.xl15.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xl15.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xl15.msky130_fd_pr__nfet_01v8_lvt[id] @m.xl15.msky130_fd_pr__nfet_01v8_lvt[cgg]
+ @m.xl30.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xl30.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xl30.msky130_fd_pr__nfet_01v8_lvt[id] @m.xl30.msky130_fd_pr__nfet_01v8_lvt[cgg]
+ @m.xl50.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xl50.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xl50.msky130_fd_pr__nfet_01v8_lvt[id] @m.xl50.msky130_fd_pr__nfet_01v8_lvt[cgg]
dc vsw 0 1 0.005
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata gmid.dat v(gn)
+ @m.xn15.msky130_fd_pr__nfet_01v8[gm] @m.xn15.msky130_fd_pr__nfet_01v8[gds] @m.xn15.msky130_fd_pr__nfet_01v8[id] @m.xn15.msky130_fd_pr__nfet_01v8[cgg]
+ @m.xn30.msky130_fd_pr__nfet_01v8[gm] @m.xn30.msky130_fd_pr__nfet_01v8[gds] @m.xn30.msky130_fd_pr__nfet_01v8[id] @m.xn30.msky130_fd_pr__nfet_01v8[cgg]
+ @m.xn50.msky130_fd_pr__nfet_01v8[gm] @m.xn50.msky130_fd_pr__nfet_01v8[gds] @m.xn50.msky130_fd_pr__nfet_01v8[id] @m.xn50.msky130_fd_pr__nfet_01v8[cgg]
+ @m.xp15.msky130_fd_pr__pfet_01v8[gm] @m.xp15.msky130_fd_pr__pfet_01v8[gds] @m.xp15.msky130_fd_pr__pfet_01v8[id] @m.xp15.msky130_fd_pr__pfet_01v8[cgg]
+ @m.xp30.msky130_fd_pr__pfet_01v8[gm] @m.xp30.msky130_fd_pr__pfet_01v8[gds] @m.xp30.msky130_fd_pr__pfet_01v8[id] @m.xp30.msky130_fd_pr__pfet_01v8[cgg]
+ @m.xp50.msky130_fd_pr__pfet_01v8[gm] @m.xp50.msky130_fd_pr__pfet_01v8[gds] @m.xp50.msky130_fd_pr__pfet_01v8[id] @m.xp50.msky130_fd_pr__pfet_01v8[cgg]
+ @m.xl15.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xl15.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xl15.msky130_fd_pr__nfet_01v8_lvt[id] @m.xl15.msky130_fd_pr__nfet_01v8_lvt[cgg]
+ @m.xl30.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xl30.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xl30.msky130_fd_pr__nfet_01v8_lvt[id] @m.xl30.msky130_fd_pr__nfet_01v8_lvt[cgg]
+ @m.xl50.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xl50.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xl50.msky130_fd_pr__nfet_01v8_lvt[id] @m.xl50.msky130_fd_pr__nfet_01v8_lvt[cgg]
let npts = length(v(gn))
print npts
.endc
.end
