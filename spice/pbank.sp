* pbank: proportional (P) fine bank of the LC DCO, seven binary groups of identical
* difference-cell units (1, 2, 4, .., 64 units; 127 units), each group's line picked by a kit
* mux2 between phi<g> (early = 1) and plo<g> (early = 0), so the bank moves right after the
* detector's latch decides (design review R1).  A line at 1 ADDS capacitance.
*
* FIXED (unswitchable) differential capacitance this bank adds to the tank, every line at 0
* (benches/fine_bank_cv.sp, 1 V peak differential, wires included): 59.7 fF at tt, 58.5 ss,
* 61.0 ff.  Switchable on top: 127 units, 5.85 fF at tt (5.91 ss, 6.23 ff).
* P unit (benches/fine_unit_cv.sp, one unit, 1 V peak diff, on a 2.47 pF tank):
*   tt 46.2 aF differential, 29.9 kHz; ss 46.5 aF, 30.1 kHz; ff 49.4 aF, 32.0 kHz;
*   at tt over the core's swing budget: 48.4 aF (0.8 V peak) to 41.8 aF (1.4 V peak).
*   Whole bank (benches/fine_bank_cv.sp): mean unit 29.8 kHz tt, 30.2 ss, 31.8 ff.
*
* Unit (pbank_cell): per side two nfet_01v8 MOS capacitors, gate on the tank node, drain and
* source on a control line, body vss, W 0.42 um (minimum) each:
*   long: L 0.19 (outp) / 0.185 (outn), S/D on cb: c = 1 -> cb = 0 -> channel inverted
*   ref:  L 0.15, S/D on c:                        c = 1 -> S/D at vdd -> depleted
* so the step is C(long) - C(0.15) inverted less the same difference depleted: overlap,
* fringe and junction parts cancel and only 35-40 nm of channel length switches.
* Why 0.19/0.185 and not 0.19/0.19 of the plan (benches/fine_unit_cv.sp, 1 V peak diff):
*   0.19 both sides:  49.7 aF diff, 32.2 kHz at tt (34.3 at ff), over the 26-32 kHz target;
*   0.185 both sides: 42.7 aF, 27.7 kHz at tt, but I LSB / P unit = 0.500 there and 0.52 at
*   1.4 V peak: the spec wants the I unit at most half the P unit.  One side of each makes
*   ~46 aF (~30 kHz) with I/P ~0.46; the two long devices still cancel their channel
*   currents on cb to 3%.
* Mismatch (benches/fine_unit_mm.sp, tt, kit mismatch models on, seed 11, 30 samples):
*   one P unit 46.0 aF mean, sigma 7.9 aF differential (17%, ~5.1 kHz); ff: 48.9, sigma 8.3.
*   So a group of n units has sigma ~7.9*sqrt(n) aF: the narrow step of k ~ 5 units around
*   B = 68 (groups 4 and 1) has sigma ~18 aF (~11 kHz on ~150 kHz, an estimate from the unit's
*   sigma); B = 64 would cross the 64 group against the 63 others (sigma ~7.9*sqrt(127) ~ 89
*   aF, ~58 kHz, same estimate): use B = 68.
* Common mode: the unit grows with the tank's common mode: at tt 42.3 aF (0.8 V), 46.2 (0.9),
*   48.6 (1.0), 49.5 (1.1) (benches/fine_unit_cv.sp -p vcm=..); the core's DC common mode is
*   ~1.01 V tt, 0.96 ss, 1.11 ff (a .op of dco_core + coil, 50 uA bias, not a bench): there the
*   unit is 48.6 aF (31.5 kHz) tt, 47.7 (30.9) ss, 51.9 (33.6) ff on 2.47 pF.  The DCO bench's
*   own P step is the figure that counts.

