// tb_sequencer: the sequencer's re-centring, failures, loss of lock and WIDE time-out, in
// dunestrobe_core (product mode: no overrides, SETTLE 4, WIDE_TO 4096) with the behavioural
// loop of lib_loop_model.sv: band b at 3.2 GHz + f_off + (40 - b) 15 MHz, and here a small
// I LSB of 1.5 kHz, so that the codes outside RECENTRE's window (>= 512 LSB from 2048,
// 0.77 MHz) and well beyond it lie inside the wide gear's pull-in from 2048 (a bang-bang loop
// pulls in only a few MHz).  The search leaves the DCO 2.5 MHz fast at icode 2048 (wide lock
// at ~3715).
// "track" (the model's drift) keeps the DCO at the same place relative to each new band, so
// the same icode is needed again after a band step, plus x0.
//   recentre_up    wide lock at icode ~3715 (>= 2560): RECENTRE steps the band up (40 -> 41
//                  -> 42 -> 43), icode reloads 2048 at each step; the fourth RECENTRE makes no
//                  step (three at most) and goes on to the trim; NARROW, lock
//   recentre_down  x0 = -5 MHz, wide lock at icode ~381 (< 1536): steps down (40 -> 39 ->
//                  38 -> 37), then the trim, NARROW, lock
//   fail_past_63   the search ends at band 63, wide lock at ~3715: FAIL at the first
//                  RECENTRE, band held at 63, cal_fail, no lock, codes held (in every FAIL)
//   fail_past_0    the search ends at band 0, x0 = -5 MHz: FAIL at band 0
//   loss_to_wide   (from here the search leaves 0.5 MHz: wide lock at ~2381, inside the
//                  window, no re-centring)
//                  locked in NARROW, the DCO moves -1 MHz: loss of lock, back to WIDE with
//                  k kept (wide codes 68 +- 8k), relock, RECENTRE straight to NARROW (no
//                  trim state), lock again; cal_done stays high
//   timeout_search locked in NARROW, the DCO moves +31 MHz (beyond the integral span): loss,
//                  WIDE, no lock, SEARCH exactly WIDE_TO = 4096 cycles after WIDE was entered,
//                  the search ends at band 42, the flow ends locked at band 42
//   second_timeout a new calibration, lock, +31 MHz: time-out, SEARCH (band 42); the DCO
//                  moves +31 MHz again as WIDE starts after that search: a second
//                  time-out in the calibration is FAIL, 4096 cycles after WIDE was entered
`timescale 1ns/1ps
module tb_sequencer;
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

    dunestrobe_core #(.SETTLE(4)) dut (
        .ref_clk, .rst_n, .early, .div32, .restart(1'b0), .hold_wide(1'b0),
        .ovr_band(1'b0), .band_ovr(6'd0), .ovr_icode(1'b0), .icode_ovr(12'd0), .ovr_k(1'b0),
        .k_ovr(5'd0), .log2m(4'd9), .band, .it, .ib, .phi, .plo, .lock, .cal_done, .cal_fail,
        .gear, .at_low, .at_high, .icode, .ld_locked, .state, .k, .trim_n1(n1), .trim_n2(n2));

    loop_model #(.TBAND(40), .ILSB(1.5e3)) dco (.ref_clk, .band, .icode, .phi, .plo, .early, .div32);

    always #5 ref_clk = ~ref_clk;
    always @(posedge ref_clk) cyc <= cyc + 1;
    task automatic start_track(input real x0);
        dco.trk_band = band; dco.trk_last = band; dco.trk_x = x0; dco.trk_x0 = x0;
        dco.trk_n = 0; dco.trk_wait = 0; dco.trk_target = x0; dco.trk_ramp = 0.0;
        dco.trk = 1'b1;
    endtask

    function automatic string where(); return $sformatf(" (cycle %0d)", cyc); endfunction
    `include "tb_report.svh"
    task automatic do_reset(input real foff);
        rst_n = 1'b0; dco.trk = 1'b0;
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
    task automatic wait_lock(input int n, output int res);
        res = -1;
        for (int i = 1; i <= n; i++) begin
            @(posedge ref_clk) #1;
            if (lock === 1'b1) begin res = i; break; end
        end
    endtask
    // FAIL: no lock, cal_fail, codes held (band, icode, phi, plo) for n cycles
    task automatic never_lock(input int n);
        int b0, i0, h0, l0;
        @(posedge ref_clk) #1;
        b0 = band; i0 = icode; h0 = phi; l0 = plo;
        for (int i = 0; i < n; i++) begin
            @(posedge ref_clk) #1;
            if (lock !== 1'b0 || cal_fail !== 1'b1 || state != 9) begin
                fail("lock, or left FAIL"); break;
            end
            if (band != b0 || icode != i0 || phi != h0 || plo != l0) begin
                fail("codes not held in FAIL"); break;
            end
        end
    endtask

    // follow the states until NARROW or FAIL (at most n cycles); log RECENTRE exits
    int rc_bands[$], rc_next[$], rc_icode[$];
    logic trim_seen;
    task automatic follow(input int n, output int last);
        int prev, b0;
        prev = state; trim_seen = 1'b0;
        rc_bands.delete(); rc_next.delete(); rc_icode.delete();
        last = -1;
        for (int i = 0; i < n; i++) begin
            b0 = band;
            @(posedge ref_clk) #1;
            if (state >= 5 && state <= 7) trim_seen = 1'b1;
            if (prev == 4) begin
                rc_bands.push_back(b0); rc_next.push_back(state); rc_icode.push_back(icode);
                if (state == 3 && band != b0 && icode != 2048)
                    fail($sformatf("icode %0d, not 2048, after a band step", icode));
            end
            prev = state;
            if (state == 8 || state == 9) begin last = state; break; end
        end
    endtask

    initial begin
        int t, last, k0, b0;
        // ---------------------------------------------------------- recentre_up
        do_reset(2.5e6);
        wait_state(3, 5000, t);
        if (t < 0 || band != 40) fail($sformatf("search: state %0d band %0d", state, band));
        start_track(0.0);
        follow(20000, last);
        if (last != 8) fail($sformatf("ended in state %0d", last));
        if (rc_bands.size() != 4 || band != 43)
            fail($sformatf("%0d RECENTRE visits, band %0d (want 4, 43)", rc_bands.size(), band));
        else if (rc_next[0] != 3 || rc_next[1] != 3 || rc_next[2] != 3 || rc_next[3] != 5)
            fail($sformatf("RECENTRE exits to %0d %0d %0d %0d, want 3 3 3 5",
                           rc_next[0], rc_next[1], rc_next[2], rc_next[3]));
        if (!trim_seen) fail("no trim after the steps");
        wait_lock(3000, t);
        if (t < 0) fail("no lock after the re-centring");
        report("recentre_up");

        // ---------------------------------------------------------- recentre_down
        do_reset(2.5e6);
        wait_state(3, 5000, t);
        start_track(-5.0e6);
        follow(20000, last);
        if (last != 8 || band != 37 || rc_bands.size() != 4)
            fail($sformatf("ended in %0d at band %0d after %0d RECENTRE visits",
                           last, band, rc_bands.size()));
        else if (rc_bands[0] != 40 || rc_bands[1] != 39 || rc_bands[2] != 38 || rc_next[3] != 5)
            fail("steps not 40 -> 39 -> 38 -> 37, then the trim");
        wait_lock(3000, t);
        if (t < 0) fail("no lock after the re-centring");
        report("recentre_down");

        // ---------------------------------------------------------- fail_past_63 / 0
        do_reset(2.5e6 + 23 * 15.0e6);
        wait_state(3, 5000, t);
        if (band != 63) fail($sformatf("search ended at %0d, not 63", band));
        start_track(0.0);
        follow(20000, last);
        if (last != 9 || band != 63 || rc_bands.size() != 1)
            fail($sformatf("past 63: state %0d band %0d", last, band));
        never_lock(2000);
        report("fail_past_63");
        do_reset(2.5e6 - 40 * 15.0e6);
        wait_state(3, 5000, t);
        if (band != 0) fail($sformatf("search ended at %0d, not 0", band));
        start_track(-5.0e6);
        follow(20000, last);
        if (last != 9 || band != 0 || rc_bands.size() != 1)
            fail($sformatf("past 0: state %0d band %0d", last, band));
        never_lock(2000);
        report("fail_past_0");

        // ---------------------------------------------------------- loss_to_wide
        do_reset(0.5e6);
        wait_lock(20000, t);
        if (t < 0) fail("no first lock");
        k0 = k; b0 = band;
        repeat (200) @(posedge ref_clk);
        dco.f_off = dco.f_off - 1.0e6;
        wait_state(3, 2000, t);
        if (t < 0) fail("no WIDE after a -1 MHz step in NARROW");
        @(posedge ref_clk) #1;
        if (k != k0 || phi != 68 + 8 * k0 || plo != 68 - 8 * k0)
            fail($sformatf("k %0d (was %0d) or wide codes %0d %0d", k, k0, phi, plo));
        if (cal_done !== 1'b1) fail("cal_done cleared by a loss of lock");
        follow(10000, last);
        if (last != 8 || trim_seen || rc_bands.size() != 1)
            fail($sformatf("relock: state %0d, trim seen %0d", last, trim_seen));
        wait_lock(3000, t);
        if (t < 0 || k != k0 || band != b0) fail("no relock with the same k and band");
        report("loss_to_wide");

        // ---------------------------------------------------------- timeout_search
        dco.f_off = dco.f_off + 31.0e6;
        wait_state(3, 2000, t);
        if (t < 0) fail("no WIDE after a +31 MHz step");
        wait_state(1, 5000, t);
        if (t != 4096) fail($sformatf("SEARCH %0d cycles after WIDE, want 4096", t));
        wait_state(3, 5000, t);
        if (band != 42) fail($sformatf("second search ended at %0d, want 42", band));
        wait_lock(20000, t);
        if (t < 0 || band != 42) fail($sformatf("no lock after the second search (band %0d)", band));
        report("timeout_search");

        // ---------------------------------------------------------- second_timeout
        wait_state(1, 1, t);
        do_reset(0.5e6);                       // a fresh calibration: lock, then +31 MHz
        wait_lock(20000, t);
        dco.f_off = dco.f_off + 31.0e6;
        wait_state(1, 8000, t);                // loss, WIDE, time-out: SEARCH (first time-out)
        if (t < 0) fail("no SEARCH after the first time-out");
        wait_state(3, 5000, t);
        dco.f_off = dco.f_off + 31.0e6;        // as WIDE starts: no lock again
        wait_state(9, 5000, t);
        if (t != 4096) fail($sformatf("FAIL %0d cycles after WIDE, want 4096", t));
        never_lock(1000);
        report("second_timeout");

        $display("DONE");
        $finish;
    end
endmodule
