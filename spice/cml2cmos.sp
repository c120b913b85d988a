* cml2cmos: differential clock (DCO tank or CML) to one rail-to-rail CMOS clock.
* Ports: inp inn  differential clock, any common mode (AC-coupled by kit MIM here)
*        out      CMOS clock, in phase with inn (inverted from inp)
*        vdd vss
* Instances in the IP: #out at 3.2 GHz from the tank into clk_out (TX clock input),
*                      #div at 1.6 GHz from div2_cml into the first tspc_div2.
* Topology, per phase (a from inp, b from inn):
*   MIM coupling -> inverter with res_high_po feedback (self-biased at its own trip point, so
*   its own threshold offset is removed and the input sine is sliced at its centre)
*   -> inverter -> cross-coupled weak inverter pair between the two phases (the
*   differential-to-rail stage: it holds a2 and b2 complementary and pulls their crossings
*   together, so skew or offset of one phase cannot move the output edge alone)
*   -> output inverter (phase a: out; phase b: an equal dummy, so both phases see one load).
* No trim. P/N width ratio 2.2 at L 0.15 puts each trip point near vdd/2.
* Sized for the slowest case, ss devices cold at 1.71 V (high Vt, little overdrive at the trip
* point) with the least tank swing at 3.2 GHz: stages 1 and 2 must still swing a2 and b2 near
* the rails there, or the pair's hysteresis and the stages' mismatch move the edges.
.subckt cml2cmos inp inn out vdd vss

* AC COUPLING
* 8 x 8 um MIM, ~128 fF, against stage 1's gate (with its Miller part): passes ~0.9 of the
* input, which the least tank swing at the slowest corner needs; the feedback resistor's
* Miller-reduced impedance keeps the high-pass corner far below both clocks (1.6 and
* 3.2 GHz).  Load on the driver: ~14 fF a side.
XCA inp ga sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XCB inn gb sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* STAGE 1
* self-biased inverters (Wn 4, Wp 8.8): the gain-bandwidth to swing a1 near the rails at
* 3.2 GHz with slow cold devices, and a large area for matching (its residual offset against
* stage 2 is what mismatch moves); its crowbar current at the trip point is the price of that
* gain.
XN1A a1 ga vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad={0.29*4} as={0.29*4} pd={2*(4+0.29)} ps={2*(4+0.29)}
XP1A a1 ga vdd vdd sky130_fd_pr__pfet_01v8 w=8.8 l=0.15 nf=1 ad={0.29*8.8} as={0.29*8.8} pd={2*(8.8+0.29)} ps={2*(8.8+0.29)}
XN1B b1 gb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad={0.29*4} as={0.29*4} pd={2*(4+0.29)} ps={2*(4+0.29)}
XP1B b1 gb vdd vdd sky130_fd_pr__pfet_01v8 w=8.8 l=0.15 nf=1 ad={0.29*8.8} as={0.29*8.8} pd={2*(8.8+0.29)} ps={2*(8.8+0.29)}
* feedback: res_high_po w 0.35, l 50: ~47 kohm, >> the inverter's output resistance.
XRFA a1 ga vss sky130_fd_pr__res_high_po_0p35 l=50
XRFB b1 gb vss sky130_fd_pr__res_high_po_0p35 l=50

* STAGE 2
* inverters (Wn 4, Wp 8.8), fan-out 1 from stage 1: they must overturn the cross-coupled pair
* and the output stage's gate within a quarter cycle at the slowest corner
XN2A a2 a1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad={0.29*4} as={0.29*4} pd={2*(4+0.29)} ps={2*(4+0.29)}
XP2A a2 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=8.8 l=0.15 nf=1 ad={0.29*8.8} as={0.29*8.8} pd={2*(8.8+0.29)} ps={2*(8.8+0.29)}
XN2B b2 b1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad={0.29*4} as={0.29*4} pd={2*(4+0.29)} ps={2*(4+0.29)}
XP2B b2 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=8.8 l=0.15 nf=1 ad={0.29*8.8} as={0.29*8.8} pd={2*(8.8+0.29)} ps={2*(8.8+0.29)}

* DIFFERENTIAL-TO-RAIL PAIR
* cross-coupled inverters a2 <-> b2, 3/8 of stage 2 (Wn 1.5, Wp 3.3): strong enough to pull
* the two phases' crossings together (a duty error common to both paths cancels), weak enough
* that stage 2 overturns them early even with slow cold devices.
XNXA b2 a2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad={0.29*1.5} as={0.29*1.5} pd={2*(1.5+0.29)} ps={2*(1.5+0.29)}
XPXA b2 a2 vdd vdd sky130_fd_pr__pfet_01v8 w=3.3 l=0.15 nf=1 ad={0.29*3.3} as={0.29*3.3} pd={2*(3.3+0.29)} ps={2*(3.3+0.29)}
XNXB a2 b2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad={0.29*1.5} as={0.29*1.5} pd={2*(1.5+0.29)} ps={2*(1.5+0.29)}
XPXB a2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=3.3 l=0.15 nf=1 ad={0.29*3.3} as={0.29*3.3} pd={2*(3.3+0.29)} ps={2*(3.3+0.29)}

* STAGE 3
* output inverter (Wn 4, Wp 9.8): drives ~25 fF (TX clock buffer input ~5 fF plus ~20 fF of
* wire) with ~25 ps edges at 3.2 GHz.  P/N 2.45, a little above the other stages' 2.2: the
* output's duty reads lower cold than hot at every process corner, and this ratio centres it
* between the two.  Phase b's copy drives the dummy node.
XN3A out a2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad={0.29*4} as={0.29*4} pd={2*(4+0.29)} ps={2*(4+0.29)}
XP3A out a2 vdd vdd sky130_fd_pr__pfet_01v8 w=9.8 l=0.15 nf=1 ad={0.29*9.8} as={0.29*9.8} pd={2*(9.8+0.29)} ps={2*(9.8+0.29)}
XN3B dum b2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad={0.29*4} as={0.29*4} pd={2*(4+0.29)} ps={2*(4+0.29)}
XP3B dum b2 vdd vdd sky130_fd_pr__pfet_01v8 w=9.8 l=0.15 nf=1 ad={0.29*9.8} as={0.29*9.8} pd={2*(9.8+0.29)} ps={2*(9.8+0.29)}

* WIRE LOADS
* length x the rule of "Wire loads in the schematics" (design review R15), 0.25 fF/um:
* coupling MIM and feedback resistor to the first inverter, ~8 um a side
Cw_ga ga vss 2f
Cw_gb gb vss 2f
* first to second inverter, ~8 um
Cw_a1 a1 vss 2f
Cw_b1 b1 vss 2f
* second inverter, cross-coupled pair, output stage, ~12 um
Cw_a2 a2 vss 3f
Cw_b2 b2 vss 3f
* output stage to the port, and the dummy output, ~8 um
Cw_out out vss 2f
Cw_dum dum vss 2f
.ends cml2cmos
