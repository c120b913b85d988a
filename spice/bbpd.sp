* bbpd: bang-bang phase detector, a sense-amplifier flip-flop (StrongARM latch + NAND SR
* latch) clocked by the rising ref edge, sampling div against a fixed reference level
* (0.65*vdd); a kit retiming flop clocked by the falling ref edge.
* Ports: ref        100 MHz reference (CMOS), from the top level's reference buffer
*        div        divided DCO clock (CMOS square wave, 100 MHz), from the divider's detector
*                   driver (div32)
*        early_raw  SR-latch decision, buffered: 1 = div was already high at the ref rising
*                   edge (div came first: the DCO is fast).  Drives the seven mux2 S pins of
*                   the P bank (and their route, Cw_early_raw) directly (design review R1).
*        early      early_raw retimed by a kit dfxtp_1 on the falling ref edge: stable from
*                   ~0.4 ns after the ref fall to the next fall, so the logic's rising edge
*                   samples it with ~4.5 ns of margin.
*        vdd vss
* Why div against a fixed level, not against a delayed or inverted copy: the decision instant
* is then where div crosses that level at the sampling aperture, and nothing else; a
* complement from an inverter would move the zero crossing by half that inverter's delay,
* which moves with corner and supply.  The level comes from a res_high_po divider (ratio fixed
* at every res corner, tracking vdd like div's swing), bypassed by MIM to both rails against
* the latch's kickback.  On div's steep edge at the pin the latch's input noise and offset are
* small in time; the offset is a static time offset, which the loop absorbs like the
* systematic one.
* StrongARM: ref low -> the four reset PMOS pull on, op, x1, x2 to vdd; ref high -> the
* tail conducts, x1/x2 discharge at rates set by div and vref, the cross-coupled pairs
* regenerate: div > vref (div high) gives on = 0, op = 1.  SR latch: on = 0 sets qp = 1,
* qn = 0; both high (reset phase) holds.  early_raw = not(qn) = qp.
* FO4 delays below from "Sizing tables: gm/ID and FO4 delay", section "FO4 inverter delay";
* gm/ID from its section "gm/ID (tt)".
.subckt bbpd ref div early_raw early vdd vss

* CLOCKS
* The latch is clocked by the ref pin itself (tail and four reset gates, ~10 fF): a clock
* buffer here would add ~100 ps (two stages at FO4) to the path to the P bank (design review
* R1).  refb (own inverter, FO4 ~75 ps at tt) clocks the retiming flop, so the flop takes
* early_raw on the ref FALL.
xia_n refb ref vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad={0.29*0.84} as={0.29*0.84} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)}
xia_p refb ref vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad={0.29*1.68} as={0.29*1.68} pd={2*(1.68+0.29)} ps={2*(1.68+0.29)}

* REFERENCE LEVEL: 0.65*vdd
* Not vdd/2: with div low only the vref device conducts, and at 0.9 V its overdrive above the
* tail node is ~0.25 V, which makes that decision slow; at 0.65*vdd (1.17 V) it has ~0.5 V.
* The threshold on div's edge moves from 50% to 65% of the swing: a static time offset of
* ~+5 ps, which the loop absorbs.
* Two res_high_po 0.35 um wide, 17 and 32 um long (same width and heads, so the ratio holds
* at every res corner): ~16.6 + 30.6 kohm, ~38 uA, ~69 uW.
xrt vdd vref vss sky130_fd_pr__res_high_po_0p35 l=17
xrb vref vss vss sky130_fd_pr__res_high_po_0p35 l=32
* bypass 2 x ~0.8 pF MIM (20 x 20 um).  The latch's kickback leaves a decision-dependent
* charge on vref, a memory of the last decision: the capacitance sets the step one decision
* leaves, the divider's resistance the shift a long run of equal decisions builds up (charge
* x 100 MHz x R); both sized for a memory of the order of the detector's own noise (16 to 24 fs
* rms): it reads 3.4 fs of div's edge at tt and 27 fs at ss, -40 C, 1.71 V (design review R42)
xcrb vref vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcrt vdd vref sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* STRONGARM LATCH
* tail: W 6 / L 0.15, fully on at ref high; 2x the pair so the pair sets the integration
* input pair: W 3 / L 0.15: gm/ID ~8 to 10 at the ~100 to 300 uA each carries early in the
* evaluation (ID/W 25 to 90 uA/um), fT ~55 to 65 GHz; wider for a faster decision at ss
* (the P path's delay, design review R1), kept moderate since div's driver sees this gate
* (~5 fF)
xmt tail ref vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad={0.29*6} as={0.29*6} pd={2*(6+0.29)} ps={2*(6+0.29)}
xmi1 x1 div tail vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad={0.29*3} as={0.29*3} pd={2*(3+0.29)} ps={2*(3+0.29)}
xmi2 x2 vref tail vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad={0.29*3} as={0.29*3} pd={2*(3+0.29)} ps={2*(3+0.29)}
* cross-coupled NMOS W 1 and PMOS W 1 (L 0.15): regeneration time constant C/gm ~15 ps
xmc1 on op x1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad={0.29*1} as={0.29*1} pd={2*(1+0.29)} ps={2*(1+0.29)}
xmc2 op on x2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad={0.29*1} as={0.29*1} pd={2*(1+0.29)} ps={2*(1+0.29)}
xmp1 on op vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad={0.29*1} as={0.29*1} pd={2*(1+0.29)} ps={2*(1+0.29)}
xmp2 op on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad={0.29*1} as={0.29*1} pd={2*(1+0.29)} ps={2*(1+0.29)}
* reset PMOS W 0.84: restore on/op/x1/x2 to vdd well inside the 5 ns low phase
xmr1 on ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad={0.29*0.84} as={0.29*0.84} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)}
xmr2 op ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad={0.29*0.84} as={0.29*0.84} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)}
xmr3 x1 ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad={0.29*0.84} as={0.29*0.84} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)}
xmr4 x2 ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad={0.29*0.84} as={0.29*0.84} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)}

