* coil: differential tank inductor of the LC DCO as a pi model (a passive outside the drawn
* cells; the kit has no coil model, so plain R, L and C model it).
* Ports: outp outn vss.  L total 1.00 nH between outp and outn, split in two halves around an
* internal mid node (symmetric); series R for Q = 10 at 3.2 GHz: R = 2*pi*3.2e9*1.0n/10 =
* 20.1 ohm / 10 = 2.01 ohm, split 1.005 ohm a half.  At each end an oxide capacitance to a
* substrate node and a substrate resistance to vss (estimates for a ~200 um octagonal
* two-turn top-metal coil: 40 fF oxide, 300 ohm substrate a side).
* L = 1.0 nH: 2.47 pF differential at 3.2 GHz, the tank the fine banks are sized for.
.subckt coil outp outn vss
* HALF COILS
* series loss R for Q = 10 at 3.2 GHz
l_p outp lp_r 0.5n
r_p lp_r mid 1.005
l_n mid ln_r 0.5n
r_n ln_r outn 1.005

* SUBSTRATE
* oxide capacitance under each end, then substrate resistance to vss
c_oxp outp subp 40f
r_subp subp vss 300
c_oxn outn subn 40f
r_subn subn vss 300
.ends coil
