// Sequencer: calibration and gear control, a Moore machine on its state register.
module sequencer #(
    parameter int SETTLE  = 1500,   // settle cycles (>= 1): 15 us, the DCO's tail current settles
    parameter int WIDE_TO = 4096,   // cycles in WIDE without lock before a time-out (>= 2)
    parameter int K_RESET = 5,      // k before the trim
    parameter int STEPS   = 2,      // band re-centring steps at most
    parameter int B       = 68,     // P code mean
    parameter int G       = 48,     // trim offset in P units
    parameter int NARROW_MASK = 511 // lock detector masked over NARROW's first edges: the two
                                    // windows after entry, so the flag's 1000 cycles before it
                                    // rises hold none of the trim's forced codes
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        restart_req,   // recalibrate from SETTLE (register write)
    input  logic        hold_wide,
    input  logic        ovr_band,
    input  logic [5:0]  band_ovr,
    input  logic        ovr_icode,
    input  logic [11:0] icode_ovr,
    input  logic        ovr_k,
    input  logic [4:0]  k_ovr,
    input  logic        ld_locked,
    input  logic        ld_loss,
    input  logic        ref_gap,       // the watchdog: this edge acts on a reference gap
    input  logic [11:0] icode,         // the loop filter's integral code
    // band search
    output logic        bs_start,
    output logic        bs_run,
    output logic        bs_recount,
    input  logic        bs_set,
    input  logic        bs_search_end,
    input  logic [5:0]  bs_band,
    input  logic        bs_rc_end,
    input  logic        bs_rc_pass,
    // trim
    output logic        tr_clr,
    output logic        tr_mean,
    output logic        tr_up,
    output logic        tr_dn,
    input  logic        tr_mean_end,
    input  logic [11:0] tr_mean_val,
    input  logic [11:0] tr_mean_q,
    input  logic        tr_up_end,
    input  logic        tr_dn_end,
    input  logic        tr_tmo,
    input  logic [4:0]  tr_k,
    // loop filter
    output logic        load,          // SETTLE: show and load the presets
    output logic        ld,            // load icode_ld into the accumulator at this edge
    output logic [11:0] icode_start,   // value of load (SETTLE's preset)
    output logic [11:0] icode_ld,      // value of ld
    output logic        i_en,
    output logic        gear,          // 1 = wide
    output logic        p_fix,
    output logic [6:0]  p_code,
    output logic        p_hold,
    output logic [5:0]  band,
    output logic [4:0]  k,
    // lock detector
    output logic        ld_restart,
    output logic        ld_mask,
    // status
    output logic        lock,
    output logic        cal_done,
    output logic        cal_fail,
    output logic [3:0]  state
);

    typedef enum logic [3:0] {
        S_SETTLE = 4'd0, S_SEARCH = 4'd1, S_RECOUNT = 4'd2, S_WIDE = 4'd3, S_RECENTRE = 4'd4,
        S_TRIM_MEAN = 4'd5, S_TRIM_UP = 4'd6, S_TRIM_DN = 4'd7, S_NARROW = 4'd8, S_FAIL = 4'd9
    } state_t;

    localparam int CNT_MAX = (SETTLE > WIDE_TO) ? SETTLE : WIDE_TO;
    localparam int CW      = $clog2(CNT_MAX + 1);
    localparam logic [11:0] MID = 12'd2048;

    state_t        st_q, st_d;
    logic [CW-1:0] cnt_q;
    logic [5:0]    band_q, band_d, settle_band;
    logic [4:0]    k_q, k_d, k_prev_q;
    logic [1:0]    steps_q;
    logic          to_used_q, trimmed_q, held_q, cal_done_q;
    logic          to_armed, timeout, need_up, need_dn, step, hold_back;
    logic          gap, gap_search;

    assign settle_band = ovr_band  ? band_ovr  : 6'd32;
    assign icode_start = ovr_icode ? icode_ovr : MID;
    // a reference gap acts after restart_req and before everything else, except in SETTLE and
    // FAIL: SEARCH and RECOUNT search anew, WIDE .. NARROW go to WIDE
    assign gap         = ref_gap && !restart_req && (st_q != S_SETTLE) && (st_q != S_FAIL);
    assign gap_search  = gap && ((st_q == S_SEARCH) || (st_q == S_RECOUNT));
    assign to_armed    = !ovr_band;
    assign timeout     = to_armed && !ld_locked && (cnt_q == CW'(WIDE_TO - 1));
    assign need_up     = (icode >= 12'd3584);
    assign need_dn     = (icode < 12'd512);
    assign step        = (st_q == S_RECENTRE) && !gap && !ovr_band && (steps_q < 2'(STEPS)) &&
                         (need_up || need_dn);
    assign hold_back   = hold_wide && held_q;

    // ---------------------------------------------------------------- next state
    always_comb begin
        st_d = st_q;
        if (restart_req)     st_d = S_SETTLE;
        else if (gap_search) st_d = S_SEARCH;
        else if (gap)        st_d = S_WIDE;
        else case (st_q)
            S_SETTLE:    if (cnt_q == CW'(SETTLE - 1)) begin
                             if (ovr_band) st_d = S_WIDE; else st_d = S_SEARCH;
                         end
            S_SEARCH:    if (bs_search_end) st_d = S_RECOUNT;
            S_RECOUNT:   if (bs_rc_end) begin
                             if (bs_rc_pass) st_d = S_WIDE; else st_d = S_FAIL;
                         end
            S_WIDE:      if (ld_locked && !hold_back) st_d = S_RECENTRE;
                         else if (timeout) begin
                             if (to_used_q) st_d = S_FAIL; else st_d = S_SEARCH;
                         end
            S_RECENTRE:  if (step) begin
                             if ((need_up && band_q == 6'd63) || (need_dn && band_q == 6'd0))
                                 st_d = S_FAIL;
                             else
                                 st_d = S_WIDE;
                         end
                         else if (hold_wide)            st_d = S_WIDE;
                         else if (trimmed_q || ovr_k)   st_d = S_NARROW;
                         else                           st_d = S_TRIM_MEAN;
            S_TRIM_MEAN: if (tr_mean_end) st_d = S_TRIM_UP;
            S_TRIM_UP:   if (tr_up_end) st_d = S_TRIM_DN;
                         else if (tr_tmo) st_d = S_FAIL;
            S_TRIM_DN:   if (tr_dn_end) st_d = S_NARROW;
                         else if (tr_tmo) st_d = S_FAIL;
            S_NARROW:    if (ld_loss || hold_wide) st_d = S_WIDE;
            S_FAIL:      st_d = S_FAIL;
            default:     st_d = S_SETTLE;
        endcase
    end

    assign bs_start = (st_d == S_SEARCH) && ((st_q != S_SEARCH) || gap);

    // ---------------------------------------------------------------- band and k registers
    always_comb begin
        band_d = band_q;
        if (st_q == S_SETTLE)                      band_d = settle_band;
        if (bs_start)                              band_d = 6'd32;
        else if (bs_set || bs_search_end)          band_d = bs_band;
        if (step && st_d == S_WIDE)                band_d = need_up ? band_q + 6'd1 : band_q - 6'd1;
        if (ovr_band && st_q != S_SETTLE && st_q != S_FAIL) band_d = band_ovr;
        if (restart_req)                           band_d = settle_band;
    end

    always_comb begin
        k_d = k_q;
        if (st_q == S_SETTLE || restart_req)               k_d = 5'(K_RESET);
        else if (st_q == S_TRIM_DN && st_d == S_NARROW)   k_d = tr_k;
    end

    // accumulator loads at the edge of a change
    always_comb begin
        ld       = 1'b0;
        icode_ld = icode_start;
        if (gap_search) ld = 1'b1;
        else if (st_q != S_SETTLE && st_d != st_q && !gap) begin
            if (st_d == S_WIDE && st_q == S_RECOUNT)           ld = 1'b1;
            if (st_d == S_SEARCH)                             ld = 1'b1;
            if (st_d == S_WIDE && step)          begin ld = 1'b1; icode_ld = MID; end
            if (st_d == S_TRIM_UP)               begin ld = 1'b1; icode_ld = tr_mean_val; end
            if (st_d == S_NARROW && st_q == S_TRIM_DN)
                                                 begin ld = 1'b1; icode_ld = tr_mean_q; end
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            st_q       <= S_SETTLE;
            cnt_q      <= '0;
            band_q     <= 6'd32;
            k_q        <= 5'(K_RESET);
            k_prev_q   <= 5'(K_RESET);
            steps_q    <= '0;
            to_used_q  <= 1'b0;
            trimmed_q  <= 1'b0;
            held_q     <= 1'b0;
            cal_done_q <= 1'b0;
        end else begin
            st_q     <= st_d;
            band_q   <= band_d;
            k_q      <= k_d;
            k_prev_q <= k;
            // cycles in the state (WIDE: consecutive cycles without lock)
            if (st_d != st_q || gap || (st_q == S_WIDE && ld_locked)) cnt_q <= '0;
            else if (cnt_q != CW'(CNT_MAX))                          cnt_q <= cnt_q + CW'(1);
            if (st_d == S_SETTLE || bs_start) steps_q <= '0;
            else if (step && st_d == S_WIDE)  steps_q <= steps_q + 2'd1;
            if (st_d == S_SETTLE || (st_d == S_NARROW && st_q != S_NARROW)) to_used_q <= 1'b0;
            else if (st_q == S_WIDE && st_d == S_SEARCH)                   to_used_q <= 1'b1;
            // a gap acted on at NARROW's first two edges discards the trim: its reversal may
            // have been the first decision after the gap
            if (st_d == S_SETTLE || bs_start || step)           trimmed_q <= 1'b0;
            else if (st_q == S_TRIM_DN && st_d == S_NARROW)     trimmed_q <= 1'b1;
            else if (gap && st_q == S_NARROW && cnt_q < CW'(2)) trimmed_q <= 1'b0;
            if (gap)                     held_q <= held_q;
            else if (st_q == S_RECENTRE) held_q <= !step && hold_wide;
            else if (st_q != S_WIDE)     held_q <= 1'b0;
            if (st_d == S_SETTLE || st_d == S_SEARCH || st_d == S_FAIL) cal_done_q <= 1'b0;
            else if (st_d == S_NARROW && st_q != S_NARROW)            cal_done_q <= 1'b1;
        end
    end

    // ---------------------------------------------------------------- outputs
    assign state      = st_q;
    assign load       = (st_q == S_SETTLE);
    assign i_en       = (st_q == S_WIDE) || (st_q == S_RECENTRE) || (st_q == S_TRIM_MEAN) ||
                        (st_q == S_NARROW);
    assign gear       = (st_q != S_NARROW);
    assign p_fix      = (st_q == S_TRIM_UP) || (st_q == S_TRIM_DN);
    assign p_code     = (st_q == S_TRIM_UP) ? 7'(B + G) : 7'(B - G);
    assign p_hold     = (st_q == S_FAIL);
    assign band       = load ? settle_band : band_q;
    assign k          = ovr_k ? k_ovr : k_q;
    assign bs_run     = (st_q == S_SEARCH) || (st_q == S_RECOUNT);
    assign bs_recount = (st_q == S_RECOUNT);
    assign tr_clr     = (st_d != st_q);
    assign tr_mean    = (st_q == S_TRIM_MEAN);
    assign tr_up      = (st_q == S_TRIM_UP);
    assign tr_dn      = (st_q == S_TRIM_DN);
    assign ld_mask    = !((st_q == S_WIDE) || (st_q == S_RECENTRE) || (st_q == S_NARROW)) ||
                        ((st_q == S_NARROW) && (cnt_q < CW'(NARROW_MASK)));
    assign ld_restart = (st_d != st_q) || gap ||
                        (((band_d != band_q) || (k_prev_q != k)) && !load);
    assign lock       = (st_q == S_NARROW) && ld_locked;
    assign cal_done   = cal_done_q;
    assign cal_fail   = (st_q == S_FAIL);

endmodule
