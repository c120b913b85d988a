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
* Bit k is 2^k identical units, each its own instance with its own bias nodes, as drawn
* (layout/coarse_bank.py draws this bank; netgen matches the two).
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
* The drawn bank (layout/coarse_bank.py; bank bench on Magic's extraction, signoff run of
* signoff/coarse_bank.toml, 2026-12-22), all on / all off, W 50: tt 1841 / 829 fF
* (on_off_ratio 2.220, Q 26.4 / 84.9), ss 2081 / 883 (2.357, Q on 13.9), ff 1606 / 775 (2.073,
* Q on 47.1).  At W 90 it read 1.770 / 1.866 / 1.674 (tt / ss / ff), under the row's 2.0: the
* extraction adds, a unit, ~8.7 fF between na and nb (the li and met1 stripes of the switch's
* ten fingers), 4 to 5 fF from gi to each, 3 to 5 fF from each to the substrate, and 2.6 fF a
* side between each MIM's plates beyond its capm (docs/failures.md).
* The figures above this block are of the schematic at W 90, before the bank was drawn.
* This netlist at W 90 without wire loads: tt 1671 / 687 fF (2.434, by hand).
* Bias-node settling (benches/coarse_unit.sp, transient, bits 0 and 5 switched together from
* kit buf_2 cells; time from b's 50% crossing until gi and na stay within 1% of vdd of their
* end values), on / off: tt bit 0 113 / 71 ns, bit 5 118 / 74 ns; ss bit 5 141 / 88 ns; ff
* bit 5 101 / 63 ns.  With the earlier deck (one feed set a bit, minimum inverter) bit 5 was
* not within 1% at 298 ns after either edge at tt (bit 0 111 / 70 ns), as R19 found.
* In the DCO (benches/dco_bands_ac.sp, tt, small-signal) the coarse LSB is 13.3 MHz at band
* 0 and 7.5 MHz at band 63; ~10 MHz near 3.2 GHz.

* ---- one unit: its MIM pair, its switch and its three feeds ------------------------------
* Every unit is its own instance with its own gi/na/nb nodes, as drawn (layout/coarse_bank.py):
* netgen matches the layout unit by unit, and the extracted netlist, not this one, is what the
* benches simulate.  The kit's res_high_po_0p35 ignores m (design review R19), and no device
* here uses m.  Ports: outp outn (tank), g (gate line = b), ds (drain/source line = not b),
* gi na nb (the unit's bias nodes, named at the bank's level so that a probe reads the same
* node in this netlist and in the extracted one), vss.
.subckt coarse_bank_unit outp outn g ds gi na nb vss
* MIM pair 5 x 5 um (~53 fF a side at 2 fF/um2 on (w+0.15)(l+0.15)): series pair ~26.5 fF
* differential when the switch is on; sized for a ~15.6 fF on-off step (LSB ~10 MHz).  The top
* plate (first terminal) faces the tank, the bottom plate (met3, more parasitic) the switch.
xcp outp na sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcn outn nb sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* switch: nfet_g5v0d10v5 (5 V oxide, R10) at its Lmin 0.5 um; W 50 um (10 fingers of 5 um),
* Ron ~ 80 ohm at Vgs = 1.8 V.  Width trades the on-state Q against the on/off ratio: once
* drawn, the fingers' interdigitated li and met1 stripes couple drain to source, ~1 fF a
* finger, on top of the junctions, and the drawn bank read 1.77 / 1.67 / 1.87 (tt / ff / ss)
* at W 90 against the row's 2.0; W 70 1.83 at ff, W 60 1.93, W 50 2.07 (bank bench on Magic's
* extraction at each width, 2026-12-22).  At W 50 the bank's all-on Q is 26 (tt) and 14 (ss),
* under the 40 planned (signoff/pending: coarse_q_ss)
xsw na gi nb vss sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 nf=10
+ ad={0.29*50/2} as={0.29*50/2} pd={10*(0.29+5)} ps={10*(0.29+5)}
* feeds, res_high_po 0.35 x 100 um (~100 kohm): >> |Z| of Cd at 3.2 GHz (~5 kohm) so they cost
* little Q (off-state unit Q 117 at W 90, 58 at W 50, tt), and settle a unit's nodes to 1% in
* ~110 ns at W 90, ~71 ns at W 50 (tt, benches/coarse_unit.sp, schematic)
xrg g gi vss sky130_fd_pr__res_high_po_0p35 l=100
xra ds na vss sky130_fd_pr__res_high_po_0p35 l=100
xrb ds nb vss sky130_fd_pr__res_high_po_0p35 l=100
.ends coarse_bank_unit

* ---- plain CMOS inverter for the bit's bias lines; k = number of minimum devices in
* parallel (the kit's nfet_01v8 and pfet_01v8 honour m: benches/kit_m_check.sp; drawn as k
* fingers, which netgen merges)
.subckt coarse_bank_inv a y vdd vss k=1
xmn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m={k}
+ ad={0.29*0.42} as={0.29*0.42} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m={k}
+ ad={0.29*0.84} as={0.29*0.84} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)}
.ends coarse_bank_inv

