// cosim_top: the d_cosim wrapper of the logic's core dunestrobe_core (Verilator, built by
// ngspice's vlnggen), with band, icode and k overridden from its pins and SETTLE = 4.
//
// vlnggen lists the ports to d_cosim in the order of Verilator's model class (grouped by C
// width, not by declaration), and its shim handles ports of at most 32 bits only.  So this
// wrapper has one input vector `din` (28 bits) and one output vector split into four ports of
// 26 or 27 bits (all in the same 32-bit class: the generated order is dout0..dout3, checked
// by the Makefile after each build).  Bits are numbered here by their POSITION p in the
// d_cosim instance's lists, 0-based, left to right:  a [ d_in ... ] [ d_out ... ] model.
// vlnggen passes each port MSB first, so position p of din is din[27 - p].
//
// d_in positions (28):                 d_out positions (106):
//   0     ref_clk                        0..5     band[0..5]
//   1     rst_n (async, active low)      6..68    it[0..62]   (position 6 + j is it[j])
//   2     early (retimed)                69..74   ib[0..5]
//   3     div32 (not used: band fixed)   75..81   phi[0..6]
//   4     hold_wide                      82..88   plo[0..6]
//   5..9  k[0..4]                        89       lock
//   10..15 band[0..5]   (preset)         90       gear (1 = wide)
//   16..27 icode[0..11] (preset)         91       at_low
//                                        92       at_high
//                                        93       ld_locked
//                                        94..105  icode[0..11]
// The same table is in rtl/cosim_ports.md.

module cosim_top (
    input  logic [27:0] din,
    output logic [26:0] dout0,    // positions   0..26
    output logic [26:0] dout1,    // positions  27..53
    output logic [25:0] dout2,    // positions  54..79
    output logic [25:0] dout3     // positions  80..105
);

    localparam int NI = 28;
    localparam int NO = 106;

    logic [NI-1:0] ip;            // ip[p] = input at position p
    logic [NO-1:0] op;            // op[p] = output at position p

    for (genvar p = 0; p < NI; p++) begin : g_in
        assign ip[p] = din[NI-1-p];
    end

    logic [5:0]  band, ib;
    logic [62:0] it;
    logic [6:0]  phi, plo;
    logic [11:0] icode;
    logic        lock, gear, at_low, at_high, ld_locked;
    /* verilator lint_off UNUSEDSIGNAL */
    logic        cal_done, cal_fail;
    logic [3:0]  state;
    logic [4:0]  k;
    logic [12:0] trim_n1, trim_n2;
    /* verilator lint_on UNUSEDSIGNAL */

    // band, icode and k overridden from the pins, SETTLE = 4 (docs/logic.md, last section);
    // the band search window at its reset value (M = 512), no restart.
    dunestrobe_core #(.SETTLE(4)) u_core (
        .ref_clk(ip[0]), .rst_n(ip[1]), .early(ip[2]), .div32(ip[3]), .restart(1'b0),
        .hold_wide(ip[4]), .ovr_band(1'b1), .band_ovr(ip[15:10]), .ovr_icode(1'b1),
        .icode_ovr(ip[27:16]), .ovr_k(1'b1), .k_ovr(ip[9:5]), .log2m(4'd9),
        .band(band), .it(it), .ib(ib), .phi(phi), .plo(plo), .lock(lock), .cal_done(cal_done),
        .cal_fail(cal_fail), .gear(gear), .at_low(at_low), .at_high(at_high), .icode(icode),
        .ld_locked(ld_locked), .state(state), .k(k), .trim_n1(trim_n1), .trim_n2(trim_n2)
    );

    assign op = {icode, ld_locked, at_high, at_low, gear, lock, plo, phi, ib, it, band};

    for (genvar p = 0; p < 27; p++) begin : g_o0
        assign dout0[26-p] = op[p];
        assign dout1[26-p] = op[27+p];
    end
    for (genvar p = 0; p < 26; p++) begin : g_o2
        assign dout2[25-p] = op[54+p];
        assign dout3[25-p] = op[80+p];
    end

endmodule
