// Sequencer: calibration and gear control, a Moore machine on its state register.
module sequencer #(
    parameter int SETTLE  = 1500,   // settle cycles (>= 1): 15 us, the DCO's tail current settles
    parameter int WIDE_TO = 4096,   // cycles in WIDE without lock before a time-out (>= 2)
    parameter int K_RESET = 5,      // k before the trim
    parameter int STEPS   = 3,      // band re-centring steps at most (steps_q holds 3)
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
    input  logic        bs_keep,       // bs_band is bs_band_keep, else bs_band_drop (late)
    input  logic [5:0]  bs_band_keep,
    input  logic [5:0]  bs_band_drop,
    input  logic        bs_rc_end,
    input  logic        bs_rc_pass,
    input  logic signed [15:0] bs_rc_ofs,  // the preload's offset, S (N - M), of the last recount
    // trim
    output logic        tr_clr,
    output logic        tr_mean,
    output logic        tr_up,
    output logic        tr_dn,
    input  logic        tr_mean_end,
    input  logic [11:0] tr_mean_val,
    input  logic [11:0] tr_mean_q,
    input  logic        early,
    input  logic [1:0]  tr_up_end,     // the trim's events if early is 1 ([1]) or 0 ([0])
    input  logic [1:0]  tr_dn_end,
    input  logic [1:0]  tr_tmo,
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
    localparam logic [11:0] MID       = 12'd2048;  // the integral code's mid-scale
    localparam logic [11:0] ICODE_MAX = 12'd4095;  // the integral code's top
    // RECENTRE accepts icode[11:9] of 3'b011 or 3'b100, within +-512 of mid-scale, so a
    // calibration keeps at least 1536 codes of the integral's span each way for the DCO's drift
    localparam logic [11:0] RC_UP     = 12'd2560;  // RECENTRE steps a band up at or above (5/8)
    localparam logic [11:0] RC_DN     = 12'd1536;  // and down below (3/8 of the integral's span)
    localparam logic [5:0]  BAND_MID  = 6'd32;     // SETTLE's band without the override

    state_t        st_q, st_b;
    logic [3:0]    st_d;
    logic [CW-1:0] cnt_q, cnt_d;
    logic [5:0]    band_q, band_d, settle_band;
    logic [4:0]    k_q, k_d, k_prev_q;
    logic [1:0]    steps_q;
    logic          to_used_q, trimmed_q, held_q, cal_done_q, to_used_d, trimmed_d, cal_done_d;
    logic          to_armed, timeout, need_up, need_dn, step, hold_back;
    logic          gap, gap_search, quiet, rc_go, chg_b, ld_b, nar_b, band_ne;
    logic          settle_end, wide_lock, to_search, step_edge, leave;
    logic          pre_q;                  // WIDE's first edge after a passing recount
    logic [11:0]   icode_pre;

    assign settle_band = ovr_band  ? band_ovr  : BAND_MID;
    assign icode_start = ovr_icode ? icode_ovr : MID;
    // a reference gap acts after restart_req and before everything else, except in SETTLE and
    // FAIL: SEARCH and RECOUNT search anew, WIDE .. NARROW go to WIDE
    assign gap         = ref_gap && !restart_req && (st_q != S_SETTLE) && (st_q != S_FAIL);
    assign gap_search  = gap && ((st_q == S_SEARCH) || (st_q == S_RECOUNT));
    assign to_armed    = !ovr_band;
    assign timeout     = to_armed && !ld_locked && (cnt_q == CW'(WIDE_TO - 1));
    assign need_up     = (icode >= RC_UP);
    assign need_dn     = (icode < RC_DN);
    assign step        = (st_q == S_RECENTRE) && !gap && !ovr_band && (steps_q < 2'(STEPS)) &&
                         (need_up || need_dn);
    assign hold_back   = hold_wide && held_q;

    // ---------------------------------------------------------------- next state
    // st_b: the next state but for the exits of RECOUNT and the trim, added below
    always_comb begin
        st_b = st_q;
        if (restart_req)     st_b = S_SETTLE;
        else if (gap_search) st_b = S_SEARCH;
        else if (gap)        st_b = S_WIDE;
        else case (st_q)
            S_SETTLE:    if (cnt_q == CW'(SETTLE - 1)) begin
                             if (ovr_band) st_b = S_WIDE; else st_b = S_SEARCH;
                         end
            S_SEARCH:    if (bs_search_end) st_b = S_RECOUNT;
            S_WIDE:      if (ld_locked && !hold_back) st_b = S_RECENTRE;
                         else if (timeout) begin
                             if (to_used_q) st_b = S_FAIL; else st_b = S_SEARCH;
                         end
            S_RECENTRE:  if (step) begin
                             if ((need_up && band_q == 6'd63) || (need_dn && band_q == 6'd0))
                                 st_b = S_FAIL;
                             else
                                 st_b = S_WIDE;
                         end
                         else if (hold_wide)            st_b = S_WIDE;
                         else if (trimmed_q || ovr_k)   st_b = S_NARROW;
                         else                           st_b = S_TRIM_MEAN;
            S_TRIM_MEAN: if (tr_mean_end) st_b = S_TRIM_UP;
            S_NARROW:    if (ld_loss || hold_wide) st_b = S_WIDE;
            S_FAIL:      st_b = S_FAIL;
            S_RECOUNT, S_TRIM_UP, S_TRIM_DN: ;
            default:     st_b = S_SETTLE;
        endcase
    end

    // what leaves each state, decoded from registered state: the changes below test these
    // rather than the next state, which comes later
    assign quiet      = !restart_req && !gap;
    assign rc_go      = quiet && (st_q == S_RECOUNT) && bs_rc_end;
    assign settle_end = (cnt_q == CW'(SETTLE - 1));
    assign wide_lock  = ld_locked && !hold_back;
    assign to_search  = !wide_lock && timeout && !to_used_q;
    assign step_edge  = (need_up && band_q == 6'd63) || (need_dn && band_q == 6'd0);
    always_comb begin
        case (st_q)
            S_SETTLE:    leave = settle_end;
            S_SEARCH:    leave = bs_search_end;
            S_RECOUNT:   leave = bs_rc_end;
            S_WIDE:      leave = wide_lock || timeout;
            S_RECENTRE:  leave = 1'b1;
            S_TRIM_MEAN: leave = tr_mean_end;
            S_NARROW:    leave = ld_loss || hold_wide;
            S_TRIM_UP, S_TRIM_DN, S_FAIL: leave = 1'b0;
            default:     leave = 1'b1;
        endcase
    end
    assign chg_b    = restart_req ? (st_q != S_SETTLE) :
                      gap         ? (st_q != S_SEARCH) && (st_q != S_WIDE) : leave;
    assign nar_b    = quiet && (st_q == S_RECENTRE) && !step && !hold_wide &&
                      (trimmed_q || ovr_k);
    assign bs_start = !restart_req && (gap_search || (!gap &&
                      (((st_q == S_SETTLE) && settle_end && !ovr_band) ||
                       ((st_q == S_WIDE) && to_search))));

    // a new band or k for the lock detector: band_d != band_q with each source of band_d
    // compared on its own, the search's for both values of keep
    logic       by_search, new_k;
    logic [1:0] new_pk;
    assign by_search = !restart_req && !(ovr_band && st_q != S_SETTLE && st_q != S_FAIL) &&
                       !(step && !step_edge) && !bs_start && (bs_set || bs_search_end);
    assign band_ne   = restart_req                 ? (settle_band != band_q) :
                       (ovr_band && st_q != S_SETTLE && st_q != S_FAIL) ? (band_ovr != band_q) :
                       (step && !step_edge)        ? 1'b1 :
                       bs_start                    ? (band_q != BAND_MID) :
                       (st_q == S_SETTLE)          ? (settle_band != band_q) : 1'b0;
    assign new_k     = (k_prev_q != k);
    assign new_pk[1] = ((by_search ? (bs_band_keep != band_q) : band_ne) || new_k) && !load;
    assign new_pk[0] = ((by_search ? (bs_band_drop != band_q) : band_ne) || new_k) && !load;

    // accumulator loads at the edge of a change (but for RECOUNT's pass and the trim's end);
    // icode_ld matters only where ld is set
    assign ld_b = gap_search ||
                  (quiet && (((st_q == S_WIDE) && (to_search || pre_q)) ||
                             ((st_q == S_RECENTRE) && step && !step_edge) ||
                             ((st_q == S_TRIM_MEAN) && tr_mean_end)));
    // the preload (design review R36): the recount's residual N - M counts, each S integral
    // LSB, added to the start value at WIDE's first edge, so that the wide gear pulls in from
    // at most about one count (the count's own resolution) rather than from the whole
    // accepted residual (up to TOL_RC counts and more), which may outlast WIDE_TO
    logic signed [16:0] pre_sum;
    assign pre_sum   = $signed({5'b0, icode_start}) + 17'(bs_rc_ofs);
    assign icode_pre = (pre_sum < 17'sd0) ? 12'd0 :
                       (pre_sum > $signed({5'b0, ICODE_MAX})) ? ICODE_MAX : pre_sum[11:0];
    always_comb begin
        case (st_q)
            S_WIDE:      icode_ld = pre_q ? icode_pre : icode_start;
            S_RECENTRE:  icode_ld = MID;
            S_TRIM_MEAN: icode_ld = tr_mean_val;
            S_TRIM_DN:   icode_ld = tr_mean_q;
            default:     icode_ld = icode_start;
        endcase
    end

    // ---------------------------------------------------------------- both values of early
    // what the trim's exits change, for early = 1 and 0 from registered state, and within
    // each what the recount's pass and the search's keep change, both ways: early selects
    // (it arrives 5 ns into the cycle), then the count's verdicts, which come later still
    localparam int NW = CW + 5 + 3 + 2 * 6 + 2;
    logic [NW-1:0] nx [2];
    logic [5:0]    pv1, pv0;
    logic [1:0]    rk;
    for (genvar e = 0; e < 2; e++) begin : g_early
        logic          up, dn, tmo, chg, nar;
        logic [CW-1:0] cnt;
        logic [4:0]    kk;
        logic [5:0]    pv [2];
        assign up  = quiet && (st_q == S_TRIM_UP) && tr_up_end[e];
        assign dn  = quiet && (st_q == S_TRIM_DN) && tr_dn_end[e];
        assign tmo = quiet && (((st_q == S_TRIM_UP) && !tr_up_end[e]) ||
                               ((st_q == S_TRIM_DN) && !tr_dn_end[e])) && tr_tmo[e];
        assign chg = chg_b || up || dn || tmo;
        assign nar = nar_b || dn;
        // cycles in the state (WIDE: consecutive cycles without lock)
        assign cnt = (chg || gap || (st_q == S_WIDE && ld_locked)) ? '0 :
                     (cnt_q != CW'(CNT_MAX))                       ? cnt_q + CW'(1) : cnt_q;
        assign kk  = (st_q == S_SETTLE || restart_req) ? 5'(K_RESET) : dn ? tr_k : k_q;
        // the state, cal_done_q and ld if the recount passes (pv[1]) or fails
        for (genvar p = 0; p < 2; p++) begin : g_pass
            logic [3:0] st;
            assign st = up ? S_TRIM_DN : dn ? S_NARROW : tmo ? S_FAIL :
                        rc_go ? (p ? S_WIDE : S_FAIL) : st_b;
            assign pv[p] = {
                st,
                (st_b == S_SETTLE || st_b == S_SEARCH || st == S_FAIL) ? 1'b0 :
                    nar || cal_done_q,
                ld_b || (rc_go && p) || dn
            };
        end
        assign nx[e] = {
            cnt, kk,
            // to_used_q
            (st_b == S_SETTLE || nar) ? 1'b0 : (st_q == S_WIDE && st_b == S_SEARCH) || to_used_q,
            // trimmed_q: a gap acted on at NARROW's first two edges discards the trim: its
            // reversal may have been the first decision after the gap
            (st_b == S_SETTLE || bs_start || step) ? 1'b0 : dn ? 1'b1 :
                (gap && st_q == S_NARROW && cnt_q < CW'(2)) ? 1'b0 : trimmed_q,
            // tr_clr, then ld_restart for keep 1 and 0
            chg, pv[1], pv[0], chg || gap || new_pk[1], chg || gap || new_pk[0]
        };
    end
    late_sel #(.W(NW)) u_early (.sel(early), .d1(nx[1]), .d0(nx[0]),
        .y({cnt_d, k_d, to_used_d, trimmed_d, tr_clr, pv1, pv0, rk}));
    late_sel #(.W(6)) u_pass (.sel(bs_rc_pass), .d1(pv1), .d0(pv0),
        .y({st_d, cal_done_d, ld}));
    late_sel #(.W(1)) u_keep (.sel(bs_keep), .d1(rk[1]), .d0(rk[0]), .y(ld_restart));

    // ---------------------------------------------------------------- band and k registers
    always_comb begin
        band_d = band_q;
        if (st_q == S_SETTLE)                      band_d = settle_band;
        if (bs_start)                              band_d = BAND_MID;
        else if (bs_set || bs_search_end)          band_d = bs_band;
        if (step && st_b == S_WIDE)                band_d = need_up ? band_q + 6'd1 : band_q - 6'd1;
        if (ovr_band && st_q != S_SETTLE && st_q != S_FAIL) band_d = band_ovr;
        if (restart_req)                           band_d = settle_band;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            st_q       <= S_SETTLE;
            cnt_q      <= '0;
            band_q     <= BAND_MID;
            k_q        <= 5'(K_RESET);
            k_prev_q   <= 5'(K_RESET);
            steps_q    <= '0;
            to_used_q  <= 1'b0;
            trimmed_q  <= 1'b0;
            held_q     <= 1'b0;
            cal_done_q <= 1'b0;
            pre_q      <= 1'b0;
        end else begin
            st_q       <= state_t'(st_d);
            cnt_q      <= cnt_d;
            band_q     <= band_d;
            k_q        <= k_d;
            k_prev_q   <= k;
            to_used_q  <= to_used_d;
            trimmed_q  <= trimmed_d;
            cal_done_q <= cal_done_d;
            pre_q      <= rc_go && bs_rc_pass;
            if (st_b == S_SETTLE || bs_start) steps_q <= '0;
            else if (step && st_b == S_WIDE)  steps_q <= steps_q + 2'd1;
            // a reference gap leaves it as it is
            if (!gap && st_q == S_RECENTRE)   held_q <= !step && hold_wide;
            else if (!gap && st_q != S_WIDE)  held_q <= 1'b0;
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
    assign tr_mean    = (st_q == S_TRIM_MEAN);
    assign tr_up      = (st_q == S_TRIM_UP);
    assign tr_dn      = (st_q == S_TRIM_DN);
    assign ld_mask    = !((st_q == S_WIDE) || (st_q == S_RECENTRE) || (st_q == S_NARROW)) ||
                        ((st_q == S_NARROW) && (cnt_q < CW'(NARROW_MASK)));
    assign lock       = (st_q == S_NARROW) && ld_locked;
    assign cal_done   = cal_done_q;
    assign cal_fail   = (st_q == S_FAIL);

endmodule
