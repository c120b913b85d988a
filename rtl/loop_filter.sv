// Digital loop filter: proportional codes around B and a saturating integral path.
module loop_filter #(
    parameter int B         = 68,   // P code mean (7-bit); wide codes B +- 59 stay in 9..127
    parameter int KI_NARROW = 4,    // fraction units (1/32 LSB) a narrow decision: 1/8 LSB
    parameter int KI_WIDE   = 64    // a wide decision: 2 LSB, damped wide lock (R16)
) (
    input  logic        clk,
    input  logic        rst_n,         // async, active low
    input  logic        early,         // retimed detector output: 1 = DCO fast
    input  logic        gear,          // 1 = wide, 0 = narrow
    input  logic [4:0]  k,             // P trim code
    input  logic        load,          // hold the preset (sequencer settle)
    input  logic        i_en,          // integrate decisions
    input  logic        ld,            // load icode_ld into the accumulator at the edge
    input  logic        p_fix,         // phi = plo = p_code from the next edge
    input  logic [6:0]  p_code,
    input  logic        p_hold,        // keep phi and plo
    input  logic [11:0] icode_preset,  // the value of load (shown while load is high)
    input  logic [62:0] it_preset,     // therm(icode_preset[11:6]), decoded by the caller
    input  logic [11:0] icode_ld,      // the value of ld
    output logic [6:0]  phi,
    output logic [6:0]  plo,
    output logic [11:0] icode,
    output logic [11:0] icode_acc,     // the accumulator's icode, without SETTLE's preset
    output logic [62:0] it,
    output logic [5:0]  ib,
    output logic        at_low,
    output logic        at_high
);

    localparam int          AW      = 17;                 // 12 integer + 5 fraction bits
    localparam logic [AW:0] ACC_MAX = {1'b0, {AW{1'b1}}};
    localparam logic [4:0]  FRAC0   = 5'd16;              // half an LSB at load

    // ---------------------------------------------------------------- P path codes
    // the wide half-step, min(8k, 59)
    function automatic logic [8:0] hw(input logic [4:0] kk);
        logic [8:0] e;
        e  = {1'b0, kk, 3'b0};
        hw = (e > 9'd59) ? 9'd59 : e;
    endfunction

    function automatic logic [6:0] code_hi(input logic [4:0] kk, input logic wide);
        logic [8:0] s;
        s = wide ? (9'(B) + hw(kk)) : (9'(B) + (({4'b0, kk} + 9'd1) >> 1));
        code_hi = (s > 9'd127) ? 7'd127 : s[6:0];
    endfunction

    function automatic logic [6:0] code_lo(input logic [4:0] kk, input logic wide);
        logic [8:0] h;
        h = wide ? hw(kk) : ({4'b0, kk} >> 1);
        code_lo = (h > 9'(B)) ? 7'd0 : 7'(9'(B) - h);
    endfunction

    function automatic logic [62:0] therm(input logic [5:0] n);
        for (int j = 0; j < 63; j++) therm[j] = (6'(j) < n);
    endfunction

    logic [6:0] phi_d, plo_d, phi_q, plo_q;
    assign phi_d = code_hi(k, gear);
    assign plo_d = code_lo(k, gear);

    // ---------------------------------------------------------------- I path
    logic [AW-1:0] acc_q, acc_d;
    logic [62:0]   it_q, it_d;
    logic [AW:0]   step, up, dn;

    assign step = gear ? (AW+1)'(KI_WIDE) : (AW+1)'(KI_NARROW);
    assign up   = {1'b0, acc_q} + step;
    assign dn   = {1'b0, acc_q} - step;               // dn[AW] = borrow

    logic [AW-1:0] up_sat, dn_sat, acc_e;
    assign up_sat = (up > ACC_MAX) ? ACC_MAX[AW-1:0] : up[AW-1:0];
    assign dn_sat = dn[AW] ? '0 : dn[AW-1:0];
    // early, then ld (which the sequencer derives from early) select at the end
    late_sel #(.W(AW)) u_early (.sel(early),
        .d1(load ? {icode_preset, FRAC0} : !i_en ? acc_q : up_sat),
        .d0(load ? {icode_preset, FRAC0} : !i_en ? acc_q : dn_sat), .y(acc_e));
    late_sel #(.W(AW)) u_ld (.sel(ld), .d1(load ? {icode_preset, FRAC0} : {icode_ld, FRAC0}),
        .d0(acc_e), .y(acc_d));
    late_sel #(.W(63)) u_it (.sel(ld),
        .d1(load ? it_preset : therm(icode_ld[11:6])),
        .d0(therm(acc_e[AW-1:AW-6])), .y(it_d));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            acc_q <= '0;
            it_q  <= '0;
            phi_q <= 7'(B);
            plo_q <= 7'(B);
        end else begin
            acc_q <= acc_d;
            it_q  <= it_d;
            phi_q <= p_hold ? phi_q : p_fix ? p_code : phi_d;
            plo_q <= p_hold ? plo_q : p_fix ? p_code : plo_d;
        end
    end

    // ---------------------------------------------------------------- outputs
    assign icode   = load ? icode_preset               : acc_q[AW-1:5];
    assign icode_acc = acc_q[AW-1:5];
    // load selects last: the it pins' path at the slow corner
    late_sel #(.W(63)) u_it_out (.sel(load), .d1(it_preset), .d0(it_q), .y(it));
    assign ib      = icode[5:0];
    assign phi     = load ? phi_d : phi_q;
    assign plo     = load ? plo_d : plo_q;
    assign at_low  = (icode == 12'd0);
    assign at_high = (icode == 12'hfff);

endmodule
