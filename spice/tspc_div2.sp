* tspc_div2: true single-phase clock divide-by-2 (positive edge).
* Ports: clk  CMOS clock in (first stage: cml2cmos #div at 1.6 GHz; then the previous q)
*        q    divided clock, buffered, drives the next stage's clk (the last stage's: the
*             divider's two kit drivers of div32)
*        qb   its complement, buffered from q
*        vdd vss
* Nine-transistor TSPC flip-flop whose inverted output x feeds back to its D input:
*   stage 1 (p-latch, transparent with clk low):  y  = not x
*   stage 2 (precharged n-stage, evaluates on clk high): z = not y  (precharged high)
*   stage 3 (n-latch, transparent with clk high): x  = not z
* so x toggles on each rising clk edge. x is dynamic while clk is low: the slowest stage
* (the fourth, clocked at 200 MHz) holds it for 2.5 ns, short against leakage at 125 C.
* Sizes: clocked and evaluating devices W 1 to 1.5 at L 0.15 for speed (>= 2.2 GHz at
* ss/1.71 V/125 C); the clock load on the driver is ~4.5 um of gate.
.subckt tspc_div2 clk q qb vdd vss

* FLIP-FLOP
* stage 1: series PMOS (Wp 1.5 each, stacked) against NMOS Wn 0.6
XMP1 n1 x vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad={0.29*1.5} as={0.29*1.5} pd={2*(1.5+0.29)} ps={2*(1.5+0.29)}
XMP2 y clk n1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad={0.29*1.5} as={0.29*1.5} pd={2*(1.5+0.29)} ps={2*(1.5+0.29)}
XMN3 y x vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad={0.29*0.6} as={0.29*0.6} pd={2*(0.6+0.29)} ps={2*(0.6+0.29)}
* stage 2: precharge PMOS Wp 1, stacked evaluate NMOS Wn 1.2 each
XMP4 z clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad={0.29*1} as={0.29*1} pd={2*(1+0.29)} ps={2*(1+0.29)}
XMN5 z y n2 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 nf=1 ad={0.29*1.2} as={0.29*1.2} pd={2*(1.2+0.29)} ps={2*(1.2+0.29)}
XMN6 n2 clk vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 nf=1 ad={0.29*1.2} as={0.29*1.2} pd={2*(1.2+0.29)} ps={2*(1.2+0.29)}
* stage 3: PMOS Wp 1.5 against stacked NMOS Wn 1.2 each
XMP7 x z vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad={0.29*1.5} as={0.29*1.5} pd={2*(1.5+0.29)} ps={2*(1.5+0.29)}
XMN8 x clk n3 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 nf=1 ad={0.29*1.2} as={0.29*1.2} pd={2*(1.2+0.29)} ps={2*(1.2+0.29)}
XMN9 n3 z vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 nf=1 ad={0.29*1.2} as={0.29*1.2} pd={2*(1.2+0.29)} ps={2*(1.2+0.29)}

* OUTPUT BUFFERS
* q = not x (Wn 1, Wp 2.2) drives the next stage's ~4.5 um of clock gates
* (~7 fF) plus wire; qb = not q, minimum (Wn 0.42, Wp 0.84), for a local complement only.
XMNQ q x vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad={0.29*1} as={0.29*1} pd={2*(1+0.29)} ps={2*(1+0.29)}
XMPQ q x vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 nf=1 ad={0.29*2.2} as={0.29*2.2} pd={2*(2.2+0.29)} ps={2*(2.2+0.29)}
XMNB qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad={0.29*0.42} as={0.29*0.42} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
XMPB qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad={0.29*0.84} as={0.29*0.84} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)}

* WIRE LOADS
* length x the rule of "Wire loads in the schematics" (design review R15), 0.25 fF/um:
* first and second stage nodes, ~4 um each
Cw_y y vss 1f
Cw_z z vss 1f
* third stage node to the output inverter, ~6 um
Cw_x x vss 1.5f
* output to the qb inverter and the port, ~8 um
Cw_q q vss 2f
* complement output, ~4 um
Cw_qb qb vss 1f
.ends tspc_div2
