# Review table

One row for each finding of the plan's design review ("dunestrobe plan: design review",
R1 to R12): the test or run that must show it, and its status.  "Run" means the bench ran in
the named configuration; a figure's value is in the README's results table with its run.

| finding | test or run | status |
|---|---|---|
| R1 P path registered at the next edge is a two-cycle loop | benches/pbank_delay.sp (the P bank's delay after the sampling edge, in the blocks bench at every corner: `pbank_delay_ns`, `pbank_delay_cycles`); the settling run's P bank follows the detector's latch (early_raw) after that delay; the transistor run has the kit mux2 cells in spice/pbank.sp selected by early_raw | done here for the bench figure and both loop runs; the model's jitter transfer with that delay comes with the model (next issue) |
| R2 whole-LSB integral steps peak the loop | tests/rtl/tb_loop_filter.sv (8 narrow decisions of one sign move the code by exactly 1: `make test-rtl`) | RTL case done here; the model's peaking at every corner comes with the model |
| R3 gear shift moves the mean; livelock with loss of lock | codes B +- h around B = 68 (rtl/loop_filter.sv), loss masked for a window after a gear or k change (rtl/lock_detect.sv); tests/rtl/tb_lock.sv and tb_loop_filter.sv; the settling run passes the shift: `settle_shift_pp_ps`, `settle_relapses` = 0 | done here (RTL bench and settling run); the model's run comes with the model |
| R4 one plain MOS capacitor is 2 to 20 times the fine step | benches/fine_unit_cv.sp (C-V of one P unit and one I LSB at the tank's swing; aF and kHz in the device comments; `unit_*` figures of the blocks bench); the DCO bench's P and I steps (`p_unit_khz`, `i_lsb_khz`) | done here at tt, ss, ff (unit bench) and in the DCO bench's bands |
| R5 band search can end outside the integral bank's reach | 12-bit I bank (span >= 3 coarse LSB), saturating accumulator with end flags (tb_loop_filter); the band search, re-centring and cal_fail | the bank and flags are done here; band search, re-centring and cal_fail are not built (next issue), listed in signoff/pending |
| R6 the trim ignored the frequency left at the freeze | ptrim (one freeze, N1 and N2 reversals) | not built (next issue), listed in signoff/pending |
| R7 trap's offset moves with the step | tests/test_measure.py (the frequency measurement at T/50 and T/100 on an LC tank: -1313 and -329 ppm, ratio 3.99); the DCO bench and the transistor loop run use the same fixed step (1.38 ps, T/200 at the top of the range); the transistor run starts with a wide-gear pre-roll | done here |
| R8 ten transistor cycles end before a 20 ps step is corrected | benches/loop_tran.sp: count over the first ten cycles, the step after the twelfth, 26 reference cycles in all; `tran_moved_ps`, `tran_recover_cycles` | count and sign done here; the model's comparison (model_error_pct) comes with the model |
| R9 the verification did not fit CI | groups of units as one device with m = N; one transient a band; corners side by side; tie cells on lines that don't move in the transistor run, checked against the logic's outputs (`tran_ties_ok`) | done here; the CI time is in the issue note |
| R10 the coarse switch's off state overstresses a 1.8 V oxide | the switch is nfet_g5v0d10v5 (5 V); the DCO bench prints each switch's peak \|Vgs\|, \|Vgd\|, \|Vds\| on and off beside the rating (`sw_*`) | done here at every corner the blocks bench runs |
| R11 overlap was defined per coarse LSB | dunestrobe/measure.overlap_pct, tested on a typed-in band table with a known answer (tests/test_measure.py) | done here |
| R12 the DCO's ends lie outside the divider's range | benches/divider.sp at 2.6, 3.2 and 3.8 GHz in the blocks bench at every corner (`div_ok_*`) | done here |
