# The logic: what each part does, cycle by cycle

This page is the contract between the RTL (`rtl/`) and the phase-domain model (`model/`):
both follow it, and the cocotb bench (`tests/cocotb/`) shows that they agree.  Everything runs
on the rising edge of `ref_clk` (100 MHz, Tref = 10 ns) except the div32 counter and the
reference watchdog's div32 side.  "Cycle n"
is the n-th rising reference edge.  Figures here are design choices, not results.

## Signals and conventions

- `early` (from the detector, retimed on the falling reference edge): 1 when the divided
  clock was early at the sampling edge, i.e. the DCO is fast.  `early_raw` (the detector's
  latch) picks `phi` (early_raw = 1) or `plo` at the P bank itself, ~0.05 cycle after the
  sampling edge; the logic only registers the two codes.
- Every bank line at 1 adds capacitance and lowers the frequency: a higher band code, a higher
  integral code `icode` and a higher P code are all slower.
- P codes around the base B = 68: wide gear phi = B + h, plo = B - h with h = min(8k, 59) (step 16k units; design review R16:
  the model's sweep chose it with KI_WIDE = 64 for a damped wide lock that pulls in within
  WIDE_TO at every corner: 28% overshoot and no cold-start time-out, where a half-step of 4k
  rang or timed out, `model/r16.py`; the cap of 59 keeps both wide codes inside 9..127);
  narrow gear phi = B + ceil(k/2), plo = B - floor(k/2) (step k units), clamped to 0..127
  (`rtl/loop_filter.sv`).  The mean (phi + plo)/2 stays at ~B in both gears (design review
  R3).  With B = 68 a narrow step of k = 4..5 toggles only the 4-, 2- and 1-unit groups,
  never the 64-unit group.  The detector's own latch picks phi or plo at the P bank (kit mux2
  cells in the analog pbank; design review R1): the logic registers the two codes only.