* SR LATCH (Nikolic style), fed through inverters
* qn: pulled up by a PMOS on opbb (= op delayed two inverters: falls when div is low),
* pulled down by an NMOS on onb = not(on) (on falls when div is high); qp the mirror image.
* A weak cross-coupled inverter pair (keeper) holds qp/qn while on and op are precharged.
* The SA outputs see only the two equal inverters onb/opb, whose outputs sit low in every
* reset phase whatever the latch holds: PMOS driven straight from op/on would couple the
* latch's held state back (Cgd of the PMOS whose drain sits low) into the SA output during
* its common-mode dip and favour a repeat of the last decision.
* onb/opb: own inverters n 1 / p 2; onbb/opbb: n 1 / p 2
xion onb on vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad={0.29*1} as={0.29*1} pd={2*(1+0.29)} ps={2*(1+0.29)}
xipn onb on vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad={0.29*2} as={0.29*2} pd={2*(2+0.29)} ps={2*(2+0.29)}
xiop opb op vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad={0.29*1} as={0.29*1} pd={2*(1+0.29)} ps={2*(1+0.29)}
xipp opb op vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad={0.29*2} as={0.29*2} pd={2*(2+0.29)} ps={2*(2+0.29)}
xion2 onbb onb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad={0.29*1} as={0.29*1} pd={2*(1+0.29)} ps={2*(1+0.29)}
xipn2 onbb onb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad={0.29*2} as={0.29*2} pd={2*(2+0.29)} ps={2*(2+0.29)}
xiop2 opbb opb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad={0.29*1} as={0.29*1} pd={2*(1+0.29)} ps={2*(1+0.29)}
xipp2 opbb opb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad={0.29*2} as={0.29*2} pd={2*(2+0.29)} ps={2*(2+0.29)}
* drivers: PMOS W 5, NMOS W 2 (the pull-up is the slow side at ss); each drives ~15 fF (the
* output inverter or its twin, keeper, wire) at ~FO3
xdpn qn opbb vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad={0.29*5} as={0.29*5} pd={2*(5+0.29)} ps={2*(5+0.29)}
xdnn qn onb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad={0.29*2} as={0.29*2} pd={2*(2+0.29)} ps={2*(2+0.29)}
xdpp qp onbb vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad={0.29*5} as={0.29*5} pd={2*(5+0.29)} ps={2*(5+0.29)}
xdnp qp opb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad={0.29*2} as={0.29*2} pd={2*(2+0.29)} ps={2*(2+0.29)}
* keeper: minimum W 0.42 at L 0.3 (about half the ID/W of L 0.15), ~10x weaker
* than the drivers, so a new decision overwrites it at once
xkn1 qn qp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad={0.29*0.42} as={0.29*0.42} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
xkp1 qn qp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad={0.29*0.42} as={0.29*0.42} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
xkn2 qp qn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad={0.29*0.42} as={0.29*0.42} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
xkp2 qp qn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad={0.29*0.42} as={0.29*0.42} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}

* OUTPUT DRIVER: early_raw = not(qn)
* W 4 / 8: the load is 7 mux2 S pins (4 gates of 0.42 um each, ~2.5 fF a pin) plus the route
* to the bank (Cw_early_raw) and the retiming flop's D: ~65 fF, fan-out ~4.5
xno early_raw qn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad={0.29*4} as={0.29*4} pd={2*(4+0.29)} ps={2*(4+0.29)}
xpo early_raw qn vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad={0.29*8} as={0.29*8} pd={2*(8+0.29)} ps={2*(8+0.29)}
* dummy twin on qp (same load as qn, so both sides switch alike)
xnd qd qp vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad={0.29*4} as={0.29*4} pd={2*(4+0.29)} ps={2*(4+0.29)}
xpd qd qp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad={0.29*8} as={0.29*8} pd={2*(8+0.29)} ps={2*(8+0.29)}

* RETIMING FLOP
* kit dfxtp_1, clocked by refb (rises on the ref fall)
xff refb early_raw vss vss vdd vdd early sky130_fd_sc_hd__dfxtp_1

* WIRE LOADS
* length x the rule of "Wire loads in the schematics" (design review R15), 0.25 fF/um:
* ref inverter to the retiming flop's clock, ~10 um
Cw_refb refb vss 2.5f
* divider and bypass MIMs to the pair's gate, ~10 um
Cw_vref vref vss 2.5f
* source strap of the tail and the pair, ~4 um
Cw_tail tail vss 1f
* pair drains to the cross-coupled sources, ~3 um each
Cw_x1 x1 vss 0.75f
Cw_x2 x2 vss 0.75f
* latch outputs: four drains, two gates, reset, inverter, ~6 um each
Cw_on on vss 1.5f
Cw_op op vss 1.5f
* SR latch nodes: drivers, keeper, output stage, ~6 um each
Cw_qp qp vss 1.5f
Cw_qn qn vss 1.5f
* dummy output, ~3 um
Cw_qd qd vss 0.75f
* inverters to drivers, ~3 um each
Cw_onb onb vss 0.75f
Cw_opb opb vss 0.75f
Cw_onbb onbb vss 0.75f
Cw_opbb opbb vss 0.75f
* route to the P bank's mux row (counted here only), ~200 um
Cw_early_raw early_raw vss 50f
* route to the logic's sampling flop (counted here only), ~200 um
Cw_early early vss 50f
.ends bbpd