.subckt pbank_cell outp outn c cb vss n=1
* n = number of identical units on this pair of lines (one device with m = n, mult = n;
* mult scales the kit's mismatch sigma as for n devices)
* outp side: 0.19 against 0.15, ~97 aF a side switched (tt, benches/fine_unit_cv.sp)
xlp cb outp cb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.19 m={n} mult={n} ad={0.29*0.42} as={0.29*0.42} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
xsp c  outp c  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15  m={n} mult={n} ad={0.29*0.42} as={0.29*0.42} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
* outn side: 0.185 against 0.15, ~86 aF a side switched (tt, benches/fine_length_cv.sp)
* unit, both sides (benches/fine_unit_cv.sp, 1 V peak diff, vcm 0.9 V, 2.47 pF tank):
*   tt 46.2 aF differential = 29.9 kHz, ss 46.5 aF = 30.1 kHz, ff 49.4 aF = 32.0 kHz
xln cb outn cb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.185 m={n} mult={n} ad={0.29*0.42} as={0.29*0.42} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
xsn c  outn c  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15  m={n} mult={n} ad={0.29*0.42} as={0.29*0.42} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
.ends pbank_cell

.subckt pbank outp outn phi0 phi1 phi2 phi3 phi4 phi5 phi6 plo0 plo1 plo2 plo3 plo4 plo5 plo6 early vdd vss
* Per group g (2^g units): kit mux2_1 (A0 = plo<g>, A1 = phi<g>, S = early) gives x<g>;
* a kit buffer gives the true line c<g> and a kit inverter the complement cb<g>.
* Drive: a unit loads each of its lines with 2 channel caps (~0.35-0.56 fF, the gates sit at
* the tank's common mode) and 2x2 S/D junctions (~0.3 fF): ~1.5 fF a unit a line, ~100 fF for
* the 64 group.  buf_1/inv_1 up to 8 units (<= 12 fF), buf_2/inv_2 for 16 and 32, buf_4/inv_4
* for 64, so every group's line edge stays near the small groups' (~50-80 ps).
* group 0: 1 unit
xmux0 plo0 phi0 early vss vss vdd vdd x0 sky130_fd_sc_hd__mux2_1
xbuf0 x0 vss vss vdd vdd c0 sky130_fd_sc_hd__buf_1
xinv0 x0 vss vss vdd vdd cb0 sky130_fd_sc_hd__inv_1
xu0 outp outn c0 cb0 vss pbank_cell n=1
* group 1: 2 units
xmux1 plo1 phi1 early vss vss vdd vdd x1 sky130_fd_sc_hd__mux2_1
xbuf1 x1 vss vss vdd vdd c1 sky130_fd_sc_hd__buf_1
xinv1 x1 vss vss vdd vdd cb1 sky130_fd_sc_hd__inv_1
xu1 outp outn c1 cb1 vss pbank_cell n=2
* group 2: 4 units
xmux2 plo2 phi2 early vss vss vdd vdd x2 sky130_fd_sc_hd__mux2_1
xbuf2 x2 vss vss vdd vdd c2 sky130_fd_sc_hd__buf_1
xinv2 x2 vss vss vdd vdd cb2 sky130_fd_sc_hd__inv_1
xu2 outp outn c2 cb2 vss pbank_cell n=4
* group 3: 8 units
xmux3 plo3 phi3 early vss vss vdd vdd x3 sky130_fd_sc_hd__mux2_1
xbuf3 x3 vss vss vdd vdd c3 sky130_fd_sc_hd__buf_1
xinv3 x3 vss vss vdd vdd cb3 sky130_fd_sc_hd__inv_1
xu3 outp outn c3 cb3 vss pbank_cell n=8
* group 4: 16 units
xmux4 plo4 phi4 early vss vss vdd vdd x4 sky130_fd_sc_hd__mux2_1
xbuf4 x4 vss vss vdd vdd c4 sky130_fd_sc_hd__buf_2
xinv4 x4 vss vss vdd vdd cb4 sky130_fd_sc_hd__inv_2
xu4 outp outn c4 cb4 vss pbank_cell n=16
* group 5: 32 units
xmux5 plo5 phi5 early vss vss vdd vdd x5 sky130_fd_sc_hd__mux2_1
xbuf5 x5 vss vss vdd vdd c5 sky130_fd_sc_hd__buf_2
xinv5 x5 vss vss vdd vdd cb5 sky130_fd_sc_hd__inv_2
xu5 outp outn c5 cb5 vss pbank_cell n=32
* group 6: 64 units
xmux6 plo6 phi6 early vss vss vdd vdd x6 sky130_fd_sc_hd__mux2_1
xbuf6 x6 vss vss vdd vdd c6 sky130_fd_sc_hd__buf_4
xinv6 x6 vss vss vdd vdd cb6 sky130_fd_sc_hd__inv_4
xu6 outp outn c6 cb6 vss pbank_cell n=64
* wire loads: tank rails across the bank (~40 um of top-level metal a side),
* mux outputs (~5 um), lines along each group (~3 um + 1 um a unit)
Cw_outp outp vss 4f
Cw_outn outn vss 4f
Cw_early early vss 5f
Cw_x0 x0 vss 0.5f
Cw_c0 c0 vss 0.4f
Cw_cb0 cb0 vss 0.4f
Cw_x1 x1 vss 0.5f
Cw_c1 c1 vss 0.5f
Cw_cb1 cb1 vss 0.5f
Cw_x2 x2 vss 0.5f
Cw_c2 c2 vss 0.7f
Cw_cb2 cb2 vss 0.7f
Cw_x3 x3 vss 0.5f
Cw_c3 c3 vss 1.1f
Cw_cb3 cb3 vss 1.1f
Cw_x4 x4 vss 0.5f
Cw_c4 c4 vss 1.9f
Cw_cb4 cb4 vss 1.9f
Cw_x5 x5 vss 0.5f
Cw_c5 c5 vss 3.5f
Cw_cb5 cb5 vss 3.5f
Cw_x6 x6 vss 0.5f
Cw_c6 c6 vss 6.7f
Cw_cb6 cb6 vss 6.7f
.ends pbank
