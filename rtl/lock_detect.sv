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
    logic [RW-1:0] run_q, run_inc;
    logic [WW-1:0] win_q;
    logic [CW-1:0] c0_q;
    logic          mwin_q;      // this window is masked
    logic          good1_q;     // the previous window was good
    logic          win_end, win_masked, count_good;

    // ---------------------------------------------------------------- runs and counts
    assign run_inc    = (&run_q) ? run_q : run_q + RW'(1);
    assign win_end    = (win_q == WW'(WIN - 1));
    assign win_masked = mwin_q | mask;
    ld_count #(.WIN(WIN), .TOL(TOL), .CW(CW)) u_count (.count(count), .c0_q(c0_q),
        .n_count(n_count), .good(count_good));

    // ---------------------------------------------------------------- next values
    // the run, the window's longest run and the flags for early = 1 and 0 from registered
    // state, the flags for a good and a bad count both ways; early, the count's verdict and
    // restart (a change the sequencer derives from early) select at the end, in that order
    localparam int NW = 2 * RW + 6;
    logic [NW-1:0] nx [2];
    logic [2*RW-1:0] runs_e;
    logic [2:0]      flags_g, flags_b, flags_e;
    for (genvar e = 0; e < 2; e++) begin : g_early
        logic          rev, long_run, max_ok;
        logic [RW-1:0] run_d, max_d;
        logic [2:0]    fl [2];
        assign rev      = (1'(e) != prev_q);
        assign run_d    = rev ? RW'(1) : run_inc;
        assign max_d    = (run_d > max_run) ? run_d : max_run;
        assign max_ok   = (max_d <= RW'(R_LOSS));
        assign long_run = (run_d > RW'(R_LOSS)) && !win_masked;
        // loss, locked, good1_q if the count is good (fl[1]) or not: two good windows in a
        // row lock
        for (genvar g = 0; g < 2; g++) begin : g_good
            logic bad;
            assign bad   = long_run || (win_end && !win_masked && !g);
            assign fl[g] = {bad,
                            !bad && (win_end ? (!win_masked && max_ok && good1_q) || locked
                                             : locked),
                            !bad && (win_end ? !win_masked && max_ok : good1_q)};
        end
        assign nx[e] = {run_d, win_end ? RW'(0) : max_d, fl[1], fl[0]};
    end
    late_sel #(.W(NW)) u_early (.sel(early), .d1(nx[1]), .d0(nx[0]),
        .y({runs_e, flags_g, flags_b}));
    late_sel #(.W(3)) u_good (.sel(count_good), .d1(flags_g), .d0(flags_b), .y(flags_e));

    logic [RW-1:0] run_d, max_d;
    logic [WW-1:0] win_d;
    logic [CW-1:0] c0_d;
    logic          mwin_d, loss_d, locked_d, good1_d;
    late_const #(.W(2 * RW + 3 + WW + 1), .K({RW'(1), RW'(1), 3'b000, WW'(0), 1'b1})) u_restart (
        .sel(restart), .d0({runs_e, flags_e, win_q + WW'(1), win_end ? mask : win_masked}),
        .y({run_d, max_d, loss_d, locked_d, good1_d, win_d, mwin_d}));
    late_sel #(.W(CW)) u_restart_c0 (.sel(restart), .d1(count), .d0(win_end ? count : c0_q),
        .y(c0_d));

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
        end else begin
            prev_q  <= early;
            run_q   <= run_d;
            max_run <= max_d;
            win_q   <= win_d;
            c0_q    <= c0_d;
            mwin_q  <= mwin_d;
            good1_q <= good1_d;
            locked  <= locked_d;
            loss    <= loss_d;
        end
    end

endmodule

// The lock detector's count of a window and its check.  A block of its own, so that synthesis
// maps this long path for speed apart from the rest.
/* verilator lint_off DECLFILENAME */
(* keep_hierarchy *)
module ld_count #(
    parameter int WIN = 256,
    parameter int TOL = 2,
    parameter int CW  = 13
) (
    input  logic [CW-1:0] count,
    input  logic [CW-1:0] c0_q,
    output logic [CW-1:0] n_count,
    output logic          good       // |n_count - WIN| <= TOL
);
    assign n_count = count - c0_q;
    assign good    = (n_count >= CW'(WIN - TOL)) && (n_count <= CW'(WIN + TOL));
endmodule
/* verilator lint_on DECLFILENAME */