* ---- the bank ----------------------------------------------------------------------------
* Eight rows of eight unit slots, as drawn: row 0 holds bits 0, 1 and 2 (1 + 2 + 4 units, one
* slot empty), row 1 bit 3, rows 2-3 bit 4, rows 4-7 bit 5.  Each row has its own drivers: for
* each of its bits, d = not b (drain/source feeds) and g = not d (gate feeds), each an inverter
* of k = max(1, n/2) minimum devices for the row's n units of that bit.  A line drives n feeds
* of ~100 kohm into ~0.1-0.2 pF each, so with one minimum inverter (~3 kohm) bit 5's 32 units
* settled 2.5 times slower than bit 0 (benches/coarse_unit.sp, tt, b5 from a kit buf_2, before
* this sizing); at n/2 the driver adds a few percent to the feeds' own RC.  A bit spread over
* rows (4 and 5) has one line pair a row (d5a .. d5d), the same load a driver as one line of
* the whole bit driven by the rows' drivers together.
* No wire loads here: this netlist is the schematic that netgen matches to the drawn bank, and
* the benches simulate the extracted netlist, which carries the drawn wiring (the Cw_*
* estimates of the schematic until the bank was drawn are in git history).
.subckt coarse_bank outp outn b0 b1 b2 b3 b4 b5 vdd vss
* row 0
xi0 b0 d0 vdd vss coarse_bank_inv k=1
xj0 d0 g0 vdd vss coarse_bank_inv k=1
xu0_0 outp outn g0 d0 gi0_0 na0_0 nb0_0 vss coarse_bank_unit
xi1 b1 d1 vdd vss coarse_bank_inv k=1
xj1 d1 g1 vdd vss coarse_bank_inv k=1
xu1_0 outp outn g1 d1 gi1_0 na1_0 nb1_0 vss coarse_bank_unit
xu1_1 outp outn g1 d1 gi1_1 na1_1 nb1_1 vss coarse_bank_unit
xi2 b2 d2 vdd vss coarse_bank_inv k=2
xj2 d2 g2 vdd vss coarse_bank_inv k=2
xu2_0 outp outn g2 d2 gi2_0 na2_0 nb2_0 vss coarse_bank_unit
xu2_1 outp outn g2 d2 gi2_1 na2_1 nb2_1 vss coarse_bank_unit
xu2_2 outp outn g2 d2 gi2_2 na2_2 nb2_2 vss coarse_bank_unit
xu2_3 outp outn g2 d2 gi2_3 na2_3 nb2_3 vss coarse_bank_unit
* row 1
xi3 b3 d3 vdd vss coarse_bank_inv k=4
xj3 d3 g3 vdd vss coarse_bank_inv k=4
xu3_0 outp outn g3 d3 gi3_0 na3_0 nb3_0 vss coarse_bank_unit
xu3_1 outp outn g3 d3 gi3_1 na3_1 nb3_1 vss coarse_bank_unit
xu3_2 outp outn g3 d3 gi3_2 na3_2 nb3_2 vss coarse_bank_unit
xu3_3 outp outn g3 d3 gi3_3 na3_3 nb3_3 vss coarse_bank_unit
xu3_4 outp outn g3 d3 gi3_4 na3_4 nb3_4 vss coarse_bank_unit
xu3_5 outp outn g3 d3 gi3_5 na3_5 nb3_5 vss coarse_bank_unit
xu3_6 outp outn g3 d3 gi3_6 na3_6 nb3_6 vss coarse_bank_unit
xu3_7 outp outn g3 d3 gi3_7 na3_7 nb3_7 vss coarse_bank_unit
* row 2
xi4a b4 d4a vdd vss coarse_bank_inv k=4
xj4a d4a g4a vdd vss coarse_bank_inv k=4
xu4_0 outp outn g4a d4a gi4_0 na4_0 nb4_0 vss coarse_bank_unit
xu4_1 outp outn g4a d4a gi4_1 na4_1 nb4_1 vss coarse_bank_unit
xu4_2 outp outn g4a d4a gi4_2 na4_2 nb4_2 vss coarse_bank_unit
xu4_3 outp outn g4a d4a gi4_3 na4_3 nb4_3 vss coarse_bank_unit
xu4_4 outp outn g4a d4a gi4_4 na4_4 nb4_4 vss coarse_bank_unit
xu4_5 outp outn g4a d4a gi4_5 na4_5 nb4_5 vss coarse_bank_unit
xu4_6 outp outn g4a d4a gi4_6 na4_6 nb4_6 vss coarse_bank_unit
xu4_7 outp outn g4a d4a gi4_7 na4_7 nb4_7 vss coarse_bank_unit
* row 3
xi4b b4 d4b vdd vss coarse_bank_inv k=4
xj4b d4b g4b vdd vss coarse_bank_inv k=4
xu4_8 outp outn g4b d4b gi4_8 na4_8 nb4_8 vss coarse_bank_unit
xu4_9 outp outn g4b d4b gi4_9 na4_9 nb4_9 vss coarse_bank_unit
xu4_10 outp outn g4b d4b gi4_10 na4_10 nb4_10 vss coarse_bank_unit
xu4_11 outp outn g4b d4b gi4_11 na4_11 nb4_11 vss coarse_bank_unit
xu4_12 outp outn g4b d4b gi4_12 na4_12 nb4_12 vss coarse_bank_unit
xu4_13 outp outn g4b d4b gi4_13 na4_13 nb4_13 vss coarse_bank_unit
xu4_14 outp outn g4b d4b gi4_14 na4_14 nb4_14 vss coarse_bank_unit
xu4_15 outp outn g4b d4b gi4_15 na4_15 nb4_15 vss coarse_bank_unit
* row 4
xi5a b5 d5a vdd vss coarse_bank_inv k=4
xj5a d5a g5a vdd vss coarse_bank_inv k=4
xu5_0 outp outn g5a d5a gi5_0 na5_0 nb5_0 vss coarse_bank_unit
xu5_1 outp outn g5a d5a gi5_1 na5_1 nb5_1 vss coarse_bank_unit
xu5_2 outp outn g5a d5a gi5_2 na5_2 nb5_2 vss coarse_bank_unit
xu5_3 outp outn g5a d5a gi5_3 na5_3 nb5_3 vss coarse_bank_unit
xu5_4 outp outn g5a d5a gi5_4 na5_4 nb5_4 vss coarse_bank_unit
xu5_5 outp outn g5a d5a gi5_5 na5_5 nb5_5 vss coarse_bank_unit
xu5_6 outp outn g5a d5a gi5_6 na5_6 nb5_6 vss coarse_bank_unit
xu5_7 outp outn g5a d5a gi5_7 na5_7 nb5_7 vss coarse_bank_unit
* row 5
xi5b b5 d5b vdd vss coarse_bank_inv k=4
xj5b d5b g5b vdd vss coarse_bank_inv k=4
xu5_8 outp outn g5b d5b gi5_8 na5_8 nb5_8 vss coarse_bank_unit
xu5_9 outp outn g5b d5b gi5_9 na5_9 nb5_9 vss coarse_bank_unit
xu5_10 outp outn g5b d5b gi5_10 na5_10 nb5_10 vss coarse_bank_unit
xu5_11 outp outn g5b d5b gi5_11 na5_11 nb5_11 vss coarse_bank_unit
xu5_12 outp outn g5b d5b gi5_12 na5_12 nb5_12 vss coarse_bank_unit
xu5_13 outp outn g5b d5b gi5_13 na5_13 nb5_13 vss coarse_bank_unit
xu5_14 outp outn g5b d5b gi5_14 na5_14 nb5_14 vss coarse_bank_unit
xu5_15 outp outn g5b d5b gi5_15 na5_15 nb5_15 vss coarse_bank_unit
* row 6
xi5c b5 d5c vdd vss coarse_bank_inv k=4
xj5c d5c g5c vdd vss coarse_bank_inv k=4
xu5_16 outp outn g5c d5c gi5_16 na5_16 nb5_16 vss coarse_bank_unit
xu5_17 outp outn g5c d5c gi5_17 na5_17 nb5_17 vss coarse_bank_unit
xu5_18 outp outn g5c d5c gi5_18 na5_18 nb5_18 vss coarse_bank_unit
xu5_19 outp outn g5c d5c gi5_19 na5_19 nb5_19 vss coarse_bank_unit
xu5_20 outp outn g5c d5c gi5_20 na5_20 nb5_20 vss coarse_bank_unit
xu5_21 outp outn g5c d5c gi5_21 na5_21 nb5_21 vss coarse_bank_unit
xu5_22 outp outn g5c d5c gi5_22 na5_22 nb5_22 vss coarse_bank_unit
xu5_23 outp outn g5c d5c gi5_23 na5_23 nb5_23 vss coarse_bank_unit
* row 7
xi5d b5 d5d vdd vss coarse_bank_inv k=4
xj5d d5d g5d vdd vss coarse_bank_inv k=4
xu5_24 outp outn g5d d5d gi5_24 na5_24 nb5_24 vss coarse_bank_unit
xu5_25 outp outn g5d d5d gi5_25 na5_25 nb5_25 vss coarse_bank_unit
xu5_26 outp outn g5d d5d gi5_26 na5_26 nb5_26 vss coarse_bank_unit
xu5_27 outp outn g5d d5d gi5_27 na5_27 nb5_27 vss coarse_bank_unit
xu5_28 outp outn g5d d5d gi5_28 na5_28 nb5_28 vss coarse_bank_unit
xu5_29 outp outn g5d d5d gi5_29 na5_29 nb5_29 vss coarse_bank_unit
xu5_30 outp outn g5d d5d gi5_30 na5_30 nb5_30 vss coarse_bank_unit
xu5_31 outp outn g5d d5d gi5_31 na5_31 nb5_31 vss coarse_bank_unit
.ends coarse_bank
