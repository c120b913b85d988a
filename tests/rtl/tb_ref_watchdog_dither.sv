// tb_ref_watchdog_dither: the watchdog in lock, div32 dithering across the reference edge.
//   dither         div32 at the reference's period with its rising edges alternately 1 ps
//                  before and 1 ps after the reference's rising edges (the loop in lock with
//                  its threshold near 0): over 2000 cycles wd never rises and ref_gap never
//                  pulses (a watchdog that took a toggle of every reference edge on div32's
//                  rising edge saw two toggles between two samples, none in the next, and set
//                  wd with the reference running)
`timescale 1ns/1fs
module tb_ref_watchdog_dither;
    logic clk = 1'b0, div32 = 1'b0, rst_n = 1'b0;
    logic wd, ref_gap;
    int   n_wd = 0, n_gap = 0;

    ref_watchdog #(.WD_N(16)) dut (.clk, .rst_n, .div32, .arst_n(rst_n), .wd, .ref_gap);

    // the reference: rising edges at 5, 15, 25 ... ns
    initial forever begin #5 clk = 1'b1; #5 clk = 1'b0; end
    // div32: rising edges at 5 ns - 1 ps, 15 ns + 1 ps, 25 ns - 1 ps ...
    initial begin
        #4.5;
        for (int i = 0; i < 2000; i++) begin
            #((i % 2 == 0) ? 0.499 : 0.501) div32 = 1'b1;
            #5 div32 = 1'b0;
            #((i % 2 == 0) ? 4.501 : 4.499);
        end
    end
    initial #22 rst_n = 1'b1;
    always @(posedge wd) n_wd++;
    always @(posedge clk) if (ref_gap) n_gap++;

    initial begin
        #20000;
        $display("  dither +-1 ps: wd rises %0d, ref_gap pulses %0d", n_wd, n_gap);
        if (n_wd == 0 && n_gap == 0) $display("PASS dither");
        else                         $display("FAIL dither");
        $display("DONE");
        $finish;
    end
endmodule
