// tb_ref_gap: reference gaps of 1 us, 10 us and 1 ms in every state of dunestrobe_core.
// Product mode (SETTLE 1500, WD_N 16) with the behavioural loop of lib_loop_model.sv (band 40
// at 3.2 GHz + 3 MHz); the reference stops low after a rising edge and its next rising edge
// comes the gap's length later; div32 runs on through it.  A control calibration without gaps
// gives the clean band, k and time to SEARCH.  Then, for each length, one calibration with a
// gap in each state in turn: SETTLE (at 700 edges), SEARCH (1000 edges in), RECOUNT (100 in),
// WIDE (100 in), WIDE acting in RECENTRE (the gap's last edge is the one before a window end
// that sets locked, so the action edge finds RECENTRE), RECENTRE (its entering edge),
// TRIM_MEAN (100 in), TRIM_UP (900 in), TRIM_DN (900 in), NARROW (locked, 100 in); and one
// calibration that fails (recount out of reach) with the three gaps in FAIL.  Each gap checks:
//   - the lock pin is 0 from the (WD_N + 3)-th div32 edge after the gap's last reference edge
//     until the action, and does not rise in that time;
//   - ref_gap is seen at the 3rd rising reference edge after the gap and only there, and the
//     state after it is what the state at that edge asks: SETTLE and FAIL carry on, SEARCH and
//     RECOUNT are SEARCH at band 32, the others WIDE with band and k kept; a trim has not
//     ended between the gap and that edge; wd is 0 again 10 edges on.
// Each calibration then checks: the search after gaps in SEARCH and RECOUNT ends at the clean
// band, never in FAIL; after the gaps in the trim NARROW has the clean k (no k from a gap);
// the loop relocks after the NARROW gap with band and k kept; SETTLE's length (reference edges)
// is the clean one; FAIL stays FAIL with cal_fail and no lock.
`timescale 1ns/1fs
module tb_ref_gap;
    localparam int WD_N = 16;
    localparam int WIN  = 256;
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
    real         lens[3] = '{1.0e3, 10.0e3, 1.0e6};       // ns
    string       lnames[3] = '{"1us", "10us", "1ms"};
    string       snames[10] = '{"SETTLE", "SEARCH", "RECOUNT", "WIDE", "RECENTRE", "TRIM_MEAN",
                                "TRIM_UP", "TRIM_DN", "NARROW", "FAIL"};

    dunestrobe_core #(.SETTLE(1500), .WIN(WIN), .WD_N(WD_N)) dut (
        .ref_clk, .rst_n, .early, .div32, .restart(1'b0), .hold_wide(1'b0),
        .ovr_band(1'b0), .band_ovr(6'd0), .ovr_icode(1'b0), .icode_ovr(12'd0), .ovr_k(1'b0),
        .k_ovr(5'd0), .log2m(4'd9), .band, .it, .ib, .phi, .plo, .lock, .cal_done, .cal_fail,
        .gear, .at_low, .at_high, .icode, .ld_locked, .state, .k, .trim_n1(n1), .trim_n2(n2));

    loop_model #(.TBAND(40)) dco (.ref_clk, .band, .icode, .phi, .plo, .early, .div32);

    // ---------------------------------------------------------------- reference clock
    // 10 ns; while ref_run is 0 it stops low after its falling edge, and rises again the
    // moment ref_run returns to 1
    logic ref_run = 1'b1;
    initial begin
        #5;
        forever begin
            ref_clk = 1'b1; #5 ref_clk = 1'b0; #5;
            while (ref_run !== 1'b1) @(ref_run);
        end
    end
    always @(posedge ref_clk) cyc <= cyc + 1;

    // div32 edges and lock rises while watched
    int   n_div = 0, n_rise = 0;
    logic watch = 1'b0;
    int   n_div_edge = 0;                   // n_div at the last rising reference edge
    always @(posedge div32) n_div++;
    always @(posedge ref_clk) n_div_edge = n_div;
    always @(posedge lock) if (watch) n_rise++;

    task automatic fail(input string what);
        errs++;
        if (errs < 10) $display("  %s (cycle %0d)", what, cyc);
    endtask
    string desc = "";                         // the last gap's course, for its report line
    task automatic report(input string name);
        if (errs == 0) $display("PASS %s%s", name, desc);
        else           $display("FAIL %s%s (%0d errors)", name, desc, errs);
        errs = 0; desc = "";
    endtask
    task automatic do_reset(input real foff);
        rst_n = 1'b0;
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

    // ---------------------------------------------------------------- one gap
    // called 1 ns after a rising edge, the gap's last: the next rising edge comes len ns after
    // it.  Prints the gap's line; st_act returns the state at the action edge.
    task automatic gap(input real len, input string name, output int st_act);
        int   d0, st0, k0, b0, b3, k3, rg[1:5], st_e[0:5];
        logic lock0;
        realtime t0;
        t0 = $realtime - 1.0;
        st0 = state; lock0 = lock; k0 = k; b0 = band;
        ref_run = 1'b0;
        d0 = n_div_edge;
        while (n_div - d0 < WD_N + 3) @(posedge div32);
        #0.001;
        if (lock !== 1'b0) fail($sformatf("lock %b at the (WD_N + 3)-th div32 edge", lock));
        watch = 1'b1; n_rise = 0;
        #(t0 + len - $realtime);
        // rg[e]: ref_gap as the sequencer sees it at the e-th edge after the gap (sampled
        // before the edge); st_e[e]: the state after it
        rg[1] = dut.ref_gap;
        ref_run = 1'b1;                      // the next rising edge at t0 + len
        st_e[0] = state;
        for (int e = 1; e <= 5; e++) begin
            @(posedge ref_clk) #1;
            st_e[e] = state;
            if (e == 3) begin b3 = band; k3 = k; end
            if (e == 1 && ($realtime - 1.0 - t0 < len - 0.01 || $realtime - 1.0 - t0 > len + 0.01))
                fail($sformatf("the gap lasted %0.3f ns", $realtime - 1.0 - t0));
            if (e == 3) watch = 1'b0;
            @(negedge ref_clk);
            if (e < 5) rg[e + 1] = dut.ref_gap;
        end
        if (n_rise != 0) fail($sformatf("lock rose %0d times in the gap", n_rise));
        if (rg[1] !== 1'b0 || rg[2] !== 1'b0 || rg[3] !== 1'b1 || rg[4] !== 1'b0 || rg[5] !== 1'b0)
            fail($sformatf("ref_gap at edges 1..5: %b%b%b%b%b", rg[1], rg[2], rg[3], rg[4], rg[5]));
        st_act = st_e[2];
        case (st_act)
            0, 9:    if (st_e[3] != st_act) fail($sformatf("%s did not carry on (state %0d)",
                                                           snames[st_act], st_e[3]));
            1, 2:    if (st_e[3] != 1) fail($sformatf("%s -> %0d, not SEARCH", snames[st_act],
                                                      st_e[3]));
            default: if (st_e[3] != 3) fail($sformatf("%s -> %0d, not WIDE", snames[st_act],
                                                      st_e[3]));
        endcase
        if ((st_act == 1 || st_act == 2) && b3 != 32)
            fail($sformatf("the search restarted at band %0d, not 32", b3));
        // a trim that ended between the gap and the action (its reversal may be the first
        // decision after the gap) is discarded: the next wide lock trims again
        if ((st0 == 6 || st0 == 7) && st_act == 8 && dut.u_seq.trimmed_q !== 1'b0)
            fail("the trim ended between the gap and the action and was kept");
        if (st_act >= 3 && st_act <= 8 && (k3 != k0 || b3 != b0))
            fail($sformatf("band %0d -> %0d or k %0d -> %0d at the action", b0, b3, k0, k3));
        repeat (5) @(posedge ref_clk);
        #1 if (dut.wd !== 1'b0) fail("wd still 1 ten edges after the action");
        desc = $sformatf(": in %s (lock %b), acted on in %s -> %s", snames[st0], lock0,
                         snames[st_act], snames[st_e[3]]);
    endtask

    // ---------------------------------------------------------------- one calibration
    int c_band, c_k, c_settle;                  // the control's
    task automatic calibration(input real len, input string ln);
        int t, sa, s0, kn, k_trim;
        string nm;
        do_reset(3.0e6);
        // SETTLE: a gap at 700 edges; its length in reference edges stays
        repeat (700) @(posedge ref_clk);
        #1;
        nm = {"gap_", ln, "_SETTLE"};
        s0 = cyc - 700;
        gap(len, nm, sa);
        wait_state(1, 5000, t);
        if (cyc - s0 != c_settle)
            fail($sformatf("SEARCH after %0d edges, the control's %0d", cyc - s0, c_settle));
        report(nm);
        // SEARCH, 1000 edges in (the second trial), then RECOUNT, 100 edges in
        repeat (1000) @(posedge ref_clk);
        #1 nm = {"gap_", ln, "_SEARCH"};
        if (state != 1) fail("not in SEARCH");
        gap(len, nm, sa);
        report(nm);
        wait_state(2, 5000, t);
        repeat (100) @(posedge ref_clk);
        #1 nm = {"gap_", ln, "_RECOUNT"};
        if (state != 2) fail("not in RECOUNT");
        gap(len, nm, sa);
        report(nm);
        // the search again from band 32, to the clean band
        wait_state(3, 8000, t);
        nm = {"search_", ln};
        if (t < 0 || band != c_band || cal_fail !== 1'b0)
            fail($sformatf("after the gaps in the search: state %0d band %0d (clean %0d)", state,
                           band, c_band));
        report(nm);
        // WIDE, 100 edges in
        repeat (100) @(posedge ref_clk);
        #1 nm = {"gap_", ln, "_WIDE"};
        if (state != 3) fail("not in WIDE");
        gap(len, nm, sa);
        report(nm);
        // the action in RECENTRE: the gap's last edge is the one before an unmasked window
        // end that sets locked in WIDE (good1 set, no run over R_LOSS yet)
        nm = {"gap_", ln, "_act_RECENTRE"};
        t = 0;
        while (t < 20000 && !(state == 3 && dut.u_ld.win_q == 8'(WIN - 1) && dut.u_ld.good1_q &&
                              !dut.u_ld.mwin_q)) begin
            @(posedge ref_clk) #1; t++;
        end
        if (t >= 20000) fail("no WIDE window about to lock");
        gap(len, nm, sa);
        if (sa != 4) fail($sformatf("acted on in %s, not RECENTRE", snames[sa]));
        report(nm);
        // RECENTRE (its entering edge: the action finds TRIM_MEAN), TRIM_MEAN 100 in
        wait_state(4, 20000, t);
        nm = {"gap_", ln, "_RECENTRE"};
        gap(len, nm, sa);
        report(nm);
        wait_state(5, 20000, t);
        repeat (100) @(posedge ref_clk);
        #1 nm = {"gap_", ln, "_TRIM_MEAN"};
        if (state != 5) fail("not in TRIM_MEAN");
        gap(len, nm, sa);
        report(nm);
        // TRIM_UP and TRIM_DN, 900 edges in (of ~1333, the phase ~11 of the 16 DCO cycles to
        // the reversal: a gap that moves it 5 or more crosses): the trim starts again after each
        wait_state(6, 20000, t);
        repeat (900) @(posedge ref_clk);
        #1 nm = {"gap_", ln, "_TRIM_UP"};
        if (state != 6) fail("not in TRIM_UP");
        gap(len, nm, sa);
        report(nm);
        wait_state(7, 20000, t);
        repeat (900) @(posedge ref_clk);
        #1 nm = {"gap_", ln, "_TRIM_DN"};
        if (state != 7) fail("not in TRIM_DN");
        gap(len, nm, sa);
        report(nm);
        // NARROW with the clean k (a trim after the gaps), locked; a gap 100 edges into lock
        nm = {"trim_", ln};
        wait_lock(30000, t);
        k_trim = k;
        if (t < 0 || state != 8 || k != c_k)
            fail($sformatf("after the gaps in the trim: state %0d k %0d (clean %0d), lock %b",
                           state, k, c_k, lock));
        desc = $sformatf(": NARROW with k %0d (clean %0d)", k, c_k);
        report(nm);
        repeat (100) @(posedge ref_clk);
        #1 nm = {"gap_", ln, "_NARROW"};
        if (lock !== 1'b1) fail("not locked in NARROW");
        gap(len, nm, sa);
        report(nm);
        nm = {"relock_", ln};
        wait_lock(30000, t);
        if (t < 0 || k != k_trim || band != c_band)
            fail($sformatf("after the NARROW gap: lock %b k %0d band %0d", lock, k, band));
        desc = $sformatf(": relocked %0d edges after the NARROW gap's action, band %0d k %0d",
                         t + 10, band, k);
        report(nm);
    endtask

    initial begin
        int t, sa;
        string nm;
        // ---------------------------------------------------------- control
        do_reset(3.0e6);
        t = cyc;
        wait_state(1, 5000, sa);
        c_settle = cyc - t;
        wait_lock(40000, sa);
        c_band = band; c_k = k;
        if (sa < 0 || k < 5 || k > 7 || band != 40)
            fail($sformatf("control: lock %b band %0d k %0d (want 40, 6 +- 1)", lock, band, k));
        $display("  control: SEARCH %0d edges after the reset, locked at band %0d, k %0d",
                 c_settle, c_band, c_k);
        report("control");
        // ---------------------------------------------------------- every state, each length
        foreach (lens[i]) calibration(lens[i], lnames[i]);
        // ---------------------------------------------------------- FAIL
        do_reset(3.0e6 + 30 * 15.0e6);
        wait_state(9, 20000, t);
        if (t < 0) fail("no FAIL with the DCO out of reach");
        foreach (lens[i]) begin
            repeat (100) @(posedge ref_clk);
            #1 nm = {"gap_", lnames[i], "_FAIL"};
            gap(lens[i], nm, sa);
            for (int j = 0; j < 1000; j++) begin
                @(posedge ref_clk) #1;
                if (state != 9 || cal_fail !== 1'b1 || lock !== 1'b0) begin
                    fail("left FAIL, or lock"); break;
                end
            end
            report(nm);
        end
        $display("DONE");
        $finish;
    end
endmodule
