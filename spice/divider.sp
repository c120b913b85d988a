* divider: DCO output / 32 for the detector (level above the leaves; never a leaf).
*
* Ports: inp inn  DCO tank (2.6 to 3.8 GHz, 0.8 to 1.4 V peak differential)
*        div32    divided clock to the bbpd's div input (StrongARM input, ~5 fF estimate)
*        vdd vss
*        ibias    bias current sourced by the bias block (ib_div, nominal 50 uA)
*
* div2_cml (/2, CML) -> cml2cmos #div (CML to CMOS at 1.6 GHz) -> four tspc_div2 (/16).
* div32 is the last stage's own buffered q: its output inverter (Wn 1, Wp 2.2) already drives
* the next stage's ~7 fF of clock gates, so the ~5 fF detector input plus wire needs no extra
* kit buffer.
* Needs: div2_cml, cml2cmos, tspc_div2 (leaves, included before this file).

.subckt divider inp inn div32 vdd vss ibias
Xdiv2 inp inn d2p d2n vdd vss ibias div2_cml
* cml2cmos #div
Xdiv d2p d2n c2 vdd vss cml2cmos
Xt1 c2 c4 c4b vdd vss tspc_div2
Xt2 c4 c8 c8b vdd vss tspc_div2
Xt3 c8 c16 c16b vdd vss tspc_div2
Xt4 c16 div32 div32b vdd vss tspc_div2

* ---- wire-load estimates between the blocks: length x the rule of docs/wire_loads.md ----
* Cw_d2p: div2_cml to cml2cmos #div, ~20 um x 0.25 fF/um
Cw_d2p d2p vss 5f
* Cw_d2n: div2_cml to cml2cmos #div, ~20 um x 0.25 fF/um
Cw_d2n d2n vss 5f
* Cw_c2: cml2cmos #div to the first TSPC, ~16 um x 0.25 fF/um
Cw_c2 c2 vss 4f
* Cw_c4: TSPC to TSPC, ~12 um x 0.25 fF/um
Cw_c4 c4 vss 3f
* Cw_c8: TSPC to TSPC, ~12 um x 0.25 fF/um
Cw_c8 c8 vss 3f
* Cw_c16: TSPC to TSPC, ~12 um x 0.25 fF/um
Cw_c16 c16 vss 3f
* Cw_div32: route to the detector's div input (counted here only), ~40 um x 0.25 fF/um: the
* detector sits beside the divider's last stage (a 200 um route, 50 fF, on this stage's
* inverter and on the bbpd bench's buf_2 slowed div to ~4 mV/ps and moved the detector's
* pin threshold by ~-66 ps: benches/bbpd.sp, tt, design review R15 note in docs/wire_loads.md)
Cw_div32 div32 vss 10f
.ends divider
