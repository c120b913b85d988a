* coarse_bank: 6-bit binary coarse bank of the LC DCO (cap_mim_m3_1), every bit made of
* "improved differential switched-tuning" units ("Realization of a voltage controlled
* oscillator using 0.35 um SiGe-BiCMOS technology for multi-band applications", section 3.2.3
* "Switch Method", Figure 24): outp - MIM - na - NMOS - nb - MIM - outn, one NMOS spanning the
* MIM pair, its gate, drain and source each fed through a large res_high_po resistor.
*   b = 0: switch OFF: gate at 0 V, drain = source = VDD (reverse-biased, small and
*          well-controlled drain/source junction capacitance);
*   b = 1: switch ON:  gate at VDD, drain = source = 0 V: capacitance added, frequency lower.
* Each bit's drain/source line is the complement of b made here by a CMOS inverter, and its
* gate line is b again through a second inverter (both sized for the bit's feeds).
* Bit k is 2^k identical units: their MIMs and switch are one device each with m = 2^k (the kit
* honours m on these), their bias resistors are 2^k explicit sets (the kit's res_high_po
* ignores m: design review R19).
* R10: off, na/nb sit at VDD plus ~0.8 of the single-ended tank swing with the gate near 0 V,
* beyond a 1.8 V oxide: the switch is the 5 V-rated sky130_fd_pr__nfet_g5v0d10v5 (Lmin 0.5).
* Ports: outp outn b0..b5 (LSB first, 1 = on = more capacitance) vdd vss.
*
* Unit figures (benches/coarse_unit.sp, schematic, by hand 2026-12-22 after R19's fix; one unit
* has one feed set either way, so they match the earlier run; differential, AC at 3.2 GHz,
* 0.9 V common mode):
*        on fF   off fF   step fF   Q on   Q off
*   tt   26.50   11.07    15.43     52.2   117
*   ss   30.59   11.94    18.65     28.5   127    (ss/1.71 V/125 C, cap high: Q on < 40 here)
*   ff   22.74   10.20    12.53     89.6   108
* Whole bank (benches/bank_ratio.sp, schematic, by hand 2026-12-22, differential, AC at
* 3.2 GHz), all on / all off: tt 1681 / 707 fF (on_off_ratio 2.377, Q 47.4 / 118.8);
* ss 1940 / 762 fF (2.546, Q 25.9 / 128.7); ff 1443 / 653 fF (2.211, Q 81.3 / 109.3).
* With the tank rails at the wire-load rule's 54 fF a side (R15): tt 1698 / 724 fF (2.345),
* ss 1957 / 779 (2.512, Q on 26.1), ff 1460 / 670 (2.181) (signoff run of coarse_bank.toml).
* Bias-node settling (benches/coarse_unit.sp, transient, bits 0 and 5 switched together from
* kit buf_2 cells; time from b's 50% crossing until gi and na stay within 1% of vdd of their
* end values), on / off: tt bit 0 113 / 71 ns, bit 5 118 / 74 ns; ss bit 5 141 / 88 ns; ff
* bit 5 101 / 63 ns.  With the earlier deck (one feed set a bit, minimum inverter) bit 5 was
* not within 1% at 298 ns after either edge at tt (bit 0 111 / 70 ns), as R19 found.
* In the DCO (benches/dco_bands_ac.sp, tt, small-signal) the coarse LSB is 13.3 MHz at band
* 0 and 7.5 MHz at band 63; ~10 MHz near 3.2 GHz.

* ---- one unit's devices, and the bias feeds -------------------------------------------------
* The MIMs and the switch of the n units of a bit are one device each with m = n: the kit's
* cap_mim_m3_1 and nfet_g5v0d10v5 honour m (benches/kit_m_check.sp: ratio 4.000 at m = 4).
* The kit's res_high_po_0p35 IGNORES m (same deck: 100.4 kohm at m = 1 and m = 4; design
* review R19), so every unit's three feeds are explicit instances: coarse_bank_feed is one
* unit's three resistors and coarse_bank_feed2..32 are binary trees of it, so bit k carries
* 2^k x 3 res_high_po instances (189 in the bank), as a layout would.  The n units of a bit
* share one gi/na/nb node here, which is exact for identical units on the same lines.
.subckt coarse_bank_sw outp outn gi na nb vss n=1
* MIM pair 5 x 5 um (~53 fF a side at 2 fF/um2 on (w+0.15)(l+0.15)): series pair ~26.5 fF
* differential when the switch is on; sized for a ~15.6 fF on-off step (LSB ~10 MHz)
xcp outp na sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m={n}
xcn outn nb sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m={n}
* switch: nfet_g5v0d10v5 (5 V oxide, R10) at its Lmin 0.5 um; W 90 um (10 fingers of 9 um)
* gives Ron ~ 45 ohm at Vgs = 1.8 V, on-state unit Q ~52 at 3.2 GHz (tt, >= 40 required);
* wider adds off-state drain capacitance and shrinks the on/off ratio (~2.4 at W 90)
xsw na gi nb vss sky130_fd_pr__nfet_g5v0d10v5 w=90 l=0.5 nf=10 m={n}
+ ad={0.29*90/2} as={0.29*90/2} pd={10*(0.29+9)} ps={10*(0.29+9)}
* wire loads of a unit (MIM bottom-plate strap and switch routing): ~4 um of metal1-4 a unit
* at 0.25 fF/um (docs/wire_loads.md; lengths assumed until the bank is drawn)
Cw_na na vss {1f*n}
Cw_nb nb vss {1f*n}
.ends coarse_bank_sw

