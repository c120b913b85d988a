// loop_filter: the digital loop filter of dunestrobe, at the reference clock.
//
// P path: two registered codes around one mean, phi = B + ceil(h) and plo = B - floor(h),
// h = min(8k, 59) in the wide gear and k/2 in the narrow gear, so the step phi - plo is 16k
// (at most 118) or k units and the mean (phi + plo)/2 stays at ~B in both gears (design review
// R3).  The wide half-step of 8k with KI_WIDE = 2 LSB is the model's choice for design review
// R16 (28% overshoot, no cold-start time-out at any corner; 4k rang or timed out, model/r16.py);
// the cap of 59 keeps both wide codes inside 9..127 around B = 68.  The detector's own
// latch output picks phi or plo at the P bank (kit mux2 cells in the analog pbank), so this
// module only registers the two codes (design review R1).  With B = 68 a narrow step of
// k = 4..5 toggles only the 4-, 2- and 1-unit groups, never the 64-unit group.
//
// I path: a saturating accumulator with 5 fraction bits (design review R2): 17 bits, the top
// 12 are the integer code icode.  Per decision (the retimed `early`, sampled at each rising
// edge while i_en is high): early = 1 (the DCO is fast) moves the code UP (more capacitance,
// lower frequency).  Narrow KI = 1/8 LSB (4 fraction units), wide KI = 2 LSB (64 units;
// design review R16: a well-damped wide lock, I gear ratio 16 >= 8).
// The accumulator saturates at 0 and at all ones (icode 4095); at_low / at_high flag the ends.
// While `load` is high the accumulator takes the preset icode with a half-LSB fraction (so
// eight narrow decisions of one sign move icode by exactly one either way), and the outputs
// show the preset codes directly, so a run starts at the chosen code from reset on.
// `ld` (the sequencer's reloads: band re-centring, the trim's mean) puts {icode_ld, 5'd16}
// into the accumulator at the next edge without showing it early (icode follows after the
// edge).  `p_fix` sets phi = plo = p_code at the next edge (the trim's B + G, B - G) and
// `p_hold` keeps both codes (FAIL).
//
// Bank lines: it[62:0] is the thermometer code of icode[11:6] (it[j] = 1 for j < icode[11:6]),
// registered from the next accumulator value so the lines do not glitch; ib[5:0] = icode[5:0].

module loop_filter #(
    parameter int B         = 68,   // P code mean (7-bit)
    parameter int KI_NARROW = 4,    // fraction units (1/32 LSB) per narrow decision: 1/8 LSB
    parameter int KI_WIDE   = 64    // fraction units per wide decision: 2 LSB (R16)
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
    input  logic [11:0] icode_ld,      // the value of ld
    output logic [6:0]  phi,
    output logic [6:0]  plo,
    output logic [11:0] icode,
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
    logic [62:0]   it_q;
    logic [AW:0]   step, up, dn;

    assign step = gear ? (AW+1)'(KI_WIDE) : (AW+1)'(KI_NARROW);
    assign up   = {1'b0, acc_q} + step;
    assign dn   = {1'b0, acc_q} - step;               // dn[AW] = borrow

    logic [AW-1:0] up_sat, dn_sat;
    assign up_sat = (up > ACC_MAX) ? ACC_MAX[AW-1:0] : up[AW-1:0];
    assign dn_sat = dn[AW] ? '0 : dn[AW-1:0];
    assign acc_d  = load  ? {icode_preset, FRAC0} :
                    ld    ? {icode_ld, FRAC0} :
                    !i_en ? acc_q :
                    early ? up_sat : dn_sat;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            acc_q <= '0;
            it_q  <= '0;
            phi_q <= 7'(B);
            plo_q <= 7'(B);
        end else begin
            acc_q <= acc_d;
            it_q  <= therm(acc_d[AW-1:AW-6]);
            phi_q <= p_hold ? phi_q : p_fix ? p_code : phi_d;
            plo_q <= p_hold ? plo_q : p_fix ? p_code : plo_d;
        end
    end

    // ---------------------------------------------------------------- outputs
    assign icode   = load ? icode_preset               : acc_q[AW-1:5];
    assign it      = load ? therm(icode_preset[11:6])  : it_q;
    assign ib      = icode[5:0];
    assign phi     = load ? phi_d : phi_q;
    assign plo     = load ? plo_d : plo_q;
    assign at_low  = (icode == 12'd0);
    assign at_high = (icode == 12'hfff);

endmodule
