* ibank: integral (I) fine bank of the LC DCO, 12 bits: 63 thermometer units of 64 LSB on
* t0..t62, then binary 1, 2, 4, 8, 16, 32 LSB on b0..b5.  A line at 1 ADDS capacitance.
* Ports: outp outn (the tank), t0..t62 and b0..b5 (the I code from the logic, each through a
* kit buffer outside), vdd vss.
* Every weight is made by switching CHANNEL LENGTH of W 0.42 um nfet_01v8 MOS capacitors
* (gate on the tank node, drain and source on a control line, body vss): a channel held at 0
* is inverted and adds ~2.39 aF a side per nm of length at 1 V peak differential, held at vdd
* it is depleted.  The binary bits are difference cells around a reference length of
* 0.50 um: a device of L 0.50 + dL on the inverted line cb and one of L 0.50 on the true line
* c, so overlap, fringe, junction and the intercept of C(L) cancel and the step is the slope
* times dL (design review R4: one plain minimum device is 2 to 20 times the step).  Base
* 0.50 um, not 0.15: C(L) is straight from 0.50 to 1.62 um at every corner (within +-0.8%),
* while near 0.15 um its slope moves -12% / +13% with the corner, so binary weights and
* thermometer units track over corners.
* Scale (design review R38): the LSB is 30 nm of one side, 6/7 of the P unit's half (the P
* unit is 35 nm both sides, spice/pbank.sp), so the I LSB sits near 0.43 of the P unit at the
* tank's common mode and swing at every corner and crossing (benches/fine_unit_cv.sp), under
* the specification's "at most half" with margin for the drivers and the common mode; the
* 35 nm LSB it replaces read exactly half (0.49 to 0.50).  The span falls by the same 6/7 and
* still covers a band step with the band_overlap row's 20% (the bands overlap ~80%).
*   1 LSB  (b0):  dL 30 nm on ONE side only (outp; outn gets dL 0): half of the 2-LSB
*                 cell, since differential C = (Cp + Cn)/4 (15 nm a side is on the grid
*                 now, but one side keeps the cell's layout and its channel-current pairing).
*   2 LSB  (b1):  dL 30 nm both sides      4 LSB (b2): 60 nm    8 LSB (b3): 120 nm
*   16 LSB (b4):  dL 240 nm               32 LSB (b5): 480 nm
*   64 LSB (t*):  one plain device per side (allowed for the big units), L 1.01 um.

* DIFFERENCE CELL
* both sides: long device (0.5 + dl) on cb, reference (0.5) on c
.subckt ibank_cell outp outn c cb vss dl=0.03 n=1
xlp cb outp cb vss sky130_fd_pr__nfet_01v8 w=0.42 l={0.5+dl} m={n} mult={n} ad={0.29*0.42} as={0.29*0.42} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
xrp c  outp c  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m={n} mult={n} ad={0.29*0.42} as={0.29*0.42} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
xln cb outn cb vss sky130_fd_pr__nfet_01v8 w=0.42 l={0.5+dl} m={n} mult={n} ad={0.29*0.42} as={0.29*0.42} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
xrn c  outn c  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m={n} mult={n} ad={0.29*0.42} as={0.29*0.42} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
.ends ibank_cell

* 1-LSB CELL
* the 30 nm difference on outp only (L 0.53: one LSB at R38's 6/7 scale); outn carries the
* same pair at L 0.5 and 0.5 (no step) so that the channel currents of the two sides still cancel on c and cb: uncancelled, the outp
* channel current bounces the inv_1-driven line and the cell reads high
.subckt ibank_lsb outp outn c cb vss
xlp cb outp cb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad={0.29*0.42} as={0.29*0.42} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
xrp c  outp c  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad={0.29*0.42} as={0.29*0.42} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
xln cb outn cb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad={0.29*0.42} as={0.29*0.42} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
xrn c  outn c  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad={0.29*0.42} as={0.29*0.42} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
.ends ibank_lsb

* 64-LSB THERMOMETER UNIT
* one plain device a side on the inverted line, ~2.3 fF a side switched.  L 1.01 um (the
* 1.175 um unit of the 35 nm LSB scaled by 6/7 about C(L)'s intercept, R38) makes its
* inverted-minus-depleted step a little over 64 LSB, so the carries keep a positive step
* without mismatch, as the 1.175 um unit did for its LSB (benches/fine_bank_cv.sp's carry at
* the tank's common mode); a plain device adds only its depleted capacitance, where a
* difference cell would add its reference's inverted capacitance as well (63 times).  Under
* mismatch a carry is not monotonic at 3 sigma; that needs a unit a little longer (open).
.subckt ibank_therm outp outn cb vss
xtp cb outp cb vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.01 ad={0.29*0.42} as={0.29*0.42} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
xtn cb outn cb vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.01 ad={0.29*0.42} as={0.29*0.42} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
.ends ibank_therm

* THE BANK
.subckt ibank outp outn t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 b0 b1 b2 b3 b4 b5 vdd vss
* Each line comes from the logic through a kit buffer (outside); the bank inverts it with a
* kit inv_1 for the complement.  Line loads are small (a thermometer unit: 2 channels of
* ~3.6 fF at the tank's common mode, ~7 fF; b5: ~10 fF), so inv_1 is enough: the I path
* moves once a reference cycle and its edge timing does not matter.
* thermometer units t0..t62: an inverter and a unit each
xit0 t0 vss vss vdd vdd tb0 sky130_fd_sc_hd__inv_1
xt0 outp outn tb0 vss ibank_therm
xit1 t1 vss vss vdd vdd tb1 sky130_fd_sc_hd__inv_1
xt1 outp outn tb1 vss ibank_therm
xit2 t2 vss vss vdd vdd tb2 sky130_fd_sc_hd__inv_1
xt2 outp outn tb2 vss ibank_therm
xit3 t3 vss vss vdd vdd tb3 sky130_fd_sc_hd__inv_1
xt3 outp outn tb3 vss ibank_therm
xit4 t4 vss vss vdd vdd tb4 sky130_fd_sc_hd__inv_1
xt4 outp outn tb4 vss ibank_therm
xit5 t5 vss vss vdd vdd tb5 sky130_fd_sc_hd__inv_1
xt5 outp outn tb5 vss ibank_therm
xit6 t6 vss vss vdd vdd tb6 sky130_fd_sc_hd__inv_1
xt6 outp outn tb6 vss ibank_therm
xit7 t7 vss vss vdd vdd tb7 sky130_fd_sc_hd__inv_1
xt7 outp outn tb7 vss ibank_therm
xit8 t8 vss vss vdd vdd tb8 sky130_fd_sc_hd__inv_1
xt8 outp outn tb8 vss ibank_therm
xit9 t9 vss vss vdd vdd tb9 sky130_fd_sc_hd__inv_1
xt9 outp outn tb9 vss ibank_therm
xit10 t10 vss vss vdd vdd tb10 sky130_fd_sc_hd__inv_1
xt10 outp outn tb10 vss ibank_therm
xit11 t11 vss vss vdd vdd tb11 sky130_fd_sc_hd__inv_1
xt11 outp outn tb11 vss ibank_therm
xit12 t12 vss vss vdd vdd tb12 sky130_fd_sc_hd__inv_1
xt12 outp outn tb12 vss ibank_therm
xit13 t13 vss vss vdd vdd tb13 sky130_fd_sc_hd__inv_1
xt13 outp outn tb13 vss ibank_therm
xit14 t14 vss vss vdd vdd tb14 sky130_fd_sc_hd__inv_1
xt14 outp outn tb14 vss ibank_therm
xit15 t15 vss vss vdd vdd tb15 sky130_fd_sc_hd__inv_1
xt15 outp outn tb15 vss ibank_therm
xit16 t16 vss vss vdd vdd tb16 sky130_fd_sc_hd__inv_1
xt16 outp outn tb16 vss ibank_therm
xit17 t17 vss vss vdd vdd tb17 sky130_fd_sc_hd__inv_1
xt17 outp outn tb17 vss ibank_therm
xit18 t18 vss vss vdd vdd tb18 sky130_fd_sc_hd__inv_1
xt18 outp outn tb18 vss ibank_therm
xit19 t19 vss vss vdd vdd tb19 sky130_fd_sc_hd__inv_1
xt19 outp outn tb19 vss ibank_therm
xit20 t20 vss vss vdd vdd tb20 sky130_fd_sc_hd__inv_1
xt20 outp outn tb20 vss ibank_therm
xit21 t21 vss vss vdd vdd tb21 sky130_fd_sc_hd__inv_1
xt21 outp outn tb21 vss ibank_therm
xit22 t22 vss vss vdd vdd tb22 sky130_fd_sc_hd__inv_1
xt22 outp outn tb22 vss ibank_therm
xit23 t23 vss vss vdd vdd tb23 sky130_fd_sc_hd__inv_1
xt23 outp outn tb23 vss ibank_therm
xit24 t24 vss vss vdd vdd tb24 sky130_fd_sc_hd__inv_1
xt24 outp outn tb24 vss ibank_therm
xit25 t25 vss vss vdd vdd tb25 sky130_fd_sc_hd__inv_1
xt25 outp outn tb25 vss ibank_therm
xit26 t26 vss vss vdd vdd tb26 sky130_fd_sc_hd__inv_1
xt26 outp outn tb26 vss ibank_therm
xit27 t27 vss vss vdd vdd tb27 sky130_fd_sc_hd__inv_1
xt27 outp outn tb27 vss ibank_therm
xit28 t28 vss vss vdd vdd tb28 sky130_fd_sc_hd__inv_1
xt28 outp outn tb28 vss ibank_therm
xit29 t29 vss vss vdd vdd tb29 sky130_fd_sc_hd__inv_1
xt29 outp outn tb29 vss ibank_therm
xit30 t30 vss vss vdd vdd tb30 sky130_fd_sc_hd__inv_1
xt30 outp outn tb30 vss ibank_therm
xit31 t31 vss vss vdd vdd tb31 sky130_fd_sc_hd__inv_1
xt31 outp outn tb31 vss ibank_therm
xit32 t32 vss vss vdd vdd tb32 sky130_fd_sc_hd__inv_1
xt32 outp outn tb32 vss ibank_therm
xit33 t33 vss vss vdd vdd tb33 sky130_fd_sc_hd__inv_1
xt33 outp outn tb33 vss ibank_therm
xit34 t34 vss vss vdd vdd tb34 sky130_fd_sc_hd__inv_1
xt34 outp outn tb34 vss ibank_therm
xit35 t35 vss vss vdd vdd tb35 sky130_fd_sc_hd__inv_1
xt35 outp outn tb35 vss ibank_therm
xit36 t36 vss vss vdd vdd tb36 sky130_fd_sc_hd__inv_1
xt36 outp outn tb36 vss ibank_therm
xit37 t37 vss vss vdd vdd tb37 sky130_fd_sc_hd__inv_1
xt37 outp outn tb37 vss ibank_therm
xit38 t38 vss vss vdd vdd tb38 sky130_fd_sc_hd__inv_1
xt38 outp outn tb38 vss ibank_therm
xit39 t39 vss vss vdd vdd tb39 sky130_fd_sc_hd__inv_1
xt39 outp outn tb39 vss ibank_therm
xit40 t40 vss vss vdd vdd tb40 sky130_fd_sc_hd__inv_1
xt40 outp outn tb40 vss ibank_therm
xit41 t41 vss vss vdd vdd tb41 sky130_fd_sc_hd__inv_1
xt41 outp outn tb41 vss ibank_therm
xit42 t42 vss vss vdd vdd tb42 sky130_fd_sc_hd__inv_1
xt42 outp outn tb42 vss ibank_therm
xit43 t43 vss vss vdd vdd tb43 sky130_fd_sc_hd__inv_1
xt43 outp outn tb43 vss ibank_therm
xit44 t44 vss vss vdd vdd tb44 sky130_fd_sc_hd__inv_1
xt44 outp outn tb44 vss ibank_therm
xit45 t45 vss vss vdd vdd tb45 sky130_fd_sc_hd__inv_1
xt45 outp outn tb45 vss ibank_therm
xit46 t46 vss vss vdd vdd tb46 sky130_fd_sc_hd__inv_1
xt46 outp outn tb46 vss ibank_therm
xit47 t47 vss vss vdd vdd tb47 sky130_fd_sc_hd__inv_1
xt47 outp outn tb47 vss ibank_therm
xit48 t48 vss vss vdd vdd tb48 sky130_fd_sc_hd__inv_1
xt48 outp outn tb48 vss ibank_therm
xit49 t49 vss vss vdd vdd tb49 sky130_fd_sc_hd__inv_1
xt49 outp outn tb49 vss ibank_therm
xit50 t50 vss vss vdd vdd tb50 sky130_fd_sc_hd__inv_1
xt50 outp outn tb50 vss ibank_therm
xit51 t51 vss vss vdd vdd tb51 sky130_fd_sc_hd__inv_1
xt51 outp outn tb51 vss ibank_therm
xit52 t52 vss vss vdd vdd tb52 sky130_fd_sc_hd__inv_1
xt52 outp outn tb52 vss ibank_therm
xit53 t53 vss vss vdd vdd tb53 sky130_fd_sc_hd__inv_1
xt53 outp outn tb53 vss ibank_therm
xit54 t54 vss vss vdd vdd tb54 sky130_fd_sc_hd__inv_1
xt54 outp outn tb54 vss ibank_therm
xit55 t55 vss vss vdd vdd tb55 sky130_fd_sc_hd__inv_1
xt55 outp outn tb55 vss ibank_therm
xit56 t56 vss vss vdd vdd tb56 sky130_fd_sc_hd__inv_1
xt56 outp outn tb56 vss ibank_therm
xit57 t57 vss vss vdd vdd tb57 sky130_fd_sc_hd__inv_1
xt57 outp outn tb57 vss ibank_therm
xit58 t58 vss vss vdd vdd tb58 sky130_fd_sc_hd__inv_1
xt58 outp outn tb58 vss ibank_therm
xit59 t59 vss vss vdd vdd tb59 sky130_fd_sc_hd__inv_1
xt59 outp outn tb59 vss ibank_therm
xit60 t60 vss vss vdd vdd tb60 sky130_fd_sc_hd__inv_1
xt60 outp outn tb60 vss ibank_therm
xit61 t61 vss vss vdd vdd tb61 sky130_fd_sc_hd__inv_1
xt61 outp outn tb61 vss ibank_therm
xit62 t62 vss vss vdd vdd tb62 sky130_fd_sc_hd__inv_1
xt62 outp outn tb62 vss ibank_therm
* binary bits b0..b5: their inverters, then the cells
xib0 b0 vss vss vdd vdd bb0 sky130_fd_sc_hd__inv_1
xib1 b1 vss vss vdd vdd bb1 sky130_fd_sc_hd__inv_1
xib2 b2 vss vss vdd vdd bb2 sky130_fd_sc_hd__inv_1
xib3 b3 vss vss vdd vdd bb3 sky130_fd_sc_hd__inv_1
xib4 b4 vss vss vdd vdd bb4 sky130_fd_sc_hd__inv_1
xib5 b5 vss vss vdd vdd bb5 sky130_fd_sc_hd__inv_1
xb0 outp outn b0 bb0 vss ibank_lsb
xb1 outp outn b1 bb1 vss ibank_cell dl=0.03
xb2 outp outn b2 bb2 vss ibank_cell dl=0.06
xb3 outp outn b3 bb3 vss ibank_cell dl=0.12
xb4 outp outn b4 bb4 vss ibank_cell dl=0.24
xb5 outp outn b5 bb5 vss ibank_cell dl=0.48
* WIRE LOADS
* length x the rule of "Wire loads in the schematics" (design review R15): tank rails across
* the bank, ~60 um of metal5 a side at 0.18 fF/um; each inverted line ~5 um of metal1-4 at
* 0.25 fF/um; the true lines' wires belong to the logic's buffers
Cw_outp outp vss 11f
Cw_outn outn vss 11f
Cw_tb0 tb0 vss 1.25f
Cw_tb1 tb1 vss 1.25f
Cw_tb2 tb2 vss 1.25f
Cw_tb3 tb3 vss 1.25f
Cw_tb4 tb4 vss 1.25f
Cw_tb5 tb5 vss 1.25f
Cw_tb6 tb6 vss 1.25f
Cw_tb7 tb7 vss 1.25f
Cw_tb8 tb8 vss 1.25f
Cw_tb9 tb9 vss 1.25f
Cw_tb10 tb10 vss 1.25f
Cw_tb11 tb11 vss 1.25f
Cw_tb12 tb12 vss 1.25f
Cw_tb13 tb13 vss 1.25f
Cw_tb14 tb14 vss 1.25f
Cw_tb15 tb15 vss 1.25f
Cw_tb16 tb16 vss 1.25f
Cw_tb17 tb17 vss 1.25f
Cw_tb18 tb18 vss 1.25f
Cw_tb19 tb19 vss 1.25f
Cw_tb20 tb20 vss 1.25f
Cw_tb21 tb21 vss 1.25f
Cw_tb22 tb22 vss 1.25f
Cw_tb23 tb23 vss 1.25f
Cw_tb24 tb24 vss 1.25f
Cw_tb25 tb25 vss 1.25f
Cw_tb26 tb26 vss 1.25f
Cw_tb27 tb27 vss 1.25f
Cw_tb28 tb28 vss 1.25f
Cw_tb29 tb29 vss 1.25f
Cw_tb30 tb30 vss 1.25f
Cw_tb31 tb31 vss 1.25f
Cw_tb32 tb32 vss 1.25f
Cw_tb33 tb33 vss 1.25f
Cw_tb34 tb34 vss 1.25f
Cw_tb35 tb35 vss 1.25f
Cw_tb36 tb36 vss 1.25f
Cw_tb37 tb37 vss 1.25f
Cw_tb38 tb38 vss 1.25f
Cw_tb39 tb39 vss 1.25f
Cw_tb40 tb40 vss 1.25f
Cw_tb41 tb41 vss 1.25f
Cw_tb42 tb42 vss 1.25f
Cw_tb43 tb43 vss 1.25f
Cw_tb44 tb44 vss 1.25f
Cw_tb45 tb45 vss 1.25f
Cw_tb46 tb46 vss 1.25f
Cw_tb47 tb47 vss 1.25f
Cw_tb48 tb48 vss 1.25f
Cw_tb49 tb49 vss 1.25f
Cw_tb50 tb50 vss 1.25f
Cw_tb51 tb51 vss 1.25f
Cw_tb52 tb52 vss 1.25f
Cw_tb53 tb53 vss 1.25f
Cw_tb54 tb54 vss 1.25f
Cw_tb55 tb55 vss 1.25f
Cw_tb56 tb56 vss 1.25f
Cw_tb57 tb57 vss 1.25f
Cw_tb58 tb58 vss 1.25f
Cw_tb59 tb59 vss 1.25f
Cw_tb60 tb60 vss 1.25f
Cw_tb61 tb61 vss 1.25f
Cw_tb62 tb62 vss 1.25f
Cw_bb0 bb0 vss 1.25f
Cw_bb1 bb1 vss 1.25f
Cw_bb2 bb2 vss 1.25f
Cw_bb3 bb3 vss 1.25f
Cw_bb4 bb4 vss 1.25f
Cw_bb5 bb5 vss 1.25f
.ends ibank
