// cosim_top: the d_cosim wrapper of dunestrobe_logic (Verilator, built by ngspice's vlnggen).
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
//   3     div32 (unused yet)             75..81   phi[0..6]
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

    dunestrobe_logic u_logic (
        .ref_clk(ip[0]), .rst_n(ip[1]), .early(ip[2]), .div32(ip[3]), .hold_wide(ip[4]),
        .k_preset(ip[9:5]), .band_preset(ip[15:10]), .icode_preset(ip[27:16]),
        .band(band), .it(it), .ib(ib), .phi(phi), .plo(plo), .lock(lock), .gear(gear),
        .at_low(at_low), .at_high(at_high), .icode(icode), .ld_locked(ld_locked)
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
