// Reference watchdog: div32 flags a stopped reference; the reference domain acts on it once.
module ref_watchdog #(
    parameter int WD_N = 16      // div32 edges with no reference edge: ~160 ns, div32 runs at
                                 // 85 to 115 MHz in every band (~1 edge a reference cycle)
) (
    input  logic clk,            // ref_clk
    input  logic rst_n,          // reference domain reset (synchronised)
    input  logic div32,
    input  logic arst_n,         // div32 domain reset (asynchronous, as the div32 counter's)
    output logic wd,             // div32 domain: the reference has stopped; gates the lock pin
    output logic ref_gap         // reference domain: this edge acts on a gap
);

    localparam int NW = $clog2(WD_N + 1);

    // ---------------------------------------------------------------- reference domain
    // tog_q toggles at every second edge (ph_q): it holds for two reference periods, longer
    // than a div32 period in every band, so div32 samples each of its changes at least once
    // whatever their phase (at every edge, a div32 edge that dithers across the reference
    // edge, as in lock, could see two toggles between its samples and none in the next);
    // g1, g2 synchronise wd, g3 marks it registered
    logic ph_q, tog_q, g1_q, g2_q, g3_q;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ph_q  <= 1'b0;
            tog_q <= 1'b0;
            g1_q  <= 1'b0;
            g2_q  <= 1'b0;
            g3_q  <= 1'b0;
        end else begin
            ph_q  <= !ph_q;
            if (ph_q) tog_q <= !tog_q;
            g1_q  <= wd;
            g2_q  <= g1_q;
            g3_q  <= g2_q;
        end
    end
    assign ref_gap = g2_q && !g3_q;

    // ---------------------------------------------------------------- div32 domain
    // r1, r2 synchronise tog_q, r3 finds its edges; h1, h2 synchronise g3
    logic          r1_q, r2_q, r3_q, h1_q, h2_q, seen;
    logic [NW-1:0] n_q, n_d;
    assign seen = (r2_q != r3_q);
    assign n_d  = seen ? '0 : (n_q == NW'(WD_N)) ? n_q : n_q + NW'(1);
    always_ff @(posedge div32 or negedge arst_n) begin
        if (!arst_n) begin
            r1_q <= 1'b0;
            r2_q <= 1'b0;
            r3_q <= 1'b0;
            h1_q <= 1'b0;
            h2_q <= 1'b0;
            n_q  <= '0;
            wd   <= 1'b0;
        end else begin
            r1_q <= tog_q;
            r2_q <= r1_q;
            r3_q <= r2_q;
            h1_q <= g3_q;
            h2_q <= h1_q;
            n_q  <= n_d;
            wd   <= (n_d == NW'(WD_N)) || (wd && !h2_q);
        end
    end

endmodule
