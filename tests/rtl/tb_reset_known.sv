// tb_reset_known: the reset test.  Fails on any unknown (x or z) output of dunestrobe_logic
// (every output port: bank codes, status, observation, APB prdata/pslverr) and of the d_cosim
// wrapper cosim_top: during reset before any clock edge, during reset with the clock running,
// at release, and over 3000 cycles after it with a pseudo-random `early`, div32 running (the
// band search counts) and an APB read of each address in turn.  Also checks that the settle
// codes are shown during reset (dunestrobe_logic: band 32, icode 2048, k 5 wide codes 88/48;
// cosim_top: its presets), and that cosim_top's output positions carry a dunestrobe_core run
// the same way (rtl/cosim_ports.md).
`timescale 1ns/1ps
module tb_reset_known;
    logic        ref_clk = 1'b0, rst_n, early = 1'b0, div32 = 1'b0, hold_wide = 1'b0;
    logic [5:0]  band_p = 6'd37;
    logic [11:0] icode_p = 12'd2049;
    logic [4:0]  k_p = 5'd4;
    // dunestrobe_logic
    logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
    logic [3:0]  paddr = 4'h0;
    logic [15:0] pwdata = 16'h0, prdata;
    logic        pslverr;
    logic [5:0]  band, ib;
    logic [62:0] it;
    logic [6:0]  phi, plo;
    logic [11:0] icode;
    logic        lock, cal_done, cal_fail, gear, at_low, at_high, ld_locked;
    logic [3:0]  state;
    logic [4:0]  k;
    // core as cosim_top runs it
    logic [5:0]  c_band, c_ib;
    logic [62:0] c_it;
    logic [6:0]  c_phi, c_plo;
    logic [11:0] c_icode;
    logic        c_lock, c_gear, c_at_low, c_at_high, c_ld_locked;
    logic [26:0] d0, d1;
    logic [25:0] d2, d3;
    int          errs = 0, checks = 0;
    localparam int NL = 6 + 63 + 6 + 7 + 7 + 3 + 4 + 12 + 1 + 4 + 5 + 16 + 1;   // 135 bits
    logic [NL-1:0] ever_x = '0;   // dunestrobe_logic output bits found unknown at any check
    logic [31:0] lfsr = 32'h1234_5678;

    dunestrobe_logic #(.SETTLE(20)) dut (
        .ref_clk, .rst_n, .early, .div32, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata,
        .pslverr, .band, .it, .ib, .phi, .plo, .lock, .cal_done, .cal_fail, .gear, .at_low,
        .at_high, .icode, .ld_locked, .state, .k);

    dunestrobe_core #(.SETTLE(4)) core (
        .ref_clk, .rst_n, .early, .div32, .restart(1'b0), .hold_wide, .ovr_band(1'b1),
        .band_ovr(band_p), .ovr_icode(1'b1), .icode_ovr(icode_p), .ovr_k(1'b1), .k_ovr(k_p),
        .log2m(4'd9), .band(c_band), .it(c_it), .ib(c_ib), .phi(c_phi), .plo(c_plo),
        .lock(c_lock), .cal_done(), .cal_fail(), .gear(c_gear), .at_low(c_at_low),
        .at_high(c_at_high), .icode(c_icode), .ld_locked(c_ld_locked), .state(), .k(),
        .trim_n1(), .trim_n2());

    cosim_top wrap (
        .din({ref_clk, rst_n, early, div32, hold_wide, k_p[0], k_p[1], k_p[2], k_p[3], k_p[4],
              band_p[0], band_p[1], band_p[2], band_p[3], band_p[4], band_p[5],
              icode_p[0], icode_p[1], icode_p[2], icode_p[3], icode_p[4], icode_p[5],
              icode_p[6], icode_p[7], icode_p[8], icode_p[9], icode_p[10], icode_p[11]}),
        .dout0(d0), .dout1(d1), .dout2(d2), .dout3(d3));

    always #5 ref_clk = ~ref_clk;
    always #5.2 div32 = ~div32;       // ~96 MHz: the band search counts

    // APB: read each address in turn (setup, access), so prdata and pslverr are exercised
    always @(negedge ref_clk) if (rst_n === 1'b1) begin
        if (!psel)         begin psel <= 1'b1; penable <= 1'b0; end
        else if (!penable) penable <= 1'b1;
        else               begin psel <= 1'b0; penable <= 1'b0; paddr <= paddr + 4'd1; end
    end

    // position map of cosim_top (rtl/cosim_ports.md): op[p] is the output at position p
    logic [105:0] op, wp;
    int           map_errs = 0;
    assign op = {c_icode, c_ld_locked, c_at_high, c_at_low, c_gear, c_lock, c_plo, c_phi, c_ib,
                 c_it, c_band};
    always_comb for (int p = 0; p < 106; p++)
        wp[p] = (p < 27) ? d0[26-p] : (p < 54) ? d1[26-(p-27)] : (p < 80) ? d2[25-(p-54)]
                                                               : d3[25-(p-80)];
    always @(negedge ref_clk) if (rst_n === 1'b1 && wp !== op) begin
        map_errs++;
        if (map_errs < 5) $display("  cosim_top map differs at %0t: %h vs %h", $time, wp, op);
    end

    task automatic check_known(input string where);
        logic [NL-1:0] all;
        all = {band, it, ib, phi, plo, lock, cal_done, cal_fail, gear, at_low, at_high, icode,
               ld_locked, state, k, prdata, pslverr};
        checks++;
        for (int i = 0; i < NL; i++) if ($isunknown(all[i])) ever_x[i] = 1'b1;
        if ($isunknown(all) || $isunknown({d0, d1, d2, d3})) begin
            errs++;
            if (errs < 10) $display("  unknown output %s at %0t: %b", where, $time, all);
        end
    endtask

    task automatic check_presets(input string where);
        checks++;
        if (icode !== 12'd2048 || band !== 6'd32 || phi !== 7'd108 || plo !== 7'd28 ||
            gear !== 1'b1 || lock !== 1'b0 || cal_done !== 1'b0 || cal_fail !== 1'b0 ||
            state !== 4'd0 || k !== 5'd5) begin
            errs++; $display("  %s: settle codes not shown: icode %0d band %0d phi %0d plo %0d",
                             where, icode, band, phi, plo);
        end
        if (c_icode !== icode_p || c_band !== band_p || c_phi !== 7'd100 || c_plo !== 7'd36 ||
            c_gear !== 1'b1 || c_lock !== 1'b0) begin
            errs++; $display("  %s: cosim presets not shown: icode %0d band %0d phi %0d plo %0d",
                             where, c_icode, c_band, c_phi, c_plo);
        end
    endtask

    initial begin
        // reset asserted at time 0 (x -> 0 is a falling edge), no clock edge yet
        rst_n = 1'b0;
        #1 check_known("reset, no edge");
        check_presets("reset, no edge");
        repeat (5) @(posedge ref_clk) #1 check_known("reset, clocked");
        @(negedge ref_clk) rst_n = 1'b1;
        repeat (3000) begin
            @(negedge ref_clk);
            lfsr  = {lfsr[30:0], lfsr[31] ^ lfsr[21] ^ lfsr[1] ^ lfsr[0]};
            early = lfsr[0];
            #1 check_known("run");
        end
        checks++;
        if (state === 4'd0) begin errs++; $display("  the sequencer never left SETTLE"); end
        // reset again in mid-run, asynchronously (between edges)
        #2 rst_n = 1'b0;
        #1 check_known("async reset mid-run");
        check_presets("async reset mid-run");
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
