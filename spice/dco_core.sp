* dco_core: complementary cross-coupled negative-resistance core of the LC DCO, with the
* tank's temperature-compensating capacitance.
* Ports: outp outn  the tank (coil, coarse bank, I and P banks), also the divider's and
*                   cml2cmos #out's inputs
*        vdd vss
*        ibias      the bias block sources 50 uA into the diode xmdio here, mirrored x90 to a
*                   ~4.5 mA tail (within the block's 5 mA budget) and x15 to the compensation's
*                   well bias
* PMOS pair from vdd, NMOS pair to the tail node, NMOS tail mirror to vss; a pair of
* accumulation-mode MOS capacitors on the tank with their wells at vtc, one PMOS diode below
* vdd.
.subckt dco_core outp outn vdd vss ibias

* TAIL MIRROR
* diode 1 unit, tail 90 units of W 10 / L 1.  L 1 for the tail's flicker, not for speed: the
* tail carries no RF, and W*L sets its 1/f noise at the same W/L (Vov ~0.2 V, the same drain
* headroom); the longer device also mirrors closer to its ratio.  Its added drain capacitance
* on the tail node is harmless at 2 f0.
xmdio ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 m=1
+ ad={0.29*10} as={0.29*10} pd={2*(10+0.29)} ps={2*(10+0.29)}
xmtail tail tg vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 m=90
+ ad={0.29*10} as={0.29*10} pd={2*(10+0.29)} ps={2*(10+0.29)}

* TAIL GATE FILTER
* R from the diode (ibias) to the tail gates (tg), C from tg to vss: keeps the bias block's
* noise, copied x90 by the mirror, off the tank above the pole.  No DC current flows (gates
* only).  R: one res_high_po_0p35 of l 135 um, ~125 kohm (325 ohm/sq); with the C below the
* pole sits near 100 kHz, tau ~1.6 us, so the tail settles within the logic's SETTLE after a
* supply ramp.  The tail path still sets the DCO's phase noise near 1 MHz (design review R24,
* open): a larger R needs a bypass while the sequencer settles.
xrf0 ibias tg vss sky130_fd_pr__res_high_po_0p35 l=135
* C: four MIMs of 30 x 30 um (~1.8 pF each, ~7.4 pF) beside the 90 tail gates (~5 pF): ~12.4 pF
xcf0 tg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf1 tg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf2 tg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf3 tg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* NMOS CROSS-COUPLED PAIR
* LVT: a standard-Vt NMOS (Vt ~0.66 V) plus a PMOS leave no headroom in the complementary
* stack at 1.71 V.  W 120 / L 0.3 (2 x Lmin), 24 fingers of 5 um: gm ~16.5 mS at ~2 mA at
* ss/125 C, where start-up has the least margin (band 63: dco_startup_margin, signoff's pending
* list)
xmn1 outp outn tail vss sky130_fd_pr__nfet_01v8_lvt w=120 l=0.3 nf=24
+ ad={0.29*120/2} as={0.29*120/2} pd={24*(0.29+5)} ps={24*(0.29+5)}
xmn2 outn outp tail vss sky130_fd_pr__nfet_01v8_lvt w=120 l=0.3 nf=24
+ ad={0.29*120/2} as={0.29*120/2} pd={24*(0.29+5)} ps={24*(0.29+5)}

* PMOS CROSS-COUPLED PAIR
* LVT (the standard pfet_01v8 has |Vt| ~0.94 V at these fingers).  W 240, 48 fingers of 5 um:
* the PMOS has the lower gm/ID (~4.8 at ss), so twice the NMOS width.  L 0.35, its Lmin, not
* 2 x Lmin: 0.7 would halve its gm per area and double its capacitance, which the tank's
* start-up margin at ss can't afford
xmp1 outp outn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=240 l=0.35 nf=48
+ ad={0.29*240/2} as={0.29*240/2} pd={48*(0.29+5)} ps={48*(0.29+5)}
xmp2 outn outp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=240 l=0.35 nf=48
+ ad={0.29*240/2} as={0.29*240/2} pd={48*(0.29+5)} ps={48*(0.29+5)}