* one unit's feeds, res_high_po 0.35 x 100 um (~100 kohm): >> |Z| of Cd at 3.2 GHz (~5 kohm)
* so they cost little Q (off-state unit Q 117 at tt), and settle a unit's nodes (~0.1-0.2 pF)
* to 1% in ~110 ns (tt, benches/coarse_unit.sp)
.subckt coarse_bank_feed g ds gi na nb vss
xrg g gi vss sky130_fd_pr__res_high_po_0p35 l=100
xra ds na vss sky130_fd_pr__res_high_po_0p35 l=100
xrb ds nb vss sky130_fd_pr__res_high_po_0p35 l=100
.ends coarse_bank_feed
.subckt coarse_bank_feed2 g ds gi na nb vss
xa g ds gi na nb vss coarse_bank_feed
xb g ds gi na nb vss coarse_bank_feed
.ends coarse_bank_feed2
.subckt coarse_bank_feed4 g ds gi na nb vss
xa g ds gi na nb vss coarse_bank_feed2
xb g ds gi na nb vss coarse_bank_feed2
.ends coarse_bank_feed4
.subckt coarse_bank_feed8 g ds gi na nb vss
xa g ds gi na nb vss coarse_bank_feed4
xb g ds gi na nb vss coarse_bank_feed4
.ends coarse_bank_feed8
.subckt coarse_bank_feed16 g ds gi na nb vss
xa g ds gi na nb vss coarse_bank_feed8
xb g ds gi na nb vss coarse_bank_feed8
.ends coarse_bank_feed16
.subckt coarse_bank_feed32 g ds gi na nb vss
xa g ds gi na nb vss coarse_bank_feed16
xb g ds gi na nb vss coarse_bank_feed16
.ends coarse_bank_feed32

* ---- the units of one bit: devices (m = n) and n explicit feeds ---------------------------
* Ports: outp outn (tank), g (gate bias line = b), ds (drain/source bias line = not b), vss.
* Internal nodes gi, na, nb (the DCO bench probes xcb.xu<k>.gi/na/nb).
.subckt coarse_bank_unit outp outn g ds vss
xs outp outn gi na nb vss coarse_bank_sw n=1
xf g ds gi na nb vss coarse_bank_feed
.ends coarse_bank_unit
.subckt coarse_bank_unit2 outp outn g ds vss
xs outp outn gi na nb vss coarse_bank_sw n=2
xf g ds gi na nb vss coarse_bank_feed2
.ends coarse_bank_unit2
.subckt coarse_bank_unit4 outp outn g ds vss
xs outp outn gi na nb vss coarse_bank_sw n=4
xf g ds gi na nb vss coarse_bank_feed4
.ends coarse_bank_unit4
.subckt coarse_bank_unit8 outp outn g ds vss
xs outp outn gi na nb vss coarse_bank_sw n=8
xf g ds gi na nb vss coarse_bank_feed8
.ends coarse_bank_unit8
.subckt coarse_bank_unit16 outp outn g ds vss
xs outp outn gi na nb vss coarse_bank_sw n=16
xf g ds gi na nb vss coarse_bank_feed16
.ends coarse_bank_unit16
.subckt coarse_bank_unit32 outp outn g ds vss
xs outp outn gi na nb vss coarse_bank_sw n=32
xf g ds gi na nb vss coarse_bank_feed32
.ends coarse_bank_unit32

