* dco_core: complementary cross-coupled negative-resistance core of the LC DCO.
* Ports: outp outn vdd vss ibias.
* ibias: the bias block SOURCES a current into the diode-connected NMOS mn_dio here;
* nominal ibias = 50 uA, mirrored x90 to a ~4.5 mA tail (<= 5 mA budget).
* PMOS pair from vdd, NMOS pair to the tail node, NMOS tail mirror to vss.
* Start-up loop gain -Re(Ycore)/Re(Ytank) = gm_neg*Rp at the small-signal resonance
* (benches/dco_startup.sp, bias from spice/bias.sp):
*   tt  band 0: 3.56 (Rp 235 ohm, gm_neg 15.1 mS)   band 63: 2.24 (Rp 147 ohm)
*   ss  band 0: 2.82 (Rp 222 ohm, gm_neg 12.7 mS)   band 63: 1.59 (Rp 125 ohm: the lowest Q,
*       all 63 ss switches on at Q ~28)
*   at the band that holds 3.2 GHz: ss band 13: 2.39 (Rp 188 ohm, 12.7 mS); tt band 27: 2.81;
*   ff band 43: 3.34
* Large signal (benches/dco_tune.sp, I min): tt band 24: 1.05 V differential peak, tail
* 4.35 mA, DCO supply 4.37 mA, 7.86 mW; ss band 14: 1.01 V, 4.54 mA, 7.79 mW; ff band 41:
* 1.07 V, 4.37 mA, 8.27 mW.
.subckt dco_core outp outn vdd vss ibias
* tail mirror: diode 1 unit, tail 90 units of W 5 / L 0.5 (L > 2*Lmin for output resistance
* and matching; the tail carries no RF, speed is not needed).  W 5 keeps Vov ~0.2 V at 50 uA
* so the tail stays saturated at ~0.2 V drain (W 2 gave Vgs 0.95 V and a triode tail).
xmdio ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=1
+ ad={0.29*5} as={0.29*5} pd={2*(5+0.29)} ps={2*(5+0.29)}
xmtail tail ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=90
+ ad={0.29*5} as={0.29*5} pd={2*(5+0.29)} ps={2*(5+0.29)}
* NMOS cross-coupled pair: LVT, W 120 / L 0.3 (2*Lmin), 24 fingers of 5 um: a standard-Vt
* NMOS (Vt ~0.66 V) plus a PMOS leave no headroom in the complementary stack at 1.71 V; W 120
* for gm ~16.5 mS at ~2 mA (ss/125 C, .op in benches/dco_startup.sp); W 60 gave 9.9 mS and a
* triode tail at ss (loop gain 1.13)
xmn1 outp outn tail vss sky130_fd_pr__nfet_01v8_lvt w=120 l=0.3 nf=24
+ ad={0.29*120/2} as={0.29*120/2} pd={24*(0.29+5)} ps={24*(0.29+5)}
xmn2 outn outp tail vss sky130_fd_pr__nfet_01v8_lvt w=120 l=0.3 nf=24
+ ad={0.29*120/2} as={0.29*120/2} pd={24*(0.29+5)} ps={24*(0.29+5)}
* PMOS cross-coupled pair: LVT (the standard pfet_01v8 has |Vt| ~0.94 V at these fingers),
* W 240 / L 0.35 = Lmin of pfet_01v8_lvt (48 fingers of 5 um): the PMOS has the lower gm/ID
* (~4.8 at ss), so it is twice the NMOS width; 2*Lmin (0.7) would halve its gm per area and
* double its capacitance, which the tank's start-up margin at ss can't afford
xmp1 outp outn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=240 l=0.35 nf=48
+ ad={0.29*240/2} as={0.29*240/2} pd={48*(0.29+5)} ps={48*(0.29+5)}
xmp2 outn outp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=240 l=0.35 nf=48
+ ad={0.29*240/2} as={0.29*240/2} pd={48*(0.29+5)} ps={48*(0.29+5)}
* wire loads
Cw_outp outp vss 10f
Cw_outn outn vss 10f
Cw_tail tail vss 20f
Cw_ibias ibias vss 5f
.ends dco_core
