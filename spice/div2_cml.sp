* div2_cml: CML master-slave divide-by-2 for the DCO output (2.6 to 3.8 GHz in, half out).
* Ports: inp inn    DCO tank (differential swing 0.8 to 1.4 V peak, any common mode: the
*                   input is AC-coupled through kit MIM capacitors and re-biased here)
*        outp outn  divided clock (CML, ~0.5 V single-ended swing below vdd), to cml2cmos #div
*        vdd vss
*        ibias      bias current sourced into this block by the bias block's PMOS mirror
*                   (nominal 50 uA) into the NMOS diode XMBD; each latch tail mirrors it x11.
* Two CML D latches (track pair, hold pair, clock pair, NMOS tail, res_high_po loads); the
* slave's outputs close back crossed into the master's track pair, so the pair toggles once
* per input cycle.  Tail ~0.54 mA a latch (~1.2 mA in all with the bias divider and the 50 uA
* of ibias), inside the 1.5 mA budget.  Each hold pair has loop gain gm*R ~ 2, so the latch is
* static and the divider has no lower frequency limit, only an upper one set by R*C at the
* latch nodes.  The pairs are nfet_01v8_lvt: plain nfet_01v8 pairs run at too low a gm/ID at
* ss/125 C for that hold gain.
* Clock input bias: the clock gates sit at ~0.68*vdd (1.23 V at 1.8 V), set by a res_high_po
* divider, so that the tails keep ~0.3 V of headroom (at 0.6*vdd they fall into triode); the
* coupling MIM (~98 fF) against ~12 fF of gate load passes ~0.88 of the tank swing; the
* 20 kohm gate feeds and 98 fF give an 80 MHz high-pass corner.
* Load on the tank: ~98 fF in series with ~15 fF to ground, ~13 fF a side.

.subckt div2_cml inp inn outp outn vdd vss ibias

* INPUT COUPLING AND CLOCK BIAS
* 7 um x 7 um MIM: ~98 fF (2 fF/um2), >> the ~15 fF of clock-pair gates on each side.
XCCP inp ckp sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCCN inn ckn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* gate feeds: ~20 kohm each (w 0.35, l 20: 325 ohm/sq body + head), keep the coupled
* node's pole at ~80 MHz, far below 2.6 GHz.
XRGP ckp vck vss sky130_fd_pr__res_high_po_0p35 l=20
XRGN ckn vck vss sky130_fd_pr__res_high_po_0p35 l=20
* clock-gate bias divider: ~0.68*vdd from two res_high_po (same width, so the ratio holds
* at every res corner); ~44 kohm total, ~40 uA from vdd.
XRB1 vdd vck vss sky130_fd_pr__res_high_po_0p35 l=14
XRB2 vck vss vss sky130_fd_pr__res_high_po_0p35 l=31
* bias-node bypass, 8x8 um MIM ~128 fF: holds vck against the clock's common-mode kick.
XCBK vck vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* TAIL MIRROR
* diode: W/L 4/0.3 (0.81 V at 50 uA, tt); L 0.3, twice minimum, for mirror accuracy.
XMBD ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 nf=1 ad={0.29*4} as={0.29*4} pd={2*(4+0.29)} ps={2*(4+0.29)}
* tails: x11 the diode (W 44, same L): ~0.54 mA each at 50 uA in (tt, Vds ~0.3 V);
* Vdsat ~0.14 V.
XMTM tm ibias vss vss sky130_fd_pr__nfet_01v8 w=44 l=0.3 nf=4 ad={0.29*44/2} as={0.29*44/2} pd={44+4*0.29} ps={44+6*0.29}
XMTS ts ibias vss vss sky130_fd_pr__nfet_01v8 w=44 l=0.3 nf=4 ad={0.29*44/2} as={0.29*44/2} pd={44+4*0.29} ps={44+6*0.29}

* MASTER LATCH
* tracks while ckp is high, holds while ckn is high
* clock pair: W 6 at L 0.15 (nf 2) steers the whole tail with the ~0.35 V of gate swing a
* side.
XMC1 mtr ckp tm vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad={0.29*6/2} as={0.29*6} pd={6+2*0.29} ps={6+4*0.29}
XMC2 mho ckn tm vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad={0.29*6/2} as={0.29*6} pd={6+2*0.29} ps={6+4*0.29}
* track pair: D = slave output, crossed (mp follows outn): W 6 (nf 2) for gm/ID ~7 at
* ss/125 C, so the ~0.5 V swing switches the pair fully.
XMD1 mn outn mtr vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad={0.29*6/2} as={0.29*6} pd={6+2*0.29} ps={6+4*0.29}
XMD2 mp outp mtr vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad={0.29*6/2} as={0.29*6} pd={6+2*0.29} ps={6+4*0.29}
* hold pair: cross-coupled, W 6 (nf 2): gm*R ~ 2 (1.9 mS at the balanced point, ss, times
* ~1.1 kohm), a static latch.
XMH1 mn mp mho vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad={0.29*6/2} as={0.29*6} pd={6+2*0.29} ps={6+4*0.29}
XMH2 mp mn mho vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad={0.29*6/2} as={0.29*6} pd={6+2*0.29} ps={6+4*0.29}
* loads: res_high_po w 1.41, l 3: ~0.96 kohm (body ~740 + head ~220): 0.5 V swing at
* 0.54 mA; R*C ~25 ps with ~25 fF at each latch node.
XRLM1 vdd mp vss sky130_fd_pr__res_high_po_1p41 l=3
XRLM2 vdd mn vss sky130_fd_pr__res_high_po_1p41 l=3

* SLAVE LATCH
* tracks while ckn is high, holds while ckp is high; devices as the master's
XMC3 str ckn ts vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad={0.29*6/2} as={0.29*6} pd={6+2*0.29} ps={6+4*0.29}
XMC4 sho ckp ts vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad={0.29*6/2} as={0.29*6} pd={6+2*0.29} ps={6+4*0.29}
XMD3 outn mp str vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad={0.29*6/2} as={0.29*6} pd={6+2*0.29} ps={6+4*0.29}
XMD4 outp mn str vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad={0.29*6/2} as={0.29*6} pd={6+2*0.29} ps={6+4*0.29}
XMH3 outn outp sho vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad={0.29*6/2} as={0.29*6} pd={6+2*0.29} ps={6+4*0.29}
XMH4 outp outn sho vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad={0.29*6/2} as={0.29*6} pd={6+2*0.29} ps={6+4*0.29}
XRLS1 vdd outp vss sky130_fd_pr__res_high_po_1p41 l=3
XRLS2 vdd outn vss sky130_fd_pr__res_high_po_1p41 l=3

* WIRE LOADS
* length x the rule of "Wire loads in the schematics" (design review R15), 0.25 fF/um:
* coupling MIMs to both latches' clock gates, ~12 um a side
Cw_ckp ckp vss 3f
Cw_ckn ckn vss 3f
* master outputs: load resistor, slave and hold gates, ~12 um
Cw_mp mp vss 3f
Cw_mn mn vss 3f
* slave outputs: load resistor, master and hold gates, port, ~16 um
Cw_outp outp vss 4f
Cw_outn outn vss 4f
* tail straps, ~8 um
Cw_tm tm vss 2f
Cw_ts ts vss 2f
.ends div2_cml