* ---- plain CMOS inverter for the bit's bias lines; k = number of minimum devices in
* parallel (the kit's nfet_01v8 and pfet_01v8 honour m: benches/kit_m_check.sp)
.subckt coarse_bank_inv a y vdd vss k=1
xmn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m={k}
+ ad={0.29*0.42} as={0.29*0.42} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m={k}
+ ad={0.29*0.84} as={0.29*0.84} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)}
.ends coarse_bank_inv

* ---- the bank ----------------------------------------------------------------------------
* Each bit's lines: d<k> = not b<k> (drain/source feeds) and g<k> = not d<k> (gate feeds),
* each from an inverter of k = max(1, n/2) minimum devices: a bit's line drives n feeds of
* ~100 kohm into ~0.1-0.2 pF each, so with one minimum inverter (~3 kohm) bit 5's 32 units
* settled 2.5 times slower than bit 0 (benches/coarse_unit.sp, tt, b5 from a kit buf_2, before
* this sizing); at n/2 the driver adds a few percent to the feeds' own RC.
.subckt coarse_bank outp outn b0 b1 b2 b3 b4 b5 vdd vss
xi0 b0 d0 vdd vss coarse_bank_inv k=1
xi1 b1 d1 vdd vss coarse_bank_inv k=1
xi2 b2 d2 vdd vss coarse_bank_inv k=2
xi3 b3 d3 vdd vss coarse_bank_inv k=4
xi4 b4 d4 vdd vss coarse_bank_inv k=8
xi5 b5 d5 vdd vss coarse_bank_inv k=16
xj0 d0 g0 vdd vss coarse_bank_inv k=1
xj1 d1 g1 vdd vss coarse_bank_inv k=1
xj2 d2 g2 vdd vss coarse_bank_inv k=2
xj3 d3 g3 vdd vss coarse_bank_inv k=4
xj4 d4 g4 vdd vss coarse_bank_inv k=8
xj5 d5 g5 vdd vss coarse_bank_inv k=16
xu0 outp outn g0 d0 vss coarse_bank_unit
xu1 outp outn g1 d1 vss coarse_bank_unit2
xu2 outp outn g2 d2 vss coarse_bank_unit4
xu3 outp outn g3 d3 vss coarse_bank_unit8
xu4 outp outn g4 d4 vss coarse_bank_unit16
xu5 outp outn g5 d5 vss coarse_bank_unit32
* wire loads (docs/wire_loads.md): the two tank rails across the bank, ~300 um of wide metal5
* each at 0.18 fF/um; each bit's drain and gate lines from its driver to its units, metal1-4 at
* 0.25 fF/um over 8, 8, 12, 16, 24 and 40 um for bits 0 to 5 (lengths assumed until the bank
* is drawn; the units' own straps are in Cw_na / Cw_nb)
Cw_outp outp vss 54f
Cw_outn outn vss 54f
Cw_d0 d0 vss 2f
Cw_d1 d1 vss 2f
Cw_d2 d2 vss 3f
Cw_d3 d3 vss 4f
Cw_d4 d4 vss 6f
Cw_d5 d5 vss 10f
Cw_g0 g0 vss 2f
Cw_g1 g1 vss 2f
Cw_g2 g2 vss 3f
Cw_g3 g3 vss 4f
Cw_g4 g4 vss 6f
Cw_g5 g5 vss 10f
.ends coarse_bank