* TEMPERATURE COMPENSATION
* The core's device capacitance rises with temperature (its thresholds fall) and with swing:
* ~170 fF over -40..125 C at fixed codes with the bias block's rising current, about twice
* what the integral bank spans (design review R59).  Two PMOS capacitors, gate on the tank,
* source, drain and n-well tied at vtc, sit in accumulation over the top of each swing: their
* mean capacitance falls with temperature and with swing where the core's rises, so at fixed
* codes the DCO moves a fifth or less of the ~100 MHz it moves with fixed MIMs in their place
* (the datasheet's "Loss of lock" gives the figures and the benches that read them), and its
* pushing by the tail current is ~3x smaller.  They are the tank's
* fixed capacitance (dco.sp holds no fixed MIM pair).  The price: vtc moves the DCO by ~350
* MHz/V, so vtc is a noise source of its own (dunestrobe/noise.py, group tcomp).
* 68 units of W 5 / L 0.5 a side (170 um2, ~0.45 pF differential at vtc); L 0.5 so the
* channel follows 3.2 GHz.
xcvp vtc outp vtc vtc sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=68
+ ad={0.29*5} as={0.29*5} pd={2*(5+0.29)} ps={2*(5+0.29)}
xcvn vtc outn vtc vtc sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=68
+ ad={0.29*5} as={0.29*5} pd={2*(5+0.29)} ps={2*(5+0.29)}
* WELL BIAS
* vtc = vdd - Vsg of an LVT PMOS diode: it follows vdd as the tank's common mode does
* (vdd - the core PMOS's Vsg), so the capacitors see the same bias at every supply, and its
* process shift follows the core PMOS's.  750 uA in W 45: at this density the diode's Vsg
* stays near 0.95 V from -40 to 125 C with the bias block's rising current, and its 1/gm
* (~0.3 kohm) settles vtc in ~1.5 ns after a change of swing, about as fast as the tank's
* amplitude settles, so a code change or a tail step reads as one step at the tank.
xtd vtc vtc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=45 l=0.5 nf=9
+ ad={0.29*45/2} as={0.29*45/2} pd={9*(0.29+5)} ps={9*(0.29+5)}
* sink: 15 units of the diode xmdio (x15 of ibias), its gate behind its own RC (res_high_po
* ~250 kohm, ~8 pF) so the bias block's noise reaches vtc only below ~80 kHz (the resistor's
* own noise is then the compensation's largest source), and off the tail gate tg, which steps
* at the DCO's start
xtrs ibias tsg vss sky130_fd_pr__res_high_po_0p35 l=270
xtcs tsg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=4
xts vtc tsg vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 m=15
+ ad={0.29*10} as={0.29*10} pd={2*(10+0.29)} ps={2*(10+0.29)}
* decoupling to vdd: one MIM of ~1.8 pF beside the capacitors' own ~2.8 pF holds their
* common-mode current at 2 f0 (~8 mA pp) to ~45 mV pp on vtc; more would slow vtc's settling
xtcv vtc vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* WIRE LOADS
* length x the rule of "Wire loads in the schematics" (design review R15): the pairs' drains
* to the tank rails, ~55 um of metal5 a side at 0.18 fF/um; the tail node across the 90 tail
* devices, ~80 um of metal1-4 at 0.25 fF/um; ibias from the block's edge to the diode, ~20 um
* at 0.25 fF/um; the tail gates' route, ~40 um at 0.25 fF/um; vtc from the diode to the two
* capacitors, ~60 um at 0.25 fF/um; the sink's gate, ~20 um at 0.25 fF/um
Cw_outp outp vss 10f
Cw_outn outn vss 10f
Cw_tail tail vss 20f
Cw_ibias ibias vss 5f
Cw_tg tg vss 10f
Cw_vtc vtc vss 15f
Cw_tsg tsg vss 5f
.ends dco_core
