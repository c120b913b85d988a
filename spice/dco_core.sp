* dco_core: complementary cross-coupled negative-resistance core of the LC DCO.
* Ports: outp outn vdd vss ibias.
* ibias: the bias block SOURCES a current into the diode-connected NMOS mn_dio here;
* nominal ibias = 50 uA, mirrored x90 to a ~4.5 mA tail (<= 5 mA budget).
* PMOS pair from vdd, NMOS pair to the tail node, NMOS tail mirror to vss.
* Start-up loop gain -Re(Ycore)/Re(Ytank) = gm_neg*Rp at the small-signal resonance
* (benches/dco_startup.sp, bias from spice/bias.sp; before the tail gate filter):
*   tt  band 0: 3.56 (Rp 235 ohm, gm_neg 15.1 mS)   band 63: 2.24 (Rp 147 ohm)
*   ss  band 0: 2.82 (Rp 222 ohm, gm_neg 12.7 mS)   band 63: 1.59 (Rp 125 ohm: the lowest Q,
*       all 63 ss switches on at Q ~28)
*   at the band that holds 3.2 GHz: ss band 13: 2.39 (Rp 188 ohm, 12.7 mS); tt band 27: 2.81;
*   ff band 43: 3.34
* With the tail gate filter and the W 10 / L 1 tail (benches/dco_startup.sp, schematic,
* 2026-12-22): tt band 27: 2.81 (tail 4.36 mA at .op, tail drain 0.35 V, gate 0.78 V);
* ss band 13: 2.38 and band 63: 1.62 (tail 4.52 mA, drain 0.27 V); ff band 43: 3.37 (4.36 mA,
* drain 0.46 V).
* Large signal (benches/dco_tune.sp, I min, before the filter): tt band 24: 1.05 V differential
* peak, tail 4.35 mA, DCO supply 4.37 mA, 7.86 mW; ss band 14: 1.01 V, 4.54 mA, 7.79 mW; ff
* band 41: 1.07 V, 4.37 mA, 8.27 mW.
* Before/after the filter and the longer tail, benches/dco_isf.sp's window before the kicks (I
* code 2048, P 68; by hand, schematic, 2026-12-22; differential peak, DCO supply current, f):
*   tt band 27: 1.017 V, 4.38 mA, 3.1942 GHz  ->  1.067 V, 4.59 mA, 3.1878 GHz
*   ss band 13: 0.993 V, 4.56 mA, 3.1866 GHz  ->  1.045 V, 4.78 mA, 3.1802 GHz
*   ff band 43: 1.046 V, 4.38 mA, 3.2111 GHz  ->  1.098 V, 4.63 mA, 3.2041 GHz
* (the L 1 tail mirrors closer to its ratio, +5% current; f moves down 6 to 10 MHz: the
* blocks bench's band table re-measures it).  The amplitude now settles within ~8 ns of the
* start kick (tt: 1.066 V at 7.8 ns, 1.067 V at 29 ns); before, the kick's overshoot decayed
* through the tail gate with tau ~4.5 ns (1.04 V at 6 ns to 1.015 V at 25 ns).
* Power-up: with the first filter (10 Mohm, pole 1.19 kHz) the tail current reached 50% in
* 294 us and settled within 1% in 835 us at tt (ss 337 / 1011 us; ff 250 / 690 us) after a
* 10 ns supply ramp (benches/dco_startup.sp, copy S), far beyond the logic's SETTLE; the
* 125 kohm filter now (pole ~100 kHz) and SETTLE = 1000 cycles: see tail_settle_us in that
* bench.
.subckt dco_core outp outn vdd vss ibias
* tail mirror: diode 1 unit, tail 90 units of W 10 / L 1 (was W 5 / L 0.5 until the noise
* estimate of 2026-12-22: the tail's own flicker was the second source, L(1 MHz) -93.5 dBc/Hz;
* W*L x4 cuts its 1/f current noise ~4x (~6 dB) at the same W/L, so the same Vov ~0.2 V and
* drain headroom; L 1 also raises the output resistance).  The tail carries no RF, speed is
* not needed; the tail node's added drain/overlap capacitance is harmless at 2 f0 here.
* (The filter below turned out to do most of it: the "tail" group's -93.5 dBc/Hz was mostly
* the diode's own noise copied x90; with both, the group reads -114.7 dBc/Hz at 1 MHz,
* dunestrobe/noise.py, tt, schematic, 2026-12-22.)
xmdio ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 m=1
+ ad={0.29*10} as={0.29*10} pd={2*(10+0.29)} ps={2*(10+0.29)}
xmtail tail tg vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 m=90
+ ad={0.29*10} as={0.29*10} pd={2*(10+0.29)} ps={2*(10+0.29)}
* tail gate filter: R from the diode (ibias) to the tail gates (tg), C from tg to vss.
* The bias block's noise reached the tank x90 through this mirror (L(1 MHz) -86.5 dBc/Hz, 1.67
* of the 1.80 ps rms estimate at tt without a filter).  First attempt (2026-12-22): 10 Mohm,
* pole 1.19 kHz: 0.249 ps rms, but the tail took 835 us to settle within 1% at power-up (tt),
* against the logic's SETTLE.  Now: one res_high_po_0p35 of l 135 um, ~125 kohm (325 ohm/sq),
* pole ~100 kHz with the C below: -20 dB at 1 MHz, where the loop (bandwidth ~6 MHz) stops
* suppressing the DCO's noise; tau ~1.6 us: within 1% 9.5 / 11.3 / 8.2 us after a supply ramp at
* tt / ss / ff (benches/dco_startup.sp, 2026-12-22), inside the logic's SETTLE of 1500 cycles (15 us).  Its own thermal noise, sqrt(4kTR) ~45 nV/rtHz, is filtered by the
* same pole.  No DC current flows (gates only).
xrf0 ibias tg vss sky130_fd_pr__res_high_po_0p35 l=135
* C: four MIMs 30 x 30 um (~1.8 pF each, ~7.4 pF) in parallel with the 90 tail gates
* (Cgg 5.0 pF at the .op): ~12.4 pF; with 10 Mohm the pole read 1.19 kHz (.ac by hand, tt,
* 2026-12-22); with 125 kohm ~100 kHz.
xcf0 tg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf1 tg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf2 tg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf3 tg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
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
* wire loads (docs/wire_loads.md): the pairs' drains to the tank rails, ~55 um of metal5 a
* side at 0.18 fF/um; the tail node across the 90 tail devices, ~80 um of metal1-4 at
* 0.25 fF/um; ibias from the block's edge to the diode, ~20 um at 0.25 fF/um
Cw_outp outp vss 10f
Cw_outn outn vss 10f
Cw_tail tail vss 20f
Cw_ibias ibias vss 5f
* Cw_tg: the tail gates' route, ~40 um x 0.25 fF/um (docs/wire_loads.md)
Cw_tg tg vss 10f
.ends dco_core
