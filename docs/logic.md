# The logic: what each part does, cycle by cycle

This page is the contract between the RTL (`rtl/`) and the phase-domain model (`model/`):
both follow it, and the cocotb bench (`tests/cocotb/`) shows that they agree.  Everything runs
on the rising edge of `ref_clk` (100 MHz, Tref = 10 ns) except the div32 counter.  "Cycle n"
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
  WIDE_TO at every corner);
  narrow gear phi = B + ceil(k/2), plo = B - floor(k/2) (step k units), clamped to 0..127
  (`rtl/loop_filter.sv`).
- I path (`rtl/loop_filter.sv`): a 17-bit saturating accumulator (12 integer, 5 fraction
  bits); per decision early = 1 adds KI, early = 0 subtracts it; KI_NARROW = 4 (1/8 LSB),
  KI_WIDE = 64 (2 LSB; design review R16: the wide gear's integral step is sized with the
  model for a well-damped wide lock, and the I gear ratio stays >= 8).  A load puts
  {icode, 5'd16} (half an LSB of fraction) into the accumulator.  The bank lines follow the
  accumulator one cycle after the decision (registered).

## The sequencer (`rtl/sequencer.sv`)

States and their 4-bit status code:

| code | state | does | leaves |
|---|---|---|---|
| 0 | SETTLE | bias and DCO settle: band = 32, icode = 2048, P codes of B in the wide gear with k, I path off | after SETTLE cycles (1500 in the product: the DCO's tail filter settles; 4 in the d_cosim wrapper) to SEARCH, or to WIDE when the band is overridden |
| 1 | SEARCH | binary band search (below) | after six trials to RECOUNT |
| 2 | RECOUNT | counts the chosen band once more | pass: WIDE; fail: FAIL |
| 3 | WIDE | wide gear, I path on from icode 2048 (or the override) | lock (lock detector): RECENTRE check; WIDE_TO cycles without lock: SEARCH (once per calibration; a second time-out: FAIL) |
| 4 | RECENTRE | one cycle: if icode < 512 or icode >= 3584 and fewer than two steps were taken, the band steps one code toward mid-scale integral (icode >= 3584: band + 1; icode < 512: band - 1), icode reloads 2048, back to WIDE; a step past band 0 or 63 goes to FAIL; otherwise on to TRIM_MEAN (or NARROW when k is overridden, or stays WIDE under hold_wide) | |
| 5 | TRIM_MEAN | 256 cycles more in wide lock, summing icode each cycle | the mean, sum >> 8, is loaded into the accumulator; P frozen; to TRIM_UP |
| 6 | TRIM_UP | phi = plo = B + G, I path off; counts n from 0 at the change | first reversal with n >= 64: N1 = n, to TRIM_DN; n = TRIM_TO: FAIL |
| 7 | TRIM_DN | phi = plo = B - G, I path off; counts n from 0 at the change | first reversal with n >= 64: N2 = n, k from N1 and N2, accumulator reloaded with the mean, to NARROW; n = TRIM_TO: FAIL |
| 8 | NARROW | narrow gear with k, I path on; `lock` = lock detector's state; `cal_done` set on entry | loss of lock: WIDE (k kept; a WIDE time-out from here runs SEARCH again: design review case 3) |
| 9 | FAIL | `cal_fail` = 1, `lock` = 0, I path off, codes held | only reset or a restart through the registers |

Constants: SETTLE = 1500 (15 us: the DCO's tail current is within 1% of its final value 9.5 / 11.3 / 8.2 us after a supply ramp at tt / ss / ff, benches/dco_startup.sp, spice/dco_core.sp's tail-gate filter), T_BS = 16 (band settle before a count), M = 512 (count window, a
register: 2^6 .. 2^12), TOL_RC = 4 counts, WIDE_TO = 4096 cycles, G = 48, blanking 64 cycles,
TRIM_TO = 8191 cycles, K_RESET = 5 (k before the trim).

A "reversal" in the trim is `early` at this edge differing from `early` at the previous edge.
The lock detector (`rtl/lock_detect.sv`: windows of 128 decisions, lock when the longest run
is <= 8 in two unmasked windows, loss on a run > 32) restarts, masked, at every change of
state, band, gear or k, and is masked throughout SEARCH, RECOUNT and the trim.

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
  RECOUNT -> WIDE and WIDE -> SEARCH load the start value; a RECENTRE step loads 2048;
  TRIM_MEAN -> TRIM_UP loads the mean; TRIM_DN -> NARROW loads it again; NARROW -> WIDE
  keeps icode.  SETTLE shows band 32 or BAND_OVR, icode 2048 or ICODE_OVR, the wide codes of
  K_RESET or K_OVR.
- The lock detector restarts at an edge where the state changes, and (outside SETTLE) where
  the band register changes or the P codes take a new k (the k of the previous edge
  differs); it is
  masked in every state but WIDE, RECENTRE and NARROW (TRIM_MEAN counts as the trim).
- With the band overridden: no search, no re-centring step, the WIDE time-out is not armed.
- One time-out per calibration: the flag clears at SETTLE and on entry to NARROW (so a
  time-out after a loss of lock runs SEARCH again).  Re-centring steps count from SEARCH.
- After a loss of lock the trimmed k is kept: the next wide lock goes from RECENTRE straight
  to NARROW, unless SEARCH or a band step has happened since the trim (then TRIM_MEAN).
- hold_wide: RECENTRE -> WIDE (after any step), and WIDE does not enter RECENTRE again while
  hold_wide stays high; in NARROW, hold_wide going high is a return to WIDE.  A restart
  (CTRL[4]) returns to SETTLE from any state.  cal_done clears at SETTLE, SEARCH and FAIL.

## Registers (`rtl/regs.sv`, APB-style, `ref_clk`)

Ports: psel, penable, pwrite, paddr[3:0], pwdata[15:0], prdata[15:0], pslverr.  A write takes
effect at the access phase (psel & penable).  An unknown address, or a write to a read-only
register, answers pslverr = 1 and changes nothing; a value out of range is refused whole
(pslverr = 1, the register keeps its old value), never half-written.

| addr | name | bits | reset | notes |
|---|---|---|---|---|
| 0x0 | CTRL | [0] ovr_band, [1] ovr_icode, [2] ovr_k, [3] hold_wide, [4] restart (write 1: recalibrate from SETTLE; reads 0) | 0 | |
| 0x1 | BAND_OVR | [5:0] | 32 | |
| 0x2 | ICODE_OVR | [11:0] | 2048 | |
| 0x3 | K_OVR | [4:0], 1 .. 31 | 5 | 0 is refused |
| 0x4 | SEARCH_LOG2M | [3:0], 6 .. 12 | 9 | the count window M = 2^value |
| 0x8 | STATUS | [3:0] state, [4] lock, [5] cal_done, [6] cal_fail, [7] at_low, [8] at_high, [9] gear (1 = wide) | | read only |
| 0x9 | BAND | [5:0] | | read only |
| 0xA | K | [4:0] | | read only |
| 0xB | ICODE | [11:0] | | read only |
| 0xC | TRIM_N1 | [12:0] | | read only |
| 0xD | TRIM_N2 | [12:0] | | read only |

The d_cosim wrapper (`rtl/cosim_top.sv`) used by the loop benches bypasses the register block
and drives the overrides from its pins (band, icode and k overridden, hold_wide from its pin,
SETTLE = 4), so the loop decks run the same logic from presets.