- I path (`rtl/loop_filter.sv`): a 17-bit saturating accumulator (12 integer, 5 fraction
  bits); per decision early = 1 adds KI, early = 0 subtracts it; KI_NARROW = 4 (1/8 LSB),
  KI_WIDE = 64 (2 LSB; design review R16: the wide gear's integral step is sized with the
  model for a well-damped wide lock, and the I gear ratio stays >= 8).  The accumulator
  saturates at 0 and at all ones (icode 4095); `at_low` and `at_high` flag the ends.  A load
  puts {icode, 5'd16} (half an LSB of fraction) into the accumulator, so that eight narrow
  decisions of one sign move icode by exactly one either way.  SETTLE's load (`load`) also
  shows the preset codes on the outputs directly, so a run starts at the chosen codes from
  reset on (the preset's thermometer on `it` is the override register's code decoded, or
  MID's, with the override's and SETTLE's selects last: the path from the CTRL register to
  the `it` pins at the slow corner); the sequencer's reloads (`ld`) act at the edge and show after it.  The trim's
  fixed codes (`p_fix`, phi = plo) and FAIL's held codes (`p_hold`) take effect at the next
  edge.  The bank lines follow the accumulator one cycle after the decision (registered):
  it[62:0] is the thermometer code of icode[11:6] (it[j] = 1 for j < icode[11:6]), registered
  from the accumulator's next value so the lines do not glitch, and ib[5:0] = icode[5:0].
- Reset and clocks (`rtl/dunestrobe_core.sv`, `rtl/dunestrobe_logic.sv`): `rst_n` (active
  low) is asserted asynchronously and released through a two-flop synchroniser in the
  reference domain (one for the register block, one in the core); the div32 domain (the band
  search's counter, the watchdog's div32 side) is reset by `rst_n` itself.  The watchdog's
  flag `wd` reaches the lock pin combinationally and the status read's register (STATUS[4])
  unsynchronised: the host samples that register a cycle later, so it acts as a first
  synchronising stage.  From reset to the
  end of SETTLE the bank outputs show the settle codes.  `early` (retimed on the falling
  reference edge, stable at the rising edge) is sampled without a synchroniser.  Observation
  outputs beside the IP's ports: gear, at_low, at_high, icode, ld_locked, state, k.

## The sequencer (`rtl/sequencer.sv`)

States and their 4-bit status code:

| code | state | does | leaves |
|---|---|---|---|
| 0 | SETTLE | bias and DCO settle: band = 32, icode = 2048, P codes of B in the wide gear with k, I path off | after SETTLE cycles (1500 in the product: the DCO's tail filter settles; 4 in the d_cosim wrapper) to SEARCH, or to WIDE when the band is overridden |
| 1 | SEARCH | binary band search (below) | after six trials to RECOUNT |
| 2 | RECOUNT | counts the chosen band once more | pass: WIDE; fail: FAIL |
| 3 | WIDE | wide gear, I path on from icode 2048 (or the override), preloaded at its first edge after a passing recount with the recount's residual (below) | lock (the lock detector's confirmed lock: counts and runs, below): RECENTRE check; WIDE_TO cycles without that lock: SEARCH (once per calibration; a second time-out: FAIL) |
| 4 | RECENTRE | one cycle: if icode < 1536 or icode >= 2560 (outside the window below) and fewer than three steps were taken, the band steps one code toward mid-scale integral (icode >= 2560: band + 1; icode < 1536: band - 1), icode reloads 2048, back to WIDE; a step past band 0 or 63 goes to FAIL; otherwise on to TRIM_MEAN (or NARROW when k is overridden, or stays WIDE under hold_wide) | |
| 5 | TRIM_MEAN | 256 cycles more in wide lock, summing icode each cycle | the mean, sum >> 8, is loaded into the accumulator; P frozen; to TRIM_UP |
| 6 | TRIM_UP | phi = plo = B + G, I path off; counts n from 0 at the change | first reversal with n >= 64: N1 = n, to TRIM_DN; n = TRIM_TO: FAIL |
| 7 | TRIM_DN | phi = plo = B - G, I path off; counts n from 0 at the change | first reversal with n >= 64: N2 = n, k from N1 and N2, accumulator reloaded with the mean, to NARROW; n = TRIM_TO: FAIL |
| 8 | NARROW | narrow gear with k, I path on; `lock` = lock detector's state (and no reference gap); `cal_done` set on entry | loss of lock (a long run or a count outside +-TOL_L): WIDE (k kept; a WIDE time-out from here runs SEARCH again: design review case 3) |
| 9 | FAIL | `cal_fail` = 1, `lock` = 0, I path off, codes held | only reset or a restart through the registers |

RECENTRE's window: a wide lock is accepted when I_LOW = 1536 <= icode < I_HIGH = 2560
(icode[11:9] = 3'b011 or 3'b100), within +-512 codes of mid-scale, so that a calibration keeps
at least 1536 codes (3/8 of the integral's span) each way for the DCO's drift with temperature
afterwards, when band and k are held and only the integral path tracks.  A band step moves icode
by about 570 to 910 codes at the three corners, under the window's width of 1024, so a step
never jumps over the window, and three steps at most (STEPS; the two-bit step count holds 3)
still reach it from a recount's residual; after the third, RECENTRE goes on wherever icode lies.

Constants: SETTLE = 1500 (15 us: the DCO's tail current is within 1% of its final value 11.7 / 13.7 / 8.1 us after a supply ramp at tt / ss / ff, spice/dco_core.sp's tail-gate filter, and its compensation's well bias vtc within 2 mV at 13.7 / 17.7 / 10.1 us, 9.4 mV (~3 MHz) off at 15 us at ss, well inside a band-search count of 6.25 MHz; benches/dco_startup.sp by hand on the core with its compensation, schematic with the extracted coarse bank), T_BS = 16 (band settle before a count), M = 512 (count window, a
register: 2^6 .. 2^12; calibration is signed off at the reset value 9, M = 512, and at 6, 7, 11
and 12 a cold start can end in FAIL), TOL_RC = 4 counts, PRE_S = 435 LSB a count (the preload, below), WIDE_TO = 4096 cycles, G = 48, blanking 64 cycles,
TRIM_TO = 8191 cycles, K_RESET = 5 (k before the trim).

A "reversal" in the trim is `early` at this edge differing from `early` at the previous edge.
The lock detector (`rtl/lock_detect.sv`, next section: windows of WIN_L = 256 decisions, each
also a count window of the div32 counter; lock after two unmasked windows whose counts lie
within +-TOL_L = 2 of WIN_L and with no run longer than R_LOSS = 32; loss on a run > 32 or a
count outside) restarts, masked, at every change of state, band, gear or k and at a
reference gap, and is masked throughout SEARCH, RECOUNT and the trim.

## Lock and loss of lock (`rtl/lock_detect.sv`; design review R20, R21, R30 to R32)

**Why runs alone can't tell tracking from slipping.**  A run is a string of equal decisions.
While the loop tracks, the decisions alternate around the threshold and runs are short.  While
the phase slips at a frequency error df, the divided edge walks through the sampling edge once
every 3.2 GHz/df reference cycles, and the decisions come in runs of about half of that,
1.6 GHz/df: longer than R_LOSS = 32 only for df < 50 MHz.  A DCO jump of 52 MHz or more, or a
reference step of 2% or more, slips so fast that no run exceeds R_LOSS and the runs look like
lock (R20: lock held for 600 us with the output 1.9 to 9.4% off).  Tracked periodic jitter
does the opposite: a 5 ps pp sinusoid at 3 MHz slews at 0.47 ps a cycle against the narrow
correction's 0.22, giving runs of ~16, the same as a +100 MHz slip (R31), so a run criterion
tight enough for one (R_LOCK = 8) holds the flag down under the other (R21).  Only a count of
the output's cycles tells them apart.

**The count.**  The band search's free-running div32 counter (13 bits, Gray-coded into the
reference domain through two flops, `cnt_ref`) counts one edge a reference cycle at 3.2 GHz.
The lock detector samples `cnt_ref` at its restart and at the end of each window of WIN_L
edges: N = (cnt_ref - c0) mod 8192, c0 then takes the new value, so the windows run back to
back.  At 3.2 GHz N = WIN_L; in lock the divided edge sits at the sampling edge, so either end
may read one count early or late and N = WIN_L +- 1 (hence TOL_L >= 2).  A count is **good**
when |N - WIN_L| <= TOL_L.  One count is 3.2 GHz / WIN_L = 12.5 MHz: a count is outside for
every |df| > (TOL_L + 1) / WIN_L x 3.2 GHz = 37.5 MHz, and runs longer than R_LOSS catch
every slip below 50 MHz, so there is no gap between what runs and counts catch.

**The criterion** (runs stay the lock criterion, the count is a veto; R31):
- A window is masked when the restart began it, or when `mask` was high at any of its edges
  (as before).  A masked window neither locks nor loses.  The sequencer holds `mask` high
  outside WIDE, RECENTRE and NARROW, and over NARROW's first NARROW_MASK = 511 edges (the
  state's count below 511): the two windows after NARROW's entry are masked, so the flag
  rises 4 WIN_L = 1024 edges after the entering edge at the soonest.  Why: the trim's forced
  codes (B - G in TRIM_DN) run the DCO 440 to 630 ppm off, and with one masked window the
  1000 cycles before the flag rose still held ~231 of them (criterion (2) below missed by
  up to 143 ppm in the model's relock cases; docs/failures.md).  512 would reach the second
  window's last edge and so mask a third.
- At the end of an unmasked window: the window is good when its count is good and its
  longest run (this edge's included) is <= R_LOSS; two good windows in a row set `locked` (at
  the end of the second).  A window whose count is not good is a loss: `loss` pulses, `locked`
  and the first-good flag clear.
- At any unmasked edge whose run exceeds R_LOSS: `loss` pulses, `locked` and the first-good
  flag clear (as before).
- `locked` holds until a loss or a restart.  R_LOCK is gone: a run of 9 to 32 no longer keeps
  the flag down where the counts pass (R21).
- WIDE leaves for RECENTRE only on this `locked`, so only after passing counts; WIDE_TO counts
  WIDE cycles without it, so a large error can't cycle between the gears (R30): NARROW loses
  on its count, WIDE never locks, the time-out runs SEARCH (or FAIL on the second).

**Edge by edge** (`rtl/lock_detect.sv`; the mirror copies it):
- A restart edge (the sequencer's `ld_restart`: a change of state, an edge that acts on a
  reference gap, and outside SETTLE a change of band or a new k on the P codes) sets
  c0 = `cnt_ref` of that edge, the window's edge count to 0, the run to 1 (that edge's
  `early` becomes the previous decision) and the window's longest run to 1, clears `locked`,
  the first-good flag and `loss`, and masks the new window.  A restart flags no loss.
- At any other edge: the run is 1 when `early` differs from the previous edge's, else the run
  + 1 (saturating at 255); the window's longest run includes this edge's.  A window's last
  edge is the WIN_L-th after the restart edge, then every WIN_L-th: there N = (`cnt_ref` -
  c0) mod 8192, c0 = `cnt_ref`, the longest run restarts, and `mask` at that edge also masks
  the next window.  Good: WIN_L - TOL_L <= N <= WIN_L + TOL_L.
- `loss` is registered: high for the cycle after the edge at which an unmasked run exceeded
  R_LOSS or an unmasked window ended with a count not good; `locked` and the first-good flag
  clear at that same edge, so `lock` falls there and the sequencer leaves NARROW at the next
  edge.  `locked` rises at the last edge of the second good window in a row.
- `cnt_ref` is the band search's Gray copy through two reference flops: the count at an edge
  holds the div32 edges up to about two reference cycles before it, the same at both ends of
  a window.

**Latency and what the cases ask (R32).**  D = R_LOSS + 3 = 35 cycles for a loss by runs,
2 WIN_L + 4 = 516 for a loss by count (a step inside a window may leave that window's count
good; the next whole window sees it, plus the synchroniser).  Cases (the model at tt, ss and
ff; the Icarus bench `tb_lock_freq`; the cocotb bench at tt): after lock, the DCO steps by
+-1, +-10, +-60 and +-300 MHz, or the reference by +-1.5, +-2 and +-10%.  Each case passes
when (1) `lock` is 0 at every edge from D after the step (D = 516, the larger) until the loop
has relocked, unless the output never left 32 x ref by more than 100 ppm; (2) over every span
of 1000 cycles that starts at least D after the step, if the output's mean frequency over the
span (from the model's phase: the divided phase's advance over the span, 32 x that over the
span's time) is more than 100 ppm off 32 x ref, `lock` is 0 at every edge of the span; (3) the
case ends relocked (flag up, output within 100 ppm of 32 x ref over its last 1000 cycles) or
in FAIL with `cal_fail`; (4) it does not cycle between the gears without end (it reaches (3)
within its cycle budget).  In the model (`model/lock_cases.py`) the step comes 2000 cycles
after the first lock of a cold start (0.5 ps rms white reference noise), a span is cycles i to
i + 999, relock is the final held rise (the first edge of the flag's last run of 1s, which lasts
to the case's end: a rise that falls again is not a relock, and (1) reads every edge from D to
the final rise; design review R37), and a case ends at FAIL, 3000 cycles after the flag is up
again (a fall restarts the count), or 40000 cycles after the step (its budget).

**Cost.**  Against the run windows of 128 it replaces: one more window bit, a 13-bit register
c0, a 13-bit subtractor and the compare with WIN_L +- TOL_L.  From a synthesis of each block
alone with Yosys 0.69 (`synth -top <block>; stat`, then `dfflibmap` and `abc -liberty` with
the kit's sky130_fd_sc_hd__tt_025C_1v80 liberty, lpflow cells not used, `stat -liberty`;
cell area before placement, no flow):

| block | generic cells | flops | sky130_fd_sc_hd cells | cell area |
|---|---|---|---|---|
| `lock_detect`, runs only (windows of 128, R_LOCK 8) | 178 | 28 | 131 | 1306 um2 |
| `lock_detect`, runs and count (WIN_L 256, TOL_L 2) | 271 | 42 | 246 | 2262 um2 |
| `ref_watchdog` (WD_N 16) | 43 | 15 | 35 | 490 um2 |

## The reference watchdog (`rtl/ref_watchdog.sv`; design review R34)

With no reference edges the reference domain has no clock and its registers hold, `lock`
among them.  So the div32 domain watches the reference:
- a flop in the reference domain toggles at every second rising reference edge; the div32
  domain takes it through two flops and sees a change when the second and a third differ.
  The toggle holds for two reference periods, longer than a div32 period in every band, so
  each change is sampled at least once whatever its phase.  (A toggle at every edge failed:
  in lock div32 rises at the reference edge and dithers across it, so two toggles fell
  between two samples and none in the next, and `wd` rose with the reference running: the
  logic bench's cold start at ff, the settling run at tt; docs/failures.md);
- a counter of div32 edges since the last toggle seen; when it reaches WD_N = 16
  (~160 ns: in every band div32 runs at 85 to 115 MHz, ~1 edge a reference cycle) the
  watchdog flag `wd` (div32 domain) is set;
- the lock pin is `lock = (state == NARROW) & locked & !wd`: it falls within WD_N + 3 div32
  edges of the last reference edge that toggled (the last or the one before it), with no
  reference clock;
- `wd` holds until the reference domain has registered the gap: the reference domain takes
  `wd` through two flops (g1, g2) and a third g3; at the edge where g2 = 1 and g3 = 0 (the
  third rising reference edge after the gap) the sequencer acts on the gap (`ref_gap`, below)
  and g3 rises; g3, through two div32 flops, clears `wd` (and the counter, while reference
  edges arrive, keeps it clear).  So `lock` can't show 1 between the gap and the sequencer's
  action.
- The sequencer at `ref_gap` (after `restart`, before everything else): SETTLE and FAIL carry
  on; SEARCH and RECOUNT enter SEARCH anew (band 32, the search's bit and result cleared, the
  accumulator loaded with the start value, as at a first entry; the time-out flag unchanged),
  so a gap in a count window retries the search rather than ending in FAIL; WIDE, RECENTRE,
  TRIM_MEAN, TRIM_UP, TRIM_DN and NARROW go to WIDE with the accumulator and k kept, the lock
  detector restarted and WIDE's time-out count at 0.  A gap in the trim so discards the trim
  (the trimmed flag was not yet set: the next wide lock trims again); a gap in NARROW relocks
  through WIDE with k kept.  It is never masked.
- The model steps once a reference cycle and can't run a gap; the cocotb bench tells the
  mirror `ref_gap` at the third edge after a gap, and checks the pin during the gap.

**Edge by edge** (`rtl/ref_watchdog.sv`, `rtl/sequencer.sv`; the mirror copies the
sequencer's part):
- Reference domain (reset by the synchronised reset): a phase flop and the toggle flop (it
  toggles at the edges where the phase flop was 1), g1, g2, g3;
  `ref_gap` = g2 & !g3.  div32 domain (reset by `rst_n` itself, as the div32 counter): r1, r2
  (the toggle's synchroniser), r3 (its edge: r2 != r3), the counter, `wd`, and h1, h2 (g3's
  synchroniser).
- The counter clears at a div32 edge that sees a toggle, else counts up to WD_N and stays.
  `wd` is set at an edge where the counter's new value is WD_N and stays set while it is;
  otherwise `wd` clears at an edge where h2 = 1.  So `wd` rises at the (WD_N + 3)-th div32
  edge after the last toggling reference edge when at least WD_N + 1 div32 edges pass with
  no toggle (the toggle is seen three div32 edges late; the first edge after a gap toggles
  only if the phase flop says so, so the gap the watchdog sees may be one reference period
  longer);
  g3 rises at the third reference edge after the gap and `wd` clears at the third div32 edge
  after that (h1, h2, then `wd`).
- A gap broken by one or two reference edges keeps `wd` set (not registered yet) and is
  acted on once, at the third reference edge in all.  Two gaps closer than about six
  reference edges (g1 never sees `wd` low between them) are acted on once; the second falls
  in the lock detector's masked first window after that action.
- The sequencer acts when `ref_gap` is high, `restart_req` is low and the state is neither
  SETTLE nor FAIL (in those nothing happens: no restart of the lock detector).  At that edge
  the loop filter follows the present state as at any edge (WIDE, RECENTRE, TRIM_MEAN and
  NARROW integrate the edge's decision, TRIM_UP's and TRIM_DN's fixed codes hold one edge
  more) and the accumulator is not loaded, except from SEARCH or RECOUNT, where it is loaded
  with the start value ({start, 5'd16}).  From SEARCH or RECOUNT: SEARCH as at its entry
  (band 32, the window count 0, bit 5, the result cleared, the re-centring steps and the
  trimmed flag cleared, `cal_done` cleared; a window that ends at that edge is dropped), the
  time-out flag kept.  From WIDE, RECENTRE, TRIM_MEAN, TRIM_UP, TRIM_DN or NARROW: WIDE with
  band and k kept, no re-centring step, WIDE's count 0, and the trimmed flag, the time-out
  flag, `cal_done` and hold_wide's one-shot flag kept, except that an action at NARROW's first
  two edges (the state's count below 2) clears the trimmed flag (next paragraph).  The lock
  detector restarts at that edge, WIDE to WIDE included.
- The first and second reference edges after a gap act as usual.  At the second, `early`
  already carries the first decision after the gap (sampled at the first edge, retimed on the
  falling edge), while `cnt_ref` carries counts from before the gap until the third.  So a
  trim whose reversal comes at the second edge ends there with an N from the gap, and the
  action at the third finds NARROW with that k (`tests/rtl/tb_ref_gap.sv`: the 10 us and
  1 ms gaps 900 edges into TRIM_DN gave k = 5 where the clean trim gives 6).  So an action
  at NARROW's first two edges clears the trimmed flag: NARROW -> WIDE, and the next wide lock
  runs the trim again (TRIM_MEAN) instead of going back to NARROW with that k.

## Band search and recount (`rtl/band_search.sv`)

The div32 domain: a free-running 13-bit binary counter clocked by div32's rising edge, its
Gray code registered in that domain, then two flops in the reference domain and back to
binary.  A count window: T_BS cycles after the band is set the counter is sampled (c0), M
cycles later again (c1); N = (c1 - c0) mod 8192, the div32 rising edges between the two
sampling edges (the synchroniser's latency is the same at both ends).  At 3.2 GHz N = M.
(13 bits, not 10: M goes up to 2^12 and N to ~1.2 M at the fastest band.)

Successive approximation, MSB first: b = 0; for bit 5 down to 0: trial = b | (1 << bit), band =
trial, count N; if N >= M then b = trial (the DCO is still at or above 3.2 GHz with that much
capacitance, so keep it).  The result is the highest band whose count is >= M; the residual is
at most one coarse step plus one count (6.25 MHz at M = 512), inside the integral half-span.
Recount: band = b, count once more; pass when |N - M| <= TOL_RC, else FAIL (design review
case 2: a reference outside the DCO's reach ends with cal_fail and no lock).  Time: 7 windows
of T_BS + M cycles, 37 us at M = 512.

**The preload** (design review R36).  The recount accepts a residual of up to TOL_RC counts,
one more where the count reads one high, and at the ends of the band range the residual
is not bounded by a coarse step: 25 MHz and more.  The wide gear's pull-in grows about as the
square of the residual (the model, band fixed: ~770 cycles from 0 to 4 MHz, ~4900 from
16 MHz at tt band 32, ~10 000 from 25 MHz), so from an accepted residual it could outlast
WIDE_TO.  So the accumulator is preloaded from the recount: at WIDE's first edge after a
passing recount (the recount's edge itself loads the start value, as before) the
accumulator takes {P, 5'd16} instead of that edge's integral step, with

    P = start + S (N - M) 512 / M, clamped to 0 .. 4095,   S = 435

(start = 2048 or ICODE_OVR, the value the count was taken at).  One count is 32 f_ref / M
= 6.25 MHz at M = 512 and one I LSB at 3.2 GHz is 14.37 kHz at tt, so S = 435 LSB a count
(447 at ss, 426 at ff; across the bands S goes as 1/f^2, 340 to 600 LSB at the ends of the
reach, and a slope in the band changed no lock time by more than 3 us in the model, so S is
one constant).  N > M (DCO fast) raises icode.  The scaling by 512 / M is a shift, floored
for M > 512 (`PRE_S d << (9 - log2m)` for M <= 512, `>>> (log2m - 9)` above).  With the
preload the wide gear pulls in from the count's own resolution, about one count, plus the
error of S: in the model across the reach at every corner at most ~2600 cycles against
WIDE_TO = 4096.  In the RTL the offset S (N - M) 512 / M is formed from the window's count
and registered at the recount's end (`rc_ofs`, band search): with |N - M| <= TOL_RC < 8 and
M >= 64, N's low four bits are N - M in two's complement.  The sequencer registers that the
recount passed (`pre_q`) and at the next edge, if that edge neither restarts nor acts on a
reference gap, loads the sum, so neither the count's path nor the accumulator's grows.  A
gap acted on at that edge drops the preload (WIDE keeps the accumulator, as at any gap).

**The reach** (the cases of design review R36): the references that the logic calibrates
to, P at B.  High end: the lower of band 0's frequency at icode I_LOW = 1536 (a wide lock
below it in band 0 asks RECENTRE for a step past band 0: FAIL) and the recount's limit in
band 0, N = M - TOL_RC at the start icode.  Low end: the higher of band 63 at I_HIGH = 2560
and N = M + TOL_RC in band 63.  The count reads one either side, so the recount's limit is
blurred by one count (1/M of the frequency, 0.2% at M = 512).  `model/loop.py` computes it
(`reach_hz`) from the band table; it lies inside the table's own range (band 0 at icode 0,
band 63 at icode 4095).  Cases (the model at tt, ss and ff, `tests/test_logic.py`; the
cocotb bench at tt, ss and ff): a cold start with 32 f_ref 0.3% inside each end locks within
the lock-time row (150 us) without a time-out; 0.3% beyond each end ends in FAIL with
`cal_fail` and no lock.

## The trim (`rtl/ptrim.sv`)

From one freeze (architecture: ptrim; design review R6): with the frozen frequency offset d,
N1 = 16 / ((G u + d) Tref) and N2 = 16 / ((G u - d) Tref), so (1/N1 + 1/N2)/2 = G u Tref / 16
and d cancels.  k = round(150 kHz / u) = round(C N1 N2 / (N1 + N2)) with
C = 2 * 150 kHz * Tref * G / 16 = 0.009, in integers:

    k = floor((1180 * N1 * N2 + 65536 * (N1 + N2)) / (131072 * (N1 + N2)))   (1180 = 2 * 590,
        590 = round(0.009 * 65536)), then clamped to 1 .. 31

The target is 150 kHz, the middle of the row's 120 to 180 kHz (design review R18: with the
trim's 140 kHz the P unit of ~30.8 kHz at ff sat 1% under the 4/5 boundary of k, and the
mismatch samples of benches/pstep_mm.sp read 124.8 kHz at worst with the old bank).

Blanking (design review case 4): reversals in the first 64 cycles after each change of the P
codes are ignored, so a freeze a few ps from the threshold, or the half-period crossing right
after B - G is set, is not taken for the slip.

In the RTL (`rtl/ptrim.sv`) k has no multiplier or divider: one step an edge of TRIM_DN.  With
S(n) = N1 + n, X(n) = 1180 N1 n + 65536 S(n) and D(n) = 131072 S(n), a register holds
k_run = floor(X(n) / D(n)) and another r = X(n) - k_run D(n) for n the state's edge count.
Step n -> n + 1: r' = r + (1180 N1 + 65536) - 131072 k_run; if r' >= D(n + 1), k_run + 1 and
r' - D(n + 1).  X/D rises by less than 1 a step and r' >= r, so one compare a step is exact.
The constant 1180 N1 + 65536 is counted up by 1180 an edge through TRIM_UP.  At the accepted
reversal of TRIM_DN, k_run is k (clamped to 1..31).

## Cycle-level details (as the RTL does them; the model follows)

- The sequencer is a Moore machine on its state register: the I path enable, the gear, the
  trim's fixed P codes (phi = plo), the held codes of FAIL and the lock detector's mask follow
  the state from the edge after the one that entered it (the P codes, registered in the
  filter, are on the bank after that edge).  Set AT the edge of a change: the band register,
  the k register, the accumulator loads and the counters' restart.
- Counters count the edges spent in a state: 0 after the entering edge.  SETTLE leaves at
  the edge with count SETTLE - 1.  TRIM_MEAN adds icode (the value before the edge) at each
  edge; at the edge with count 255 the mean is (sum + icode) >> 8.  TRIM_UP / TRIM_DN: a
  reversal seen at an edge with count n >= 64 gives N = n; the time-out is the edge with
  n = TRIM_TO (8192 edges after entry).  WIDE_TO counts consecutive WIDE edges with the lock
  detector unlocked (cleared while it is locked): time-out at the edge with count
  WIDE_TO - 1.
- SEARCH's entering edge sets band 32 (the first trial); a window's c0 is taken at the T_BS-th
  edge after the band was set, c1 at the (T_BS + M)-th, which also sets the next band (or,
  after bit 0, the result and the recount's window): 7 windows of T_BS + M edges.
- Accumulator loads ({value, 5'd16}): SETTLE holds the start value (2048 or ICODE_OVR);
  RECOUNT -> WIDE and WIDE -> SEARCH load the start value; WIDE's first edge after a
  passing recount loads the preload (unless that edge restarts or acts on a gap); a RECENTRE step loads 2048;
  TRIM_MEAN -> TRIM_UP loads the mean; TRIM_DN -> NARROW loads it again; NARROW -> WIDE
  keeps icode.  SETTLE shows band 32 or BAND_OVR, icode 2048 or ICODE_OVR, the wide codes of
  K_RESET or K_OVR.
- The lock detector restarts at an edge where the state changes, at an edge that acts on a
  reference gap, and (outside SETTLE) where the band register changes or the P codes take a
  new k (the k of the previous edge differs); it is masked in every state but WIDE,
  RECENTRE and NARROW (TRIM_MEAN counts as the trim) and over NARROW's first 511 edges.
- With the band overridden: no search, no re-centring step, the WIDE time-out is not armed.
- One time-out per calibration: the flag clears at SETTLE and on entry to NARROW (so a
  time-out after a loss of lock runs SEARCH again).  Re-centring steps count from SEARCH.
- After a loss of lock the trimmed k is kept: the next wide lock goes from RECENTRE straight
  to NARROW, unless SEARCH or a band step has happened since the trim (then TRIM_MEAN).
- hold_wide: RECENTRE -> WIDE (after any step), and WIDE does not enter RECENTRE again while
  hold_wide stays high (a one-shot flag: set at RECENTRE to hold_wide when no step is taken,
  cleared at every edge in a state other than WIDE and RECENTRE unless it acts on a gap);
  in NARROW, hold_wide going high is a return to WIDE.  A restart
  (CTRL[4]) returns to SETTLE from any state.  cal_done clears at SETTLE, SEARCH and FAIL.

## Registers (`rtl/regs.sv`, APB-style, `ref_clk`)

Ports: psel, penable, pwrite, paddr[3:0], pwdata[15:0], prdata[15:0], pslverr.  No wait
states (no pready): a write takes effect at the edge that ends the access phase (psel &
penable); pslverr is valid during the access phase, and prdata, a register loaded at every
edge, holds during the access phase what the address read at the edge that ends the setup
phase (a status one cycle old); prdata is 0 for an unknown address; CTRL[4] (restart) reaches the core as a one-cycle pulse.  An unknown address, or a write to a read-only
register, answers pslverr = 1 and changes nothing; a value out of range is refused whole
(pslverr = 1, the register keeps its old value), never half-written.

| addr | name | bits | reset | notes |
|---|---|---|---|---|
| 0x0 | CTRL | [0] ovr_band, [1] ovr_icode, [2] ovr_k, [3] hold_wide, [4] restart (write 1: recalibrate from SETTLE; reads 0) | 0 | |
| 0x1 | BAND_OVR | [5:0] | 32 | |
| 0x2 | ICODE_OVR | [11:0] | 2048 | |
| 0x3 | K_OVR | [4:0], 1 .. 31 | 5 | 0 is refused |
| 0x4 | SEARCH_LOG2M | [3:0], 6 .. 12 | 9 | the count window M = 2^value; calibration is signed off at the reset value 9, and at 6, 7, 11 and 12 a cold start can end in FAIL |
| 0x8 | STATUS | [3:0] state, [4] lock, [5] cal_done, [6] cal_fail, [7] at_low, [8] at_high, [9] gear (1 = wide) | | read only |
| 0x9 | BAND | [5:0] | | read only |
| 0xA | K | [4:0] | | read only |
| 0xB | ICODE | [11:0] | | read only |
| 0xC | TRIM_N1 | [12:0] | | read only |
| 0xD | TRIM_N2 | [12:0] | | read only |

The d_cosim wrapper (`rtl/cosim_top.sv`) used by the loop benches bypasses the register block
and drives the overrides from its pins (band, icode and k overridden, hold_wide from its pin,
SETTLE = 4), so the loop decks run the same logic from presets.
