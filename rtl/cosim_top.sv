// The d_cosim wrapper of dunestrobe_core, its pins at the positions of the d_cosim bit map.
module cosim_top (
    // vlnggen's shim takes ports of at most 32 bits, MSB first, in Verilator's class order:
    // one input vector and four outputs of one class (the Makefile checks the order)
    input  logic [27:0] din,      // position p is din[27 - p]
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

    // band, icode and k overridden from the pins, SETTLE = 4; M = 512 (the register's reset
    // value), no restart; div32 feeds the lock detector's count and the watchdog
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
