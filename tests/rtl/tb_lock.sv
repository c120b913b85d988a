// tb_lock: the lock detector and the gear changes in dunestrobe_core as the d_cosim wrapper runs
// it (band, icode and k overridden; SETTLE 4, WIN_L 256, TOL_L 2, R_LOSS 32, B 68, k 4), with
// `early` patterns and div32 driven by the bench (one edge a reference cycle, or N off a window).
//   lock_flow      alternating decisions: settle, wide gear, lock in wide, narrow gear,
//                  lock; no loss; the P mean stays 2B at every cycle through the shift (R3)
//   shift_masked   (R3) a run of 40 equal decisions in the window after the gear shift
//                  gives no loss and no return to wide; lock follows
//   long_run       in lock, a run of 32 keeps lock and gear, a run of 33 is a loss:
//                  back to wide gear, lock low, on the 33rd decision
//   thresholds     runs of 32 with a good count lock, runs of 33 never do; a count 2 off
//                  WIN_L locks, 3 off never does, both signs
//   count_loss     in narrow lock, a count 2 off keeps lock; 3 off is a loss (lock low within
//                  2 WIN_L + 4 edges, wide gear), no wide lock while the count is off, relock
//                  when it returns; either sign
//   hold_wide      hold_wide keeps the wide gear with the detector locked; released, the
//                  loop goes narrow and locks; set again, back to wide
//   k_change       a change of k in lock clears lock without a loss, masks one window,
//                  moves the P codes; lock returns
//   cosim_start    what the loop decks rely on: the presets (band, icode, wide codes of k)
//                  shown through the first 6 edges after rst_n rises, the first decision at
//                  the 7th (wide: icode + 2 for early = 1, KI_WIDE = 2 LSB)
`timescale 1ns/1ps
module tb_lock;
    localparam int B = 68;
    logic        ref_clk = 1'b0, rst_n, early = 1'b0, hold_wide = 1'b0;
    logic [5:0]  band_p = 6'd20;
    logic [11:0] icode_p = 12'd2048;
    logic [4:0]  k_p = 5'd4;
    logic [5:0]  band, ib;
    logic [62:0] it;
    logic [6:0]  phi, plo;
    logic [11:0] icode;
    logic        lock, gear, at_low, at_high, ld_locked;
    int          errs = 0, losses = 0, cyc = 0, mean_errs = 0;
    int          offs[2] = '{-3, 3};

    localparam int WIN = 256;
    logic        div32 = 1'b0;

    dunestrobe_core #(.SETTLE(4), .WIN(WIN), .TOL_L(2), .R_LOSS(32), .B(B)) dut (
        .ref_clk, .rst_n, .early, .div32, .restart(1'b0), .hold_wide,
        .ovr_band(1'b1), .band_ovr(band_p), .ovr_icode(1'b1), .icode_ovr(icode_p),
        .ovr_k(1'b1), .k_ovr(k_p), .log2m(4'd9), .band, .it, .ib, .phi, .plo, .lock,
        .cal_done(), .cal_fail(), .gear, .at_low, .at_high, .icode, .ld_locked, .state(),
        .k(), .trim_n1(), .trim_n2());

    always #5 ref_clk = ~ref_clk;

    // ---------------------------------------------------------------- div32
    // one pulse a reference cycle, 1 ns after the falling edge; n_off != 0 drops (< 0) or adds
    // (> 0) |n_off| pulses spread evenly, so that every WIN consecutive cycles hold exactly
    // WIN + n_off rising edges
    int n_off = 0, dcyc = 0;
    always @(negedge ref_clk) begin
        int a, m;
        logic extra;
        m = (n_off < 0) ? -n_off : n_off;
        a = (dcyc * m) / WIN;
        extra = (((dcyc + 1) * m) / WIN) != a;
        dcyc = (dcyc + 1) % WIN;
        if (!(extra && n_off < 0)) begin #1 div32 = 1'b1; #1 div32 = 1'b0; end
        if (extra && n_off > 0)    begin #1 div32 = 1'b1; #1 div32 = 1'b0; end
    end

    // ---------------------------------------------------------------- decisions
    // mode 0 alternating, mode 1 runs of runlen, mode 2 constant `level`
    int   mode = 0, runlen = 1;
    logic level = 1'b1;
    int   phase = 0;
    always @(negedge ref_clk) begin
        case (mode)
            0:       early <= ~early;
            1:       begin early <= ((phase / runlen) % 2) == 0; phase <= phase + 1; end
            default: early <= level;
        endcase
    end
    always @(posedge ref_clk) begin
        cyc <= cyc + 1;
        if (dut.ld_loss === 1'b1) losses <= losses + 1;
    end
    // R3: the P codes keep their mean at every cycle (k = 4: phi + plo = 2B in both gears)
    logic check_mean = 1'b1;
    always @(negedge ref_clk) if (rst_n === 1'b1 && check_mean && phi + plo != 2 * B)
        mean_errs++;

    function automatic string where(); return $sformatf(" (cycle %0d)", cyc); endfunction
    `include "tb_report.svh"


    // wait up to n cycles for a condition sampled after each rising edge; returns cycles
    `define WAIT_FOR(cond, n, res) \
        begin res = -1; for (int i_ = 1; i_ <= (n); i_++) begin \
            @(posedge ref_clk) #1; if (cond) begin res = i_; break; end end end

    task automatic do_reset();
        rst_n = 1'b0;
        repeat (3) @(posedge ref_clk);
        @(negedge ref_clk) rst_n = 1'b1;
    endtask

    initial begin
        int t, t_gear, t_lock, l0, ic;
        // ---------------------------------------------------------- lock_flow
        do_reset();
        `WAIT_FOR(gear === 1'b0, 2000, t_gear)
        if (t_gear < 0) fail("no narrow gear within 2000 cycles");
        // wide: 1 masked window + 2 good windows after settle (~2 + 4 + 3 WIN)
        else if (t_gear < 3 * WIN + 2 || t_gear > 3 * WIN + 16)
            fail($sformatf("gear shift at %0d", t_gear));
        ic = icode;
        if (lock !== 1'b0) fail("lock high at the gear shift");
        `WAIT_FOR(lock === 1'b1, 2000, t_lock)
        if (t_lock < 0) fail("no lock in narrow gear");
        // narrow: the sequencer masks NARROW's first 511 edges (two windows), then 2 good
        else if (t_lock < 4 * WIN - 4 || t_lock > 4 * WIN + 6)
            fail($sformatf("narrow lock after %0d", t_lock));
        if (icode < ic - 1 || icode > ic + 1) fail("icode moved with alternating decisions");
        if (losses != 0) fail("loss flagged");
        if (mean_errs != 0) fail($sformatf("P mean left 2B in %0d cycles", mean_errs));
        $display("  lock_flow: gear narrow at edge %0d after rst_n rises, lock %0d edges later",
                 t_gear, t_lock);
        repeat (300) @(posedge ref_clk);
        if (lock !== 1'b1 || gear !== 1'b0) fail("lock not held");
        report("lock_flow");

        // ---------------------------------------------------------- shift_masked (R3)
        do_reset();
        losses = 0;
        `WAIT_FOR(gear === 1'b0, 2000, t_gear)
        repeat (10) @(posedge ref_clk);
        mode = 2; level = 1'b1;
        repeat (40) @(posedge ref_clk);
        mode = 0;
        #1;
        if (gear !== 1'b0) fail("left the narrow gear after a run in the masked window");
        `WAIT_FOR(lock === 1'b1, 1000, t_lock)
        if (t_lock < 0) fail("no lock after the masked window");
        if (losses != 0) fail($sformatf("%0d loss cycles in the masked window", losses));
        if (mean_errs != 0) fail("P mean left 2B");
        report("shift_masked");

        // ---------------------------------------------------------- long_run
        // locked in narrow gear now
        mode = 2; level = 1'b0;
        repeat (32) @(posedge ref_clk);
        #1;
        if (losses != 0 || gear !== 1'b0 || lock !== 1'b1) fail("a run of 32 lost lock");
        mode = 0;
        repeat (300) @(posedge ref_clk);
        if (lock !== 1'b1) fail("lock not kept after a run of 32");
        @(negedge ref_clk) early = 1'b1;   // the alternating source flips this at the next fall
        mode = 2; level = 1'b1;
        for (int n = 1; n <= 40; n++) begin
            @(posedge ref_clk) #1;
            if (n < 33 && gear !== 1'b0) fail($sformatf("gear wide after a run of %0d", n));
            if (n == 33) begin
                if (dut.ld_loss !== 1'b1) fail("no loss on the 33rd decision");
            end
            if (n == 34 && (gear !== 1'b1 || lock !== 1'b0))
                fail("no wide gear / lock still high after a loss");
        end
        mode = 0;
        `WAIT_FOR(lock === 1'b1, 2000, t_lock)
        if (t_lock < 0) fail("no relock after a loss");
        report("long_run");

        // ---------------------------------------------------------- thresholds
        hold_wide = 1'b1;
        do_reset();
        mode = 1; runlen = 32; phase = 0;
        `WAIT_FOR(ld_locked === 1'b1, 4 * WIN, t)
        if (t < 0) fail("runs of 32 with a good count do not lock");
        do_reset();
        mode = 1; runlen = 33; phase = 0;
        `WAIT_FOR(ld_locked === 1'b1, 8 * WIN, t)
        if (t >= 0) fail("runs of 33 lock");
        mode = 0;
        for (int off = -3; off <= 3; off++) begin
            if (off == -1 || off == 0 || off == 1) continue;
            n_off = off;
            do_reset();
            `WAIT_FOR(ld_locked === 1'b1, 8 * WIN, t)
            if ((off == -2 || off == 2) && t < 0)
                fail($sformatf("a count %0d off WIN_L does not lock", off));
            if ((off == -3 || off == 3) && t >= 0)
                fail($sformatf("a count %0d off WIN_L locks", off));
        end
        n_off = 0;
        report("thresholds");

        // ---------------------------------------------------------- count_loss
        hold_wide = 1'b0;
        foreach (offs[j]) begin
            do_reset();
            losses = 0;
            `WAIT_FOR(lock === 1'b1, 8 * WIN, t)
            if (t < 0) fail("no lock before the count moves");
            n_off = offs[j] > 0 ? 2 : -2;
            repeat (3 * WIN) @(posedge ref_clk);
            #1 if (lock !== 1'b1 || losses != 0)
                fail($sformatf("a count %0d off lost lock", n_off));
            n_off = offs[j];
            `WAIT_FOR(lock === 1'b0, 3 * WIN, t)
            if (t < 0 || t > 2 * WIN + 4)
                fail($sformatf("count %0d off: lock low after %0d edges", offs[j], t));
            repeat (2) @(posedge ref_clk);
            #1 if (losses != 1 || gear !== 1'b1)
                fail($sformatf("count %0d off: %0d losses, gear %b", offs[j], losses, gear));
            `WAIT_FOR(ld_locked === 1'b1, 8 * WIN, t)
            if (t >= 0 || gear !== 1'b1) fail("wide lock with the count off");
            n_off = 0;
            `WAIT_FOR(lock === 1'b1, 8 * WIN, t)
            if (t < 0) fail("no relock after the count returned");
        end
        report("count_loss");

        // ---------------------------------------------------------- hold_wide
        hold_wide = 1'b1;
        do_reset();
        mode = 0;
        `WAIT_FOR(ld_locked === 1'b1, 4 * WIN, t)
        if (t < 0) fail("no lock in the held wide gear");
        repeat (4 * WIN) @(posedge ref_clk);   // past RECENTRE's restart: locked again
        #1 if (ld_locked !== 1'b1) fail("the held wide gear did not lock again");
        if (gear !== 1'b1 || lock !== 1'b0) fail("hold_wide did not keep the wide gear");
        if (phi != B + 32 || plo != B - 32) fail("wide P codes");
        hold_wide = 1'b0;
        `WAIT_FOR(gear === 1'b0, 10, t)
        if (t < 0) fail("no narrow gear after hold_wide released");
        `WAIT_FOR(lock === 1'b1, 4 * WIN + 200, t)
        if (t < 0) fail("no narrow lock after hold_wide released");
        hold_wide = 1'b1;
        `WAIT_FOR(gear === 1'b1, 10, t)
        if (t < 0 || lock !== 1'b0) fail("hold_wide set: not back to wide");
        hold_wide = 1'b0;
        report("hold_wide");

        // ---------------------------------------------------------- k_change
        do_reset();
        losses = 0;
        `WAIT_FOR(lock === 1'b1, 2000, t)
        if (t < 0) fail("no lock before the k change");
        check_mean = 1'b0;     // k = 5 in narrow gear: phi + plo = 2B + 1
        @(negedge ref_clk) k_p = 5'd5;
        @(posedge ref_clk) #1;
        if (lock !== 1'b0 || ld_locked !== 1'b0) fail("lock held through a k change");
        if (phi != B + 3 || plo != B - 2) fail($sformatf("k = 5 codes %0d %0d", phi, plo));
        mode = 2; level = 1'b0;                 // a long run inside the masked window
        repeat (60) @(posedge ref_clk);
        mode = 0;
        `WAIT_FOR(lock === 1'b1, 1000, l0)
        if (l0 < 0) fail("no lock after the k change");
        if (losses != 0 || gear !== 1'b0) fail("loss after a k change");
        report("k_change");

        // ---------------------------------------------------------- cosim_start
        mode = 2; level = 1'b1; k_p = 5'd4;
        do_reset();
        for (int n = 1; n <= 8; n++) begin
            @(posedge ref_clk) #1;
            if (n <= 6 && (icode != icode_p || band != band_p || phi != B + 32 || plo != B - 32))
                fail($sformatf("edge %0d: icode %0d band %0d phi %0d plo %0d", n, icode, band,
                               phi, plo));
            if (n == 7 && icode != icode_p + 2) fail($sformatf("edge 7: icode %0d", icode));
            if (n == 8 && icode != icode_p + 4) fail($sformatf("edge 8: icode %0d", icode));
        end
        mode = 0;
        report("cosim_start");

        $display("DONE");
        $finish;
    end
endmodule
