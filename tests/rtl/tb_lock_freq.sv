// tb_lock_freq: the lock flag after DCO and reference steps, against the output's mean frequency.
// dunestrobe_core in product mode (SETTLE 4) with the behavioural loop of lib_loop_model.sv at
// its tt-like constants (15 MHz bands, 13.5 kHz integral LSB, 25 kHz P unit, band 40 at
// 3.2 GHz + 3 MHz).  Each case: reset, calibrate, lock, 1000 cycles, then at edge 0 the DCO
// steps (f_off) or the reference period steps; run until the flag has been up 2000 cycles after
// its fall (a fall restarts the count), FAIL + 1000 cycles, or the budget.  Criteria (the
// logic's contract, "Latency and what the cases ask"):
// D = 516, spans of 1000 cycles, 100 ppm from the model's phase (s + 32 n at edge n):
//   (1) lock is 0 at every edge from D until the final held rise (the first edge of lock's last
//       run of 1s, which lasts to the record's end; the record's end when lock ends down),
//       unless no span from edge 0 on is over 100 ppm off
//   (2) no span that starts at or after D and is over 100 ppm off has lock = 1 at any edge
//   (3) the case ends relocked (lock 1, the last span within 100 ppm) or in FAIL with cal_fail
//   (4) it gets there within BUDGET cycles
// Each line prints the lock-down latency, the relock (or cal_fail) and the worst span with lock
// up after D.  Controls: `evaluator` runs the criteria on made-up phase and lock records with
// known verdicts (both signs, an edge early and late, lock up for one edge after D: design
// review R37); `no_step` locks and runs on (lock never falls, every span small); in the
// +-300 MHz and +-10% cases the first span after the step reads the step itself (the loop can
// follow at most ~28 MHz of it in 1000 cycles).
`timescale 1ns/1fs
module tb_lock_freq;
    localparam int  D      = 516;
    localparam int  SPAN   = 1000;
    localparam int  BUDGET = 40000;
    localparam real PPM    = 100.0;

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
    int          errs = 0;

    dunestrobe_core #(.SETTLE(4)) dut (
        .ref_clk, .rst_n, .early, .div32, .restart(1'b0), .hold_wide(1'b0),
        .ovr_band(1'b0), .band_ovr(6'd0), .ovr_icode(1'b0), .icode_ovr(12'd0), .ovr_k(1'b0),
        .k_ovr(5'd0), .log2m(4'd9), .band, .it, .ib, .phi, .plo, .lock, .cal_done, .cal_fail,
        .gear, .at_low, .at_high, .icode, .ld_locked, .state, .k, .trim_n1(n1), .trim_n2(n2));

    loop_model #(.TBAND(40)) dco (.ref_clk, .band, .icode, .phi, .plo, .early, .div32);

    // ---------------------------------------------------------------- reference clock
    // the period tper (ns, an even number of fs) is read at each rising edge
    real tper = 10.0;
    initial begin
        real t;
        #5;
        forever begin
            ref_clk = 1'b1; t = tper;
            #(t / 2.0) ref_clk = 1'b0;
            #(t / 2.0);
        end
    end

    function automatic string where(); return ""; endfunction
    `include "tb_report.svh"

    // ---------------------------------------------------------------- records and criteria
    // edge i after the step (edge 0): lk[i] the lock pin, ph[i] the DCO's lead s at the edge
    logic lk[0:BUDGET];
    real  ph[0:BUDGET];
    int   nrec;

    function automatic real absr(input real v);
        return (v < 0.0) ? -v : v;
    endfunction

    function automatic real span_ppm(input int a);
        return (ph[a + SPAN] - ph[a]) / (32.0 * SPAN) * 1.0e6;
    endfunction

    // the criteria on lk/ph[0 .. nrec-1]; ends_fail: the run ended in FAIL with cal_fail;
    // in_budget: it stopped before the budget; i_relock: the final held rise (-1: lock ends
    // down or never fell)
    task automatic judge(input logic ends_fail, input logic in_budget, output int i_fall,
                         output int i_relock, output real worst, output int a_worst,
                         output logic left,
                         output logic ok1, output logic ok2, output logic ok3);
        int up_pre[0:BUDGET + 1];      // up_pre[i]: edges with lock 1 before edge i
        real e;
        int last_down, to;
        i_fall = -1; i_relock = -1; worst = -1.0; a_worst = -1; left = 1'b0; last_down = -1;
        up_pre[0] = 0;
        for (int i = 0; i < nrec; i++) begin
            up_pre[i + 1] = up_pre[i] + (lk[i] === 1'b1 ? 1 : 0);
            if (i_fall < 0 && lk[i] !== 1'b1) i_fall = i;
            if (lk[i] !== 1'b1) last_down = i;
        end
        // a rise that falls again is not the relock: the last run of 1s is
        if (i_fall >= 0 && last_down < nrec - 1) i_relock = last_down + 1;
        for (int a = 0; a + SPAN < nrec; a++) begin
            e = span_ppm(a);
            if (e > PPM || e < -PPM) left = 1'b1;
            if (a >= D && up_pre[a + SPAN + 1] - up_pre[a] > 0) begin
                if (e < 0.0) e = -e;
                if (e > worst) begin worst = e; a_worst = a; end
            end
        end
        // (1) read at every edge from D to the final rise (the record's end without one), not
        // only as a fall by D: lock up for one edge after D, then down, is a miss
        to = (i_relock >= 0) ? i_relock : nrec;
        ok1 = !left || (nrec > D && lk[D] === 1'b0);
        for (int i = D; i < to && ok1 && left; i++)
            if (lk[i] !== 1'b0) ok1 = 1'b0;
        ok2 = (worst <= PPM);
        e = (nrec > SPAN) ? span_ppm(nrec - 1 - SPAN) : 1.0e9;
        ok3 = in_budget && (ends_fail || (lk[nrec - 1] === 1'b1 && e <= PPM && e >= -PPM));
    endtask

    // ---------------------------------------------------------------- a case
    task automatic do_reset();
        rst_n = 1'b0;
        tper = 10.0;
        dco.f_off = 3.0e6;
        dco.s = 0.0;
        repeat (3) @(posedge ref_clk);
        @(negedge ref_clk) rst_n = 1'b1;
    endtask

    // the step: df (Hz) on the DCO, or the reference frequency times (1 + x); e0: the first
    // span's expected reading (ppm), checked when e0_check
    task automatic run_case(input string name, input real df, input real x,
                            input logic e0_check);
        int   t, i, i_fall, i_relock, stop, a_w, up_since, s_fail;
        real  worst, e0, e0_want;
        logic left, ok0, ok1, ok2, ok3, ends_fail, in_budget;
        string rl, sx, line;
        do_reset();
        for (t = 0; t < 30000 && lock !== 1'b1; t++) @(posedge ref_clk) #1;
        if (lock !== 1'b1) begin
            $display("FAIL %s (no first lock, state %0d)", name, state);
            return;
        end
        repeat (SPAN) @(posedge ref_clk);
        @(negedge ref_clk) begin
            if (df != 0.0) dco.f_off = dco.f_off + df;
            // half a period in whole fs
            if (x != 0.0) tper = 2.0 * $floor(5.0e6 / (1.0 + x) + 0.5) / 1.0e6;
        end
        stop = BUDGET + 1; i_fall = -1; i_relock = -1; ends_fail = 1'b0;
        up_since = -1; s_fail = BUDGET + 1;
        for (i = 0; i <= BUDGET && i < stop; i++) begin
            @(posedge ref_clk) #1;
            lk[i] = lock;
            ph[i] = dco.s;
            if (i_fall < 0 && lock !== 1'b1) i_fall = i;
            // the hold counts from the latest rise after the fall: a fall restarts it
            if (lock !== 1'b1)        up_since = -1;
            else if (i_fall >= 0 && up_since < 0) up_since = i;
            if (!ends_fail && state == 4'd9 && cal_fail === 1'b1) begin
                ends_fail = 1'b1; s_fail = i + SPAN;
            end
            stop = (up_since >= 0) ? up_since + 2 * SPAN : BUDGET + 1;
            if (s_fail < stop) stop = s_fail;
            if (i_fall < 0 && i >= D + 2 * SPAN) stop = i;
        end
        nrec = i;
        in_budget = (stop <= BUDGET);
        ends_fail = ends_fail && state == 4'd9 && cal_fail === 1'b1;
        judge(ends_fail, in_budget, i_fall, i_relock, worst, a_w, left, ok1, ok2, ok3);
        e0 = span_ppm(0);
        e0_want = (df != 0.0) ? df / 3.2e9 * 1.0e6 : (1.0 / (1.0 + x) - 1.0) * 1.0e6;
        if (ends_fail)          rl = "cal_fail";
        else if (i_relock >= 0) rl = $sformatf("relock at %0d", i_relock);
        else                    rl = "no relock";
        sx = e0_check ? $sformatf(" (the step: %0.0f)", e0_want) : "";
        ok0 = !e0_check || (absr(e0 - e0_want) <= 0.1 * absr(e0_want));
        line = $sformatf("%s %s: lock down after %0d cycles, %s, ",
                         (ok0 && ok1 && ok2 && ok3) ? "PASS" : "FAIL", name, i_fall, rl);
        line = {line, $sformatf("worst span with lock up after D %0.1f ppm (from edge %0d), ",
                                worst < 0.0 ? 0.0 : worst, a_w)};
        $display("%sfirst span %0.0f ppm%s", line, e0, sx);
        if (!ok0) $display("  %s: the first span reads %0.0f ppm, the step %0.0f", name, e0,
                           e0_want);
        if (!ok1) $display("  %s: (1) lock not down at an edge from D to the final rise %0d %s",
                           name, i_relock, $sformatf("(fell at %0d)", i_fall));
        if (!ok2) $display("  %s: (2) a span %0.1f ppm off with lock up", name, worst);
        if (!ok3) $display("  %s: (3)/(4) not relocked nor FAIL (budget %0d, state %0d)",
                           name, in_budget, state);
    endtask

    // ---------------------------------------------------------------- evaluator control
    // made-up records: a phase slope of r ppm from edge 0 to edge j, 0 after; lock 0 on
    // [f0, f1), 1 elsewhere
    task automatic made_up(input real r, input int j, input int f0, input int f1, input int n);
        real p;
        p = 0.0;
        nrec = n;
        for (int i = 0; i < n; i++) begin
            ph[i] = p;
            if (i < j) p = p + r * 1.0e-6 * 32.0;
            lk[i] = (i >= f0 && i < f1) ? 1'b0 : 1'b1;
        end
    endtask

    initial begin
        int   i_fall, i_relock, a_w;
        real  worst;
        logic left, ok1, ok2, ok3;
        // ---------------------------------------------------------- evaluator
        // +-300 ppm for 3000 edges, lock down on [D, 4000): (1) holds, (2) holds
        made_up(300.0, 3000, D, 4000, 6000);
        judge(1'b0, 1'b1, i_fall, i_relock, worst, a_w, left, ok1, ok2, ok3);
        if (!(left && ok1 && ok2 && ok3 && i_fall == D && i_relock == 4000))
            fail($sformatf("+300 ppm, down at D: %b%b%b%b fall %0d relock %0d", left, ok1, ok2,
                           ok3, i_fall, i_relock));
        made_up(-300.0, 3000, D, 4000, 6000);
        judge(1'b0, 1'b1, i_fall, i_relock, worst, a_w, left, ok1, ok2, ok3);
        if (!(left && ok1 && ok2 && ok3)) fail("-300 ppm, down at D: not passed");
        // down one edge late: (1) fails
        made_up(300.0, 3000, D + 1, 4000, 6000);
        judge(1'b0, 1'b1, i_fall, i_relock, worst, a_w, left, ok1, ok2, ok3);
        if (ok1) fail("+300 ppm, down at D + 1: (1) passed");
        // up again while still off (relock at 2500, slope to 3000): (2) fails, both signs
        made_up(300.0, 3000, D, 2500, 6000);
        judge(1'b0, 1'b1, i_fall, i_relock, worst, a_w, left, ok1, ok2, ok3);
        if (ok2 || worst < 299.0 || worst > 301.0)
            fail($sformatf("+300 ppm, up at 2500: (2) %b, worst %0.1f", ok2, worst));
        made_up(-150.0, 3000, D, 2500, 6000);
        judge(1'b0, 1'b1, i_fall, i_relock, worst, a_w, left, ok1, ok2, ok3);
        if (ok2 || worst < 149.0 || worst > 151.0)
            fail($sformatf("-150 ppm, up at 2500: (2) %b, worst %0.1f", ok2, worst));
        // 50 ppm throughout, lock never falls: passes (never left 100 ppm)
        made_up(50.0, 6000, 6000, 6000, 6000);
        judge(1'b0, 1'b1, i_fall, i_relock, worst, a_w, left, ok1, ok2, ok3);
        if (!(ok1 && ok2 && ok3 && !left && i_fall == -1))
            fail("50 ppm, never down: not passed");
        // ends over 100 ppm with lock up: (3) fails; over the budget: (3)/(4) fails
        made_up(150.0, 6000, 100, 200, 6000);
        judge(1'b0, 1'b1, i_fall, i_relock, worst, a_w, left, ok1, ok2, ok3);
        if (ok3) fail("ends 150 ppm off with lock: (3) passed");
        made_up(0.0, 0, D, 4000, 6000);
        judge(1'b0, 1'b0, i_fall, i_relock, worst, a_w, left, ok1, ok2, ok3);
        if (ok3) fail("over the budget: (4) passed");
        // design review R37: 300 ppm for 600 edges, lock down at 40, up for one edge at D + 4,
        // relocked at 5000: (1) fails, both signs; without the blip it passes (relock 5000)
        made_up(300.0, 600, 40, 5000, 7000);
        lk[D + 4] = 1'b1;
        judge(1'b0, 1'b1, i_fall, i_relock, worst, a_w, left, ok1, ok2, ok3);
        if (ok1 || !(left && ok2 && ok3 && i_fall == 40 && i_relock == 5000))
            fail($sformatf("+300 ppm, up at D + 4: %b%b%b%b fall %0d relock %0d", left, ok1,
                           ok2, ok3, i_fall, i_relock));
        made_up(-300.0, 600, 40, 5000, 7000);
        lk[D + 4] = 1'b1;
        judge(1'b0, 1'b1, i_fall, i_relock, worst, a_w, left, ok1, ok2, ok3);
        if (ok1) fail("-300 ppm, up at D + 4: (1) passed");
        made_up(300.0, 600, 40, 5000, 7000);
        judge(1'b0, 1'b1, i_fall, i_relock, worst, a_w, left, ok1, ok2, ok3);
        if (!(left && ok1 && ok2 && ok3 && i_fall == 40 && i_relock == 5000))
            fail($sformatf("+300 ppm, clean relock at 5000: %b%b%b%b relock %0d", left, ok1,
                           ok2, ok3, i_relock));
        // the blip an edge early (D - 1: the latency's to spend) passes, at D misses
        made_up(300.0, 600, 40, 5000, 7000);
        lk[D - 1] = 1'b1;
        judge(1'b0, 1'b1, i_fall, i_relock, worst, a_w, left, ok1, ok2, ok3);
        if (!ok1) fail("+300 ppm, up at D - 1: (1) failed");
        lk[D - 1] = 1'b0; lk[D] = 1'b1;
        judge(1'b0, 1'b1, i_fall, i_relock, worst, a_w, left, ok1, ok2, ok3);
        if (ok1) fail("+300 ppm, up at D: (1) passed");
        // lock ends down (FAIL) with a blip after D: no final rise, (1) reads to the end
        made_up(300.0, 600, 40, 7000, 7000);
        lk[6000] = 1'b1;
        judge(1'b1, 1'b1, i_fall, i_relock, worst, a_w, left, ok1, ok2, ok3);
        if (ok1 || !ok3 || i_relock != -1)
            fail($sformatf("ends in FAIL, up at 6000: (1) %b (3) %b relock %0d", ok1, ok3,
                           i_relock));
        if (errs == 0) $display("PASS evaluator");
        else           $display("FAIL evaluator (%0d errors)", errs);
        errs = 0;

        // ---------------------------------------------------------- the loop
        run_case("no_step",   0.0,      0.0,    1'b0);
        run_case("dco+1MHz",   1.0e6,   0.0,    1'b0);
        run_case("dco-1MHz",  -1.0e6,   0.0,    1'b0);
        run_case("dco+10MHz",  10.0e6,  0.0,    1'b0);
        run_case("dco-10MHz", -10.0e6,  0.0,    1'b0);
        run_case("dco+60MHz",  60.0e6,  0.0,    1'b0);
        run_case("dco-60MHz", -60.0e6,  0.0,    1'b0);
        run_case("dco+300MHz", 300.0e6, 0.0,    1'b1);
        run_case("dco-300MHz",-300.0e6, 0.0,    1'b1);
        run_case("ref+1.5%",   0.0,     0.015,  1'b0);
        run_case("ref-1.5%",   0.0,    -0.015,  1'b0);
        run_case("ref+2%",     0.0,     0.02,   1'b0);
        run_case("ref-2%",     0.0,    -0.02,   1'b0);
        run_case("ref+10%",    0.0,     0.10,   1'b1);
        run_case("ref-10%",    0.0,    -0.10,   1'b1);
        $display("DONE");
        $finish;
    end
endmodule
