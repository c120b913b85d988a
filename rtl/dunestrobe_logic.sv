// The IP's logic: the register block and the core.
module dunestrobe_logic #(
    parameter int SETTLE  = 1500,   // as the core's
    parameter int WIDE_TO = 4096,
    parameter int TRIM_TO = 8191,
    parameter int T_BS    = 16,
    parameter int BLANK   = 64
) (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        early,
    input  logic        div32,
    // APB-style register port
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [3:0]  paddr,
    input  logic [15:0] pwdata,
    output logic [15:0] prdata,
    output logic        pslverr,
    // bank codes and status
    output logic [5:0]  band,
    output logic [62:0] it,
    output logic [5:0]  ib,
    output logic [6:0]  phi,
    output logic [6:0]  plo,
    output logic        lock,
    output logic        cal_done,
    output logic        cal_fail,
    // observation
    output logic        gear,
    output logic        at_low,
    output logic        at_high,
    output logic [11:0] icode,
    output logic        ld_locked,
    output logic [3:0]  state,
    output logic [4:0]  k
);

    // ---------------------------------------------------------------- register block's reset
    logic [1:0] rs_q;
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) rs_q <= 2'b00;
        else        rs_q <= {rs_q[0], 1'b1};
    end

    logic        ovr_band, ovr_icode, ovr_k, hold_wide, restart;
    logic [5:0]  band_ovr;
    logic [11:0] icode_ovr;
    logic [4:0]  k_ovr;
    logic [3:0]  log2m;
    logic [12:0] trim_n1, trim_n2;

    regs u_regs (
        .clk(ref_clk), .rst_n(rs_q[1]), .psel(psel), .penable(penable), .pwrite(pwrite),
        .paddr(paddr), .pwdata(pwdata), .prdata(prdata), .pslverr(pslverr),
        .ovr_band(ovr_band), .ovr_icode(ovr_icode), .ovr_k(ovr_k), .hold_wide(hold_wide),
        .restart(restart), .band_ovr(band_ovr), .icode_ovr(icode_ovr), .k_ovr(k_ovr),
        .log2m(log2m), .state(state), .lock(lock), .cal_done(cal_done), .cal_fail(cal_fail),
        .at_low(at_low), .at_high(at_high), .gear(gear), .band(band), .k(k), .icode(icode),
        .trim_n1(trim_n1), .trim_n2(trim_n2)
    );

    dunestrobe_core #(.SETTLE(SETTLE), .WIDE_TO(WIDE_TO), .TRIM_TO(TRIM_TO), .T_BS(T_BS),
                      .BLANK(BLANK)) u_core (
        .ref_clk(ref_clk), .rst_n(rst_n), .early(early), .div32(div32), .restart(restart),
        .hold_wide(hold_wide), .ovr_band(ovr_band), .band_ovr(band_ovr),
        .ovr_icode(ovr_icode), .icode_ovr(icode_ovr), .ovr_k(ovr_k), .k_ovr(k_ovr),
        .log2m(log2m), .band(band), .it(it), .ib(ib), .phi(phi), .plo(plo), .lock(lock),
        .cal_done(cal_done), .cal_fail(cal_fail), .gear(gear), .at_low(at_low),
        .at_high(at_high), .icode(icode), .ld_locked(ld_locked), .state(state), .k(k),
        .trim_n1(trim_n1), .trim_n2(trim_n2)
    );

endmodule
