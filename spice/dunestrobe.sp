* dunestrobe: the whole analog IP (a level above the leaves; never a leaf).
* bias -> dco (coil, core, coarse, I and P banks) -> divider (/2 CML, CML-to-CMOS, 4 x TSPC)
* -> bbpd (SAFF at the reference's rising edge, retiming flop on the falling edge), the
* divider's own second driver clocking the logic's band-search counter (div32_lg); the tank
* also feeds cml2cmos #out, the clock to the DQ/DQS transmit path.  The logic (rtl/) joins it
* in benches through d_cosim and kit buffers that drive the bank lines; its band, it, ib, phi
* and plo lines are ports here.  early_raw, the detector's latch output, selects phi or plo at
* the P bank (design review R1) and is a port only for observation.
* Ports: ref_clk (100 MHz CMOS), clk_out (3.2 GHz CMOS to the TX clock tree), div32 (the
*        detector's div input, observation), div32_lg and early (to the logic), early_raw
*        (observation), b0..b5, t0..t62, ib0..ib5, phi0..phi6, plo0..plo6 (bank lines from
*        the logic's buffers), vdd vss.
* Needs: the nine leaves, then coil.sp, dco.sp, divider.sp (levels above), and the kit's
*        sky130_fd_sc_hd cells.
.subckt dunestrobe ref_clk clk_out div32 div32_lg early_raw early b0 b1 b2 b3 b4 b5 t0 t1 t2
+ t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27
+ t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50
+ t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 ib0 ib1 ib2 ib3 ib4 ib5 phi0 phi1 phi2 phi3 phi4 phi5
+ phi6 plo0 plo1 plo2 plo3 plo4 plo5 plo6 vdd vss

* BIAS
* 50 uA into the DCO's tail diode and 50 uA into div2_cml's tail diode
xbias vdd vss ib_dco ib_div bias

* DCO
* its P bank's mux2 selects come straight from the detector's latch (design review R1)
xdco outp outn b0 b1 b2 b3 b4 b5 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17
+ t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40
+ t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 ib0
+ ib1 ib2 ib3 ib4 ib5 phi0 phi1 phi2 phi3 phi4 phi5 phi6 plo0 plo1 plo2 plo3 plo4 plo5 plo6
+ early_raw vdd vss ib_dco dco

* DIVIDER AND OUTPUT BUFFER
* divide-by-32, one driver to the detector (div32) and one to the logic (div32_lg)
xdiv outp outn div32 div32_lg vdd vss ib_div divider
* cml2cmos #out: the 3.2 GHz clock out (the TX clock tree's input loads it in benches)
xout outp outn clk_out vdd vss cml2cmos

* REFERENCE AND DETECTOR
* reference input: a kit clock buffer, so the source outside sees one cell's input and the
* detector's clock sees a sharp edge
xrefbuf ref_clk vss vss vdd vdd ref sky130_fd_sc_hd__clkbuf_4
xpd ref div32 early_raw early vdd vss bbpd

* WIRE LOADS BETWEEN THE BLOCKS
* length x the rule of "Wire loads in the schematics" (design review R15), each route counted
* once: early_raw (to the P bank's mux row, ~200 um) and early (to the logic, ~200 um) in
* bbpd.sp, div32 (divider to the detector beside it, ~40 um) and div32_lg (divider to the
* logic, ~200 um) in divider.sp, so that those blocks' benches see them; here the reference
* buffer to the detector's clock, ~200 um x 0.25 fF/um
Cw_ref ref vss 50f
.ends dunestrobe
