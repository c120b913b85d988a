// Lock detector: runs of equal decisions, with the div32 count of each window as a veto.
module lock_detect #(
    parameter int WIN    = 256,  // decisions, and div32 edges at 3.2 GHz, a window (a power of 2)
    parameter int TOL    = 2,    // +-1 from the sampling edge; (TOL + 1) / WIN x 3.2 GHz = 37.5 MHz
                                 // lies under the 50 MHz that runs longer than R_LOSS catch
    parameter int R_LOSS = 32,   // a longer run is a loss (< 2^RW - 1)
    parameter int RW     = 8,    // run counter width
    parameter int CW     = 13    // the div32 count's width (band_search)
) (
    input  logic          clk,
    input  logic          rst_n,
    input  logic          early,
    input  logic          mask,
    input  logic          restart,
    input  logic [CW-1:0] count,      // the div32 count in the reference domain (band_search)
    output logic          locked,
    output logic          loss,
    output logic [RW-1:0] max_run,    // longest run so far in this window (observation)
    output logic [CW-1:0] n_count     // the count of the window that ends now (observation)
);

    localparam int WW = $clog2(WIN);

    logic          prev_q;
    logic [RW-1:0] run_q, run_d, max_d;
    logic [WW-1:0] win_q;
    logic [CW-1:0] c0_q;
    logic          mwin_q;      // this window is masked
    logic          good1_q;     // the previous window was good
    logic          win_end, win_masked, long_run, count_good, count_bad;

    // ---------------------------------------------------------------- runs and counts
    assign run_d      = (early != prev_q) ? RW'(1) :
                        (&run_q)          ? run_q  : run_q + RW'(1);
    assign max_d      = (run_d > max_run) ? run_d : max_run;
    assign win_end    = (win_q == WW'(WIN - 1));
    assign win_masked = mwin_q | mask;
    assign long_run   = (run_d > RW'(R_LOSS)) && !win_masked;
    assign n_count    = count - c0_q;
    assign count_good = (n_count >= CW'(WIN - TOL)) && (n_count <= CW'(WIN + TOL));
    assign count_bad  = win_end && !win_masked && !count_good;

    // ---------------------------------------------------------------- windows and flags
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            prev_q  <= 1'b0;
            run_q   <= '0;
            max_run <= '0;
            win_q   <= '0;
            c0_q    <= '0;
            mwin_q  <= 1'b1;
            good1_q <= 1'b0;
            locked  <= 1'b0;
            loss    <= 1'b0;
        end else if (restart) begin
            prev_q  <= early;
            run_q   <= RW'(1);
            max_run <= RW'(1);
            win_q   <= '0;
            c0_q    <= count;
            mwin_q  <= 1'b1;
            good1_q <= 1'b0;
            locked  <= 1'b0;
            loss    <= 1'b0;
        end else begin
            prev_q <= early;
            run_q  <= run_d;
            win_q  <= win_q + WW'(1);
            loss   <= long_run || count_bad;
            if (win_end) begin
                c0_q    <= count;
                max_run <= '0;
                mwin_q  <= mask;
            end else begin
                max_run <= max_d;
                mwin_q  <= win_masked;
            end
            if (long_run || count_bad) begin
                locked  <= 1'b0;
                good1_q <= 1'b0;
            end else if (win_end) begin
                if (!win_masked && max_d <= RW'(R_LOSS)) begin
                    good1_q <= 1'b1;
                    if (good1_q) locked <= 1'b1;
                end else begin
                    good1_q <= 1'b0;
                end
            end
        end
    end

endmodule
