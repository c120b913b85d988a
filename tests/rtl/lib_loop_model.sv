// lib_loop_model: a behavioural phase-domain stand-in for the analog loop, for the Icarus benches.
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
    // f = 3.2 GHz + f_off + (TBAND - band) FSTEP + (2048 - icode) ILSB - (P - 68) PUNIT: a
    // higher band, icode or P code is slower.  P = phi when the raw decision at the sampling
    // edge was 1 (DCO fast), else plo, applied 0.5 ns after the edge with the codes the logic
    // registered at that edge.  A bench writes f_off (a DCO step) once per case: written at
    // every cycle, Icarus 13 ran ~40 times slower with its memory growing ~30 MB/s.
    real  f_off = 3.0e6;
    real  f_now = 3.2e9, w;
    // s: the DCO's lead in DCO cycles over 32 a reference cycle, at the last rising edge (set
    // at the edge, before the decision): s += f (t_n - t_(n-1)) - 32 with the interval's
    // frequency, so a reference step (the bench's period) or a gap (no edges, div32 running)
    // moves it as the DCO does.  s + 32 n is the DCO's phase at edge n.
    real  s = 0.0;
    real  t_last = -1.0;
    logic eraw = 1'b0;
    // drift ("track", the re-centring cases): while trk = 1 the model adds
    // (band - trk_band) FSTEP + x, x = trk_x0 again whenever the band changes: the same icode is
    // needed again after a band step (x may also ramp by trk_ramp a cycle to trk_target after
    // trk_wait cycles)
    logic trk = 1'b0;
    int   trk_band = 0, trk_last = 0, trk_wait = 0, trk_n = 0;
    real  trk_x = 0.0, trk_x0 = 0.0, trk_ramp = 0.0, trk_target = 0.0;

    function automatic real fdco(input int b, input int ic, input int p);
        real d;
        d = trk ? (b - trk_band) * FSTEP + trk_x : 0.0;
        return 3.2e9 + f_off + d + (TBAND - b) * FSTEP + (2048 - ic) * ILSB - (p - 68) * PUNIT;
    endfunction

    initial begin early = 1'b0; div32 = 1'b0; end

    // ---------------------------------------------------------------- phase and decision
    // (f - 3.2 GHz) x 10 ns, plus f x (dt - 10 ns): exactly the former 10 ns step when dt is
    always @(posedge ref_clk) begin
        if (t_last >= 0.0)
            s = s + (f_now - 3.2e9) * 10.0e-9 + f_now * ($realtime - t_last - 10.0) * 1.0e-9;
        t_last = $realtime;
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
    end
    always @(negedge ref_clk) early <= eraw;

    // ---------------------------------------------------------------- divided clock
    always begin
        #(16.0e9 / f_now) div32 = ~div32;
    end
endmodule
