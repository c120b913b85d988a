// tb_loop_filter: self-checking cases of the loop filter alone (gear driven by the bench).
//   fraction_bits  (design review R2): narrow KI is 1/8 LSB: 8 decisions of one sign move
//                  icode by exactly 1, up and down; no single decision moves it by more;
//                  an alternating pattern leaves it where it was; wide KI is 2 LSB (R16).
//   p_codes        (R3): for every k, phi - plo = 2 min(8k, 59) (wide) or k (narrow) and
//                  phi + plo is 2B (or 2B + 1 for odd k in the narrow gear); narrow k = 4, 5
//                  toggle only the 4- and 1-unit groups; codes are clamped to 0..127.
//   saturation     icode stops at 4095 and 0, at_high / at_low follow, and one narrow
//                  step back from the top end leaves the end.
//   bank_lines     it is the thermometer of icode[11:6], ib = icode[5:0], checked at every
//                  cycle of a wide ramp across the whole range.
`timescale 1ns/1ps
module tb_loop_filter;
    localparam int B = 68;
    logic        clk = 1'b0, rst_n, early = 1'b0, gear = 1'b1, load = 1'b1, i_en = 1'b0;
    logic [4:0]  k = 5'd4;
    logic [11:0] ip = 12'd1000;
    // the preset's thermometer, as the core decodes it
    logic [62:0] ip_t;
    always_comb for (int j = 0; j < 63; j++) ip_t[j] = (6'(j) < ip[11:6]);
    logic [6:0]  phi, plo;
    logic [11:0] icode;
    logic [62:0] it;
    logic [5:0]  ib;
    logic        at_low, at_high;
    int          errs;

    loop_filter #(.B(B)) dut (.clk, .rst_n, .early, .gear, .k, .load, .i_en, .ld(1'b0),
        .p_fix(1'b0), .p_code(7'd0), .p_hold(1'b0), .icode_preset(ip), .it_preset(ip_t),
        .icode_ld(12'd0), .phi, .plo, .icode, .it, .ib, .at_low, .at_high);

    always #5 clk = ~clk;

    // one decision: drive at the falling edge (as the retimed detector does), sampled at the
    // next rising edge; look after it
    task automatic decide(input logic e);
        @(negedge clk) early = e;
        @(posedge clk) #1;
    endtask

    task automatic preset(input logic [11:0] v, input logic g);
        @(negedge clk) begin load = 1'b1; i_en = 1'b0; ip = v; gear = g; end
        @(posedge clk) #1;
        load = 1'b0; i_en = 1'b1;     // the next rising edge takes the next decision
    endtask

    task automatic expect_eq(input int got, input int want, input string what);
        if (got !== want) begin
            errs++;
            if (errs < 8) $display("  %s: got %0d, want %0d (t=%0t)", what, got, want, $time);
        end
    endtask

    function automatic string where(); return ""; endfunction
    `include "tb_report.svh"

    // bank lines follow icode at every cycle
    int line_errs = 0;
    always @(negedge clk) if (rst_n === 1'b1) begin
        for (int j = 0; j < 63; j++)
            if (it[j] !== (j < icode[11:6])) line_errs++;
        if (ib !== icode[5:0]) line_errs++;
    end

    initial begin
        int prev, c0;
        errs = 0;
        rst_n = 1'b0;
        #12 rst_n = 1'b1;

        // ---------------------------------------------------------- fraction_bits (R2)
        preset(12'd1000, 1'b0);
        expect_eq(icode, 1000, "narrow: preset");
        for (int n = 1; n <= 64; n++) begin
            prev = icode;
            decide(1'b1);
            if (icode - prev > 1 || icode < prev) begin
                errs++; $display("  narrow up: one decision moved icode %0d -> %0d", prev, icode);
            end
            if (n % 8 == 0) expect_eq(icode, 1000 + n / 8, "narrow: 8 ups move icode by 1");
        end
        // from the steady state, exactly 8 decisions between successive increments
        c0 = 0; prev = icode;
        for (int n = 1; n <= 24; n++) begin
            decide(1'b1);
            if (icode != prev) begin
                if (c0 != 0) expect_eq(n - c0, 8, "narrow: decisions between increments");
                c0 = n; prev = icode;
            end
        end
        preset(12'd1000, 1'b0);
        for (int n = 1; n <= 64; n++) begin
            decide(1'b0);
            if (n % 8 == 0) expect_eq(icode, 1000 - n / 8, "narrow: 8 downs move icode by -1");
        end
        preset(12'd1000, 1'b0);
        for (int n = 0; n < 200; n++) begin
            decide(n[0]);
            if (icode != 1000) begin
                errs++; $display("  narrow alternating moved icode to %0d", icode); break;
            end
        end
        preset(12'd1000, 1'b1);
        for (int n = 1; n <= 20; n++) begin
            decide(1'b1);
            expect_eq(icode, 1000 + 2 * n, "wide: one up is +2");
        end
        for (int n = 1; n <= 20; n++) begin
            decide(1'b0);
            expect_eq(icode, 1040 - 2 * n, "wide: one down is -2");
        end
        report("fraction_bits");

        // ---------------------------------------------------------- p_codes (R3)
        for (int kk = 0; kk < 32; kk++) begin
            for (int g = 0; g < 2; g++) begin
                int hi, lo;
                @(negedge clk) begin k = kk[4:0]; gear = g[0]; end
                @(posedge clk) #1;
                hi = (g == 1) ? B + ((8 * kk > 59) ? 59 : 8 * kk) : B + (kk + 1) / 2;
                lo = (g == 1) ? B - ((8 * kk > 59) ? 59 : 8 * kk) : B - kk / 2;
                if (hi > 127) hi = 127;
                if (lo < 0) lo = 0;
                expect_eq(phi, hi, $sformatf("phi k=%0d gear=%0d", kk, g));
                expect_eq(plo, lo, $sformatf("plo k=%0d gear=%0d", kk, g));
                if (g == 1 && kk <= 7) begin
                    expect_eq(phi - plo, 16 * kk, "wide step 16k");
                    expect_eq(phi + plo, 2 * B, "wide mean B");
                end
                if (g == 0) begin
                    expect_eq(phi - plo, kk, "narrow step k");
                    expect_eq(phi + plo, 2 * B + kk % 2, "narrow mean B");
                end
                if (g == 0 && (kk == 4 || kk == 5))
                    expect_eq((phi ^ plo) & 7'b1111010, 0, "narrow k=4,5 groups 4 and 1 only");
            end
        end
        // codes are registered: a gear change shows at the next edge, both codes together
        @(negedge clk) begin k = 5'd4; gear = 1'b1; end
        @(posedge clk) #1;
        @(negedge clk) gear = 1'b0;
        expect_eq(phi, 100, "registered: phi before the edge (wide, k = 4: 68 + 32)");
        @(posedge clk) #1;
        expect_eq(phi, 70, "registered: phi after the edge");
        expect_eq(plo, 66, "registered: plo after the edge");
        report("p_codes");

        // ---------------------------------------------------------- saturation
        preset(12'd4090, 1'b1);
        expect_eq(at_high, 0, "at_high below the top");
        for (int n = 0; n < 5; n++) decide(1'b1);   // +10 from 4090.5: saturates
        expect_eq(icode, 4095, "saturates at 4095");
        expect_eq(at_high, 1, "at_high at the top");
        expect_eq(at_low, 0, "at_low at the top");
        @(negedge clk) gear = 1'b0;
        for (int n = 1; n <= 7; n++) begin
            decide(1'b0);
            expect_eq(icode, 4095, "narrow down from the top, first 7");
        end
        decide(1'b0);
        expect_eq(icode, 4094, "narrow down from the top, 8th");
        expect_eq(at_high, 0, "at_high clears");
        preset(12'd1, 1'b1);
        decide(1'b0);
        expect_eq(icode, 0, "saturates at 0");
        expect_eq(at_low, 1, "at_low at 0");
        for (int n = 0; n < 10; n++) decide(1'b0);
        expect_eq(icode, 0, "stays at 0");
        @(negedge clk) gear = 1'b0;
        for (int n = 1; n <= 7; n++) decide(1'b1);
        expect_eq(icode, 0, "narrow up from 0, first 7");
        decide(1'b1);
        expect_eq(icode, 1, "narrow up from 0, 8th");
        expect_eq(at_low, 0, "at_low clears");
        preset(12'd0, 1'b1);
        expect_eq(at_low, 1, "at_low with preset 0");
        report("saturation");

        // ---------------------------------------------------------- bank_lines
        line_errs = 0;
        preset(12'd0, 1'b1);
        for (int n = 0; n < 2060; n++) decide(1'b1);
        expect_eq(icode, 4095, "wide ramp reaches the top");
        for (int n = 0; n < 2060; n++) decide(1'b0);
        expect_eq(icode, 0, "wide ramp reaches 0");
        expect_eq(line_errs, 0, "it/ib follow icode");
        report("bank_lines");

        $display("DONE");
        $finish;
    end
endmodule
