* coarse_bank: 6-bit binary coarse bank of the LC DCO (cap_mim_m3_1), every bit made of
* "improved differential switched-tuning" units ("Realization of a voltage controlled
* oscillator using 0.35 um SiGe-BiCMOS technology for multi-band applications", section 3.2.3
* "Switch Method", Figure 24): outp - MIM - na - NMOS - nb - MIM - outn, one NMOS spanning the
* MIM pair, its gate, drain and source each fed through a large res_high_po resistor.
*   b = 0: switch OFF: gate at 0 V, drain = source = VDD (reverse-biased, small and
*          well-controlled drain/source junction capacitance);
*   b = 1: switch ON:  gate at VDD, drain = source = 0 V: capacitance added, frequency lower.
* The complement of each bit line (drain/source bias) is made here by a plain CMOS inverter.
* Bit k is 2^k identical units; in this schematic a bit is one unit instance with n = 2^k
* (every kit device inside carries m = n).
* R10: off, na/nb sit at VDD plus ~0.8 of the single-ended tank swing with the gate near 0 V,
* beyond a 1.8 V oxide: the switch is the 5 V-rated sky130_fd_pr__nfet_g5v0d10v5 (Lmin 0.5).
* Ports: outp outn b0..b5 (LSB first, 1 = on = more capacitance) vdd vss.
*
* Unit figures (benches/coarse_unit.sp, differential, AC at 3.2 GHz, 0.9 V common mode):
*        on fF   off fF   step fF   Q on   Q off
*   tt   26.50   11.07    15.43     52.2   117
*   ss   30.59   11.94    18.65     28.5   127    (ss/1.71 V/125 C, cap high: Q on < 40 here)
*   ff   22.74   10.20    12.53     89.6   108
* Whole bank, differential, AC (tt, a local AC deck of this file alone, not a bench): 0.69 pF
* all off, 1.68 pF all on.  In the DCO (benches/dco_bands_ac.sp, small-signal) the coarse LSB
* is 13.5 MHz at band 0 and 7.5 MHz at band 63 (tt); ~10 MHz near 3.2 GHz.

* ---- one unit ------------------------------------------------------------------------------
* Ports: outp outn (tank), g (gate bias line = b), ds (drain/source bias line = not b), vss.
.subckt coarse_bank_unit outp outn g ds vss n=1
* n: number of identical units on this line, one device set with m = n (ngspice ignores m on an
* X line of a user subcircuit here, so every kit instance carries m={n} itself)
* MIM pair 5 x 5 um (~53 fF a side at 2 fF/um2 on (w+0.15)(l+0.15)): series pair ~26.5 fF
* differential when the switch is on; sized for a ~15.6 fF on-off step (LSB ~10 MHz)
xcp outp na sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m={n}
xcn outn nb sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m={n}
* switch: nfet_g5v0d10v5 (5 V oxide, R10) at its Lmin 0.5 um; W 90 um (10 fingers of 9 um)
* gives Ron ~ 45 ohm at Vgs = 1.8 V, on-state unit Q ~52 at 3.2 GHz (tt, >= 40 required);
* wider adds off-state drain capacitance and shrinks the on/off ratio (~2.4 at W 90)
xsw na gi nb vss sky130_fd_pr__nfet_g5v0d10v5 w=90 l=0.5 nf=10 m={n}
+ ad={0.29*90/2} as={0.29*90/2} pd={10*(0.29+9)} ps={10*(0.29+9)}
* bias resistors, res_high_po 0.35 x 100 um (~95 kohm): >> |Z| of Cd at 3.2 GHz (~5 kohm) so
* they cost little Q (off-state unit Q ~110), small enough to settle a bit in ~0.1 us
xrg g gi vss sky130_fd_pr__res_high_po_0p35 l=100 m={n}
xra ds na vss sky130_fd_pr__res_high_po_0p35 l=100 m={n}
xrb ds nb vss sky130_fd_pr__res_high_po_0p35 l=100 m={n}
* wire loads of a unit (MIM bottom-plate strap and switch routing)
Cw_na na vss {1f*n}
Cw_nb nb vss {1f*n}
.ends coarse_bank_unit

* ---- plain CMOS inverter for the drain/source line (speed not needed: bank lines settle in
* ~0.1 us through the 95 kohm resistors); minimum devices
.subckt coarse_bank_inv a y vdd vss
xmn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad={0.29*0.42} as={0.29*0.42} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad={0.29*0.84} as={0.29*0.84} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)}
.ends coarse_bank_inv

* ---- the bank ----------------------------------------------------------------------------
.subckt coarse_bank outp outn b0 b1 b2 b3 b4 b5 vdd vss
xi0 b0 d0 vdd vss coarse_bank_inv
xi1 b1 d1 vdd vss coarse_bank_inv
xi2 b2 d2 vdd vss coarse_bank_inv
xi3 b3 d3 vdd vss coarse_bank_inv
xi4 b4 d4 vdd vss coarse_bank_inv
xi5 b5 d5 vdd vss coarse_bank_inv
xu0 outp outn b0 d0 vss coarse_bank_unit n=1
xu1 outp outn b1 d1 vss coarse_bank_unit n=2
xu2 outp outn b2 d2 vss coarse_bank_unit n=4
xu3 outp outn b3 d3 vss coarse_bank_unit n=8
xu4 outp outn b4 d4 vss coarse_bank_unit n=16
xu5 outp outn b5 d5 vss coarse_bank_unit n=32
* wire loads: the two tank rails across the bank (~300 um of wide top metal each) and the
* bias lines
Cw_outp outp vss 20f
Cw_outn outn vss 20f
Cw_d0 d0 vss 2f
Cw_d1 d1 vss 2f
Cw_d2 d2 vss 3f
Cw_d3 d3 vss 4f
Cw_d4 d4 vss 6f
Cw_d5 d5 vss 10f
.ends coarse_bank
