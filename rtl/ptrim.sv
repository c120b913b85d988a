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
    output logic [4:0]  k_new,        // valid with dn_end
    output logic [12:0] n1,
    output logic [12:0] n2
);

    logic        prev_q, rev, acc_rev;
    logic [12:0] n_q;
    logic [19:0] sum_q, sum_d;
    logic [23:0] c1_q;
    logic [32:0] r_q, r_add, d_nxt;
    logic [13:0] s_nxt;
    logic [5:0]  k_run;
    logic        k_up;

    // ---------------------------------------------------------------- reversals and the mean
    assign rev      = (early != prev_q);
    assign acc_rev  = rev && (n_q >= 13'(BLANK));
    assign sum_d    = sum_q + {8'd0, icode};
    assign mean_end = st_mean && (n_q == 13'd255);
    assign mean_val = sum_d[19:8];
    assign up_end   = st_up && acc_rev;
    assign dn_end   = st_dn && acc_rev;
    assign tmo      = (st_up || st_dn) && !acc_rev && (n_q == 13'(TRIM_TO));

    // ---------------------------------------------------------------- k, one step a TRIM_DN edge
    // k_run = floor(X(n) / D(n)), r_q = X(n) - k_run D(n), c1_q = 1180 N1 + 65536
    assign r_add = r_q + {9'd0, c1_q} - {10'd0, k_run, 17'd0};
    assign s_nxt = {1'b0, n1} + {1'b0, n_q} + 14'd1;      // N1 + n + 1 < 2^14
    assign d_nxt = {2'd0, s_nxt, 17'd0};
    assign k_up  = (r_add >= d_nxt);
    assign k_new = (k_run == 6'd0) ? 5'd1 : (k_run > 6'd31) ? 5'd31 : k_run[4:0];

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
            if (clr)                            n_q <= '0;
            else if (st_mean || st_up || st_dn) n_q <= n_q + 13'd1;
            if (clr)          sum_q <= '0;
            else if (st_mean) sum_q <= sum_d;
            if (mean_end) mean_q <= mean_val;
            if (st_mean)             c1_q <= 24'd65536;
            else if (st_up && !clr) c1_q <= c1_q + 24'd1180;
            if (up_end) begin
                n1    <= n_q;
                r_q   <= {4'd0, n_q, 16'd0};
                k_run <= '0;
            end else if (st_dn && !clr) begin
                r_q   <= k_up ? r_add - d_nxt : r_add;
                k_run <= k_up ? k_run + 6'd1 : k_run;
            end
            if (dn_end) n2 <= n_q;
        end
    end

endmodule
