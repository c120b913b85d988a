* coarse_bank: 6-bit binary coarse bank of the LC DCO (cap_mim_m3_1), every bit made of
* "improved differential switched-tuning" units ("Realization of a voltage controlled
* oscillator using 0.35 um SiGe-BiCMOS technology for multi-band applications", section 3.2.3
* "Switch Method", Figure 24): outp - MIM - na - NMOS - nb - MIM - outn, one NMOS spanning the
* MIM pair, its gate, drain and source each fed through a large res_high_po resistor.
*   b = 0: switch OFF: gate at 0 V, drain = source = VDD (reverse-biased, small and
*          well-controlled drain/source junction capacitance);
*   b = 1: switch ON:  gate at VDD, drain = source = 0 V: capacitance added, frequency lower.
* Ports: outp outn  the tank (through bank_metal in dco.sp)
*        b0..b5     band code from the logic's buffers, LSB first, 1 = on = more capacitance
*        vdd vss
* Each bit's drain/source line is the complement of b made here by a CMOS inverter, and its
* gate line is b again through a second inverter.  Bit k is 2^k identical units, each its own
* instance with its own bias nodes, as drawn (layout/coarse_bank.py draws this bank; netgen
* matches the two, and the benches simulate the extracted netlist).

* UNIT: ITS MIM PAIR, ITS SWITCH AND ITS THREE FEEDS
* Every unit is its own instance with its own gi/na/nb nodes, named at the bank's level so that
* a probe reads the same node here and in the extracted netlist.  The kit's res_high_po_0p35
* ignores m (design review R19), and no device here uses m.  Ports: outp outn (tank), g (gate
* line = b), ds (drain/source line = not b), gi na nb (the unit's bias nodes), vss.
.subckt coarse_bank_unit outp outn g ds gi na nb vss
* MIM pair 5 x 5 um (~53 fF a side at 2 fF/um2 on (w+0.15)(l+0.15)): a series pair of ~26.5 fF
* differential when the switch is on, for a ~15.6 fF on-off step (LSB ~10 MHz).  The top plate
* (first terminal) faces the tank, the bottom plate (met3, more parasitic) the switch.
xcp outp na sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcn outn nb sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* switch: nfet_g5v0d10v5 at its Lmin 0.5 um: off, na/nb sit at VDD plus ~0.8 of the
* single-ended tank swing with the gate near 0 V, beyond a 1.8 V oxide (design review R10).
* W 50 um (10 fingers of 5 um), Ron ~80 ohm at Vgs = 1.8 V: width trades the on-state Q against
* the on/off ratio, since the drawn fingers' interdigitated li and met1 stripes couple drain to
* source, ~1 fF a finger, on top of the junctions; 50 is the widest width tried that keeps the
* drawn bank's on/off ratio over the row's 2.0 at ff.  Its all-on Q is under the 40 planned at
* ss (coarse_q_ss, signoff's pending list).
xsw na gi nb vss sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 nf=10
+ ad={0.29*50/2} as={0.29*50/2} pd={10*(0.29+5)} ps={10*(0.29+5)}
* feeds: res_high_po 0.35 x 100 um, ~100 kohm, >> |Z| of Cd at 3.2 GHz (~5 kohm), so they cost
* little Q, and still settle a unit's nodes to 1% within ~0.15 us (with the drivers below)
xrg g gi vss sky130_fd_pr__res_high_po_0p35 l=100
xra ds na vss sky130_fd_pr__res_high_po_0p35 l=100
xrb ds nb vss sky130_fd_pr__res_high_po_0p35 l=100
.ends coarse_bank_unit

* BIAS-LINE INVERTER
* k minimum devices in parallel (the kit's nfet_01v8 and pfet_01v8 honour m, as
* benches/kit_m_check.sp shows; drawn as k fingers, which netgen merges)
.subckt coarse_bank_inv a y vdd vss k=1
xmn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m={k}
+ ad={0.29*0.42} as={0.29*0.42} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m={k}
+ ad={0.29*0.84} as={0.29*0.84} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)}
.ends coarse_bank_inv

* THE BANK
* Eight rows of eight unit slots, as drawn: row 0 holds bits 0, 1 and 2 (1 + 2 + 4 units, one
* slot empty), row 1 bit 3, rows 2-3 bit 4, rows 4-7 bit 5.  Each row has its own drivers: for
* each of its bits, d = not b (drain/source feeds) and g = not d (gate feeds), each an inverter
* of k = max(1, n/2) minimum devices for the row's n units of that bit.  A line drives n feeds
* of ~100 kohm into ~0.1-0.2 pF each: at k = n/2 the driver adds a few percent to the feeds'
* own RC, where one minimum inverter (~3 kohm) would make bit 5 settle ~2.5 times slower than
* bit 0.  A bit spread over rows (4 and 5) has one line pair a row (d5a .. d5d), the same
* load a driver as one line of the whole bit driven by the rows' drivers together.
* No wire loads here: this netlist is the schematic that netgen matches to the drawn bank, and
* the benches simulate the extracted netlist, which carries the drawn wiring.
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
