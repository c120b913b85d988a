* pbank: proportional (P) fine bank of the LC DCO, seven binary groups (1, 2, 4, .., 64 units;
* 127 units) of difference cells, each group's line picked by a kit mux2 between phi<g>
* (early = 1) and plo<g> (early = 0), so the bank moves right after the detector's latch
* decides (design review R1).  A line at 1 ADDS capacitance.
*
* Cell (pbank_cell), as the I bank's binary cells (spice/ibank.sp): per side two nfet_01v8 MOS
* capacitors, gate on the tank node, drain and source on a control line, body vss, W 0.42 um:
*   long: L 0.50 + dl, S/D on cb: c = 1 -> cb = 0 -> channel inverted
*   ref:  L 0.50,      S/D on c:  c = 1 -> S/D at vdd -> depleted
* so the step is the slope of C(L) times dl (~2.39 aF/nm a side, straight over 0.50 to
* 1.62 um at every corner: benches/fine_length_cv.sp); overlap, fringe, junction and the
* intercept cancel.  One unit is dl = 35 nm both sides; group g < 4 is ONE cell of
* dl = 2^g x 35 nm, groups 4..6 are 2, 4, 8 cells of 280 nm (m = n: identical cells on the
* same lines).
* Why (design review R18, second review case 1): benches/pstep_mm.sp, 30 samples, seed 11,
* build runs 2026-12-22, the narrow step at the trim's k (target 140 kHz) against 120 .. 180:
*   attempt 1, the bank as it was (127 units of minimum devices, L 0.19/0.185 against 0.15, one
*     unit's sigma ~7 aF of ~47): 115 .. 180 kHz, sigma 14.3 kHz, 2 of 30 outside (the trim's
*     k fell to 4 in three samples; the bench then at vcm 1.0, 0.52 V a side, a 1 ohm drive,
*     0.648 kHz/aF, units 0..3 each its own devices); the final bench on that bank (tank's
*     swing and common mode, 0.663 kHz/aF): its unit reads 32.7 kHz there, so k = 4 in all 30
*     and the step 124.8 .. 140.6 kHz, mean 130.7, sigma 3.7: inside, 4.8 kHz from the floor;
*   attempt 2, these cells with dl 40/35 nm: sigma 5.7 kHz (139 .. 162 kHz; vcm 1.0, 1 mohm),
*     but the unit read 33.8 kHz in the DCO (benches/dco_tune.sp, tt band 27, a run whose
*     windows were later found 13 kHz coarse), near the trim's 4/5 boundary (140/4.5 = 31.1);
*   attempt 3, dl 35 nm both sides (this file): tt 145.1 .. 157.3 kHz, mean 151.4, sigma 3.1
*     kHz, 0 of 30 outside, k = 5 in all (the bench at the tank's 1.02 V peak and 1.17 V common
*     mode, 0.663 kHz/aF from the DCO bench); ff (band 41's tank): 149.8 .. 157.4, sigma 1.9.
*   A group built as one cell of 2^g x dl has the mismatch of 4 devices, where 2^g minimum
*   units had 4 x 2^g: the 4-unit group's sigma fell from ~15 aF to 0.7 x 4 = 2.9 aF at tt.
*   The DCO bench's unit (30.4 kHz tt, 28.8 ss, 30.8 ff) sits 2.3% / 7.4% / 1.0% under the
*   4/5 boundary of the 140 kHz target (31.1 kHz): k = 5 at every corner, but at ff a 1% trim
*   error flips it to 4 (~123 kHz).  A 150 kHz target moves the boundary to 33.3 kHz (k = 5
*   with 7.4% margin at ff, and 5.2 at ss): a logic change (the trim's constant 1102 -> 1180).

* FIXED (unswitchable) differential capacitance, every line at 0 (benches/fine_bank_cv.sp,
* tt, 1 V peak differential, vcm 0.9, wires included): 60.7 fF, of which a MIM pair below keeps
* the bank's load on the tank where the 127-unit bank had it (59.7 fF then), so the DCO's band
* table stays put.  Switchable: 127 units, 5.27 fF at tt (41.5 aF a unit, 26.9 kHz on 2.47 pF).
* P unit (benches/fine_unit_cv.sp, pbank_cell, 1 V peak diff, vcm 0.9, on a 2.47 pF tank):
*   tt 42.1 aF differential, 27.3 kHz; ss 41.6 aF, 26.9 kHz; ff 43.0 aF, 27.8 kHz;
*   tt at vcm 1.0: 44.0 aF, 28.5 kHz.
*   tt at vcm 1.17 (the tank's common mode in benches/dco_tune.sp, band 27): 45.9 aF = 29.7 kHz
*   on 2.47 pF; the DCO bench reads 30.41 kHz (transient) and 30.36 (.ac); ff at 1.28: 46.8 aF
*   = 30.3 kHz against 30.84 / 31.54 in the DCO (ff band 41); ss at 1.05: 44.1 aF = 28.6 kHz
*   against 28.82 / 29.88 (ss band 14).
*   I LSB / P unit (same bench): 0.505 tt, 0.498 ss, 0.516 ff at vcm 0.9, 0.498 tt and ff at
*   the tank's common mode: the cells are drawn at exactly 1 : 2 (the I LSB is 35 nm on one
*   side, the P unit 35 nm on both).  In the DCO the mean I LSB over the P unit reads 0.474 tt,
*   0.469 ss, 0.490 ff (benches/dco_tune.sp).
* Mismatch of one unit (benches/fine_unit_mm.sp, tt, seed 11, 30 samples, vcm 0.9, 1 V peak):
*   40.8 aF, sigma 7.5 (18%); at the tank's 1.17 V (benches/pstep_mm.sp): sigma 2.95 aF (6.5%).
* Drive: a cell loads its lines with its channels (~2-3 fF a device at the tank's common mode)
* and junctions: group 6's cb line ~50 fF (8 cells), less than the 64 minimum units' ~100 fF it
* replaces; the drivers below are unchanged.

.subckt pbank_cell outp outn c cb vss dlp=0.035 dln=0.035 n=1
* difference cell on a 0.5 um reference (as spice/ibank.sp): per side a long device
* (L 0.5 + dl) on the inverted line cb and a reference (L 0.5) on the true line c, W 0.42.
* n identical cells on the same lines are one device each with m = n, mult = n (mult scales
* the kit's mismatch sigma as for n devices: 1/sqrt(w l mult)).
* Default dl (35 nm both sides) = one P unit.
xlp cb outp cb vss sky130_fd_pr__nfet_01v8 w=0.42 l={0.5+dlp} m={n} mult={n} ad={0.29*0.42} as={0.29*0.42} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
xrp c  outp c  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m={n} mult={n} ad={0.29*0.42} as={0.29*0.42} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
xln cb outn cb vss sky130_fd_pr__nfet_01v8 w=0.42 l={0.5+dln} m={n} mult={n} ad={0.29*0.42} as={0.29*0.42} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
xrn c  outn c  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m={n} mult={n} ad={0.29*0.42} as={0.29*0.42} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
.ends pbank_cell

* The seven groups, one subcircuit each (benches/pstep_mm.sp instantiates these same groups):
* groups 0..3 (1, 2, 4, 8 units) are ONE cell each with dl = 2^g x 35 nm a side, so the narrow
* step (k ~ 5 units around B = 68: groups 2 and 0) toggles two cells of 4 devices each instead
* of 20 minimum devices; groups 4..6 are 2, 4, 8 cells of the 8-unit cell (dl 280 nm,
* L <= 0.78 um so the channel follows 3.2 GHz, as the I bank's 1.175 um units do).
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

.subckt pbank outp outn phi0 phi1 phi2 phi3 phi4 phi5 phi6 plo0 plo1 plo2 plo3 plo4 plo5 plo6 early vdd vss
* Per group g (2^g units): kit mux2_1 (A0 = plo<g>, A1 = phi<g>, S = early) gives x<g>;
* a kit buffer gives the true line c<g> and a kit inverter the complement cb<g>.
* Drive (sized for the 127 minimum units this bank had, ~1.5 fF a unit a line, ~100 fF for the
* 64 group; the cells now load each line less, ~50 fF for group 6's cb): buf_1/inv_1 for
* groups 0..3, buf_2/inv_2 for 4 and 5, buf_4/inv_4 for 6, so every group's line edge stays
* near the small groups' (~50-80 ps); benches/pbank_delay.sp measures it.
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
* fixed MIM pair: keeps the bank's load on the tank at B = 68 where the 127-unit bank of minimum
* devices had it (that bank read 64.26 fF differential at code 68, the dl 40/35 cells 25.93 fF
* without these and 64.37 fF with them: a C-V deck of both banks at 1.04 V peak, vcm 1.0, tt,
* by hand 2026-12-22), so the DCO's band table stays put.  Two anti-parallel MIMs (top plate on
* outp in one, on outn in the other), ~19 fF each.
xcfa outp outn sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xcfb outn outp sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
* wire loads (docs/wire_loads.md): tank rails across the bank, ~40 um of metal5 a side at
* 0.18 fF/um; at 0.25 fF/um (metal1-4) the mux outputs (~5 um) and each group's two lines
* (~3 um + 1 um a cell: groups 0-3 one cell, 4, 5, 6 of 2, 4, 8 cells)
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
