// Band search: the free-running div32 counter, its Gray crossing, and the search's windows.
module band_search #(
    parameter int T_BS   = 16,   // band settle (reference cycles) before c0
    parameter int TOL_RC = 4,    // recount tolerance, counts
    parameter int CW     = 13,   // div32 counter width: N up to ~1.2 M = 4915 at M = 2^12
    parameter int PRE_S  = 435   // integral LSB a count at M = 512 (the preload's slope): a
                                 // count is 32 f_ref / M = 6.25 MHz, the I LSB ~14.4 kHz
) (
    input  logic          clk,          // ref_clk
    input  logic          rst_n,        // reference domain reset (synchronised)
    input  logic          arst_n,       // div32 domain reset (asynchronous)
    input  logic          div32,
    input  logic [3:0]    log2m,        // M = 2^log2m (6 .. 12)
    input  logic          start,        // SEARCH is entered at this edge
    input  logic          run,          // SEARCH or RECOUNT (state register)
    input  logic          recount,      // RECOUNT
    output logic          set,          // this edge sets band_next (search, bits 5..1)
    output logic          search_end,   // this edge ends the sixth trial: band_next = result
    output logic [5:0]    band_next,
    output logic [5:0]    band_keep,    // band_next if this window keeps the trial bit
    output logic [5:0]    band_drop,    // band_next if it drops it
    output logic          keep,
    output logic          rc_end,       // this edge ends the recount window
    output logic          rc_pass,
    output logic signed [15:0] rc_ofs,  // the preload's offset from the last recount, S (N - M)
    output logic [CW-1:0] n_count,      // N of the window ending now (observation)
    output logic [CW-1:0] cnt_ref       // the div32 count in the reference domain (lock detector)
);

    // ---------------------------------------------------------------- div32 domain
    logic [CW-1:0] bin_q, bin_d, gray_q;
    assign bin_d = bin_q + CW'(1);
    always_ff @(posedge div32 or negedge arst_n) begin
        if (!arst_n) begin
            bin_q  <= '0;
            gray_q <= '0;
        end else begin
            bin_q  <= bin_d;
            gray_q <= bin_d ^ (bin_d >> 1);
        end
    end

    // ---------------------------------------------------------------- synchroniser
    logic [CW-1:0] s1_q, s2_q;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            s1_q <= '0;
            s2_q <= '0;
        end else begin
            s1_q <= gray_q;
            s2_q <= s1_q;
        end
    end

    // ---------------------------------------------------------------- windows and SAR
    localparam int TW = 14;                      // T_BS + 2^12 - 1 < 2^14
    logic [TW-1:0] t_q;
    logic [CW-1:0] c0_q;
    logic [5:0]    b_q, trial, b_new;
    logic [2:0]    bit_q;
    logic          win_c0, win_end;
    logic [15:0]   end_l;
    logic          rc_pass_w;

    // the window's end for each M = 2^l against a constant; log2m picks one
    for (genvar l = 0; l < 16; l++) begin : g_m
        assign end_l[l] = (t_q == TW'(T_BS) + (TW'(1) << l) - TW'(1));
    end

    bs_count #(.TOL_RC(TOL_RC), .CW(CW)) u_count (.s2_q(s2_q), .c0_q(c0_q), .log2m(log2m),
        .cnt_ref(cnt_ref), .n_count(n_count), .keep(keep), .rc_pass(rc_pass_w));

    assign win_c0  = run && (t_q == TW'(T_BS - 1));
    assign win_end = run && end_l[log2m];
    assign trial   = b_q | (6'd1 << bit_q);
    assign b_new   = keep ? trial : b_q;

    assign set        = win_end && !recount && (bit_q != 3'd0);
    assign search_end = win_end && !recount && (bit_q == 3'd0);
    assign band_keep  = (bit_q == 3'd0) ? trial : (trial | (6'd1 << (bit_q - 3'd1)));
    assign band_drop  = (bit_q == 3'd0) ? b_q : (b_q | (6'd1 << (bit_q - 3'd1)));
    assign band_next  = keep ? band_keep : band_drop;
    assign rc_end     = win_end && recount;
    assign rc_pass    = rc_pass_w;

    // The preload's offset S (N - M) 512 / M from the recount, registered at its end (the
    // sequencer adds it one edge later; the count's path and the accumulator's each keep
    // one cycle).  Used only when the recount passed: then |N - M| <= TOL_RC < 8 and
    // M = 2^log2m >= 64, so N's low four bits are N - M in two's complement.  Scaled by 512 / M
    // as a shift, floored for M > 512 (as the model floors); for M = 2^6 .. 2^12 (other
    // values of log2m are refused) its size is below 8 x 435 x 8 < 2^15.
    logic signed [15:0] pre_p, pre_s;
    assign pre_p = 16'($signed(n_count[3:0])) * 16'(PRE_S);
    assign pre_s = (log2m <= 4'd9) ? (pre_p <<< (4'd9 - log2m)) : (pre_p >>> (log2m - 4'd9));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            t_q    <= '0;
            c0_q   <= '0;
            b_q    <= '0;
            bit_q  <= 3'd5;
            rc_ofs <= '0;
        end else if (start) begin
            t_q   <= '0;
            b_q   <= '0;
            bit_q <= 3'd5;
        end else if (run) begin
            if (win_c0) c0_q <= cnt_ref;
            if (win_end) begin
                t_q <= '0;
                if (recount) rc_ofs <= pre_s;
                if (!recount) begin
                    b_q   <= b_new;
                    bit_q <= (bit_q == 3'd0) ? 3'd0 : bit_q - 3'd1;
                end
            end else begin
                t_q <= t_q + TW'(1);
            end
        end
    end

endmodule

// The count of a window from the synchroniser's Gray code and its checks against M = 2^log2m.
// A block of its own, so that synthesis maps this long path for speed apart from the rest
// (it would otherwise let the rest grow as deep as this).
/* verilator lint_off DECLFILENAME */
(* keep_hierarchy *)
module bs_count #(
    parameter int TOL_RC = 4,
    parameter int CW     = 13
) (
    input  logic [CW-1:0] s2_q,        // the Gray count, synchronised
    input  logic [CW-1:0] c0_q,        // the count at the window's start
    input  logic [3:0]    log2m,
    output logic [CW-1:0] cnt_ref,
    output logic [CW-1:0] n_count,
    output logic          keep,        // n_count >= M
    output logic          rc_pass      // |n_count - M| <= TOL_RC
);
    logic [15:0] keep_l, pass_l;
    for (genvar i = 0; i < CW; i++) begin : g_g2b
        assign cnt_ref[i] = ^(s2_q >> i);          // Gray to binary: XOR of bits i and up
    end
    assign n_count = cnt_ref - c0_q;
    // each M against constants; log2m picks one
    for (genvar l = 0; l < 16; l++) begin : g_m
        localparam logic [CW-1:0] M_CNT = CW'(1) << l;
        if (int'(M_CNT) > TOL_RC) begin : g_lo
            assign keep_l[l] = (n_count >= M_CNT);
            assign pass_l[l] = (n_count >= M_CNT - CW'(TOL_RC)) &&
                               (n_count <= M_CNT + CW'(TOL_RC));
        end else begin : g_nolo
            assign keep_l[l] = (M_CNT == '0) || (n_count >= M_CNT);
            assign pass_l[l] = (n_count <= M_CNT + CW'(TOL_RC));
        end
    end
    assign keep    = keep_l[log2m];
    assign rc_pass = pass_l[log2m];
endmodule
/* verilator lint_on DECLFILENAME */
