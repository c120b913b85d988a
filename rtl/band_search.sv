// Band search: the free-running div32 counter, its Gray crossing, and the search's windows.
module band_search #(
    parameter int T_BS   = 16,   // band settle (reference cycles) before c0
    parameter int TOL_RC = 4,    // recount tolerance, counts
    parameter int CW     = 13    // div32 counter width: N up to ~1.2 M = 4915 at M = 2^12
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
    output logic          rc_end,       // this edge ends the recount window
    output logic          rc_pass,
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
    for (genvar i = 0; i < CW; i++) begin : g_g2b
        assign cnt_ref[i] = ^(s2_q >> i);          // Gray to binary: XOR of bits i and up
    end

    // ---------------------------------------------------------------- windows and SAR
    localparam int TW = 14;                      // T_BS + 2^12 - 1 < 2^14
    logic [TW-1:0] t_q, m_len;
    logic [CW-1:0] c0_q, m_cnt;
    logic [5:0]    b_q, trial, b_new;
    logic [2:0]    bit_q;
    logic          win_c0, win_end, keep;

    assign m_len   = TW'(1) << log2m;
    assign m_cnt   = CW'(1) << log2m;
    assign win_c0  = run && (t_q == TW'(T_BS - 1));
    assign win_end = run && (t_q == TW'(T_BS) + m_len - TW'(1));
    assign n_count = cnt_ref - c0_q;
    assign keep    = (n_count >= m_cnt);
    assign trial   = b_q | (6'd1 << bit_q);
    assign b_new   = keep ? trial : b_q;

    assign set        = win_end && !recount && (bit_q != 3'd0);
    assign search_end = win_end && !recount && (bit_q == 3'd0);
    assign band_next  = (bit_q == 3'd0) ? b_new : (b_new | (6'd1 << (bit_q - 3'd1)));
    assign rc_end     = win_end && recount;
    assign rc_pass    = (n_count >= m_cnt) ? (n_count - m_cnt <= CW'(TOL_RC))
                                           : (m_cnt - n_count <= CW'(TOL_RC));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            t_q   <= '0;
            c0_q  <= '0;
            b_q   <= '0;
            bit_q <= 3'd5;
        end else if (start) begin
            t_q   <= '0;
            b_q   <= '0;
            bit_q <= 3'd5;
        end else if (run) begin
            if (win_c0) c0_q <= cnt_ref;
            if (win_end) begin
                t_q <= '0;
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
