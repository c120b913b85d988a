// The trim of the narrow P step: the datapath of TRIM_MEAN, TRIM_UP and TRIM_DN.
module ptrim #(
    parameter int BLANK   = 64,     // reversals ignored this many edges after a P code change
    parameter int TRIM_TO = 8191    // edges in TRIM_UP or TRIM_DN with no reversal: FAIL
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        clr,          // the sequencer's state changes at this edge
    input  logic        st_mean,      // state registers: TRIM_MEAN, TRIM_UP, TRIM_DN
    input  logic        st_up,
    input  logic        st_dn,
    input  logic        early,
    input  logic [11:0] icode,
    output logic        mean_end,
    output logic [11:0] mean_val,     // valid with mean_end
    output logic [11:0] mean_q,       // the stored mean
    output logic        up_end,
    output logic        dn_end,
    output logic        tmo,
    output logic [1:0]  up_end_e,     // up_end, dn_end and tmo were early 1 ([1]) or 0 ([0])
    output logic [1:0]  dn_end_e,
    output logic [1:0]  tmo_e,
    output logic [4:0]  k_new,        // valid with dn_end
    output logic [12:0] n1,
    output logic [12:0] n2
);

    logic        prev_q, rev, acc_rev;
    logic [1:0]  acc_rev_e;
    logic [12:0] n_q, n_d, n_nx, n1_d, n2_d;
    logic [19:0] sum_q, sum_d, sum_nx, sum_qd;
    logic [8:0]  sum_lo;
    logic [11:0] sum_hi0, sum_hi1;
    logic [23:0] c1_q, c1_d, c1_hold, c1_nx;
    logic [32:0] r_q;
    logic [5:0]  k_run;
    logic [38:0] rk_hold, rk_init, rk_step, rk_dn, rk_d;
    logic        dn_e, take_step;

    // ---------------------------------------------------------------- reversals and the mean
    assign rev      = (early != prev_q);
    assign acc_rev  = rev && (n_q >= 13'(BLANK));
    // the sum's high part for both carries out of the low byte
    assign sum_lo   = {1'b0, sum_q[7:0]} + {1'b0, icode[7:0]};
    assign sum_hi0  = sum_q[19:8] + {8'd0, icode[11:8]};
    assign sum_hi1  = sum_q[19:8] + {8'd0, icode[11:8]} + 12'd1;
    assign sum_d    = {sum_lo[8] ? sum_hi1 : sum_hi0, sum_lo[7:0]};
    assign mean_end = st_mean && (n_q == 13'd255);
    assign mean_val = sum_d[19:8];
    assign up_end   = st_up && acc_rev;
    assign dn_end   = st_dn && acc_rev;
    assign tmo      = (st_up || st_dn) && !acc_rev && (n_q == 13'(TRIM_TO));
    assign acc_rev_e = {!prev_q, prev_q} & {2{n_q >= 13'(BLANK)}};
    assign up_end_e  = {2{st_up}} & acc_rev_e;
    assign dn_end_e  = {2{st_dn}} & acc_rev_e;
    assign tmo_e     = {2{(st_up || st_dn) && (n_q == 13'(TRIM_TO))}} & ~acc_rev_e;

    // ---------------------------------------------------------------- k, one step a TRIM_DN edge
    // k_run = floor(X(n) / D(n)), r_q = X(n) - k_run D(n), c1_q = 1180 N1 + 65536
    ptrim_step u_step (.r_q(r_q), .k_run(k_run), .c1_q(c1_q), .n1(n1), .n_q(n_q), .y(rk_step));
    assign k_new = (k_run == 6'd0) ? 5'd1 : (k_run > 6'd31) ? 5'd31 : k_run[4:0];

    // ---------------------------------------------------------------- next values
    // clr (a change of state) and early select at the end: both arrive late in the cycle
    assign n_nx    = (st_mean || st_up || st_dn) ? n_q + 13'd1 : n_q;
    assign sum_nx  = st_mean ? sum_d : sum_q;
    assign c1_hold = st_mean ? 24'd65536 : c1_q;
    assign c1_nx   = st_mean ? 24'd65536 : st_up ? c1_q + 24'd1180 : c1_q;
    assign rk_hold = {r_q, k_run};
    assign rk_init = {4'd0, n_q, 16'd0, 6'd0};
    late_const #(.W(13 + 20)) u_clr0 (.sel(clr), .d0({n_nx, sum_nx}), .y({n_d, sum_qd}));
    late_sel #(.W(24)) u_clr (.sel(clr), .d1(c1_hold), .d0(c1_nx), .y(c1_d));
    // a reversal ends TRIM_UP (r_q and k_run restart, N1 = n) and TRIM_DN (N2 = n)
    late_sel #(.W(39 + 13 + 13 + 1)) u_early (.sel(early),
        .d1({up_end_e[1] ? rk_init : rk_hold, up_end_e[1] ? n_q : n1, dn_end_e[1] ? n_q : n2,
             st_dn && !up_end_e[1]}),
        .d0({up_end_e[0] ? rk_init : rk_hold, up_end_e[0] ? n_q : n1, dn_end_e[0] ? n_q : n2,
             st_dn && !up_end_e[0]}),
        .y({rk_dn, n1_d, n2_d, dn_e}));
    // the step, the latest, enters at the last select
    late_const #(.W(1)) u_clr1 (.sel(clr), .d0(dn_e), .y(take_step));
    late_sel #(.W(39)) u_step_sel (.sel(take_step), .d1(rk_step), .d0(rk_dn), .y(rk_d));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            prev_q <= 1'b0;
            n_q    <= '0;
            sum_q  <= '0;
            mean_q <= 12'd2048;
            c1_q   <= 24'd65536;
            r_q    <= '0;
            k_run  <= '0;
            n1     <= '0;
            n2     <= '0;
        end else begin
            prev_q <= early;
            n_q    <= n_d;
            sum_q  <= sum_qd;
            if (mean_end) mean_q <= mean_val;
            c1_q   <= c1_d;
            {r_q, k_run} <= rk_d;
            n1     <= n1_d;
            n2     <= n2_d;
        end
    end

endmodule

// One step of ptrim's division: {r_q, k_run} after a TRIM_DN edge.  A block of its own, so
// that synthesis maps its long arithmetic apart from the rest (it would otherwise let the
// rest grow as deep as this).
/* verilator lint_off DECLFILENAME */
(* keep_hierarchy *)
module ptrim_step (
    input  logic [32:0] r_q,
    input  logic [5:0]  k_run,
    input  logic [23:0] c1_q,
    input  logic [12:0] n1,
    input  logic [12:0] n_q,
    output logic [38:0] y
);
    // r_q + c1_q - k_run 2^17, less D(n) = (N1 + n + 1) 2^17 if it reaches it: above bit 17
    // in 18-bit signed halves x (the sum) and y = x - D(n) / 2^17, both for each carry out of
    // the low 17 bits; the remainder's high half is x mod 2^16, so an x below 0 wraps above
    // any D(n) and an x of 2^16 or more wraps to x - 2^16
    logic [17:0] r_lo, x0, x1, y0, y1;
    logic [1:0]  k_up_c;
    logic [15:0] r_hi0, r_hi1;
    assign r_lo = {1'b0, r_q[16:0]} + {1'b0, c1_q[16:0]};
    assign x0 = 18'(r_q[32:17]) + 18'(c1_q[23:17]) - 18'(k_run);
    assign x1 = 18'(r_q[32:17]) + 18'(c1_q[23:17]) - 18'(k_run) + 18'd1;
    assign y0 = 18'(r_q[32:17]) + 18'(c1_q[23:17]) - 18'(k_run) - 18'(n1) - 18'(n_q) - 18'd1;
    assign y1 = 18'(r_q[32:17]) + 18'(c1_q[23:17]) - 18'(k_run) - 18'(n1) - 18'(n_q);
    assign k_up_c[0] = x0[17] || (x0[16] ? (y0[16] && !y0[17]) : !y0[17]);
    assign k_up_c[1] = x1[17] || (x1[16] ? (y1[16] && !y1[17]) : !y1[17]);
    assign r_hi0 = k_up_c[0] ? y0[15:0] : x0[15:0];
    assign r_hi1 = k_up_c[1] ? y1[15:0] : x1[15:0];
    assign y = r_lo[17] ? {r_hi1, r_lo[16:0], k_run + 6'(k_up_c[1])}
                        : {r_hi0, r_lo[16:0], k_run + 6'(k_up_c[0])};
endmodule
/* verilator lint_on DECLFILENAME */
