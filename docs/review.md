# Review table

One row for each finding of the plan's design review ("dunestrobe plan: design review",
R1 to R12, and its "Review of the first loop", R13 to R19) and for each case of the second
review of the plan (docs/design_review.rst): the test or run that must show it, and its status.  "Run" means the bench ran in
the named configuration; a figure's value is in the README's results table with its run.

| finding | test or run | status |
|---|---|---|
| R1 P path registered at the next edge is a two-cycle loop | benches/pbank_delay.sp (the P bank's delay after the sampling edge, in the blocks bench at every corner: `pbank_delay_ns`, `pbank_delay_cycles`); the settling run's P bank follows the detector's latch (early_raw) after that delay; the transistor run has the kit mux2 cells in spice/pbank.sp selected by early_raw | done: bench figure, both loop runs, and the model's jitter transfer with that delay (jtf_bw_mhz, jtf_peak_db in the blocks bench at every corner); the fault bbpd_outputs_swapped (the P bank half a cycle late) is caught by R1's own check |
| R2 whole-LSB integral steps peak the loop | tests/rtl/tb_loop_filter.sv (8 narrow decisions of one sign move the code by exactly 1: `make test-rtl`) | done: RTL case, and the model's peaking at every corner (jtf_peak_db, blocks bench) |
| R3 gear shift moves the mean; livelock with loss of lock | codes B +- h around B = 68 (rtl/loop_filter.sv), loss masked for a window after a gear or k change (rtl/lock_detect.sv); tests/rtl/tb_lock.sv and tb_loop_filter.sv; the settling run passes the shift: `settle_shift_pp_ps`, `settle_relapses` = 0 | done: RTL bench, settling run, and the model's cold starts through the gear shift at every corner (lock_time_us, blocks bench) |
| R4 one plain MOS capacitor is 2 to 20 times the fine step | benches/fine_unit_cv.sp (C-V of one P unit and one I LSB at the tank's swing; aF and kHz in the device comments; `unit_*` figures of the blocks bench); the DCO bench's P and I steps (`p_unit_khz`, `i_lsb_khz`) | done here at tt, ss, ff (unit bench) and in the DCO bench's bands |
| R5 band search can end outside the integral bank's reach | 12-bit I bank (span >= 3 coarse LSB), saturating accumulator with end flags (tb_loop_filter); rtl/band_search.sv (SAR, recount within 4 counts or cal_fail), re-centring and FAIL in rtl/sequencer.sv; tests/rtl/tb_band_search.sv, tb_sequencer.sv; the cocotb cases far_*, edge_* (tests/cocotb/logic_cases.py); the model's cold starts at every corner (lock_time_us, lock_fails) | done: RTL benches and cocotb cases pass; the model's 34 cold starts a corner lock (see the README for the run) |
| R6 the trim ignored the frequency left at the freeze | rtl/ptrim.sv (one freeze, N1 and N2 reversals, the offset cancels); tests/rtl/tb_trim.sv (203 kHz offset at the freeze: k = 6 from the formula, 7 or 5 from either count alone); the model's trim error (trim_unit_err_pct, blocks bench) | done |
| R7 trap's offset moves with the step | tests/test_measure.py (the frequency measurement at T/50 and T/100 on an LC tank: -1313 and -329 ppm, ratio 3.99); the DCO bench and the transistor loop run use the same fixed step (1.38 ps, T/200 at the top of the range); the transistor run starts with a wide-gear pre-roll | done here |
| R8 ten transistor cycles end before a 20 ps step is corrected | benches/loop_tran.sp: count over the first ten cycles, the step after the twelfth, 26 reference cycles in all; `tran_moved_ps`, `tran_recover_cycles` | count and sign done; the model's comparison is model_error_pct (the row model_match; see the README and signoff/pending for its figure at each corner) |
| R9 the verification did not fit CI | groups of units as one device with m = N; one transient a band; corners side by side; tie cells on lines that don't move in the transistor run, checked against the logic's outputs (`tran_ties_ok`) | done here; the CI time is in the issue note |
| R10 the coarse switch's off state overstresses a 1.8 V oxide | the switch is nfet_g5v0d10v5 (5 V); the DCO bench prints each switch's peak \|Vgs\|, \|Vgd\|, \|Vds\| on and off beside the rating (`sw_*`) | done here at every corner the blocks bench runs |
| R11 overlap was defined per coarse LSB | dunestrobe/measure.overlap_pct, tested on a typed-in band table with a known answer (tests/test_measure.py) | done here |
| R12 the DCO's ends lie outside the divider's range | benches/divider.sp at 2.6, 3.2 and 3.8 GHz in the blocks bench at every corner (`div_ok_*`) | done here |
| R13 the DCO bench reads a P step where there is none | the table's P unit from the small-signal resonance shift of 8 units in every band with a repeat-read control (`ac_p_zero_khz`, benches/dco_bands_ac.sp); the settled DCO bench (benches/dco_tune.sp) with its pk = 0 control; the loop's fit (benches/loop_fit.sp) with a repeated state as its control (`loop_p_zero_khz`) | see the README's results for the controls at each corner |
| R14 the transistor run does not start in lock; its sign check passes without a correction | benches/loop_tran.sp: the detector's threshold found in the IP by bisection, the integral code read at the run's own step, then started (stop/alter/resume), the DCO's tail gate held at its settled voltage until 12 ns (benches/dco_settled.inc: the run's DCO crept +38 kHz a cycle at ff without it); dunestrobe/loop.step_judge judges the correction against the run's own course without the step; tests/test_loop.py (a correcting, a non-correcting, a wrong-way and a slewing record) | done; figures in the README |
| R15 wire loads differ five-fold | one rule (docs/wire_loads.md: 0.25 fF/um metal1-4, 0.18 fF/um metal5, from the Magic tech file's coefficients); every Cw_* of every file in spice/ follows it, with its length beside it (the DCO's files in a later change: the tank +89 fF a side, its fixed MIM 12.3 -> 11.85 um; the band table moved 1 MHz at tt, blocks bench); the coarse bank, once drawn, lost its Cw_* and is simulated from its extraction (docs/wire_loads.md: its estimates of the units' wiring were some 10 times short) | done |
| R16 the wide gear rings | the model's sweep (model/r16.py) of KI_WIDE and the wide step; KI_WIDE = 2 LSB with the wide half-step min(8k, 59) in rtl/loop_filter.sv; the settling run's overshoot | done in the model (28% overshoot, one ring, tt); the settling run's figure in the README |
| R17 verification time | each bench's CPU a corner measured (README; every ngspice run writes its own CPU, cpu.txt, from its rusage); the band table from the small-signal resonance corrected by three transients at T/100 with trap's term taken out; the DCO bench at T/100 from a settled tail gate; one transistor run started by stop/alter/resume, at 6.25 ps, shown good enough by a run at 3.125 ps (ff, notes in dunestrobe/bench_loop.py); the noise decks at tt only; long sweeps as make targets (pstep-mm, isf-linearity) | met in CI-6 (commit d9d5017): 16.7 minutes of wall on 8 cores and 87.4 minutes of CPU for the whole of `.ci/run`; CI-8 (commit 79b4dc8) on a slower day of the same machine 23.0 minutes and 113.3 minutes of CPU (README, CI time; CI-4 took 127.8 minutes of CPU).  With the drawn coarse bank extracted (~20% more CPU in the decks that hold the DCO; its fingers merged, dunestrobe/extraction.py): CI-11 (commit fa8735a) 19.9 minutes and 102.2 minutes of CPU |
| R18 the narrow step under mismatch | benches/pstep_mm.sp: 30 fixed-seed samples at tt of the narrow step at the code the trim picks, units built separately | see signoff/pending and the README |
| R19 the coarse bank's bias resistors are n times too large | benches/kit_m_check.sp (which kit primitives honour m; the blocks bench fails if one that spice/ groups stops); spice/coarse_bank.sp with every unit's three feeds explicit (now every unit its own instance, as drawn); the bank's Q and settling (benches/coarse_unit.sp, benches/bank_ratio.sp); netgen matches the drawn bank's 189 res_high_po feeds to the schematic's (signoff/coarse_bank.toml, lvs) | done |
| case 1 (second review) narrow step across the largest carry | B = 68 (tb_loop_filter); the mismatch samples of R18 | as R18 |
| case 2 far reference reported as locked | recount within 4 counts of M or cal_fail (rtl/band_search.sv); tb_band_search (too_fast, too_slow); cocotb cases unreachable_high/low (3% out: cal_fail, no lock) and edge cases (1% in: lock; 0.3% out: cal_fail) | done |
| case 3 temperature drift exhausts the integral bank | WIDE time-out after a loss of lock runs the search again (rtl/sequencer.sv); tb_sequencer (timeout_search, second_timeout); cocotb case drift_band_change (relocked from band 26 to 29) | done |
| case 4 trim takes a crossing near its starting edge | 64-cycle blanking after each change (rtl/ptrim.sv); tb_trim (blanking); cocotb cases trim_early/late; the logic fault logic_no_trim_blanking | done |
