// tb_band_search: the band search and recount of dunestrobe_core (product mode: no overrides,
// SETTLE 4, T_BS 16, M = 512), with the behavioural loop of lib_loop_model.sv: band b runs at
// 3.2 GHz + f_off + (40 - b) 15 MHz at icode 2048 (a simple table), div32 = f / 32.
//   search_table   f_off = 3 MHz + n 15 MHz for n = 0, 7, -13, 23, -40: the search ends at
//                  band 40 + n (the highest band still >= 3.2 GHz), the recount passes, WIDE
//                  is entered exactly 7 windows (7 x 528 cycles) after SEARCH; the first trial
//                  is band 32 and the second 48 or 16
//   recount_fail   the DCO moves +50 MHz when RECOUNT starts: FAIL, cal_fail, never lock
//   too_fast       f_off = 3 MHz + 30 x 15 MHz (every band above 3.2 GHz; band 63 is 108 MHz
//                  fast): band 63, recount fails, cal_fail, never lock
//   too_slow       f_off = 3 MHz - 45 x 15 MHz (band 0 is 72 MHz slow): band 0, recount
//                  fails, cal_fail, never lock
`timescale 1ns/1ps
module tb_band_search;
    logic        ref_clk = 1'b0, rst_n = 1'b0;
    logic        early, div32;
    logic [5:0]  band, ib;
    logic [62:0] it;
    logic [6:0]  phi, plo;
    logic [11:0] icode;
    logic        lock, cal_done, cal_fail, gear, at_low, at_high, ld_locked;
    logic [3:0]  state;
    logic [4:0]  k;
    logic [12:0] n1, n2;
    int          errs = 0, cyc = 0;
    int          shifts[5] = '{0, 7, -13, 23, -40};

    dunestrobe_core #(.SETTLE(4)) dut (
        .ref_clk, .rst_n, .early, .div32, .restart(1'b0), .hold_wide(1'b0),
        .ovr_band(1'b0), .band_ovr(6'd0), .ovr_icode(1'b0), .icode_ovr(12'd0), .ovr_k(1'b0),
        .k_ovr(5'd0), .log2m(4'd9), .band, .it, .ib, .phi, .plo, .lock, .cal_done, .cal_fail,
        .gear, .at_low, .at_high, .icode, .ld_locked, .state, .k, .trim_n1(n1), .trim_n2(n2));

    loop_model #(.TBAND(40)) dco (.ref_clk, .band, .icode, .phi, .plo, .early, .div32);

    always #5 ref_clk = ~ref_clk;
    always @(posedge ref_clk) cyc <= cyc + 1;

    function automatic string where(); return $sformatf(" (cycle %0d)", cyc); endfunction
    `include "tb_report.svh"
    task automatic do_reset(input real foff);
        rst_n = 1'b0;
        dco.f_off = foff;
        dco.s = 0.0;
        repeat (3) @(posedge ref_clk);
        @(negedge ref_clk) rst_n = 1'b1;
    endtask
    // wait until state == st (sampled 1 ns after each edge), at most n cycles; cycles or -1
    task automatic wait_state(input int st, input int n, output int res);
        res = -1;
        for (int i = 1; i <= n; i++) begin
            @(posedge ref_clk) #1;
            if (state == st) begin res = i; break; end
        end
    endtask
    // watch n cycles: lock must stay low and cal_fail high
    task automatic never_lock(input int n);
        for (int i = 0; i < n; i++) begin
            @(posedge ref_clk) #1;
            if (lock !== 1'b0 || cal_fail !== 1'b1 || state != 9) begin
                fail("lock or not FAIL after a failed recount"); break;
            end
        end
    endtask

    initial begin
        int t, t_s, b2;
        // ---------------------------------------------------------- search_table
        foreach (shifts[i]) begin
            do_reset(3.0e6 + shifts[i] * 15.0e6);
            wait_state(1, 20, t);
            if (t < 0) fail("no SEARCH after SETTLE");
            if (band != 32) fail($sformatf("first trial band %0d", band));
            t_s = cyc;
            repeat (528) @(posedge ref_clk);
            #1 b2 = band;
            if (b2 != 48 && b2 != 16) fail($sformatf("second trial band %0d", b2));
            wait_state(3, 5000, t);
            if (t < 0) fail($sformatf("n = %0d: no WIDE after the search (state %0d)",
                                      shifts[i], state));
            else begin
                if (cyc - t_s != 7 * 528)
                    fail($sformatf("search + recount took %0d cycles, not 3696", cyc - t_s));
                if (band != 40 + shifts[i])
                    fail($sformatf("n = %0d: band %0d, want %0d", shifts[i], band, 40 + shifts[i]));
                if (icode != 2048) fail("icode not 2048 at WIDE entry");
            end
            if (cal_fail !== 1'b0) fail("cal_fail after a good search");
        end
        report("search_table");

        // ---------------------------------------------------------- recount_fail
        do_reset(3.0e6);
        wait_state(2, 5000, t);
        if (t < 0) fail("no RECOUNT");
        if (band != 40) fail($sformatf("search result %0d", band));
        dco.f_off = 53.0e6;
        wait_state(9, 600, t);
        if (t < 0) fail($sformatf("no FAIL after a recount 50 MHz off (state %0d)", state));
        never_lock(3000);
        report("recount_fail");

        // ---------------------------------------------------------- too_fast / too_slow
        do_reset(3.0e6 + 30 * 15.0e6);
        wait_state(9, 5000, t);
        if (t < 0) fail($sformatf("too fast: no FAIL (state %0d band %0d)", state, band));
        if (band != 63) fail($sformatf("too fast: band %0d", band));
        never_lock(3000);
        report("too_fast");
        do_reset(3.0e6 - 45 * 15.0e6);
        wait_state(9, 5000, t);
        if (t < 0) fail($sformatf("too slow: no FAIL (state %0d band %0d)", state, band));
        if (band != 0) fail($sformatf("too slow: band %0d", band));
        never_lock(3000);
        report("too_slow");

        $display("DONE");
        $finish;
    end
endmodule
