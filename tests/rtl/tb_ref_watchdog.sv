// tb_ref_watchdog: the reference watchdog alone (WD_N 16), its flag and its one action a gap.
//   no_gap         div32 at 85, 97 and 115 MHz against a 100 MHz reference, 3000 cycles each:
//                  wd never rises, ref_gap never pulses
//   threshold      a gap between two edges that toggle tog_q (every second reference edge)
//                  holding WD_N div32 edges (the toggling edge back 5 ns after the last, so
//                  that no two toggles fall between two div32 edges) does nothing; one holding
//                  WD_N + 1 sets wd at the (WD_N + 3)-th div32 edge after the last toggling
//                  edge
//   hold           (div32 at 115 MHz from here) a ~4 us gap: wd stays 1 at every div32 edge
//                  from its rise to the gap's end
//   registered     after that gap: ref_gap pulses once, seen by the 3rd rising reference edge
//                  (g2 = 1, g3 = 0); wd stays 1 until then, clears at the 3rd div32 edge after
//                  g3 rose (h1, h2, then wd), and stays 0
//   one_edge       a gap broken by one reference edge: wd stays 1 (the reference domain has
//                  not registered it), then one ref_gap pulse when the reference returns
//   reset          rst_n low in a gap (no reference edge) clears wd
`timescale 1ns/1fs
module tb_ref_watchdog;
    localparam int WD_N = 16;
    logic clk = 1'b0, div32 = 1'b0, rst_n = 1'b0;
    logic wd, ref_gap;
    int   errs = 0;
    real  tdivs[3] = '{11.7647, 10.3093, 8.6957};

    ref_watchdog #(.WD_N(WD_N)) dut (.clk, .rst_n, .div32, .arst_n(rst_n), .wd, .ref_gap);

    // ---------------------------------------------------------------- clocks
    // the reference: 10 ns; while ref_run is 0 it stops low after its falling edge and rises
    // again the moment ref_run returns to 1.  div32: period tdiv, offset 0.37 ns.
    logic ref_run = 1'b1;
    real  tdiv = 10.3;
    initial begin
        #5;
        forever begin
            clk = 1'b1; #5 clk = 1'b0; #5;
            while (ref_run !== 1'b1) @(ref_run);
        end
    end
    initial begin
        #0.37;
        forever begin div32 = 1'b1; #(tdiv / 2.0) div32 = 1'b0; #(tdiv / 2.0); end
    end

    int n_div = 0, n_gap = 0, n_wd = 0, n_ref = 0;
    always @(posedge div32) n_div++;
    always @(posedge clk) begin
        n_ref++;
        if (ref_gap === 1'b1) n_gap++;
    end
    always @(posedge wd) n_wd++;

    function automatic string where(); return $sformatf(" (t = %0.1f ns)", $realtime); endfunction
    `include "tb_report.svh"

    initial begin
        int at, g0, d0, k, r0;
        repeat (3) @(posedge clk);
        @(negedge clk) rst_n = 1'b1;
        repeat (10) @(posedge clk);
        // ---------------------------------------------------------- no_gap
        foreach (tdivs[i]) begin
            tdiv = tdivs[i];
            g0 = n_gap; k = n_wd;
            repeat (3000) @(posedge clk);
            if (n_gap != g0 || n_wd != k || wd !== 1'b0)
                fail($sformatf("div32 period %0.2f ns: %0d wd rises, %0d ref_gap pulses", tdiv,
                               n_wd - k, n_gap - g0));
        end
        tdiv = 10.3;
        report("no_gap");

        // ---------------------------------------------------------- threshold
        for (int j = WD_N; j <= WD_N + 1; j++) begin
            repeat (50) @(posedge clk);
            // the last edge before the gap is one that toggles tog_q (it toggles at every
            // second edge); the reference returns 5.3 ns after the (j - 1)-th div32 edge, so
            // its second edge, the first that toggles, comes 5 ns after the j-th
            do begin @(posedge clk); #0.001; end while (dut.ph_q !== 1'b0);
            ref_run = 1'b0;
            d0 = n_div; k = n_wd; at = -1;
            while (n_div - d0 < j - 1)
                @(posedge div32) #0.01 if (wd === 1'b1 && at < 0) at = n_div - d0;
            #5.29 ref_run = 1'b1;
            repeat (WD_N + 8) @(posedge div32) #0.01 if (wd === 1'b1 && at < 0) at = n_div - d0;
            if (j == WD_N && (n_wd != k || at >= 0))
                fail($sformatf("a gap of %0d div32 edges set wd (at div32 edge %0d)", j, at));
            if (j == WD_N + 1 && at != WD_N + 3)
                fail($sformatf("a gap of %0d div32 edges: wd at div32 edge %0d, want %0d", j, at,
                               WD_N + 3));
            repeat (20) @(posedge clk);
            if (wd !== 1'b0) fail("wd not cleared after the gap");
        end
        report("threshold");

        // ---------------------------------------------------------- hold
        tdiv = 8.6957;            // from here div32 is faster: no two reference edges between
        repeat (50) @(posedge clk); // two div32 edges, so the handshake alone sets wd's fall
        @(posedge clk) ref_run = 1'b0;
        d0 = n_div; g0 = n_gap;
        while (n_div - d0 < WD_N + 3) @(posedge div32);
        #0.01 if (wd !== 1'b1) fail("wd low at the (WD_N + 3)-th div32 edge of a gap");
        for (int t = 0; t < 480; t++) begin   // ~4 us of div32 edges
            @(posedge div32) #0.01;
            if (wd !== 1'b1) begin fail("wd fell during the gap"); break; end
        end
        report("hold");

        // ---------------------------------------------------------- registered
        r0 = n_ref;
        ref_run = 1'b1;
        for (int e = 1; e <= 3; e++) begin
            @(posedge clk) #0.01;
            if (wd !== 1'b1) fail($sformatf("wd low after reference edge %0d", e));
            if (n_gap - g0 != (e == 3 ? 1 : 0))
                fail($sformatf("%0d ref_gap pulses by reference edge %0d", n_gap - g0, e));
            if (dut.g3_q !== (e == 3 ? 1'b1 : 1'b0))
                fail($sformatf("g3 %b at edge %0d", dut.g3_q, e));
        end
        // h1, h2 take g3 at the 1st and 2nd div32 edges after it rose; wd clears at the 3rd
        repeat (2) @(posedge div32) #0.01 if (wd !== 1'b1) fail("wd low before h2 was set");
        @(posedge div32) #0.01 if (wd !== 1'b0) fail("wd high at the 3rd div32 edge after g3");
        repeat (200) @(posedge clk);
        if (wd !== 1'b0 || n_gap - g0 != 1)
            fail($sformatf("after the gap: wd %b, %0d ref_gap pulses", wd, n_gap - g0));
        report("registered");

        // ---------------------------------------------------------- one_edge
        @(posedge clk) ref_run = 1'b0;
        d0 = n_div; g0 = n_gap;
        while (n_div - d0 < WD_N + 6) @(posedge div32);
        #0.01 if (wd !== 1'b1) fail("no wd in the gap");
        ref_run = 1'b1;
        @(posedge clk) ref_run = 1'b0;          // one reference edge, then the gap goes on
        for (int t = 0; t < 40; t++) begin
            @(posedge div32) #0.01;
            if (wd !== 1'b1) begin fail("wd fell after one reference edge"); break; end
        end
        ref_run = 1'b1;
        repeat (200) @(posedge clk);
        if (wd !== 1'b0 || n_gap - g0 != 1)
            fail($sformatf("after the gap: wd %b, %0d ref_gap pulses", wd, n_gap - g0));
        report("one_edge");

        // ---------------------------------------------------------- reset
        @(posedge clk) ref_run = 1'b0;
        d0 = n_div;
        while (n_div - d0 < WD_N + 6) @(posedge div32);
        #0.01 if (wd !== 1'b1) fail("no wd in the gap");
        #1 rst_n = 1'b0;
        #0.01 if (wd !== 1'b0) fail("rst_n did not clear wd");
        #20 rst_n = 1'b1;
        ref_run = 1'b1;
        report("reset");
        $display("DONE");
        $finish;
    end
endmodule
