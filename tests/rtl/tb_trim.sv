// tb_trim: the P trim of dunestrobe_core (product mode, SETTLE 4) with the behavioural loop of
// lib_loop_model.sv (P unit u = 25 kHz, so round(150 kHz / u) = 6; G = 48).  The whole flow
// runs: search to band 40, wide lock, TRIM_MEAN, TRIM_UP, TRIM_DN, NARROW.
//   trim_offset   the DCO moves d = +0.2 MHz when TRIM_UP starts (an offset at the freeze):
//                 N1 and N2 within -1..+5 cycles of 16 / ((G u -+ d_f) Tref), d_f the model's
//                 frozen offset; k is the integer formula of N1, N2 exactly, and 6 (one N
//                 alone would give 7 or 5); the mean loaded at the freeze is the mean of
//                 icode over TRIM_MEAN's 256 cycles; P codes 116/116 in TRIM_UP and 20/20 in
//                 TRIM_DN; icode frozen through both; NARROW with cal_done, codes 71/65, lock
//   blanking      the same run with a reversal injected 3 cycles after each change of the
//                 P codes (early inverted from there): both ignored, N1, N2 and k unchanged
//   k_formula     ptrim alone, driven through TRIM_MEAN / TRIM_UP / TRIM_DN with reversals at
//                 chosen n: N1, N2 and k against the formula (clamped 1..31) for 40 pairs
//                 (fixed seed) and the corners (64, 64), (8191, 8191), (64, 8191), (8191, 64)
//   timeout       early frozen from TRIM_UP on: FAIL at the edge with n = TRIM_TO = 8191, the
//                 8192nd edge after the one that entered TRIM_UP; cal_fail, lock stays low
`timescale 1ns/1ps
module tb_trim;
    logic        ref_clk = 1'b0, rst_n = 1'b0;
    logic        early_m, early, div32;
    logic        inv = 1'b0, frz = 1'b0, frz_v = 1'b0;
    logic [5:0]  band, ib;
    logic [62:0] it;
    logic [6:0]  phi, plo;
    logic [11:0] icode;
    logic        lock, cal_done, cal_fail, gear, at_low, at_high, ld_locked;
    logic [3:0]  state;
    logic [4:0]  k;
    logic [12:0] n1, n2;
    int          errs = 0, cyc = 0;

    dunestrobe_core #(.SETTLE(4)) dut (
        .ref_clk, .rst_n, .early, .div32, .restart(1'b0), .hold_wide(1'b0),
        .ovr_band(1'b0), .band_ovr(6'd0), .ovr_icode(1'b0), .icode_ovr(12'd0), .ovr_k(1'b0),
        .k_ovr(5'd0), .log2m(4'd9), .band, .it, .ib, .phi, .plo, .lock, .cal_done, .cal_fail,
        .gear, .at_low, .at_high, .icode, .ld_locked, .state, .k, .trim_n1(n1), .trim_n2(n2));

    loop_model #(.TBAND(40), .PUNIT(25.0e3)) dco (.ref_clk, .band, .icode, .phi, .plo,
                                                  .early(early_m), .div32);
    assign early = frz ? frz_v : (early_m ^ inv);

    always #5 ref_clk = ~ref_clk;
    always @(posedge ref_clk) cyc <= cyc + 1;

    function automatic string where(); return $sformatf(" (cycle %0d)", cyc); endfunction
    `include "tb_report.svh"
    task automatic do_reset(input real foff);
        rst_n = 1'b0; inv = 1'b0; frz = 1'b0;
        dco.f_off = foff;
        dco.s = 0.0;
        repeat (3) @(posedge ref_clk);
        @(negedge ref_clk) rst_n = 1'b1;
    endtask
    task automatic wait_state(input int st, input int n, output int res);
        res = -1;
        for (int i = 1; i <= n; i++) begin
            @(posedge ref_clk) #1;
            if (state == st) begin res = i; break; end
        end
    endtask
    function automatic int kformula(input longint a, input longint b);
        longint q;
        q = (1180 * a * b + 65536 * (a + b)) / (131072 * (a + b));
        return (q < 1) ? 1 : (q > 31) ? 31 : int'(q);
    endfunction

    int   r_n1, r_n2, r_k;          // the reference run's results
    // one trim run; inject = 1: reversals 3 cycles after each change of the P codes
    task automatic trim_run(input logic inject, input logic check);
        int t, sum, ic0, en1, en2, kk;
        real df;
        do_reset(3.0e6);
        wait_state(5, 20000, t);
        if (t < 0) begin fail($sformatf("no TRIM_MEAN (state %0d)", state)); return; end
        sum = 0;
        for (int i = 0; i < 256; i++) begin
            sum += icode;
            @(posedge ref_clk) #1;
        end
        if (state != 6) fail($sformatf("state %0d, not TRIM_UP, 256 cycles after TRIM_MEAN", state));
        if (icode != sum / 256) fail($sformatf("mean loaded %0d, want %0d", icode, sum / 256));
        dco.f_off = dco.f_off + 0.2e6;                 // the offset at the freeze
        ic0 = icode;
        df  = dco.fdco(band, icode, 68) - 3.2e9;        // frozen offset at P = B
        en1 = int'(16.0 / ((48 * 25.0e3 - df) * 10.0e-9));
        en2 = int'(16.0 / ((48 * 25.0e3 + df) * 10.0e-9));
        @(posedge ref_clk) #1;                          // codes change at this edge
        if (phi != 116 || plo != 116) fail($sformatf("TRIM_UP codes %0d %0d", phi, plo));
        if (inject) begin
            repeat (3) @(posedge ref_clk);
            @(negedge ref_clk) inv = 1'b1;              // seen at n = 4: 3 cycles after
        end
        while (state == 6) begin
            @(posedge ref_clk) #1;
            if (icode != ic0) begin fail("icode moved in TRIM_UP"); break; end
        end
        if (state != 7) fail($sformatf("state %0d after TRIM_UP", state));
        @(posedge ref_clk) #1;
        if (phi != 20 || plo != 20) fail($sformatf("TRIM_DN codes %0d %0d", phi, plo));
        if (inject) begin
            repeat (3) @(posedge ref_clk);
            @(negedge ref_clk) inv = 1'b0;
        end
        while (state == 7) begin
            @(posedge ref_clk) #1;
            if (state == 7 && icode != ic0) begin fail("icode moved in TRIM_DN"); break; end
        end
        if (state != 8) fail($sformatf("state %0d after TRIM_DN", state));
        if (cal_done !== 1'b1) fail("cal_done not set on entry to NARROW");
        kk = kformula(n1, n2);
        if (k != kk) fail($sformatf("k %0d, formula of N1 %0d N2 %0d gives %0d", k, n1, n2, kk));
        if (check) begin
            // the counts run from the state change, the codes change one edge later, and the
            // reversal is seen one edge after the detector's: N ~ +1 (N1), ~ +3 (N2, which also
            // starts past the half period by TRIM_UP's latency)
            if (n1 < en1 - 1 || n1 > en1 + 5) fail($sformatf("N1 %0d, expected ~%0d", n1, en1));
            if (n2 < en2 - 1 || n2 > en2 + 5) fail($sformatf("N2 %0d, expected ~%0d", n2, en2));
            if (k != 6) fail($sformatf("k = %0d, want 6 (u = 25 kHz)", k));
            if (kformula(n1, n1) == 6 || kformula(n2, n2) == 6)
                fail("one N alone gives 6 too: the offset does not show");
            $display("  trim: d_f %0.1f kHz, N1 %0d (%0d), N2 %0d (%0d), k %0d",
                     df / 1e3, n1, en1, n2, en2, k);
            r_n1 = n1; r_n2 = n2; r_k = k;
        end else begin
            if (n1 != r_n1 || n2 != r_n2 || k != r_k)
                fail($sformatf("with injected reversals N1 %0d N2 %0d k %0d; without %0d %0d %0d",
                               n1, n2, k, r_n1, r_n2, r_k));
        end
        @(posedge ref_clk) #1;
        if (phi != 71 || plo != 65) fail($sformatf("narrow codes %0d %0d", phi, plo));
        wait_state(8, 1, t);
        for (t = 0; t < 3000 && lock !== 1'b1; t++) @(posedge ref_clk) #1;
        if (lock !== 1'b1) fail($sformatf("no lock in NARROW (state %0d)", state));
    endtask

    // ---------------------------------------------------------------- ptrim alone
    logic        p_clr = 1'b0, p_mean = 1'b0, p_up = 1'b0, p_dn = 1'b0, p_early = 1'b0;
    logic        p_mend, p_uend, p_dend, p_tmo;
    logic [11:0] p_mval, p_mq;
    logic [4:0]  p_k;
    logic [12:0] p_n1, p_n2;
    ptrim u_pt (.clk(ref_clk), .rst_n(1'b1), .clr(p_clr), .st_mean(p_mean), .st_up(p_up),
                .st_dn(p_dn), .early(p_early), .icode(12'd2000), .mean_end(p_mend),
                .mean_val(p_mval), .mean_q(p_mq), .up_end(p_uend), .dn_end(p_dend),
                .tmo(p_tmo), .k_new(p_k), .n1(p_n1), .n2(p_n2));
    // one trim of ptrim: a reversal when n = a (TRIM_UP), then n = b (TRIM_DN); returns k
    task automatic ptrim_run(input int a, input int b, output int kk);
        // TRIM_MEAN for 256 edges (clr at the entering edge)
        @(negedge ref_clk) begin p_clr = 1'b1; p_mean = 1'b0; p_up = 1'b0; p_dn = 1'b0; end
        @(negedge ref_clk) begin p_clr = 1'b0; p_mean = 1'b1; end
        while (!(p_mend === 1'b1)) @(negedge ref_clk);
        p_clr = 1'b1;                       // the edge leaving TRIM_MEAN
        @(negedge ref_clk) begin p_clr = 1'b0; p_mean = 1'b0; p_up = 1'b1; end
        for (int n = 0; n < a; n++) @(negedge ref_clk);
        p_early = ~p_early;                 // seen at the edge with n = a
        #1 if (p_uend !== 1'b1) fail($sformatf("no up_end at n = %0d", a));
        p_clr = 1'b1;
        @(negedge ref_clk) begin p_clr = 1'b0; p_up = 1'b0; p_dn = 1'b1; end
        for (int n = 0; n < b; n++) @(negedge ref_clk);
        p_early = ~p_early;
        #1 if (p_dend !== 1'b1) fail($sformatf("no dn_end at n = %0d", b));
        kk = p_k;
        p_clr = 1'b1;
        @(negedge ref_clk) begin p_clr = 1'b0; p_dn = 1'b0; end
        if (p_n1 != a || p_n2 != b) fail($sformatf("N1 %0d N2 %0d, want %0d %0d", p_n1, p_n2, a, b));
    endtask

    initial begin
        int t, t0;
        // ---------------------------------------------------------- trim_offset
        trim_run(1'b0, 1'b1);
        report("trim_offset");
        // ---------------------------------------------------------- blanking
        trim_run(1'b1, 1'b0);
        report("blanking");
        // ---------------------------------------------------------- k_formula
        begin
            int pa[44], pb[44], kk, seed;
            seed = 7;
            pa[0] = 64;   pb[0] = 64;   pa[1] = 8191; pb[1] = 8191;
            pa[2] = 64;   pb[2] = 8191; pa[3] = 8191; pb[3] = 64;
            for (int i = 4; i < 44; i++) begin
                pa[i] = 64 + ($urandom(seed) % 3000);
                pb[i] = 64 + ($urandom % 3000);
                if (i % 8 == 0) begin pa[i] = 64 + ($urandom % 8128); pb[i] = 64 + ($urandom % 8128); end
            end
            rst_n = 1'b0;                   // the core rests meanwhile
            for (int i = 0; i < 44; i++) begin
                ptrim_run(pa[i], pb[i], kk);
                if (kk != kformula(pa[i], pb[i]))
                    fail($sformatf("N1 %0d N2 %0d: k %0d, formula %0d", pa[i], pb[i], kk,
                                   kformula(pa[i], pb[i])));
            end
        end
        report("k_formula");
        // ---------------------------------------------------------- timeout
        do_reset(3.0e6);
        wait_state(6, 20000, t);
        if (t < 0) fail("no TRIM_UP");
        frz_v = early; frz = 1'b1;
        t0 = cyc;
        wait_state(9, 9000, t);
        if (t < 0) fail($sformatf("no FAIL after a trim with no reversal (state %0d)", state));
        else if (cyc - t0 != 8192)
            fail($sformatf("FAIL %0d edges after TRIM_UP was entered, want 8192", cyc - t0));
        for (int i = 0; i < 1000; i++) begin
            @(posedge ref_clk) #1;
            if (cal_fail !== 1'b1 || lock !== 1'b0) begin fail("cal_fail low or lock"); break; end
        end
        report("timeout");
        $display("DONE");
        $finish;
    end
endmodule
