* pbank: proportional (P) fine bank of the LC DCO, seven binary groups (1, 2, 4, .., 64 units;
* 127 units) of difference cells, each group's line picked by a kit mux2 between phi<g>
* (early = 1) and plo<g> (early = 0), so the bank moves right after the detector's latch
* decides (design review R1).  A line at 1 ADDS capacitance.
* Ports: outp outn (the tank), phi0..phi6 and plo0..plo6 (the two registered P codes from the
* logic), early (the detector's latch output early_raw), vdd vss.
* Cell (pbank_cell), as the I bank's binary cells: per side two nfet_01v8 MOS capacitors, gate
* on the tank node, drain and source on a control line, body vss, W 0.42 um:
*   long: L 0.50 + dl, S/D on cb: c = 1 -> cb = 0 -> channel inverted
*   ref:  L 0.50,      S/D on c:  c = 1 -> S/D at vdd -> depleted
* so the step is the slope of C(L) times dl (~2.39 aF/nm a side, straight over 0.50 to
* 1.62 um at every corner); overlap, fringe, junction and the intercept cancel.  One unit is
* dl = 35 nm both sides; the I LSB is 30 nm on one side, ~0.43 of it (design review R38).
* Groups (design review R18, the narrow step under mismatch): group g < 4 is ONE cell of
* dl = 2^g x 35 nm, groups 4..6 are 2, 4, 8 cells of 280 nm.  A group built as one cell has
* the mismatch of 4 devices, where 2^g minimum units would have 4 x 2^g, so the few units the
* narrow step toggles (k ~ 5 around B = 68: groups 2 and 0, two cells of 4 devices each
* instead of 20 minimum devices) match the mean the trim measures.

* CELL
* difference cell on a 0.5 um reference (as in the I bank): per side a long device
* (L 0.5 + dl) on the inverted line cb and a reference (L 0.5) on the true line c, W 0.42.
* n identical cells on the same lines are one device each with m = n, mult = n (mult scales
* the kit's mismatch sigma as for n devices: 1/sqrt(w l mult)).
* Default dl (35 nm both sides) = one P unit.
.subckt pbank_cell outp outn c cb vss dlp=0.035 dln=0.035 n=1
xlp cb outp cb vss sky130_fd_pr__nfet_01v8 w=0.42 l={0.5+dlp} m={n} mult={n} ad={0.29*0.42} as={0.29*0.42} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
xrp c  outp c  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m={n} mult={n} ad={0.29*0.42} as={0.29*0.42} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
xln cb outn cb vss sky130_fd_pr__nfet_01v8 w=0.42 l={0.5+dln} m={n} mult={n} ad={0.29*0.42} as={0.29*0.42} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
xrn c  outn c  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m={n} mult={n} ad={0.29*0.42} as={0.29*0.42} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
.ends pbank_cell

* GROUPS
* one subcircuit each (benches/pstep_mm.sp instantiates these same groups): groups 0..3 (1, 2,
* 4, 8 units) are ONE cell each with dl = 2^g x 35 nm a side; groups 4..6 are 2, 4, 8 cells of
* the 8-unit cell (dl 280 nm, L <= 0.78 um so the channel follows 3.2 GHz, as the I bank's
* 1.175 um units do).
.subckt pbank_g0 outp outn c cb vss
xc outp outn c cb vss pbank_cell dlp=0.035 dln=0.035
.ends pbank_g0
.subckt pbank_g1 outp outn c cb vss
xc outp outn c cb vss pbank_cell dlp=0.070 dln=0.070
.ends pbank_g1
.subckt pbank_g2 outp outn c cb vss
xc outp outn c cb vss pbank_cell dlp=0.140 dln=0.140
.ends pbank_g2
.subckt pbank_g3 outp outn c cb vss
xc outp outn c cb vss pbank_cell dlp=0.280 dln=0.280
.ends pbank_g3
.subckt pbank_g4 outp outn c cb vss
xc outp outn c cb vss pbank_cell dlp=0.280 dln=0.280 n=2
.ends pbank_g4
.subckt pbank_g5 outp outn c cb vss
xc outp outn c cb vss pbank_cell dlp=0.280 dln=0.280 n=4
.ends pbank_g5
.subckt pbank_g6 outp outn c cb vss
xc outp outn c cb vss pbank_cell dlp=0.280 dln=0.280 n=8
.ends pbank_g6

* THE BANK
.subckt pbank outp outn phi0 phi1 phi2 phi3 phi4 phi5 phi6 plo0 plo1 plo2 plo3 plo4 plo5 plo6 early vdd vss
* Per group g (2^g units): kit mux2_1 (A0 = plo<g>, A1 = phi<g>, S = early) gives x<g>;
* a kit buffer gives the true line c<g> and a kit inverter the complement cb<g>.
* Drivers: buf_1/inv_1 for groups 0..3, buf_2/inv_2 for 4 and 5, buf_4/inv_4 for 6 (cb ~50 fF:
* channels of ~2-3 fF a device at the tank's common mode, and junctions), so every group's
* line edge stays near the small groups' (~50-80 ps); benches/pbank_delay.sp measures it.

* group 0: 1 unit
xmux0 plo0 phi0 early vss vss vdd vdd x0 sky130_fd_sc_hd__mux2_1
xbuf0 x0 vss vss vdd vdd c0 sky130_fd_sc_hd__buf_1
xinv0 x0 vss vss vdd vdd cb0 sky130_fd_sc_hd__inv_1
xu0 outp outn c0 cb0 vss pbank_g0
* group 1: 2 units
xmux1 plo1 phi1 early vss vss vdd vdd x1 sky130_fd_sc_hd__mux2_1
xbuf1 x1 vss vss vdd vdd c1 sky130_fd_sc_hd__buf_1
xinv1 x1 vss vss vdd vdd cb1 sky130_fd_sc_hd__inv_1
xu1 outp outn c1 cb1 vss pbank_g1
* group 2: 4 units
xmux2 plo2 phi2 early vss vss vdd vdd x2 sky130_fd_sc_hd__mux2_1
xbuf2 x2 vss vss vdd vdd c2 sky130_fd_sc_hd__buf_1
xinv2 x2 vss vss vdd vdd cb2 sky130_fd_sc_hd__inv_1
xu2 outp outn c2 cb2 vss pbank_g2
* group 3: 8 units
xmux3 plo3 phi3 early vss vss vdd vdd x3 sky130_fd_sc_hd__mux2_1
xbuf3 x3 vss vss vdd vdd c3 sky130_fd_sc_hd__buf_1
xinv3 x3 vss vss vdd vdd cb3 sky130_fd_sc_hd__inv_1
xu3 outp outn c3 cb3 vss pbank_g3
* group 4: 16 units
xmux4 plo4 phi4 early vss vss vdd vdd x4 sky130_fd_sc_hd__mux2_1
xbuf4 x4 vss vss vdd vdd c4 sky130_fd_sc_hd__buf_2
xinv4 x4 vss vss vdd vdd cb4 sky130_fd_sc_hd__inv_2
xu4 outp outn c4 cb4 vss pbank_g4
* group 5: 32 units
xmux5 plo5 phi5 early vss vss vdd vdd x5 sky130_fd_sc_hd__mux2_1
xbuf5 x5 vss vss vdd vdd c5 sky130_fd_sc_hd__buf_2
xinv5 x5 vss vss vdd vdd cb5 sky130_fd_sc_hd__inv_2
xu5 outp outn c5 cb5 vss pbank_g5
* group 6: 64 units
xmux6 plo6 phi6 early vss vss vdd vdd x6 sky130_fd_sc_hd__mux2_1
xbuf6 x6 vss vss vdd vdd c6 sky130_fd_sc_hd__buf_4
xinv6 x6 vss vss vdd vdd cb6 sky130_fd_sc_hd__inv_4
xu6 outp outn c6 cb6 vss pbank_g6

* FIXED MIM PAIR
* ~19 fF each: with them the bank loads the tank as much as the bank of 127 minimum units that
* design review R18's fix replaced, so the DCO's band table holds.  Anti-parallel (top plate on
* outp in one, on outn in the other) so their bottom-plate parasitics stay symmetric.
xcfa outp outn sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xcfb outn outp sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95

* WIRE LOADS
* length x the rule of "Wire loads in the schematics" (design review R15): tank rails across
* the bank, ~40 um of metal5 a side at 0.18 fF/um; at 0.25 fF/um (metal1-4) the mux outputs
* (~5 um) and each group's two lines (~3 um + 1 um a cell: groups 0-3 one cell, 4, 5, 6 of 2,
* 4, 8 cells)
Cw_outp outp vss 7.2f
Cw_outn outn vss 7.2f
Cw_early early vss 5f
Cw_x0 x0 vss 1.25f
Cw_c0 c0 vss 1.0f
Cw_cb0 cb0 vss 1.0f
Cw_x1 x1 vss 1.25f
Cw_c1 c1 vss 1.0f
Cw_cb1 cb1 vss 1.0f
Cw_x2 x2 vss 1.25f
Cw_c2 c2 vss 1.0f
Cw_cb2 cb2 vss 1.0f
Cw_x3 x3 vss 1.25f
Cw_c3 c3 vss 1.0f
Cw_cb3 cb3 vss 1.0f
Cw_x4 x4 vss 1.25f
Cw_c4 c4 vss 1.25f
Cw_cb4 cb4 vss 1.25f
Cw_x5 x5 vss 1.25f
Cw_c5 c5 vss 1.75f
Cw_cb5 cb5 vss 1.75f
Cw_x6 x6 vss 1.25f
Cw_c6 c6 vss 2.75f
Cw_cb6 cb6 vss 2.75f
.ends pbank
