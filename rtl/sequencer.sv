// sequencer: start-up and gear control (minimal: no band search or trim yet).
//
// reset -> SETTLE (SETTLE cycles: the filter holds its presets, the I path does not
// integrate, wide gear) -> WIDE (I path on) -> on lock in the wide gear: NARROW (the lock
// detector restarts, masked for one window, design review R3) -> `lock` is high while the
// lock detector says locked in the narrow gear.  A loss of lock in NARROW goes back to WIDE.
// hold_wide = 1 keeps (or puts) the loop in the wide gear.  `restart` pulses combinationally
// on the edge at which the state changes, so the lock detector clears at that same edge.

module sequencer #(
    parameter int SETTLE = 4     // settle cycles after reset (>= 1)
) (
    input  logic clk,
    input  logic rst_n,
    input  logic hold_wide,
    input  logic ld_locked,
    input  logic ld_loss,
    output logic load,           // SETTLE: filter shows and loads its presets
    output logic i_en,           // I path integrates
    output logic gear,           // 1 = wide, 0 = narrow
    output logic restart,        // state changes at the next edge
    output logic lock
);

    localparam int CW = (SETTLE > 1) ? $clog2(SETTLE) : 1;

    typedef enum logic [1:0] {S_SETTLE = 2'd0, S_WIDE = 2'd1, S_NARROW = 2'd2} state_t;
    state_t        st_q, st_d;
    logic [CW-1:0] cnt_q;

    always_comb begin
        st_d = st_q;
        case (st_q)
            S_SETTLE: if (cnt_q == CW'(SETTLE - 1)) st_d = S_WIDE;
            S_WIDE:   if (ld_locked && !hold_wide)  st_d = S_NARROW;
            S_NARROW: if (ld_loss || hold_wide)     st_d = S_WIDE;
            default:  st_d = S_SETTLE;
        endcase
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            st_q  <= S_SETTLE;
            cnt_q <= '0;
        end else begin
            st_q  <= st_d;
            if (st_q == S_SETTLE) cnt_q <= cnt_q + CW'(1);
        end
    end

    assign load    = (st_q == S_SETTLE);
    assign i_en    = (st_q != S_SETTLE);
    assign gear    = (st_q != S_NARROW);
    assign restart = (st_d != st_q);
    assign lock    = (st_q == S_NARROW) && ld_locked;

endmodule
