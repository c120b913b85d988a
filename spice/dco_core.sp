* dco_core: complementary cross-coupled negative-resistance core of the LC DCO.
* Ports: outp outn vdd vss ibias.
* ibias: the bias block SOURCES a current into the diode-connected NMOS mn_dio here;
* nominal ibias = 50 uA, mirrored x84 to a ~4.2 mA tail (<= 5 mA budget).
* PMOS pair from vdd, NMOS pair to the tail node, NMOS tail mirror to vss.
.subckt dco_core outp outn vdd vss ibias
* tail mirror: diode 1 unit, tail 84 units of W 2 / L 0.5 (L > 2*Lmin for output resistance
* and matching; the tail carries no RF, speed is not needed)
xmdio ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=1
+ ad={0.29*2} as={0.29*2} pd={2*(2+0.29)} ps={2*(2+0.29)}
xmtail tail ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=84
+ ad={0.29*2} as={0.29*2} pd={2*(2+0.29)} ps={2*(2+0.29)}
* NMOS cross-coupled pair: LVT, W 40 / L 0.3 (2*Lmin): a standard-Vt NMOS (Vt ~0.66 V) plus a
* PMOS leave no headroom in the complementary stack at 1.71 V; gm ~ 15 mS at ~2.1 mA (tt)
xmn1 outp outn tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.3 nf=8
+ ad={0.29*40/2} as={0.29*40/2} pd={8*(0.29+5)} ps={8*(0.29+5)}
xmn2 outn outp tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.3 nf=8
+ ad={0.29*40/2} as={0.29*40/2} pd={8*(0.29+5)} ps={8*(0.29+5)}
* PMOS cross-coupled pair: LVT (the standard pfet_01v8 has |Vt| ~0.94 V at these fingers),
* W 100 / L 0.35 = Lmin of pfet_01v8_lvt: 2*Lmin would add ~200 fF a side for no gain here
xmp1 outp outn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 nf=20
+ ad={0.29*100/2} as={0.29*100/2} pd={20*(0.29+5)} ps={20*(0.29+5)}
xmp2 outn outp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 nf=20
+ ad={0.29*100/2} as={0.29*100/2} pd={20*(0.29+5)} ps={20*(0.29+5)}
* wire loads
Cw_outp outp vss 10f
Cw_outn outn vss 10f
Cw_tail tail vss 20f
Cw_ibias ibias vss 5f
.ends dco_core
