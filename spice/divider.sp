* divider: DCO output / 32, with one kit driver for the detector and one for the logic (level
* above the leaves; never a leaf).
* Ports: inp inn   DCO tank (2.6 to 3.8 GHz, 0.8 to 1.4 V peak differential)
*        div32     divided clock to the bbpd's div input (StrongARM input, ~5 fF estimate)
*        div32_lg  divided clock to the logic (the band search's div32-domain counter)
*        vdd vss
*        ibias     bias current sourced by the bias block (ib_div, nominal 50 uA)
* div2_cml (/2, CML) -> cml2cmos #div (CML to CMOS at 1.6 GHz) -> four tspc_div2 (/16) -> q32,
* the last stage's own buffered q, which feeds two kit clock buffers beside it, one to the
* detector and one to the logic (div32_drivers).
* Needs: div2_cml, cml2cmos, tspc_div2 (leaves, included before this file) and the kit's
* sky130_fd_sc_hd cells (div32_drivers, at the end of this file).
.subckt divider inp inn div32 div32_lg vdd vss ibias

* DIVIDER CHAIN
Xdiv2 inp inn d2p d2n vdd vss ibias div2_cml
* cml2cmos #div
Xdiv d2p d2n c2 vdd vss cml2cmos
Xt1 c2 c4 c4b vdd vss tspc_div2
Xt2 c4 c8 c8b vdd vss tspc_div2
Xt3 c8 c16 c16b vdd vss tspc_div2
Xt4 c16 q32 q32b vdd vss tspc_div2

* OUTPUT DRIVERS
* the two beside the last stage (div32_drivers, below)
Xdrv q32 div32 div32_lg vdd vss div32_drivers

* WIRE LOADS BETWEEN THE BLOCKS
* length x the rule of "Wire loads in the schematics" (design review R15), 0.25 fF/um:
* div2_cml to cml2cmos #div, ~20 um a side
Cw_d2p d2p vss 5f
Cw_d2n d2n vss 5f
* cml2cmos #div to the first TSPC, ~16 um
Cw_c2 c2 vss 4f
* TSPC to TSPC, ~12 um each
Cw_c4 c4 vss 3f
Cw_c8 c8 vss 3f
Cw_c16 c16 vss 3f
* last stage to the two drivers beside it, ~10 um
Cw_q32 q32 vss 2.5f
.ends divider

* div32_drivers: the divider's two output drivers and their routes, one kit clock buffer a
* branch from the last stage's q, so that neither branch's load slows the other's edge (design
* review R22).  The detector benches (benches/bbpd.sp, pbank_delay.sp, bbpd_noise.sp) drive
* their div through this same subcircuit.
* Ports: q (the last tspc_div2's q), div32 (to the detector), div32_lg (to the logic), vdd vss.
* Sizes from the kit's Liberty tables at tt:
* - detector: ~15 fF (Cw_div32 and the StrongARM input, ~5 fF).  clkbuf_8 gives ~45 ps
*   (10-90%) there, near its own ~22 ps floor: ~40 mV/ps at the detector's pin, where the
*   latch's memory of its last decision reads 3.4 fs at tt and 27 fs at ss, -40 C (design
*   review R42), under its own noise of 16 to 24 fs rms; a buf_2-class driver gives
*   ~80 ps and ~16 mV/ps, and clkbuf_4 ~27 mV/ps.
* - logic: ~116 fF (Cw_div32_lg and 37 dfrtp_1 CLK pins, 66.2 fF).  clkbuf_4 gives ~0.3 ns
*   there, a clean edge for a 100 MHz counter that nothing times against the detector; a larger
*   cell would only pull sharper current from the rail that the detector's driver shares.
.subckt div32_drivers q div32 div32_lg vdd vss

* DRIVERS
xdrv_pd q vss vss vdd vdd div32 sky130_fd_sc_hd__clkbuf_8
xdrv_lg q vss vss vdd vdd div32_lg sky130_fd_sc_hd__clkbuf_4

* WIRE LOADS
* length x the rule of "Wire loads in the schematics" (design review R15), 0.25 fF/um:
* the detector's driver to the detector's div input (counted here only), ~40 um: the detector
* sits beside the divider's last stage
Cw_div32 div32 vss 10f
* the logic's driver to the band search's counter (counted here only; its 37 clock pins are
* the logic's, loaded in the benches), ~200 um
Cw_div32_lg div32_lg vss 50f
.ends div32_drivers
