// The loop's logic without its register block, at the reference clock except the div32 side.
module dunestrobe_core #(
    parameter int SETTLE  = 1500,   // 15 us: the DCO's tail current settles
    parameter int WIDE_TO = 4096,   // WIDE cycles without lock before a time-out
    parameter int TRIM_TO = 8191,   // the trim's time-out, cycles
    parameter int T_BS    = 16,     // band settle before a count
    parameter int TOL_RC  = 4,      // recount tolerance, counts
    parameter int BLANK   = 64,     // the trim's blanking after each change of the P codes
    parameter int K_RESET = 5,      // k before the trim
    parameter int WIN     = 256,    // the lock detector's window, WIN_L
    parameter int TOL_L   = 2,      // its count tolerance
    parameter int R_LOSS  = 32,     // its longest run
    parameter int WD_N    = 16,     // the watchdog's div32 edges without a reference edge
    parameter int B       = 68,     // P code mean
    parameter int G       = 48      // trim offset in P units
) (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        early,
    input  logic        div32,
    // overrides and settings
    input  logic        restart,       // one-cycle pulse: recalibrate from SETTLE
    input  logic        hold_wide,
    input  logic        ovr_band,
    input  logic [5:0]  band_ovr,
    input  logic        ovr_icode,
    input  logic [11:0] icode_ovr,
    input  logic        ovr_k,
    input  logic [4:0]  k_ovr,
    input  logic [3:0]  log2m,         // band search window M = 2^log2m (6 .. 12)
    // bank codes
    output logic [5:0]  band,
    output logic [62:0] it,
    output logic [5:0]  ib,
    output logic [6:0]  phi,
    output logic [6:0]  plo,
    // status
    output logic        lock,          // (state == NARROW) & locked & !wd
    output logic        cal_done,
    output logic        cal_fail,
    output logic        gear,
    output logic        at_low,
    output logic        at_high,
    output logic [11:0] icode,
    output logic        ld_locked,     // the lock detector's state, in either gear
    output logic [3:0]  state,
    output logic [4:0]  k,
    output logic [12:0] trim_n1,
    output logic [12:0] trim_n2
);

    // ---------------------------------------------------------------- reset synchroniser
    logic [1:0] rs_q;
    logic       rst_s_n;
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) rs_q <= 2'b00;
        else        rs_q <= {rs_q[0], 1'b1};
    end
    assign rst_s_n = rs_q[1];

    // ---------------------------------------------------------------- wiring
    logic        load, ld, i_en, p_fix, p_hold, ld_restart, ld_mask, ld_loss;
    logic        lock_seq, wd, ref_gap;
    logic [12:0] cnt_ref;
    logic [6:0]  p_code;
    logic [11:0] icode_ld, icode_start, icode_acc;
    logic [62:0] it_start;
    logic        bs_start, bs_run, bs_recount, bs_set, bs_search_end, bs_rc_end, bs_rc_pass;
    logic [5:0]  bs_band, bs_band_keep, bs_band_drop;
    logic        bs_keep;
    logic signed [15:0] bs_rc_ofs;
    logic        tr_clr, tr_mean, tr_up, tr_dn, tr_mean_end;
    logic [1:0]  tr_up_end, tr_dn_end, tr_tmo;
    logic [11:0] tr_mean_val, tr_mean_q;
    logic [4:0]  tr_k;
    /* verilator lint_off UNUSEDSIGNAL */
    logic [7:0]  max_run;
    logic [12:0] bs_n, ld_n;
    logic        tr_up_end_x, tr_dn_end_x, tr_tmo_x;   // the sequencer takes both values of early
    /* verilator lint_on UNUSEDSIGNAL */

    sequencer #(.SETTLE(SETTLE), .WIDE_TO(WIDE_TO), .K_RESET(K_RESET), .B(B), .G(G)) u_seq (
        .clk(ref_clk), .rst_n(rst_s_n), .restart_req(restart), .hold_wide(hold_wide),
        .ovr_band(ovr_band), .band_ovr(band_ovr), .ovr_icode(ovr_icode), .icode_ovr(icode_ovr),
        .ovr_k(ovr_k), .k_ovr(k_ovr), .ld_locked(ld_locked), .ld_loss(ld_loss),
        .ref_gap(ref_gap), .icode(icode), .early(early),
        .bs_start(bs_start), .bs_run(bs_run), .bs_recount(bs_recount), .bs_set(bs_set),
        .bs_search_end(bs_search_end), .bs_band(bs_band), .bs_keep(bs_keep),
        .bs_band_keep(bs_band_keep), .bs_band_drop(bs_band_drop), .bs_rc_end(bs_rc_end),
        .bs_rc_pass(bs_rc_pass), .bs_rc_ofs(bs_rc_ofs),
        .tr_clr(tr_clr), .tr_mean(tr_mean), .tr_up(tr_up), .tr_dn(tr_dn),
        .tr_mean_end(tr_mean_end), .tr_mean_val(tr_mean_val), .tr_mean_q(tr_mean_q),
        .tr_up_end(tr_up_end), .tr_dn_end(tr_dn_end), .tr_tmo(tr_tmo), .tr_k(tr_k),
        .load(load), .ld(ld), .icode_start(icode_start), .icode_ld(icode_ld), .i_en(i_en),
        .gear(gear), .p_fix(p_fix),
        .p_code(p_code), .p_hold(p_hold), .band(band), .k(k),
        .ld_restart(ld_restart), .ld_mask(ld_mask),
        .lock(lock_seq), .cal_done(cal_done), .cal_fail(cal_fail), .state(state)
    );
    assign lock = lock_seq && !wd;

    band_search #(.T_BS(T_BS), .TOL_RC(TOL_RC), .CW(13)) u_bs (
        .clk(ref_clk), .rst_n(rst_s_n), .arst_n(rst_n), .div32(div32), .log2m(log2m),
        .start(bs_start), .run(bs_run), .recount(bs_recount), .set(bs_set),
        .search_end(bs_search_end), .band_next(bs_band), .band_keep(bs_band_keep),
        .band_drop(bs_band_drop), .keep(bs_keep), .rc_end(bs_rc_end),
        .rc_pass(bs_rc_pass), .rc_ofs(bs_rc_ofs), .n_count(bs_n), .cnt_ref(cnt_ref)
    );

    ref_watchdog #(.WD_N(WD_N)) u_wd (
        .clk(ref_clk), .rst_n(rst_s_n), .div32(div32), .arst_n(rst_n), .wd(wd),
        .ref_gap(ref_gap)
    );

    ptrim #(.BLANK(BLANK), .TRIM_TO(TRIM_TO)) u_trim (
        .clk(ref_clk), .rst_n(rst_s_n), .clr(tr_clr), .st_mean(tr_mean), .st_up(tr_up),
        .st_dn(tr_dn), .early(early), .icode(icode_acc), .mean_end(tr_mean_end),
        .mean_val(tr_mean_val), .mean_q(tr_mean_q), .up_end(tr_up_end_x), .dn_end(tr_dn_end_x),
        .tmo(tr_tmo_x),
        .up_end_e(tr_up_end), .dn_end_e(tr_dn_end), .tmo_e(tr_tmo), .k_new(tr_k),
        .n1(trim_n1), .n2(trim_n2)
    );

    lock_detect #(.WIN(WIN), .TOL(TOL_L), .R_LOSS(R_LOSS), .RW(8), .CW(13)) u_ld (
        .clk(ref_clk), .rst_n(rst_s_n), .early(early), .mask(ld_mask),
        .restart(ld_restart), .count(cnt_ref), .locked(ld_locked), .loss(ld_loss),
        .max_run(max_run), .n_count(ld_n)
    );

    // SETTLE's preset as the I bank's thermometer (the sequencer's icode_start, MID = 2048 or
    // the override): the override decoded from its register and the select last, so that the
    // it pins' path from the CTRL register is two selects at the slow corner
    function automatic logic [62:0] therm(input logic [5:0] n);
        for (int j = 0; j < 63; j++) therm[j] = (6'(j) < n);
    endfunction
    late_sel #(.W(63)) u_it_start (.sel(ovr_icode), .d1(therm(icode_ovr[11:6])),
        .d0(therm(6'd32)), .y(it_start));

    loop_filter #(.B(B)) u_lf (
        .clk(ref_clk), .rst_n(rst_s_n), .early(early), .gear(gear), .k(k),
        .load(load), .i_en(i_en), .ld(ld), .p_fix(p_fix), .p_code(p_code), .p_hold(p_hold),
        .icode_preset(icode_start), .it_preset(it_start), .icode_ld(icode_ld),
        .phi(phi), .plo(plo), .icode(icode), .icode_acc(icode_acc), .it(it), .ib(ib),
        .at_low(at_low), .at_high(at_high)
    );

endmodule

// A two-way select kept as a block of its own, so that synthesis, which doesn't know that its
// select arrives late in the cycle (early, and what the sequencer derives from it), can't fold
// the select into the logic before it.
/* verilator lint_off DECLFILENAME */
(* keep_hierarchy *)
module late_sel #(
    parameter int W = 1
) (
    input  logic         sel,
    input  logic [W-1:0] d1,      // the value when sel is 1
    input  logic [W-1:0] d0,
    output logic [W-1:0] y
);
    assign y = sel ? d1 : d0;
endmodule

// The same for a constant value when sel is 1 (a reset of the registers it feeds).
(* keep_hierarchy *)
module late_const #(
    parameter int           W = 1,
    parameter logic [W-1:0] K = '0   // the value when sel is 1
) (
    input  logic         sel,
    input  logic [W-1:0] d0,
    output logic [W-1:0] y
);
    assign y = sel ? K : d0;
endmodule
/* verilator lint_on DECLFILENAME */
