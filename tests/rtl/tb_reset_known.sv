// tb_reset_known: the reset test.  Fails on any unknown (x or z) output of dunestrobe_logic
// and of the d_cosim wrapper cosim_top: during reset before any clock edge, during reset with
// the clock running, at release, and over 2000 cycles after it with a pseudo-random `early`.
// Also checks that the presets are shown during reset.
`timescale 1ns/1ps
module tb_reset_known;
    logic        ref_clk = 1'b0, rst_n, early = 1'b0, div32 = 1'b0, hold_wide = 1'b0;
    logic [5:0]  band_p = 6'd37;
    logic [11:0] icode_p = 12'd2049;
    logic [4:0]  k_p = 5'd4;
    logic [5:0]  band, ib;
    logic [62:0] it;
    logic [6:0]  phi, plo;
    logic [11:0] icode;
    logic        lock, gear, at_low, at_high, ld_locked;
    logic [26:0] d0, d1;
    logic [25:0] d2, d3;
    int          errs = 0, checks = 0;
    logic [105:0] ever_x = '0;    // output bits found unknown at any check
    logic [31:0] lfsr = 32'h1234_5678;

    dunestrobe_logic dut (
        .ref_clk, .rst_n, .early, .div32, .hold_wide, .band_preset(band_p),
        .icode_preset(icode_p), .k_preset(k_p), .band, .it, .ib, .phi, .plo, .lock, .gear,
        .at_low, .at_high, .icode, .ld_locked);

    cosim_top wrap (
        .din({ref_clk, rst_n, early, div32, hold_wide, k_p[0], k_p[1], k_p[2], k_p[3], k_p[4],
              band_p[0], band_p[1], band_p[2], band_p[3], band_p[4], band_p[5],
              icode_p[0], icode_p[1], icode_p[2], icode_p[3], icode_p[4], icode_p[5],
              icode_p[6], icode_p[7], icode_p[8], icode_p[9], icode_p[10], icode_p[11]}),
        .dout0(d0), .dout1(d1), .dout2(d2), .dout3(d3));

    always #5 ref_clk = ~ref_clk;

    // position map of cosim_top (rtl/cosim_ports.md): op[p] is the output at position p
    logic [105:0] op, wp;
    int           map_errs = 0;
    assign op = {icode, ld_locked, at_high, at_low, gear, lock, plo, phi, ib, it, band};
    always_comb for (int p = 0; p < 106; p++)
        wp[p] = (p < 27) ? d0[26-p] : (p < 54) ? d1[26-(p-27)] : (p < 80) ? d2[25-(p-54)]
                                                               : d3[25-(p-80)];
    always @(negedge ref_clk) if (rst_n === 1'b1 && wp !== op) begin
        map_errs++;
        if (map_errs < 5) $display("  cosim_top map differs at %0t: %h vs %h", $time, wp, op);
    end

    task automatic check_known(input string where);
        logic [105:0] all;
        all = {band, it, ib, phi, plo, lock, gear, at_low, at_high, icode, ld_locked};
        checks++;
        for (int i = 0; i < 106; i++) if ($isunknown(all[i])) ever_x[i] = 1'b1;
        if ($isunknown(all) || $isunknown({d0, d1, d2, d3})) begin
            errs++;
            if (errs < 10) $display("  unknown output %s at %0t: %b", where, $time, all);
        end
    endtask

    initial begin
        // reset asserted at time 0 (x -> 0 is a falling edge), no clock edge yet
        rst_n = 1'b0;
        #1 check_known("reset, no edge");
        checks++;
        if (icode !== icode_p || band !== band_p || phi !== 7'd84 || plo !== 7'd52 ||
            gear !== 1'b1 || lock !== 1'b0) begin
            errs++; $display("  presets not shown in reset: icode %0d band %0d phi %0d plo %0d",
                             icode, band, phi, plo);
        end
        repeat (5) @(posedge ref_clk) #1 check_known("reset, clocked");
        @(negedge ref_clk) rst_n = 1'b1;
        repeat (2000) begin
            @(negedge ref_clk);
            lfsr  = {lfsr[30:0], lfsr[31] ^ lfsr[21] ^ lfsr[1] ^ lfsr[0]};
            early = lfsr[0];
            #1 check_known("run");
        end
        // reset again in mid-run, asynchronously (between edges)
        #2 rst_n = 1'b0;
        #1 check_known("async reset mid-run");
        checks++;
        if (icode !== icode_p) begin errs++; $display("  icode not preset after reset"); end
        if (errs == 0) $display("PASS reset_known (%0d checks)", checks);
        else           $display("FAIL reset_known (%0d of %0d checks)", errs, checks);
        // the figure of the row reset_known: outputs (bits) found unknown at any check
        $display("reset_unknown_outputs = %0d", $countones(ever_x));
        if (map_errs == 0) $display("PASS cosim_map");
        else               $display("FAIL cosim_map (%0d cycles differ)", map_errs);
        $display("DONE");
        $finish;
    end
endmodule
