* cml2cmos: differential clock (DCO tank or CML) to one rail-to-rail CMOS clock.
*
* Ports: inp inn  differential clock, any common mode (AC-coupled by kit MIM here)
*        out      CMOS clock, in phase with inn (inverted from inp)
*        vdd vss
* Instances in the IP: #out at 3.2 GHz from the tank into clk_out (TX clock input),
*                      #div at 1.6 GHz from div2_cml into the first tspc_div2.
*
* Topology, per phase (a from inp, b from inn):
*   MIM coupling -> inverter with res_high_po feedback (self-biased at its own trip point, so
*   its own threshold offset is removed and the input sine is sliced at its centre)
*   -> inverter -> cross-coupled weak inverter pair between the two phases (the
*   differential-to-rail stage: it holds a2 and b2 complementary and pulls their crossings
*   together, so skew or offset of one phase cannot move the output edge alone)
*   -> output inverter (phase a: out; phase b: an equal dummy, so both phases see one load).
* No trim. P/N width ratio 2.2 at L 0.15 puts each trip point near vdd/2 and balances the
* output's rise and fall into the TX clock load.
* Results (benches/buffer.sp, #out at 3.2 GHz into a kit clkbuf_8 and 20 fF, 100 ohm a side,
* 30 fixed-seed mismatch samples, seeds 1..30, duty at vdd/2):
*   1.0 V peak differential: tt 49.16..50.84%, ss 48.65..51.39%, ff 48.66..49.91%
*   0.8 V: tt 48.95..50.92%, ss 48.10..51.95%, ff 48.50..49.86%
*   1.4 V: tt 49.46..50.93%, ss 49.05..51.19%, ff 48.93..50.05%
*   supply current of #out 0.87 mA at tt (1.56 mW), rise/fall 20-80% ~32/26 ps at tt.
*   #div in benches/divider.sp at 1.6 GHz: 0.43 mA at tt.

.subckt cml2cmos inp inn out vdd vss

* ---- AC coupling: 6 x 6 um MIM, ~72 fF, against ~12 fF of stage-1 gate: passes ~0.85 of
* the input; with the feedback resistor's Miller-reduced ~8 kohm the high-pass corner is
* ~250 MHz, below both clocks (1.6 and 3.2 GHz). Load on the driver: ~11 fF a side.
XCA inp ga sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XCB inn gb sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* ---- stage 1: self-biased inverters (Wn 2, Wp 4.4). At ss/125 C a Wn 1 stage had a gain of
* only ~1.2 at 3.2 GHz into stage 2 and the duty reached 61% at 0.8 V of tank swing
* (benches/buffer.sp); Wn 2 gives the gain-bandwidth to slice the sine near rail to rail.
* Its crowbar current at the trip point is most of the block's ~0.9 mA (tt).
XN1A a1 ga vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad={0.29*2} as={0.29*2} pd={2*(2+0.29)} ps={2*(2+0.29)}
XP1A a1 ga vdd vdd sky130_fd_pr__pfet_01v8 w=4.4 l=0.15 nf=1 ad={0.29*4.4} as={0.29*4.4} pd={2*(4.4+0.29)} ps={2*(4.4+0.29)}
XN1B b1 gb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad={0.29*2} as={0.29*2} pd={2*(2+0.29)} ps={2*(2+0.29)}
XP1B b1 gb vdd vdd sky130_fd_pr__pfet_01v8 w=4.4 l=0.15 nf=1 ad={0.29*4.4} as={0.29*4.4} pd={2*(4.4+0.29)} ps={2*(4.4+0.29)}
* feedback: res_high_po w 0.35, l 50: ~47 kohm, >> the inverter's ~2 kohm output resistance.
XRFA a1 ga vss sky130_fd_pr__res_high_po_0p35 l=50
XRFB b1 gb vss sky130_fd_pr__res_high_po_0p35 l=50

* ---- stage 2: inverters (Wn 2, Wp 4.4), fan-out 1 from stage 1: speed before gain ----
XN2A a2 a1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad={0.29*2} as={0.29*2} pd={2*(2+0.29)} ps={2*(2+0.29)}
XP2A a2 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=4.4 l=0.15 nf=1 ad={0.29*4.4} as={0.29*4.4} pd={2*(4.4+0.29)} ps={2*(4.4+0.29)}
XN2B b2 b1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad={0.29*2} as={0.29*2} pd={2*(2+0.29)} ps={2*(2+0.29)}
XP2B b2 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=4.4 l=0.15 nf=1 ad={0.29*4.4} as={0.29*4.4} pd={2*(4.4+0.29)} ps={2*(4.4+0.29)}

* ---- differential-to-rail: cross-coupled inverters a2 <-> b2, half of stage 2 (Wn 1,
* Wp 2.2): strong enough to pull the two phases' crossings together (a duty error common to
* both paths cancels), weak enough that stage 2 always overturns them.
XNXA b2 a2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad={0.29*1} as={0.29*1} pd={2*(1+0.29)} ps={2*(1+0.29)}
XPXA b2 a2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 nf=1 ad={0.29*2.2} as={0.29*2.2} pd={2*(2.2+0.29)} ps={2*(2.2+0.29)}
XNXB a2 b2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad={0.29*1} as={0.29*1} pd={2*(1+0.29)} ps={2*(1+0.29)}
XPXB a2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 nf=1 ad={0.29*2.2} as={0.29*2.2} pd={2*(2.2+0.29)} ps={2*(2.2+0.29)}

* ---- stage 3: output inverter (Wn 4, Wp 8.8): drives ~25 fF (TX clock buffer input ~5 fF
* plus ~20 fF of wire) with ~20 ps edges at 3.2 GHz. Phase b's copy drives the dummy node.
XN3A out a2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad={0.29*4} as={0.29*4} pd={2*(4+0.29)} ps={2*(4+0.29)}
XP3A out a2 vdd vdd sky130_fd_pr__pfet_01v8 w=8.8 l=0.15 nf=1 ad={0.29*8.8} as={0.29*8.8} pd={2*(8.8+0.29)} ps={2*(8.8+0.29)}
XN3B dum b2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad={0.29*4} as={0.29*4} pd={2*(4+0.29)} ps={2*(4+0.29)}
XP3B dum b2 vdd vdd sky130_fd_pr__pfet_01v8 w=8.8 l=0.15 nf=1 ad={0.29*8.8} as={0.29*8.8} pd={2*(8.8+0.29)} ps={2*(8.8+0.29)}

* ---- wire-load estimates: length x the rule of docs/wire_loads.md ----
* Cw_ga: coupling MIM and feedback resistor to the first inverter, ~8 um x 0.25 fF/um
Cw_ga ga vss 2f
* Cw_gb: coupling MIM and feedback resistor to the first inverter, ~8 um x 0.25 fF/um
Cw_gb gb vss 2f
* Cw_a1: first to second inverter, ~8 um x 0.25 fF/um
Cw_a1 a1 vss 2f
* Cw_b1: first to second inverter, ~8 um x 0.25 fF/um
Cw_b1 b1 vss 2f
* Cw_a2: second inverter, cross-coupled pair, output stage, ~12 um x 0.25 fF/um
Cw_a2 a2 vss 3f
* Cw_b2: second inverter, cross-coupled pair, output stage, ~12 um x 0.25 fF/um
Cw_b2 b2 vss 3f
* Cw_out: output stage to the port, ~8 um x 0.25 fF/um
Cw_out out vss 2f
* Cw_dum: dummy output, ~8 um x 0.25 fF/um
Cw_dum dum vss 2f
.ends cml2cmos
