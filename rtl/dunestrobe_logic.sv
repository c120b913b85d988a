// dunestrobe_logic: the logic that acts during a loop run (reference clock domain).
//
// Reset: rst_n is asserted asynchronously and released through a two-flop synchroniser.
// From reset until the end of the sequencer's settle count the bank outputs show the presets
// (band, icode, P codes of k in the wide gear) directly, so a run starts at the chosen codes.
// `early` is the detector output retimed on the falling reference edge (stable at the rising
// edge): it is sampled here without a synchroniser.  div32 is kept as an input for the band
// search of a later issue and is unused here.  A change of k (the preset input) restarts and
// masks the lock detector for one window, as does each gear change.

module dunestrobe_logic #(
    parameter int SETTLE = 4,
    parameter int WIN    = 128,
    parameter int R_LOCK = 8,
    parameter int R_LOSS = 32,
    parameter int B      = 68
) (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        early,
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic        div32,
    /* verilator lint_on UNUSEDSIGNAL */
    input  logic        hold_wide,
    input  logic [5:0]  band_preset,
    input  logic [11:0] icode_preset,
    input  logic [4:0]  k_preset,
    output logic [5:0]  band,
    output logic [62:0] it,
    output logic [5:0]  ib,
    output logic [6:0]  phi,
    output logic [6:0]  plo,
    output logic        lock,
    output logic        gear,
    output logic        at_low,
    output logic        at_high,
    output logic [11:0] icode,
    output logic        ld_locked    // the lock detector's state, in either gear (observation)
);

    // ---------------------------------------------------------------- reset synchroniser
    logic [1:0] rs_q;
    logic       rst_s_n;
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) rs_q <= 2'b00;
        else        rs_q <= {rs_q[0], 1'b1};
    end
    assign rst_s_n = rs_q[1];

    // ---------------------------------------------------------------- presets
    logic [5:0] band_q;
    logic [4:0] k_q;
    logic       k_chg, load, i_en, seq_restart, ld_loss;
    /* verilator lint_off UNUSEDSIGNAL */
    logic [7:0] max_run;
    /* verilator lint_on UNUSEDSIGNAL */

    always_ff @(posedge ref_clk or negedge rst_s_n) begin
        if (!rst_s_n) begin
            band_q <= '0;
            k_q    <= '0;
        end else begin
            band_q <= band_preset;
            k_q    <= k_preset;
        end
    end
    // k_q tracks k_preset; a difference outside the settle count is a change of k.
    assign k_chg = (k_q != k_preset) && !load;
    assign band  = load ? band_preset : band_q;

    // ---------------------------------------------------------------- blocks
    sequencer #(.SETTLE(SETTLE)) u_seq (
        .clk(ref_clk), .rst_n(rst_s_n), .hold_wide(hold_wide),
        .ld_locked(ld_locked), .ld_loss(ld_loss),
        .load(load), .i_en(i_en), .gear(gear), .restart(seq_restart), .lock(lock)
    );

    lock_detect #(.WIN(WIN), .R_LOCK(R_LOCK), .R_LOSS(R_LOSS), .RW(8)) u_ld (
        .clk(ref_clk), .rst_n(rst_s_n), .early(early), .mask(load),
        .restart(seq_restart | k_chg), .locked(ld_locked), .loss(ld_loss), .max_run(max_run)
    );

    loop_filter #(.B(B)) u_lf (
        .clk(ref_clk), .rst_n(rst_s_n), .early(early), .gear(gear), .k(k_preset),
        .load(load), .i_en(i_en), .icode_preset(icode_preset),
        .phi(phi), .plo(plo), .icode(icode), .it(it), .ib(ib),
        .at_low(at_low), .at_high(at_high)
    );

endmodule
