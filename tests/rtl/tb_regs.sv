// tb_regs: the register block through dunestrobe_logic (SETTLE 20), APB-style accesses
// (setup then access phase, no wait states).
//   reset_values    CTRL 0, BAND_OVR 32, ICODE_OVR 2048, K_OVR 5, SEARCH_LOG2M 9; STATUS
//                   state 0 (SETTLE) with gear = 1; BAND 32, K 5, ICODE 2048; no pslverr
//   unknown_addr    reads and writes of 0x5, 0x6, 0x7, 0xE, 0xF: pslverr = 1, prdata 0, and
//                   no register changes
//   read_only       writes to STATUS, BAND, K, ICODE, TRIM_N1, TRIM_N2: pslverr, no change
//   out_of_range    K_OVR 0 and 32, SEARCH_LOG2M 5 and 13, BAND_OVR 64, ICODE_OVR 4096, CTRL
//                   bit 5: pslverr, the old value kept whole; in-range writes (K 31, LOG2M 6
//                   and 12, BAND 63, ICODE 4095) take and read back, without pslverr
//   overrides       CTRL = ovr_band | ovr_icode | ovr_k | hold_wide with BAND 17, ICODE 1000,
//                   K 3, then restart (CTRL[4], reads 0): SETTLE shows band 17, icode 1000,
//                   k 3; then WIDE (no search) and, held wide with the detector locked, no
//                   narrow gear
`timescale 1ns/1ps
module tb_regs;
    logic        ref_clk = 1'b0, rst_n = 1'b0, early = 1'b0, div32 = 1'b0;
    logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
    logic [3:0]  paddr = '0;
    logic [15:0] pwdata = '0, prdata;
    logic        pslverr;
    logic [5:0]  band, ib;
    logic [62:0] it;
    logic [6:0]  phi, plo;
    logic [11:0] icode;
    logic        lock, cal_done, cal_fail, gear, at_low, at_high, ld_locked;
    logic [3:0]  state;
    logic [4:0]  k;
    int          errs = 0;

    dunestrobe_logic #(.SETTLE(20)) dut (
        .ref_clk, .rst_n, .early, .div32, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata,
        .pslverr, .band, .it, .ib, .phi, .plo, .lock, .cal_done, .cal_fail, .gear, .at_low,
        .at_high, .icode, .ld_locked, .state, .k);

    always #5 ref_clk = ~ref_clk;
    initial #2.5 forever #5 div32 = ~div32;   // at 32 x ref: the lock detector's count passes
    always @(negedge ref_clk) early <= ~early;

    function automatic string where(); return ""; endfunction
    `include "tb_report.svh"

    // one access; returns prdata and pslverr sampled in the access phase
    task automatic apb(input logic wr, input logic [3:0] a, input logic [15:0] d,
                       output logic [15:0] rd, output logic err);
        @(negedge ref_clk) begin psel = 1'b1; penable = 1'b0; pwrite = wr; paddr = a; pwdata = d; end
        @(negedge ref_clk) penable = 1'b1;
        #1 begin rd = prdata; err = pslverr; end
        @(posedge ref_clk);
        @(negedge ref_clk) begin psel = 1'b0; penable = 1'b0; pwrite = 1'b0; end
    endtask
    task automatic rd_expect(input logic [3:0] a, input int want, input string what);
        logic [15:0] v; logic e;
        apb(1'b0, a, 16'h0, v, e);
        if (e !== 1'b0) fail($sformatf("%s: pslverr on a read of 0x%h", what, a));
        if (v !== want[15:0]) fail($sformatf("%s: 0x%h reads %0d, want %0d", what, a, v, want));
    endtask
    task automatic wr_expect(input logic [3:0] a, input int d, input logic err_want,
                             input string what);
        logic [15:0] v; logic e;
        apb(1'b1, a, d[15:0], v, e);
        if (e !== err_want) fail($sformatf("%s: write 0x%h <- %0d: pslverr %b", what, a, d, e));
    endtask

    initial begin
        logic [15:0] v; logic e;
        repeat (3) @(posedge ref_clk);
        @(negedge ref_clk) rst_n = 1'b1;
        // ---------------------------------------------------------- reset_values
        rd_expect(4'h0, 0, "reset");
        rd_expect(4'h1, 32, "reset");
        rd_expect(4'h2, 2048, "reset");
        rd_expect(4'h3, 5, "reset");
        rd_expect(4'h4, 9, "reset");
        rd_expect(4'h8, 10'b10_0000_0000, "reset STATUS (SETTLE, gear wide)");
        rd_expect(4'h9, 32, "reset");
        rd_expect(4'hA, 5, "reset");
        rd_expect(4'hB, 2048, "reset");
        rd_expect(4'hC, 0, "reset");
        rd_expect(4'hD, 0, "reset");
        report("reset_values");
        // ---------------------------------------------------------- unknown_addr
        for (int a = 5; a <= 15; a++) begin
            if (a >= 8 && a <= 13) continue;
            apb(1'b0, a[3:0], 16'h0, v, e);
            if (e !== 1'b1 || v !== 16'h0) fail($sformatf("read of 0x%h: pslverr %b prdata %h", a, e, v));
            apb(1'b1, a[3:0], 16'h0007, v, e);
            if (e !== 1'b1) fail($sformatf("write of 0x%h: pslverr %b", a, e));
        end
        rd_expect(4'h0, 0, "after unknown writes");
        rd_expect(4'h1, 32, "after unknown writes");
        rd_expect(4'h3, 5, "after unknown writes");
        // pslverr only in the access phase
        @(negedge ref_clk) begin psel = 1'b1; paddr = 4'hF; end
        #1 if (pslverr !== 1'b0) fail("pslverr in the setup phase");
        @(negedge ref_clk) psel = 1'b0;
        report("unknown_addr");
        // ---------------------------------------------------------- read_only
        for (int a = 8; a <= 13; a++) wr_expect(a[3:0], 1, 1'b1, "read-only");
        rd_expect(4'h9, 32, "BAND after a write");
        rd_expect(4'hA, 5, "K after a write");
        rd_expect(4'hC, 0, "TRIM_N1 after a write");
        report("read_only");
        // ---------------------------------------------------------- out_of_range
        wr_expect(4'h3, 0, 1'b1, "K 0");           rd_expect(4'h3, 5, "K kept");
        wr_expect(4'h3, 32, 1'b1, "K 32");         rd_expect(4'h3, 5, "K kept");
        wr_expect(4'h3, 31, 1'b0, "K 31");         rd_expect(4'h3, 31, "K 31");
        wr_expect(4'h4, 5, 1'b1, "LOG2M 5");       rd_expect(4'h4, 9, "LOG2M kept");
        wr_expect(4'h4, 13, 1'b1, "LOG2M 13");     rd_expect(4'h4, 9, "LOG2M kept");
        wr_expect(4'h4, 16'h0106, 1'b1, "LOG2M 0x106"); rd_expect(4'h4, 9, "LOG2M kept");
        wr_expect(4'h4, 6, 1'b0, "LOG2M 6");       rd_expect(4'h4, 6, "LOG2M 6");
        wr_expect(4'h4, 12, 1'b0, "LOG2M 12");     rd_expect(4'h4, 12, "LOG2M 12");
        wr_expect(4'h1, 64, 1'b1, "BAND 64");      rd_expect(4'h1, 32, "BAND kept");
        wr_expect(4'h1, 63, 1'b0, "BAND 63");      rd_expect(4'h1, 63, "BAND 63");
        wr_expect(4'h2, 4096, 1'b1, "ICODE 4096"); rd_expect(4'h2, 2048, "ICODE kept");
        wr_expect(4'h2, 16'hF7FF, 1'b1, "ICODE 0xF7FF"); rd_expect(4'h2, 2048, "ICODE kept whole");
        wr_expect(4'h2, 4095, 1'b0, "ICODE 4095"); rd_expect(4'h2, 4095, "ICODE 4095");
        wr_expect(4'h0, 16'h0021, 1'b1, "CTRL bit 5"); rd_expect(4'h0, 0, "CTRL kept");
        if (state == 0) fail("a refused CTRL write restarted the sequencer");
        report("out_of_range");
        // ---------------------------------------------------------- overrides
        wr_expect(4'h1, 17, 1'b0, "BAND 17");
        wr_expect(4'h2, 1000, 1'b0, "ICODE 1000");
        wr_expect(4'h3, 3, 1'b0, "K 3");
        wr_expect(4'h0, 16'h001F, 1'b0, "CTRL overrides + restart");
        rd_expect(4'h0, 16'h000F, "CTRL reads the overrides, restart 0");
        if (state != 0 && state != 3) fail($sformatf("state %0d after restart", state));
        if (band != 17) fail($sformatf("band %0d, want 17", band));
        if (k != 3) fail($sformatf("k %0d, want 3", k));
        while (state == 0) @(posedge ref_clk) #1 if (state == 0 && icode != 1000)
            fail($sformatf("icode %0d in SETTLE, want 1000", icode));
        if (state != 3) fail($sformatf("state %0d after SETTLE with ovr_band, want WIDE", state));
        repeat (2000) @(posedge ref_clk);     // a wide lock, RECENTRE, back to WIDE, locked again
        #1 if (gear !== 1'b1 || state != 3 || band != 17 || ld_locked !== 1'b1)
            fail($sformatf("held wide: gear %b state %0d band %0d ld_locked %b", gear, state,
                           band, ld_locked));
        rd_expect(4'h9, 17, "BAND register");
        rd_expect(4'hA, 3, "K register");
        report("overrides");
        $display("DONE");
        $finish;
    end
endmodule
