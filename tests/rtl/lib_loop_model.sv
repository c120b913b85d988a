// lib_loop_model: a behavioural phase-domain stand-in for the analog loop, for the Icarus
// benches of the logic (not the project's model/).  One step per reference cycle:
//   f = 3.2 GHz + f_off + (TBAND - band) FSTEP + (2048 - icode) ILSB - (P - 68) PUNIT
// (a higher band, icode or P code is slower), P = phi when the detector's raw decision at the
// sampling edge was 1 (DCO fast), else plo, applied after the edge (0.5 ns) with the codes
// the logic registered at that edge.  s is the DCO's lead in DCO cycles over 32 per reference
// cycle; the detector samples the divided clock: early_raw = 1 when s, wrapped to
// [-16, 16), is >= 0.  `early` is early_raw retimed on the falling edge.  div32 is a clock of
// period 32 / f (the band search counts it).  f_off is set by the bench (hierarchically).
// Drift ("track", for the re-centring cases): while trk = 1 the model adds
// (band - trk_band) FSTEP + x, x = trk_x0 again whenever the band changes: a DCO that
// drifts so that the same icode is needed again after a band step.  (x may also ramp by
// trk_ramp a cycle to trk_target after trk_wait cycles.)  Note: the bench writes these
// variables once per case; a write of f_off at every cycle from the bench made Icarus 13 run
// ~40 times slower with its memory growing ~30 MB/s, for a reason not found.
`timescale 1ns/1fs
module loop_model #(
    parameter real FSTEP = 15.0e6,    // coarse band step, Hz
    parameter real ILSB  = 13.5e3,    // integral LSB, Hz
    parameter real PUNIT = 25.0e3,    // P unit, Hz
    parameter int  TBAND = 40         // the band at 3.2 GHz + f_off with icode 2048, P = 68
) (
    input  logic        ref_clk,
    input  logic [5:0]  band,
    input  logic [11:0] icode,
    input  logic [6:0]  phi,
    input  logic [6:0]  plo,
    output logic        early,
    output logic        div32
);
    real  f_off = 3.0e6;
    real  s = 0.0, f_now = 3.2e9, w;
    logic eraw = 1'b0;
    logic trk = 1'b0;
    int   trk_band = 0, trk_last = 0, trk_wait = 0, trk_n = 0;
    real  trk_x = 0.0, trk_x0 = 0.0, trk_ramp = 0.0, trk_target = 0.0;

    function automatic real fdco(input int b, input int ic, input int p);
        real d;
        d = trk ? (b - trk_band) * FSTEP + trk_x : 0.0;
        return 3.2e9 + f_off + d + (TBAND - b) * FSTEP + (2048 - ic) * ILSB - (p - 68) * PUNIT;
    endfunction

    initial begin early = 1'b0; div32 = 1'b0; end

    always @(posedge ref_clk) begin
        w    = s - 32.0 * $floor((s + 16.0) / 32.0);
        eraw = (w >= 0.0);
        #0.5;
        if (trk) begin
            if (int'(band) != trk_last) begin trk_last = band; trk_x = trk_x0; trk_n = 0; end
            else if (trk_n < trk_wait) trk_n++;
            else if (trk_target > 0.0 ? trk_x < trk_target : trk_x > trk_target)
                trk_x = trk_x + trk_ramp;
        end
        f_now = fdco(band, icode, eraw ? phi : plo);
        s     = s + (f_now - 3.2e9) * 10.0e-9;
    end
    always @(negedge ref_clk) early <= eraw;

    always begin
        #(16.0e9 / f_now) div32 = ~div32;
    end
endmodule
