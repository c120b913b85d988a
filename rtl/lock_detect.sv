// lock_detect: lock and loss of lock from the bang-bang detector's run statistics.
//
// A run is a string of equal decisions (`early` sampled at each rising edge); run_len counts
// the current run including this decision (saturating).  Over a window of WIN decisions the
// longest run is kept.  Lock: the longest run stays <= R_LOCK in two consecutive unmasked
// windows (locked is set at the end of the second).  Loss: a run exceeds R_LOSS in an
// unmasked window; `loss` pulses for one cycle and locked clears.  Once set, locked holds
// until a loss or a restart (hysteresis between R_LOCK and R_LOSS).
// Masking (design review R3): `restart` (a change of gear or of k) clears locked WITHOUT a
// loss, restarts the window and masks it, so the window after a change neither locks nor
// loses; a window during which `mask` was high is masked too, and no loss is flagged while
// `mask` is high.

module lock_detect #(
    parameter int WIN    = 128,  // decisions per window (power of two)
    parameter int R_LOCK = 8,    // longest run allowed for lock
    parameter int R_LOSS = 32,   // a longer run is loss of lock (< 2^RW - 1)
    parameter int RW     = 8     // run counter width
) (
    input  logic          clk,
    input  logic          rst_n,
    input  logic          early,
    input  logic          mask,
    input  logic          restart,
    output logic          locked,
    output logic          loss,
    output logic [RW-1:0] max_run    // longest run so far in this window (observation)
);

    localparam int WW = $clog2(WIN);

    logic          prev_q;
    logic [RW-1:0] run_q, run_d, max_d;
    logic [WW-1:0] win_q;
    logic          mwin_q;      // this window is masked
    logic          good1_q;     // the previous window was good
    logic          win_end, win_masked, long_run;

    assign run_d      = (early != prev_q) ? RW'(1) :
                        (&run_q)          ? run_q  : run_q + RW'(1);
    assign max_d      = (run_d > max_run) ? run_d : max_run;
    assign win_end    = (win_q == WW'(WIN - 1));
    assign win_masked = mwin_q | mask;
    assign long_run   = (run_d > RW'(R_LOSS)) && !win_masked;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            prev_q  <= 1'b0;
            run_q   <= '0;
            max_run <= '0;
            win_q   <= '0;
            mwin_q  <= 1'b1;
            good1_q <= 1'b0;
            locked  <= 1'b0;
            loss    <= 1'b0;
        end else if (restart) begin
            prev_q  <= early;
            run_q   <= RW'(1);
            max_run <= RW'(1);
            win_q   <= '0;
            mwin_q  <= 1'b1;
            good1_q <= 1'b0;
            locked  <= 1'b0;
            loss    <= 1'b0;
        end else begin
            prev_q <= early;
            run_q  <= run_d;
            win_q  <= win_q + WW'(1);
            loss   <= long_run;
            if (long_run) begin
                locked  <= 1'b0;
                good1_q <= 1'b0;
            end
            if (win_end) begin
                max_run <= '0;
                mwin_q  <= mask;
                if (!win_masked && !long_run) begin
                    if (max_d <= RW'(R_LOCK)) begin
                        good1_q <= 1'b1;
                        if (good1_q) locked <= 1'b1;
                    end else begin
                        good1_q <= 1'b0;
                    end
                end else if (win_masked) begin
                    good1_q <= 1'b0;
                end
            end else begin
                max_run <= max_d;
                mwin_q  <= win_masked;
            end
        end
    end

endmodule
